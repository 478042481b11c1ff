#==============================================================================
# pathsim.py : ngspice run of the STA critical path
#==============================================================================

import argparse
import json
import os
import random
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(HERE))
from characterise import CharError, load_corners, run_ngspice
from extract import BUILD, OUT, ExtractError, results
from kit import KitError, kit_file
from logic import LogicError, evaluate, load_library, parse
from sta import StaError, edge_path

STA         = BUILD / "sta.json"
RESULT      = BUILD / "pathsim.json"
RUNS        = BUILD / "pathsim"
CORNERS     = ("tt_027C_1v80", "ss_125C_1v60")
KIT_LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
OWN_LIBERTY = ROOT / "build" / "lib" / "oprix_dcvsl__tt_027C_1v80.lib"
OPRIX       = "oprix_dcvsl__"
SEED        = 1
COUNT       = 1 << 18
START_NS    = 0.2
TAIL_NS     = 1.0
SPAN        = 3.0       # simulated time in STA path delays after the launch
MAX_STEP_PS = 50
SETTINGS    = "klu method=gear reltol=1e-3 chgtol=1e-16"
EDGES       = ("rise", "fall")
CONSTANTS   = {"1'b0": False, "1'b1": True}
CELL_PATHS  = ("cells", "layout", "char")


class PathError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Cell functions
#------------------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    outputs: dict                                # pin: expression tree, None for a register output
    sequential: bool = False
    complements: dict = field(default_factory=dict)   # true input: complement input, Oprix cells only
    inverted: set = field(default_factory=set)        # register outputs that carry the complement
    pairs: dict = field(default_factory=dict)         # output pin: (true pin, complement pin), dual-rail outputs only

    def evaluate(self, instance, values):
        """{output pin: bool} of a combinational cell from {input pin: bool}."""
        for true, complement in self.complements.items():
            if true in values and complement in values and values[true] == values[complement]:
                raise PathError(f"{instance}: the rails {true} and {complement} are both {int(values[true])}")
        try:
            return {pin: evaluate(tree, values) if isinstance(tree, tuple | str) else tree for pin, tree in self.outputs.items()}
        except LogicError as error:
            raise PathError(f"{instance} ({self.name}): {error}") from None

    def evaluate_words(self, instance, values, mask):
        """{output pin: word} from {input pin: word}, one vector a bit of mask."""
        for true, complement in self.complements.items():
            if true in values and complement in values and values[true] ^ values[complement] != mask:
                raise PathError(f"{instance}: the rails {true} and {complement} are equal in some vector")
        found = {}
        for pin, tree in self.outputs.items():
            if isinstance(tree, bool):
                found[pin] = mask if tree else 0
            elif tree is not None:
                found[pin] = word_evaluate(tree, values, mask, f"{instance} ({self.name})")
        return found


def word_evaluate(tree, values, mask, where):
    """A logic tree over integers whose bits are separate vectors."""
    if isinstance(tree, str):
        if tree not in values:
            raise PathError(f"{where}: no value for {tree}")
        return values[tree]
    if tree[0] == "!":
        return mask ^ word_evaluate(tree[1], values, mask, where)
    left, right = word_evaluate(tree[1], values, mask, where), word_evaluate(tree[2], values, mask, where)
    return {"&": left & right, "|": left | right, "^": left ^ right}[tree[0]]


def liberty_function(text):
    """A Liberty function in the names, !, &, | and ^ of logic.parse, or a constant."""
    text = text.strip()
    if text in ("0", "1"):
        return text == "1"
    return parse(text.replace("+", "|").replace("*", "&"))


def oprix_cells():
    cells = {}
    for name, logic in load_library().items():
        tree = logic.tree
        outputs, pairs = {logic.output: tree}, {}
        if not logic.single:
            outputs[logic.output_n] = ("!", tree)
            pairs = {pin: (logic.output, logic.output_n) for pin in outputs}
        cells[name] = Cell(name, outputs, complements={pin: pin + "_N" for pin in logic.inputs}, pairs=pairs)
    return cells


