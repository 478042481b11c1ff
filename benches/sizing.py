#==============================================================================
# sizing.py : core sizing sweep of the DCVSL cells
#==============================================================================

import argparse
import itertools
import json
import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))
import flip
from characterise import CharError, load_corners, run_ngspice
from kit import KitError, kit_file
from logic import load_library

OUT         = ROOT / "build" / "sizing"
DOC         = ROOT / "doc" / "sizing.rst"
TYPICAL     = "tt_027C_1v80"
MISMATCH    = ("fs_n40C_1v60", "sf_125C_1v60")
SAMPLES     = 30
FIRST_SEED  = 1
SLEW_NS     = 0.1224745     # 20% to 80%
LOAD_F      = 7.071068e-15
EDGE_AT_NS  = 0.5
WINDOW_NS   = 4.0
MAX_STEP_PS = 2
BALANCE     = 0.5           # weight of the worst rise-fall difference against the slowest edge
SLEW_BALANCE = 1.2          # largest ratio of an output's rise and fall transitions
FLIP_GOAL   = 600.0         # ps, worst flip delay over the four corners
CANDIDATES  = 6             # best points taken to the four-corner flip bench
MISMATCH_TRIES = 3          # points taken to the mismatch runs at most
JOBS        = 2
RUN_MINUTES = 20
OPTIONS     = "klu method=gear reltol=1e-4 chgtol=1e-16"

# Widths that one finger holds in the row template (um); wider devices would add columns.
# A keeper gate never shares its net with the nfet below it in the committed column orders,
# so its poly is split and the finger stops at the split width.
NFET_MAX = 0.65
PFET_MAX = 0.675
KEEPER_MAX = 0.495
NFET_MIN = 0.42             # the nfet_01v8 model has no bin below
PFET_MIN = 0.42

# Sweep axes (um); the output pfet is two fingers of the width given. The output nfet stays at
# the kit's drive-1 width, and a pfet narrower than 0.6 um leaves the rise transition at 7 fF
# 1.5 to 2 times the fall.
AXES = {
    "keeper":  (0.42, 0.46, 0.495),
    "network": (0.42, 0.55, 0.65),
    "out_n":   (0.65,),
    "out_p":   (0.6, 0.675),
}
DIFF_LENGTH = 0.29          # um of contacted diffusion beside a gate, for junction area and perimeter
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s+(.*)$", re.I)
SETTING = re.compile(r"(\w+)=(\S+)")


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    keeper: float
    network: float
    out_n: float
    out_p: float

    def label(self):
        return f"k{self.keeper:g}_n{self.network:g}_on{self.out_n:g}_op{self.out_p:g}"


#------------------------------------------------------------------------------
# Schematic variants
#------------------------------------------------------------------------------

def role(name, model, drain, source, outputs):
    """keeper, network, out_n or out_p, from a device's model and terminals."""
    pfet = model.lower().endswith("pfet_01v8")
    drives_output = drain.upper() in outputs or source.upper() in outputs
    if drives_output:
        return "out_p" if pfet else "out_n"
    return "keeper" if pfet else "network"


def resize(text, point, outputs):
    """The CDL with every device set to the point's widths.

    Network nfets already at or above the point's network width keep theirs, so the knob
    widens the narrow (parallel) devices of a network and never narrows a series stack.
    """
    found, lines = set(), []
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        settings = dict(SETTING.findall(rest))
        if "w" not in settings:
            raise SizingError(f"{name} has no width: {line.strip()}")
        kind = role(name, model, drain, source, outputs)
        width = max(float(settings["w"]), point.network) if kind == "network" else getattr(point, kind)
        settings["w"] = f"{width:g}"
        # Drain and source junctions as if each stood alone, so that a wider device also carries
        # its own diffusion load; without them the schematic favours wide networks.
        settings.update({"ad": f"{width * DIFF_LENGTH:.5g}", "as": f"{width * DIFF_LENGTH:.5g}",
                         "pd": f"{2 * (width + DIFF_LENGTH):.5g}", "ps": f"{2 * (width + DIFF_LENGTH):.5g}"})
        found.add(kind)
        words = " ".join(f"{key}={value}" for key, value in settings.items())
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} {words}")
    if not {"keeper", "network", "out_n", "out_p"} <= found:
        raise SizingError(f"the netlist lacks {sorted({'keeper', 'network', 'out_n', 'out_p'} - found)}")
    return "\n".join(lines) + "\n"


