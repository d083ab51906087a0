# ---------------------------------------------------------------------------
# junex/coverage.py  band coverage and overlap from tuning-end frequencies
# ---------------------------------------------------------------------------
"""Coverage of the banded oscillator.

Band k switches in k bank units, so band 0 is the top band. Band k+1 must
reach above the bottom of band k: overlap = f(k+1, top end) - f(k, bottom
end), and the worst overlap is the least of these.
"""

import math
from dataclasses import dataclass

from junex.errors import MeasureError


@dataclass(frozen=True)
class Coverage:
    f_low: float
    f_high: float
    overlap_min: float
    worst_pair: tuple


def coverage(frequencies):
    """frequencies: {(band, end): f}, end 'low' or 'high' tuning voltage."""
    for (band, end), f in frequencies.items():
        if end not in ("low", "high"):
            raise MeasureError(f"band {band}: end {end!r} is not low or high")
        if not isinstance(f, (int, float)) or not math.isfinite(f):
            raise MeasureError(f"band {band}, {end} end: {f!r} is no frequency")
    bands = sorted({band for band, _ in frequencies})
    if len(bands) < 2 or bands != list(range(len(bands))):
        raise MeasureError(f"bands {bands} are not 0, 1, 2, ...")
    for band in bands:
        for end in ("low", "high"):
            if (band, end) not in frequencies:
                raise MeasureError(f"band {band} has no {end}-end frequency")
    overlaps = {(band, band + 1): frequencies[band + 1, "high"]
                - frequencies[band, "low"] for band in bands[:-1]}
    worst_pair = min(overlaps, key=lambda pair: (overlaps[pair], pair))
    values = list(frequencies.values())
    return Coverage(f_low=min(values), f_high=max(values),
                    overlap_min=overlaps[worst_pair], worst_pair=worst_pair)
