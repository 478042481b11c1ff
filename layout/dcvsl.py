#==============================================================================
# dcvsl.py : cell assembly from CDL, placement and routing
#==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from draw import RULES, Cell, load_rules
from place import RAILS, PlaceError, SplitError, candidates, fingers_of
from route import Problem, Rect, RouteError, Router, Shape

DEVICE = re.compile(r"^X(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(sky130_fd_pr__[np]fet_01v8)\s+(.*)$", re.I)
ATTEMPTS = 40
PATIENCE = {"rounds", "stall", "growth"}
SLACK_STEP = 50
SLACK_STEPS = 3


class LayoutError(ValueError):
    pass


#------------------------------------------------------------------------------
# Schematic
#------------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    width: int    # nm, one finger
    fingers: int
    length: int = 0


def read_cdl(path):
    """The devices and port order of the one subcircuit in a CDL file."""
    path = Path(path)
    devices, ports = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.upper().startswith(".SUBCKT"):
            ports = text.split()[2:]
            continue
        if text.upper().startswith(".ENDS"):
            continue
        match = DEVICE.match(text)
        if not match:
            raise ValueError(f"{path}:{number}: not a device line: {text}")
        name, drain, gate, source, _, model, rest = match.groups()
        pairs = [pair.split("=", 1) for pair in rest.split()]
        if any(len(pair) != 2 for pair in pairs):
            raise ValueError(f"{path}:{number}: device settings are NAME=VALUE: {text}")
        values = dict(pairs)
        try:
            width = round(float(values["w"]) * 1000)
            fingers = int(values.get("m", "1"))
            length = round(float(values["l"]) * 1000)
        except (KeyError, ValueError):
            raise ValueError(f"{path}:{number}: a device needs w, l and an optional whole m") from None
        devices[name.upper()] = Device(name, drain, gate, source, model, width, fingers, length)
    if ports is None:
        raise ValueError(f"{path}: no .SUBCKT line")
    return ports, devices


#------------------------------------------------------------------------------
# Frame: numbers that follow from the rule table
#------------------------------------------------------------------------------

class Frame:
    def __init__(self, rules):
        r = self.rules = rules

        # A gate is centred on its column, so its length must be an even number of grid
        # steps. A cut of an odd number of steps sits one step off centre, and clearances
        # about it count its larger half.
        if r.gate_length % (2 * r.grid):
            raise LayoutError(f"gate_length = {r.gate_length} nm is an odd number of {r.grid} nm grid steps; "
                              f"every gate is drawn centred on a grid column")
        half = r.gate_length // 2
        cut = r.half(r.licon_size)
        self.half_gate = half
        self.pad_half = cut + r.poly_around_licon
        self.pad_bottom = r.gate_licon_y - r.poly_around_licon_end
        self.pad_top = r.gate_licon_y + r.licon_size + r.poly_around_licon_end
        self.drain = half + r.licon_gate_space + cut
        self.end = cut + r.diff_around_licon
        self.contacted = 2 * self.drain
        self.uncontacted = r.gate_length + r.poly_space
        self.stepped = r.gate_length + r.diff_past_gate + r.poly_diff_space
        # A break leaves room for poly to come down from the bar between the strips, and
        # for its gate contact to clear the li of the far strip's end contact.
        wire = r.half(r.poly_width)
        descent = self.end + r.poly_diff_space + wire
        self.broken = 2 * self.drain + max(2 * self.end + r.diff_space,
                                           descent + wire + r.poly_diff_space + self.end,
                                           descent + r.li_width + r.li_space)
        self.both_pads = 2 * self.pad_half + r.poly_space
        self.one_pad = self.pad_half + r.poly_space + half

        # pMOS fingers hang from the keep-out line under the hvtp strip
        strip_bottom = r.row_height - r.hvtp_width
        self.strip = (strip_bottom, r.row_height)
        self.ptop = strip_bottom - r.pgate_hvtp_space
        self.pbottom, self.pbottom_by = max(
            (r.nwell_bottom + r.nwell_around_pdiff, "nwell_bottom + nwell_around_pdiff"),
            (r.psdm_bottom + r.implant_around_diff, "psdm_bottom + implant_around_diff"),
            (r.gate_licon_y + r.licon_size + r.poly_licon_pdiff, "gate_licon_y + licon_size + poly_licon_pdiff"))
        self.nbottom = r.ndiff_bottom
        self.ntop, self.ntop_by = min(
            (r.nwell_bottom - r.ndiff_nwell_space, "nwell_bottom - ndiff_nwell_space"),
            (r.nsdm_top - r.implant_around_diff, "nsdm_top - implant_around_diff"),
            (r.gate_licon_y - r.poly_licon_ndiff, "gate_licon_y - poly_licon_ndiff"))
        self.split_max = self.ptop - (self.pad_top + r.poly_space + r.poly_past_diff)
        self.split_by = ("row_height - hvtp_width - pgate_hvtp_space - (gate_licon_y + licon_size "
                         "+ poly_around_licon_end + poly_space + poly_past_diff)")
        self.bar = (self.ptop + r.poly_diff_space, self.ptop + r.poly_diff_space + 2 * wire)
        if self.bar[1] > r.row_height - r.poly_edge:
            raise LayoutError(f"the poly bar at {self.bar[1]} nm crosses the row edge at row_height - poly_edge")
        if r.rail_mcon_pitch < r.mcon_size + r.mcon_space:
            raise LayoutError("rail_mcon_pitch is below mcon_size + mcon_space (ct.2)")
        if 2 * r.half(r.met1_rail) < max(r.met1_width, 2 * r.half(r.mcon_size) + 2 * r.met1_around_mcon):
            raise LayoutError("met1_rail cannot hold its contacts within met1_around_mcon")

    def span(self, step):
        finger = step.finger
        if finger.width < self.rules.diff_width:
            raise LayoutError(f"{finger.name} is narrower than diff_width (difftap.1)")
        if finger.row == "n":
            top = self.nbottom + finger.width
            if top > self.ntop:
                raise LayoutError(f"{finger.name} is {finger.width} nm wide; the nMOS row holds "
                                  f"{self.ntop - self.nbottom} nm from ndiff_bottom to {self.ntop_by}")
            return self.nbottom, top
        bottom = self.ptop - finger.width
        if bottom < self.pbottom:
            raise LayoutError(f"{finger.name} is {finger.width} nm wide; the pMOS row holds "
                              f"{self.ptop - self.pbottom} nm from {self.pbottom_by} to "
                              f"row_height - hvtp_width - pgate_hvtp_space")
        return bottom, self.ptop


