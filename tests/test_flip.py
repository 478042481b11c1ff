#==============================================================================
# test_flip.py : flip decks, windows, judgement and runner
#==============================================================================

import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
import flip
from characterise import Corner
from logic import CellLogic, load_library

AND2 = "oprix_dcvsl__and2_1"
D2S = "oprix_dcvsl__d2s_1"
SAFF = "oprix_dcvsl__saff_1"
SS_HOT = Corner("ss_125C_1v60", "ss", 1.60, 125.0)
FS_COLD = Corner("fs_n40C_1v60", "fs", 1.60, -40.0)
TYPICAL = Corner("tt_027C_1v80", "tt", 1.80, 27.0)


def ngspice(text, folder):
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    figures = dict(re.findall(r"^(fails|delay_max_ps|settle_max_ps) = (\S+)$", done.stdout, re.M))
    return done, {name: float(value) for name, value in figures.items()}


#------------------------------------------------------------------------------
# Judgement
#------------------------------------------------------------------------------

WINDOW = 3.0


def judged(crossings, tmp_path):
    """A deck of ideal outputs that rise through the supply in 0.2 ns, centred at the given times (ns),
    or stay low for None, or sit high for "high"."""
    lines = ["* judgement", "vvpwr vpwr 0 1.8"]
    checks = []
    for n, at in enumerate(crossings):
        points = {None: "0 0 10n 0", "high": "0 1 10n 1"}.get(at) or f"0 0 {at - 0.1:g}n 0 {at + 0.1:g}n 1"
        lines.append(f"vout{n} out{n} 0 pwl({points})")
        checks.append((f"out{n}", 0, 1))
    control = flip.judgement(checks, flip.ramp_ns(), WINDOW)
    lines += [".control", f"tran 5p {WINDOW:g}n", *control, ".endc", ".end"]
    done, figures = ngspice("\n".join(lines) + "\n", tmp_path)
    assert done.returncode == 0, done.stdout[-2000:]
    return figures


MIDDLE = flip.EDGE_AT_NS + flip.SLEW_NS / 0.6 / 2


@pytest.mark.parametrize("crossings", [(1.0, 2.0), (2.0, 1.0)])
def test_longest_delay_and_settle_are_kept_in_either_order(crossings, tmp_path):
    figures = judged(crossings, tmp_path)
    assert figures["fails"] == 0
    assert figures["delay_max_ps"] == pytest.approx((2.0 - MIDDLE) * 1e3, abs=5)
    # The ramp passes 0.95 of the supply 0.09 ns after its middle
    assert figures["settle_max_ps"] == pytest.approx((2.09 - MIDDLE) * 1e3, abs=5)


def test_output_that_never_flips_is_counted_and_left_out_of_the_delay(tmp_path):
    figures = judged((1.0, None), tmp_path)
    assert figures["fails"] == 1
    assert figures["delay_max_ps"] == pytest.approx((1.0 - MIDDLE) * 1e3, abs=5)


def test_output_already_at_its_new_level_is_counted_without_a_failed_measure(tmp_path):
    figures = judged((1.0, "high"), tmp_path)
    assert figures["fails"] == 1


def test_output_that_settles_only_after_the_window_is_a_fail(tmp_path):
    # Half the supply inside the window, 0.95 of it only after the window's end
    figures = judged((1.0, WINDOW - 0.05), tmp_path)
    assert figures["fails"] == 1
    assert figures["delay_max_ps"] == pytest.approx((1.0 - MIDDLE) * 1e3, abs=5)


#------------------------------------------------------------------------------
# Windows
#------------------------------------------------------------------------------

def test_window_holds_the_edge_and_twice_the_settle_time():
    # 1000 ps needs 0.2 + 0.4167 + 2.0 = 2.617 ns, so 3.0 ns
    assert flip.window_for(1000) == 3.0
    assert flip.window_for(941) == 2.5
    assert flip.window_for(942) == 3.0


@pytest.mark.parametrize("settle", [0, -5, float("nan"), float("inf"), "900"])
def test_no_window_without_a_settle_time(settle):
    with pytest.raises(flip.FlipError, match="gives no window"):
        flip.window_for(settle)


