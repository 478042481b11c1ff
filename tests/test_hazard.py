#==============================================================================
# test_hazard.py : hazard bench cases, threshold lag and log reading
#==============================================================================

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
import hazard
from characterise import CharError, Corner, parse_log
from hazard import HazardError, cases, rail_moves, reduce, rst_table, summary, threshold_lag
from kit import kit_file
from logic import load_library

AND2   = "oprix_dcvsl__and2_1"
AO21   = "oprix_dcvsl__ao21_1"
VDD    = 1.8
LIMIT  = 0.1 * VDD
LAGS   = [0, 250, 500]
CASES  = Path(__file__).with_name("cases")
TT     = Corner("tt_027C_1v80", "tt", 1.8, 27.0)


def and2_case():
    found = cases(AND2, load_library()[AND2])
    return next(case for case in found if case.rising == "A")


#------------------------------------------------------------------------------
# Threshold lag
#------------------------------------------------------------------------------

def test_crossing_is_interpolated():
    assert threshold_lag([0, 50, 100], [0.0, 0.1, 0.26], LIMIT) == pytest.approx(75.0)


def test_peak_just_below_the_limit_never_crosses():
    assert threshold_lag([0, 50, 100], [0.0, 0.1, 0.1799], LIMIT) is None


def test_peak_just_above_the_limit_crosses_at_its_lag():
    assert threshold_lag([0, 50, 100], [0.0, 0.1799, 0.1801], LIMIT) == pytest.approx(75.0, abs=0.01)


@pytest.mark.parametrize("lags, peaks", [
    ([0, 50, 100, 150, 200], [0.0, 0.1, 0.5, 0.1, 1.5]),
    ([200, 150, 100, 50, 0], [1.5, 0.1, 0.5, 0.1, 0.0]),
])
def test_first_crossing_in_either_order(lags, peaks):
    assert threshold_lag(lags, peaks, LIMIT) == pytest.approx(50 + 0.08 / 0.4 * 50)


def test_no_crossing_up_to_the_last_lag():
    assert threshold_lag([0, 250, 500], [0.01, 0.05, 0.02], LIMIT) is None


def test_peak_past_the_limit_at_the_least_lag():
    assert threshold_lag([100, 0], [1.0, 0.5], LIMIT) == 0.0


@pytest.mark.parametrize("lags, peaks, message", [
    ([0, 50], [0.1], "2 lags against 1 peaks"),
    ([], [], "0 lags against 0 peaks"),
    ([0, 0], [0.1, 0.2], "a lag appears twice"),
    ([0, 50], [0.1, float("nan")], "not a finite number"),
    ([0, 50], [0.1, None], "not a finite number"),
])
def test_garbled_sweep_fails(lags, peaks, message):
    with pytest.raises(HazardError, match=message):
        threshold_lag(lags, peaks, LIMIT)


#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

def test_and2_has_two_opposite_pairs():
    found = cases(AND2, load_library()[AND2])
    assert [(case.rising, case.falling, case.side, case.value) for case in found] == [
        ("A", "B", {}, 0), ("B", "A", {}, 0)]


def test_case_counts_of_the_library():
    library = load_library()
    assert {cell: len(cases(cell, logic)) for cell, logic in library.items()} == {
        AND2: 2, AO21: 8, "oprix_dcvsl__xnor2_1": 2, "oprix_dcvsl__d2s_1": 0}


def test_every_ao21_case_holds_its_output():
    logic = load_library()[AO21]
    for case in cases(AO21, logic):
        before = case.side | {case.rising: 0, case.falling: 1}
        after = case.side | {case.rising: 1, case.falling: 0}
        assert logic.value(before) == logic.value(after) == case.value


def test_rising_rails_lead():
    assert rail_moves(and2_case()) == {"A": (0, "early"), "B_N": (0, "early"), "A_N": (1, "late"), "B": (1, "late")}


#------------------------------------------------------------------------------
# Log reading
#------------------------------------------------------------------------------

def read(log):
    case = and2_case()
    return reduce(case, load_library()[AND2], VDD, LAGS, parse_log(log, 0, len(LAGS)))


def good_log():
    return (CASES / "hazard_and2.txt").read_text()


def test_good_log_reads():
    rails = read(good_log())
    assert rails["X"]["peak_v"] == [0.002, 1.2, 1.84]
    assert rails["X_N"]["peak_v"] == pytest.approx([0.0005, 0.01, 0.02])
    assert rails["X"]["settled"] == [True, True, False]
    assert rails["X_N"]["settled"] == [True, True, True]


def test_missing_measure_line_fails():
    log = "\n".join(line for line in good_log().splitlines() if not line.startswith("R 1 "))
    with pytest.raises(CharError, match=r"no R line for run 1 \(of 3\)"):
        read(log)


@pytest.mark.parametrize("old, new, error, message", [
    ("peak_x=1.2 ", "peak_x= ", CharError, "a measure failed"),
    ("peak_x=1.2 ", "peak_x 1.2 ", CharError, "cannot read 'peak_x'"),
    ("peak_x=1.2 ", "", HazardError, "no measure 'peak_x' at 250 ps"),
    ("R 1 start_x=0.0001", "R 1 start_x=0.5", HazardError, "X starts at 0.5 V, not 0 V"),
])
def test_garbled_measure_line_fails(old, new, error, message):
    with pytest.raises(error, match=message):
        read(good_log().replace(old, new, 1))