#------------------------------------------------------------------------------
# Geometry of one placement
#------------------------------------------------------------------------------

@dataclass
class Drain:
    row: str
    net: str
    x: int
    low: int          # lowest and highest licon centre
    high: int
    contacted: bool
    steps: tuple      # the one or two Steps beside it


@dataclass
class Plan:
    placement: object
    xs: list
    width: int
    sites: int
    drains: list
    ports: list
    ends: dict = field(default_factory=dict)    # (row, first column): x of both end drains

    @property
    def spread(self):
        """Summed x extent of the signal nets' terminals, a guess at how hard routing is."""
        places = {}
        for drain in self.drains:
            if drain.contacted and drain.net not in RAILS.values():
                places.setdefault(drain.net, []).append(drain.x)
        for k in self.placement.pads:
            column = self.placement.columns[k]
            net = column.n.finger.gate if column.n else column.p.finger.gate
            places.setdefault(net, []).append(self.xs[k])
        return sum(max(xs) - min(xs) for xs in places.values())


def solve(placement, frame, ports, slack=0):
    """Column positions and drains of a placement, packed to the left with slack nm added
    to every column pitch."""
    r = frame.rules
    columns = placement.columns
    count = len(columns)
    pads = placement.pads

    gate_nets = {column.n.finger.gate for column in columns if column.n} | {column.p.finger.gate for column in columns if column.p}
    occurrences = {}
    for row in "np":
        for strip in placement.strips[row]:
            steps = [getattr(columns[k], row) for k in strip]
            nets = [steps[0].left] + [step.right for step in steps]
            for net in nets:
                occurrences[net] = occurrences.get(net, 0) + 1

    def contacted(net, end):
        return end or occurrences[net] > 1 or net in gate_nets or net in ports or net in RAILS.values()

    # A net with drains in both rows is joined through the gate contact band, and where
    # it crosses is left to the router, so a gate contact beside any of its drains must
    # stand one li pitch away.
    rows_of = {}
    for row in "np":
        for strip in placement.strips[row]:
            steps = [getattr(columns[k], row) for k in strip]
            for net in [steps[0].left] + [step.right for step in steps]:
                rows_of.setdefault(net, set()).add(row)
    crossing = {net for net, rows in rows_of.items() if rows == {"n", "p"} and net not in RAILS.values()}
    clear = r.li_width + r.li_space

    def reach(column, net):
        return clear if net in crossing and column in pads else frame.drain

    # Least distance between neighbouring columns
    least = [0] * count
    for k in range(1, count):
        a, b = k - 1, k
        pitch = frame.uncontacted
        if a in pads and b in pads:
            pitch = max(pitch, frame.both_pads)
        elif a in pads or b in pads:
            pitch = max(pitch, frame.one_pad)
        least[k] = pitch + slack

    # Least distance between gates of one row
    pairs = []
    for row in "np":
        strips = placement.strips[row]
        for strip in strips:
            for a, b in zip(strip, strip[1:]):
                left, right = getattr(columns[a], row), getattr(columns[b], row)
                net = left.right
                gap = reach(a, net) + reach(b, net) if contacted(net, False) else frame.uncontacted
                if left.finger.width != right.finger.width:
                    gap = max(gap, frame.stepped)
                pairs.append((a, b, gap))
            for index, net, side in ((strip[0], getattr(columns[strip[0]], row).left, -1),
                                     (strip[-1], getattr(columns[strip[-1]], row).right, 1)):
                neighbour = index + side
                if net in crossing and 0 <= neighbour < count:
                    a, b = sorted((index, neighbour))
                    pairs.append((a, b, reach(index, net) + reach(neighbour, net)))
        for one, two in zip(strips, strips[1:]):
            left_net = getattr(columns[one[-1]], row).right
            right_net = getattr(columns[two[0]], row).left
            pairs.append((one[-1], two[0], frame.broken - 2 * frame.drain
                          + reach(one[-1], left_net) + reach(two[0], right_net)))

    ends = {}
    for row in "np":
        strips = placement.strips[row]
        if strips:
            head, tail = strips[0][0], strips[-1][-1]
            ends[(row, "first")] = (head, reach(head, getattr(columns[head], row).left))
            ends[(row, "last")] = (tail, reach(tail, getattr(columns[tail], row).right))
    outer = r.diff_edge + frame.end
    edge_poly = r.poly_edge + frame.pad_half

    xs = [0] * count
    for k in range(count):
        x = edge_poly if k == 0 else xs[k - 1] + least[k]
        for (row, which), (index, offset) in ends.items():
            if which == "first" and index == k:
                x = max(x, outer + offset)
        for a, b, gap in pairs:
            if b == k:
                x = max(x, xs[a] + gap + slack * (b - a))
        xs[k] = _grid(x, r.grid)
    right = max([xs[-1] + edge_poly] + [xs[index] + outer + offset for (row, which), (index, offset) in ends.items()
                                        if which == "last"])
    sites = -(-right // r.site_width)
    width = sites * r.site_width

    # Shift into the slack so that gate contacts land on the routing grid
    slack = width - right
    best, shift = -1, 0
    for offset in range(0, slack + 1, r.grid):
        hits = sum(1 for k in pads if (xs[k] + offset - r.track_x_offset) % r.track_x_pitch == 0)
        if hits > best:
            best, shift = hits, offset
    xs = [x + shift for x in xs]

    # Drains
    drains = []
    for row in "np":
        for strip in placement.strips[row]:
            steps = [getattr(columns[k], row) for k in strip]
            spans = [frame.span(step) for step in steps]
            drains.append(_drain(row, steps[0].left, xs[strip[0]] - reach(strip[0], steps[0].left),
                                 spans[0], frame, True,
                                 contacted(steps[0].left, True), (steps[0],)))
            for n in range(len(steps) - 1):
                low = max(spans[n][0], spans[n + 1][0])
                high = min(spans[n][1], spans[n + 1][1])
                net = steps[n].right
                a, b = strip[n], strip[n + 1]
                if net in crossing:
                    near_a, near_b = reach(a, net), reach(b, net)
                    x = xs[a] + near_a if near_a >= near_b else xs[b] - near_b
                else:
                    x = _grid((xs[a] + xs[b]) // 2, r.grid)
                drains.append(_drain(row, net, x, (low, high), frame, False,
                                     contacted(steps[n].right, False), (steps[n], steps[n + 1])))
            drains.append(_drain(row, steps[-1].right, xs[strip[-1]] + reach(strip[-1], steps[-1].right),
                                 spans[-1], frame, True,
                                 contacted(steps[-1].right, True), (steps[-1],)))
    plan = Plan(placement, xs, width, sites, drains, ports)
    for row in "np":
        for strip in placement.strips[row]:
            steps = [getattr(columns[k], row) for k in strip]
            plan.ends[(row, strip[0])] = (xs[strip[0]] - reach(strip[0], steps[0].left),
                                          xs[strip[-1]] + reach(strip[-1], steps[-1].right))
    return plan


def _drain(row, net, x, span, frame, end, contacted, steps):
    r = frame.rules
    margin = r.diff_around_licon_end if end else r.diff_around_licon
    cut = r.half(r.licon_size)
    low = span[0] + margin + cut
    high = span[1] - margin - cut
    band = r.npc_around_licon + r.npc_diff_licon_space + cut
    if row == "n":
        high = min(high, r.gate_licon_y - band)
    else:
        low = max(low, r.gate_licon_y + r.licon_size + band)
    return Drain(row, net, x, low, high, contacted, steps)


def _grid(value, grid):
    return value - value % grid


#------------------------------------------------------------------------------
# Routing
#------------------------------------------------------------------------------

@dataclass
class Pieces:
    """Fixed gate poly of each column, and the diffusion that routed poly must avoid."""
    gates: dict          # key: (net, Rect)
    stubs: dict          # key: (net, Rect, key of the gate it extends)
    diffusion: list      # Rects


def pieces(plan, frame):
    r = frame.rules
    half = frame.half_gate
    columns = plan.placement.columns
    gates, stubs, diffusion = {}, {}, []
    band = r.gate_licon_y + r.half(r.licon_size)
    low = r.ndiff_bottom - r.poly_past_diff
    top = frame.ptop + r.poly_past_diff
    for k, column in enumerate(columns):
        x = plan.xs[k]
        if column.kind == "full":
            gates[("gate", k)] = (column.n.finger.gate, Rect(x - half, low, x + half, top))
            continue
        if column.n:
            net = column.n.finger.gate
            end = frame.span(column.n)[1] + r.poly_past_diff
            gates[("gate", k, "n")] = (net, Rect(x - half, low, x + half, end))
            stubs[("stub", k, "n")] = (net, Rect(x - half, end, x + half, band - half), ("gate", k, "n"))
        if column.p:
            net = column.p.finger.gate
            end = frame.span(column.p)[0] - r.poly_past_diff
            gates[("gate", k, "p")] = (net, Rect(x - half, end, x + half, top))
            if not column.n:
                stubs[("stub", k, "p")] = (net, Rect(x - half, band + half, x + half, end), ("gate", k, "p"))
    for row in "np":
        for strip in plan.placement.strips[row]:
            for shape in _diffusion(plan, frame, row, strip):
                diffusion.append(shape)
    return Pieces(gates, stubs, diffusion)


def _diffusion(plan, frame, row, strip):
    r = frame.rules
    half = frame.half_gate
    columns, xs = plan.placement.columns, plan.xs
    steps = [getattr(columns[k], row) for k in strip]
    for n, step in enumerate(steps):
        bottom, top = frame.span(step)
        x = xs[strip[n]]
        if n == 0:
            left = plan.ends[(row, strip[0])][0] - frame.end
        elif steps[n - 1].finger.width >= step.finger.width:
            left = xs[strip[n - 1]] + half
        else:
            left = x - half - r.diff_past_gate
        if n == len(steps) - 1:
            right = plan.ends[(row, strip[0])][1] + frame.end
        elif steps[n + 1].finger.width >= step.finger.width:
            right = xs[strip[n + 1]] - half
        else:
            right = x + half + r.diff_past_gate
        yield Rect(left, bottom, right, top)


def routing_problem(plan, frame, met1=True):
    r = frame.rules
    half, space = r.half(r.li_width), r.li_space
    width = plan.width
    columns = plan.placement.columns
    pin_xs = list(range(r.track_x_offset, width, r.track_x_pitch))
    pin_ys = list(range(r.track_y_offset, r.row_height, r.track_y_pitch))
    plan.pin_ys = pin_ys
    found = pieces(plan, frame)
    shapes, links, groups = [], [], {}

    # Poly grid: the band, the bar above the pMOS row, and the field between
    poly_half = r.half(r.poly_width)
    band = r.gate_licon_y + r.half(r.licon_size)
    bar = frame.ptop + r.poly_diff_space + poly_half
    poly_xs = set(plan.xs)
    for drain in plan.drains:
        poly_xs.add(drain.x)
    for row in "np":
        strips = plan.placement.strips[row]
        for one, two in zip(strips, strips[1:]):
            poly_xs.add(_grid((plan.xs[one[-1]] + plan.xs[two[0]]) // 2, r.grid))
    poly_xs = sorted(x for x in poly_xs if r.poly_edge + frame.pad_half <= x <= width - r.poly_edge - frame.pad_half)
    poly_ys = sorted({band, bar} | set(range(band, bar, poly_half)) | set(range(band, r.ndiff_bottom, -poly_half)))
    poly_nodes = {}
    for x in poly_xs:
        for y in poly_ys:
            rect = Rect(x - poly_half, y - poly_half, x + poly_half, y + poly_half)
            if any(rect.gap(shape) < r.poly_diff_space or _overlaps(rect, shape) for shape in found.diffusion):
                continue
            poly_nodes[(x, y)] = Shape(("poly", x, y), {"poly": rect}, cost=2.0)
            shapes.append(poly_nodes[(x, y)])
    _grid_edges(poly_nodes, poly_xs, poly_ys, shapes, links, "poly", 2.0 / r.poly_width)

    # li grid, holding the pin tracks as well
    step = half
    ys = sorted(set(range(step, r.row_height - step + 1, step))
                | {y for y in pin_ys if step <= y <= r.row_height - step})
    xs = set(plan.xs) | set(pin_xs) | set(poly_xs)
    for drain in plan.drains:
        if drain.contacted:
            xs.add(drain.x)
    xs = sorted(x for x in xs if half + space // 2 <= x <= width - half - space // 2)
    li_nodes = {}
    for x in xs:
        for y in ys:
            li_nodes[(x, y)] = Shape(("li", x, y), {"li": Rect(x - half, y - half, x + half, y + half)})
            shapes.append(li_nodes[(x, y)])
    _grid_edges(li_nodes, xs, ys, shapes, links, "li", 1.0 / half)

    # Gate contacts join the two grids in the band
    pad_poly = (r.gate_licon_y - r.poly_around_licon_end, r.gate_licon_y + r.licon_size + r.poly_around_licon_end)
    pad_li = (r.gate_licon_y - r.li_around_licon_end, r.gate_licon_y + r.licon_size + r.li_around_licon_end)
    for x in poly_xs:
        if (x, band) not in poly_nodes:
            continue
        key = ("via", x)
        li_rect = Rect(x - half, pad_li[0], x + half, pad_li[1])
        shapes.append(Shape(key, {"poly": Rect(x - frame.pad_half, pad_poly[0], x + frame.pad_half, pad_poly[1]),
                                  "li": li_rect}, cost=6.0))
        links.append((key, poly_nodes[(x, band)].key))
        for (lx, ly), node in li_nodes.items():
            if lx == x and li_rect.touches(node.rects["li"]):
                links.append((key, node.key))

    # Gate poly and the stubs that reach the grid
    for key, (net, rect) in found.gates.items():
        shapes.append(Shape(key, {"poly": rect}, fixed=net, cost=0.0))
        groups.setdefault(net, []).append([key])
        for node in poly_nodes.values():
            if rect.touches(node.rects["poly"]):
                links.append((key, node.key))
    for key, (net, rect, gate) in found.stubs.items():
        if rect.y2 <= rect.y1:
            continue
        shapes.append(Shape(key, {"poly": rect}, owner=net, cost=1.0))
        links.append((key, gate))
        for node in poly_nodes.values():
            if rect.touches(node.rects["poly"]):
                links.append((key, node.key))

    # Rails
    rail = r.half(r.li_rail)
    rails = {"VGND": Rect(0, -rail, width, rail),
             "VPWR": Rect(0, r.row_height - rail, width, r.row_height + rail)}
    for net, rect in rails.items():
        key = ("rail", net)
        shapes.append(Shape(key, {"li": rect}, fixed=net, cost=0.0))
        for node in li_nodes.values():
            if rect.touches(node.rects["li"]):
                links.append((key, node.key))

    # met1 costs far more than li1 and poly, so it carries only what they cannot close.
    # The wire is as narrow as m1.1 allows, so that it spares the via landings of the
    # pins on the met1 tracks above and below. A met1-free drawing is offered no met1
    # but the rails.
    cut = r.half(r.mcon_size)
    met1_half = cut + r.met1_around_mcon
    met1_reach = cut + r.met1_around_mcon_end
    wire = r.half(r.met1_width)
    rail_half = r.half(r.met1_rail)
    met1_nodes = {}
    met1_ys = pin_ys if met1 else []
    for y in met1_ys:
        rect_y = (y - met1_half, y + met1_half)
        if rect_y[0] < rail_half + r.met1_space or rect_y[1] > r.row_height - rail_half - r.met1_space:
            continue
        for x in xs:
            met1_nodes[(x, y)] = Shape(("met1", x, y), {"met1": Rect(x - wire, y - wire, x + wire, y + wire)}, cost=40.0)
            shapes.append(met1_nodes[(x, y)])
            if (x, y) in li_nodes:
                key = ("mcon", x, y)
                shapes.append(Shape(key, {"met1": Rect(x - met1_reach, rect_y[0], x + met1_reach, rect_y[1]),
                                          "mcon": Rect(*r.square(x, y, r.mcon_size))}, cost=60.0))
                links.append((key, li_nodes[(x, y)].key))
                links.append((key, met1_nodes[(x, y)].key))
    for (x, y), node in list(met1_nodes.items()):
        i = xs.index(x)
        if i + 1 < len(xs) and (xs[i + 1], y) in met1_nodes:
            other = met1_nodes[(xs[i + 1], y)]
            key = ("edge", "met1", x, y, xs[i + 1], y)
            shapes.append(Shape(key, {"met1": node.rects["met1"].union(other.rects["met1"])},
                                cost=(xs[i + 1] - x) * 20.0 / half))
            links.append((node.key, key))
            links.append((key, other.key))
    for net, y in (("VGND", 0), ("VPWR", r.row_height)):
        shapes.append(Shape(("rail", net, "met1"), {"met1": Rect(0, y - rail_half, width, y + rail_half)},
                            fixed=net, cost=0.0))

    # Diffusion contacts
    reach = r.half(r.licon_size) + r.li_around_licon_end
    for number, drain in enumerate(plan.drains):
        if not drain.contacted:
            continue
        keys = []
        for y in ys:
            if drain.low <= y <= drain.high and (drain.x, y) in li_nodes:
                # li.5 asks for its end enclosure on one pair of opposite sides, either pair
                for way, rect in (("v", Rect(drain.x - half, y - reach, drain.x + half, y + reach)),
                                  ("h", Rect(drain.x - reach, y - half, drain.x + reach, y + half))):
                    key = ("contact", number, y, way)
                    shapes.append(Shape(key, {"li": rect}, owner=drain.net, cost=2.0, leaf=True))
                    links.append((key, li_nodes[(drain.x, y)].key))
                    keys.append(key)
        if not keys:
            raise LayoutError(f"no room for a contact on the {drain.net} drain at x = {drain.x}")
        groups.setdefault(drain.net, []).append(keys)
    for net in RAILS.values():
        if net in groups:
            groups[net].append([("rail", net)])

    # Via landings of the pins, each holding room for the met1 of the router's via above.
    # The room is kept in a met1-free drawing as well, and is never drawn.
    via_halves = ((met1_reach, met1_half), (met1_half, met1_reach))
    for net in plan.ports:
        if net in RAILS.values() or net in ("VPB", "VNB"):
            continue
        keys = []
        for x in pin_xs:
            for y in pin_ys:
                node = li_nodes.get((x, y))
                if node is None:
                    continue
                for turn, (half_x, half_y) in enumerate(via_halves):
                    key = ("access", net, x, y, turn)
                    shapes.append(Shape(key, {"li": node.rects["li"],
                                              "met1": Rect(x - half_x, y - half_y, x + half_x, y + half_y)},
                                        owner=net, cost=1.0, leaf=True))
                    links.append((key, node.key))
                    keys.append(key)
        groups.setdefault(net, []).append(keys)
    space_of = {"li": r.li_space, "poly": r.poly_space, "met1": r.met1_space, "mcon": r.mcon_space}

    # Shapes stay clear of the cell sides by half their spacing
    edge = {layer: (value + 1) // 2 for layer, value in space_of.items()}
    edge["poly"] = r.poly_edge
    kept = []
    for shape in shapes:
        inside = all(rect.x1 >= edge[layer] and rect.x2 <= width - edge[layer] for layer, rect in shape.rects.items())
        if inside or shape.fixed:
            kept.append(shape)
    names = {shape.key for shape in kept}
    links = [(a, b) for a, b in links if a in names and b in names]
    for net, net_groups in groups.items():
        for group in net_groups:
            if any(key in names for key in group):
                continue
            if not group or group[0][0] == "access":
                raise LayoutError(f"port {net} has no via landing on the pin tracks inside the cell "
                                  f"(track_x_offset, track_x_pitch, track_y_offset, track_y_pitch)")
            raise LayoutError(f"{net}: every terminal of {group[0]} lies too near the cell side")
    groups = {net: [[key for key in group if key in names] for group in net_groups] for net, net_groups in groups.items()}
    width_of = {"li": r.li_width, "poly": r.poly_width, "met1": r.met1_width}
    keep_out = {"poly": [(rect, r.poly_diff_space) for rect in found.diffusion]}
    return Problem(kept, links, space_of, width_of, groups, keep_out), found


def _grid_edges(nodes, xs, ys, shapes, links, layer, cost_per_nm):
    """Edges between neighbouring nodes of one grid; nodes maps (x, y) to a Shape."""
    for (x, y), node in list(nodes.items()):
        i, j = xs.index(x), ys.index(y)
        for other in ((xs[i + 1], y) if i + 1 < len(xs) else None, (x, ys[j + 1]) if j + 1 < len(ys) else None):
            if other is None or other not in nodes:
                continue
            edge = ("edge", layer, x, y, other[0], other[1])
            length = (other[0] - x) + (other[1] - y)
            rect = node.rects[layer].union(nodes[other].rects[layer])
            shapes.append(Shape(edge, {layer: rect}, cost=length * cost_per_nm))
            links.append((node.key, edge))
            links.append((edge, nodes[other].key))


def _overlaps(a, b):
    return min(a.x2, b.x2) > max(a.x1, b.x1) and min(a.y2, b.y2) > max(a.y1, b.y1)


def route(plan, frame, met1=True, patience=None):
    """patience may give the router's rounds, stall and growth, for a cell that settles
    only when the price of sharing grows slowly."""
    problem, found = routing_problem(plan, frame, met1)
    router = Router(problem)
    used, fills = router.route(**(patience or {}))
    by_key = {shape.key: shape for shape in problem.shapes}
    li, poly, met1, vias, mcons, chosen, landings = {}, {}, {}, [], [], {}, {}
    for net, keys in used.items():
        for key in keys:
            shape = by_key[key]
            if shape.fixed:
                continue
            if key[0] == "via":
                vias.append(key[1])
            if key[0] == "access":
                landings[net] = (key[2], key[3])
                continue
            if "li" in shape.rects:
                li.setdefault(net, []).append(shape.rects["li"])
            if "poly" in shape.rects:
                poly.setdefault(net, []).append(shape.rects["poly"])
            if "met1" in shape.rects:
                met1.setdefault(net, []).append(shape.rects["met1"])
            if "mcon" in shape.rects:
                mcons.append(shape.rects["mcon"])
            if key[0] == "contact":
                chosen.setdefault(key[1], []).append((key[2], key[3]))
    for key, (net, rect) in found.gates.items():
        poly.setdefault(net, []).append(rect)
    r = frame.rules
    for net, joins in fills.items():
        for layer, rects in joins:
            {"li": li, "poly": poly, "met1": met1}[layer].setdefault(net, []).extend(rects)
    diffusion = [(rect, r.poly_diff_space) for rect in found.diffusion]
    _close(li, r.li_space, [])
    _close(poly, r.poly_space, diffusion)
    _close(met1, r.met1_space, [])
    _verify(li, r.li_width, r.li_space, "li", r.li_area * 1e6)
    _verify(poly, r.poly_width, r.poly_space, "poly", 0)
    _verify(met1, r.met1_width, r.met1_space, "met1", r.met1_area * 1e6)
    return Routed(li, poly, met1, vias, mcons, chosen, landings)


@dataclass
class Routed:
    li: dict
    poly: dict
    met1: dict
    vias: list
    mcons: list
    chosen: dict
    landings: dict     # net: (x, y) of the via landing kept clear for the pin

    @property
    def met1_area(self):
        return sum(_region(rects).area() for rects in self.met1.values()) / 1e6


def _region(rects):
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(rect.x1, rect.y1, rect.x2, rect.y2))
    return region.merged()


def _close(shapes, space, keep_out, rounds=4):
    """Fill the gaps and notches of each net narrower than space, where the fill keeps
    clear of the other nets and of keep_out; what cannot be filled is left for _verify."""
    for _ in range(rounds):
        regions = {net: _region(rects) for net, rects in shapes.items()}
        added = False
        for net, region in regions.items():
            others = db.Region()
            for other, other_region in regions.items():
                if other != net:
                    others += other_region
            for pair in region.space_check(space).each():
                box = pair.bbox()
                if box.width() <= 0 or box.height() <= 0:
                    continue
                fill = db.Region(box)
                clear = fill.separation_check(others, space).is_empty() and (fill & others).is_empty()
                clear = clear and all(Rect(box.left, box.bottom, box.right, box.top).gap(rect) >= distance
                                      for rect, distance in keep_out)
                if clear:
                    shapes[net].append(Rect(box.left, box.bottom, box.right, box.top))
                    added = True
        if not added:
            return


def _verify(shapes, width, space, layer, area):
    regions = {net: _region(rects) for net, rects in shapes.items()}
    for net, region in regions.items():
        others = db.Region()
        for other, other_region in regions.items():
            if other != net:
                others += other_region
        if not (region & others).is_empty() or not region.separation_check(others, space).is_empty():
            where = list(region.separation_check(others, space).each()) + list((region & others).each())
            raise RouteError(f"{layer} of {net} comes too close to another net after bridging near {where[0]}")
        narrow = region.width_check(width)
        if not narrow.is_empty():
            raise RouteError(f"{layer} of {net} is narrower than its width rule near {next(narrow.each())}")
        notches = region.space_check(space)
        if not notches.is_empty():
            raise RouteError(f"{layer} of {net} has a gap or notch under its spacing rule near {next(notches.each())}")
        for polygon in region.each():
            if polygon.area() < area:
                raise RouteError(f"a {layer} shape of {net} is smaller than its area rule")


#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

def draw(name, plan, frame, routed, ports):
    r = frame.rules
    cell = Cell(name, plan.sites, r)
    cell.template(frame.strip)

    for row in "np":
        for strip in plan.placement.strips[row]:
            for rect in _diffusion(plan, frame, row, strip):
                cell.rect("diff", rect.x1, rect.y1, rect.x2, rect.y2)
    for net, rects in routed.poly.items():
        for rect in rects:
            cell.rect("poly", rect.x1, rect.y1, rect.x2, rect.y2)
    for x in routed.vias:
        left, right = r.edges(x, r.licon_size)
        cell.rect("licon", left, r.gate_licon_y, right, r.gate_licon_y + r.licon_size)
    cell.npc_band()

    # Diffusion contacts under the routed li
    regions = {net: _region(rects) for net, rects in routed.li.items()}
    reach = r.half(r.licon_size) + r.li_around_licon_end
    half = r.half(r.li_width)
    pitch = r.licon_size + r.licon_space
    for number, drain in enumerate(plan.drains):
        if not drain.contacted:
            continue
        routed_ys = routed.chosen.get(number)
        if not routed_ys:
            raise LayoutError(f"the {drain.net} drain at x = {drain.x} was left without a contact")
        region = regions[drain.net]
        start, way = routed_ys[0]
        placed = [start]
        for y in list(range(start + pitch, drain.high + 1, pitch)) + list(range(start - pitch, drain.low - 1, -pitch)):
            box = db.Region(db.Box(drain.x - half, y - reach, drain.x + half, y + reach))
            sideways = db.Region(db.Box(drain.x - reach, y - half, drain.x + reach, y + half))
            if (box - region).is_empty() or (sideways - region).is_empty():
                placed.append(y)
        for y in placed:
            cell.rect("licon", *r.square(drain.x, y, r.licon_size))

    # li, met1 and pins
    for net, rects in routed.li.items():
        for rect in rects:
            cell.rect("li", rect.x1, rect.y1, rect.x2, rect.y2)
    for net, rects in routed.met1.items():
        for rect in rects:
            cell.rect("met1", rect.x1, rect.y1, rect.x2, rect.y2)
    for rect in routed.mcons:
        cell.rect("mcon", rect.x1, rect.y1, rect.x2, rect.y2)
    for net in ports:
        if net in RAILS.values() or net in ("VPB", "VNB"):
            continue
        region = regions.get(net)
        if region is None:
            raise LayoutError(f"port {net} has no li")
        point = routed.landings.get(net)
        if point is None:
            raise LayoutError(f"port {net} holds no via landing on the routing grid")
        cell.pin(net, db.Box(point[0] - half, point[1] - half, point[0] + half, point[1] + half))
    cell.ports = ports
    return cell


#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------

def _patient(patience):
    if not isinstance(patience, dict) or not set(patience) <= PATIENCE:
        return False
    whole = all(type(patience.get(key, 1)) is int and patience.get(key, 1) > 0 for key in ("rounds", "stall"))
    growth = patience.get("growth", 2.0)
    return whole and isinstance(growth, (int, float)) and not isinstance(growth, bool) and growth > 1


def build(name, cdl, out, preferred=None, attempts=ATTEMPTS, verbose=False, rules=RULES, met1=True):
    """Place, route and draw one cell from its CDL, and write its GDS.

    A preferred order may hold "slack", nm added to every column pitch to give the
    router room, "met1": False, which routes the cell without met1 beyond the
    rails, and "patience", the router's rounds, stall and growth. Where the router cannot finish, the slack grows by fixed steps, so a
    changed schematic or rule table still gives a cell to check.
    """
    rules = load_rules(rules)
    frame = Frame(rules)
    ports, devices = read_cdl(cdl)
    for device in devices.values():
        if device.length != rules.gate_length:
            raise LayoutError(f"{name}: X{device.name} has l = {device.length} nm, and every gate is drawn "
                              f"{rules.gate_length} nm long (gate_length)")
    fingers = fingers_of(devices)
    slack, patience = 0, None
    if preferred is not None:
        preferred = dict(preferred)
        slack = preferred.pop("slack", 0)
        own = preferred.pop("met1", True)
        if type(own) is not bool:
            raise LayoutError(f"{name}: the order's met1 must be true or false, not {own!r}")
        met1 = met1 and own
        patience = preferred.pop("patience", None)
        if patience is not None and not _patient(patience):
            raise LayoutError(f"{name}: the order's patience takes whole rounds and stall above zero and a "
                              f"growth above 1, not {patience!r}")
    failures, misfits = [], []
    for extra in range(0, SLACK_STEPS * SLACK_STEP + 1, SLACK_STEP):
        plans = []
        try:
            for placement in candidates(fingers, frame.split_max, preferred):
                try:
                    plans.append(solve(placement, frame, ports, slack + extra))
                except LayoutError as error:
                    misfits.append(str(error))
        except SplitError as error:
            raise LayoutError(f"{name}: {error}, which is {frame.split_by}") from None
        except PlaceError as error:
            raise LayoutError(f"{name}: {error}") from None
        if not plans:
            reason = f": {misfits[0]}" if misfits else ""
            raise LayoutError(f"{name}: no placement fits the row{reason}")
        plans.sort(key=lambda plan: (plan.sites, plan.spread))
        for plan in plans[:attempts]:
            try:
                routed = route(plan, frame, met1, patience)
            except (RouteError, LayoutError) as error:
                failures.append(f"slack {slack + extra} nm: {error}")
                continue
            cell = draw(name, plan, frame, routed, ports)
            if verbose:
                print(plan.placement.describe())
            if extra:
                print(f"{name}: routed with {slack + extra} nm of slack, {extra} nm more than asked")
            path = cell.write(out)
            return cell, path, plan
        if preferred is None:
            break
    raise LayoutError(f"{name}: no placement routed; last failure at {failures[-1]}")
