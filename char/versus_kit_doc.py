#==============================================================================
# versus_kit_doc.py : datasheet section on cells against kit pairs
#==============================================================================

import argparse
import json
import re
import sys
import textwrap
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from access import AccessError, access_points, obstruction_area, parse_macro, read_lef
from kit import KitError, kit_file
from lef import LefError, cell_size, macro_size

RESULTS  = ROOT / "build" / "bench" / "versus_kit.json"
OUT      = ROOT / "build" / "doc" / "cells_vs_kit.rst"
OUR_LEFS = ROOT / "lef"
KIT_LEF  = "sky130_fd_sc_hd.lef"
EDGES    = ("true rise", "true fall", "complement rise", "complement fall")
WIDTH    = 100


class DocError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

def load_results(path=RESULTS):
    path = Path(path)
    if not path.is_file():
        raise DocError(f"{path}: no comparison results; run benches/versus_kit.py first")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DocError(f"{path}: not readable as JSON: {error}") from None
    for key in ("process", "vdd", "temp", "slew_ns", "load_ff", "window_ns", "cells"):
        if key not in results:
            raise DocError(f"{path}: no {key!r}")
    if not results["cells"]:
        raise DocError(f"{path}: no cells")
    for cell, found in results["cells"].items():
        for key in ("kit_cells", "rails", "events", "ours", "kit"):
            if key not in found:
                raise DocError(f"{path}: {cell} has no {key!r}")
        for side in ("ours", "kit"):
            if not {"delay_ps", "energy_fj"} <= set(found[side]):
                raise DocError(f"{path}: {cell} lacks the delay or energy of {side}")
        if set(found["ours"]["delay_ps"]) != set(found["kit"]["delay_ps"]):
            raise DocError(f"{path}: {cell} and its kit pair were timed on different edges")
    if "registers" not in results:
        raise DocError(f"{path}: no 'registers'")
    for cell, found in results["registers"].items():
        for side in ("ours", "kit"):
            figures = found.get(side, {})
            if not {"delay_ps", "setup_ps", "hold_ps", "window_ps", "energy_fj"} <= set(figures) \
                    or set(figures["energy_fj"]) != {"toggling", "held"} or not figures["delay_ps"]:
                raise DocError(f"{path}: {cell} lacks a delay, setup, hold or energy of {side}")
        if not found.get("kit_cells") or len(found.get("levels", [])) < 2:
            raise DocError(f"{path}: {cell} names no kit flip-flop or no stored levels")
    return results


def our_area(cell, folder=OUR_LEFS):
    path = Path(folder) / f"{cell}.lef"
    if not path.is_file():
        raise DocError(f"{path}: no LEF for {cell}")
    try:
        width, height = cell_size(path, cell)
    except LefError as error:
        raise DocError(str(error)) from None
    return width * height


def kit_lef():
    """The library LEF that sits beside the kit's tech LEF."""
    path = kit_file("techlef").parents[1] / "lef" / KIT_LEF
    if not path.is_file():
        raise DocError(f"the kit has no {KIT_LEF}")
    return path


def kit_area(cells):
    """Summed area of kit cells."""
    text = kit_lef().read_text()
    try:
        return sum(width * height for width, height in (macro_size(text, cell, KIT_LEF) for cell in cells))
    except LefError as error:
        raise DocError(str(error)) from None


def pin_access(text, cell, source):
    """Signal pins, fewest and total access points, and met1 OBS area of one cell."""
    try:
        macro = parse_macro(text, cell, source)
        points = [len(found) for found in access_points(macro).values()]
        area = obstruction_area(macro)
    except AccessError as error:
        raise DocError(str(error)) from None
    if not points:
        raise DocError(f"{source}: {cell} has no signal pin")
    return len(points), min(points), sum(points), area


def access_table(results, folder=OUR_LEFS):
    """Pin access of every Oprix cell and of the kit cells of its pair, in that order."""
    kit_text = kit_lef().read_text()
    rows = {}
    for cell, found in [*results["cells"].items(), *results.get("registers", {}).items()]:
        path = Path(folder) / f"{cell}.lef"
        try:
            text = read_lef(path)
        except AccessError as error:
            raise DocError(str(error)) from None
        rows[cell] = [(cell, pin_access(text, cell, str(path)))]
        rows[cell] += [(name, pin_access(kit_text, name, KIT_LEF)) for name in found["kit_cells"]]
    return rows


