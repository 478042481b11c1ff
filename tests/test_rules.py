#==============================================================================
# test_rules.py : rule table loader
#==============================================================================

import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from draw import AREAS, RULES, RuleError, load_rules


def table(tmp_path, start, line):
    """A copy of the real rule table with the one line that begins with start replaced."""
    lines = RULES.read_text().splitlines()
    hits = [n for n, text in enumerate(lines) if text.startswith(start)]
    assert len(hits) == 1, f"{start!r} begins {len(hits)} lines of the rule table"
    lines[hits[0]] = line
    path = tmp_path / "rules.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def poly_space(value):
    return f'poly_space = {{ value = {value}, rule = "poly.2" }}'


def nwell(layer):
    return f'nwell = {{ gds = [{layer}, 20], rule = "nwell.drawing" }}'


#------------------------------------------------------------------------------
# Real table
#------------------------------------------------------------------------------

def test_real_table_loads_in_nm():
    rules = load_rules()
    assert rules.poly_space == 210
    assert rules.nsdm_bottom == -190
    assert rules.layer["nwell"] == (64, 20)

    source = tomllib.loads(RULES.read_text())
    for section in ("rule", "template"):
        for name, entry in source[section].items():
            loaded = getattr(rules, section)[name]
            if name in AREAS:
                assert loaded == entry["value"], name
            else:
                assert type(loaded) is int and loaded == round(entry["value"] * 1000), name


#------------------------------------------------------------------------------
# Broken tables
#------------------------------------------------------------------------------

def test_missing_entry_fails(tmp_path):
    with pytest.raises(RuleError, match=r"entry rule\.poly_space is missing"):
        load_rules(table(tmp_path, "poly_space ", ""))


def test_missing_section_fails(tmp_path):
    with pytest.raises(RuleError, match=r"section \[template\] is missing"):
        load_rules(table(tmp_path, "[template]", ""))


@pytest.mark.parametrize("value", ['"0.21"', "nan", "inf"])
def test_garbled_value_fails(tmp_path, value):
    with pytest.raises(RuleError, match="value must be a number"):
        load_rules(table(tmp_path, "poly_space ", poly_space(value)))


def test_syntax_error_fails(tmp_path):
    with pytest.raises(RuleError, match="not readable as TOML"):
        load_rules(table(tmp_path, "poly_space ", 'poly_space = { value = 0.21, rule = "poly.2"'))


@pytest.mark.parametrize("line", [
    "poly_space = { value = 0.21 }",
    'poly_space = { value = 0.21, rule = "" }',
    'poly_space = { value = 0.21, rule = "  " }',
])
def test_entry_without_rule_name_fails(tmp_path, line):
    with pytest.raises(RuleError, match=r"poly_space must name the kit rule"):
        load_rules(table(tmp_path, "poly_space ", line))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="no such rule table"):
        load_rules(tmp_path / "absent.toml")


#------------------------------------------------------------------------------
# Limits
#------------------------------------------------------------------------------

@pytest.mark.parametrize("value, error", [
    ("0",      "must be above zero"),
    ("-0.005", "must be above zero"),
    ("10.005", "is beyond 10 um"),
    ("0.172",  "is off the 0.005 um grid"),
])
def test_value_past_limit_fails(tmp_path, value, error):
    with pytest.raises(RuleError, match=error):
        load_rules(table(tmp_path, "poly_space ", poly_space(value)))


@pytest.mark.parametrize("value, nm", [
    ("0.005", 5),
    ("10.0",  10000),
    ("0.170", 170),
])
def test_value_at_limit_passes(tmp_path, value, nm):
    assert load_rules(table(tmp_path, "poly_space ", poly_space(value))).poly_space == nm


def grid(value):
    return f'grid           = {{ value = {value}, rule = "x.1b manufacturing grid" }}'


@pytest.mark.parametrize("value", ["0", "-0.005"])
def test_grid_at_or_below_zero_fails(tmp_path, value):
    with pytest.raises(RuleError, match=r"template\.grid = -?0(\.005)? must be above zero"):
        load_rules(table(tmp_path, "grid ", grid(value)))


def test_finest_grid_passes(tmp_path):
    assert load_rules(table(tmp_path, "grid ", grid("0.001"))).grid == 1


def test_gds_layer_past_limit_fails(tmp_path):
    with pytest.raises(RuleError, match="each 0 to 255"):
        load_rules(table(tmp_path, "nwell ", nwell(256)))


def test_gds_layer_at_limit_passes(tmp_path):
    assert load_rules(table(tmp_path, "nwell ", nwell(255))).layer["nwell"] == (255, 20)


#------------------------------------------------------------------------------
# Halves on the grid
#------------------------------------------------------------------------------

@pytest.mark.parametrize("size, half, edges", [
    (150, 75, (-75, 75)),
    (145, 75, (-70, 75)),
    (155, 80, (-75, 80)),
    (170, 85, (-85, 85)),
])
def test_halves_stay_on_the_grid(size, half, edges):
    rules = load_rules()
    assert rules.half(size) == half
    assert rules.edges(0, size) == edges
    assert rules.edges(1000, size) == (1000 + edges[0], 1000 + edges[1])


#------------------------------------------------------------------------------
# Every entry drives the drawing
#------------------------------------------------------------------------------

def test_every_entry_is_read_by_the_drawing_code():
    code = "".join((ROOT / "layout" / name).read_text() for name in ("draw.py", "dcvsl.py"))
    listed = code[code.index("REQUIRED = {"):code.index("AREAS = ")]
    code = code.replace(listed, "")
    source = tomllib.loads(RULES.read_text())
    unread = [name for section in ("rule", "template") for name in source[section]
              if not re.search(rf"\.{name}\b", code)]
    unread += [name for name in source["layer"] if f'"{name}"' not in code and f'"{name.split("_")[0]}' not in code]
    assert not unread, f"entries that no drawing code reads: {unread}"
