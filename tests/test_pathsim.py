#==============================================================================
# test_pathsim.py : gate evaluation and path vectors
#==============================================================================

import itertools
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))
import pathsim
from pathsim import PathError, Simulator, liberty_function, load_cells, read_netlist, sensitise

# ra/Q -> and2 g1 (B from rb) -> ao21 g2 on B1 (A1, A2 from rc) -> ry/D
TINY = """
module tiny (CLK, Y);
 input CLK;
 output Y;
 wire a, a_n, b, b_n, c, c_n, g, g_n, y, y_n;
 sky130_fd_sc_hd__dfxbp_1 ra (.D(y), .Q(a), .Q_N(a_n), .CLK(CLK));
 sky130_fd_sc_hd__dfxbp_1 rb (.D(y), .Q(b), .Q_N(b_n), .CLK(CLK));
 sky130_fd_sc_hd__dfxbp_1 rc (.D(y), .Q(c), .Q_N(c_n), .CLK(CLK));
 oprix_dcvsl__and2_1 g1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .X(g), .X_N(g_n));
 oprix_dcvsl__ao21_1 g2 (.A1(c), .A1_N(c_n), .A2(c), .A2_N(c_n), .B1(g), .B1_N(g_n), .X(y), .X_N(y_n));
 sky130_fd_sc_hd__dfxtp_1 ry (.D(y), .Q(Y), .CLK(CLK));
endmodule
"""


@pytest.fixture
def tiny(tmp_path):
    path = tmp_path / "tiny.v"
    path.write_text(TINY)
    netlist = read_netlist(path)
    return netlist, Simulator(netlist, load_cells({cell for cell, _pins in netlist.instances.values()}))


def rails(**bits):
    values = {}
    for pin, bit in bits.items():
        values[pin], values[pin + "_N"] = bool(bit), not bit
    return values


#------------------------------------------------------------------------------
# Gate evaluation
#------------------------------------------------------------------------------

def test_oprix_and2_and_ao21():
    cells = load_cells({"oprix_dcvsl__and2_1", "oprix_dcvsl__ao21_1"})
    for a, b in itertools.product((0, 1), repeat=2):
        assert cells["oprix_dcvsl__and2_1"].evaluate("g", rails(A=a, B=b)) == {"X": bool(a and b), "X_N": not (a and b)}
    for a1, a2, b1 in itertools.product((0, 1), repeat=3):
        value = bool((a1 and a2) or b1)
        assert cells["oprix_dcvsl__ao21_1"].evaluate("g", rails(A1=a1, A2=a2, B1=b1)) == {"X": value, "X_N": not value}


def test_oprix_rails_must_differ():
    cells = load_cells({"oprix_dcvsl__and2_1"})
    with pytest.raises(PathError, match="rails A and A_N are both 1"):
        cells["oprix_dcvsl__and2_1"].evaluate("g", rails(B=1) | {"A": True, "A_N": True})


def test_kit_function_from_liberty():
    cells = load_cells({"sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__dfxbp_1"})
    for a1, a2, b1 in itertools.product((0, 1), repeat=3):
        found = cells["sky130_fd_sc_hd__a21oi_1"].evaluate("k", {"A1": a1, "A2": a2, "B1": b1})
        assert found == {"Y": not ((a1 and a2) or b1)}
    register = cells["sky130_fd_sc_hd__dfxbp_1"]
    assert register.sequential and register.inverted == {"Q_N"}


def test_liberty_operators():
    tree = liberty_function("(A*B) + !C")
    assert pathsim.evaluate(tree, {"A": 1, "B": 1, "C": 1})
    assert not pathsim.evaluate(tree, {"A": 0, "B": 1, "C": 1})
    assert liberty_function("1") is True


def test_unknown_cell_fails():
    with pytest.raises(PathError, match="no function for the cells nokit_cell"):
        load_cells({"nokit_cell"})


#------------------------------------------------------------------------------
# Vector finder
#------------------------------------------------------------------------------

def test_finds_sensitising_pair(tiny):
    netlist, simulator = tiny
    assert simulator.registers == ["ra", "rb", "rc", "ry"]
    path = [("a", "rise"), ("g", "rise"), ("y", "rise")]
    before, after, as_sta = sensitise(simulator, "ra", path)
    assert as_sta
    assert (before["ra"], after["ra"]) == (0, 1)
    assert before["rb"] == after["rb"] == 1
    assert before["rc"] == after["rc"] == 0
    assert {name for name in before if before[name] != after[name]} == {"ra"}


def test_finder_is_repeatable(tiny):
    _netlist, simulator = tiny
    path = [("a_n", "fall"), ("g_n", "fall"), ("y_n", "fall")]
    assert sensitise(simulator, "ra", path, seed=7) == sensitise(simulator, "ra", path, seed=7)


def test_impossible_edges_fall_back_to_a_toggling_pair(tiny):
    _netlist, simulator = tiny
    before, after, as_sta = sensitise(simulator, "ra", [("a", "rise"), ("g", "fall")], count=64)
    assert not as_sta
    first, second = simulator.run(before), simulator.run(after)
    assert first["a"] != second["a"] and first["g"] != second["g"]


def test_no_sensitising_pair(tiny):
    _netlist, simulator = tiny
    with pytest.raises(PathError, match="no vector pair in 64 seeded tries"):
        sensitise(simulator, "ra", [("a", "rise"), ("b", "rise")], count=64)


def test_launch_must_be_register(tiny):
    _netlist, simulator = tiny
    with pytest.raises(PathError, match="g1 is not a register"):
        sensitise(simulator, "g1", [("g", "rise")])


#------------------------------------------------------------------------------
# Missing inputs
#------------------------------------------------------------------------------

def test_missing_netlist(tmp_path):
    with pytest.raises(PathError, match="no gate-level netlist"):
        read_netlist(tmp_path / "6_final.v")


def test_missing_routed_block(tmp_path, capsys):
    stages = [{"pin": "ra/Q", "cell": "sky130_fd_sc_hd__dfxbp_1", "edge": "rise", "arrival_ns": 0.4, "slew_ns": 0.05}]
    sta = tmp_path / "sta.json"
    sta.write_text(json.dumps({"nosuch": {"tt_027C_1v80": {"stages": stages}}}))
    assert pathsim.main(["--sta", str(sta), "--corners", "tt_027C_1v80", "--out", str(tmp_path / "out.json")]) == 1
    assert "nosuch" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


def test_missing_sta(tmp_path, capsys):
    assert pathsim.main(["--sta", str(tmp_path / "sta.json"), "--out", str(tmp_path / "out.json")]) == 1
    assert "no STA results" in capsys.readouterr().err
