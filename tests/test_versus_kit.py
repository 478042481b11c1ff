#==============================================================================
# test_versus_kit.py : comparison bench reduction and its datasheet
#==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))
from logic import load_library
from versus_kit import LOAD_F, VDD, Instance, event_energy, flip, reduce, windows, worst_delays
from versus_kit_doc import DocError, access_table, document, kit_area, main, pin_access

AND2  = "oprix_dcvsl__and2_1"
PAIR  = ["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__nand2_1"]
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
    result = reduce(AND2, logic, plan, groups, measured)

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
