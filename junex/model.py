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
conductance weakens as the pair limits). The drive finds that point itself
(junex.drive): it locks onto Ytotal = 0 while the slow bias settles, then
turns in frequency and in amplitude. From the three readings, one Newton
step gives the point; dY/df comes from the frequency turn and dY/dA from
the amplitude turn.
"""

from dataclasses import dataclass

import numpy as np

from junex.errors import MeasureError

BRANCHES = ("core", "follower", "tank")
POINTS = 256          # samples a cycle for the fundamental
CYCLES = 6            # whole cycles read at the end of each stair
SETTLED = 2.5e-3      # largest frequency drift a stair may show (0.25 %)
FAR_F = 0.02          # a Newton step beyond these leaves the linear reach
FAR_A = 0.3


@dataclass(frozen=True)
class Stair:
    """One step of the drive: amplitude (V, differential peak), frequency
    (Hz) and how long it is held (s). A locking drive's stairs carry the
    amplitude and frequency it started from."""
    amplitude: float
    frequency: float
    hold: float


@dataclass
class Reading:
    """The drive and each branch's Y over the last cycles of one stair."""
    amplitude: float    # V, fundamental of v(cp) - v(cn)
    f: float            # Hz, from the drive's phase
    branches: dict      # name: complex Y


@dataclass
class Point:
    """The oscillation of one band and tuning voltage, from the model."""
    f: float            # Hz
    amplitude: float    # V, differential peak at the tank plane
    loss: float         # S, Re(Ytank + Yfollower): the total loss G
    slope: float        # S/Hz, d Im(Ytotal)/df at the point
    tank_slope: float   # S/Hz, d Im(Ytank)/df at the point
    branches: dict      # name: complex Y at the point

    @property
    def q(self):
        """Loaded Q = (w / 2G) dB/dw = (f / 2G) dB/df."""
        return self.f * self.slope / (2 * self.loss)

    @property
    def q_tank(self):
        """The tank half's own Q, from Ytank alone: (f / 2 G_tank) dB_tank/df.

        The loaded Q differs in both terms: its slope also holds the
        susceptance of the pair and the followers, whose capacitance adds
        stored energy, and of the pair's feed, and its G adds the
        followers' and the mixer's loss to the tank's own."""
        return self.f * self.tank_slope / (2 * self.branches["tank"].real)

    @property
    def power(self):
        """Signal power in the loss: G A^2 / 2."""
        return 0.5 * self.loss * self.amplitude ** 2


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


