#==============================================================================
# report.py : block report of the two comparators
#==============================================================================

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
from sta import BLOCKS, KIT_LEFS, OUR_LEFS, StaError, block_area, kit_folder

BUILD = ROOT / "build" / "block"
OUT = ROOT / "build" / "doc" / "block_report.rst"
BEFORE = HERE / "rail_skew_before.json"
NAMES = {"dcvsl": "DCVSL (Oprix cells)", "synth": "synthesised (kit cells)"}
CORE = re.compile(r"Core area:\s+([\d.]+) um\^2")


class ReportError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

def load(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no {what}; run the make target that writes it")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not readable: {error}") from None


def core_area(block):
    logs = sorted((BUILD / block / "logs").glob("sky130hd/*/base/2_1_floorplan.log"))
    if not logs:
        raise ReportError(f"no floorplan log of the {block} block")
    found = CORE.findall(logs[0].read_text())
    if not found:
        raise ReportError(f"{logs[0]}: no core area line")
    return float(found[-1])


def areas(block):
    base = next((BUILD / block / "results" / "sky130hd").glob("*/base"), None)
    if base is None:
        raise ReportError(f"no routed {block} block under {BUILD / block}")
    lefs = [kit_folder() / "lef" / name for name in KIT_LEFS] + sorted(OUR_LEFS.glob("oprix_dcvsl__*.lef"))
    try:
        return block_area(base / "6_final.v", base / "6_final.def", lefs), core_area(block)
    except StaError as error:
        raise ReportError(str(error)) from None


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise ReportError("git cannot name the commit")
    return done.stdout.strip()


def checked_rows(rows, where):
    for row in rows:
        if not isinstance(row, dict) or not {"stage", "pin", "cell", "pins", "skew_ps"} <= set(row):
            raise ReportError(f"{where}: cannot read the rail skew row {row}")
        wanted = ("note",) if row["skew_ps"] is None else ("rise_ns", "fall_ns")
        if any(key not in row for key in wanted):
            raise ReportError(f"{where}: the rail skew row of {row['pin']} lacks {' or '.join(wanted)}")
    return rows


def skew_tables(paths, before):
    """{block: {corner: rail skew rows}} of the present run and of the record."""
    for field in ("generator", "command", "commit", "cells_commit", "run_utc", "blocks"):
        if field not in before:
            raise ReportError(f"the rail skew record has no {field} field")
    present = {}
    for block, corners in paths.items():
        for corner, found in corners.items():
            if "rail_skew" not in found:
                raise ReportError(f"the ngspice path result of {block} at {corner} has no rail skew; run make pathsim")
            present.setdefault(block, {})[corner] = checked_rows(found["rail_skew"], f"{block} at {corner}")
    recorded = {}
    for block, corners in before["blocks"].items():
        for corner, found in corners.items():
            if "rail_skew" not in found:
                raise ReportError(f"the rail skew record has no rows for {block} at {corner}")
            recorded.setdefault(block, {})[corner] = checked_rows(found["rail_skew"], f"record of {block} at {corner}")
    return present, recorded


#------------------------------------------------------------------------------
# Text
#------------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule]


def short(cell):
    return cell.replace("oprix_dcvsl__", "").replace("sky130_fd_sc_hd__", "kit ")


def skew_text(row):
    if row["skew_ps"] is not None:
        return f"{row['skew_ps']:+.1f}"
    if row["note"].startswith("clock"):
        return "clock pin"
    return "ideal sources" if row["note"].startswith("launch") else "single rail"


def skew_cells(row):
    instance = row["pin"].rsplit("/", 1)[0]
    delays = [f"{row[key]:.3f}" if key in row else "none" for key in ("rise_ns", "fall_ns")]
    return [row["stage"], short(row["cell"]), f"{instance} {', '.join(row['pins'])}", *delays, skew_text(row)]


