#==============================================================================
# test_sizing.py : tests of the core sizing sweep
#==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sizing
from sizing import Point, SizingError

AND2 = """.SUBCKT cell A A_N B B_N VGND VNB VPB VPWR X X_N
XNA fn A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNAN cn A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPF fn cn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNX X fn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPX X fn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15 m=2
.ENDS
"""
POINT = Point(keeper=0.495, network=0.55, out_n=0.5, out_p=0.42)


def widths(text):
    return {line.split()[0]: line.split("w=")[1].split()[0] for line in text.splitlines() if " w=" in line}


#------------------------------------------------------------------------------
# Variants
#------------------------------------------------------------------------------

def test_resize_sets_each_role():
    found = widths(sizing.resize(AND2, POINT, {"X", "X_N"}))
    assert found == {"XNA": "0.65", "XNB": "0.65", "XNAN": "0.55", "XPF": "0.495", "XNX": "0.5", "XPX": "0.42"}


def test_resize_keeps_the_finger_count():
    assert "m=2" in next(line for line in sizing.resize(AND2, POINT, {"X", "X_N"}).splitlines() if line.startswith("XPX"))


def test_resize_never_narrows_a_series_device():
    found = widths(sizing.resize(AND2, Point(0.42, 0.42, 0.65, 0.675), {"X", "X_N"}))
    assert found["XNA"] == "0.65" and found["XNAN"] == "0.42"


def test_resize_fails_on_a_device_without_width():
    with pytest.raises(SizingError, match="no width"):
        sizing.resize(AND2.replace("w=0.42 l=0.15\nXPF", "l=0.15\nXPF"), POINT, {"X", "X_N"})


def test_resize_fails_when_a_role_is_missing():
    text = "\n".join(line for line in AND2.splitlines() if not line.startswith("XPF"))
    with pytest.raises(SizingError, match="keeper"):
        sizing.resize(text, POINT, {"X", "X_N"})


@pytest.mark.parametrize("point, fits", [
    (Point(0.495, 0.65, 0.65, 0.675), True),
    (Point(0.496, 0.65, 0.65, 0.675), False),
    (Point(0.42, 0.651, 0.65, 0.675), False),
    (Point(0.42, 0.42, 0.41, 0.675), False),
    (Point(0.42, 0.42, 0.65, 0.676), False),
    (Point(0.419, 0.42, 0.65, 0.675), False),
])
def test_fits_stops_at_each_limit(point, fits):
    assert sizing.fits(point) is fits


def test_every_sweep_point_fits():
    assert sizing.points() and all(sizing.fits(point) for point in sizing.points())


def test_committed_point_of_and2():
    logic = sizing.load_library()["oprix_dcvsl__and2_1"]
    point = sizing.current_point("oprix_dcvsl__and2_1", logic)
    assert sizing.fits(point)


#------------------------------------------------------------------------------
# Measures
#------------------------------------------------------------------------------

def event(way_x, way_xn):
    return {"pin": "A", "before": {"A": 0, "B": 1}, "outputs": {"X": way_x, "X_N": way_xn}}


def values(t_x, t_xn, end_x=1.8, end_xn=0.0, slew=(0.1e-9, 0.2e-9)):
    middle = (sizing.EDGE_AT_NS + sizing.SLEW_NS / 0.6 / 2) * 1e-9
    return {"t_x": middle + t_x * 1e-12, "t_x_n": middle + t_xn * 1e-12, "e_x": end_x, "e_x_n": end_xn,
            "lo_x": slew[0], "hi_x": slew[1], "lo_x_n": slew[0], "hi_x_n": slew[1]}


def test_edges_keep_the_worst_in_either_order():
    plan = [event("rise", "fall"), event("rise", "fall"), event("fall", "rise")]
    for first, second in ((100, 150), (150, 100)):
        measured = {0: values(first, 200), 1: values(second, 210), 2: values(90, 80, 0.0, 1.8)}
        worst = sizing.edges(plan, measured, 1.8)
        assert worst["X"]["rise"] == pytest.approx(150) and worst["X_N"]["fall"] == pytest.approx(210)


def test_edges_fail_on_an_output_that_did_not_settle():
    plan = [event("rise", "fall"), event("fall", "rise")]
    with pytest.raises(SizingError, match="did not settle"):
        sizing.edges(plan, {0: values(100, 100, end_x=1.6), 1: values(90, 80, 0.0, 1.8)}, 1.8)


