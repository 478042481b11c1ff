#==============================================================================
# test_kit_cells.py : kit-cell characteriser and its committed Liberty
#==============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
import kit_cells
import kit_liberty
from characterise import Corner
from kit_cells import KitCellError

SMALL = (ROOT / "tests" / "cases" / "kit_cells" / "small.lib").read_text()
TT = Corner("tt_027C_1v80", "tt", 1.8, 27)


#------------------------------------------------------------------------------
# Committed Liberty
#------------------------------------------------------------------------------

def committed():
    corners, _ = kit_cells.load_config()
    return {corner: ROOT / "lib" / f"{kit_liberty.library_name(corner)}.lib" for corner in corners}


def test_every_corner_has_a_committed_liberty():
    for corner, path in committed().items():
        assert path.is_file(), f"no committed Liberty for {corner}; run make kit-lib"


@pytest.mark.parametrize("corner", ["tt_027C_1v80", "ss_125C_1v60", "tt_025C_1v80"])
def test_committed_liberty_was_built_by_the_present_sources(corner):
    assert kit_liberty.stamped_hash(committed()[corner]) == kit_liberty.source_hash(), \
        f"the characteriser changed since lib/kit_cells__{corner}.lib was written; run make kit-lib"


def test_committed_liberty_holds_every_configured_cell_at_its_corner():
    corners, cells = kit_cells.load_config()
    for corner, path in committed().items():
        library = parse_liberty(path.read_text())
        names = [str(group.args[0]).strip('"') for group in library.get_groups("cell")]
        assert names == cells
        assert float(library["nom_voltage"]) == corners[corner].vdd
        assert float(library["nom_temperature"]) == corners[corner].temp


def test_configured_cells_are_those_of_the_routed_blocks():
    _, cells = kit_cells.load_config()
    assert kit_cells.used_cells() == sorted(cells)


#------------------------------------------------------------------------------
# Source digest
#------------------------------------------------------------------------------

def test_source_digest_follows_a_changed_source(tmp_path):
    for name in kit_liberty.SOURCES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    before = kit_liberty.source_hash(tmp_path)
    assert before == kit_liberty.source_hash()
    with open(tmp_path / "char" / "logic.py", "a") as handle:
        handle.write("\n")
    assert kit_liberty.source_hash(tmp_path) != before


def test_source_digest_fails_on_a_missing_source(tmp_path):
    with pytest.raises(KitCellError, match="missing"):
        kit_liberty.source_hash(tmp_path)


@pytest.mark.parametrize("header", ["/* nothing here */\n",
                                    "/* characteriser sources sha256 1234 */\n",
                                    ("/* characteriser sources sha256 " + "a" * 64 + " */\n") * 2])
def test_stamp_must_be_one_whole_digest(tmp_path, header):
    path = tmp_path / "garbled.lib"
    path.write_text(header + "library (x) {\n}\n")
    with pytest.raises(KitCellError, match="source digests"):
        kit_liberty.stamped_hash(path)


def test_stamp_of_a_missing_file_fails(tmp_path):
    with pytest.raises(KitCellError):
        kit_liberty.stamped_hash(tmp_path / "none.lib")


#------------------------------------------------------------------------------
# Configuration and cells
#------------------------------------------------------------------------------

def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "kit_cells.toml"
    path.write_text("kind = \"models\"\n[library\n")
    with pytest.raises(KitCellError, match="cannot read"):
        kit_cells.load_config(path)
    path.write_text("kind = \"models\"\n[library]\ncells = [\"x\"]\n")
    with pytest.raises(KitCellError, match="incomplete"):
        kit_cells.load_config(path)


def test_used_cells_reads_instances_and_fails_without_a_netlist(tmp_path):
    (tmp_path / "a.v").write_text("module a;\n  sky130_fd_sc_hd__inv_1 _1_ (.A(x), .Y(y));\n"
                                  "  oprix_dcvsl__and2_1 u (.A(x));\nendmodule\n")
    (tmp_path / "b.v").write_text("module b;\n  sky130_fd_sc_hd__dfxtp_1 r (.CLK(c));\nendmodule\n")
    assert kit_cells.used_cells(["a.v", "b.v"], tmp_path) == ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1"]
    with pytest.raises(KitCellError, match="no final netlist"):
        kit_cells.used_cells(["a.v", "c.v"], tmp_path)
    (tmp_path / "d.v").write_text("module d;\nendmodule\n")
    with pytest.raises(KitCellError, match="no kit cell"):
        kit_cells.used_cells(["d.v"], tmp_path)


