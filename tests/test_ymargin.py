# ---------------------------------------------------------------------------
# tests/test_ymargin.py  start-up margin on a known RLC tank
# ---------------------------------------------------------------------------

import random
import re

import numpy as np
import pytest

from junex.errors import MeasureError
from junex.ymargin import (disjoint_halves, growing_modes, margin, network,
                            total, worst)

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


# further resonances: a series L2-C2 branch across the tank, as the pair's
# route with the pair's capacitance, gives a second parallel resonance f2

F_WIDE = np.linspace(10e9, 200e9, 1901)
W_WIDE = 2 * np.pi * F_WIDE
SEARCH = (30e9, 90e9)
C2 = 30e-15
L2 = 1 / ((2 * np.pi * 95e9) ** 2 * C2)          # series resonance 95 GHz


def parallel_resonances():
    """Roots of Im Ytotal = 0 in x = omega^2, lossless:
    x^2 L C L2 C2 - x (L C + L2 C2 + L C2) + 1 = 0."""
    c = C_TANK + C_CORE + C_FOLLOWER
    x = np.roots([L_TANK * c * L2 * C2, -(L_TANK * c + L2 * C2 + L_TANK * C2), 1])
    return np.sqrt(np.sort(x.real)) / (2 * np.pi)


F_MAIN, F_SECOND = parallel_resonances()


def two_modes(g_second, g_follower=0.0, g_main=-5e-3):
    """Core conductance g_main below 85 GHz and g_second above."""
    step = (1 + np.tanh((F_WIDE - 85e9) / 3e9)) / 2
    ycore = g_main + (g_second - g_main) * step + 1j * W_WIDE * C_CORE
    ytank = (G_TANK + 1j * W_WIDE * C_TANK + 1 / (1j * W_WIDE * L_TANK)
             + 1 / (1j * W_WIDE * L2 + 1 / (1j * W_WIDE * C2)))
    yfollower = g_follower + 1j * W_WIDE * C_FOLLOWER
    return ycore, ytank, yfollower


def growing(match):
    """Frequency in Hz and Re in S named by a growing-mode error."""
    found = re.search(r"growing mode at ([-+.\de]+) GHz.*Re Y ([-+.\de]+) mS",
                      str(match.value))
    assert found, str(match.value)
    return float(found[1]) * 1e9, float(found[2]) * 1e-3


def test_known_second_resonance():
    assert SEARCH[0] < F_MAIN < SEARCH[1] < F_SECOND < F_WIDE[-1]


def test_damped_second_mode_passes_and_is_reported():
    result = margin(F_WIDE, *two_modes(g_second=-1e-3), band=SEARCH)
    assert result.f0 == pytest.approx(F_MAIN, rel=1e-4)
    assert result.ratio == pytest.approx(5e-3 / G_TANK, rel=1e-4)
    assert len(result.further) == 1
    second = result.second_mode
    assert second.f == pytest.approx(F_SECOND, rel=1e-3)
    assert second.g == pytest.approx(-1e-3 + G_TANK, rel=1e-3)
    assert second.g_core == pytest.approx(-1e-3, rel=1e-3)


def test_growing_second_mode_fails_and_names_it():
    with pytest.raises(MeasureError, match="growing mode") as error:
        margin(F_WIDE, *two_modes(g_second=-3e-3), band=SEARCH)
    f, g = growing(error)
    assert f == pytest.approx(F_SECOND, rel=1e-3)
    assert g == pytest.approx(-3e-3 + G_TANK, rel=1e-3)


def test_negative_follower_conductance_drives_second_mode():
    # -1 + 2 - 1.5 mS: grows, though core and tank alone are damped
    with pytest.raises(MeasureError, match="growing mode") as error:
        margin(F_WIDE, *two_modes(g_second=-1e-3, g_follower=-1.5e-3), band=SEARCH)
    assert growing(error)[1] == pytest.approx(-0.5e-3, rel=1e-3)


def test_positive_follower_conductance_does_not_damp_second_mode():
    # -2.5 + 2 mS grows; the follower's +1 mS is not credited
    with pytest.raises(MeasureError, match="growing mode") as error:
        margin(F_WIDE, *two_modes(g_second=-2.5e-3, g_follower=1e-3), band=SEARCH)
    assert growing(error)[1] == pytest.approx(-0.5e-3, rel=1e-3)


