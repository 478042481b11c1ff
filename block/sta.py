#==============================================================================
# sta.py : critical paths of the routed blocks from OpenSTA
#==============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path
from typing import NamedTuple

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "layout"))
from kit import KitError, kit_file

BUILD      = ROOT / "build" / "block"
OUT        = BUILD / "sta"
RESULTS    = BUILD / "sta.json"
OUR_LIBS   = ROOT / "build" / "lib"
OUR_LEFS   = ROOT / "build" / "lef"
KIT_NAME   = "sky130_fd_sc_hd"
KIT_LEFS   = ("sky130_fd_sc_hd.lef", "sky130_ef_sc_hd.lef")
FIELDS     = "-fields {slew cap input_pins} -digits 4"
ARRIVAL_AT = "launching register clock pin to endpoint D pin"

# block: (design, SDC)
BLOCKS = {
    "dcvsl": ("oprix_cmp16",           "block/oprix_cmp16.sdc"),
    "synth": ("oprix_cmp16_reference", "block/oprix_cmp16_reference.sdc"),
}

CORNERS = ("tt_027C_1v80", "ss_125C_1v60")
KIT_LIBS = ROOT / "lib"

# block: netlist handed to the flow, whose instances must all be routed
GENERATED = {"dcvsl": BUILD / "oprix_cmp16.v"}


class StaError(RuntimeError):
    pass


class Point(NamedTuple):
    pin: str
    cell: str
    edge: str
    delay_ns: float
    arrival_ns: float
    slew_ns: float | None
    cap_pf: float | None


class TimingPath(NamedTuple):
    startpoint: str
    start_kind: str
    endpoint: str
    end_kind: str
    points: list
    data_arrival_ns: float
    slack_ns: float

    @property
    def register_to_register(self):
        return "flip-flop" in self.start_kind and "flip-flop" in self.end_kind

    @property
    def clock_to_d_ns(self):
        """Data arrival less the arrival at the launching register's clock pin."""
        if not self.register_to_register:
            raise StaError(f"the path from {self.startpoint} to {self.endpoint} is not register to register")
        return self.data_arrival_ns - self.points[0].arrival_ns

    @property
    def cells(self):
        """Instances passed from the launching clock pin, the capturing register left out."""
        names = [point.pin.rsplit("/", 1)[0] for point in self.points if "/" in point.pin]
        return [name for name in dict.fromkeys(names) if name != self.endpoint]


#==============================================================================
# Report reader
#==============================================================================

NUMBER   = r"-?\d+\.\d+"
HEADER   = re.compile(r"^(Startpoint|Endpoint): (\S+) \((.*)\)$")
COLUMNS  = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$")
RULE     = re.compile(r"^-+$")
POINT    = re.compile(rf"^\s*((?:{NUMBER}\s+){{2,4}})([\^v]) (\S+) \(([^)]+)\)$")
CLOCK    = re.compile(rf"^\s*(?:{NUMBER}\s+){{1,2}}(clock \S+ \((rise|fall) edge\)|clock network delay \((propagated|ideal)\)"
                      r"|clock source latency|input external delay)$")
ARRIVAL  = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
SLACK    = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)$")
EDGES    = {"^": "rise", "v": "fall"}


def read_paths(report):
    """Every path of an OpenSTA report_checks file, in the order written."""
    report = Path(report)
    if not report.is_file():
        raise StaError(f"no STA report at {shown(report)}")
    return parse_paths(report.read_text(), shown(report))


def parse_paths(text, source="report"):
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith("Startpoint: ")]
    if not starts:
        raise StaError(f"{source}: no Startpoint, so no path")
    ends = starts[1:] + [len(lines)]
    return [parse_path(lines, first, last, source) for first, last in zip(starts, ends)]