#------------------------------------------------------------------------------
# Text
#------------------------------------------------------------------------------

def table(header, rows):
    """An RST simple table, numbers right-aligned."""
    cells = [header] + rows
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        parts = []
        for k, text in enumerate(row):
            numeric = k > 0 and re.fullmatch(r"[-0-9.]+", text) is not None
            parts.append(text.rjust(widths[k]) if numeric else text.ljust(widths[k]))
        return "  ".join(parts).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def heading(text):
    return [text, "=" * len(text), ""]


def code(name):
    return f"``{name}``"


def pin(rail):
    """The port name of a rail entry such as 'sky130_fd_sc_hd__and2_1 X'."""
    return rail.split()[1]


def span(values):
    low, high = min(values), max(values)
    return f"{low:.2f}" if f"{low:.2f}" == f"{high:.2f}" else f"{low:.2f} to {high:.2f}"


def unit(value, name):
    """A value and its unit, kept on one line."""
    return f"{value}\xa0{name}"


def paragraph(text):
    return [line.replace("\xa0", " ") for line in textwrap.wrap(text, WIDTH, break_on_hyphens=False)] + [""]


def document(results, areas, access):
    cells, registers = results["cells"], results.get("registers", {})
    vdd, temp = unit(f"{results['vdd']:.2f}", "V"), unit(f"{results['temp']:g}", "C")
    window, slew = unit(f"{results['window_ns']:g}", "ns"), unit(f"{results['slew_ns'] * 1e3:.1f}", "ps")
    load = unit(f"{results['load_ff']:.2f}", "fF")
    run = f"comparison bench at {results['process']} {vdd} {temp}, {code('benches/versus_kit.py')}"
    area_ratios = [areas[cell][0] / areas[cell][1] for cell in cells]
    delay_ratios = [max(found["ours"]["delay_ps"].values()) / max(found["kit"]["delay_ps"].values())
                    for found in cells.values()]
    energy_ratios = [found["ours"]["energy_fj"] / found["kit"]["energy_fj"] for found in cells.values()]

    # Opening
    title = "Oprix Cells Against Kit Cell Pairs"
    lines = [".. Written by char/versus_kit_doc.py from the results of benches/versus_kit.py.",
             ".. Change the scripts and run them again rather than editing this file.", "",
             "=" * len(title), title, "=" * len(title), ""]
    lines += paragraph(
        "An Oprix cell takes both rails of every input and drives both rails of its output. The nearest "
        "equivalent in the kit is a pair of sky130_fd_sc_hd cells, one for each output rail, fed from the "
        "true input rails. This section sets every Oprix cell against such a pair for area, delay, "
        "energy and pin access. A ratio is always the Oprix figure divided by the figure of the kit pair.")
    lines += paragraph(
        f"Over the cells below, an Oprix cell takes {span(area_ratios)} times the area of its kit "
        f"pair. Its slowest output edge takes {span(delay_ratios)} times as long as the slowest edge of the "
        f"pair, and it draws {span(energy_ratios)} times the energy per event. The delay and energy figures "
        f"come from the {run}.")

    # Pairs and bench
    lines += heading("1  Pairs and bench")
    lines += paragraph(
        "The kit cells that stand in for each output rail are listed below. The single-rail output of "
        "d2s_1 is matched by one buffer.")
    rows = []
    for cell, found in cells.items():
        rails = [found["rails"].get(role) for role in ("true", "complement")]
        row = [code(cell), ", ".join(pin(rail["ours"]) for rail in rails if rail)]
        row += [f"{code(rail['kit'].split()[0])} ({pin(rail['kit'])})" if rail else "none" for rail in rails]
        rows.append(row)
    lines += table(["Oprix cell", "rails", "true rail from", "complement rail from"], rows) + [""]
    lines += paragraph(
        f"Each Oprix cell and its kit pair are simulated side by side in one ngspice run on their "
        f"extracted netlists, at process {results['process']}, {vdd} and {temp}. Every cell has its own "
        f"VPWR and VPB sources, so the energy of each is measured apart. Both see the same input events, "
        f"which are every flip of one input that changes the output, from every legal state, one in each "
        f"{window} window. Each event starts from the state that the last one left, and where no such "
        f"chain exists a window that is not measured moves the inputs on. The Oprix cell sees both rails "
        f"of the input pair switch together and cross at mid-supply, and the kit cells see the true rail. "
        f"Every input ramps in a straight line, taking {slew} from 20% to 80% of the supply. Each output "
        f"rail of the Oprix cell and the output of each kit cell carries {load}.")

    # Area
    lines += heading("2  Area")
    lines += paragraph(
        "The areas below are the SIZE of each cell in its LEF view, from the library's own LEF and the "
        "sky130_fd_sc_hd LEF of the kit, with the two cells of a kit pair added together.")
    rows = [[code(cell), f"{areas[cell][0]:.2f}", f"{areas[cell][1]:.2f}", f"{areas[cell][0] / areas[cell][1]:.2f}"]
            for cell in cells]
    lines += table(["cell", "Oprix (um2)", "kit pair (um2)", "ratio"], rows) + [""]

    # Delay
    lines += heading("3  Delay")
    lines += paragraph(
        f"Delay is taken from the 50% point of the input to the 50% point of the output. The table below "
        f"gives, for each output edge, the largest delay over the events that make that edge, from the "
        f"{run}. The kit figure of an edge is that of the kit cell which drives the same rail.")
    rows = []
    for cell, found in cells.items():
        for edge in EDGES:
            if edge not in found["ours"]["delay_ps"]:
                continue
            role, way = edge.split()
            ours, kit = found["ours"]["delay_ps"][edge], found["kit"]["delay_ps"][edge]
            rows.append([code(cell), f"{pin(found['rails'][role]['ours'])} {way}", f"{ours:.1f}", f"{kit:.1f}",
                         f"{ours / kit:.2f}"])
    lines += table(["cell", "edge", "Oprix (ps)", "kit pair (ps)", "ratio"], rows) + [""]

    # Energy
    lines += heading("4  Energy")
    lines += paragraph(
        f"The energy of an event is the supply voltage times the charge drawn from the VPWR and VPB sources "
        f"of the cell over the window of the event, less CV^2 for each output that rises. It is therefore "
        f"the internal energy, with the energy taken by the load left out and the standing leakage of the "
        f"window left in. The table below gives its mean over the events, from the {run}.")
    rows = [[code(cell), str(len(found["events"])), f"{found['ours']['energy_fj']:.2f}",
             f"{found['kit']['energy_fj']:.2f}", f"{found['ours']['energy_fj'] / found['kit']['energy_fj']:.2f}"]
            for cell, found in cells.items()]
    lines += table(["cell", "events", "Oprix (fJ)", "kit pair (fJ)", "ratio"], rows) + [""]

    # Pin access
    lines += heading("5  Pin access")
    lines += paragraph(
        f"A router reaches a signal pin on li1 through the kit's L1M1_PR via, placed on the routing grid "
        f"of the site at x = 0.23 + 0.46k{unit('', 'um')} and y = 0.17 + 0.34k{unit('', 'um')}. A grid "
        f"point inside the cell is an access point of a pin when the {unit('0.17', 'um')} li1 square of "
        f"the via lies wholly on the li1 shapes of the pin, and the via's met1, in one of its two turns, "
        f"keeps m1.2 from every other met1 shape of the cell. Every signal pin of an Oprix cell must have "
        f"at least one access point. Metal 1 drawn as an obstruction blocks the met1 tracks that run over "
        f"the cell. The Oprix cells still need short met1 straps to close the cross-coupling of their "
        f"core, and the pending list holds a row for them.")
    lines += paragraph(
        "The table below gives, for each Oprix cell followed by the kit cells of its pair, the number of "
        "signal pins, the fewest access points of any one pin, the total over all of them and the met1 "
        f"obstruction area. The counts are made by {code('layout/access.py')} on the LEF views.")
    rows = [[code(name), str(pins), str(least), str(total), f"{area:.2f}"]
            for cell in [*cells, *registers] for name, (pins, least, total, area) in access[cell]]
    lines += table(["cell", "signal pins", "least points", "total points", "met1 OBS (um2)"], rows)
    if registers:
        lines += [""] + register_section(results, areas, run)
    return "\n".join(lines) + "\n"