def readings(plot, plan, cycles=CYCLES, settled=SETTLED):
    """A Reading at the end of each stair.

    The last whole cycles of each stair are sampled at even phase steps of
    the drive; a stair whose total Y still moves by more than settled in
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
    result = []
    end = 0.0
    for stair in plan:
        end += stair.hold
        if end > t[-1] * (1 + 1e-9):
            raise MeasureError(f"the record ends at {t[-1] * 1e9:.3f} ns, "
                               f"before the stair ending at {end * 1e9:.3f} ns")
        last = np.interp(end, t, phase)
        if last - 2 * np.pi * cycles < phase[0]:
            raise MeasureError(f"fewer than {cycles} cycles recorded before "
                               f"{end * 1e9:.3f} ns")
        halves = []
        for first, count in ((cycles, cycles // 2), (cycles // 2, cycles // 2)):
            start = last - 2 * np.pi * first
            phi = start + 2 * np.pi * (np.arange(count * POINTS) / POINTS)
            when = np.interp(phi, phase, t)
            wave = np.tile(basis, count)
            v1 = 2 * np.mean(np.interp(when, t, vd) * wave)
            if abs(v1) < 1e-3:
                raise MeasureError(f"no drive in the stair ending at "
                                   f"{end * 1e9:.3f} ns")
            values = {name: 2 * np.mean(np.interp(when, t, i) * wave) / v1
                      for name, i in [*currents.items(), ("coil", coil)]}
            halves.append((abs(v1), values))
        # a susceptance drift dB moves f by dB / (f dB/df), and f dB/df is
        # about twice the coil's susceptance
        drift = abs(sum(halves[1][1][b] for b in currents).imag
                    - sum(halves[0][1][b] for b in currents).imag)
        scale = 2 * abs(halves[1][1]["coil"].imag) + 1e-12
        if drift / scale > settled:
            raise MeasureError(f"the stair ending at {end * 1e9:.3f} ns has "
                               f"not settled: {100 * drift / scale:.2f} % in f")
        span = end - np.interp(last - 2 * np.pi * (cycles // 2), phase, t)
        result.append(Reading(amplitude=halves[1][0], f=(cycles // 2) / span,
                              branches={b: halves[1][1][b] for b in currents}))
    return result


def fundamentals(plot, plan, cycles=CYCLES, settled=SETTLED):
    """Y of each branch at the end of each stair: {branch: array of Y}."""
    found = readings(plot, plan, cycles, settled)
    return {b: np.array([r.branches[b] for r in found]) for b in BRANCHES}


def slope_at(f, f0, b0, f1, b1):
    """dB/df at f of a susceptance known at two frequencies, through the
    reactance form B = a w - b / w that an LC tank follows exactly; a plain
    difference over a 1.5 % turn reads the slope 0.75 % low."""
    if f0 == f1:
        raise MeasureError("two readings at one frequency give no slope")
    a = (b1 * f1 - b0 * f0) / (f1 ** 2 - f0 ** 2)
    b = (b1 * f0 - b0 * f1) * f0 * f1 / (f1 ** 2 - f0 ** 2)
    return a + b / f ** 2


def newton(held, turned, raised):
    """One Newton step from three readings of a locked drive.

    held is read where the drive locked, turned after a turn in frequency
    and raised after a further turn in amplitude. dY/df comes from the
    first two, dY/dA from the last two. Then
        [dRe/dA dRe/df] [dA]     [Re Y0]
        [dIm/dA dIm/df] [df] = - [Im Y0]
    """
    if turned.f == held.f or raised.amplitude == turned.amplitude:
        raise MeasureError("the turns moved neither f nor A")
    a, f = held.amplitude, held.f
    y0 = held.branches
    dy_df = {b: (turned.branches[b] - y0[b]) / (turned.f - f) for b in BRANCHES}
    dy_da = {b: (raised.branches[b] - turned.branches[b])
             / (raised.amplitude - turned.amplitude) for b in BRANCHES}
    total = sum(y0.values())
    jf, ja = sum(dy_df.values()), sum(dy_da.values())
    matrix = np.array([[ja.real, jf.real], [ja.imag, jf.imag]])
    if abs(np.linalg.det(matrix)) < 1e-30:
        raise MeasureError("the drive's admittance does not move with A and f")
    da, df = np.linalg.solve(matrix, [-total.real, -total.imag])
    if abs(df) > FAR_F * f or abs(da) > FAR_A * a:
        raise MeasureError(f"the drive at {a:.3f} V, {f / 1e9:.3f} GHz lies far "
                           f"from the oscillation: a step of {da:+.3f} V, "
                           f"{df / 1e9:+.3f} GHz")
    branches = {b: y0[b] + dy_da[b] * da + dy_df[b] * df for b in BRANCHES}
    loss = (branches["tank"] + branches["follower"]).real
    if jf.imag <= 0 or loss <= 0:
        raise MeasureError("no resonance or no loss at the drive")

    def slope(names):
        return slope_at(f + df, f, sum(y0[b] for b in names).imag,
                        turned.f, sum(turned.branches[b] for b in names).imag)

    return Point(f=f + df, amplitude=a + da, loss=loss, slope=slope(BRANCHES),
                 tank_slope=slope(("tank",)), branches=branches)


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


def ratio_at(f_small, f_ends, ratio_ends):
    """The large-signal ratio of tuning_curve at one small-signal resonance."""
    (f0, f1), (r0, r1) = f_ends, ratio_ends
    if f1 == f0:
        raise MeasureError("the small-signal resonance does not tune")
    return r0 + (r1 - r0) * (f_small - f0) / (f1 - f0)


def slope_spread(v, f):
    """Kvco's largest slope over its mean, from a tuning curve sampled at
    rising voltages: (largest step slope, mean slope, their ratio)."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    if v.size < 2 or v.size != f.size or not np.all(np.isfinite(f)):
        raise MeasureError("a tuning curve needs two or more finite points")
    if np.any(np.diff(v) <= 0):
        raise MeasureError("the tuning voltages do not rise")
    slopes = np.diff(f) / np.diff(v)
    mean = (f[-1] - f[0]) / (v[-1] - v[0])
    if mean <= 0:
        raise MeasureError(f"the curve does not rise: mean slope "
                           f"{mean / 1e9:.3g} GHz/V")
    return slopes.max(), mean, slopes.max() / mean


def pushing(vdd, f):
    """df/dvdd in Hz/V from the frequencies at two or more supplies, by
    least squares."""
    vdd, f = np.asarray(vdd, float), np.asarray(f, float)
    if vdd.size < 2 or vdd.size != f.size or not np.all(np.isfinite(f)):
        raise MeasureError("pushing needs the frequency at two or more supplies")
    if np.ptp(vdd) <= 0:
        raise MeasureError("pushing needs two different supplies")
    return np.polyfit(vdd, f, 1)[0]


def worst(cases, key=abs):
    """The case whose value is largest under key: (name, value)."""
    if not cases:
        raise MeasureError("no cases to compare")
    name = max(cases, key=lambda n: (key(cases[n]), str(n)))
    return name, cases[name]
