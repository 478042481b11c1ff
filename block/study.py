#==============================================================================
# study.py : energy per comparison of the routed blocks
#==============================================================================

import argparse
import hashlib
import json
import random
import re
import sys
import time
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(HERE))
from characterise import CharError, load_corners, run_ngspice
from extract import BUILD, OUT, ExtractError, results
from kit import KitError, kit_file
from pathsim import CONSTANTS, MAX_STEP_PS, SETTINGS, PathError, Simulator, load_cells, read_labels, read_netlist
from reference import compare

RESULT        = BUILD / "study.json"
RUNS          = BUILD / "study"
CYCLE         = RUNS / "cycle.json"
RECORD        = HERE / "cycle_energy.json"
CHARACTERISE  = ROOT / "char" / "characterise.py"

# What the one-cycle record depends on: the cells, the block and its flow, and the code that simulates it
RECORD_SOURCES = ("cells/*/oprix_dcvsl__*.cdl", "cells/*/layout.py", "layout/*.py", "layout/*.tcl", "layout/rules.toml",
                  "lef/oprix_dcvsl__*.lef", "lib/oprix_dcvsl__*.lib", "lib/kit_cells__*.lib", "block/generate.py",
                  "block/dcvsl.mk", "block/oprix_cmp16.sdc", "block/extract.py", "block/extract.tcl",
                  "block/pathsim.py", "block/study.py", "char/characterise.py")
BLOCKS        = ("dcvsl", "synth")
CORNER        = "tt_027C_1v80"
BITS          = 16
SEED          = 7
COUNT         = 32
EQUAL_SHARE   = 8         # one vector in this many has equal operands
PERIOD_NS     = 4.0
RAMP_NS       = 0.05
FIRST_EDGE_NS = 2.0
CHANGE_NS     = 2.0       # after each rising edge
SAMPLE_NS     = 0.1       # ahead of each rising edge
OUTPUTS       = ("OUT[0]", "OUT[1]", "GT")
RAILS         = 0.1       # share of the supply an output sample may lie off its rail
MINUTES       = 600
UNITS         = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}

# One-cycle check: three edges settle the registers, then a held cycle and a
# cycle that clocks in the second vector. Its inputs change 1 ns ahead of the
# edge, so that the window also holds the slowest settling after the edge.
CHECK_FIRST_EDGE_NS = 1.0
CHECK_LEAD_NS       = 1.0
CHECK_EDGES         = 4


class StudyError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Vectors
#------------------------------------------------------------------------------

def vectors(seed=SEED, count=COUNT, bits=BITS):
    """count + 1 seeded operand sets (a, b, tc), the first of which only leads."""
    generator = random.Random(seed)
    found = []
    for _ in range(count + 1):
        a, b, tc = generator.getrandbits(bits), generator.getrandbits(bits), generator.getrandbits(1)
        if generator.randrange(EQUAL_SHARE) == 0:
            b = a
        found.append((a, b, tc))
    return found


def port_levels(vector, bits=BITS):
    a, b, tc = vector
    levels = {"TC": bool(tc)}
    for i in range(bits):
        levels[f"A[{i}]"] = bool(a >> i & 1)
        levels[f"B[{i}]"] = bool(b >> i & 1)
    return levels


#------------------------------------------------------------------------------
# Energy arithmetic
#------------------------------------------------------------------------------

def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match or match.group(2).lower() not in UNITS:
        raise StudyError(f"cannot read the capacitance {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def net_capacitance(text):
    """{node: farads} from the capacitors of an extracted netlist; a coupling capacitor counts in full on both nodes."""
    totals = defaultdict(float)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0][0] not in "Cc":
            continue
        value = farads(fields[3])
        for name in fields[1:3]:
            totals[name.lower()] += value
    return dict(totals)


