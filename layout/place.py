#==============================================================================
# place.py : column placement of a cell's transistors
#==============================================================================

import itertools
from collections import Counter, defaultdict
from dataclasses import dataclass, field

RAILS = {"n": "VGND", "p": "VPWR"}
COVER_LIMIT = 4000
ALIGN_LIMIT = 60
EXTRA_MOST = 4
FLIPPED = "~"


class PlaceError(ValueError):
    pass


class SplitError(PlaceError):
    """A pMOS finger too wide to stand above another net's gate contact."""


#------------------------------------------------------------------------------
# Fingers
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Finger:
    name: str
    device: str
    row: str
    gate: str
    drain: str
    source: str
    width: int

    def other(self, net):
        if net == self.drain:
            return self.source
        if net == self.source:
            return self.drain
        raise PlaceError(f"{self.device} does not reach {net}")


def fingers_of(devices):
    """Every finger of every device, nfets in row n and pfets in row p."""
    found = []
    for device in devices.values():
        row = "p" if "pfet" in device.model.lower() else "n"
        for k in range(device.fingers):
            name = device.name if device.fingers == 1 else f"{device.name}.{k}"
            found.append(Finger(name, device.name, row, device.gate, device.drain, device.source, device.width))
    return found


#------------------------------------------------------------------------------
# Diffusion trails
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    finger: Finger
    left: str
    right: str


