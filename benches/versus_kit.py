#==============================================================================
# versus_kit.py : Oprix cells beside the kit's pairs
#==============================================================================

import argparse
import json
import math
import os
import sys
import time
from collections import deque
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
import kit_cells
from characterise import CharError, Corner, corner_models, parse_log, run_ngspice, subckt_ports
from kit import KitError, kit_file
from kit_cells import KitCell, KitCellError
from logic import LogicError, load_library
from register import load_registers
from versus_kit_doc import OUR_LEFS, DocError, kit_area, our_area

NETLISTS    = ROOT / "build" / "extracted"
OUT         = ROOT / "build" / "bench" / "versus_kit.json"
TYPICAL     = Corner("tt_027C_1v80", "tt", 1.80, 27.0)
PROCESSES   = ("tt", "ss", "ff", "sf", "fs")
PREFIX      = "oprix_dcvsl__"
SLEW_NS     = 0.1224745     # 20% to 80%
LOAD_F      = 7.071068e-15
WINDOW_NS   = 10.0
EDGE_AT_NS  = 0.5
MAX_STEP_PS = 2
SETTLED     = 0.05          # share of the supply an output may lie off its rail at the window's end
OPTIONS     = "klu method=gear reltol=1e-4 chgtol=1e-16"
JOBS        = 2             # ngspice processes at once, one thread each
SUPPLIES    = ("VPWR", "VPB")
GROUNDS     = ("VGND", "VNB")

# Oprix cell: kit cell of the true rail, kit cell of the complement rail
PAIRS = {
    "oprix_dcvsl__and2_1":  ("sky130_fd_sc_hd__and2_1",  "sky130_fd_sc_hd__nand2_1"),
    "oprix_dcvsl__ao21_1":  ("sky130_fd_sc_hd__a21o_1",  "sky130_fd_sc_hd__a21oi_1"),
    "oprix_dcvsl__xnor2_1": ("sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__xor2_1"),
    "oprix_dcvsl__d2s_1":   ("sky130_fd_sc_hd__buf_1",   None),
}
# Oprix flip-flop: kit flip-flop with both outputs
REGISTERS = {"oprix_dcvsl__saff_1": "sky130_fd_sc_hd__dfxbp_1"}
KIT_CELLS = [*(name for pair in PAIRS.values() for name in pair if name), *REGISTERS.values()]

# Register windows: D moves at EDGE_AT_NS, the clock rises at CLOCK_AT_NS and falls half a window later.
# The first window stores the start; then D toggles, is held at 0, toggles, is held at 1 and toggles.
CLOCK_AT_NS     = 3.0
REGISTER_LEVELS = (0, 1, 0, 0, 1, 1, 0)
SEARCH_SETTLE   = 3.0       # settle window of the setup and hold runs, in slowest clock-to-output delays
SEARCH_RANGE_NS = (-0.5, 1.0)   # of setup and hold at the bench's slew: fails, passes
SEARCH_STEPS    = 9             # halvings of that range, to 2.9 ps
SEARCH_STEP_PS  = 10


#------------------------------------------------------------------------------
# Events
#------------------------------------------------------------------------------

def flip(state, pin):
    return state | {pin: 1 - state[pin]}


def _key(logic, state):
    return tuple(state[pin] for pin in logic.inputs)


def windows(logic):
    """[(pin, true inputs before, counted)]: every output-changing flip from every legal state, chained."""
    states = [{pin: state[pin] for pin in logic.inputs} for state in logic.states()]
    key = lambda state: _key(logic, state)
    moves = {key(state): [pin for pin in logic.inputs if logic.value(flip(state, pin)) != logic.value(state)]
             for state in states}

    # Each flip has its reverse, so the flips of one connected group form a closed walk (Hierholzer)
    found, held = [], None
    while any(moves.values()):
        start = next(state for state in states if moves[key(state)])
        if held is not None:
            found += [(pin, before, False) for pin, before in _route(logic, held, start)]
        stack, walk = [(start, None)], []
        while stack:
            state, _ = stack[-1]
            if moves[key(state)]:
                pin = moves[key(state)].pop(0)
                stack.append((flip(state, pin), pin))
            else:
                walk.append(stack.pop())
        walk.reverse()
        found += [(pin, walk[k - 1][0], True) for k, (_, pin) in enumerate(walk) if pin is not None]
        held = walk[-1][0]
    return found


