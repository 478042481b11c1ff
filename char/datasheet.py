#==============================================================================
# datasheet.py : one-page datasheet of each cell
#==============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy
from liberty.parser import parse_liberty

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))
from characterise import grid
from lef import LefError, cell_size
from logic import LogicError, load_library
from register import RegisterError, load_registers
from temperature import EDGES, POINT, SUPPLIES, TEMPS, condition_name

CORNERS  = ("tt_027C_1v80", "ss_125C_1v60")
TYPICAL  = CORNERS[0]
SITE_UM  = 0.46
FIGURES  = 3            # significant figures of a table value
AXIS     = 4            # significant figures of a table axis point
COLD, ROOM, HOT = TEMPS
WIDTH    = 100          # of a paragraph line, which never breaks before a unit
UNITS    = {"C", "V", "um", "um2", "ns", "ps", "pF", "fF", "fJ", "nA", "%"}
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
OPPOSITE = {"rise": "fall", "fall": "rise"}
HEADING  = re.compile(r"^(\d+)\s+(.*\S)\s*$")
SUPPLY_PINS = {"primary_power": ("power", "primary supply"), "primary_ground": ("ground", "primary ground"),
               "nwell": ("bias", "n-well bias"), "pwell": ("bias", "p-well bias")}

# Runs as the datasheet names them
MAKE_LIB   = "characterisation at {corner} (``make lib``)"
MAKE_CHAR  = "characterisation at {corner} (``make char``)"
MAKE_LEF   = "layout view (``make lef``)"
TEMP_BENCH = "temperature bench (``benches/temperature.py``)"


class DatasheetError(RuntimeError):
    pass


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def value(item):
    return getattr(item, "value", item)


#------------------------------------------------------------------------------
# Liberty
#------------------------------------------------------------------------------

def load_liberty(folder, corner):
    path = Path(folder) / f"oprix_dcvsl__{corner}.lib"
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no Liberty file at {corner}; run make lib")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise DatasheetError(f"{shown(path)}: cannot parse: {error}") from None
    if getattr(library, "group_name", None) != "library":
        raise DatasheetError(f"{shown(path)}: the top group is not a library")
    return library, path


