# ---------------------------------------------------------------------------
# junex/oscillation.py  figures of one oscillator transient
# ---------------------------------------------------------------------------
"""Frequency, swing, start-up, tail and kick timing of one transient plot.

The plot holds time, vout (outp - outn), vtank (coil nodes), tail (the tail
emitter voltage, proportional to the tail current), kick (the bench's kick
current), v(en), v(outp), v(outn) and power, as the transient decks write
them.
"""

from dataclasses import dataclass

import numpy as np

from junex.errors import MeasureError
from junex.wave import (crossing_time, frequency, settled_amplitude,
                        startup_time, swing_pp)

WINDOW = 1e-9
KICK_SPAN = 10e-12
KICK_AT = 20e-12
SMOOTH = 40e-12
QUIET_MV = 0.05
RISE = 1e-3
BIASED = 0.3


@dataclass
class Oscillation:
    f_ghz: float
    swing_mvpp: float
    startup_ns: float
    power_mw: float
    tail90_ns: float
    kick_ns: float
    kick_mv: float
    prekick_mv: float
    sink_vds_min_mv: float


VECTORS = ("time", "vout", "vtank", "tail", "kick", "v(en)", "v(outp)",
           "v(outn)", "power")


def analyse(plot, window=WINDOW):
    _check(plot)
    t = plot["time"]
    vout = plot["vout"]

    # a failed operating point starts the transient from zero volts
    start = min(plot["v(outp)"][0], plot["v(outn)"][0])
    if start < BIASED:
        raise MeasureError(f"outputs start at {start:.3g} V, not at their "
                           f"bias: the operating point did not converge")

    # enable, tail and kick timing
    en = plot["v(en)"]
    t_enable = crossing_time(t, en, 0.5 * en[-1])
    tail = _smoothed(t, plot["tail"], SMOOTH)
    tail_final = _last(t, tail, window).mean()
    if tail_final <= 0:
        raise MeasureError("tail current never turned on")
    t_tail = crossing_time(t, tail, 0.9 * tail_final)
    kick = plot["kick"]
    if kick.max() <= 0:
        raise MeasureError("no kick in the record")
    t_kick = crossing_time(t, kick, 0.5 * kick.max())
    if abs(t_kick - t_enable) > KICK_AT:
        raise MeasureError(f"kick at {t_kick * 1e9:.3f} ns is not at the "
                           f"enable's 50 % point, {t_enable * 1e9:.3f} ns")
    t_rise = _first_rise(t, kick)
    prekick_mv = _before(t, plot["vtank"], t_rise) * 1e3
    kick_mv = _kick_step(t, plot["vtank"], t_rise) * 1e3
    if prekick_mv < QUIET_MV and kick_mv > 1.0:
        raise MeasureError(f"kick leaves {kick_mv:.3g} mV, over 1 mV")

    # settled oscillation
    settled_amplitude(t, vout, window=window)
    start = startup_time(t, vout, t_enable, window=window)
    f = frequency(t, vout, window=window)
    swing = swing_pp(t, vout, window=window)
    trough = min(_last(t, plot["v(outp)"], window).min(),
                 _last(t, plot["v(outn)"], window).min())
    power = _last(t, plot["power"], window).mean()

    return Oscillation(
        f_ghz=f / 1e9,
        swing_mvpp=swing * 1e3,
        startup_ns=start * 1e9,
        power_mw=power * 1e3,
        tail90_ns=(t_tail - t_enable) * 1e9,
        kick_ns=(t_kick - t_enable) * 1e9,
        kick_mv=kick_mv,
        prekick_mv=prekick_mv,
        sink_vds_min_mv=trough * 1e3,
    )


def _check(plot):
    size = None
    for name in VECTORS:
        vector = np.asarray(plot[name], float)
        if vector.ndim != 1 or (size is not None and vector.size != size):
            raise MeasureError(f"vector {name} is not as long as time")
        if not np.all(np.isfinite(vector)):
            raise MeasureError(f"NaN or inf in {name}")
        size = vector.size


def _last(t, v, window):
    return v[t >= t[-1] - window]


def _smoothed(t, v, span):
    """Boxcar mean over span: the tail carries ripple at twice f."""
    step = span / 200
    grid = np.arange(t[0], t[-1], step)
    kernel = np.ones(200)
    total = np.convolve(np.interp(grid, t, v), kernel, mode="same")
    count = np.convolve(np.ones(grid.size), kernel, mode="same")
    return np.interp(t, grid, total / count)


def _first_rise(t, kick):
    """Time of the last sample at rest before the kick current rises."""
    moving = np.flatnonzero(kick > RISE * kick.max())
    if moving[0] == 0:
        raise MeasureError("kick current flows from the first sample")
    return t[moving[0] - 1]


def _before(t, vtank, t_rise):
    """Tank amplitude up to the kick's first rise: above QUIET_MV the enable
    itself has seeded the oscillation and the kick's own step cannot be told
    apart."""
    span = (t >= t_rise - KICK_SPAN) & (t <= t_rise)
    if not np.any(span):
        raise MeasureError("no samples before the kick")
    return np.abs(vtank[span]).max()


def _kick_step(t, vtank, t_kick):
    """Largest change of the tank voltage within KICK_SPAN of the kick."""
    before = np.interp(t_kick, t, vtank)
    span = (t >= t_kick) & (t <= t_kick + KICK_SPAN)
    if not np.any(span):
        raise MeasureError("no samples after the kick")
    return np.abs(vtank[span] - before).max()
