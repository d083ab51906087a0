# ---------------------------------------------------------------------------
# tests/test_wiring.py  counted R and L of drawn lines
# ---------------------------------------------------------------------------
"""The inductances of junex/wiring.py against the Neumann integral done
numerically, and its failures on bad tables.

The sixfold integral of 1/r over two boxes is taken on the differences of
their coordinates: along each axis the two intervals overlap by a
piecewise-linear length, and that kernel weighs a graded Gauss-Legendre
grid, so the integral is numerical but exact in its form."""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from junex.errors import MeasureError
from junex.wiring import (Bar, ITF, count, deck, filament_mutual, main, mutual,
                          read_stack, read_table, self_inductance)

CASES = Path(__file__).parent / "cases"
MU0_4PI = 1e-7


def close(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


# ===========================================================================
# the Neumann integral, numerically
# ===========================================================================

def nodes(edges, points=6):
    """Gauss-Legendre nodes and weights between the edges, graded toward
    zero where the range holds it (the self term's 1/r)."""
    edges = set(edges)
    low, high = min(edges), max(edges)
    for side in (low, high):
        if low <= 0 <= high and side != 0:
            edges |= set(side * np.geomspace(1e-5, 1, 24))
    edges = sorted(edges | ({0.0} if low < 0 < high else set()))
    x, w = np.polynomial.legendre.leggauss(points)
    found = [((b - a) / 2 * x + (a + b) / 2, (b - a) / 2 * w)
             for a, b in zip(edges[:-1], edges[1:]) if b > a]
    return np.concatenate([f[0] for f in found]), np.concatenate([f[1] for f in found])


def neumann(p, q):
    """Mutual partial inductance (H) of boxes p and q (((x0, x1), (y0, y1),
    (z0, z1)) in um, current along x): mu0/4pi over the sections' areas times
    the integral of 1/r over both volumes."""
    axes = []
    for (a0, a1), (b0, b1) in zip(p, q):
        s, w = nodes([a0 - b1, a0 - b0, a1 - b1, a1 - b0])
        overlap = np.clip(np.minimum(a1, b1 + s) - np.maximum(a0, b0 + s), 0, None)
        axes.append((s, w * overlap))
    (sx, wx), (sy, wy), (sz, wz) = axes
    rho2 = sy[:, None] ** 2 + sz[None, :] ** 2
    weights = wy[:, None] * wz[None, :]
    total = sum(w * np.sum(weights / np.sqrt(s * s + rho2)) for s, w in zip(sx, wx))
    area = lambda box: (box[1][1] - box[1][0]) * (box[2][1] - box[2][0])
    return MU0_4PI * 1e-6 * total / (area(p) * area(q))


def bar(x0, x1, y, z, width, thickness):
    """A bar along x, current from x0 to x1."""
    return Bar("tank", "test", "Lower", 1.0, 0, x0, x1, (y, z), (width, thickness), 0.0, "")


def box(b):
    (y, z), (w, t) = b.centre, b.size
    return ((b.low, b.high), (y - w / 2, y + w / 2), (z - t / 2, z + t / 2))


# ===========================================================================
# inductance
# ===========================================================================

@pytest.mark.parametrize("length, width, thickness", [
    (12.5, 4.0, 2.0),       # the feed's TopMetal1 strap
    (30.0, 1.4, 0.49),      # a line's metal
    (1.03, 7.28, 1.68),     # one level of the collector stack, on end
])
def test_bar_self_inductance_matches_the_neumann_integral(length, width, thickness):
    b = bar(0.0, length, 0.0, 0.0, width, thickness)
    assert self_inductance(length, width, thickness) == close(neumann(box(b), box(b)), 0.02)


@pytest.mark.parametrize("p, q", [
    (bar(0, 20, 0, 0, 2.0, 0.5), bar(5, 30, 3.0, 0, 2.0, 0.5)),      # side by side, 1 um apart, offset
    (bar(0, 30, 0, 0, 1.4, 0.49), bar(0, 30, 0, 1.03, 1.4, 0.49)),   # stacked metals of a line
    (bar(0, 27, 0, 0, 4.0, 2.0), bar(0, 27, 0, 5.3, 4.0, 3.0)),      # a bus and its overlay
    (bar(0, 30, 0, 0, 1.4, 0.49), bar(0, 30, 39.2, 0, 1.4, 0.49)),   # the two sides' lines
])
def test_parallel_bars_mutual_matches_the_neumann_integral(p, q):
    assert mutual(p, q) == close(neumann(box(p), box(q)), 0.02)


def test_go_and_return_pair_matches_its_closed_form():
    # two bars 100 um long, 10 um apart, opposite currents: the loop is
    # 2 (L - M), L as a filament at the section's geometric mean distance
    conductors, vias = read_stack(CASES / "wiring.itf")
    tank = count(read_table(CASES / "wiring_pair.lines", conductors, vias))["tank"]
    l, d, g = 100.0, 10.0, 0.2235 * (2.0 + 0.5)

    def m(d):
        return 2 * MU0_4PI * 1e-6 * (l * math.asinh(l / d) - math.hypot(l, d) + d)

    assert 2 * tank.inductance == close(2 * (m(g) - m(d)), 0.02)
    assert tank.resistance == close(0.1 * 100 / 2.0, 1e-9)    # a side: one bar's squares


def test_collinear_filaments():
    # Grover's collinear filaments, l1 and l2 with a gap s between them
    l1, l2, s = 8.0, 5.0, 1.5
    t = lambda u: u * math.log(u)
    grover = MU0_4PI * 1e-6 * (t(l1 + l2 + s) - t(l1 + s) - t(l2 + s) + t(s))
    assert filament_mutual(0, l1, l1 + s, l1 + s + l2, 0.0) == close(grover, 1e-9)
    u, wu = nodes([0, l1])
    v, wv = nodes([l1 + s, l1 + s + l2])
    numeric = MU0_4PI * 1e-6 * np.sum(wu[:, None] * wv[None, :] / np.abs(u[:, None] - v[None, :]))
    assert grover == close(numeric, 1e-6)


def test_offset_filaments():
    # parallel, 2 um apart, half overlapping along their axis
    u, wu = nodes(np.linspace(0, 10, 41))
    v, wv = nodes(np.linspace(5, 20, 61))
    d = 2.0
    numeric = MU0_4PI * 1e-6 * np.sum(wu[:, None] * wv[None, :]
                                      / np.hypot(u[:, None] - v[None, :], d))
    assert filament_mutual(0, 10, 5, 20, d) == close(numeric, 1e-6)
    assert filament_mutual(10, 0, 20, 5, d) == filament_mutual(0, 10, 5, 20, d)


def test_overlapping_collinear_filaments_fail():
    with pytest.raises(MeasureError, match="overlap"):
        filament_mutual(0, 10, 5, 20, 0.0)


# ===========================================================================
# resistance, stack and table
# ===========================================================================

def test_via_row_resistance():
    # two rows of 4 cuts, 8 ohm a cut, each with half the current
    conductors, vias = read_stack(CASES / "wiring.itf")
    active = count(read_table(CASES / "wiring_pair.lines", conductors, vias))["active"]
    assert active.resistance == close(0.5 * (0.5**2 * 8 / 4) * 2, 1e-12)
    assert active.inductance > 0


def test_stack_heights_add_only_the_dielectrics():
    conductors, vias = read_stack(CASES / "wiring.itf")
    assert conductors["Lower"].bottom == close(2.0, 1e-12)
    assert conductors["Upper"].bottom == close(3.0, 1e-12)
    assert (vias["Cut"].lower, vias["Cut"].upper) == ("Lower", "Upper")


def test_kit_stack_holds_every_layer_the_layout_draws():
    conductors, vias = read_stack(Path(os.environ["PDK_ROOT"]) / ITF)
    assert {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
            "TopMetal2"} <= set(conductors)
    assert {"Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"} <= set(vias)
    assert conductors["TopMetal2"].bottom > conductors["TopMetal1"].bottom


def test_line_on_two_metals_shares_by_sheet_conductance(tmp_path):
    table = tmp_path / "shared.lines"
    good = (CASES / "wiring_pair.lines").read_text().splitlines()
    twin = good[1].replace("Lower", "Upper")
    table.write_text("\n".join(good[:2] + [twin]) + "\n")
    conductors, vias = read_stack(CASES / "wiring.itf")
    shares = {b.layer: b.share for b in read_table(table, conductors, vias)}
    assert shares["Lower"] == close((1 / 0.1) / (1 / 0.1 + 1 / 0.02), 1e-12)
    assert shares["Upper"] == close((1 / 0.02) / (1 / 0.1 + 1 / 0.02), 1e-12)


def test_missing_table_fails(tmp_path):
    conductors, vias = read_stack(CASES / "wiring.itf")
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "none.lines", conductors, vias)


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ((CASES / "wiring_pair.lines").read_text().splitlines()[0] + "\n", "no lines"),
])
def test_empty_table_fails(tmp_path, text, message):
    table = tmp_path / "empty.lines"
    table.write_text(text)
    conductors, vias = read_stack(CASES / "wiring.itf")
    with pytest.raises(MeasureError, match=message):
        read_table(table, conductors, vias)


