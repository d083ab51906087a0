# ---------------------------------------------------------------------------
# tests/test_wave.py  transient measures on synthetic waveforms
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from junex.errors import MeasureError
from junex.wave import (crossing_time, frequency, rise_time,
                        settled_amplitude, startup_time, swing_pp)

F = 54.321e9
STEP = 0.2e-12


def sine(f=F, amplitude=0.3, offset=0.002, stop=3e-9):
    t = np.arange(0, stop, STEP)
    return t, offset + amplitude * np.sin(2 * np.pi * f * t + 0.4)


def start_up(enable=0.2e-9, sigma=2e10, first=1e-3, final=0.4, stop=2.5e-9):
    """Amplitude limited as A^2 is logistic; known 90 % time."""
    t = np.arange(0, stop, STEP)
    k = (final / first) ** 2 - 1
    after = np.clip(t - enable, 0, None)
    amplitude = final / np.sqrt(1 + k * np.exp(-2 * sigma * after))
    v = np.where(t > enable, amplitude * np.sin(2 * np.pi * F * (t - enable)), 0.0)
    ninety = np.log(k / (1 / 0.81 - 1)) / (2 * sigma)
    return t, v, ninety


# sine

def test_frequency_of_known_sine():
    t, v = sine()
    assert frequency(t, v) == pytest.approx(F, rel=5e-4)


def test_half_frequency_sine_is_not_taken_for_the_first():
    t, v = sine(f=F / 2)
    measured = frequency(t, v)
    assert measured == pytest.approx(F / 2, rel=5e-4)
    assert measured != pytest.approx(F, rel=0.1)


def test_frequency_over_a_window():
    t, v = sine()
    assert frequency(t, v, window=0.5e-9) == pytest.approx(F, rel=5e-4)


def test_weak_sine_needs_a_lower_least_amplitude():
    t, v = sine(amplitude=0.1)
    with pytest.raises(MeasureError, match="too small"):
        frequency(t, v, window=0.5e-9)
    assert frequency(t, v, window=0.5e-9, minimum=0.05) == pytest.approx(F, rel=5e-4)


def test_too_few_cycles_fail():
    t, v = sine()
    with pytest.raises(MeasureError, match="cycles"):
        frequency(t, v, window=0.15e-9)


def test_settled_amplitude_and_swing():
    t, v = sine()
    assert settled_amplitude(t, v) == pytest.approx(0.3, rel=1e-3)
    assert swing_pp(t, v) == pytest.approx(0.6, rel=1e-3)


# start-up

def test_startup_time_of_known_growth():
    t, v, ninety = start_up()
    measured = startup_time(t, v, 0.2e-9)
    assert abs(measured - ninety) < 3e-12


def test_frequency_skips_the_growing_cycles():
    t, v, _ = start_up()
    assert frequency(t, v) == pytest.approx(F, rel=5e-4)


def test_rise_time_of_known_growth():
    # amplitude A(t) = final / sqrt(1 + k exp(-2 sigma t)): 10 mV at a known t
    t, v, _ = start_up(first=1e-4)
    k = (0.4 / 1e-4) ** 2 - 1
    known = np.log(k / ((0.4 / 0.01) ** 2 - 1)) / (2 * 2e10)
    assert rise_time(t, v, 0.01, 0.2e-9) == pytest.approx(known, abs=3e-12)


def test_rise_time_counts_from_the_enable_and_takes_the_first_rise():
    t, v, _ = start_up(first=1e-4)
    early = rise_time(t, v, 0.01, 0.2e-9)
    assert rise_time(t, v, 0.01, 0.1e-9) == pytest.approx(early + 0.1e-9, abs=1e-15)
    assert rise_time(t, v, 0.2, 0.2e-9) > early


def test_rise_time_never_reached_is_none():
    t, v, _ = start_up(first=1e-9, sigma=2e9)
    assert rise_time(t, v, 0.01, 0.2e-9) is None


def test_rise_time_of_garbled_input_fails():
    t, v, _ = start_up()
    with pytest.raises(MeasureError):
        rise_time(t, v[:-1], 0.01, 0.2e-9)


def test_startup_takes_the_last_rise():
    t = np.arange(0, 2.5e-9, STEP)
    amplitude = np.interp(t, [0.1e-9, 0.5e-9, 0.7e-9, 0.8e-9, 1.0e-9],
                          [0.0, 0.4, 0.4, 0.2, 0.4])
    v = amplitude * np.sin(2 * np.pi * F * t)
    assert startup_time(t, v, 0.1e-9) == pytest.approx(0.86e-9, abs=2e-12)


def test_startup_before_growth_fails():
    t, v = sine()
    with pytest.raises(MeasureError, match="never rises"):
        startup_time(t, v, 1e-9)


# failures

def test_decaying_ring_fails():
    t, v = sine(offset=0)
    with pytest.raises(MeasureError, match="decaying"):
        settled_amplitude(t, v * np.exp(-t / 2e-9))


def test_growing_ring_fails():
    t, v = sine(offset=0)
    with pytest.raises(MeasureError, match="growing"):
        settled_amplitude(t, v * np.exp(t / 2e-9))


def test_constant_offset_fails():
    t, _ = sine()
    with pytest.raises(MeasureError, match="dead"):
        settled_amplitude(t, np.full_like(t, 0.3))


def test_too_small_amplitude_fails():
    t, v = sine(amplitude=0.1, offset=0)
    with pytest.raises(MeasureError, match="too small"):
        settled_amplitude(t, v)


def test_short_record_fails():
    t, v = sine(stop=0.5e-9)
    with pytest.raises(MeasureError, match="shorter"):
        settled_amplitude(t, v)


# crossings

def test_crossing_time_of_ramp():
    t = np.linspace(0, 1e-9, 101)
    assert crossing_time(t, t / 1e-9, 0.55) == pytest.approx(0.55e-9)
    assert crossing_time(t, 1 - t / 1e-9, 0.25, rising=False) == pytest.approx(0.75e-9)


def test_crossing_never_reached_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError, match="never"):
        crossing_time(t, t / 1e-9, 1.5)
    with pytest.raises(MeasureError, match="never"):
        crossing_time(t, t / 1e-9, 0.5, rising=False)


def test_mismatch_offset_is_not_a_ripple():
    t, v = sine(offset=0.01)
    assert settled_amplitude(t, v) == pytest.approx(0.3, rel=1e-3)


def test_modulation_is_uneven_not_decaying():
    t, v = sine()
    v = v * (1 + 0.03 * np.sin(2 * np.pi * 10e9 * t))
    with pytest.raises(MeasureError, match="uneven"):
        settled_amplitude(t, v)
