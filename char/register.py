#==============================================================================
# register.py : characterisation of the library's flip-flops
#==============================================================================

import argparse
import json
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(HERE))
import kit_cells
from characterise import CharError, grid, load_corners
from kit import KitError, kit_file
from kit_cells import KitCell, KitCellError, register_start, run_registers
from logic import LIBRARY

CONSTRAINT_NS  = [0.01, 0.5, 1.5]   # clock and data slews of setup and hold, as the kit's dfxbp_1
SETTLE_EDGE_NS = 8.0                # measured clock edge of the settle runs
PROBE_NS       = 12.0               # settle runs go on this long after the clock edge
SETTLED        = kit_cells.SETTLED


class RegisterError(CharError):
    pass


#------------------------------------------------------------------------------
# Cell table
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Register:
    name: str
    clock: str
    data: str
    output: str        # follows data at the rising clock
    output_n: str

    @property
    def outputs(self):
        return [self.output, self.output_n]


def load_registers(path=LIBRARY):
    """{cell: Register} from the [register.NAME] tables of the cell table."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise RegisterError(f"{path}: cannot read the cell table: {error}") from None
    found = {}
    for name, entry in table.get("register", {}).items():
        try:
            clock, data, outputs = entry["clock"], entry["data"], list(entry["outputs"])
        except (KeyError, TypeError) as error:
            raise RegisterError(f"{path}: register {name} lacks {error}") from None
        names = [clock, data, *outputs]
        if len(outputs) != 2 or not all(isinstance(pin, str) and pin for pin in names) or len(set(names)) != 4:
            raise RegisterError(f"{path}: register {name} needs a clock, a data pin and two other outputs")
        found[name] = Register(name, clock, data, *outputs)
    return found


def description(register, settle_ns, axes=None):
    """The kit characteriser's view of one register, by default on the library's own grid."""
    axes = axes or grid()
    if len(settle_ns) != len(axes["loads_pf"]):
        raise RegisterError(f"{register.name}: {len(settle_ns)} settle times for {len(axes['loads_pf'])} loads")
    loads = {pin: list(axes["loads_pf"]) for pin in register.outputs}
    return KitCell(register.name, [register.clock, register.data], {register.output: "IQ", register.output_n: "IQ_N"},
                   0.0, list(axes["slews_ns"]), list(axes["loads_pf"]), loads, register.clock, register.data,
                   list(CONSTRAINT_NS), list(settle_ns))


#------------------------------------------------------------------------------
# Settle windows
#------------------------------------------------------------------------------

def stretch_capture(run, high_ns):
    """The run with the clock's first pulse held high for at least high_ns, and every later clock event,
    the measured edge and the end moved on by as much.

    The output latch keeps a level only once both outputs have switched, and the sense node lets go of
    it when the clock falls. Under a heavy load at ss the kit's 1 ns first pulse is too short for that."""
    rise, fall = kit_cells.CAPTURE_NS
    shift = max(0.0, rise + high_ns - fall)
    run["clock"] = [(ns + shift if ns >= fall else ns, level) for ns, level in run["clock"]]
    for key in ("edge", "end", "fall_at"):
        if key in run:
            run[key] += shift
    return run


def settle_runs(cell):
    """Both stored levels at the fastest and slowest clock slew for every load, both outputs loaded, with
    a first pulse that lasts half the time to the measured edge."""
    runs = []
    for c, load in enumerate(cell.loads_pf):
        for stored in (0, 1):
            for s in sorted({0, len(cell.slews_ns) - 1}):
                ramp = cell.slews_ns[s] / 0.6
                clock, data = register_start(cell, 1 - stored, 0.6, stored)
                clock = [(ns if ns < kit_cells.CAPTURE_NS[1] else ns + SETTLE_EDGE_NS / 2 - kit_cells.CAPTURE_NS[1],
                          level) for ns, level in clock]
                clock += [(SETTLE_EDGE_NS, 0), (SETTLE_EDGE_NS + ramp, 1)]
                runs.append({"level": stored, "slew": s, "load_index": c, "load": load, "clock": clock, "data": data,
                             "end": SETTLE_EDGE_NS + ramp + PROBE_NS})
    return runs


def settle_time(wave, pin, target, vdd, after_s):
    """Seconds from after_s until pin stays within SETTLED of target, or None if it ends off it."""
    time_s, volts = wave["time"], wave[pin]
    off = abs(volts - target) > SETTLED * vdd
    if off[-1]:
        return None
    outside = [k for k in range(len(time_s)) if off[k] and time_s[k] >= after_s]
    return (time_s[outside[-1] + 1] if outside else after_s) - after_s