GOOD = "tank    go       1.0000 Lower         0.0000    0.0000  100.0000    0.0000  2.0000 -          -              -"


@pytest.mark.parametrize("row, message", [
    ("tank go 1.0 Lower 0 0 100 0 2.0 - -", "fields"),
    ("tank go one Lower 0 0 100 0 2.0 - - -", "not a number"),
    ("tank go -0.5 Lower 0 0 100 0 2.0 - - -", "share"),
    ("tank go 1.0 Lower 0 0 100 5 2.0 - - -", "not a line"),
    ("tank go 1.0 Lower 0 0 100 0 - - - -", "width"),
    ("coil go 1.0 Lower 0 0 100 0 2.0 - - -", "element"),
    ("tank go 1.0 Metal9 0 0 100 0 2.0 - - -", "unknown layer"),
    ("tank go 1.0 Cut 0 0 1 1 - Lower Lower 4", "joins"),
    ("tank go 1.0 Cut 0 0 1 1 - Lower Upper 0", "cuts"),
])
def test_garbled_row_fails(tmp_path, row, message):
    table = tmp_path / "garbled.lines"
    header = (CASES / "wiring_pair.lines").read_text().splitlines()[0]
    table.write_text(f"{header}\n{GOOD}\n{row}\n")
    conductors, vias = read_stack(CASES / "wiring.itf")
    with pytest.raises(MeasureError, match=message):
        read_table(table, conductors, vias)


