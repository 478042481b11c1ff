#==============================================================================
# characterise.py : ngspice characterisation of one cell at one corner
#==============================================================================

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(HERE))
from kit import KitError, kit_file
from logic import LogicError, load_library

LIMITS = ROOT / "signoff" / "oprix.limits.toml"
GRID = {"slews_ns": (0.01, 1.5), "loads_pf": (0.0005, 0.1)}
POINTS = 7
START_NS = 0.05
MAX_STEP_PS = 10
MAX_STEP_PS_PER_PF = 400.0  # above 25 fF the output edges are slow enough for longer steps
SETTLE_NS = 0.4
SETTLE_NS_PER_PF = 25.0
# The state before each event is entered through the event's own input pair this long ahead of
# its edge. A floating inner net drifts for microseconds after such an edge, and 50 ns lies between
# an edge 3 ns before and none (xnor2_1 B fall at ss: 338, 329 and 318 ps).
HOLD_NS = 50.0
HOLD_MAX_STEP_PS = 100
SLOW_SUPPLY = 1.7       # below this, windows are doubled
SETTLED = 0.05          # share of the swing an output may lie off its rail at the window's end
OPTIONS = "klu reltol=1e-4 chgtol=1e-16"
LEAKAGE_OPTIONS = "reltol=1e-7 abstol=1e-16 vntol=1e-10"
TRANSIENT_OPTIONS = "reltol=1e-4 abstol=1e-12 vntol=1e-6 method=trap trtol=0.25"
MEASURE = re.compile(r"^([RL]) (\d+) (.*)$")
PAIR = re.compile(r"(\w+)=(\S*)")
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|no such vector|"
                    r"could not find a valid modelname|Unable to open", re.M)


class CharError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Corners and grid
#------------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{path}: cannot read the corners: {error}") from None
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
            for entry in table.get("corner", [])}


def geometric(low, high, count=POINTS):
    ratio = (high / low) ** (1 / (count - 1))
    return [float(f"{low * ratio ** k:.7g}") for k in range(count)]


def grid():
    return {axis: geometric(*ends) for axis, ends in GRID.items()}


#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

def corner_models(path, section):
    """The lines of one .lib section of the kit's model library, with absolute include paths."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharError(f"{path}: cannot read the models: {error}") from None
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if not inside:
            inside = keyword == ".lib" and words[1:] == [section]
            continue
        if keyword == ".endl":
            return lines
        if keyword == ".param":
            lines.append(line.strip())
        elif keyword in (".include", ".inc") and len(words) == 2:
            included = path.parent / words[1].strip('"')
            if not included.is_file():
                raise CharError(f"{path}: section {section} includes {words[1]}, which is missing")
            lines.append(f'.include "{included}"')
        else:
            raise CharError(f"{path}: cannot expand the line {line.strip()!r} of section {section}")
    raise CharError(f"{path}: no complete .lib {section} section")


def subckt_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: no extracted netlist; run signoff extract first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharError(f"{path}: no .subckt {cell}")


def inner_nets(path, cell):
    """The nets of the cell's netlist that are none of its ports, in the order they first appear."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"{path}: cannot read the netlist: {error}") from None
    ports, found, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if not inside:
            if kind == "." and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
                inside, ports = True, {word.lower() for word in words[2:]}
            continue
        if words[0].lower() == ".ends":
            return found
        if kind == "x":
            params = next((k for k, word in enumerate(words) if "=" in word), len(words))
            nets = words[1:params - 1]
        elif kind in "cr" and len(words) >= 4:
            nets = words[1:3]
        elif kind == "m" and len(words) >= 6:
            nets = words[1:5]
        else:
            raise CharError(f"{path}: cannot read the line {line.strip()!r} of {cell}")
        if not nets:
            raise CharError(f"{path}: the line {line.strip()!r} of {cell} joins no net")
        found += [net for net in nets if net.lower() not in ports and net != "0" and net not in found]
    raise CharError(f"{path}: no complete .subckt {cell}")


