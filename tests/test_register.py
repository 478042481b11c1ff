#==============================================================================
# test_register.py : flip-flop characteriser and its settle windows
#==============================================================================

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
import kit_cells
import register
from characterise import CharError, Corner, grid
from kit_cells import KitCellError
from logic import load_library
from register import Register, RegisterError

SAFF   = "oprix_dcvsl__saff_1"
TT     = Corner("tt_027C_1v80", "tt", 1.8, 27.0)
VDD    = TT.vdd
RECORD = ROOT / "tests" / "cases" / "saff_1_tt.json"
FLOP   = Register(SAFF, "CLK", "D", "Q", "Q_N")
EDGE_S = register.SETTLE_EDGE_NS * 1e-9


#------------------------------------------------------------------------------
# Cell table
#------------------------------------------------------------------------------

def test_cell_table_holds_saff_1_apart_from_the_logic():
    assert register.load_registers()[SAFF] == FLOP
    assert SAFF not in load_library()


@pytest.mark.parametrize("text, message", [
    ('[register.x]\nclock = "CLK"\ndata = "D"\n', "lacks 'outputs'"),
    ('[register.x]\nclock = "CLK"\ndata = "D"\noutputs = ["Q"]\n', "two other outputs"),
    ('[register.x]\nclock = "CLK"\ndata = "D"\noutputs = ["Q", "D"]\n', "two other outputs"),
    ('[register.x\nclock = "CLK"\n', "cannot read"),
])
def test_garbled_register_entry_fails(tmp_path, text, message):
    path = tmp_path / "library.toml"
    path.write_text(text)
    with pytest.raises(RegisterError, match=message):
        register.load_registers(path)


def test_missing_cell_table_fails(tmp_path):
    with pytest.raises(RegisterError, match="cannot read"):
        register.load_registers(tmp_path / "none.toml")


def test_description_is_the_library_grid_with_the_kit_constraint_slews():
    cell = register.description(FLOP, [1.0] * 7)
    assert cell.slews_ns == grid()["slews_ns"] and cell.loads_pf == grid()["loads_pf"]
    assert cell.output_loads_pf == {"Q": grid()["loads_pf"], "Q_N": grid()["loads_pf"]}
    assert cell.constraint_ns == [0.01, 0.5, 1.5]
    assert cell.outputs == {"Q": "IQ", "Q_N": "IQ_N"} and cell.sequential
    with pytest.raises(RegisterError, match="6 settle times for 7 loads"):
        register.description(FLOP, [1.0] * 6)


def test_arc_runs_load_both_outputs_alike():
    cell = register.description(FLOP, [1.0] * 7)
    runs = register.clock_runs(cell, TT)
    arcs = [run for run in runs if run["kind"] == "arc"]
    assert len(arcs) == 2 * 2 * 7 * 7
    assert all(run["loads"] == {"Q": run["load"], "Q_N": run["load"]} for run in arcs)


#------------------------------------------------------------------------------
# Settle windows
#------------------------------------------------------------------------------

def ramp_wave(settle_ns, level, other_settle_ns=0.1):
    """A clock edge at the settle runs' edge, Q reaching its rail settle_ns after the clock's 50% and Q_N
    other_settle_ns after it."""
    time = np.linspace(0, (register.SETTLE_EDGE_NS + 5) * 1e-9, 4001)
    clock = np.clip((time - EDGE_S) / 10e-12, 0, 1) * VDD
    middle = EDGE_S + 5e-12
    wave = {"time": time, "clock": clock}
    for name, kind, settle in (("Q", "IQ", settle_ns), ("Q_N", "IQ_N", other_settle_ns)):
        target = level if kind == "IQ" else 1 - level
        share = np.clip((time - middle) / (settle * 1e-9), 0, 1)
        wave[name] = ((1 - target) + (2 * target - 1) * share) * VDD
    return wave


