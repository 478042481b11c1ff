#==============================================================================
# dcvsl.py : DCVSL core, input networks and cell assembly
#==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from draw import Cell, Drain, Gate, load_rules, sites_for

DEVICE = re.compile(r"^X(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(sky130_fd_pr__[np]fet_01v8)\s+(.*)$", re.I)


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
        devices[name.upper()] = Device(name, drain, gate, source, model, width, fingers)
        devices[name.upper()].length = length
    if ports is None:
        raise ValueError(f"{path}: no .SUBCKT line")
    return ports, devices


#------------------------------------------------------------------------------
# Positions
#------------------------------------------------------------------------------

class Pitches:
    """Centre-to-centre distances that follow from the rule table."""

    def __init__(self, rules):
        r = self.rules = rules
        half = r.gate_length // 2
        self.pad_half = r.licon_size // 2 + r.poly_around_licon
        self.contacted = r.gate_length + 2 * r.licon_gate_space + r.licon_size
        self.stepped = r.gate_length + r.diff_past_gate + r.poly_diff_space
        self.pads = 2 * self.pad_half + r.poly_space
        self.li = r.li_width + r.li_space
        self.drain = half + r.licon_gate_space + r.licon_size // 2
        self.end = r.licon_size // 2 + r.diff_around_licon
        self.break_ = 2 * self.end + r.diff_space
        self.pad_column = self.pad_half + r.poly_space + half

    def middle(self, left, right):
        x = (left + right) // 2
        return x - x % self.rules.grid


#------------------------------------------------------------------------------
# Core: output inverters and cross-coupled pull-ups
#------------------------------------------------------------------------------

def core(cell, devices, c1):
    """Draw the core with its first column at c1.

    pMOS row  VPWR | c1 | X | c1b | VPWR | c2 | cn ... fn | c3 | VPWR | c4 | X_N | c4b | VPWR
    nMOS row  VGND | c1 | X                                     X_N | c4b | VGND
    c1, c1b and c2 carry fn, joined over the pMOS row; c3, c4 and c4b carry cn.
    Returns the x of each strap landing and the right end of the drawn devices.
    """
    r, p = cell.rules, Pitches(cell.rules)
    inv_x, inv_xn = devices["NX"], devices["NXN"]
    pull_x, pull_xn = devices["PX"], devices["PXN"]
    keep_fn, keep_cn = devices["PF"], devices["PC"]
    for device, fingers in ((pull_x, 2), (pull_xn, 2), (keep_fn, 1), (keep_cn, 1), (inv_x, 1), (inv_xn, 1)):
        if device.fingers != fingers:
            raise ValueError(f"{cell.name}: the core draws X{device.name} with {fingers} finger(s), not {device.fingers}")

    c1b = c1 + p.contacted
    c2 = c1b + max(p.contacted, p.pad_column)
    cn_x = max(c2 + p.li, c2 + p.drain)
    fn_x = cn_x + p.break_
    c3 = max(fn_x + p.li, fn_x + p.drain)
    c4 = c3 + max(p.contacted, p.pad_column)
    c4b = c4 + p.contacted
    x_out, xn_out = c1 + p.drain, c4b - p.drain

    pmos = cell.chain("p", [
        Drain(c1 - p.drain, "VPWR", reach=r.row_height), Gate(c1, pull_x.width, "fn"), Drain(x_out, "X"),
        Gate(c1b, pull_x.width, "fn"), Drain(p.middle(c1b, c2), "VPWR", reach=r.row_height),
        Gate(c2, keep_cn.width, "fn"), Drain(cn_x, "cn", reach=Straps.cn_low(r))])
    pmos_right = cell.chain("p", [
        Drain(fn_x, "fn", reach=r.gate_licon_y), Gate(c3, keep_fn.width, "cn"),
        Drain(p.middle(c3, c4), "VPWR", reach=r.row_height), Gate(c4, pull_xn.width, "cn"), Drain(xn_out, "X_N"),
        Gate(c4b, pull_xn.width, "cn"), Drain(c4b + p.drain, "VPWR", reach=r.row_height)])
    nmos = cell.chain("n", [Drain(c1 - p.drain, "VGND", reach=0), Gate(c1, inv_x.width, "fn"), Drain(x_out, "X")])
    nmos_right = cell.chain("n", [Drain(xn_out, "X_N"), Gate(c4b, inv_xn.width, "cn"), Drain(c4b + p.drain, "VGND", reach=0)])

    # Gates, joined in threes above the pMOS row
    tallest = max(pull_x.width, pull_xn.width, keep_fn.width, keep_cn.width)
    join = cell.diff_span("p", tallest)[1] + r.poly_past_diff
    top = join + r.poly_width
    if top > r.row_height - r.poly_edge:
        raise ValueError(f"{cell.name}: the poly join at {top} nm crosses the row edge")
    low = r.ndiff_bottom - r.poly_past_diff
    pad_low = r.gate_licon_y - r.poly_around_licon_end
    pmos_low = r.pdiff_bottom - r.poly_past_diff
    cell.poly(c1, low, top)
    cell.poly(c4b, low, top)
    cell.poly(c1b, pmos_low, top)
    cell.poly(c4, pmos_low, top)
    cell.poly(c2, pad_low, top)
    cell.poly(c3, pad_low, top)
    half = r.gate_length // 2
    cell.rect("poly", c1 - half, join, c2 + half, top)
    cell.rect("poly", c3 - half, join, c4b + half, top)
    cell.gate_pad(c2)
    pad_cn = cell.gate_pad(c3)
    cell.rect("li", pad_cn.left, Straps.cn_low(r), pad_cn.right, pad_cn.top)

    # Outputs
    for n_li, p_li, net in ((nmos[2], pmos[2], "X"), (nmos_right[0], pmos_right[4], "X_N")):
        wire = cell.rect("li", n_li.left, n_li.bottom, n_li.right, p_li.top)
        cell.pin(net, wire)

    right = c4b + p.drain + p.end
    return {"fn": [c2, fn_x], "cn": [cn_x, c3], "right": right}


