#==============================================================================
# test_pathsim.py : gate evaluation, path vectors and rail skew
#==============================================================================

import itertools
import json
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "block"))
import pathsim
import report
from characterise import CharError, run_ngspice
from pathsim import (SINGLE, SOURCE, PathError, Simulator, Stage, liberty_function, load_cells, measure, measures,
                     rail_plan, rail_skew, read_netlist, sensitise, skew_rows)
from report import ReportError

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


#------------------------------------------------------------------------------
# Rail skew
#------------------------------------------------------------------------------

TT = SimpleNamespace(name="tt_027C_1v80", vdd=1.8)

# ra/Q rises, g1/X rises and g1/X_N falls, g2/X and g3/X rise
RAIL_NETS = [("a", "rise"), ("g", "rise"), ("s", "rise"), ("t", "rise")]


def load_path(text=None):
    path = CASES / "rail_path.v"
    if text is not None:
        path = text
    netlist = read_netlist(path)
    return netlist, Simulator(netlist, load_cells({cell for cell, _pins in netlist.instances.values()}))


def plan(netlist, simulator, and2_pin="X", and2_edge="rise"):
    before, after, as_sta = sensitise(simulator, "ra", RAIL_NETS)
    assert as_sta
    outputs = [Stage("ra", "Q", "sky130_fd_sc_hd__dfxbp_1", "rise", 0.3, 0.05),
               Stage("g1", and2_pin, "oprix_dcvsl__and2_1", and2_edge, 0.5, 0.05),
               Stage("g2", "X", "oprix_dcvsl__d2s_1", "rise", 0.7, 0.05),
               Stage("g3", "X", "sky130_fd_sc_hd__buf_1", "rise", 0.9, 0.05)]
    return rail_plan(netlist, simulator, outputs, simulator.run(before), simulator.run(after), start=5)


def test_skew_sign_in_both_orders():
    assert rail_skew(0.30, 0.47) == 170.0
    assert rail_skew(0.47, 0.30) == -170.0


# Probe times: the four stage outputs, the endpoint, then the partner rail of g1
def test_skew_of_a_pair_from_either_rail():
    netlist, simulator = load_path()
    rows, partners = plan(netlist, simulator)
    assert partners == [("g_n", "fall")] and rows[1]["partner_probe"] == 5
    late = skew_rows(rows, [0.0, 0.10, 0.40, 0.55, 0.62, 0.27])[1]
    assert (late["rising"], late["rise_ns"], late["fall_ns"], late["skew_ps"]) == ("X", 0.10, 0.27, 170.0)
    early = skew_rows(rows, [0.0, 0.27, 0.40, 0.55, 0.62, 0.10])[1]
    assert (early["rise_ns"], early["fall_ns"], early["skew_ps"]) == (0.27, 0.10, -170.0)

    # The path through the complement rail gives the same pair
    rows, partners = plan(netlist, simulator, "X_N", "fall")
    assert partners == [("g", "rise")]
    found = skew_rows(rows, [0.0, 0.27, 0.40, 0.55, 0.62, 0.10])[1]
    assert (found["pins"], found["rising"], found["skew_ps"]) == (["X", "X_N"], "X", 170.0)
    assert found["nets"] == ["g", "g_n"]


def test_single_rail_stages_have_no_skew():
    netlist, simulator = load_path()
    rows, _partners = plan(netlist, simulator)
    found = skew_rows(rows, [0.0, 0.10, 0.40, 0.55, 0.62, 0.27])
    assert [row["skew_ps"] for row in found] == [None, 170.0, None, None]
    assert [row.get("note") for row in found] == [SOURCE, None, SINGLE, SINGLE]
    assert (found[2]["cell"], found[2]["rise_ns"], "fall_ns" in found[2]) == ("oprix_dcvsl__d2s_1", 0.40, False)
    assert found[3]["cell"] == "sky130_fd_sc_hd__buf_1"


def test_unconnected_partner_fails(tmp_path):
    text = (CASES / "rail_path.v").read_text().replace(".X_N(g_n)", ".X_N()").replace(".A_N(g_n)", ".A_N()")
    path = tmp_path / "open.v"
    path.write_text(text)
    netlist, simulator = load_path(path)
    with pytest.raises(PathError, match="g1/X_N is not connected"):
        plan(netlist, simulator)


def test_rail_that_never_crosses_fails(tmp_path):
    probes = [("a", "rise"), ("b", "fall")]
    text = "\n".join(["* one rail held low", "va a 0 pwl(0 0 0.1n 0 0.2n 1.8)", "vb b 0 dc 0", ".control",
                      "tran 1e-12 1n", *measures(probes, 0.9, 1.0), "quit", ".endc", ".end"]) + "\n"
    with pytest.raises(CharError):
        run_ngspice(text, tmp_path / "run")
    log = (tmp_path / "run" / "ngspice.log").read_text()
    with pytest.raises(PathError, match="could not measure the fall of b"):
        measure(log, TT, probes)


