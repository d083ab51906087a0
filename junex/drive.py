# ---------------------------------------------------------------------------
# junex/drive.py  the driven tank plane: small-signal and describing-function runs
# ---------------------------------------------------------------------------
"""Decks of bench/model.sp for the model and pn benches, and their reading.

Stage 1, one deck a corner: the operating point and an .ac sweep of the
tank-plane admittances at every band and at TUNE_POINTS tuning voltages;
it gives the small-signal resonance, the loss and the tail current, which
place the drive. Stage 2 (locate), one deck a band and tuning end: the
describing-function stairs about the expected oscillation. Stage 3
(refine): holds at the located points and Newton steps from them. Every
deck runs in its own folder (junex.deck.run).
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from junex import model
from junex.deck import compose, output, run
from junex.errors import MeasureError
from junex.raw import read_raw, select

ROOT = Path(__file__).resolve().parents[1]
BODY = ROOT / "bench" / "model.sp"
BANDS = {0: (0, 0), 1: (1, 0), 2: (0, 1), 3: (1, 1)}
ENDS = (0.0, 1.2)
TUNE_POINTS = tuple(round(0.1 * k, 1) for k in range(13))  # 0 to 1.2 V
AC_SPAN = "ac lin 601 30g 90g"

# The drive: the oscillation sits from 5 % below the small-signal resonance
# (fast_cold) to 9 % above it (slow_hot) on the extracted core, and its
# amplitude at 0.5 to 1.1 of (2/pi) Itail / G, the fundamental of a fully
# switched pair into the small-signal loss. The smallest amplitude comes
# first, as in a start; the pair's base bias lags the stairs, so their root
# only locates the point for the holds (refine). A root outside the stairs
# moves them (OutOfSpan, or about the root). Below about 0.3 V the
# driven core need not settle (at fast_cold a 0.28 V stair moved 8 % in f),
# so the first stairs are lifted until the lowest is A_FLOOR; the lowest
# oscillation amplitude over the corners is 0.36 V (slow_hot, band 3). The
# further stairs, about a root or below the first, are not lifted.
F_SPREAD = (0.95, 1.09)
A_SPREAD = (0.6, 0.85, 1.15)
A_FLOOR = 0.35
# further stairs: about a root that fell outside the last, or below or
# above all of them (a starved tail, as in a fault, oscillates far lower)
F_AROUND = (0.985, 1.015)
A_AROUND = (1.3, 1.0, 0.7)
A_BELOW = (0.3 / 0.6, 0.425 / 0.6, 0.575 / 0.6)
A_ABOVE = (1.05, 1.5, 2.0)
LOCATE_RUNS = 3
# the stairs only locate (refine settles): a loose test of their settling
LOCATE_SETTLED = 5e-2
# holds: a Newton step below these ends them
HOLDS = 3
STEP_F = 2e-3
STEP_A = 0.03
TRAN = "tran 0.1p {stop:.4e} {start:.4e} 0.1p"


def case(band, end):
    return f"b{band}_{'lo' if end == ENDS[0] else 'hi'}"


def small_signal_deck(title, header, netlist, points=TUNE_POINTS):
    """One deck: op and .ac at every band and tuning point, a raw file each."""
    lines = ["set num_threads=1", "set appendwrite"]
    saves = ("i(vsap) i(vsan) i(vstp) i(vstn) i(vslp) i(vsln) i(vsbp) i(vsbn) "
             "i(vdd)")
    for band, (bit0, bit1) in BANDS.items():
        for v in points:
            name = f"ss_b{band}_v{v:.1f}"
            lines += [f"alterparam bit0 = {bit0}", f"alterparam bit1 = {bit1}",
                      f"alterparam vtn = {v}", "reset", f"save {saves}",
                      "op", f"write {name}.raw", AC_SPAN, f"write {name}.raw",
                      "destroy all"]
    circuit = "vamp amp 0 0\nvph ph 0 0\n"
    return compose(title, BODY, header, netlist, "\n".join(lines), circuit)


@dataclass
class SmallSignal:
    f: float          # Hz, rising zero of Im Ytotal
    g: float          # S, Re Ytotal there (negative: it starts)
    loss: float       # S, Re(Ytank + Yfollower) there
    tail: float       # A, DC current into the pair's route


def read_small_signal(folder, band, v):
    path = output(folder, "ss", f"ss_b{band}_v{v:.1f}.raw")
    plots = read_raw(path)
    op, ac = select(plots, "op"), select(plots, "ac")
    tail = float(np.real(op["i(vsap)"][0] + op["i(vsan)"][0]))
    f = np.real(ac["frequency"])
    currents, _ = model.branch_currents(ac)
    total = sum(currents.values())
    f0, g = model.resonance(f, total)
    loss = np.interp(f0, f, np.real(currents["tank"] + currents["follower"]))
    if tail <= 0:
        raise MeasureError(f"{path.name}: no tail current")
    return SmallSignal(f=f0, g=g, loss=loss, tail=tail)


def plan_for(small, floor=A_FLOOR):
    """The six stairs about the expected oscillation of one case, raised
    together so that the lowest is at least floor."""
    a_full = 2 / np.pi * small.tail / small.loss
    amplitudes = [a_full * k for k in A_SPREAD]
    lift = max(0.0, floor - min(amplitudes))
    return model.stairs([a + lift for a in amplitudes],
                        [small.f * k for k in F_SPREAD])


def describing_deck(header, netlist, case_, plan, name=None, saves="",
                    tstart=0.0):
    """One deck of stairs at one (band, vtune) case."""
    band, v = case_
    name = name or f"df_{case(band, v)}"
    title = f"describing functions, band {band}, vtune {v} V"
    circuit, stop = model.drive_sources(plan)
    bit0, bit1 = BANDS[band]
    control = "\n".join([
        "set num_threads=1",
        f"alterparam bit0 = {bit0}", f"alterparam bit1 = {bit1}",
        f"alterparam vtn = {v}", "reset",
        f"save {model.SAVES} {saves}".strip(),
        TRAN.format(stop=stop, start=tstart), f"write {name}.raw"])
    return compose(title, BODY, header, netlist, control, circuit)


def read_describing(folder, name, plan, settled=LOCATE_SETTLED):
    """The point that one run of stairs gives, and its surfaces."""
    plot = select(read_raw(output(folder, name)), "tran")
    surfaces = model.fit(plan, model.fundamentals(plot, plan, settled=settled))
    return model.solve(surfaces), surfaces


def plan_about(point):
    """Six stairs centred on a point found outside its first stairs."""
    return model.stairs([point.amplitude * k for k in A_AROUND],
                        [point.f * k for k in F_AROUND])


def inside(point, plan, margin=0.01):
    """Whether a point lies within the stairs that gave it, f widened by
    margin either side."""
    amplitudes = [s.amplitude for s in plan]
    frequencies = [s.frequency for s in plan]
    return (min(amplitudes) <= point.amplitude <= max(amplitudes)
            and min(frequencies) * (1 - margin) <= point.f
            <= max(frequencies) * (1 + margin))


def moved(plan, direction):
    """Stairs for a root that lies below or above all of plan's amplitudes:
    from half the lowest to just under it, or from the highest to twice it,
    at the same frequencies."""
    amplitudes = [s.amplitude for s in plan]
    lo, hi = min(amplitudes), max(amplitudes)
    levels = [lo * k for k in A_BELOW] if direction == "below" \
        else [hi * k for k in A_ABOVE]
    return model.stairs(levels, sorted({s.frequency for s in plan}))


def locate(folder, header, netlist, small, jobs):
    """Stage 2: stairs at every case; {case: (point, surfaces)}.

    The slow bias nodes (the pair's base bias above all) lag the stairs, so
    a located point carries the stairs' history; refine() settles it. A
    case whose root lies outside its stairs runs again, up to LOCATE_RUNS
    runs in all: about the root where there is one, else below or above the
    stairs as OutOfSpan says.
    """
    plans = {c: plan_for(small[c]) for c in small}
    located = {}
    for k in range(1, LOCATE_RUNS + 1):
        names = {c: f"df{k}_{case(*c)}" for c in plans}
        run({names[c]: describing_deck(header, netlist, c, plan, name=names[c])
             for c, plan in plans.items()}, folder, jobs=jobs)
        again = {}
        for c, plan in plans.items():
            try:
                point, surfaces = read_describing(folder, names[c], plan)
            except model.OutOfSpan as error:
                again[c] = moved(plan, error.direction)
                continue
            except MeasureError as error:
                raise MeasureError(f"band {c[0]}, vtune {c[1]} V, stairs "
                                   f"{k}: {error}")
            if inside(point, plan) or k == LOCATE_RUNS:
                located[c] = (point, surfaces)
            else:
                again[c] = plan_about(point)
        if not again:
            return located
        plans = again
    raise MeasureError(f"no oscillation located in {LOCATE_RUNS} runs of "
                       f"stairs at " + ", ".join(f"band {b}, vtune {v} V"
                                                 for b, v in plans))


def refine(folder, header, netlist, located, jobs, saves="", keep=None):
    """Stage 3: a settled hold at each located point, a turn in frequency,
    and one Newton step (model.refine); again from the new point, up to
    HOLDS times, until the step is below STEP_F in f and STEP_A in A.

    Returns ({case: point}, {case: (name, plan) of its last hold}). With
    keep, the hold runs record only from keep cycles before the end of the
    hold (for pn's frozen points, which save every net)."""
    start = {c: point for c, (point, _) in located.items()}
    points, holds = {}, {}
    for k in range(HOLDS):
        plans, decks = {}, {}
        for c, point in start.items():
            name = f"hold{k + 1}_{case(*c)}"
            plans[c] = model.hold_plan(point)
            tstart = plans[c][0].hold - keep / point.f if keep else 0.0
            decks[name] = describing_deck(header, netlist, c, plans[c],
                                          name=name, saves=saves, tstart=tstart)
            holds[c] = (name, plans[c])
        run(decks, folder, jobs=jobs)
        again = {}
        for c, point in start.items():
            plot = select(read_raw(output(folder, holds[c][0])), "tran")
            try:
                held = model.fundamentals(plot, plans[c])
                new = model.refine(point, located[c][1], held)
            except MeasureError as error:
                raise MeasureError(f"band {c[0]}, vtune {c[1]} V, hold {k + 1}: "
                                   f"{error}")
            if abs(new.f / point.f - 1) < STEP_F and \
                    abs(new.amplitude / point.amplitude - 1) < STEP_A:
                points[c] = new
            else:
                again[c] = new
        if not again:
            return points, holds
        start = again
    raise MeasureError(f"no settled point after {HOLDS} holds at "
                       f"{', '.join(f'band {b}, vtune {v} V' for b, v in start)}")
