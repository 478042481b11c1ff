#==============================================================================
# test_budget.py : CI component table from one run's times
#==============================================================================

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).with_name("cases") / "budget"

spec = importlib.util.spec_from_file_location("budget", ROOT / ".ci" / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def run(case, capsys=None):
    budget.main(["--steps", str(case / "steps.txt"), "--test-log", str(case / "test.log"),
                 "--signoff", str(case), "--config", str(case / "oprix.toml")])
    return capsys.readouterr().out if capsys else None


def tables(case):
    benches = {bench: budget.bench_seconds(case / "spec", bench) for bench in budget.RAN}
    return budget.table(budget.read_steps(case / "steps.txt"), budget.read_took(case / "test.log"),
                        budget.read_checks(case / "report.json"), benches, 4)


#------------------------------------------------------------------------------
# Split and projection
#------------------------------------------------------------------------------

def test_spec_is_shared_by_the_benches_run_times(case):
    _outer, inner, _wall, _listed = tables(case)
    seconds = {label: took for label, took, *_ in inner}
    # 80 s of flip runs and 20 s of kit comparison share the 300 s of the spec check
    assert seconds["flip and mismatch runs"] == pytest.approx(240)
    assert seconds["kit comparison bench"] == pytest.approx(60)


def test_checks_are_scaled_to_the_wall_time(case):
    _outer, inner, wall, listed = tables(case)
    assert (wall, listed) == (600, pytest.approx(855))
    assert sum(row[2] + 4 * row[3] for row in inner) == pytest.approx(600)


def test_projection_by_hand(case):
    outer, inner, _wall, _listed = tables(case)
    fixed, per_cell, total = budget.projection(outer, inner)
    # Steps: 781 s fixed and (40 + 160 + 4) / 4 = 51 s a cell. Checks, scaled by 600 / 855:
    # 230 s fixed and 625 / 4 s a cell.
    assert fixed == pytest.approx(781 + 230 * 600 / 855)
    assert per_cell == pytest.approx(51 + 625 / 4 * 600 / 855)
    assert total == pytest.approx(fixed + 11 * per_cell)
    assert total != pytest.approx(fixed + 4 * per_cell)


def test_table_is_printed(case, capsys):
    out = run(case, capsys)
    assert "flip and mismatch runs" in out
    assert "At 11 cells: 2710 s (45.2 min) against 55 min" in out


#------------------------------------------------------------------------------
# Missing and garbled inputs
#------------------------------------------------------------------------------

def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("change, error", [
    (lambda case: edit(case / "steps.txt", "paths 120\n", ""), "no time for paths"),
    (lambda case: edit(case / "steps.txt", "paths 120", "paths 12O"), "cannot read 'paths 12O'"),
    (lambda case: edit(case / "test.log", "pytest took 100 s\n", ""), "no time for pytest"),
    (lambda case: edit(case / "test.log", "signoff run took 600 s\n", ""), "no time for signoff run"),
    (lambda case: (case / "report.json").unlink(), "cannot read the signoff report"),
    (lambda case: (case / "report.json").write_text("{"), "cannot read the check times"),
    (lambda case: edit(case / "report.json", '"seconds": 150', '"seconds": "slow"'), "cannot read the check times"),
    (lambda case: edit(case / "report.json", '"arcs"', '"timing"'), "no row for the checks timing"),
    (lambda case: edit(case / "report.json", '"spec"', '"spec_"'), "no row for the checks spec_"),
    (lambda case: shutil.rmtree(case / "spec" / "versus_kit"), "no run of the bench versus_kit"),
    (lambda case: edit(case / "spec" / "flip" / "ss_125C_1v60" / "command.log", "flip ran 4 decks in 50 s\n", ""),
     "printed 0 run times"),
    (lambda case: edit(case / "spec" / "flip" / "ss_125C_1v60" / "command.log", "in 50 s\n", "in 50 s\nflip ran 4 decks in 9 s\n"),
     "printed 2 run times"),
    (lambda case: (case / "oprix.toml").write_text("[library]\ncells = []\n"), "lists no cell"),
    (lambda case: (case / "oprix.toml").write_text("cells = ["), "cannot read the cell list"),
])
def test_missing_or_garbled_input_fails(case, change, error, capsys):
    change(case)
    with pytest.raises(SystemExit) as exit:
        run(case)
    assert error in str(exit.value)


def test_report_without_checks_fails(case):
    (case / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(budget.BudgetError, match="no check"):
        budget.read_checks(case / "report.json")
