#==============================================================================
# hvtp_check.py : hvtp.4 keep-out around standard-vt pfet gates
#==============================================================================

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from draw import RuleError, load_rules
from kit import KitError, kit_file

ROOT      = HERE.parent
RULES     = HERE / "rules.toml"
CONFIG    = ROOT / "signoff" / "oprix.toml"
LAYERS    = ("nwell", "diff", "poly", "psdm", "nsdm", "hvtp", "boundary", "standardc")

# nm on a 1 nm database unit
DBU       = 0.001

# The keep-out is the kit's hvtp.4 and is never read from the rule table, so
# that a rule-table entry lowered below it is caught.
KEEPOUT   = 180

# Every sky130_fd_sc_hd cell carries hvtp from 1.25 to 2.72 um across its whole
# width, so these three, the tap being the narrowest, stand for the rest.
KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"]

# in-place orientations: quarter turns, mirror about x, shift in widths and rows
ORIENTATIONS = {
    "R0":   (0, False, 0, 0),
    "MY":   (2, True,  1, 0),
    "MX":   (0, True,  0, 1),
    "R180": (2, False, 1, 1),
}
ROW_FLIPS = [("R0", "R0"), ("R0", "MY"), ("MY", "R0"), ("MY", "MY")]
LOWER     = ("R0", "MY")
UPPER     = ("MX", "R180")


class CheckError(Exception):
    pass


@dataclass
class Template:
    row: int     # row height, nm
    site: int    # site width, nm


#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

def rule_table(path=RULES):
    """Layers, row height and site width from the rule table."""
    try:
        rules = load_rules(path)
    except RuleError as error:
        raise CheckError(str(error)) from None
    template = Template(rules.template["row_height"], rules.template["site_width"])
    if template.row <= 0 or template.site <= 0:
        raise CheckError(f"{path}: template.row_height and template.site_width must be above zero")
    return {name: rules.layer[name] for name in LAYERS}, template


def library_list(path=CONFIG):
    try:
        cells = tomllib.loads(path.read_text()).get("library", {}).get("cells")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: {error}") from None
    if not (isinstance(cells, list) and cells and all(isinstance(name, str) for name in cells)):
        raise CheckError(f"{path}: [library] cells must list the cells")
    return cells


def open_gds(path):
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not readable: {error}") from None
    return layout


def drawn(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    scale = layout.dbu / DBU
    return region if math.isclose(scale, 1) else region.transformed(db.ICplxTrans(scale))


#------------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    width: int
    hvtp: db.Region
    gates: list    # pfet gates in the cell's own frame
    own: list      # each gate's clearance to the cell's own hvtp


def clearance(gate, hvtp):
    """Distance in nm from a gate to hvtp, 0 where they touch, None at KEEPOUT or more."""
    alone = db.Region(gate)
    if not alone.interacting(hvtp).is_empty():
        return 0.0
    pairs = alone.separation_check(hvtp, KEEPOUT, False, db.Region.Euclidian)
    if pairs.is_empty():
        return None
    return min(gap(pair.first, pair.second) for pair in pairs.each())


def gap(first, second):
    """Least distance between two edges that do not cross."""
    def reach(point, edge):
        dx, dy = edge.dx(), edge.dy()
        length = dx * dx + dy * dy
        along = 0 if length == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
        along = min(1, max(0, along))
        return math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy)
    return min(reach(first.p1, second), reach(first.p2, second), reach(second.p1, first), reach(second.p2, first))


def on_sites(path, name, width, template):
    if width % template.site:
        raise CheckError(f"{path}: {name} is {width / 1000} um wide, not a whole number of "
                         f"{template.site / 1000} um sites")


def library_cell(folder, name, layers, template):
    path = folder / f"{name}.gds"
    layout = open_gds(path)
    cell = layout.cell(name)
    if cell is None or not cell.is_top():
        raise CheckError(f"{path}: no top cell {name}")

    boundary = drawn(layout, cell, layers["boundary"])
    if boundary.is_empty():
        raise CheckError(f"{path}: {name} has no prBoundary on {layers['boundary'][0]}/{layers['boundary'][1]}")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0 or box.height() != template.row:
        raise CheckError(f"{path}: the prBoundary of {name} is {box}, not one {template.row / 1000} um row "
                         f"from the origin")
    on_sites(path, name, box.width(), template)

    def region(layer):
        return drawn(layout, cell, layers[layer])

    gates = (region("poly") & region("diff") & region("nwell") & region("psdm")) - region("nsdm")
    if gates.is_empty():
        raise CheckError(f"{path}: {name} has no pfet gate, so its hvtp keep-out cannot be checked")
    hvtp = region("hvtp").merged()
    polygons = list(gates.each())
    return Cell(name, box.width(), hvtp, polygons, [clearance(polygon, hvtp) for polygon in polygons])


def kit_cells(path, layers, template):
    layout = open_gds(path)
    cells = []
    for name in KIT_CELLS:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"{path}: no cell {name}")

        # The kit's GDS has no prBoundary, so the standard-cell area gives the width
        area = drawn(layout, cell, layers["standardc"])
        hvtp = drawn(layout, cell, layers["hvtp"]).merged()
        if area.is_empty() or hvtp.is_empty():
            raise CheckError(f"{path}: {name} lacks its standard-cell area or its hvtp")
        width = area.bbox().width()
        on_sites(path, name, width, template)
        cells.append(Cell(name, width, hvtp, [], []))
    return cells


#------------------------------------------------------------------------------
# Arrangements
#------------------------------------------------------------------------------