def trail_covers(fingers, limit=COVER_LIMIT):
    """Ways to cover one row's fingers with the fewest diffusion strips.

    Each strip is a tuple of Steps whose neighbours share a net. Fingers of one device
    are interchangeable, so covers that differ only in which finger stands where are
    dropped. Strips come in a canonical order; placements try every order and flip.
    """
    if not fingers:
        return [()]
    degree = Counter()
    for finger in fingers:
        degree[finger.drain] += 1
        degree[finger.source] += 1
    components = _components(fingers)
    least = sum(max(1, sum(1 for net in nets if degree[net] % 2) // 2) for nets in components)
    found, seen = [], set()

    def signature(strips):
        return tuple(sorted(tuple((step.finger.device, step.left, step.right) for step in strip) for strip in strips))

    def extend(strips, current, net, unused):
        if len(found) >= limit:
            return
        options = [finger for finger in unused if net in (finger.drain, finger.source)]
        if options:
            tried = set()
            for finger in options:
                key = (finger.device, finger.other(net))
                if key in tried:
                    continue
                tried.add(key)
                rest = unused - {finger}
                extend(strips, current + (Step(finger, net, finger.other(net)),), finger.other(net), rest)
            return
        closed = strips + (current,)
        if len(closed) > least:
            return
        if not unused:
            key = signature(closed)
            if key not in seen:
                seen.add(key)
                found.append(closed)
            return
        start(closed, unused)

    def start(strips, unused):
        local = Counter()
        for finger in unused:
            local[finger.drain] += 1
            local[finger.source] += 1
        odd_nets = sorted(net for net, count in local.items() if count % 2)
        starts = odd_nets or sorted(local)
        for net in starts:
            extend(strips, (), net, unused)

    start((), frozenset(fingers))
    if not found:
        raise PlaceError("no diffusion cover found")
    return found


def _components(fingers):
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for finger in fingers:
        parent[root(finger.drain)] = root(finger.source)
    groups = defaultdict(set)
    for net in list(parent):
        groups[root(net)].add(net)
    return list(groups.values())


def orderings(cover):
    """Every order and flip of a cover's strips, as one sequence of strips."""
    seen = set()
    for order in itertools.permutations(cover):
        for flips in itertools.product((False, True), repeat=len(order)):
            strips = tuple(_flipped(strip) if flip else strip for strip, flip in zip(order, flips))
            key = tuple(tuple((step.finger.device, step.left, step.right) for step in strip) for strip in strips)
            if key not in seen:
                seen.add(key)
                yield strips


def _flipped(strip):
    return tuple(Step(step.finger, step.right, step.left) for step in reversed(strip))


#------------------------------------------------------------------------------
# Placement
#------------------------------------------------------------------------------

@dataclass
class Column:
    n: Step | None = None
    p: Step | None = None

    def gate(self, row):
        step = getattr(self, row)
        return step.finger.gate if step else None

    @property
    def kind(self):
        if self.n and self.p:
            return "full" if self.n.finger.gate == self.p.finger.gate else "split"
        return "n" if self.n else "p"


@dataclass
class Placement:
    columns: list
    strips: dict                               # row: list of lists of column indices
    pads: set = field(default_factory=set)     # columns given room for a gate contact

    def describe(self):
        lines = []
        for row in ("p", "n"):
            cells = []
            for column in self.columns:
                step = getattr(column, row)
                cells.append(f"{step.finger.name}({step.finger.gate})" if step else "-")
            lines.append(f"{row}: " + " | ".join(cells))
        return "\n".join(lines)


def align(n_strips, p_strips, split_max, extra=2, limit=ALIGN_LIMIT):
    """Monotone pairings of the two rows' gates into columns.

    A column holds at most one gate of each row. Gates of the same net share a column
    with one poly; gates of different nets may share one only if the pMOS finger is no
    wider than split_max, so that its poly stops above the nMOS gate contact. At most
    extra columns more than the longer row are tried, pairings first.
    """
    n_seq = [(k, step) for k, strip in enumerate(n_strips) for step in strip]
    p_seq = [(k, step) for k, strip in enumerate(p_strips) for step in strip]
    most = max(len(n_seq), len(p_seq)) + extra
    found = []

    def pairs(n_step, p_step):
        return n_step.finger.gate == p_step.finger.gate or p_step.finger.width <= split_max

    def walk(i, j, columns):
        if len(found) >= limit:
            return
        left = max(len(n_seq) - i, len(p_seq) - j)
        if len(columns) + left > most:
            return
        if i == len(n_seq) and j == len(p_seq):
            found.append(list(columns))
            return
        if i < len(n_seq) and j < len(p_seq) and pairs(n_seq[i][1], p_seq[j][1]):
            walk(i + 1, j + 1, columns + [Column(n_seq[i][1], p_seq[j][1])])
        if i < len(n_seq):
            walk(i + 1, j, columns + [Column(n_seq[i][1], None)])
        if j < len(p_seq):
            walk(i, j + 1, columns + [Column(None, p_seq[j][1])])

    walk(0, 0, [])
    placements = []
    for columns in found:
        strips = {}
        for row, seq in (("n", n_seq), ("p", p_seq)):
            index = {id(step): k for k, column in enumerate(columns) for step in [getattr(column, row)] if step}
            groups = defaultdict(list)
            for strip_number, step in seq:
                groups[strip_number].append(index[id(step)])
            strips[row] = [groups[k] for k in sorted(groups)]
        placements.append(Placement(columns, strips))
    return placements


#------------------------------------------------------------------------------
# Gate contacts
#------------------------------------------------------------------------------

def _padded(placement):
    """The placement with a gate contact assumed on every column that holds an nMOS gate."""
    placement.pads = {k for k, column in enumerate(placement.columns) if column.n}
    return placement


def reachable(placement):
    """True when every pMOS gate that shares its column with another net's nMOS gate can
    reach, along the poly bar above the pMOS row, a column of its own net whose poly can
    come down to the gate contact band."""
    columns = placement.columns
    for k, column in enumerate(columns):
        if column.kind != "split":
            continue
        net = column.p.finger.gate
        found = False
        for direction in (-1, 1):
            j = k + direction
            while 0 <= j < len(columns):
                other = columns[j]
                if other.p and other.p.finger.gate != net:
                    break
                if other.p and other.kind != "split":
                    found = True
                    break
                j += direction
            if found:
                break
        if not found:
            return False
    return True


#------------------------------------------------------------------------------
# Search
#------------------------------------------------------------------------------

def candidates(fingers, split_max, preferred=None, limit=COVER_LIMIT, extra=1):
    """Placements in no particular order; a preferred order is checked and used alone."""
    rows = {row: [finger for finger in fingers if finger.row == row] for row in "np"}
    if preferred is not None:
        placement = check_order(rows, preferred, split_max)
        if not reachable(placement):
            raise PlaceError("the preferred order leaves a pMOS gate that no poly bar can reach")
        yield _padded(placement)
        return
    covers = {row: trail_covers(rows[row], limit) for row in "np"}
    for more in range(extra, EXTRA_MOST + 1):
        found = False
        for placement in _aligned(covers, split_max, more):
            found = True
            yield placement
        if found:
            return


def _aligned(covers, split_max, extra):
    seen = set()
    for n_cover in covers["n"]:
        for n_strips in orderings(n_cover):
            for p_cover in covers["p"]:
                for p_strips in orderings(p_cover):
                    for placement in align(n_strips, p_strips, split_max, extra):
                        # A placement and its mirror image are the same cell
                        key = _signature(placement.columns)
                        mirror = _signature(placement.columns[::-1], flip=True)
                        if key in seen or mirror in seen or not reachable(placement):
                            continue
                        seen.add(key)
                        yield _padded(placement)


def _signature(columns, flip=False):
    def side(step):
        if step is None:
            return None
        left, right = (step.right, step.left) if flip else (step.left, step.right)
        return (step.finger.device, left, right)
    return tuple((side(column.n), side(column.p)) for column in columns)


def order_of(placement):
    """The family-script form of a placement: finger names by column, "|" between strips,
    and a trailing "~" on a finger whose source lies to the left."""
    order = {}
    for row in "np":
        strip_of = {k: number for number, strip in enumerate(placement.strips[row]) for k in strip}
        items, previous = [], None
        for k, column in enumerate(placement.columns):
            step = getattr(column, row)
            if step is not None:
                if previous is not None and strip_of[k] != previous:
                    items.append("|")
                previous = strip_of[k]
            if step is None:
                items.append(None)
            else:
                flipped = step.left != step.finger.drain
                items.append(step.finger.name + (FLIPPED if flipped else ""))
        order[row] = items
    return order


def check_order(rows, preferred, split_max):
    """A Placement from a family script's order, after checking that it is one.

    preferred maps each row to a list of columns, each a finger name or None, with
    "|" between diffusion strips. The order must hold every finger once, neighbours in
    a strip must share a net, and both rows must have the same number of columns.
    """
    by_name = {row: {finger.name: finger for finger in rows[row]} for row in "np"}
    if not isinstance(preferred, dict) or set(preferred) != {"n", "p"}:
        raise PlaceError("a preferred order gives the rows n and p")
    lengths = {row: sum(1 for item in preferred[row] if item != "|") for row in "np"}
    if lengths["n"] != lengths["p"]:
        raise PlaceError(f"the preferred rows have {lengths['n']} and {lengths['p']} columns")
    columns = [Column() for _ in range(lengths["n"])]
    strips = {}
    for row in "np":
        named = [item.rstrip(FLIPPED) for item in preferred[row] if item not in ("|", None)]
        missing = set(by_name[row]) - set(named)
        extra = [name for name in named if name not in by_name[row]]
        if missing or extra or len(named) != len(set(named)):
            raise PlaceError(f"the preferred {row} row must name every finger once "
                             f"(missing {sorted(missing)}, unknown or repeated {sorted(set(extra))})")
        groups, current, k = [], [], 0
        for item in preferred[row]:
            if item == "|":
                if current:
                    groups.append(current)
                current = []
                continue
            if item is not None:
                current.append((k, by_name[row][item.rstrip(FLIPPED)], item.endswith(FLIPPED)))
            k += 1
        if current:
            groups.append(current)
        row_strips = []
        for group in groups:
            steps = _orient(group, row)
            for (k, _, _), step in zip(group, steps):
                setattr(columns[k], row, step)
            row_strips.append([k for k, _, _ in group])
        strips[row] = row_strips
    for k, column in enumerate(columns):
        if column.n and column.p and column.kind == "split" and column.p.finger.width > split_max:
            raise SplitError(f"column {k}: {column.p.finger.name} is too wide to share a column with "
                             f"{column.n.finger.name}; a split column holds a pMOS finger of at most {split_max} nm")
    return Placement(columns, strips)


def _orient(group, row):
    """Steps for (column, finger, flipped) that must form one strip, or an error naming
    the neighbours that share no net."""
    steps = []
    for k, finger, flipped in group:
        left, right = (finger.source, finger.drain) if flipped else (finger.drain, finger.source)
        if steps and steps[-1].right != left:
            raise PlaceError(f"the preferred {row} strip has {steps[-1].finger.name} and {finger.name} "
                             f"side by side with no net in common")
        steps.append(Step(finger, left, right))
    return steps
