#==============================================================================
# test_versus_kit.py : comparison bench, signoff figures and datasheet
#==============================================================================

import json
import sys
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))
from characterise import CharError
from logic import load_library
from versus_kit import (CLOCK_AT_NS, KIT_CELLS, LOAD_F, PAIRS, PREFIX, REGISTERS, SLEW_NS, TYPICAL, WINDOW_NS, Instance,
                        event_energy, figure_lines, flip, ratios, reduce, reduce_register, register_plan,
                        register_ratios, register_sides, signoff_corner, slowest, window_ps, windows, worst_delays)
from versus_kit import main as bench_main
from versus_kit_doc import DocError, access_table, document, kit_area, load_results, main, pin_access
from register import load_registers

AND2  = "oprix_dcvsl__and2_1"
PAIR  = ["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__nand2_1"]
VDD   = TYPICAL.vdd
CV2   = LOAD_F * VDD ** 2
CASES = Path(__file__).with_name("cases")


#------------------------------------------------------------------------------
# Delay and energy
#------------------------------------------------------------------------------

@pytest.mark.parametrize("records", [
    [("true rise", 120.0), ("true rise", 180.0), ("true fall", 95.0)],
    [("true rise", 180.0), ("true fall", 95.0), ("true rise", 120.0)],
])
def test_worst_delay_either_order(records):
    assert worst_delays(records) == {"true rise": 180.0, "true fall": 95.0}


def test_energy_less_rising_loads():
    charges = [-30e-15, -0.5e-15]
    assert event_energy(charges, 0, VDD, LOAD_F) * 1e15 == pytest.approx(54.9, abs=1e-4)
    assert event_energy(charges, 1, VDD, LOAD_F) * 1e15 == pytest.approx(54.9 - 22.91026, abs=1e-4)


def test_reduction_takes_the_rising_rails_off():
    logic = load_library()[AND2]
    plan = [("A", {"A": 0, "B": 1}, True), ("A", {"A": 1, "B": 1}, True)]
    groups = {"ours": [Instance("ours", AND2, {"X": "true", "X_N": "complement"})],
              "kit": [Instance("kit", "sky130_fd_sc_hd__and2_1", {"X": "true"}),
                      Instance("kit_n", "sky130_fd_sc_hd__nand2_1", {"Y": "complement"})]}

    # Two events, A rising then falling, with hand-made charges
    middles = [0.5e-9 + 0.1020621e-9, 10.5e-9 + 0.1020621e-9]
    measured = {"R": {}}
    for k, (pin, before, _) in enumerate(plan):
        x = logic.value(flip(before, pin))
        measured["R"][k] = {
            "t_ours_x": middles[k] + 150e-12, "t_ours_x_n": middles[k] + 250e-12,
            "t_kit_x": middles[k] + 100e-12 * (k + 1), "t_kit_n_y": middles[k] + 80e-12,
            "v_ours_x": x * VDD, "v_ours_x_n": (1 - x) * VDD, "v_kit_x": x * VDD, "v_kit_n_y": (1 - x) * VDD,
            "q_vours_vpwr": -40e-15, "q_vours_vpb": -1e-15,
            "q_vkit_vpwr": -10e-15, "q_vkit_vpb": 0.0, "q_vkit_n_vpwr": -5e-15, "q_vkit_n_vpb": 0.0}
    result = reduce(AND2, logic, plan, groups, measured, TYPICAL)

    assert result["ours"]["energy_fj"] == pytest.approx((41e-15 * VDD - CV2) * 1e15, rel=1e-6)
    assert result["kit"]["energy_fj"] == pytest.approx((15e-15 * VDD - CV2) * 1e15, rel=1e-6)
    assert result["ours"]["delay_ps"] == pytest.approx({"true rise": 150.0, "complement fall": 250.0,
                                                        "true fall": 150.0, "complement rise": 250.0}, abs=1e-3)
    assert result["kit"]["delay_ps"]["true rise"] == pytest.approx(100.0, abs=1e-3)
    assert result["kit"]["delay_ps"]["true fall"] == pytest.approx(200.0, abs=1e-3)


def test_every_output_flip_once():
    for cell, logic in load_library().items():
        plan = windows(logic)
        counted = [(pin, tuple(sorted(before.items()))) for pin, before, measured in plan if measured]
        expected = []
        for state in logic.states():
            true = {pin: state[pin] for pin in logic.inputs}
            expected += [(pin, tuple(sorted(true.items()))) for pin in logic.inputs
                         if logic.value(flip(true, pin)) != logic.value(true)]
        assert sorted(counted) == sorted(expected), cell
        for (pin, before, _), (_, after, _) in zip(plan, plan[1:]):
            assert flip(before, pin) == after, cell