def window_of(text):
    match = re.search(r"^\* written by benches/flip\.py: ([\d.]+) ns windows", text, re.M)
    assert match, "the deck names no window"
    return float(match.group(1))


def test_register_window_also_holds_the_clock_fall_and_the_next_data_edge():
    # 600 ps needs 0.2 + 0.4167 + 1.2 + 2 x 0.8333 = 3.483 ns, so 3.5 ns
    assert flip.window_for(600) == 2.0
    assert flip.window_for(600, register=True) == 3.5
    assert flip.window_for(608, register=True) == 3.5
    assert flip.window_for(609, register=True) == 4.0


def test_each_window_exceeds_the_slowest_settled_flip_by_the_margin():
    settle = flip.load_settle()
    for cell, logic in flip.flip_cells().items():
        register = isinstance(logic, flip.Register)
        window = window_of(flip.deck_path(cell).read_text())
        tail = flip.REGISTER_TAIL * flip.ramp_ns() if register else 0
        assert window - flip.EDGE_AT_NS - flip.ramp_ns() / 2 - tail >= flip.MARGIN * settle[cell] * 1e-3, cell
        assert window == flip.window_for(settle[cell], register)


def test_settle_record_is_current():
    record = json.loads(flip.SETTLE.read_text())
    assert record["generator"] == "benches/flip.py"
    assert record["command"] == "python3 benches/flip.py --settle"
    assert record["sources_sha256"] == flip.sources_digest(), \
        "the cells changed since the settle runs; rerun python3 benches/flip.py --settle"
    assert (record["window_ns"], record["slew_ns"], record["load_ff"]) == \
        (flip.LONG_WINDOW_NS, flip.SLEW_NS, pytest.approx(flip.LOAD_F * 1e15))
    assert (record["samples"], record["first_seed"]) == (flip.SAMPLES, flip.FIRST_SEED)
    assert sorted(record["cells"]) == sorted(flip.flip_cells())


def test_settle_record_took_mismatch_at_the_slowest_corner():
    record = json.loads(flip.SETTLE.read_text())
    for cell, entry in record["cells"].items():
        slowest = max(entry["nominal_ps"], key=entry["nominal_ps"].get)
        assert entry["slowest_corner"] == slowest
        assert set(entry["mismatch_ps"]) == {slowest, *flip.MISMATCH}
        assert entry["slowest_ps"] == max([*entry["nominal_ps"].values(), *entry["mismatch_ps"].values()])


def test_missing_settle_record_fails(tmp_path):
    with pytest.raises(flip.FlipError, match="no settle record"):
        flip.load_settle(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["{", '{"cells": {"x": {}}}', '{"cells": {"x": {"slowest_ps": "fast"}}}',
                                  '{"cells": {"x": {"slowest_ps": -3}}}', "[]"])
def test_garbled_settle_record_fails(text, tmp_path):
    path = tmp_path / "settle.json"
    path.write_text(text)
    with pytest.raises(flip.FlipError):
        flip.load_settle(path)


def test_cell_missing_from_the_record_fails(tmp_path):
    with pytest.raises(flip.FlipError, match=f"no {AND2}"):
        flip.write_decks({AND2: load_library()[AND2]}, {}, tmp_path)


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

def test_committed_decks_are_current():
    settle = flip.load_settle()
    library = flip.flip_cells()
    for cell, logic in library.items():
        text, _ = flip.any_deck(cell, logic, flip.window_for(settle[cell], isinstance(logic, flip.Register)))
        assert flip.deck_path(cell).read_text() == text, f"{cell}: rerun python3 benches/flip.py"
    assert sorted(path.stem for path in flip.DECKS.glob("*.sp")) == sorted(library)


def register():
    return flip.flip_cells()[SAFF]


