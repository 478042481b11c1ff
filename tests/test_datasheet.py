#==============================================================================
# test_datasheet.py : datasheet figures, read-back and inputs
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
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
import datasheet
from datasheet import DatasheetError, check_delays, render, spreads
from kit import kit_file
from logic import load_library

CELL     = "oprix_dcvsl__and2_1"
LIBERTY  = ROOT / "lib" / "oprix_dcvsl__tt_027C_1v80.lib"
BENCH    = ROOT / "build" / "bench" / "temperature.json"
NETLIST  = ROOT / "build" / "extracted" / f"{CELL}.spice"
DECK     = ROOT / "tests" / "cases" / "and2_static.sp"
POINT    = 3
STATE    = {"A": 1, "A_N": 0, "B": 0, "B_N": 1}
FALLING  = {-40.0: 0.30, 27.0: 0.28, 125.0: 0.25}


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


def synthetic_bench(delays):
    """Bench results of CELL whose every output edge takes delays {temp: ns} at both supplies."""
    logic = load_library()[CELL]
    return {CELL: {datasheet.condition_name(process, vdd, temp): {output: {edge: ns for edge in datasheet.EDGES}
                                                                   for output in logic.outputs}
                   for process, vdd in datasheet.SUPPLIES for temp, ns in delays.items()}}


def facts(bench):
    logic = load_library()[CELL]
    libraries = {corner: datasheet.load_liberty(ROOT / "lib", corner) for corner in datasheet.CORNERS}
    return datasheet.gather(CELL, logic, libraries, bench, ROOT / "lef", ROOT / "build" / "char", Path("bench.json"))


def swap_rise_fall(text, output="X"):
    """text with the first delay column of output's rise and fall rows exchanged."""
    lines = text.splitlines()
    start = lines.index("6  Delay")
    rise = next(k for k in range(start, len(lines)) if lines[k].split()[:2] == [output, "rise"])
    fall = next(k for k in range(start, len(lines)) if lines[k].split()[:2] == [output, "fall"])
    rise_value, fall_value = lines[rise].split()[2], lines[fall].split()[2]
    assert rise_value != fall_value
    lines[rise] = lines[rise].replace(rise_value, fall_value, 1)
    lines[fall] = lines[fall].replace(fall_value, rise_value, 1)
    return "\n".join(lines) + "\n"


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
        check_delays(render(found).replace("6  Delay", "6  Timing"), found["delays"])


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
