# ---------------------------------------------------------------------------
# junex/errors.py  the one measurement failure type
# ---------------------------------------------------------------------------


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy number."""
