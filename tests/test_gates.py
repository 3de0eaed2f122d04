import json

import pytest

from clomod import gates

CELLS = """.subckt sg13g2_inv_1 Y A VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
"""

# Ports: a[1:0] in, y out, in that order.
MODULE = {"modules": {"top": {"ports": {
    "a": {"direction": "input", "bits": [2, 3]},
    "y": {"direction": "output", "bits": [4]},
}, "cells": {}, "netnames": {}}}}

DUMP = """port a[0] a[0]
port a[1] a[1]
port y y
port VDD VDD
port VSS VSS
cell _7_ sg13g2_nand2_1 A=a[0] B=a[1] Y=_01_ VDD=VDD VSS=VSS
cell out sg13g2_inv_1 A=_01_ Y=y VDD=VDD VSS=VSS
cell spare sg13g2_inv_1 A=_01_ Y=- VDD=VDD VSS=VSS
cell fill0 sg13g2_fill_1 VDD=VDD VSS=VSS
cell fill1 sg13g2_fill_1 VDD=VDD VSS=VSS
cell mark sg13g2_sighold SH=_01_ VDD=VDD VSS=VSS
"""

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 _01_
*2 a[0]
*3 a[1]
*4 y

*D_NET *1 0.0025
*END
*D_NET *2 0.001
*END
*D_NET *3 0.0004
*END
*D_NET *4 0.003
*END
"""


@pytest.fixture
def files(tmp_path):
    paths = {name: tmp_path / name for name in ("cells.sp", "top.json", "cells.txt", "top.spef")}
    paths["cells.sp"].write_text(CELLS)
    paths["top.json"].write_text(json.dumps(MODULE))
    paths["cells.txt"].write_text(DUMP)
    paths["top.spef"].write_text(SPEF)
    return paths


def build(files):
    return gates.routed(files["cells.txt"], files["top.spef"], files["cells.sp"], files["top.json"], "top")


def test_ports_keep_the_synthesized_order(files):
    assert ".subckt top_routed a_1 a_0 y vdd vss" in build(files).splitlines()


def test_cells_in_the_kit_pin_order(files):
    lines = build(files).splitlines()
    assert "x7 n01 a_0 a_1 vdd vss sg13g2_nand2_1" in lines
    assert "xout y n01 vdd vss sg13g2_inv_1" in lines
    assert "xspare spare_Y n01 vdd vss sg13g2_inv_1" in lines


def test_one_grounded_capacitor_per_net(files):
    capacitors = [line for line in build(files).splitlines() if line.startswith("c")]
    assert sorted(capacitors) == ["ca_0 a_0 vss 1.0000f", "ca_1 a_1 vss 0.4000f",
                                  "cn01 n01 vss 2.5000f", "cy y vss 3.0000f"]


def test_femtofarad_unit(files):
    files["top.spef"].write_text(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert "cy y vss 0.0030f" in build(files).splitlines()


def test_fillers_and_cells_without_a_model_are_listed(files):
    text = build(files)
    assert "*   sg13g2_fill_1 x2" in text
    assert "*   sg13g2_sighold x1" in text
    assert "fill0" not in text and "mark" not in text


def test_net_without_capacitance_fails(files):
    files["top.spef"].write_text(SPEF.replace("*D_NET *1 0.0025\n*END\n", ""))
    with pytest.raises(SystemExit):
        build(files)


def test_unconnected_input_fails(files):
    files["cells.txt"].write_text(DUMP.replace("A=_01_ Y=y", "A=? Y=y"))
    with pytest.raises(SystemExit):
        build(files)


def test_garbled_dump_fails(files):
    files["cells.txt"].write_text(DUMP + "cel broken\n")
    with pytest.raises(SystemExit):
        build(files)


def test_missing_port_fails(files):
    files["cells.txt"].write_text(DUMP.replace("port y y\n", ""))
    with pytest.raises(SystemExit):
        build(files)


def test_two_nets_on_one_node_fail(files):
    files["cells.txt"].write_text(DUMP.replace("A=_01_ Y=- ", "A=_01_ Y=y_ "))
    files["top.spef"].write_text(SPEF + "*D_NET y_ 0.001\n*END\n")
    with pytest.raises(SystemExit):
        build(files)


def test_spef_without_unit_fails(files):
    files["top.spef"].write_text(SPEF.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(SystemExit):
        build(files)
