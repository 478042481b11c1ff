#==============================================================================
# write_liberty.py : Liberty writer and read-back
#==============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import jinja2
import numpy
from liberty.parser import parse_liberty

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent


sys.path.insert(0, str(HERE))
from characterise import LIMITS, CharError, load_corners
from lef import LefError, cell_size
from logic import LogicError, load_library
import kit_liberty
from register import RegisterError, load_registers

TEMPLATES       = HERE / "templates"
DIGITS          = 7
MAX_TRANSITION  = 1.5       # ns
MAX_CAPACITANCE = 0.1       # pF
TIMING_TABLES   = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES    = ("rise_power", "fall_power")
EDGES           = ("rise", "fall")

# Fixed text of the template, read back with the rest
HEADER = {
    "delay_model":                   "table_lookup",
    "time_unit":                     "1ns",
    "voltage_unit":                  "1V",
    "current_unit":                  "1mA",
    "leakage_power_unit":            "1nW",
    "pulling_resistance_unit":       "1kohm",
    "input_threshold_pct_rise":      50,
    "input_threshold_pct_fall":      50,
    "output_threshold_pct_rise":     50,
    "output_threshold_pct_fall":     50,
    "slew_lower_threshold_pct_rise": 20,
    "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80,
    "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library":      1,
}
TABLE_TEMPLATES = (
    ("lu_table_template",  "del_1_7_7",       {"variable_1": "input_net_transition",
                                               "variable_2": "total_output_net_capacitance"}),
    ("power_lut_template", "power_outputs_1", {"variable_1": "input_transition_time",
                                               "variable_2": "total_output_net_capacitance"}),
)
REGISTER_TEMPLATES = (
    ("lu_table_template",  "vio_3_3_1",      {"variable_1": "related_pin_transition",
                                              "variable_2": "constrained_pin_transition"}),
    ("power_lut_template", "power_inputs_1", {"variable_1": "input_transition_time"}),
)
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_KINDS  = ("setup", "hold")
PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}


class LibertyError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Numbers
#------------------------------------------------------------------------------

