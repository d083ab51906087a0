# ---------------------------------------------------------------------------
# tests/test_deck.py  decks of the command benches
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from junex import deck
from junex.errors import MeasureError

CASES = Path(__file__).parent / "cases" / "deck"
NETLIST = ".subckt core a b\nr9 a b 2k\n.ends core\n"


def test_a_cells_file_is_left_out_and_the_others_inlined():
    text = deck.inline(CASES / "body.sp", {"core"})
    assert "r1 a b 1k" not in text
    assert "cell.sp: its cells come from the netlist" in text
    assert ".subckt wire a b" in text
    assert "xdut a b core" in text


def test_compose_puts_header_netlist_body_and_control(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text(NETLIST)
    text = deck.compose("t", CASES / "body.sp", header, netlist, "op")
    lines = text.splitlines()
    assert lines[0] == "* t"
    assert text.index(".temp 27") < text.index("r9 a b 2k") < text.index("xdut")
    assert text.rstrip().endswith(".control\nop\n.endc\n.end")


def write_deck_files(folder, header_text, body_text):
    """The header, netlist and body files of one command-bench deck."""
    files = folder / "header.spice", folder / "cells.spice", folder / "body.sp"
    for path, text in zip(files, (header_text, NETLIST, body_text)):
        path.write_text(text)
    return files


def test_a_header_parameter_wins_over_the_bodys_default(tmp_path):
    # ngspice keeps the last .param of a name: the run's iref (a --at value
    # in the header) must come below the bench's own default
    header, netlist, body = write_deck_files(
        tmp_path, ".temp 27\n.param iref=110u\n", ".param iref=100u\nxdut a b core\n")
    text = deck.compose("t", body, header, netlist, "op")
    assert text.rindex(".param iref=110u") > text.index(".param iref=100u")
    assert text.index(".param iref=110u") < text.index("r9 a b 2k")


def test_a_cell_defined_twice_fails(tmp_path):
    # the body defines the cell itself, beside the netlist's copy
    header, netlist, body = write_deck_files(
        tmp_path, "", ".subckt core a b\nr1 a b 1k\n.ends core\nxdut a b core\n")
    with pytest.raises(MeasureError, match="defined twice"):
        deck.compose("t", body, header, netlist, "op")


def test_a_missing_include_fails(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text(".include nowhere.sp\n")
    with pytest.raises(MeasureError, match="cannot read"):
        deck.inline(body, set())


def test_run_without_the_kits_start_up_folder_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(MeasureError, match="SPICE_USERINIT_DIR"):
        deck.run({"a": "* a\n.end\n"}, tmp_path)
