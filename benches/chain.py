#==============================================================================
# chain.py : six stages of each cell driving its own kind
#==============================================================================

import argparse
import importlib.util
import json
import math
import re
import shutil
import statistics
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
from characterise import (OPTIONS, TRANSIENT_OPTIONS, CharError, corner_models, load_corners, parse_log, run_ngspice,
                          subckt_ports)
from datasheet import simple_table
from kit import KitError, kit_file
from logic import LogicError, load_library

NETLISTS      = ROOT / "build" / "extracted"
RUNS          = ROOT / "build" / "bench" / "chain"
OUT           = ROOT / "build" / "bench" / "chain.json"
VARIANTS      = RUNS / "variants"
VARIANT_OUT   = ROOT / "build" / "bench" / "chain_variants.json"
STA           = ROOT / "build" / "block" / "sta.json"
SPEF          = ROOT / "build" / "block" / "dcvsl" / "results" / "sky130hd" / "oprix_cmp16" / "base" / "6_final.spef"
LIBERTY       = ROOT / "lib" / "oprix_dcvsl__tt_027C_1v80.lib"
DOC           = ROOT / "doc" / "sizing.rst"
BLOCK         = "dcvsl"
CORNERS       = ("tt_027C_1v80", "ss_125C_1v60")
STAGES        = 6
SLEW_NS       = 0.1224745   # 20% to 80%, the fourth slew of the Liberty tables
EDGE_AT_NS    = 0.2
WINDOW_NS     = 6.0         # one for the rising and one for the falling input pair
MAX_STEP_PS   = 10
SETTLED       = 0.05        # share of the supply a rail may lie off its level before and after an edge
RUN_MINUTES   = 20
SUPPLIES      = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}

# The first stage against the committed Liberty: the cell, corner and load of the check, and the
# largest share by which a rail's delay may differ from the table. and2_1 has one side state, so
# its table is that state's own and not the slowest of several.
LIBERTY_POINT = ("oprix_dcvsl__and2_1", "tt_027C_1v80", "median")
LIBERTY_BOUND = 0.05

START_MARK    = ".. chain results start"
END_MARK      = ".. chain results end"
SECTION_TITLE = "Chains of a cell driving its own kind"

# Output stages drawn beside today's, as fingers of the output pfets and nfets
VARIANT_CELLS  = ("oprix_dcvsl__and2_1", "oprix_dcvsl__ao21_1")
OUTPUT_STAGES  = {
    "today":     {"pfet": 2, "nfet": 1},
    "one_pfet":  {"pfet": 1, "nfet": 1},
    "wide_nfet": {"pfet": 2, "nfet": 2},
}
STAGE_WIDTHS   = {"today": "0.65 / 2 x 0.675", "one_pfet": "0.65 / 1 x 0.675", "wide_nfet": "2 x 0.65 / 2 x 0.675"}
VARIANT_CONFIG = VARIANTS / "chain_variants.toml"
DEVICE         = re.compile(r"^(X\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(sky130_fd_pr__([np])fet_01v8)\s+(.*)$", re.I)


class ChainError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Routed net loads
#------------------------------------------------------------------------------

UNITS = {"FF": 1.0, "PF": 1e3}
CONN = re.compile(r"^\*([IP])\s+(\S+)\s+([IOB])\b(.*)$")


def read_spef(path):
    """{net: {"cap_ff", "drivers"}} of a SPEF file, the drivers being cell names or "port"."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ChainError(f"{path}: cannot read the parasitics: {error.strerror}") from None
    scale, names, nets, section, current = None, {}, {}, None, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        where = f"{path}:{number}"
        key = words[0]
        if key == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in UNITS:
                raise ChainError(f"{where}: cannot read the capacitance unit {line.strip()!r}")
            try:
                scale = float(words[1]) * UNITS[words[2].upper()]
            except ValueError:
                raise ChainError(f"{where}: cannot read the capacitance unit {line.strip()!r}") from None
        elif key == "*NAME_MAP":
            section = "map"
        elif key == "*D_NET":
            if scale is None:
                raise ChainError(f"{where}: a net comes before the *C_UNIT line")
            try:
                cap = float(words[2]) if len(words) == 3 else math.nan
            except ValueError:
                cap = math.nan
            if not (math.isfinite(cap) and cap >= 0):
                raise ChainError(f"{where}: cannot read the net line {line.strip()!r}")
            current = {"cap_ff": cap * scale, "drivers": []}
            nets[names.get(words[1], words[1])] = current
            section = "net"
        elif key == "*CONN":
            if current is None:
                raise ChainError(f"{where}: *CONN outside a net")
            section = "conn"
        elif key in ("*CAP", "*RES", "*INDUC"):
            section = "values"
        elif key == "*END":
            section, current = None, None
        elif section == "map" and re.fullmatch(r"\*\d+", key) and len(words) == 2:
            names[key] = words[1]
        elif section == "conn":
            match = CONN.match(line.strip())
            if not match:
                raise ChainError(f"{where}: cannot read the connection {line.strip()!r}")
            kind, _pin, direction, rest = match.groups()
            cell = re.search(r"\*D\s+(\S+)", rest)
            if kind == "I" and direction == "O":
                current["drivers"].append(cell.group(1) if cell else "unknown")
            elif kind == "P" and direction == "I":
                current["drivers"].append("port")
        elif key.startswith("*") and not re.fullmatch(r"\*\d+", key) and section == "map":
            section = None
    if scale is None:
        raise ChainError(f"{path}: no *C_UNIT line, so no capacitance can be read")
    if not nets:
        raise ChainError(f"{path}: no *D_NET, so no net capacitance")
    return nets


def rail_caps(nets, cells):
    """{net: fF} of the nets that an output rail of one of cells drives."""
    found = {net: entry["cap_ff"] for net, entry in nets.items() if set(entry["drivers"]) & set(cells)}
    if not found:
        raise ChainError(f"no net of the parasitics is driven by {', '.join(sorted(cells))}")
    return found


def median_and_largest(caps):
    """The median and the largest of {net: fF}; ties for the largest go to the first net in name order."""
    if not caps:
        raise ChainError("no net capacitance to pick from")
    for net, value in caps.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ChainError(f"{net} has a capacitance of {value!r}")
    largest = min(caps, key=lambda net: (-caps[net], net))
    return {"median_ff": round(statistics.median(caps.values()), 4), "largest_ff": round(caps[largest], 4),
            "largest_net": largest, "nets": len(caps)}


def block_loads(spef, library):
    """The median and largest rail net of the routed block, wire only."""
    dual = [name for name, logic in library.items() if not logic.single]
    nets = read_spef(spef)

    # Each chain stage drives a real next cell, so a net total that held pin capacitance would count it twice
    if not re.search(r'^\*DESIGN_FLOW\b.*"PIN_CAP NONE"', Path(spef).read_text(), re.M):
        raise ChainError(f"{spef}: the parasitics do not say PIN_CAP NONE, so their totals may hold pin capacitance")
    picked = median_and_largest(rail_caps(nets, dual))
    return picked | {"source": shown(spef), "measure": "total capacitance of each net, coupling counted to ground, "
                                                      "no pin capacitance (PIN_CAP NONE), over the nets driven by "
                                                      "a dual-rail Oprix output"}


#------------------------------------------------------------------------------
# Critical path input
#------------------------------------------------------------------------------

def path_inputs(sta, corner, library, block=BLOCK):
    """{cell: input pair} of each dual-rail cell on the block's critical path, the first stage of a cell deciding."""
    try:
        stages = sta[block][corner]["stages"]
    except (KeyError, TypeError):
        raise ChainError(f"the STA results hold no {block} path at {corner}") from None
    found = {}
    for entry in stages:
        try:
            _instance, pin = entry["pin"].rsplit("/", 1)
            cell = entry["cell"]
        except (KeyError, ValueError, AttributeError, TypeError):
            raise ChainError(f"cannot read the STA stage {entry!r}") from None
        logic = library.get(cell)
        if logic is None or logic.single or pin in logic.outputs:
            continue
        true = pin.removesuffix("_N")
        if true not in logic.inputs:
            raise ChainError(f"{entry['pin']}: {cell} has no input pair {true}")
        found.setdefault(cell, true)
    return found