def fits(point):
    """Whether every width fits one finger of the row template and the model's bins."""
    return (NFET_MIN <= point.network <= NFET_MAX and NFET_MIN <= point.out_n <= NFET_MAX
            and PFET_MIN <= point.keeper <= KEEPER_MAX and PFET_MIN <= point.out_p <= PFET_MAX)


def points(narrowest=NFET_MIN):
    """The sweep grid; network widths below the narrowest network nfet of a cell fold onto it."""
    found = []
    for values in itertools.product(*AXES.values()):
        point = Point(*values)
        point = replace(point, network=max(point.network, narrowest))
        if fits(point) and point not in found:
            found.append(point)
    return found


def schematic(cell):
    found = sorted(ROOT.glob(f"cells/*/{cell}.cdl"))
    if not found:
        raise SizingError(f"no schematic cells/*/{cell}.cdl")
    return found[0]


def current_point(cell, logic):
    """The point that the committed CDL holds."""
    widths = {}
    for line in schematic(cell).read_text().splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        kind = role(name, model, drain, source, set(logic.outputs))
        widths.setdefault(kind, []).append(float(dict(SETTING.findall(rest))["w"]))
    return Point(max(widths["keeper"]), min(widths["network"]), max(widths["out_n"]), max(widths["out_p"]))


#------------------------------------------------------------------------------
# Delay bench: every pair event at the datasheet slew and load
#------------------------------------------------------------------------------

