#==============================================================================
# test_models.py : Verilog models against the Liberty tables
#==============================================================================

import re
import sys
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
from logic import load_library
from register import load_registers
from verilog import ModelError, delays, limits, model, register_model

MODELS    = sorted((ROOT / "verilog").glob("*.v"))
LIBERTY   = sorted((ROOT / "lib").glob("oprix_dcvsl__*.lib"))
SPECIFY   = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([-0-9.]+), ([-0-9.]+)\);$", re.M)
EDGE_PATH = re.compile(r"^\s*\(posedge (\w+) => \((\w+) [-+]: \w+\)\) = \(([-0-9.]+), ([-0-9.]+)\);$", re.M)
CHECKS    = re.compile(r"^\s*\$(setuphold|setup|hold)\(([^;]*)\);$", re.M)
INITIAL   = re.compile(r"^\s*initial stored = 1'b([01]);$", re.M)
ASSIGN    = re.compile(r"^\s*assign (\w+) = (.*);$", re.M)
ROUNDING  = 0.5e-4      # specify delays are written to four decimals
AND2      = "oprix_dcvsl__and2_1"
SLOW      = ROOT / "lib" / "oprix_dcvsl__ss_125C_1v60.lib"
SMALL     = """\
library ("small") {
    cell ("small_cell") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.2, 0.3, 0.9", \\
                            "0.25, 0.35, 0.95", \\
                            "0.6, 0.7, 1.3");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.4, 0.5, 1.1", \\
                            "0.45, 0.55, 1.15", \\
                            "0.8, 0.9, 1.5");
                }
            }
        }
    }
}
"""


#------------------------------------------------------------------------------
# Reading the views
#------------------------------------------------------------------------------

def unquoted(value):
    return str(value).strip('"')


def specify_lines(path):
    text = path.read_text()
    return [(related, output, float(rise), float(fall))
            for related, output, rise, fall in SPECIFY.findall(text) + EDGE_PATH.findall(text)]


def timing_checks(path):
    """{"setup": ns, "hold": ns} of the model's timing checks."""
    found = {}
    for kind, arguments in CHECKS.findall(path.read_text()):
        values = [float(word) for word in arguments.split(",") if re.fullmatch(r"\s*-?[0-9.]+\s*", word)]
        for name, number in zip(["setup", "hold"] if kind == "setuphold" else [kind], values):
            assert name not in found, f"{path.name} gives the {name} twice"
            found[name] = number
    return found


def constraint_tables(path, cell):
    """{"setup": every value, "hold": every value} of the setup_rising and hold_rising groups of the cell."""
    library = parse_liberty(path.read_text())
    found = {}
    for group in library.get_groups("cell"):
        if unquoted(group.args[0]) != cell:
            continue
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind = unquoted(timing["timing_type"] or "")
                if kind in ("setup_rising", "hold_rising"):
                    for name in ("rise_constraint", "fall_constraint"):
                        rows = timing.get_groups(name)[0]["values"]
                        found.setdefault(kind.removesuffix("_rising"), []).extend(
                            float(value) for row in rows for value in unquoted(row).split(","))
    return found


