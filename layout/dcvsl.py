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
    c1, c1b and c2 carry fn, joined over the pMOS row; c3, c4 and c4b carry cn. A cell with
    a single-rail output has no X_N inverter, and c3 stands alone.
    Returns the x of each strap landing and the right end of the drawn devices.
    """
    r, p = cell.rules, Pitches(cell.rules)
    inv_x, pull_x = devices["NX"], devices["PX"]
    inv_xn, pull_xn = devices.get("NXN"), devices.get("PXN")
    keep_fn, keep_cn = devices["PF"], devices["PC"]
    dual = inv_xn is not None
    for device, fingers in ((pull_x, 2), (pull_xn, 2), (keep_cn, 1), (inv_x, 1), (inv_xn, 1)):
        if device is not None and device.fingers != fingers:
            raise ValueError(f"{cell.name}: the core draws X{device.name} with {fingers} finger(s), not {device.fingers}")
    if dual != (pull_xn is not None):
        raise ValueError(f"{cell.name}: the complement inverter needs both XNXN and XPXN")

    c1b = c1 + p.contacted
    c2 = c1b + max(p.contacted, p.pad_column)
    cn_x = max(c2 + p.li, c2 + p.drain)
    fn_x = cn_x + p.break_
    c3 = max(fn_x + p.li, fn_x + p.drain)
    keeps = [c3 + k * p.contacted for k in range(keep_fn.fingers)]
    c4 = keeps[-1] + max(p.contacted, p.pad_column)
    if keep_fn.fingers % 2 == 0:
        c4 = keeps[-1] + p.drain + p.break_ + p.drain
    c4b = c4 + p.contacted
    x_out, xn_out = c1 + p.drain, c4b - p.drain

    pmos = cell.chain("p", [
        Drain(c1 - p.drain, "VPWR", reach=r.row_height), Gate(c1, pull_x.width, "fn"), Drain(x_out, inv_x.drain),
        Gate(c1b, pull_x.width, "fn"), Drain(p.middle(c1b, c2), "VPWR", reach=r.row_height),
        Gate(c2, keep_cn.width, "fn"), Drain(cn_x, "cn", reach=Straps.cn_low(r))])
    nmos = cell.chain("n", [Drain(c1 - p.drain, "VGND", reach=0), Gate(c1, inv_x.width, "fn"), Drain(x_out, inv_x.drain)])
    # The fn pull-up's fingers alternate fn and VPWR drains; every fn drain lands on the fn strap
    keeping, fn_drains = [Drain(fn_x, "fn", reach=r.gate_licon_y)], [fn_x]
    for k, x in enumerate(keeps):
        keeping.append(Gate(x, keep_fn.width, "cn"))
        after = keeps[k + 1] if k + 1 < len(keeps) else c4
        if k % 2 == 0:
            keeping.append(Drain(p.middle(x, after) if k + 1 < len(keeps) or dual else x + p.drain, "VPWR", reach=r.row_height))
        else:
            keeping.append(Drain(x + p.drain, "fn", reach=r.gate_licon_y))
            fn_drains.append(x + p.drain)
    if dual:
        inverter = [Gate(c4, pull_xn.width, "cn"), Drain(xn_out, inv_xn.drain),
                    Gate(c4b, pull_xn.width, "cn"), Drain(c4b + p.drain, "VPWR", reach=r.row_height)]
        if keep_fn.fingers % 2:
            pmos_right = cell.chain("p", keeping + inverter)
            xn_li = pmos_right[len(keeping) + 1]
        else:
            cell.chain("p", keeping)
            xn_li = cell.chain("p", [Drain(c4 - p.drain, "VPWR", reach=r.row_height)] + inverter)[2]
        nmos_right = cell.chain("n", [Drain(xn_out, inv_xn.drain), Gate(c4b, inv_xn.width, "cn"),
                                      Drain(c4b + p.drain, "VGND", reach=0)])
    else:
        cell.chain("p", keeping)

    # Gates, joined above the pMOS row
    pulls = [device.width for device in (pull_x, pull_xn, keep_fn, keep_cn) if device is not None]
    join = cell.diff_span("p", max(pulls))[1] + r.poly_past_diff
    top = join + r.poly_width
    if top > r.row_height - r.poly_edge:
        raise ValueError(f"{cell.name}: the poly join at {top} nm crosses the row edge")
    low = r.ndiff_bottom - r.poly_past_diff
    pad_low = r.gate_licon_y - r.poly_around_licon_end
    pmos_low = r.pdiff_bottom - r.poly_past_diff
    half = r.gate_length // 2
    cell.poly(c1, low, top)
    cell.poly(c1b, pmos_low, top)
    cell.poly(c2, pad_low, top)
    cell.rect("poly", c1 - half, join, c2 + half, top)
    for x in keeps[1:]:
        cell.poly(x, pmos_low, top)
    if dual:
        cell.poly(c4b, low, top)
        cell.poly(c4, pmos_low, top)
        cell.poly(c3, pad_low, top)
        cell.rect("poly", c3 - half, join, c4b + half, top)
    elif len(keeps) > 1:
        cell.poly(c3, pad_low, top)
        cell.rect("poly", c3 - half, join, keeps[-1] + half, top)
    else:
        cell.poly(c3, pad_low, cell.diff_span("p", keep_fn.width)[1] + r.poly_past_diff)
    cell.gate_pad(c2)
    pad_cn = cell.gate_pad(c3)
    cell.rect("li", pad_cn.left, Straps.cn_low(r), pad_cn.right, pad_cn.top)

    # Outputs
    wires = [(nmos[2], pmos[2], inv_x.drain)]
    if dual:
        wires.append((nmos_right[0], xn_li, inv_xn.drain))
    for n_li, p_li, net in wires:
        wire = cell.rect("li", n_li.left, n_li.bottom, n_li.right, p_li.top)
        cell.pin(net, wire)

    right = (c4b if dual else keeps[-1]) + p.drain + p.end
    return {"fn": [c2, *fn_drains], "cn": [cn_x, c3], "right": right}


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

def network(cell, devices, plan, start, joins=None):
    """Draw the nMOS input networks from a plan, the first gate centred at start.

    plan is a list of device names and drains between them: ("VGND",), ("fn", "riser"),
    ("cn",) or (None,) for an uncontacted drain, with ("break",) between diffusion strips.
    An input with several fingers needs an entry in joins: ("poly", level) joins the
    fingers over the empty pMOS row at that level from the top, and only the first
    finger has a contact; ("li",) gives every finger a contact and joins them in li1.
    Returns the x of each strap landing and the right end.
    """
    r, p = cell.rules, Pitches(cell.rules)
    joins = joins or {}
    chains, landings, gates = [[]], {"fn": [], "cn": []}, []
    previous = None
    for n, step in enumerate(plan):
        if step == ("break",):
            chains.append([])
            continue
        if isinstance(step, str):
            device = devices[step]
            chains[-1].append(Gate(next_gate, device.width, device.gate))
            gates.append((device.gate, next_gate))
            previous = next_gate
            continue
        net, kind = step[0], step[1] if len(step) > 1 else ""
        offset = p.li if kind == "riser" else p.drain
        last = n == len(plan) - 1 or plan[n + 1] == ("break",)
        if not chains[-1]:
            drain_x = start - offset if previous is None else chains[-2][-1].x + p.break_
            next_gate = drain_x + offset
        elif last:
            drain_x = previous + offset
        else:
            gap = 2 * p.li if kind == "riser" else p.pads
            if devices[plan[n + 1]].width != chains[-1][-1].width:
                gap = max(gap, p.stepped)
            next_gate = previous + gap
            drain_x = p.middle(previous, next_gate)
        reach = {"VGND": 0, "riser": Straps.fn_y(r) + r.mcon_size // 2}.get(kind or net)
        chains[-1].append(Drain(drain_x, net or "", contact=net is not None, reach=reach))
        if net in landings:
            landings[net].append(drain_x)
    for items in chains:
        cell.chain("n", items)

    # Input gates: a contact in the band and an li pin up the empty pMOS row
    pad_top = r.gate_licon_y + r.licon_size + r.poly_around_licon_end
    pin_top = r.row_height - r.li_rail // 2 - r.li_space
    access = Straps.fn_y(r) + r.mcon_size // 2 + r.met1_around_mcon + r.met1_space
    short_top = access + r.met1_around_mcon + r.mcon_size + r.mcon_size // 2
    li_join = short_top + r.li_space
    low = r.ndiff_bottom - r.poly_past_diff
    fingers = {}
    for net, x in gates:
        fingers.setdefault(net, []).append(x)
    for net, xs in fingers.items():
        if len(xs) > 1 and net not in joins:
            raise ValueError(f"{cell.name}: input {net} has {len(xs)} fingers and no join")
    spans = [(min(xs), max(xs)) for net, xs in fingers.items() if joins.get(net, ("",))[0] == "li"]
    for net, xs in fingers.items():
        kind = joins.get(net, ("",))[0]
        padded = xs if kind == "li" else xs[:1]
        pieces = []
        for x in padded:
            cell.poly(x, low, pad_top)
            pad = cell.gate_pad(x)
            under = any(left < x < right for left, right in spans)
            top = li_join + r.li_width if kind == "li" else short_top if under else pin_top
            pieces.append(cell.rect("li", pad.left, pad.bottom, pad.right, top))
        if kind == "li":
            pieces.append(cell.rect("li", min(xs) - r.li_width // 2, li_join, max(xs) + r.li_width // 2, li_join + r.li_width))
        elif kind == "poly":
            level = joins[net][1]
            top = r.row_height - r.poly_edge - level * (r.poly_width + r.poly_space)
            if top - r.poly_width < pad_top + r.poly_space:
                raise ValueError(f"{cell.name}: poly join level {level} of {net} reaches the gate contacts")
            cell.poly(xs[0], pad_top, top)
            for x in xs[1:]:
                cell.poly(x, low, top)
            cell.rect("poly", min(xs) - r.gate_length // 2, top - r.poly_width, max(xs) + r.gate_length // 2, top)
        for piece in pieces:
            cell.pin(net, piece)
    right = chains[-1][-1].x + p.end
    return landings, right


#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------

def build(name, cdl, plan, out, joins=None):
    """Draw one cell from its CDL and input plan, and write its GDS."""
    rules = load_rules()
    p = Pitches(rules)
    ports, devices = read_cdl(cdl)

    # First pass finds the width, the second draws
    probe = Cell(name, 1, rules)
    first = plan_start(rules, plan)
    _, net_right = network(probe, devices, plan, first, joins)
    c1 = net_right + rules.diff_space + p.end + p.drain
    extent = core(probe, devices, c1)["right"] + rules.pdiff_hvtp_space
    sites = sites_for(extent, rules.site_width)

    cell = Cell(name, sites, rules)
    cell.template()
    cell.npc_band()
    landings, _ = network(cell, devices, plan, first, joins)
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
