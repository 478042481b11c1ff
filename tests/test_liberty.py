#==============================================================================
# test_liberty.py : Liberty arcs, writer and read-back
#==============================================================================

import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
import write_liberty
from characterise import Corner
from write_liberty import (LibertyError, arc, check, library_model, main, number, rounded, slowest, timing_sense,
                     write)
from logic import load_library
from register import load_registers

CORNER = Corner("tt_027C_1v80", "tt", 1.8, 27.0)
SAFF   = "oprix_dcvsl__saff_1"
RECORD = ROOT / "tests" / "cases" / "saff_1_tt.json"
SLEWS  = [0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5]
LOADS  = [0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1]
AREAS  = {"oprix_dcvsl__and2_1": (6.9, 2.72), "oprix_dcvsl__ao21_1": (8.28, 2.72),
          "oprix_dcvsl__xnor2_1": (9.2, 2.72), "oprix_dcvsl__d2s_1": (5.06, 2.72)}


#------------------------------------------------------------------------------
# Synthetic characterisation
#------------------------------------------------------------------------------

def grid(function):
    return [[function(slew, load) for load in LOADS] for slew in SLEWS]


def characterisation(logic, corner=CORNER):
    """Data shaped like char/characterise.py output, with values that need rounding and differ between events."""
    rails = [pin for true in logic.inputs for pin in (true, true + "_N")]
    events = []
    for k, pin in enumerate(logic.inputs):
        for j, side in enumerate(logic.side_states(pin)):
            for edge in ("rise", "fall"):
                high = logic.value(side | {pin: int(edge == "rise")})
                outputs = {logic.output: "rise" if high else "fall", logic.output_n: "fall" if high else "rise"}
                scale = (1 + 0.1 * k + 0.07 * j + (0.3 if edge == "fall" else 0)) / 3
                events.append({
                    "pin": pin, "side": side, "edge": edge, "outputs": outputs,
                    "delay_ns": {out: grid(lambda s, c, n=n: scale * (0.2 + 0.3 * s + 7 * c + 0.01 * n))
                                 for n, out in enumerate(outputs)},
                    "transition_ns": {out: grid(lambda s, c, n=n: scale * (0.1 + 0.2 * s + 11 * c + 0.01 * n))
                                      for n, out in enumerate(outputs)},
                    "energy_pj": grid(lambda s, c: scale * (0.035 + 0.01 * s - 0.2 * c)),
                    "charge_pc": {},
                })
    leakage = [{"state": state, "value": 0.094 + k / 7000} for k, state in enumerate(logic.states())]
    capacitance = {pin: {"rise": 0.001 + k / 70000, "fall": 0.001 + k / 90000} for k, pin in enumerate(rails)}
    return {"cell": logic.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp, "slews_ns": SLEWS, "loads_pf": LOADS, "events": events,
            "leakage_nw": leakage, "capacitance_pf": capacitance, "seconds": 1.0, "transients": 0}


def event(pin, edge, outputs, delay, transition=0.05, energy=0.03):
    """One event with the same value at every grid point."""
    return {"pin": pin, "side": {}, "edge": edge, "outputs": outputs,
            "delay_ns": {out: grid(lambda s, c: delay) for out in outputs},
            "transition_ns": {out: grid(lambda s, c: transition) for out in outputs},
            "energy_pj": grid(lambda s, c: energy)}