def run(level, load_index=0, slew=0):
    return {"level": level, "slew": slew, "load_index": load_index, "load": grid()["loads_pf"][load_index]}


def test_settle_time_just_inside_and_just_past_the_band():
    time = np.linspace(0, 2e-9, 201)
    inside = {"time": time, "Q": np.full_like(time, VDD * (1 - 0.049))}
    outside = {"time": time, "Q": np.full_like(time, VDD * (1 - 0.051))}
    assert register.settle_time(inside, "Q", VDD, VDD, 0.0) == 0.0
    assert register.settle_time(outside, "Q", VDD, VDD, 0.0) is None


def test_settle_time_is_when_the_output_enters_the_band():
    wave = ramp_wave(1.0, 1)
    seconds = register.settle_time(wave, "Q", VDD, VDD, EDGE_S + 5e-12)
    assert seconds == pytest.approx(0.95e-9, abs=5e-12)


@pytest.mark.parametrize("order", [(0.4, 0.9), (0.9, 0.4)])
def test_settle_times_take_the_slowest_output_in_either_order(order):
    cell = register.description(FLOP, [1.0] * 7)
    runs = [run(1), run(0)]
    waves = [ramp_wave(order[0], 1), ramp_wave(order[1], 0)]
    found = register.settle_times(cell, TT, runs, waves)
    assert found[0] == pytest.approx(0.95 * max(order), abs=0.01)
    assert found[1:] == [0.0] * 6


def test_output_that_never_settles_fails():
    cell = register.description(FLOP, [1.0] * 7)
    wave = ramp_wave(1.0, 1)
    wave["Q"] = np.where(wave["time"] > EDGE_S, 0.5 * VDD, 0.0)
    with pytest.raises(RegisterError, match="Q is not within 5% of 1"):
        register.settle_times(cell, TT, [run(1)], [wave])


def test_output_off_its_start_at_the_edge_fails():
    cell = register.description(FLOP, [1.0] * 7)
    wave = ramp_wave(1.0, 1)
    wave["Q_N"] = np.full_like(wave["time"], 0.5 * VDD)
    with pytest.raises(RegisterError, match="Q_N has not settled at 1 by the measured edge"):
        register.settle_times(cell, TT, [run(1)], [wave])


def test_window_too_short_for_the_output_raises():
    """An arc run whose outputs are still on their way at the end of the window must stop the table."""
    cell = register.description(FLOP, [0.1] * 7)
    first = next(entry for entry in register.clock_runs(cell, TT) if entry["kind"] == "arc")
    assert first["level"] == 0
    edge, end = first["edge"] * 1e-9, first["end"] * 1e-9
    time = np.linspace(0, end, 2001)
    slow = np.clip((time - edge) / (end - edge), 0, 1) * 0.9 * VDD
    flat = np.zeros_like(time)
    wave = {"time": time, "clock": np.where(time >= edge, VDD, 0.0), "Q": VDD - slow, "Q_N": slow,
            "supply": flat, "bias": flat, "clock_current": flat, "data_current": flat}
    with pytest.raises(KitCellError, match="Q does not store 0"):
        kit_cells.reduce_clock(cell, TT, [first], [wave], kit_cells._result(cell, TT))


#------------------------------------------------------------------------------
# Committed record
#------------------------------------------------------------------------------

def test_record_is_a_whole_characterisation():
    data = json.loads(RECORD.read_text())
    assert (data["cell"], data["corner"]) == (SAFF, TT.name)
    assert len(data["arcs"]) == 4 and len(data["constraints"]) == 4 and len(data["leakage_nw"]) == 8
    assert all(len(entry["values_ns"]) == 3 for entry in data["constraints"])
    for arc in data["arcs"]:
        assert len(arc["delay_ns"]) == 7 and all(len(line) == 7 and None not in line for line in arc["delay_ns"])
    assert len(data["settle_ns"]) == 7 and data["settle_ns"] == sorted(data["settle_ns"])