#------------------------------------------------------------------------------
# Ratios
#------------------------------------------------------------------------------

def found_and2(ours_delays=None, kit_delays=None, kit_energy=20.0):
    ours = {"delay_ps": ours_delays or {"true rise": 300.0, "true fall": 200.0}, "energy_fj": 60.0}
    kit = {"delay_ps": kit_delays or {"true rise": 150.0, "true fall": 240.0}}
    if kit_energy is not None:
        kit["energy_fj"] = kit_energy
    return {"kit_cells": PAIR, "ours": ours, "kit": kit}


def test_ratios_printed_by_name():
    figures = ratios(AND2, found_and2(), (15.0, 10.0))
    assert figures == pytest.approx({"and2_1_area_ratio": 1.5, "and2_1_edge_ratio": 1.25, "and2_1_energy_ratio": 3.0})
    assert figure_lines(figures) == ["and2_1_area_ratio = 1.5000", "and2_1_edge_ratio = 1.2500",
                                     "and2_1_energy_ratio = 3.0000"]


@pytest.mark.parametrize("ours, kit", [
    ({"true rise": 300.0, "true fall": 200.0}, {"true rise": 150.0, "true fall": 240.0}),
    ({"true fall": 200.0, "true rise": 300.0}, {"true fall": 240.0, "true rise": 150.0}),
])
def test_slowest_edge_either_order(ours, kit):
    assert slowest(ours, AND2) == 300.0
    assert slowest(kit, "kit") == 240.0
    assert ratios(AND2, found_and2(ours, kit), (15.0, 10.0))["and2_1_edge_ratio"] == pytest.approx(1.25)


@pytest.mark.parametrize("found, areas, message", [
    (found_and2(kit_energy=None), (15.0, 10.0), "no 'energy_fj'"),
    (found_and2(kit_energy=0.0), (15.0, 10.0), "energy of the kit pair of .* is 0.0, not a positive number"),
    (found_and2(kit_energy=float("nan")), (15.0, 10.0), "energy of the kit pair of .* is nan"),
    (found_and2(), (15.0, 0.0), "area of the kit pair of .* is 0.0"),
    (found_and2(kit_delays={"true rise": 150.0}), (15.0, 10.0), "its kit pair on true rise"),
    ({"kit_cells": PAIR, "ours": found_and2()["ours"]}, (15.0, 10.0), "no 'kit'"),
])
def test_missing_kit_figure_fails(found, areas, message):
    with pytest.raises(CharError, match=message):
        ratios(AND2, found, areas)


def test_kit_pair_without_edges_fails():
    found = found_and2()
    found["ours"]["delay_ps"], found["kit"]["delay_ps"] = {}, {}
    with pytest.raises(CharError, match="has no timed edge"):
        ratios(AND2, found, (15.0, 10.0))


#------------------------------------------------------------------------------
# Signoff environment
#------------------------------------------------------------------------------

def signoff_environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    (tmp_path / "run").mkdir(exist_ok=True)
    environ = {"SIGNOFF_CORNER": "ss_125C_1v60", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.6", "SIGNOFF_TEMP": "125",
               "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CASES / "versus_kit_unknown_device.spice"),
               "SIGNOFF_DIR": str(tmp_path / "run")}
    environ |= {f"SIGNOFF_{key}": value for key, value in changes.items()}
    return {key: value for key, value in environ.items() if value is not None}


def test_corner_from_environment(tmp_path):
    corner = signoff_corner(signoff_environment(tmp_path, TEMP="-40", PROCESS="fs"))
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("ss_125C_1v60", "fs", 1.6, -40.0)


@pytest.mark.parametrize("key, value, message", [
    ("CORNER", None, "SIGNOFF_CORNER is not set"),
    ("PROCESS", None, "SIGNOFF_PROCESS is not set"),
    ("VDD", None, "SIGNOFF_VDD is not set"),
    ("TEMP", None, "SIGNOFF_TEMP is not set"),
    ("VDD", "", "SIGNOFF_VDD is not set"),
    ("VDD", "1.6V", "SIGNOFF_VDD is '1.6V', not a number"),
    ("VDD", "nan", "not a finite number"),
    ("VDD", "0", "not a positive supply"),
    ("TEMP", "hot", "SIGNOFF_TEMP is 'hot', not a number"),
    ("PROCESS", "typical", "SIGNOFF_PROCESS is 'typical', not one of"),
])
def test_garbled_corner_fails(tmp_path, key, value, message):
    with pytest.raises(CharError, match=message):
        signoff_corner(signoff_environment(tmp_path, **{key: value}))