def read_json(path, what, writer):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ChainError(f"{shown(path)}: no {what}; {writer} writes them") from None
    except json.JSONDecodeError as error:
        raise ChainError(f"{shown(path)}: cannot read the {what}: {error}") from None


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

@dataclass
class Chain:
    cell: str           # subcircuit of the netlist
    logic: object       # function of the library cell it stands for
    pin: str            # true rail of the input pair on the path
    side: dict          # other true inputs, held
    corner: object
    load_f: float       # on each rail of each stage
    netlist: Path
    stages: int = STAGES
    tags: dict = field(default_factory=dict)


def levels(logic, pin, side, first, count):
    """The true rail at the input of stage 1, then at the output of each of count stages."""
    values = [first]
    for _ in range(count):
        values.append(logic.value(side | {pin: values[-1]}))
    return values


def windows(logic, pin, side, stages):
    """[(edge of the input's true rail, {stage: rail that rises, "t" or "n"})] for the two windows."""
    found = []
    for first, edge in ((0, "rise"), (1, "fall")):
        before, after = levels(logic, pin, side, first, stages), levels(logic, pin, side, 1 - first, stages)
        rising = {}
        for k in range(1, stages + 1):
            if before[k] == after[k]:
                raise ChainError(f"{logic.name}: {pin} does not pass stage {k} with {side}")
            rising[k] = "t" if after[k] > before[k] else "n"
        found.append((edge, rising))
    return found


def measure_names(stages, probes=True):
    names = ["in_mid", "in_low", "in_high"]
    for k in range(1, stages + 1):
        names += [f"{what}_{k}{rail}" for rail in "tn" for what in ("c", "b", "e")]
    return names + (["q_t", "q_n"] if probes else [])


def measures(plan, vdd, stages, probes=True):
    """meas and echo lines of both windows: input crossings, each rail's last 50% crossing and levels."""
    lines = []
    for w, (edge, rising) in enumerate(plan):
        start, stop = w * WINDOW_NS * 1e-9, (w + 1) * WINDOW_NS * 1e-9
        span = f"from={start:.9g} to={stop:.9g}"
        lines += [f"meas tran in_mid{w} when v(in_t)={vdd / 2:g} {edge}=1 {span}",
                  f"meas tran in_low{w} when v(in_t)={0.2 * vdd:g} {edge}=1 {span}",
                  f"meas tran in_high{w} when v(in_t)={0.8 * vdd:g} {edge}=1 {span}"]
        pairs = [("in_mid", f"in_mid{w}"), ("in_low", f"in_low{w}"), ("in_high", f"in_high{w}")]
        for k in range(1, stages + 1):
            for rail in "tn":
                way = "rise" if rising[k] == rail else "fall"
                node = f"s{k}_{rail}"
                lines += [f"meas tran c{w}_{k}{rail} when v({node})={vdd / 2:g} {way}=last {span}",
                          f"meas tran b{w}_{k}{rail} find v({node}) at={start + EDGE_AT_NS * 1e-9:.9g}",
                          f"meas tran e{w}_{k}{rail} find v({node}) at={stop - 1e-11:.9g}"]
                pairs += [(f"{what}_{k}{rail}", f"{what}{w}_{k}{rail}") for what in ("c", "b", "e")]
        if probes:
            for rail in "tn":
                lines.append(f"meas tran q{w}_{rail} integ i(vprobe1_{rail}) {span}")
                pairs.append((f"q_{rail}", f"q{w}_{rail}"))
        lines.append(f"echo R {w} " + " ".join(f"{name}=$&{variable}" for name, variable in pairs))
    return lines


def ramp_source(name, node, first, vdd):
    """Both windows' edges of one input rail: away from first, then back."""
    ramp = SLEW_NS / 0.6
    points = [(0.0, first)]
    for w, level in enumerate((1 - first, first)):
        edge = w * WINDOW_NS + EDGE_AT_NS
        points += [(edge, 1 - level), (edge + ramp, level)]
    text = " ".join(f"{ns:.6g}n {level * vdd:g}" for ns, level in points)
    return f"{name} {node} 0 pwl({text})"


