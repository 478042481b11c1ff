#==============================================================================
# history.py : Liberty delays against events after a recent change
#==============================================================================

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))
from chain import ChainError, liberty_arcs
from characterise import CharError, events, load_corners, parse_log, run_ngspice, subckt_ports
from flip import corner_header
from kit import KitError
from logic import LogicError, load_library
from versus_kit import signoff_corner, signoff_path

LIBRARY     = "lib/oprix_dcvsl__{corner}.lib"
NETLISTS    = ROOT / "build" / "extracted"
RUNS        = ROOT / "build" / "bench" / "history"
CELL        = "oprix_dcvsl__xnor2_1"
ARCS        = (("B", "Y", "fall"), ("B", "Y_N", "fall"))     # input pair, output, output edge
SLEW_NS     = 0.01          # 20% to 80%, first point of the Liberty slew axis
LOAD_PF     = 0.0005        # on each output rail, first point of the load axis
CHANGE_NS   = 3.0           # entering edge of the held state, 50% to 50% ahead of the measured edge
EDGE_AT_NS  = 0.2
SETTLE_NS   = 2.0
MAX_STEP_PS = 2
SHARE       = 0.05          # allowance of a table entry, as a share of the simulated delay
FLOOR_PS    = 2.0           # or this, whichever is larger
SETTLED     = 0.05          # share of the supply an output may lie off its level at the window's end
OPTIONS     = "klu reltol=1e-4 chgtol=1e-16"
ENTRIES     = ("operating_point", "recent_change")


class HistoryError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

@dataclass
class Case:
    event: object       # characterise.Event of the input pair
    output: str         # rail whose edge is measured
    entry: str          # one of ENTRIES


def arc_events(logic, pin, output, edge):
    """Every event of the pair that moves output the given way, one a side state."""
    level = 1 if edge == "fall" else 0
    found = [event for event in events(logic)
             if event.pin == pin and event.before[output] == level and event.after[output] == 1 - level]
    if not found:
        raise HistoryError(f"{logic.name}: no {pin} event makes {output} {edge}")
    return found


def cases(logic, arcs=ARCS):
    return [Case(event, output, entry) for pin, output, edge in arcs
            for event in arc_events(logic, pin, output, edge) for entry in ENTRIES]


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def ramp_ns(slew_ns=SLEW_NS):
    return slew_ns / 0.6


def timing(case):
    """(start of the measured ramp, end of the run) in ns."""
    edge_at = EDGE_AT_NS + (CHANGE_NS if case.entry == "recent_change" else 0)
    return edge_at, edge_at + ramp_ns() + SETTLE_NS


def waveform(case, pin, vdd):
    """PWL points of one input rail: the held level, with the pair's entering edge for a recent change."""
    level = case.event.before[pin]
    edge_at, end = timing(case)
    if pin not in (case.event.pin, case.event.pin + "_N"):
        return [(0, level * vdd), (end + 1, level * vdd)]
    if case.entry == "recent_change":
        points = [(0, (1 - level) * vdd), (EDGE_AT_NS, (1 - level) * vdd), (EDGE_AT_NS + ramp_ns(), level * vdd)]
    else:
        points = [(0, level * vdd)]
    return points + [(edge_at, level * vdd), (edge_at + ramp_ns(), (1 - level) * vdd), (end + 1, (1 - level) * vdd)]


def pwl(points):
    return "[ " + " ".join(f"{ns * 1e-9:.9g} {volts:g}" for ns, volts in points) + " ]"