#------------------------------------------------------------------------------
# Straps
#------------------------------------------------------------------------------

class Straps:
    """Two met1 straps carry fn and cn between the input networks and the core."""

    @staticmethod
    def fn_y(r):
        return r.gate_licon_y + r.licon_size // 2

    @staticmethod
    def cn_y(r):
        return r.met1_rail // 2 + r.met1_space + r.met1_around_mcon + r.mcon_size // 2

    @staticmethod
    def cn_low(r):
        return Straps.cn_y(r) - r.mcon_size // 2


#------------------------------------------------------------------------------
# Input networks
#------------------------------------------------------------------------------

def network(cell, devices, plan, start):
    """Draw the nMOS input networks from a plan, the first gate centred at start.

    plan is a list of device names and drains between them: ("VGND",), ("fn", "riser"),
    ("cn",) or (None,) for an uncontacted drain. Returns the x of each strap landing and the right end.
    """
    r, p = cell.rules, Pitches(cell.rules)
    items, x, landings, pins = [], start, {"fn": [], "cn": []}, []
    previous_gate = None
    for n, step in enumerate(plan):
        if isinstance(step, str):
            device = devices[step]
            if previous_gate is not None:
                x = max(x, previous_gate + p.pads)
            items.append(Gate(x, device.width, device.gate))
            pins.append((device.gate, x))
            previous_gate = x
            continue
        net, kind = step[0], step[1] if len(step) > 1 else ""
        if previous_gate is None:
            offset = p.li if kind == "riser" else p.drain
            drain_x, x = start - offset, start
        elif n == len(plan) - 1:
            drain_x = previous_gate + (p.li if kind == "riser" else p.drain)
        else:
            gap = 2 * p.li if kind == "riser" else p.pads
            if devices[plan[n + 1]].width != items[-1].width:
                gap = max(gap, p.stepped)
            x = previous_gate + gap
            drain_x = p.middle(previous_gate, x)
        reach = {"VGND": 0, "riser": Straps.fn_y(r) + r.mcon_size // 2}.get(kind or net)
        items.append(Drain(drain_x, net or "", contact=net is not None, reach=reach))
        if net in landings:
            landings[net].append(drain_x)
    cell.chain("n", items)

    # Input gates, each with a contact in the band and an li pin up the empty pMOS row. A second
    # finger of an input has no contact; its poly joins the first above the pins' reach.
    pad_top = r.gate_licon_y + r.licon_size + r.poly_around_licon_end
    pin_top = r.row_height - r.li_rail // 2 - r.li_space
    join_top = r.row_height - r.poly_edge
    join = join_top - r.poly_width
    low = r.ndiff_bottom - r.poly_past_diff
    first = {}
    for net, x in pins:
        if net in first:
            cell.poly(x, low, join_top)
            cell.poly(first[net], pad_top, join_top)
            cell.rect("poly", first[net] - r.gate_length // 2, join, x + r.gate_length // 2, join_top)
            continue
        first[net] = x
        cell.poly(x, low, pad_top)
        pad = cell.gate_pad(x)
        wire = cell.rect("li", pad.left, pad.bottom, pad.right, pin_top)
        cell.pin(net, wire)
    right = items[-1].x + p.end
    return landings, right


#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------

def build(name, cdl, plan, out):
    """Draw one cell from its CDL and input plan, and write its GDS."""
    rules = load_rules()
    p = Pitches(rules)
    ports, devices = read_cdl(cdl)

    # First pass finds the width, the second draws
    probe = Cell(name, 1, rules)
    first = plan_start(rules, plan)
    _, net_right = network(probe, devices, plan, first)
    c1 = net_right + rules.diff_space + p.end + p.drain
    extent = core(probe, devices, c1)["right"] + rules.pdiff_hvtp_space
    sites = sites_for(extent, rules.site_width)

    cell = Cell(name, sites, rules)
    cell.template()
    cell.npc_band()
    landings, _ = network(cell, devices, plan, first)
    inner = core(cell, devices, c1)
    cell.strap(Straps.fn_y(rules), landings["fn"] + inner["fn"])
    cell.strap(Straps.cn_y(rules), landings["cn"] + inner["cn"])
    cell.ports = ports
    path = cell.write(out)
    return cell, path


def plan_start(rules, plan):
    p = Pitches(rules)
    first = plan[0]
    offset = p.li if len(first) > 1 and first[1] == "riser" else p.drain
    return rules.diff_edge + p.end + offset