def switching_energy(capacitance, rising, vdd):
    """Joules drawn from the supply to raise each node of rising from 0 to vdd."""
    missing = [name for name in rising if name not in capacitance]
    if missing:
        raise StudyError(f"the extraction holds no capacitance on {', '.join(missing[:8])}")
    return sum(capacitance[name] for name in rising) * vdd ** 2


def supply_energy(charge, vdd):
    """Joules drawn from a supply source whose integrated current is charge; ngspice counts a sourcing current negative."""
    return -charge * vdd


#------------------------------------------------------------------------------
# Files
#------------------------------------------------------------------------------

def extracted_files(block, extracted=OUT):
    spice, labels = extracted / f"{block}.spice", extracted / f"{block}.labels"
    if not spice.is_file() or not labels.is_file():
        raise StudyError(f"{spice}: no extracted netlist; run block/extract.py {block} first")
    try:
        return spice, labels, read_labels(labels)
    except PathError as error:
        raise StudyError(str(error)) from None


def models():
    try:
        return kit_file("models")
    except KitError as error:
        raise StudyError(str(error)) from None


def corner_named(name=CORNER):
    try:
        corners = load_corners()
    except CharError as error:
        raise StudyError(str(error)) from None
    if name not in corners:
        raise StudyError(f"unknown corner {name}")
    return corners[name]


def node_of(nodes, net):
    try:
        return nodes[net]
    except PathError as error:
        raise StudyError(str(error)) from None


#------------------------------------------------------------------------------
# ngspice deck
#------------------------------------------------------------------------------

def seconds(ns):
    return f"{ns * 1e-9:.9g}"


def waveform(levels, changes_ns, vdd):
    """A source that holds levels[0], then moves to each next level at its change time."""
    points = [(0.0, levels[0])]
    for level, previous, at in zip(levels[1:], levels, changes_ns):
        if level != previous:
            points += [(at, previous), (at + RAMP_NS, level)]
    if len(points) == 1:
        return f"dc {vdd if levels[0] else 0:g}"
    return "pwl(" + " ".join(f"{seconds(at)} {vdd if level else 0:g}" for at, level in points) + ")"


def deck(title, spice, nodes, corner, sequence, changes_ns, first_edge_ns, end_ns, windows, samples):
    """windows: (name, from ns, to ns) of supply charge; samples: (name, node, at ns) of voltage."""
    vdd = corner.vdd
    lines = [f"* {title}", f'.lib "{models()}" {corner.process}', f'.include "{spice}"', f".temp {corner.temp:g}",
             f".option {SETTINGS}",
             f"vpower {nodes.power} 0 {vdd:g}",
             f"vground {nodes.ground} 0 0",
             f"vclk {node_of(nodes, 'CLK')} 0 pulse(0 {vdd:g} {seconds(first_edge_ns)} {seconds(RAMP_NS)} "
             f"{seconds(RAMP_NS)} {seconds(PERIOD_NS / 2 - RAMP_NS)} {seconds(PERIOD_NS)})"]
    levels = [port_levels(vector) for vector in sequence]
    for net in sorted(levels[0]):
        name = node_of(nodes, net)
        lines.append(f"vin_{name} {name} 0 {waveform([each[net] for each in levels], changes_ns, vdd)}")

    lines += [".control", f"tran 1e-12 {seconds(end_ns)} 0 {MAX_STEP_PS * 1e-12:g}"]
    names = []
    for name, start, stop in windows:
        lines.append(f"meas tran {name} integ i(vpower) from={seconds(start)} to={seconds(stop)}")
        names.append(name)
    for name, probe, at in samples:
        lines.append(f"meas tran {name} find v({probe}) at={seconds(at)}")
        names.append(name)

    # Short echo lines, one group of measures each
    for k in range(0, len(names), 16):
        lines.append("echo R " + " ".join(f"{name}=$&{name}" for name in names[k:k + 16]))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measurements(log):
    values = {}
    for line in re.findall(r"^R (.*)$", log, re.M):
        for pair in line.split():
            name, _, text = pair.partition("=")
            try:
                values[name] = float(text)
            except ValueError:
                raise StudyError(f"ngspice could not measure {name}") from None
    return values


