#==============================================================================
# kit_cells.py : ngspice characterisation of the kit cells the blocks use
#==============================================================================

import argparse
import itertools
import json
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(HERE))
from characterise import CharError, Corner, corner_models, parse_log, run_ngspice, subckt_ports
from kit import KitError, kit_file
from logic import LogicError, evaluate, names, parse

CONFIG       = ROOT / "signoff" / "kit_cells.toml"
BUILD        = ROOT / "build" / "kitchar"
BLOCKS       = ("build/block/dcvsl/results/sky130hd/oprix_cmp16/base/6_final.v",
                "build/block/synth/results/sky130hd/oprix_cmp16_reference/base/6_final.v")
SUPPLIES     = ("VPWR", "VPB", "VGND", "VNB")
START_NS     = 0.05
SETTLE_NS    = 0.4
SETTLE_TRANSITIONS = 3.0
SLOW_SUPPLY  = 1.7
SETTLED      = 0.05
MAX_STEP_PS  = 10
MAX_STEP_PS_PER_PF = 400.0
OPTIONS      = "klu reltol=1e-4 chgtol=1e-16"
LEAKAGE_OPTIONS    = "abstol=1e-9 vntol=1e-5 itl1=1000 gmin=1e-15"
TRANSIENT_OPTIONS  = "reltol=1e-4 abstol=1e-12 vntol=1e-6 method=trap trtol=0.25"

# Registers: a first clock pulse stores the start state, then the measured edge comes
CAPTURE_NS   = (0.2, 1.2)     # first clock pulse, rise and fall
FAST_NS      = 0.01           # slew of the set-up edges
EDGE_NS      = 3.0            # measured clock edge of the arcs and the energy runs
SEARCH_EDGE_NS = 6.0          # measured clock edge of the setup and hold searches
SETUP_RANGE_NS = (-1.0, 3.0)  # D's 50% before the clock's: fails, passes
HOLD_RANGE_NS  = (-3.0, 1.5)  # D's 50% after the clock's: fails, passes
SEARCH_STEPS = 11
DEGRADE      = 1.10           # clock-to-output pushed out by 10% marks setup and hold
QUIET_NS     = 1.5
LEAKAGE_END_NS = 6.0
SEARCH_OPTIONS = "reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear"
SEARCH_STEP_PS = 25


class KitCellError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Configuration
#------------------------------------------------------------------------------

def load_config(path=CONFIG):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise KitCellError(f"{path}: cannot read the configuration: {error}") from None
    try:
        corners = {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                   for entry in table["corner"]}
        cells = list(table["library"]["cells"])
    except (KeyError, TypeError, ValueError) as error:
        raise KitCellError(f"{path}: corners or [library] cells incomplete: {error}") from None
    if not cells or not corners:
        raise KitCellError(f"{path}: no cells or no corners")
    return corners, cells


def used_cells(netlists=BLOCKS, root=ROOT):
    """Kit cells instantiated in the final netlists of the routed blocks."""
    found = set()
    for name in netlists:
        path = Path(root) / name
        if not path.is_file():
            raise KitCellError(f"{path}: no final netlist; build the blocks first")
        found |= set(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", path.read_text(), re.M))
    if not found:
        raise KitCellError("the final netlists hold no kit cell")
    return sorted(found)


#------------------------------------------------------------------------------
# Cell description from the kit's Liberty
#------------------------------------------------------------------------------

@dataclass
class KitCell:
    name: str
    inputs: list
    outputs: dict                  # pin: expression tree, or "IQ" / "IQ_N" for a register output
    area: float
    slews_ns: list
    loads_pf: list                 # of the first output; outputs may differ
    output_loads_pf: dict = field(default_factory=dict)
    clock: str | None = None
    data: str | None = None
    constraint_ns: list = field(default_factory=list)   # slews of setup and hold, clock and data alike
    settle_ns: list = field(default_factory=list)       # the kit's slowest delay and transitions at each load

    @property
    def sequential(self):
        return self.clock is not None


def cell_group(text, cell):
    """The text of one cell group of a Liberty file, found by its braces."""
    match = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not match:
        raise KitCellError(f"the kit's Liberty has no cell {cell}")
    depth = 0
    for at in range(match.end() - 1, len(text)):
        if text[at] == "{":
            depth += 1
        elif text[at] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():at + 1]
    raise KitCellError(f"the group of {cell} in the kit's Liberty is not closed")


def denser(index):
    """The kit's index with the middle of its last interval added, where its tables bend most."""
    return [*index[:-1], (index[-2] + index[-1]) / 2, index[-1]]


def _numbers(attribute):
    return [float(value) for value in str(attribute[0] if isinstance(attribute, list) else attribute).strip('"').split(",")]


def _text(value):
    return str(value).strip().strip('"')


