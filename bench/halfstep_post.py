# ---------------------------------------------------------------------------
# bench/halfstep_post.py  frequency at the step and at half the step
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from junex.errors import MeasureError
from junex.oscillation import analyse
from junex.raw import read_raw, select
from junex.report import emit, fail


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    try:
        full = analyse(select(read_raw(run / "halfstep_0.1p.raw"), "tran"))
        half = analyse(select(read_raw(run / "halfstep_0.05p.raw"), "tran"))
        emit("f_step_ghz", full.f_ghz)
        emit("f_half_step_ghz", half.f_ghz)
        emit("f_shift_pct", (full.f_ghz / half.f_ghz - 1) * 100)
        emit("swing_shift_pct", (full.swing_mvpp / half.swing_mvpp - 1) * 100)
    except (MeasureError, OSError) as error:
        fail(f"halfstep: {error}")


if __name__ == "__main__":
    main()
