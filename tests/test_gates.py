import json

import pytest

from sultrio.gates import convert, node_name, read_subckts

PORTS = ["clk", "en", "q1", "q0", "vccd", "vss"]


@pytest.fixture
def netlist(cases):
    return json.loads((cases / "gates_netlist.json").read_text())


@pytest.fixture
def library(fixtures):
    return (fixtures / "cells_library.spice").read_text()


def instances(text):
    body = text.split(".ends")[0].splitlines()
    return {line.split()[0]: line.split()[1:] for line in body[1:]}


def test_pins_follow_the_kit_port_order(netlist, library):
    text = convert(netlist, "tiny", library, PORTS)
    assert text.splitlines()[0] == ".subckt tiny clk en q1 q0 vccd vss"
    found = instances(text)
    # nand2b_1: A_N B VGND VNB VPB VPWR Y
    assert found["x_abc_7_auto_12"] == ["en", "q0", "vss", "vss", "vccd", "vccd", "net6",
                                        "sky130_fd_sc_hd__nand2b_1"]
    # dfrtp_1 has its ports on a continuation line: CLK D RESET_B VGND VNB VPB VPWR Q
    assert found["xflop__DFF_PN0_"] == ["clk", "net6", "en", "vss", "vss", "vccd", "vccd", "q0",
                                       "sky130_fd_sc_hd__dfrtp_1"]
    assert found["x_07_"] == ["q0", "vss", "vss", "vccd", "vccd", "q1", "sky130_fd_sc_hd__inv_1"]


def test_used_cells_are_copied_from_the_kit(netlist, library):
    text = convert(netlist, "tiny", library, PORTS)
    assert text.count(".subckt sky130_fd_sc_hd__") == 3
    assert "X1 a_27_93# A_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u" in text
    del netlist["modules"]["tiny"]["cells"]["_07_"]
    netlist["modules"]["tiny"]["ports"]["q"]["bits"] = [4, 7]
    text = convert(netlist, "tiny", library, PORTS)
    assert "sky130_fd_sc_hd__inv_1 A" not in text


def test_bus_bits_take_their_index():
    assert node_name("force[2]") == "force2"
    assert node_name("\\sel[0]") == "sel0"
    assert node_name("$abc$7$new_n6") == "_abc_7_new_n6"
    assert node_name("0net") == "n0net"


def test_unknown_cell_fails(netlist, library):
    netlist["modules"]["tiny"]["cells"]["_07_"]["type"] = "sky130_fd_sc_hd__inv_16"
    with pytest.raises(ValueError, match="does not define"):
        convert(netlist, "tiny", library, PORTS)


def test_open_or_foreign_pin_fails(netlist, library):
    connections = netlist["modules"]["tiny"]["cells"]["_07_"]["connections"]
    del connections["A"]
    with pytest.raises(ValueError, match="leaves pin A open"):
        convert(netlist, "tiny", library, PORTS)
    connections["A"] = [4]
    connections["B"] = [3]
    with pytest.raises(ValueError, match="lacks"):
        convert(netlist, "tiny", library, PORTS)


def test_constant_on_a_pin_fails(netlist, library):
    netlist["modules"]["tiny"]["cells"]["_07_"]["connections"]["A"] = ["1"]
    with pytest.raises(ValueError, match="tied to"):
        convert(netlist, "tiny", library, PORTS)


def test_two_ports_on_one_net_fail(netlist, library):
    netlist["modules"]["tiny"]["ports"]["q"]["bits"] = [4, 3]
    with pytest.raises(ValueError, match="one net"):
        convert(netlist, "tiny", library, PORTS)


def test_port_list_must_match(netlist, library):
    with pytest.raises(ValueError, match="missing \\['q2'\\]"):
        convert(netlist, "tiny", library, PORTS + ["q2"])
    with pytest.raises(ValueError, match="not listed \\['en'\\]"):
        convert(netlist, "tiny", library, [p for p in PORTS if p != "en"])
    with pytest.raises(ValueError, match="no module"):
        convert(netlist, "other", library, PORTS)


def test_garbled_library_fails(library):
    with pytest.raises(ValueError, match="has no .ends"):
        read_subckts(library.replace(".ends\n\n.subckt sky130_fd_sc_hd__inv_1", "\n.subckt sky130_fd_sc_hd__inv_1"))
    with pytest.raises(ValueError, match="defined twice"):
        read_subckts(library + library)