@dataclass
class Placed:
    cell: Cell
    trans: db.Trans


def place(cell, orientation, row, x=0, y=0):
    turns, mirror, across, up = ORIENTATIONS[orientation]
    return Placed(cell, db.Trans(x, y) * db.Trans(turns, mirror, across * cell.width, up * row))


def offsets(lower, upper, site):
    """Site positions of an upper cell that overlap or touch the lower one."""
    return [step * site for step in range(-(upper.width // site), lower.width // site + 1)]


def at(x):
    return f"x = {x / 1000:.2f}"


def families(cells, kit, template):
    row, site = template.row, template.site

    def put(cell, orientation, x=0, y=0):
        return place(cell, orientation, row, x, y)

    pairs = [(f"{a.name} {fa} | {b.name} {fb}", [put(a, fa), put(b, fb, a.width)])
             for a in cells for b in cells for fa, fb in ROW_FLIPS]

    rails = []
    for a in cells:
        for b in cells:
            for fa in LOWER:
                for fb in UPPER:
                    for x in offsets(a, b, site):
                        rails.append((f"{a.name} {fa} under {b.name} {fb} at {at(x)}", [put(a, fa), put(b, fb, x, row)]))
                        rails.append((f"{a.name} {fa} over {b.name} {fb} at {at(x)}", [put(a, fa), put(b, fb, x, -row)]))

    beside, above = [], []
    for cell in cells:
        for other in kit:
            for fc, fk in ROW_FLIPS:
                beside.append((f"{other.name} {fk} | {cell.name} {fc}", [put(other, fk), put(cell, fc, other.width)]))
                beside.append((f"{cell.name} {fc} | {other.name} {fk}", [put(cell, fc), put(other, fk, cell.width)]))
            for fc in LOWER:
                for fk in UPPER:
                    for x in offsets(cell, other, site):
                        above.append((f"{cell.name} {fc} under {other.name} {fk} at {at(x)}", [put(cell, fc), put(other, fk, x, row)]))

    return [("row pairs", pairs), ("shared rails", rails), ("kit beside", beside), ("kit above", above)]


def crowded(placements):
    """Gates that a neighbour's hvtp brings inside the keep-out, as (cell, gate, distance)."""
    found = []
    for placed in placements:
        if not placed.cell.gates:
            continue
        others = db.Region()
        for other in placements:
            if other is not placed:
                others += other.cell.hvtp.transformed(other.trans)
        if others.is_empty():
            continue
        reach = others.bbox().enlarged(KEEPOUT, KEEPOUT)

        # A neighbour's hvtp counts only where it comes closer than the cell's own, so
        # that a gate inside its own keep-out is reported once, with the cell alone.
        for gate, own in zip(placed.cell.gates, placed.cell.own):
            moved = gate.transformed(placed.trans)
            if not moved.bbox().touches(reach):
                continue
            distance = clearance(moved, others)
            if distance is not None and (own is None or distance < own - 0.5):
                found.append((placed.cell, gate, distance))
    return found


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def describe(where, cell, gate, distance):
    centre = gate.bbox().center()
    spot = f"pfet gate of {cell.name} at ({centre.x / 1000:.3f}, {centre.y / 1000:.3f}) um in the cell"
    if distance == 0:
        return f"  {where}: {spot} touches or lies under hvtp"
    return f"  {where}: {spot} is {distance / 1000:.3f} um from hvtp"


def summary(title, count, unit, lines, inherited=False):
    if lines:
        verdict = f"{len(lines)} gates inside the keep-out"
    else:
        verdict = "clean apart from the cells alone" if inherited else "clean"
    return f"{title:<14}{count:>6} {unit:<14}{verdict}"


def check(cells, kit, template):
    output, total = [], 0

    alone = [describe(cell.name, cell, gate, own) for cell in cells for gate, own in zip(cell.gates, cell.own) if own is not None]
    output += [summary("cells alone", len(cells), "cells", alone), *alone]
    total += len(alone)

    for title, arrangements in families(cells, kit, template):
        lines = [describe(where, *found) for where, placements in arrangements for found in crowded(placements)]
        output += [summary(title, len(arrangements), "arrangements", lines, bool(alone)), *lines]
        total += len(lines)

    if total:
        output.append(f"hvtp.4 keep-out violated: {total} pfet gates within {KEEPOUT / 1000} um of hvtp")
    else:
        output.append(f"hvtp.4 keep-out held: every pfet gate is {KEEPOUT / 1000} um or more from hvtp")
    return output, total


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="hvtp_check",
                                     description="Check the hvtp.4 keep-out around the pfet gates of the library, "
                                                 "alone, abutted and beside kit cells. Positions are in each gate's own cell.")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds", help="folder of CELL.gds (default build/gds)")
    parser.add_argument("--kit", type=Path, help="kit standard-cell GDS (default from PDK_ROOT)")
    parser.add_argument("--rules", type=Path, default=RULES, help="rule table (default layout/rules.toml)")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check (default every cell of signoff/oprix.toml)")
    args = parser.parse_args(argv)

    try:
        layers, template = rule_table(args.rules)
        names = args.cells or library_list()
        cells = [library_cell(args.gds, name, layers, template) for name in names]
        kit = kit_cells(args.kit or kit_file("gds"), layers, template)
    except (CheckError, KitError) as error:
        print(f"hvtp_check: {error}", file=sys.stderr)
        return 2

    output, total = check(cells, kit, template)
    print("\n".join(output))
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
