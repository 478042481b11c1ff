#==============================================================================
# test_rule_probe.py : one cell drawn under a changed rule table
#==============================================================================

import importlib.util
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from dcvsl import LayoutError, build
from draw import RULES, RuleError

NAME = "oprix_dcvsl__d2s_1"
CDL = ROOT / "cells" / "d2s" / f"{NAME}.cdl"

LI      = (67, 20)
LI_PIN  = (67, 16)
POLY    = (66, 20)
MET1    = (68, 20)
HEIGHT  = 2720
RAIL    = 240


def committed_order():
    spec = importlib.util.spec_from_file_location("d2s_layout", ROOT / "cells" / "d2s" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.ORDERS[NAME]


def changed(tmp_path, name, value):
    """A copy of the rule table with the value of one entry replaced."""
    lines = RULES.read_text().splitlines()
    hits = [n for n, text in enumerate(lines) if re.match(rf"{name}\s*=", text)]
    assert len(hits) == 1, f"{name} begins {len(hits)} lines of the rule table"
    lines[hits[0]] = re.sub(r"value\s*=\s*[-0-9.]+", f"value = {value}", lines[hits[0]])
    path = tmp_path / "rules.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def drawn(tmp_path, name, value, slack=0):
    order = committed_order() | ({"slack": slack} if slack else {})
    build(NAME, CDL, tmp_path / f"{NAME}.gds", order, rules=changed(tmp_path, name, value))
    layout = db.Layout()
    layout.read(str(tmp_path / f"{NAME}.gds"))
    return layout


def region(layout, layer):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def straps(layout):
    rails = db.Region(db.Box(-RAIL, -RAIL, 100000, RAIL)) + db.Region(db.Box(-RAIL, HEIGHT - RAIL, 100000, HEIGHT + RAIL))
    return region(layout, MET1) - rails


#------------------------------------------------------------------------------
# Widths of an odd number of grid steps
#------------------------------------------------------------------------------

# At li_width 0.165 the committed order routes only with 150 nm of slack, which build
# reaches after about 30 s of failed rounds, so the case starts there.
@pytest.mark.parametrize("name, value, layer, nm, slack", [
    ("met1_width", 0.135, MET1, 135, 0),
    ("poly_width", 0.145, POLY, 145, 0),
    ("li_width",   0.165, LI,   165, 150),
])
def test_odd_width_draws_at_least_as_wide(tmp_path, name, value, layer, nm, slack):
    layout = drawn(tmp_path, name, value, slack)
    shapes = region(layout, layer)
    assert not shapes.is_empty()
    assert shapes.width_check(nm).is_empty(), f"{name}: a shape narrower than {nm} nm"
    if layer == MET1:
        assert not straps(layout).is_empty(), "the committed d2s order no longer draws its met1 straps"


#------------------------------------------------------------------------------
# Template entries
#------------------------------------------------------------------------------

def test_pin_tracks_follow_a_moved_track_offset(tmp_path):
    layout = drawn(tmp_path, "track_y_offset", 0.165)
    pins = list(region(layout, LI_PIN).each())
    assert pins
    for pin in pins:
        y = pin.bbox().center().y
        assert (y - 165) % 340 == 0, f"pin at y = {y} is off the moved met1 tracks"


@pytest.mark.parametrize("value", [0, -0.005])
def test_grid_at_or_below_zero_names_the_entry(tmp_path, value):
    with pytest.raises(RuleError, match=r"template\.grid = -?0(\.005)? must be above zero"):
        build(NAME, CDL, tmp_path / f"{NAME}.gds", committed_order(), rules=changed(tmp_path, "grid", value))


def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(RuleError, match="no such rule table"):
        build(NAME, CDL, tmp_path / f"{NAME}.gds", committed_order(), rules=tmp_path / "absent.toml")


@pytest.mark.parametrize("name, value", [
    ("row_height",   2.715),
    ("gate_licon_y", 1.07),
    ("gate_length",  0.145),
])
def test_entry_that_cannot_be_drawn_names_itself(tmp_path, name, value):
    with pytest.raises(LayoutError, match=name):
        build(NAME, CDL, tmp_path / f"{NAME}.gds", committed_order(), rules=changed(tmp_path, name, value))
    assert not (tmp_path / f"{NAME}.gds").exists()