def describe(cell, text):
    try:
        group = parse_liberty("library (kit) {\n" + cell_group(text, cell) + "\n}\n").get_groups("cell")[0]
    except KitCellError:
        raise
    except Exception as error:
        raise KitCellError(f"cannot read the kit's Liberty group of {cell}: {error}") from None
    inputs, outputs, loads, slews, constraint, settle = [], {}, {}, None, [], {}
    clock = data = None
    for register in group.get_groups("ff"):
        clock, data = _text(register["clocked_on"]), _text(register["next_state"])
    if group.get_groups("latch"):
        raise KitCellError(f"{cell} is a latch, which this characteriser does not handle")
    for pin in group.get_groups("pin"):
        name, direction = _text(pin.args[0]), _text(pin["direction"])
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            function = _text(pin["function"])
            try:
                outputs[name] = function if function in ("IQ", "IQ_N") else parse(function.replace("+", "|").replace("*", "&"))
            except LogicError as error:
                raise KitCellError(f"{cell}/{name}: cannot read the function {function!r}: {error}") from None
            timings = [timing for timing in pin.get_groups("timing") if timing.get_groups("cell_rise")]
            if not timings:
                raise KitCellError(f"{cell}/{name}: the kit gives no delay table")
            table = timings[0].get_groups("cell_rise")[0]
            slews, loads[name] = _numbers(table["index_1"]), _numbers(table["index_2"])
            worst = {}
            for timing in timings:
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for found in timing.get_groups(kind):
                        rows = [_numbers(line) for line in found["values"]]
                        columns = [max(line[c] for line in rows) for c in range(len(rows[0]))]
                        part = "delay" if kind.startswith("cell") else "transition"
                        worst[part] = [max(pair) for pair in zip(worst.get(part, columns), columns)]
            if set(worst) == {"delay", "transition"}:
                settle[name] = [delay + SETTLE_TRANSITIONS * slope for delay, slope in zip(worst["delay"], worst["transition"])]
        else:
            raise KitCellError(f"{cell}/{name}: direction {direction!r} is not handled")
        for timing in pin.get_groups("timing"):
            if _text(timing["timing_type"]) == "setup_rising":
                constraint = _numbers(timing.get_groups("rise_constraint")[0]["index_1"])
    if not outputs or not inputs:
        raise KitCellError(f"{cell}: no inputs or no outputs in the kit's Liberty")
    for name, tree in outputs.items():
        if isinstance(tree, tuple | str) and tree not in ("IQ", "IQ_N") and not names(tree) <= set(inputs):
            raise KitCellError(f"{cell}/{name}: the function names a pin that is not an input")
    if (clock is None) != all(tree not in ("IQ", "IQ_N") for tree in outputs.values()):
        raise KitCellError(f"{cell}: register outputs and ff group disagree")
    if clock is not None and (set(inputs) != {clock, data} or not constraint):
        raise KitCellError(f"{cell}: only a plain D flip-flop with setup tables is handled")
    first = next(iter(outputs))
    if any(len(settle.get(name, [])) != len(loads[name]) for name in outputs):
        raise KitCellError(f"{cell}: the kit's delay and transition tables do not match its loads")
    slowest = [max(settle[name][c] for name in outputs) for c in range(len(loads[first]))]
    slowest.insert(-1, slowest[-1])
    loads = {name: denser(index) for name, index in loads.items()}
    return KitCell(cell, inputs, outputs, float(_text(group["area"])), denser(slews), loads[first], loads, clock, data,
                   constraint, slowest)


#------------------------------------------------------------------------------
# Combinational events
#------------------------------------------------------------------------------

@dataclass
class Event:
    pin: str
    edge: str                  # of the input
    before: dict               # every input
    after: dict
    moves: dict                # output: rise or fall, outputs that switch


def value(tree, state):
    return int(evaluate(tree, state))


def events(cell):
    """Every input edge in every state of the other inputs, with the outputs that follow it."""
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            for edge in ("rise", "fall"):
                before = side | {pin: 0 if edge == "rise" else 1}
                after = side | {pin: 1 - before[pin]}
                moves = {}
                for output, tree in cell.outputs.items():
                    old, new = value(tree, before), value(tree, after)
                    if old != new:
                        moves[output] = "rise" if new else "fall"
                found.append(Event(pin, edge, before, after, moves))
    return found


def window(corner, slew_ns, settle_ns):
    """The input ramp and the run's end, from the kit's slowest delay and transitions at the load."""
    ramp = slew_ns / 0.6
    settle = SETTLE_NS + settle_ns
    if corner.vdd < SLOW_SUPPLY:
        settle *= 2
    return ramp, START_NS + ramp + settle


def max_step_ps(load_pf):
    return max(MAX_STEP_PS, MAX_STEP_PS_PER_PF * load_pf)


def pwl(points, vdd):
    """A PWL vector from (time ns, level 0 or 1) corners, held after the last."""
    text = " ".join(f"{ns * 1e-9:.9g} {level * vdd:g}" for ns, level in points)
    return f"[ {text} ]"


def edge_points(level, at_ns, ramp_ns, end_ns):
    if at_ns is None:
        return [(0, level), (end_ns, level)]
    return [(0, level), (at_ns, level), (at_ns + ramp_ns, 1 - level), (end_ns, 1 - level)]


def node(port):
    return port.lower()


def header(cell, corner, netlist, models):
    ports = subckt_ports(netlist, cell.name)
    missing = set(cell.inputs) | set(cell.outputs) | set(SUPPLIES)
    missing -= set(ports)
    if missing:
        raise KitCellError(f"{netlist}: {cell.name} lacks the ports {', '.join(sorted(missing))}")
    volts = {"VPWR": corner.vdd, "VPB": corner.vdd, "VGND": 0.0, "VNB": 0.0}
    lines = [f"* {cell.name} at {corner.name}", *corner_models(models, corner.process), f'.include "{netlist}"',
             f".temp {corner.temp:g}", f".option {OPTIONS}"]
    lines += [f"v{node(port)} {node(port)} 0 {level:g}" for port, level in volts.items()]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"c{node(pin)} {node(pin)} 0 1f" for pin in cell.outputs]
    lines += [f"xdut {' '.join(node(port) for port in ports)} {cell.name}", ".control"]
    return lines