def test_describe_reads_functions_grids_and_the_register():
    gate = kit_cells.describe("sky130_fd_sc_hd__and2_1", SMALL)
    assert gate.inputs == ["A", "B"] and gate.outputs == {"X": ("&", "A", "B")}
    assert gate.slews_ns == pytest.approx([0.01, 0.055, 0.1]) and gate.loads_pf == pytest.approx([0.001, 0.0055, 0.01])
    assert gate.settle_ns == pytest.approx([0.15 + 3 * 0.03, 0.25 + 3 * 0.12, 0.25 + 3 * 0.12])
    assert not gate.sequential
    register = kit_cells.describe("sky130_fd_sc_hd__dfxtp_1", SMALL)
    assert (register.clock, register.data, register.outputs) == ("CLK", "D", {"Q": "IQ"})
    assert register.constraint_ns == [0.01, 0.5, 1.5]


def test_describe_fails_on_a_missing_or_unclosed_cell_or_a_garbled_function():
    with pytest.raises(KitCellError, match="no cell"):
        kit_cells.describe("sky130_fd_sc_hd__nokit_1", SMALL)
    with pytest.raises(KitCellError, match="not closed"):
        kit_cells.describe("sky130_fd_sc_hd__and2_1", SMALL[:SMALL.index("pin (\"X\")")])
    with pytest.raises(KitCellError, match="cannot read the function"):
        kit_cells.describe("sky130_fd_sc_hd__and2_1", SMALL.replace('"(A&B)"', '"(A&&B"'))
    with pytest.raises(KitCellError, match="not an input"):
        kit_cells.describe("sky130_fd_sc_hd__and2_1", SMALL.replace('"(A&B)"', '"(A&C)"'))


#------------------------------------------------------------------------------
# Events and worst side state
#------------------------------------------------------------------------------

def test_events_move_outputs_only_where_the_function_follows_the_pin():
    gate = kit_cells.describe("sky130_fd_sc_hd__and2_1", SMALL)
    moving = {(event.pin, event.edge, tuple(sorted(event.before.items()))): event.moves for event in kit_cells.events(gate)}
    assert moving[("A", "rise", (("A", 0), ("B", 1)))] == {"X": "rise"}
    assert moving[("A", "rise", (("A", 0), ("B", 0)))] == {}
    assert moving[("B", "fall", (("A", 1), ("B", 1)))] == {"X": "fall"}
    assert len(moving) == 8


def synthetic(gate, delays):
    """Runs and measures of a one-output gate; delays by (pin, edge, B), others 0.1 ns."""
    states = [{"state": dict(zip(gate.inputs, bits)), "value": 0.001} for bits in ((0, 0), (0, 1), (1, 0), (1, 1))]
    runs = kit_cells.combinational_runs(gate, TT)
    measured = {"L": {}, "R": {}}
    for k, run in enumerate(runs):
        event = run["event"]
        after = kit_cells.value(gate.outputs["X"], event.after) * 1.8
        delay = delays.get((event.pin, event.edge, event.before.get("B")), 0.1) if event.moves else 0.0
        middle = kit_cells.START_NS + run["ramp"] / 2
        measured["R"][k] = {"t_mid_x": (middle + delay) * 1e-9, "t_low_x": 0.0, "t_high_x": delay * 1e-10,
                            "v_end_x": after, "q_vvpwr": -1e-15, "q_vvpb": 0.0, "q_va": -1e-15, "q_vb": -1e-15}
    return states, runs, measured


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_arc_takes_the_slowest_state_with_its_own_transition(first, second):
    gate = kit_cells.describe("sky130_fd_sc_hd__and2_1", SMALL.replace('"(A&B)"', '"(A&B) | (A&!B)"'))
    gate.outputs = {"X": ("|", ("&", "A", "B"), ("&", "A", ("!", "B")))}
    states, runs, measured = synthetic(gate, {("A", "rise", 1): first, ("A", "rise", 0): second})
    result = kit_cells.reduce_combinational(gate, TT, states, runs, measured)
    arc = next(arc for arc in result["arcs"] if arc["related_pin"] == "A" and arc["edge"] == "rise")
    assert arc["delay_ns"][0][0] == pytest.approx(max(first, second))
    assert arc["transition_ns"][0][0] == pytest.approx(max(first, second) / 10)
    assert arc["state"][0][0] == ("B" if first > second else "!B")
    assert arc["sense"] == "positive_unate"


def test_an_output_that_does_not_settle_fails():
    gate = kit_cells.describe("sky130_fd_sc_hd__and2_1", SMALL)
    states, runs, measured = synthetic(gate, {})
    for k, run in enumerate(runs):
        if run["event"].moves.get("X") == "rise":
            measured["R"][k]["v_end_x"] = 1.8 * 0.94
            break
    with pytest.raises(KitCellError, match="has not settled"):
        kit_cells.reduce_combinational(gate, TT, states, runs, measured)