@pytest.mark.parametrize("key, value, message", [
    ("HEADER", None, "SIGNOFF_HEADER is not set"),
    ("HEADER", "/nonexistent/header.spice", "SIGNOFF_HEADER names /nonexistent/header.spice, which is no file"),
    ("NETLIST", None, "SIGNOFF_NETLIST is not set"),
    ("DIR", None, "SIGNOFF_DIR is not set"),
    ("VDD", "1,6", "SIGNOFF_VDD is '1,6', not a number"),
])
def test_bench_without_its_inputs_prints_nothing(tmp_path, capsys, key, value, message):
    with pytest.raises(SystemExit, match=message):
        bench_main(["--signoff", "--jobs", "1"], signoff_environment(tmp_path, **{key: value}))
    assert capsys.readouterr().out == ""


def test_bench_refuses_stand_alone_options(tmp_path, capsys):
    with pytest.raises(SystemExit):
        bench_main(["--signoff", "--out", str(tmp_path / "versus_kit.json")], signoff_environment(tmp_path))
    assert "--signoff takes its netlists from signoff" in capsys.readouterr().err
    assert not (tmp_path / "versus_kit.json").exists()


def test_bench_without_kit_cells_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CASES.joinpath("versus_kit_unknown_device.spice").read_text().split(".subckt sky130")[0])
    with pytest.raises(SystemExit, match="no .subckt sky130_fd_sc_hd__and2_1"):
        bench_main(["--signoff", "--jobs", "1"], signoff_environment(tmp_path, NETLIST=str(netlist)))
    assert capsys.readouterr().out == ""


# Signoff drops a printed figure that no row names, and only notes a stretch row
# that is not measured, so every figure needs its row and its goal.
def test_signoff_bench_names_every_cell_and_figure():
    config = tomllib.loads((ROOT / "signoff" / "oprix.toml").read_text())
    entry = next(entry for entry in config["bench"] if entry["name"] == "versus_kit")
    assert sorted(entry["cell"]) == sorted([*PAIRS, *REGISTERS, *KIT_CELLS])
    names = {f"{cell.removeprefix(PREFIX)}_{quantity}_ratio" for cell in PAIRS for quantity in ("area", "edge", "energy")}
    names |= {f"{cell.removeprefix(PREFIX)}_{quantity}_ratio" for cell in REGISTERS
              for quantity in ("area", "edge", "window", "energy", "held_energy")}
    rows = {row["name"]: row["figure"] for row in config["spec"] if row["figure"].startswith("versus_kit.")}
    assert rows == {name: f"versus_kit.{name}" for name in names}
    goals = {goal["figure"] for goal in config["goal"] if goal["figure"].removeprefix("spec.") in names}
    assert goals == {f"spec.{name}" for name in names}


def test_bench_fails_when_ngspice_fails(tmp_path, capsys):
    with pytest.raises(SystemExit, match="ngspice exited with 1"):
        bench_main(["--signoff", "--jobs", "1"], signoff_environment(tmp_path))
    assert capsys.readouterr().out == ""


#------------------------------------------------------------------------------
# Datasheet
#------------------------------------------------------------------------------

def test_missing_results_fail(tmp_path):
    missing = tmp_path / "versus_kit.json"
    with pytest.raises(SystemExit, match=r"versus_kit.json: no comparison results; run benches/versus_kit.py"):
        main(["--results", str(missing), "--out", str(tmp_path / "cells_vs_kit.rst")])
    assert not (tmp_path / "cells_vs_kit.rst").exists()


def test_and2_pair_area():
    assert kit_area(["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__nand2_1"]) == pytest.approx(10.01, abs=0.01)


#------------------------------------------------------------------------------
# Pin access
#------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["ab", "ba"])
def test_pin_access_least_either_order(order):
    path = CASES / f"access_pins_{order}.lef"
    assert pin_access(path.read_text(), "access_pair", str(path)) == (2, 1, 6, 0.0)


