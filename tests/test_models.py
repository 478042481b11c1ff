#==============================================================================
# test_models.py : Verilog models against the Liberty tables
#==============================================================================

import re
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
from logic import load_library
from verilog import ModelError, delays, model

MODELS    = sorted((ROOT / "verilog").glob("*.v"))
LIBERTY   = sorted((ROOT / "lib").glob("oprix_dcvsl__*.lib"))
SPECIFY   = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([-0-9.]+), ([-0-9.]+)\);$", re.M)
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
    return [(related, output, float(rise), float(fall))
            for related, output, rise, fall in SPECIFY.findall(path.read_text())]


def liberty_tables(path, cell):
    """{(related pin, output pin): {table name: every value}} of every timing group of the cell."""
    library = parse_liberty(path.read_text())
    found = [group for group in library.get_groups("cell") if unquoted(group.args[0]) == cell]
    assert len(found) == 1, f"{path.name} holds {len(found)} cells {cell}"
    groups = {}
    count = 0
    for pin in found[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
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


@pytest.mark.parametrize("verilog", MODELS, ids=lambda path: path.stem)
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