def test_edges_fail_without_both_edges():
    with pytest.raises(SizingError, match="has no fall"):
        sizing.edges([event("rise", "fall")], {0: values(100, 100)}, 1.8)


def test_slew_ratio_either_way_round():
    slow_rise = {"X": {"rise_slew": 130.0, "fall_slew": 100.0}}
    slow_fall = {"X": {"rise_slew": 100.0, "fall_slew": 130.0}}
    assert sizing.slew_ratio(slow_rise) == pytest.approx(1.3) == sizing.slew_ratio(slow_fall)


def test_objective_weighs_slowest_edge_and_spread():
    worst = {"X": {"rise": 100.0, "fall": 200.0}, "X_N": {"rise": 180.0, "fall": 150.0}}
    value, slowest, spread = sizing.objective(worst, 10.0)
    assert (slowest, spread) == (200.0, 100.0)
    assert value == pytest.approx((200 + sizing.BALANCE * 100) * 10)


def test_read_lines_reads_every_event():
    found = sizing.read_lines("S0 0 t_x=1e-10\nS0 1 t_x=2e-10\n", "S0", 2)
    assert found[1]["t_x"] == 2e-10


@pytest.mark.parametrize("log, match", [
    ("S0 0 t_x=1e-10\n", "no S0 line for event 1"),
    ("S0 0 t_x=failed\nS0 1 t_x=1e-10\n", "measure failed"),
    ("S0 0 t_x=nan\nS0 1 t_x=1e-10\n", "not finite"),
    ("S0 zero t_x=1\nS0 1 t_x=1e-10\n", "cannot read"),
])
def test_read_lines_fails_on_a_missing_or_garbled_line(log, match):
    with pytest.raises(SizingError, match=match):
        sizing.read_lines(log, "S0", 2)


#------------------------------------------------------------------------------
# Choice
#------------------------------------------------------------------------------

FAST, SLOW, BAD = Point(0.42, 0.42, 0.65, 0.675), Point(0.46, 0.42, 0.65, 0.675), Point(0.495, 0.42, 0.65, 0.675)


def corners(delay, fails=0):
    return {"tt": (0, delay / 2), "ss": (fails, delay)}


def test_choose_takes_the_best_point_that_holds():
    ranked = [(BAD, {}), (FAST, {}), (SLOW, {})]
    found = {BAD: corners(500, fails=1), FAST: corners(550), SLOW: corners(580)}
    mismatch = {FAST: {"fs": [(0, 560)]}, SLOW: {"fs": [(0, 590)]}}
    assert sizing.choose(ranked, found, mismatch) == FAST


def test_choose_skips_a_point_that_fails_under_mismatch():
    ranked = [(FAST, {}), (SLOW, {})]
    found = {FAST: corners(550), SLOW: corners(580)}
    mismatch = {FAST: {"fs": [(0, 560), (1, 0)]}, SLOW: {"fs": [(0, 590)]}}
    assert sizing.choose(ranked, found, mismatch) == SLOW


def test_choose_prefers_the_goal_over_the_rank():
    ranked = [(FAST, {}), (SLOW, {})]
    for over, under in ((FAST, SLOW), (SLOW, FAST)):
        found = {over: corners(650), under: corners(590)}
        mismatch = {FAST: {"fs": [(0, 560)]}, SLOW: {"fs": [(0, 590)]}}
        assert sizing.choose(ranked, found, mismatch, goal=600) == under


def test_choose_falls_back_to_the_best_feasible_point_over_the_goal():
    ranked = [(SLOW, {}), (FAST, {})]
    found = {FAST: corners(650), SLOW: corners(700)}
    mismatch = {FAST: {"fs": [(0, 660)]}, SLOW: {"fs": [(0, 710)]}}
    assert sizing.choose(ranked, found, mismatch, goal=600) == SLOW


def test_choose_gives_none_without_a_feasible_point():
    ranked = [(FAST, {})]
    assert sizing.choose(ranked, {FAST: corners(500, fails=2)}, {}) is None


#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

def test_cell_area_from_the_lef(tmp_path):
    (tmp_path / "c.lef").write_text("MACRO c\n  SIZE 5.52 BY 2.72 ;\nEND c\n")
    assert sizing.cell_area("c", tmp_path) == pytest.approx(15.0144)