def deck(cell, logic, found, vdd, header, netlist):
    ports = subckt_ports(netlist, cell)
    inputs = [pin for true in logic.inputs for pin in (true, true + "_N")]
    supplies = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    lines = [f"* history: {cell}, Liberty delays after a recent change and from the operating point",
             *header, f'.include "{Path(netlist).resolve()}"', f".option {OPTIONS}"]
    lines += [f"v{port.lower()} {port.lower()} 0 {volts:g}" for port, volts in supplies.items()]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in inputs]
    lines += [f"c{pin.lower()} {pin.lower()} 0 {LOAD_PF * 1e-12:g}" for pin in logic.outputs]
    lines += [f"xdut {' '.join(port.lower() for port in ports)} {cell}", ".control",
              "save " + " ".join(pin.lower() for pin in logic.outputs)]
    for k, case in enumerate(found):
        edge_at, end = timing(case)
        rail = case.output.lower()
        way = "fall" if case.event.before[case.output] else "rise"
        lines += [f"alter @v{pin.lower()}[pwl] = {pwl(waveform(case, pin, vdd))}" for pin in inputs]
        lines += [f"tran 1e-12 {end * 1e-9:.9g} 0 {MAX_STEP_PS * 1e-12:g}",
                  f"meas tran t_mid when v({rail})={vdd / 2:g} {way}=last",
                  f"meas tran v_end find v({rail}) at={(end - 0.001) * 1e-9:.9g}",
                  f"let delay = (t_mid - {(edge_at + ramp_ns() / 2) * 1e-9:.9g}) * 1e12",
                  f"echo R {k} delay_ps=$&delay v_end=$&v_end", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# Liberty
#------------------------------------------------------------------------------

def table_delays(path, cell, arcs=ARCS, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """{(related pin, output): ps} at the first table point, for both rails of each arc's input pair."""
    try:
        tables = liberty_arcs(path, cell)
    except ChainError as error:
        raise HistoryError(str(error)) from None
    except (KeyError, IndexError, ValueError) as error:
        raise HistoryError(f"{path}: {cell} has an unreadable delay table: {error!r}") from None
    found = {}
    for pin, output, edge in arcs:
        for related in (pin, pin + "_N"):
            where = f"{path}: {cell} {related} to {output} cell_{edge}"
            if (output, related, f"cell_{edge}") not in tables:
                raise HistoryError(f"{where}: no such table")
            slews, loads, rows = tables[output, related, f"cell_{edge}"]
            if not (math.isclose(slews[0], slew_ns, rel_tol=1e-6) and math.isclose(loads[0], load_pf, rel_tol=1e-6)):
                raise HistoryError(f"{where}: the first point is {slews[0]:g} ns and {loads[0]:g} pF, "
                                   f"not {slew_ns:g} ns and {load_pf:g} pF")
            if not (math.isfinite(rows[0][0]) and rows[0][0] > 0):
                raise HistoryError(f"{where}: the first value is {rows[0][0]:g}")
            found[related, output] = rows[0][0] * 1000
    return found


#------------------------------------------------------------------------------
# Judgement
#------------------------------------------------------------------------------

def allowance(simulated_ps):
    return max(SHARE * simulated_ps, FLOOR_PS)


def slowest(found, delays):
    """{(pair, output, entry): ps}, the slowest side state of each arc and entry, as the table must hold."""
    worst = {}
    for case, delay in zip(found, delays):
        key = (case.event.pin, case.output, case.entry)
        if key not in worst or delay > worst[key]:
            worst[key] = delay
    return worst


def judge(tables, simulated):
    """Rows of (related pin, output, entry, table ps, simulated ps, error %, within) for every table and entry."""
    rows = []
    for (related, output), table in sorted(tables.items()):
        pair = related.removesuffix("_N")
        for entry in ENTRIES:
            if (pair, output, entry) not in simulated:
                raise HistoryError(f"no simulated {pair} to {output} event from the {entry.replace('_', ' ')}")
            delay = simulated[pair, output, entry]
            rows.append((related, output, entry, table, delay, (table / delay - 1) * 100,
                         abs(table - delay) <= allowance(delay)))
    return rows


def figures(rows):
    if not rows:
        raise HistoryError("no arc was judged")
    return {"misses": sum(not row[6] for row in rows),
            "worst_error_pct": max(abs(row[5]) for row in rows)}


#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

def measure(corner, header, netlist, library, folder, cell=CELL):
    logic = load_library()[cell]
    found = cases(logic)
    log = run_ngspice(deck(cell, logic, found, corner.vdd, header, netlist), Path(folder))
    measured = parse_log(log, 0, len(found), {"L": [], "R": ["delay_ps", "v_end"]})
    delays = []
    for k, case in enumerate(found):
        target = case.event.after[case.output] * corner.vdd
        if abs(measured["R"][k]["v_end"] - target) > SETTLED * corner.vdd:
            raise HistoryError(f"{cell} at {corner.name}: {case.output} has not settled after the "
                               f"{case.event.pin} {case.event.edge} of case {k}")
        delays.append(measured["R"][k]["delay_ps"])
    return judge(table_delays(library, cell), slowest(found, delays))


def report(rows):
    for related, output, entry, table, delay, error, within in rows:
        print(f"{related:>3} to {output:<3} fall, {entry.replace('_', ' '):15}  table {table:7.1f} ps  "
              f"simulated {delay:7.1f} ps  {error:+5.1f}%  {'within' if within else 'MISS'}")


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(description="Hold Liberty delays to events after a recent change.")
    parser.add_argument("--signoff", action="store_true", help="run at signoff's corner on its netlist and models")
    parser.add_argument("--corner", help="a Liberty corner, run on build/extracted and the committed Liberty")
    args = parser.parse_args(argv)
    if args.signoff == bool(args.corner):
        parser.error("give exactly one of --signoff and --corner")
    environ = os.environ if environ is None else environ
    started = time.monotonic()
    try:
        if args.signoff:
            corner = signoff_corner(environ)
            header = [f'.include "{signoff_path(environ, "HEADER")}"']
            netlist = signoff_path(environ, "NETLIST")
            folder = signoff_path(environ, "DIR", folder=True)
        else:
            corners = load_corners()
            if args.corner not in corners:
                raise HistoryError(f"no corner {args.corner}")
            corner = corners[args.corner]
            header, netlist, folder = corner_header(corner), NETLISTS / f"{CELL}.spice", RUNS / corner.name
        rows = measure(corner, header, netlist, ROOT / LIBRARY.format(corner=corner.name), folder)
        found = figures(rows)
    except (HistoryError, CharError, KitError, LogicError) as error:
        sys.exit(f"history: {error}")
    report(rows)
    print(f"misses = {found['misses']:g}")
    print(f"worst_error_pct = {found['worst_error_pct']:.2f}")
    print(f"history ran {len(rows)} comparisons at {corner.name} in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