def inputs(tmp_path, cells, registers=(SAFF,)):
    """Characterisation and LEF folders for the named cells, the registers from the committed record."""
    library = load_library()
    folder = tmp_path / "char" / CORNER.name
    folder.mkdir(parents=True, exist_ok=True)
    (tmp_path / "lef").mkdir(exist_ok=True)
    for name in [*cells, *registers]:
        data = json.loads(RECORD.read_text()) if name == SAFF else characterisation(library[name])
        (folder / f"{name}.json").write_text(json.dumps(data))
        width, height = AREAS.get(name, (10.58, 2.72))
        (tmp_path / "lef" / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE {width:.3f} BY {height:.3f} ;\nEND {name}\n")
    return ["--char", str(tmp_path / "char"), "--lef", str(tmp_path / "lef")]


@pytest.fixture
def and2():
    return load_library()["oprix_dcvsl__and2_1"]


@pytest.fixture
def d2s():
    return load_library()["oprix_dcvsl__d2s_1"]


@pytest.fixture
def small(tmp_path, and2):
    """A correctly written one-cell library and its model."""
    model = library_model(CORNER, [(and2, characterisation(and2), 6.9 * 2.72)])
    path = tmp_path / "small.lib"
    write(model, path)
    return path, model


#------------------------------------------------------------------------------
# Slowest event
#------------------------------------------------------------------------------

def test_slowest_picks_larger_delay_in_either_order():
    fast = event("A", "rise", {"X": "rise", "X_N": "fall"}, 0.1, transition=0.01, energy=0.02)
    slow = event("A", "rise", {"X": "rise", "X_N": "fall"}, 0.3, transition=0.04, energy=0.06)
    assert slowest([fast, slow], "X", 2, 3) is slow
    assert slowest([slow, fast], "X", 2, 3) is slow


def test_slowest_tie_keeps_first():
    first = event("A", "rise", {"X": "rise", "X_N": "fall"}, 0.2, transition=0.01)
    second = event("A", "rise", {"X": "rise", "X_N": "fall"}, 0.2, transition=0.04)
    assert slowest([first, second], "X", 0, 0) is first
    assert slowest([second, first], "X", 0, 0) is second


def test_slowest_chosen_per_point():
    early = event("A", "rise", {"X": "rise", "X_N": "fall"}, 0.1, transition=0.01, energy=0.02)
    late = event("A", "rise", {"X": "rise", "X_N": "fall"}, 0.2, transition=0.04, energy=0.06)
    early["delay_ns"]["X"][0][0] = 0.5
    fall = event("A", "fall", {"X": "fall", "X_N": "rise"}, 0.1)
    for order in ([early, late, fall], [late, early, fall]):
        built = arc(order, "A", ["A", "B"], "X", (7, 7), 2)
        assert built["timing"]["cell_rise"][0][0] == 0.5
        assert built["timing"]["rise_transition"][0][0] == 0.01
        assert built["power"]["rise_power"][0][0] == 0.01
        assert built["timing"]["rise_transition"][1][1] == 0.04
        assert built["power"]["rise_power"][1][1] == 0.03


#------------------------------------------------------------------------------
# Timing sense and power
#------------------------------------------------------------------------------

@pytest.mark.parametrize("rail, output, sense", [
    ("A",   "X",   "positive_unate"),
    ("A_N", "X",   "negative_unate"),
    ("B",   "X_N", "negative_unate"),
    ("B_N", "X_N", "positive_unate"),
])
def test_timing_sense_of_and2(and2, rail, output, sense):
    assert timing_sense(characterisation(and2)["events"], rail, and2.inputs, output) == sense


def test_timing_sense_non_unate():
    events = [event("A", "rise", {"X": "rise", "X_N": "fall"}, 0.1),
              event("A", "rise", {"X": "fall", "X_N": "rise"}, 0.1)]
    assert timing_sense(events, "A", ["A", "B"], "X") == "non_unate"


def test_rise_power_is_half_the_event_energy(and2):
    data = characterisation(and2)
    model = library_model(CORNER, [(and2, data, 18.768)])
    output = model["cells"][0]["outputs"][0]
    assert output["name"] == "X"
    built = next(item for item in output["arcs"] if item["related_pin"] == "A")
    rising = next(item for item in data["events"] if item["pin"] == "A" and item["edge"] == "rise")
    for s in range(7):
        for c in range(7):
            assert built["power"]["rise_power"][s][c] == rounded(rising["energy_pj"][s][c] / 2)
            assert built["timing"]["cell_rise"][s][c] == rounded(rising["delay_ns"]["X"][s][c])


def test_single_rail_power_is_the_whole_event_energy(d2s):
    data = characterisation(d2s)
    model = library_model(CORNER, [(d2s, data, 13.763)])
    assert [output["name"] for output in model["cells"][0]["outputs"]] == ["X"]
    arcs = {item["related_pin"]: item for item in model["cells"][0]["outputs"][0]["arcs"]}
    # X follows A, so each edge of the pair A, A_N gives the same edge of X
    for edge in ("rise", "fall"):
        event = next(item for item in data["events"] if item["pin"] == "A" and item["edge"] == edge)
        for rail in ("A", "A_N"):
            for s in range(7):
                for c in range(7):
                    assert arcs[rail]["power"][f"{edge}_power"][s][c] == rounded(event["energy_pj"][s][c])


@pytest.mark.parametrize("name", ["oprix_dcvsl__and2_1", "oprix_dcvsl__d2s_1"])
def test_groups_of_one_rail_hold_one_event(name):
    logic = load_library()[name]
    data = characterisation(logic)
    cell = library_model(CORNER, [(logic, data, 10.0)])["cells"][0]
    pair = logic.inputs[0]
    for edge in ("rise", "fall"):
        event = next(item for item in data["events"] if item["pin"] == pair and item["edge"] == edge)
        stated = 0.0
        for output in cell["outputs"]:
            moves = event["outputs"][output["name"]]
            stated += next(item for item in output["arcs"] if item["related_pin"] == pair)["power"][f"{moves}_power"][3][3]
        assert stated == pytest.approx(event["energy_pj"][3][3], rel=1e-6)


def test_unmeasured_point_fails(and2):
    data = characterisation(and2)
    data["events"][0]["delay_ns"]["X"][3][4] = None
    with pytest.raises(LibertyError, match="oprix_dcvsl__and2_1: X rise from A, slew 4, load 5: None is not a finite"):
        library_model(CORNER, [(and2, data, 18.768)])


def test_written_numbers_read_back_exactly():
    for value in (0.123456789, 5.0e-05, -0.0012345678, 27.0, 1234567.89):
        assert float(number(rounded(value))) == rounded(value)
    assert number(rounded(0.123456789)) == "0.1234568"


#------------------------------------------------------------------------------
# Read-back
#------------------------------------------------------------------------------

def edited(path, pattern, replacement):
    text = path.read_text()
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    assert count == 1, f"{pattern!r} is not in {path.name}"
    path.write_text(changed)
    return path


def without_first(path, header):
    lines = path.read_text().splitlines(keepends=True)
    start = next(n for n, line in enumerate(lines) if line.strip() == header)
    indent = lines[start][:len(lines[start]) - len(lines[start].lstrip())]
    end = next(n for n in range(start + 1, len(lines)) if lines[n] == indent + "}\n")
    path.write_text("".join(lines[:start] + lines[end + 1:]))
    return path


def test_small_library_reads_back(small):
    path, model = small
    check(path, model)
    text = path.read_text()
    assert 'when : "A&!A_N&!B&B_N";' in re.sub(r" +:", " :", text)
    assert text.count("timing () {") == 8 and text.count("internal_power () {") == 8


def test_altered_table_value_fails(small):
    path, model = small
    edited(path, r'(cell_rise \("del_1_7_7"\) \{\n(?:.*\n){2}\s*values \("[0-9.]+)', r"\g<1>1")
    with pytest.raises(LibertyError, match=r"cell oprix_dcvsl__and2_1 / pin X / timing \(related_pin A\) / "
                                           r"cell_rise: values row 1 column 1 wrote 0\.06883333, read 0\.068833331"):
        check(path, model)


def test_missing_timing_group_fails(small):
    path, model = small
    without_first(path, "timing () {")
    with pytest.raises(LibertyError, match=r"pin X: 3 timing groups where 4 were written"):
        check(path, model)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r'(values \("[0-9]+\.[0-9]{2})', r"\g<1>x", r"pin X / timing \(related_pin A\) / cell_rise: values row 1 holds"),
    (r"(area +: [0-9]+)\.", r"\g<1>..", r"cell oprix_dcvsl__and2_1: area wrote 18.768, read 18..768 \(not a number\)"),
])
def test_garbled_number_fails(small, pattern, replacement, message):
    path, model = small
    edited(path, pattern, replacement)
    with pytest.raises(LibertyError, match=message):
        check(path, model)