def rounded(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{value!r} is not a finite number")
    return float(f"{value:.{DIGITS}g}")


def number(value):
    """The shortest positional text that reads back as exactly this float."""
    return numpy.format_float_positional(value, unique=True, trim="-")


def row(values):
    return ", ".join(number(value) for value in values)


#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

def load_corner(name, limits=LIMITS):
    try:
        corners = load_corners(limits)
    except CharError as error:
        raise LibertyError(str(error)) from None
    if name not in corners:
        raise LibertyError(f"no corner {name} in {limits}")
    return corners[name]


def load_characterisation(folder, corner, cell):
    path = Path(folder) / corner / f"{cell}.json"
    if not path.is_file():
        raise LibertyError(f"{path}: no characterisation of {cell} at {corner}; "
                           f"run char/characterise.py {cell} {corner}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not readable as JSON: {error}") from None
    missing = [key for key in ("cell", "corner", "vdd", "temp", "slews_ns", "loads_pf", "events", "leakage_nw",
                               "capacitance_pf") if key not in data]
    if missing:
        raise LibertyError(f"{path}: no {', '.join(missing)}")
    if (data["cell"], data["corner"]) != (cell, corner):
        raise LibertyError(f"{path}: holds {data['cell']} at {data['corner']}")
    return data


def load_register_characterisation(folder, corner, cell):
    path = Path(folder) / corner / f"{cell}.json"
    if not path.is_file():
        raise LibertyError(f"{path}: no characterisation of {cell} at {corner}; "
                           f"run char/register.py {cell} {corner}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not readable as JSON: {error}") from None
    missing = [key for key in ("cell", "corner", "vdd", "temp", "slews_ns", "loads_pf", "clock", "data", "functions",
                               "constraint_ns", "arcs", "constraints", "leakage_nw", "capacitance_pf",
                               "input_energy_pj") if key not in data]
    if missing:
        raise LibertyError(f"{path}: no {', '.join(missing)}")
    if (data["cell"], data["corner"]) != (cell, corner):
        raise LibertyError(f"{path}: holds {data['cell']} at {data['corner']}")
    return data


def load_area(folder, cell):
    try:
        width, height = cell_size(Path(folder) / f"{cell}.lef", cell)
    except LefError as error:
        raise LibertyError(str(error)) from None
    return width * height


#------------------------------------------------------------------------------
# Arcs
#------------------------------------------------------------------------------

def pair_of(rail, inputs):
    """(true rail of the pair, whether rail is that true rail)."""
    if rail in inputs:
        return rail, True
    if rail.endswith("_N") and rail[:-2] in inputs:
        return rail[:-2], False
    raise LibertyError(f"{rail} is no rail of the inputs {', '.join(inputs)}")


def rail_rises(event, rail, inputs):
    return pair_of(rail, inputs)[1] == (event["edge"] == "rise")


def candidates(events, rail, inputs, output, edge):
    pair = pair_of(rail, inputs)[0]
    return [event for event in events if event["pin"] == pair and event["outputs"][output] == edge]


def timing_sense(events, rail, inputs, output):
    found = candidates(events, rail, inputs, output, "rise") + candidates(events, rail, inputs, output, "fall")
    if not found:
        raise LibertyError(f"no event of {rail} moves {output}")
    together = {rail_rises(event, rail, inputs) == (event["outputs"][output] == "rise") for event in found}
    if together == {True}:
        return "positive_unate"
    if together == {False}:
        return "negative_unate"
    return "non_unate"


def slowest(found, output, s, l):
    # Ties keep the earlier event
    chosen = found[0]
    for event in found[1:]:
        if event["delay_ns"][output][s][l] > chosen["delay_ns"][output][s][l]:
            chosen = event
    return chosen


def arc(events, rail, inputs, output, size, groups):
    """Timing and power of one output from one input rail; groups is the number of output groups that name
    this rail and share each event's internal energy."""
    tables = {kind: [[None] * size[1] for _ in range(size[0])] for kind in TIMING_TABLES + POWER_TABLES}
    for edge in EDGES:
        found = candidates(events, rail, inputs, output, edge)
        if not found:
            raise LibertyError(f"no event of {rail} makes {output} {edge}")
        for s in range(size[0]):
            for l in range(size[1]):
                try:
                    event = slowest(found, output, s, l)
                    tables[f"cell_{edge}"][s][l] = rounded(event["delay_ns"][output][s][l])
                    tables[f"{edge}_transition"][s][l] = rounded(event["transition_ns"][output][s][l])
                    tables[f"{edge}_power"][s][l] = rounded(event["energy_pj"][s][l] / groups)
                except (LibertyError, TypeError) as error:
                    raise LibertyError(f"{output} {edge} from {rail}, slew {s + 1}, load {l + 1}: {error}") from None
    return {"related_pin": rail, "timing_sense": timing_sense(events, rail, inputs, output),
            "timing": {kind: tables[kind] for kind in TIMING_TABLES},
            "power": {kind: tables[kind] for kind in POWER_TABLES}}


#------------------------------------------------------------------------------
# Model
#------------------------------------------------------------------------------

def when(state, inputs):
    return "&".join(("" if state[pin] else "!") + pin for true in inputs for pin in (true, true + "_N"))


def check_shape(data, size):
    for event in data["events"]:
        tables = [event["energy_pj"], *event["delay_ns"].values(), *event["transition_ns"].values()]
        for table in tables:
            if len(table) != size[0] or any(len(line) != size[1] for line in table):
                raise LibertyError(f"{data['cell']}: an event of {event['pin']} has a table that is not "
                                   f"{size[0]}x{size[1]}")


def cell_model(logic, data, area):
    name, inputs = data["cell"], logic.inputs
    rails = [pin for true in inputs for pin in (true, true + "_N")]
    size = (len(data["slews_ns"]), len(data["loads_pf"]))
    try:
        check_shape(data, size)

        # Leakage of every legal state
        states = []
        for state in logic.states():
            values = [entry["value"] for entry in data["leakage_nw"] if entry["state"] == state]
            if len(values) != 1:
                raise LibertyError(f"{len(values)} leakage values for {when(state, inputs)}")
            states.append({"when": when(state, inputs), "value": values[0]})
        leakage = rounded(sum(state["value"] for state in states) / len(states))
        states = [{"when": state["when"], "value": rounded(state["value"])} for state in states]

        # Input pins
        pins = []
        for pin in rails:
            both = data["capacitance_pf"].get(pin)
            if not both or set(both) != set(EDGES):
                raise LibertyError(f"no rise and fall capacitance of {pin}")
            pins.append({"name": pin, "capacitance": rounded((both["rise"] + both["fall"]) / 2),
                         "rise_capacitance": rounded(both["rise"]), "fall_capacitance": rounded(both["fall"])})

        # Output pins, each event's energy shared by every output
        axes = {"index_1": [rounded(value) for value in data["slews_ns"]],
                "index_2": [rounded(value) for value in data["loads_pf"]]}
        functions = logic.rails()
        outputs = []
        for output, function in functions.items():
            arcs = [axes | arc(data["events"], rail, inputs, output, size, len(functions)) for rail in rails]
            outputs.append({"name": output, "function": function, "arcs": arcs})
    except (KeyError, TypeError, IndexError) as error:
        raise LibertyError(f"{name}: the characterisation lacks {error}") from None
    except LibertyError as error:
        raise LibertyError(f"{name}: {error}") from None
    return {"name": name, "area": rounded(area), "leakage": leakage, "states": states, "inputs": pins,
            "outputs": outputs}


#------------------------------------------------------------------------------
# Registers
#------------------------------------------------------------------------------

def register_when(state, register):
    """A held state of clock, data and stored bit, naming both outputs."""
    levels = {register.clock: state[register.clock], register.data: state[register.data],
              register.output: state["Q"], register.output_n: 1 - state["Q"]}
    return "&".join(("" if level else "!") + pin for pin, level in levels.items())


def grid_table(values, size, what):
    if len(values) != size[0] or any(len(line) != size[1] for line in values):
        raise LibertyError(f"{what} is not {size[0]}x{size[1]}")
    try:
        return [[rounded(value) for value in line] for line in values]
    except LibertyError as error:
        raise LibertyError(f"{what}: {error}") from None


def input_pin(data, pin, slews):
    both = data["capacitance_pf"].get(pin)
    if not both or set(both) != set(EDGES):
        raise LibertyError(f"no rise and fall capacitance of {pin}")
    power = {}
    for edge in EDGES:
        values = data["input_energy_pj"].get(f"{pin}/{edge}")
        if not values or len(values) != len(slews):
            raise LibertyError(f"no {edge} energy of {pin} at every slew")
        power[f"{edge}_power"] = [[rounded(value) for value in values]]
    return {"name": pin, "capacitance": rounded((both["rise"] + both["fall"]) / 2),
            "rise_capacitance": rounded(both["rise"]), "fall_capacitance": rounded(both["fall"]),
            "index_1": slews, "power": power}


def register_model(register, data, area):
    """The Liberty of one flip-flop; each clock arc's power leaves out the clock pin's own energy, which
    the clock pin carries."""
    name = data["cell"]
    try:
        functions = {register.output: "IQ", register.output_n: "IQ_N"}
        if data["functions"] != functions or (data["clock"], data["data"]) != (register.clock, register.data):
            raise LibertyError(f"the characterisation is of {data['functions']} clocked by {data['clock']}, "
                               f"not of the register in the cell table")
        slews = [rounded(value) for value in data["slews_ns"]]
        loads = data["loads_pf"]
        if loads[register.output] != loads[register.output_n]:
            raise LibertyError("the two outputs have different load axes")
        axes = {"index_1": slews, "index_2": [rounded(value) for value in loads[register.output]]}
        size = (len(axes["index_1"]), len(axes["index_2"]))

        # Leakage of every held state
        states = []
        for clock, level, stored in ((c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)):
            state = {register.clock: clock, register.data: level, "Q": stored}
            values = [entry["value"] for entry in data["leakage_nw"] if entry["state"] == state]
            if len(values) != 1:
                raise LibertyError(f"{len(values)} leakage values for {register_when(state, register)}")
            states.append({"when": register_when(state, register), "value": values[0]})
        leakage = rounded(sum(state["value"] for state in states) / len(states))
        states = [{"when": state["when"], "value": rounded(state["value"])} for state in states]

        # Clock and data pins
        clock = input_pin(data, register.clock, slews)
        pin = input_pin(data, register.data, slews)
        constraint = {"index_1": [rounded(value) for value in data["constraint_ns"]]}
        constraint["index_2"] = constraint["index_1"]
        square = (len(constraint["index_1"]),) * 2
        pin["constraints"] = []
        for kind in CONSTRAINT_KINDS:
            tables = {}
            for edge in EDGES:
                found = [entry for entry in data["constraints"] if (entry["kind"], entry["edge"]) == (kind, edge)
                         and (entry["pin"], entry["related_pin"]) == (register.data, register.clock)]
                if len(found) != 1:
                    raise LibertyError(f"{len(found)} {kind} tables of {register.data} {edge}")
                tables[f"{edge}_constraint"] = grid_table(found[0]["values_ns"], square, f"{kind} {edge}")
            pin["constraints"].append(constraint | {"timing_type": f"{kind}_rising", "tables": tables})

        # Outputs, one rising_edge arc each
        outputs = []
        for output, function in functions.items():
            arcs = {arc["edge"]: arc for arc in data["arcs"]
                    if arc["output"] == output and arc["related_pin"] == register.clock}
            if set(arcs) != set(EDGES):
                raise LibertyError(f"the arc {register.clock} to {output} lacks an edge")
            timing, power = {}, {}
            for edge in EDGES:
                where = f"{output} {edge} from {register.clock}"
                timing[f"cell_{edge}"] = grid_table(arcs[edge]["delay_ns"], size, f"{where} delay")
                timing[f"{edge}_transition"] = grid_table(arcs[edge]["transition_ns"], size, f"{where} transition")
                power[f"{edge}_power"] = grid_table(kit_liberty.output_energy(data, arcs[edge]), size,
                                                    f"{where} energy")
            outputs.append({"name": output, "function": function, "related_pin": register.clock,
                            "timing": timing, "power": power} | axes)
    except (KeyError, TypeError, IndexError, AttributeError) as error:
        raise LibertyError(f"{name}: the characterisation lacks {error}") from None
    except LibertyError as error:
        raise LibertyError(f"{name}: {error}") from None
    return {"name": name, "area": rounded(area), "leakage": leakage, "states": states,
            "ff": {"clocked_on": register.clock, "next_state": register.data},
            "clock": clock, "data": pin, "outputs": outputs}


def library_model(corner, cells, registers=()):
    """cells: [(CellLogic, characterisation, area in um2)]; registers: [(Register, characterisation, area)]."""
    for logic, data, area in [*cells, *registers]:
        if not math.isclose(data["vdd"], corner.vdd) or not math.isclose(data["temp"], corner.temp):
            raise LibertyError(f"{data['cell']}: characterised at {data['vdd']} V and {data['temp']} C, "
                               f"but {corner.name} is at {corner.vdd} V and {corner.temp} C")
    vdd = rounded(corner.vdd)
    return {"name": f"oprix_dcvsl__{corner.name}",
            "corner": {"name": corner.name, "process": 1.0, "temperature": rounded(corner.temp), "voltage": vdd},
            "voltages": {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0},
            "max_transition": MAX_TRANSITION, "max_capacitance": MAX_CAPACITANCE,
            "cells": [cell_model(logic, data, area) for logic, data, area in cells],
            "registers": [register_model(register, data, area) for register, data, area in registers]}


#------------------------------------------------------------------------------
# Writing
#------------------------------------------------------------------------------

def render(model):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    environment.filters["number"] = number
    environment.filters["row"] = row
    template = environment.get_template("library.lib.j2")
    return template.render(model, timing_tables=TIMING_TABLES, power_tables=POWER_TABLES,
                           constraint_tables=CONSTRAINT_TABLES)


def write(model, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(model))
    try:
        check(path, model)
    except Exception:
        path.unlink()
        raise


#------------------------------------------------------------------------------
# Read-back
#------------------------------------------------------------------------------

class Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, where, text):
        raise LibertyError(f"{self.path}: {' / '.join(where)}: {text}")

    def one(self, group, kind, where, argument=None):
        found = group.get_groups(kind, argument)
        label = f"{kind} ({argument})" if argument is not None else kind
        if len(found) != 1:
            self.fail(where, f"{len(found)} {label} groups where one was written")
        return found[0]

    def attribute(self, group, name, where):
        values = group.get_attributes(name)
        if len(values) != 1:
            self.fail(where, f"{len(values)} {name} attributes where one was written")
        return values[0]

    def text(self, group, name, where, expected):
        value = self.attribute(group, name, where)
        value = getattr(value, "value", value)
        if value != expected:
            self.fail(where, f"{name} wrote {expected!r}, read {value!r}")

    def number(self, group, name, where, expected):
        value = self.attribute(group, name, where)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(where, f"{name} wrote {number(expected)}, read {value} (not a number)")
        if float(value) != expected:
            self.fail(where, f"{name} wrote {number(expected)}, read {value!r}")

    def numbers(self, text, where, name):
        values = []
        for word in text.split(","):
            try:
                values.append(float(word.strip()))
            except ValueError:
                self.fail(where, f"{name} holds {word.strip()!r}, not a number")
        return values

    def table(self, parent, kind, template, where, axes, expected, indexes=("index_1", "index_2")):
        group = self.one(parent, kind, where)
        where = where + [kind]
        if group.args != [template]:
            self.fail(where, f"template wrote {template!r}, read {group.args!r}")
        for index in indexes:
            lines = self.attribute(group, index, where)
            if len(lines) != 1:
                self.fail(where, f"{index} has {len(lines)} strings where one was written")
            read = self.numbers(getattr(lines[0], "value", str(lines[0])), where, index)
            if read != axes[index]:
                self.fail(where, f"{index} wrote {row(axes[index])}, read {row(read)}")
        lines = self.attribute(group, "values", where)
        if len(lines) != len(expected):
            self.fail(where, f"values has {len(lines)} rows where {len(expected)} were written")
        for s, (line, wrote) in enumerate(zip(lines, expected)):
            read = self.numbers(getattr(line, "value", str(line)), where, f"values row {s + 1}")
            if len(read) != len(wrote):
                self.fail(where, f"values row {s + 1} has {len(read)} entries where {len(wrote)} were written")
            for l, (value, target) in enumerate(zip(read, wrote)):
                if value != target:
                    self.fail(where, f"values row {s + 1} column {l + 1} wrote {number(target)}, read {number(value)}")

    def names(self, group, kind, where, expected):
        read = [str(getattr(child.args[0], "value", child.args[0])) if child.args else "" for child in
                group.get_groups(kind)]
        if sorted(read) != sorted(expected):
            self.fail(where, f"{kind} groups wrote {', '.join(expected)}, read {', '.join(read)}")


