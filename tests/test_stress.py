# ---------------------------------------------------------------------------
# tests/test_stress.py  peak device voltages with known answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from junex.errors import MeasureError
from junex.stress import peak_vce, peak_vox

T = np.linspace(0, 1e-9, 1001)


def test_peak_vce_names_device_and_time():
    swing = 1.5 + 0.3 * np.sin(2 * np.pi * 3e9 * T)
    spike = np.full_like(T, 1.0)
    spike[600] = 2.1
    devices = {"xq1": (swing, np.zeros_like(T)),
               "xq2": (spike, np.zeros_like(T)),
               "xq3": (np.full_like(T, 2.5), np.full_like(T, 0.9))}
    assert peak_vce(T, devices) == (pytest.approx(2.1), "xq2", pytest.approx(T[600]))
    reordered = dict(reversed(devices.items()))
    assert peak_vce(T, reordered) == peak_vce(T, devices)


def test_peak_vce_is_collector_minus_emitter():
    vc = np.full_like(T, 0.2)
    ve = np.full_like(T, 1.2)
    ve[100] = 0.0
    value, device, time = peak_vce(T, {"xq1": (vc, ve)})
    assert value == pytest.approx(0.2)
    assert time == pytest.approx(T[100])


def test_peak_vox_takes_every_terminal_pair():
    zero = np.zeros_like(T)
    gate = np.full_like(T, 1.2)
    drain = zero.copy()
    drain[300] = -1.0
    source = zero.copy()
    source[400] = 3.1
    devices = {"xm1": (gate, drain, zero, zero),
               "xm2": (zero, zero, source, zero),
               "xm3": (gate, zero, zero, np.full_like(T, -0.5))}
    assert peak_vox(T, devices) == (pytest.approx(3.1), "xm2", pytest.approx(T[400]))
    del devices["xm2"]
    assert peak_vox(T, devices) == (pytest.approx(2.2), "xm1", pytest.approx(T[300]))


def test_peak_vox_counts_gate_to_bulk():
    zero = np.zeros_like(T)
    bulk = zero.copy()
    bulk[700] = -1.5
    value, device, time = peak_vox(T, {"xm1": (np.full_like(T, 1.0), zero, zero, bulk)})
    assert (value, device) == (pytest.approx(2.5), "xm1")
    assert time == pytest.approx(T[700])


def test_empty_input_fails():
    with pytest.raises(MeasureError):
        peak_vce(T, {})
    with pytest.raises(MeasureError):
        peak_vox(T, {})


def test_wrong_terminal_count_fails():
    with pytest.raises(MeasureError):
        peak_vox(T, {"xm1": (T, T)})
