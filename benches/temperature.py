#==============================================================================
# temperature.py : cell delays from -40 to 125 C
#==============================================================================

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
import kit_cells
import register as registers
from characterise import CharError, Corner, grid, reduce, simulate
from kit import KitError, kit_file
from kit_cells import KitCellError
from logic import LogicError, load_library

FOLDER   = ROOT / "build" / "bench" / "temperature"
RESULT   = ROOT / "build" / "bench" / "temperature.json"
NETLISTS = ROOT / "build" / "extracted"
POINT    = 3            # grid point of both axes, the datasheet point
SUPPLIES = (("tt", 1.80), ("ss", 1.60))
TEMPS    = (-40.0, 27.0, 125.0)
EDGES    = ("rise", "fall")


#------------------------------------------------------------------------------
# Conditions
#------------------------------------------------------------------------------

def temp_tag(temp):
    return f"n{-temp:02.0f}C" if temp < 0 else f"{temp:03.0f}C"


def condition_name(process, vdd, temp):
    return f"{process}_{vdd:.2f}".replace(".", "v") + f"_{temp_tag(temp)}"


def conditions():
    return [Corner(condition_name(process, vdd, temp), process, vdd, temp)
            for process, vdd in SUPPLIES for temp in TEMPS]


def point():
    axes = grid()
    return {"slews_ns": [axes["slews_ns"][POINT]], "loads_pf": [axes["loads_pf"][POINT]]}


#------------------------------------------------------------------------------
# One cell at one condition
#------------------------------------------------------------------------------

def slowest_edges(result, outputs):
    """{output: {edge: ns}}, the largest delay over every event that makes that output edge."""
    delays = {}
    for output in outputs:
        delays[output] = {}
        for edge in EDGES:
            found = [event["delay_ns"][output][0][0] for event in result["events"] if event["outputs"][output] == edge]
            if not found:
                raise CharError(f"{result['cell']} at {result['corner']}: no event makes {output} {edge}")
            delays[output][edge] = max(found)
    return delays


def measure(cell, condition, models):
    logic = load_library()[cell]
    axes = point()
    netlist = (NETLISTS / f"{cell}.spice").resolve()
    runs, sources, measured = simulate(cell, logic, condition, netlist, models, FOLDER / cell / condition.name, axes)
    result = reduce(cell, logic, condition, runs, sources, measured, axes=axes)
    return cell, condition.name, slowest_edges(result, logic.outputs)


def measure_register(cell, condition, models):
    """Clock to each output edge at the datasheet point, through the register characteriser's runs."""
    flop = registers.load_registers()[cell]
    netlist = (NETLISTS / f"{cell}.spice").resolve()
    folder = FOLDER / cell / condition.name
    probe = registers.description(flop, [registers.PROBE_NS], axes=point())
    runs = registers.settle_runs(probe)
    settle = registers.settle_times(probe, condition, runs,
                                    kit_cells.run_registers(probe, condition, netlist, models, runs, folder / "settle"))
    described = registers.description(flop, settle, axes=point())
    result = kit_cells._result(described, condition)
    runs = registers.clock_runs(described, condition)
    waves = kit_cells.run_registers(described, condition, netlist, models, runs, folder / "arcs")
    kit_cells.reduce_clock(described, condition, runs, waves, result)
    delays = {pin: {} for pin in flop.outputs}
    for arc in result["arcs"]:
        delays[arc["output"]][arc["edge"]] = float(arc["delay_ns"][0][0])
    return cell, condition.name, delays


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


def run(jobs):
    library, flops = load_library(), registers.load_registers()
    models = kit_file("models")
    tasks = [(measure, cell, condition) for cell in library for condition in conditions()]
    tasks += [(measure_register, cell, condition) for cell in flops for condition in conditions()]
    found = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task, cell, condition, models) for task, cell, condition in tasks]
        try:
            for future in as_completed(futures):
                cell, name, delays = future.result()
                found[(cell, name)] = delays
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    # Cells and conditions in their own order, not in the order the runs ended
    return {cell: {condition.name: found[(cell, condition.name)] for condition in conditions()}
            for cell in [*library, *flops]}


def report(results):
    for cell, by_condition in results.items():
        for name, delays in by_condition.items():
            columns = "   ".join(f"{output:<4} rise {edges['rise']:.4f}  fall {edges['fall']:.4f}"
                                 for output, edges in delays.items())
            print(f"{cell:<22} {name:<13} {columns}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delay of every output edge at the datasheet point over temperature.")
    parser.add_argument("--jobs", type=count, default=2, help="ngspice runs at once (default 2)")
    args = parser.parse_args(argv)
    try:
        results = run(args.jobs)
    except (CharError, KitCellError, KitError, LogicError) as error:
        sys.exit(f"temperature: {error}")
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    RESULT.write_text(json.dumps(results, indent=1) + "\n")
    axes = point()
    print(f"delays in ns at slew {axes['slews_ns'][0]} ns and load {axes['loads_pf'][0]} pF")
    report(results)
    print(f"wrote {RESULT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
