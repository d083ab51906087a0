# ---------------------------------------------------------------------------
# junex/model.py  the frequency model: describing functions at the tank plane
# ---------------------------------------------------------------------------
"""Oscillation where the admittances at the tank plane sum to zero.

Every branch that meets the coil nodes (the tank plane) is a describing
function Y(A, f): the fundamental of its differential current over the
differential drive v(cp) - v(cn) = A sin(wt), with

    i_d = (i_p - i_n) / 2,    Y = I_d / V_d

so that a differential resistor R reads G = 1/R and its noise 4kT/R. The
branches, as bench/model.sp reads them:

    Ycore      pair and tail (the pair's route less the followers' share)
    Yfollower  the followers and the mixer load, through the pair's route
    Ytank      bank, varactor and their route, and the coil

The oscillator runs where

    Im(Ycore + Ytank + Yfollower) = 0   sets f
    Re(Ycore + Ytank + Yfollower) = 0   sets A

and the amplitude is stable where Re Y rises with A (the core's negative
conductance weakens as the pair limits). At one band and tuning voltage,
six driven stairs (three amplitudes by two frequencies) give each branch
as a surface, quadratic in A and linear in f, whose root locates the
oscillation. The pair's base bias settles over nanoseconds and lags the
stairs, so the point itself comes from a hold: the drive held at the
located A and f for 1.4 ns, close to how long the free-running transients
have oscillated when their last 1 ns window opens, then turned 1.5 % in frequency; one Newton step from the
held Y, with dY/df from the turn and dY/dA from the surfaces.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from junex.errors import MeasureError

BRANCHES = ("core", "follower", "tank")
POINTS = 256          # samples a cycle for the fundamental
CYCLES = 6            # whole cycles read at the end of each stair
SETTLED = 2.5e-3      # largest frequency drift a stair may show (0.25 %)
REACH = 0.15          # how far past the driven amplitudes a root may lie
F_STEP = 0.015        # the turn in frequency after a hold


class OutOfSpan(MeasureError):
    """The amplitude root lies outside the driven amplitudes, "below" or
    "above" them."""

    def __init__(self, message, direction):
        super().__init__(message)
        self.direction = direction


@dataclass(frozen=True)
class Stair:
    """One step of the drive: amplitude (V, differential peak), frequency
    (Hz) and how long it is held (s)."""
    amplitude: float
    frequency: float
    hold: float


@dataclass
class Point:
    """The oscillation of one band and tuning voltage, from the model."""
    f: float            # Hz
    amplitude: float    # V, differential peak at the tank plane
    loss: float         # S, Re(Ytank + Yfollower): the total loss G
    slope: float        # S/Hz, d Im(Ytotal)/df at the point
    branches: dict      # name: complex Y at the point

    @property
    def q(self):
        """Loaded Q = (w / 2G) dB/dw = (f / 2G) dB/df."""
        return self.f * self.slope / (2 * self.loss)

    @property
    def power(self):
        """Signal power in the loss: G A^2 / 2."""
        return 0.5 * self.loss * self.amplitude ** 2


def stairs(amplitudes, frequencies, first=1.0e-9, step=0.6e-9, turn=0.25e-9):
    """Three amplitudes by two frequencies, the frequency turning at each
    amplitude so that the drive is never far from settled: the first stair
    is held while the bias settles, each new amplitude for step, each new
    frequency for turn."""
    f1, f2 = frequencies
    order = []
    for k, a in enumerate(amplitudes):
        pair = (f1, f2) if k % 2 == 0 else (f2, f1)
        order.append(Stair(a, pair[0], first if k == 0 else step))
        order.append(Stair(a, pair[1], turn))
    return order


def drive_sources(plan, ramp=20e-12):
    """PWL sources amp and ph for a plan of stairs: the amplitude ramps to
    each stair's level, the phase runs on continuously."""
    ta, va, tp, vp = [0.0], [0.0], [0.0], [0.0]
    t = phase = 0.0
    for stair in plan:
        ta += [t + ramp, t + stair.hold]
        va += [stair.amplitude, stair.amplitude]
        t += stair.hold
        phase += 2 * np.pi * stair.frequency * stair.hold
        tp.append(t)
        vp.append(phase)

    def pwl(times, values):
        pairs = " ".join(f"{x:.6e} {y:.10e}" for x, y in zip(times, values))
        return f"pwl({pairs})"

    return (f"vamp amp 0 {pwl(ta, va)}\nvph ph 0 {pwl(tp, vp)}\n", t)


