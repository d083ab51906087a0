# ---------------------------------------------------------------------------
# tests/test_model.py  the describing-function model on known circuits
# ---------------------------------------------------------------------------
import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from junex import drive, model
from junex.errors import MeasureError
from junex.raw import read_raw, select

CASES = Path(__file__).parent / "cases" / "model"

# a parallel tank and a cubic negative conductance: i = -g1 v + g3 v^3, whose
# describing function is -g1 + (3/4) g3 A^2, so the oscillation sits at
# f = 1 / (2 pi sqrt(L C)) and A = sqrt(4 (g1 - G) / (3 g3))
L, C, G = 60e-12, 150e-15, 2.0e-3
G1, G3 = 8.0e-3, 10.0e-3
GF = 0.5e-3                                    # a follower's loss
F0 = 1 / (2 * math.pi * math.sqrt(L * C))
A0 = math.sqrt(4 * (G1 - G - GF) / (3 * G3))
STEP = 0.05e-12


def waves(plan, ramp=20e-12):
    """Amplitude and phase of a drive through plan's stairs, the phase
    continuous and each new amplitude ramped in."""
    ta, va, tp, vp = [0.0], [0.0], [0.0], [0.0]
    t = phase = 0.0
    for stair in plan:
        ta += [t + ramp, t + stair.hold]
        va += [stair.amplitude, stair.amplitude]
        t += stair.hold
        phase += 2 * np.pi * stair.frequency * stair.hold
        tp.append(t)
        vp.append(phase)
    time = np.arange(0, t + STEP / 2, STEP)
    return time, np.interp(time, ta, va), np.interp(time, tp, vp)


def synthetic(plan, core_sign=1.0):
    """A plot as bench/model.sp writes it, for a known circuit."""
    t, amp, phase = waves(plan)
    v = amp * np.sin(phase)
    dv = np.gradient(v, t)
    i_coil = np.concatenate([[0], np.cumsum((v[1:] + v[:-1]) / 2 * np.diff(t))]) / L
    i_tank = C * dv + G * v
    i_follower = GF * v
    i_core = core_sign * (-G1 * v + G3 * v ** 3)
    plot = {"time": t, "v(ph)": phase, "v(cp)": 0.75 + v / 2,
            "v(cn)": 0.75 - v / 2}
    for name, i in (("vsa", i_core + i_follower), ("vsb", i_follower),
                    ("vst", i_tank), ("vsl", i_coil)):
        plot[f"i({name}p)"], plot[f"i({name}n)"] = i, -i
    return plot


def locked(f, a, held=1.0e-9):
    """Stairs of a drive held at (a, f), turned in f and then in A."""
    start = drive.Start(f=f, amplitude=a, loss=G + GF, slope=1.0)
    return drive.lock_plan(start, held)


def point_from(plan, **kw):
    return model.newton(*model.readings(synthetic(plan, **kw), plan))


def test_known_tank_gives_its_frequency_and_amplitude():
    point = point_from(locked(F0 * 1.002, A0 * 1.02))
    assert point.f == pytest.approx(F0, rel=2e-4)
    assert point.amplitude == pytest.approx(A0, rel=5e-3)
    assert point.loss == pytest.approx(G + GF, rel=5e-3)
    # Q = (f / 2G) dB/df = w C / G for a parallel tank
    assert point.q == pytest.approx(2 * math.pi * F0 * C / (G + GF), rel=1e-2)


def test_tank_q_of_a_known_rlc_from_its_admittance():
    point = point_from(locked(F0 * 1.002, A0 * 1.02))
    assert point.q_tank == pytest.approx(2 * math.pi * F0 * C / G, rel=1e-2)
    assert point.q_tank > point.q