def skew_section(present, recorded, before, revision):
    header = ["Corner", "Stage", "Cell", "Output pair", "Rising rail (ns)", "Falling rail (ns)", "Skew (ps)"]
    lines = []
    for block in ("dcvsl", "synth"):
        corners = present.get(block, {})
        if not any(row["skew_ps"] is not None for rows in corners.values() for row in rows):
            lines += [f"The {NAMES[block]} path has no dual-rail stage, so it has no rail skew table.", ""]
            continue
        lines += [f"The table gives the rails of every stage of the {NAMES[block]} path in the present run (commit",
                  f"{revision}), and the skew that the record of commit {before['commit']} gives for the same output at the",
                  "same corner.", ""]
        rows = []
        for corner, found in corners.items():
            earlier = {row["pin"]: row for row in recorded.get(block, {}).get(corner, [])}
            for row in found:
                rows.append([corner, *skew_cells(row),
                             skew_text(earlier[row["pin"]]) if row["pin"] in earlier else "not on the path"])
        lines += table([*header, "Skew before (ps)"], rows) + [""]
        lines += [f"The record ``block/rail_skew_before.json``, made before the cores were resized, holds the table below.",
                  f"It was written by a run that started at {before['run_utc']} UTC on commit {before['commit']}, whose cells",
                  f"were last changed in commit {before['cells_commit']}, with the command::", "", f"   {before['command']}", ""]
        rows = [[corner, *skew_cells(row)] for corner, found in recorded.get(block, {}).items() for row in found]
        if not rows:
            raise ReportError(f"the rail skew record holds no {block} path")
        lines += table(header, rows) + [""]
    return lines


def path_field(found, key, block, corner):
    if key not in found:
        raise ReportError(f"the ngspice path result of {block} at {corner} has no {key}; run make pathsim")
    return found[key]


def stage_section(paths):
    """Stage delays of every path simulated on edges other than STA's worst."""
    rows = []
    for block in ("dcvsl", "synth"):
        for corner, found in paths[block].items():
            if found["edges_as_sta"]:
                continue
            stages = path_field(found, "arrivals", block, corner)
            for earlier, later in zip(stages, stages[1:]):
                if any(key not in later for key in ("cell", "edge", "worst_edge", "worst_sta_ns")):
                    raise ReportError(f"{block} at {corner}: the stage {later.get('pin')} lacks its edges; run make pathsim")
                if later["pin"].rsplit("/", 1)[1] == "D":
                    continue
                worst = later["worst_sta_ns"] - earlier["worst_sta_ns"]
                timed, simulated = later["sta_ns"] - earlier["sta_ns"], later["spice_ns"] - earlier["spice_ns"]
                difference = f"{100 * (simulated - timed) / timed:+.1f}" if timed > 0 else "none"
                rows.append([block, corner, later["pin"], short(later["cell"]), later["worst_edge"], f"{worst:.3f}",
                             later["edge"], f"{timed:.3f}", f"{simulated:.3f}", difference])
    if not rows:
        return []
    lines = ["", "The table gives the stage delays of every path simulated on edges other than those of STA's worst",
             "path. A stage runs from the previous output's 50% crossing to its own, and the worst path's edge and",
             "delay at the same output are given beside the simulated edge.", ""]
    return lines + table(["Block", "Corner", "Output", "Cell", "Worst edge", "STA worst (ns)", "Simulated edge",
                          "STA (ns)", "ngspice (ns)", "Difference (%)"], rows)


