#==============================================================================
# verilog.py : behavioural models with delays from the slow Liberty
#==============================================================================

import argparse
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
from logic import load_library, parse
from register import RegisterError, load_registers

SLOW = "ss_125C_1v60"
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]
CONSTRAINTS = ("setup", "hold")


class ModelError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Liberty
#------------------------------------------------------------------------------

def first_entry(group, name):
    """The table value at the smallest slew and load."""
    tables = [table for table in group.get_groups(name)]
    if len(tables) != 1:
        raise ModelError(f"{len(tables)} {name} tables where one was expected")
    values = tables[0]["values"]
    rows = values if isinstance(values, list) else [values]
    first = str(rows[0]).strip('"').split(",")[0]
    try:
        return float(first)
    except ValueError:
        raise ModelError(f"cannot read {first!r} in a {name} table") from None


def cell_group(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ModelError(f"{path}: not readable as Liberty: {error}") from None
    found = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if not found:
        raise ModelError(f"{path}: no cell {cell}")
    return found[0]


def timing_type(timing):
    return str(timing["timing_type"] or "combinational").strip('"')


def delays(path, cell):
    """{(related pin, output pin): (rise ns, fall ns)} of one cell, from the Liberty file at path."""
    arcs = {}
    for pin in cell_group(path, cell).get_groups("pin"):
        output = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            if timing_type(timing).startswith(CONSTRAINTS):
                continue
            related = str(timing["related_pin"]).strip('"')
            arcs[related, output] = (first_entry(timing, "cell_rise"), first_entry(timing, "cell_fall"))
    if not arcs:
        raise ModelError(f"{path}: {cell} has no timing arc")
    return arcs


def limits(path, cell, data, clock):
    """{"setup": ns, "hold": ns} of data against the rising clock, each the larger of the two data edges
    at the smallest slews."""
    found = {}
    for pin in cell_group(path, cell).get_groups("pin"):
        if str(pin.args[0]).strip('"') != data:
            continue
        for group in pin.get_groups("timing"):
            kind = timing_type(group)
            if kind not in (f"{name}_rising" for name in CONSTRAINTS):
                continue
            if str(group["related_pin"]).strip('"') != clock:
                raise ModelError(f"{path}: the {kind} of {cell} {data} is related to {group['related_pin']}, not {clock}")
            name = kind.removesuffix("_rising")
            if name in found:
                raise ModelError(f"{path}: {cell} {data} has two {kind} groups")
            found[name] = max(first_entry(group, "rise_constraint"), first_entry(group, "fall_constraint"))
    missing = [name for name in CONSTRAINTS if name not in found]
    if missing:
        raise ModelError(f"{path}: {cell} {data} has no {' or '.join(missing)}_rising group")
    return found


#------------------------------------------------------------------------------
# Model
#------------------------------------------------------------------------------

def expression(function):
    """A Liberty function as a Verilog expression."""
    parse(function)
    return re.sub(r"\s+", " ", function.replace("!", "~").replace("&", " & ").replace("|", " | ").replace("^", " ^ ")).strip()


def model(cell, logic, arcs):
    inputs = [pin for true in logic.inputs for pin in (true, true + "_N")]
    outputs = logic.outputs
    ports = inputs + outputs
    lines = ["//" + "=" * 78,
             f"// {cell}.v : dual-rail model, written by char/verilog.py",
             "//" + "=" * 78, "",
             "`timescale 1ns / 1ps", "", "`celldefine",
             f"module {cell} ({', '.join(ports)}", "`ifdef USE_POWER_PINS",
             f"    , {', '.join(SUPPLIES)}", "`endif", ");",
             f"  input  {', '.join(inputs)};", f"  output {', '.join(outputs)};",
             "`ifdef USE_POWER_PINS", f"  inout  {', '.join(SUPPLIES)};", "`endif", ""]
    for pin, function in logic.rails().items():
        lines.append(f"  assign {pin} = {expression(function)};")
    lines += ["", "  specify"]
    for output in outputs:
        for pin in inputs:
            if (pin, output) not in arcs:
                raise ModelError(f"{cell}: Liberty has no arc from {pin} to {output}")
            rise, fall = arcs[pin, output]
            lines.append(f"    ({pin} => {output}) = ({rise:.4f}, {fall:.4f});")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def register_model(register, arcs, checks, start=0):
    """A flip-flop that stores D at the rising clock and starts at start; a timing violation makes it unknown."""
    ports = [register.clock, register.data, *register.outputs]
    clock, data = register.clock, register.data
    lines = ["//" + "=" * 78,
             f"// {register.name}.v : flip-flop model, written by char/verilog.py",
             "//" + "=" * 78, "",
             "`timescale 1ns / 1ps", "", "`celldefine",
             f"module {register.name} ({', '.join(ports)}", "`ifdef USE_POWER_PINS",
             f"    , {', '.join(SUPPLIES)}", "`endif", ");",
             f"  input  {clock}, {data};", f"  output {', '.join(register.outputs)};",
             "`ifdef USE_POWER_PINS", f"  inout  {', '.join(SUPPLIES)};", "`endif", "",
             "  reg stored;", "  reg notifier;", "",
             f"  initial stored = 1'b{start};", "",
             f"  always @(posedge {clock}) stored <= {data};", "  always @(notifier) stored <= 1'bx;", "",
             f"  assign {register.output} = stored;", f"  assign {register.output_n} = ~stored;", "", "  specify"]
    for output, polarity in zip(register.outputs, "+-"):
        if (clock, output) not in arcs:
            raise ModelError(f"{register.name}: Liberty has no arc from {clock} to {output}")
        rise, fall = arcs[clock, output]
        lines.append(f"    (posedge {clock} => ({output} {polarity}: {data})) = ({rise:.4f}, {fall:.4f});")
    setup, hold = checks["setup"], checks["hold"]
    if setup < 0 or hold < 0:
        lines.append(f"    $setuphold(posedge {clock}, {data}, {setup:.4f}, {hold:.4f}, notifier);")
    else:
        lines += [f"    $setup({data}, posedge {clock}, {setup:.4f}, notifier);",
                  f"    $hold(posedge {clock}, {data}, {hold:.4f}, notifier);"]
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Verilog model of each cell.")
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib" / f"oprix_dcvsl__{SLOW}.lib"))
    parser.add_argument("--out", default=str(ROOT / "build" / "verilog"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for cell, logic in load_library().items():
            (out / f"{cell}.v").write_text(model(cell, logic, delays(args.lib, cell)))
        for cell, register in load_registers().items():
            checks = limits(args.lib, cell, register.data, register.clock)
            (out / f"{cell}.v").write_text(register_model(register, delays(args.lib, cell), checks))
    except (ModelError, RegisterError) as error:
        sys.exit(f"verilog: {error}")


if __name__ == "__main__":
    main()
