# ---------------------------------------------------------------------------
# tests/test_fingers.py  merging the fingers of extracted MOS devices
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from junex.errors import MeasureError
from junex.fingers import merge, value

CASE = (Path(__file__).parent / "cases" / "fingers.spice").read_text()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line[:1] in "XC"}


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_become_one_device():
    text, fingers, count = merge(CASE)
    found = devices(text)
    assert (fingers, count) == (6, 4)
    assert set(found) == {"X0", "X3", "X4", "X5", "X6", "Cw0"}
    switch = params(found["X0"])
    assert value(switch["w"]) == pytest.approx(3 * 1.96e-6)
    assert switch["ng"] == "3"
    assert switch["l"] == "0.13u"


def test_source_first_finger_adds_its_areas_to_the_right_side():
    switch = params(devices(merge(CASE)[0])["X0"])
    # X1 is drawn source-first: its as is X0's ad side
    assert value(switch["ad"]) == pytest.approx(0.4e-12 * 3)
    assert value(switch["as"]) == pytest.approx(0.6e-12 + 0.4e-12 + 0.4e-12)
    assert value(switch["ps"]) == pytest.approx(4.6e-6 + 2.3e-6 + 2.3e-6)


def test_other_gate_or_length_is_not_merged():
    found = devices(merge(CASE)[0])
    assert params(found["X4"])["ng"] == "1"
    assert params(found["X5"])["ng"] == "1"
    assert found["X4"][2] == "x"


def test_capacitors_and_other_devices_are_kept():
    found = devices(merge(CASE)[0])
    assert found["Cw0"] == ["Cw0", "d", "vss", "1.5e-15"]
    assert found["X6"][-3] == "cap_cmim"


def test_merging_twice_fails():
    once = merge(CASE)[0]
    with pytest.raises(MeasureError, match="merge once"):
        merge(once)


def test_garbled_parameter_fails():
    with pytest.raises(MeasureError):
        merge(CASE.replace("w=1u", "w=1uu"))
    with pytest.raises(MeasureError):
        merge(CASE.replace("l=0.5u", "l0.5u"))


@pytest.mark.parametrize("text, number", [("1.96u", 1.96e-6), ("0.4p", 0.4e-12),
                                          ("2", 2.0), ("1e-15", 1e-15)])
def test_value_reads_scale_letters(text, number):
    assert value(text) == pytest.approx(number)
