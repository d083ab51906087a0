# ---------------------------------------------------------------------------
# junex/drive.py  the driven tank plane: small-signal and locking runs
# ---------------------------------------------------------------------------
"""Decks of bench/model.sp for the model and pn benches, and their reading.

Stage 1, one deck a corner: the operating point and an .ac sweep of the
tank-plane admittances at every band and at TUNE_POINTS tuning voltages;
it gives the small-signal resonance, the loss and the tail current, which
start the drive. Stage 2 (settle), one deck a band and tuning end: a drive
that locks onto Ytotal = 0 from the operating point for as long as the
transients have oscillated when their window opens, then a turn in
frequency and one in amplitude, and a Newton step from the three
readings. Every deck runs in its own folder (junex.deck.run).
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from junex import model
from junex.deck import compose, output, run
from junex.errors import MeasureError
from junex.oscillation import WINDOW
from junex.raw import read_raw, select

ROOT = Path(__file__).resolve().parents[1]
BODY = ROOT / "bench" / "model.sp"
BANDS = {0: (0, 0), 1: (1, 0), 2: (0, 1), 3: (1, 1)}
ENDS = (0.0, 1.2)
TUNE_POINTS = tuple(round(0.1 * k, 1) for k in range(13))  # 0 to 1.2 V
AC_SPAN = "ac lin 201 35g 75g"
PUSH_CASE = (1, 0.6)
PUSH_STEP = 0.025                      # V either side of the corner's vdd

# The locking drive. It starts as an oscillator does, below the
# oscillation: at the small-signal resonance, 5 to 9 % under it on the
# extracted core, and at A_SHARE of (2/pi) Itail / G, the fundamental of a
# fully switched pair into the small-signal loss, but not below A_START.
# From 0.85 of it, above the oscillation, the pair's base bias aged faster
# than in a start and band 0 at vtune 1.2 V read 0.16 % high at tt.
A_START = 0.35
A_SHARE = 0.45
LOCK_F = 0.1e-9        # s, time constant of the frequency loop
LOCK_A = 0.1e-9        # s, of the amplitude loop where dG/dlnA = G
LOCK_FILTER = 20e-12   # s, demodulator's RC: passes 1/13 of the ripple at 2f
LOCK_OPEN = 30e-12     # s, loops closed once the amplitude has ramped
RAMP = 20e-12
TURN = 0.15e-9         # s, each turn; its last CYCLES are read
F_TURN = 0.015
A_TURN = 0.05
A_LEAST = 0.05         # V: a drive locked below this found no oscillation

# A locked point is taken once its Newton step is below STEP_F in f and
# STEP_A in A; else the drive starts again from the stepped point.
STEP_F = 2e-3
STEP_A = 0.03
LOCKS = 2

# The transients reach 90 % of their swing about 0.8 ns into the record at
# tt: the enable's 50 % point at 0.32 ns and a start-up of 0.43 to 0.49 ns
# (tuning, extracted); the model bench, which reads each transient, locks
# 1.69 to 1.70 ns at tt. The pn bench, which runs no transient, takes this
# onset.
ONSET = 0.8e-9
AGE_LEAST = 0.6e-9     # s, the loops need this from a 10 % start
TRAN = "tran 0.1p {stop:.6e} {start:.6e} 0.1p"
STOP = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.I | re.M)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def case(band, end):
    """Name of a (band, vtune) case: b1_lo and b1_hi at the tuning ends,
    b1_v0.4 between them."""
    if end in ENDS:
        return f"b{band}_{'lo' if end == ENDS[0] else 'hi'}"
    return f"b{band}_v{end:.1f}"


def record_length(text):
    """Stop time of the one tran line in a deck (s)."""
    found = STOP.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} tran lines in the deck, one expected")
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?",
                         found[0].lower())
    if not match:
        raise MeasureError(f"unreadable stop time {found[0]!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def age(record, onset=ONSET):
    """How long the drive locks: as long as the transient has oscillated
    (from 90 % of its swing) when its last WINDOW opens."""
    held = record - WINDOW - onset
    if not math.isfinite(held) or held < AGE_LEAST:
        raise MeasureError(f"the transient oscillates for {held * 1e9:.2f} ns "
                           f"before its window: under {AGE_LEAST * 1e9:.1f} ns")
    # whole picoseconds, so that the deck's stop time is the plan's end
    return round(held, 12)


def small_signal_deck(title, header, netlist, points=TUNE_POINTS, vdd=None):
    """One deck: op and .ac at every band and tuning point, a raw file each;
    with vdd (the corner's), PUSH_CASE again at vdd -+ PUSH_STEP."""
    lines = ["set num_threads=1", "set appendwrite"]
    saves = ("i(vsap) i(vsan) i(vstp) i(vstn) i(vslp) i(vsln) i(vsbp) i(vsbn) "
             "i(vdd)")

    def one(band, v, name, supply=None):
        bit0, bit1 = BANDS[band]
        return ([f"alterparam vdd = {supply:.6g}"] if supply else []) + [
            f"alterparam bit0 = {bit0}", f"alterparam bit1 = {bit1}",
            f"alterparam vtn = {v}", "reset", f"save {saves}",
            "op", f"write {name}.raw", AC_SPAN, f"write {name}.raw",
            "destroy all"]

    for band in BANDS:
        for v in points:
            lines += one(band, v, f"ss_b{band}_v{v:.1f}")
    if vdd is not None:
        for supply in (vdd - PUSH_STEP, vdd + PUSH_STEP):
            lines += one(*PUSH_CASE, supply_name(*PUSH_CASE, supply), supply)
    circuit = "vamp amp 0 0\nvph ph 0 0\n"
    return compose(title, BODY, header, netlist, "\n".join(lines), circuit)


def supply_name(band, v, supply):
    return f"ss_b{band}_v{v:.1f}_vdd{supply:.3f}"


@dataclass
class SmallSignal:
    f: float          # Hz, rising zero of Im Ytotal
    g: float          # S, Re Ytotal there (negative: it starts)
    loss: float       # S, Re(Ytank + Yfollower) there
    tail: float       # A, DC current into the pair's route
    slope: float      # S, f d Im(Ytotal)/df there


def read_small_signal(folder, band, v, supply=None):
    name = supply_name(band, v, supply) if supply else f"ss_b{band}_v{v:.1f}"
    path = output(folder, "ss", f"{name}.raw")
    plots = read_raw(path)
    op, ac = select(plots, "op"), select(plots, "ac")
    tail = float(np.real(op["i(vsap)"][0] + op["i(vsan)"][0]))
    f = np.real(ac["frequency"])
    currents, _ = model.branch_currents(ac)
    total = sum(currents.values())
    f0, g = model.resonance(f, total)
    loss = np.interp(f0, f, np.real(currents["tank"] + currents["follower"]))
    slope = f0 * np.interp(f0, (f[:-1] + f[1:]) / 2,
                           np.diff(total.imag) / np.diff(f))
    if tail <= 0:
        raise MeasureError(f"{path.name}: no tail current")
    if slope <= 0 or loss <= 0:
        raise MeasureError(f"{path.name}: no resonance with loss")
    return SmallSignal(f=f0, g=g, loss=loss, tail=tail, slope=slope)


@dataclass(frozen=True)
class Start:
    """Where a locking drive starts, and the small-signal scales of its
    loops."""
    f: float
    amplitude: float
    loss: float
    slope: float


def start_at(small):
    a_full = 2 / np.pi * small.tail / small.loss
    return Start(f=small.f, amplitude=max(A_SHARE * a_full, A_START),
                 loss=small.loss, slope=small.slope)


def lock_plan(start, held):
    """The stairs that the readings of a locking run end on."""
    return [model.Stair(start.amplitude, start.f, held),
            model.Stair(start.amplitude, start.f * (1 + F_TURN), TURN),
            model.Stair(start.amplitude * (1 + A_TURN),
                        start.f * (1 + F_TURN), TURN)]


def lock_sources(start, held):
    """Sources amp and ph of a drive that locks onto Ytotal = 0.

    The drive's current, -i(vac), is I/Q demodulated against its own phase,
    so that lk_pf = A Re(Ytotal) / 2 and lk_qf = A Im(Ytotal) / 2. The
    amplitude falls while Re Ytotal is positive, (ln A)' = -Re Y / (LOCK_A
    G), and the frequency while Im Ytotal is, f' = -f0 Im Y / (LOCK_F
    slope). At the point dG/dlnA is 0.6 G (fast_cold, where the tail is
    least) to 4.5 G (tt, band 0), so the amplitude loop runs at 0.02 to
    0.17 ns; at 0.3 ns it lagged the settling bias at fast_cold by 3 to 5 %
    in A. The phase is the reference ramp at f0 plus the integral of the
    offset, so the phase node stays a few radians and not hundreds. At held
    the loops open, and the frequency and then the amplitude turn.
    Returns (circuit text, stop time)."""
    stop = held + 2 * TURN
    w0 = 2 * math.pi * start.f
    scale = 1e-12                      # A/V: the loops' integrating caps are 1 pF
    open_at, close_at, raise_at = LOCK_OPEN, held, held + TURN
    lines = [
        f"vlkr lk_ref 0 pwl(0 0 {stop:.6e} {w0 * stop:.10e})",
        f"vlkg lk_gate 0 pwl(0 0 {open_at:.4e} 0 {open_at + RAMP:.4e} 1 "
        f"{close_at:.6e} 1 {close_at + 1e-12:.6e} 0)",
        f"vlkf lk_fs 0 pwl(0 0 {close_at:.6e} 0 {close_at + RAMP:.6e} {F_TURN})",
        f"vlks lk_as 0 pwl(0 1 {raise_at:.6e} 1 {raise_at + RAMP:.6e} "
        f"{1 + A_TURN})",
        f"vlka lk_a0 0 pwl(0 0 {RAMP:.4e} {start.amplitude:.6e})",
        # demodulator
        "blkp lk_p 0 v = -i(vac)*sin(v(ph))",
        "rlkp lk_p lk_pf 1",
        f"clkp lk_pf 0 {LOCK_FILTER:.4e}",
        "blkq lk_q 0 v = -i(vac)*cos(v(ph))",
        "rlkq lk_q lk_qf 1",
        f"clkq lk_qf 0 {LOCK_FILTER:.4e}",
        # amplitude loop
        f"blka 0 lk_av i = {scale:g}*v(lk_gate)*(-2*v(lk_pf))"
        f"/{LOCK_A * start.loss:.6e}",
        "clka lk_av 0 1p",
        "rlka lk_av 0 1e12",
        "blkamp amp 0 v = (v(lk_a0) + v(lk_av))*v(lk_as)",
        # frequency loop and phase
        f"blkx 0 lk_x i = {scale:g}*v(lk_gate)*(-2*v(lk_qf)/max(v(amp), 0.01))"
        f"/{LOCK_F * start.slope:.6e}",
        "clkx lk_x 0 1p",
        "rlkx lk_x 0 1e12",
        f"blkt 0 lk_th i = {scale * w0:.10e}*(v(lk_x) + (1 + v(lk_x))*v(lk_fs))",
        "clkt lk_th 0 1p",
        "rlkt lk_th 0 1e12",
        "blkph ph 0 v = v(lk_ref) + v(lk_th)",
    ]
    return "\n".join(lines) + "\n", stop


def lock_deck(header, netlist, case_, start, held, name, saves="", tstart=0.0):
    """One locking run at one (band, vtune) case."""
    band, v = case_
    circuit, stop = lock_sources(start, held)
    bit0, bit1 = BANDS[band]
    control = "\n".join([
        "set num_threads=1",
        f"alterparam bit0 = {bit0}", f"alterparam bit1 = {bit1}",
        f"alterparam vtn = {v}", "reset",
        f"save {model.SAVES} {saves}".strip(),
        TRAN.format(stop=stop, start=tstart), f"write {name}.raw"])
    return compose(f"locking drive, band {band}, vtune {v} V", BODY, header,
                   netlist, control, circuit)


def read_lock(folder, name, plan):
    """(point, the reading where it locked) of one locking run."""
    plot = select(read_raw(output(folder, name)), "tran")
    held, turned, raised = model.readings(plot, plan)
    if held.amplitude < A_LEAST:
        raise MeasureError(f"the drive fell to {held.amplitude * 1e3:.1f} mV: "
                           f"the loss wins at every amplitude")
    return model.newton(held, turned, raised), held


def settle(folder, header, netlist, small, ages, jobs, saves="", keep=None,
           spent=None):
    """Stage 2: a locking run at every case, and its Newton step.

    small and ages are {case: SmallSignal} and {case: lock time (s)}. A
    case whose step exceeds STEP_F or STEP_A runs again from the stepped
    point, up to LOCKS runs. Returns ({case: point}, {case: (name, plan)
    of its last run}). With keep, a run records only from keep cycles
    before the lock ends (for pn's frozen points, which save every net).
    spent, if given, gathers each run's CPU seconds."""
    starts = {c: start_at(small[c]) for c in small}
    points, runs = {}, {}
    for k in range(1, LOCKS + 1):
        decks = {}
        for c, start in starts.items():
            name = f"lock{k}_{case(*c)}"
            plan = lock_plan(start, ages[c])
            tstart = max(0.0, ages[c] - keep / (0.9 * start.f)) if keep else 0.0
            decks[name] = lock_deck(header, netlist, c, start, ages[c], name,
                                    saves=saves, tstart=tstart)
            runs[c] = (name, plan)
        used = run(decks, folder, jobs=jobs)
        if spent is not None:
            spent.update(used)
        again = {}
        for c, start in starts.items():
            try:
                point, held = read_lock(folder, *runs[c])
            except MeasureError as error:
                raise MeasureError(f"band {c[0]}, vtune {c[1]} V, locking run "
                                   f"{k}: {error}")
            if abs(point.f / held.f - 1) < STEP_F and \
                    abs(point.amplitude / held.amplitude - 1) < STEP_A:
                points[c] = point
            else:
                again[c] = Start(f=point.f, amplitude=point.amplitude,
                                 loss=start.loss, slope=start.slope)
        if not again:
            return points, runs
        starts = again
    raise MeasureError(f"no settled point after {LOCKS} locking runs at "
                       f"{', '.join(f'band {b}, vtune {v} V' for b, v in starts)}")