def test_pin_access_of_unreadable_pin_fails():
    path = CASES / "access_broken.lef"
    with pytest.raises(DocError, match="PIN A of MACRO access_no_li1 has no li1 shape"):
        pin_access(path.read_text(), "access_no_li1", str(path))


def test_access_table_without_our_lef_fails(tmp_path):
    with pytest.raises(DocError, match="no such LEF file"):
        access_table({"cells": {AND2: {"kit_cells": PAIR}}}, tmp_path)


def test_and2_pair_access_follows_the_cell():
    rows = access_table({"cells": {AND2: {"kit_cells": PAIR}}}, ROOT / "lef")[AND2]
    assert [name for name, _ in rows] == [AND2, *PAIR]
    assert [found for _, found in rows[1:]] == [(3, 1, 10, 0.0), (3, 1, 6, 0.0)]


def test_document_has_pin_access_table():
    delays = {"true rise": 180.0, "true fall": 300.0}
    results = {"process": "tt", "vdd": 1.8, "temp": 27.0, "slew_ns": 0.12, "load_ff": 7.0, "window_ns": 10.0,
               "cells": {AND2: {"kit_cells": PAIR, "events": [{}, {}],
                                "rails": {"true": {"ours": f"{AND2} X", "kit": f"{PAIR[0]} X"}},
                                "ours": {"delay_ps": delays, "energy_fj": 40.0},
                                "kit": {"delay_ps": delays, "energy_fj": 20.0}}}}
    access = {AND2: [(AND2, (6, 0, 0, 1.9044)), (PAIR[0], (3, 1, 10, 0.0)), (PAIR[1], (3, 1, 6, 0.0))]}
    lines = document(results, {AND2: (18.77, 10.01)}, access).splitlines()
    start = lines.index("5  Pin access")
    rows = [line.split() for line in lines[start:] if line.startswith("``")]
    assert rows == [[f"``{AND2}``", "6", "0", "0", "1.90"],
                    [f"``{PAIR[0]}``", "3", "1", "10", "0.00"],
                    [f"``{PAIR[1]}``", "3", "1", "6", "0.00"]]


#------------------------------------------------------------------------------
# Flip-flop
#------------------------------------------------------------------------------

SAFF  = "oprix_dcvsl__saff_1"
DFXBP = "sky130_fd_sc_hd__dfxbp_1"
BENCH = ROOT / "build" / "bench" / "versus_kit.json"
TT    = ROOT / "lib" / "oprix_dcvsl__tt_027C_1v80.lib"


def test_plan_toggles_both_ways_and_holds_both_levels():
    plan = register_plan()
    assert plan == [(1, "toggling"), (2, "toggling"), (3, "held"), (4, "toggling"), (5, "held"), (6, "toggling")]
    assert register_plan((0, 1, 1)) == [(1, "toggling"), (2, "held")]


def register_measures(ours_delays, kit_delays, charges, levels=(0, 1, 0, 0, 1, 1, 0)):
    """Measures of the register deck: each toggle's output delays in ps after the clock's 50%, each window's
    charge in fC drawn from each side's VPWR."""
    measured = {"R": {}}
    ramp = SLEW_NS / 0.6
    for j, (k, kind) in enumerate(register_plan(levels)):
        middle = (k * WINDOW_NS + CLOCK_AT_NS + ramp / 2) * 1e-9
        values = {}
        for side, delays in (("ours", ours_delays), ("kit", kit_delays)):
            values[f"v_{side}_q"], values[f"v_{side}_q_n"] = levels[k] * VDD, (1 - levels[k]) * VDD
            if kind == "toggling":
                values[f"t_{side}_q"] = middle + delays[j][0] * 1e-12
                values[f"t_{side}_q_n"] = middle + delays[j][1] * 1e-12
            values[f"q_v{side}_vpwr"], values[f"q_v{side}_vpb"] = -charges[side][j] * 1e-15, 0.0
        measured["R"][j] = values
    return measured


@pytest.fixture
def flop():
    register = load_registers()[SAFF]
    return register, register_sides(register, DFXBP)


@pytest.mark.parametrize("first, second", [((120.0, 200.0), (140.0, 190.0)), ((140.0, 190.0), (120.0, 200.0))])
def test_register_delays_are_the_slowest_of_each_edge_in_either_order(flop, first, second):
    register, groups = flop
    delays = {0: first, 1: (150.0, 100.0), 3: second, 5: (160.0, 110.0)}
    charges = {side: [20.0] * 6 for side in ("ours", "kit")}
    found = reduce_register(register, groups, register_measures(delays, delays, charges), TYPICAL)
    assert found["ours"]["delay_ps"] == pytest.approx({"Q rise": 140.0, "Q_N fall": 200.0, "Q fall": 160.0,
                                                       "Q_N rise": 110.0}, abs=1e-3)
    assert slowest(found["ours"]["delay_ps"], SAFF) == pytest.approx(200.0, abs=1e-3)


