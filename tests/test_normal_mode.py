import os
import pathlib

import pytest

from measure import normal_mode

CASES = pathlib.Path(__file__).parent / "cases" / "normal_mode"
STDCELL = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_OPTIONS = ["--kit-spice", str(STDCELL / "spice" / "sg13g2_stdcell.spice"),
               "--liberty", str(STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")]

LIBERTY = """
library (small) {
  /* comment with a { brace */
  cell (inv) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; values ( "0.1, 0.2" ); }
    }
  }
  cell ("flop") {
    ff (IQ,IQN) { next_state : "D"; clocked_on : "CLK"; }
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
    pin (Q) { direction : "output"; function : "IQ"; }
  }
  cell (gate) {
    clock_gating_integrated_cell : "latch_posedge";
    pin (GCLK) { direction : output; }
  }
}
"""


def prove(tmp_path, normal, whole="whole.spice"):
    return normal_mode.main([str(CASES / whole), str(CASES / normal), *KIT_OPTIONS, "--work", str(tmp_path)])


def figure(text):
    lines = [line for line in text.splitlines() if line.startswith("normal_mode_differing_outputs = ")]
    assert len(lines) == 1
    return int(lines[0].split("=")[1])


def test_liberty_directions_and_state():
    cells = normal_mode.liberty_cells(LIBERTY)
    assert cells["inv"] == {"pins": {"A": "input", "Y": "output"}, "sequential": False}
    assert cells["flop"] == {"pins": {"CLK": "input", "D": "input", "Q": "output"}, "sequential": True}
    assert cells["gate"]["sequential"]


def test_liberty_unbalanced_fails():
    with pytest.raises(normal_mode.ProofError):
        normal_mode.liberty_cells(LIBERTY + "}\n")


def test_true_netlists_are_equal(tmp_path, capsys):
    assert prove(tmp_path, "normal.spice") == 0
    output = capsys.readouterr().out
    assert figure(output) == 0
    assert "50 cells with 15 flop and clock-gate outputs free, against 10 cells" in output


def test_moved_input_differs(tmp_path, capsys):
    assert prove(tmp_path, "normal_moved_input.spice") == 0
    output = capsys.readouterr().out
    assert figure(output) == 1
    assert "differing output: trim_out2" in output


def test_whole_against_moved_input_in_both_orders(tmp_path, capsys):
    assert prove(tmp_path, "normal_moved_input.spice", whole="normal.spice") == 0
    assert figure(capsys.readouterr().out) == 1
    assert prove(tmp_path, "normal.spice", whole="normal_moved_input.spice") == 0
    assert figure(capsys.readouterr().out) == 1


def test_tie_level_unseen_with_tm_low(tmp_path, capsys):
    # Every held level reaches the outputs only through TM, so tying it high changes nothing here.
    assert prove(tmp_path, "normal_tied_high.spice") == 0
    assert figure(capsys.readouterr().out) == 0


@pytest.mark.parametrize("normal", ["normal_supply_on_signal.spice", "normal_resistor.spice",
                                    "normal_loop.spice", "normal_two_drivers.spice", "missing.spice"])
def test_netlist_that_cannot_be_proven_fails(tmp_path, capsys, normal):
    assert prove(tmp_path, normal) == 1
    captured = capsys.readouterr()
    assert "normal_mode_differing_outputs" not in captured.out
    assert captured.err.startswith("normal-mode proof: ")


def test_continuation_and_case_as_ngspice_reads_them():
    orders = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}
    subckt = normal_mode.read_subckt(".SUBCKT Top A Y\n+ VDD VSS\nX1 Y a\n+ vdd VSS SG13G2_INV_1\n.ENDS\n", orders)
    assert subckt == {"name": "top", "ports": ["a", "y"], "instances": [("x1", "sg13g2_inv_1", {"Y": "y", "A": "a"})]}


def test_truncated_log_fails():
    log = f"{normal_mode.MARK} 0\nSAT proof finished - no model found: SUCCESS!\n{normal_mode.MARK} 1\n"
    assert normal_mode.read_verdicts(log + "SAT proof finished - model found: FAIL!\n", 2) == [True, False]
    with pytest.raises(normal_mode.ProofError):
        normal_mode.read_verdicts(log, 2)
    with pytest.raises(normal_mode.ProofError):
        normal_mode.read_verdicts(log, 3)