def parse_path(lines, first, last, source):
    """One path from its Startpoint line up to the next path's."""
    def where(k):
        return f"{source} line {k + 1}"

    # Startpoint and endpoint
    header = {}
    for k in range(first, last):
        match = HEADER.match(lines[k])
        if match:
            header.setdefault(match.group(1), match.group(2, 3))
    for name in ("Startpoint", "Endpoint"):
        if name not in header:
            raise StaError(f"{where(first)}: the path has no readable {name} line")
    (startpoint, start_kind), (endpoint, end_kind) = header["Startpoint"], header["Endpoint"]

    # Table head
    k = next((k for k in range(first, last) if COLUMNS.match(lines[k])), None)
    if k is None or k + 1 >= last or not RULE.match(lines[k + 1]):
        raise StaError(f"{where(first)}: the path from {startpoint} has no Cap Slew Delay Time table")
    k += 2

    # Data path, up to its arrival or the blank line that ends it
    points, arrival = [], None
    while k < last and lines[k].strip():
        line = lines[k]
        match = ARRIVAL.match(line)
        if match:
            arrival = float(match.group(1))
            break
        match = POINT.match(line)
        if match:
            points.append(point(match))
        elif not CLOCK.match(line):
            raise StaError(f"{where(k)}: cannot read the path line {line.strip()!r}")
        k += 1
    if arrival is None:
        raise StaError(f"{where(first)}: the path from {startpoint} has no data arrival time")
    if not points:
        raise StaError(f"{where(first)}: the path from {startpoint} has no pins")
    if abs(points[-1].arrival_ns - arrival) > 1e-4:
        raise StaError(f"{where(k)}: data arrival {arrival} differs from the last pin's {points[-1].arrival_ns}")

    # Slack
    slack = next(filter(None, (SLACK.match(line) for line in lines[k:last])), None)
    if slack is None:
        raise StaError(f"{where(first)}: the path from {startpoint} has no slack")

    return TimingPath(startpoint, start_kind, endpoint, end_kind, points, arrival, float(slack.group(1)))


def point(match):
    numbers, edge, pin, cell = match.groups()
    values = [float(number) for number in numbers.split()]
    cap, slew, delay, arrival = [None] * (4 - len(values)) + values
    return Point(pin, cell, EDGES[edge], delay, arrival, slew, cap)


def worst(paths):
    """The path with the largest data arrival."""
    if not paths:
        raise StaError("no paths to choose the worst from")
    return max(paths, key=lambda path: path.data_arrival_ns)


#==============================================================================
# Area
#==============================================================================