def settle_times(cell, corner, runs, waves):
    """[ns] for each load: the longest time from the clock's 50% until both outputs lie on their rails."""
    vdd, found = corner.vdd, [0.0] * len(cell.loads_pf)
    for run, wave in zip(runs, waves):
        where = (f"{cell.name} at {corner.name}, clock slew {cell.slews_ns[run['slew']]} ns, "
                 f"load {run['load']} pF")
        clock_mid = kit_cells.crossing(wave["time"], wave["clock"], vdd / 2, "rise", SETTLE_EDGE_NS * 1e-9 - 1e-12)
        if clock_mid is None:
            raise RegisterError(f"{where}: the clock does not rise at {SETTLE_EDGE_NS} ns")
        before = wave["time"] < SETTLE_EDGE_NS * 1e-9
        for pin, kind in cell.outputs.items():
            level = run["level"] if kind == "IQ" else 1 - run["level"]
            if abs(wave[pin][before][-1] - (1 - level) * vdd) > SETTLED * vdd:
                raise RegisterError(f"{where}: {pin} has not settled at {1 - level} by the measured edge")
            seconds = settle_time(wave, pin, level * vdd, vdd, clock_mid)
            if seconds is None:
                raise RegisterError(f"{where}: {pin} is not within {SETTLED:.0%} of {level} after {PROBE_NS} ns")
            found[run["load_index"]] = max(found[run["load_index"]], seconds * 1e9)
    return [round(value, 4) for value in found]


def clock_runs(cell, corner):
    """The kit characteriser's clock runs with both outputs at the load of the timed one, as the library
    loads both rails of its other cells alike. The second output of the latch waits on the first, so its
    delay grows with the first one's load."""
    runs = kit_cells.clock_runs(cell, corner)
    for run in runs:
        if run["kind"] == "arc":
            run["loads"] = {pin: run["load"] for pin in cell.outputs}
            stretch_capture(run, cell.settle_ns[run["load_index"]] + kit_cells.SETTLE_NS)
    return runs


def measure_settle(register, corner, netlist, models, folder):
    probe = description(register, [PROBE_NS] * len(grid()["loads_pf"]))
    runs = settle_runs(probe)
    return settle_times(probe, corner, runs, run_registers(probe, corner, netlist, models, runs, folder))


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def characterise(name, corner_name, netlist, out, folder):
    corners = load_corners()
    if corner_name not in corners:
        raise RegisterError(f"no corner {corner_name} among the corners of signoff/oprix.limits.toml")
    registers = load_registers()
    if name not in registers:
        raise RegisterError(f"{name} is no [register] entry of {LIBRARY}")
    corner, register = corners[corner_name], registers[name]
    models, netlist, folder = kit_file("models"), Path(netlist).resolve(), Path(folder)
    started = time.monotonic()

    settle_ns = measure_settle(register, corner, netlist, models, folder / "settle")
    cell = description(register, settle_ns)
    result = kit_cells._result(cell, corner)
    del result["area"]

    # Clock to output, clock and data energy
    runs = clock_runs(cell, corner)
    waves = run_registers(cell, corner, netlist, models, runs, folder / "arcs")
    kit_cells.reduce_clock(cell, corner, runs, waves, result)

    # Setup and hold
    found = kit_cells.searches(cell)
    try:
        kit_cells.bisect(found, kit_cells.register_trial(cell, corner, netlist, models, folder, found))
    except KitCellError as error:
        raise RegisterError(f"{name} at {corner.name}: {error}") from None
    result["constraints"] = kit_cells.constraint_tables(cell, found)

    result["leakage_nw"] = kit_cells.register_leakage(cell, corner, netlist, models, folder / "leakage")
    result["settle_ns"] = settle_ns
    result["transients"] = len(runs)
    result["seconds"] = round(time.monotonic() - started, 1)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise one flip-flop at one corner.")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--out", help="default build/char/CORNER/CELL.json")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice")
    out = Path(args.out or ROOT / "build" / "char" / args.corner / f"{args.cell}.json")
    try:
        if not netlist.is_file():
            raise RegisterError(f"{netlist}: no netlist; run signoff extract first")
        result = characterise(args.cell, args.corner, netlist, out, out.with_suffix(""))
    except (CharError, KitCellError, KitError) as error:
        sys.exit(f"register: {error}")
    print(f"characterised {args.cell} at {args.corner} in {result['seconds']} s ({result['transients']} transients)")


if __name__ == "__main__":
    main()
