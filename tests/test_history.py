#==============================================================================
# test_history.py : recent-change bench cases, Liberty reading and judgement
#==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
import history
from characterise import CharError, Corner
from history import CELL, ENTRIES, HistoryError, cases, figures, judge, slowest, table_delays, waveform
from logic import load_library

CASES   = Path(__file__).with_name("cases")
LIBRARY = CASES / "history_xnor2.lib"
SS      = Corner("ss_125C_1v60", "ss", 1.6, 125.0)
PORTS   = "A A_N B B_N VGND VNB VPB VPWR Y Y_N"


def xnor2_cases():
    return cases(load_library()[CELL])


def one_table(table_ps, simulated):
    return judge({("B", "Y"): table_ps}, {("B", "Y", entry): simulated for entry in ENTRIES})


#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

def test_each_arc_has_both_side_states_and_both_entries():
    found = xnor2_cases()
    assert len(found) == 2 * 2 * len(ENTRIES)
    for case in found:
        assert case.event.pin == "B"
        assert case.event.before[case.output] == 1 and case.event.after[case.output] == 0
    sides = {(case.output, case.event.side["A"]) for case in found}
    assert sides == {("Y", 0), ("Y", 1), ("Y_N", 0), ("Y_N", 1)}


def test_recent_change_enters_the_held_level_ahead_of_the_edge():
    case = next(case for case in xnor2_cases() if case.entry == "recent_change")
    level = case.event.before["B"]
    points = waveform(case, "B", SS.vdd)
    assert points[0][1] == (1 - level) * SS.vdd
    entering, measured = points[2][0] - history.ramp_ns() / 2, points[3][0] + history.ramp_ns() / 2
    assert measured - entering == pytest.approx(history.CHANGE_NS)
    assert [volts for _, volts in points[2:4]] == [level * SS.vdd] * 2


def test_operating_point_holds_the_level_until_the_edge():
    case = next(case for case in xnor2_cases() if case.entry == "operating_point")
    level = case.event.before["B_N"]
    points = waveform(case, "B_N", SS.vdd)
    assert points[0] == (0, level * SS.vdd)
    assert points[1] == (history.EDGE_AT_NS, level * SS.vdd)
    assert points[2][1] == (1 - level) * SS.vdd


def test_side_input_holds_its_level():
    case = xnor2_cases()[0]
    points = waveform(case, "A", SS.vdd)
    assert {volts for _, volts in points} == {case.event.side["A"] * SS.vdd}


#------------------------------------------------------------------------------
# Judgement
#------------------------------------------------------------------------------

@pytest.mark.parametrize("table, within", [(315.0, True), (315.1, False), (285.0, True), (284.9, False)])
def test_share_of_the_simulated_delay(table, within):
    assert all(row[6] == within for row in one_table(table, 300.0))


@pytest.mark.parametrize("table, within", [(21.9, True), (22.1, False), (18.1, True), (17.9, False)])
def test_floor_below_forty_picoseconds(table, within):
    assert all(row[6] == within for row in one_table(table, 20.0))


@pytest.mark.parametrize("delays", [(300.0, 320.0), (320.0, 300.0)])
def test_slowest_side_state_in_either_order(delays):
    found = [case for case in xnor2_cases() if case.output == "Y" and case.entry == "operating_point"]
    assert len(found) == 2
    assert slowest(found, delays) == {("B", "Y", "operating_point"): 320.0}


@pytest.mark.parametrize("simulated", [(300.0, 330.0), (330.0, 300.0)])
def test_worst_error_in_either_order(simulated):
    rows = judge({("B", "Y"): 315.0}, dict(zip([("B", "Y", entry) for entry in ENTRIES], simulated)))
    found = figures(rows)
    assert found["worst_error_pct"] == pytest.approx(5.0)
    assert found["misses"] == 0


def test_every_table_meets_both_entries():
    rows = judge({("B", "Y"): 317.8, ("B_N", "Y"): 317.8},
                 {("B", "Y", "operating_point"): 317.8, ("B", "Y", "recent_change"): 338.2})
    assert len(rows) == 4
    assert figures(rows)["misses"] == 2


