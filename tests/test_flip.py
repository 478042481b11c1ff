#==============================================================================
# test_flip.py : flip bench deck, judgement and a wide pull-up
#==============================================================================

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
from kit import kit_file
from logic import CellLogic, load_library

AND2 = "oprix_dcvsl__and2_1"


def ngspice(text, folder):
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    figures = dict(re.findall(r"^(fails|delay_max_ps) = (\S+)$", done.stdout, re.M))
    return done, {name: float(value) for name, value in figures.items()}


#------------------------------------------------------------------------------
# Judgement
#------------------------------------------------------------------------------

def judged(crossings, tmp_path):
    """A deck of ideal outputs that rise through half the supply at the given times (ns), or stay low for None."""
    lines = ["* judgement", "vvpwr vpwr 0 1.8"]
    checks = []
    for n, at in enumerate(crossings):
        points = {None: "0 0 10n 0", "high": "0 1 10n 1"}.get(at) or f"0 0 {at - 0.1:g}n 0 {at + 0.1:g}n 1"
        lines.append(f"vout{n} out{n} 0 pwl({points})")
        checks.append(("cell", f"out{n}", 0, 1))
    control, _ = flip.judgement(checks, flip.SLEW_NS / 0.6)
    lines += [".control", "tran 5p 10n", *control, ".endc", ".end"]
    done, figures = ngspice("\n".join(lines) + "\n", tmp_path)
    assert done.returncode == 0, done.stdout[-2000:]
    return figures


@pytest.mark.parametrize("crossings", [(1.0, 2.0), (2.0, 1.0)])
def test_longest_delay_is_kept_in_either_order(crossings, tmp_path):
    middle = flip.EDGE_AT_NS + flip.SLEW_NS / 0.6 / 2
    figures = judged(crossings, tmp_path)
    assert figures["fails"] == 0
    assert figures["delay_max_ps"] == pytest.approx((2.0 - middle) * 1e3, abs=5)


def test_output_that_never_flips_is_counted_and_left_out_of_the_delay(tmp_path):
    figures = judged((1.0, None), tmp_path)
    assert figures["fails"] == 1
    assert figures["delay_max_ps"] == pytest.approx((1.0 - flip.EDGE_AT_NS - flip.SLEW_NS / 1.2) * 1e3, abs=5)


def test_output_already_at_its_new_level_is_counted_without_a_failed_measure(tmp_path):
    figures = judged((1.0, "high"), tmp_path)
    assert figures["fails"] == 1


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def test_committed_deck_is_current():
    text, _ = flip.deck(load_library())
    assert (ROOT / "benches" / "flip.sp").read_text() == text


def test_configuration_lists_every_crossing():
    _, may_fail = flip.deck(load_library())
    config = tomllib.loads((ROOT / "signoff" / "oprix.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "flip")
    assert bench["may_fail"] == may_fail


def test_cell_without_schematic_fails():
    with pytest.raises(ValueError, match="no schematic"):
        flip.deck({"nokit_cell": CellLogic("nokit_cell", ["A"], "X", "A")})


def test_every_flip_from_every_held_state():
    logic = load_library()[AND2]
    assert sorted((tuple(sorted(state.items())), pin) for state, pin in flip.flips(logic)) == [
        ((("A", 0), ("B", 1)), "A"), ((("A", 1), ("B", 0)), "B"), ((("A", 1), ("B", 1)), "A"), ((("A", 1), ("B", 1)), "B")]


#------------------------------------------------------------------------------
# Wide pull-up
#------------------------------------------------------------------------------

def schematic_flip(tmp_path, widen):
    cdl = (ROOT / "cells" / "and2" / f"{AND2}.cdl").read_text()
    if widen:
        cdl, count = re.subn(r"^(XPF .* l=0\.15)$", r"\1 m=4", cdl, flags=re.M)
        assert count == 1
    (tmp_path / "cell.cdl").write_text(cdl)
    text, _ = flip.deck({AND2: load_library()[AND2]})
    head = [text.splitlines()[0], f'.lib "{kit_file("models")}" fs', '.include "cell.cdl"', ".param vdd=1.6", ".temp -40"]
    return ngspice("\n".join(head + text.splitlines()[1:]) + "\n", tmp_path)


def test_wide_pull_up_fails_to_flip_and_the_run_completes(tmp_path):
    done, figures = schematic_flip(tmp_path, widen=True)
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["fails"] >= 1


def test_drawn_pull_up_flips(tmp_path):
    done, figures = schematic_flip(tmp_path, widen=False)
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["fails"] == 0
