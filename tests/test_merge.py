# ---------------------------------------------------------------------------
# tests/test_merge.py  merging the fingers and segments of extracted devices
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from junex.errors import MeasureError
from junex.merge import merge, merge_fingers, merge_segments, value

def close(expected, rel=1e-6):
    """Relative only: pytest's default absolute margin would pass any fF."""
    return pytest.approx(expected, rel=rel, abs=0)


CASE = (Path(__file__).parent / "cases" / "merge.spice").read_text()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line[:1] in "XC"}


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_become_one_device():
    text, fingers, count = merge_fingers(CASE)
    found = devices(text)
    assert (fingers, count) == (6, 4)
    assert {"X0", "X3", "X4", "X5", "X6", "Cw0"} <= set(found)
    assert not {"X1", "X2"} & set(found)
    switch = params(found["X0"])
    assert value(switch["w"]) == close(3 * 1.96e-6)
    assert switch["ng"] == "3"
    assert switch["l"] == "0.13u"


def test_source_first_finger_adds_its_areas_to_the_right_side():
    switch = params(devices(merge_fingers(CASE)[0])["X0"])
    # X1 is drawn source-first: its as is X0's ad side
    assert value(switch["ad"]) == close(0.4e-12 * 3)
    assert value(switch["as"]) == close(0.6e-12 + 0.4e-12 + 0.4e-12)
    assert value(switch["ps"]) == close(4.6e-6 + 2.3e-6 + 2.3e-6)


def test_thick_oxide_fingers_merge_apart_from_thin_ones():
    text = ("X0 er g vss vss sg13_hv_nmos ad=1p pd=6u as=2p ps=12u w=5.75u l=0.45u\n"
            "X1 vss g er vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=5.75u l=0.45u\n"
            "X2 er g vss vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5.75u l=0.45u\n")
    merged, fingers, count = merge_fingers(text)
    found = devices(merged)
    assert (fingers, count) == (3, 2)
    assert found["X0"][5] == "sg13_hv_nmos"
    assert value(params(found["X0"])["w"]) == close(11.5e-6)
    assert params(found["X2"])["ng"] == "1"


def test_other_gate_or_length_is_not_merged():
    found = devices(merge_fingers(CASE)[0])
    assert params(found["X4"])["ng"] == "1"
    assert params(found["X5"])["ng"] == "1"
    assert found["X4"][2] == "x"


def test_capacitors_and_other_devices_are_kept():
    found = devices(merge_fingers(CASE)[0])
    assert found["Cw0"] == ["Cw0", "d", "vss", "1.5e-15"]
    assert found["X6"][-3] == "cap_cmim"


def test_merging_twice_fails():
    once = merge_fingers(CASE)[0]
    with pytest.raises(MeasureError, match="merge once"):
        merge_fingers(once)


def test_garbled_parameter_fails():
    with pytest.raises(MeasureError):
        merge_fingers(CASE.replace("w=1u", "w=1uu"))
    with pytest.raises(MeasureError):
        merge_fingers(CASE.replace("l=0.5u", "l0.5u"))


@pytest.mark.parametrize("text, number", [("1.96u", 1.96e-6), ("0.4p", 0.4e-12),
                                          ("2", 2.0), ("1e-15", 1e-15)])
def test_value_reads_scale_letters(text, number):
    assert value(text) == close(number)


def test_segments_in_series_become_one_resistor():
    text, before, after = merge_segments(CASE)
    found = devices(text)
    assert (before, after) == (4, 2)
    chain = [words for words in found.values() if words[-3:-2] != ["cap_cmim"]
             and "rppd" in words]
    lengths = sorted(value(params(words)["l"]) for words in chain)
    assert lengths == close([5e-6, 50e-6])
    long = next(words for words in chain if value(params(words)["l"]) > 1e-5)
    assert sorted(long[1:3]) == ["a", "b"]


def test_joint_capacitors_are_split_between_the_ends():
    text = merge_segments(CASE)[0]
    caps = [line.split() for line in text.splitlines() if line.startswith("Cm")]
    pairs = {tuple(sorted(words[1:3])): value(words[3]) for words in caps}
    # net_1 goes first: C1 (2 fF to vss) gives 1 fF to a and 1 fF to net_2,
    # whose half-and-half split at the second joint ends as 1.5 and 0.5 fF
    assert pairs[("a", "vss")] == close(1.5e-15)
    assert pairs[("b", "vss")] == close(0.5e-15)
    # C2 (1 fF to c) at the second joint: half each way
    assert pairs[("a", "c")] == close(0.5e-15)
    assert pairs[("b", "c")] == close(0.5e-15)
    # C3 across the first segment: each half that would join a to itself goes
    assert pairs[("a", "b")] == close(0.1e-15)
    assert sum(pairs[key] for key in pairs if "d" not in key) == close(3.1e-15)
    assert not any(n.startswith("net_") for words in caps for n in words[1:3])


def test_named_or_port_nodes_are_not_joints():
    # b is a port and c is touched by another resistor of another width
    text = merge_segments(CASE)[0]
    assert "X13 b c vss rppd" in text


def test_merge_reports_both_counts():
    _, fingers, mos, pieces, resistors = merge(CASE)
    assert (fingers, mos, pieces, resistors) == (6, 4, 4, 2)
