# ---------------------------------------------------------------------------
# tests/test_model.py  the describing-function model on known circuits
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from junex import drive, model
from junex.errors import MeasureError

# a parallel tank and a cubic negative conductance: i = -g1 v + g3 v^3, whose
# describing function is -g1 + (3/4) g3 A^2, so the oscillation sits at
# f = 1 / (2 pi sqrt(L C)) and A = sqrt(4 (g1 - G) / (3 g3))
L, C, G = 60e-12, 150e-15, 2.0e-3
G1, G3 = 8.0e-3, 10.0e-3
GF = 0.5e-3                                    # a follower's loss
F0 = 1 / (2 * math.pi * math.sqrt(L * C))
A0 = math.sqrt(4 * (G1 - G - GF) / (3 * G3))
STEP = 0.05e-12


def synthetic(plan, core_sign=1.0):
    """A plot as bench/model.sp writes it, for a known circuit."""
    circuit, stop = model.drive_sources(plan)
    t = np.arange(0, stop + STEP / 2, STEP)
    amp = np.interp(t, *_pwl(circuit, "vamp"))
    phase = np.interp(t, *_pwl(circuit, "vph"))
    v = amp * np.sin(phase)
    dv = np.gradient(v, t)
    i_coil = np.concatenate([[0], np.cumsum((v[1:] + v[:-1]) / 2 * np.diff(t))]) / L
    i_tank = C * dv + G * v
    i_follower = GF * v
    i_core = core_sign * (-G1 * v + G3 * v ** 3)
    plot = {"time": t, "v(ph)": phase, "v(cp)": 0.75 + v / 2,
            "v(cn)": 0.75 - v / 2}
    for name, i in (("vsa", i_core + i_follower), ("vsb", i_follower),
                    ("vst", i_tank), ("vsl", i_coil)):
        plot[f"i({name}p)"], plot[f"i({name}n)"] = i, -i
    return plot


def _pwl(circuit, source):
    line = next(l for l in circuit.splitlines() if l.startswith(source))
    numbers = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def plan_about(f, a):
    return model.stairs([a * k for k in (0.7, 1.0, 1.3)], [f * 0.98, f * 1.02])


def test_known_tank_gives_its_frequency_and_amplitude():
    plan = plan_about(F0 * 1.01, A0 * 1.1)
    point = model.solve(model.fit(plan, model.fundamentals(synthetic(plan), plan)))
    assert point.f == pytest.approx(F0, rel=5e-4)
    assert point.amplitude == pytest.approx(A0, rel=5e-3)
    assert point.loss == pytest.approx(G + GF, rel=5e-3)
    # Q = (f / 2G) dB/df = w C / G for a parallel tank
    assert point.q == pytest.approx(2 * math.pi * F0 * C / (G + GF), rel=1e-2)


def test_flipped_sign_of_re_y_fails():
    plan = plan_about(F0, A0)
    values = model.fundamentals(synthetic(plan, core_sign=-1.0), plan)
    with pytest.raises(MeasureError):
        model.solve(model.fit(plan, values))


def test_unsettled_stair_fails():
    plan = plan_about(F0, A0)
    plot = synthetic(plan)
    # a capacitance that creeps through the record
    t = plot["time"]
    extra = 0.02 * C * np.gradient(plot["v(cp)"] - plot["v(cn)"], t) * t / t[-1]
    plot["i(vstp)"] = plot["i(vstp)"] + extra * 40
    plot["i(vstn)"] = plot["i(vstn)"] - extra * 40
    with pytest.raises(MeasureError, match="settled"):
        model.fundamentals(plot, plan)


def test_missing_run_fails(tmp_path):
    plan = plan_about(F0, A0)
    with pytest.raises(MeasureError, match="no such raw file"):
        drive.read_describing(tmp_path, "df_b0_lo", plan)


def test_garbled_raw_fails(tmp_path):
    plan = plan_about(F0, A0)
    (tmp_path / "df_b0_lo").mkdir()
    (tmp_path / "df_b0_lo" / "df_b0_lo.raw").write_bytes(
        b"Title: x\nPlotname: Transient Analysis\n\x00\xff garbage")
    with pytest.raises(MeasureError, match="df_b0_lo.raw: plot 1"):
        drive.read_describing(tmp_path, "df_b0_lo", plan)


def test_short_record_fails():
    plan = plan_about(F0, A0)
    plot = synthetic(plan)
    keep = plot["time"] < 0.8 * plot["time"][-1]
    with pytest.raises(MeasureError, match="ends"):
        model.fundamentals({k: v[keep] for k, v in plot.items()}, plan)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_band_in_either_order(order):
    errors = {(0, 0.0): 0.31, (0, 1.2): -0.12, (1, 0.0): 0.05,
              (1, 1.2): -0.74, (2, 0.0): 0.44, (3, 1.2): 0.2}
    items = list(errors.items())[::order]
    name, value = model.worst(dict(items))
    assert name == (1, 1.2) and value == -0.74


def test_resonance_needs_one_rising_zero():
    f = np.linspace(30e9, 90e9, 601)
    y = 1e-3 + 1j * (2 * math.pi * f * C - 1 / (2 * math.pi * f * L))
    f0, g = model.resonance(f, y)
    assert f0 == pytest.approx(F0, rel=1e-3) and g == pytest.approx(1e-3)
    with pytest.raises(MeasureError):
        model.resonance(f, y.real + 1j * np.ones_like(f))


def test_tuning_curve_meets_its_ends():
    curve = model.tuning_curve([0, 0.6, 1.2], [50e9, 51e9, 52e9],
                               (0, 1.2), (1.02, 1.04))
    assert curve[0] == pytest.approx(51e9) and curve[-1] == pytest.approx(54.08e9)
    assert curve[1] == pytest.approx(51e9 * 1.03)


def test_hold_and_newton_step_reach_the_point():
    plan = plan_about(F0 * 1.01, A0 * 1.1)
    surfaces = model.fit(plan, model.fundamentals(synthetic(plan), plan))
    # a located point 1 % and 10 % off, as lagging stairs leave it
    off = model.Point(f=F0 * 1.01, amplitude=A0 * 1.1, loss=G + GF,
                      slope=1.0, branches={})
    hold = model.hold_plan(off)
    point = model.refine(off, surfaces, model.fundamentals(synthetic(hold), hold))
    assert point.f == pytest.approx(F0, rel=2e-4)
    assert point.amplitude == pytest.approx(A0, rel=2e-2)
    assert point.q == pytest.approx(2 * math.pi * F0 * C / (G + GF), rel=2e-2)


def test_far_hold_fails():
    plan = plan_about(F0, A0)
    surfaces = model.fit(plan, model.fundamentals(synthetic(plan), plan))
    off = model.Point(f=F0 * 1.05, amplitude=A0, loss=G, slope=1.0, branches={})
    hold = model.hold_plan(off)
    with pytest.raises(MeasureError, match="far"):
        model.refine(off, surfaces, model.fundamentals(synthetic(hold), hold))


def test_tuning_curve_follows_the_small_signal_shape():
    # flat above 0.6 V: the large-signal ratio stays with the varactor
    curve = model.tuning_curve([0, 0.6, 1.2], [50e9, 52e9, 52e9],
                               (0, 1.2), (1.02, 1.04))
    assert curve[1] == pytest.approx(52e9 * 1.04)
    assert curve[2] == pytest.approx(52e9 * 1.04)