def _route(logic, start, goal):
    """The shortest chain of single pair flips from start to goal, as [(pin, before)]."""
    key = lambda state: _key(logic, state)
    came, queue = {key(start): None}, deque([start])
    while queue:
        state = queue.popleft()
        if key(state) == key(goal):
            break
        for pin in logic.inputs:
            after = flip(state, pin)
            if key(after) not in came:
                came[key(after)] = (pin, state)
                queue.append(after)
    route, state = [], goal
    while came[key(state)] is not None:
        pin, before = came[key(state)]
        route.append((pin, before))
        state = before
    return route[::-1]


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

class Instance:
    """One cell in the deck, with the role (true or complement) of each output port."""

    def __init__(self, tag, cell, outputs):
        self.tag = tag
        self.cell = cell
        self.outputs = outputs

    def sources(self):
        return [f"v{self.tag}_{supply.lower()}" for supply in SUPPLIES]

    def node(self, port):
        return f"{self.tag}_{port.lower()}"


def sides(cell, logic, netlists):
    """{"ours": [Instance], "kit": [Instance]} for one Oprix cell and its kit pair; netlists maps cell to file."""
    ours = Instance("ours", cell, {pin: role for pin, role in zip(logic.outputs, ("true", "complement"))})
    true_cell, complement_cell = PAIRS[cell]
    kit = [Instance("kit", true_cell, {_kit_output(true_cell, logic, netlists): "true"})]
    if complement_cell:
        kit.append(Instance("kit_n", complement_cell, {_kit_output(complement_cell, logic, netlists): "complement"}))
    return {"ours": [ours], "kit": kit}


def _kit_output(cell, logic, netlists):
    ports = subckt_ports(netlists[cell], cell)
    others = [port for port in ports if port not in logic.inputs + list(SUPPLIES + GROUNDS)]
    if set(logic.inputs) - set(ports) or len(others) != 1:
        raise CharError(f"{cell}: expected the inputs {', '.join(logic.inputs)} and one output, "
                        f"found {' '.join(ports)}")
    return others[0]


def level(logic, state, role):
    value = logic.value(state)
    return value if role == "true" else 1 - value


def source(pin, levels, ramp, vdd):
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        edge = (k - 1) * WINDOW_NS + EDGE_AT_NS
        points += [(edge, levels[k - 1]), (edge + ramp, levels[k])]
    text = " ".join(f"{ns * 1e-9:.9g} {bit * vdd:g}" for ns, bit in points)
    return f"v{pin.lower()} {pin.lower()} 0 pwl({text})"


def kit_models(corner):
    """The corner's section of the kit's library written out, which ngspice reads far faster than a .lib line."""
    return "\n".join(corner_models(kit_file("models"), corner.process))


