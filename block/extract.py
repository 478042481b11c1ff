#==============================================================================
# extract.py : routed block to a flat, labelled SPICE netlist
#==============================================================================

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE    = Path(__file__).resolve().parent
ROOT    = HERE.parent
BUILD   = ROOT / "build" / "block"
OUT     = BUILD / "extract"
BLOCKS  = ("dcvsl", "synth")
LAYERS  = {"li1": "locali", "met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4", "met5": "metal5"}
MINUTES = 30


class ExtractError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Names
#------------------------------------------------------------------------------

def node(net):
    """A SPICE node for a netlist net: lower case, with bus brackets and escapes turned to underscores."""
    return re.sub(r"\W", "_", net.strip().lstrip("\\")).lower()


def net_name(name):
    """A net as the gate-level netlist names it; OpenDB escapes the brackets of an escaped Verilog name."""
    return name.replace("\\", "")


def results(block, build=BUILD):
    found = sorted((build / block / "results" / "sky130hd").glob("*/base/6_final.odb"))
    if len(found) != 1:
        raise ExtractError(f"{build / block}: expected one routed design, found {len(found)}; run the block's flow first")
    return found[0].parent


#------------------------------------------------------------------------------
# Pin labels, run inside OpenROAD
#------------------------------------------------------------------------------

def write_labels(odb_path, out):
    import odb

    database = odb.dbDatabase.create()
    odb.read_db(database, str(odb_path))
    block = database.getChip().getBlock()
    unit = block.getDbUnitsPerMicron()
    lines, taken = [block.getName()], set()
    for net in sorted(block.getNets(), key=lambda net: net.getName()):
        boxes = []
        for iterm in sorted(net.getITerms(), key=lambda iterm: (iterm.getInst().getName(), iterm.getMTerm().getName())):
            transform = iterm.getInst().getTransform()
            for pin in iterm.getMTerm().getMPins():
                for box in pin.getGeometry():
                    layer = box.getTechLayer()
                    if layer is None or layer.getName() not in LAYERS:
                        continue
                    corners = [odb.Point(box.xMin(), box.yMin()), odb.Point(box.xMax(), box.yMax())]
                    for corner in corners:
                        transform.apply(corner)
                    xs, ys = sorted(corner.x() for corner in corners), sorted(corner.y() for corner in corners)
                    boxes.append(((xs[1] - xs[0]) * (ys[1] - ys[0]), layer.getName(), xs, ys))
            if boxes:
                break
        if not boxes:
            continue
        _area, layer, xs, ys = max(boxes, key=lambda entry: entry[0])
        box = (f"{value / unit:.4f}" for value in (xs[0], ys[0], xs[1], ys[1]))

        # ngspice ignores case, so TC and tc need nodes of their own
        name = node(net.getName())
        while name in taken:
            name += "_"
        taken.add(name)
        lines.append(" ".join([name, LAYERS[layer], *box, net.getSigType(), net_name(net.getName())]))
    Path(out).write_text("\n".join(lines) + "\n")


#------------------------------------------------------------------------------
# Extraction
#------------------------------------------------------------------------------

def run(command, log, env=None):
    try:
        done = subprocess.run(command, capture_output=True, text=True, env=env, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise ExtractError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{command[0]} ran past {MINUTES} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ExtractError(f"{command[0]} exited with {done.returncode}; see {log}")
    return done.stdout + done.stderr


def extract(block, build=BUILD, out=OUT):
    sys.path.insert(0, str(ROOT / "layout"))
    from kit import KitError, kit_file

    base = results(block, build)
    out.mkdir(parents=True, exist_ok=True)
    labels, netlist = out / f"{block}.labels", out / f"{block}.spice"
    for stale in (labels, netlist):
        stale.unlink(missing_ok=True)

    run(["openroad", "-python", "-exit", "-no_init", str(Path(__file__).resolve()), "--labels", str(base / "6_final.odb"), str(labels)],
        out / f"{block}.labels.log")
    if not labels.is_file():
        raise ExtractError(f"OpenROAD wrote no labels; see {out / f'{block}.labels.log'}")
    top, *rows = labels.read_text().splitlines()
    names = [row.split()[0] for row in rows]

    try:
        rc = kit_file("magicrc")
    except KitError as error:
        raise ExtractError(str(error)) from None
    env = dict(os.environ, GDS=str(base / "6_final.gds"), TOP=top, LABELS=str(labels), OUT=str(netlist))
    started = time.monotonic()
    log = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(HERE / "extract.tcl")], out / f"{block}.magic.log", env)
    seconds = time.monotonic() - started
    if f"LABELS {len(rows)}" not in log or not netlist.is_file():
        raise ExtractError(f"Magic did not label and extract {top}; see {out / f'{block}.magic.log'}")

    # A label missing from the netlist lies off its pin or on a net shorted to another
    nodes = set(re.findall(r"\S+", netlist.read_text().lower()))
    missing = [name for name in names if name not in nodes]
    if missing:
        raise ExtractError(f"{block}: {len(missing)} labelled nets are not in {netlist.name}: {', '.join(missing[:8])}")
    return netlist, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="flat, labelled extraction of a routed block")
    parser.add_argument("block", nargs="?", choices=BLOCKS)
    parser.add_argument("--labels", nargs=2, metavar=("ODB", "OUT"), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.labels:
        write_labels(*args.labels)
        return 0
    if not args.block:
        parser.error("name a block")
    try:
        netlist, seconds = extract(args.block)
    except ExtractError as error:
        print(f"extract.py: {error}", file=sys.stderr)
        return 1
    print(f"{netlist.relative_to(ROOT)} in {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