MACRO    = re.compile(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", re.M | re.S)
CLASS    = re.compile(r"^\s*CLASS\s+([^;]+?)\s*;", re.M)
SIZE     = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign"}
KINDS    = {"CORE SPACER": "fill", "CORE WELLTAP": "tap"}


class Area(NamedTuple):
    """um2 and instance count of each kind: cells, fill (fill and decap) and tap."""
    um2: dict
    count: dict
    masters: Counter


def lef_macros(paths):
    """{macro: (kind, area in um2)} over LEF files."""
    macros = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise StaError(f"no LEF at {shown(path)}")
        for name, body in MACRO.findall(path.read_text()):
            size = SIZE.search(body)
            if not size:
                raise StaError(f"{shown(path)}: MACRO {name} has no SIZE")
            kind = CLASS.search(body)
            kind = KINDS.get(" ".join(kind.group(1).split()), "cells") if kind else "cells"
            macros[name] = (kind, float(size.group(1)) * float(size.group(2)))
    return macros


def netlist_masters(verilog):
    """Instance count of each master in a flat netlist."""
    verilog = Path(verilog)
    if not verilog.is_file():
        raise StaError(f"no netlist at {shown(verilog)}")
    return Counter(master for master, _ in INSTANCE.findall(verilog.read_text()) if master not in KEYWORDS)


def dropped_instances(generated, routed):
    """Instance names of the generated netlist that the routed netlist lacks, in order."""
    names = []
    for path in map(Path, (generated, routed)):
        if not path.is_file():
            raise StaError(f"no netlist at {shown(path)}")
        names.append([name.lstrip("\\") for master, name in INSTANCE.findall(path.read_text()) if master not in KEYWORDS])
    if not names[0]:
        raise StaError(f"{shown(generated)}: no instances")
    kept = set(names[1])
    return [name for name in names[0] if name not in kept]


def def_masters(def_file):
    """Instance count of each master in the COMPONENTS of a DEF."""
    def_file = Path(def_file)
    if not def_file.is_file():
        raise StaError(f"no DEF at {shown(def_file)}")
    section = re.search(r"^COMPONENTS \d+ ;$(.*?)^END COMPONENTS$", def_file.read_text(), re.M | re.S)
    if not section:
        raise StaError(f"{shown(def_file)}: no COMPONENTS section")
    return Counter(re.findall(r"^\s*- \S+ (\S+)", section.group(1), re.M))


def block_area(verilog, def_file, lefs):
    """Cell area over the instances of the netlist; fill and tap from the DEF, which alone holds them."""
    macros = lef_macros(lefs)
    cells, placed = netlist_masters(verilog), def_masters(def_file)
    if not cells:
        raise StaError(f"{shown(verilog)}: no instances")

    physical = placed - cells
    for master, count in cells.items():
        if placed[master] != count:
            raise StaError(f"{master}: {count} in {shown(verilog)} but {placed[master]} in {shown(def_file)}")

    masters = cells + physical
    unknown = sorted(set(masters) - set(macros))
    if unknown:
        raise StaError(f"no LEF size for {', '.join(unknown)}")
    for master in physical:
        if macros[master][0] == "cells":
            raise StaError(f"{master} is placed in {shown(def_file)} but missing from {shown(verilog)}")

    um2, count = dict.fromkeys(("cells", "fill", "tap"), 0.0), dict.fromkeys(("cells", "fill", "tap"), 0)
    for master, number in masters.items():
        kind, area = macros[master]
        um2[kind] += number * area
        count[kind] += number
    return Area(um2, count, masters)


#==============================================================================
# OpenSTA runs
#==============================================================================

def shown(path):
    """A path as written into reports: under $PDK_ROOT or the work tree, else as given."""
    path = Path(path)
    kit_root = os.environ.get("PDK_ROOT")
    if kit_root and path.is_relative_to(kit_root):
        return f"$PDK_ROOT/{path.relative_to(kit_root)}"
    if path.is_absolute() and path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    return str(path)


def tcl_path(path):
    return shown(path).replace("$PDK_ROOT", "$env(PDK_ROOT)")


def kit_folder():
    try:
        return kit_file("techlef").parents[1]
    except KitError as error:
        raise StaError(str(error)) from None


def results_folder(block):
    design, _ = BLOCKS[block]
    return BUILD / block / "results" / "sky130hd" / design / "base"


def liberty(corner):
    """The Liberty files of one corner: the kit cells as make kit-lib characterised them, then ours."""
    files = [KIT_LIBS / f"kit_cells__{corner}.lib", OUR_LIBS / f"oprix_dcvsl__{corner}.lib"]
    for path in files:
        if not path.is_file():
            raise StaError(f"no Liberty at {shown(path)}")
    return files


def kit_corner_note(corner):
    return (f"kit cells timed from kit_cells__{corner}.lib, characterised on their extracted layouts by "
            f"make kit-lib; Oprix cells from oprix_dcvsl__{corner}.lib")


def script(block, corner, report):
    design, sdc = BLOCKS[block]
    folder = results_folder(block)
    for path in (folder / "6_final.v", folder / "6_final.spef", ROOT / sdc):
        if not path.is_file():
            raise StaError(f"no {path.name} for {block} at {shown(path)}")

    # The second report keeps a register-to-register path in the file when the
    # worst slack falls on a port, whose budget is set by the SDC, not the logic.
    lines = [f"read_liberty {tcl_path(path)}" for path in liberty(corner)]
    lines += [f"read_verilog {tcl_path(folder / '6_final.v')}",
              f"link_design {design}",
              f"read_spef {tcl_path(folder / '6_final.spef')}",
              f"read_sdc {sdc}",
              "set_propagated_clock [all_clocks]",
              f"report_checks -path_delay max {FIELDS} > {tcl_path(report)}",
              f"report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] "
              f"{FIELDS} >> {tcl_path(report)}"]
    return "\n".join(lines) + "\n"


def pin_pattern(pin):
    """A pin name as get_pins matches it exactly: bus brackets and wildcards escaped."""
    return "{" + re.sub(r"([][*?])", r"\\\1", pin) + "}"


def edge_script(block, corner, points, report):
    """The setup of script, then one report_checks through every pin of points with its edge."""
    if len(points) < 3:
        raise StaError(f"a path of {len(points)} pins cannot be timed through its edges")
    for pin, edge in points:
        if edge not in ("rise", "fall"):
            raise StaError(f"{pin}: the edge {edge!r} is neither rise nor fall")
    setup = [line for line in script(block, corner, report).splitlines() if not line.startswith("report_checks")]
    (start, _clock), *through, (end, last) = points
    words = [f"-from [get_pins {pin_pattern(start)}]"]
    words += [f"-{edge}_through [get_pins {pin_pattern(pin)}]" for pin, edge in through]
    words += [f"-{last}_to [get_pins {pin_pattern(end)}]"]
    return "\n".join(setup + [f"report_checks -path_delay max {' '.join(words)} {FIELDS} > {tcl_path(report)}"]) + "\n"


def run_sta(name, write_script, folder):
    """Run OpenSTA on the script that write_script(report) gives; the report's path, with no warning."""
    if shutil.which("sta") is None:
        raise StaError("sta is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    report, tcl, log = folder / f"{name}.rpt", folder / f"{name}.tcl", folder / f"{name}.log"
    report.unlink(missing_ok=True)
    tcl.write_text(write_script(report))

    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl_path(tcl)],
                          cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StaError(f"sta failed on {name}, see {shown(log)}:\n{(done.stdout + done.stderr).strip()}")
    complaints = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"(Warning|Error)", line)]
    if complaints:
        raise StaError(f"sta warned on {name}, see {shown(log)}:\n" + "\n".join(complaints))
    return report


