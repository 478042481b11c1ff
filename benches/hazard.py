#==============================================================================
# hazard.py : held-output glitch against the lag between rails
#==============================================================================

import argparse
import itertools
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
from characterise import CharError, load_corners, parse_log, run_ngspice, subckt_ports
from kit import KitError, kit_file
from logic import LogicError, load_library

NETLISTS     = ROOT / "build" / "extracted"
OUT          = ROOT / "build" / "bench" / "hazard.json"
CORNER       = "tt_027C_1v80"
SLEW_NS      = 0.1225       # 20% to 80%, the datasheet input transition
LOAD_F       = 5e-15        # on each output rail
LAGS_PS      = tuple(range(0, 501, 50))
BLOCK_LAG_NS = 0.52         # largest lag between the rails of a pair in the routed comparator
LIMIT        = 0.10         # share of the supply a held rail may move
EDGE_AT_NS   = 0.2
SETTLE_NS    = 2.0
MAX_STEP_PS  = 2
SETTLED      = 0.05         # share of the supply a rail may lie off its level at the window's end
OPTIONS      = "klu method=gear reltol=1e-4 chgtol=1e-16"
JOBS         = 2            # ngspice processes at once, one thread each
SUPPLIES     = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}

# Earlier probe of the extracted ao21_1: X_N peak (V) against lag (ps)
PROBE        = {"cell": "oprix_dcvsl__ao21_1", "rising": "A1", "falling": "B1", "side": {"A2": 1}, "rail": "X_N",
                "peaks_v": {100: 0.13, 200: 1.69, 400: 1.84}}


class HazardError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

@dataclass
class Case:
    cell: str
    rising: str     # true rail that rises
    falling: str    # true rail that falls
    side: dict      # other true inputs, held
    value: int      # of the true output, held through the case

    @property
    def name(self):
        others = "".join(f"_{pin.lower()}{bit}" for pin, bit in sorted(self.side.items()))
        return f"{self.rising.lower()}_up_{self.falling.lower()}_down{others}"

    def levels(self, logic):
        """{output rail: level it must hold}."""
        held = {logic.output: self.value, logic.output + "_N": 1 - self.value}
        return {pin: held[pin] for pin in logic.outputs}


def cases(cell, logic):
    """Every opposite-direction pair flip, over every state of the other inputs, that leaves the output held."""
    found = []
    for rising, falling in itertools.permutations(logic.inputs, 2):
        others = [pin for pin in logic.inputs if pin not in (rising, falling)]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            before = logic.value(side | {rising: 0, falling: 1})
            if before == logic.value(side | {rising: 1, falling: 0}):
                found.append(Case(cell, rising, falling, side, before))
    return found


def rail_moves(case):
    """{input rail: (level before, "early" or "late")} for the four rails that switch."""
    return {case.rising: (0, "early"), case.falling + "_N": (0, "early"),
            case.rising + "_N": (1, "late"), case.falling: (1, "late")}


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def ramp_ns(slew_ns):
    return slew_ns / 0.6


def window_ns(lag_ps, slew_ns):
    return EDGE_AT_NS + lag_ps * 1e-3 + ramp_ns(slew_ns) + SETTLE_NS


def pwl(before, vdd, start_ns, ramp, end_ns):
    after = 1 - before
    times = [f"{ns * 1e-9:.9g}" for ns in (start_ns, start_ns + ramp, end_ns)]
    return (f"[ 0 {before * vdd:g} {times[0]} {before * vdd:g} {times[1]} {after * vdd:g} "
            f"{times[2]} {after * vdd:g} ]")