def unit(library, name, quantity, path):
    """The library's unit of quantity (s, V or A) in SI, from an attribute such as time_unit : "1ns"."""
    text = str(value(library[name])) if library[name] is not None else ""
    match = re.fullmatch(r"(1|10|100)(m|u|n|p|f|)" + quantity, text.strip())
    if not match:
        raise DatasheetError(f"{shown(path)}: {name} is {text or 'missing'}, not a unit of {quantity}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def energy_unit(library, path):
    """The Liberty energy unit in joules, the product of the voltage, current and time units.

    The delays and axes are read in ns and pF, which the grid check relies on."""
    if not math.isclose(unit(library, "time_unit", "s", path), 1e-9):
        raise DatasheetError(f"{shown(path)}: time_unit is {value(library['time_unit'])}, not 1ns")
    load = [str(value(item)).lower() for item in (library["capacitive_load_unit"] or [])]
    if load not in (["1", "pf"], ["1.0", "pf"]):
        raise DatasheetError(f"{shown(path)}: capacitive_load_unit is {load}, not (1, pf)")
    return unit(library, "voltage_unit", "V", path) * unit(library, "current_unit", "A", path) * 1e-9


def one_group(parent, kind, name, path):
    found = [group for group in parent.get_groups(kind) if group.args and str(value(group.args[0])) == name]
    if len(found) != 1:
        raise DatasheetError(f"{shown(path)}: {len(found)} {kind} groups named {name}")
    return found[0]


def numbers(text, path, where):
    try:
        return [float(word) for word in str(value(text)).split(",")]
    except ValueError:
        raise DatasheetError(f"{shown(path)}: {where}: cannot read {value(text)!r}") from None


def number_of(group, name, path, where):
    item = group[name]
    if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
        raise DatasheetError(f"{shown(path)}: {where}: {name} is {item!r}, not a number")
    return float(item)


def table_point(table, path, where):
    """The table's value at the datasheet point, after checking that its axes are the characterisation grid."""
    axes = grid()
    for index, axis in (("index_1", "slews_ns"), ("index_2", "loads_pf")):
        lines = table[index]
        if not lines or len(numbers(lines[0], path, where)) != len(axes[axis]):
            raise DatasheetError(f"{shown(path)}: {where}: {index} is not the {len(axes[axis])}-point grid")
        if numbers(lines[0], path, where)[POINT] != axes[axis][POINT]:
            raise DatasheetError(f"{shown(path)}: {where}: {index} point {POINT + 1} is not {axes[axis][POINT]}")
    rows = table["values"] or []
    if len(rows) != len(axes["slews_ns"]):
        raise DatasheetError(f"{shown(path)}: {where}: {len(rows)} rows of values")
    row = numbers(rows[POINT], path, where)
    if len(row) != len(axes["loads_pf"]) or not all(math.isfinite(item) for item in row):
        raise DatasheetError(f"{shown(path)}: {where}: values row {POINT + 1} is {value(rows[POINT])!r}")
    return row[POINT]


def table_range(table, path, where):
    """(largest slew, largest load) of the table's axes."""
    return tuple(max(numbers(table[index][0], path, where)) for index in ("index_1", "index_2"))


def one_table(group, kind, path, where):
    tables = group.get_groups(kind)
    if len(tables) != 1:
        raise DatasheetError(f"{shown(path)}: {where}: {len(tables)} {kind} tables")
    return tables[0]


def event_energies(group, path, cell, logic):
    """{pair: {edge of the true output: energy of one event in Liberty units}} at the datasheet point.

    An event of a pair moves every output rail, and its energy is shared by the internal_power groups of
    those rails that name one input rail. Both rails of the pair must hold the same event."""
    found = {}
    for pair in logic.inputs:
        by_rail = {}
        for rail in (pair, pair + "_N"):
            by_rail[rail] = {}
            for edge in EDGES:
                total = 0.0
                for output in logic.outputs:
                    moves = edge if output == logic.output else OPPOSITE[edge]
                    pin = one_group(group, "pin", output, path)
                    where = f"{cell} {output} internal_power related to {rail}"
                    groups = [item for item in pin.get_groups("internal_power")
                              if str(value(item["related_pin"])) == rail]
                    if len(groups) != 1:
                        raise DatasheetError(f"{shown(path)}: {where}: {len(groups)} groups where one is needed")
                    total += table_point(one_table(groups[0], f"{moves}_power", path, where), path,
                                         f"{where} {moves}_power")
                by_rail[rail][edge] = total
        if by_rail[pair] != by_rail[pair + "_N"]:
            raise DatasheetError(f"{shown(path)}: {cell}: the internal_power groups related to {pair} and "
                                 f"{pair}_N give different events ({by_rail[pair]} and {by_rail[pair + '_N']})")
        found[pair] = by_rail[pair]
    return found


def liberty_cell(library, path, cell, logic):
    group = one_group(library, "cell", cell, path)
    pins, delays, functions, limits = [], {}, {}, {}
    for pin in [rail for true in logic.inputs for rail in (true, true + "_N")]:
        item = one_group(group, "pin", pin, path)
        if value(item["direction"]) != "input" or item["capacitance"] is None:
            raise DatasheetError(f"{shown(path)}: {cell} pin {pin} is not an input with a capacitance")
        pins.append({"name": pin, "direction": "input",
                     "capacitance_pf": number_of(item, "capacitance", path, f"{cell} pin {pin}")})

    # Slowest arc to each output edge, and the output limits
    for output in logic.outputs:
        item = one_group(group, "pin", output, path)
        if value(item["direction"]) != "output" or item["function"] is None:
            raise DatasheetError(f"{shown(path)}: {cell} pin {output} is not an output with a function")
        functions[output] = str(value(item["function"]))
        pins.append({"name": output, "direction": "output", "function": functions[output]})
        arcs = item.get_groups("timing")
        if not arcs:
            raise DatasheetError(f"{shown(path)}: {cell} pin {output} has no timing groups")
        delays[output], ranges = {}, []
        for edge in EDGES:
            found = []
            for arc in arcs:
                where = f"{cell} {output} {edge} from {value(arc['related_pin'])}"
                table = one_table(arc, f"cell_{edge}", path, where)
                found.append(table_point(table, path, where))
                ranges.append(table_range(table, path, where))
            delays[output][edge] = max(found)
        limits[output] = {"max_transition_ns": number_of(item, "max_transition", path, f"{cell} pin {output}"),
                          "max_capacitance_pf": number_of(item, "max_capacitance", path, f"{cell} pin {output}"),
                          "slews_ns": min(slew for slew, _ in ranges), "loads_pf": min(load for _, load in ranges)}
        for name, axis, label in (("max_transition", "slews_ns", "ns"), ("max_capacitance", "loads_pf", "pF")):
            if limits[output][f"{name}_{axis[-2:]}"] > limits[output][axis]:
                raise DatasheetError(f"{shown(path)}: {cell} pin {output}: {name} "
                                     f"{limits[output][f'{name}_{axis[-2:]}']} {label} lies beyond the tables, "
                                     f"which end at {limits[output][axis]} {label}")

    scale = energy_unit(library, path)
    energies = {pair: {edge: joules * scale for edge, joules in edges.items()}
                for pair, edges in event_energies(group, path, cell, logic).items()}

    supplies = []
    for item in group.get_groups("pg_pin"):
        kind = str(value(item["pg_type"]))
        if kind not in SUPPLY_PINS:
            raise DatasheetError(f"{shown(path)}: {cell} pg_pin {value(item.args[0])} has the type {kind}")
        supplies.append({"name": str(value(item.args[0])), "direction": SUPPLY_PINS[kind][0],
                         "function": SUPPLY_PINS[kind][1]})
    return {"area": number_of(group, "area", path, cell), "vdd": number_of(library, "nom_voltage", path, "library"),
            "pins": pins + supplies, "functions": functions, "delays": delays, "limits": limits,
            "energies_j": energies}


#------------------------------------------------------------------------------
# Layout, characterisation and temperature bench
#------------------------------------------------------------------------------

def load_size(folder, cell):
    path = Path(folder) / f"{cell}.lef"
    try:
        width, height = cell_size(path, cell)
    except LefError as error:
        raise DatasheetError(f"{error}; run make lef") from None
    sites = width / SITE_UM
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{shown(path)}: the width {width} um is not a whole number of {SITE_UM} um sites")
    return width, height, round(sites)


def load_characterisation(folder, corner, cell):
    path = Path(folder) / corner / f"{cell}.json"
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no characterisation of {cell} at {corner}; run make char")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)}: not readable as JSON: {error}") from None
    if (data.get("cell"), data.get("corner")) != (cell, corner):
        raise DatasheetError(f"{shown(path)}: holds {data.get('cell')} at {data.get('corner')}")
    for entry in data.get("leakage_nw", []):
        if "outputs_v" not in entry or "value" not in entry:
            raise DatasheetError(f"{shown(path)}: a leakage state has no DC output levels; rerun make char")
    return data, path


def load_bench(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no temperature bench results; run python3 benches/temperature.py")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)}: not readable as JSON: {error}") from None


def levels(logic, data, path):
    """{output: (lowest 1, highest 0)} in volts over every legal state."""
    found = {}
    for output in logic.outputs:
        ones, zeros = [], []
        for state in logic.states():
            entries = [entry for entry in data["leakage_nw"] if entry["state"] == state]
            if len(entries) != 1 or output not in entries[0]["outputs_v"]:
                raise DatasheetError(f"{shown(path)}: no single DC level of {output} in state {state}")
            high = logic.value(state) == (output == logic.output)
            (ones if high else zeros).append(entries[0]["outputs_v"][output])
        if not ones or not zeros:
            raise DatasheetError(f"{shown(path)}: {output} does not take both levels over the legal states")
        found[output] = (min(ones), max(zeros))
    return found


def static_currents(logic, data, path):
    """[(state, nA)] over the legal states, the leakage power over the supply."""
    found = []
    for state in logic.states():
        entries = [entry for entry in data["leakage_nw"] if entry["state"] == state]
        if len(entries) != 1:
            raise DatasheetError(f"{shown(path)}: {len(entries)} leakage values for state {state}")
        found.append((state, entries[0]["value"] / data["vdd"]))
    return found


def spread(cold, room, hot):
    return (hot - cold) / room * 100


