# ---------------------------------------------------------------------------
# junex/ymargin.py  negative-conductance start-up margin
# ---------------------------------------------------------------------------
"""Start-up margin from small-signal differential admittances.

    Ytotal = Ycore + Ytank + Yfollower
    f0     : Im Ytotal = 0 rising with omega, the one such crossing in band
    ratio  = -Re Ycore / (Re Ytank + max(Re Yfollower, 0))   at f0

The followers are a separate block: their conductance loads the tank where
positive and is credited as zero where negative, while their susceptance
stays in the resonance.

Every other rising crossing fx of Im Ytotal in the whole sweep is a further
parallel resonance, a mode that must not grow:

    gx = Re Ycore + Re Ytank + min(Re Yfollower, 0) >= 0   at fx

The followers are again taken in the sense that hurts the verdict: a
negative conductance (an emitter follower's input into a capacitive load)
drives the mode and counts, a positive one rests on the mixer load model
and is not credited as damping.

A rising crossing stands for a zero of Ytotal near the j omega axis. A mode
that grows fast can bend Im Ytotal clear of zero and leave no crossing, so
the modes are also counted. Those that grow are the zeros of Ytotal(s) with
Re s > 0. The core half holds the pair's route to the plane (drawn_active
and wire_active), and pair and route shorted at the plane can oscillate
near 100 GHz (they did with a 28 pH feed): Ycore can have a pole with
Re s > 0, and the winding of Ytotal counts zeros less such poles. Referred to the pair's collectors,

    F = (Ytotal - max(Re Yfollower, 0)) / vpair

with vpair the collector voltage per volt at the plane in the core run,
has the zeros of Ytotal and the poles of the pair at its own pins, of the
tank and of the followers, none with Re s > 0. Every half meets the plane
through an inductance, so F is inductive (-90 deg) at 0 and capacitive
(+90 deg, 1 / vpair ~ s^2 Lroute Cpair) at infinity, and by the argument
principle

    N = (180 - dphi) / 360,   dphi = unwrapped phase change of F, degrees

modes grow, each a clockwise turn of F through the negative real axis.
Where the main resonance does not grow (ratio under 1) the count may stay
undecided (growing_modes None): the ratio fails that case anyway.
The followers' positive conductance is left out, as at the crossings; where
there is none, as at fast_cold, the count is exact. N must be 1; N = 0 is
returned, for the ratio to judge.
"""

from dataclasses import dataclass

import numpy as np
import skrf

from junex.errors import MeasureError

Z0 = 50.0


@dataclass(frozen=True)
class Margin:
    f0: float
    g_core: float
    g_tank: float
    g_follower: float
    loss: float
    ratio: float
    re_total: float
    starts: bool
    falling_crossings: int
    growing_modes: int
    further: tuple = ()

    @property
    def second_mode(self):
        """The further crossing of least gx, or None if there is none."""
        return min(self.further, key=lambda x: x.g, default=None)


@dataclass(frozen=True)
class Crossing:
    """A further rising crossing: fx and its conductances."""
    f: float
    g: float
    g_core: float
    g_tank: float
    g_follower: float


@dataclass(frozen=True)
class Modes:
    """Growing modes, and where the phase passes the negative real axis."""
    n: int
    clockwise: tuple
    counter: tuple


def growing_modes(frequency, y, slack=90.0, step=90.0):
    """Zeros of y(s) with Re s > 0, in conjugate pairs, from its phase:

        N = (180 - dphi) / 360,   dphi = phi(last) - phi(first), unwrapped

    for y without poles in Re s > 0, inductive (-90 deg) below the first
    point and capacitive (+90 deg) above the last. The ends need not sit on
    the asymptotes (the coil's series R holds 10 GHz near -70 deg, the pair
    at slow_hot is not yet capacitive at 300 GHz), but together they must be
    within slack degrees of them, so that N is an integer within a quarter
    turn; no step above step degrees between points either, or the count
    fails.
    """
    frequency = np.asarray(frequency, float)
    phi = np.degrees(np.unwrap(np.angle(y)))
    jump = np.abs(np.diff(phi))
    if jump.max() > step:
        k = int(jump.argmax())
        raise MeasureError(f"phase steps {jump[k]:.0f} deg from "
                           f"{frequency[k] / 1e9:.4g} GHz: sweep too coarse to count modes")
    turns = (180 - (phi[-1] - phi[0])) / 360
    if abs(turns - round(turns)) * 360 > slack:
        raise MeasureError(f"phase {phi[0]:.0f} deg at {frequency[0] / 1e9:.4g} GHz "
                           f"and {(phi[-1] + 180) % 360 - 180:.0f} deg at "
                           f"{frequency[-1] / 1e9:.4g} GHz give {turns:.2f} modes: "
                           f"the sweep does not reach the asymptotes")

    # passes of the negative real axis, phi = 180 + 360 m
    turn = np.floor((phi - 180) / 360)
    passes = ([], [])
    for k in np.flatnonzero(np.diff(turn)):
        level = 180 + 360 * max(turn[k], turn[k + 1])
        share = (level - phi[k]) / (phi[k + 1] - phi[k])
        f = frequency[k] + share * (frequency[k + 1] - frequency[k])
        passes[bool(turn[k + 1] > turn[k])].append(float(f))
    return Modes(n=int(round(turns)),
                 clockwise=tuple(passes[0]), counter=tuple(passes[1]))


