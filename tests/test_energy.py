#==============================================================================
# test_energy.py : Liberty event energy against a second simulation
#==============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "char"))
import write_liberty
from kit import kit_file
from logic import load_library

CELL = "oprix_dcvsl__and2_1"
LIBRARY = ROOT / "lib" / "oprix_dcvsl__tt_027C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
DECK = ROOT / "tests" / "cases" / "and2_energy.sp"
VDD = 1.8
SLEW_AT, LOAD_AT = 2, 3
CORNER = "tt_027C_1v80"


#------------------------------------------------------------------------------
# Liberty
#------------------------------------------------------------------------------

def table(group, name):
    found = group.get_groups(name)
    assert len(found) == 1, f"{len(found)} {name} groups"
    index_1 = [float(value) for value in str(found[0]["index_1"][0]).strip('"').split(",")]
    index_2 = [float(value) for value in str(found[0]["index_2"][0]).strip('"').split(",")]
    rows = [[float(value) for value in str(row).strip('"').split(",")] for row in found[0]["values"]]
    return index_1, index_2, rows


def power(cell, output, related, name):
    pins = [pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == output]
    groups = [group for group in pins[0].get_groups("internal_power") if str(group["related_pin"]).strip('"') == related]
    assert len(groups) == 1, f"{output} has {len(groups)} internal_power groups for {related}"
    return table(groups[0], name)


#------------------------------------------------------------------------------
# Test
#------------------------------------------------------------------------------

def test_pin_energy_matches_one_event(tmp_path):
    library = parse_liberty(LIBRARY.read_text())
    cell = next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == CELL)
    slews, loads, rise = power(cell, "X", "A", "rise_power")
    _, _, fall = power(cell, "X_N", "A", "fall_power")
    stated = rise[SLEW_AT][LOAD_AT] + fall[SLEW_AT][LOAD_AT]
    slew, load = slews[SLEW_AT] * 1e-9, loads[LOAD_AT] * 1e-12

    # A straight ramp of 0.6 of its length between 20% and 80%
    text = (DECK.read_text().replace("@MODELS@", str(kit_file("models"))).replace("@NETLIST@", str(NETLIST))
            .replace("@RAMP_END@", f"{0.2e-9 + slew / 0.6:.6g}").replace("@LOAD@", f"{load:.6g}"))
    (tmp_path / "deck.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stdout[-2000:]
    line = next(line for line in done.stdout.splitlines() if line.startswith("E "))
    values = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}
    assert values["v_x"] > 0.95 * VDD

    # Supplies less their standing current and less the charge of the rising X
    drawn = -VDD * (values["q_vpwr"] + values["q_vpb"]) + VDD * values["i_still"] * 4e-9
    event = (drawn - load * VDD ** 2) * 1e12
    assert abs(stated / event - 1) < 0.1, f"Liberty gives {stated:.5g} pJ for one A rise; ngspice {event:.5g} pJ"


# The groups are held to the characterisation in build/char, so the Liberty under
# test is the one that char/write_liberty.py writes from it, not the committed copy.
@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("lib") / f"oprix_dcvsl__{CORNER}.lib"
    write_liberty.build(CORNER, ROOT / "build" / "char", ROOT / "build" / "lef", out)
    return parse_liberty(out.read_text())


def test_one_pins_groups_hold_one_characterised_event(written):
    cells = load_library()
    for name in ("oprix_dcvsl__and2_1", "oprix_dcvsl__ao21_1", "oprix_dcvsl__xnor2_1"):
        check_pin_groups(written, cells[name])


def test_one_pins_groups_hold_one_characterised_event_of_d2s(written):
    check_pin_groups(written, load_library()["oprix_dcvsl__d2s_1"])


def check_pin_groups(library, logic):
    """The groups related to one input rail sum to an event of build/char, or lie between the events that give
    that output edge where several do."""
    data = json.loads((ROOT / "build" / "char" / CORNER / f"{logic.name}.json").read_text())
    cell = next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == logic.name)
    for pair in logic.inputs:
        for edge in ("rise", "fall"):
            stated = 0.0
            for output in logic.outputs:
                moves = edge if output == logic.output else {"rise": "fall", "fall": "rise"}[edge]
                stated += power(cell, output, pair, f"{moves}_power")[2][SLEW_AT][LOAD_AT]
            events = [event["energy_pj"][SLEW_AT][LOAD_AT] for event in data["events"]
                      if event["pin"] == pair and event["outputs"][logic.output] == edge]
            assert events, f"{logic.name}: no event of {pair} gives {logic.output} {edge}"
            assert min(events) * (1 - 1e-5) <= stated <= max(events) * (1 + 1e-5), \
                f"{logic.name} {pair} {logic.output} {edge}: the groups sum to {stated:.5g} pJ, " \
                f"the events take {min(events):.5g} to {max(events):.5g} pJ"