def test_unparsable_file_fails(small):
    path, model = small
    edited(path, r"^    cell \(", "    cell (( ")
    with pytest.raises(LibertyError, match="cannot parse"):
        check(path, model)


def test_missing_file_fails(tmp_path, small):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        check(tmp_path / "absent.lib", small[1])


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def test_main_writes_every_cell(tmp_path):
    out = tmp_path / "lib" / "out.lib"
    main([CORNER.name, *inputs(tmp_path, AREAS), "--out", str(out)])
    text = out.read_text()
    assert text.startswith("/* oprix_dcvsl__tt_027C_1v80.lib : written by char/write_liberty.py")
    assert '\nlibrary ("oprix_dcvsl__tt_027C_1v80") {' in text
    assert text.count("cell (") == len(AREAS) + 1
    assert 'ff ("IQ", "IQ_N")' in text


def test_missing_register_characterisation_fails(tmp_path):
    options = inputs(tmp_path, AREAS, registers=())
    out = tmp_path / "out.lib"
    with pytest.raises(SystemExit) as failure:
        main([CORNER.name, *options, "--out", str(out)])
    assert f"no characterisation of {SAFF} at tt_027C_1v80; run char/register.py" in str(failure.value.code)
    assert not out.exists()


def test_missing_characterisation_fails(tmp_path):
    options = inputs(tmp_path, ["oprix_dcvsl__and2_1"])
    out = tmp_path / "out.lib"
    with pytest.raises(SystemExit) as failure:
        main([CORNER.name, *options, "--out", str(out)])
    assert "no characterisation of oprix_dcvsl__ao21_1 at tt_027C_1v80" in str(failure.value.code)
    assert not out.exists()


def test_other_supply_fails(tmp_path, and2):
    data = characterisation(and2, Corner("tt_027C_1v80", "tt", 1.6, 27.0))
    with pytest.raises(LibertyError, match="characterised at 1.6 V"):
        library_model(CORNER, [(and2, data, 18.768)])