#------------------------------------------------------------------------------
# Summary and table
#------------------------------------------------------------------------------

def test_summary_keeps_the_block_lag_apart():
    rails = read(good_log())
    result = summary(and2_case(), rails, VDD, [0, 500], 250)
    assert result["rails"]["X"]["lags_ps"] == [0, 500]
    assert result["rails"]["X"]["block_peak_v"] == 1.2
    assert result["threshold_lag_ps"] == pytest.approx((LIMIT - 0.002) / (1.84 - 0.002) * 500)
    assert result["worst_rail"] == "X"
    assert result["glitches_at_block_lag"] and not result["settles"]


@pytest.mark.parametrize("swap", [False, True])
def test_worst_rail_and_least_lag_in_either_order(swap):
    quiet = {"lags_ps": LAGS, "peak_v": [0.0, 0.2, 0.9], "end_v": [0.0] * 3, "settled": [True] * 3}
    loud = {"lags_ps": LAGS, "peak_v": [0.0, 1.7, 1.8], "end_v": [0.0] * 3, "settled": [True] * 3}
    first, second = (loud, quiet) if swap else (quiet, loud)
    rails = {"X": first | {"holds": 0}, "X_N": second | {"holds": 1}}
    result = summary(and2_case(), rails, VDD, [0, 500], 250)
    assert result["worst_rail"] == ("X" if swap else "X_N")
    assert result["threshold_lag_ps"] == pytest.approx(LIMIT / 1.8 * 500)
    assert result["block_peak_v"] == 1.7


def test_summary_without_the_block_run_fails():
    with pytest.raises(HazardError, match="no run at 520 ps"):
        summary(and2_case(), read(good_log()), VDD, LAGS, 520)


def test_table_reads_the_result():
    result = {"corner": "tt_027C_1v80", "slew_ns": 0.1225, "load_ff": 5.0, "limit_v": LIMIT, "lags_ps": LAGS,
              "block_lag_ps": 520, "cases": [summary(and2_case(), read(good_log()), VDD, [0, 500], 250)],
              "glitch_at_block_lag": [AND2], "without_cases": {"oprix_dcvsl__d2s_1": "no pair of inputs"}}
    result["block_lag_ps"] = 250
    text = rst_table(json.loads(json.dumps(result)))
    row = next(line for line in text.splitlines() if line.startswith("and2_1"))
    assert row.split() == ["and2_1", "A", "B", "none", "X", "0.00", "1.84", "1.20", "48", "no"]
    assert "past 0.18 V at a 250 ps lag: and2_1." in text


@pytest.mark.parametrize("content", ["{not json", json.dumps({"cases": []})])
def test_table_of_a_garbled_result_fails(content, tmp_path):
    path = tmp_path / "hazard.json"
    path.write_text(content)
    with pytest.raises(SystemExit, match="not a hazard result"):
        hazard.main(["--table", str(path)])


def test_table_of_a_missing_result_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a hazard result"):
        hazard.main(["--table", str(tmp_path / "hazard.json")])


#------------------------------------------------------------------------------
# Netlists and ngspice
#------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    case = and2_case()
    with pytest.raises(CharError, match="no extracted netlist"):
        hazard.deck(case, load_library()[AND2], TT, tmp_path / f"{AND2}.spice", "models.lib", LAGS)


def test_bench_without_netlists_exits(tmp_path):
    with pytest.raises(SystemExit, match="no extracted netlist"):
        hazard.main(["--netlists", str(tmp_path), "--out", str(tmp_path / "hazard.json"), "--jobs", "1",
                     "--probe-slews-ns", ""])
    assert not (tmp_path / "hazard.json").exists()


def test_netlist_without_a_rail_fails(tmp_path):
    netlist = tmp_path / f"{AND2}.spice"
    netlist.write_text(f".subckt {AND2} A A_N B B_N VGND VNB VPB VPWR X\n.ends\n")
    with pytest.raises(HazardError, match="lacks the ports X_N"):
        hazard.deck(and2_case(), load_library()[AND2], TT, netlist, "models.lib", LAGS)


def test_makefile_keeps_the_bench_out_of_all():
    makefile = (ROOT / "Makefile").read_text()
    rule = next(line for line in makefile.splitlines() if line.startswith("all:"))
    assert "hazard" not in rule
    assert "build/bench/hazard.json: " in makefile


def test_schematic_and2_glitches_only_with_a_lag(tmp_path):
    """The and2_1 schematic at 0 and 300 ps: X holds at no lag and passes 10% at 300 ps."""
    case, logic = and2_case(), load_library()[AND2]
    netlist = tmp_path / f"{AND2}.spice"
    netlist.write_text((ROOT / "cells" / "and2" / f"{AND2}.cdl").read_text())
    text = hazard.deck(case, logic, TT, netlist, kit_file("models"), [0, 300])
    rails = reduce(case, logic, VDD, [0, 300], parse_log(hazard.run_ngspice(text, tmp_path / "run"), 0, 2))
    assert rails["X"]["peak_v"][0] < LIMIT < rails["X"]["peak_v"][1]
    assert all(rails["X"]["settled"]) and all(rails["X_N"]["settled"])
