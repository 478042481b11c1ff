#==============================================================================
# test_datasheet.py : datasheet figures, read-back and inputs
#==============================================================================

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
import datasheet
from characterise import grid
from datasheet import (DatasheetError, check_delays, check_energies, event_energies, render, section_table,
                       significant, spreads)
import write_liberty
from characterise import Corner, corner_models
from kit import kit_file
from logic import load_library
from register import load_registers

CELL     = "oprix_dcvsl__and2_1"
CELLS    = ("oprix_dcvsl__and2_1", "oprix_dcvsl__ao21_1", "oprix_dcvsl__xnor2_1", "oprix_dcvsl__d2s_1")
LIBERTY  = ROOT / "lib" / "oprix_dcvsl__tt_027C_1v80.lib"
BENCH    = ROOT / "build" / "bench" / "temperature.json"
NETLIST  = ROOT / "build" / "extracted" / f"{CELL}.spice"
DECK     = ROOT / "tests" / "cases" / "and2_static.sp"
EVENT    = ROOT / "tests" / "cases" / "and2_b_fall.sp"
POWER    = ROOT / "tests" / "cases" / "and2_power.lib"
POINT    = 3
STATE    = {"A": 1, "A_N": 0, "B": 0, "B_N": 1}
FALLING  = {-40.0: 0.30, 27.0: 0.28, 125.0: 0.25}
VDD      = 1.8
DECOY    = 9.9          # pJ, every table entry off the datasheet point

# The two B events of and2_1 differ by about 10% at the datasheet point, so a
# 5% tolerance is needed to tell a swapped edge apart
TOLERANCE = 0.05


#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

def liberty_delays(path, cell, output):
    """{edge: ns} at the datasheet point, the largest over the arcs to output."""
    library = parse_liberty(path.read_text())
    group = next(item for item in library.get_groups("cell") if str(item.args[0]).strip('"') == cell)
    pin = next(item for item in group.get_groups("pin") if str(item.args[0]).strip('"') == output)
    found = {}
    for edge in ("rise", "fall"):
        values = []
        for arc in pin.get_groups("timing"):
            rows = arc.get_groups(f"cell_{edge}")[0]["values"]
            values.append(float(str(rows[POINT]).strip('"').split(",")[POINT]))
        assert values, f"{cell} {output} has no timing arcs"
        found[edge] = max(values)
    return found


def synthetic_bench(delays, cell=CELL):
    """Bench results of cell whose every output edge takes delays {temp: ns} at both supplies."""
    logic = load_library()[cell]
    return {cell: {datasheet.condition_name(process, vdd, temp): {output: {edge: ns for edge in datasheet.EDGES}
                                                                   for output in logic.outputs}
                   for process, vdd in datasheet.SUPPLIES for temp, ns in delays.items()}}


def facts(bench, cell=CELL):
    logic = load_library()[cell]
    libraries = {corner: datasheet.load_liberty(ROOT / "lib", corner) for corner in datasheet.CORNERS}
    return datasheet.gather(cell, logic, libraries, bench, ROOT / "lef", ROOT / "build" / "char", Path("bench.json"))


def section_start(lines, title):
    return next(k for k, line in enumerate(lines) if re.fullmatch(rf"\d+  {title}", line))


def swap_rows(text, title, first, second, column=2):
    """text with one column of two rows of the table under title exchanged; rows are named by their first cells."""
    lines = text.splitlines()
    start = section_start(lines, title)
    width = len(first)
    one = next(k for k in range(start, len(lines)) if lines[k].split()[:width] == first)
    two = next(k for k in range(start, len(lines)) if lines[k].split()[:width] == second)
    one_value, two_value = lines[one].split()[column], lines[two].split()[column]
    assert one_value != two_value
    lines[one] = lines[one].replace(one_value, two_value, 1)
    lines[two] = lines[two].replace(two_value, one_value, 1)
    return "\n".join(lines) + "\n"


