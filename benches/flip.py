#==============================================================================
# flip.py : writes the flip bench deck for every cell
#==============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
from dcvsl import read_cdl
from logic import load_library

DECK = Path(__file__).with_name("flip.sp")
WINDOW_NS = 10.0
EDGE_AT_NS = 0.2
SLEW_NS = 0.5          # 20% to 80%, as in Liberty
LOAD_F = 20e-15
HIGH, LOW = 0.95, 0.05  # share of the supply that a settled 1 and 0 must reach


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


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def source(name, node, levels, ramp):
    """A PWL source that holds each window's level and ramps at the window's start."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        start = k * WINDOW_NS + EDGE_AT_NS
        points += [(start, levels[k - 1]), (start + ramp, levels[k])]
    text = " ".join(f"{time:.3f}n {'{vdd}' if level else '0'}" for time, level in points)
    return f"{name} {node} 0 pwl({text})"


def deck(library):
    ramp = SLEW_NS / 0.6
    lines = ["* flip: every output changes against its cross-coupled pull-up, from every held state",
             f"* written by benches/flip.py; {SLEW_NS:g} ns input transition, {LOAD_F * 1e15:g} fF on each rail", "",
             "vvpwr vpwr 0 {vdd}", "vvpb vpb 0 {vdd}", "vvgnd vgnd 0 0", "vvnb vnb 0 0"]
    checks, longest = [], 0
    for number, (cell, logic) in enumerate(sorted(library.items())):
        prefix = f"c{number}"
        sequence = windows(logic)
        longest = max(longest, len(sequence))
        rails = [pin for true in logic.inputs for pin in (true, true + "_N")]
        for pin in rails:
            true = pin.removesuffix("_N")
            levels = [held[true] if pin == true else 1 - held[true] for held, _ in sequence]
            lines.append(source(f"v{prefix}_{pin.lower()}", f"{prefix}_{pin.lower()}", levels, ramp))
        outputs = logic.outputs
        for pin in outputs:
            node = f"{prefix}_{pin.lower()}"
            lines += [f"c{node} {node} 0 {LOAD_F:g}", f"b{node}_share {node}_share 0 v=v({node})/v(vpwr)"]
        schematics = sorted(ROOT.glob(f"cells/*/{cell}.cdl"))
        if not schematics:
            raise ValueError(f"no schematic cells/*/{cell}.cdl for the flip bench")
        order, _ = read_cdl(schematics[0])
        supplies = {"VGND", "VNB", "VPB", "VPWR"}
        ports = [port.lower() if port in supplies else f"{prefix}_{port.lower()}" for port in order]
        lines.append(f"x{prefix} {' '.join(ports)} {cell}")
        for k, (held, pin) in enumerate(sequence):
            if pin is None:
                continue
            value = logic.value(held)
            for output in outputs:
                expected = value if output == logic.output else 1 - value
                checks.append((cell, f"{prefix}_{output.lower()}_share", k, expected))
    end = longest * WINDOW_NS
    control, may_fail = judgement(checks, ramp)
    lines += ["", ".control", f"tran 5p {end:g}n", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n", may_fail


def judgement(checks, ramp):
    """Control lines that count the flips that fail and keep the longest delay of those that flip.

    checks are (cell, node holding the output over the supply, window, expected level). Each flip is
    judged by the levels before the edge and at the window's end, so one that never flips still lets
    the run finish.
    """
    lines, may_fail = ["let fails = 0", "let delay_max = 0"], []
    for n, (_, node, k, expected) in enumerate(checks):
        start, stop = k * WINDOW_NS, (k + 1) * WINDOW_NS
        middle = start + EDGE_AT_NS + ramp / 2
        # A flip starts on the other side of half the supply: after a failed flip the output may already sit there
        test = (f"level_{n} gt {HIGH} and before_{n} lt 0.5" if expected else f"level_{n} lt {LOW} and before_{n} gt 0.5")
        lines += [f"meas tran before_{n} find v({node}) at={start + EDGE_AT_NS:.4g}n",
                  f"meas tran level_{n} find v({node}) at={stop - 0.01:.4g}n",
                  f"if {test}",
                  f"  meas tran cross_{n} when v({node})=0.5 cross=last from={start:.4g}n to={stop:.4g}n",
                  f"  let delay_{n} = cross_{n} - {middle * 1e-9:.6g}",
                  f"  if delay_{n} gt delay_max",
                  f"    let delay_max = delay_{n}",
                  "  end",
                  "else",
                  "  let fails = fails + 1",
                  "end"]
        may_fail.append(f"cross_{n}")
    lines += ["let delay_max_ps = delay_max * 1e12", 'echo "fails = $&fails"', 'echo "delay_max_ps = $&delay_max_ps"']
    return lines, may_fail


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the flip bench deck.")
    parser.add_argument("--out", default=str(DECK))
    args = parser.parse_args(argv)
    text, may_fail = deck(load_library())
    Path(args.out).write_text(text)
    print(f"wrote {args.out}: {len(may_fail)} flips")


if __name__ == "__main__":
    main()
