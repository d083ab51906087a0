# ---------------------------------------------------------------------------
# tests/test_raw.py  raw reader against real ngspice output
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from junex.errors import MeasureError
from junex.raw import read_raw, select
from junex.wave import frequency

CASES = Path(__file__).parent / "cases"


def simulate(deck, folder):
    """Run a deck in folder; the values it printed, by name."""
    shutil.copy(CASES / deck, folder)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    printed = {}
    for name, value in re.findall(r"^(\S+) = (\S+)$", run.stdout, re.MULTILINE):
        parts = [float(x) for x in value.split(",")]
        printed[name] = complex(*parts) if len(parts) == 2 else parts[0]
    return printed


@pytest.fixture(scope="module")
def tran(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tran")
    return folder, simulate("tran_sine.cir", folder)


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac")
    return folder, simulate("ac_rlc.cir", folder)


# real files

@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_transient_matches_ngspice_print(tran, name):
    folder, printed = tran
    plots = read_raw(folder / name)
    assert [plot.kind for plot in plots] == ["tran"]
    plot = plots[0]
    assert plot.name == "Transient Analysis"
    assert list(plot) == ["time", "v(in)", "v(out)", "i(vin)"]
    for vector in plot:
        assert plot[vector].dtype == float
        assert plot[vector][777] == pytest.approx(printed[f"{vector}[777]"], rel=1e-10)


@pytest.mark.parametrize("name", ["ac_binary.raw", "ac_ascii.raw"])
def test_ac_matches_ngspice_print(ac, name):
    folder, printed = ac
    plots = read_raw(folder / name)
    assert [plot.kind for plot in plots] == ["ac", "op"]
    plot = select(plots, "ac")
    assert plot["frequency"].dtype == float
    assert plot["frequency"][13] == pytest.approx(53e9)
    for vector in ("v(out)", "i(vport)"):
        assert plot[vector].dtype == complex
        assert plot[vector][13] == pytest.approx(printed[f"{vector}[13]"], rel=1e-10)

    # source current from the 10 ohm feed: sign and phase
    current = -(plot["v(p)"] - plot["v(out)"]) / 10
    assert np.allclose(plot["i(vport)"], current, rtol=1e-9)

    op = select(plots, "op")
    assert op["v(p)"][0] == pytest.approx(printed["v(p)"])
    assert op["i(vport)"][0] == pytest.approx(printed["i(vport)"])


def test_vector_names_are_lowercase(tran):
    folder, _ = tran
    plot = read_raw(folder / "tran_binary.raw")[0]
    assert plot["V(OUT)"] is plot["v(out)"]
    assert "I(VIN)" in plot
    with pytest.raises(MeasureError, match="v\\(outp\\)"):
        plot["v(outp)"]


def test_read_vectors_feed_the_measures(tran):
    folder, _ = tran
    plot = read_raw(folder / "tran_binary.raw")[0]
    measured = frequency(plot["time"], plot["v(in)"])
    assert measured == pytest.approx(54.321e9, rel=5e-4)


# bad files

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "random.raw"
    path.write_bytes(np.random.default_rng(7).bytes(4096))
    with pytest.raises(MeasureError):
        read_raw(path)


def test_truncated_binary_fails_at_every_cut(tran, tmp_path):
    folder, _ = tran
    data = (folder / "tran_binary.raw").read_bytes()
    path = tmp_path / "cut.raw"
    for cut in np.linspace(1, len(data) - 1, 60).astype(int):
        path.write_bytes(data[:cut])
        with pytest.raises(MeasureError):
            read_raw(path)


@pytest.mark.parametrize("keep", [0.5, 0.97])
def test_truncated_ascii_fails(ac, tmp_path, keep):
    folder, _ = ac
    data = (folder / "ac_ascii.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:int(keep * len(data))])
    with pytest.raises(MeasureError):
        read_raw(path)


def test_number_cut_short_fails(tran, tmp_path):
    folder, _ = tran
    data = (folder / "tran_ascii.raw").read_bytes().rstrip()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:-4])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(path)


def test_second_plot_cut_in_header_fails(ac, tmp_path):
    folder, _ = ac
    data = (folder / "ac_binary.raw").read_bytes()
    second = data.index(b"Plotname: Operating Point")
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:second + 30])
    with pytest.raises(MeasureError, match="plot 2"):
        read_raw(path)


def test_no_points_fails(tran, tmp_path):
    folder, _ = tran
    text = (folder / "tran_ascii.raw").read_text()
    text = re.sub(r"No\. Points: *\d+", "No. Points: 0", text)
    path = tmp_path / "empty_plot.raw"
    path.write_text(text.split("Values:")[0] + "Values:\n")
    with pytest.raises(MeasureError, match="no points"):
        read_raw(path)


def test_nan_fails(tran, tmp_path):
    folder, _ = tran
    lines = (folder / "tran_ascii.raw").read_text().splitlines(keepends=True)
    start = lines.index("Values:\n")
    lines[start + 3] = "\tnan\n"
    path = tmp_path / "nan.raw"
    path.write_text("".join(lines))
    with pytest.raises(MeasureError, match="NaN"):
        read_raw(path)