def check(path, expected):
    """Read the written file back and compare it with the model it was rendered from; LibertyError on any difference."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path}: cannot parse: {error}") from None
    reader = Reader(path)
    check_header(reader, library, expected)
    registers = expected.get("registers", [])
    reader.names(library, "cell", [f"library {expected['name']}"],
                 [cell["name"] for cell in expected["cells"] + registers])
    for cell in expected["cells"]:
        check_cell(reader, library, cell, expected)
    for cell in registers:
        check_register(reader, library, cell, expected)


def check_header(reader, library, expected):
    where = [f"library {expected['name']}"]
    if library.group_name != "library" or library.args != [expected["name"]]:
        reader.fail(where, f"top group is {library.group_name} {library.args!r}")
    for name, value in HEADER.items():
        if isinstance(value, str):
            reader.text(library, name, where, value)
        else:
            reader.number(library, name, where, value)
    for name, values in (("technology", ["cmos"]), ("capacitive_load_unit", [1, "pf"])):
        read = [getattr(value, "value", value) for value in reader.attribute(library, name, where)]
        if read != values:
            reader.fail(where, f"{name} wrote {values!r}, read {read!r}")
    templates = TABLE_TEMPLATES + (REGISTER_TEMPLATES if expected.get("registers") else ())
    for kind, name, variables in templates:
        group = reader.one(library, kind, where, name)
        for variable, value in variables.items():
            reader.text(group, variable, where + [f"{kind} ({name})"], value)

    # Corner
    corner = expected["corner"]
    for name, key in (("nom_process", "process"), ("nom_temperature", "temperature"), ("nom_voltage", "voltage")):
        reader.number(library, name, where, corner[key])
    reader.text(library, "default_operating_conditions", where, corner["name"])
    reader.number(library, "default_max_transition", where, expected["max_transition"])
    conditions = reader.one(library, "operating_conditions", where, corner["name"])
    for key in ("process", "temperature", "voltage"):
        reader.number(conditions, key, where + [f"operating_conditions ({corner['name']})"], corner[key])

    # Supplies
    maps = {}
    for value in library.get_attributes("voltage_map"):
        name = str(getattr(value[0], "value", value[0])) if value else ""
        if len(value) != 2 or name in maps:
            reader.fail(where, f"voltage_map {value!r}")
        maps[name] = value[1]
    if set(maps) != set(expected["voltages"]):
        reader.fail(where, f"voltage_map names wrote {', '.join(expected['voltages'])}, read {', '.join(maps)}")
    for supply, volts in expected["voltages"].items():
        read = maps[supply]
        if isinstance(read, bool) or not isinstance(read, (int, float)) or read != volts:
            reader.fail(where, f"voltage_map {supply} wrote {number(volts)}, read {read!r}")


def check_cell(reader, library, cell, expected):
    group = reader.one(library, "cell", [f"library {expected['name']}"], cell["name"])
    where = [f"cell {cell['name']}"]
    reader.number(group, "area", where, cell["area"])
    reader.number(group, "cell_leakage_power", where, cell["leakage"])

    # Leakage by state
    leakage = group.get_groups("leakage_power")
    if len(leakage) != len(cell["states"]):
        reader.fail(where, f"{len(leakage)} leakage_power groups where {len(cell['states'])} were written")
    for state in cell["states"]:
        found = [item for item in leakage if getattr(item.get("when"), "value", None) == state["when"]]
        if len(found) != 1:
            reader.fail(where, f"{len(found)} leakage_power groups when {state['when']} where one was written")
        reader.number(found[0], "value", where + [f"leakage_power when {state['when']}"], state["value"])

    # Supply pins
    reader.names(group, "pg_pin", where, list(PG_PINS))
    for name, kind in PG_PINS.items():
        item = reader.one(group, "pg_pin", where, name)
        reader.text(item, "pg_type", where + [f"pg_pin {name}"], kind)
        reader.text(item, "voltage_name", where + [f"pg_pin {name}"], name)

    # Input pins
    reader.names(group, "pin", where, [pin["name"] for pin in cell["inputs"] + cell["outputs"]])
    for pin in cell["inputs"]:
        place = where + [f"pin {pin['name']}"]
        item = reader.one(group, "pin", where, pin["name"])
        check_pin(reader, item, place, "input", expected)
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            reader.number(item, name, place, pin[name])

    # Output pins and arcs
    for pin in cell["outputs"]:
        place = where + [f"pin {pin['name']}"]
        item = reader.one(group, "pin", where, pin["name"])
        check_pin(reader, item, place, "output", expected)
        reader.text(item, "function", place, pin["function"])
        reader.number(item, "max_capacitance", place, expected["max_capacitance"])
        for kind, tables, template, key in (("timing", TIMING_TABLES, "del_1_7_7", "timing"),
                                            ("internal_power", POWER_TABLES, "power_outputs_1", "power")):
            groups = item.get_groups(kind)
            if len(groups) != len(pin["arcs"]):
                reader.fail(place, f"{len(groups)} {kind} groups where {len(pin['arcs'])} were written")
            for written in pin["arcs"]:
                related = written["related_pin"]
                found = [one for one in groups if getattr(one.get("related_pin"), "value", None) == related]
                if len(found) != 1:
                    reader.fail(place, f"{len(found)} {kind} groups related to {related} where one was written")
                arc_place = place + [f"{kind} (related_pin {related})"]
                if kind == "timing":
                    reader.text(found[0], "timing_type", arc_place, "combinational")
                    reader.text(found[0], "timing_sense", arc_place, written["timing_sense"])
                for table in tables:
                    reader.table(found[0], table, template, arc_place, written, written[key][table])


def check_register(reader, library, cell, expected):
    group = reader.one(library, "cell", [f"library {expected['name']}"], cell["name"])
    where = [f"cell {cell['name']}"]
    reader.number(group, "area", where, cell["area"])
    reader.number(group, "cell_leakage_power", where, cell["leakage"])

    # Leakage by state and supply pins
    leakage = group.get_groups("leakage_power")
    if len(leakage) != len(cell["states"]):
        reader.fail(where, f"{len(leakage)} leakage_power groups where {len(cell['states'])} were written")
    for state in cell["states"]:
        found = [item for item in leakage if getattr(item.get("when"), "value", None) == state["when"]]
        if len(found) != 1:
            reader.fail(where, f"{len(found)} leakage_power groups when {state['when']} where one was written")
        reader.number(found[0], "value", where + [f"leakage_power when {state['when']}"], state["value"])
    reader.names(group, "pg_pin", where, list(PG_PINS))
    for name, kind in PG_PINS.items():
        item = reader.one(group, "pg_pin", where, name)
        reader.text(item, "pg_type", where + [f"pg_pin {name}"], kind)
        reader.text(item, "voltage_name", where + [f"pg_pin {name}"], name)

    # Storage
    ff = reader.one(group, "ff", where)
    read = [str(getattr(name, "value", name)) for name in ff.args]
    if read != ["IQ", "IQ_N"]:
        reader.fail(where, f"ff names wrote IQ, IQ_N, read {', '.join(read)}")
    for name, text in cell["ff"].items():
        reader.text(ff, name, where + ["ff"], text)

    # Clock and data pins
    clock, data = cell["clock"], cell["data"]
    reader.names(group, "pin", where, [clock["name"], data["name"], *(pin["name"] for pin in cell["outputs"])])
    for pin in (clock, data):
        place = where + [f"pin {pin['name']}"]
        item = reader.one(group, "pin", where, pin["name"])
        check_pin(reader, item, place, "input", expected)
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            reader.number(item, name, place, pin[name])
        flags = [str(getattr(value, "value", value)) for value in item.get_attributes("clock")]
        if flags != (["true"] if pin is clock else []):
            reader.fail(place, f"clock reads {flags}")
        power = reader.one(item, "internal_power", place)
        for table in POWER_TABLES:
            reader.table(power, table, "power_inputs_1", place + ["internal_power"], pin, pin["power"][table],
                         indexes=("index_1",))
        timings = item.get_groups("timing")
        constraints = pin.get("constraints", [])
        if len(timings) != len(constraints):
            reader.fail(place, f"{len(timings)} timing groups where {len(constraints)} were written")
        for written in constraints:
            found = [one for one in timings if getattr(one.get("timing_type"), "value", None) == written["timing_type"]]
            if len(found) != 1:
                reader.fail(place, f"{len(found)} timing groups of type {written['timing_type']} where one was written")
            arc_place = place + [f"timing ({written['timing_type']})"]
            reader.text(found[0], "related_pin", arc_place, cell["ff"]["clocked_on"])
            for table in CONSTRAINT_TABLES:
                reader.table(found[0], table, "vio_3_3_1", arc_place, written, written["tables"][table])

    # Outputs
    for pin in cell["outputs"]:
        place = where + [f"pin {pin['name']}"]
        item = reader.one(group, "pin", where, pin["name"])
        check_pin(reader, item, place, "output", expected)
        reader.text(item, "function", place, pin["function"])
        reader.number(item, "max_capacitance", place, expected["max_capacitance"])
        timing = reader.one(item, "timing", place)
        reader.text(timing, "related_pin", place + ["timing"], pin["related_pin"])
        reader.text(timing, "timing_type", place + ["timing"], "rising_edge")
        for table in TIMING_TABLES:
            reader.table(timing, table, "del_1_7_7", place + ["timing"], pin, pin["timing"][table])
        power = reader.one(item, "internal_power", place)
        reader.text(power, "related_pin", place + ["internal_power"], pin["related_pin"])
        for table in POWER_TABLES:
            reader.table(power, table, "power_outputs_1", place + ["internal_power"], pin, pin["power"][table])


def check_pin(reader, item, place, direction, expected):
    reader.text(item, "direction", place, direction)
    reader.number(item, "max_transition", place, expected["max_transition"])
    reader.text(item, "related_power_pin", place, "VPWR")
    reader.text(item, "related_ground_pin", place, "VGND")


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def build(corner_name, char_folder, lef_folder, out):
    corner = load_corner(corner_name)
    try:
        library, registers = load_library(), load_registers()
    except (LogicError, RegisterError) as error:
        raise LibertyError(str(error)) from None
    cells = [(logic, load_characterisation(char_folder, corner_name, name), load_area(lef_folder, name))
             for name, logic in library.items()]
    flops = [(register, load_register_characterisation(char_folder, corner_name, name), load_area(lef_folder, name))
             for name, register in registers.items()]
    model = library_model(corner, cells, flops)
    write(model, out)
    return model


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write and read back the Liberty view of one corner.")
    parser.add_argument("corner")
    parser.add_argument("--char", help="default build/char")
    parser.add_argument("--lef", help="default build/lef")
    parser.add_argument("--out", help="default build/lib/oprix_dcvsl__CORNER.lib")
    args = parser.parse_args(argv)
    char_folder = Path(args.char or ROOT / "build" / "char")
    lef_folder = Path(args.lef or ROOT / "build" / "lef")
    out = Path(args.out or ROOT / "build" / "lib" / f"oprix_dcvsl__{args.corner}.lib")
    try:
        model = build(args.corner, char_folder, lef_folder, out)
    except LibertyError as error:
        sys.exit(f"liberty: {error}")
    print(f"wrote {out} ({len(model['cells']) + len(model['registers'])} cells) and read it back")


if __name__ == "__main__":
    main()