def liberty_cells(path, wanted):
    """The cells of wanted found in one Liberty file, read from their pin directions and functions."""
    path = Path(os.path.expandvars(str(path)))
    if not path.is_file():
        raise PathError(f"{path}: no Liberty file")
    cells, cell, pin, direction = {}, None, None, None
    for line in path.read_text().splitlines():
        if match := re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', line):
            cell = Cell(match.group(1), {}) if match.group(1) in wanted else None
            if cell:
                cells[cell.name] = cell
            pin = None
        elif cell is None:
            continue
        elif re.match(r"\s*(ff|latch)\s*\(", line):
            cell.sequential = True
        elif match := re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line):
            pin, direction = match.group(1), None
        elif match := re.match(r'\s*direction\s*:\s*"?(\w+)"?', line):
            direction = match.group(1)
        elif (match := re.match(r'\s*function\s*:\s*"([^"]*)"', line)) and pin and direction == "output":
            function = match.group(1).strip()
            if re.fullmatch(r"I\w*", function):
                cell.outputs[pin] = None
                if function.endswith("N"):
                    cell.inverted.add(pin)
            else:
                try:
                    cell.outputs[pin] = liberty_function(function)
                except LogicError as error:
                    raise PathError(f"{path}: cannot read the function of {cell.name}/{pin}: {error}") from None
    return cells


def load_cells(used, liberty=KIT_LIBERTY, own=OWN_LIBERTY):
    """Functions of the used cells: Oprix logic from its table, Oprix registers from own Liberty, kit cells from liberty."""
    cells = oprix_cells()
    registers = {name for name in used if name.startswith(OPRIX)} - set(cells)
    if registers:
        cells.update(liberty_cells(own, registers))
    for cell in cells.values():
        if cell.name in registers and cell.sequential:
            true = [pin for pin, tree in cell.outputs.items() if tree is None and pin not in cell.inverted]
            complement = [pin for pin, tree in cell.outputs.items() if tree is None and pin in cell.inverted]
            if len(true) == len(complement) == 1:
                cell.pairs = {pin: (true[0], complement[0]) for pin in true + complement}
    cells.update(liberty_cells(liberty, set(used) - set(cells)))
    missing = sorted(set(used) - set(cells))
    if missing:
        raise PathError(f"no function for the cells {', '.join(missing)}")
    return cells


#------------------------------------------------------------------------------
# Gate-level netlist
#------------------------------------------------------------------------------

@dataclass
class Netlist:
    instances: dict          # name: (cell, {pin: net})
    inputs: list             # primary input nets


def identifier(text):
    return text.strip().lstrip("\\").strip()


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path}: no gate-level netlist")
    text = re.sub(r"//.*", "", path.read_text())
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", "", text, flags=re.S)
    if re.search(r"\bassign\b", text):
        raise PathError(f"{path}: assign statements are not read")
    instances, inputs = {}, []
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        if match := re.match(r"input\s+(?:\[(\d+):(\d+)\]\s+)?(.+)$", statement):
            for name in match.group(3).split(","):
                name = identifier(name)
                if match.group(1) is None:
                    inputs.append(name)
                else:
                    high, low = int(match.group(1)), int(match.group(2))
                    inputs += [f"{name}[{bit}]" for bit in range(min(high, low), max(high, low) + 1)]
        elif match := re.match(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)$", statement):
            if match.group(1) in ("module", "input", "output", "wire"):
                continue
            pins = {pin: identifier(net) for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match.group(3))}
            instances[identifier(match.group(2))] = (match.group(1), pins)
    if not instances:
        raise PathError(f"{path}: no cell instances")
    return Netlist(instances, inputs)


#------------------------------------------------------------------------------
# Logic simulation
#------------------------------------------------------------------------------