def test_missing_entry_fails():
    with pytest.raises(HistoryError, match="no simulated B to Y event from the recent change"):
        judge({("B", "Y"): 317.8}, {("B", "Y", "operating_point"): 317.8})


def test_nothing_judged_fails():
    with pytest.raises(HistoryError, match="no arc was judged"):
        figures([])


#------------------------------------------------------------------------------
# Liberty
#------------------------------------------------------------------------------

def test_first_point_of_every_table():
    assert table_delays(LIBRARY, CELL) == pytest.approx({("B", "Y"): 317.8, ("B_N", "Y"): 317.8,
                                                         ("B", "Y_N"): 321.1, ("B_N", "Y_N"): 321.1})


@pytest.mark.parametrize("old, new, message", [
    ('cell ("oprix_dcvsl__xnor2_1")', 'cell ("other")', "0 cells named"),
    ('pin ("Y_N")', 'pin ("Z")', "B to Y_N cell_fall: no such table"),
    ('related_pin : "B_N";', 'related_pin : "A";', "B_N to Y cell_fall: no such table"),
    ('related_pin : "B_N";', 'related_pin : "B";', "Y from B has 2 cell_rise tables"),
    ('index_1 ("0.01, 0.5");\n                    index_2 ("0.0005, 0.1");\n                    values ("0.3178',
     'index_1 ("0.02, 0.5");\n                    index_2 ("0.0005, 0.1");\n                    values ("0.3178',
     "the first point is 0.02 ns"),
    ('index_2 ("0.0005, 0.1");\n                    values ("0.3178',
     'index_2 ("0.001, 0.1");\n                    values ("0.3178', "and 0.001 pF"),
    ('values ("0.3178, 0.9"', 'values ("x, 0.9"', "unreadable delay table"),
    ('values ("0.3178, 0.9"', 'values ("-0.3178, 0.9"', "the first value is -0.3178"),
    ("library (", "library ((", "cannot parse the Liberty"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    path = tmp_path / "garbled.lib"
    text = LIBRARY.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(HistoryError, match=message):
        table_delays(path, CELL)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(HistoryError, match="cannot read the Liberty"):
        table_delays(tmp_path / "absent.lib", CELL)


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def fake_log(found, vdd, delay_ps=320.0, unsettled=None):
    lines = []
    for k, case in enumerate(found):
        level = case.event.after[case.output] * vdd
        if k == unsettled:
            level = vdd / 2
        lines.append(f"R {k} delay_ps={delay_ps} v_end={level}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "xnor2.spice"
    path.write_text(f".subckt {CELL} {PORTS}\n.ends\n")
    return path


def test_measured_run_is_judged(tmp_path, netlist, monkeypatch):
    monkeypatch.setattr(history, "run_ngspice", lambda text, folder: fake_log(xnor2_cases(), SS.vdd))
    rows = history.measure(SS, [], netlist, LIBRARY, tmp_path)
    assert len(rows) == 4 * len(ENTRIES)
    assert figures(rows)["misses"] == 0


def test_unsettled_output_fails(tmp_path, netlist, monkeypatch):
    monkeypatch.setattr(history, "run_ngspice", lambda text, folder: fake_log(xnor2_cases(), SS.vdd, unsettled=3))
    with pytest.raises(HistoryError, match="has not settled"):
        history.measure(SS, [], netlist, LIBRARY, tmp_path)


def test_missing_run_line_fails(tmp_path, netlist, monkeypatch):
    text = fake_log(xnor2_cases(), SS.vdd)
    monkeypatch.setattr(history, "run_ngspice", lambda deck, folder: text.split("\n", 1)[1])
    with pytest.raises(CharError, match="no R line for run 0"):
        history.measure(SS, [], netlist, LIBRARY, tmp_path)


def test_deck_measures_each_case_once(netlist):
    found = xnor2_cases()
    text = history.deck(CELL, load_library()[CELL], found, SS.vdd, [], netlist)
    assert text.count("\ntran ") == text.count("\necho R ") == len(found)


def test_signoff_mode_without_its_settings_exits():
    with pytest.raises(SystemExit, match="SIGNOFF_CORNER is not set"):
        history.main(["--signoff"], environ={})