def deck(cell, logic, netlists, corner, models):
    """The deck of one cell beside its pair; models is the line that loads the corner's models."""
    ramp = SLEW_NS / 0.6
    plan = windows(logic)
    if not plan:
        raise CharError(f"{cell}: no input flip changes the output")
    groups = sides(cell, logic, netlists)
    instances = [instance for group in groups.values() for instance in group]
    rails = [pin for true in logic.inputs for pin in (true, true + "_N")]
    end = len(plan) * WINDOW_NS

    lines = [f"* {cell} beside {' and '.join(name for name in PAIRS[cell] if name)} at {corner.name}", models]
    lines += [f'.include "{path}"' for path in dict.fromkeys(netlists[instance.cell] for instance in instances)]
    lines += [f".temp {corner.temp:g}", f".option {OPTIONS}", ""]

    # Supplies of each cell
    for instance in instances:
        lines += [f"{name} {name[1:]} 0 {corner.vdd:g}" for name in instance.sources()]

    # Inputs, both rails for ours and the true rail for the kit
    states = [before for _, before, _ in plan] + [flip(plan[-1][1], plan[-1][0])]
    for pin in logic.inputs:
        lines.append(source(pin, [state[pin] for state in states], ramp, corner.vdd))
        lines.append(source(pin + "_N", [1 - state[pin] for state in states], ramp, corner.vdd))

    # Cells and loads
    for instance in instances:
        nodes = {pin: pin.lower() for pin in rails} | {ground: "0" for ground in GROUNDS}
        nodes |= {supply: instance.node(supply) for supply in SUPPLIES}
        nodes |= {port: instance.node(port) for port in instance.outputs}
        ports = subckt_ports(netlists[instance.cell], instance.cell)
        if unknown := [port for port in ports if port not in nodes]:
            raise CharError(f"{instance.cell}: no node for the ports {' '.join(unknown)}")
        lines.append(f"x{instance.tag} {' '.join(nodes[port] for port in ports)} {instance.cell}")
        lines += [f"c{instance.node(port)} {instance.node(port)} 0 {LOAD_F:.7g}" for port in instance.outputs]

    # One window a flip
    lines += ["", ".control", f"tran 1e-12 {end * 1e-9:.9g} 0 {MAX_STEP_PS * 1e-12:g}"]
    for k, (pin, before, counted) in enumerate(plan):
        start, stop = k * WINDOW_NS * 1e-9, (k + 1) * WINDOW_NS * 1e-9
        after = flip(before, pin)
        names = []
        for instance in instances:
            for port, role in instance.outputs.items():
                node = instance.node(port)
                if counted:
                    way = "rise" if level(logic, after, role) else "fall"
                    lines.append(f"meas tran t_{node}_{k} when v({node})={corner.vdd / 2:g} {way}=last "
                                 f"from={start:.9g} to={stop:.9g}")
                    names.append(f"t_{node}")
                lines.append(f"meas tran v_{node}_{k} find v({node}) at={stop - 0.01e-9:.9g}")
                names.append(f"v_{node}")
            if counted:
                for name in instance.sources():
                    lines.append(f"meas tran q_{name}_{k} integ i({name}) from={start:.9g} to={stop:.9g}")
                    names.append(f"q_{name}")
        lines.append(f"echo R {k} " + " ".join(f"{name}=$&{name}_{k}" for name in names))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", plan, groups


#------------------------------------------------------------------------------
# Reduction
#------------------------------------------------------------------------------

def worst_delays(records):
    """{edge: largest delay} from (edge, delay) pairs."""
    worst = {}
    for edge, delay in records:
        worst[edge] = max(worst.get(edge, delay), delay)
    return worst


def event_energy(charges, rising, vdd, load):
    """Supply energy of one event less the CV^2 of each rising output; charges are ngspice source integrals."""
    return -vdd * sum(charges) - rising * load * vdd ** 2


def reduce(cell, logic, plan, groups, measured, corner):
    ramp = SLEW_NS / 0.6
    result = {"cell": cell, "kit_cells": [instance.cell for instance in groups["kit"]], "rails": {}, "events": []}
    for side, instances in groups.items():
        for instance in instances:
            for port, role in instance.outputs.items():
                result["rails"].setdefault(role, {})[side] = f"{instance.cell} {port}"
    delays = {side: [] for side in groups}
    energies = {side: [] for side in groups}

    for k, (pin, before, counted) in enumerate(plan):
        values, after = measured["R"][k], flip(before, pin)
        for instances in groups.values():
            for instance in instances:
                for port, role in instance.outputs.items():
                    target = level(logic, after, role) * corner.vdd
                    volts = values[f"v_{instance.node(port)}"]
                    if abs(volts - target) > SETTLED * corner.vdd:
                        raise CharError(f"{instance.cell} {port} is at {volts:.3g} V, not {target:g} V, at the end "
                                        f"of window {k} ({pin} from {before})")
        if not counted:
            continue

        # Delays from the input's mid-point, energy from the cell's own supplies
        event = {"pin": pin, "before": before, "edge": "rise" if after[pin] else "fall"}
        middle = (k * WINDOW_NS + EDGE_AT_NS + ramp / 2) * 1e-9
        for side, instances in groups.items():
            found, rising, charges = {}, 0, []
            for instance in instances:
                for port, role in instance.outputs.items():
                    way = "rise" if level(logic, after, role) else "fall"
                    delay = (values[f"t_{instance.node(port)}"] - middle) * 1e12
                    if delay <= 0:
                        raise CharError(f"{instance.cell} {port} crosses mid-supply before its input "
                                        f"in window {k} ({pin} from {before})")
                    found[f"{role} {way}"] = delay
                    rising += way == "rise"
                charges += [values[f"q_{name}"] for name in instance.sources()]
            energy = event_energy(charges, rising, corner.vdd, LOAD_F) * 1e15
            event[side] = {"delay_ps": found, "energy_fj": energy}
            delays[side] += found.items()
            energies[side].append(energy)
        result["events"].append(event)

    for side in groups:
        result[side] = {"delay_ps": worst_delays(delays[side]),
                        "energy_fj": sum(energies[side]) / len(energies[side])}
    return result


