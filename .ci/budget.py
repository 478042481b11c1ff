#==============================================================================
# budget.py : CI component times, fixed and per cell
#==============================================================================

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROJECTED_CELLS = 11
FIXED_BUDGET_S = 22 * 60
CELL_BUDGET_S = 180
TOTAL_BUDGET_S = FIXED_BUDGET_S + PROJECTED_CELLS * CELL_BUDGET_S

TOOK = re.compile(r"^(.+) took (\d+) s$", re.M)
RAN = {"flip": re.compile(r"^flip ran \d+ decks in (\d+) s$", re.M),
       "versus_kit": re.compile(r"^versus_kit ran \d+ pairs at \S+ in (\d+) s$", re.M)}

# CI steps: label, sources of the fixed part, sources of the part that grows with the cells,
# and the step's budget in minutes where the plan gives one
STEPS = [
    ("install, GDS, LEF and extraction",   [("step", "install")], [("step", "layout")], 3),
    ("characterisation and views",         [], [("step", "char")], 14),
    ("place and route, block extraction",  [("step", "block")], [], 8),
    ("STA and ngspice critical paths",     [("step", "paths")], [], 3),
    ("rest of make (block report)",        [("step", "make")], [], None),
    ("pytest",                             [("test", "pytest")], [], 3),
    ("Icarus runs and hvtp keep-out check", [("test", "icarus")], [("test", "hvtp-check")], None),
    ("signoff run of kit_cells.toml",      [("test", "signoff kit_cells")], [], 8),
]
LIBRARY_BUDGET_MIN = 12
CORNERS_BUDGET_MIN = 5

# Checks of the library's signoff run; the spec check is shared between its benches
CHECKS = [
    ("flip and mismatch runs",             [], [("bench", "flip")]),
    ("kit comparison bench",               [], [("bench", "versus_kit")]),
    ("arcs",                               [], [("check", "arcs")]),
    ("logic",                              [], [("check", "logic")]),
    ("faults",                             [("check", "faults")], []),
    ("routed block",                       [("check", "routed")], []),
    ("drc, abutment, lvs, pex, lef, original, liberty, rebuilt", [],
     [("check", name) for name in ("drc", "abutment", "lvs", "pex", "lef", "original", "liberty", "rebuilt")]),
    ("lock and goals",                     [("check", "lock"), ("check", "goals")], []),
]


class BudgetError(ValueError):
    pass


#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"{path}: cannot read the {what}: {error.strerror}") from None