def spreads(by_condition, outputs, where="temperature bench"):
    """{supply label: {output: {edge: percent}}} from {condition name: {output: {edge: ns}}}."""
    found = {}
    for process, vdd in SUPPLIES:
        label = f"{process} {vdd:.2f} V"
        found[label] = {}
        for output in outputs:
            found[label][output] = {}
            for edge in EDGES:
                delays = []
                for temp in (COLD, ROOM, HOT):
                    name = condition_name(process, vdd, temp)
                    try:
                        delay = by_condition[name][output][edge]
                    except (KeyError, TypeError):
                        raise DatasheetError(f"{where}: no {output} {edge} delay at {name}") from None
                    if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not delay > 0:
                        raise DatasheetError(f"{where}: the {output} {edge} delay at {name} is {delay!r}")
                    delays.append(delay)
                found[label][output][edge] = spread(*delays)
    return found


#------------------------------------------------------------------------------
# Gathering
#------------------------------------------------------------------------------

def gather(cell, logic, libraries, bench, lef_folder, char_folder, bench_path):
    facts = {"cell": cell, "logic": logic, "corners": {}}
    for corner in CORNERS:
        library, path = libraries[corner]
        facts["corners"][corner] = liberty_cell(library, path, cell, logic)
        data, json_path = load_characterisation(char_folder, corner, cell)
        vdd = facts["corners"][corner]["vdd"]
        if not math.isclose(data.get("vdd", math.nan), vdd):
            raise DatasheetError(f"{shown(json_path)}: characterised at {data.get('vdd')} V, "
                                 f"but the Liberty at {corner} is at {vdd} V")
        facts["corners"][corner]["levels"] = levels(logic, data, json_path)
        facts["corners"][corner]["static_na"] = static_currents(logic, data, json_path)
    facts["delays"] = {corner: facts["corners"][corner]["delays"] for corner in CORNERS}
    facts["energies"] = {corner: facts["corners"][corner]["energies_j"] for corner in CORNERS}

    width, height, sites = load_size(lef_folder, cell)
    area = facts["corners"][TYPICAL]["area"]
    if abs(width * height - area) > 1e-3:
        raise DatasheetError(f"{cell}: the LEF gives {width * height:.4f} um2 but the Liberty {area} um2; "
                             f"the views are out of step")
    facts["size"] = (width, height, sites)

    if cell not in bench:
        raise DatasheetError(f"{shown(bench_path)}: no results for {cell}")
    facts["spreads"] = spreads(bench[cell], logic.outputs, f"{shown(bench_path)}: {cell}")
    return facts


#------------------------------------------------------------------------------
# Text
#------------------------------------------------------------------------------

