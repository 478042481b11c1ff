#==============================================================================
# test_sta.py : STA path reader, worst-path picker and block area
#==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))
import sta

CASE       = ROOT / "tests" / "cases" / "sta_path.rpt"
DCVSL      = ROOT / "build" / "block" / "dcvsl" / "results" / "sky130hd" / "oprix_cmp16" / "base"
ROW_HEIGHT = 2.72

# Hand count from 6_final.v of the DCVSL block: the masters that the generator
# places, with their LEF widths in um. saff_1: 16 A and 16 B registers.
# dfxbp_1: the TC register. dfxtp_1: OUT[0], OUT[1] and GT registers. The
# seven come to the floorplan's instance area, 2404.806 um2, before the flow
# adds clock and port buffers.
DCVSL_MASTERS = {
    "oprix_dcvsl__saff_1":      (32, 12.88),
    "sky130_fd_sc_hd__dfxbp_1": (1,  8.74),
    "sky130_fd_sc_hd__dfxtp_1": (3,  7.36),
    "oprix_dcvsl__xnor2_1":     (18, 7.36),
    "oprix_dcvsl__and2_1":      (32, 5.52),
    "oprix_dcvsl__ao21_1":      (19, 6.44),
    "oprix_dcvsl__d2s_1":       (3,  3.22),
}


def case_text():
    return CASE.read_text()


def written(tmp_path, text):
    path = tmp_path / "case.rpt"
    path.write_text(text)
    return path


#------------------------------------------------------------------------------
# Path reader
#------------------------------------------------------------------------------

def test_reader_reads_both_paths():
    port, register = sta.read_paths(CASE)

    assert (port.startpoint, port.endpoint) == ("GT$_DFF_P_", "GT")
    assert port.end_kind == "output port clocked by clk"
    assert not port.register_to_register
    assert (port.data_arrival_ns, port.slack_ns) == (1.1124, 2.0876)
    assert [point.pin for point in port.points] == ["GT$_DFF_P_/CLK", "GT$_DFF_P_/Q", "output34/A", "output34/X", "GT"]
    assert port.points[-1].cell == "out"

    assert (register.startpoint, register.endpoint) == ("a[7]$_DFF_P_", "OUT[0]$_DFF_P_")
    assert register.register_to_register
    assert (register.data_arrival_ns, register.slack_ns) == (1.9573, 2.2745)
    assert len(register.points) == 7
    assert register.cells == ["a[7]$_DFF_P_", "_091_", "_133_"]


def test_reader_splits_columns():
    register = sta.read_paths(CASE)[1]
    clock, q, _, y = register.points[:4]

    assert clock == sta.Point("a[7]$_DFF_P_/CLK", "sky130_fd_sc_hd__dfxtp_1", "rise", 0.0, 0.3203, 0.0872, None)
    assert q == sta.Point("a[7]$_DFF_P_/Q", "sky130_fd_sc_hd__dfxtp_1", "rise", 0.3444, 0.6647, 0.0781, 0.0072)
    assert (y.pin, y.edge, y.delay_ns, y.arrival_ns) == ("_091_/Y", "fall", 0.0473, 0.7122)
    assert register.points[-1].pin == "OUT[0]$_DFF_P_/D"


def test_clock_to_d_leaves_the_clock_network_out():
    port, register = sta.read_paths(CASE)
    assert register.clock_to_d_ns == pytest.approx(1.9573 - 0.3203, abs=1e-9)
    with pytest.raises(sta.StaError, match="from GT\\$_DFF_P_ to GT is not register to register"):
        port.clock_to_d_ns


def test_missing_report_fails(tmp_path):
    with pytest.raises(sta.StaError, match="no STA report at .*absent.rpt"):
        sta.read_paths(tmp_path / "absent.rpt")


def test_report_without_startpoint_fails(tmp_path):
    text = "\n".join(line for line in case_text().splitlines() if not line.startswith("Startpoint:"))
    with pytest.raises(sta.StaError, match="no Startpoint"):
        sta.read_paths(written(tmp_path, text))


def test_path_without_data_arrival_fails(tmp_path):
    text = case_text().replace("                                 1.9573   data arrival time\n", "", 1)
    with pytest.raises(sta.StaError, match="from a\\[7\\]\\$_DFF_P_ has no data arrival time"):
        sta.read_paths(written(tmp_path, text))


def test_garbled_stage_line_fails(tmp_path):
    line = "   0.0036    0.0300    0.0473    0.7122 v _091_/Y (sky130_fd_sc_hd__inv_1)"
    garbled = "   0.0036    0.0300    0.0473    0.7122 ? _091_/Y (sky130_fd_sc_hd__inv_1)"
    text = case_text()
    number = text.splitlines().index(line) + 1
    with pytest.raises(sta.StaError, match=rf"case.rpt line {number}: cannot read the path line '0.0036"):
        sta.read_paths(written(tmp_path, text.replace(line, garbled)))