def test_tank_q_from_ngspice_admittance(tmp_path):
    (tmp_path / "rlc_tank.cir").write_text((CASES / "rlc_tank.cir").read_text())
    done = subprocess.run(["ngspice", "-b", "rlc_tank.cir"], cwd=tmp_path,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    ac = select(read_raw(tmp_path / "rlc_tank.raw"), "ac")
    f = np.real(ac["frequency"])
    y = -ac["i(vport)"]
    f0, g = model.resonance(f, y)
    # two readings 1.5 % apart, as the drive's turn gives them
    f1 = f0 * 1.015
    b0, b1 = np.interp(f0, f, y.imag), np.interp(f1, f, y.imag)
    q = f0 * model.slope_at(f0, f0, b0, f1, b1) / (2 * g)
    assert f0 == pytest.approx(F0, rel=1e-4)
    assert q == pytest.approx(2 * math.pi * F0 * 150e-15 * 500, rel=1e-2)


def test_slope_through_an_lc_susceptance_is_exact():
    def b(f):
        w = 2 * math.pi * f
        return w * C - 1 / (w * L)

    exact = 2 * math.pi * (C + 1 / ((2 * math.pi * F0) ** 2 * L))
    assert model.slope_at(F0, F0, b(F0), F0 * 1.015, b(F0 * 1.015)) == \
        pytest.approx(exact, rel=1e-9)
    with pytest.raises(MeasureError):
        model.slope_at(F0, F0, b(F0), F0, b(F0))


def test_drive_far_from_the_oscillation_fails():
    with pytest.raises(MeasureError, match="far"):
        point_from(locked(F0 * 1.05, A0))


def test_flipped_sign_of_re_y_fails():
    # Re Ytotal then falls with A: the only root lies far above the drive
    with pytest.raises(MeasureError):
        point_from(locked(F0, A0), core_sign=-1.0)


def test_unsettled_stair_fails():
    plan = locked(F0, A0)
    plot = synthetic(plan)
    # a capacitance that creeps through the record
    t = plot["time"]
    extra = 0.02 * C * np.gradient(plot["v(cp)"] - plot["v(cn)"], t) * t / t[-1]
    plot["i(vstp)"] = plot["i(vstp)"] + extra * 40
    plot["i(vstn)"] = plot["i(vstn)"] - extra * 40
    with pytest.raises(MeasureError, match="settled"):
        model.fundamentals(plot, plan)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        drive.read_lock(tmp_path, "lock1_b0_lo", locked(F0, A0))


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "lock1_b0_lo").mkdir()
    (tmp_path / "lock1_b0_lo" / "lock1_b0_lo.raw").write_bytes(
        b"Title: x\nPlotname: Transient Analysis\n\x00\xff garbage")
    with pytest.raises(MeasureError, match="lock1_b0_lo.raw: plot 1"):
        drive.read_lock(tmp_path, "lock1_b0_lo", locked(F0, A0))


def test_short_record_fails():
    plan = locked(F0, A0)
    plot = synthetic(plan)
    keep = plot["time"] < 0.8 * plot["time"][-1]
    with pytest.raises(MeasureError, match="ends"):
        model.fundamentals({k: v[keep] for k, v in plot.items()}, plan)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_band_in_either_order(order):
    errors = {(0, 0.0): 0.31, (0, 1.2): -0.12, (1, 0.0): 0.05,
              (1, 1.2): -0.74, (2, 0.0): 0.44, (3, 1.2): 0.2}
    items = list(errors.items())[::order]
    name, value = model.worst(dict(items))
    assert name == (1, 1.2) and value == -0.74


def test_resonance_needs_one_rising_zero():
    f = np.linspace(30e9, 90e9, 601)
    y = 1e-3 + 1j * (2 * math.pi * f * C - 1 / (2 * math.pi * f * L))
    f0, g = model.resonance(f, y)
    assert f0 == pytest.approx(F0, rel=1e-3) and g == pytest.approx(1e-3)
    with pytest.raises(MeasureError):
        model.resonance(f, y.real + 1j * np.ones_like(f))


def test_tuning_curve_meets_its_ends():
    curve = model.tuning_curve([0, 0.6, 1.2], [50e9, 51e9, 52e9],
                               (0, 1.2), (1.02, 1.04))
    assert curve[0] == pytest.approx(51e9) and curve[-1] == pytest.approx(54.08e9)
    assert curve[1] == pytest.approx(51e9 * 1.03)
    assert model.ratio_at(51e9, (50e9, 52e9), (1.02, 1.04)) == pytest.approx(1.03)


def test_tuning_curve_follows_the_small_signal_shape():
    # flat above 0.6 V: the large-signal ratio stays with the varactor
    curve = model.tuning_curve([0, 0.6, 1.2], [50e9, 52e9, 52e9],
                               (0, 1.2), (1.02, 1.04))
    assert curve[1] == pytest.approx(52e9 * 1.04)
    assert curve[2] == pytest.approx(52e9 * 1.04)


def test_largest_slope_over_mean_of_a_known_curve():
    v, f = np.loadtxt(CASES / "kvco_curve.txt", unpack=True)
    largest, mean, spread = model.slope_spread(v, f * 1e9)
    assert largest == pytest.approx(12e9)
    assert mean == pytest.approx(3.2e9 / 1.2)
    assert spread == pytest.approx(4.5)


@pytest.mark.parametrize("v, f", [
    ([0.0, 0.1], [50e9, float("nan")]),          # a point not measured
    ([0.0, 0.1, 0.1], [50e9, 51e9, 52e9]),       # voltages that do not rise
    ([0.0], [50e9]),                             # one point
    ([0.0, 0.1], [51e9, 50e9]),                  # falling with vtune
])
def test_garbled_tuning_curve_fails(v, f):
    with pytest.raises(MeasureError):
        model.slope_spread(v, f)


def test_pushing_of_a_known_linear_f():
    vdd, f = np.loadtxt(CASES / "pushing.txt", unpack=True)
    assert model.pushing(vdd, f * 1e9) == pytest.approx(0.8e9, rel=1e-6)


@pytest.mark.parametrize("vdd, f", [
    ([1.5], [55.3e9]),
    ([1.5, 1.5], [55.3e9, 55.4e9]),
    ([1.475, 1.525], [55.3e9, float("inf")]),
])
def test_garbled_pushing_fails(vdd, f):
    with pytest.raises(MeasureError):
        model.pushing(vdd, f)
