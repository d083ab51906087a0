# ---------------------------------------------------------------------------
# junex/report.py  result lines for the benches
# ---------------------------------------------------------------------------
"""One 'name = number' line per result on stdout; errors on stderr."""

import math
import sys

from junex.errors import MeasureError


def emit(name, value):
    """Print 'name = value' with six significant digits."""
    if not name or any(c.isspace() or c == "=" for c in name):
        raise MeasureError(f"bad result name {name!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: {number} is not finite")
    print(f"{name} = {number:.6g}")


def fail(message):
    """Print 'error: message' on stderr and exit with status 1."""
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