SAVES = ("v(cp) v(cn) v(ph) i(vsap) i(vsan) i(vstp) i(vstn) i(vslp) i(vsln) "
         "i(vsbp) i(vsbn)")


def branch_currents(plot):
    """Differential current of each branch, i_d = (i_p - i_n) / 2, and the
    coil's alone (its susceptance scales the settling test)."""
    def diff(name):
        return (plot[f"i({name}p)"] - plot[f"i({name}n)"]) / 2

    follower = diff("vsb")
    coil = diff("vsl")
    return {"core": diff("vsa") - follower,
            "follower": follower,
            "tank": diff("vst") + coil}, coil


def fundamentals(plot, plan, cycles=CYCLES, settled=SETTLED):
    """Y of each branch at the end of each stair: {branch: array of Y}.

    The last whole cycles of each stair are sampled at even phase steps of
    the drive; a stair whose total Y still moves by more than SETTLED in
    frequency terms between the first and second half of them fails.
    """
    t = np.asarray(plot["time"], float)
    phase = np.asarray(plot["v(ph)"], float)
    vd = plot["v(cp)"] - plot["v(cn)"]
    currents, coil = branch_currents(plot)
    for name, vector in [("time", t), ("v(ph)", phase), ("vd", vd),
                         ("coil", coil), *currents.items()]:
        if vector.size != t.size or not np.all(np.isfinite(vector)):
            raise MeasureError(f"{name}: not finite or not as long as time")
    if np.any(np.diff(phase) < -1e-9):
        raise MeasureError("the drive's phase runs backwards")

    grid = np.arange(POINTS) / POINTS
    basis = np.exp(-2j * np.pi * grid)
    result = {name: [] for name in currents}
    end = 0.0
    for stair in plan:
        end += stair.hold
        if end > t[-1] * (1 + 1e-9):
            raise MeasureError(f"the record ends at {t[-1] * 1e9:.3f} ns, "
                               f"before the stair ending at {end * 1e9:.3f} ns")
        last = np.interp(end, t, phase)
        halves = []
        for first, count in ((cycles, cycles // 2), (cycles // 2, cycles // 2)):
            start = last - 2 * np.pi * first
            phi = start + 2 * np.pi * (np.arange(count * POINTS) / POINTS)
            when = np.interp(phi, phase, t)
            wave = np.tile(basis, count)
            v1 = 2 * np.mean(np.interp(when, t, vd) * wave)
            if abs(v1) < 1e-3:
                raise MeasureError(f"no drive at {stair.amplitude} V, "
                                   f"{stair.frequency / 1e9:.3f} GHz")
            halves.append({name: 2 * np.mean(np.interp(when, t, i) * wave) / v1
                           for name, i in [*currents.items(), ("coil", coil)]})
        # a susceptance drift dB moves f by dB / (f dB/df), and f dB/df is
        # about twice the coil's susceptance
        drift = abs(sum(halves[1][b] for b in currents).imag
                    - sum(halves[0][b] for b in currents).imag)
        scale = 2 * abs(halves[1]["coil"].imag) + 1e-12
        if drift / scale > settled:
            raise MeasureError(f"the stair at {stair.amplitude:.3f} V, "
                               f"{stair.frequency / 1e9:.3f} GHz has not "
                               f"settled: {100 * drift / scale:.2f} % in f")
        for name in currents:
            result[name].append(halves[1][name])
    return {name: np.array(values) for name, values in result.items()}


class Surface:
    """Y(A, f) of one branch through six stairs: quadratic in A, linear in f.

    With a = A / A0 - 1 and x = f / f0 - 1 about the drive's middle,
    Y = (c0 + c1 a + c2 a^2) + x (d0 + d1 a + d2 a^2).
    """

    def __init__(self, amplitudes, frequencies, values):
        amplitudes = np.asarray(amplitudes, float)
        frequencies = np.asarray(frequencies, float)
        values = np.asarray(values, complex)
        if not (amplitudes.size == frequencies.size == values.size == 6):
            raise MeasureError("a surface needs six driven points")
        if np.unique(np.round(amplitudes, 9)).size != 3 or \
                np.unique(np.round(frequencies, 3)).size != 2:
            raise MeasureError("the six points are not three amplitudes by "
                               "two frequencies")
        self.a0 = amplitudes.mean()
        self.f0 = frequencies.mean()
        self.span = (amplitudes.min(), amplitudes.max())
        matrix = np.array([self._terms(a, f) for a, f in
                           zip(amplitudes, frequencies)])
        self.c = np.linalg.solve(matrix, values)

    def _terms(self, amplitude, f):
        a = amplitude / self.a0 - 1
        x = f / self.f0 - 1
        return np.array([1, a, a * a, x, x * a, x * a * a])

    def __call__(self, amplitude, f):
        return self._terms(amplitude, f) @ self.c

    def slope(self, amplitude, f):
        """dY/df."""
        a = amplitude / self.a0 - 1
        return (self.c[3] + self.c[4] * a + self.c[5] * a * a) / self.f0

    def slope_a(self, amplitude, f):
        """dY/dA."""
        a = amplitude / self.a0 - 1
        x = f / self.f0 - 1
        return (self.c[1] + 2 * self.c[2] * a
                + x * (self.c[4] + 2 * self.c[5] * a)) / self.a0


def fit(plan, values):
    """A Surface for each branch from the stairs and their Y."""
    amplitudes = [s.amplitude for s in plan]
    frequencies = [s.frequency for s in plan]
    missing = [b for b in BRANCHES if b not in values]
    if missing:
        raise MeasureError(f"no values for {', '.join(missing)}")
    return {b: Surface(amplitudes, frequencies, values[b]) for b in BRANCHES}


def solve(surfaces):
    """The oscillation point of a set of branch surfaces.

    For each A the frequency comes from Im Ytotal = 0 (linear in f), then A
    from Re Ytotal = 0; the root must lie near the driven amplitudes and Re
    Ytotal must rise through it.
    """
    def total(amplitude, f):
        return sum(s(amplitude, f) for s in surfaces.values())

    def total_slope(amplitude, f):
        return sum(s.slope(amplitude, f) for s in surfaces.values())

    any_surface = next(iter(surfaces.values()))
    f_mid = any_surface.f0
    lo, hi = any_surface.span
    lo, hi = lo * (1 - REACH), hi * (1 + REACH)

    def f_of(amplitude):
        """f where Im Ytotal = 0 at this amplitude; None where Im Ytotal
        does not rise with f (the surface's extrapolation past the stairs)."""
        b0 = total(amplitude, f_mid).imag
        db = total_slope(amplitude, f_mid).imag
        return f_mid - b0 / db if db > 0 else None

    def re(amplitude):
        f = f_of(amplitude)
        return np.nan if f is None else total(amplitude, f).real

    grid = np.linspace(lo, hi, 41)
    values = np.array([re(a) for a in grid])
    valid = np.isfinite(values)
    if not valid.any():
        raise MeasureError("Im Ytotal does not rise with frequency at any "
                           "driven amplitude: no resonance in the stairs")
    rising = np.flatnonzero(valid[:-1] & valid[1:]
                            & (values[:-1] < 0) & (values[1:] >= 0))
    if rising.size == 0:
        if np.all(values[valid] > 0):
            raise OutOfSpan(f"Re Ytotal is positive at every driven "
                            f"amplitude down to {lo:.3f} V: the loss wins "
                            f"there", "below")
        if np.all(values[valid] < 0):
            raise OutOfSpan(f"Re Ytotal is still negative at {hi:.3f} V: "
                            f"the amplitude lies above the driven span", "above")
        raise MeasureError("Re Ytotal falls with amplitude: no stable "
                           "amplitude (is the sign of Re Y flipped?)")
    if rising.size > 1:
        raise MeasureError("Re Ytotal crosses zero rising more than once")
    k = rising[0]
    amplitude = brentq(re, grid[k], grid[k + 1], xtol=1e-6)
    f = f_of(amplitude)
    branches = {name: s(amplitude, f) for name, s in surfaces.items()}
    loss = (branches["tank"] + branches["follower"]).real
    if loss <= 0:
        raise MeasureError("the tank and followers show no loss")
    return Point(f=f, amplitude=amplitude, loss=loss,
                 slope=total_slope(amplitude, f).imag, branches=branches)


def hold_plan(point, hold=1.4e-9, turn=0.25e-9, step=F_STEP):
    """A settled hold at a located point, then a short turn in frequency."""
    return [Stair(point.amplitude, point.f, hold),
            Stair(point.amplitude, point.f * (1 + step), turn)]


def refine(located, surfaces, held):
    """One Newton step from a settled hold.

    located is the point the stairs gave; held the branches' Y at the hold
    (settled, at located's A and f) and after the turn in frequency. dY/df
    comes from the two; dY/dA from the stairs' surfaces. Then
        [dRe/dA dRe/df] [dA]     [Re Y0]
        [dIm/dA dIm/df] [df] = - [Im Y0]
    """
    a, f = located.amplitude, located.f
    turned = f * (1 + F_STEP)
    y0 = {b: held[b][0] for b in BRANCHES}
    dy_df = {b: (held[b][1] - held[b][0]) / (turned - f) for b in BRANCHES}
    dy_da = {b: surfaces[b].slope_a(a, f) for b in BRANCHES}
    total = sum(y0.values())
    jf, ja = sum(dy_df.values()), sum(dy_da.values())
    matrix = np.array([[ja.real, jf.real], [ja.imag, jf.imag]])
    if abs(np.linalg.det(matrix)) < 1e-30:
        raise MeasureError("the hold's admittance does not move with A and f")
    da, df = np.linalg.solve(matrix, [-total.real, -total.imag])
    if abs(df) > 0.02 * f or abs(da) > 0.3 * a:
        raise MeasureError(f"the hold at {a:.3f} V, {f / 1e9:.3f} GHz lies far "
                           f"from the oscillation: a step of {da:+.3f} V, "
                           f"{df / 1e9:+.3f} GHz")
    branches = {b: y0[b] + dy_da[b] * da + dy_df[b] * df for b in BRANCHES}
    loss = (branches["tank"] + branches["follower"]).real
    if jf.imag <= 0 or loss <= 0:
        raise MeasureError("no resonance or no loss at the hold")
    return Point(f=f + df, amplitude=a + da, loss=loss, slope=jf.imag,
                 branches=branches)


def resonance(f, y):
    """Small-signal resonance: the one rising zero of Im y(f), and Re y
    there. Fails on none or several."""
    f = np.asarray(f, float)
    b = np.asarray(y).imag
    rising = np.flatnonzero((b[:-1] < 0) & (b[1:] >= 0))
    if rising.size != 1:
        raise MeasureError(f"{rising.size} rising zeros of Im Ytotal in "
                           f"{f[0] / 1e9:.0f} to {f[-1] / 1e9:.0f} GHz, "
                           f"one expected")
    k = rising[0]
    w = -b[k] / (b[k + 1] - b[k])
    return f[k] + w * (f[k + 1] - f[k]), \
        (1 - w) * np.real(y[k]) + w * np.real(y[k + 1])


def tuning_curve(v, f_small, v_ends, ratio_ends):
    """f(vtune) of one band: the small-signal resonance at each tuning
    voltage, scaled by the large-signal over small-signal ratio that the
    describing functions give at the two tuning ends, taken linear in the
    small-signal resonance between them (the ratio follows the varactor's
    state, not the tuning voltage itself)."""
    v, f_small = np.asarray(v, float), np.asarray(f_small, float)
    (r0, r1) = ratio_ends
    f0, f1 = np.interp(v_ends, v, f_small)
    if f1 == f0:
        raise MeasureError("the small-signal resonance does not tune")
    return f_small * (r0 + (r1 - r0) * (f_small - f0) / (f1 - f0))


def worst(cases, key=abs):
    """The case whose value is largest under key: (name, value)."""
    if not cases:
        raise MeasureError("no cases to compare")
    name = max(cases, key=lambda n: (key(cases[n]), str(n)))
    return name, cases[name]
