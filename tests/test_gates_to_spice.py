import copy
import json
import pathlib

import pytest

from spice import gates_to_spice

CASES = pathlib.Path(__file__).parent / "cases"
ORDERS = {"sg13g2_lgcp_1": ["GCLK", "CLK", "GATE", "VDD", "VSS"],
          "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
          "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
          "sg13g2_mux2_1": ["X", "A0", "A1", "S", "VDD", "VSS"],
          "sg13g2_tielo": ["L_LO", "VDD", "VSS"],
          "sg13g2_tiehi": ["L_HI", "VDD", "VSS"]}


def netlist():
    return json.loads((CASES / "gates_small.json").read_text())


def test_pin_order_from_the_kit():
    text = ".subckt sg13g2_mux2_1 X A0\n+ A1 S VDD VSS\n.ends\n.SUBCKT sg13g2_inv_1 Y A VDD VSS\n"
    assert gates_to_spice.kit_pin_orders(text) == {"sg13g2_mux2_1": ["X", "A0", "A1", "S", "VDD", "VSS"],
                                                   "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}


def test_whole_netlist():
    lines = gates_to_spice.convert(netlist(), "ctrl", ORDERS)
    assert lines[0] == ".subckt ctrl clk tm data1 data0 out1 out0 VDD VSS"
    assert lines[-1] == ".ends ctrl"
    cells = sorted(lines[1:-1], key=lambda line: line.split()[-1])
    assert [line.split()[-1] for line in cells] == ["sg13g2_dfrbpq_1", "sg13g2_inv_1", "sg13g2_lgcp_1",
                                                     "sg13g2_mux2_1", "sg13g2_mux2_1"]
    flop = cells[0].split()[1:-1]
    assert flop == ["state_net", "n8", "n9", "tm", "VDD", "VSS"]
    muxes = sorted(line.split()[1:-1] for line in cells[3:])
    assert muxes == [["out0", "data0", "state_net", "tm", "VDD", "VSS"],
                     ["out1", "data1", "state_net", "tm", "VDD", "VSS"]]


def test_normal_mode_ties_the_flops_and_drops_their_logic():
    source = netlist()
    lines = gates_to_spice.convert(source, "ctrl", ORDERS, normal_mode=True)
    assert source == netlist()
    assert lines[0].startswith(".subckt ctrl_normal ")
    kinds = sorted(line.split()[-1] for line in lines[1:-1])
    assert kinds == ["sg13g2_mux2_1", "sg13g2_mux2_1", "sg13g2_tielo"]
    muxes = [line.split() for line in lines if line.endswith("sg13g2_mux2_1")]
    assert all(fields[3] == "held0" for fields in muxes)
    assert any(line.split()[1] == "held0" and line.endswith("sg13g2_tielo") for line in lines)


def test_unknown_sequential_cell_fails():
    broken = netlist()
    broken["modules"]["ctrl"]["cells"]["$flop"]["type"] = "sg13g2_dlhq_1"
    with pytest.raises(ValueError, match="no held level"):
        gates_to_spice.convert(broken, "ctrl", dict(ORDERS, sg13g2_dlhq_1=["Q", "D", "GATE", "VDD", "VSS"]),
                               normal_mode=True)


@pytest.mark.parametrize("damage", ["unknown cell", "constant", "open pin", "shared port", "no module"])
def test_bad_netlist_fails(damage):
    broken = copy.deepcopy(netlist())
    module = broken["modules"]["ctrl"]
    top = "ctrl"
    if damage == "unknown cell":
        module["cells"]["$next"]["type"] = "sg13g2_nokit_1"
    elif damage == "constant":
        module["cells"]["$mux0"]["connections"]["A0"] = ["1"]
    elif damage == "open pin":
        del module["cells"]["$mux0"]["connections"]["S"]
    elif damage == "shared port":
        module["ports"]["out"]["bits"] = [6, 4]
    else:
        top = "other"
    with pytest.raises(ValueError):
        gates_to_spice.convert(broken, top, ORDERS)


def test_command_line_fails_on_a_garbled_file(tmp_path):
    garbled = tmp_path / "netlist.json"
    garbled.write_text("{ not json")
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    assert gates_to_spice.main([str(garbled), str(kit), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