def test_crossing_outside_band_is_not_the_main_resonance():
    # both rising crossings lie outside this band
    with pytest.raises(MeasureError, match="0 resonances"):
        margin(F_WIDE, *two_modes(g_second=-1e-3), band=(60e9, 90e9))
    # the band holds only f2: the crossing at F_MAIN is a further mode and
    # grows, -5 + 2 mS
    with pytest.raises(MeasureError, match="growing mode") as error:
        margin(F_WIDE, *two_modes(g_second=1e-3), band=(90e9, 200e9))
    f, g = growing(error)
    assert f == pytest.approx(F_MAIN, rel=1e-3)
    assert g == pytest.approx(-5e-3 + G_TANK, rel=1e-3)


def test_one_resonance_has_no_second_mode():
    result = margin(F, *admittances())
    assert result.further == ()
    assert result.second_mode is None


# growing modes by the argument principle: the same tank with loss in the
# L2-C2 branch and a core conductance g0 / (1 + s / wg) that rolls off above
# fg, all rational, so the modes are the roots of the numerator of Ytotal(s)

R2 = 1.0
C_ALL = C_TANK + C_CORE + C_FOLLOWER
P = np.polynomial.Polynomial
W0 = 2 * np.pi * 100e9                           # s = W0 x, roots well scaled


def rolloff(g0, fg, f=F_WIDE):
    """Ycore, Ytank, Yfollower; Ytotal = g0 / (1 + s/wg) + G + s C + 1/(s L)
    + 1/(R2 + s L2 + 1/(s C2))."""
    s = 2j * np.pi * f
    ycore = g0 / (1 + s / (2 * np.pi * fg)) + s * C_CORE
    ytank = (G_TANK + s * C_TANK + 1 / (s * L_TANK)
             + 1 / (R2 + s * L2 + 1 / (s * C2)))
    return ycore, ytank, s * C_FOLLOWER


def rolloff_zeros(g0, fg):
    """Roots in 1/s of Ytotal s L (1 + s/wg)(s^2 L2 C2 + s R2 C2 + 1)."""
    s = P([0, W0])
    t, b = 1 + s / (2 * np.pi * fg), s * s * L2 * C2 + s * R2 * C2 + 1
    num = (g0 * s * L_TANK * b + (G_TANK + s * C_ALL) * s * L_TANK * b * t
           + b * t + s * C2 * s * L_TANK * t)
    return num.roots() * W0


def right_half(zeros):
    """Modes with Re s > 0, one a conjugate pair; none may be real."""
    right = zeros[zeros.real > 0]
    assert np.all(abs(right.imag) > 0)
    return len(right) // 2


def count(f, ycore, ytank, yfollower, vpair=1.0):
    return growing_modes(f, (ycore + ytank + yfollower) / vpair)


def test_main_mode_alone_grows():
    # roots, GHz and 1/ns: 43.5 +10.2 grows, 110.1 -5.9 damped (and -289, real)
    assert right_half(rolloff_zeros(-12e-3, 40e9)) == 1
    assert count(F_WIDE, *rolloff(-12e-3, 40e9)).n == 1
    assert margin(F_WIDE, *rolloff(-12e-3, 40e9), band=SEARCH).growing_modes == 1


def test_second_mode_growing_is_counted():
    # roots: 45.6 +29.9 and 110.0 +7.6 grow
    assert right_half(rolloff_zeros(-12e-3, 400e9)) == 2
    modes = count(F_WIDE, *rolloff(-12e-3, 400e9))
    assert modes.n == 2
    assert modes.clockwise[1] == pytest.approx(F_SECOND, rel=0.02)
    with pytest.raises(MeasureError, match="growing mode"):
        margin(F_WIDE, *rolloff(-12e-3, 400e9), band=SEARCH)


def test_damped_everywhere_is_returned_with_no_mode():
    # roots: 45.6 -2.5 and 110.7 -7.4 damped
    assert right_half(rolloff_zeros(-3e-3, 40e9)) == 0
    result = margin(F_WIDE, *rolloff(-3e-3, 40e9), band=SEARCH)
    assert result.growing_modes == 0
    assert result.ratio < 1 and not result.starts


