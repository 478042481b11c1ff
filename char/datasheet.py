#==============================================================================
# datasheet.py : one-page datasheet of each cell
#==============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))
from characterise import grid
from lef import LefError, cell_size
from logic import LogicError, load_library
from temperature import EDGES, POINT, SUPPLIES, TEMPS, condition_name

CORNERS  = ("tt_027C_1v80", "ss_125C_1v60")
TYPICAL  = CORNERS[0]
SITE_UM  = 0.46
DECIMALS = 4            # of the delays in ns, and so of the read-back tolerance
COLD, ROOM, HOT = TEMPS
WIDTH    = 100          # of a paragraph line, which never breaks before a unit
UNITS    = {"C", "V", "um", "um2", "ns", "pF", "fF", "nA", "%"}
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
        return parse_liberty(path.read_text()), path
    except Exception as error:
        raise DatasheetError(f"{shown(path)}: cannot parse: {error}") from None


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
    return numbers(rows[POINT], path, where)[POINT]


def liberty_cell(library, path, cell, logic):
    group = one_group(library, "cell", cell, path)
    pins, delays, functions = [], {}, {}
    for pin in [rail for true in logic.inputs for rail in (true, true + "_N")]:
        item = one_group(group, "pin", pin, path)
        if value(item["direction"]) != "input" or item["capacitance"] is None:
            raise DatasheetError(f"{shown(path)}: {cell} pin {pin} is not an input with a capacitance")
        pins.append({"name": pin, "direction": "input", "capacitance_pf": float(item["capacitance"])})

    # Slowest arc to each output edge
    for output in logic.outputs:
        item = one_group(group, "pin", output, path)
        if value(item["direction"]) != "output" or item["function"] is None:
            raise DatasheetError(f"{shown(path)}: {cell} pin {output} is not an output with a function")
        functions[output] = str(value(item["function"]))
        pins.append({"name": output, "direction": "output", "function": functions[output]})
        arcs = item.get_groups("timing")
        if not arcs:
            raise DatasheetError(f"{shown(path)}: {cell} pin {output} has no timing groups")
        delays[output] = {}
        for edge in EDGES:
            found = []
            for arc in arcs:
                where = f"{cell} {output} {edge} from {value(arc['related_pin'])}"
                tables = arc.get_groups(f"cell_{edge}")
                if len(tables) != 1:
                    raise DatasheetError(f"{shown(path)}: {where}: {len(tables)} cell_{edge} tables")
                found.append(table_point(tables[0], path, where))
            delays[output][edge] = max(found)

    supplies = []
    for item in group.get_groups("pg_pin"):
        kind = str(value(item["pg_type"]))
        if kind not in SUPPLY_PINS:
            raise DatasheetError(f"{shown(path)}: {cell} pg_pin {value(item.args[0])} has the type {kind}")
        supplies.append({"name": str(value(item.args[0])), "direction": SUPPLY_PINS[kind][0],
                         "function": SUPPLY_PINS[kind][1]})
    return {"area": float(group["area"]), "vdd": float(library["nom_voltage"]), "pins": pins + supplies,
            "functions": functions, "delays": delays}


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
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > WIDTH and word.rstrip(".,") not in UNITS:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    return lines + [line, ""]


