# ---------------------------------------------------------------------------
# tests/test_flatten.py  kit devices of a three-level deck
# ---------------------------------------------------------------------------

import pytest

from junex.errors import MeasureError
from junex.flatten import devices, subcircuits

NPN = "npn13G2"
NMOS = "sg13_lv_nmos"

# xdut: block -> xcore: cell -> kit devices
DECK = """\
* three levels
.include cells.spice

vdd  vdd 0 1.2
xdut sigin sigout vdd 0 block
xspare  a b vdd gnd block   $ not under xdut
rload sigout vdd 1k

.control
op
.endc
.end

.SUBCKT cell c b vss
* pair device and its sink
xq1 c b e1 vss npn13G2 Nx=4          $ emitter to the sink
xm1 e1 b
+ 0 vss sg13_lv_nmos w=1u
+ l=0.13u ng=2
r1 c b 10k
.ENDS cell

.subckt block in out vdd vss
xcore mid in
+ vss cell
xm2 vdd in mid gnd sg13_lv_nmos w=2u l=0.13u
xr1 mid out vss rppd w=0.5u l=7.7u
.ends block
"""

NETS = {
    "xdut.xcore.xq1": (NPN.lower(), ["xdut.mid", "sigin", "xdut.xcore.e1", "0"]),
    "xdut.xcore.xm1": (NMOS, ["xdut.xcore.e1", "sigin", "0", "0"]),
    "xdut.xm2": (NMOS, ["vdd", "sigin", "xdut.mid", "0"]),
}


def table(found):
    """{path: (kind, nets)}, failing on a repeated path."""
    result = {path: (kind, nets) for path, kind, nets in found}
    assert len(result) == len(found)
    return result


# subcircuits

def test_subcircuits_with_ports_and_bodies():
    found = subcircuits(DECK)
    assert set(found) == {"cell", "block"}
    assert found["cell"][0] == ["c", "b", "vss"]
    assert found["block"][0] == ["in", "out", "vdd", "vss"]
    assert [line.split() for line in found["cell"][1]] == [
        "xq1 c b e1 vss npn13G2 Nx=4".split(),
        "xm1 e1 b 0 vss sg13_lv_nmos w=1u l=0.13u ng=2".split(),
        "r1 c b 10k".split()]


def test_parameters_are_not_ports():
    found = subcircuits("* cell\n.subckt rcell a b w=1u l=2u\nr1 a b 1k\n.ends\n")
    assert found["rcell"][0] == ["a", "b"]


# devices

def test_devices_with_paths_and_full_nets():
    found = devices(DECK, "xdut", [NPN, NMOS])
    assert table(found) == NETS


def test_one_kind_at_a_time():
    assert table(devices(DECK, "xdut", [NPN])) == {
        "xdut.xcore.xq1": NETS["xdut.xcore.xq1"]}
    assert table(devices(DECK, "xdut", [NMOS])) == {
        path: NETS[path] for path in ("xdut.xcore.xm1", "xdut.xm2")}


def test_kinds_and_top_in_any_case():
    assert table(devices(DECK, "XDUT", ["NPN13G2", "SG13_LV_NMOS"])) == NETS


def test_kinds_in_any_order():
    assert table(devices(DECK, "xdut", [NMOS, NPN])) == NETS


def test_other_top_instance_kept_apart():
    found = table(devices(DECK, "xspare", [NPN]))
    assert found == {"xspare.xcore.xq1": (
        NPN.lower(), ["xspare.mid", "a", "xspare.xcore.e1", "0"])}


def test_instance_under_the_top_with_no_kind_is_skipped():
    assert "xdut.xr1" not in table(devices(DECK, "xdut", [NPN, NMOS]))
    assert table(devices(DECK, "xdut", ["rppd"])) == {
        "xdut.xr1": ("rppd", ["xdut.mid", "sigout", "0"])}


def test_deeper_port_maps_through_every_level():
    deck = DECK.replace(".control", "xtop n1 n2 vdd 0 shell\n.control") + """
.subckt shell p q vdd vss
xinner q p vdd vss block
.ends shell
"""
    found = table(devices(deck, "xtop", [NPN]))
    assert found == {"xtop.xinner.xcore.xq1": (
        NPN.lower(), ["xtop.xinner.mid", "n2", "xtop.xinner.xcore.e1", "0"])}


# failures

def test_port_count_mismatch_fails():
    deck = DECK.replace("xdut sigin sigout vdd 0 block",
                        "xdut sigin sigout 0 block")
    with pytest.raises(MeasureError, match="xdut: 3 nets for block's 4 ports"):
        devices(deck, "xdut", [NPN])


def test_port_count_mismatch_inside_fails():
    deck = DECK.replace("+ vss cell", "+ cell")
    with pytest.raises(MeasureError, match="xdut.xcore: 2 nets"):
        devices(deck, "xdut", [NPN])


def test_subcircuit_without_ends_fails():
    deck = DECK.replace(".ends block\n", "")
    with pytest.raises(MeasureError, match="block has no .ends"):
        subcircuits(deck)
    with pytest.raises(MeasureError, match="no .ends"):
        devices(deck, "xdut", [NPN])


def test_ends_without_subcircuit_fails():
    with pytest.raises(MeasureError, match="without .subckt"):
        subcircuits(DECK + ".ends cell\n")


@pytest.mark.parametrize("top, kinds", [
    ("xnone", [NPN]), ("xdu", [NPN]), ("xdut", ["npn13G2v"]), ("rload", [NPN])])
def test_no_device_under_the_top_fails(top, kinds):
    with pytest.raises(MeasureError, match="no .* device under"):
        devices(DECK, top, kinds)


def test_self_instantiating_subcircuit_fails():
    deck = DECK.replace("xr1 mid out vss rppd", "xloop in out vdd vss block")
    with pytest.raises(MeasureError):
        devices(deck, "xdut", [NPN])


def test_top_instance_after_the_control_section_is_kept():
    deck = DECK.replace(".end\n", "xlate p q vdd 0 block\n.end\n")
    found = table(devices(deck, "xlate", [NPN]))
    assert list(found) == ["xlate.xcore.xq1"]
