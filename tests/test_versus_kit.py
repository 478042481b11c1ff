#==============================================================================
# test_versus_kit.py : comparison bench, signoff figures and datasheet
#==============================================================================

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))
from characterise import CharError
from logic import load_library
from versus_kit import (KIT_CELLS, LOAD_F, PAIRS, PREFIX, TYPICAL, Instance, event_energy, figure_lines, flip, ratios,
                        reduce, signoff_corner, slowest, windows, worst_delays)
from versus_kit import main as bench_main
from versus_kit_doc import DocError, access_table, document, kit_area, main, pin_access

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
    assert sorted(entry["cell"]) == sorted([*PAIRS, *KIT_CELLS])
    names = {f"{cell.removeprefix(PREFIX)}_{quantity}_ratio" for cell in PAIRS for quantity in ("area", "edge", "energy")}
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