def test_main_without_netlist_exits(tmp_path):
    with pytest.raises(SystemExit, match="no netlist"):
        register.main([SAFF, TT.name, "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "a.json")])
    assert not (tmp_path / "a.json").exists()


def test_unknown_register_or_corner_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(SystemExit, match="nokit_1 is no \\[register\\] entry"):
        register.main(["oprix_dcvsl__nokit_1", TT.name, "--netlist", str(netlist), "--out", str(tmp_path / "a.json")])
    with pytest.raises(SystemExit, match="no corner ff_000C_9v99"):
        register.main([SAFF, "ff_000C_9v99", "--netlist", str(netlist), "--out", str(tmp_path / "a.json")])


#------------------------------------------------------------------------------
# Stimulus, search and temperature bench
#------------------------------------------------------------------------------

def test_temperature_bench_without_the_netlist_fails(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "benches"))
    import temperature
    monkeypatch.setattr(temperature, "NETLISTS", tmp_path)
    monkeypatch.setattr(temperature, "FOLDER", tmp_path / "runs")
    with pytest.raises(CharError, match="no extracted netlist"):
        temperature.measure_register(SAFF, temperature.conditions()[0], tmp_path / "models.lib")


@pytest.mark.parametrize("push_out, passes", [(1.099, True), (1.101, False)])
def test_setup_criterion_just_inside_and_just_past_ten_percent(push_out, passes):
    cell = register.description(FLOP, [1.0] * 7)
    search = kit_cells.Search("setup", "rise", 0, 0, -1.0, 3.0, reference_ns=0.2)
    time = np.linspace(0, 10e-9, 20001)
    edge = kit_cells.SEARCH_EDGE_NS * 1e-9
    clock = np.clip((time - edge) / 10e-12, 0, 1) * VDD
    crossing = edge + 5e-12 + 0.2e-9 * push_out
    output = np.clip((time - crossing) / 50e-12 + 0.5, 0, 1) * VDD
    found, delay = kit_cells.judge(cell, TT, search, {"time": time, "clock": clock, "Q": output}, 1)
    assert found is passes and delay == pytest.approx(0.2 * push_out, abs=1e-4)


@pytest.mark.parametrize("high_ns, shift_ns", [(0.9, 0.0), (1.0, 0.0), (2.5, 1.5)])
def test_first_pulse_is_stretched_only_past_the_kit_pulse(high_ns, shift_ns):
    run = {"clock": [(0, 0), (0.2, 0), (0.21, 1), (1.2, 1), (1.21, 0), (3.0, 0), (3.01, 1)], "edge": 3.0, "end": 5.0}
    register.stretch_capture(run, high_ns)
    assert run["clock"][:3] == [(0, 0), (0.2, 0), (0.21, 1)]
    assert [ns for ns, _ in run["clock"][3:]] == pytest.approx([1.2 + shift_ns, 1.21 + shift_ns, 3.0 + shift_ns,
                                                                3.01 + shift_ns])
    assert (run["edge"], run["end"]) == pytest.approx((3.0 + shift_ns, 5.0 + shift_ns))


def test_heavy_arc_runs_hold_the_first_pulse_until_the_outputs_settle():
    cell = register.description(FLOP, [0.2, 0.2, 0.3, 0.3, 0.5, 1.0, 3.0])
    arcs = [run for run in register.clock_runs(cell, TT) if run["kind"] == "arc"]
    for run in arcs:
        fall = run["clock"][3][0]
        assert fall - 0.2 >= cell.settle_ns[run["load_index"]] + kit_cells.SETTLE_NS - 1e-9
        assert run["clock"][5][0] == pytest.approx(run["edge"]) and run["edge"] > fall
    settle = register.settle_runs(cell)
    assert all(run["clock"][3][0] == pytest.approx(register.SETTLE_EDGE_NS / 2) for run in settle)