#------------------------------------------------------------------------------
# Registers
#------------------------------------------------------------------------------

def register_plan(levels=REGISTER_LEVELS):
    """[(window, kind)] of every window after the first: toggling where the stored level changes, else held."""
    return [(k, "toggling" if levels[k] != levels[k - 1] else "held") for k in range(1, len(levels))]


def register_sides(register, kit_cell):
    ours = Instance("ours", register.name, {register.output: "true", register.output_n: "complement"})
    kit = Instance("kit", kit_cell, {register.output: "true", register.output_n: "complement"})
    return {"ours": [ours], "kit": [kit]}


def pwl_source(name, node, points, vdd):
    text = " ".join(f"{ns * 1e-9:.9g} {level * vdd:g}" for ns, level in points)
    return f"{name} {node} 0 pwl({text})"


def register_deck(register, netlists, corner, models, levels=REGISTER_LEVELS):
    """Both flip-flops on one clock and one D, each on its own supplies, one window a stored level."""
    ramp = SLEW_NS / 0.6
    groups = register_sides(register, REGISTERS[register.name])
    instances = [instance for group in groups.values() for instance in group]
    end = len(levels) * WINDOW_NS
    clock, data = [(0.0, 0)], [(0.0, levels[0])]
    for k, level in enumerate(levels):
        rise = k * WINDOW_NS + CLOCK_AT_NS
        clock += [(rise, 0), (rise + ramp, 1), (rise + WINDOW_NS / 2, 1), (rise + WINDOW_NS / 2 + ramp, 0)]
        if k and level != levels[k - 1]:
            data += [(k * WINDOW_NS + EDGE_AT_NS, levels[k - 1]), (k * WINDOW_NS + EDGE_AT_NS + ramp, level)]

    lines = [f"* {register.name} beside {REGISTERS[register.name]} at {corner.name}", models]
    lines += [f'.include "{path}"' for path in dict.fromkeys(netlists[instance.cell] for instance in instances)]
    lines += [f".temp {corner.temp:g}", f".option {OPTIONS}", ""]
    for instance in instances:
        lines += [f"{name} {name[1:]} 0 {corner.vdd:g}" for name in instance.sources()]
    lines += [pwl_source("vclk", "clk", clock, corner.vdd), pwl_source("vd", "d", data, corner.vdd)]
    for instance in instances:
        nodes = {register.clock: "clk", register.data: "d"} | {ground: "0" for ground in GROUNDS}
        nodes |= {supply: instance.node(supply) for supply in SUPPLIES}
        nodes |= {port: instance.node(port) for port in instance.outputs}
        ports = subckt_ports(netlists[instance.cell], instance.cell)
        if unknown := [port for port in ports if port not in nodes]:
            raise CharError(f"{instance.cell}: no node for the ports {' '.join(unknown)}")
        lines.append(f"x{instance.tag} {' '.join(nodes[port] for port in ports)} {instance.cell}")
        lines += [f"c{instance.node(port)} {instance.node(port)} 0 {LOAD_F:.7g}" for port in instance.outputs]

    lines += ["", ".control", f"tran 1e-12 {end * 1e-9:.9g} 0 {MAX_STEP_PS * 1e-12:g}"]
    for j, (k, kind) in enumerate(register_plan(levels)):
        start, stop = k * WINDOW_NS * 1e-9, (k + 1) * WINDOW_NS * 1e-9
        names = []
        for instance in instances:
            for port, role in instance.outputs.items():
                node = instance.node(port)
                if kind == "toggling":
                    way = "rise" if (levels[k] if role == "true" else 1 - levels[k]) else "fall"
                    lines.append(f"meas tran t_{node}_{k} when v({node})={corner.vdd / 2:g} {way}=last "
                                 f"from={start:.9g} to={stop:.9g}")
                    names.append(f"t_{node}")
                lines.append(f"meas tran v_{node}_{k} find v({node}) at={stop - 0.01e-9:.9g}")
                names.append(f"v_{node}")
            for name in instance.sources():
                lines.append(f"meas tran q_{name}_{k} integ i({name}) from={start:.9g} to={stop:.9g}")
                names.append(f"q_{name}")
        lines.append(f"echo R {j} " + " ".join(f"{name}=$&{name}_{k}" for name in names))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", groups


