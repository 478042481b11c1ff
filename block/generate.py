#==============================================================================
# generate.py : structural Verilog of the comparator
#==============================================================================

import argparse
import sys
from collections import Counter
from pathlib import Path
from typing import NamedTuple

WIDTHS      = (4, 8, 16, 32, 64)
OPRIX       = "oprix_dcvsl__"
KIT         = "sky130_fd_sc_hd__"
KIT_CELLS   = {"dfxbp_1", "dfxtp_1"}
OUTPUT_PINS = {"X", "Y", "LT", "EQ", "Q", "Q_N"}


class BlockError(ValueError):
    pass


class Pair(NamedTuple):
    """The true and complement rail of one dual-rail signal, swapped by ~."""
    true: str
    complement: str

    def __invert__(self):
        return Pair(self.complement, self.true)


class Group(NamedTuple):
    g: Pair
    p: Pair


class Instance(NamedTuple):
    """One cell, with a Pair on each dual-rail pin and a net name on each single pin.
    top marks a node of the top two tree levels."""
    cell: str
    name: str
    pins: dict
    top: bool = False


def pair(name):
    return Pair(name, name + "_n")


def span(upper, lower):
    return f"{upper}_{lower}"


#------------------------------------------------------------------------------
# Stand-ins for cells not built yet
#------------------------------------------------------------------------------

# The TC register is asked for together with its splitter, as s2d_1 with CLK
# and D, because the stand-in replaces both by one dfxbp_1.
def s2d_from_dfxbp(name, pins):
    rails = pins["X"]
    return [Instance("dfxbp_1", name, {"CLK": pins["CLK"], "D": pins["D"],
                                       "Q": rails.true, "Q_N": rails.complement})]


def or2_from_and2(name, pins):
    return [Instance("and2_1", name, {"A": ~pins["A"], "B": ~pins["B"], "X": ~pins["X"]})]


def xor2_from_xnor2(name, pins):
    return [Instance("xnor2_1", name, {"A": pins["A"], "B": pins["B"], "Y": ~pins["X"]})]


def decode_from_ao21_and2(name, pins):
    g, p = pair(name + "_g"), pair(name + "_p")
    return [Instance("ao21_1", name + "_ao21", {"A1": pins["P1"], "A2": pins["G0"], "B1": pins["G1"], "X": g}),
            Instance("and2_1", name + "_and2", {"A": pins["P1"], "B": pins["P0"], "X": p}),
            Instance("d2s_1",  name + "_d2s_lt", {"A": g, "X": pins["LT"]}),
            Instance("d2s_1",  name + "_d2s_eq", {"A": p, "X": pins["EQ"]})]


def drive_1(cell):
    return lambda name, pins: [Instance(cell, name, pins)]


STAND_INS = {
    "s2d_1":    s2d_from_dfxbp,
    "or2_1":    or2_from_and2,
    "xor2_1":   xor2_from_xnor2,
    "decode_1": decode_from_ao21_and2,
    "ao21_2":   drive_1("ao21_1"),
    "and2_2":   drive_1("and2_1"),
}


#------------------------------------------------------------------------------
# Comparator
#------------------------------------------------------------------------------

def checked_bits(bits):
    if isinstance(bits, str) and bits.strip().isdigit():
        bits = int(bits)
    if not isinstance(bits, int) or isinstance(bits, bool) or bits not in WIDTHS:
        raise BlockError(f"the comparator width must be a power of two from 4 to 64, not {bits!r}")
    return bits


def module_name(bits):
    return f"oprix_cmp{checked_bits(bits)}"


def dot(level, index, high, low, top):
    """The G and P nodes of one group at one tree level, from its upper and lower half."""
    lower = index << level
    upper = lower + (1 << level) - 1
    group = Group(pair("g" + span(upper, lower)), pair("p" + span(upper, lower)))
    nodes = [Instance("ao21", "dot_g" + span(upper, lower), {"A1": high.p, "A2": low.g, "B1": high.g, "X": group.g}, top),
             Instance("and2", "dot_p" + span(upper, lower), {"A": high.p, "B": low.p, "X": group.p}, top)]
    return group, nodes


