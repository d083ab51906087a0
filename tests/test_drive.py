# ---------------------------------------------------------------------------
# tests/test_drive.py  the locking drive on a known oscillator, record length
# ---------------------------------------------------------------------------
import math
import os
import subprocess
from pathlib import Path

import pytest

from junex import drive, model
from junex.errors import MeasureError
from junex.raw import read_raw, select

CASES = Path(__file__).parent / "cases" / "model"
# tests/cases/model/lock_tank.sp: the tank's 500 ohm and the coil's series r
L, C, R = 60e-12, 150e-15, 1.5
F0 = math.sqrt(1 / (L * C) - (R / L) ** 2) / (2 * math.pi)
G_TANK = 1 / 500 + R * C / L
A0 = math.sqrt(4 * (12e-3 - G_TANK - 0.5e-3) / (3 * 10e-3))
# Q from the tank's admittance: dB/dw = 2 C - 2 r^2 C^2 / L at resonance
Q_TANK = 2 * math.pi * F0 * (2 * C - 2 * R ** 2 * C ** 2 / L) / (2 * G_TANK)


def lock(tmp_path, start, held=1.0e-9):
    """One locking run of the known oscillator; (point, held reading)."""
    circuit, stop = drive.lock_sources(start, held)
    control = (f".control\nset num_threads=1\nsave {model.SAVES}\n"
               f"{drive.TRAN.format(stop=stop, start=0.0)}\nwrite lock.raw\n"
               f".endc\n.end\n")
    folder = tmp_path / "lock"
    folder.mkdir()
    (folder / "lock.sp").write_text((CASES / "lock_tank.sp").read_text()
                                    + circuit + control)
    done = subprocess.run(["ngspice", "-b", "lock.sp"], cwd=folder,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)),
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return drive.read_lock(tmp_path, "lock", drive.lock_plan(start, held))


def test_drive_locks_onto_a_known_oscillator(tmp_path):
    # 5 % low in f and 30 % low in A, as the small signal starts it
    start = drive.Start(f=0.95 * F0, amplitude=0.6, loss=G_TANK + 0.5e-3,
                        slope=2 * 2 * math.pi * F0 * C)
    point, held = lock(tmp_path, start)
    assert held.f == pytest.approx(F0, rel=1e-3)
    assert held.amplitude == pytest.approx(A0, rel=2e-2)
    assert abs(point.f / held.f - 1) < drive.STEP_F
    # gear at 0.1 ps reads the tank's resonance about 0.04 % low
    assert point.f == pytest.approx(F0, rel=6e-4)
    assert point.amplitude == pytest.approx(A0, rel=5e-3)
    assert point.q_tank == pytest.approx(Q_TANK, rel=1e-2)
    assert point.q == pytest.approx(Q_TANK * G_TANK / (G_TANK + 0.5e-3), rel=1e-2)


def test_record_length_is_read_from_the_deck():
    text = (CASES / "tuning_deck.sp").read_text()
    assert drive.record_length(text) == pytest.approx(2.8e-9)
    assert drive.age(drive.record_length(text), onset=1.1e-9) == \
        pytest.approx(0.7e-9)


def test_deck_without_a_transient_fails():
    with pytest.raises(MeasureError, match="0 tran lines"):
        drive.record_length((CASES / "no_tran.sp").read_text())


def test_garbled_stop_time_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        drive.record_length("tran 0.1p 3.5x 0 0.1p\n")


def test_transient_that_starts_too_late_fails():
    with pytest.raises(MeasureError, match="before its window"):
        drive.age(3.5e-9, onset=2.2e-9)


def test_missing_supply_run_fails(tmp_path):
    (tmp_path / "ss").mkdir()
    with pytest.raises(MeasureError, match="no such raw file"):
        drive.read_small_signal(tmp_path, 1, 0.6, 1.525)


def test_pushing_runs_are_in_the_small_signal_deck(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.5\n")
    netlist.write_text("")
    text = drive.small_signal_deck("t", header, netlist, points=(0.6,), vdd=1.5)
    assert "alterparam vdd = 1.475" in text and "alterparam vdd = 1.525" in text
    assert text.index("alterparam vdd") > text.rindex("write ss_b3_v0.6.raw")
    assert "write ss_b1_v0.6_vdd1.525.raw" in text