#------------------------------------------------------------------------------
# Worst path
#------------------------------------------------------------------------------

def test_worst_takes_largest_arrival_either_order():
    port, register = sta.read_paths(CASE)
    assert port.data_arrival_ns != register.data_arrival_ns
    assert sta.worst([port, register]) is register
    assert sta.worst([register, port]) is register


def test_worst_of_nothing_fails():
    with pytest.raises(sta.StaError, match="no paths"):
        sta.worst([])


#------------------------------------------------------------------------------
# Runs and their inputs
#------------------------------------------------------------------------------

def test_both_sdc_files_give_the_same_budgets():
    dcvsl, synth = (ROOT / sdc for _, sdc in sta.BLOCKS.values())
    budgets = [[line for line in path.read_text().splitlines()[3:] if not line.startswith("current_design")]
               for path in (dcvsl, synth)]
    assert budgets[0] == budgets[1]
    assert "create_clock -name clk -period $period [get_ports CLK]" in budgets[0]


def test_unknown_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(sta.StaError, match="'nokit' is not supported"):
        sta.kit_folder()


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sta.StaError, match="PDK_ROOT is not set"):
        sta.kit_folder()


def test_missing_kit_cell_liberty_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sta, "KIT_LIBS", tmp_path)
    with pytest.raises(sta.StaError, match="no Liberty at"):
        sta.liberty("ss_125C_1v60")


def test_run_without_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="sta is not on PATH"):
        sta.run("dcvsl", "tt_027C_1v80", folder=tmp_path)


def test_dcvsl_run_reports_a_register_path(tmp_path):
    found = sta.run("dcvsl", "tt_027C_1v80", folder=tmp_path)
    first, last = found["stages"][0], found["stages"][-1]

    assert first["pin"] == found["startpoint"] + "/CLK"
    assert last["pin"] == found["endpoint"] + "/D"
    assert found["arrival_ns"] == pytest.approx(found["data_arrival_ns"] - first["arrival_ns"], abs=1e-4)
    assert found["liberty"] == ["lib/kit_cells__tt_027C_1v80.lib", "build/lib/oprix_dcvsl__tt_027C_1v80.lib"]
    assert "kit_cells__tt_027C_1v80.lib" in found["kit_corner_note"]
    assert not re.search(r"^(Warning|Error)", (tmp_path / "dcvsl_tt_027C_1v80.log").read_text(), re.M)


#------------------------------------------------------------------------------
# Path through given edges
#------------------------------------------------------------------------------

EDGES = ROOT / "tests" / "fixtures" / "sta_edges.rpt"


def fixture_points():
    path, = sta.read_paths(EDGES)
    return [(point.pin, point.edge) for point in path.points]


def fixed_setup(block, corner, report):
    return "read_sdc case.sdc\nreport_checks -path_delay max > case.rpt\n"


def test_pin_pattern_escapes_brackets():
    assert sta.pin_pattern("a[3]$_DFF_P_/CLK") == r"{a\[3\]$_DFF_P_/CLK}"
    assert sta.pin_pattern("_087_/Y") == "{_087_/Y}"


def test_edge_script_names_every_pin_with_its_edge(monkeypatch, tmp_path):
    monkeypatch.setattr(sta, "script", fixed_setup)
    text = sta.edge_script("synth", "ss_125C_1v60", fixture_points(), tmp_path / "edges.rpt")
    assert "read_sdc case.sdc" in text and "case.rpt" not in text
    assert text.count("report_checks") == 1
    assert r"-from [get_pins {a\[3\]$_DFF_P_/CLK}] -fall_through [get_pins {a\[3\]$_DFF_P_/Q}]" in text
    assert "-fall_through [get_pins {_132_/A4}] -rise_through [get_pins {_132_/Y}]" in text
    assert r"-rise_through [get_pins {_133_/X}] -rise_to [get_pins {OUT\[0\]$_DFF_P_/D}]" in text


@pytest.mark.parametrize("points, message", [
    ([("a/CLK", "rise"), ("a/Q", "rise")], "a path of 2 pins"),
    ([("a/CLK", "rise"), ("a/Q", "up"), ("b/D", "rise")], "a/Q: the edge 'up'"),
])
def test_edge_script_rejects_a_garbled_path(monkeypatch, tmp_path, points, message):
    monkeypatch.setattr(sta, "script", fixed_setup)
    with pytest.raises(sta.StaError, match=re.escape(message)):
        sta.edge_script("synth", "ss_125C_1v60", points, tmp_path / "edges.rpt")