def simulate(text, folder):
    started = time.monotonic()
    try:
        log = run_ngspice(text, folder, minutes=MINUTES)
    except CharError as error:
        raise StudyError(str(error)) from None
    return measurements(log), time.monotonic() - started


#------------------------------------------------------------------------------
# Energy per comparison
#------------------------------------------------------------------------------

def edge_ns(n, first=FIRST_EDGE_NS):
    return first + n * PERIOD_NS


def check_outputs(levels, sequence, vdd):
    """Mismatches of the sampled (vector index, port) levels against the reference model."""
    mismatches = []
    for n, vector in enumerate(sequence):
        out, gt = compare(*vector, BITS)
        expected = {"OUT[0]": out & 1, "OUT[1]": out >> 1, "GT": gt}
        for port in OUTPUTS:
            level = levels[(n, port)]
            if RAILS * vdd < level < (1 - RAILS) * vdd:
                mismatches.append(f"vector {n} (A={vector[0]:#06x} B={vector[1]:#06x} TC={vector[2]}): "
                                  f"{port} at {level:.3f} V")
            elif int(level > vdd / 2) != expected[port]:
                mismatches.append(f"vector {n} (A={vector[0]:#06x} B={vector[1]:#06x} TC={vector[2]}): "
                                  f"{port} is {int(level > vdd / 2)}, expected {expected[port]}")
    return mismatches


def study(block, seed=SEED, count=COUNT, extracted=OUT, runs=RUNS):
    spice, _labels, nodes = extracted_files(block, extracted)
    corner = corner_named()
    sequence = vectors(seed, count)

    # Vector n is clocked in at edge n and its result leaves the output registers at edge n + 1
    changes = [edge_ns(n - 1) + CHANGE_NS for n in range(1, len(sequence))]
    start = changes[0]
    stop = start + count * PERIOD_NS
    samples, ports = [], {}
    for n in range(len(sequence)):
        for j, port in enumerate(OUTPUTS):
            samples.append((f"s_{n}_{j}", node_of(nodes, port), edge_ns(n + 2) - SAMPLE_NS))
            ports[f"s_{n}_{j}"] = (n, port)
    end = edge_ns(len(sequence) + 1)
    text = deck(f"{block} energy per comparison at {corner.name}", spice.resolve(), nodes, corner, sequence, changes,
                FIRST_EDGE_NS, end, [("charge", start, stop)], samples)
    values, elapsed = simulate(text, runs / block)

    mismatches = check_outputs({ports[name]: values[name] for name in ports}, sequence, corner.vdd)
    if mismatches:
        raise StudyError(f"{block}: {len(mismatches)} output samples differ from the reference model: "
                         + "; ".join(mismatches[:4]))
    energy = supply_energy(values["charge"], corner.vdd) / count
    return {
        "energy_per_comparison_pj": round(energy * 1e12, 4),
        "vectors":                  count,
        "seed":                     seed,
        "ngspice_s":                round(elapsed, 1),
        "vdd":                      corner.vdd,
        "corner":                   corner.name,
    }


#------------------------------------------------------------------------------
# Hand calculation for one vector pair
#------------------------------------------------------------------------------

def settle(simulator, inputs, state):
    """{net: bool} with the primary inputs at inputs and every register at its bit in state."""
    values = {net: int(bool(level)) for net, level in (dict(inputs) | CONSTANTS).items()}
    for name in simulator.registers:
        cell, pins = simulator.netlist.instances[name]
        for pin in simulator.cells[cell].outputs:
            if pins.get(pin):
                values[pins[pin]] = int(bool(state[name]) != (pin in simulator.cells[cell].inverted))
    try:
        for net in simulator.drivers:
            simulator._net(net, values, set(), 1)
    except PathError as error:
        raise StudyError(str(error)) from None
    return {net: bool(level) for net, level in values.items()}