def test_register_energy_takes_the_rising_output_off(flop):
    register, groups = flop
    delays = {j: (100.0, 150.0) for j in range(6)}
    charges = {"ours": [20.0, 22.0, 10.0, 24.0, 12.0, 26.0], "kit": [50.0] * 6}
    found = reduce_register(register, groups, register_measures(delays, delays, charges), TYPICAL)
    cv2 = CV2 * 1e15

    # Every toggle raises one of Q and Q_N, and a held clock raises neither
    assert found["ours"]["energy_fj"]["toggling"] == pytest.approx((20 + 22 + 24 + 26) / 4 * VDD - cv2, rel=1e-9)
    assert found["ours"]["energy_fj"]["held"] == pytest.approx((10 + 12) / 2 * VDD, rel=1e-9)
    assert found["kit"]["energy_fj"]["held"] == pytest.approx(50 * VDD, rel=1e-9)


def test_register_output_off_its_level_fails(flop):
    register, groups = flop
    delays = {j: (100.0, 150.0) for j in range(6)}
    measured = register_measures(delays, delays, {side: [20.0] * 6 for side in ("ours", "kit")})
    measured["R"][2]["v_kit_q"] = 0.04 * VDD
    reduce_register(register, groups, measured, TYPICAL)
    measured["R"][2]["v_kit_q"] = 0.06 * VDD
    with pytest.raises(CharError, match=f"{DFXBP} Q is at 0.108 V, not 0 V, at the end of window 3"):
        reduce_register(register, groups, measured, TYPICAL)


def test_register_output_before_the_clock_fails(flop):
    register, groups = flop
    delays = {j: (100.0, 150.0) for j in range(6)}
    delays[1] = (-1.0, 150.0)
    with pytest.raises(CharError, match="crosses mid-supply before the clock in window 2"):
        reduce_register(register, groups, register_measures(delays, delays, {side: [20.0] * 6 for side in ("ours", "kit")}),
                        TYPICAL)


@pytest.mark.parametrize("setup, hold", [({"rise": 50.0, "fall": 80.0}, {"rise": 30.0, "fall": -10.0}),
                                         ({"rise": 80.0, "fall": 50.0}, {"rise": -10.0, "fall": 30.0})])
def test_window_is_the_larger_setup_plus_the_larger_hold(setup, hold):
    assert window_ps({"setup_ps": setup, "hold_ps": hold}) == 110.0


def register_found(window=200.0, kit_window=90.0):
    return {"kit_cells": [DFXBP], "levels": [0, 1, 0, 0, 1, 1, 0],
            "ours": {"delay_ps": {"Q rise": 140.0, "Q_N fall": 220.0}, "window_ps": window,
                     "energy_fj": {"toggling": 31.0, "held": 18.0}},
            "kit": {"delay_ps": {"Q rise": 380.0, "Q_N fall": 440.0}, "window_ps": kit_window,
                    "energy_fj": {"toggling": 90.0, "held": 40.0}}}


def test_register_ratios_by_name():
    figures = register_ratios(SAFF, register_found(), (28.0, 23.8))
    assert figures == pytest.approx({"saff_1_area_ratio": 28.0 / 23.8, "saff_1_edge_ratio": 0.5,
                                     "saff_1_window_ratio": 200.0 / 90.0, "saff_1_energy_ratio": 31.0 / 90.0,
                                     "saff_1_held_energy_ratio": 18.0 / 40.0})


def test_register_ratio_of_a_negative_window_fails():
    with pytest.raises(CharError, match="the window of the kit flip-flop of oprix_dcvsl__saff_1 is -5.0"):
        register_ratios(SAFF, register_found(kit_window=-5.0), (28.0, 23.8))