class Simulator:
    def __init__(self, netlist, cells):
        self.netlist, self.cells, self.drivers = netlist, cells, {}
        for name, (cell, pins) in netlist.instances.items():
            if cell not in cells:
                raise PathError(f"{name}: no function for {cell}")
            for pin, net in pins.items():
                if pin in cells[cell].outputs and net:
                    if net in self.drivers:
                        raise PathError(f"{net} has two drivers: {self.drivers[net][0]} and {name}")
                    self.drivers[net] = (name, pin)
        self.registers = sorted(name for name, (cell, _pins) in netlist.instances.items() if cells[cell].sequential)

    def run(self, state):
        """{net: bool} with every register at its bit in state and every primary input at 0."""
        words = self.run_words({name: int(bool(state[name])) for name in self.registers}, 1)
        return {net: bool(word) for net, word in words.items()}

    def run_words(self, state, mask):
        """{net: word} with bit k of every word from vector k: registers from state, primary inputs at 0."""
        values = {net: 0 for net in self.netlist.inputs} | {net: mask if value else 0 for net, value in CONSTANTS.items()}
        for name in self.registers:
            cell, pins = self.netlist.instances[name]
            for pin in self.cells[cell].outputs:
                if pins.get(pin):
                    values[pins[pin]] = state[name] ^ (mask if pin in self.cells[cell].inverted else 0)
        for net in self.drivers:
            self._net(net, values, set(), mask)
        return values

    def _net(self, net, values, open_nets, mask):
        if net in values:
            return values[net]
        if net not in self.drivers:
            raise PathError(f"{net} has no driver")
        if net in open_nets:
            raise PathError(f"a combinational loop runs through {net}")
        open_nets.add(net)
        name, _pin = self.drivers[net]
        cell, pins = self.netlist.instances[name]
        inputs = {pin: self._net(other, values, open_nets, mask) for pin, other in pins.items()
                  if other and pin not in self.cells[cell].outputs and self._known(other)}
        for pin, value in self.cells[cell].evaluate_words(name, inputs, mask).items():
            if pins.get(pin):
                values[pins[pin]] = value
        open_nets.discard(net)
        return values[net]

    def _known(self, net):
        return net in self.drivers or net in self.netlist.inputs or net in CONSTANTS


#------------------------------------------------------------------------------
# Vector finder
#------------------------------------------------------------------------------

def sensitise(simulator, launch, path, seed=SEED, count=COUNT):
    """(before, after, whether the edges are STA's) register states, differing only at launch.

    Every seeded draw of the other registers is tried with the launch register rising and falling,
    all draws at once, one a bit. A pair under which every (net, edge) of path toggles its own way
    is taken first. STA does not know the logic, so its edges can be impossible together (a rising
    bit of A that would set A < B); then, of the pairs under which every net of the path toggles,
    the one whose edges are STA's at the most nets is taken, and its edges are the simulation's.
    """
    if launch not in simulator.registers:
        raise PathError(f"{launch} is not a register of the netlist")
    if count < 1:
        raise PathError(f"the vector count must be at least 1, not {count}")
    generator, mask = random.Random(seed), (1 << count) - 1
    drawn = {name: generator.getrandbits(count) for name in simulator.registers}

    # Toggles and STA's edges per launch bit, one vector a bit
    found = {}
    for bit in (0, 1):
        first = simulator.run_words(drawn | {launch: mask if bit else 0}, mask)
        second = simulator.run_words(drawn | {launch: 0 if bit else mask}, mask)
        toggles, agrees = mask, []
        for net, _edge in path:
            toggles &= first[net] ^ second[net]
        for net, edge in path:
            agrees.append(toggles & (second[net] if edge == "rise" else first[net]))
        exact = toggles
        for agree in agrees:
            exact &= agree
        found[bit] = (toggles, agrees, exact)

    chosen = choose(found, count)
    if chosen is None:
        raise PathError(f"no vector pair in {count} seeded tries (seed {seed}) makes every net of the path from "
                        f"{launch} toggle")
    index, bit, exact = chosen
    before = {name: (drawn[name] >> index) & 1 for name in simulator.registers} | {launch: bit}
    return before, before | {launch: 1 - bit}, exact


def choose(found, count):
    """(draw, launch bit, whether exact) from {launch bit: (toggles, agrees, exact)} words, or None.

    An exact pair is taken first, else the toggling pair with the most agreeing nets; ties go to the
    earlier draw, then to launch bit 0.
    """
    exact = [(lowest(found[bit][2]), bit) for bit in (0, 1) if found[bit][2]]
    if exact:
        return *min(exact), True
    best = None
    for bit in (0, 1):
        toggles, agrees, _exact = found[bit]
        if not toggles:
            continue
        columns = [bits_of(agree, count) for agree in agrees]
        for index in ones(toggles):
            score = sum(column[index] == "1" for column in columns)
            if best is None or (-score, index, bit) < best:
                best = (-score, index, bit)
    return None if best is None else (best[1], best[2], False)