def test_measure_line_reads():
    probes = [("a", "rise"), ("b", "fall")]
    times = measure("R t_0=2.5e-10 v_0=1.8 t_1=4.2e-10 v_1=0.001\n", TT, probes)
    assert times == pytest.approx([0.0, 0.17])


@pytest.mark.parametrize("log, message", [
    ("ngspice-45 done\n",                                   "0 measurement lines"),
    ("R t_0=1e-10 v_0=1.8\nR t_0=1e-10 v_0=1.8\n",           "2 measurement lines"),
    ("R t_0=1e-10 v_0\n",                                   "cannot read 'v_0'"),
    ("R t_0=1e-10 w_0=1.8\n",                               "cannot read 'w_0=1.8'"),
    ("R t_0=1e-10 t_0=2e-10 v_0=1.8\n",                     "cannot read 't_0=2e-10'"),
    ("R t_0=1e-1O v_0=1.8\n",                               "could not measure the rise of a"),
    ("R t_0=1e-10\n",                                       "could not measure the rise of a"),
])
def test_garbled_or_missing_measure_line_fails(log, message):
    with pytest.raises(PathError, match=message):
        measure(log, TT, [("a", "rise")])


#------------------------------------------------------------------------------
# Skew record and report
#------------------------------------------------------------------------------

def git(root, *words):
    subprocess.run(["git", "-c", "user.name=pathsim", "-c", "user.email=pathsim@example.invalid", *words],
                   cwd=root, check=True, capture_output=True)


def test_record_names_its_commit(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "a.cdl").write_text("* a\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "cells")
    header = pathsim.provenance(["--record", "skew.json"], root=tmp_path)
    assert header["commit"] == header["cells_commit"] != ""
    assert header["command"] == "python3 block/pathsim.py --record skew.json"

    (tmp_path / "cells" / "a.cdl").write_text("* a, resized\n")
    with pytest.raises(PathError, match="uncommitted changes"):
        pathsim.provenance([], root=tmp_path)


SKEW = [{"stage": 0, "pin": "ra/Q", "cell": "sky130_fd_sc_hd__dfxbp_1", "pins": ["Q"], "rise_ns": 0.0,
         "skew_ps": None, "note": SOURCE},
        {"stage": 1, "pin": "g1/X", "cell": "oprix_dcvsl__and2_1", "pins": ["X", "X_N"], "rising": "X",
         "rise_ns": 0.1, "fall_ns": 0.27, "skew_ps": 170.0},
        {"stage": 2, "pin": "g2/X", "cell": "oprix_dcvsl__d2s_1", "pins": ["X"], "rise_ns": 0.4,
         "skew_ps": None, "note": SINGLE}]
RECORD = {"generator": "block/pathsim.py", "command": "python3 block/pathsim.py --record skew.json",
          "commit": "0000000", "cells_commit": "0000000", "run_utc": "run time",
          "blocks": {"dcvsl": {"tt_027C_1v80": {"rail_skew": SKEW[:2]}}}}


def test_report_shows_both_tables():
    present, recorded = report.skew_tables({"dcvsl": {"tt_027C_1v80": {"rail_skew": SKEW}}}, RECORD)
    text = "\n".join(report.skew_section(present, recorded, RECORD, "1111111"))
    assert "g1 X, X_N" in text and "+170.0" in text
    assert "ideal sources" in text and "single rail" in text and "not on the path" in text
    assert "record of commit 0000000" in text


@pytest.mark.parametrize("field", ["commit", "cells_commit", "blocks"])
def test_record_without_a_field_fails(field):
    record = {key: value for key, value in RECORD.items() if key != field}
    with pytest.raises(ReportError, match=f"no {field} field"):
        report.skew_tables({"dcvsl": {"tt_027C_1v80": {"rail_skew": SKEW}}}, record)


def test_garbled_skew_row_fails():
    rows = [{key: value for key, value in SKEW[1].items() if key != "fall_ns"}]
    with pytest.raises(ReportError, match="g1/X lacks rise_ns or fall_ns"):
        report.skew_tables({"dcvsl": {"tt_027C_1v80": {"rail_skew": rows}}}, RECORD)
    with pytest.raises(ReportError, match="cannot read the rail skew row"):
        report.skew_tables({"dcvsl": {"tt_027C_1v80": {"rail_skew": ["g1/X +170"]}}}, RECORD)


def test_path_result_without_skew_fails():
    with pytest.raises(ReportError, match="no rail skew"):
        report.skew_tables({"dcvsl": {"tt_027C_1v80": {"spice_delay_ns": 1.2}}}, RECORD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ReportError, match="no rail skew record"):
        report.load(tmp_path / "rail_skew_before.json", "rail skew record")