def simple_table(header, rows):
    widths = [max(len(str(line[k])) for line in [header, *rows]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(f"{str(item):<{width}}" for item, width in zip(line, widths)).rstrip()
             for line in [header, *rows]]
    return [rule, lines[0], rule, *lines[1:], rule, ""]


def heading(number, title):
    text = f"{number}  {title}"
    return [text, "=" * len(text), ""]


def paragraph(text):
    words, lines, line = [], [], ""
    for word in text.split():
        if words and words[-1].count("``") % 2 == 1:
            words[-1] += " " + word
        else:
            words.append(word)
    for word in words:
        if line and len(line) + 1 + len(word) > WIDTH and word.rstrip(".,") not in UNITS:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    return lines + [line, ""]


def significant(number, digits=FIGURES):
    """number to digits significant figures in positional notation, keeping trailing zeros (7.00, 1500)."""
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
        raise DatasheetError(f"{number!r} is not a finite number")
    text = numpy.format_float_positional(float(number), precision=digits, unique=False, fractional=False, trim="k")
    return text.rstrip(".")


def event_name(logic, edge):
    """The output edges of one pair event, named by the true output's edge."""
    return ", ".join(f"{output} {edge if output == logic.output else OPPOSITE[edge]}" for output in logic.outputs)


def complement(function):
    inner = function[2:-1] if function.startswith("!(") and function.endswith(")") else None
    if inner is not None and inner.count("(") == inner.count(")"):
        depth = 0
        for character in inner:
            depth += {"(": 1, ")": -1}.get(character, 0)
            if depth < 0:
                break
        else:
            return inner
    return function[1:] if re.fullmatch(r"!\w+", function) else f"!({function})"


def introduction(cell, logic):
    pairs = ", ".join(f"{pin}/{pin}_N" for pin in logic.inputs)
    if logic.single:
        drive = (f"It takes both rails of every input pair ({pairs}) and drives the single rail {logic.output}, "
                 f"where dual-rail logic meets single-rail logic.")
    else:
        drive = (f"It takes both rails of every input pair ({pairs}) and drives both rails of its output, "
                 f"{logic.output} and {logic.output_n}.")
    return paragraph(f"``{cell}`` computes ``{logic.output} = {logic.function}`` in differential cascode voltage "
                     f"switch logic (DCVSL) for the sky130A process. {drive}")


def render(facts):
    cell, logic, corners = facts["cell"], facts["logic"], facts["corners"]
    typical = corners[TYPICAL]
    slew, load = (grid()[axis][POINT] for axis in ("slews_ns", "loads_pf"))
    point = f"{significant(slew * 1000, AXIS)} ps and a load of {significant(load * 1000, AXIS)} fF"
    both = " and at ".join(corner for corner in CORNERS)
    title = "=" * len(cell)
    lines = [f".. {cell}.rst : written by char/datasheet.py from the Liberty, LEF, characterisation and",
             "   temperature bench results", "", title, cell, title, ""]
    lines += introduction(cell, logic)
    number = iter(range(1, 100))

    # Function
    lines += heading(next(number), "Function")
    lines += paragraph(f"The two rails of every input pair must be opposite, and a state with both rails at one "
                       f"level is illegal. The table gives each output rail in the true inputs, and in both rails "
                       f"of every pair as the Liberty view from {MAKE_LIB.format(corner=TYPICAL)} writes it.")
    rows = []
    for output in logic.outputs:
        plain = logic.function if output == logic.output else complement(logic.function)
        rows.append([output, f"``{plain}``", f"``{typical['functions'][output]}``"])
    lines += simple_table(["Output", "Function", "Liberty function"], rows)

    # Pins
    lines += heading(next(number), "Pins")
    lines += paragraph("The pins are listed below.")
    rows = []
    for pin in typical["pins"]:
        if pin["direction"] == "input":
            rail = "complement" if pin["name"].endswith("_N") else "true"
            described = f"{rail} rail of input {pin['name'].removesuffix('_N')}"
        elif pin["direction"] == "output":
            described = f"``{pin['function']}``"
        else:
            described = pin["function"]
        rows.append([pin["name"], pin["direction"], described])
    lines += simple_table(["Pin", "Direction", "Function"], rows)

    # Capacitance and limits
    lines += heading(next(number), "Capacitance and limits")
    lines += paragraph(f"The input capacitance below is the capacitance attribute of each input pin, the mean of "
                       f"its rise and fall values, in the Liberty views from {MAKE_LIB.format(corner=both)}.")
    rows = []
    for k, pin in enumerate(typical["pins"]):
        if pin["direction"] != "input":
            continue
        row = [pin["name"]]
        for corner in CORNERS:
            other = corners[corner]["pins"][k]
            if other["name"] != pin["name"]:
                raise DatasheetError(f"{cell}: the pins are in a different order at {corner}")
            row.append(significant(other["capacitance_pf"] * 1000))
        rows.append(row)
    lines += simple_table(["Pin", *(f"{corner} (fF)" for corner in CORNERS)], rows)
    ends = {(limit["slews_ns"], limit["loads_pf"]) for corner in CORNERS for limit in corners[corner]["limits"].values()}
    edge_text = " or ".join(f"{significant(slews * 1000)} ps and {significant(loads * 1000)} fF"
                            for slews, loads in sorted(ends))
    equal = all(limit["max_transition_ns"] == limit["slews_ns"] and limit["max_capacitance_pf"] == limit["loads_pf"]
                for corner in CORNERS for limit in corners[corner]["limits"].values())
    relation = "equal" if equal else "lie within"
    lines += paragraph(f"The limits of each output are the max_transition and max_capacitance attributes of its "
                       f"Liberty pin. They {relation} the largest input transition and load of the Liberty tables "
                       f"({edge_text}), so every net within them is timed without extrapolation.")
    rows = [[output, corner, significant(corners[corner]["limits"][output]["max_transition_ns"] * 1000),
             significant(corners[corner]["limits"][output]["max_capacitance_pf"] * 1000)]
            for output in logic.outputs for corner in CORNERS]
    lines += simple_table(["Output", "Corner", "Max transition (ps)", "Max capacitance (fF)"], rows)

    # Area
    width, height, sites = facts["size"]
    lines += heading(next(number), "Area")
    lines += paragraph(f"The size below is that of the {MAKE_LEF}. The width is counted in unithd sites of "
                       f"{SITE_UM} um.")
    lines += simple_table(["Width (um)", "Height (um)", "Area (um2)", "Sites"],
                          [[f"{width:.3f}", f"{height:.3f}", f"{width * height:.4f}", str(sites)]])

    # Output levels
    lines += heading(next(number), "Output swing")
    lines += paragraph(f"The table gives the lowest level that reads 1 and the highest level that reads 0 on "
                       f"each output over every legal input state, from the DC operating points of "
                       f"{MAKE_CHAR.format(corner=both)}. Shares are of the supply of each corner.")
    rows = []
    for output in logic.outputs:
        for corner in CORNERS:
            vdd = corners[corner]["vdd"]
            high, low = corners[corner]["levels"][output]
            rows.append([output, corner, f"{vdd:.2f}", f"{high:.4f}", f"{high / vdd * 100:.2f}", f"{low:.4f}",
                         f"{low / vdd * 100:.2f}"])
    lines += simple_table(["Output", "Corner", "VDD (V)", "Lowest 1 (V)", "Lowest 1 (%)", "Highest 0 (V)",
                           "Highest 0 (%)"], rows)

    # Static current
    lines += heading(next(number), "Static current")
    lines += paragraph(f"The static current of each legal input state is its leakage power divided by the "
                       f"supply, from the DC operating points of {MAKE_CHAR.format(corner=both)}. A state gives "
                       f"the true rail of each pair, and the complement rail sits at the opposite level.")
    rows = []
    for k, (state, _) in enumerate(corners[TYPICAL]["static_na"]):
        row = [str(state[pin]) for pin in logic.inputs]
        for corner in CORNERS:
            other, current = corners[corner]["static_na"][k]
            if other != state:
                raise DatasheetError(f"{cell}: the legal states are in a different order at {corner}")
            row.append(significant(current))
        rows.append(row)
    lines += simple_table([*logic.inputs, *(f"{corner} (nA)" for corner in CORNERS)], rows)

    # Delay
    delay_section = next(number)
    lines += heading(delay_section, "Delay")
    lines += paragraph(f"Delays run from the 50% point of the input to the 50% point of the output at an input "
                       f"transition of {point} on each output rail, point {POINT + 1} of both Liberty table axes. "
                       f"Each is the largest over the arcs to that output, from the Liberty tables of "
                       f"{MAKE_LIB.format(corner=both)}.")
    rows = [[output, edge, *(significant(facts["delays"][corner][output][edge] * 1000) for corner in CORNERS)]
            for output in logic.outputs for edge in EDGES]
    lines += simple_table(["Output", "Edge", *(f"{corner} (ps)" for corner in CORNERS)], rows)

    # Energy
    lines += heading(next(number), "Energy")
    lines += paragraph(f"The internal energy of one event of an input pair is the energy drawn from VPWR and VPB "
                       f"while both rails of the pair switch, less the leakage of the states before and after it "
                       f"and less the C V^2 of the output rail that rises into its load. The energy stored in the "
                       f"load is therefore excluded. The figures are taken at the point of section "
                       f"{delay_section} from the internal_power tables of {MAKE_LIB.format(corner=both)}.")
    if logic.single:
        lines += paragraph(f"The Liberty puts the whole of each event in the internal_power group of {logic.output} "
                           f"that names the input rail, so each figure is the rise_power or fall_power value of the "
                           f"group related to the true rail.")
    else:
        lines += paragraph(f"The Liberty shares each event equally between the internal_power groups of "
                           f"{logic.output} and {logic.output_n} that name the same input rail, so each figure is "
                           f"the rise_power of the rising rail plus the fall_power of the falling rail, both "
                           f"related to the true rail of the pair. The groups related to the complement rail hold "
                           f"the same event.")
    shared = [pair for pair in logic.inputs if len(logic.side_states(pair)) > 1]
    if shared:
        names = " and ".join(shared)
        lines += paragraph(f"More than one state of the other inputs lets {names} move the output. At each point "
                           f"the table of each output rail holds the event that is slowest to that rail, so a "
                           f"figure can combine the halves of two such events.")
    rows = [[f"{pair}/{pair}_N", event_name(logic, edge),
             *(significant(facts["energies"][corner][pair][edge] * 1e15) for corner in CORNERS)]
            for pair in logic.inputs for edge in EDGES]
    lines += simple_table(["Input", "Output edges", *(f"{corner} (fJ)" for corner in CORNERS)], rows)

    # Temperature
    labels = list(facts["spreads"])
    supplies = " and ".join(f"the {process} models at {vdd:.2f} V" for process, vdd in SUPPLIES)
    lines += heading(next(number), "Temperature")
    lines += paragraph(f"The {TEMP_BENCH} repeats the delays of section {delay_section} at {COLD:g}, {ROOM:g} and "
                       f"{HOT:g} C, with {supplies}. The spread is (d({HOT:g} C) - d({COLD:g} C)) / d({ROOM:g} C), "
                       f"so a positive figure is a delay that grows with temperature.")
    rows = [[output, edge, *(f"{facts['spreads'][label][output][edge]:+.2f}" for label in labels)]
            for output in logic.outputs for edge in EDGES]
    lines += simple_table(["Output", "Edge", *(f"{label} (%)" for label in labels)], rows)
    return "\n".join(lines).rstrip("\n") + "\n"


#------------------------------------------------------------------------------
# Read-back
#------------------------------------------------------------------------------

def section_table(text, title):
    """(header, rows) of the first simple table under the numbered section of that title, as cell texts."""
    lines = text.splitlines()
    start = None
    for k, line in enumerate(lines[:-1]):
        match = HEADING.match(line)
        if match and match.group(2) == title and re.fullmatch(r"=+", lines[k + 1].strip()):
            start = k + 2
            break
    if start is None:
        raise DatasheetError(f"no section titled {title!r}")
    borders = [k for k in range(start, len(lines)) if re.fullmatch(r"=+( +=+)*", lines[k].strip())
               and lines[k].startswith("=")]
    if len(borders) < 3:
        raise DatasheetError(f"section {title!r} holds no table")
    top, middle, bottom = borders[:3]
    if middle != top + 2:
        raise DatasheetError(f"section {title!r}: the table header is not one line")
    spans = [match.span() for match in re.finditer(r"=+", lines[top])]

    def cells(line):
        edges = [(begin, spans[k + 1][0] if k + 1 < len(spans) else len(line)) for k, (begin, _) in enumerate(spans)]
        return [line[begin:end].strip() for begin, end in edges]

    header = cells(lines[top + 1])
    rows = [cells(line) for line in lines[middle + 1:bottom]]
    return header, rows


def check_figures(text, title, names, unit, figures):
    """Raise DatasheetError unless the table of section title gives figures {corner: {(key, key): value in unit}},
    each rounded to FIGURES significant figures."""
    header, rows = section_table(text, title)
    corners = list(figures)
    label = title.lower()
    if header != [*names, *(f"{corner} ({unit})" for corner in corners)]:
        raise DatasheetError(f"the {label} table has the header {header}")
    expected = {key for corner in corners for key in figures[corner]}
    seen = set()
    for row in rows:
        key = tuple(row[:2])
        if len(row) != len(header) or key not in expected or key in seen:
            raise DatasheetError(f"the {label} table has the row {row}")
        seen.add(key)
        for corner, cell_text in zip(corners, row[2:]):
            target = significant(figures[corner][key])
            if cell_text != target:
                raise DatasheetError(f"the {label} of {' '.join(key)} at {corner} reads {cell_text!r} {unit}, "
                                     f"but the Liberty gives {target} {unit}")
    if seen != expected:
        missing = sorted(expected - seen)
        raise DatasheetError(f"the {label} table lacks {' '.join(missing[0])}")


def check_delays(text, delays):
    """Raise DatasheetError unless the delay table of text gives the Liberty delays {corner: {output: {edge: ns}}}."""
    figures = {corner: {(output, edge): ns * 1000 for output, edges in by_output.items() for edge, ns in edges.items()}
               for corner, by_output in delays.items()}
    check_figures(text, "Delay", ["Output", "Edge"], "ps", figures)


def check_energies(text, logic, energies):
    """Raise DatasheetError unless the energy table of text gives the Liberty events {corner: {pair: {edge: J}}}."""
    figures = {corner: {(f"{pair}/{pair}_N", event_name(logic, edge)): joules * 1e15
                        for pair, edges in by_pair.items() for edge, joules in edges.items()}
               for corner, by_pair in energies.items()}
    check_figures(text, "Energy", ["Input", "Output edges"], "fJ", figures)


#------------------------------------------------------------------------------
# Registers
#------------------------------------------------------------------------------

def vector_point(table, path, where):
    """A one-axis table's value at the datasheet slew, after checking that its axis is the grid's slews."""
    slews = grid()["slews_ns"]
    lines = table["index_1"]
    if not lines or len(numbers(lines[0], path, where)) != len(slews):
        raise DatasheetError(f"{shown(path)}: {where}: index_1 is not the {len(slews)}-point slew axis")
    if numbers(lines[0], path, where)[POINT] != slews[POINT]:
        raise DatasheetError(f"{shown(path)}: {where}: index_1 point {POINT + 1} is not {slews[POINT]}")
    rows = table["values"] or []
    row = numbers(rows[0], path, where) if len(rows) == 1 else []
    if len(row) != len(slews) or not all(math.isfinite(item) for item in row):
        raise DatasheetError(f"{shown(path)}: {where}: values is not one row of {len(slews)} numbers")
    return row[POINT]


def input_energy(group, path, where):
    """{edge: energy} of an input pin's own internal_power group at the datasheet slew."""
    powers = group.get_groups("internal_power")
    if len(powers) != 1:
        raise DatasheetError(f"{shown(path)}: {where}: {len(powers)} internal_power groups where one is needed")
    return {edge: vector_point(one_table(powers[0], f"{edge}_power", path, where), path, f"{where} {edge}_power")
            for edge in EDGES}


def register_liberty(library, path, register):
    cell, clock, data = register.name, register.clock, register.data
    group = one_group(library, "cell", cell, path)
    storage = group.get_groups("ff")
    if len(storage) != 1 or str(value(storage[0]["clocked_on"])) != clock or str(value(storage[0]["next_state"])) != data:
        raise DatasheetError(f"{shown(path)}: {cell} has no ff group clocked on {clock} with next state {data}")

    # Inputs, their own energy and the constraints of data
    pins, energies, constraints = [], {}, {}
    for pin in (clock, data):
        item = one_group(group, "pin", pin, path)
        if value(item["direction"]) != "input" or item["capacitance"] is None:
            raise DatasheetError(f"{shown(path)}: {cell} pin {pin} is not an input with a capacitance")
        pins.append({"name": pin, "direction": "input", "capacitance_pf": number_of(item, "capacitance", path, pin)})
        energies[pin] = input_energy(item, path, f"{cell} pin {pin}")
    for timing in one_group(group, "pin", data, path).get_groups("timing"):
        kind = str(value(timing["timing_type"]))
        where = f"{cell} {data} {kind}"
        if kind not in ("setup_rising", "hold_rising") or str(value(timing["related_pin"])) != clock:
            raise DatasheetError(f"{shown(path)}: {where} is not a setup or hold against the rising {clock}")
        for edge in EDGES:
            table = one_table(timing, f"{edge}_constraint", path, where)
            axis = numbers(table["index_1"][0], path, where)
            rows = [numbers(row, path, where) for row in table["values"]]
            if numbers(table["index_2"][0], path, where) != axis or [len(row) for row in rows] != [len(axis)] * len(axis):
                raise DatasheetError(f"{shown(path)}: {where}: the {edge}_constraint table is not square")
            constraints[kind.removesuffix("_rising"), edge] = {slew: rows[k][k] for k, slew in enumerate(axis)}
    if sorted(constraints) != sorted((kind, edge) for kind in ("setup", "hold") for edge in EDGES):
        raise DatasheetError(f"{shown(path)}: {cell} lacks a setup or hold table of {data}")

    # Clock to each output and each output's share of the clock event
    delays, functions, limits, outputs = {}, {}, {}, {}
    for output in register.outputs:
        item = one_group(group, "pin", output, path)
        where = f"{cell} {output}"
        if value(item["direction"]) != "output" or item["function"] is None:
            raise DatasheetError(f"{shown(path)}: {where} is not an output with a function")
        functions[output] = str(value(item["function"]))
        pins.append({"name": output, "direction": "output", "function": functions[output]})
        timings = item.get_groups("timing")
        if len(timings) != 1 or str(value(timings[0]["timing_type"])) != "rising_edge" \
                or str(value(timings[0]["related_pin"])) != clock:
            raise DatasheetError(f"{shown(path)}: {where} needs one rising_edge timing group related to {clock}")
        delays[output] = {edge: table_point(one_table(timings[0], f"cell_{edge}", path, where), path,
                                            f"{where} cell_{edge}") for edge in EDGES}
        powers = [item for item in item.get_groups("internal_power") if str(value(item["related_pin"])) == clock]
        if len(powers) != 1:
            raise DatasheetError(f"{shown(path)}: {where}: {len(powers)} internal_power groups related to {clock}")
        outputs[output] = {edge: table_point(one_table(powers[0], f"{edge}_power", path, where), path,
                                             f"{where} {edge}_power") for edge in EDGES}
        limits[output] = {"max_transition_ns": number_of(item, "max_transition", path, where),
                          "max_capacitance_pf": number_of(item, "max_capacitance", path, where)}

    # A clock with D held moves no output, so only the clock pin's own energy counts. With D toggling,
    # every other clock stores a 1, so each output rises once and falls once in two clocks.
    scale = energy_unit(library, path)
    held = energies[clock]["rise"] + energies[clock]["fall"]
    toggling = held + sum(sum(edges.values()) for edges in outputs.values()) / 2 + sum(energies[data].values()) / 2
    supplies = []
    for item in group.get_groups("pg_pin"):
        kind = str(value(item["pg_type"]))
        if kind not in SUPPLY_PINS:
            raise DatasheetError(f"{shown(path)}: {cell} pg_pin {value(item.args[0])} has the type {kind}")
        supplies.append({"name": str(value(item.args[0])), "direction": SUPPLY_PINS[kind][0],
                         "function": SUPPLY_PINS[kind][1]})
    leakage = {str(value(item["when"])): number_of(item, "value", path, f"{cell} leakage_power")
               for item in group.get_groups("leakage_power")}
    return {"area": number_of(group, "area", path, cell), "vdd": number_of(library, "nom_voltage", path, "library"),
            "pins": pins + supplies, "functions": functions, "delays": delays, "limits": limits,
            "constraints": constraints, "leakage_nw": leakage,
            "energies_j": {"toggling": toggling * scale, "held": held * scale}}


def settle_times(folder, corner, cell):
    """[ns] at each load of the grid: the time from the clock's 50% until both outputs lie on their rails."""
    path = Path(folder) / corner / f"{cell}.json"
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{shown(path)}: no readable characterisation of {cell} at {corner}: {error}") from None
    values = data.get("settle_ns")
    if (data.get("cell"), data.get("corner")) != (cell, corner) or not isinstance(values, list) \
            or len(values) != len(grid()["loads_pf"]) or not all(isinstance(value, (int, float)) for value in values):
        raise DatasheetError(f"{shown(path)}: no settle time of {cell} at {corner} for every load")
    return values


def gather_register(register, libraries, bench, lef_folder, bench_path, char_folder):
    cell = register.name
    facts = {"cell": cell, "register": register, "corners": {}}
    for corner in CORNERS:
        library, path = libraries[corner]
        facts["corners"][corner] = register_liberty(library, path, register)
        facts["corners"][corner]["settle_ns"] = settle_times(char_folder, corner, cell)
    facts["delays"] = {corner: facts["corners"][corner]["delays"] for corner in CORNERS}
    facts["energies"] = {corner: facts["corners"][corner]["energies_j"] for corner in CORNERS}
    width, height, sites = load_size(lef_folder, cell)
    area = facts["corners"][TYPICAL]["area"]
    if abs(width * height - area) > 1e-3:
        raise DatasheetError(f"{cell}: the LEF gives {width * height:.4f} um2 but the Liberty {area} um2; "
                             f"the views are out of step")
    facts["size"] = (width, height, sites)
    if cell not in bench:
        raise DatasheetError(f"{shown(bench_path)}: no results for {cell}")
    facts["spreads"] = spreads(bench[cell], register.outputs, f"{shown(bench_path)}: {cell}")
    return facts


ENERGY_ROWS = (("toggling", "switch"), ("held", "hold"))


def render_register(facts):
    cell, register, corners = facts["cell"], facts["register"], facts["corners"]
    clock, data, output, output_n = register.clock, register.data, register.output, register.output_n
    typical = corners[TYPICAL]
    slew, load = (grid()[axis][POINT] for axis in ("slews_ns", "loads_pf"))
    point = f"{significant(slew * 1000, AXIS)} ps and a load of {significant(load * 1000, AXIS)} fF"
    both = " and at ".join(corner for corner in CORNERS)
    title = "=" * len(cell)
    lines = [f".. {cell}.rst : written by char/datasheet.py from the Liberty, LEF, characterisation and",
             "   temperature bench results", "", title, cell, title, ""]
    lines += paragraph(f"``{cell}`` is a sense-amplifier flip-flop for the sky130A process. A differential sense "
                       f"stage compares {data} with its complement while {clock} is high and sets an output latch "
                       f"of two cross-coupled NAND gates, so {output} takes the level of {data} at the rising edge "
                       f"of {clock} and {output_n} its complement. While {clock} is low the sense nodes are "
                       f"precharged high and the latch holds.")
    number = iter(range(1, 100))

    # Function
    lines += heading(next(number), "Function")
    lines += paragraph(f"The outputs change only at the rising edge of {clock}, as the table below gives. The "
                       f"circuit does not set a level at power-up, and both Liberty and Verilog take the stored "
                       f"bit as 0 ({output} low, {output_n} high) until the first rising edge of {clock}.")
    lines += simple_table([clock, data, f"{output} after", f"{output_n} after"],
                          [["rise", "0", "0", "1"], ["rise", "1", "1", "0"],
                           ["0, 1 or fall", "any", output, output_n]])

    # Pins
    lines += heading(next(number), "Pins")
    lines += paragraph("The pins are listed below.")
    described = {clock: "clock, data is taken at its rising edge", data: "data"}
    rows = [[pin["name"], pin["direction"], described.get(pin["name"]) or
             (f"``{pin['function']}``" if pin["direction"] == "output" else pin["function"])]
            for pin in typical["pins"]]
    lines += simple_table(["Pin", "Direction", "Function"], rows)

    # Capacitance and limits
    lines += heading(next(number), "Capacitance and limits")
    lines += paragraph(f"The input capacitance below is the capacitance attribute of each input pin, the mean of "
                       f"its rise and fall values, in the Liberty views from {MAKE_LIB.format(corner=both)}.")
    rows = []
    for k, pin in enumerate(typical["pins"][:2]):
        rows.append([pin["name"], *(significant(corners[corner]["pins"][k]["capacitance_pf"] * 1000)
                                    for corner in CORNERS)])
    lines += simple_table(["Pin", *(f"{corner} (fF)" for corner in CORNERS)], rows)
    lines += paragraph("The limits of each output are the max_transition and max_capacitance attributes of its "
                       "Liberty pin, and equal the largest input transition and load of the Liberty tables.")
    rows = [[pin, corner, significant(corners[corner]["limits"][pin]["max_transition_ns"] * 1000),
             significant(corners[corner]["limits"][pin]["max_capacitance_pf"] * 1000)]
            for pin in register.outputs for corner in CORNERS]
    lines += simple_table(["Output", "Corner", "Max transition (ps)", "Max capacitance (fF)"], rows)

    # Area
    width, height, sites = facts["size"]
    lines += heading(next(number), "Area")
    lines += paragraph(f"The size below is that of the {MAKE_LEF}. The width is counted in unithd sites of "
                       f"{SITE_UM} um.")
    lines += simple_table(["Width (um)", "Height (um)", "Area (um2)", "Sites"],
                          [[f"{width:.3f}", f"{height:.3f}", f"{width * height:.4f}", str(sites)]])

    # Leakage
    lines += heading(next(number), "Leakage")
    lines += paragraph(f"The leakage power of each held state of {clock}, {data} and the stored bit is given "
                       f"below, from the leakage_power groups of {MAKE_LIB.format(corner=both)}. Each state is an "
                       f"operating point that starts from the levels a transient into that state left.")
    rows = []
    for state in typical["leakage_nw"]:
        levels = {name.lstrip("!"): "0" if name.startswith("!") else "1" for name in state.split("&")}
        try:
            row = [levels[clock], levels[data], levels[output]]
            row += [significant(corners[corner]["leakage_nw"][state]) for corner in CORNERS]
        except KeyError as error:
            raise DatasheetError(f"{cell}: no leakage state {state} at every corner ({error})") from None
        rows.append(row)
    lines += simple_table([clock, data, output, *(f"{corner} (nW)" for corner in CORNERS)], rows)

    # Clock to output
    delay_section = next(number)
    lines += heading(delay_section, "Clock to output")
    lines += paragraph(f"Delays run from the 50% point of the rising {clock} to the 50% point of the output at a "
                       f"clock transition of {point} on each output, point {POINT + 1} of both Liberty table axes. "
                       f"Note that the second output of the latch to move waits on the first, so its delay "
                       f"grows with the other output's load as well as its own. The delays are read from the rising_edge tables of "
                       f"{MAKE_LIB.format(corner=both)}.")
    rows = [[pin, edge, *(significant(facts["delays"][corner][pin][edge] * 1000) for corner in CORNERS)]
            for pin in register.outputs for edge in EDGES]
    lines += simple_table(["Output", "Edge", *(f"{corner} (ps)" for corner in CORNERS)], rows)

    # Setup and hold
    lines += heading(next(number), "Setup and hold")
    lines += paragraph(f"Setup is the least time from the 50% point of a {data} edge to the 50% point of the rising "
                       f"{clock}, and hold the least time from the clock to the next {data} edge, for which the "
                       f"clock-to-output delay grows by no more than 10%. A negative figure lets the edge come "
                       f"after (setup) or before (hold) the clock. The table gives the Liberty constraint tables of "
                       f"{MAKE_LIB.format(corner=both)} where the clock and data transitions are equal.")
    axis = sorted(typical["constraints"]["setup", "rise"])
    rows = [[kind, f"{data} {edge}", significant(slew * 1000),
             *(significant(corners[corner]["constraints"][kind, edge][slew] * 1000) for corner in CORNERS)]
            for kind in ("setup", "hold") for edge in EDGES for slew in axis]
    lines += simple_table(["Check", "Edge", "Transitions (ps)", *(f"{corner} (ps)" for corner in CORNERS)], rows)

    # Clock high time
    lines += heading(next(number), "Clock high time")
    lines += paragraph(f"The sense nodes release the output latch when {clock} falls, so {clock} must stay high until "
                       f"both outputs have switched. The table gives the time from the 50% point of the rising "
                       f"{clock} until both outputs lie within 5% of their rails, with the same load on both. Each "
                       f"figure is the longer of the two at the fastest and the slowest clock transition of the "
                       f"tables, from {MAKE_CHAR.format(corner=both)}. The Liberty view states no min_pulse_width, so a clock "
                       f"high time below these figures is not flagged by timing analysis.")
    rows = [[significant(load * 1000), *(significant(corners[corner]["settle_ns"][c] * 1000) for corner in CORNERS)]
            for c, load in enumerate(grid()["loads_pf"])]
    lines += simple_table(["Load (fF)", *(f"{corner} (ps)" for corner in CORNERS)], rows)

    # Energy
    lines += heading(next(number), "Energy per clock")
    lines += paragraph(f"The internal energy of one clock cycle excludes the C V^2 that each rising output puts "
                       f"into its load. With {data} held, no output moves and the cycle costs the rise_power plus "
                       f"the fall_power of {clock}. With {data} toggling, every clock stores the other level, so "
                       f"over two cycles each output rises and falls once and {data} rises and falls once. The "
                       f"cycle then costs the {clock} figures, half of the rise_power and fall_power of {output} and "
                       f"{output_n} related to {clock}, and half of the rise_power and fall_power of {data}. Every "
                       f"figure is taken at the point of section {delay_section} from "
                       f"{MAKE_LIB.format(corner=both)}.")
    rows = [[kind, outputs, *(significant(facts["energies"][corner][kind] * 1e15) for corner in CORNERS)]
            for kind, outputs in ENERGY_ROWS]
    lines += simple_table(["Data", "Outputs", *(f"{corner} (fJ)" for corner in CORNERS)], rows)

    # Temperature
    labels = list(facts["spreads"])
    supplies = " and ".join(f"the {process} models at {vdd:.2f} V" for process, vdd in SUPPLIES)
    lines += heading(next(number), "Temperature")
    lines += paragraph(f"The {TEMP_BENCH} repeats the delays of section {delay_section} at {COLD:g}, {ROOM:g} and "
                       f"{HOT:g} C, with {supplies}. The spread is (d({HOT:g} C) - d({COLD:g} C)) / d({ROOM:g} C), "
                       f"so a positive figure is a delay that grows with temperature.")
    rows = [[pin, edge, *(f"{facts['spreads'][label][pin][edge]:+.2f}" for label in labels)]
            for pin in register.outputs for edge in EDGES]
    lines += simple_table(["Output", "Edge", *(f"{label} (%)" for label in labels)], rows)
    return "\n".join(lines).rstrip("\n") + "\n"


def check_register(text, facts):
    """Raise DatasheetError unless the clock-to-output and energy tables give the Liberty figures."""
    check_figures(text, "Clock to output", ["Output", "Edge"], "ps",
                  {corner: {(pin, edge): ns * 1000 for pin, edges in by_pin.items() for edge, ns in edges.items()}
                   for corner, by_pin in facts["delays"].items()})
    check_figures(text, "Energy per clock", ["Data", "Outputs"], "fJ",
                  {corner: {(kind, outputs): by_kind[kind] * 1e15 for kind, outputs in ENERGY_ROWS}
                   for corner, by_kind in facts["energies"].items()})


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def write(facts, folder):
    path = Path(folder) / f"{facts['cell']}.rst"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render_register(facts) if "register" in facts else render(facts))
    try:
        if "register" in facts:
            check_register(path.read_text(), facts)
        else:
            check_delays(path.read_text(), facts["delays"])
            check_energies(path.read_text(), facts["logic"], facts["energies"])
    except DatasheetError as error:
        path.unlink()
        raise DatasheetError(f"{shown(path)}: {error}; the file is removed") from None
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet of every cell.")
    parser.add_argument("--lib", default=ROOT / "lib", type=Path, help="Liberty folder (default lib)")
    parser.add_argument("--lef", default=ROOT / "lef", type=Path, help="LEF folder (default lef)")
    parser.add_argument("--char", default=ROOT / "build" / "char", type=Path, help="default build/char")
    parser.add_argument("--bench", default=ROOT / "build" / "bench" / "temperature.json", type=Path,
                        help="temperature bench results (default build/bench/temperature.json)")
    parser.add_argument("--out", default=ROOT / "build" / "datasheets", type=Path, help="default build/datasheets")
    args = parser.parse_args(argv)
    try:
        library, registers = load_library(), load_registers()
        libraries = {corner: load_liberty(args.lib, corner) for corner in CORNERS}
        bench = load_bench(args.bench)
    except (DatasheetError, LogicError, RegisterError) as error:
        sys.exit(f"datasheet: {error}")

    # Every cell is tried, so one stale input does not hide the others
    failures = []
    for cell, logic in library.items():
        try:
            facts = gather(cell, logic, libraries, bench, args.lef, args.char, args.bench)
            print(f"wrote {shown(write(facts, args.out))} and read its delays and energies back")
        except DatasheetError as error:
            failures.append(f"{cell}: {error}")
    for cell, register in registers.items():
        try:
            facts = gather_register(register, libraries, bench, args.lef, args.bench, args.char)
            print(f"wrote {shown(write(facts, args.out))} and read its delays and energies back")
        except DatasheetError as error:
            failures.append(f"{cell}: {error}")
    if failures:
        sys.exit("datasheet: " + "\ndatasheet: ".join(failures))


if __name__ == "__main__":
    main()