def liberty_tables(path, cell):
    """{(related pin, output pin): {table name: every value}} of every delay group of the cell."""
    library = parse_liberty(path.read_text())
    found = [group for group in library.get_groups("cell") if unquoted(group.args[0]) == cell]
    assert len(found) == 1, f"{path.name} holds {len(found)} cells {cell}"
    groups = {}
    count = 0
    for pin in found[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if unquoted(timing["timing_type"] or "").startswith(("setup", "hold")):
                continue
            count += 1
            tables = {}
            for name in ("cell_rise", "cell_fall"):
                rows = timing.get_groups(name)[0]["values"]
                rows = rows if isinstance(rows, list) else [rows]
                tables[name] = [float(value) for row in rows for value in unquoted(row).split(",")]
            groups[unquoted(timing["related_pin"]), unquoted(pin.args[0])] = tables
    return groups, count


def test_views_are_committed():
    assert len(MODELS) >= 2 and len(LIBERTY) >= 2
    assert {path.stem for path in MODELS} == set(load_library()) | set(load_registers())


#------------------------------------------------------------------------------
# Committed models
#------------------------------------------------------------------------------

@pytest.mark.parametrize("liberty", LIBERTY, ids=lambda path: path.stem)
@pytest.mark.parametrize("verilog", MODELS, ids=lambda path: path.stem)
def test_specify_delays_within_liberty_tables(verilog, liberty):
    groups, count = liberty_tables(liberty, verilog.stem)
    lines = specify_lines(verilog)
    assert len(lines) == count

    for related, output, rise, fall in lines:
        assert (related, output) in groups, f"{liberty.name} has no arc {related} to {output}"
        for delay, name in ((rise, "cell_rise"), (fall, "cell_fall")):
            table = groups[related, output][name]
            assert min(table) - ROUNDING <= delay <= max(table) + ROUNDING, \
                f"{related} => {output} {name} {delay} lies outside {min(table)}..{max(table)} of {liberty.name}"


@pytest.mark.parametrize("liberty", LIBERTY, ids=lambda path: path.stem)
@pytest.mark.parametrize("cell", sorted(load_registers()))
def test_setup_and_hold_within_liberty_tables(cell, liberty):
    verilog = ROOT / "verilog" / f"{cell}.v"
    assert verilog.is_file(), f"no committed model {verilog.name}; run make views"
    checks, tables = timing_checks(verilog), constraint_tables(liberty, cell)
    assert sorted(checks) == ["hold", "setup"] and sorted(tables) == ["hold", "setup"]
    for kind, value in checks.items():
        assert min(tables[kind]) - ROUNDING <= value <= max(tables[kind]) + ROUNDING, \
            f"the {kind} {value} of {verilog.name} lies outside {min(tables[kind])}..{max(tables[kind])} of {liberty.name}"


# Sign-off starts the cell with the nets it names at power-up, which Liberty takes as state 0.
@pytest.mark.parametrize("cell", sorted(load_registers()))
def test_model_starts_as_signoff_powers_up(cell):
    config = tomllib.loads((ROOT / "signoff" / "oprix.toml").read_text())
    start = next(entry["start"] for entry in config["cell"] if entry["name"] == cell)
    flop = load_registers()[cell]
    assert start in ({flop.output_n: "vdd"}, {flop.output: "0"}, {flop.output_n: "vdd", flop.output: "0"})
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    assert INITIAL.findall(text) == ["0"]


@pytest.mark.parametrize("verilog", [path for path in MODELS if path.stem in load_library()], ids=lambda path: path.stem)
def test_assign_names_both_rails(verilog):
    logic = load_library()[verilog.stem]
    assigns = ASSIGN.findall(verilog.read_text())
    assert sorted(output for output, _ in assigns) == sorted(logic.outputs)

    for output, expression in assigns:
        names = set(re.findall(r"\w+", expression))
        for pin in logic.inputs:
            assert {pin, pin + "_N"} <= names, f"{verilog.name}: {output} does not name both rails of {pin}"


#------------------------------------------------------------------------------
# delays and model
#------------------------------------------------------------------------------

def test_delays_of_missing_file_fail(tmp_path):
    with pytest.raises(ModelError, match="no Liberty file"):
        delays(tmp_path / "absent.lib", AND2)


def test_delays_of_unknown_cell_fail():
    with pytest.raises(ModelError, match="no cell oprix_dcvsl__nand9_1"):
        delays(SLOW, "oprix_dcvsl__nand9_1")


def test_model_without_arc_fails():
    arcs = delays(SLOW, AND2)
    del arcs["B_N", "X_N"]
    with pytest.raises(ModelError, match=f"{AND2}: Liberty has no arc from B_N to X_N"):
        model(AND2, load_library()[AND2], arcs)


def test_delays_take_smallest_slew_and_load(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL)
    assert delays(path, "small_cell") == {("A", "X"): (0.2, 0.4)}


#------------------------------------------------------------------------------
# Flip-flop model
#------------------------------------------------------------------------------

FLOP = """\
library ("small") {
    cell ("small_flop") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    values ("@SR@, 0.2, 0.3", "0.2, 0.2, 0.3", "0.3, 0.3, 0.4");
                }
                fall_constraint ("vio_3_3_1") {
                    values ("@SF@, 0.2, 0.3", "0.2, 0.2, 0.3", "0.3, 0.3, 0.4");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    values ("@HR@, 0.1, 0.2", "0.1, 0.1, 0.2", "0.2, 0.2, 0.3");
                }
                fall_constraint ("vio_3_3_1") {
                    values ("@HF@, 0.1, 0.2", "0.1, 0.1, 0.2", "0.2, 0.2, 0.3");
                }
            }
        }
    }
}
"""
SAFF = load_registers()["oprix_dcvsl__saff_1"]
ARCS = {("CLK", "Q"): (0.12, 0.19), ("CLK", "Q_N"): (0.13, 0.18)}


def small_flop(tmp_path, setup, hold):
    path = tmp_path / "flop.lib"
    text = FLOP
    for key, value in zip(("@SR@", "@SF@", "@HR@", "@HF@"), (*setup, *hold)):
        text = text.replace(key, str(value))
    path.write_text(text)
    return path


@pytest.mark.parametrize("setup, hold", [((0.05, 0.03), (0.02, 0.04)), ((0.03, 0.05), (0.04, 0.02))])
def test_limits_take_the_larger_data_edge_in_either_order(tmp_path, setup, hold):
    assert limits(small_flop(tmp_path, setup, hold), "small_flop", "D", "CLK") == {"setup": 0.05, "hold": 0.04}


def test_limits_without_hold_fail(tmp_path):
    path = small_flop(tmp_path, (0.05, 0.03), (0.02, 0.04))
    path.write_text(path.read_text().replace("hold_rising", "hold_falling"))
    with pytest.raises(ModelError, match="no hold_rising group"):
        limits(path, "small_flop", "D", "CLK")


@pytest.mark.parametrize("setup, hold, uses", [(0.0, 0.0, "$setup("), (0.0, -0.0001, "$setuphold("),
                                               (-0.0001, 0.0, "$setuphold(")])
def test_negative_limit_takes_setuphold(setup, hold, uses):
    text = register_model(SAFF, ARCS, {"setup": setup, "hold": hold})
    assert uses in text
    assert ("$setuphold(" in text) != ("$hold(" in text)


def test_register_model_delays_and_start():
    text = register_model(SAFF, ARCS, {"setup": 0.05, "hold": 0.04})
    assert "(posedge CLK => (Q +: D)) = (0.1200, 0.1900);" in text
    assert "(posedge CLK => (Q_N -: D)) = (0.1300, 0.1800);" in text
    assert "initial stored = 1'b0;" in text and "assign Q_N = ~stored;" in text


def test_register_model_without_arc_fails():
    with pytest.raises(ModelError, match="no arc from CLK to Q_N"):
        register_model(SAFF, {("CLK", "Q"): (0.12, 0.19)}, {"setup": 0.05, "hold": 0.04})