def comparator(bits):
    """[(section label, [Instance])] of the comparator, before drives and stand-ins."""
    bits = checked_bits(bits)
    levels = bits.bit_length() - 2
    msb = bits - 1
    sections = []

    # input registers
    a = [pair(f"a{i}_q") for i in range(bits)]
    b = [pair(f"b{i}_q") for i in range(bits)]
    tc = pair("tc_q")
    inputs = [Instance("saff_1", f"in_{name}{i}", {"CLK": "CLK", "D": f"{name.upper()}[{i}]", "Q": rails[i]})
              for name, rails in (("a", a), ("b", b)) for i in range(bits)]
    inputs.append(Instance("s2d_1", "in_tc", {"CLK": "CLK", "D": "TC", "X": tc}))
    sections.append(("input registers", inputs))

    # sign flip of the most significant bit
    a_msb, b_msb = pair(f"a{msb}_s"), pair(f"b{msb}_s")
    sections.append(("sign flip", [Instance("xor2_1", f"flip_a{msb}", {"A": a[msb], "B": tc, "X": a_msb}),
                                   Instance("xor2_1", f"flip_b{msb}", {"A": b[msb], "B": tc, "X": b_msb})]))

    # pre-encoder
    groups = []
    encoder = []
    for i in range(bits):
        a_bit, b_bit = (a_msb, b_msb) if i == msb else (a[i], b[i])
        group = Group(pair("g" + span(i, i)), pair("p" + span(i, i)))
        encoder += [Instance("xnor2_1", f"pre_p{i}", {"A": a[i], "B": b[i], "Y": group.p}),
                    Instance("and2", f"pre_g{i}", {"A": ~a_bit, "B": b_bit, "X": group.g})]
        groups.append(group)
    le = pair("le" + span(0, 0))
    encoder.append(Instance("or2_1", "pre_le0", {"A": ~a[0], "B": b[0], "X": le}))
    sections.append(("pre-encoder", encoder))

    # DOT levels down to two groups
    for level in range(1, levels + 1):
        top = level > levels - 2
        nodes = []
        next_groups = []
        for index in range(len(groups) // 2):
            group, dots = dot(level, index, groups[2 * index + 1], groups[2 * index], top)
            next_groups.append(group)
            nodes += dots
        high = groups[1]
        upper = (1 << level) - 1
        next_le = pair("le" + span(upper, 0))
        nodes.append(Instance("ao21", "dot_le" + span(upper, 0), {"A1": high.p, "A2": le, "B1": high.g, "X": next_le}, top))
        groups, le = next_groups, next_le
        sections.append((f"level {level}", nodes))

    # decode and GT
    high, low = groups[1], groups[0]
    le_all = pair("le" + span(msb, 0))
    sections.append(("decode and GT", [
        Instance("decode_1", "decode", {"G1": high.g, "P1": high.p, "G0": low.g, "P0": low.p,
                                        "LT": "lt_next", "EQ": "eq_next"}),
        Instance("ao21", "top_le", {"A1": high.p, "A2": le, "B1": high.g, "X": le_all}, True),
        Instance("d2s_1", "d2s_gt", {"A": ~le_all, "X": "gt_next"})]))

    # output registers
    sections.append(("output registers", [
        Instance("dfxtp_1", "out_lt", {"CLK": "CLK", "D": "lt_next", "Q": "OUT[0]"}),
        Instance("dfxtp_1", "out_eq", {"CLK": "CLK", "D": "eq_next", "Q": "OUT[1]"}),
        Instance("dfxtp_1", "out_gt", {"CLK": "CLK", "D": "gt_next", "Q": "GT"})]))
    return sections


#------------------------------------------------------------------------------
# Drives and stand-ins
#------------------------------------------------------------------------------

def sized(sections):
    """ao21 and and2 nodes at drive 2 in the top two levels or above a fanout of one, else drive 1."""
    loads = Counter(value for _, instances in sections for instance in instances
                    for pin, value in instance.pins.items() if pin not in OUTPUT_PINS)
    result = []
    for label, instances in sections:
        cells = []
        for instance in instances:
            if instance.cell in ("ao21", "and2"):
                drive = 2 if instance.top or loads[instance.pins["X"]] + loads[~instance.pins["X"]] > 1 else 1
                instance = instance._replace(cell=f"{instance.cell}_{drive}")
            cells.append(instance)
        result.append((label, cells))
    return result


def built(instance):
    if instance.cell in STAND_INS:
        return STAND_INS[instance.cell](instance.name, instance.pins)
    return [instance]


#------------------------------------------------------------------------------
# Verilog
#------------------------------------------------------------------------------

def connections(instance):
    for pin, value in instance.pins.items():
        if isinstance(value, Pair):
            yield pin, value.true
            yield pin + "_N", value.complement
        else:
            yield pin, value


def library_name(cell):
    return (KIT if cell in KIT_CELLS else OPRIX) + cell


def netlist(bits):
    """The structural Verilog of the comparator of the given width."""
    bits = checked_bits(bits)
    module = module_name(bits)
    sections = [(label, [cell for instance in instances for cell in built(instance)])
                for label, instances in sized(comparator(bits))]
    cells = [instance for _, instances in sections for instance in instances]

    ports = {"CLK", "TC", "GT", "OUT[0]", "OUT[1]"}
    ports |= {f"{name}[{i}]" for name in "AB" for i in range(bits)}
    wires = {}
    for instance in cells:
        for _, net in connections(instance):
            if net not in ports:
                wires.setdefault(net.removesuffix("_n"), set()).add(net)
    wires = [net for rails in wires.values() for net in sorted(rails)]

    cell_width = max(len(library_name(instance.cell)) for instance in cells)
    name_width = max(len(instance.name) for instance in cells)
    bus = f"[{bits - 1}:0]"
    lines = ["//" + "=" * 78,
             f"// {module}.v : {bits}-bit comparator, written by block/generate.py",
             "//" + "=" * 78,
             "",
             "`timescale 1ns / 1ps",
             "`default_nettype none",
             "",
             f"module {module} (CLK, A, B, TC, OUT, GT);",
             f"  input  {'':{len(bus)}} CLK;",
             f"  input  {bus} A;",
             f"  input  {bus} B;",
             f"  input  {'':{len(bus)}} TC;",
             f"  output {'[1:0]':{len(bus)}} OUT;",
             f"  output {'':{len(bus)}} GT;",
             ""]

    for n in range(0, len(wires), 8):
        lines.append("  wire " + ", ".join(wires[n:n + 8]) + ";")

    for label, instances in sections:
        lines += ["", f"  // {label}"]
        for instance in instances:
            pins = ", ".join(f".{pin}({net})" for pin, net in connections(instance))
            lines.append(f"  {library_name(instance.cell):{cell_width}} {instance.name:{name_width}} ({pins});")

    lines += ["", "endmodule", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the structural Verilog of the comparator.")
    parser.add_argument("--bits", required=True, help="operand width, a power of two from 4 to 64")
    parser.add_argument("--out", type=Path, help="output file (standard output if not given)")
    arguments = parser.parse_args()

    try:
        text = netlist(arguments.bits)
    except BlockError as error:
        sys.exit(f"generate.py: {error}")

    if arguments.out:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