def edge_path(block, corner, points, folder=OUT):
    """The TimingPath that OpenSTA gives through exactly the (pin, edge) points, clock pin first."""
    report = run_sta(f"{block}_{corner}_edges", lambda report: edge_script(block, corner, points, report), folder)
    return checked_edges(read_paths(report), points, shown(report))


def checked_edges(paths, points, source):
    """The one path of paths, which must pass exactly the pins and edges of points."""
    if len(paths) != 1:
        raise StaError(f"{source}: {len(paths)} paths, not one")
    found = [(point.pin, point.edge) for point in paths[0].points]
    if found != [tuple(point) for point in points]:
        raise StaError(f"{source}: the path runs {found}, not {list(points)}")
    return paths[0]


def run(block, corner, folder=OUT):
    """Time one block at one corner; the reports stay in folder."""
    report = run_sta(f"{block}_{corner}", lambda report: script(block, corner, report), folder)
    paths = read_paths(report)
    registered = [path for path in paths if path.register_to_register]
    if not registered:
        raise StaError(f"{shown(report)}: no register-to-register path")
    critical, tightest = worst(registered), min(paths, key=lambda path: path.slack_ns)

    return {
        "startpoint":           critical.startpoint,
        "endpoint":             critical.endpoint,
        "arrival_ns":           round(critical.clock_to_d_ns, 4),
        "arrival_from":         ARRIVAL_AT,
        "data_arrival_ns":      critical.data_arrival_ns,
        "slack_ns":             critical.slack_ns,
        "worst_slack_ns":       tightest.slack_ns,
        "worst_slack_endpoint": tightest.endpoint,
        "cells":                len(critical.cells),
        "stages":               [point._asdict() for point in critical.points],
        "liberty":              [shown(path) for path in liberty(corner)],
        "kit_corner_note":      kit_corner_note(corner),
        "report":               shown(report),
    }


#==============================================================================
# Main
#==============================================================================

def main():
    try:
        lefs = [kit_folder() / "lef" / name for name in KIT_LEFS] + sorted(OUR_LEFS.glob("oprix_dcvsl__*.lef"))
        timing, areas = {}, {}
        for block in BLOCKS:
            folder = results_folder(block)

            # The flow removes an instance whose LEF pins are all inputs as unused
            if block in GENERATED:
                lost = dropped_instances(GENERATED[block], folder / "6_final.v")
                if lost:
                    raise StaError(f"the {block} flow dropped {len(lost)} instances of {shown(GENERATED[block])}: "
                                   f"{', '.join(lost[:8])}")
            areas[block] = block_area(folder / "6_final.v", folder / "6_final.def", lefs)
            timing[block] = {corner: run(block, corner) for corner in CORNERS}
    except StaError as error:
        sys.exit(f"sta.py: {error}")

    RESULTS.write_text(json.dumps(timing, indent=2) + "\n")

    # Summary
    print(f"{'block':6} {'corner':13} {'startpoint':14} {'endpoint':16} {'arrival':>8} {'slack':>8} "
          f"{'cells':>5}  worst slack")
    for block, corners in timing.items():
        for corner, found in corners.items():
            print(f"{block:6} {corner:13} {found['startpoint']:14} {found['endpoint']:16} "
                  f"{found['arrival_ns']:8.4f} {found['slack_ns']:8.4f} {found['cells']:5d}  "
                  f"{found['worst_slack_ns']:.4f} at {found['worst_slack_endpoint']}")
    print(f"arrival: {ARRIVAL_AT}, in ns")
    for corner in CORNERS:
        print(kit_corner_note(corner))
    for block, area in areas.items():
        print(f"{block}: cells {area.um2['cells']:.2f} um2 in {area.count['cells']}, "
              f"fill {area.um2['fill']:.2f} um2 in {area.count['fill']}, tap {area.um2['tap']:.2f} um2 in {area.count['tap']}")
    print(f"wrote {shown(RESULTS)}")


if __name__ == "__main__":
    main()