def register_section(results, areas, run):
    """The flip-flop beside the kit's flip-flop with both outputs."""
    lines = heading("6  Flip-flop")
    slew, load = unit(f"{results['slew_ns'] * 1e3:.1f}", "ps"), unit(f"{results['load_ff']:.2f}", "fF")
    window = unit(f"{results['window_ns']:g}", "ns")
    levels = next(iter(results["registers"].values()))["levels"]
    toggles = sum(level != last for last, level in zip(levels, levels[1:]))
    later = ", ".join(str(level) for level in levels[1:-1]) + f" and {levels[-1]}"
    lines += paragraph(
        f"A flip-flop is set against the kit flip-flop that drives both Q and Q_N. Both run in one ngspice "
        f"run on their extracted netlists, on their own supplies, from one clock and one D, each ramping over "
        f"{slew} from 20% to 80%, with {load} on each output. Each {window} window holds one clock cycle. "
        f"The first window stores {levels[0]}, and "
        f"later windows store {later}, so D toggles in {toggles} windows and is held in "
        f"{len(levels) - 1 - toggles}.")
    lines += paragraph(
        "Clock to output is the slowest of the Q and Q_N edges from the 50% point of the rising clock. Setup "
        "and hold are searched at the same transition on clock and D with the 10% push-out rule of the "
        "Liberty characterisation, and the table gives the larger setup of the two D edges plus the larger "
        "hold, which is the time D must stay put around the clock. The energy of a clock cycle is taken over "
        f"its window as in section 4, as the mean over the windows where D toggles and where it is held. "
        f"Every figure comes from the {run}, apart from the area, which is taken from the LEF views.")
    rows = []
    for cell, found in results["registers"].items():
        ours, kit = found["ours"], found["kit"]
        figures = [("area (um2)", *areas[cell]),
                   ("clock to output (ps)", max(ours["delay_ps"].values()), max(kit["delay_ps"].values())),
                   ("setup plus hold (ps)", ours["window_ps"], kit["window_ps"]),
                   ("energy per clock, D toggling (fJ)", ours["energy_fj"]["toggling"], kit["energy_fj"]["toggling"]),
                   ("energy per clock, D held (fJ)", ours["energy_fj"]["held"], kit["energy_fj"]["held"])]
        rows += [[code(cell), name, f"{mine:.2f}", f"{theirs:.2f}", f"{mine / theirs:.2f}"]
                 for name, mine, theirs in figures]
        kit_cell = code(found["kit_cells"][0])
    lines += paragraph(f"The table below gives each figure of the Oprix flip-flop and of {kit_cell}.")
    lines += table(["cell", "figure", "Oprix", "kit", "ratio"], rows) + [""]
    lines += paragraph("The setup and hold of each D edge are listed below, in ps.")
    rows = [[code(cell), side, *(f"{found[side][kind][edge]:.1f}" for kind in ("setup_ps", "hold_ps")
                                 for edge in ("rise", "fall"))]
            for cell, found in results["registers"].items() for side in ("ours", "kit")]
    lines += table(["cell", "side", "setup D rise", "setup D fall", "hold D rise", "hold D fall"], rows)
    return lines


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet section on cells against kit pairs.")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--lef", default=str(OUR_LEFS), help="folder of the library's LEF (default lef)")
    args = parser.parse_args(argv)
    try:
        results = load_results(args.results)
        areas = {cell: (our_area(cell, args.lef), kit_area(found["kit_cells"]))
                 for cell, found in [*results["cells"].items(), *results["registers"].items()]}
        text = document(results, areas, access_table(results, args.lef))
    except (DocError, KitError) as error:
        sys.exit(f"versus_kit_doc: {error}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
