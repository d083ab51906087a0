# ---------------------------------------------------------------------------
# tests/test_ymargin.py  start-up margin on a known RLC tank
# ---------------------------------------------------------------------------

import random

import numpy as np
import pytest

from junex.errors import MeasureError
from junex.ymargin import (disjoint_halves, margin, network, total, worst)

F = np.linspace(30e9, 80e9, 501)
W = 2 * np.pi * F

L_TANK = 80e-12
C_TANK = 90e-15
C_CORE = 12e-15
C_FOLLOWER = 6e-15
G_TANK = 2e-3
F0 = 1 / (2 * np.pi * np.sqrt(L_TANK * (C_TANK + C_CORE + C_FOLLOWER)))


def admittances(g_core=-5e-3, g_follower=-1e-3, g_tank=G_TANK):
    """Core conductance slopes with frequency: it must be read at f0."""
    slope = 1 - 0.1 * (F - 54e9) / 54e9
    ycore = g_core * slope + 1j * W * C_CORE
    ytank = g_tank + 1j * W * C_TANK + 1 / (1j * W * L_TANK)
    yfollower = g_follower + 1j * W * C_FOLLOWER
    return ycore, ytank, yfollower


def core_at_f0(g_core=-5e-3):
    return g_core * (1 - 0.1 * (F0 - 54e9) / 54e9)


# resonance and ratio

def test_scikit_rf_sum_equals_admittance_sum():
    ycore, ytank, yfollower = admittances()
    combined = total(network(F, ycore, "core"), network(F, ytank, "tank"),
                     network(F, yfollower, "follower"))
    assert np.allclose(combined.y[:, 0, 0], ycore + ytank + yfollower,
                       rtol=1e-9, atol=1e-12)


def test_known_tank_gives_f0_and_ratio():
    result = margin(F, *admittances())
    assert result.f0 == pytest.approx(F0, rel=1e-4)
    assert result.g_core == pytest.approx(core_at_f0(), rel=1e-4)
    assert result.ratio == pytest.approx(-core_at_f0() / G_TANK, rel=1e-4)
    assert result.re_total == pytest.approx(core_at_f0() + G_TANK - 1e-3, rel=1e-4)
    assert result.starts
    assert result.falling_crossings == 0


def test_negative_follower_conductance_is_not_credited():
    without = margin(F, *admittances(g_follower=0.0))
    negative = margin(F, *admittances(g_follower=-1e-3))
    assert negative.ratio == pytest.approx(without.ratio, rel=1e-9)
    assert negative.re_total < without.re_total


def test_positive_follower_conductance_is_loss():
    result = margin(F, *admittances(g_follower=1e-3))
    assert result.loss == pytest.approx(G_TANK + 1e-3, rel=1e-6)
    assert result.ratio == pytest.approx(-core_at_f0() / (G_TANK + 1e-3), rel=1e-4)


def test_flipped_core_sign_is_caught():
    result = margin(F, *admittances(g_core=5e-3))
    assert result.ratio == pytest.approx(-core_at_f0(5e-3) / G_TANK, rel=1e-4)
    assert result.ratio < 0
    assert not result.starts


def test_core_too_weak_does_not_start():
    result = margin(F, *admittances(g_core=-1.5e-3, g_follower=0.0))
    assert 0 < result.ratio < 1
    assert not result.starts


def test_tank_without_loss_fails():
    with pytest.raises(MeasureError, match="unphysical"):
        margin(F, *admittances(g_tank=0.0))


# crossings

def test_no_crossing_in_band_fails():
    with pytest.raises(MeasureError, match="0 resonances"):
        margin(F, *admittances(), band=(30e9, 40e9))


def synthetic(susceptance):
    zero = np.zeros_like(F, complex)
    return -5e-3 + 1j * susceptance, G_TANK + zero, zero


def test_two_rising_crossings_fail():
    b = 1e-3 * np.sin(2 * np.pi * (F - 46e9) / 16e9)
    with pytest.raises(MeasureError, match="2 resonances"):
        margin(F, *synthetic(b))


def test_falling_crossing_is_counted():
    b = -1e-3 * np.cos(2 * np.pi * (F - 38e9) / 40e9)
    result = margin(F, *synthetic(b))
    assert result.f0 == pytest.approx(48e9, rel=1e-4)
    assert result.falling_crossings == 1


# worst case

BANDS = {(band, end): ratio for band, end, ratio in [
    (0, "low", 3.1), (0, "high", 2.7), (1, "low", 2.9), (1, "high", 2.4),
    (2, "low", 2.6), (2, "high", 2.2), (3, "low", 2.5), (3, "high", 2.3)]}


def test_worst_band_in_any_order():
    cases = list(BANDS.items())
    orders = [cases, cases[::-1]]
    for seed in range(5):
        shuffled = cases[:]
        random.Random(seed).shuffle(shuffled)
        orders.append(shuffled)
    for order in orders:
        assert worst(dict(order)) == ((2, "high"), 2.2)
        rows = [{"band": b, "end": e, "ratio": r} for (b, e), r in order]
        assert worst(rows) == {"band": 2, "end": "high", "ratio": 2.2}


def test_worst_tie_does_not_depend_on_order():
    tied = {(0, "low"): 2.0, (3, "high"): 2.0, (1, "low"): 2.5}
    assert worst(tied)[0] == worst(dict(reversed(tied.items())))[0]


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst({})


# bench instance lists

def test_disjoint_halves():
    disjoint_halves(["xq1", "xq2"], ["xl1", "xc1"])
    with pytest.raises(MeasureError, match="xq2"):
        disjoint_halves(["xq1", "xq2"], ["xl1", "XQ2"])