def reduce_register(register, groups, measured, corner, levels=REGISTER_LEVELS):
    """{side: {"delay_ps": {output edge: largest}, "energy_fj": {"toggling": mean, "held": mean}}}."""
    ramp = SLEW_NS / 0.6
    found = {side: {"delay_ps": {}, "energy_fj": {"toggling": [], "held": []}} for side in groups}
    for j, (k, kind) in enumerate(register_plan(levels)):
        values = measured["R"][j]
        middle = (k * WINDOW_NS + CLOCK_AT_NS + ramp / 2) * 1e-9
        for side, instances in groups.items():
            rising, charges = 0, []
            for instance in instances:
                for port, role in instance.outputs.items():
                    level = levels[k] if role == "true" else 1 - levels[k]
                    volts = values[f"v_{instance.node(port)}"]
                    if abs(volts - level * corner.vdd) > SETTLED * corner.vdd:
                        raise CharError(f"{instance.cell} {port} is at {volts:.3g} V, not {level * corner.vdd:g} V, "
                                        f"at the end of window {k}")
                    if kind != "toggling":
                        continue
                    delay = (values[f"t_{instance.node(port)}"] - middle) * 1e12
                    if delay <= 0:
                        raise CharError(f"{instance.cell} {port} crosses mid-supply before the clock in window {k}")
                    edge = f"{port} {'rise' if level else 'fall'}"
                    found[side]["delay_ps"][edge] = max(found[side]["delay_ps"].get(edge, delay), delay)
                    rising += level
                charges += [values[f"q_{name}"] for name in instance.sources()]
            found[side]["energy_fj"][kind].append(event_energy(charges, rising, corner.vdd, LOAD_F) * 1e15)
    for side in found:
        found[side]["energy_fj"] = {kind: sum(values) / len(values) for kind, values in found[side]["energy_fj"].items()}
    return found


def search_cell(register, name, settle_ns):
    """The kit characteriser's view of one flip-flop at the bench's slew and load."""
    return KitCell(name, [register.clock, register.data], {register.output: "IQ", register.output_n: "IQ_N"}, 0.0,
                   [SLEW_NS], [LOAD_F * 1e12], {pin: [LOAD_F * 1e12] for pin in register.outputs}, register.clock,
                   register.data, [SLEW_NS], [settle_ns])


