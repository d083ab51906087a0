# ---------------------------------------------------------------------------
# bench/halfstep_post.py  frequency and swing at each method and step
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from junex.errors import MeasureError
from junex.oscillation import analyse
from junex.raw import read_raw, select
from junex.report import emit, fail

RUNS = [("gear", "0.1p"), ("gear", "0.05p"), ("gear", "0.025p"),
        ("trap", "0.1p"), ("trap", "0.05p")]
FINEST = ("gear", "0.025p")


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    try:
        results = {}
        for method, step in RUNS:
            path = run / f"halfstep_{method}_{step}.raw"
            results[method, step] = analyse(select(read_raw(path), "tran"))
        finest = results[FINEST]
        for (method, step), result in results.items():
            tag = f"{method}_{step[:-1].replace('.', 'p')}ps"
            emit(f"f_{tag}_ghz", result.f_ghz)
            emit(f"f_{tag}_shift_pct", (result.f_ghz / finest.f_ghz - 1) * 100)
            emit(f"swing_{tag}_shift_pct",
                 (result.swing_mvpp / finest.swing_mvpp - 1) * 100)
    except (MeasureError, OSError) as error:
        fail(f"halfstep: {error}")


if __name__ == "__main__":
    main()