def node(port):
    return port.lower()


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

@dataclass
class Event:
    pin: str                  # true rail of the pair that switches
    side: dict                # true rails of the other inputs
    edge: str                 # of the true rail: rise or fall
    before: dict = field(default_factory=dict)
    after: dict = field(default_factory=dict)


def events(logic):
    found = []
    for pin in logic.inputs:
        for side in logic.side_states(pin):
            for edge in ("rise", "fall"):
                start = 0 if edge == "rise" else 1
                before = _rails(logic, side | {pin: start})
                after = _rails(logic, side | {pin: 1 - start})
                found.append(Event(pin, side, edge, before, after))
    return found


def _rails(logic, true):
    state = {}
    for pin in logic.inputs:
        state[pin], state[pin + "_N"] = true[pin], 1 - true[pin]
    value = logic.value(true)
    state[logic.output], state[logic.output_n] = value, 1 - value
    return state


def window(corner, slew_ns, load_pf):
    ramp = slew_ns / 0.6
    settle = SETTLE_NS + SETTLE_NS_PER_PF * load_pf
    if corner.vdd < SLOW_SUPPLY:
        settle *= 2
    return ramp, START_NS + ramp + settle


def max_step_ps(load_pf):
    return max(MAX_STEP_PS, MAX_STEP_PS_PER_PF * load_pf)


def pwl(level, vdd, edge_at=None, ramp=None, end=None):
    if edge_at is None:
        return f"[ 0 {level * vdd:g} 1 {level * vdd:g} ]"
    other = 1 - level
    times = [f"{ns * 1e-9:.9g}" for ns in (edge_at, edge_at + ramp, end)]
    return f"[ 0 {level * vdd:g} {times[0]} {level * vdd:g} {times[1]} {other * vdd:g} {times[2]} {other * vdd:g} ]"


def sources_of(logic):
    inputs = [pin for true in logic.inputs for pin in (true, true + "_N")]
    return [f"v{node(port)}" for port in ["VPWR", "VPB", *inputs]]


def measure_names(logic):
    """The names on each L (leakage) and R (run) line of the log, in their order."""
    sources, outputs = sources_of(logic), logic.outputs
    run = [f"{tag}_{node(pin)}" for pin in outputs for tag in ("t_mid", "t_low", "t_high", "v_end")]
    return {"L": [*(f"i_{name}" for name in sources), *(f"v_{node(pin)}" for pin in outputs)],
            "R": [*run, *(f"q_{name}" for name in sources)]}


def circuit(cell, logic, corner, netlist, models):
    """The deck's lines up to the cell's instance: models, supplies, input sources and output loads."""
    ports = subckt_ports(netlist, cell)
    inputs = [pin for true in logic.inputs for pin in (true, true + "_N")]
    supplies = {"VPWR": corner.vdd, "VPB": corner.vdd, "VGND": 0.0, "VNB": 0.0}
    missing = set(inputs + logic.outputs + list(supplies)) - set(ports)
    if missing:
        raise CharError(f"{netlist}: {cell} lacks the ports {', '.join(sorted(missing))}")

    # The corner's section of the kit's library is written out line by line. ngspice takes
    # about ten seconds over a .lib line of that library and well under one over the section.
    lines = [f"* {cell} at {corner.name}", *corner_models(models, corner.process), f'.include "{netlist}"',
             f".temp {corner.temp:g}", f".option {OPTIONS}"]
    lines += [f"v{node(port)} {node(port)} 0 {volts:g}" for port, volts in supplies.items()]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in inputs]
    lines += [f"c{node(pin)} {node(pin)} 0 1f" for pin in logic.outputs]
    lines.append(f"xdut {' '.join(node(port) for port in ports)} {cell}")
    return lines, inputs


def held_nodes(cell, logic, netlist):
    """The nodes whose levels an event's history hands to its runs: the outputs and every inner net."""
    return [*(node(pin) for pin in logic.outputs), *(f"xdut.{node(net)}" for net in inner_nets(netlist, cell))]


