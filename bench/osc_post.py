# ---------------------------------------------------------------------------
# bench/osc_post.py  figures of the osc transient
# ---------------------------------------------------------------------------
import os
import sys
from dataclasses import asdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from junex.errors import MeasureError
from junex.oscillation import analyse
from junex.raw import read_raw, select
from junex.report import emit, fail


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    try:
        result = analyse(select(read_raw(run / "osc.raw"), "tran"))
        for name, value in asdict(result).items():
            emit(name, value)
    except MeasureError as error:
        fail(f"osc: {error}")


if __name__ == "__main__":
    main()
