#==============================================================================
# flip.py : flip bench decks, one a cell, and their runner
#==============================================================================

import argparse
import hashlib
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
from characterise import CharError, Corner, corner_models, load_corners, run_ngspice
from dcvsl import read_cdl
from kit import KitError, kit_file
from logic import LogicError, load_library
from register import Register, load_registers

DECKS = ROOT / "benches" / "flip"
SETTLE = ROOT / "benches" / "flip_settle.json"
NETLISTS = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "bench" / "flip"

EDGE_AT_NS = 0.2
SLEW_NS = 0.5           # 20% to 80%, as in Liberty
LOAD_F = 20e-15
HIGH, LOW = 0.95, 0.05  # share of the supply that a settled 1 and 0 must reach
MAX_STEP_PS = 20       # tests/test_flip.py holds the delay to that of a 5 ps cap within 1 ps
RUN_MINUTES = 30

# Each cell's window holds the input edge, half its ramp, and MARGIN times the slowest
# settle time in the record, rounded up to GRAIN_NS. The settle runs themselves use
# long windows, so that a slow flip is timed and not cut off.
MARGIN = 2.0
GRAIN_NS = 0.5
LONG_WINDOW_NS = 10.0

# A register's clock rises at the window's edge and falls two ramps before its end,
# and D takes the next window's level in the last ramp, so the clock's fall and the
# data edge come after every output has settled.
REGISTER_TAIL = 2
REGISTER_LEVELS = (0, 1, 0)

# Settle runs: nominal at every corner below and the sign-off corners, then mismatch
# samples at the slowest of them and at the two mismatch corners of sign-off.
SAMPLES = 30
FIRST_SEED = 1
MISMATCH = ("fs_n40C_1v60", "sf_125C_1v60")
GRID = [Corner(f"{process}_{'n40' if temp < 0 else f'{temp:03d}'}C_{'1v95' if process == 'ff' else '1v60'}",
               process, 1.95 if process == "ff" else 1.60, float(temp))
        for process in ("ff", "ss", "sf", "fs") for temp in (-40, 27, 125)]
GRID.append(Corner("tt_027C_1v80", "tt", 1.80, 27.0))

FIGURE = re.compile(r"^(fails|delay_max_ps|settle_max_ps) = (\S+)$", re.M)
SOURCES = ["cells/*/oprix_dcvsl__*.cdl", "cells/*/layout.py", "layout/rules.toml", "layout/draw.py",
           "layout/dcvsl.py", "layout/place.py", "layout/route.py", "char/library.toml"]


class FlipError(ValueError):
    pass


#------------------------------------------------------------------------------
# Events
#------------------------------------------------------------------------------

def flips(logic):
    """(state before, pair) for every flip that changes the output, both ways, from every held state."""
    found = []
    for state in logic.states():
        true = {pin: state[pin] for pin in logic.inputs}
        for pin in logic.inputs:
            after = true | {pin: 1 - true[pin]}
            if logic.value(after) != logic.value(true):
                found.append((true, pin))
    return found


def windows(logic):
    """[(true inputs held in the window, the flipped pair or None)], starting from the first flip's state."""
    events = flips(logic)
    sequence, held = [], dict(events[0][0])
    sequence.append((dict(held), None))
    for before, pin in events:
        if before != held:
            held = dict(before)
            sequence.append((dict(held), None))
        held = held | {pin: 1 - held[pin]}
        sequence.append((dict(held), pin))
    return sequence


def expected_levels(logic, sequence):
    """(window, output, level it must settle at) for every window that flips a pair."""
    found = []
    for k, (held, pin) in enumerate(sequence):
        if pin is None:
            continue
        value = logic.value(held)
        found += [(k, output, value if output == logic.output else 1 - value) for output in logic.outputs]
    return found


def register_expected(register, levels=REGISTER_LEVELS):
    """(window, output, level it must settle at) for every window after the first, which stores the start."""
    found = []
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            raise FlipError(f"{register.name}: window {k} stores the level it already holds")
        found += [(k, register.output, levels[k]), (k, register.output_n, 1 - levels[k])]
    return found