def test_register_deck_clocks_in_each_level_against_the_latch():
    text, count = flip.register_deck(SAFF, register(), 3.5)
    assert count == 4
    assert re.search(r"^tran 1p 10.5n 0 20p$", text, re.M)
    assert flip.register_expected(register()) == [(1, "Q", 1), (1, "Q_N", 0), (2, "Q", 0), (2, "Q_N", 1)]
    clock = re.search(r"^vclk clk 0 pwl\((.*)\)$", text, re.M).group(1).split()
    data = re.search(r"^vd d 0 pwl\((.*)\)$", text, re.M).group(1).split()
    rises = [float(clock[k].rstrip("n")) for k in range(2, len(clock), 8)]
    assert rises == pytest.approx([0.2, 3.7, 7.2])
    # D settles before each rising clock and moves only once the clock is low again
    moves = [float(data[k].rstrip("n")) for k in range(2, len(data), 4)]
    falls = [float(clock[k].rstrip("n")) for k in range(8, len(clock), 8)]
    assert all(fall <= move < rise - flip.ramp_ns() for fall, move, rise in zip(falls, moves, rises[1:]))


def test_register_window_without_a_high_clock_phase_fails():
    with pytest.raises(flip.FlipError, match="no high clock phase"):
        flip.register_deck(SAFF, register(), 2.5)


def test_register_that_keeps_its_level_is_no_flip():
    with pytest.raises(flip.FlipError, match="already holds"):
        flip.register_expected(register(), (0, 1, 1))


def test_cell_both_logic_and_register_fails(monkeypatch):
    saff = register()
    monkeypatch.setattr(flip, "load_registers", lambda: {AND2: saff})
    with pytest.raises(flip.FlipError, match="both as logic and as a register"):
        flip.flip_cells()


def test_deck_length_follows_its_own_windows():
    logic = load_library()[D2S]
    text, count = flip.deck(D2S, logic, 2.5)
    assert count == 2
    assert re.search(r"^tran 1p 7.5n 0 20p$", text, re.M)