def test_results_without_registers_fail(tmp_path):
    path = tmp_path / "versus_kit.json"
    results = {"process": "tt", "vdd": 1.8, "temp": 27.0, "slew_ns": 0.12, "load_ff": 7.0, "window_ns": 10.0,
               "cells": {AND2: {"kit_cells": PAIR, "events": [], "rails": {},
                                "ours": {"delay_ps": {}, "energy_fj": 1.0}, "kit": {"delay_ps": {}, "energy_fj": 1.0}}}}
    path.write_text(json.dumps(results))
    with pytest.raises(DocError, match="no 'registers'"):
        load_results(path)
    found = register_found()
    found["ours"] |= {"setup_ps": {}, "hold_ps": {}}
    found["kit"] |= {"setup_ps": {}, "hold_ps": {}}
    del found["ours"]["energy_fj"]["held"]
    path.write_text(json.dumps(results | {"registers": {SAFF: found}}))
    with pytest.raises(DocError, match="saff_1 lacks a delay, setup, hold or energy of ours"):
        load_results(path)


def test_document_gives_the_flip_flop_figures_and_ratios():
    found = register_found()
    for side, setup, hold in (("ours", 80.0, 120.0), ("kit", 120.0, -30.0)):
        found[side] |= {"setup_ps": {"rise": setup, "fall": setup / 2}, "hold_ps": {"rise": hold, "fall": hold / 2}}
    found["rails"] = {}
    delays = {"true rise": 180.0}
    results = {"process": "tt", "vdd": 1.8, "temp": 27.0, "slew_ns": 0.12, "load_ff": 7.0, "window_ns": 10.0,
               "cells": {AND2: {"kit_cells": PAIR, "events": [{}], "rails": {"true": {"ours": f"{AND2} X", "kit": f"{PAIR[0]} X"}},
                                "ours": {"delay_ps": delays, "energy_fj": 40.0}, "kit": {"delay_ps": delays, "energy_fj": 20.0}}},
               "registers": {SAFF: found}}
    access = {AND2: [], SAFF: []}
    lines = document(results, {AND2: (18.77, 10.01), SAFF: (28.0, 23.8)}, access).splitlines()
    rows = [line for line in lines[lines.index("6  Flip-flop"):] if line.startswith(f"``{SAFF}``")]
    assert rows[1].split()[-3:] == ["220.00", "440.00", "0.50"]
    assert rows[2].split()[-3:] == ["200.00", "90.00", "2.22"]
    assert rows[3].split()[-3:] == ["31.00", "90.00", "0.34"]
    assert rows[4].split()[-3:] == ["18.00", "40.00", "0.45"]
    assert rows[6].split()[-4:] == ["120.0", "60.0", "-30.0", "-15.0"]
    assert "so D toggles in 4 windows and is held in 2." in " ".join(lines)


#------------------------------------------------------------------------------
# Flip-flop bench against the characterisation
#------------------------------------------------------------------------------

def bench_flop():
    assert BENCH.is_file(), f"{BENCH.relative_to(ROOT)} is missing; run python3 benches/versus_kit.py"
    return json.loads(BENCH.read_text())["registers"][SAFF]["ours"]


def constraint_diagonals(path, cell):
    """{(setup or hold, D edge): (value at the smallest equal slews, value at the middle ones)} in ps."""
    library = parse_liberty(path.read_text())
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    assert len(groups) == 1, f"{path.name} holds {len(groups)} cells {cell}; run make views"
    group = groups[0]
    found = {}
    for timing in next(pin for pin in group.get_groups("pin") if str(pin.args[0]).strip('"') == "D").get_groups("timing"):
        kind = str(timing["timing_type"]).strip('"').removesuffix("_rising")
        for edge in ("rise", "fall"):
            rows = [[float(word) for word in str(row).strip('"').split(",")]
                    for row in timing.get_groups(f"{edge}_constraint")[0]["values"]]
            found[kind, edge] = (rows[0][0] * 1e3, rows[1][1] * 1e3)
    return found


# The bench's slew of 122.5 ps lies between the Liberty's 10 and 500 ps, and setup and hold
# grow with the transitions, so each bench figure must lie between those two table entries.
def test_bench_setup_and_hold_lie_between_the_liberty_entries():
    ours, tables = bench_flop(), constraint_diagonals(TT, SAFF)
    for (kind, edge), (fast, middle) in tables.items():
        found = ours[f"{kind}_ps"][edge]
        assert 0.8 * fast - 5 <= found <= 1.2 * middle + 5, \
            f"the bench gives the {kind} of D {edge} as {found:.1f} ps, the Liberty {fast:.1f} to {middle:.1f} ps"
    assert ours["window_ps"] == pytest.approx(max(ours["setup_ps"].values()) + max(ours["hold_ps"].values()))