def delay_deck(cell, logic, variants, corner, models):
    """One deck for several variants of a cell, all driven by the same input sources.

    variants are (subckt name, netlist); each copy has its own loads and outputs, so that the
    models are loaded once for a batch of sweep points.
    """
    ramp = SLEW_NS / 0.6
    vdd = corner.vdd
    rails = [pin for true in logic.inputs for pin in (true, true + "_N")]
    supplies = {"VGND", "VNB", "VPB", "VPWR"}
    lines = [f"* sizing delays of {cell} at {corner.name}", f'.lib "{models}" {corner.process}',
             *sorted({f'.include "{netlist}"' for _, netlist in variants}), f".temp {corner.temp:g}",
             f".option {OPTIONS}", f"vvpwr vpwr 0 {vdd:g}", f"vvpb vpb 0 {vdd:g}", "vvgnd vgnd 0 0", "vvnb vnb 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in rails]
    for j, (name, netlist) in enumerate(variants):
        ports = []
        for port in subckt_order(netlist, name):
            if port.upper() in supplies or port.upper() in rails:
                ports.append(port.lower())
            elif port.upper() in logic.outputs:
                ports.append(f"o{j}_{port.lower()}")
                lines.append(f"c{j}_{port.lower()} o{j}_{port.lower()} 0 {LOAD_F:g}")
            else:
                raise SizingError(f"{netlist}: {name} has an unknown port {port}")
        lines.append(f"x{j} {' '.join(ports)} {name}")
    lines.append(".control")
    plan = []
    for k, (before, pin) in enumerate(flip.flips(logic)):
        after = before | {pin: 1 - before[pin]}
        for rail in rails:
            true = rail.removesuffix("_N")
            start = before[true] if rail == true else 1 - before[true]
            end = after[true] if rail == true else 1 - after[true]
            level = [f"{start * vdd:g}", f"{end * vdd:g}"]
            lines.append(f"alter @v{rail.lower()}[pwl] = [ 0 {level[0]} {EDGE_AT_NS}n {level[0]} "
                         f"{EDGE_AT_NS + ramp:.6g}n {level[1]} {WINDOW_NS + 1}n {level[1]} ]")
        lines.append(f"tran 1p {WINDOW_NS}n 0 {MAX_STEP_PS}p")
        outputs = {}
        value = logic.value(after)
        for output in logic.outputs:
            high = value if output == logic.output else 1 - value
            outputs[output] = "rise" if high else "fall"
        for j in range(len(variants)):
            names = []
            for output, way in outputs.items():
                net = f"o{j}_{output.lower()}"
                for tag, level in (("t", 0.5), ("lo", 0.2), ("hi", 0.8)):
                    lines.append(f"meas tran {tag}_{output.lower()} when v({net})={level * vdd:g} {way}=last")
                    names.append(f"{tag}_{output.lower()}")
                lines.append(f"meas tran e_{output.lower()} find v({net}) at={WINDOW_NS - 0.01}n")
                names.append(f"e_{output.lower()}")
            lines.append(f"echo S{j} {k} " + " ".join(f"{name}=$&{name}" for name in names))
        plan.append({"pin": pin, "before": before, "outputs": outputs})
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", plan


def subckt_order(netlist, cell):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SizingError(f"{netlist}: no .subckt {cell}")


def read_lines(log, tag, count):
    """{k: {name: value}} from the echo lines of one tag; every line and value must read."""
    found = {}
    for line in log.splitlines():
        if not line.startswith(f"{tag} "):
            continue
        words = line.split()
        if len(words) < 2 or not words[1].isdigit():
            raise SizingError(f"cannot read the ngspice line {line!r}")
        values = {}
        for word in words[2:]:
            name, _, text = word.partition("=")
            try:
                values[name] = float(text)
            except ValueError:
                raise SizingError(f"a measure failed: {word!r} in {line!r}") from None
            if not math.isfinite(values[name]):
                raise SizingError(f"a measure is not finite: {word!r}")
        found[int(words[1])] = values
    missing = [k for k in range(count) if k not in found]
    if missing:
        raise SizingError(f"ngspice gave no {tag} line for event {missing[0]} (of {count})")
    return found


def edges(plan, measured, vdd):
    """{output: {"rise": worst ps, "fall": worst ps, "rise_slew": worst ps, "fall_slew": worst ps}}."""
    middle = EDGE_AT_NS + SLEW_NS / 0.6 / 2
    worst = {}
    for k, event in enumerate(plan):
        values = measured[k]
        for output, way in event["outputs"].items():
            name = output.lower()
            settled = values[f"e_{name}"]
            if abs(settled - (vdd if way == "rise" else 0.0)) > 0.05 * vdd:
                raise SizingError(f"{output} did not settle after {event['pin']} changed from {event['before']}")
            delay = (values[f"t_{name}"] * 1e9 - middle) * 1e3
            slew = abs(values[f"hi_{name}"] - values[f"lo_{name}"]) * 1e12
            slot = worst.setdefault(output, {})
            slot[way] = max(slot.get(way, -math.inf), delay)
            slot[f"{way}_slew"] = max(slot.get(f"{way}_slew", -math.inf), slew)
    for output, slot in worst.items():
        if not {"rise", "fall"} <= set(slot):
            raise SizingError(f"{output} has no {'rise' if 'rise' not in slot else 'fall'} event")
    return worst


def slew_ratio(worst):
    """The worst ratio, either way round, of an output's rise and fall transitions."""
    return max(max(slot["rise_slew"] / slot["fall_slew"], slot["fall_slew"] / slot["rise_slew"])
               for slot in worst.values())


def objective(worst, area):
    """(slowest edge + BALANCE x the worst rise-fall difference) x area, in ps um2."""
    slowest = max(max(slot["rise"], slot["fall"]) for slot in worst.values())
    spread = max(abs(slot["rise"] - slot["fall"]) for slot in worst.values())
    return (slowest + BALANCE * spread) * area, slowest, spread


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def write_variants(cell, logic, batch, path):
    """One file holding a renamed copy of the schematic for each point of the batch."""
    path.parent.mkdir(parents=True, exist_ok=True)
    text, names = [], []
    for j, point in enumerate(batch):
        name = f"{cell}__{j}"
        body = resize(schematic(cell).read_text(), point, set(logic.outputs))
        text.append(re.sub(rf"^(\.SUBCKT\s+){cell}\b", rf"\g<1>{name}", body, flags=re.M | re.I))
        names.append(name)
    path.write_text("\n".join(text))
    return [(name, path) for name in names]


def run_delays(cell, batch, corner_name, folder, netlist=None):
    """[worst edges] for each point of the batch, or for the one netlist given."""
    logic = load_library()[cell]
    corner = load_corners()[corner_name]
    if netlist:
        variants = [(cell, Path(netlist).resolve())]
    else:
        variants = write_variants(cell, logic, batch, (folder / "variants.cdl").resolve())
    text, plan = delay_deck(cell, logic, variants, corner, kit_file("models"))
    log = run_ngspice(text, folder, RUN_MINUTES)
    return [edges(plan, read_lines(log, f"S{j}", len(plan)), corner.vdd) for j in range(len(variants))]


def flip_deck(cell, logic, variants, corner, models):
    """The flip bench of benches/flip.py for several copies of a cell, each judged on its own.

    Every copy has its own input sources, so one copy that fails cannot disturb another, and
    under the mismatch models every instance draws its own devices.
    """
    ramp = flip.SLEW_NS / 0.6
    vdd = corner.vdd
    sequence = flip.windows(logic)
    rails = [pin for true in logic.inputs for pin in (true, true + "_N")]
    supplies = {"VGND", "VNB", "VPB", "VPWR"}
    lines = [f"* sizing flip bench of {cell} at {corner.name}", f'.lib "{models}" {corner.process}',
             *sorted({f'.include "{netlist}"' for _, netlist in variants}), f".temp {corner.temp:g}",
             f".param vdd={vdd:g}", f".option {OPTIONS}",
             "vvpwr vpwr 0 {vdd}", "vvpb vpb 0 {vdd}", "vvgnd vgnd 0 0", "vvnb vnb 0 0"]
    checks = []
    for j, (name, netlist) in enumerate(variants):
        prefix = f"c{j}"
        for pin in rails:
            true = pin.removesuffix("_N")
            levels = [held[true] if pin == true else 1 - held[true] for held, _ in sequence]
            lines.append(flip.source(f"v{prefix}_{pin.lower()}", f"{prefix}_{pin.lower()}", levels, ramp, flip.LONG_WINDOW_NS))
        ports = []
        for port in subckt_order(netlist, name):
            if port.upper() in supplies:
                ports.append(port.lower())
            elif port.upper() in rails or port.upper() in logic.outputs:
                ports.append(f"{prefix}_{port.lower()}")
            else:
                raise SizingError(f"{netlist}: {name} has an unknown port {port}")
        lines += [f"c{prefix}_{pin.lower()} {prefix}_{pin.lower()} 0 {flip.LOAD_F:g}" for pin in logic.outputs]
        lines.append(f"x{prefix} {' '.join(ports)} {name}")
        checks += [(j, f"{prefix}_{output.lower()}", k, expected)
                   for k, output, expected in flip.expected_levels(logic, sequence)]
    end = len(sequence) * flip.LONG_WINDOW_NS
    control = [f"tran 5p {end:g}n"]
    control += [f"let fails_{j} = 0" for j in range(len(variants))]
    control += [f"let worst_{j} = 0" for j in range(len(variants))]
    for n, (j, net, k, expected) in enumerate(checks):
        start, stop = k * flip.LONG_WINDOW_NS, (k + 1) * flip.LONG_WINDOW_NS
        middle = start + flip.EDGE_AT_NS + ramp / 2
        test = (f"level_{n} gt {flip.HIGH * vdd:g} and before_{n} lt {vdd / 2:g}" if expected
                else f"level_{n} lt {flip.LOW * vdd:g} and before_{n} gt {vdd / 2:g}")
        control += [f"meas tran before_{n} find v({net}) at={start + flip.EDGE_AT_NS:.4g}n",
                    f"meas tran level_{n} find v({net}) at={stop - 0.01:.4g}n",
                    f"if {test}",
                    f"  meas tran cross_{n} when v({net})={vdd / 2:g} cross=last from={start:.4g}n to={stop:.4g}n",
                    f"  let delay_{n} = cross_{n} - {middle * 1e-9:.6g}",
                    f"  if delay_{n} gt worst_{j}",
                    f"    let worst_{j} = delay_{n}",
                    "  end",
                    "else",
                    f"  let fails_{j} = fails_{j} + 1",
                    "end"]
    for j in range(len(variants)):
        control += [f"let worst_ps_{j} = worst_{j} * 1e12", f"echo F {j} fails=$&fails_{j} delay_ps=$&worst_ps_{j}"]
    lines += ["", ".control", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_flip(cell, batch, corner_name, folder, seed=None, netlist=None):
    """[(fails, worst delay in ps)] of the flip bench, one a copy.

    batch holds sweep points, or one point repeated once a mismatch sample; with a seed the
    corner's mismatch models are used. A netlist given replaces the schematic variants.
    """
    logic = load_library()[cell]
    corner = load_corners()[corner_name]
    if netlist:
        variants = [(cell, Path(netlist).resolve())] * len(batch)
    else:
        distinct = sorted(set(batch), key=batch.index)
        files = write_variants(cell, logic, distinct, (folder / "variants.cdl").resolve())
        variants = [files[distinct.index(point)] for point in batch]
    if seed is not None:
        corner = replace(corner, process=corner.process + "_mm")
    text = flip_deck(cell, logic, variants, corner, kit_file("models"))
    log = run_ngspice(text, folder, RUN_MINUTES, seed)
    found = read_lines(log, "F", len(variants))
    return [(int(found[j]["fails"]), found[j]["delay_ps"]) for j in range(len(variants))]


#------------------------------------------------------------------------------
# Sweep
#------------------------------------------------------------------------------

def cell_area(cell, lef_folder=ROOT / "lef"):
    path = Path(lef_folder) / f"{cell}.lef"
    if not path.is_file():
        raise SizingError(f"{path}: no LEF for the area of {cell}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise SizingError(f"{path}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def batches(items, size):
    return [items[k:k + size] for k in range(0, len(items), size)]


def score(record, area):
    value, slowest, spread = objective(record, area)
    return {"objective": round(value, 1), "slowest_ps": round(slowest, 2), "spread_ps": round(spread, 2),
            "slew_ratio": round(slew_ratio(record), 3),
            "edges_ps": {output: {way: round(delay, 2) for way, delay in slot.items()} for output, slot in record.items()}}


def balance_limit(committed):
    """The largest slew ratio a point may have: the limit, or the committed stage's with 2% to spare."""
    return max(SLEW_BALANCE, committed * 1.02)


def preferred(ranked, corners, goal=FLIP_GOAL):
    """Points that flip at every corner, in the order they are tried under mismatch.

    Balanced points come before unbalanced ones, and within each group those that meet the flip
    delay goal come first, each by rank. A row without a "balanced" flag counts as balanced.
    """
    flipping = [(point, row) for point, row in ranked
                if point in corners and not any(fails for fails, _ in corners[point].values())]
    meets = lambda point: max(delay for _, delay in corners[point].values()) <= goal
    order = []
    for balanced in (True, False):
        group = [point for point, row in flipping if row.get("balanced", True) == balanced]
        order += [point for point in group if meets(point)] + [point for point in group if not meets(point)]
    return order


def choose(ranked, corners, mismatch, goal=FLIP_GOAL):
    """The first preferred point that also flips in every mismatch sample, or None.

    ranked is [(point, row)] best first; corners {point: {corner: (fails, delay)}}; mismatch
    {point: {corner: [(fails, delay)]}} for the points that reached it.
    """
    for point in preferred(ranked, corners, goal):
        if point in mismatch and not any(fails for runs in mismatch[point].values() for fails, _ in runs):
            return point
    return None


def sweep(cell, folder, jobs=JOBS, candidates=CANDIDATES, samples=SAMPLES, log=print):
    logic = load_library()[cell]
    area = cell_area(cell)
    start = current_point(cell, logic)
    grid = points(narrowest=start.network)
    started = time.monotonic()

    # Every point at the typical corner
    groups = batches(grid, 24)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        found = pool.map(run_delays, [cell] * len(groups), groups, [TYPICAL] * len(groups),
                         [folder / f"delays{k}" for k in range(len(groups))])
        records = [record for group in found for record in group]
    rows = {point: score(record, area) for point, record in zip(grid, records)}
    # Points that unbalance the output transitions more than the committed stage does go last
    limit = balance_limit(rows[start]["slew_ratio"]) if start in rows else SLEW_BALANCE
    for row in rows.values():
        row["balanced"] = row["slew_ratio"] <= limit
    ranked = sorted(rows.items(), key=lambda item: (not item[1]["balanced"], item[1]["objective"]))
    log(f"{cell}: {len(grid)} points at {TYPICAL} in {time.monotonic() - started:.0f} s")

    # Best points and the committed one at the four corners
    shortlist = [point for point, _ in ranked[:candidates]]
    if start not in shortlist:
        shortlist.append(start)
    corner_names = list(load_corners())
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(run_flip, [cell] * len(corner_names), [shortlist] * len(corner_names), corner_names,
                              [folder / f"flip_{name}" for name in corner_names]))
    corners = {point: {name: found[c][k] for c, name in enumerate(corner_names)} for k, point in enumerate(shortlist)}

    # Mismatch on the preferred points in turn, until one holds
    mismatch = {}
    for point in preferred(ranked, corners)[:MISMATCH_TRIES]:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            runs = list(pool.map(run_flip, [cell] * len(MISMATCH), [[point] * samples] * len(MISMATCH), MISMATCH,
                                 [folder / f"mismatch_{name}_{point.label()}" for name in MISMATCH],
                                 [FIRST_SEED] * len(MISMATCH)))
        mismatch[point] = dict(zip(MISMATCH, runs))
        if not any(fails for run in runs for fails, _ in run):
            break
    chosen = choose(ranked, corners, mismatch)
    log(f"{cell}: chose {chosen} in {time.monotonic() - started:.0f} s")
    return {
        "cell": cell, "area_um2": area, "typical": TYPICAL, "slew_ns": SLEW_NS, "load_ff": LOAD_F * 1e15,
        "balance": BALANCE, "slew_limit": round(limit, 3), "seconds": round(time.monotonic() - started),
        "committed": asdict(start), "chosen": asdict(chosen) if chosen else None,
        "points": [{"point": asdict(point), **row} for point, row in ranked],
        "corners": [{"point": asdict(point), **{name: {"fails": fails, "delay_ps": delay}
                                                for name, (fails, delay) in by.items()}}
                    for point, by in corners.items()],
        "mismatch": [{"point": asdict(point), "samples": samples, "first_seed": FIRST_SEED,
                      **{name: {"fails": sum(fails for fails, _ in runs), "worst_ps": max(delay for _, delay in runs)}
                         for name, runs in by.items()}}
                     for point, by in mismatch.items()],
    }


def confirm(cell, folder, netlists=ROOT / "build" / "extracted", jobs=JOBS, samples=SAMPLES, point=None,
            lefs=ROOT / "build" / "lef"):
    """A point on its extracted layout: delays, the four corners and mismatch.

    Without a point the committed CDL's is taken, on the netlists and LEF that make builds.
    """
    netlist = Path(netlists) / f"{cell}.spice"
    if not netlist.is_file():
        raise SizingError(f"{netlist}: no extracted netlist; run make extract first")
    logic = load_library()[cell]
    area = cell_area(cell, lefs)
    point = point or current_point(cell, logic)
    started = time.monotonic()
    [record] = run_delays(cell, [point], TYPICAL, folder / "delays", netlist=netlist)
    corner_names = list(load_corners())
    jobs_list = [(name, None, 1) for name in corner_names] + [(name, FIRST_SEED, samples) for name in MISMATCH]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(run_flip, [cell] * len(jobs_list), [[point] * count for _, _, count in jobs_list],
                              [name for name, _, _ in jobs_list],
                              [folder / (f"flip_{name}" if seed is None else f"mismatch_{name}")
                               for name, seed, _ in jobs_list],
                              [seed for _, seed, _ in jobs_list], [netlist] * len(jobs_list)))
    by_corner = {name: {"fails": runs[0][0], "delay_ps": runs[0][1]}
                 for (name, seed, _), runs in zip(jobs_list, found) if seed is None}
    by_sample = {name: {"fails": sum(fails for fails, _ in runs), "worst_ps": max(delay for _, delay in runs)}
                 for (name, seed, _), runs in zip(jobs_list, found) if seed is not None}
    return {"point": asdict(point), "area_um2": area, "seconds": round(time.monotonic() - started),
            **score(record, area), "corners": by_corner, "mismatch": {"samples": samples, "first_seed": FIRST_SEED,
                                                                      **by_sample}}


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def point_text(point):
    return (f"{point['keeper']:g} / {point['network']:g} / {point['out_n']:g} / 2 x {point['out_p']:g}")


def table(header, rows):
    widths = [max(len(str(row[k])) for row in [header, *rows]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def render(results, run, hazard=None, hazard_run=None):
    """doc/sizing.rst from the sweep records of every cell and, where given, the hazard bench."""
    out = ["..", "   sizing.rst : written by benches/sizing.py --doc from the sweep records, and its chain section",
           "   by benches/chain.py --doc; do not edit", "",
           "#############", "Core sizing", "#############", ""]
    out += ["The core of every cell was sized by a sweep of three widths: the cross-coupled keeper pfets, the",
            "narrow (parallel) nfets of the pull-down networks and the two fingers of the output pfet. Series",
            "nfets stay at 0.65 um, the widest that one finger of the nMOS row holds, and the output nfet stays at",
            "0.65 um, the kit's drive-1 width. The keeper stops at 0.495 um, the widest split-gate pfet of the row",
            "template, and no nfet is narrower than 0.42 um, where the kit's model has no bin.", "",
            f"Each point was simulated on the schematic at {TYPICAL}, {SLEW_NS * 1e3:.1f} ps input transition and",
            f"{LOAD_F * 1e15:.2f} fF on each rail, for every input change that switches the outputs. The score is",
            f"(slowest edge + {BALANCE:g} x the largest difference between an output's rise and fall delay) x area.",
            "Points whose worst ratio of an output's rise and fall transitions exceeds the larger of",
            f"{SLEW_BALANCE:g} and the committed stage's ratio (with 2% to spare) rank last. The best {CANDIDATES}",
            "points and the committed one ran the flip bench at the four sign-off corners. The best of those that",
            f"flipped everywhere then ran {SAMPLES} mismatch samples (the kit's ``_mm`` models, seed {FIRST_SEED},",
            f"one instance a sample) at {' and '.join(MISMATCH)}, where every output of every sample had to flip.",
            f"Points that meet the {FLIP_GOAL:g} ps flip delay goal are taken first.", "",
            f"All figures below come from the run {run}. Widths are given as keeper / network / output nfet /",
            "output pfet, in um.", ""]
    out += ["The schematic overrates a wider network, because the layout it is drawn into may need more sites",
            "and longer wires. Each chosen point was therefore drawn and extracted, and a cell takes it only if",
            "its score on the extracted layout beats that of its start point. The table below gives the result",
            "on the extracted layouts, at the typical corner.", ""]
    rows = []
    for result in results:
        held = asdict(current_point(result["cell"], load_library()[result["cell"]]))
        runs = {json.dumps(run["point"], sort_keys=True): run for run in result.get("extracted", [])}
        start = runs.get(json.dumps(result["committed"], sort_keys=True))
        now = runs.get(json.dumps(held, sort_keys=True))
        figure = lambda run, key, digits: f"{run[key]:.{digits}f}" if run else "not run"
        rows.append([result["cell"], point_text(held), figure(start, "area_um2", 2), figure(now, "area_um2", 2),
                     figure(start, "slowest_ps", 1), figure(now, "slowest_ps", 1)])
    out += [table(["cell", "committed widths", "start area", "area", "start slowest edge", "slowest edge"], rows), ""]
    for number, result in enumerate(results, start=1):
        cell = result["cell"]
        title = f"{number} {cell}"
        out += [title, "=" * len(title), ""]
        chosen, committed = result["chosen"], result["committed"]
        out += [f"The sweep held {len(result['points'])} points and took {result['seconds']} s. It started from "
                f"{point_text(committed)} and chose {point_text(chosen) if chosen else 'no point'}.", ""]
        shown = result["points"][:CANDIDATES]
        if committed not in [row["point"] for row in shown]:
            shown = shown + [row for row in result["points"] if row["point"] == committed]
        out += ["The best points at the typical corner, and the committed one, are listed below (delays in ps).", ""]
        rows = []
        for row in shown:
            mark = " (chosen)" if row["point"] == chosen else " (start)" if row["point"] == committed else ""
            rows.append([point_text(row["point"]) + mark, f"{row['slowest_ps']:.1f}", f"{row['spread_ps']:.1f}",
                         f"{row['slew_ratio']:.2f}", f"{row['objective']:.0f}"])
        out += [table(["widths", "slowest edge", "rise-fall", "slew ratio", "score"], rows), ""]
        out += ["The flip bench gave the worst delays below (ps, failures in brackets).", ""]
        names = [name for name in result["corners"][0] if name != "point"]
        rows = [[point_text(entry["point"]), *(f"{entry[name]['delay_ps']:.1f} ({entry[name]['fails']})"
                                               for name in names)] for entry in result["corners"]]
        out += [table(["widths", *names], rows), ""]
        out += [f"The mismatch runs of {SAMPLES} samples gave the failures and the worst delay below.", ""]
        rows = [[point_text(entry["point"]), *(f"{entry[name]['fails']} / {entry[name]['worst_ps']:.1f} ps"
                                               for name in MISMATCH)] for entry in result["mismatch"]]
        out += [table(["widths", *MISMATCH], rows), ""]
        runs = result.get("extracted", [])
        if runs:
            out += ["The sizes below ran on their extracted layouts (delays in ps at the typical corner, flip delays in",
                    "ps with failures in brackets, and mismatch failures with the worst delay).", ""]
            rows = []
            for found in runs:
                mark = " (chosen)" if found["point"] == chosen else " (start)" if found["point"] == committed else ""
                rows.append([point_text(found["point"]) + mark, f"{found['area_um2']:.2f}", f"{found['slowest_ps']:.1f}",
                         f"{found['spread_ps']:.1f}",
                             f"{found['slew_ratio']:.2f}",
                             *(f"{value['delay_ps']:.1f} ({value['fails']})" for value in found["corners"].values()),
                             *(f"{found['mismatch'][name]['fails']} / {found['mismatch'][name]['worst_ps']:.1f}"
                               for name in MISMATCH)])
            names = list(runs[0]["corners"])
            out += [table(["widths", "area", "slowest edge", "rise-fall", "slew ratio", *names,
                           *(f"{name} mismatch" for name in MISMATCH)], rows), ""]
        else:
            out += ["No point has been run on the extracted layout.", ""]
        held = asdict(current_point(cell, load_library()[cell]))
        out += [holding(held, chosen, committed, runs), ""]
    if hazard is not None:
        number = len(results) + 1
        title = f"{number} Hazards"
        out += [title, "=" * len(title), "",
                "When one input of a cell rises while another falls, and the falling rails of the two pairs arrive",
                "late, both pull-down networks conduct for a while and the output rail that should hold moves.",
                "``benches/hazard.py`` (``make hazard``) switches the rising rails of every such pair of inputs",
                "first and the falling rails a lag later, for every state of the other inputs in which the output",
                f"holds, on the extracted netlists of the committed sizes. These figures come from the run",
                f"{hazard_run}.", "", hazard_text(hazard).rstrip(), "",
                "Every case that glitches passes 10% of the supply at a lag of 155 ps or less, while the rails of",
                "the routed block's critical path lag by up to 469 ps at tt_027C_1v80 and 575 ps at ss_125C_1v60",
                "(section 3 of ``doc/block_report.rst``), so and2_1, ao21_1 and xnor2_1 all glitch in the block.",
                "The registered outputs are still right, because every glitch settles inside the clock period.", ""]
    return "\n".join(out).rstrip() + "\n"


def holding(held, chosen, committed, runs):
    """The sentence that says which point the committed schematic holds, and why."""
    if held == chosen:
        return "The committed schematic holds the chosen point."
    found = {json.dumps(run["point"], sort_keys=True): run for run in runs}
    new, old = found.get(json.dumps(chosen, sort_keys=True)), found.get(json.dumps(committed, sort_keys=True))
    if held == committed and new and old and new["objective"] > old["objective"]:
        return (f"The committed schematic keeps the start point, because on the extracted layouts the chosen point "
                f"scores {new['objective']:.0f} ({new['slowest_ps']:.1f} ps, {new['area_um2']:.2f} um2) against "
                f"{old['objective']:.0f} ({old['slowest_ps']:.1f} ps, {old['area_um2']:.2f} um2).")
    return f"The committed schematic holds {point_text(held)}, which is not the chosen point."


def write_doc(text, path=DOC):
    """The document as rendered, with the chain section that benches/chain.py wrote kept as it stands."""
    from chain import ChainError, kept_section
    path = Path(path)
    try:
        path.write_text(kept_section(text, path.read_text() if path.is_file() else ""))
    except ChainError as error:
        raise SizingError(str(error)) from None


def hazard_text(result):
    import hazard
    return hazard.rst_table(result)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the core sizes of the DCVSL cells.")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--confirm", action="store_true", help="run the committed sizes on the extracted layout")
    parser.add_argument("--start-from", help="with --confirm, a checkout of the start sizes with its extracted netlists")
    parser.add_argument("--doc", help="write doc/sizing.rst from the records, naming this run")
    parser.add_argument("--hazard", help="hazard bench result to add to the document")
    parser.add_argument("--hazard-run", help="the run that made the hazard result")
    args = parser.parse_args(argv)
    library = load_library()
    cells = args.cells or sorted(library)
    out = Path(args.out)
    try:
        if args.doc:
            records = []
            for cell in cells:
                path = out / f"{cell}.json"
                if not path.is_file():
                    raise SizingError(f"{path}: no sweep record")
                records.append(json.loads(path.read_text()))
            hazard = None
            if args.hazard:
                path = Path(args.hazard)
                if not path.is_file() or not args.hazard_run:
                    raise SizingError(f"{path}: no hazard result, or no run named for it")
                hazard = json.loads(path.read_text())
            write_doc(render(records, args.doc, hazard, args.hazard_run))
            return
        for cell in cells:
            path = out / f"{cell}.json"
            if args.confirm:
                if not path.is_file():
                    raise SizingError(f"{path}: no sweep record to confirm")
                result = json.loads(path.read_text())
                if args.start_from:
                    found = confirm(cell, out / cell / "extracted_start", Path(args.start_from) / "build" / "extracted",
                                    jobs=args.jobs, point=Point(**result["committed"]),
                                    lefs=Path(args.start_from) / "lef")
                else:
                    found = confirm(cell, out / cell / "extracted", jobs=args.jobs)
                runs = [run for run in result.get("extracted", []) if run["point"] != found["point"]]
                result["extracted"] = runs + [found]
                log_line = found
                print(f"{cell}: extracted slowest {log_line['slowest_ps']} ps, corners {log_line['corners']}")
            else:
                result = sweep(cell, out / cell, jobs=args.jobs)
            out.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1) + "\n")
    except (SizingError, CharError, KitError) as error:
        sys.exit(f"sizing: {error}")


if __name__ == "__main__":
    main()