def document(sta, paths, area, study, revision, before):
    lines = [".. block_report.rst : written by block/report.py from the flow, STA, ngspice and study results", "",
             "=========================", "oprix_cmp16 block report", "=========================", "",
             "The 16-bit comparator is built twice: from the Oprix DCVSL cells by ``block/generate.py``, and from the",
             "kit's cells by Yosys from ``rtl/oprix_cmp_reference.v``. Both are placed and routed by",
             "OpenROAD-flow-scripts on sky130hd with 40% core utilisation, seed 1 and a 4.0 ns clock (``make block``",
             "and ``make synth-block``). No result is required to favour either block, and the figures are given as",
             "measured.", "", "1  Area", "=======", "",
             "The table gives the cells of each routed block, counted from its final netlist and DEF with the areas",
             "of their LEF views, and the core area that the flow set.", ""]
    rows = []
    for block in ("dcvsl", "synth"):
        found, core = area[block]
        rows.append([NAMES[block], found.count["cells"], f"{found.um2['cells']:.2f}",
                     found.count["tap"], found.count["fill"], f"{core:.1f}"])
    lines += table(["Block", "Cells", "Cell area (um2)", "Taps", "Fill", "Core area (um2)"], rows)
    lines += ["", "2  Critical path", "================", "",
              "OpenSTA times each routed block with the parasitics of its routed layout (``block/sta.py``). The kit",
              "ships no Liberty at 27 C or 125 C, so its cells are timed from ``lib/kit_cells__CORNER.lib``, which",
              "``make kit-lib`` characterises on their extracted layouts at the same corners as the Oprix cells.",
              "The delay runs from the launching register's clock pin to the endpoint's D pin.", ""]
    rows = []
    for block in ("dcvsl", "synth"):
        for corner, found in sta[block].items():
            rows.append([block, corner, f"{found['startpoint']} to {found['endpoint']}", found["cells"],
                         f"{found['arrival_ns']:.3f}", f"{found['slack_ns']:+.3f}"])
    lines += table(["Block", "Corner", "Path", "Cells", "Delay (ns)", "Slack (ns)"], rows)
    lines += ["", "The same paths are simulated in ngspice on each block's layout, extracted by Magic with the cells",
              "flattened and capacitance only (``block/pathsim.py``). The launching register is switched with a",
              "vector that makes every net of the path switch, found by evaluating the routed netlist for seeded",
              "random states of the other registers. A launching saff_1 is simulated itself. Its clock pin is",
              "driven with an edge of the STA slew, its stored value is set by an initial condition and its D pin is",
              "held at the new value, so that its delay runs from the clock pin as in STA. A launching kit register",
              "is not simulated. Its output rails are driven as ideal sources with the STA slew, and its delay runs",
              "from that output. The rails of every other register are ideal sources. STA does not evaluate the",
              "logic, so its worst path can join edges that no vector gives together. Where it does, the vector",
              "whose edges agree with STA's at the most nets is simulated, and OpenSTA times the same pins again",
              "through the simulated edges. The table gives the pin that each delay runs from, both STA figures",
              "from that pin, ngspice compared with the second, and the count of path nets whose edge is STA's.", ""]
    rows = []
    for block in ("dcvsl", "synth"):
        for corner, found in paths[block].items():
            agreeing, nets = path_field(found, "nets_as_sta", block, corner)
            rows.append([block, corner, path_field(found, "launch", block, corner),
                         f"{path_field(found, 'sta_worst_ns', block, corner):.3f}",
                         f"{found['sta_delay_ns']:.3f}", f"{found['spice_delay_ns']:.3f}",
                         f"{found['difference_pct']:+.1f}", f"{agreeing} of {nets}"])
    lines += table(["Block", "Corner", "From", "STA worst (ns)", "STA, simulated edges (ns)", "ngspice (ns)",
                    "Difference (%)", "Nets on STA's edges"], rows)
    lines += stage_section(paths)
    present, recorded = skew_tables(paths, before)
    lines += ["", "3  Rail skew", "============", "",
              "Every signal of the DCVSL block is a pair of rails, and in a chain the falling rail of a pair arrives",
              "later than the rising one. The ngspice run of section 2 also probes both rails of each stage's output",
              "pair and takes each rail's last 50% crossing. A rail's delay runs from the pin that the path of section",
              "2 starts at, and the skew is the falling rail's crossing less the rising rail's, so it is positive when",
              "the falling rail is late. The clock pin of a launching saff_1 is a single rail, the rails of a launching",
              "kit register are ideal sources, and d2s_1 and kit cells drive a single rail, so their rows give no",
              "skew. The rails of a launching saff_1 are simulated and have a skew.", ""]
    lines += skew_section(present, recorded, before, revision)
    lines += ["4  Energy", "=========", ""]
    if study is None:
        lines += ["The energy per comparison comes from ``make study``, which is run outside CI and has not been run",
                  f"for this report (commit {revision})."]
    else:
        lines += ["The energy per comparison is the supply energy of 32 seeded random comparisons in ngspice on the",
                  f"extracted block at tt 1.80 V 27 C, divided by 32 (``make study``, run on the blocks of commit {revision}).",
                  "Every output was checked against the reference model in the same run.", ""]
        rows = [[NAMES[block], f"{study[block]['energy_per_comparison_pj']:.3f}"] for block in ("dcvsl", "synth")]
        lines += table(["Block", "Energy per comparison (pJ)"], rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the block report.")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--before", default=str(BEFORE))
    args = parser.parse_args(argv)
    try:
        sta = load(BUILD / "sta.json", "STA result")
        paths = load(BUILD / "pathsim.json", "ngspice path result")
        study_path = BUILD / "study.json"
        study = load(study_path, "study result") if study_path.exists() else None
        area = {block: areas(block) for block in BLOCKS}
        before = load(args.before, "rail skew record")
        text = document(sta, paths, area, study, commit(), before)
    except ReportError as error:
        sys.exit(f"report: {error}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
