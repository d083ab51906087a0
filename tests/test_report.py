# ---------------------------------------------------------------------------
# tests/test_report.py  result and error line formats
# ---------------------------------------------------------------------------

import math

import pytest

from junex.errors import MeasureError
from junex.report import emit, fail


def test_emit_prints_one_line(capsys):
    emit("ymargin.gneg_ratio_min", 2.345678912)
    emit("wave.frequency", 54.321e9)
    assert capsys.readouterr().out == ("ymargin.gneg_ratio_min = 2.34568\n"
                                       "wave.frequency = 5.4321e+10\n")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "abc", None])
def test_emit_refuses_non_numbers(value, capsys):
    with pytest.raises(MeasureError):
        emit("x", value)
    assert capsys.readouterr().out == ""


def test_fail_exits_with_status_one(capsys):
    with pytest.raises(SystemExit) as exit:
        fail("dead: no crossings")
    assert exit.value.code == 1
    assert capsys.readouterr().err == "error: dead: no crossings\n"
