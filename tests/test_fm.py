# ---------------------------------------------------------------------------
# tests/test_fm.py  FM terms of slow sources, and their power sum
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from junex import drive, fm
from junex.errors import MeasureError


def sideband_dbc(deviation, fm_hz, f0=1e9, rate=4e9, cycles=64):
    """Level of the first FM sideband over the carrier, from the spectrum of
    cos(w0 t + (deviation / fm) sin(wm t)), whole cycles of both tones."""
    t = np.arange(int(cycles * rate / fm_hz)) / rate
    v = np.cos(2 * np.pi * f0 * t + deviation / fm_hz * np.sin(2 * np.pi * fm_hz * t))
    spectrum = np.abs(np.fft.rfft(v)) ** 2
    bins = np.fft.rfftfreq(t.size, 1 / rate)
    carrier = spectrum[np.argmin(abs(bins - f0))]
    upper = spectrum[np.argmin(abs(bins - f0 - fm_hz))]
    return 10 * math.log10(upper / carrier)


def test_fm_term_matches_a_tone_sideband():
    # a source tone x = X sin(wm t) moves f by K X; its line holds X^2 / 2,
    # which fm_dbc takes as S in a 1 Hz bin
    k, x, fm_hz = 4e9, 1e-3, 50e6
    expected = sideband_dbc(k * x, fm_hz)
    assert fm.fm_dbc(k, x ** 2 / 2, fm_hz) == pytest.approx(expected, abs=0.01)
    assert fm.fm_dbc(-k, x ** 2 / 2, fm_hz) == pytest.approx(expected, abs=0.01)


def test_fm_term_by_hand():
    # 8 GHz/V on 18.7 nV/rtHz at 1 MHz: K^2 S / (2 fm^2)
    by_hand = 10 * math.log10(8e9 ** 2 * 18.7e-9 ** 2 / 2e12)
    assert fm.fm_dbc(8e9, 18.7e-9 ** 2, 1e6) == pytest.approx(by_hand)
    assert by_hand == pytest.approx(-79.5, abs=0.05)
    # white frequency noise falls 20 dB a decade
    assert fm.fm_dbc(8e9, 1e-16, 1e5) - fm.fm_dbc(8e9, 1e-16, 1e6) == \
        pytest.approx(20)


@pytest.mark.parametrize("k, s, fm_hz", [(0.0, 1e-16, 1e6), (1e9, 0.0, 1e6),
                                          (1e9, -1e-16, 1e6), (1e9, 1e-16, 0.0),
                                          (math.nan, 1e-16, 1e6)])
def test_fm_term_fails_without_a_term(k, s, fm_hz):
    with pytest.raises(MeasureError):
        fm.fm_dbc(k, s, fm_hz)


def test_sensitivity_sign_and_order():
    # f falls 25 MHz as x rises 1 uA
    assert fm.sensitivity(58.0e9, 57.975e9, 100e-6, 101e-6, 1e-7) == \
        pytest.approx(-25e6 / 1e-6)
    assert fm.sensitivity(57.975e9, 58.0e9, 101e-6, 100e-6, 1e-7) == \
        pytest.approx(-25e6 / 1e-6)
    assert fm.sensitivity(50.0e9, 50.08e9, 0.75, 0.76, 1e-3) == \
        pytest.approx(8e9)


def test_sensitivity_fails_on_a_step_too_small():
    with pytest.raises(MeasureError):
        fm.sensitivity(50e9, 50.001e9, 0.75, 0.7501, 2.5e-3)
    with pytest.raises(MeasureError):
        fm.sensitivity(math.nan, 50e9, 0.75, 0.76, 2.5e-3)


def test_power_sum():
    assert fm.power_sum(-90, -90) == pytest.approx(-90 + 10 * math.log10(2))
    assert fm.power_sum(-80, -100) == fm.power_sum(-100, -80)
    assert fm.power_sum(-80, -100) == pytest.approx(-79.957, abs=1e-3)
    with pytest.raises(MeasureError):
        fm.power_sum()
    with pytest.raises(MeasureError):
        fm.power_sum(-90, math.inf)


def test_noise_at_an_offset():
    f = np.array([1e5, 1e6, 1e7])
    s = 1e-17 * (1 + 3e5 / f)
    assert fm.at_offset(f, s, 1e6) == pytest.approx(1.3e-17)
    # a 1/f part is a straight line on log axes between the points
    pure = 1e-11 / f
    assert fm.at_offset(f, pure, 3e5) == pytest.approx(1e-11 / 3e5)
    for bad in (3e7, 1e4):
        with pytest.raises(MeasureError):
            fm.at_offset(f, s, bad)
    with pytest.raises(MeasureError):
        fm.at_offset(f[::-1], s, 1e6)
    with pytest.raises(MeasureError):
        fm.at_offset(f, -s, 1e6)


def test_case_names_between_the_ends():
    assert drive.case(3, 0.0) == "b3_lo"
    assert drive.case(3, 1.2) == "b3_hi"
    assert drive.case(0, 0.4) == "b0_v0.4"
    assert len({drive.case(1, v) for v in drive.TUNE_POINTS}) == len(drive.TUNE_POINTS)