def sources(cell):
    return [f"v{node(port)}" for port in ("VPWR", "VPB", *cell.inputs)]


def measure_names(cell):
    run = [f"{tag}_{node(pin)}" for pin in cell.outputs for tag in ("t_mid", "t_low", "t_high", "v_end")]
    return {"L": [], "R": [*run, *(f"q_{name}" for name in sources(cell))]}


def combinational_runs(cell, corner):
    """One transient an event, loaded output and grid point. The other outputs keep the
    lightest load, and events that move no output run at the lightest load."""
    runs = []
    for event in events(cell):
        for target in list(event.moves) or [None]:
            for s, slew in enumerate(cell.slews_ns):
                for c in range(len(cell.loads_pf) if target else 1):
                    load = {pin: cell.output_loads_pf[pin][c if pin == target else 0] for pin in cell.outputs}
                    ramp, end = window(corner, slew, cell.settle_ns[c])
                    runs.append({"event": event, "target": target, "slew": s, "load": c, "loads": load, "ramp": ramp,
                                 "end": end})
    return runs


def combinational_deck(cell, corner, netlist, models):
    lines = header(cell, corner, netlist, models)
    names_ = measure_names(cell)
    lines.append("save " + " ".join([*(node(pin) for pin in cell.outputs), *(f"{name}#branch" for name in sources(cell))]))

    states = [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]
    lines.append(f"option {TRANSIENT_OPTIONS}")
    half, low, high = corner.vdd / 2, 0.2 * corner.vdd, 0.8 * corner.vdd
    runs = combinational_runs(cell, corner)
    for k, run in enumerate(runs):
        event, target, load, ramp, end = run["event"], run["target"], run["loads"], run["ramp"], run["end"]
        for pin in cell.inputs:
            at = START_NS if pin == event.pin else None
            lines.append(f"alter @v{node(pin)}[pwl] = {pwl(edge_points(event.before[pin], at, ramp, end + 1), corner.vdd)}")
        lines += [f"alter c{node(pin)} = {load[pin] * 1e-12:.6g}" for pin in cell.outputs]
        lines.append(f"tran 1e-12 {end * 1e-9:.9g} 0 {max_step_ps(max(load.values())) * 1e-12:.6g}")
        for pin in cell.outputs:
            if pin == target:
                for tag, level in (("mid", half), ("low", low), ("high", high)):
                    lines.append(f"meas tran t_{tag}_{node(pin)} when v({node(pin)})={level:g} {event.moves[pin]}=last")
            else:
                lines += [f"let t_{tag}_{node(pin)} = 0" for tag in ("mid", "low", "high")]
            lines.append(f"meas tran v_end_{node(pin)} find v({node(pin)}) at={(end - 0.001) * 1e-9:.9g}")
        for name in sources(cell):
            lines.append(f"meas tran q_{name} integ i({name}) from=0 to={end * 1e-9:.9g}")
        lines += [f"echo R {k} " + " ".join(f"{name}=$&{name}" for name in names_["R"]), "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", states, runs


def reduce_combinational(cell, corner, leakage, runs, measured):
    vdd = corner.vdd
    result = _result(cell, corner)

    for entry in leakage:
        result["leakage_nw"].append({"state": entry["state"], "value": entry["value"]})

    size = (len(cell.slews_ns), len(cell.loads_pf))
    arcs, quiet, charges = {}, {}, {}
    for k, run in enumerate(runs):
        event, values = run["event"], measured["R"][k]
        s, c = run["slew"], run["load"]
        middle = (START_NS + run["ramp"] / 2) * 1e-9
        for pin, tree in cell.outputs.items():
            target = value(tree, event.after) * vdd
            if abs(values[f"v_end_{node(pin)}"] - target) > SETTLED * vdd:
                raise KitCellError(f"{cell.name} at {corner.name}: {pin} has not settled after {event.pin} {event.edge} "
                                   f"in {event.before} (slew {cell.slews_ns[s]} ns, load {run['loads'][pin]} pF)")
        supply = -vdd * (values["q_vvpwr"] + values["q_vvpb"])
        rising = sum(run["loads"][pin] * 1e-12 * vdd ** 2 for pin, way in event.moves.items() if way == "rise")
        energy = (supply - rising) * 1e12
        charges.setdefault((event.pin, event.edge, bool(event.moves)), []).append(
            (s, c, abs(values[f"q_v{node(event.pin)}"]) / vdd * 1e12))
        pin = run["target"]
        if pin is None:
            quiet.setdefault((event.pin, event.edge), {}).setdefault(s, []).append(energy)
            continue
        way = event.moves[pin]
        entry = arcs.setdefault((pin, event.pin, way), {"output": pin, "related_pin": event.pin, "edge": way,
                                                        "senses": set(), "delay_ns": _empty(size),
                                                        "transition_ns": _empty(size), "energy_pj": _empty(size),
                                                        "input_edge": _empty(size), "state": _empty(size)})
        entry["senses"].add("positive" if way == event.edge else "negative")
        delay = (values[f"t_mid_{node(pin)}"] - middle) * 1e9
        if entry["delay_ns"][s][c] is None or delay > entry["delay_ns"][s][c]:
            entry["delay_ns"][s][c] = delay
            entry["transition_ns"][s][c] = abs(values[f"t_high_{node(pin)}"] - values[f"t_low_{node(pin)}"]) * 1e9
            entry["energy_pj"][s][c] = energy
            entry["input_edge"][s][c] = event.edge
            entry["state"][s][c] = _when(event.before, event.pin)

    result["input_energy_pj"] = {f"{pin}/{edge}": [sum(by_slew[s]) / len(by_slew[s]) for s in range(size[0])]
                                 for (pin, edge), by_slew in quiet.items()}
    for pin in cell.inputs:
        # Pin capacitance from the charge of the fastest-but-one edge, with no output moving where such a state exists
        slew = min(1, size[0] - 1)
        for edge in ("rise", "fall"):
            picked = charges.get((pin, edge, False)) or charges.get((pin, edge, True))
            if not picked:
                raise KitCellError(f"{cell.name}: no run moves {pin} ({edge})")
            result["capacitance_pf"].setdefault(pin, {})[edge] = max(q for s, c, q in picked if s == slew and c == 0)
    for entry in arcs.values():
        entry["sense"] = "positive_unate" if entry["senses"] == {"positive"} else \
                         "negative_unate" if entry["senses"] == {"negative"} else "non_unate"
        del entry["senses"]
        if any(v is None for row in entry["delay_ns"] for v in row):
            raise KitCellError(f"{cell.name}: the arc {entry['related_pin']} to {entry['output']} ({entry['edge']}) has gaps")
        result["arcs"].append(entry)
    return result


def _when(state, pin):
    return "&".join(name if level else f"!{name}" for name, level in state.items() if name != pin)


def _empty(size):
    return [[None] * size[1] for _ in range(size[0])]


def _result(cell, corner):
    return {"cell": cell.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp, "area": cell.area, "inputs": cell.inputs,
            "functions": {pin: tree if isinstance(tree, str) else _function(tree) for pin, tree in cell.outputs.items()},
            "slews_ns": cell.slews_ns, "loads_pf": cell.output_loads_pf, "clock": cell.clock, "data": cell.data,
            "constraint_ns": cell.constraint_ns,
            "leakage_nw": [], "capacitance_pf": {}, "arcs": [], "constraints": [], "input_energy_pj": {}}


def _function(tree):
    if isinstance(tree, str):
        return tree
    if tree[0] == "!":
        return "!" + _function(tree[1])
    return f"({_function(tree[1])}{tree[0]}{_function(tree[2])})"


#------------------------------------------------------------------------------
# Registers
#------------------------------------------------------------------------------

def register_start(cell, stored, data_at_ns, data_level, data_ramp_ns=None):
    """Clock and data corners that store one level, then bring D to data_level at data_at_ns."""
    rise, fall = CAPTURE_NS
    fast = FAST_NS / 0.6
    clock = [(0, 0), (rise, 0), (rise + fast, 1), (fall, 1), (fall + fast, 0)]
    data = [(0, stored)]
    if data_level != stored:
        ramp = fast if data_ramp_ns is None else data_ramp_ns
        data += [(data_at_ns, stored), (data_at_ns + ramp, data_level)]
    return clock, data


def waves(path, names):
    """{name: array} from an ngspice wrdata file with one time column, then names in order."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise KitCellError(f"no waveform: {error}") from None
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines if line.strip()])
    except ValueError as error:
        raise KitCellError(f"{path}: cannot read a waveform line: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names) + 1 or len(table) < 3:
        raise KitCellError(f"{path}: the waveform has {table.shape} values for {len(names)} names and time")
    found = {"time": table[:, 0]}
    found.update({name: table[:, k + 1] for k, name in enumerate(names)})
    return found


def crossing(time_s, volts, level, way, after_s):
    """The last crossing of level in direction way after after_s, or None."""
    above = volts >= level
    found = None
    for k in range(1, len(volts)):
        if time_s[k] <= after_s or above[k] == above[k - 1]:
            continue
        if (way == "rise") == bool(above[k]):
            share = (level - volts[k - 1]) / (volts[k] - volts[k - 1])
            found = time_s[k - 1] + share * (time_s[k] - time_s[k - 1])
    return found


def integral(time_s, current, start_s, end_s):
    inside = (time_s >= start_s) & (time_s <= end_s)
    return float(np.trapezoid(current[inside], time_s[inside]))


def wave_names(cell):
    return ["clock", "data", *cell.outputs, "supply", "bias", "clock_current", "data_current"]


def register_deck(cell, corner, netlist, models, runs, options=TRANSIENT_OPTIONS):
    """One transient a run: {"clock": corners, "data": corners, "load": pF, "end": ns}."""
    lines = header(cell, corner, netlist, models)
    vectors = [f"v({node(cell.clock)})", f"v({node(cell.data)})", *(f"v({node(pin)})" for pin in cell.outputs),
               "i(vvpwr)", "i(vvpb)", f"i(v{node(cell.clock)})", f"i(v{node(cell.data)})"]
    lines += ["set wr_singlescale", f"option {options}"]
    for k, run in enumerate(runs):
        lines.append(f"alter @v{node(cell.clock)}[pwl] = {pwl(run['clock'], corner.vdd)}")
        lines.append(f"alter @v{node(cell.data)}[pwl] = {pwl(run['data'], corner.vdd)}")
        loads = run.get("loads", {pin: run["load"] for pin in cell.outputs})
        lines += [f"alter c{node(pin)} = {loads[pin] * 1e-12:.6g}" for pin in cell.outputs]
        step = run.get("step_ps", max_step_ps(max(loads.values())))
        lines.append(f"tran 1e-12 {run['end'] * 1e-9:.9g} 0 {step * 1e-12:.6g}")
        lines += [f"wrdata w{k}.txt " + " ".join(vectors), "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_registers(cell, corner, netlist, models, runs, folder, options=TRANSIENT_OPTIONS):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("w*.txt"):
        stale.unlink()
    run_ngspice(register_deck(cell, corner, netlist, models, runs, options), folder)
    return [waves(folder / f"w{k}.txt", wave_names(cell)) for k in range(len(runs))]


def output_move(cell, wave, pin, vdd, edge_at_ns, want):
    """Delay (ns) from the clock's 50% to the output's last crossing toward want, and whether it ends there."""
    clock_mid = crossing(wave["time"], wave["clock"], vdd / 2, "rise", edge_at_ns * 1e-9 - 1e-12)
    if clock_mid is None:
        raise KitCellError(f"{cell.name}: the clock does not rise at {edge_at_ns} ns")
    level = want if cell.outputs[pin] == "IQ" else 1 - want
    ends = abs(wave[pin][-1] - level * vdd) <= SETTLED * vdd
    mid = crossing(wave["time"], wave[pin], vdd / 2, "rise" if level else "fall", clock_mid)
    return (None if mid is None else (mid - clock_mid) * 1e9), ends, clock_mid


def register_edge(corner, cell, load_index):
    """The measured clock edge, once the outputs have settled at the stored level under their load.

    At the heaviest loads an output stored by the first clock pulse is still some tens of
    millivolts off its rail after a few nanoseconds, which shortens the measured delay."""
    _, settled = window(corner, FAST_NS, cell.settle_ns[load_index])
    return max(EDGE_NS, CAPTURE_NS[0] + 2 * settled)


def clock_runs(cell, corner):
    """Clock-to-output runs on the grid, and clock and data edges that move no output, for energy."""
    runs = []
    for stored in (0, 1):
        for target in cell.outputs:
            for s, slew in enumerate(cell.slews_ns):
                for c, load in enumerate(cell.output_loads_pf[target]):
                    ramp, end = window(corner, slew, cell.settle_ns[c])
                    edge = register_edge(corner, cell, c)
                    clock, data = register_start(cell, 1 - stored, 0.6, stored)
                    clock += [(edge, 0), (edge + ramp, 1)]
                    loads = {pin: load if pin == target else cell.output_loads_pf[pin][0] for pin in cell.outputs}
                    runs.append({"kind": "arc", "level": stored, "target": target, "slew": s, "load_index": c,
                                 "load": load, "loads": loads, "clock": clock, "data": data, "end": edge + end,
                                 "ramp": ramp, "edge": edge})
    for level in (0, 1):
        for s, slew in enumerate(cell.slews_ns):
            ramp = slew / 0.6
            clock, data = register_start(cell, level, 0.6, level)
            fall_at = EDGE_NS + ramp + QUIET_NS
            clock += [(EDGE_NS, 0), (EDGE_NS + ramp, 1), (fall_at, 1), (fall_at + ramp, 0)]
            runs.append({"kind": "clock", "level": level, "slew": s, "load": cell.loads_pf[0], "clock": clock,
                         "data": data, "end": fall_at + ramp + QUIET_NS, "ramp": ramp, "fall_at": fall_at})
            clock, _ = register_start(cell, level, 0.6, level)
            data = [(0, level), (EDGE_NS, level), (EDGE_NS + ramp, 1 - level)]
            runs.append({"kind": "data", "level": level, "slew": s, "load": cell.loads_pf[0], "clock": clock,
                         "data": data, "end": EDGE_NS + ramp + QUIET_NS, "ramp": ramp})
    return runs


def reduce_clock(cell, corner, runs, found, result):
    vdd = corner.vdd
    size = (len(cell.slews_ns), len(cell.loads_pf))
    quiet, charges = {}, {}
    before = EDGE_NS * 1e-9 - 0.1e-9
    for run, wave in zip(runs, found):
        time_s, supply = wave["time"], wave["supply"] + wave["bias"]
        s = run["slew"]
        if run["kind"] == "clock":
            parts = (("rise", before, run["fall_at"] * 1e-9), ("fall", run["fall_at"] * 1e-9, run["end"] * 1e-9))
            for edge, start, end in parts:
                energy = -vdd * integral(time_s, supply, start, end) * 1e12
                quiet.setdefault((cell.clock, edge), {}).setdefault(s, []).append(energy)
                charge = abs(integral(time_s, wave["clock_current"], start, end)) / vdd * 1e12
                charges.setdefault((cell.clock, edge, s), []).append(charge)
            continue
        if run["kind"] == "data":
            edge = "fall" if run["level"] else "rise"
            energy = -vdd * integral(time_s, supply, before, run["end"] * 1e-9) * 1e12
            quiet.setdefault((cell.data, edge), {}).setdefault(s, []).append(energy)
            charge = abs(integral(time_s, wave["data_current"], before, run["end"] * 1e-9)) / vdd * 1e12
            charges.setdefault((cell.data, edge, s), []).append(charge)
            continue
        c, pin, edge = run["load_index"], run["target"], run["edge"]
        supply_energy = -vdd * integral(time_s, supply, edge * 1e-9 - 0.1e-9, run["end"] * 1e-9)
        for other in cell.outputs:
            delay, ends, clock_mid = output_move(cell, wave, other, vdd, edge, run["level"])
            if delay is None or not ends:
                raise KitCellError(f"{cell.name} at {corner.name}: {other} does not store {run['level']} "
                                   f"(clock slew {cell.slews_ns[s]} ns, load {run['loads'][other]} pF)")
        delay, _, clock_mid = output_move(cell, wave, pin, vdd, edge, run["level"])
        level = run["level"] if cell.outputs[pin] == "IQ" else 1 - run["level"]
        way = "rise" if level else "fall"
        low = crossing(time_s, wave[pin], 0.2 * vdd, way, clock_mid - run["ramp"] * 1e-9)
        high = crossing(time_s, wave[pin], 0.8 * vdd, way, clock_mid - run["ramp"] * 1e-9)
        entry = _register_arc(result, pin, cell.clock, way, size)
        entry["delay_ns"][s][c] = delay
        entry["transition_ns"][s][c] = abs(high - low) * 1e9
        rising = sum(run["loads"][other] * 1e-12 * vdd ** 2 for other in cell.outputs
                     if (run["level"] if cell.outputs[other] == "IQ" else 1 - run["level"]))
        entry["energy_pj"][s][c] = (supply_energy - rising) * 1e12 / len(cell.outputs)
        entry["input_edge"][s][c] = "rise"
    result["input_energy_pj"] = {f"{pin}/{edge}": [sum(by_slew[s]) / len(by_slew[s]) for s in range(size[0])]
                                 for (pin, edge), by_slew in quiet.items()}

    # Pin capacitance from the charge of the fastest-but-one edge
    quick = min(1, size[0] - 1)
    for pin in (cell.clock, cell.data):
        result["capacitance_pf"][pin] = {edge: max(charges[(pin, edge, quick)]) for edge in ("rise", "fall")}
    for entry in result["arcs"]:
        if any(v is None for row in entry["delay_ns"] for v in row):
            raise KitCellError(f"{cell.name}: the arc {cell.clock} to {entry['output']} has gaps")


def _register_arc(result, pin, clock, way, size):
    for entry in result["arcs"]:
        if entry["output"] == pin and entry["edge"] == way:
            return entry
    entry = {"output": pin, "related_pin": clock, "edge": way, "sense": "non_unate", "timing_type": "rising_edge",
             "delay_ns": _empty(size), "transition_ns": _empty(size), "energy_pj": _empty(size),
             "input_edge": _empty(size), "state": _empty(size)}
    result["arcs"].append(entry)
    return entry


#------------------------------------------------------------------------------
# Setup and hold
#------------------------------------------------------------------------------

@dataclass
class Search:
    kind: str          # setup or hold
    edge: str          # of D
    clock_slew: int
    data_slew: int
    low: float         # offset that fails
    high: float        # offset that passes
    reference_ns: float | None = None


def search_run(cell, corner, search, offset_ns):
    """D's 50% at offset_ns before (setup) or after (hold) the clock's 50%."""
    clock_ramp = cell.constraint_ns[search.clock_slew] / 0.6
    data_ramp = cell.constraint_ns[search.data_slew] / 0.6
    clock_mid = SEARCH_EDGE_NS + clock_ramp / 2
    new = 1 if search.edge == "rise" else 0
    if search.kind == "setup":
        stored, data_mid, wanted = 1 - new, clock_mid - offset_ns, new
    else:
        stored, data_mid, wanted = new, clock_mid + offset_ns, 1 - new
    clock, _ = register_start(cell, stored, 0, stored)
    data = [(0, stored)]
    if search.kind == "hold":
        data += [(1.6, stored), (1.6 + FAST_NS / 0.6, 1 - new)]
    data += [(data_mid - data_ramp / 2, 1 - new), (data_mid + data_ramp / 2, new)]
    clock += [(SEARCH_EDGE_NS, 0), (SEARCH_EDGE_NS + clock_ramp, 1)]
    _, end = window(corner, cell.constraint_ns[search.clock_slew], cell.settle_ns[0])
    end = max(SEARCH_EDGE_NS + end, data_mid + data_ramp / 2 + SETTLE_NS * 2)
    return {"clock": clock, "data": data, "load": cell.loads_pf[0], "end": end, "wanted": wanted,
            "step_ps": SEARCH_STEP_PS}


def judge(cell, corner, search, wave, wanted):
    """Whether the register stores wanted within the degraded clock-to-output, and that delay."""
    pin = next(iter(cell.outputs))
    delay, ends, _ = output_move(cell, wave, pin, corner.vdd, SEARCH_EDGE_NS, wanted)
    if delay is None or not ends:
        return False, delay
    if search.reference_ns is None:
        return True, delay
    return bool(delay <= DEGRADE * search.reference_ns), delay


def searches(cell):
    found = []
    for kind, (low, high) in (("setup", SETUP_RANGE_NS), ("hold", HOLD_RANGE_NS)):
        for edge in ("rise", "fall"):
            for c in range(len(cell.constraint_ns)):
                for d in range(len(cell.constraint_ns)):
                    found.append(Search(kind, edge, c, d, low, high))
    return found


def bisect(found, trial, steps=SEARCH_STEPS):
    """Narrow every search together; trial(offsets) gives (passes, delay) for each search at its offset."""
    ends = trial([search.low for search in found]), trial([search.high for search in found])
    for search, (fails, _), (passes, delay) in zip(found, *ends):
        if fails or not passes:
            raise KitCellError(f"the {search.kind} search ({search.edge}, slews {search.clock_slew} and "
                               f"{search.data_slew}) does not fail at {search.low} ns and pass at {search.high} ns")
        search.reference_ns = delay
    for _ in range(steps):
        middles = [(search.low + search.high) / 2 for search in found]
        for search, middle, (passes, _) in zip(found, middles, trial(middles)):
            if passes:
                search.high = middle
            else:
                search.low = middle
    return found


def register_trial(cell, corner, netlist, models, folder, found):
    """A trial of bisect: one ngspice run for every search at once."""
    count = iter(range(1000))

    def trial(offsets):
        runs = [search_run(cell, corner, search, offset) for search, offset in zip(found, offsets)]
        waveforms = run_registers(cell, corner, netlist, models, runs, folder / f"search{next(count)}", SEARCH_OPTIONS)
        return [judge(cell, corner, search, wave, run["wanted"]) for search, run, wave in zip(found, runs, waveforms)]
    return trial


def constraint_tables(cell, found):
    size = len(cell.constraint_ns)
    tables = {}
    for search in found:
        table = tables.setdefault((search.kind, search.edge), [[None] * size for _ in range(size)])
        table[search.clock_slew][search.data_slew] = search.high
    return [{"kind": kind, "edge": edge, "related_pin": cell.clock, "pin": cell.data, "values_ns": values}
            for (kind, edge), values in sorted(tables.items())]


#------------------------------------------------------------------------------
# Register leakage
#------------------------------------------------------------------------------

def leakage_runs(cell):
    """Each state of clock, data and stored bit, held until the currents settle."""
    fast = FAST_NS / 0.6
    runs = []
    for clock_level, data_level, stored in itertools.product((0, 1), repeat=3):
        clock, data = register_start(cell, stored, 1.6, data_level)
        if clock_level:
            # A rising clock must find D at the stored level, so D moves after the edge
            clock, _ = register_start(cell, stored, 0, stored)
            clock += [(EDGE_NS, 0), (EDGE_NS + fast, 1)]
            data = [(0, stored), (EDGE_NS + 0.5, stored), (EDGE_NS + 0.5 + fast, data_level)]
        runs.append({"state": {cell.clock: clock_level, cell.data: data_level, "Q": stored},
                     "clock": clock, "data": data, "load": cell.loads_pf[0], "end": LEAKAGE_END_NS, "step_ps": 50})
    return runs


def internal_nets(netlist, cell):
    """Nets of the cell's subcircuit that are not its ports."""
    ports, nets, inside = set(), set(), False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = {word.lower() for word in words[2:]}, True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xc":
            terminals = words[1:5] if keyword[0] == "x" else words[1:3]
            nets |= {word.lower() for word in terminals if "=" not in word}
    if not ports:
        raise KitCellError(f"{netlist}: no .subckt {cell}")
    return sorted(nets - ports - {"0"})


def register_leakage(cell, corner, netlist, models, folder):
    """Each held state from an operating point that starts at the levels a transient left.

    Nodes that only leakage holds take microseconds to settle, so the supply current at the
    end of a transient is mostly their charging current."""
    runs = leakage_runs(cell)
    nets = internal_nets(netlist, cell.name)
    lines = header(cell, corner, netlist, models)
    lines += ["set wr_singlescale", f"option {TRANSIENT_OPTIONS}"]
    for k, run in enumerate(runs):
        lines.append(f"alter @v{node(cell.clock)}[pwl] = {pwl(run['clock'], corner.vdd)}")
        lines.append(f"alter @v{node(cell.data)}[pwl] = {pwl(run['data'], corner.vdd)}")
        lines.append(f"tran 1e-12 {run['end'] * 1e-9:.9g} 0 50e-12")
        probes = [*(f"v({node(pin)})" for pin in cell.outputs), *(f"v(xdut.{net})" for net in nets)]
        lines += [f"wrdata n{k}.txt " + " ".join(probes),
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder / "states")
    levels = []
    for k in range(len(runs)):
        wave = waves(folder / "states" / f"n{k}.txt", [*map(node, cell.outputs), *nets])
        levels.append({net: float(wave[net][-1]) for net in wave if net != "time"})

    found = state_leakage(cell, corner, netlist, models, folder / "op", [run["state"] for run in runs], levels)
    first = next(iter(cell.outputs))
    for entry, held in zip(found, (entry.pop("held") for entry in found)):
        state = entry["state"]
        if held != (state["Q"] if cell.outputs[first] == "IQ" else 1 - state["Q"]):
            raise KitCellError(f"{cell.name}: the operating point of {state} holds the wrong level")
    return found


def state_leakage(cell, corner, netlist, models, folder, states, levels=None):
    """Power drawn from every source in each input state, each state its own copy of the cell in
    one operating point. The tolerances are those of a logic operating point with gmin at 1e-15,
    as tighter ones leave ngspice on a false point."""
    ports = subckt_ports(netlist, cell.name)
    outputs = [node(pin) for pin in cell.outputs]
    lines = [f"* {cell.name} leakage at {corner.name}", *corner_models(models, corner.process), f'.include "{netlist}"',
             f".temp {corner.temp:g}", f".option klu {LEAKAGE_OPTIONS}"]
    volts = {"VPWR": corner.vdd, "VPB": corner.vdd, "VGND": 0.0, "VNB": 0.0}
    for k, state in enumerate(states):
        given = volts | {pin: state[pin] * corner.vdd for pin in cell.inputs}
        lines += [f".subckt state{k}", f"xdut {' '.join(node(port) for port in ports)} {cell.name}"]
        lines += [f"v{node(port)} {node(port)} 0 {level:g}" for port, level in given.items()]
        lines += [".ends", f"x{k} state{k}"]
        for net, value in (levels[k].items() if levels else ()):
            lines.append(f".nodeset v(x{k}.{net if net in outputs else 'xdut.' + net})={value:.6g}")
    sources = [f"v{node(port)}" for port in ("VPWR", "VPB", *cell.inputs)]
    lines += [".control", "op"]
    for k in range(len(states)):
        lines += [f"let i{k}_{name} = i(v.x{k}.{name})" for name in sources]
        lines.append(f"let q{k} = v(x{k}.{outputs[0]})")
    names_ = [f"i{k}_{name}" for k in range(len(states)) for name in sources] + [f"q{k}" for k in range(len(states))]
    lines += ["echo L 0 " + " ".join(f"{name}=$&{name}" for name in names_), "quit", ".endc", ".end"]
    measured = parse_log(run_ngspice("\n".join(lines) + "\n", folder), 1, 0, {"L": names_, "R": []})["L"][0]
    found = []
    for k, state in enumerate(states):
        levels_in = {"vvpwr": 1, "vvpb": 1} | {f"v{node(pin)}": state[pin] for pin in cell.inputs}
        watts = -corner.vdd * sum(measured[f"i{k}_{name}"] * level for name, level in levels_in.items())
        found.append({"state": state, "value": watts * 1e9, "held": int(measured[f"q{k}"] > corner.vdd / 2)})
    return found


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def characterise(cell_name, corner_name, netlist, out, folder, kit_liberty=None):
    corners, cells = load_config()
    if corner_name not in corners:
        raise KitCellError(f"no corner {corner_name} in {CONFIG}")
    if cell_name not in cells:
        raise KitCellError(f"{cell_name} is not in the cells of {CONFIG}")
    corner = corners[corner_name]
    liberty = Path(kit_liberty or kit_file("liberty"))
    cell = describe(cell_name, liberty.read_text())
    models = kit_file("models")
    netlist = Path(netlist).resolve()
    folder = Path(folder)
    started = time.monotonic()
    if cell.sequential:
        result = _result(cell, corner)
        runs = clock_runs(cell, corner)
        reduce_clock(cell, corner, runs, run_registers(cell, corner, netlist, models, runs, folder / "arcs"), result)
        found = searches(cell)
        try:
            bisect(found, register_trial(cell, corner, netlist, models, folder, found))
        except KitCellError as error:
            raise KitCellError(f"{cell.name} at {corner.name}: {error}") from None
        result["constraints"] = constraint_tables(cell, found)
        result["leakage_nw"] = register_leakage(cell, corner, netlist, models, folder / "leakage")
        result["transients"] = len(runs)
    else:
        text, states, runs = combinational_deck(cell, corner, netlist, models)
        leakage = state_leakage(cell, corner, netlist, models, folder / "leakage", states)
        log = run_ngspice(text, folder)
        measured = parse_log(log, 0, len(runs), measure_names(cell))
        result = reduce_combinational(cell, corner, leakage, runs, measured)
        result["transients"] = len(runs)
    result["seconds"] = round(time.monotonic() - started, 1)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise one kit cell at one corner.")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--out", help="default build/kitchar/CORNER/CELL.json")
    parser.add_argument("--list", action="store_true", help="print the configured cells and corners")
    parser.add_argument("--used", action="store_true", help="print the kit cells of the routed blocks")
    args = parser.parse_args(argv)
    try:
        if args.list:
            corners, cells = load_config()
            print(" ".join(cells))
            print(" ".join(corners))
            return
        if args.used:
            print(" ".join(used_cells()))
            return
        if not (args.cell and args.corner):
            parser.error("give a cell and a corner")
        netlist = args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice"
        out = Path(args.out or BUILD / args.corner / f"{args.cell}.json")
        result = characterise(args.cell, args.corner, netlist, out, out.with_suffix(""))
    except (KitCellError, CharError, KitError) as error:
        sys.exit(f"kit_cells: {error}")
    print(f"characterised {args.cell} at {args.corner} in {result['seconds']} s ({result['transients']} transients)")


if __name__ == "__main__":
    main()
