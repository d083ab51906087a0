# ---------------------------------------------------------------------------
# tests/test_netlist.py  instances a bench port reaches
# ---------------------------------------------------------------------------

import pytest

from junex.errors import MeasureError
from junex.netlist import elements, reached
from junex.ymargin import disjoint_halves

QUIET = ("0", "vdd", "vbn", "vtune", "en")

# core at pc/nc, tank at pt/nt, follower at pf/nf
DECK = """\
* halves bench
.include cells.spice
.param mc=1

* supplies
vdd   vdd 0 1.2
ven   en  0 1.2
iref  0   ir 100u

* core half
vcp   pc  0 dc 1.2 ac 1
XCORE PC NC tail vdd en core_cell
xtail tail ir vbn vdd 0 tail_cell   $ pt nt
rb    pc  vdd 1k
* rx pc pt 1k

* tank half
ct    pt  nt  100f
lt    pt  mid 40p
lm    mid nt  40p
xvar
+ pt nt vtune vdd 0
+ var_cell w=2u

* follower half
xf    pf  nf  vbn vdd 0 follower_cell nf=2
rf    pf  vdd 2k
cl    nf  0   40f

.subckt core_cell a b t vdd en
rx a pt 1k
xq1 a b t vdd npn13G2 Nx=4
.ends core_cell

.control
linearize pc pt
let r = v(pc) - v(pt)
.endc
.end
"""

CORE = {"xcore", "xtail", "rb"}
TANK = {"ct", "lt", "lm", "xvar"}
FOLLOWER = {"xf", "rf", "cl"}


# elements

def test_elements_of_the_top_level():
    assert elements(DECK) == {
        "xcore": ["pc", "nc", "tail", "vdd", "en"],
        "xtail": ["tail", "ir", "vbn", "vdd", "0"],
        "rb": ["pc", "vdd"],
        "ct": ["pt", "nt"],
        "lt": ["pt", "mid"],
        "lm": ["mid", "nt"],
        "xvar": ["pt", "nt", "vtune", "vdd", "0"],
        "xf": ["pf", "nf", "vbn", "vdd", "0"],
        "rf": ["pf", "vdd"],
        "cl": ["nf", "0"],
    }


def test_mosfet_and_bipolar_nodes():
    deck = "* devices\nm1 d g s b nmos w=1u l=0.13u\nq1 c b e npn\n"
    assert elements(deck) == {"m1": ["d", "g", "s", "b"], "q1": ["c", "b", "e"]}


def test_nested_subcircuits_are_skipped():
    deck = ("* nested\n.subckt outer a b\n.subckt inner c d\nr1 c d 1\n"
            ".ends inner\nr2 a b 1\n.ends outer\nr3 x y 1\n")
    assert elements(deck) == {"r3": ["x", "y"]}


def test_subcircuit_without_ends_fails():
    deck = "* open\n.subckt cell a b\nr1 a b 1\nr2 x y 1\n"
    with pytest.raises(MeasureError, match="unbalanced"):
        elements(deck)


# halves

@pytest.mark.parametrize("ports, expected", [
    (("pc", "nc"), CORE), (("pt", "nt"), TANK), (("pf", "nf"), FOLLOWER)])
def test_each_port_reaches_its_half(ports, expected):
    assert reached(DECK, ports, QUIET) == expected
    assert reached(DECK, ports[::-1], QUIET[::-1]) == expected


def test_port_names_in_any_case():
    assert reached(DECK, ("PC", "Nc"), [q.upper() for q in QUIET]) == CORE


def test_single_port_node_walks_the_whole_half():
    assert reached(DECK, ("nt",), QUIET) == TANK


def test_quiet_nets_stop_the_walk():
    assert reached(DECK, ("pc", "nc"), ("0", "en")) == CORE | TANK | FOLLOWER
    assert reached(DECK, ("pc", "nc"), ("0", "vdd", "en", "vtune")) \
        == CORE | FOLLOWER
    assert reached(DECK, ("pt", "nt"), ("0", "vdd", "vbn", "en")) == TANK


def test_shared_instance_lands_in_both_halves():
    deck = DECK.replace("* tank half", "xwire pc nc pt nt 0 wires\n* tank half")
    core = reached(deck, ("pc", "nc"), QUIET)
    tank = reached(deck, ("pt", "nt"), QUIET)
    assert core == tank == CORE | TANK | {"xwire"}
    with pytest.raises(MeasureError, match="xwire"):
        disjoint_halves(core, tank)


def test_separate_halves_pass_disjoint():
    disjoint_halves(reached(DECK, ("pc", "nc"), QUIET),
                    reached(DECK, ("pt", "nt"), QUIET))


@pytest.mark.parametrize("ports", [("pq", "nc"), ("nc", "pq"), ("rb",)])
def test_port_on_no_element_fails(ports):
    with pytest.raises(MeasureError, match="on no element"):
        reached(DECK, ports, QUIET)


def test_port_only_inside_a_subcircuit_fails():
    with pytest.raises(MeasureError, match="on no element"):
        reached(DECK, ("a", "b"), QUIET)


def test_elements_after_the_control_section_are_kept():
    deck = DECK.replace(".end\n", "cx pt vdd 5f\n.end\n")
    assert "cx" in elements(deck)
    assert reached(deck, ("pt", "nt"), QUIET) == TANK | {"cx"}