def captured(simulator, values):
    state = {}
    for name in simulator.registers:
        data = simulator.netlist.instances[name][1].get("D")
        if data not in values:
            raise StudyError(f"the register {name} has no data net")
        state[name] = int(values[data])
    return state


def toggles(simulator, before, after):
    """(settled nets before, after) for one clock edge that takes in after, with every register settled under before."""
    quiet = {net: False for net in simulator.netlist.inputs}
    held, changed = quiet | port_levels(before), quiet | port_levels(after)
    state = {name: 0 for name in simulator.registers}
    for _ in range(len(simulator.registers) + 1):
        following = captured(simulator, settle(simulator, held, state))
        if following == state:
            break
        state = following
    else:
        raise StudyError("the registers do not settle under a held vector")
    first = settle(simulator, held, state)
    second = settle(simulator, changed, captured(simulator, settle(simulator, changed, state)))
    return first, second


def record_digest(root=ROOT):
    digest = hashlib.sha256()
    for pattern in RECORD_SOURCES:
        paths = sorted(Path(root).glob(pattern))
        if not paths:
            raise StudyError(f"no file matches {pattern}, a source of the one-cycle record")
        for path in paths:
            digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def read_record(path=RECORD, root=ROOT):
    """The ngspice values of the committed one-cycle run, which must be as new as its sources."""
    try:
        record = json.loads(Path(path).read_text())
        values, elapsed, digest = record["values"], float(record["ngspice_s"]), record["sources_sha256"]
        values = {name: float(value) for name, value in values.items()}
    except FileNotFoundError:
        raise StudyError(f"{path}: no one-cycle record; python3 block/study.py --cycle-only writes it") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise StudyError(f"{path}: cannot read the one-cycle record: {error!r}") from None
    if digest != record_digest(root):
        raise StudyError(f"{path}: stale, its sources changed since the run; python3 block/study.py --cycle-only renews it")
    return values, elapsed


def write_record(cycle, path=RECORD):
    record = {"generator": "block/study.py", "command": "python3 block/study.py --cycle-only",
              "sources_sha256": record_digest(), "block": "dcvsl", "corner": CORNER, "seed": SEED,
              "ngspice_s": cycle["ngspice_s"], "values": cycle["values"]}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def cached_run(text, spice, cache, folder):
    """ngspice values of the deck, from the build's cache while the deck, the netlist and the code are unchanged."""
    key = hashlib.sha256()
    for part in (text.encode(), spice.read_bytes(), Path(__file__).read_bytes(), CHARACTERISE.read_bytes()):
        key.update(part)
    key = key.hexdigest()
    try:
        found = json.loads(cache.read_text())
    except (FileNotFoundError, json.JSONDecodeError):
        found = {}
    if found.get("key") == key:
        return found["values"], found["ngspice_s"], True
    values, elapsed = simulate(text, folder)
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"key": key, "ngspice_s": round(elapsed, 1), "values": values}, indent=1) + "\n")
    return values, elapsed, False