#------------------------------------------------------------------------------
# Windows
#------------------------------------------------------------------------------

def ramp_ns():
    return SLEW_NS / 0.6


def window_for(settle_ps, register=False):
    """The window that holds the edge, half the ramp and MARGIN times the settle time, on the grain.
    A register's window also holds the clock's fall and the next data edge after that."""
    if not (isinstance(settle_ps, (int, float)) and math.isfinite(settle_ps) and settle_ps > 0):
        raise FlipError(f"a settle time of {settle_ps!r} ps gives no window")
    needed = EDGE_AT_NS + ramp_ns() / 2 + MARGIN * settle_ps * 1e-3
    if register:
        needed += REGISTER_TAIL * ramp_ns()
    return math.ceil(needed / GRAIN_NS - 1e-9) * GRAIN_NS


def sources_digest(root=ROOT):
    digest = hashlib.sha256()
    for pattern in SOURCES:
        for path in sorted(root.glob(pattern)):
            digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def load_settle(path=SETTLE):
    """{cell: slowest settle time in ps} from the committed record of the settle runs."""
    try:
        record = json.loads(Path(path).read_text())
        cells = {cell: float(entry["slowest_ps"]) for cell, entry in record["cells"].items()}
    except FileNotFoundError:
        raise FlipError(f"{path}: no settle record; python3 benches/flip.py --settle writes it") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise FlipError(f"{path}: cannot read the settle record: {error!r}") from None
    for cell, slowest in cells.items():
        if not (math.isfinite(slowest) and slowest > 0):
            raise FlipError(f"{path}: {cell} has a settle time of {slowest} ps")
    return cells


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def source(name, node, levels, ramp, window_ns):
    """A PWL source that holds each window's level and ramps at the window's start."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        start = k * window_ns + EDGE_AT_NS
        points += [(start, levels[k - 1]), (start + ramp, levels[k])]
    text = " ".join(f"{time:.3f}n {'{vdd}' if level else '0'}" for time, level in points)
    return f"{name} {node} 0 pwl({text})"


def schematic_ports(cell):
    schematics = sorted(ROOT.glob(f"cells/*/{cell}.cdl"))
    if not schematics:
        raise FlipError(f"no schematic cells/*/{cell}.cdl for the flip bench")
    order, _ = read_cdl(schematics[0])
    return order


def assemble(cell, titles, sources, outputs, expected, windows, window_ns):
    """The deck text from its title lines, input sources, loaded outputs and expected levels."""
    order = schematic_ports(cell)
    lines = [*titles, "", "vvpwr vpwr 0 {vdd}", "vvpb vpb 0 {vdd}", "vvgnd vgnd 0 0", "vvnb vnb 0 0", *sources]
    for pin in outputs:
        node = pin.lower()
        lines += [f"c{node} {node} 0 {LOAD_F:g}", f"b{node}_share {node}_share 0 v=v({node})/v(vpwr)"]
    lines.append(f"xdut {' '.join(port.lower() for port in order)} {cell}")

    checks = [(f"{output.lower()}_share", k, level) for k, output, level in expected]
    end = windows * window_ns
    lines += ["", ".control", f"tran 1p {end:g}n 0 {MAX_STEP_PS}p", *judgement(checks, ramp_ns(), window_ns),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", len(checks)


def deck(cell, logic, window_ns):
    """The deck body of one cell, without models or netlist, and its number of flips."""
    ramp = ramp_ns()
    sequence = windows(logic)
    titles = [f"* flip: {cell}, every output against its cross-coupled pull-up, from every held state",
              f"* written by benches/flip.py: {window_ns:g} ns windows, {SLEW_NS:g} ns input transition, "
              f"{LOAD_F * 1e15:g} fF on each rail"]
    sources = []
    for pin in [pin for true in logic.inputs for pin in (true, true + "_N")]:
        true = pin.removesuffix("_N")
        levels = [held[true] if pin == true else 1 - held[true] for held, _ in sequence]
        sources.append(source(f"v{pin.lower()}", pin.lower(), levels, ramp, window_ns))
    return assemble(cell, titles, sources, logic.outputs, expected_levels(logic, sequence), len(sequence), window_ns)


def judgement(checks, ramp, window_ns):
    """Control lines that count the flips that fail and keep the longest delay and settle time of those that flip.

    checks are (node holding the output over the supply, window, expected level). Each flip is
    judged by the levels before the edge and at the window's end, so one that never flips still
    lets the run finish, and one that settles only after the window fails.
    """
    lines = ["let fails = 0", "let delay_max = 0", "let settle_max = 0"]
    for n, (node, k, expected) in enumerate(checks):
        start, stop = k * window_ns, (k + 1) * window_ns
        middle = start + EDGE_AT_NS + ramp / 2
        band = HIGH if expected else LOW
        # A flip starts on the other side of half the supply: after a failed flip the output may already sit there
        test = (f"level_{n} gt {HIGH} and before_{n} lt 0.5" if expected else f"level_{n} lt {LOW} and before_{n} gt 0.5")
        lines += [f"meas tran before_{n} find v({node}) at={start + EDGE_AT_NS:.4g}n",
                  f"meas tran level_{n} find v({node}) at={stop - 0.01:.4g}n",
                  f"if {test}",
                  f"  meas tran cross_{n} when v({node})=0.5 cross=last from={start:.4g}n to={stop:.4g}n",
                  f"  meas tran band_{n} when v({node})={band} cross=last from={start:.4g}n to={stop:.4g}n",
                  f"  let delay_{n} = cross_{n} - {middle * 1e-9:.6g}",
                  f"  let settle_{n} = band_{n} - {middle * 1e-9:.6g}",
                  f"  if delay_{n} gt delay_max",
                  f"    let delay_max = delay_{n}",
                  "  end",
                  f"  if settle_{n} gt settle_max",
                  f"    let settle_max = settle_{n}",
                  "  end",
                  "else",
                  "  let fails = fails + 1",
                  "end"]
    lines += ["let delay_max_ps = delay_max * 1e12", "let settle_max_ps = settle_max * 1e12",
              'echo "fails = $&fails"', 'echo "delay_max_ps = $&delay_max_ps"', 'echo "settle_max_ps = $&settle_max_ps"']
    return lines


def register_deck(cell, register, window_ns, levels=REGISTER_LEVELS):
    """The deck body of one register: each window clocks in the next level against the output latch."""
    ramp = ramp_ns()
    if EDGE_AT_NS + ramp + 1e-9 > window_ns - REGISTER_TAIL * ramp:
        raise FlipError(f"{cell}: a {window_ns:g} ns window leaves no high clock phase")
    clock, data = [(0.0, 0)], [(0.0, levels[0])]
    for k in range(len(levels)):
        start, stop = k * window_ns, (k + 1) * window_ns
        clock += [(start + EDGE_AT_NS, 0), (start + EDGE_AT_NS + ramp, 1),
                  (stop - REGISTER_TAIL * ramp, 1), (stop - (REGISTER_TAIL - 1) * ramp, 0)]
        if k + 1 < len(levels):
            data += [(stop - ramp, levels[k]), (stop, levels[k + 1])]

    def pwl(points):
        return " ".join(f"{time:.3f}n {'{vdd}' if level else '0'}" for time, level in points)

    titles = [f"* flip: {cell}, each output against its output latch, from both held states",
              f"* written by benches/flip.py: {window_ns:g} ns windows, {SLEW_NS:g} ns clock and data transition, "
              f"{LOAD_F * 1e15:g} fF on each output"]
    sources = [f"v{register.clock.lower()} {register.clock.lower()} 0 pwl({pwl(clock)})",
               f"v{register.data.lower()} {register.data.lower()} 0 pwl({pwl(data)})"]
    return assemble(cell, titles, sources, register.outputs, register_expected(register, levels), len(levels),
                    window_ns)


def any_deck(cell, logic, window_ns):
    if isinstance(logic, Register):
        return register_deck(cell, logic, window_ns)
    return deck(cell, logic, window_ns)


def flip_cells():
    """Every cell of the bench, combinational and registers, by name."""
    cells = dict(load_library())
    registers = load_registers()
    if clash := sorted(set(cells) & set(registers)):
        raise FlipError(f"{', '.join(clash)} stands in the cell table both as logic and as a register")
    return cells | registers


def deck_path(cell, folder=DECKS):
    return Path(folder) / f"{cell}.sp"


def write_decks(library, settle, folder=DECKS):
    """Every cell's deck with the window of its settle time; the cells that the record lacks are errors."""
    if missing := sorted(set(library) - set(settle)):
        raise FlipError(f"the settle record has no {', '.join(missing)}; run python3 benches/flip.py --settle")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell, logic in sorted(library.items()):
        text, _ = any_deck(cell, logic, window_for(settle[cell], isinstance(logic, Register)))
        deck_path(cell, folder).write_text(text)
    return sorted(library)


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def read_figures(log):
    """fails, delay_max_ps and settle_max_ps of one run; each must be printed once, as a number."""
    found = {}
    for name, value in FIGURE.findall(log):
        if name in found:
            raise FlipError(f"ngspice printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlipError(f"ngspice printed {name} = {value}, which is no number") from None
    if missing := [name for name in ("fails", "delay_max_ps", "settle_max_ps") if name not in found]:
        raise FlipError(f"ngspice printed no {', '.join(missing)}")
    return found


def run_deck(body, header, netlist, folder, seed=None):
    """One cell's deck at one corner on one thread: {fails, delay_max_ps, settle_max_ps}."""
    title, rest = body.split("\n", 1)
    text = "\n".join([title, *header, f'.include "{Path(netlist).resolve()}"', rest])
    return read_figures(run_ngspice(text, Path(folder), RUN_MINUTES, seed))


def totals(results):
    """The bench's figures over every cell: failed flips summed, delay the longest of any cell."""
    if not results:
        raise FlipError("no cell was run")
    return {"fails": sum(found["fails"] for found in results.values()),
            "delay_max_ps": max(found["delay_max_ps"] for found in results.values())}


def signoff_bench(cells, environ, folder=DECKS):
    """Each cell's committed deck at signoff's corner or sample, run one after another."""
    try:
        header, netlist, out = (Path(environ[f"SIGNOFF_{key}"]) for key in ("HEADER", "NETLIST", "DIR"))
    except KeyError as error:
        raise FlipError(f"{error.args[0]} is not set; signoff sets it when it runs the bench") from None
    for path in (header, netlist):
        if not path.is_file():
            raise FlipError(f"{path} is no file")
    results = {}
    for cell in cells:
        path = deck_path(cell, folder)
        if not path.is_file():
            raise FlipError(f"{path}: no flip deck for {cell}; python3 benches/flip.py writes it")
        results[cell] = run_deck(path.read_text(), [f'.include "{header}"'], netlist, out / cell)
    return results


#------------------------------------------------------------------------------
# Settle record
#------------------------------------------------------------------------------

def corner_header(corner, mismatch=False):
    section = corner.process + ("_mm" if mismatch else "")
    return [*corner_models(kit_file("models"), section), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def settle_runs(library, netlists, out, jobs):
    """Every cell's settle time at every corner, nominal and under mismatch, in long windows."""
    corners = load_corners() | {corner.name: corner for corner in GRID}
    bodies = {cell: any_deck(cell, logic, LONG_WINDOW_NS)[0] for cell, logic in library.items()}

    def one(cell, corner, seed):
        name = corner.name if seed is None else f"{corner.name}_sample_{seed}"
        found = run_deck(bodies[cell], corner_header(corner, seed is not None), Path(netlists) / f"{cell}.spice",
                         Path(out) / cell / name, seed)
        if found["fails"]:
            raise FlipError(f"{cell} fails {found['fails']:g} flips at {name} in {LONG_WINDOW_NS:g} ns windows")
        return found["settle_max_ps"]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        nominal = {(cell, name): pool.submit(one, cell, corner, None) for cell in library for name, corner in corners.items()}
        nominal = {key: run.result() for key, run in nominal.items()}
        slowest = {cell: max((name for name in corners), key=lambda name: nominal[cell, name]) for cell in library}
        plan = [(cell, name, seed) for cell in library for name in sorted({slowest[cell], *MISMATCH})
                for seed in range(FIRST_SEED, FIRST_SEED + SAMPLES)]
        sampled = {key: pool.submit(one, key[0], corners[key[1]], key[2]) for key in plan}
        sampled = {key: run.result() for key, run in sampled.items()}

    cells = {}
    for cell in sorted(library):
        worst = {name: max(value for (of, at, _), value in sampled.items() if of == cell and at == name)
                 for name in sorted({slowest[cell], *MISMATCH})}
        overall = max([*worst.values(), *(nominal[cell, name] for name in corners)])
        cells[cell] = {"slowest_ps": round(overall, 1), "slowest_corner": slowest[cell],
                       "nominal_ps": {name: round(nominal[cell, name], 1) for name in corners},
                       "mismatch_ps": {name: round(value, 1) for name, value in worst.items()}}
    return cells


def write_settle(cells, path=SETTLE, seconds=None):
    record = {
        "generator": "benches/flip.py",
        "command": "python3 benches/flip.py --settle",
        "sources_sha256": sources_digest(),
        "window_ns": LONG_WINDOW_NS, "slew_ns": SLEW_NS, "load_ff": LOAD_F * 1e15,
        "max_step_ps": MAX_STEP_PS, "samples": SAMPLES, "first_seed": FIRST_SEED,
        "seconds": seconds,
        "cells": cells,
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(description="Write, run or time the flip bench decks.")
    parser.add_argument("--signoff", action="store_true",
                        help="run every cell's deck at signoff's corner and print the totals")
    parser.add_argument("--settle", action="store_true",
                        help="time every flip in long windows at every corner and under mismatch, and write the record")
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of the extracted netlists, for --settle")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, for --settle")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs takes a count of at least 1")
    environ = os.environ if environ is None else environ
    try:
        library = flip_cells()
        if args.signoff:
            started = time.monotonic()
            results = signoff_bench(sorted(library), environ)
            for cell, found in results.items():
                print(f"flip {cell}: {found['fails']:g} failed, longest delay {found['delay_max_ps']:.1f} ps, "
                      f"longest settle {found['settle_max_ps']:.1f} ps")
            figures = totals(results)
            print(f"fails = {figures['fails']:g}")
            print(f"delay_max_ps = {figures['delay_max_ps']:.1f}")
            print(f"flip ran {len(results)} decks in {time.monotonic() - started:.0f} s")
        elif args.settle:
            started = time.monotonic()
            cells = settle_runs(library, args.netlists, RUNS, args.jobs)
            write_settle(cells, seconds=round(time.monotonic() - started))
            for cell, entry in cells.items():
                register = isinstance(library[cell], Register)
                print(f"{cell:22} slowest settle {entry['slowest_ps']:7.1f} ps (nominal worst at "
                      f"{entry['slowest_corner']}), window {window_for(entry['slowest_ps'], register):g} ns")
            print(f"wrote {SETTLE.relative_to(ROOT)}")
        else:
            for cell in write_decks(library, load_settle()):
                print(f"wrote {deck_path(cell).relative_to(ROOT)}")
    except (FlipError, CharError, KitError, LogicError) as error:
        sys.exit(f"flip: {error}")


if __name__ == "__main__":
    main()