def search_trial(register, lanes, netlists, corner, models, folder):
    """A trial for kit_cells.bisect: every lane [(KitCell, Search)] in one transient, each on its own sources.

    The bench's own tolerances and step are used, since the delay of saff_1 grows slowly as D nears the
    clock and the 10% point moves by tens of picoseconds with the kit characteriser's looser ones."""
    count = iter(range(1000))

    def trial(offsets):
        runs = [kit_cells.search_run(cell, corner, search, offset) for (cell, search), offset in zip(lanes, offsets)]
        end = max(run["end"] for run in runs)
        lines = [f"* setup and hold of {register.name} and {REGISTERS[register.name]} at {corner.name}", models]
        lines += [f'.include "{path}"' for path in dict.fromkeys(netlists[cell.name] for cell, _ in lanes)]
        lines += [f".temp {corner.temp:g}", f".option {OPTIONS}", f"vdd vdd 0 {corner.vdd:g}"]
        vectors = []
        for k, ((cell, _), run) in enumerate(zip(lanes, runs)):
            nodes = {cell.clock: f"c{k}", cell.data: f"d{k}", **{pin: f"{pin.lower()}{k}" for pin in cell.outputs}}
            nodes |= {supply: "vdd" for supply in SUPPLIES} | {ground: "0" for ground in GROUNDS}
            ports = subckt_ports(netlists[cell.name], cell.name)
            if unknown := [port for port in ports if port not in nodes]:
                raise CharError(f"{cell.name}: no node for the ports {' '.join(unknown)}")
            lines += [pwl_source(f"vc{k}", f"c{k}", run["clock"], corner.vdd),
                      pwl_source(f"vd{k}", f"d{k}", run["data"], corner.vdd),
                      f"x{k} {' '.join(nodes[port] for port in ports)} {cell.name}"]
            lines += [f"cl{pin.lower()}{k} {pin.lower()}{k} 0 {LOAD_F:.7g}" for pin in cell.outputs]
            vectors += [f"v(c{k})", *(f"v({pin.lower()}{k})" for pin in cell.outputs)]
        lines += [".control", "set wr_singlescale", f"tran 1e-12 {end * 1e-9:.9g} 0 {SEARCH_STEP_PS * 1e-12:g}",
                  "wrdata lanes.txt " + " ".join(vectors), "quit", ".endc", ".end"]
        where = Path(folder) / f"search{next(count)}"
        (where / "lanes.txt").unlink(missing_ok=True)
        run_ngspice("\n".join(lines) + "\n", where)
        names = [f"{name}{k}" for k, (cell, _) in enumerate(lanes) for name in ("clock", *cell.outputs)]
        table = kit_cells.waves(where / "lanes.txt", names)
        found = []
        for k, ((cell, search), run) in enumerate(zip(lanes, runs)):
            wave = {"time": table["time"], "clock": table[f"clock{k}"]}
            wave |= {pin: table[f"{pin}{k}"] for pin in cell.outputs}
            found.append(kit_cells.judge(cell, corner, search, wave, run["wanted"]))
        return found
    return trial


def setup_hold(register, netlists, corner, models, folder, slowest_ns):
    """{side: {"setup_ps": {D edge: ps}, "hold_ps": {D edge: ps}}} at the bench's slew, by the kit
    characteriser's 10% push-out search."""
    cells = {"ours": search_cell(register, register.name, SEARCH_SETTLE * slowest_ns),
             "kit": search_cell(register, REGISTERS[register.name], SEARCH_SETTLE * slowest_ns)}
    lanes = [(cell, search) for cell in cells.values() for search in kit_cells.searches(cell)]
    for _, search in lanes:
        search.low, search.high = SEARCH_RANGE_NS
    try:
        kit_cells.bisect([search for _, search in lanes], search_trial(register, lanes, netlists, corner, models, folder),
                         SEARCH_STEPS)
    except KitCellError as error:
        raise CharError(f"{register.name} beside {REGISTERS[register.name]}: {error}") from None
    found = {side: {"setup_ps": {}, "hold_ps": {}} for side in cells}
    for side, cell in cells.items():
        for lane, search in lanes:
            if lane is cell:
                found[side][f"{search.kind}_ps"][search.edge] = search.high * 1e3
    return found


def window_ps(found):
    """The time D must stay put around the clock: the larger setup of the two D edges plus the larger hold."""
    return max(found["setup_ps"].values()) + max(found["hold_ps"].values())


def compare_register(register, netlists, corner, models, folder):
    text, groups = register_deck(register, netlists, corner, models)
    log = run_ngspice(text, folder)
    measured = parse_log(log, 0, len(register_plan()))
    found = reduce_register(register, groups, measured, corner)
    slowest_ns = max(delay for side in found.values() for delay in side["delay_ps"].values()) * 1e-3
    constraints = setup_hold(register, netlists, corner, models, folder / "search", slowest_ns)
    result = {"cell": register.name, "kit_cells": [REGISTERS[register.name]], "levels": list(REGISTER_LEVELS),
              "rails": {role: {side: f"{groups[side][0].cell} {port}" for side in groups}
                        for port, role in groups["ours"][0].outputs.items()}}
    for side in groups:
        result[side] = found[side] | constraints[side]
        result[side]["window_ps"] = window_ps(constraints[side])
    return result