def lowest(word):
    return (word & -word).bit_length() - 1


def bits_of(word, count):
    """Bit k of word at index k of a string."""
    return format(word, f"0{count}b")[::-1]


def ones(word):
    return [index for index, bit in enumerate(bin(word)[:1:-1]) if bit == "1"]


#------------------------------------------------------------------------------
# STA path
#------------------------------------------------------------------------------

@dataclass
class Stage:
    instance: str
    pin: str
    cell: str
    edge: str
    arrival_ns: float
    slew_ns: float | None


def stage(entry):
    try:
        instance, pin = entry["pin"].rsplit("/", 1)
        edge, arrival, slew = entry["edge"], float(entry["arrival_ns"]), entry.get("slew_ns")
        cell = entry["cell"]
    except (KeyError, ValueError, TypeError, AttributeError):
        raise PathError(f"cannot read the STA stage {entry}") from None
    if edge not in EDGES:
        raise PathError(f"the STA stage {entry['pin']} has the edge {edge!r}")
    return Stage(instance, pin, cell, edge, arrival, None if slew is None else float(slew))


def critical_path(sta, block, corner):
    try:
        entries = sta[block][corner]["stages"]
    except KeyError:
        raise PathError(f"the STA results hold no path for {block} at {corner}") from None
    return [stage(entry) for entry in entries]


def timed_as_simulated(block, corner, stages, first, netlist, settled, folder):
    """The stages with the simulation's edges from first on, timed again by OpenSTA through those edges.

    STA's worst path can join edges that no vector gives together. The simulation is then compared
    with STA's delay of its own event, not of the worst one. Returns the stages and the number of path
    nets whose edge is STA's.
    """
    edges, agreeing = [], 0
    for index, each in enumerate(stages):
        edge = each.edge
        if index >= first:
            edge = "rise" if settled[netlist.instances[each.instance][1][each.pin]] else "fall"
            agreeing += edge == each.edge
        edges.append((f"{each.instance}/{each.pin}", edge))
    try:
        timed = edge_path(block, corner.name, edges, folder)
    except StaError as error:
        raise PathError(str(error)) from None
    return [stage(point._asdict()) for point in timed.points], agreeing


def from_clock(simulator, cell):
    """Whether a register of this cell is simulated from its clock pin rather than driven at its outputs."""
    return cell.startswith(OPRIX) and simulator.cells[cell].sequential


def launch_stages(netlist, simulator, stages, where):
    """(first register output, start of the timed path) as indices of stages.

    The path of an Oprix register starts at its clock pin, whose stage must come right before
    the output; any other register's path starts at its output.
    """
    starts = [index for index, each in enumerate(stages)
              if each.instance in simulator.registers and each.pin in simulator.cells[netlist.instances[each.instance][0]].outputs]
    if not starts:
        raise PathError(f"{where} starts at no register output")
    first = starts[0]
    name = stages[first].instance
    cell = netlist.instances[name][0]
    if not from_clock(simulator, cell):
        return first, first
    clock = stages[first - 1] if first > 0 else None
    if clock is None or clock.instance != name or netlist.instances[name][1].get(clock.pin) is None \
            or clock.pin in simulator.cells[cell].outputs:
        raise PathError(f"{where} gives no clock pin of {name} ({cell}) ahead of {name}/{stages[first].pin}")
    return first, first - 1


def data_inputs(simulator, name, level):
    """{primary input: level} that brings the D pin of the register name to level, through buffers and inverters."""
    netlist = simulator.netlist
    net = netlist.instances[name][1].get("D")
    if not net:
        raise PathError(f"the register {name} has no D net")
    for _ in range(len(netlist.instances) + 1):
        if net in netlist.inputs:
            return {net: bool(level)}
        if net not in simulator.drivers:
            raise PathError(f"{net}, ahead of {name}/D, has no driver")
        driver, output = simulator.drivers[net]
        cell, pins = netlist.instances[driver]
        inputs = [pin for pin, other in pins.items() if other and pin not in simulator.cells[cell].outputs]
        if simulator.cells[cell].sequential or len(inputs) != 1:
            raise PathError(f"{name}/D is driven by {driver} ({cell}), not by a buffer or inverter from a primary input")
        if not simulator.cells[cell].evaluate(driver, {inputs[0]: True})[output]:
            level = not level
        net = pins[inputs[0]]
    raise PathError(f"the buffers ahead of {name}/D form a loop")


