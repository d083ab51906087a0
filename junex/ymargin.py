# ---------------------------------------------------------------------------
# junex/ymargin.py  negative-conductance start-up margin
# ---------------------------------------------------------------------------
"""Start-up margin from small-signal differential admittances.

    Ytotal = Ycore + Ytank + Yfollower
    f0     : Im Ytotal = 0 rising with omega (the parallel resonance)
    ratio  = -Re Ycore / (Re Ytank + max(Re Yfollower, 0))   at f0

The followers are a separate block: their conductance loads the tank where
positive and is credited as zero where negative, while their susceptance
stays in the resonance.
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


def margin(frequency, ycore, ytank, yfollower, band=(40e9, 70e9)):
    """Margin at the one parallel resonance inside band."""
    frequency = np.asarray(frequency, float)
    ycore, ytank, yfollower = (np.asarray(y, complex)
                               for y in (ycore, ytank, yfollower))
    if frequency.ndim != 1 or any(y.shape != frequency.shape
                                  for y in (ycore, ytank, yfollower)):
        raise MeasureError("frequency and admittances must be equal 1-D arrays")
    if not all(np.all(np.isfinite(x)) for x in (frequency, ycore, ytank, yfollower)):
        raise MeasureError("NaN or inf in the admittances")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase")

    # combine in scikit-rf
    core = network(frequency, ycore, "core")
    tank = network(frequency, ytank, "tank")
    follower = network(frequency, yfollower, "follower")
    ytotal = total(core, tank, follower).y[:, 0, 0]

    # zero crossings of the susceptance in band
    inside = np.flatnonzero((frequency >= band[0]) & (frequency <= band[1]))
    if inside.size < 2:
        raise MeasureError(f"fewer than two points in band {band}")
    f = frequency[inside]
    b = ytotal.imag[inside]
    rising = np.flatnonzero((b[:-1] < 0) & (b[1:] >= 0))
    falling = np.flatnonzero((b[:-1] > 0) & (b[1:] <= 0))
    if rising.size != 1:
        raise MeasureError(f"{rising.size} resonances (Im Ytotal rising "
                           f"through zero) in band, exactly one needed")

    # conductances at f0
    i = rising[0]
    share = -b[i] / (b[i + 1] - b[i])
    f0 = f[i] + share * (f[i + 1] - f[i])

    def at_f0(y):
        return y.real[inside[i]] + share * (y.real[inside[i + 1]] - y.real[inside[i]])

    g_core = at_f0(core.y[:, 0, 0])
    g_tank = at_f0(tank.y[:, 0, 0])
    g_follower = at_f0(follower.y[:, 0, 0])
    re_total = at_f0(ytotal)
    if g_tank <= 0:
        raise MeasureError(f"tank conductance {g_tank:.4g} S at {f0:.5g} Hz "
                           f"is not a loss (unphysical)")

    # negative follower conductance not credited
    loss = g_tank + max(g_follower, 0.0)
    return Margin(f0=f0, g_core=g_core, g_tank=g_tank, g_follower=g_follower,
                  loss=loss, ratio=-g_core / loss, re_total=re_total,
                  starts=bool(re_total < 0), falling_crossings=int(falling.size))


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
