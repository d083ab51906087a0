# ---------------------------------------------------------------------------
# junex/fm.py  frequency noise from slow sources, and the power sum
# ---------------------------------------------------------------------------
"""Phase noise of slow sources that move the frequency: an estimate.

A quantity x that sets the oscillation frequency (the varactors' mean gate
voltage, the iref that the tail mirrors) moves it by K = df/dx, read from
two transients of the oscillator that differ only in x. The noise of x at
the offset, S_x(fm) one-sided from .noise, is then frequency noise
K^2 S_x(fm), and in the narrow-band approximation

    L_fm(fm) = K^2 S_x(fm) / (2 fm^2)

Each term is a noise power of its own, so the phase noise is the power sum
of the Leeson estimate and every FM term.
"""

import math

import numpy as np

from junex.errors import MeasureError


def sensitivity(f_base, f_moved, x_base, x_moved, least):
    """K = df/dx between two runs; fails where x moved by less than least."""
    values = (f_base, f_moved, x_base, x_moved)
    if not all(math.isfinite(v) for v in values):
        raise MeasureError("a frequency or a perturbation is not finite")
    step = x_moved - x_base
    if abs(step) < least:
        raise MeasureError(f"the perturbation moved its source by {step:.3g}, "
                           f"less than {least:.3g}")
    return (f_moved - f_base) / step


def fm_dbc(k, s, fm):
    """L(fm) in dBc/Hz of a source with sensitivity k (Hz per unit) and
    one-sided noise s (unit^2/Hz)."""
    if not (math.isfinite(k) and math.isfinite(s)) or s < 0:
        raise MeasureError("an FM term needs a finite K and a noise of 0 or more")
    if fm <= 0:
        raise MeasureError("the offset must be positive")
    power = k * k * s / (2 * fm * fm)
    if power <= 0:
        raise MeasureError("the source moves no frequency or has no noise")
    return 10 * math.log10(power)


def power_sum(*dbc):
    """Sum of noise powers given in dBc/Hz."""
    if not dbc or not all(math.isfinite(x) for x in dbc):
        raise MeasureError("a power sum needs finite terms")
    return 10 * math.log10(sum(10 ** (x / 10) for x in dbc))


def at_offset(f, s, fm):
    """S(fm) interpolated on log axes from a .noise sweep (f, S)."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise MeasureError("a noise sweep needs two or more points")
    if not (np.all(np.isfinite(s)) and np.all(s > 0) and np.all(np.diff(f) > 0)):
        raise MeasureError("a noise sweep must rise in frequency and be positive")
    if not f[0] * (1 - 1e-9) <= fm <= f[-1] * (1 + 1e-9):
        raise MeasureError(f"{fm:g} Hz lies outside the sweep, "
                           f"{f[0]:g} to {f[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(fm), np.log(f), np.log(s))))
