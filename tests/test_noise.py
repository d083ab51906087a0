# ---------------------------------------------------------------------------
# tests/test_noise.py  .noise on known resistors, and the Leeson arithmetic
# ---------------------------------------------------------------------------
import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from junex import noise
from junex.errors import MeasureError
from junex.raw import read_raw, select

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
T = 300.15


def dot_noise(tmp_path, body, output, at=1e6):
    """S(at) of output (V^2/Hz) and its DC voltage, from one ngspice run."""
    (tmp_path / ".spiceinit").write_text(
        f"set ngbehavior=hsa\nosdi {PDK}/osdi/r3_cmc.osdi\n")
    deck = tmp_path / "noise.sp"
    deck.write_text(f"* noise test\n.lib {PDK}/models/cornerRES.lib res_typ\n"
                    f".temp 27\n{body}\n.control\nset num_threads=1\noption sparse\n"
                    f"op\nwrite dc.raw\n"
                    f"noise {output} iin dec 10 100k 10meg\nsetplot noise1\n"
                    f"write noise.raw onoise_spectrum\n.endc\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    dc = float(np.real(select(read_raw(tmp_path / "dc.raw"), "op")[output][0]))
    plot = select(read_raw(tmp_path / "noise.raw"), "noise")
    f = np.real(plot["frequency"])
    s = np.real(plot["onoise_spectrum"]) ** 2
    return float(np.interp(at, f, s)), dc


def test_resistor_gives_4ktr(tmp_path):
    s, dc = dot_noise(tmp_path, "iin 0 a dc 1u ac 1\nr1 a 0 2k", "v(a)")
    assert dc == pytest.approx(2e-3)
    assert s == pytest.approx(4 * noise.K * T * 2e3, rel=1e-3)


def test_rppd_makes_its_noise(tmp_path):
    # 20 squares of the kit's rppd, as the core's bias dividers draw it
    s, dc = dot_noise(tmp_path, "iin 0 a dc 1u ac 1\nx1 a 0 0 rppd w=0.5u l=10u",
                      "v(a)")
    resistance = dc / 1e-6
    assert resistance > 1e3
    assert s == pytest.approx(4 * noise.K * T * resistance, rel=0.05)


def test_coil_series_r_makes_noise(tmp_path):
    coil = (ROOT / "ip" / "junex_coil.sp").read_text()
    s, _ = dot_noise(tmp_path, f"{coil}\niin 0 a dc 0 ac 1\nxcoil a 0 0 junex_coil",
                     "v(a)")
    r = 2 * math.pi * 54e9 * 36e-12 / 15
    assert s == pytest.approx(4 * noise.K * T * r, rel=0.02)


def test_loss_alone_gives_f_of_one():
    g = 4e-3
    assert noise.noise_factor(4 * noise.K * T * g, g, T) == pytest.approx(1.0)


@pytest.mark.parametrize("factor", [0.5, 1e3])
def test_f_outside_physical_range_fails(factor):
    g = 4e-3
    with pytest.raises(MeasureError):
        noise.noise_factor(factor * 4 * noise.K * T * g, g, T)


def test_isf_weighting():
    phases = 2 * np.pi * np.arange(16) / 16
    # a stationary source counts once
    flat = np.ones((16, 3))
    assert noise.effective(flat, phases) == pytest.approx([1, 1, 1])
    # a source only at the peaks of the voltage (sin = +-1) moves no phase
    peaks = np.zeros((16, 1))
    peaks[[4, 12]] = 1.0
    assert noise.effective(peaks, phases)[0] == pytest.approx(0, abs=1e-12)
    with pytest.raises(MeasureError):
        noise.effective(-flat, phases)


def test_flicker_corner_of_a_known_spectrum():
    f = np.logspace(3, 11, 81)
    s = 1e-21 * (1 + 300e3 / f)
    assert noise.flicker_corner(f, s) == pytest.approx(300e3, rel=1e-6)
    assert noise.flicker_corner(f, np.full_like(f, 1e-21)) == pytest.approx(0, abs=1e-6)


def test_leeson_by_hand():
    # F 4, Ps 1 mW, f0 50 GHz, Q 10, 1 MHz: (2 F k T / Ps)(f0 / 2 Q df)^2
    by_hand = 10 * math.log10(2 * 4 * noise.K * T / 1e-3 * (50e9 / 20e6) ** 2)
    assert noise.leeson(1e6, 50e9, 10, 4, 1e-3, T) == pytest.approx(by_hand)
    assert noise.leeson(1e6, 50e9, 10, 4, 1e-3, T, fc=1e6) == \
        pytest.approx(by_hand + 10 * math.log10(2))
    assert noise.fom(-100, 50e9, 1e6, 10e-3) == pytest.approx(100 + 20 * math.log10(5e4) - 10)
