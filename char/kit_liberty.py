#==============================================================================
# kit_liberty.py : Liberty of the characterised kit cells at one corner
#==============================================================================

import argparse
import hashlib
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
from kit_cells import BUILD, CONFIG, KitCellError, load_config

OUT     = ROOT / "lib"
SOURCES = ("char/kit_cells.py", "char/kit_liberty.py", "char/characterise.py", "char/logic.py", "layout/kit.py")
HASH    = re.compile(r"^/\* characteriser sources sha256 ([0-9a-f]{64}) \*/$", re.M)
DIGITS  = 5
MAX_TRANSITION = 1.5
SUPPLIES = {"VPWR": "primary_power", "VPB": "nwell", "VGND": "primary_ground", "VNB": "pwell"}
BIAS     = {"VPWR": "VPB", "VGND": "VNB"}


def source_hash(root=ROOT, sources=SOURCES):
    """One digest over the characteriser's sources, in their listed order."""
    digest = hashlib.sha256()
    for name in sources:
        path = Path(root) / name
        if not path.is_file():
            raise KitCellError(f"{path}: a characteriser source is missing")
        digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def stamped_hash(path):
    """The source digest that a committed Liberty file names in its header."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitCellError(f"{path}: {error}") from None
    found = HASH.findall(text[:2000])
    if len(found) != 1:
        raise KitCellError(f"{path}: the header names {len(found)} source digests, not one")
    return found[0]


def library_name(corner):
    return f"kit_cells__{corner}"


#------------------------------------------------------------------------------
# Text
#------------------------------------------------------------------------------

def number(value):
    text = f"{value:.{DIGITS}g}"
    return "0" if text == "-0" else text


def row(values):
    return ", ".join(number(value) for value in values)


def table(kind, template, index_1, index_2, values, indent):
    pad = " " * indent
    lines = [f'{pad}{kind} ("{template}") {{', f'{pad}    index_1 ("{row(index_1)}");']
    if index_2 is not None:
        lines.append(f'{pad}    index_2 ("{row(index_2)}");')
        rows = [f'"{row(line)}"' for line in values]
        joint = ", \\\n" + pad + "            "
        lines.append(f"{pad}    values ({joint.join(rows)});")
    else:
        lines.append(f'{pad}    values ("{row(values)}");')
    lines.append(f"{pad}}}")
    return lines


def when(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def _state_when(state, cell):
    if cell["clock"] is None:
        return when(state)
    named = {cell["clock"]: state[cell["clock"]], cell["data"]: state[cell["data"]]}
    output = next(pin for pin, function in cell["functions"].items() if function == "IQ")
    named[output] = state["Q"]
    return when(named)


def output_energy(cell, arc):
    """Energy of each arc event; a clock arc's leaves out the clock pin's own energy, shared by the outputs."""
    if arc["related_pin"] != cell["clock"]:
        return arc["energy_pj"]
    pin_energy = cell["input_energy_pj"]
    movers = len(cell["functions"])
    values = []
    for s, line in enumerate(arc["energy_pj"]):
        out = []
        for c, energy in enumerate(line):
            own = pin_energy.get(f"{arc['related_pin']}/{arc['input_edge'][s][c]}")
            out.append(energy - (own[s] / movers if own else 0.0))
        values.append(out)
    return values


def cell_text(cell):
    lines = [f'    cell ("{cell["cell"]}") {{', f"        area : {number(cell['area'])};"]
    leakage = [state["value"] for state in cell["leakage_nw"]]
    lines.append(f"        cell_leakage_power : {number(sum(leakage) / len(leakage))};")
    for state in cell["leakage_nw"]:
        lines += ["        leakage_power () {", f'            when  : "{_state_when(state["state"], cell)}";',
                  f"            value : {number(state['value'])};", "        }"]
    for name, kind in SUPPLIES.items():
        lines += [f'        pg_pin ("{name}") {{', f'            pg_type : "{kind}";', f'            voltage_name : "{name}";']
        if name in BIAS:
            lines.append(f'            related_bias_pin : "{BIAS[name]}";')
        else:
            lines.append('            physical_connection : "device_layer";')
        lines.append("        }")
    if cell["clock"]:
        lines += ['        ff ("IQ", "IQ_N") {', f'            clocked_on : "{cell["clock"]}";',
                  f'            next_state : "{cell["data"]}";', "        }"]
    slews = cell["slews_ns"]

    # Inputs
    for pin in cell["inputs"]:
        capacitance = cell["capacitance_pf"][pin]
        lines += [f'        pin ("{pin}") {{', '            direction : "input";',
                  f"            capacitance : {number(max(capacitance.values()))};",
                  f"            rise_capacitance : {number(capacitance['rise'])};",
                  f"            fall_capacitance : {number(capacitance['fall'])};",
                  f"            max_transition : {number(MAX_TRANSITION)};",
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
        if pin == cell["clock"]:
            lines.append('            clock : "true";')
        energy = {edge: cell["input_energy_pj"].get(f"{pin}/{edge}") for edge in ("rise", "fall")}
        if all(energy.values()):
            lines.append("            internal_power () {")
            for edge in ("rise", "fall"):
                lines += table(f"{edge}_power", "power_inputs_1", slews, None, energy[edge], 16)
            lines.append("            }")
        for constraint in cell["constraints"]:
            if constraint["pin"] != pin:
                continue
            lines += ["            timing () {", f'                related_pin : "{constraint["related_pin"]}";',
                      f'                timing_type : "{constraint["kind"]}_rising";']
            lines += table(f"{constraint['edge']}_constraint", "vio_3_3_1", cell["constraint_ns"], cell["constraint_ns"],
                           constraint["values_ns"], 16)
            lines.append("            }")
        lines.append("        }")

    # Outputs
    for pin, function in cell["functions"].items():
        loads = cell["loads_pf"][pin]
        lines += [f'        pin ("{pin}") {{', '            direction : "output";', f'            function : "{function}";',
                  f"            max_capacitance : {number(loads[-1])};", f"            max_transition : {number(MAX_TRANSITION)};",
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
        related = sorted({arc["related_pin"] for arc in cell["arcs"] if arc["output"] == pin})
        if not related:
            raise KitCellError(f"{cell['cell']}/{pin}: no arc")
        for other in related:
            arcs = {arc["edge"]: arc for arc in cell["arcs"] if arc["output"] == pin and arc["related_pin"] == other}
            if set(arcs) != {"rise", "fall"}:
                raise KitCellError(f"{cell['cell']}: the arc {other} to {pin} lacks an edge")
            senses = {arc["sense"] for arc in arcs.values()}
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            lines += ["            timing () {", f'                related_pin : "{other}";']
            if arcs["rise"].get("timing_type"):
                lines.append(f'                timing_type : "{arcs["rise"]["timing_type"]}";')
            else:
                lines += ['                timing_type : "combinational";', f'                timing_sense : "{sense}";']
            for edge in ("rise", "fall"):
                lines += table(f"cell_{edge}", "del_1_7_7", slews, loads, arcs[edge]["delay_ns"], 16)
                lines += table(f"{edge}_transition", "del_1_7_7", slews, loads, arcs[edge]["transition_ns"], 16)
            lines.append("            }")
            lines += ["            internal_power () {", f'                related_pin : "{other}";']
            for edge in ("rise", "fall"):
                lines += table(f"{edge}_power", "power_outputs_1", slews, loads, output_energy(cell, arcs[edge]), 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def library_text(corner, cells, digest):
    name = library_name(corner.name)
    lines = [f"/* {name}.lib : written by char/kit_liberty.py from the runs of char/kit_cells.py */",
             f"/* characteriser sources sha256 {digest} */",
             f'library ("{name}") {{', '    technology ("cmos");', '    delay_model : "table_lookup";',
             '    time_unit : "1ns";', '    voltage_unit : "1V";', '    current_unit : "1mA";',
             '    leakage_power_unit : "1nW";', '    pulling_resistance_unit : "1kohm";',
             "    capacitive_load_unit (1, \"pf\");"]
    for pct, keys in ((50, ("input_threshold_pct", "output_threshold_pct")),
                      (20, ("slew_lower_threshold_pct",)), (80, ("slew_upper_threshold_pct",))):
        lines += [f"    {key}_{edge} : {pct};" for key in keys for edge in ("rise", "fall")]
    lines += ["    slew_derate_from_library : 1;", f"    nom_process : 1;",
              f"    nom_temperature : {number(corner.temp)};", f"    nom_voltage : {number(corner.vdd)};",
              f'    operating_conditions ("{corner.name}") {{', "        process : 1;",
              f"        temperature : {number(corner.temp)};", f"        voltage : {number(corner.vdd)};", "    }",
              f'    default_operating_conditions : "{corner.name}";']
    lines += [f'    voltage_map ("{supply}", {number(corner.vdd if supply in ("VPWR", "VPB") else 0)});'
              for supply in SUPPLIES]
    lines.append(f"    default_max_transition : {number(MAX_TRANSITION)};")
    lines += ['    lu_table_template ("del_1_7_7") {', '        variable_1 : "input_net_transition";',
              '        variable_2 : "total_output_net_capacitance";', '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
              '        index_2 ("1, 2, 3, 4, 5, 6, 7");', "    }",
              '    lu_table_template ("vio_3_3_1") {', '        variable_1 : "related_pin_transition";',
              '        variable_2 : "constrained_pin_transition";', '        index_1 ("1, 2, 3");',
              '        index_2 ("1, 2, 3");', "    }",
              '    power_lut_template ("power_outputs_1") {', '        variable_1 : "input_transition_time";',
              '        variable_2 : "total_output_net_capacitance";', '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
              '        index_2 ("1, 2, 3, 4, 5, 6, 7");', "    }",
              '    power_lut_template ("power_inputs_1") {', '        variable_1 : "input_transition_time";',
              '        index_1 ("1, 2, 3, 4, 5, 6, 7");', "    }"]
    for cell in cells:
        lines += ["", *cell_text(cell)]
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(corner_name, build=BUILD, out=OUT):
    corners, names = load_config()
    if corner_name not in corners:
        raise KitCellError(f"no corner {corner_name} in {CONFIG}")
    cells = []
    for name in names:
        path = Path(build) / corner_name / f"{name}.json"
        try:
            cell = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise KitCellError(f"{path}: {error}") from None
        if cell.get("corner") != corner_name or cell.get("cell") != name:
            raise KitCellError(f"{path}: holds {cell.get('cell')} at {cell.get('corner')}")
        cells.append(cell)
    target = Path(out) / f"{library_name(corner_name)}.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(library_text(corners[corner_name], cells, source_hash()))
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Liberty of the kit cells at one corner.")
    parser.add_argument("corner")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        print(f"wrote {write(args.corner, out=args.out)}")
    except KitCellError as error:
        sys.exit(f"kit_liberty: {error}")


if __name__ == "__main__":
    main()
