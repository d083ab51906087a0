# ---------------------------------------------------------------------------
# junex/wiring.py  R and L of the core's drawn tank wiring
# ---------------------------------------------------------------------------
"""Series R and L a side of the core's tank wiring, counted from the table of
lines that layout/junex_core.tcl writes as it draws them.

A row of the table is a bar (one metal, on its centre line in the direction
of the current) or the cuts of one via level, with the share of its
element's current that it carries: active is the pair's collector feed, tank
the bank's and varactors' wiring. The layer stack is the kit's ITF file: a
conductor sits at the bottom of the dielectric above it, so its height is
the sum of the dielectrics below. A via level is a vertical bar from the
middle of its lower metal to the middle of its upper one, its section the
cut area.

For the bars i of an element, each with share s_i and direction e_i,

    L = 1/2 sum_i sum_j s_i s_j (e_i . e_j) M_ij
    R = 1/2 sum_i s_i^2 R_i

a side, the loop being both sides. M_ii is the partial self inductance of a
rectangular bar (Hoer and Love's closed form), M_ij the mutual partial
inductance of parallel bars from the exact formula for parallel filaments
with an axial offset, each bar split into filaments across its section
where the two are closer than their widths; perpendicular bars have none.
R_i is the sheet resistance times the squares, or the via resistance over
the cuts. Bars of one line drawn on several metals (a stack along a line, an
overlay) share its current as their sheet conductances.

    python3 -m junex.wiring TABLE OUT

Standard library only: make gds runs it before the venv exists.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from junex.errors import MeasureError

MU0_4PI = 1e-7            # H/m
UM = 1e-6
GMD = 0.2235              # geometric mean distance of a rectangle's section over (a + b)
FILAMENTS = 6             # a side of a section that is split
ITF = Path("ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")
COLUMNS = ["element", "branch", "share", "layer", "x0", "y0", "x1", "y1",
           "width", "from", "to", "cuts"]
CELLS = {"active": ("drawn_active", "ac anc ap an", "the pair's collector feed"),
         "tank": ("drawn_tank", "tc tnc tp tn", "bank and varactor caps to tp/tn")}


@dataclass
class Conductor:
    bottom: float         # um
    thickness: float      # um
    rpsq: float           # ohm

    @property
    def middle(self):
        return self.bottom + self.thickness / 2


@dataclass
class Via:
    lower: str
    upper: str
    rpv: float            # ohm a cut


@dataclass
class Bar:
    element: str
    branch: str
    layer: str
    share: float
    axis: int             # 0 x, 1 y, 2 z
    start: float          # along the axis, in the direction of the current
    end: float
    centre: tuple         # the other two axes, in order
    size: tuple
    resistance: float
    row: str

    @property
    def low(self):
        return min(self.start, self.end)

    @property
    def high(self):
        return max(self.start, self.end)

    @property
    def sign(self):
        return 1 if self.end > self.start else -1


# ===========================================================================
# layer stack and table
# ===========================================================================

def read_stack(path):
    """({conductor: Conductor}, {via: Via}) of an ITF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the layer stack: {error}") from None

    layers, vias = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$")[0].strip()
        if not line or line.startswith("TECHNOLOGY"):
            continue
        words = line.replace("{", " ").replace("}", " ").split()
        if len(words) < 2 or words[0] not in ("DIELECTRIC", "CONDUCTOR", "VIA"):
            raise MeasureError(f"{path}:{number}: cannot read {line!r}")
        fields = dict(word.split("=", 1) for word in words[2:] if "=" in word)
        try:
            if words[0] == "VIA":
                vias[words[1]] = Via(fields["FROM"], fields["TO"], float(fields["RPV"]))
            elif words[0] == "CONDUCTOR":
                layers.append((words[1], float(fields["THICKNESS"]), float(fields["RPSQ"])))
            else:
                layers.append((None, float(fields["THICKNESS"]), None))
        except (KeyError, ValueError) as error:
            raise MeasureError(f"{path}:{number}: {error} in {line!r}") from None

    # from the bottom up, only the dielectrics add height
    height, conductors = 0.0, {}
    for name, thickness, rpsq in reversed(layers):
        if name is None:
            height += thickness
        else:
            conductors[name] = Conductor(height, thickness, rpsq)
    if not conductors or not vias:
        raise MeasureError(f"{path}: no conductors or vias")
    for name, via in vias.items():
        if via.lower not in conductors or via.upper not in conductors:
            raise MeasureError(f"{path}: {name} joins an unknown conductor")
    return conductors, vias