#------------------------------------------------------------------------------
# Waveforms and searches
#------------------------------------------------------------------------------

def test_crossing_takes_the_last_one_in_its_direction():
    time_s = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    volts = np.array([0, 1.8, 0, 1.8, 1.8, 1.8])
    assert kit_cells.crossing(time_s, volts, 0.9, "rise", 0) == pytest.approx(2.5e-9)
    assert kit_cells.crossing(time_s, volts, 0.9, "fall", 0) == pytest.approx(1.5e-9)
    assert kit_cells.crossing(time_s, volts, 0.9, "fall", 2e-9) is None


def test_garbled_or_short_waveform_fails(tmp_path):
    path = tmp_path / "w0.txt"
    path.write_text("0 1 2\n1e-9 1 x\n")
    with pytest.raises(KitCellError, match="cannot read"):
        kit_cells.waves(path, ["a", "b"])
    path.write_text("0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(KitCellError, match="names"):
        kit_cells.waves(path, ["a", "b"])
    with pytest.raises(KitCellError, match="no waveform"):
        kit_cells.waves(tmp_path / "none.txt", ["a"])


def threshold_trial(threshold, reference=0.3):
    def trial(offsets):
        return [(offset >= threshold, reference) for offset in offsets]
    return trial


@pytest.mark.parametrize("threshold", [-0.2501, 0.0, 0.7777])
def test_bisection_ends_on_the_passing_side_within_its_resolution(threshold):
    found = [kit_cells.Search("setup", "rise", 0, 0, -1.0, 3.0)]
    kit_cells.bisect(found, threshold_trial(threshold))
    resolution = 4.0 / 2 ** kit_cells.SEARCH_STEPS
    assert threshold <= found[0].high < threshold + resolution
    assert found[0].reference_ns == 0.3


@pytest.mark.parametrize("threshold", [-1.0, 3.01])
def test_bisection_fails_when_the_range_does_not_hold_the_edge(threshold):
    found = [kit_cells.Search("hold", "fall", 1, 2, -1.0, 3.0)]
    with pytest.raises(KitCellError, match="does not fail"):
        kit_cells.bisect(found, threshold_trial(threshold))


def test_judge_passes_only_within_the_degraded_delay():
    register = kit_cells.describe("sky130_fd_sc_hd__dfxtp_1", SMALL)
    search = kit_cells.Search("setup", "rise", 0, 0, -1.0, 3.0, reference_ns=0.3)
    time_s = np.linspace(0, 8e-9, 801)
    edge = kit_cells.SEARCH_EDGE_NS * 1e-9
    clock = np.where(time_s >= edge, 1.8, 0.0)
    for delay, passes in ((0.3 * kit_cells.DEGRADE - 0.02, True), (0.3 * kit_cells.DEGRADE + 0.02, False)):
        q = np.where(time_s >= edge + delay * 1e-9, 1.8, 0.0)
        wave = {"time": time_s, "clock": clock, "Q": q}
        assert kit_cells.judge(register, TT, search, wave, 1)[0] is passes
    wave = {"time": time_s, "clock": clock, "Q": np.zeros_like(time_s)}
    assert kit_cells.judge(register, TT, search, wave, 1)[0] is False


#------------------------------------------------------------------------------
# Liberty text
#------------------------------------------------------------------------------

def test_output_energy_of_a_clock_arc_leaves_out_the_clock_pin_energy():
    cell = {"clock": "CLK", "functions": {"Q": "IQ", "Q_N": "IQ_N"}, "input_energy_pj": {"CLK/rise": [0.02, 0.04]}}
    arc = {"related_pin": "CLK", "edge": "rise", "energy_pj": [[0.1, 0.2], [0.3, 0.4]],
           "input_edge": [["rise", "rise"], ["rise", "rise"]]}
    assert kit_liberty.output_energy(cell, arc) == [[pytest.approx(0.09), pytest.approx(0.19)],
                                                    [pytest.approx(0.28), pytest.approx(0.38)]]


def test_output_energy_of_a_gate_is_the_whole_event():
    cell = {"clock": None, "functions": {"X": "(A&B)"}, "input_energy_pj": {"A/rise": [0.01, 0.02]}}
    arc = {"related_pin": "A", "edge": "rise", "energy_pj": [[0.1, 0.2], [0.3, 0.4]],
           "input_edge": [["rise", "rise"], ["rise", "rise"]]}
    assert kit_liberty.output_energy(cell, arc) == [[0.1, 0.2], [0.3, 0.4]]