def deck(chain, models):
    """The deck of one chain, stages + 1 cells deep, and its window plan."""
    logic, corner = chain.logic, chain.corner
    if logic.single:
        raise ChainError(f"{logic.name} has a single-rail output, so it cannot drive its own kind")
    ports = subckt_ports(chain.netlist, chain.cell)
    others = [pin for pin in logic.inputs if pin != chain.pin]
    if set(others) != set(chain.side):
        raise ChainError(f"{chain.cell}: the side state {chain.side} does not name exactly {', '.join(others)}")
    needed = {chain.pin, chain.pin + "_N", *others, *(pin + "_N" for pin in others), *logic.outputs, *SUPPLIES}
    if missing := sorted(needed - set(ports)):
        raise ChainError(f"{chain.netlist}: {chain.cell} lacks the ports {', '.join(missing)}")
    plan = windows(logic, chain.pin, chain.side, chain.stages)
    vdd = corner.vdd

    side = ", ".join(f"{pin}={bit}" for pin, bit in chain.side.items()) or "no other input"
    lines = [f"* chain: {chain.stages} stages of {chain.cell} through {chain.pin}, {side}, "
             f"{chain.load_f * 1e15:.3f} fF a rail, {corner.name}",
             *corner_models(models, corner.process), f'.include "{Path(chain.netlist).resolve()}"',
             f".temp {corner.temp:g}", f".option {OPTIONS}"]
    lines += [f"v{port.lower()} {port.lower()} 0 {level * vdd:g}" for port, level in SUPPLIES.items()]
    for pin, bit in chain.side.items():
        lines += [f"vside_{pin.lower()}_t side_{pin.lower()}_t 0 {bit * vdd:g}",
                  f"vside_{pin.lower()}_n side_{pin.lower()}_n 0 {(1 - bit) * vdd:g}"]
    lines += [ramp_source("vin_t", "in_t", 0, vdd), ramp_source("vin_n", "in_n", 1, vdd)]

    # The last cell only loads the stage before it, so every timed stage drives its own kind
    for k in range(1, chain.stages + 2):
        nodes = {port.lower(): port.lower() for port in SUPPLIES}
        nodes[chain.pin.lower()], nodes[chain.pin.lower() + "_n"] = ("in_t", "in_n") if k == 1 else \
            (f"s{k - 1}_t_in", f"s{k - 1}_n_in")
        for pin in others:
            nodes[pin.lower()], nodes[pin.lower() + "_n"] = f"side_{pin.lower()}_t", f"side_{pin.lower()}_n"
        nodes[logic.output.lower()], nodes[logic.output_n.lower()] = f"s{k}_t", f"s{k}_n"
        lines.append(f"xstage{k} {' '.join(nodes[port.lower()] for port in ports)} {chain.cell}")
        lines += [f"cload{k}_{rail} s{k}_{rail} 0 {chain.load_f:.6g}" for rail in "tn"]
        if k <= chain.stages:
            lines += [f"vprobe{k}_{rail} s{k}_{rail} s{k}_{rail}_in 0" for rail in "tn"]

    lines += [".control", f"option {TRANSIENT_OPTIONS}",
              f"tran 1e-12 {2 * WINDOW_NS * 1e-9:.9g} 0 {MAX_STEP_PS * 1e-12:g}",
              *measures(plan, vdd, chain.stages), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", plan


#------------------------------------------------------------------------------
# Reduction
#------------------------------------------------------------------------------

def failed_measures(log):
    return re.findall(r"^\s*meas tran (\S+) .* failed!", log, re.M)


def explain(name, plan, logic):
    """A failed measure's name in words."""
    match = re.fullmatch(r"([a-z_]+?)(\d)(?:_(\d+)([tn]))?", name)
    if not match:
        return name
    what, w, stage, rail = match.groups()
    edge = plan[int(w)][0] if int(w) < len(plan) else "?"
    if stage:
        pin = logic.output if rail == "t" else logic.output_n
        return f"stage {stage} {pin} after the input's {edge} ({name})"
    return f"the input's {edge} ({name})"


def reduce(measured, plan, logic, vdd, stages, load_f, probes=True):
    """{edge: {"input_slew_ns", "stages": [...], "load_ff"}} from the parsed measures of both windows."""
    rails = {"t": logic.output, "n": logic.output_n}
    found = {}
    for w, (edge, rising) in enumerate(plan):
        values = measured["R"].get(w)
        if values is None:
            raise ChainError(f"no measures for the input's {edge}")
        middle = values["in_mid"]
        rows = []
        for k in range(1, stages + 1):
            times = {}
            for rail in "tn":
                rises = rising[k] == rail
                start, end = (0.0, vdd) if rises else (vdd, 0.0)
                if abs(values[f"b_{k}{rail}"] - start) > SETTLED * vdd:
                    raise ChainError(f"stage {k} {rails[rail]} sits at {values[f'b_{k}{rail}']:.3f} V before the "
                                     f"input's {edge}, not at {start:g} V")
                if abs(values[f"e_{k}{rail}"] - end) > SETTLED * vdd:
                    raise ChainError(f"stage {k} {rails[rail]} ends at {values[f'e_{k}{rail}']:.3f} V after the "
                                     f"input's {edge}, not at {end:g} V: it has not settled in {WINDOW_NS:g} ns")
                times[rail] = values[f"c_{k}{rail}"]
            up, down = rising[k], "n" if rising[k] == "t" else "t"
            rows.append({"stage": k, "rising": rails[up],
                         "rise_ns": round((times[up] - middle) * 1e9, 4),
                         "fall_ns": round((times[down] - middle) * 1e9, 4),
                         "later_ns": round((max(times.values()) - middle) * 1e9, 4),
                         "skew_ps": round((times[down] - times[up]) * 1e12, 1)})
        entry = {"input_slew_ns": round(abs(values["in_high"] - values["in_low"]) * 1e9, 5), "stages": rows}
        if probes:
            entry["load_ff"] = {rails[rail]: round((load_f + abs(values[f"q_{rail}"]) / vdd) * 1e15, 4) for rail in "tn"}
        found[edge] = entry
    return found


def simulate(text, plan, logic, vdd, stages, load_f, folder, probes=True):
    """{edge: figures} of one deck; a measure that fails names its stage, rail and edge."""
    try:
        log = run_ngspice(text, Path(folder), RUN_MINUTES)
    except CharError:
        written = Path(folder) / "ngspice.log"
        failed = failed_measures(written.read_text()) if written.is_file() else []
        if failed:
            said = "; ".join(explain(name, plan, logic) for name in failed)
            raise ChainError(f"{logic.name}: no 50% crossing or level for {said}; see {written}") from None
        raise
    measured = parse_log(log, 0, len(plan), {"L": [], "R": measure_names(stages, probes)})
    return reduce(measured, plan, logic, vdd, stages, load_f, probes)


def run_chain(chain, folder, models):
    text, plan = deck(chain, models)
    started = time.monotonic()
    try:
        edges = simulate(text, plan, chain.logic, chain.corner.vdd, chain.stages, chain.load_f, folder)
    except ChainError as error:
        raise ChainError(f"{chain.cell} at {chain.corner.name}: {error}") from None
    return {"cell": chain.cell, "library_cell": chain.logic.name, "pin": chain.pin, "side": chain.side,
            "corner": chain.corner.name, "net_load_ff": round(chain.load_f * 1e15, 4), **chain.tags,
            "edges": edges, "seconds": round(time.monotonic() - started, 1)}


def last_stage(run):
    """{edge: the last stage's row}."""
    return {edge: entry["stages"][-1] for edge, entry in run["edges"].items()}


def later_of(run):
    """The later rail's arrival at the last stage, over both input edges, in ns."""
    return max(row["later_ns"] for row in last_stage(run).values())


def slowest(runs):
    """The run whose later rail arrives last at the last stage; ties keep the earlier run."""
    if not runs:
        raise ChainError("no chain to pick the slowest from")
    chosen = runs[0]
    for run in runs[1:]:
        if later_of(run) > later_of(chosen):
            chosen = run
    return chosen


#------------------------------------------------------------------------------
# Liberty
#------------------------------------------------------------------------------

def liberty_arcs(path, cell):
    """{(output, related pin, table): (slews ns, loads pF, rows)} of one cell's delay tables."""
    from liberty.parser import parse_liberty
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except OSError as error:
        raise ChainError(f"{path}: cannot read the Liberty: {error.strerror}") from None
    except Exception as error:
        raise ChainError(f"{path}: cannot parse the Liberty: {error}") from None
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(groups) != 1:
        raise ChainError(f"{path}: {len(groups)} cells named {cell}")
    found = {}
    for pin in groups[0].get_groups("pin"):
        output = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.get_groups(kind)
                if len(tables) != 1 or (output, related, kind) in found:
                    count = len(tables) + ((output, related, kind) in found)
                    raise ChainError(f"{path}: {cell}/{output} from {related} has {count} {kind} tables")
                read = lambda key: [float(value) for value in str(tables[0][key][0]).strip('"').split(",")]
                rows = [[float(value) for value in str(row).strip('"').split(",")] for row in tables[0]["values"]]
                found[output, related, kind] = (read("index_1"), read("index_2"), rows)
    return found


def interpolate(table, slew_ns, load_pf):
    """Bilinear interpolation of a Liberty table inside its grid; a point outside it is an error."""
    slews, loads, rows = table

    def bracket(axis, value, name):
        if not axis[0] <= value <= axis[-1]:
            raise ChainError(f"{name} {value:.5g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
        k = max(0, min(len(axis) - 2, next(k for k in range(len(axis) - 1) if value <= axis[k + 1])))
        return k, (value - axis[k]) / (axis[k + 1] - axis[k])

    i, u = bracket(slews, slew_ns, "the slew (ns)")
    j, v = bracket(loads, load_pf, "the load (pF)")
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def liberty_rows(run, arcs, logic):
    """The first stage's delay of each rail and input edge beside the Liberty's at its slew and load."""
    rows = []
    for edge, entry in run["edges"].items():
        first = entry["stages"][0]
        for output in logic.outputs:
            rises = first["rising"] == output
            kind = "cell_rise" if rises else "cell_fall"
            if (output, run["pin"], kind) not in arcs:
                raise ChainError(f"the Liberty has no {kind} of {output} from {run['pin']}")
            load = entry["load_ff"][output]
            chain_ps = 1e3 * (first["rise_ns"] if rises else first["fall_ns"])
            liberty_ps = 1e3 * interpolate(arcs[output, run["pin"], kind], entry["input_slew_ns"], load * 1e-3)
            rows.append({"input_edge": edge, "output": output, "output_edge": "rise" if rises else "fall",
                         "slew_ps": round(entry["input_slew_ns"] * 1e3, 2), "load_ff": load,
                         "chain_ps": round(chain_ps, 1), "liberty_ps": round(liberty_ps, 1),
                         "difference": round(chain_ps / liberty_ps - 1, 4)})
    return rows


def check_liberty(rows, bound=LIBERTY_BOUND):
    if not rows:
        raise ChainError("no first-stage delay to set beside the Liberty")
    off = [row for row in rows if not abs(row["difference"]) <= bound]
    if off:
        said = "; ".join(f"{row['output']} {row['output_edge']} after the input's {row['input_edge']}: "
                         f"{row['chain_ps']} ps against {row['liberty_ps']} ps" for row in off)
        raise ChainError(f"the first stage differs from the Liberty by more than {bound:.0%}: {said}")
    return rows


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def plan_chains(cells, library, inputs, corners, loads, netlists):
    """One Chain for every cell, non-controlling side state, corner and load."""
    chains = []
    for name, corner in corners.items():
        for cell, (netlist, base) in cells.items():
            logic = library[base]
            if base not in inputs[name]:
                raise ChainError(f"{base} is not on the {BLOCK} critical path at {name}, so no input pair is known")
            pin = inputs[name][base]
            for side in logic.side_states(pin):
                for load_name, load_ff in loads.items():
                    chains.append(Chain(cell, logic, pin, side, corner, load_ff * 1e-15, Path(netlists) / netlist,
                                        tags={"load": load_name}))
    return chains


def folder_of(chain, out):
    side = "_".join(f"{pin.lower()}{bit}" for pin, bit in chain.side.items()) or "alone"
    return Path(out) / chain.cell / chain.corner.name / f"{side}_{chain.tags['load']}"


def run_all(chains, out, jobs):
    models = kit_file("models")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(run_chain, chain, folder_of(chain, out), models) for chain in chains]
        return [run.result() for run in runs]


def load_setup(library, spef, sta_path):
    corners = load_corners()
    if unknown := [name for name in CORNERS if name not in corners]:
        raise ChainError(f"no corner {', '.join(unknown)} in the limits")
    sta = read_json(sta_path, "STA results", "python3 block/sta.py")
    inputs = {name: path_inputs(sta, name, library) for name in CORNERS}
    loads = block_loads(spef, library)
    return {name: corners[name] for name in CORNERS}, inputs, loads


def without_chain(library):
    return {cell: "a single-rail output, so it cannot drive its own kind" for cell, logic in library.items()
            if logic.single}


def bench(names, netlists, jobs, spef=SPEF, sta_path=STA, liberty=LIBERTY, out=RUNS):
    library = load_library()
    corners, inputs, loads = load_setup(library, spef, sta_path)
    cells = {cell: (f"{cell}.spice", cell) for cell in names}
    chains = plan_chains(cells, library, inputs, corners,
                         {"median": loads["median_ff"], "largest": loads["largest_ff"]}, netlists)
    runs = run_all(chains, out, jobs)

    cell, corner, load = LIBERTY_POINT
    point = [run for run in runs if (run["cell"], run["corner"], run["load"]) == (cell, corner, load)]
    comparison = None
    if point:
        rows = liberty_rows(point[0], liberty_arcs(liberty, cell), library[cell])
        comparison = {"cell": cell, "corner": corner, "load": load, "side": point[0]["side"], "pin": point[0]["pin"],
                      "liberty": shown(liberty), "bound": LIBERTY_BOUND, "rows": rows}
    return {"generator": "benches/chain.py", "stages": STAGES, "slew_ns": SLEW_NS,
            "slew_measure": "20% to 80%, both rails of the first stage's input pair together",
            "arrival_measure": "later rail's 50% crossing less the first stage input's 50% crossing",
            "skew_measure": "falling rail's 50% crossing less the rising rail's",
            "window_ns": WINDOW_NS, "max_step_ps": MAX_STEP_PS, "netlists": shown(netlists), "loads": loads,
            "path_inputs": inputs, "without_chain": without_chain(library), "jobs": jobs, "runs": runs,
            "liberty_comparison": comparison}


#------------------------------------------------------------------------------
# Output stage variants
#------------------------------------------------------------------------------

def variant_name(cell, stage):
    return f"chain_{short(cell)}_{stage}"


def variant_cdl(text, cell, name, fingers):
    """The cell's CDL renamed, with its output fingers set: pfets and nfets whose drain or source is an output."""
    out, renamed, changed = [], False, 0
    outputs = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            if words[1] != cell:
                raise ChainError(f"the CDL holds {words[1]}, not {cell}")
            outputs = {port for port in words[2:] if re.fullmatch(r"(X|Y)(_N)?", port)}
            line, renamed = " ".join([words[0], name, *words[2:]]), True
        elif match := DEVICE.match(line.strip()):
            drain, source, kind = match.group(2), match.group(4), match.group(7).lower()
            if outputs and (drain in outputs or source in outputs):
                settings = dict(pair.split("=", 1) for pair in match.group(8).split())
                settings["m"] = str(fingers["pfet" if kind == "p" else "nfet"])
                if settings["m"] == "1":
                    settings.pop("m")
                line = " ".join([*match.group(1, 2, 3, 4, 5, 6), *(f"{key}={value}" for key, value in settings.items())])
                changed += 1
        out.append(line)
    if not renamed:
        raise ChainError(f"no .SUBCKT {cell} in its CDL")
    if changed != 4:
        raise ChainError(f"{cell}: {changed} output devices found, not the four of two output inverters")
    return "\n".join(out) + "\n"


def layout_source(commit):
    """The folder of the layout code and cell orders: the checkout's, or a commit's exported under build."""
    if not commit:
        return ROOT
    folder = VARIANTS / "source"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", commit, "layout", "cells"], cwd=ROOT, capture_output=True)
    if archive.returncode:
        raise ChainError(f"git archive {commit} failed: {archive.stderr.decode().strip()}")
    unpacked = subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, capture_output=True)
    if unpacked.returncode:
        raise ChainError(f"cannot unpack the layout code of {commit}: {unpacked.stderr.decode().strip()}")
    return folder