def test_cell_area_fails_without_lef_or_size(tmp_path):
    with pytest.raises(SizingError, match="no LEF"):
        sizing.cell_area("c", tmp_path)
    (tmp_path / "c.lef").write_text("MACRO c\n  SIZE 5.52 2.72\nEND c\n")
    with pytest.raises(SizingError, match="no SIZE"):
        sizing.cell_area("c", tmp_path)


def test_schematic_of_an_unknown_cell_fails():
    with pytest.raises(SizingError, match="no schematic"):
        sizing.schematic("nokit__inv_1")


def test_balance_limit_is_the_larger_of_rule_and_committed_stage():
    assert sizing.balance_limit(1.0) == sizing.SLEW_BALANCE
    assert sizing.balance_limit(1.3) == pytest.approx(1.326)


def test_preferred_puts_the_goal_first_and_drops_failing_points():
    ranked = [(BAD, {}), (SLOW, {}), (FAST, {})]
    found = {BAD: corners(500, fails=1), SLOW: corners(650), FAST: corners(590)}
    assert sizing.preferred(ranked, found, goal=600) == [FAST, SLOW]
    found = {BAD: corners(500, fails=1), SLOW: corners(590), FAST: corners(650)}
    assert sizing.preferred(ranked, found, goal=600) == [SLOW, FAST]


def test_points_fold_network_widths_onto_the_narrowest_device():
    folded = sizing.points(narrowest=0.65)
    assert {point.network for point in folded} == {0.65}
    assert len(folded) == len(set(folded))


def test_preferred_puts_balanced_points_before_the_goal():
    ranked = [(SLOW, {"balanced": True}), (FAST, {"balanced": False})]
    found = {SLOW: corners(650), FAST: corners(590)}
    assert sizing.preferred(ranked, found, goal=600) == [SLOW, FAST]


def test_resize_gives_every_device_its_own_junctions():
    line = next(line for line in sizing.resize(AND2, POINT, {"X", "X_N"}).splitlines() if line.startswith("XNAN"))
    assert f"ad={0.55 * sizing.DIFF_LENGTH:.5g}" in line and f"ps={2 * (0.55 + sizing.DIFF_LENGTH):.5g}" in line


def test_holding_names_the_kept_point_and_its_reason():
    chosen, start = sizing.asdict(FAST), sizing.asdict(SLOW)
    run = lambda point, objective: {"point": point, "objective": objective, "slowest_ps": 300.0, "area_um2": 15.0}
    assert sizing.holding(chosen, chosen, start, []) == "The committed schematic holds the chosen point."
    assert "keeps the start point" in sizing.holding(start, chosen, start, [run(chosen, 5666), run(start, 4753)])
    assert "not the chosen point" in sizing.holding(start, chosen, start, [run(chosen, 4753), run(start, 5666)])
    assert "not the chosen point" in sizing.holding(start, chosen, start, [run(chosen, 5666)])


#------------------------------------------------------------------------------
# The report against a second bench
#------------------------------------------------------------------------------

def slowest_in_kit_comparison(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[0].startswith("``oprix_dcvsl__") and words[1] in ("X", "X_N", "Y", "Y_N"):
            cell = words[0].strip("`")
            found[cell] = max(found.get(cell, 0.0), float(words[3]))
    return found


def slowest_in_sizing_report(text, cell, widths):
    section = text.split(f" {cell}\n", 1)[1].split("\n\n", 1)[1]
    extracted = section.split("ran on their extracted layouts", 1)[1]
    for line in extracted.splitlines():
        if line.startswith(widths):
            return float(line[len(widths):].replace("(start)", "").replace("(chosen)", "").split()[1])
    raise AssertionError(f"{cell}: no extracted row for {widths}")


def test_report_slowest_edges_agree_with_the_kit_comparison():
    """The sizing bench and benches/versus_kit.py simulate the same committed layouts apart."""
    sizing_text = (ROOT / "doc" / "sizing.rst").read_text()
    kit = slowest_in_kit_comparison((ROOT / "doc" / "cells_vs_kit.rst").read_text())
    assert set(kit) == set(sizing.load_library())
    for cell, delay in kit.items():
        point = sizing.asdict(sizing.current_point(cell, sizing.load_library()[cell]))
        found = slowest_in_sizing_report(sizing_text, cell, sizing.point_text(point))
        assert found == pytest.approx(delay, rel=0.01), cell


def test_report_reader_fails_without_the_row():
    with pytest.raises(AssertionError, match="no extracted row"):
        slowest_in_sizing_report("1 c\n=\n\nran on their extracted layouts\n1 / 2  3\n", "c", "9 / 9")