def deck(case, logic, corner, netlist, models, lags_ps, slew_ns=SLEW_NS, load_f=LOAD_F):
    ports = subckt_ports(netlist, case.cell)
    rails = [pin for true in logic.inputs for pin in (true, true + "_N")]
    levels = case.levels(logic)
    if missing := sorted((set(rails) | set(levels) | set(SUPPLIES)) - set(ports)):
        raise HazardError(f"{netlist}: {case.cell} lacks the ports {', '.join(missing)}")
    vdd, ramp, moves = corner.vdd, ramp_ns(slew_ns), rail_moves(case)
    true = case.side | {case.rising: 0, case.falling: 1}

    lines = [f"* {case.cell} {case.name}: rising rails at {EDGE_AT_NS:g} ns, falling rails later by the lag",
             f'.lib "{models}" {corner.process}', f'.include "{netlist}"', f".temp {corner.temp:g}",
             f".option {OPTIONS}"]
    lines += [f"v{port.lower()} {port.lower()} 0 {level * vdd:g}" for port, level in SUPPLIES.items()]
    for pin in rails:
        level = true[pin] if pin in true else 1 - true[pin.removesuffix("_N")]
        lines.append(f"v{pin.lower()} {pin.lower()} 0 " + (f"pwl(0 {level * vdd:g} 1 {level * vdd:g})"
                                                           if pin in moves else f"{level * vdd:g}"))
    lines += [f"c{pin.lower()} {pin.lower()} 0 {load_f:.6g}" for pin in levels]
    lines += [f"xdut {' '.join(port.lower() for port in ports)} {case.cell}", ".control"]

    # One transient a lag
    for k, lag in enumerate(lags_ps):
        end = window_ns(lag, slew_ns)
        for pin, (before, when) in moves.items():
            start = EDGE_AT_NS + (lag * 1e-3 if when == "late" else 0)
            lines.append(f"alter @v{pin.lower()}[pwl] = {pwl(before, vdd, start, ramp, end + 1)}")
        lines.append(f"tran 1e-12 {end * 1e-9:.9g} 0 {MAX_STEP_PS * 1e-12:g}")
        names = []
        for pin, level in levels.items():
            rail = pin.lower()
            extreme = "max" if level == 0 else "min"
            lines += [f"meas tran start_{rail} find v({rail}) at={EDGE_AT_NS * 1e-9:.9g}",
                      f"meas tran peak_{rail} {extreme} v({rail}) from={EDGE_AT_NS * 1e-9:.9g} to={end * 1e-9:.9g}",
                      f"meas tran end_{rail} find v({rail}) at={(end - 0.001) * 1e-9:.9g}"]
            names += [f"start_{rail}", f"peak_{rail}", f"end_{rail}"]
        lines += [f"echo R {k} " + " ".join(f"{name}=$&{name}" for name in names), "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# Reduction
#------------------------------------------------------------------------------

def threshold_lag(lags_ps, peaks_v, limit_v):
    """The least lag (ps) at which the peak passes limit_v, interpolated between lag points, or None."""
    if len(lags_ps) != len(peaks_v) or not lags_ps:
        raise HazardError(f"{len(lags_ps)} lags against {len(peaks_v)} peaks")
    if len(set(lags_ps)) != len(lags_ps):
        raise HazardError(f"a lag appears twice in {sorted(lags_ps)}")
    for value in list(lags_ps) + list(peaks_v):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HazardError(f"{value!r} is not a finite number")
    points = sorted(zip(lags_ps, peaks_v))
    if points[0][1] > limit_v:
        return float(points[0][0])
    for (lag0, peak0), (lag1, peak1) in zip(points, points[1:]):
        if peak1 > limit_v:
            return lag0 + (limit_v - peak0) / (peak1 - peak0) * (lag1 - lag0)
    return None


def reduce(case, logic, vdd, lags_ps, measured):
    """{output rail: {"holds", "peak_v", "end_v", "settled"}} per lag; a rail off its level at the edge stops the bench."""
    rails = {}
    for pin, level in case.levels(logic).items():
        rail, target = pin.lower(), level * vdd
        found = rails[pin] = {"holds": level, "lags_ps": list(lags_ps), "peak_v": [], "end_v": [], "settled": []}
        for k, lag in enumerate(lags_ps):
            values = measured["R"].get(k)
            if values is None:
                raise HazardError(f"{case.cell} {case.name}: no measures at {lag} ps")
            try:
                start, peak, end = (values[f"{what}_{rail}"] for what in ("start", "peak", "end"))
            except KeyError as error:
                raise HazardError(f"{case.cell} {case.name}: no measure {error} at {lag} ps") from None
            if abs(start - target) > SETTLED * vdd:
                raise HazardError(f"{case.cell} {case.name}: {pin} starts at {start:.3g} V, not {target:g} V")
            found["peak_v"].append(round(peak if level == 0 else vdd - peak, 4))
            found["end_v"].append(round(end, 4))
            found["settled"].append(abs(end - target) <= SETTLED * vdd)
    return rails


def summary(case, rails, vdd, lags_ps, block_lag_ps):
    """The sweep over lags_ps, the threshold lag and the peak at block_lag_ps, for each rail and the case."""
    result = {"cell": case.cell, "case": case.name, "rising": case.rising, "falling": case.falling,
              "side": case.side, "holds": case.value, "rails": {}}
    for pin, found in rails.items():
        at = {lag: k for k, lag in enumerate(found["lags_ps"])}
        if missing := [lag for lag in [*lags_ps, block_lag_ps] if lag not in at]:
            raise HazardError(f"{case.cell} {case.name}: no run at {missing[0]} ps")
        sweep = [at[lag] for lag in lags_ps]
        peaks = [found["peak_v"][k] for k in sweep]
        result["rails"][pin] = {
            "holds": found["holds"],
            "lags_ps": list(lags_ps),
            "peak_v": peaks,
            "end_v": [found["end_v"][k] for k in sweep],
            "settled": [found["settled"][k] for k in sweep],
            "threshold_lag_ps": threshold_lag(list(lags_ps), peaks, LIMIT * vdd),
            "block_peak_v": found["peak_v"][at[block_lag_ps]],
            "block_settled": found["settled"][at[block_lag_ps]],
        }
    outcome = result["rails"].values()
    result["worst_rail"] = max(result["rails"], key=lambda pin: (max(result["rails"][pin]["peak_v"]), pin))
    crossings = [rail["threshold_lag_ps"] for rail in outcome if rail["threshold_lag_ps"] is not None]
    result["threshold_lag_ps"] = min(crossings) if crossings else None
    result["block_peak_v"] = max(rail["block_peak_v"] for rail in outcome)
    result["glitches_at_block_lag"] = result["block_peak_v"] > LIMIT * vdd
    result["settles"] = all(all(rail["settled"]) and rail["block_settled"] for rail in outcome)
    return result


def run_case(case, logic, corner, netlists, models, lags_ps, block_lag_ps, slew_ns, load_f, folder):
    netlist = Path(netlists) / f"{case.cell}.spice"
    runs = sorted(set(lags_ps) | {block_lag_ps})
    log = run_ngspice(deck(case, logic, corner, netlist, models, runs, slew_ns, load_f), folder)
    rails = reduce(case, logic, corner.vdd, runs, parse_log(log, 0, len(runs)))
    return summary(case, rails, corner.vdd, lags_ps, block_lag_ps)


def reproduce(logic, corner, netlists, models, slews_ns, load_f, folder):
    """X_N of the earlier ao21_1 probe at its lags, once for each slew."""
    case = Case(PROBE["cell"], PROBE["rising"], PROBE["falling"], PROBE["side"],
                logic.value(PROBE["side"] | {PROBE["rising"]: 0, PROBE["falling"]: 1}))
    lags = sorted(PROBE["peaks_v"])
    netlist = Path(netlists) / f"{case.cell}.spice"
    found = []
    for slew in slews_ns:
        log = run_ngspice(deck(case, logic, corner, netlist, models, lags, slew, load_f), folder / f"slew_{slew:g}")
        rail = reduce(case, logic, corner.vdd, lags, parse_log(log, 0, len(lags)))[PROBE["rail"]]
        found.append({"slew_ns": slew, "lags_ps": lags, "peak_v": rail["peak_v"], "settled": all(rail["settled"])})
    return found


#------------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------------

def short(cell):
    return cell.removeprefix("oprix_dcvsl__")


def simple_table(header, rows):
    widths = [max(len(str(row[k])) for row in [header, *rows]) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    line = lambda row: " ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def rst_table(result):
    """The rst tables of a hazard.json result: every case at 100 ps steps and the earlier probe."""
    lags = [lag for lag in result["lags_ps"] if lag % 100 == 0]
    block = result["block_lag_ps"]
    header = ["cell", "rises", "falls", "others", "rail", *(f"{lag} ps" for lag in lags), f"{block:g} ps",
              "10% lag (ps)", "settles"]
    rows = []
    for case in result["cases"]:
        rail = case["rails"][case["worst_rail"]]
        peaks = dict(zip(rail["lags_ps"], rail["peak_v"]))
        held = " ".join(f"{pin}={bit}" for pin, bit in sorted(case["side"].items())) or "none"
        crossing = case["threshold_lag_ps"]
        rows.append([short(case["cell"]), case["rising"], case["falling"], held, case["worst_rail"],
                     *(f"{peaks[lag]:.2f}" for lag in lags), f"{rail['block_peak_v']:.2f}",
                     f"{crossing:.0f}" if crossing is not None else f"none up to {max(result['lags_ps'])}",
                     "yes" if case["settles"] else "no"])
    glitching = ", ".join(short(cell) for cell in result["glitch_at_block_lag"]) or "none"
    text = [f"The table below gives the peak excursion (V) of the held output rail that moves most, "
            f"against the lag of the falling rails, at {result['corner']} with {result['slew_ns'] * 1e3:g} ps "
            f"input transitions (20% to 80%) and {result['load_ff']:g} fF on each output rail. "
            f"The 10% lag is where the peak passes {result['limit_v']:g} V.", "",
            simple_table(header, rows), "",
            f"Cells past {result['limit_v']:g} V at a {block:g} ps lag: {glitching}."]
    if result.get("without_cases"):
        text[-1] += " " + " ".join(f"{short(cell)} has {reason}." for cell, reason in result["without_cases"].items())
    probe = result.get("probe")
    if probe:
        lags = probe["lags_ps"]
        rows = [["earlier probe", *(f"{probe['figures_v'][str(lag)]:.2f}" for lag in lags)]]
        rows += [[f"{run['slew_ns'] * 1e3:g} ps slew", *(f"{peak:.2f}" for peak in run["peak_v"])]
                 for run in probe["runs"]]
        text += ["", f"The earlier probe of {short(probe['cell'])} ({probe['rising']} rising, {probe['falling']} "
                 f"falling, {', '.join(f'{pin}={bit}' for pin, bit in probe['side'].items())}) is set beside "
                 f"the {probe['rail']} peak (V) of this bench at each slew below.", "",
                 simple_table(["run", *(f"{lag} ps" for lag in lags)], rows)]
    return "\n".join(text) + "\n"


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def bench(netlists, out, jobs, slew_ns, load_f, block_lag_ps, probe_slews):
    corners, library = load_corners(), load_library()
    if CORNER not in corners:
        raise HazardError(f"no corner {CORNER} in the limits")
    corner, models, folder = corners[CORNER], kit_file("models"), out.parent / out.stem
    plan = {cell: cases(cell, logic) for cell, logic in sorted(library.items())}
    without = {cell: "no pair of inputs" for cell, found in plan.items() if not found}
    if not any(plan.values()):
        raise HazardError("no cell has a pair of inputs to switch")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(run_case, case, library[cell], corner, netlists, models, list(LAGS_PS), block_lag_ps,
                            slew_ns, load_f, folder / short(cell) / case.name)
                for cell, found in plan.items() for case in found]
        probe = pool.submit(reproduce, library[PROBE["cell"]], corner, netlists, models, probe_slews, load_f,
                            folder / "probe") if probe_slews else None
        results = [run.result() for run in runs]
        extra = probe.result() if probe else []

    # Probe figures against the sweep and any further slews
    match = [case for case in results if case["cell"] == PROBE["cell"] and case["rising"] == PROBE["rising"]
             and case["falling"] == PROBE["falling"] and case["side"] == PROBE["side"]]
    if len(match) != 1:
        raise HazardError(f"{len(match)} cases match the earlier probe of {PROBE['cell']}")
    rail = match[0]["rails"][PROBE["rail"]]
    lags = sorted(PROBE["peaks_v"])
    sweep = {"slew_ns": slew_ns, "lags_ps": lags, "peak_v": [rail["peak_v"][rail["lags_ps"].index(lag)] for lag in lags],
             "settled": all(rail["settled"][rail["lags_ps"].index(lag)] for lag in lags)}
    probe_runs = sorted([sweep, *(run for run in extra if run["slew_ns"] != slew_ns)], key=lambda run: run["slew_ns"])
    for run in probe_runs:
        run["difference_v"] = [round(peak - PROBE["peaks_v"][lag], 4) for lag, peak in zip(lags, run["peak_v"])]

    limit = LIMIT * corner.vdd
    return {"generator": "benches/hazard.py", "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp, "slew_ns": slew_ns, "slew_measure": "20% to 80%, every switching rail",
            "load_ff": load_f * 1e15, "lags_ps": list(LAGS_PS),
            "lag_measure": "start of the falling rails' ramps after the rising rails' (equal ramps)", "block_lag_ps": block_lag_ps, "limit_share": LIMIT, "limit_v": limit,
            "settled_share": SETTLED, "netlists": str(netlists), "jobs": jobs, "cases": results,
            "without_cases": without,
            "glitch_at_block_lag": sorted({case["cell"] for case in results if case["glitches_at_block_lag"]}),
            "unsettled": [f"{case['cell']} {case['case']}" for case in results if not case["settles"]],
            "probe": {"cell": PROBE["cell"], "rising": PROBE["rising"], "falling": PROBE["falling"],
                      "side": PROBE["side"], "rail": PROBE["rail"], "lags_ps": lags,
                      "figures_v": {str(lag): PROBE["peaks_v"][lag] for lag in lags}, "runs": probe_runs}}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Glitch of every held output against the lag between rails.")
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of the extracted netlists")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=JOBS, help="ngspice runs at once")
    parser.add_argument("--slew-ns", type=float, default=SLEW_NS, help="input transition, 20%% to 80%%")
    parser.add_argument("--load-ff", type=float, default=LOAD_F * 1e15, help="on each output rail")
    parser.add_argument("--block-lag-ns", type=float, default=BLOCK_LAG_NS)
    parser.add_argument("--probe-slews-ns", default="0.03,0.05,0.1",
                        help="further slews for the earlier ao21_1 probe, comma-separated, or empty")
    parser.add_argument("--table", metavar="JSON", help="print the rst table of a written result and stop")
    args = parser.parse_args(argv)
    try:
        if args.table:
            try:
                print(rst_table(json.loads(Path(args.table).read_text())), end="")
            except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
                raise HazardError(f"{args.table}: not a hazard result: {error!r}") from None
            return
        out = Path(args.out)
        out.unlink(missing_ok=True)
        slews = [float(word) for word in args.probe_slews_ns.split(",") if word.strip()]
        started = time.monotonic()
        result = bench(Path(args.netlists).resolve(), out, args.jobs, args.slew_ns, args.load_ff * 1e-15,
                       round(args.block_lag_ns * 1e3), slews)
        result["seconds"] = round(time.monotonic() - started, 1)
    except (HazardError, CharError, KitError, LogicError, ValueError) as error:
        sys.exit(f"hazard: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    print(rst_table(result))
    for name in result["unsettled"]:
        print(f"not settled: {name}")
    print(f"wrote {out} in {result['seconds']} s with {result['jobs']} ngspice runs at once")


if __name__ == "__main__":
    main()