def committed_order(cell, source):
    family = cell.removeprefix("oprix_dcvsl__").rsplit("_", 1)[0]
    path = Path(source) / "cells" / family / "layout.py"
    spec = importlib.util.spec_from_file_location(f"layout_{family}", path)
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(Path(source) / "layout"))
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(Path(source) / "layout"))
    return dict(module.ORDERS[cell])


def pinned(command, cores):
    return ["taskset", "-c", cores, *command] if cores else command


def search_order(cdl, source, jobs, cores):
    """The best column order that layout/search.py finds for a CDL."""
    log = Path(cdl).with_suffix(".search.log")
    command = ["python3", str(Path(source) / "layout" / "search.py"), str(cdl), "--jobs", str(jobs)]
    done = subprocess.run(pinned(command, cores), cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    lines = done.stdout.strip().splitlines()
    if done.returncode or len(lines) < 2 or not lines[-2].startswith("best:"):
        raise ChainError(f"layout/search.py found no order for {cdl}; see {log}")
    return json.loads(lines[-1])


DRAW = """import json, sys
sys.path.insert(0, sys.argv[1])
from dcvsl import LayoutError, build
try:
    _cell, path, plan = build(sys.argv[2], sys.argv[3], sys.argv[4], json.loads(sys.argv[5]))
except LayoutError as error:
    sys.exit(f"layout: {error}")
print(f"sites {plan.sites}")
"""


def draw(name, cdl, order, source, cores):
    """The GDS of one variant and its width in sites, drawn by layout/dcvsl.py's build()."""
    gds = VARIANTS / f"{name}.gds"
    command = ["python3", "-c", DRAW, str(Path(source) / "layout"), name, str(cdl), str(gds), json.dumps(order)]
    done = subprocess.run(pinned(command, cores), cwd=ROOT, capture_output=True, text=True)
    (VARIANTS / f"{name}.draw.log").write_text(done.stdout + done.stderr)
    found = re.search(r"^sites (\d+)$", done.stdout, re.M)
    if done.returncode or not found or not gds.is_file():
        raise ChainError(f"{name} was not drawn; see {VARIANTS / f'{name}.draw.log'}")
    return int(found.group(1))


def write_config(cells, library):
    lines = ["#" + "=" * 78, "# chain_variants.toml : output stage variants of benches/chain.py, extraction only",
             "#" + "=" * 78, "", 'include = "signoff/oprix.limits.toml"', "", "[library]",
             f"cells  = [{', '.join(json.dumps(name) for name in cells)}]",
             f'layout = "{VARIANTS.relative_to(ROOT)}/{{cell}}.gds"', ""]
    for name, base in cells.items():
        lines += ["[[cell]]", f'name      = "{name}"', f'schematic = "{(VARIANTS / name).relative_to(ROOT)}.cdl"',
                  f'legal     = "{library[base].legal()}"', ""]
    VARIANT_CONFIG.write_text("\n".join(lines))


def extract(names):
    done = subprocess.run(["signoff", "extract", str(VARIANT_CONFIG.relative_to(ROOT)), *names], cwd=ROOT,
                          capture_output=True, text=True)
    (VARIANTS / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ChainError(f"signoff extract failed; see {VARIANTS / 'extract.log'}")
    for name in names:
        written = NETLISTS / f"{name}.spice"
        if not written.is_file():
            raise ChainError(f"signoff extract wrote no {written}")
        shutil.move(written, VARIANTS / f"{name}.spice")


def variants(cells, jobs, search_jobs, cores, commit=None):
    library = load_library()
    VARIANTS.mkdir(parents=True, exist_ok=True)
    code = layout_state(commit)
    source = layout_source(code["commit"] if commit else None)
    drawings, names = {}, {}
    for cell in cells:
        schematic = next(ROOT.glob(f"cells/*/{cell}.cdl"), None)
        if schematic is None:
            raise ChainError(f"no schematic cells/*/{cell}.cdl")
        for stage, fingers in OUTPUT_STAGES.items():
            name = variant_name(cell, stage)
            cdl = VARIANTS / f"{name}.cdl"
            cdl.write_text(variant_cdl(schematic.read_text(), cell, name, fingers))
            order = committed_order(cell, source) if stage == "today" else search_order(cdl, source, search_jobs, cores)
            started = time.monotonic()
            sites = draw(name, cdl, order, source, cores)
            drawings[name] = {"cell": cell, "stage": stage, "widths": STAGE_WIDTHS[stage], "sites": sites,
                              "order": order, "draw_s": round(time.monotonic() - started, 1)}
            names[name] = cell
            print(f"drew {name}: {sites} sites", flush=True)
    write_config(names, library)
    extract(list(names))

    corners, inputs, loads = load_setup(library, SPEF, STA)
    chains = plan_chains({name: (f"{name}.spice", cell) for name, cell in names.items()}, library, inputs, corners,
                         {"median": loads["median_ff"], "largest": loads["largest_ff"]}, VARIANTS)
    for chain in chains:
        chain.tags["stage"] = drawings[chain.cell]["stage"]
    runs = run_all(chains, RUNS / "variant_runs", jobs)
    return {"generator": "benches/chain.py", "stages": STAGES, "slew_ns": SLEW_NS, "loads": loads,
            "path_inputs": inputs, "config": shown(VARIANT_CONFIG), "layout_code": code,
            "drawings": drawings, "jobs": jobs, "runs": runs}


def layout_state(commit=None):
    """The commit of the layout code and, for the checkout's own, its uncommitted files."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if commit:
        resolved = git("rev-parse", "--short", "--verify", f"{commit}^{{commit}}")
        if not resolved:
            raise ChainError(f"{commit} names no commit")
        return {"commit": resolved, "uncommitted": []}
    changed = git("status", "--porcelain", "--", "layout", "cells")
    return {"commit": git("rev-parse", "--short", "HEAD"),
            "uncommitted": [line[3:] for line in changed.splitlines()]}


#------------------------------------------------------------------------------
# Print
#------------------------------------------------------------------------------

def short(cell):
    return cell.removeprefix("oprix_dcvsl__")


def side_text(side):
    return ", ".join(f"{pin}={bit}" for pin, bit in side.items()) or "none"


def text_table(header, rows, gap="  "):
    widths = [max(len(str(row[k])) for row in [header, *rows]) for k in range(len(header))]
    line = lambda row: gap.join(str(value).rjust(width) if k else str(value).ljust(width)
                                for k, (value, width) in enumerate(zip(row, widths))).rstrip()
    return "\n".join([line(header), *map(line, rows)])


def stage_table(run):
    rise, fall = run["edges"]["rise"]["stages"], run["edges"]["fall"]["stages"]
    rows = [[row["stage"], f"{1e3 * row['later_ns']:.1f}", f"{row['skew_ps']:.1f}",
             f"{1e3 * other['later_ns']:.1f}", f"{other['skew_ps']:.1f}"] for row, other in zip(rise, fall)]
    pin = run["pin"]
    return text_table(["stage", f"{pin} rise: later (ps)", "skew (ps)", f"{pin} fall: later (ps)", "skew (ps)"], rows)


def print_runs(result):
    for run in result["runs"]:
        print(f"\n{run['cell']} through {run['pin']} ({side_text(run['side'])}), {run['corner']}, "
              f"{run['load']} net {run['net_load_ff']:.2f} fF a rail")
        print(stage_table(run))


def print_liberty(comparison):
    rows = [[row["input_edge"], row["output"], row["output_edge"], f"{row['slew_ps']:.1f}", f"{row['load_ff']:.3f}",
             f"{row['chain_ps']:.1f}", f"{row['liberty_ps']:.1f}", f"{100 * row['difference']:+.2f}"]
            for row in comparison["rows"]]
    print(f"\nfirst stage of {comparison['cell']} at {comparison['corner']}, {comparison['load']} net, "
          f"against {comparison['liberty']} (bound {comparison['bound']:.0%})")
    print(text_table(["input", "output", "edge", "slew (ps)", "load (fF)", "chain (ps)", "Liberty (ps)", "difference (%)"],
                     rows))


#------------------------------------------------------------------------------
# Document
#------------------------------------------------------------------------------

def rst_table(header, rows):
    return "\n".join(simple_table(header, rows)).rstrip("\n")


def last_row_cells(run):
    ends = last_stage(run)
    return [f"{1e3 * ends['rise']['later_ns']:.1f}", f"{ends['rise']['skew_ps']:.1f}",
            f"{1e3 * ends['fall']['later_ns']:.1f}", f"{ends['fall']['skew_ps']:.1f}"]


def paragraph(text, width=100):
    return textwrap.fill(" ".join(text.split()), width, break_on_hyphens=False)


def swapped_margin(rows):
    """The least share by which a rail's delay differs from its other edge's table, in percent."""
    tables = {(row["output"], row["output_edge"]): row["liberty_ps"] for row in rows}
    other = {"rise": "fall", "fall": "rise"}
    return min(100 * abs(row["chain_ps"] / tables[row["output"], other[row["output_edge"]]] - 1) for row in rows)


def section(result, variant_result, run):
    """The chain section of doc/sizing.rst, markers included, titled with a placeholder number."""
    loads = result["loads"]
    out = [START_MARK, "", f"@ {SECTION_TITLE}", ""]
    out += [paragraph(f"""
        In a DCVSL chain the rising rail of each input pair starts the next stage, and the falling rail
        only releases the opposite network. A single-cell figure at the datasheet slew and load therefore
        ranks output stages the wrong way. ``benches/chain.py`` (``make chain``) joins {result['stages']} stages
        of each dual-rail cell, each driving the next through the input pair that the routed comparator's
        critical path uses, with one more cell as the last stage's load. The other inputs hold a state that
        lets the path through, and every such state is run. Both rails of the first stage's input switch
        together, as straight ramps of {result['slew_ns'] * 1e3:.1f} ps (20% to 80%). Each rail of each stage
        carries a routed net capacitance of the comparator. The arrival is the later rail's 50% crossing less
        the first input's, and the skew is the falling rail's 50% crossing less the rising rail's. These
        figures come from {run}."""), ""]
    for cell in result["without_chain"]:
        out += [paragraph(f"The {short(cell)} cell has a single-rail output and cannot drive its own kind, "
                          "so it has no chain."), ""]

    out += [paragraph(f"""
        The loads below are the total capacitances, wire and coupling, of the {loads['nets']} nets that a
        dual-rail Oprix output drives in ``{loads['source']}``, which holds no pin capacitance (PIN_CAP NONE).
        The pin of the next stage is that of the real cell."""), ""]
    out += [rst_table(["load", "capacitance (fF)", "net"],
                      [["median", f"{loads['median_ff']:.3f}", "-"],
                       ["largest", f"{loads['largest_ff']:.3f}", f"``{loads['largest_net']}``"]]), ""]

    out += [paragraph("""
        The table below gives the later rail's arrival and the skew at the last stage (ps), for a rising
        and a falling true rail at the first input, on the extracted netlists of the committed cells."""), ""]
    rows = [[short(each["cell"]), each["pin"], side_text(each["side"]), each["corner"], each["load"],
             *last_row_cells(each)] for each in result["runs"]]
    out += [rst_table(["cell", "input", "others", "corner", "load", "rise later", "rise skew", "fall later",
                       "fall skew"], rows), ""]

    if variant_result:
        out += variant_text(variant_result)
    comparison = result.get("liberty_comparison")
    if comparison:
        out += [paragraph(f"""
            The first stage of {short(comparison['cell'])} at {comparison['corner']} and the {comparison['load']}
            load is the event that the Liberty describes, since both rails of its input switch together. Its
            delays are set below beside those of ``{comparison['liberty']}``, interpolated at the input slew
            measured at the pin and at the load of the rail, which is the net capacitance and the charge into
            the next stage's pin over the supply. They must agree within {comparison['bound']:.0%}, which a
            swapped edge (a difference of {swapped_margin(comparison['rows']):.0f}% or more here) or a factor
            of two cannot."""), ""]
        rows = [[row["input_edge"], row["output"], row["output_edge"], f"{row['slew_ps']:.1f}", f"{row['load_ff']:.3f}",
                 f"{row['chain_ps']:.1f}", f"{row['liberty_ps']:.1f}", f"{100 * row['difference']:+.2f}"]
                for row in comparison["rows"]]
        out += [rst_table(["input", "output", "edge", "slew (ps)", "load (fF)", "chain (ps)", "Liberty (ps)",
                           "difference (%)"], rows), ""]
    out.append(END_MARK)
    return "\n".join(out) + "\n"


def variant_points(result, name):
    """{(corner, load): the last stage's slower row} of one drawing, over its side states and edges."""
    found = {}
    for corner in CORNERS:
        for load in ("median", "largest"):
            runs = [run for run in result["runs"] if run["cell"] == name and run["corner"] == corner
                    and run["load"] == load]
            ends = last_stage(slowest(runs))
            found[corner, load] = max(ends.values(), key=lambda row: row["later_ns"])
    return found


def variant_text(result):
    drawings = result["drawings"]
    layout = result["layout_code"]
    code = f"commit {layout['commit']}"
    if layout["uncommitted"]:
        code += f" with uncommitted changes to {', '.join(layout['uncommitted'])}"
    out = [paragraph(f"""
        Two output stages were drawn beside the committed one for
        {' and '.join(sorted({short(drawing['cell']) for drawing in drawings.values()}))}, from copies of the
        cells' CDL with the changed widths. One has a single 0.675 um pfet finger on each output. The other has
        two 0.65 um nfet fingers on each output, the pull-down of the kit's drive-2 inverter, because the later
        rail is the falling one and one finger of the nMOS row holds no more than 0.65 um. The committed stage
        was drawn again by the same code, so that all three compare alike. Each was drawn by
        ``layout/dcvsl.py`` (the committed column order for today's stage, the best of ``layout/search.py``
        for the others, layout code of {code}) and extracted by ``signoff extract`` with a throw-away
        configuration."""), ""]
    out += [paragraph("""
        The table below gives the later rail's arrival at the last stage (ps), the slower of the two input
        edges and of the side states, with its skew (ps) in brackets. Widths are output nfet / output pfet,
        in um, and the last column counts the points at which the stage arrives earlier than today's."""), ""]
    combos = [(corner, load) for corner in CORNERS for load in ("median", "largest")]
    header = ["cell", "output stage", "sites", *(f"{corner} {load}" for corner, load in combos), "earlier"]
    rows, gains = [], []
    for name, drawing in drawings.items():
        points = variant_points(result, name)
        today = variant_points(result, variant_name(drawing["cell"], "today"))
        earlier = sum(points[key]["later_ns"] < today[key]["later_ns"] for key in combos)
        if drawing["stage"] != "today" and earlier == len(combos):
            gains.append(f"{short(drawing['cell'])} with {drawing['widths']}")
        rows.append([short(drawing["cell"]), drawing["widths"], drawing["sites"],
                     *(f"{1e3 * points[key]['later_ns']:.1f} ({points[key]['skew_ps']:.1f})" for key in combos),
                     "-" if drawing["stage"] == "today" else f"{earlier} of {len(combos)}"])
    out += [rst_table(header, rows), ""]
    if gains:
        out += [paragraph(f"Earlier at every point: {', '.join(gains)}."), ""]
    else:
        out += [paragraph("""
            No drawn alternative arrives earlier than today's stage at every corner and load, so the cells keep
            today's output stage."""), ""]
    return out


def numbered(text):
    """The chain section's placeholder title numbered after the last section before it."""
    before = text.split(START_MARK, 1)[0]
    numbers = [int(found) for found in re.findall(r"^(\d+) .+\n=+$", before, re.M)]
    title = f"{max(numbers, default=0) + 1} {SECTION_TITLE}"
    return re.sub(rf"^(?:@|\d+) {re.escape(SECTION_TITLE)}\n(=+\n)?", f"{title}\n{'=' * len(title)}\n", text,
                  count=1, flags=re.M)


def place_section(text, block):
    """text with block between the markers, or appended with them when they are missing."""
    starts, ends = text.count(START_MARK + "\n"), text.count(END_MARK + "\n")
    if (starts, ends) == (0, 0):
        merged = text.rstrip("\n") + "\n\n" + block
    elif (starts, ends) == (1, 1) and text.index(START_MARK) < text.index(END_MARK):
        head, rest = text.split(START_MARK + "\n", 1)
        merged = head + block + rest.split(END_MARK + "\n", 1)[1]
    else:
        raise ChainError(f"the document holds {starts} start and {ends} end markers of the chain section")
    return numbered(merged)


def kept_section(new, old):
    """new with the chain section of old, for a rewrite of the rest; new as it is when old has none."""
    if START_MARK not in old:
        return new
    if END_MARK not in old:
        raise ChainError("the chain section of the document has no end marker")
    block = START_MARK + old.split(START_MARK, 1)[1].split(END_MARK, 1)[0] + END_MARK + "\n"
    return place_section(new, block)


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_absolute() and path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Chains of each cell driving its own kind at the routed net loads.")
    parser.add_argument("cells", nargs="*", help="default: every dual-rail cell")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--netlists", default=str(NETLISTS))
    parser.add_argument("--variants", action="store_true",
                        help="draw, extract and run the output stage variants of and2_1 and ao21_1")
    parser.add_argument("--search-jobs", type=int, default=2, help="routing jobs of layout/search.py, for --variants")
    parser.add_argument("--search-cores", default="",
                        help="taskset core list for layout/search.py and the drawings, for --variants")
    parser.add_argument("--layout-commit", help="draw the variants with the layout code and orders of this commit")
    parser.add_argument("--doc", metavar="RUN", help="write the chain section of doc/sizing.rst, naming this run")
    args = parser.parse_args(argv)
    if args.jobs < 1 or args.search_jobs < 1:
        parser.error("--jobs and --search-jobs take a count of at least 1")
    try:
        library = load_library()
        if args.doc:
            result = read_json(OUT, "chain results", "python3 benches/chain.py")
            variant_result = (read_json(VARIANT_OUT, "variant results", "python3 benches/chain.py --variants")
                              if VARIANT_OUT.is_file() else None)
            DOC.write_text(place_section(DOC.read_text(), section(result, variant_result, args.doc)))
            print(f"wrote the chain section of {shown(DOC)}")
            return
        if args.variants:
            cells = args.cells or list(VARIANT_CELLS)
            check_cells(cells, library)
            started = time.monotonic()
            result = variants(cells, args.jobs, args.search_jobs, args.search_cores, args.layout_commit)
            result["command"] = " ".join(["python3 benches/chain.py", *(argv if argv is not None else sys.argv[1:])])
            result["seconds"] = round(time.monotonic() - started, 1)
            VARIANT_OUT.write_text(json.dumps(result, indent=1) + "\n")
            print_runs(result)
            print(f"\nwrote {shown(VARIANT_OUT)} in {result['seconds']} s")
            return
        cells = args.cells or sorted(cell for cell, logic in library.items() if not logic.single)
        check_cells(cells, library)
        started = time.monotonic()
        result = bench(cells, Path(args.netlists).resolve(), args.jobs)
        result["command"] = " ".join(["python3 benches/chain.py", *(argv if argv is not None else sys.argv[1:])])
        result["seconds"] = round(time.monotonic() - started, 1)
        OUT.parent.mkdir(parents=True, exist_ok=True)
        OUT.write_text(json.dumps(result, indent=1) + "\n")
        print_runs(result)
        for cell, reason in result["without_chain"].items():
            print(f"\n{cell} has {reason}: no chain")
        loads = result["loads"]
        print(f"\nloads from {loads['source']}: median {loads['median_ff']:.3f} fF and largest {loads['largest_ff']:.3f} fF "
              f"({loads['largest_net']}) over {loads['nets']} nets; input slew {SLEW_NS * 1e3:.1f} ps, 20% to 80%")
        if result["liberty_comparison"]:
            print_liberty(result["liberty_comparison"])
            check_liberty(result["liberty_comparison"]["rows"])
        print(f"\nwrote {shown(OUT)} in {result['seconds']} s with {args.jobs} ngspice runs at once")
    except (ChainError, CharError, KitError, LogicError) as error:
        sys.exit(f"chain: {error}")


def check_cells(cells, library):
    for cell in cells:
        if cell not in library:
            raise ChainError(f"{cell} is not a cell of char/library.toml")
        if library[cell].single:
            raise ChainError(f"{cell} has a single-rail output, so it cannot drive its own kind")



if __name__ == "__main__":
    main()
