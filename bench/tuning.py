# ---------------------------------------------------------------------------
# bench/tuning.py  coverage, overlap, start-up and swing of 8 runs
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from junex.coverage import coverage
from junex.deck import compose, output, run
from junex.errors import MeasureError
from junex.oscillation import analyse
from junex.raw import read_raw, select
from junex.report import emit, fail

BANDS = {0: (0, 0), 1: (1, 0), 2: (0, 1), 3: (1, 1)}
ENDS = ("0", "1.2")
JOBS = 4
SAVE = ("v(outp) v(outn) v(xdut.cp) v(xdut.cn) v(xdut.xcore.et) v(en) v(vdd) "
        "v(vddd) v(en_s) v(b0_s) v(b1_s) v(vt_s) i(vdd) i(vddd) i(ven) i(vb0) "
        "i(vb1) i(vvt) i(vkick)")
WRITE = [
    "let vout = v(outp) - v(outn)",
    "let vtank = v(xdut.cp) - v(xdut.cn)",
    "let tail = 1*v(xdut.xcore.et)",
    "let kick = 1*i(vkick)",
    "let power = -(v(vdd)*i(vdd) + v(vddd)*i(vddd) + v(en_s)*i(ven) "
    "+ v(b0_s)*i(vb0) + v(b1_s)*i(vb1) + v(vt_s)*i(vvt))",
]


def control(name, bit0, bit1, end):
    """One transient of one band and tuning end."""
    return "\n".join([
        "set num_threads=1",
        f"alterparam bit0 = {bit0}", f"alterparam bit1 = {bit1}",
        f"alterparam vtn = {end}", "reset", f"save {SAVE}",
        "tran 0.1p 3.5n 0 0.1p", *WRITE,
        f"write {name}.raw vout vtank tail kick v(en) v(outp) v(outn) power",
    ])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    body = ROOT / "bench" / "tuning.sp"
    try:
        decks = {}
        for band, (bit0, bit1) in BANDS.items():
            for end in ENDS:
                name = f"tuning_b{band}_v{end}"
                decks[name] = compose(f"tuning: band {band}, vtune {end} V", body,
                                      header, netlist, control(name, bit0, bit1, end))
        run(decks, folder, jobs=JOBS)

        runs = {}
        for band in BANDS:
            for end in ENDS:
                path = output(folder, f"tuning_b{band}_v{end}")
                try:
                    runs[band, end] = analyse(select(read_raw(path), "tran"))
                except MeasureError as error:
                    raise MeasureError(f"band {band}, vtune {end} V: {error}")

        # band k+1 must reach above band k's bottom
        cover = coverage({(band, "low" if end == ENDS[0] else "high"):
                          result.f_ghz for (band, end), result in runs.items()})

        emit("f_low_ghz", cover.f_low)
        emit("f_high_ghz", cover.f_high)
        emit("overlap_min_mhz", cover.overlap_min * 1e3)
        emit("overlap_min_band", cover.worst_pair[0])
        emit("startup_ns_max", max(r.startup_ns for r in runs.values()))
        emit("swing_mvpp_min", min(r.swing_mvpp for r in runs.values()))
        emit("tail90_ns_max", max(r.tail90_ns for r in runs.values()))
        emit("kick_ns_min", min(r.kick_ns for r in runs.values()))
        emit("power_mw_max", max(r.power_mw for r in runs.values()))
        for (band, end), result in sorted(runs.items()):
            emit(f"f_b{band}_{'lo' if end == ENDS[0] else 'hi'}_ghz", result.f_ghz)
    except (MeasureError, OSError, KeyError) as error:
        fail(f"tuning: {error}")


if __name__ == "__main__":
    main()