def significant(number, digits=3):
    text = f"{number:.{digits}g}"
    return f"{float(text):f}".rstrip("0").rstrip(".") if "e" in text else text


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
    both = " and at ".join(corner for corner in CORNERS)
    title = "=" * len(cell)
    lines = [f".. {cell}.rst : written by char/datasheet.py from the Liberty, LEF, characterisation and",
             "   temperature bench results", "", title, cell, title, ""]
    lines += introduction(cell, logic)

    # Function
    lines += heading(1, "Function")
    lines += paragraph(f"The two rails of every input pair must be opposite, and a state with both rails at one "
                       f"level is illegal. The table gives each output rail in the true inputs, and in both rails "
                       f"of every pair as the Liberty view from {MAKE_LIB.format(corner=TYPICAL)} writes it.")
    rows = []
    for output in logic.outputs:
        plain = logic.function if output == logic.output else complement(logic.function)
        rows.append([output, f"``{plain}``", f"``{typical['functions'][output]}``"])
    lines += simple_table(["Output", "Function", "Liberty function"], rows)

    # Pins
    lines += heading(2, "Pins")
    lines += paragraph(f"The pins are listed below. Input capacitance is the mean of the rise and fall values "
                       f"from {MAKE_LIB.format(corner=TYPICAL)}.")
    rows = []
    for pin in typical["pins"]:
        described = f"{pin['capacitance_pf'] * 1000:.3f}" if "capacitance_pf" in pin else pin["function"]
        if pin["direction"] == "output":
            described = f"``{described}``"
        rows.append([pin["name"], pin["direction"], described])
    lines += simple_table(["Pin", "Direction", "Function or capacitance (fF)"], rows)

    # Area
    width, height, sites = facts["size"]
    lines += heading(3, "Area")
    lines += paragraph(f"The size below is that of the {MAKE_LEF}. The width is counted in unithd sites of "
                       f"{SITE_UM} um.")
    lines += simple_table(["Width (um)", "Height (um)", "Area (um2)", "Sites"],
                          [[f"{width:.3f}", f"{height:.3f}", f"{width * height:.4f}", str(sites)]])

    # Output levels
    lines += heading(4, "Output swing")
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
    lines += heading(5, "Static current")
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
    lines += heading(6, "Delay")
    lines += paragraph(f"Delays run from the 50% point of the input to the 50% point of the output at an input "
                       f"transition of {slew} ns and a load of {load} pF on each output rail, point {POINT + 1} "
                       f"of both Liberty table axes. Each is the largest over the arcs to that output, from the "
                       f"Liberty tables of {MAKE_LIB.format(corner=both)}.")
    rows = [[output, edge, *(f"{facts['delays'][corner][output][edge]:.{DECIMALS}f}" for corner in CORNERS)]
            for output in logic.outputs for edge in EDGES]
    lines += simple_table(["Output", "Edge", *(f"{corner} (ns)" for corner in CORNERS)], rows)

    # Temperature
    labels = list(facts["spreads"])
    supplies = " and ".join(f"the {process} models at {vdd:.2f} V" for process, vdd in SUPPLIES)
    lines += heading(7, "Temperature")
    lines += paragraph(f"The {TEMP_BENCH} repeats the delays of section 6 at {COLD:g}, {ROOM:g} and {HOT:g} C, "
                       f"with {supplies}. The spread is (d({HOT:g} C) - d({COLD:g} C)) / d({ROOM:g} C), so a "
                       f"positive figure is a delay that grows with temperature.")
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


def check_delays(text, delays):
    """Raise DatasheetError unless the delay table of text gives exactly the Liberty delays {corner: {output: {edge: ns}}}."""
    header, rows = section_table(text, "Delay")
    corners = list(delays)
    if header != ["Output", "Edge", *(f"{corner} (ns)" for corner in corners)]:
        raise DatasheetError(f"the delay table has the header {header}")
    expected = {(output, edge) for corner in corners for output in delays[corner] for edge in delays[corner][output]}
    seen = set()
    for row in rows:
        if len(row) != len(header) or (row[0], row[1]) not in expected or (row[0], row[1]) in seen:
            raise DatasheetError(f"the delay table has the row {row}")
        seen.add((row[0], row[1]))
        for corner, cell_text in zip(corners, row[2:]):
            try:
                read = float(cell_text)
            except ValueError:
                raise DatasheetError(f"the delay of {row[0]} {row[1]} at {corner} reads {cell_text!r}") from None
            target = delays[corner][row[0]][row[1]]
            if abs(read - target) > 0.5 * 10 ** -DECIMALS + 1e-12:
                raise DatasheetError(f"the delay of {row[0]} {row[1]} at {corner} reads {cell_text} ns, "
                                     f"but the Liberty gives {target} ns")
    if seen != expected:
        missing = sorted(expected - seen)
        raise DatasheetError(f"the delay table lacks {' '.join(missing[0])}")


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def write(facts, folder):
    path = Path(folder) / f"{facts['cell']}.rst"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(facts))
    try:
        check_delays(path.read_text(), facts["delays"])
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
        library = load_library()
        libraries = {corner: load_liberty(args.lib, corner) for corner in CORNERS}
        bench = load_bench(args.bench)
    except (DatasheetError, LogicError) as error:
        sys.exit(f"datasheet: {error}")

    # Every cell is tried, so one stale input does not hide the others
    failures = []
    for cell, logic in library.items():
        try:
            facts = gather(cell, logic, libraries, bench, args.lef, args.char, args.bench)
            print(f"wrote {shown(write(facts, args.out))} and read its delays back")
        except DatasheetError as error:
            failures.append(f"{cell}: {error}")
    if failures:
        sys.exit("datasheet: " + "\ndatasheet: ".join(failures))


if __name__ == "__main__":
    main()
