#==============================================================================
# test_access.py : li1 pin access points and met1 obstructions
#==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
TOOL = ROOT / "layout" / "access.py"
sys.path.insert(0, str(ROOT / "layout"))
from access import AccessError, access_points, obstruction_area, parse_macros, read_macro
from kit import kit_file

LANDING = CASES / "access_landing.lef"
BROKEN  = CASES / "access_broken.lef"
OUR_LEFS = sorted(ROOT.glob("lef/oprix_dcvsl__*.lef"))


def counts(path, name):
    return {pin: len(points) for pin, points in access_points(read_macro(path, name)).items()}


def run(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True)


#------------------------------------------------------------------------------
# Landing on the grid
#------------------------------------------------------------------------------

def test_exact_landing_is_one_point():
    assert access_points(read_macro(LANDING, "access_exact")) == {"A": [(230, 1190)]}


@pytest.mark.parametrize("name", ["access_off_x", "access_off_y"])
def test_landing_five_nm_off_grid_is_none(name):
    assert counts(LANDING, name) == {"A": 0}


def test_pin_without_grid_point_is_none():
    assert counts(LANDING, "access_none") == {"A": 0}


def test_landing_across_two_ports_counts():
    assert counts(LANDING, "access_halves") == {"A": 1}


def test_point_beyond_size_is_not_counted():
    assert counts(LANDING, "access_outside") == {"A": 0}


def test_origin_moves_the_shapes():
    assert counts(LANDING, "access_origin") == {"A": 1}


def test_pin_without_use_is_signal_unless_rail():
    assert counts(LANDING, "access_no_use") == {"A": 1}


def test_polygon_pin():
    assert counts(CASES / "access_polygon.lef", "access_ell") == {"A": 6, "B": 1}


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_each_pin_counted_alone(order):
    assert counts(CASES / f"access_pins_{order}.lef", "access_pair") == {"A": 1, "B": 5}


#------------------------------------------------------------------------------
# Obstructions
#------------------------------------------------------------------------------

@pytest.mark.parametrize("name, area", [
    ("access_obs_met1", 0.414),
    ("access_obs_li1", 0.0),
    ("access_obs_overlap", 1.3),
    ("access_exact", 0.0),
])
def test_met1_obstruction_area(name, area):
    path = LANDING if name == "access_exact" else CASES / "access_obs.lef"
    assert obstruction_area(read_macro(path, name)) == pytest.approx(area, abs=1e-9)


#------------------------------------------------------------------------------
# Unreadable input
#------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("access_garbled_rect", r"access_broken.lef:12: cannot read '0.3l5' as a coordinate"),
    ("access_short_rect", r"access_broken.lef:23: garbled RECT in PIN A"),
    ("access_open_rect", r"RECT has no ';' before END"),
    ("access_garbled_polygon", r"garbled POLYGON in PIN A"),
    ("access_no_li1", r"PIN A of MACRO access_no_li1 has no li1 shape"),
    ("access_no_size", r"MACRO access_no_size has no SIZE"),
])
def test_broken_macro_fails(name, message):
    with pytest.raises(AccessError, match=message):
        access_points(read_macro(BROKEN, name))
    result = run(BROKEN, name)
    assert result.returncode == 2
    assert result.stderr.startswith("access: ") and len(result.stderr.splitlines()) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(AccessError, match="no such LEF file"):
        read_macro(tmp_path / "none.lef", "access_exact")
    assert run(tmp_path / "none.lef").returncode == 2


def test_missing_macro_fails():
    with pytest.raises(AccessError, match="no MACRO access_absent"):
        read_macro(LANDING, "access_absent")
    result = run(LANDING, "access_exact", "access_absent")
    assert result.returncode == 2
    assert "no MACRO access_absent" in result.stderr


def test_file_without_macro_fails():
    with pytest.raises(AccessError, match="no MACRO"):
        parse_macros("VERSION 5.7 ;\nEND LIBRARY\n", source="case")


def test_macro_read_twice_fails():
    text = LANDING.read_text()
    with pytest.raises(AccessError, match="MACRO access_exact appears twice"):
        parse_macros(text + text, ["access_exact"], "case")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def test_command_line_exact_passes():
    result = run(LANDING, "access_exact")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["access_exact A 1", "access_exact OBS met1 0.0000 um2"]


def test_command_line_off_grid_names_the_pin():
    result = run(LANDING, "access_exact", "access_off_x")
    assert result.returncode == 1
    assert "access_off_x A 0" in result.stdout.splitlines()
    assert result.stderr.splitlines() == ["access: access_off_x pin A has no access point"]


#------------------------------------------------------------------------------
# Kit and library
#------------------------------------------------------------------------------

def test_kit_pins_have_access():
    path = kit_file("techlef").parents[1] / "lef" / "sky130_fd_sc_hd.lef"
    macros = parse_macros(path.read_text(), ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__and2_1"], str(path))
    found = {name: {pin: len(points) for pin, points in access_points(macro).items()} for name, macro in macros.items()}
    assert {name: sorted(pins) for name, pins in found.items()} == {
        "sky130_fd_sc_hd__nand2_1": ["A", "B", "Y"], "sky130_fd_sc_hd__and2_1": ["A", "B", "X"]}
    assert all(count >= 1 for pins in found.values() for count in pins.values()), found


def test_library_lefs_present():
    assert len(OUR_LEFS) >= 4


@pytest.mark.parametrize("path", OUR_LEFS, ids=lambda path: path.stem)
def test_library_pins_have_access(path):
    macro = read_macro(path, path.stem)
    found = {pin: len(points) for pin, points in access_points(macro).items()}
    assert found and all(found.values()), f"pins without an access point: {found}"


# A listed miss (signoff/pending, brief:layout:met1): the router still closes the
# cross-coupling of every cell with met1 straps, which the LEF lists as obstructions.
@pytest.mark.xfail(strict=True, reason="listed miss: met1 straps in every cell")
@pytest.mark.parametrize("path", OUR_LEFS, ids=lambda path: path.stem)
def test_library_has_no_met1_obstruction(path):
    macro = read_macro(path, path.stem)
    assert obstruction_area(macro) == 0, f"met1 OBS of {obstruction_area(macro):.4f} um2"