def swap_rise_fall(text, output="X"):
    """text with the first delay column of output's rise and fall rows exchanged."""
    return swap_rows(text, "Delay", [output, "rise"], [output, "fall"])


def power_library(tables):
    """The and2_1 power case with {(output, rail, kind): pJ} at the datasheet point, and 0.02 pJ for the rest."""
    text = POWER.read_text()
    for output in ("X", "X_N"):
        for rail in ("A", "A_N", "B", "B_N"):
            for kind in ("rise", "fall"):
                rows = [[DECOY] * 7 for _ in range(7)]
                rows[POINT][POINT] = tables.get((output, rail, kind), 0.02)
                values = ", ".join('"' + ", ".join(str(item) for item in row) + '"' for row in rows)
                text = text.replace(f"@{output}.{rail}.{kind}@", values)
    assert "@" not in text
    return text


def power_energies(text, tmp_path):
    path = tmp_path / "power.lib"
    cell = datasheet.one_group(parse_liberty(text), "cell", CELL, path)
    return event_energies(cell, path, CELL, load_library()[CELL])


def ngspice_event(tmp_path, slew_ns, load_pf):
    """Internal energy in fJ of one and2_1 B fall with A high at tt, from the supplies less standing current and
    less the C V^2 of the rising X_N."""
    slew, load = slew_ns * 1e-9, load_pf * 1e-12
    text = (EVENT.read_text().replace("@MODELS@", str(kit_file("models"))).replace("@NETLIST@", str(NETLIST))
            .replace("@RAMP_END@", f"{0.2e-9 + slew / 0.6:.6g}").replace("@LOAD@", f"{load:.6g}"))
    (tmp_path / "deck.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    lines = [line for line in done.stdout.splitlines() if line.startswith("E ")]
    assert len(lines) == 1, f"no energy line in\n{done.stdout[-2000:]}"
    values = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", lines[0])}
    assert values["v_x"] < 0.05 * VDD and values["v_xn"] > 0.95 * VDD, "the B fall did not switch the cell"
    drawn = -VDD * (values["q_vpwr"] + values["q_vpb"]) + VDD * values["i_still"] * 2e-9
    return (drawn - load * VDD ** 2) * 1e15


#------------------------------------------------------------------------------
# Temperature bench against Liberty
#------------------------------------------------------------------------------

def test_bench_room_delay_matches_liberty():
    assert BENCH.is_file(), f"{BENCH.relative_to(ROOT)} is missing; run python3 benches/temperature.py"
    bench = json.loads(BENCH.read_text())
    measured = bench[CELL]["tt_1v80_027C"]["X"]
    stated = liberty_delays(LIBERTY, CELL, "X")
    for edge in ("rise", "fall"):
        assert abs(measured[edge] / stated[edge] - 1) < 0.05, \
            f"X {edge}: the bench gives {measured[edge]:.5g} ns, the tt Liberty {stated[edge]:.5g} ns"


#------------------------------------------------------------------------------
# Static current against an operating point
#------------------------------------------------------------------------------

def test_static_current_matches_operating_point(tmp_path):
    text = DECK.read_text().replace("@MODELS@", str(kit_file("models"))).replace("@NETLIST@", str(NETLIST))
    (tmp_path / "deck.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    lines = [line for line in done.stdout.splitlines() if line.startswith("S ")]
    assert len(lines) == 1, f"no operating point line in\n{done.stdout[-2000:]}"
    values = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", lines[0])}
    assert values["v_x"] < 0.05 * 1.8 and values["v_xn"] > 0.95 * 1.8, "the cell is not in the A=1 B=0 state"
    measured = -(values["i_vpwr"] + values["i_vpb"]) * 1e9

    logic = load_library()[CELL]
    data, path = datasheet.load_characterisation(ROOT / "build" / "char", "tt_027C_1v80", CELL)
    stated = next(current for state, current in datasheet.static_currents(logic, data, path) if state == STATE)
    assert abs(measured / stated - 1) < 0.1, f"ngspice gives {measured:.4g} nA, the datasheet {stated:.4g} nA"


#------------------------------------------------------------------------------
# Delay read-back
#------------------------------------------------------------------------------

def test_untouched_delays_pass():
    found = facts(synthetic_bench(FALLING))
    check_delays(render(found), found["delays"])


def test_swapped_rise_and_fall_fail():
    found = facts(synthetic_bench(FALLING))
    with pytest.raises(DatasheetError, match=r"the delay of X (rise|fall) at tt_027C_1v80 reads"):
        check_delays(swap_rise_fall(render(found)), found["delays"])


def test_writer_removes_a_wrong_datasheet(tmp_path, monkeypatch):
    found = facts(synthetic_bench(FALLING))
    monkeypatch.setattr(datasheet, "render", lambda facts: swap_rise_fall(render(facts)))
    with pytest.raises(DatasheetError, match=r"the file is removed"):
        datasheet.write(found, tmp_path)
    assert not (tmp_path / f"{CELL}.rst").exists()


def test_missing_delay_table_fails():
    found = facts(synthetic_bench(FALLING))
    with pytest.raises(DatasheetError, match=r"no section titled 'Delay'"):
        check_delays(render(found).replace("7  Delay", "7  Timing"), found["delays"])


#------------------------------------------------------------------------------
# Spread sign
#------------------------------------------------------------------------------

def test_delay_falling_with_temperature_gives_negative_spread():
    logic = load_library()[CELL]
    found = spreads(synthetic_bench(FALLING)[CELL], logic.outputs)
    expected = (FALLING[125.0] - FALLING[-40.0]) / FALLING[27.0] * 100
    for by_output in found.values():
        for edges in by_output.values():
            for percent in edges.values():
                assert percent < 0
                assert percent == pytest.approx(expected)
    assert f"{expected:+.2f}" in render(facts(synthetic_bench(FALLING)))


def test_missing_bench_condition_fails():
    bench = synthetic_bench(FALLING)[CELL]
    del bench["ss_1v60_125C"]
    with pytest.raises(DatasheetError, match=r"no X rise delay at ss_1v60_125C"):
        spreads(bench, ["X"])


#------------------------------------------------------------------------------
# Missing inputs
#------------------------------------------------------------------------------

def run_main(tmp_path, *options):
    bench = tmp_path / "bench.json"
    bench.write_text(json.dumps(synthetic_bench(FALLING)))
    with pytest.raises(SystemExit) as stopped:
        datasheet.main(["--bench", str(bench), "--out", str(tmp_path / "out"), *options])
    return str(stopped.value.code)


def test_missing_liberty_fails(tmp_path):
    message = run_main(tmp_path, "--lib", str(tmp_path))
    assert "oprix_dcvsl__tt_027C_1v80.lib: no Liberty file at tt_027C_1v80" in message
    assert not (tmp_path / "out").exists()


def test_missing_characterisation_fails(tmp_path):
    message = run_main(tmp_path, "--char", str(tmp_path))
    assert f"{CELL}.json: no characterisation of {CELL} at tt_027C_1v80" in message
    assert not (tmp_path / "out" / f"{CELL}.rst").exists()


def test_missing_bench_fails(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        datasheet.main(["--bench", str(tmp_path / "none.json"), "--out", str(tmp_path / "out")])
    assert "no temperature bench results; run python3 benches/temperature.py" in str(stopped.value.code)


def test_garbled_liberty_fails(tmp_path):
    for corner in datasheet.CORNERS:
        text = (ROOT / "lib" / f"oprix_dcvsl__{corner}.lib").read_text()
        (tmp_path / f"oprix_dcvsl__{corner}.lib").write_text(text[:len(text) // 2])
    message = run_main(tmp_path, "--lib", str(tmp_path))
    assert "oprix_dcvsl__tt_027C_1v80.lib: cannot parse" in message
    assert not (tmp_path / "out").exists()


#------------------------------------------------------------------------------
# Energy against one ngspice event
#------------------------------------------------------------------------------

def test_energy_matches_one_ngspice_event(tmp_path):
    """and2_1 B fall with A high (X fall, X_N rise) at tt_027C_1v80, at the datasheet point (122.5 ps, 7.071 fF)."""
    header, rows = section_table(render(facts(synthetic_bench(FALLING))), "Energy")
    assert header[2] == "tt_027C_1v80 (fJ)", header
    shown = {(row[0], row[1]): float(row[2]) for row in rows}
    stated = shown[("B/B_N", "X fall, X_N rise")]
    other = shown[("B/B_N", "X rise, X_N fall")]

    axes = grid()
    measured = ngspice_event(tmp_path, axes["slews_ns"][POINT], axes["loads_pf"][POINT])
    assert abs(stated / measured - 1) < TOLERANCE, f"the datasheet gives {stated} fJ, ngspice {measured:.4g} fJ"
    assert abs(other / measured - 1) > TOLERANCE, \
        f"the other B edge ({other} fJ) is also within {TOLERANCE:.0%} of ngspice, so a swap would pass"


#------------------------------------------------------------------------------
# Energy against the characterisation
#------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_energy_is_one_characterised_event(cell):
    """Each figure is the energy of one event in build/char where a single event gives that edge, and lies
    between the events that can give it elsewhere."""
    found = facts(synthetic_bench(FALLING, cell), cell)
    logic = found["logic"]
    for corner in datasheet.CORNERS:
        data, _ = datasheet.load_characterisation(ROOT / "build" / "char", corner, cell)
        for pair in logic.inputs:
            for edge in datasheet.EDGES:
                events = [event["energy_pj"][POINT][POINT] * 1e-12 for event in data["events"]
                          if event["pin"] == pair and event["outputs"][logic.output] == edge]
                stated = found["energies"][corner][pair][edge]
                assert events, f"{cell} {pair} has no event giving {logic.output} {edge}"
                if len(events) == 1:
                    assert stated == pytest.approx(events[0], rel=1e-5, abs=0), f"{cell} {corner} {pair} {edge}"
                else:
                    assert min(events) * (1 - 1e-5) <= stated <= max(events) * (1 + 1e-5), \
                        f"{cell} {corner} {pair} {edge}: {stated} J outside {min(events)} to {max(events)} J"


#------------------------------------------------------------------------------
# Energy groups
#------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.004, 0.011), (0.011, 0.004)])
def test_event_energy_sums_the_rising_and_falling_groups(tmp_path, first, second):
    tables = {}
    for rail in ("A", "A_N"):
        tables |= {("X", rail, "rise"): first, ("X_N", rail, "fall"): second,
                   ("X", rail, "fall"): second * 3, ("X_N", rail, "rise"): first * 5}
    energies = power_energies(power_library(tables), tmp_path)
    assert energies["A"]["rise"] == pytest.approx(first + second)
    assert energies["A"]["fall"] == pytest.approx(second * 3 + first * 5)
    assert energies["B"] == {"rise": pytest.approx(0.04), "fall": pytest.approx(0.04)}


def test_missing_internal_power_group_fails(tmp_path):
    text = power_library({})
    pin = text.index('pin ("X_N")')
    group = re.compile(r' *internal_power \(\) \{\s*related_pin : "A";.*?\n            \}\n', re.S)
    match = group.search(text, pin)
    assert match
    with pytest.raises(DatasheetError, match=r"X_N internal_power related to A: 0 groups"):
        power_energies(text[:match.start()] + text[match.end():], tmp_path)


def test_complement_rail_holding_another_event_fails(tmp_path):
    text = power_library({("X", "A_N", "rise"): 0.03})
    with pytest.raises(DatasheetError, match=r"related to A and A_N give different events"):
        power_energies(text, tmp_path)


def test_garbled_power_value_fails(tmp_path):
    text = power_library({("X_N", "B", "fall"): "0.0x2"})
    with pytest.raises(DatasheetError, match=r"X_N internal_power related to B fall_power: cannot read"):
        power_energies(text, tmp_path)


@pytest.mark.parametrize("units, joules", [({}, 1e-12), ({"current_unit": "1uA"}, 1e-15),
                                           ({"voltage_unit": "1mV"}, 1e-15)])
def test_energy_unit_follows_the_library_units(tmp_path, units, joules):
    text = power_library({})
    for name, unit in units.items():
        text = re.sub(rf'{name}( *): "[^"]*"', rf'{name}\1: "{unit}"', text)
    path = tmp_path / "power.lib"
    assert datasheet.energy_unit(parse_liberty(text), path) == pytest.approx(joules, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, unit", [("time_unit", "1ps"), ("current_unit", "1mW"), ("voltage_unit", "")])
def test_wrong_or_garbled_unit_fails(tmp_path, name, unit):
    text = re.sub(rf'{name}( *): "[^"]*"', rf'{name}\1: "{unit}"', power_library({}))
    with pytest.raises(DatasheetError, match=name):
        datasheet.energy_unit(parse_liberty(text), tmp_path / "power.lib")


def test_swapped_energy_rows_fail():
    found = facts(synthetic_bench(FALLING))
    text = render(found)
    check_energies(text, found["logic"], found["energies"])
    swapped = swap_rows(text, "Energy", ["B/B_N", "X", "rise,"], ["B/B_N", "X", "fall,"], column=5)
    with pytest.raises(DatasheetError, match=r"the energy of B/B_N X (rise|fall), X_N (fall|rise) at tt_027C_1v80"):
        check_energies(swapped, found["logic"], found["energies"])


def test_missing_energy_section_fails():
    found = facts(synthetic_bench(FALLING))
    with pytest.raises(DatasheetError, match=r"no section titled 'Energy'"):
        check_energies(render(found).replace("8  Energy", "8  Power"), found["logic"], found["energies"])


#------------------------------------------------------------------------------
# Rounding
#------------------------------------------------------------------------------

@pytest.mark.parametrize("number, digits, text", [(9.9951, 3, "10.0"), (9.9949, 3, "9.99"), (122.4501, 4, "122.5"),
                                                  (122.4499, 4, "122.4"), (1499.9, 3, "1500"), (7.0, 3, "7.00"),
                                                  (0.0000123456, 3, "0.0000123")])
def test_significant_figures(number, digits, text):
    assert significant(number, digits) == text


@pytest.mark.parametrize("joules, text", [(9.9951e-15, "10.0"), (9.9949e-15, "9.99")])
def test_energy_just_past_a_rounding_boundary(joules, text):
    found = facts(synthetic_bench(FALLING))
    found["energies"]["tt_027C_1v80"]["A"]["rise"] = joules
    sheet = render(found)
    _, rows = section_table(sheet, "Energy")
    assert [row[2] for row in rows if row[:2] == ["A/A_N", "X rise, X_N fall"]] == [text]
    check_energies(sheet, found["logic"], found["energies"])


def test_datasheet_point_is_rounded():
    sheet = " ".join(render(facts(synthetic_bench(FALLING))).split())
    assert "an input transition of 122.5 ps and a load of 7.071 fF" in sheet
    assert "0.1224745" not in sheet and "0.007071068" not in sheet


@pytest.mark.parametrize("number", [math.nan, math.inf, None, "1.0"])
def test_significant_refuses_what_is_not_a_number(number):
    with pytest.raises(DatasheetError, match="not a finite number"):
        significant(number)


#------------------------------------------------------------------------------
# Flip-flop
#------------------------------------------------------------------------------

SAFF     = "oprix_dcvsl__saff_1"
RECORD   = ROOT / "tests" / "cases" / "saff_1_tt.json"
STATIC   = ROOT / "tests" / "cases" / "saff_static.sp"
VERSUS   = ROOT / "build" / "bench" / "versus_kit.json"
HELD     = "!CLK&!D&!Q&Q_N"


def flop():
    return load_registers()[SAFF]


def record_liberty(tmp_path):
    """The committed tt record written as a one-cell library and read by the datasheet."""
    model = write_liberty.library_model(Corner("tt_027C_1v80", "tt", 1.8, 27.0), [],
                                        [(flop(), json.loads(RECORD.read_text()), 10.58 * 2.72)])
    path = tmp_path / "oprix_dcvsl__tt_027C_1v80.lib"
    write_liberty.write(model, path)
    return path


def register_facts(tmp_path):
    path = record_liberty(tmp_path)
    found = datasheet.register_liberty(parse_liberty(path.read_text()), path, flop())
    found["settle_ns"] = json.loads(RECORD.read_text())["settle_ns"]
    facts = {"cell": SAFF, "register": flop(), "corners": {corner: found for corner in datasheet.CORNERS},
             "size": (10.58, 2.72, 23)}
    facts["delays"] = {corner: found["delays"] for corner in datasheet.CORNERS}
    facts["energies"] = {corner: found["energies_j"] for corner in datasheet.CORNERS}
    label = {f"{process} {vdd:.2f} V": {pin: {"rise": 1.0, "fall": -2.0} for pin in flop().outputs}
             for process, vdd in datasheet.SUPPLIES}
    facts["spreads"] = label
    return facts


def test_register_energy_is_the_hand_sum_of_the_record(tmp_path):
    data = json.loads(RECORD.read_text())
    energy = data["input_energy_pj"]
    clock = energy["CLK/rise"][POINT] + energy["CLK/fall"][POINT]
    outputs = sum(arc["energy_pj"][POINT][POINT] - energy["CLK/rise"][POINT] / 2 for arc in data["arcs"])
    toggling = clock + outputs / 2 + (energy["D/rise"][POINT] + energy["D/fall"][POINT]) / 2
    found = register_facts(tmp_path)["energies"]["tt_027C_1v80"]
    assert found["held"] == pytest.approx(clock * 1e-12, rel=1e-5)
    assert found["toggling"] == pytest.approx(toggling * 1e-12, rel=1e-5)


def test_register_page_reads_back_and_swapped_rows_fail(tmp_path):
    facts = register_facts(tmp_path)
    text = datasheet.render_register(facts)
    datasheet.check_register(text, facts)
    with pytest.raises(DatasheetError, match=r"the clock to output of Q_N (rise|fall) at tt_027C_1v80 reads"):
        datasheet.check_register(swap_rows(text, "Clock to output", ["Q_N", "rise"], ["Q_N", "fall"]), facts)
    with pytest.raises(DatasheetError, match=r"the energy per clock of (toggling switch|held hold) at tt_027C_1v80"):
        datasheet.check_register(swap_rows(text, "Energy per clock", ["toggling"], ["held"], column=2), facts)


def test_register_without_ff_group_fails(tmp_path):
    path = record_liberty(tmp_path)
    path.write_text(path.read_text().replace('ff ("IQ", "IQ_N")', 'latch ("IQ", "IQ_N")'))
    with pytest.raises(DatasheetError, match="has no ff group clocked on CLK"):
        datasheet.register_liberty(parse_liberty(path.read_text()), path, flop())


def test_register_power_off_the_slew_axis_fails(tmp_path):
    path = record_liberty(tmp_path)
    path.write_text(path.read_text().replace('index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745,',
                                             'index_1 ("0.01, 0.02305058, 0.05313293, 0.2,', 1))
    with pytest.raises(DatasheetError, match="index_1 point 4 is not 0.1224745"):
        datasheet.register_liberty(parse_liberty(path.read_text()), path, flop())


# The bench runs a whole clock cycle in ngspice, which the Liberty figures must add up to.
def test_register_energy_matches_the_bench_cycle():
    assert VERSUS.is_file(), f"{VERSUS.relative_to(ROOT)} is missing; run python3 benches/versus_kit.py"
    bench = json.loads(VERSUS.read_text())["registers"][SAFF]["ours"]["energy_fj"]
    library, path = datasheet.load_liberty(ROOT / "lib", "tt_027C_1v80")
    stated = datasheet.register_liberty(library, path, flop())["energies_j"]
    for kind in ("toggling", "held"):
        assert abs(stated[kind] * 1e15 / bench[kind] - 1) < 0.1, \
            f"D {kind}: the Liberty gives {stated[kind] * 1e15:.2f} fJ a clock, the bench {bench[kind]:.2f} fJ"


def test_register_leakage_matches_an_operating_point(tmp_path):
    netlist = ROOT / "build" / "extracted" / f"{SAFF}.spice"
    assert netlist.is_file(), f"{netlist.relative_to(ROOT)} is missing; run make extract"
    models = "\n".join(corner_models(kit_file("models"), "tt"))
    (tmp_path / "deck.sp").write_text(STATIC.read_text().replace("@MODELS@", models).replace("@NETLIST@", str(netlist)))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    lines = [line for line in done.stdout.splitlines() if line.startswith("S ")]
    assert len(lines) == 1, f"no operating point line in\n{done.stdout[-2000:]}"
    values = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", lines[0])}
    assert values["v_q"] < 0.05 * VDD and values["v_qn"] > 0.95 * VDD, "the cell does not hold 0"
    measured = -(values["i_vpwr"] + values["i_vpb"]) * VDD * 1e9

    library, path = datasheet.load_liberty(ROOT / "lib", "tt_027C_1v80")
    stated = datasheet.register_liberty(library, path, flop())["leakage_nw"][HELD]
    assert abs(measured / stated - 1) < 0.1, f"ngspice gives {measured:.4g} nW, the Liberty {stated:.4g} nW"


def test_bench_room_clock_to_output_matches_liberty():
    assert BENCH.is_file(), f"{BENCH.relative_to(ROOT)} is missing; run python3 benches/temperature.py"
    measured = json.loads(BENCH.read_text())[SAFF]["tt_1v80_027C"]
    library, path = datasheet.load_liberty(ROOT / "lib", "tt_027C_1v80")
    stated = datasheet.register_liberty(library, path, flop())["delays"]
    for pin in flop().outputs:
        for edge in ("rise", "fall"):
            assert abs(measured[pin][edge] / stated[pin][edge] - 1) < 0.05, \
                f"{pin} {edge}: the bench gives {measured[pin][edge]:.5g} ns, the tt Liberty {stated[pin][edge]:.5g} ns"


def test_register_without_bench_results_fails(tmp_path):
    path = record_liberty(tmp_path)
    libraries = {corner: (parse_liberty(path.read_text()), path) for corner in datasheet.CORNERS}
    (tmp_path / f"{SAFF}.lef").write_text(f"MACRO {SAFF}\n  SIZE 10.580 BY 2.720 ;\nEND {SAFF}\n")
    char = tmp_path / "char"
    for corner in datasheet.CORNERS:
        (char / corner).mkdir(parents=True)
        data = json.loads(RECORD.read_text()) | {"corner": corner}
        (char / corner / f"{SAFF}.json").write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match=f"bench.json: no results for {SAFF}"):
        datasheet.gather_register(flop(), libraries, {}, tmp_path, Path("bench.json"), char)
    (tmp_path / f"{SAFF}.lef").write_text(f"MACRO {SAFF}\n  SIZE 11.040 BY 2.720 ;\nEND {SAFF}\n")
    with pytest.raises(DatasheetError, match="the views are out of step"):
        datasheet.gather_register(flop(), libraries, {}, tmp_path, Path("bench.json"), char)
    (char / "ss_125C_1v60" / f"{SAFF}.json").write_text(json.dumps(data | {"settle_ns": data["settle_ns"][:6]}))
    with pytest.raises(DatasheetError, match="no settle time of oprix_dcvsl__saff_1 at ss_125C_1v60 for every load"):
        datasheet.gather_register(flop(), libraries, {}, tmp_path, Path("bench.json"), char)