def test_line_drawn_twice_fails(tmp_path):
    table = tmp_path / "twice.lines"
    header = (CASES / "wiring_pair.lines").read_text().splitlines()[0]
    table.write_text(f"{header}\n{GOOD}\n{GOOD}\n")
    conductors, vias = read_stack(CASES / "wiring.itf")
    with pytest.raises(MeasureError, match="drawn twice"):
        read_table(table, conductors, vias)


def test_garbled_stack_fails(tmp_path):
    itf = tmp_path / "garbled.itf"
    itf.write_text((CASES / "wiring.itf").read_text().replace("RPSQ=0.1", "RPSQ=low"))
    with pytest.raises(MeasureError, match="low"):
        read_stack(itf)


def test_deck_needs_both_elements():
    conductors, vias = read_stack(CASES / "wiring.itf")
    bars = [b for b in read_table(CASES / "wiring_pair.lines", conductors, vias)
            if b.element == "tank"]
    with pytest.raises(MeasureError, match="no lines of active"):
        deck(count(bars), "wiring_pair.lines")


def test_command_fails_on_a_missing_table_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "wires_drawn.sp"
    assert main(["wiring", str(tmp_path / "none.lines"), str(out)]) == 1
    assert not out.exists()
    assert "error" in capsys.readouterr().err