def test_failed_read_back_deletes_file(tmp_path, monkeypatch):
    options = inputs(tmp_path, AREAS)
    render = write_liberty.render

    def garbled(model):
        return render(model).replace("area", "ara", 1)

    monkeypatch.setattr(write_liberty, "render", garbled)
    out = tmp_path / "out.lib"
    with pytest.raises(SystemExit) as failure:
        main([CORNER.name, *options, "--out", str(out)])
    assert "cell oprix_dcvsl__and2_1: 0 area attributes where one was written" in str(failure.value.code)
    assert not out.exists()


#------------------------------------------------------------------------------
# Flip-flop
#------------------------------------------------------------------------------

@pytest.fixture
def saff():
    return load_registers()[SAFF], json.loads(RECORD.read_text())


@pytest.fixture
def saff_library(tmp_path, and2, saff):
    flop, data = saff
    model = library_model(CORNER, [(and2, characterisation(and2), 6.9 * 2.72)], [(flop, data, 10.58 * 2.72)])
    path = tmp_path / "saff.lib"
    write(model, path)
    return path, model


def test_register_reads_back(saff_library):
    path, model = saff_library
    check(path, model)
    text = path.read_text()
    assert 'lu_table_template ("vio_3_3_1")' in text and 'power_lut_template ("power_inputs_1")' in text
    assert text.count("timing_type  : \"rising_edge\"") == 2
    assert "clock              : true;" in text


def test_combinational_cells_are_unchanged_by_a_register(tmp_path, and2, saff):
    alone = write_liberty.render(library_model(CORNER, [(and2, characterisation(and2), 18.768)]))
    both = write_liberty.render(library_model(CORNER, [(and2, characterisation(and2), 18.768)], [(*saff, 28.78)]))
    group = alone[alone.index('    cell ("oprix_dcvsl__and2_1")'):alone.rindex("}")]
    assert group in both
    assert "vio_3_3_1" not in alone and "power_inputs_1" not in alone


def test_clock_arc_power_leaves_out_the_clock_pin_energy(saff):
    flop, data = saff
    model = write_liberty.register_model(flop, data, 28.78)
    arc = next(arc for arc in data["arcs"] if (arc["output"], arc["edge"]) == ("Q_N", "fall"))
    clock = data["input_energy_pj"]["CLK/rise"][3]
    stated = next(pin for pin in model["outputs"] if pin["name"] == "Q_N")["power"]["fall_power"][3][3]
    assert stated == pytest.approx(arc["energy_pj"][3][3] - clock / 2, rel=1e-6)
    assert model["clock"]["power"]["rise_power"][0][3] == pytest.approx(clock, rel=1e-6)


def test_setup_and_hold_keep_the_data_edge(saff):
    flop, data = saff
    model = write_liberty.register_model(flop, data, 28.78)
    tables = {entry["timing_type"]: entry["tables"] for entry in model["data"]["constraints"]}
    for entry in data["constraints"]:
        stated = tables[f"{entry['kind']}_rising"][f"{entry['edge']}_constraint"]
        assert stated[2][0] == pytest.approx(entry["values_ns"][2][0], rel=1e-6)


@pytest.mark.parametrize("old, new, message", [
    ("clock              : true;\n", "", "clock reads"),
    ('timing_type  : "hold_rising";', 'timing_type  : "hold_falling";', "0 timing groups of type hold_rising"),
    ('next_state : "D";', 'next_state : "!D";', "next_state wrote 'D'"),
])
def test_altered_register_group_fails(saff_library, old, new, message):
    path, model = saff_library
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(LibertyError, match=re.escape(message)):
        check(path, model)


def test_altered_constraint_value_fails(saff_library, saff):
    path, model = saff_library
    value = write_liberty.number(model["registers"][0]["data"]["constraints"][0]["tables"]["rise_constraint"][0][0])
    text = path.read_text()
    at = text.index('timing_type  : "setup_rising"')
    path.write_text(text[:at] + text[at:].replace(f'values ("{value},', 'values ("0.0001,', 1))
    with pytest.raises(LibertyError, match="setup_rising.*values row 1 column 1"):
        check(path, model)


def test_register_without_hold_fails(saff):
    flop, data = saff
    data["constraints"] = [entry for entry in data["constraints"] if entry["kind"] != "hold"]
    with pytest.raises(LibertyError, match=f"{SAFF}: 0 hold tables of D rise"):
        write_liberty.register_model(flop, data, 28.78)


def test_register_with_a_gap_fails(saff):
    flop, data = saff
    data["arcs"][0]["delay_ns"][2][5] = None
    with pytest.raises(LibertyError, match="delay: None is not a finite number"):
        write_liberty.register_model(flop, data, 28.78)