def network(frequency, admittance, name):
    """A scikit-rf 1-port from a differential admittance in siemens."""
    axis = skrf.Frequency.from_f(frequency, unit="hz")
    s = skrf.network.y2s(admittance.reshape(-1, 1, 1), z0=Z0)
    return skrf.Network(frequency=axis, s=s, z0=Z0, name=name)


def total(core, tank, follower):
    """The three 1-ports in parallel, seen from one port."""
    points = core.frequency.npoints
    through = np.tile(np.array([[0, 1], [1, 0]], complex), (points, 1, 1))
    port = skrf.Network(frequency=core.frequency, s=through, z0=Z0, name="port")
    return skrf.network.parallelconnect([port, core, tank, follower],
                                        [0, 0, 0, 0], name="total")


def margin(frequency, ycore, ytank, yfollower, band=(40e9, 70e9), vpair=None):
    """Margin at the one parallel resonance inside band; no further
    resonance anywhere in the sweep may grow, and no other mode either.
    vpair: the pair's collector voltage per volt at the plane, 1 if the
    plane is at the collectors."""
    frequency = np.asarray(frequency, float)
    if vpair is None:
        vpair = np.ones_like(frequency)
    ycore, ytank, yfollower, vpair = (np.asarray(y, complex)
                                      for y in (ycore, ytank, yfollower, vpair))
    if frequency.ndim != 1 or any(y.shape != frequency.shape
                                  for y in (ycore, ytank, yfollower, vpair)):
        raise MeasureError("frequency and admittances must be equal 1-D arrays")
    if not all(np.all(np.isfinite(x)) for x in (frequency, ycore, ytank, yfollower, vpair)):
        raise MeasureError("NaN or inf in the admittances")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase")

    # combine in scikit-rf
    core = network(frequency, ycore, "core")
    tank = network(frequency, ytank, "tank")
    follower = network(frequency, yfollower, "follower")
    ytotal = total(core, tank, follower).y[:, 0, 0]
    g_core, g_tank, g_follower = (n.y[:, 0, 0].real for n in (core, tank, follower))

    # zero crossings of the susceptance, whole sweep: crossing k lies
    # between points k and k + 1
    b = ytotal.imag
    rising = np.flatnonzero((b[:-1] < 0) & (b[1:] >= 0))
    inside = np.flatnonzero((frequency >= band[0]) & (frequency <= band[1]))
    if inside.size < 2:
        raise MeasureError(f"fewer than two points in band {band}")

    # the main resonance: both points in band
    main = rising[(rising >= inside[0]) & (rising < inside[-1])]
    falling = np.flatnonzero((b[inside[:-1]] > 0) & (b[inside[1:]] <= 0))
    if main.size != 1:
        raise MeasureError(f"{main.size} resonances (Im Ytotal rising "
                           f"through zero) in band, exactly one needed")

    def crossing(k):
        """fk and a linear reading y(fk) at the zero of b."""
        share = -b[k] / (b[k + 1] - b[k])
        return (frequency[k] + share * (frequency[k + 1] - frequency[k]),
                lambda y: y[k] + share * (y[k + 1] - y[k]))

    # conductances at f0
    f0, at_f0 = crossing(main[0])
    gc, gt, gf = at_f0(g_core), at_f0(g_tank), at_f0(g_follower)
    re_total = at_f0(ytotal.real)
    if gt <= 0:
        raise MeasureError(f"tank conductance {gt:.4g} S at {f0:.5g} Hz "
                           f"is not a loss (unphysical)")

    # further resonances, followers counted only where negative
    further = []
    for k in rising[rising != main[0]]:
        fx, at = crossing(k)
        gxc, gxt, gxf = at(g_core), at(g_tank), at(g_follower)
        further.append(Crossing(f=fx, g=gxc + gxt + min(gxf, 0.0),
                                g_core=gxc, g_tank=gxt, g_follower=gxf))
    growing = [x for x in further if x.g < 0]
    if growing:
        x = min(growing, key=lambda x: x.g)
        raise MeasureError(
            f"growing mode at {x.f / 1e9:.4g} GHz beside f0 {f0 / 1e9:.4g} GHz: "
            f"Re Y {x.g * 1e3:.4g} mS (core {x.g_core * 1e3:.4g}, tank "
            f"{x.g_tank * 1e3:.4g}, follower {x.g_follower * 1e3:.4g} mS), "
            f"{len(growing)} of {len(further)} further resonances grow")

    # negative follower conductance not credited
    loss = gt + max(gf, 0.0)
    ratio = -gc / loss

    # growing modes, counted at the collectors; followers as at the crossings
    try:
        modes = growing_modes(frequency, (ytotal - np.maximum(g_follower, 0.0)) / vpair)
    except MeasureError:
        # a main resonance that does not grow fails on its ratio in any
        # case, so only there may the count stay undecided
        if ratio >= 1:
            raise
        return Margin(f0=f0, g_core=gc, g_tank=gt, g_follower=gf,
                      loss=loss, ratio=ratio, re_total=re_total,
                      starts=bool(re_total < 0), falling_crossings=int(falling.size),
                      growing_modes=None, further=tuple(further))
    inside = [f for f in modes.clockwise if band[0] <= f <= band[1]]
    main_turn = min(inside, key=lambda f: abs(f - f0), default=None)
    if modes.n >= 2 or (modes.n == 1 and main_turn is None):
        extra = [f"{f / 1e9:.4g}" for f in modes.clockwise if f != main_turn]
        back = [f"{f / 1e9:.4g}" for f in modes.counter]
        raise MeasureError(
            f"{modes.n} growing modes, the main one at f0 {f0 / 1e9:.4g} GHz "
            f"{'not among them' if main_turn is None else 'among them'}: Ytotal/vpair "
            f"turns clockwise through the negative real axis also at "
            f"{', '.join(extra) or '?'} GHz"
            + (f" (back at {', '.join(back)} GHz)" if back else ""))
    if modes.n == 0 and ratio > 1:
        raise MeasureError(f"no growing mode, yet ratio {ratio:.3g} at f0 {f0 / 1e9:.4g} GHz")

    return Margin(f0=f0, g_core=gc, g_tank=gt, g_follower=gf,
                  loss=loss, ratio=ratio, re_total=re_total,
                  starts=bool(re_total < 0), falling_crossings=int(falling.size),
                  growing_modes=modes.n, further=tuple(further))