def read_table(path, conductors, vias):
    """Bars of the table at path, the shares of shared lines divided."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the table of lines: {error}") from None
    if not lines or lines[0].split() != COLUMNS:
        raise MeasureError(f"{path}: the header is not '{' '.join(COLUMNS)}'")

    bars = []
    for number, line in enumerate(lines[1:], 2):
        if line.strip():
            where = f"{path}:{number}"
            bars.append(_bar(line, where, conductors, vias))
    if not bars:
        raise MeasureError(f"{path}: no lines")
    return _shared(bars, conductors)


def _bar(line, where, conductors, vias):
    words = line.split()
    if len(words) != len(COLUMNS):
        raise MeasureError(f"{where}: {len(words)} fields, not {len(COLUMNS)}")
    row = dict(zip(COLUMNS, words))
    if row["element"] not in CELLS:
        raise MeasureError(f"{where}: unknown element {row['element']!r}")
    try:
        share = float(row["share"])
        x0, y0, x1, y1 = (float(row[k]) for k in ("x0", "y0", "x1", "y1"))
    except ValueError:
        raise MeasureError(f"{where}: a share or coordinate is not a number") from None
    if not share >= 0:
        raise MeasureError(f"{where}: share {share}")

    layer = row["layer"]
    if layer in vias:
        via = vias[layer]
        if {row["from"], row["to"]} != {via.lower, via.upper}:
            raise MeasureError(f"{where}: {layer} joins {via.lower} and {via.upper}")
        try:
            cuts = int(row["cuts"])
        except ValueError:
            raise MeasureError(f"{where}: cuts {row['cuts']!r}") from None
        if cuts < 1 or not (x1 > x0 and y1 > y0):
            raise MeasureError(f"{where}: {cuts} cuts over {x0} {y0} {x1} {y1}")
        start, end = conductors[row["from"]].middle, conductors[row["to"]].middle
        return Bar(row["element"], row["branch"], layer, share, 2, start, end,
                   ((x0 + x1) / 2, (y0 + y1) / 2), (x1 - x0, y1 - y0),
                   via.rpv / cuts, line)

    if layer not in conductors:
        raise MeasureError(f"{where}: unknown layer {layer!r}")
    metal = conductors[layer]
    try:
        width = float(row["width"])
    except ValueError:
        raise MeasureError(f"{where}: width {row['width']!r}") from None
    if y0 == y1 and x0 != x1:
        axis, start, end, across = 0, x0, x1, y0
    elif x0 == x1 and y0 != y1:
        axis, start, end, across = 1, y0, y1, x0
    else:
        raise MeasureError(f"{where}: {x0} {y0} {x1} {y1} is not a line along x or y")
    if not width > 0:
        raise MeasureError(f"{where}: width {width}")
    squares = abs(end - start) / width
    return Bar(row["element"], row["branch"], layer, share, axis, start, end,
               (across, metal.middle), (width, metal.thickness),
               metal.rpsq * squares, line)


def _shared(bars, conductors):
    """Bars with the share of a line drawn on several metals divided among
    them as their sheet conductances."""
    lines = {}
    for bar in bars:
        if bar.axis < 2:
            key = (bar.element, bar.branch, bar.axis, bar.start, bar.end,
                   bar.centre[0], bar.size[0])
            lines.setdefault(key, []).append(bar)
    for group in lines.values():
        if len(group) < 2:
            continue
        layers = [bar.layer for bar in group]
        if len(set(layers)) < len(layers):
            raise MeasureError(f"drawn twice: {group[0].row.strip()}")
        if len({bar.share for bar in group}) > 1:
            raise MeasureError(f"one line, several shares: {group[0].row.strip()}")
        conductance = {bar.layer: 1 / conductors[bar.layer].rpsq for bar in group}
        total = sum(conductance.values())
        for bar in group:
            bar.share *= conductance[bar.layer] / total
    return bars


# ===========================================================================
# inductance
# ===========================================================================

def hoer_love(x, y, z):
    """F with d2/dx2 d2/dy2 d2/dz2 F = 1/r, even in each argument."""
    x, y, z = abs(x), abs(y), abs(z)
    r = math.sqrt(x * x + y * y + z * z)
    f = (x**4 + y**4 + z**4 - 3 * (x * x * y * y + y * y * z * z + z * z * x * x)) * r / 60
    for a, b, c in ((x, y, z), (y, z, x), (z, x, y)):
        rho = math.hypot(b, c)
        if rho > 0:
            f += (b * b * c * c / 4 - b**4 / 24 - c**4 / 24) * a * math.asinh(a / rho)
        if a * b * c > 0:
            f -= a * b * c**3 / 6 * math.atan(a * b / (c * r))
    return f


def self_inductance(length, a, b):
    """Partial self inductance (H) of a bar of length and section a x b (um):
    mu0/4pi / (a b)^2 times the sixfold integral of 1/r over the bar twice."""
    total = 0.0
    for x in (0.0, length):
        for y in (0.0, a):
            for z in (0.0, b):
                weight = (2 if x else -2) * (2 if y else -2) * (2 if z else -2)
                total += weight * hoer_love(x, y, z)
    return MU0_4PI * UM * total / (a * b) ** 2


def filament_mutual(a0, a1, b0, b1, d):
    """Mutual inductance (H) of parallel filaments a0..a1 and b0..b1 along one
    axis, d apart (um)."""
    a0, a1 = sorted((a0, a1))
    b0, b1 = sorted((b0, b1))
    if d == 0 and a0 < b1 and b0 < a1:
        raise MeasureError("collinear filaments overlap")

    def g(u):
        if d > 0:
            return u * math.asinh(u / d) - math.hypot(u, d)
        u = abs(u)
        return u * math.log(u) - u if u > 0 else 0.0

    return MU0_4PI * UM * (g(a1 - b0) - g(a0 - b0) - g(a1 - b1) + g(a0 - b1))


def mutual(p, q):
    """Mutual partial inductance (H) of parallel bars p and q: the mean over
    their filaments, each section split where the bars are closer than
    their widths."""
    distance = math.dist(p.centre, q.centre)
    counts = [FILAMENTS if distance - (p.size[k] + q.size[k]) / 2 < max(p.size[k], q.size[k])
              else 1 for k in (0, 1)]
    # filaments that coincide stand their section's geometric mean distance apart
    near = GMD * sum(bar.size[k] / counts[k] for bar in (p, q) for k in (0, 1)) / 2
    ps, qs = _filaments(p, counts), _filaments(q, counts)
    total = sum(filament_mutual(p.low, p.high, q.low, q.high, max(math.dist(f, h), near))
                for f in ps for h in qs)
    return total / (len(ps) * len(qs))


def _filaments(bar, counts):
    def across(k):
        step = bar.size[k] / counts[k]
        return [bar.centre[k] - bar.size[k] / 2 + (n + 0.5) * step for n in range(counts[k])]
    return [(u, v) for u in across(0) for v in across(1)]


# ===========================================================================
# counts
# ===========================================================================

@dataclass
class Count:
    inductance: float     # H a side
    resistance: float     # ohm a side
    bars: list
    inductance_parts: list
    resistance_parts: list


def count(bars):
    """{element: Count}, each bar's parts adding up to its element's L and R."""
    counts = {}
    for element in CELLS:
        group = [bar for bar in bars if bar.element == element]
        if not group:
            continue
        loop = [bar.share**2 * self_inductance(bar.high - bar.low, *bar.size) for bar in group]
        for i, p in enumerate(group):
            for j in range(i + 1, len(group)):
                q = group[j]
                if q.axis != p.axis or p.share == 0 or q.share == 0:
                    continue
                m = p.share * q.share * p.sign * q.sign * mutual(p, q)
                loop[i] += m
                loop[j] += m
        loss = [bar.share**2 * bar.resistance for bar in group]
        inductance, resistance = sum(loop) / 2, sum(loss) / 2
        if not (inductance > 0 and resistance > 0):
            raise MeasureError(f"{element} counts L {inductance} H, R {resistance} ohm")
        counts[element] = Count(inductance, resistance, group,
                                [part / 2 for part in loop], [part / 2 for part in loss])
    return counts


def deck(counts, table):
    """wires_drawn.sp with the counted subcircuits."""
    rule = "* " + "-" * 75
    lines = [rule, "* wires_drawn.sp  counted R and L of the core's tank wiring", rule,
             f"* Generated by junex/wiring.py from {table},",
             "* the table of lines that layout/junex_core.tcl writes as it draws them;",
             "* make gds renews both. The core's extraction is capacitance only, so",
             "* these sit in every run between the core's tank pins and the routes."]
    missing = [element for element in CELLS if element not in counts]
    if missing:
        raise MeasureError(f"no lines of {', '.join(missing)}")
    for element, found in counts.items():
        lines.append(f"* {element + ':':7s} L {found.inductance * 1e12:6.2f} pH, "
                     f"R {found.resistance:6.3f} ohm a side, {len(found.bars)} bars")
    for element, (cell, pins, title) in CELLS.items():
        found = counts[element]
        a, b, p, n = pins.split()
        r, l = f"{found.resistance:.4f}", f"{found.inductance * 1e12:.3f}p"
        lines += ["", f"* {title}", f".subckt {cell} {pins}",
                  f"r1   {a:4s} m1   {r}", f"l1   m1   {p:4s} {l}",
                  f"r2   {b:4s} m2   {r}", f"l2   m2   {n:4s} {l}", f".ends {cell}"]
    return "\n".join(lines) + "\n"


def report(counts, largest=5):
    """Printed counts: each element, its branches, its largest bars."""
    out = []
    for element, found in counts.items():
        out.append(f"{element}: L {found.inductance * 1e12:.2f} pH, "
                   f"R {found.resistance:.3f} ohm a side, {len(found.bars)} bars")
        branches = {}
        for bar, l, r in zip(found.bars, found.inductance_parts, found.resistance_parts):
            total = branches.setdefault(bar.branch, [0.0, 0.0])
            total[0] += l
            total[1] += r
        for branch, (l, r) in branches.items():
            out.append(f"  {branch:8s} L {l * 1e12:6.2f} pH  R {r:6.3f} ohm")
        ranked = sorted(zip(found.inductance_parts, found.resistance_parts, found.bars),
                        key=lambda item: -abs(item[0]))
        for l, r, bar in ranked[:largest]:
            words = bar.row.split()
            out.append(f"    {l * 1e12:+6.2f} pH {r:6.3f} ohm  {' '.join(words[1:9])}")
    return "\n".join(out)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m junex.wiring TABLE OUT", file=sys.stderr)
        return 2
    table, out = argv[1], argv[2]
    try:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise MeasureError("PDK_ROOT is not set: no layer stack")
        conductors, vias = read_stack(Path(root) / ITF)
        counts = count(read_table(table, conductors, vias))
        text = deck(counts, table)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(text)
    print(report(counts))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