def register_ratios(cell, found, areas):
    """{figure: Oprix over kit flip-flop} for the area, the slowest output, setup plus hold and both energies."""
    name = cell.removeprefix(PREFIX)
    try:
        ours, kit = found["ours"], found["kit"]
        pairs = {"area": areas,
                 "edge": (slowest(ours["delay_ps"], cell), slowest(kit["delay_ps"], f"the kit flip-flop of {cell}")),
                 "window": (ours["window_ps"], kit["window_ps"]),
                 "energy": (ours["energy_fj"]["toggling"], kit["energy_fj"]["toggling"]),
                 "held_energy": (ours["energy_fj"]["held"], kit["energy_fj"]["held"])}
    except KeyError as error:
        raise CharError(f"{cell}: the results hold no {error}") from None
    figures = {}
    for quantity, (mine, theirs) in pairs.items():
        mine = _positive(mine, f"the {quantity} of {cell}")
        theirs = _positive(theirs, f"the {quantity} of the kit flip-flop of {cell}")
        figures[f"{name}_{quantity}_ratio"] = mine / theirs
    return figures


#------------------------------------------------------------------------------
# Ratios
#------------------------------------------------------------------------------

def slowest(delays, what):
    """The largest delay over every timed edge."""
    if not delays:
        raise CharError(f"{what} has no timed edge")
    return max(delays.values())


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CharError(f"{what} is {value!r}, not a positive number")
    return value


def ratios(cell, found, areas):
    """{figure: Oprix over kit pair} for the area, the slowest edge and the mean energy of an event."""
    name = cell.removeprefix(PREFIX)
    try:
        ours, kit = found["ours"], found["kit"]
        if set(ours["delay_ps"]) != set(kit["delay_ps"]):
            raise CharError(f"{cell} was timed on {', '.join(sorted(ours['delay_ps']))} and its kit pair on "
                            f"{', '.join(sorted(kit['delay_ps'])) or 'nothing'}")
        pairs = {"area": areas,
                 "edge": (slowest(ours["delay_ps"], cell), slowest(kit["delay_ps"], f"the kit pair of {cell}")),
                 "energy": (ours["energy_fj"], kit["energy_fj"])}
    except KeyError as error:
        raise CharError(f"{cell}: the results hold no {error}") from None
    figures = {}
    for quantity, (mine, theirs) in pairs.items():
        mine = _positive(mine, f"the {quantity} of {cell}")
        theirs = _positive(theirs, f"the {quantity} of the kit pair of {cell}")
        figures[f"{name}_{quantity}_ratio"] = mine / theirs
    return figures


def figure_lines(figures):
    return [f"{name} = {value:.4f}" for name, value in figures.items()]


#------------------------------------------------------------------------------
# Signoff environment
#------------------------------------------------------------------------------

def _setting(environ, key):
    text = environ.get(f"SIGNOFF_{key}", "").strip()
    if not text:
        raise CharError(f"SIGNOFF_{key} is not set; signoff sets it when it runs the bench")
    return text