def cycle_energy(block="dcvsl", seed=SEED, build=BUILD, extracted=OUT, runs=RUNS, cache=CYCLE, record=None):
    """Hand-calculated and simulated energy of the edge that clocks in the second seeded vector after the first.

    With a record, the ngspice values come from that committed run in place of a new one.
    """
    spice, _labels, nodes = extracted_files(block, extracted)
    corner = corner_named()
    try:
        netlist = read_netlist(results(block, build) / "6_final.v")
        simulator = Simulator(netlist, load_cells({cell for cell, _pins in netlist.instances.values()}))
    except (PathError, ExtractError) as error:
        raise StudyError(str(error)) from None
    before, after = vectors(seed, 1)
    first, second = toggles(simulator, before, after)

    # Primary inputs are charged by their ideal sources, not by the supply
    driven = [net for net in simulator.drivers if net not in netlist.inputs and net not in CONSTANTS]
    rising = sorted(net for net in driven if second[net] and not first[net])
    falling = sorted(net for net in driven if first[net] and not second[net])
    capacitance = net_capacitance(spice.read_text())
    hand = switching_energy(capacitance, [node_of(nodes, net) for net in rising], corner.vdd)

    # The held cycle has the same clock events, so the difference is the data's own energy
    change = edge_ns(CHECK_EDGES - 1, CHECK_FIRST_EDGE_NS) - CHECK_LEAD_NS
    start = change - RAMP_NS
    windows = [("hold", start - PERIOD_NS, start), ("toggle", start, start + PERIOD_NS)]
    probes = {f"v_{k}": net for k, net in enumerate(rising + falling)}
    samples = [(name, node_of(nodes, net), start + PERIOD_NS - SAMPLE_NS) for name, net in probes.items()]
    text = deck(f"{block} one-cycle energy at {corner.name}", spice.resolve(), nodes, corner, [before, after], [change],
                CHECK_FIRST_EDGE_NS, start + PERIOD_NS + RAMP_NS, windows, samples)

    if record is not None:
        values, elapsed = read_record(record)
        cached = True
    else:
        values, elapsed, cached = cached_run(text, spice, cache, runs / f"cycle_{block}")
    if missing := [name for name in ("toggle", "hold", *probes) if name not in values]:
        raise StudyError(f"{block}: the one-cycle run gave no {', '.join(missing[:8])}")
    wrong = [net for name, net in probes.items() if (values[name] > corner.vdd / 2) != second[net]]
    if wrong:
        raise StudyError(f"{block}: ngspice and the netlist evaluator differ on {', '.join(wrong[:8])}")
    simulated = supply_energy(values["toggle"], corner.vdd) - supply_energy(values["hold"], corner.vdd)
    return {
        "hand_pj":        hand * 1e12,
        "ngspice_pj":     simulated * 1e12,
        "hold_pj":        supply_energy(values["hold"], corner.vdd) * 1e12,
        "rising_nets":    len(rising),
        "capacitance_ff": sum(capacitance[node_of(nodes, net)] for net in rising) * 1e15,
        "ngspice_s":      elapsed,
        "cached":         cached,
        "values":         values,
    }


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="energy per comparison of each routed block in ngspice")
    parser.add_argument("--blocks", nargs="+", choices=BLOCKS, default=list(BLOCKS))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=RESULT)
    parser.add_argument("--cycle-only", action="store_true",
                        help=f"run only the one-cycle check and renew {RECORD.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    found, failed = {}, False
    if args.cycle_only:
        args.blocks = []

    # Each run is one ngspice process on one thread
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {block: pool.submit(study, block, args.seed, args.count) for block in args.blocks}
        check = pool.submit(cycle_energy)
        for block, future in futures.items():
            try:
                found[block] = future.result()
            except StudyError as error:
                print(f"study.py: {block}: {error}", file=sys.stderr)
                failed = True
                continue
            print(f"{block}: {found[block]['energy_per_comparison_pj']:.3f} pJ per comparison over {args.count} vectors, "
                  f"ngspice ran {found[block]['ngspice_s']:.0f} s")
        try:
            cycle = check.result()
            print(f"one-cycle check on dcvsl: hand {cycle['hand_pj']:.3f} pJ, ngspice {cycle['ngspice_pj']:.3f} pJ "
                  f"({cycle['rising_nets']} rising nets, ngspice ran {cycle['ngspice_s']:.0f} s)")
            write_record(cycle)
            print(f"wrote {RECORD.relative_to(ROOT)}")
        except StudyError as error:
            print(f"study.py: one-cycle check: {error}", file=sys.stderr)
            failed = True
    if failed:
        return 1
    if args.cycle_only:
        return 0
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(found, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
