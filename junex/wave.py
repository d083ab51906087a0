# ---------------------------------------------------------------------------
# junex/wave.py  transient waveform measures
# ---------------------------------------------------------------------------
"""Measures on a differential oscillator waveform v(t), volts and seconds.

The envelope is one point per half cycle: the peak of |v - m| between two
crossings of m, placed at the time of that peak, where m is the mean of v
over the last cycle around it. Mismatch leaves a few millivolts of
differential offset on the outputs; taken about zero, a 10 mV offset on
0.3 V would read as a 7 % ripple and fail the flatness limit.
"""

import numpy as np

from junex.errors import MeasureError


def settled_amplitude(t, v, window=1e-9, flatness=0.02, minimum=0.2):
    """Mean envelope over the last window, in volts peak."""
    t, v = _checked(t, v)
    start = t[-1] - window
    if t[0] > start:
        raise MeasureError(f"record of {t[-1] - t[0]:.4g} s is shorter "
                           f"than the {window:.4g} s window")

    times, peaks = envelope(t, v)
    inside = times >= start
    if np.count_nonzero(inside) < 4:
        raise MeasureError("dead: fewer than two cycles in the window")
    times, peaks = times[inside], peaks[inside]

    mean = peaks.mean()
    spread = (peaks.max() - peaks.min()) / mean
    if spread > flatness:
        slope = np.polyfit(times - times[0], peaks, 1)[0]
        drift = slope * (times[-1] - times[0]) / mean
        if abs(drift) > flatness / 2:
            trend = "decaying" if drift < 0 else "growing"
        else:
            trend = "uneven (modulation)"
        raise MeasureError(f"{trend}: envelope varies {spread:.2%} over the "
                           f"window, more than {flatness:.2%}")
    if mean < minimum:
        raise MeasureError(f"too small: settled amplitude {mean:.4g} V "
                           f"below {minimum:.4g} V")
    return mean


def startup_time(t, v, t_enable, **settle):
    """Last rise of the envelope through 90 % of settled, after t_enable."""
    t, v = _checked(t, v)
    level = 0.9 * settled_amplitude(t, v, **settle)

    times, peaks = envelope(t, v)
    after = times > t_enable
    times, peaks = times[after], peaks[after]
    rising = np.flatnonzero((peaks[:-1] < level) & (peaks[1:] >= level))
    if rising.size == 0:
        raise MeasureError("envelope never rises through 90 % of settled "
                           "after the enable")

    i = rising[-1]
    crossing = times[i] + (level - peaks[i]) * (times[i + 1] - times[i]) \
        / (peaks[i + 1] - peaks[i])
    return crossing - t_enable


def rise_time(t, v, level, t_enable):
    """First rise of the envelope through level after t_enable, from
    t_enable; None where the record ends first."""
    t, v = _checked(t, v)
    times, peaks = envelope(t, v)
    after = times > t_enable
    times, peaks = times[after], peaks[after]
    rising = np.flatnonzero((peaks[:-1] < level) & (peaks[1:] >= level))
    if rising.size == 0:
        return None
    i = rising[0]
    crossing = times[i] + (level - peaks[i]) * (times[i + 1] - times[i]) \
        / (peaks[i + 1] - peaks[i])
    return crossing - t_enable


def frequency(t, v, window=None, minimum=0.2):
    """Mean frequency of the settled cycles, from rising zero crossings."""
    t, v = _checked(t, v)
    if window is None:
        half = 0.5 * settled_amplitude(t, v, minimum=minimum)
        start = t[0]
    else:
        half = 0.5 * settled_amplitude(t, v, window=window, minimum=minimum)
        start = t[-1] - window

    # half-cycle peaks either side of each rising crossing
    crossings = _rising_zero_crossings(t, v)
    times, peaks = envelope(t, v)
    before = np.searchsorted(times, crossings) - 1
    valid = (before >= 0) & (before + 1 < times.size)
    crossings, before = crossings[valid], before[valid]
    strong = (peaks[before] > half) & (peaks[before + 1] > half) \
        & (crossings >= start)

    # last unbroken run of strong cycles
    if not strong.size or not strong[-1]:
        raise MeasureError("no settled cycle at the end of the record")
    weak = np.flatnonzero(~strong)
    used = crossings[weak[-1] + 1:] if weak.size else crossings
    cycles = used.size - 1
    if cycles < 10:
        raise MeasureError(f"only {cycles} settled cycles, at least 10 needed")
    return cycles / (used[-1] - used[0])


def swing_pp(t, v, window=1e-9):
    """Peak-to-peak of v over the last window of a settled record."""
    t, v = _checked(t, v)
    settled_amplitude(t, v, window=window)
    last = t >= t[-1] - window
    return v[last].max() - v[last].min()


def crossing_time(t, v, level, rising=True):
    """First time v crosses level in the given direction."""
    t, v = _checked(t, v)
    if rising:
        found = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        found = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"v never crosses {level:.4g} {direction}")
    i = found[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def envelope(t, v):
    """Half-cycle peaks of |v - m|: (times, peaks), whole half cycles only."""
    t, v = _checked(t, v)
    centred = v - _local_mean(t, v)
    sign = np.signbit(centred)
    edges = np.flatnonzero(sign[1:] != sign[:-1]) + 1
    times = np.empty(max(edges.size - 1, 0))
    peaks = np.empty_like(times)
    magnitude = np.abs(centred)
    for k, (first, last) in enumerate(zip(edges[:-1], edges[1:])):
        i = first + np.argmax(magnitude[first:last])
        times[k], peaks[k] = _vertex(t, magnitude, i, first, last)
    return times, peaks


def _local_mean(t, v, points=50):
    """Mean of v over one period around each sample (the offset)."""
    rising = _rising_zero_crossings(t, v - v.mean())
    if rising.size < 3:
        return np.full_like(v, v.mean())
    period = np.median(np.diff(rising))
    grid = np.arange(t[0], t[-1], period / points)
    if grid.size <= points:
        return np.full_like(v, v.mean())

    # whole periods only; the ends hold the nearest whole-period mean
    mean = np.convolve(np.interp(grid, t, v), np.ones(points) / points,
                       mode="valid")
    centres = grid[:mean.size] + (points - 1) / 2 * (grid[1] - grid[0])
    return np.interp(t, centres, mean)


def _vertex(t, magnitude, i, first, last):

    # parabola through the peak sample and its neighbours
    if i == first or i == last - 1:
        return t[i], magnitude[i]
    y0, y1, y2 = magnitude[i - 1:i + 2]
    curvature = y0 - 2 * y1 + y2
    if curvature >= 0:
        return t[i], y1
    shift = 0.5 * (y0 - y2) / curvature
    step = t[i + 1] - t[i] if shift > 0 else t[i] - t[i - 1]
    return t[i] + shift * step, y1 - 0.25 * (y0 - y2) * shift


def _rising_zero_crossings(t, v):
    i = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _checked(t, v):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasureError("t and v must be equal 1-D arrays of 3 or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or inf in the waveform")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("time does not increase")
    return t, v