def test_falling_crossing_is_counted():
    # the L2-C2 branch's series resonance at 95 GHz, in a band to 100 GHz
    result = margin(F_WIDE, *rolloff(-12e-3, 40e9), band=(30e9, 100e9))
    assert result.falling_crossings == 1
    assert result.growing_modes == 1


def test_sweep_short_of_the_asymptotes_fails():
    # at 100 GHz, past the series resonance, Ytotal is inductive again
    short = F_WIDE[F_WIDE <= 100e9]
    with pytest.raises(MeasureError, match="asymptotes"):
        margin(short, *rolloff(-12e-3, 40e9, short), band=SEARCH)


def test_undecided_count_is_left_to_a_failing_ratio():
    # damped main resonance (ratio under 1) on the short sweep: the count is
    # undecided (0.5 turn), the case returns its ratio for the row to fail
    short = F_WIDE[F_WIDE <= 100e9]
    result = margin(short, *rolloff(-3e-3, 40e9, short), band=SEARCH)
    assert result.growing_modes is None
    assert 0 < result.ratio < 1


def test_coarse_sweep_fails():
    coarse = np.linspace(10e9, 200e9, 40)
    with pytest.raises(MeasureError, match="too coarse"):
        margin(coarse, *rolloff(-12e-3, 40e9, coarse), band=SEARCH)


# a fast second mode with no crossing, as on the extracted core at
# fast_cold: the pair behind its route to the plane, the tank behind its
# wire. Shorted at the plane, pair and route oscillate (a pole of Ycore with
# Re s > 0); the mode they make with the tank grows fast, and Im Ytotal
# rises through zero only at the main resonance

G_PAIR, C_PAIR = -10e-3, 40e-15
L_ROUTE, R_ROUTE = 56e-12, 1.1                   # drawn_active, both sides
L_WIRE, R_WIRE, G_TANK_B = 22e-12, 1.0, 6e-3


def routed(f=F_WIDE):
    """Ycore = Ypair vpair, vpair = 1 / (1 + Zroute Ypair); Ytank behind
    its wire."""
    s = 2j * np.pi * f
    ypair = G_PAIR + s * C_PAIR
    vpair = 1 / (1 + (R_ROUTE + s * L_ROUTE) * ypair)
    ytank = 1 / (R_WIRE + s * L_WIRE + 1 / (G_TANK_B + s * C_TANK + 1 / (s * L_TANK)))
    return ypair * vpair, ytank, vpair


def routed_zeros():
    """Modes: roots of p (zw n + s L) + n (1 + zr p), p = Ypair, zr, zw the
    route and wire, n = G s L + s^2 L C + 1; and the poles of Ycore."""
    s = P([0, W0])
    p, zr, zw = G_PAIR + s * C_PAIR, R_ROUTE + s * L_ROUTE, R_WIRE + s * L_WIRE
    n = G_TANK_B * s * L_TANK + s * s * L_TANK * C_TANK + 1
    return ((p * (zw * n + s * L_TANK) + n * (1 + zr * p)).roots() * W0,
            (1 + zr * p).roots() * W0)


def test_fast_mode_without_crossing_fails_by_the_count():
    # roots: 47.3 +40.1 and 110.6 +38.1 grow; Ycore's pole 104.2 +115.2
    zeros, poles = routed_zeros()
    assert right_half(zeros) == 2
    assert right_half(poles) == 1
    ycore, ytank, vpair = routed()
    zero = np.zeros_like(ycore)

    # the crossing guard alone passes: one rising crossing in the sweep
    b = (ycore + ytank).imag
    assert np.count_nonzero((b[:-1] < 0) & (b[1:] >= 0)) == 1

    # Ytotal itself ends inductive: its winding would count zeros less poles
    with pytest.raises(MeasureError, match="asymptotes"):
        count(F_WIDE, ycore, ytank, zero)
    assert count(F_WIDE, ycore, ytank, zero, vpair).n == 2
    with pytest.raises(MeasureError, match="2 growing modes") as error:
        margin(F_WIDE, ycore, ytank, zero, band=SEARCH, vpair=vpair)
    extra = re.search(r"also at ([\d.]+) GHz", str(error.value))
    assert 100 < float(extra[1]) < 200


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