def test_configuration_runs_every_deck_as_one_command_bench():
    config = tomllib.loads((ROOT / "signoff" / "oprix.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "flip")
    assert bench["command"] == "python3 benches/flip.py --signoff"
    assert sorted(bench["cell"]) == sorted(flip.flip_cells())
    assert "deck" not in bench


def test_cell_without_schematic_fails():
    with pytest.raises(flip.FlipError, match="no schematic"):
        flip.deck("nokit_cell", CellLogic("nokit_cell", ["A"], "X", "A"), 3.0)


def test_every_flip_from_every_held_state():
    logic = load_library()[AND2]
    assert sorted((tuple(sorted(state.items())), pin) for state, pin in flip.flips(logic)) == [
        ((("A", 0), ("B", 1)), "A"), ((("A", 1), ("B", 0)), "B"), ((("A", 1), ("B", 1)), "A"), ((("A", 1), ("B", 1)), "B")]


#------------------------------------------------------------------------------
# Figures and totals
#------------------------------------------------------------------------------

def test_figures_are_read():
    assert flip.read_figures("fails = 0\ndelay_max_ps = 512.5\nsettle_max_ps = 600\n") == \
        {"fails": 0, "delay_max_ps": 512.5, "settle_max_ps": 600}


@pytest.mark.parametrize("log, error", [("fails = 0\ndelay_max_ps = 1\n", "no settle_max_ps"),
                                        ("", "no fails"),
                                        ("fails = 0\nfails = 1\ndelay_max_ps = 1\nsettle_max_ps = 1\n", "twice"),
                                        ("fails = x\ndelay_max_ps = 1\nsettle_max_ps = 1\n", "no number")])
def test_missing_or_garbled_figures_fail(log, error):
    with pytest.raises(flip.FlipError, match=error):
        flip.read_figures(log)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_totals_sum_the_fails_and_keep_the_longest_delay(order):
    runs = [{"fails": 0, "delay_max_ps": 500.0, "settle_max_ps": 1}, {"fails": 2, "delay_max_ps": 700.0, "settle_max_ps": 1}]
    results = {f"cell{k}": runs[k] for k in order}
    assert flip.totals(results) == {"fails": 2, "delay_max_ps": 700.0}


def test_no_cell_run_fails():
    with pytest.raises(flip.FlipError, match="no cell"):
        flip.totals({})


def test_runner_without_signoff_settings_fails(tmp_path):
    with pytest.raises(flip.FlipError, match="SIGNOFF_HEADER is not set"):
        flip.signoff_bench([D2S], {})
    files = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_DIR": tmp_path}
    with pytest.raises(flip.FlipError, match="is no file"):
        flip.signoff_bench([D2S], files)


def test_runner_without_a_deck_fails(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environ = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_DIR": tmp_path}
    with pytest.raises(flip.FlipError, match="no flip deck"):
        flip.signoff_bench([D2S], environ, folder=tmp_path / "decks")


#------------------------------------------------------------------------------
# Schematic runs
#------------------------------------------------------------------------------

def schematic_run(tmp_path, cell, corner, widen=False, window=3.0, seed=None):
    family = cell.removeprefix("oprix_dcvsl__").rsplit("_", 1)[0]
    cdl = (ROOT / "cells" / family / f"{cell}.cdl").read_text()
    if widen:
        cdl, count = re.subn(r"^(XPF .* l=0\.15)$", r"\1 m=4", cdl, flags=re.M)
        assert count == 1
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "cell.cdl").write_text(cdl)
    body, _ = flip.deck(cell, load_library()[cell], window)
    return flip.run_deck(body, flip.corner_header(corner, mismatch=seed is not None), tmp_path / "cell.cdl",
                         tmp_path / "run", seed)


def register_run(tmp_path, corner, cut_latch=False):
    cdl = (ROOT / "cells" / "saff" / f"{SAFF}.cdl").read_text()
    if cut_latch:
        # Q's pull-down no longer waits for Q_N, so Q falls whenever the stage precharges
        cdl, count = re.subn(r"^(XNQF qs) Q_N (VGND)", r"\1 VPWR \2", cdl, flags=re.M)
        assert count == 1
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "cell.cdl").write_text(cdl)
    body, _ = flip.register_deck(SAFF, register(), 4.0)
    return flip.run_deck(body, flip.corner_header(corner), tmp_path / "cell.cdl", tmp_path / "run")


def test_register_flips_against_its_latch(tmp_path):
    found = register_run(tmp_path, SS_HOT)
    assert found["fails"] == 0
    assert 200 < found["delay_max_ps"] < 1000


def test_register_without_latch_feedback_fails_to_hold(tmp_path):
    assert register_run(tmp_path, SS_HOT, cut_latch=True)["fails"] >= 1


def test_wide_pull_up_fails_to_flip_and_the_run_completes(tmp_path):
    assert schematic_run(tmp_path, AND2, FS_COLD, widen=True)["fails"] >= 1


def test_drawn_pull_up_flips(tmp_path):
    assert schematic_run(tmp_path, AND2, FS_COLD)["fails"] == 0


def test_mismatch_draws_repeat_with_the_seed(tmp_path):
    runs = {name: schematic_run(tmp_path / name, D2S, FS_COLD, seed=seed)
            for name, seed in (("first", 3), ("again", 3), ("other", 4))}
    assert runs["first"] == runs["again"]
    assert runs["first"]["settle_max_ps"] != runs["other"]["settle_max_ps"]


def test_step_cap_moves_the_delay_by_under_a_picosecond(tmp_path, monkeypatch):
    # The decks cap the step at 20 ps; a 5 ps cap is the second simulation
    capped = schematic_run(tmp_path / "20", D2S, TYPICAL)
    monkeypatch.setattr(flip, "MAX_STEP_PS", 5)
    fine = schematic_run(tmp_path / "5", D2S, TYPICAL)
    assert capped["fails"] == fine["fails"] == 0
    assert capped["delay_max_ps"] == pytest.approx(fine["delay_max_ps"], abs=1.0)
    assert capped["settle_max_ps"] == pytest.approx(fine["settle_max_ps"], abs=2.0)


def test_runner_prints_the_totals(tmp_path, capsys):
    body_folder = tmp_path / "decks"
    body_folder.mkdir()
    body, _ = flip.deck(D2S, load_library()[D2S], 3.0)
    flip.deck_path(D2S, body_folder).write_text(body)
    header = tmp_path / "header.spice"
    header.write_text("\n".join(flip.corner_header(TYPICAL)) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "d2s" / f"{D2S}.cdl").read_text())
    results = flip.signoff_bench([D2S], {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path},
                                 folder=body_folder)
    assert results[D2S]["fails"] == 0
    assert 100 < results[D2S]["delay_max_ps"] < flip.window_for(results[D2S]["settle_max_ps"]) * 1e3