#------------------------------------------------------------------------------
# ngspice deck
#------------------------------------------------------------------------------

@dataclass
class Nodes:
    power: str
    ground: str
    nets: dict               # netlist net: SPICE node

    def __getitem__(self, net):
        if net not in self.nets:
            raise PathError(f"the extraction labelled no node for the net {net}")
        return self.nets[net]


def read_labels(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:]]
    if any(len(row) != 8 for row in rows):
        raise PathError(f"{path}: expected eight fields a line; run block/extract.py again")
    found = {use: [row[0] for row in rows if row[6] == use] for use in ("POWER", "GROUND")}
    if any(len(nodes) != 1 for nodes in found.values()):
        raise PathError(f"{path}: expected one power and one ground net, found {found}")
    return Nodes(found["POWER"][0], found["GROUND"][0], {row[7]: row[0] for row in rows})


def pwl(high, vdd, edge_at=None, ramp=None):
    level = vdd if high else 0.0
    if edge_at is None:
        return f"dc {level:g}"
    other = 0.0 if high else vdd
    return f"pwl(0 {level:g} {edge_at * 1e-9:.9g} {level:g} {(edge_at + ramp) * 1e-9:.9g} {other:g})"


def deck(block, corner, spice, models, nodes, netlist, simulator, before, after, launch, probes, sta_delay, clocked=False):
    ramp = launch.slew_ns / 0.6
    end = START_NS + ramp + SPAN * sta_delay + TAIL_NS
    half = corner.vdd / 2
    lines = [f"* {block} critical path at {corner.name}", f'.lib "{models}" {corner.process}', f'.include "{spice}"',
             f".temp {corner.temp:g}", f".option {SETTINGS}",
             f"vpower {nodes.power} 0 {corner.vdd:g}", f"vground {nodes.ground} 0 0"]
    levels = {net: False for net in netlist.inputs}
    launched, clock, start = None, None, []
    if clocked:
        levels |= data_inputs(simulator, launch.instance, after[launch.instance])
        launched, clock, start = clock_start(nodes, netlist, simulator, before, launch, corner.vdd, ramp)
    lines += [f"vin_{nodes[net]} {nodes[net]} 0 {corner.vdd if level else 0:g}" for net, level in levels.items()
              if nodes[net] != clock]
    lines += start

    # Register outputs as ideal sources
    for name in simulator.registers:
        if name == launched:
            continue
        cell, pins = netlist.instances[name]
        for pin in simulator.cells[cell].outputs:
            if not pins.get(pin):
                continue
            inverted = pin in simulator.cells[cell].inverted
            first, second = bool(before[name]) != inverted, bool(after[name]) != inverted
            edge_at = START_NS if first != second else None
            lines.append(f"vreg_{nodes[pins[pin]]} {nodes[pins[pin]]} 0 {pwl(first, corner.vdd, edge_at, ramp)}")

    lines += [".control", f"tran 1e-12 {end * 1e-9:.9g} 0 {MAX_STEP_PS * 1e-12:g}", *measures(probes, half, end),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_start(nodes, netlist, simulator, before, launch, vdd, ramp):
    """(register, clock node, deck lines) that start the register at launch from its clock pin.

    The clock edge is an ideal source on the clock pin's net, which overrides the clock tree, and
    the stored value is an initial condition on the outputs, so that D can stay at the new value.
    """
    name = launch.instance
    cell, pins = netlist.instances[name]
    clock = nodes[pins[launch.pin]]
    lines = [f"vclk_{clock} {clock} 0 {pwl(launch.edge == 'fall', vdd, START_NS, ramp)}"]
    stored = []
    for pin in simulator.cells[cell].outputs:
        if pins.get(pin):
            high = bool(before[name]) != (pin in simulator.cells[cell].inverted)
            stored.append(f"v({nodes[pins[pin]]})={vdd if high else 0:g}")
    if not stored:
        raise PathError(f"{name} has no connected output to hold its stored value")
    return name, clock, lines + [".ic " + " ".join(stored)]


def measures(probes, half, end):
    """meas and echo lines giving each probe's crossing and its level at the end, in ngspice's control language."""

    # The last crossing of each net, so that a glitch ahead of the settled edge is passed over
    lines, names = [], []
    for k, (net, edge) in enumerate(probes):
        lines += [f"meas tran t_{k} when v({net})={half:g} {edge}=last",
                  f"meas tran v_{k} find v({net}) at={(end - 0.01) * 1e-9:.9g}"]
        names += [f"t_{k}", f"v_{k}"]
    return lines + ["echo R " + " ".join(f"{name}=$&{name}" for name in names)]


def measure(log, corner, probes):
    """The time of each probe's crossing after the first one's, in ns."""
    found = re.findall(r"^R (.*)$", log, re.M)
    if len(found) != 1:
        raise PathError(f"ngspice gave {len(found)} measurement lines, not one")
    values = {}
    for word in found[0].split():
        name, equals, value = word.partition("=")
        if not equals or not re.fullmatch(r"[tv]_\d+", name) or name in values:
            raise PathError(f"cannot read {word!r} in the ngspice line 'R {found[0]}'")
        values[name] = value
    times = []
    for k, (net, edge) in enumerate(probes):
        try:
            crossing, level = float(values[f"t_{k}"]), float(values[f"v_{k}"])
        except (KeyError, ValueError):
            raise PathError(f"ngspice could not measure the {edge} of {net}") from None
        if (level > corner.vdd / 2) != (edge == "rise"):
            raise PathError(f"{net} ends at {level:.3f} V, not at its {edge} level")
        times.append(crossing * 1e9)
    return [moment - times[0] for moment in times]


#------------------------------------------------------------------------------
# Rail skew
#------------------------------------------------------------------------------

SOURCE = "launch register, both rails ideal sources"
SINGLE = "single-rail output"
CLOCK  = "clock pin of the launch register"


def rail_skew(rise_ns, fall_ns):
    """The falling rail's 50% crossing less the rising rail's, in ps."""
    return round(1e3 * (fall_ns - rise_ns), 1)


def rail_plan(netlist, simulator, outputs, first, second, start, clocked=frozenset()):
    """One row a path output, and the partner rails to probe from probe number start on.

    A row of a dual-rail output names both its pins and nets and which of them rises. Registers
    other than those of clocked are ideal sources in the deck, and single-rail cells have one rail,
    so neither has a skew. A register of clocked is simulated from its clock pin, whose row comes first.
    """
    rows, partners = [], []
    for index, each in enumerate(outputs):
        name, pins = netlist.instances[each.instance]
        cell = simulator.cells[name]
        row = {"stage": index, "pin": f"{each.instance}/{each.pin}", "cell": name, "edge": each.edge, "probe": index}
        if each.instance in clocked and each.pin not in cell.outputs:
            rows.append(row | {"pins": [each.pin], "note": CLOCK})
            continue
        if each.instance in simulator.registers and each.instance not in clocked:
            rows.append(row | {"pins": [each.pin], "note": SOURCE})
            continue
        if each.pin not in cell.pairs:
            rows.append(row | {"pins": [each.pin], "note": SINGLE})
            continue
        true, complement = cell.pairs[each.pin]
        partner = complement if each.pin == true else true
        net = pins.get(partner)
        if not net:
            raise PathError(f"{each.instance}/{partner} is not connected, so the skew of its pair cannot be measured")
        edge = "rise" if second[net] else "fall"
        if first[net] == second[net] or edge == each.edge:
            raise PathError(f"{each.instance}/{partner} does not switch against {each.instance}/{each.pin}")
        rows.append(row | {"pins": [true, complement], "nets": [pins[true], pins[complement]],
                           "partner_probe": start + len(partners)})
        partners.append((net, edge))
    return rows, partners


def skew_rows(rows, times):
    """The rows of rail_plan with each rail's delay from the launch in ns and the skew in ps."""
    found = []
    for row in rows:
        entry = {key: row[key] for key in ("stage", "pin", "cell", "pins")}
        own = round(times[row["probe"]], 4)
        if "partner_probe" not in row:
            found.append(entry | {f"{row['edge']}_ns": own, "skew_ps": None, "note": row["note"]})
            continue
        other = round(times[row["partner_probe"]], 4)
        pin = row["pin"].rsplit("/", 1)[1]
        partner = next(each for each in row["pins"] if each != pin)
        rise, fall = (own, other) if row["edge"] == "rise" else (other, own)
        rising = pin if row["edge"] == "rise" else partner
        found.append(entry | {"nets": row["nets"], "rising": rising, "rise_ns": rise, "fall_ns": fall,
                              "skew_ps": rail_skew(rise, fall)})
    return found


#------------------------------------------------------------------------------
# One block at one corner
#------------------------------------------------------------------------------

def simulate(block, corner, stages, seed=SEED, count=COUNT, build=BUILD, extracted=OUT, runs=RUNS):
    base = results(block, build)
    spice, labels = extracted / f"{block}.spice", extracted / f"{block}.labels"
    if not spice.is_file() or not labels.is_file():
        raise PathError(f"{spice}: no extracted netlist; run block/extract.py {block} first")
    netlist = read_netlist(base / "6_final.v")
    simulator = Simulator(netlist, load_cells({cell for cell, _pins in netlist.instances.values()}))

    strangers = sorted({each.instance for each in stages} - set(netlist.instances))
    if strangers:
        raise PathError(f"the {block} path at {corner.name} names instances that 6_final.v lacks: {', '.join(strangers)}")
    first, origin = launch_stages(netlist, simulator, stages, f"the {block} path at {corner.name}")
    launch, endpoint = stages[origin], stages[-1]
    clocked = origin < first
    if launch.slew_ns is None:
        raise PathError(f"the STA path gives no slew at {launch.instance}/{launch.pin}")
    if endpoint.instance not in simulator.registers:
        raise PathError(f"the {block} path at {corner.name} ends at {endpoint.instance}/{endpoint.pin}, not at a register")
    path = [(netlist.instances[each.instance][1][each.pin], each.edge) for each in stages[first:]]
    worst_delay = endpoint.arrival_ns - launch.arrival_ns
    worst = {f"{each.instance}/{each.pin}": (each.edge, each.arrival_ns - launch.arrival_ns) for each in stages[origin:]}
    before, after, as_sta = sensitise(simulator, launch.instance, path, seed, count)
    agreeing = len(path)
    if not as_sta:
        stages, agreeing = timed_as_simulated(block, corner, stages, first, netlist, simulator.run(after),
                                              runs / block / corner.name)
        launch, endpoint = stages[origin], stages[-1]
        if launch.slew_ns is None:
            raise PathError(f"the STA path of the simulated edges gives no slew at {launch.instance}/{launch.pin}")

    sta_delay = endpoint.arrival_ns - launch.arrival_ns
    try:
        models = kit_file("models")
    except KitError as error:
        raise PathError(str(error)) from None
    outputs = [each for each in stages[first:] if each.pin in simulator.cells[netlist.instances[each.instance][0]].outputs]
    if clocked:
        outputs.insert(0, launch)
    outputs.append(endpoint)
    nodes = read_labels(labels)
    probes = [(nodes[netlist.instances[each.instance][1][each.pin]], each.edge) for each in outputs]
    rows, partners = rail_plan(netlist, simulator, outputs[:-1], simulator.run(before), simulator.run(after), len(probes),
                               {launch.instance} if clocked else set())
    probes += [(nodes[net], edge) for net, edge in partners]
    text = deck(block, corner, spice.resolve(), models, nodes, netlist, simulator, before, after, launch, probes, sta_delay,
                clocked)
    started = time.monotonic()
    try:
        log = run_ngspice(text, runs / block / corner.name)
    except CharError as error:
        raise PathError(str(error)) from None
    seconds = time.monotonic() - started
    times = measure(log, corner, probes)
    arrivals = times[:len(outputs)]
    spice_delay = arrivals[-1]
    return {
        "launch":         f"{launch.instance}/{launch.pin}",
        "launch_edge":    launch.edge,
        "launch_slew_ns": launch.slew_ns,
        "launch_from":    "clock pin" if clocked else "output, ideal sources",
        "endpoint":       f"{endpoint.instance}/{endpoint.pin}",
        "endpoint_edge":  endpoint.edge,
        "stages":         len(path),
        "sta_delay_ns":   round(sta_delay, 4),
        "sta_worst_ns":   round(worst_delay, 4),
        "spice_delay_ns": round(spice_delay, 4),
        "difference_ns":  round(spice_delay - sta_delay, 4),
        "difference_pct": round(100 * (spice_delay - sta_delay) / sta_delay, 2),
        "arrivals":       [arrival(each, launch, moment, worst) for each, moment in zip(outputs, arrivals)],
        "rail_skew":      skew_rows(rows, times),
        "ones_before":    [name for name in simulator.registers if before[name]],
        "edges_as_sta":   as_sta,
        "nets_as_sta":    [agreeing, len(path)],
        "seed":           seed,
        "ngspice_s":      round(seconds, 1),
    }


def arrival(each, launch, moment, worst):
    """One output of the path: the simulated edge, STA's arrival of it, ngspice's, and the worst path's edge and arrival."""
    pin = f"{each.instance}/{each.pin}"
    worst_edge, worst_ns = worst[pin]
    return {"pin": pin, "cell": each.cell, "edge": each.edge, "sta_ns": round(each.arrival_ns - launch.arrival_ns, 4),
            "spice_ns": round(moment, 4), "worst_edge": worst_edge, "worst_sta_ns": round(worst_ns, 4)}


#------------------------------------------------------------------------------
# Skew record
#------------------------------------------------------------------------------

def provenance(argv, root=ROOT):
    """The commit a record is made on; a worktree with uncommitted changes cannot name it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        if done.returncode:
            raise PathError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    changed = git("status", "--porcelain", "--untracked-files=no")
    if changed:
        raise PathError("the worktree has uncommitted changes, so the record could not name its commit:\n" + changed)
    return {"generator":    "block/pathsim.py",
            "command":      " ".join(["python3 block/pathsim.py", *argv]),
            "commit":       git("rev-parse", "--short", "HEAD"),
            "cells_commit": git("log", "-1", "--format=%h", "--", *CELL_PATHS),
            "run_utc":      time.strftime("%Y-%m-%d %H:%M", time.gmtime())}


def record(found, header):
    blocks = {}
    for block, corners in found.items():
        for name, entry in corners.items():
            kept = {key: entry[key] for key in ("launch", "endpoint", "edges_as_sta", "spice_delay_ns", "rail_skew")}
            blocks.setdefault(block, {})[name] = kept
    return header | {"blocks": blocks}


def main(argv=None):
    parser = argparse.ArgumentParser(description="simulate the STA critical path of each routed block in ngspice")
    parser.add_argument("--sta", type=Path, default=STA)
    parser.add_argument("--blocks", nargs="+")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, default=RESULT)
    parser.add_argument("--record", type=Path, help="also write the rail skew table here, with the commit it ran on")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    found, failed, header = {}, False, None
    try:
        if args.record:
            header = provenance(argv)
        if not args.sta.is_file():
            raise PathError(f"{args.sta}: no STA results")
        sta = json.loads(args.sta.read_text())
        corners = load_corners()
        unknown = [name for name in args.corners if name not in corners]
        if unknown:
            raise PathError(f"unknown corners {', '.join(unknown)}")
        runs = [(block, name, critical_path(sta, block, name)) for block in args.blocks or sorted(sta) for name in args.corners]
    except (PathError, CharError, json.JSONDecodeError) as error:
        print(f"pathsim.py: {error}", file=sys.stderr)
        return 1

    # Each run is one ngspice process on one thread
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {(block, name): pool.submit(simulate, block, corners[name], stages, args.seed, args.count)
                   for block, name, stages in runs}
        for (block, name), future in futures.items():
            try:
                entry = future.result()
            except (PathError, ExtractError, CharError) as error:
                print(f"pathsim.py: {block} at {name}: {error}", file=sys.stderr)
                failed = True
                continue
            found.setdefault(block, {})[name] = entry
            print(f"{block} {name}: STA {entry['sta_delay_ns']:.3f} ns, ngspice {entry['spice_delay_ns']:.3f} ns "
                  f"({entry['difference_pct']:+.1f} %), ngspice ran {entry['ngspice_s']:.0f} s")
    if failed:
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(found, indent=2) + "\n")
    if header:
        args.record.write_text(json.dumps(record(found, header), indent=2) + "\n")
        print(f"recorded the rail skew of commit {header['commit']} in {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
