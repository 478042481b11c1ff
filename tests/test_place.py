#==============================================================================
# test_place.py : column placer
#==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from dcvsl import Device
from place import (Column, Placement, PlaceError, Step, _signature, candidates, check_order, fingers_of, order_of,
                   reachable, trail_covers)

SPLIT_MAX = 495


def device(name, drain, gate, source, kind="n", width=650, fingers=1):
    model = f"sky130_fd_pr__{kind}fet_01v8"
    return Device(name, drain, gate, source, model, width, fingers)


def and2():
    devices = [
        device("NA", "fn", "A", "mid"), device("NB", "mid", "B", "VGND"),
        device("NAN", "cn", "A_N", "VGND", width=420), device("NBN", "cn", "B_N", "VGND", width=420),
        device("NX", "X", "fn", "VGND"), device("NXN", "X_N", "cn", "VGND"),
        device("PF", "fn", "cn", "VPWR", "p", 420), device("PC", "cn", "fn", "VPWR", "p", 420),
        device("PX", "X", "fn", "VPWR", "p", 675, 2), device("PXN", "X_N", "cn", "VPWR", "p", 675, 2),
    ]
    return fingers_of({item.name: item for item in devices})


ORDER = {"p": ["PX.0~", "PX.1", "PC~", None, None, "|", "PF", "PXN.0~", "PXN.1"],
         "n": [None, "NX", "NB~", "NA~", "|", "NBN~", "NAN", "NXN~", None]}


def rows(fingers):
    return {row: [finger for finger in fingers if finger.row == row] for row in "np"}


#------------------------------------------------------------------------------
# Fingers and strips
#------------------------------------------------------------------------------

def test_fingers_split_by_row_and_count():
    fingers = and2()
    assert sum(1 for finger in fingers if finger.row == "n") == 6
    assert sorted(finger.name for finger in fingers if finger.device == "PX") == ["PX.0", "PX.1"]


def test_series_chain_is_one_strip():
    chain = [finger for finger in and2() if finger.device in ("NA", "NB")]
    covers = trail_covers(chain)
    assert all(len(cover) == 1 for cover in covers)


def test_outputs_force_a_second_strip():
    covers = trail_covers(rows(and2())["n"])
    assert covers and min(len(cover) for cover in covers) == 2


def test_every_cover_shares_nets_between_neighbours():
    for cover in trail_covers(rows(and2())["n"]):
        for strip in cover:
            for one, two in zip(strip, strip[1:]):
                assert one.right == two.left


#------------------------------------------------------------------------------
# Preferred orders
#------------------------------------------------------------------------------

def test_preferred_order_round_trips():
    placement = check_order(rows(and2()), ORDER, SPLIT_MAX)
    assert order_of(placement) == ORDER


def test_preferred_order_puts_shared_gates_in_one_column():
    placement = check_order(rows(and2()), ORDER, SPLIT_MAX)
    assert [column.kind for column in placement.columns] == ["p", "full", "split", "n", "n", "split", "full", "p"]


@pytest.mark.parametrize("change, message", [
    (lambda order: order["n"].remove("NA~") or order["n"].insert(3, None), "must name every finger once"),
    (lambda order: order["n"].__setitem__(2, "NQ"), "must name every finger once"),
    (lambda order: order["n"].__setitem__(3, "NA"), "side by side with no net in common"),
    (lambda order: order["n"].__setitem__(1, "NX~"), "side by side with no net in common"),
    (lambda order: order["p"].append(None), "columns"),
    (lambda order: order.pop("p"), "rows n and p"),
])
def test_broken_order_fails(change, message):
    order = {row: list(items) for row, items in ORDER.items()}
    change(order)
    with pytest.raises(PlaceError, match=message):
        check_order(rows(and2()), order, SPLIT_MAX)


def test_wide_pmos_over_other_gate_fails():
    order = {row: list(items) for row, items in ORDER.items()}
    order["n"] = ["NX", "NB~", "NA~", None, "|", "NBN~", "NAN", "NXN~", None]
    with pytest.raises(PlaceError, match="too wide to share a column"):
        check_order(rows(and2()), order, SPLIT_MAX)


def test_split_pmos_gate_between_other_nets_is_unreachable():
    by_name = {finger.name: finger for finger in and2()}

    def step(name, left, right):
        return Step(by_name[name], left, right)

    cn = Column(step("NXN", "X_N", "VGND"), step("PXN.0", "X_N", "VPWR"))
    trapped = Column(step("NB", "mid", "VGND"), step("PC", "VPWR", "cn"))
    beyond = Column(None, step("PXN.1", "VPWR", "X_N"))
    assert not reachable(Placement([cn, trapped, beyond], {}))
    fn = Column(step("NX", "X", "VGND"), step("PX.0", "X", "VPWR"))
    assert reachable(Placement([fn, trapped, beyond], {}))
    assert reachable(Placement([cn, trapped, fn], {}))


#------------------------------------------------------------------------------
# Search
#------------------------------------------------------------------------------

def test_search_never_yields_a_mirror_image_twice():
    seen = set()
    for placement in candidates(and2(), SPLIT_MAX):
        key = _signature(placement.columns)
        assert _signature(placement.columns[::-1], flip=True) not in seen
        seen.add(key)
    assert seen