def read_steps(path):
    """{step: seconds} from lines 'NAME SECONDS' that .ci/run writes."""
    steps = {}
    for number, line in enumerate(read_text(path, "step times").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or not words[1].isdigit():
            raise BudgetError(f"{path}:{number}: cannot read {line!r} as a step and its seconds")
        steps[words[0]] = int(words[1])
    return steps


def read_took(path):
    """{name: seconds} from the 'NAME took N s' lines of the make test log; the last of a name counts."""
    return {name: int(seconds) for name, seconds in TOOK.findall(read_text(path, "test log"))}


def read_checks(path):
    """{check: seconds} of a signoff report."""
    try:
        report = json.loads(read_text(path, "signoff report"))
        checks = {name: float(check["seconds"]) for name, check in report["checks"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise BudgetError(f"{path}: cannot read the check times: {error!r}") from None
    if not checks:
        raise BudgetError(f"{path}: the report holds no check")
    return checks


def bench_seconds(folder, bench):
    """The summed run times that a command bench printed in each of its signoff runs."""
    runs = sorted(Path(folder).glob(f"{bench}/*/command.log"))
    if not runs:
        raise BudgetError(f"{folder}: no run of the bench {bench}")
    total = 0
    for path in runs:
        found = RAN[bench].findall(read_text(path, f"{bench} log"))
        if len(found) != 1:
            raise BudgetError(f"{path}: the bench printed {len(found)} run times, not one")
        total += int(found[0])
    return total


def library_cells(config):
    try:
        cells = tomllib.loads(read_text(config, "configuration"))["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BudgetError(f"{config}: cannot read the cell list: {error!r}") from None
    if not cells:
        raise BudgetError(f"{config}: the library lists no cell")
    return len(cells)


#------------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------------

def seconds_of(source, times):
    kind, key = source
    try:
        return times[kind][key]
    except KeyError:
        raise BudgetError(f"no time for {key} ({kind})") from None


def rows_of(entries, times, cells):
    """(label, seconds, fixed, per cell, budget) for every entry."""
    rows = []
    for label, fixed_sources, cell_sources, *budget in entries:
        fixed = sum(seconds_of(source, times) for source in fixed_sources)
        grows = sum(seconds_of(source, times) for source in cell_sources)
        rows.append((label, fixed + grows, fixed, grows / cells, budget[0] if budget else None))
    return rows


def table(steps, took, checks, benches, cells):
    """Rows of the CI steps and of the library's signoff checks, each split into fixed and per-cell parts.

    signoff runs its checks side by side, so their times add up to more than its wall time. Each
    check's parts are scaled by the wall time over that sum, and the spec check's time is shared
    between its benches in proportion to their run times.
    """
    covered = {"spec"} | {key for _, fixed, grows in CHECKS for kind, key in fixed + grows if kind == "check"}
    if missing := sorted(set(checks) - covered):
        raise BudgetError(f"the table has no row for the checks {', '.join(missing)}")
    if "spec" not in checks:
        raise BudgetError("no time for spec (check)")
    bench_total = sum(benches.values())
    if bench_total <= 0:
        raise BudgetError("the spec benches report no run time")
    shared = {name: checks["spec"] * seconds / bench_total for name, seconds in benches.items()}
    times = {"step": steps, "test": took, "check": checks, "bench": shared}

    outer = rows_of(STEPS, times, cells)
    inner = rows_of(CHECKS, times, cells)
    wall = seconds_of(("test", "signoff run"), times)
    listed = sum(row[1] for row in inner)
    if listed <= 0:
        raise BudgetError("the signoff checks report no time")
    scale = wall / listed
    inner = [(label, seconds, fixed * scale, per_cell * scale, None) for label, seconds, fixed, per_cell, _ in inner]
    return outer, inner, wall, listed


def projection(outer, inner, cells=PROJECTED_CELLS):
    fixed = sum(row[2] for row in outer + inner)
    per_cell = sum(row[3] for row in outer + inner)
    return fixed, per_cell, fixed + cells * per_cell


def render(outer, inner, wall, listed, cells):
    lines = [f"CI components on this run, with {cells} cells, split into a fixed part and a part per cell",
             f"  {'component':58} {'took':>7} {'fixed':>7} {'per cell':>9} {'budget':>7}"]
    row = "  {:58} {:6.0f}s {:6.0f}s {:8.1f}s {:>7}"
    budget = lambda minutes: f"{minutes} min" if minutes else ""
    lines += [row.format(label, seconds, fixed, per_cell, budget(limit)) for label, seconds, fixed, per_cell, limit in outer]
    lines.append(row.format("signoff run of the library (wall)", wall, sum(r[2] for r in inner), sum(r[3] for r in inner),
                            budget(LIBRARY_BUDGET_MIN)))
    lines += [row.format("  " + label, seconds, fixed, per_cell, "") for label, seconds, fixed, per_cell, _ in inner]
    lines.append(f"  {'make corners':58} {'not built':>7} {'':>7} {'':>9} {budget(CORNERS_BUDGET_MIN):>7}")
    lines.append(f"  The signoff checks ran side by side: they add up to {listed:.0f} s against {wall:.0f} s of wall time, "
                 f"so their parts are scaled by {wall / listed:.2f}.")
    fixed, per_cell, total = projection(outer, inner)
    lines.append(f"  Fixed part {fixed:.0f} s (budget {FIXED_BUDGET_S} s), per cell {per_cell:.0f} s (budget "
                 f"{CELL_BUDGET_S} s with the PVT grid, which is not built)")
    lines.append(f"  At {PROJECTED_CELLS} cells: {total:.0f} s ({total / 60:.1f} min) against {TOTAL_BUDGET_S // 60} min "
                 f"({FIXED_BUDGET_S // 60} min fixed and {CELL_BUDGET_S} s a cell)")
    return "\n".join(lines)


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the CI component table from one CI run.")
    parser.add_argument("--steps", required=True, help="lines of 'STEP SECONDS' written by .ci/run")
    parser.add_argument("--test-log", required=True, help="output of make test")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff" / "oprix"),
                        help="signoff's folder of the library run")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "oprix.toml"))
    args = parser.parse_args(argv)
    try:
        folder = Path(args.signoff)
        cells = library_cells(args.config)
        benches = {bench: bench_seconds(folder / "spec", bench) for bench in RAN}
        outer, inner, wall, listed = table(read_steps(args.steps), read_took(args.test_log),
                                           read_checks(folder / "report.json"), benches, cells)
    except BudgetError as error:
        sys.exit(f"budget: {error}")
    print(render(outer, inner, wall, listed, cells))


if __name__ == "__main__":
    main()
