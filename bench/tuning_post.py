# ---------------------------------------------------------------------------
# bench/tuning_post.py  coverage, overlap, start-up and swing of 8 runs
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from junex.coverage import coverage
from junex.errors import MeasureError
from junex.oscillation import analyse
from junex.raw import read_raw, select
from junex.report import emit, fail

BANDS = (0, 1, 2, 3)
ENDS = ("0", "1.2")


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    try:
        runs = {}
        for band in BANDS:
            for end in ENDS:
                path = run / f"tuning_b{band}_v{end}.raw"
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
    except (MeasureError, OSError) as error:
        fail(f"tuning: {error}")


if __name__ == "__main__":
    main()