def worst(results):
    """The case of least ratio, independent of the order of the cases.

    A dict {case: result} gives (case, result); a list gives the item.
    A result is a Margin, a mapping with 'ratio', or a number.
    """
    if isinstance(results, dict):
        cases = list(results.items())
    else:
        cases = [(_identity(item), item) for item in results]
    if not cases:
        raise MeasureError("no cases")

    ranked = []
    for case, result in cases:
        ratio = _ratio(result)
        if not np.isfinite(ratio):
            raise MeasureError(f"case {case!r}: ratio is not a number")
        ranked.append((ratio, repr(case), case, result))

    # ties broken by the case label
    ratio, label, case, result = min(ranked, key=lambda row: row[:2])
    return (case, result) if isinstance(results, dict) else result


def disjoint_halves(core_instances, tank_instances):
    """Fail if an instance is counted in both the core and the tank."""
    core = {name.lower() for name in core_instances}
    tank = {name.lower() for name in tank_instances}
    both = sorted(core & tank)
    if both:
        raise MeasureError(f"instances in both core and tank: {', '.join(both)}")


def _ratio(result):
    if isinstance(result, Margin):
        return float(result.ratio)
    if isinstance(result, dict):
        if "ratio" not in result:
            raise MeasureError(f"result {result!r} has no ratio")
        return float(result["ratio"])
    try:
        return float(result)
    except (TypeError, ValueError):
        raise MeasureError(f"result {result!r} has no ratio") from None


def _identity(item):
    if isinstance(item, dict):
        return tuple(sorted((key, repr(value)) for key, value in item.items()))
    return item
