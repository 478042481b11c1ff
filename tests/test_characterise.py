#==============================================================================
# test_characterise.py : ngspice log reading, netlist ports and cell logic
#==============================================================================

import itertools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
from characterise import CharError, Corner, events, geometric, main, parse_log, reduce, subckt_ports
from logic import CellLogic, complement_network, evaluate, parse

AND2       = "oprix_dcvsl__and2_1"
CORNER     = Corner("ss_125C_1v60", "ss", 1.6, 125.0)
KIT_SLEWS  = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
GOOD_LOG   = """\
Circuit: * oprix_dcvsl__and2_1 at tt_027C_1v80
L 0 i_vvpwr=-1.25e-12 i_vvpb=0
Note: a line that is not a measure
L 1 i_vvpwr=-2e-12 i_vvpb=3.5e-16
R 0 t_mid_x=1.2e-10 v_end_x=1.8 q_vvpwr=-4e-15
"""


#------------------------------------------------------------------------------
# parse_log
#------------------------------------------------------------------------------

def test_good_log_reads():
    found = parse_log(GOOD_LOG, 2, 1)
    assert found["L"] == {0: {"i_vvpwr": -1.25e-12, "i_vvpb": 0.0}, 1: {"i_vvpwr": -2e-12, "i_vvpb": 3.5e-16}}
    assert found["R"] == {0: {"t_mid_x": 1.2e-10, "v_end_x": 1.8, "q_vvpwr": -4e-15}}


@pytest.mark.parametrize("line, message", [
    ("R x t=1",                      r"cannot read the ngspice line 'R x t=1'"),
    ("R 0 t_mid_x 1.2e-10",          r"cannot read 't_mid_x' in the ngspice line"),
    ("R 0 t_mid_x= v_end_x=1.8",     r"a measure failed: 't_mid_x='"),
    ("R 0 t_mid_x=nan v_end_x=1.8",  r"a measure is not finite: 't_mid_x=nan'"),
])
def test_bad_run_line_fails(line, message):
    log = GOOD_LOG.replace("R 0 t_mid_x=1.2e-10 v_end_x=1.8 q_vvpwr=-4e-15", line)
    with pytest.raises(CharError, match=message):
        parse_log(log, 2, 1)


def test_missing_run_line_fails():
    with pytest.raises(CharError, match=r"no R line for run 1 \(of 2\)"):
        parse_log(GOOD_LOG, 2, 2)


def test_missing_leakage_line_fails():
    log = GOOD_LOG.replace("L 1 i_vvpwr=-2e-12 i_vvpb=3.5e-16\n", "")
    with pytest.raises(CharError, match=r"no L line for run 1 \(of 2\)"):
        parse_log(log, 2, 1)


#------------------------------------------------------------------------------
# Netlist and main
#------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="no extracted netlist"):
        subckt_ports(tmp_path / "absent.spice", AND2)


def test_netlist_without_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt oprix_dcvsl__ao21_1 A1 A1_N A2 A2_N B1 B1_N X X_N VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(CharError, match=f"no .subckt {AND2}"):
        subckt_ports(netlist, AND2)


def test_main_without_netlist_exits(tmp_path):
    out = tmp_path / "and2.json"
    with pytest.raises(SystemExit) as failure:
        main([AND2, CORNER.name, "--netlist", str(tmp_path / "absent.spice"), "--out", str(out)])
    assert str(failure.value.code).startswith("characterise: ")
    assert "no extracted netlist" in str(failure.value.code)
    assert not out.exists()


#------------------------------------------------------------------------------
# Grid
#------------------------------------------------------------------------------

def test_slew_axis_is_the_kit_index():
    # The kit prints this index to six figures, the grid to seven.
    assert geometric(0.01, 1.5) == pytest.approx(KIT_SLEWS, rel=1e-5)


#------------------------------------------------------------------------------
# Logic
#------------------------------------------------------------------------------

def as_set(states):
    return {frozenset(state.items()) for state in states}


@pytest.mark.parametrize("inputs", [["A1", "A2", "B1"], ["B1", "A2", "A1"]])
def test_ao21_side_states_of_b1(inputs):
    logic = CellLogic("oprix_dcvsl__ao21_1", inputs, "X", "(A1 & A2) | B1")
    expected = [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert len(logic.side_states("B1")) == 3
    assert as_set(logic.side_states("B1")) == as_set(expected)


@pytest.mark.parametrize("inputs", [["A", "B"], ["B", "A"]])
def test_and2_side_states_of_a(inputs):
    logic = CellLogic(AND2, inputs, "X", "A & B")
    assert logic.side_states("A") == [{"B": 1}]


def test_complement_of_and_is_or():
    assert complement_network(parse("A & B")) == ("|", "A_N", "B_N")


def test_complement_of_xnor_by_truth_table():
    tree = parse("!(A ^ B)")
    dual = complement_network(tree)
    for a, b in itertools.product((0, 1), repeat=2):
        rails = {"A": a, "B": b, "A_N": 1 - a, "B_N": 1 - b}
        assert evaluate(dual, rails) == (not evaluate(tree, rails))


#------------------------------------------------------------------------------
# reduce
#------------------------------------------------------------------------------

def test_unsettled_output_fails():
    logic = CellLogic(AND2, ["A", "B"], "X", "A & B")
    event = events(logic)[0]
    assert event.after["X"] == 1
    leakage = {k: {"i_vvpwr": 0.0, "i_vvpb": 0.0, "v_x": 0.0, "v_x_n": 0.0} for k in range(4)}
    measured = {"L": leakage, "R": {0: {"v_end_x": 0.5 * CORNER.vdd, "v_end_x_n": 0.0}}}
    with pytest.raises(CharError, match="X has not settled by"):
        reduce(AND2, logic, CORNER, [{"event": event, "slew": 0, "load": 0}], ["vvpwr", "vvpb"], measured)
