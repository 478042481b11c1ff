#==============================================================================
# test_met1.py : cells routed with and without met1 straps
#==============================================================================

import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from dcvsl import Frame, LayoutError, build, read_cdl, routing_problem, solve
from draw import load_rules
from place import candidates, fingers_of
from search import main as search_main

NAME = "oprix_dcvsl__d2s_1"
CDL = ROOT / "cells" / "d2s" / f"{NAME}.cdl"

MET1    = (68, 20)
HEIGHT  = 2720
RAIL    = 240

# Printed by layout/search.py --no-met1 --slack 200 --tries 80 on the d2s CDL
MET1_FREE = {
    "n": ["NAN~", None, "|", "NX", None, "NA~"],
    "p": [None, "PF", "PX.0~", "PX.1", "PC~"],
    "slack": 200,
    "met1": False,
}


def committed_order():
    spec = importlib.util.spec_from_file_location("d2s_layout", ROOT / "cells" / "d2s" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.ORDERS[NAME]


def problem(order, met1):
    frame = Frame(load_rules())
    ports, devices = read_cdl(CDL)
    preferred = {row: order[row] for row in "np"}
    placement = next(candidates(fingers_of(devices), frame.split_max, preferred))
    plan = solve(placement, frame, ports, order.get("slack", 0))
    return routing_problem(plan, frame, met1)[0]


def straps(tmp_path, order):
    build(NAME, CDL, tmp_path / f"{NAME}.gds", order)
    layout = db.Layout()
    layout.read(str(tmp_path / f"{NAME}.gds"))
    met1 = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*MET1))).merged()
    rails = db.Region(db.Box(-RAIL, -RAIL, 100000, RAIL)) + db.Region(db.Box(-RAIL, HEIGHT - RAIL, 100000, HEIGHT + RAIL))
    assert not (met1 & rails).is_empty(), "no met1 rails"
    return met1 - rails


#------------------------------------------------------------------------------
# Routing problem
#------------------------------------------------------------------------------

def test_met1_free_problem_offers_no_met1_but_rails_and_landings():
    # Via landings of the pins keep their met1 room, which is never drawn
    offered = [shape for shape in problem(committed_order(), met1=False).shapes
               if "met1" in shape.rects or "mcon" in shape.rects]
    assert {shape.key[0] for shape in offered} == {"rail", "access"}
    assert all(shape.fixed for shape in offered if shape.key[0] == "rail")
    assert all(shape.leaf and "mcon" not in shape.rects for shape in offered if shape.key[0] == "access")


def test_default_problem_offers_met1():
    kinds = {shape.key[0] for shape in problem(committed_order(), met1=True).shapes
             if "met1" in shape.rects or "mcon" in shape.rects}
    assert {"met1", "mcon", "rail", "access"} <= kinds


#------------------------------------------------------------------------------
# Drawn cells
#------------------------------------------------------------------------------

def test_met1_free_order_draws_no_strap(tmp_path):
    assert straps(tmp_path, MET1_FREE).is_empty()


def test_committed_order_keeps_its_straps(tmp_path):
    assert not straps(tmp_path, committed_order()).is_empty()


@pytest.mark.parametrize("value", ["no", 0, None])
def test_garbled_met1_setting_fails(tmp_path, value):
    with pytest.raises(LayoutError, match="met1 must be true or false"):
        build(NAME, CDL, tmp_path / f"{NAME}.gds", {**committed_order(), "met1": value})
    assert not (tmp_path / f"{NAME}.gds").exists()


#------------------------------------------------------------------------------
# Search options
#------------------------------------------------------------------------------

@pytest.mark.parametrize("argument", [["--tries", "0"], ["--jobs", "0"], ["--slack", "-5"], ["--no-met1", "--tries", "x"]])
def test_search_refuses_an_option_past_its_limit(argument):
    with pytest.raises(SystemExit) as stop:
        search_main([str(CDL)] + argument)
    assert stop.value.code == 2


#------------------------------------------------------------------------------
# Router patience
#------------------------------------------------------------------------------

@pytest.mark.parametrize("value", [{"rounds": 1.5}, {"stall": 0}, {"growth": 1.0}, {"growth": True}, {"pace": 2},
                                   [150, 25, 1.2], "slow"])
def test_garbled_patience_fails(tmp_path, value):
    with pytest.raises(LayoutError, match="patience"):
        build(NAME, CDL, tmp_path / f"{NAME}.gds", {**committed_order(), "patience": value})


def test_patience_at_the_defaults_draws_the_same_cell(tmp_path):
    # make gds drew the committed order with the router's defaults
    import route
    build(NAME, CDL, tmp_path / "patient.gds", {**committed_order(), "patience": {
        "rounds": route.ROUNDS, "stall": route.STALL, "growth": route.GROWTH}})
    layouts = [db.Layout(), db.Layout()]
    layouts[0].read(str(ROOT / "build" / "gds" / f"{NAME}.gds"))
    layouts[1].read(str(tmp_path / "patient.gds"))
    assert db.LayoutDiff().compare(*layouts, db.LayoutDiff.Silent)


def test_too_little_patience_fails_to_route():
    from dcvsl import route
    from route import RouteError
    order = dict(committed_order())
    slack = order.pop("slack", 0)
    frame = Frame(load_rules())
    ports, devices = read_cdl(CDL)
    plan = solve(next(candidates(fingers_of(devices), frame.split_max, order)), frame, ports, slack)
    with pytest.raises(RouteError, match="did not settle in 1 rounds"):
        route(plan, frame, patience={"rounds": 1, "stall": 1})