def _number(environ, key):
    text = _setting(environ, key)
    try:
        value = float(text)
    except ValueError:
        raise CharError(f"SIGNOFF_{key} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise CharError(f"SIGNOFF_{key} is {text!r}, not a finite number")
    return value


def signoff_corner(environ):
    """The corner that signoff runs the bench at."""
    name, process = _setting(environ, "CORNER"), _setting(environ, "PROCESS")
    if process not in PROCESSES:
        raise CharError(f"SIGNOFF_PROCESS is {process!r}, not one of {', '.join(PROCESSES)}")
    vdd, temp = _number(environ, "VDD"), _number(environ, "TEMP")
    if vdd <= 0:
        raise CharError(f"SIGNOFF_VDD is {vdd:g}, not a positive supply")
    return Corner(name, process, vdd, temp)


def signoff_path(environ, key, folder=False):
    path = Path(_setting(environ, key))
    if not (path.is_dir() if folder else path.is_file()):
        raise CharError(f"SIGNOFF_{key} names {path}, which is no {'folder' if folder else 'file'}")
    return path


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def compare(cell, logic, netlists, corner, models, folder):
    text, plan, groups = deck(cell, logic, netlists, corner, models)
    log = run_ngspice(text, folder)
    measured = parse_log(log, 0, len(plan))
    return reduce(cell, logic, plan, groups, measured, corner)


def compare_all(library, netlists, corner, models, folder, jobs, registers=None):
    """({cell: pair results}, {cell: register results})."""
    registers = load_registers() if registers is None else registers
    if missing := [cell for cell in PAIRS if cell not in library] + [cell for cell in REGISTERS if cell not in registers]:
        raise CharError(f"{', '.join(missing)} not in char/library.toml")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {cell: pool.submit(compare, cell, library[cell], netlists, corner, models, folder / cell)
                for cell in PAIRS}
        flops = {cell: pool.submit(compare_register, registers[cell], netlists, corner, models, folder / cell)
                 for cell in REGISTERS}
        return {cell: run.result() for cell, run in runs.items()}, {cell: run.result() for cell, run in flops.items()}


def bench(environ, lef, jobs):
    """The ratios at signoff's corner, on the netlists and models that it gives."""
    corner = signoff_corner(environ)
    header, netlist = signoff_path(environ, "HEADER"), signoff_path(environ, "NETLIST")
    folder = signoff_path(environ, "DIR", folder=True)
    netlists = {name: netlist for name in [*PAIRS, *REGISTERS, *KIT_CELLS]}
    cells, flops = compare_all(load_library(), netlists, corner, f'.include "{header}"', folder, jobs)
    figures = {}
    for cell, found in cells.items():
        figures |= ratios(cell, found, (our_area(cell, lef), kit_area(found["kit_cells"])))
    for cell, found in flops.items():
        figures |= register_ratios(cell, found, (our_area(cell, lef), kit_area(found["kit_cells"])))
    return corner, figures


def stand_alone(netlists, out, jobs):
    """The results at the typical corner, written for the datasheet."""
    netlists = {name: Path(netlists).resolve() / f"{name}.spice" for name in [*PAIRS, *REGISTERS, *KIT_CELLS]}
    cells, flops = compare_all(load_library(), netlists, TYPICAL, kit_models(TYPICAL), out.parent / out.stem, jobs)
    result = {"process": TYPICAL.process, "vdd": TYPICAL.vdd, "temp": TYPICAL.temp, "slew_ns": SLEW_NS,
              "load_ff": LOAD_F * 1e15, "window_ns": WINDOW_NS, "cells": cells, "registers": flops}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    return cells, flops


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(description="Run every Oprix cell beside its kit pair.")
    parser.add_argument("--netlists", help=f"folder of the extracted netlists (default {NETLISTS.relative_to(ROOT)})")
    parser.add_argument("--out", help=f"results file (default {OUT.relative_to(ROOT)})")
    parser.add_argument("--signoff", action="store_true",
                        help="run as a signoff bench at its corner and print the ratios; writes no results file")
    parser.add_argument("--lef", default=str(OUR_LEFS), help="folder of the library's LEF, for the area ratios")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs takes a count of at least 1")
    if args.signoff and (args.netlists or args.out):
        parser.error("--signoff takes its netlists from signoff and writes no results file")
    environ = os.environ if environ is None else environ

    # Signoff bench
    if args.signoff:
        started = time.monotonic()
        try:
            corner, figures = bench(environ, args.lef, args.jobs)
        except (CharError, KitError, KitCellError, LogicError, DocError) as error:
            sys.exit(f"versus_kit: {error}")
        print("\n".join(figure_lines(figures)))
        print(f"versus_kit ran {len(PAIRS) + len(REGISTERS)} pairs at {corner.name} in {time.monotonic() - started:.0f} s")
        return

    # Results for the datasheet
    out = Path(args.out or OUT)
    out.unlink(missing_ok=True)
    try:
        cells, flops = stand_alone(args.netlists or NETLISTS, out, args.jobs)
    except (CharError, KitError, KitCellError, LogicError) as error:
        sys.exit(f"versus_kit: {error}")
    for cell, found in cells.items():
        ours, kit = found["ours"], found["kit"]
        worst = max(ours["delay_ps"].values()) / max(kit["delay_ps"].values())
        print(f"{cell:22} {len(found['events']):2} events  worst delay x{worst:.2f}  "
              f"energy {ours['energy_fj']:.2f} fJ against {kit['energy_fj']:.2f} fJ")
    for cell, found in flops.items():
        ours, kit = found["ours"], found["kit"]
        print(f"{cell:22} clock to output {max(ours['delay_ps'].values()):.1f} ps against "
              f"{max(kit['delay_ps'].values()):.1f} ps, setup plus hold {ours['window_ps']:.1f} ps against "
              f"{kit['window_ps']:.1f} ps, energy {ours['energy_fj']['toggling']:.2f} fJ against "
              f"{kit['energy_fj']['toggling']:.2f} fJ")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
