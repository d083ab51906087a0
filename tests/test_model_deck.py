# ---------------------------------------------------------------------------
# tests/test_model_deck.py  bench/model.sp holds the oscillator of junex.sp
# ---------------------------------------------------------------------------
"""The model's deck restates the nets of ip/junex.sp with a 0 V source in
each branch at the tank plane. Joined through those sources, its instances
must be junex.sp's, net for net, or the model would describe another
circuit than the one the transients run."""

from pathlib import Path

from junex.flatten import subcircuits
from junex.netlist import _netlist_lines

ROOT = Path(__file__).resolve().parents[1]
INSTANCES = ("xcore", "xda", "xdt", "xwa", "xwt", "xcoil", "xwb", "xbuf")


def model_instances():
    """{instance: (cell, nets)} of bench/model.sp, with the nets that its
    0 V sense sources join named as one, and ground as vss."""
    lines = list(_netlist_lines((ROOT / "bench" / "model.sp").read_text()))
    same = {}
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("vs") and words[3:] == ["0"]:
            same[words[2].lower()] = words[1].lower()
    found = {}
    for line in lines:
        words = line.split()
        if words[0].lower() in INSTANCES:
            nets = [same.get(w.lower(), w.lower()) for w in words[1:-1]]
            found[words[0].lower()] = (words[-1].lower(),
                                       ["vss" if n == "0" else n for n in nets])
    return found


def junex_instances():
    ports, body = subcircuits((ROOT / "ip" / "junex.sp").read_text())["junex"]
    found = {}
    for line in body:
        words = line.split()
        if words[0].lower() in INSTANCES:
            found[words[0].lower()] = (words[-1].lower(),
                                       [w.lower() for w in words[1:-1]])
    return found


def test_model_deck_holds_the_nets_of_junex():
    assert model_instances() == junex_instances()


def test_every_branch_at_the_tank_plane_is_read():
    ports, body = subcircuits((ROOT / "ip" / "junex.sp").read_text())["junex"]
    at_plane = {line.split()[0].lower() for line in body
                if {"cp", "cn"} & {w.lower() for w in line.split()[1:-1]}}
    assert at_plane == {"xcoil", "xwa", "xwt"}