def history_deck(cell, logic, corner, netlist, models):
    """One transient an event, from the operating point of the state after it, whose input pair
    then switches into the state before it and holds there for HOLD_NS."""
    lines, inputs = circuit(cell, logic, corner, netlist, models)
    nodes = held_nodes(cell, logic, netlist)
    axes = grid()
    ramp = axes["slews_ns"][0] / 0.6
    lines += [".control", "save " + " ".join(nodes), f"option {TRANSIENT_OPTIONS}"]
    lines += [f"alter c{node(pin)} = {axes['loads_pf'][0] * 1e-12:.6g}" for pin in logic.outputs]
    for k, event in enumerate(events(logic)):
        for pin in inputs:
            if pin in (event.pin, event.pin + "_N"):
                lines.append(f"alter @v{node(pin)}[pwl] = "
                             + pwl(event.after[pin], corner.vdd, START_NS, ramp, HOLD_NS + 1))
            else:
                lines.append(f"alter @v{node(pin)}[pwl] = {pwl(event.before[pin], corner.vdd)}")
        lines.append(f"tran 1e-12 {HOLD_NS * 1e-9:.9g} 0 {HOLD_MAX_STEP_PS * 1e-12:.6g}")
        lines += [f"meas tran h_{n} find v({name}) at={(HOLD_NS - 0.001) * 1e-9:.9g}" for n, name in enumerate(nodes)]
        lines += [f"echo R {k} " + " ".join(f"h_{n}=$&h_{n}" for n in range(len(nodes))), "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def entry_levels(cell, logic, corner, nodes, measured):
    """[{node: volts}] an event from the history runs; each output must stand at its level before the event."""
    levels = []
    for k, event in enumerate(events(logic)):
        values = {name: measured["R"][k][f"h_{n}"] for n, name in enumerate(nodes)}
        for pin in logic.outputs:
            if abs(values[node(pin)] - event.before[pin] * corner.vdd) > SETTLED * corner.vdd:
                raise CharError(f"{cell} at {corner.name}: {pin} stands at {values[node(pin)]:.3g} V "
                                f"{HOLD_NS:g} ns after {event.pin} entered the state before its {event.edge}")
        levels.append(values)
    return levels


def deck(cell, logic, corner, netlist, models, history, axes=None):
    """The leakage points, then one transient a pair event and grid point, each from the levels
    that the event's history left (history: [{node: volts}] in the order of events())."""
    lines, inputs = circuit(cell, logic, corner, netlist, models)
    outputs = logic.outputs
    axes = axes or grid()
    half, low, high = corner.vdd / 2, 0.2 * corner.vdd, 0.8 * corner.vdd
    found = events(logic)
    if not found or len(history) != len(found):
        raise CharError(f"{cell}: {len(history)} histories for {len(found)} events")
    nodes = list(history[0])
    if any(list(levels) != nodes for levels in history):
        raise CharError(f"{cell}: the histories hold different nodes")

    # Each run's operating point holds these nodes at the levels of its event's history.
    # A net that the state before the event leaves floating keeps the level that the
    # entering edge gave it, where a free operating point would set it by leakage alone.
    lines.append(".param " + " ".join(f"hold_{n}=0" for n in range(len(nodes))))
    lines.append(".ic " + " ".join(f"v({name})={{hold_{n}}}" for n, name in enumerate(nodes)))
    lines.append(".control")
    sources, names = sources_of(logic), measure_names(logic)
    save = "save " + " ".join([*(node(pin) for pin in outputs), *(f"{name}#branch" for name in sources)])
    lines.append(save)

    # Leakage in every legal state, which the .ic lines do not touch. A leaking cell draws well
    # under a nanoamp, below what the transient tolerances resolve, so the operating points
    # run with tighter ones.
    lines.append(f"option {LEAKAGE_OPTIONS}")
    for k, state in enumerate(logic.states()):
        for pin in inputs:
            lines.append(f"alter @v{node(pin)}[pwl] = {pwl(state[pin], corner.vdd)}")
        lines += ["op", *(f"let i_{name} = i({name})" for name in sources)]
        lines += [f"let v_{node(pin)} = v({node(pin)})" for pin in outputs]
        lines += [f"echo L {k} " + " ".join(f"{name}=$&{name}" for name in names["L"]), "destroy all"]

    # One transient a pair event and grid point, both rails loaded alike. A reset takes in
    # the event's levels and drops the options and the save list, which are given again.
    # The time step follows a tight truncation error, with a ceiling for the flat stretches.
    # Trapezoidal steps are used because the integral of a source current then matches the
    # charge moved. With Gear's, the energy at heavy loads drifts as the steps grow.
    runs = []
    for event, levels in zip(found, history):
        lines += [f"alterparam hold_{n}={levels[name]:.9g}" for n, name in enumerate(nodes)]
        lines += ["reset", f"option {TRANSIENT_OPTIONS}", save]
        for s, slew in enumerate(axes["slews_ns"]):
            for c, load in enumerate(axes["loads_pf"]):
                ramp, end = window(corner, slew, load)
                k = len(runs)
                runs.append({"event": event, "slew": s, "load": c})
                for pin in inputs:
                    moves = pin in (event.pin, event.pin + "_N")
                    lines.append(f"alter @v{node(pin)}[pwl] = "
                                 + pwl(event.before[pin], corner.vdd, START_NS if moves else None, ramp, end + 1))
                lines += [f"alter c{node(pin)} = {load * 1e-12:.6g}" for pin in outputs]
                lines.append(f"tran 1e-12 {end * 1e-9:.9g} 0 {max_step_ps(load) * 1e-12:.6g}")
                for pin in outputs:
                    way = "rise" if event.after[pin] > event.before[pin] else "fall"
                    for tag, level in (("mid", half), ("low", low), ("high", high)):
                        lines.append(f"meas tran t_{tag}_{node(pin)} when v({node(pin)})={level:g} {way}=last")
                    lines.append(f"meas tran v_end_{node(pin)} find v({node(pin)}) at={(end - 0.001) * 1e-9:.9g}")
                for name in sources:
                    lines.append(f"meas tran q_{name} integ i({name}) from=0 to={end * 1e-9:.9g}")
                lines += [f"echo R {k} " + " ".join(f"{name}=$&{name}" for name in names["R"]), "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", runs, sources


def simulate(cell, logic, corner, netlist, models, folder, axes=None):
    """The history runs, then the leakage points and the measured runs: (runs, sources, measured)."""
    folder = Path(folder)
    text, nodes = history_deck(cell, logic, corner, netlist, models)
    names = {"L": [], "R": [f"h_{n}" for n in range(len(nodes))]}
    found = parse_log(run_ngspice(text, folder / "history"), 0, len(events(logic)), names)
    history = entry_levels(cell, logic, corner, nodes, found)
    text, runs, sources = deck(cell, logic, corner, netlist, models, history, axes)
    log = run_ngspice(text, folder)
    return runs, sources, parse_log(log, 2 ** len(logic.inputs), len(runs), measure_names(logic))


def run_ngspice(text, folder, minutes=30, seed=None):
    """One ngspice run on one thread; a seed fixes the draws of the kit's mismatch models."""
    folder.mkdir(parents=True, exist_ok=True)
    if seed is not None:
        # The netlist's seed option after the title line; ngspice's rndseed variable alone
        # left the agauss draws of the _mm models different from run to run
        title, _, rest = text.partition("\n")
        text = f"{title}\n.option seed={int(seed)}\n{rest}"
    (folder / "deck.sp").write_text(text)
    init = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
    (folder / ".spiceinit").write_text(init)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharError(f"ngspice ran past {minutes} minutes in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise CharError(f"ngspice exited with {done.returncode}; see {folder / 'ngspice.log'}")
    if match := ERRORS.search(log):
        raise CharError(f"ngspice reported '{match.group(0).strip()}'; see {folder / 'ngspice.log'}")
    return log


#------------------------------------------------------------------------------
# Reduction
#------------------------------------------------------------------------------

def parse_log(log, leakage_count, run_count, names=None):
    """{"L": {k: {name: value}}, "R": {k: {name: value}}} from the echo lines; every line must read and,
    given names, hold exactly the measures of names[kind]."""
    found = {"L": {}, "R": {}}
    for line in log.splitlines():
        if not line.startswith(("L ", "R ")):
            continue
        match = MEASURE.match(line)
        if not match:
            raise CharError(f"cannot read the ngspice line {line!r}")
        kind, k, rest = match.group(1), int(match.group(2)), match.group(3)
        if k in found[kind]:
            raise CharError(f"ngspice gave two {kind} lines for run {k}")
        values = {}
        for word in rest.split():
            pair = PAIR.fullmatch(word)
            if not pair:
                raise CharError(f"cannot read {word!r} in the ngspice line {line!r}")
            try:
                number = float(pair.group(2))
            except ValueError:
                raise CharError(f"a measure failed: {word!r} in the ngspice line {line!r}") from None
            if not math.isfinite(number):
                raise CharError(f"a measure is not finite: {word!r}")
            values[pair.group(1)] = number
        missing = [name for name in names[kind] if name not in values] if names else []
        extra = [name for name in values if name not in names[kind]] if names else []
        if missing or extra:
            told = ", ".join([*(f"no {name}" for name in missing), *(f"an unknown {name}" for name in extra)])
            raise CharError(f"the ngspice line {kind} {k} has {told}")
        found[kind][k] = values
    for kind, count in (("L", leakage_count), ("R", run_count)):
        missing = [k for k in range(count) if k not in found[kind]]
        if missing:
            raise CharError(f"ngspice gave no {kind} line for run {missing[0]} (of {count})")
        beyond = [k for k in found[kind] if k >= count]
        if beyond:
            raise CharError(f"ngspice gave the line {kind} {beyond[0]}, past the last run ({count - 1})")
    return found


def reduce(cell, logic, corner, runs, sources, measured, axes=None):
    axes = axes or grid()
    vdd = corner.vdd
    outputs = logic.outputs
    inputs = [pin for true in logic.inputs for pin in (true, true + "_N")]
    size = len(axes["slews_ns"])
    result = {"cell": cell, "corner": corner.name, "process": corner.process, "vdd": vdd, "temp": corner.temp,
              "slews_ns": axes["slews_ns"], "loads_pf": axes["loads_pf"], "events": [], "leakage_nw": [],
              "capacitance_pf": {}}

    supply_leakage = {}
    for k, state in enumerate(logic.states()):
        values = measured["L"][k]
        watts = -sum((vdd if name in ("vvpwr", "vvpb") else state[_pin_of(name, inputs)] * vdd) * values[f"i_{name}"]
                     for name in sources)
        levels = {pin: values[f"v_{node(pin)}"] for pin in outputs}
        result["leakage_nw"].append({"state": state, "value": watts * 1e9, "outputs_v": levels})
        supply_leakage[_key(state, inputs)] = -vdd * sum(values[f"i_{name}"] for name in ("vvpwr", "vvpb"))

    tables = {}
    for k, run in enumerate(runs):
        event, values = run["event"], measured["R"][k]
        key = (event.pin, tuple(sorted(event.side.items())), event.edge)
        entry = tables.setdefault(key, {"pin": event.pin, "side": event.side, "edge": event.edge,
                                        "outputs": {pin: ("rise" if event.after[pin] else "fall") for pin in outputs},
                                        "delay_ns": {pin: _empty(size) for pin in outputs},
                                        "transition_ns": {pin: _empty(size) for pin in outputs},
                                        "energy_pj": _empty(size), "charge_pc": {}})
        s, c = run["slew"], run["load"]
        slew, load = axes["slews_ns"][s], axes["loads_pf"][c]
        ramp, end = window(corner, slew, load)
        middle = (START_NS + ramp / 2) * 1e-9
        for pin in outputs:
            target = event.after[pin] * vdd
            if abs(values[f"v_end_{node(pin)}"] - target) > SETTLED * vdd:
                raise CharError(f"{cell} at {corner.name}: {pin} has not settled by {end:.3g} ns "
                                f"after {event.pin} {event.edge} (slew {slew} ns, load {load} pF)")
            entry["delay_ns"][pin][s][c] = (values[f"t_mid_{node(pin)}"] - middle) * 1e9
            entry["transition_ns"][pin][s][c] = abs(values[f"t_high_{node(pin)}"] - values[f"t_low_{node(pin)}"]) * 1e9
        # Leakage of the state before the input's mid-point and of the state after it
        standing = (supply_leakage[_key(event.before, inputs)] * middle
                    + supply_leakage[_key(event.after, inputs)] * (end * 1e-9 - middle))
        supply = -vdd * sum(values[f"q_{name}"] for name in ("vvpwr", "vvpb")) - standing
        rising = sum(load * 1e-12 * vdd ** 2 for pin in outputs if event.after[pin] > event.before[pin])
        entry["energy_pj"][s][c] = (supply - rising) * 1e12
        for pin in (event.pin, event.pin + "_N"):
            charge = entry["charge_pc"].setdefault(pin, _empty(size))
            charge[s][c] = -values[f"q_v{node(pin)}"] * 1e12
    result["events"] = list(tables.values())

    # Pin capacitance from the charge of each input's own edge, at the lightest load
    quick = min(range(size), key=lambda s: abs(axes["slews_ns"][s] - 0.05))
    for pin in inputs:
        by_edge = {}
        for entry in result["events"]:
            if pin not in entry["charge_pc"]:
                continue
            rises = (entry["edge"] == "rise") == (not pin.endswith("_N"))
            by_edge.setdefault("rise" if rises else "fall", []).append(abs(entry["charge_pc"][pin][quick][0]) / vdd)
        if set(by_edge) != {"rise", "fall"}:
            raise CharError(f"{cell}: no run moves {pin} both ways")
        result["capacitance_pf"][pin] = {edge: max(values) for edge, values in by_edge.items()}
    return result


def _pin_of(source, inputs):
    for pin in inputs:
        if source == f"v{node(pin)}":
            return pin
    raise CharError(f"no input drives {source}")


def _key(state, inputs):
    return tuple(state[pin] for pin in inputs)


def _empty(size):
    return [[None] * size for _ in range(size)]


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def characterise(cell, corner_name, netlist, out, folder):
    corners = load_corners()
    if corner_name not in corners:
        raise CharError(f"no corner {corner_name} in {LIMITS}")
    library = load_library()
    if cell not in library:
        raise CharError(f"{cell} is not in {HERE / 'library.toml'}")
    corner, logic = corners[corner_name], library[cell]
    started = time.monotonic()
    runs, sources, measured = simulate(cell, logic, corner, Path(netlist).resolve(), kit_file("models"), folder)
    result = reduce(cell, logic, corner, runs, sources, measured)
    result["seconds"] = round(time.monotonic() - started, 1)
    result["transients"] = len(runs)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise one cell at one corner.")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--out", help="default build/char/CORNER/CELL.json")
    args = parser.parse_args(argv)
    netlist = args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice"
    out = Path(args.out or ROOT / "build" / "char" / args.corner / f"{args.cell}.json")
    try:
        result = characterise(args.cell, args.corner, netlist, out, out.with_suffix(""))
    except (CharError, KitError, LogicError) as error:
        sys.exit(f"characterise: {error}")
    print(f"characterised {args.cell} at {args.corner} in {result['seconds']} s ({result['transients']} transients)")


if __name__ == "__main__":
    main()
