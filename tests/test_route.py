#==============================================================================
# test_route.py : li1 and poly router
#==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from route import Problem, Rect, RouteError, Router, Shape, bridge_rect, fill_options

HALF = 85
SPACE = 170


def grid(xs, ys, blocked=()):
    """li nodes and edges of a small grid, with the nodes in blocked left out."""
    shapes, links, nodes = [], [], {}
    for x in xs:
        for y in ys:
            if (x, y) in blocked:
                continue
            nodes[(x, y)] = Shape(("li", x, y), {"li": Rect(x - HALF, y - HALF, x + HALF, y + HALF)})
            shapes.append(nodes[(x, y)])
    for (x, y), node in nodes.items():
        for other in ((x + 340, y), (x, y + 340)):
            if other in nodes:
                key = ("edge", x, y) + other
                shapes.append(Shape(key, {"li": node.rects["li"].union(nodes[other].rects["li"])}))
                links += [(node.key, key), (key, nodes[other].key)]
    return shapes, links


def problem(shapes, links, groups):
    return Problem(shapes, links, {"li": SPACE}, {"li": 2 * HALF}, groups)


#------------------------------------------------------------------------------
# Geometry
#------------------------------------------------------------------------------

def test_gap_is_the_same_both_ways():
    a, b = Rect(0, 0, 100, 100), Rect(300, 250, 400, 400)
    assert a.gap(b) == b.gap(a) == 200


def test_touching_rectangles_have_no_gap():
    assert Rect(0, 0, 100, 100).gap(Rect(100, 0, 200, 100)) == 0


def test_bridge_fills_a_facing_gap():
    assert bridge_rect(Rect(0, 0, 170, 500), Rect(240, 0, 410, 500), 170) == Rect(170, 0, 240, 500)


def test_bridge_refuses_a_sliver():
    assert bridge_rect(Rect(0, 0, 170, 500), Rect(240, 450, 410, 900), 170) is None


def test_corner_pair_gets_l_shaped_fills():
    a, b = Rect(0, 0, 170, 170), Rect(240, 240, 410, 410)
    options = fill_options(a, b, 170)
    assert options
    for option in options:
        assert any(rect.touches(a) for rect in option) and any(rect.touches(b) for rect in option)


#------------------------------------------------------------------------------
# Routing
#------------------------------------------------------------------------------

def test_two_nets_route_apart():
    shapes, links = grid([170, 510, 850, 1190], [170, 510, 850])
    routed, _ = Router(problem(shapes, links, {
        "a": [[("li", 170, 170)], [("li", 1190, 170)]],
        "b": [[("li", 170, 850)], [("li", 1190, 850)]],
    })).route()
    assert ("li", 170, 170) in routed["a"] and ("li", 1190, 850) in routed["b"]
    assert not set(routed["a"]) & set(routed["b"])


def test_crossing_nets_on_one_layer_fail():
    # a runs left to right and b top to bottom through the only middle node
    shapes, links = grid([170, 510, 850], [170, 510, 850], blocked={(170, 170), (850, 170), (170, 850), (850, 850)})
    with pytest.raises(RouteError):
        Router(problem(shapes, links, {
            "a": [[("li", 170, 510)], [("li", 850, 510)]],
            "b": [[("li", 510, 170)], [("li", 510, 850)]],
        })).route(rounds=10)


def test_fixed_shape_of_another_net_is_never_used():
    shapes, links = grid([170, 510, 850], [170])
    shapes.append(Shape(("pad",), {"li": Rect(425, 300, 595, 500)}, fixed="b"))
    router = Router(problem(shapes, links, {"a": [[("li", 170, 170)], [("li", 850, 170)]]}))
    with pytest.raises(RouteError, match="no path"):
        router.route()


def test_repeated_keys_fail():
    shapes, links = grid([170], [170])
    with pytest.raises(RouteError, match="share a key"):
        Router(problem(shapes + shapes[:1], links, {}))


def test_empty_terminal_group_fails():
    shapes, links = grid([170, 510], [170])
    with pytest.raises(RouteError, match="a: a terminal group holds no shape"):
        Router(problem(shapes, links, {"a": [[("li", 170, 170)], []]}))