def test_edges_must_be_those_asked_for():
    paths = sta.read_paths(EDGES)
    points = fixture_points()
    assert sta.checked_edges(paths, points, "case") is paths[0]

    flipped = [(pin, "fall") if pin == "_132_/Y" else (pin, edge) for pin, edge in points]
    with pytest.raises(sta.StaError, match="case: the path runs"):
        sta.checked_edges(paths, flipped, "case")
    with pytest.raises(sta.StaError, match="case: the path runs"):
        sta.checked_edges(paths, points[:-1], "case")


def test_two_paths_for_one_edge_list_fail():
    with pytest.raises(sta.StaError, match="2 paths, not one"):
        sta.checked_edges(sta.read_paths(CASE), fixture_points(), "case")


def test_edge_path_without_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="sta is not on PATH"):
        sta.edge_path("synth", "ss_125C_1v60", fixture_points(), folder=tmp_path)


def test_worst_path_edges_give_the_worst_path_back(tmp_path):
    found = sta.run("synth", "ss_125C_1v60", folder=tmp_path)
    points = [(stage["pin"], stage["edge"]) for stage in found["stages"]]
    timed = sta.edge_path("synth", "ss_125C_1v60", points, folder=tmp_path)
    assert timed.data_arrival_ns == found["data_arrival_ns"]
    assert [point.pin for point in timed.points] == [stage["pin"] for stage in found["stages"]]


#------------------------------------------------------------------------------
# Area
#------------------------------------------------------------------------------

def dcvsl_area():
    lefs = [sta.kit_folder() / "lef" / name for name in sta.KIT_LEFS] + sorted(sta.OUR_LEFS.glob("oprix_dcvsl__*.lef"))
    return sta.block_area(DCVSL / "6_final.v", DCVSL / "6_final.def", lefs), sta.lef_macros(lefs)


def test_dcvsl_area_against_hand_count():
    area, macros = dcvsl_area()

    hand = 0.0
    for master, (count, width) in DCVSL_MASTERS.items():
        assert area.masters[master] == count, master
        assert macros[master][1] == pytest.approx(width * ROW_HEIGHT)
        hand += count * width * ROW_HEIGHT
    assert hand == pytest.approx(2404.8064, abs=1e-6)

    added = sum(area.masters[master] * macros[master][1] for master in area.masters
                if master not in DCVSL_MASTERS and macros[master][0] == "cells")
    assert area.um2["cells"] == pytest.approx(hand + added)


def test_dropped_instances_are_named(tmp_path):
    generated, routed = tmp_path / "generated.v", tmp_path / "routed.v"
    generated.write_text("module m (A);\n  sky130_fd_sc_hd__buf_1 in_a0 (.A(A));\n  oprix_dcvsl__saff_1 in_a1 (.D(A));\nendmodule\n")
    routed.write_text("module m (A);\n  sky130_fd_sc_hd__buf_1 \\in_a0  (.A(A));\n  sky130_fd_sc_hd__buf_1 input1 (.A(A));\nendmodule\n")
    assert sta.dropped_instances(generated, routed) == ["in_a1"]
    assert sta.dropped_instances(generated, generated) == []
    assert sta.dropped_instances(routed, generated) == ["input1"]
    with pytest.raises(sta.StaError, match="no netlist at"):
        sta.dropped_instances(generated, tmp_path / "absent.v")
    routed.write_text("module m (A);\nendmodule\n")
    with pytest.raises(sta.StaError, match="routed.v: no instances"):
        sta.dropped_instances(routed, generated)


def test_dcvsl_flow_keeps_every_generated_instance():
    assert sta.dropped_instances(sta.GENERATED["dcvsl"], DCVSL / "6_final.v") == []


def test_dcvsl_fill_and_tap_apart_from_cells():
    area, macros = dcvsl_area()

    assert area.count["fill"] > 0 and area.count["tap"] > 0
    assert area.masters["sky130_fd_sc_hd__tapvpwrvgnd_1"] == area.count["tap"]
    assert area.um2["tap"] == pytest.approx(area.count["tap"] * 0.46 * ROW_HEIGHT)
    assert not {master for master in sta.netlist_masters(DCVSL / "6_final.v") if macros[master][0] != "cells"}

    # Fill closes every row, so the three kinds cover the core exactly
    rows = re.findall(r"^ROW \S+ unithd \d+ \d+ \S+ DO (\d+) BY 1 STEP 460 0 ;$", (DCVSL / "6_final.def").read_text(), re.M)
    core = sum(int(sites) for sites in rows) * 0.46 * ROW_HEIGHT
    assert sum(area.um2.values()) == pytest.approx(core, abs=1e-6)
