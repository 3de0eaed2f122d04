from pathlib import Path

import pytest

from clomod import netlist

CASES = Path(__file__).parent / "cases"


def test_nested_subcircuits_and_kit_devices():
    assert netlist.count(CASES / "count_top.sp") == 15


def test_tally_by_kind():
    kinds = netlist.tally(CASES / "count_top.sp")
    assert kinds == {"v": 1, "r": 10, "c": 3, "sg13_lv_nmos": 1}


def test_control_lines_are_not_devices(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nr1 a 0 1\n.control\nrun\nlet x = 1\n.endc\n.end\n")
    assert netlist.count(deck) == 1


def test_title_line_is_not_a_device(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("r title that looks like a resistor\nr1 a 0 1\n.end\n")
    assert netlist.count(deck) == 1


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include nowhere.sp\nr1 a 0 1\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.count(deck)


def test_recursive_subcircuit_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.subckt loop a\nx1 a loop\n.ends\nx1 n loop\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.count(deck)
