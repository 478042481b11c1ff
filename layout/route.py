#==============================================================================
# route.py : li1 and poly router for one row cell
#==============================================================================

import heapq
from collections import Counter, defaultdict
from dataclasses import dataclass, field

ROUNDS = 80
STALL = 15
GROWTH = 1.5
HISTORY = 1.0
SHARE = 6.0
BUCKET = 400


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def gap(self, other):
        """Chebyshev distance between two rectangles, 0 when they touch or overlap."""
        dx = max(0, other.x1 - self.x2, self.x1 - other.x2)
        dy = max(0, other.y1 - self.y2, self.y1 - other.y2)
        return max(dx, dy)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def touches(self, other):
        """True when two rectangles overlap or share an edge of positive length."""
        overlap_x = min(self.x2, other.x2) - max(self.x1, other.x1)
        overlap_y = min(self.y2, other.y2) - max(self.y1, other.y1)
        return (overlap_x >= 0 and overlap_y > 0) or (overlap_x > 0 and overlap_y >= 0)


class Buckets:
    """Rectangles of one layer and their nets, filed in square buckets for spacing queries."""

    def __init__(self):
        self.buckets = defaultdict(list)

    def add(self, net, rect):
        for bx in range(rect.x1 // BUCKET, rect.x2 // BUCKET + 1):
            for by in range(rect.y1 // BUCKET, rect.y2 // BUCKET + 1):
                self.buckets[(bx, by)].append((net, rect))

    def clear(self, rect, net, space):
        """True when no rectangle of another net comes closer to rect than space."""
        for bx in range((rect.x1 - space) // BUCKET, (rect.x2 + space) // BUCKET + 1):
            for by in range((rect.y1 - space) // BUCKET, (rect.y2 + space) // BUCKET + 1):
                for owner, other in self.buckets.get((bx, by), ()):
                    if owner != net and rect.gap(other) < space:
                        return False
        return True


@dataclass
class Shape:
    key: tuple
    rects: dict                  # layer: Rect
    fixed: str | None = None     # net that owns a shape drawn already
    owner: str | None = None     # net that alone may use the shape
    cost: float = 1.0
    leaf: bool = False           # a terminal that leads nowhere else


@dataclass
class Problem:
    """Shapes, their links and each net's terminal groups.

    space maps a layer to its least spacing. groups maps a net to a list of terminal
    groups, each a list of shape keys of which one must join the net's tree.
    """
    shapes: list
    links: list
    space: dict
    width: dict                  # least width of each layer that fills may join; cut layers are absent
    groups: dict
    keep_out: dict = field(default_factory=dict)   # layer: [(Rect, least distance)] no shape may near


class Router:
    """Negotiated-congestion routing over shapes on li1, poly and met1.

    Two shapes of different nets clash when they share a layer and come closer than its
    spacing. Each round reroutes every net around the others at a price that grows with
    the clashes it makes, until none is left.
    """

    def __init__(self, problem):
        self.problem = problem
        self.keys = [shape.key for shape in problem.shapes]
        self.shapes = problem.shapes
        self.index = {key: n for n, key in enumerate(self.keys)}
        if len(self.index) != len(self.keys):
            raise RouteError("two shapes share a key")
        for net, groups in problem.groups.items():
            if any(not group for group in groups):
                raise RouteError(f"{net}: a terminal group holds no shape")
        self.links = [[] for _ in self.keys]
        for a, b in problem.links:
            self.links[self.index[a]].append(self.index[b])
            self.links[self.index[b]].append(self.index[a])
        self._clash_pairs()

    def _clash_pairs(self):
        count = len(self.keys)
        self.clash = [[] for _ in range(count)]
        for layer, space in self.problem.space.items():
            grid = defaultdict(list)
            members = [(n, shape.rects[layer]) for n, shape in enumerate(self.shapes) if layer in shape.rects]
            for n, r in members:
                for bx in range((r.x1 - space) // BUCKET, (r.x2 + space) // BUCKET + 1):
                    for by in range((r.y1 - space) // BUCKET, (r.y2 + space) // BUCKET + 1):
                        grid[(bx, by)].append((n, r))
            for n, r in members:
                seen = {n}
                for bx in range(r.x1 // BUCKET, r.x2 // BUCKET + 1):
                    for by in range(r.y1 // BUCKET, r.y2 // BUCKET + 1):
                        for other, other_rect in grid[(bx, by)]:
                            if other > n and other not in seen:
                                seen.add(other)
                                if r.gap(other_rect) < space:
                                    self.clash[n].append(other)
                                    self.clash[other].append(n)
        for n in range(count):
            self.clash[n] = sorted(set(self.clash[n]))
        self.barred = [set() for _ in range(count)]
        for n in range(count):
            for other in self.clash[n]:
                if self.shapes[other].fixed:
                    self.barred[n].add(self.shapes[other].fixed)

    def usable(self, n, net):
        shape = self.shapes[n]
        if shape.fixed and shape.fixed != net:
            return False
        if shape.owner and shape.owner != net:
            return False
        barred = self.barred[n]
        return not barred or barred == {net}

    # Rounds

    def route(self, rounds=ROUNDS, stall=STALL, growth=GROWTH):
        """Routes every net; each of a few fixed net orders gets its own rounds."""
        p = self.problem
        orders = [sorted(p.groups, key=lambda net: (-len(p.groups[net]), net)), sorted(p.groups),
                  sorted(p.groups, reverse=True)]
        failure = None
        for nets in orders:
            try:
                return self._rounds(nets, rounds, stall, growth)
            except RouteError as error:
                failure = error
        raise failure

    def _rounds(self, nets, rounds, stall=STALL, growth=GROWTH):
        self.history = [0.0] * len(self.keys)
        self.blocked = [Counter() for _ in self.keys]
        used = {net: set() for net in nets}
        pressure = 1.0
        clashes = set()
        best = []
        for round_number in range(rounds):
            for net in nets:
                self._occupy(used[net], net, -1)
                used[net] = self._route_net(net, pressure)
                self._occupy(used[net], net, +1)
            clashes = self._clashes(used)
            if not clashes:
                return {net: [self.keys[n] for n in shapes] for net, shapes in used.items()}, dict(self.fills)
            best.append(len(clashes))
            if round_number >= stall and min(best[-stall:]) >= min(best[:-stall]):
                break
            for n in clashes:
                self.history[n] += HISTORY
            pressure *= growth
        raise RouteError(f"routing did not settle in {round_number + 1} rounds; {len(clashes)} shapes still clash")

    def _occupy(self, shapes, net, sign):
        for n in shapes:
            for other in self.clash[n]:
                self.blocked[other][net] += sign
                if not self.blocked[other][net]:
                    del self.blocked[other][net]

    def _price(self, n, net, pressure):
        others = sum(1 for owner in self.blocked[n] if owner != net)
        return self.shapes[n].cost + self.history[n] + pressure * SHARE * others

    def _route_net(self, net, pressure):
        groups = [[self.index[key] for key in group] for group in self.problem.groups[net]]
        if not groups:
            return set()
        groups.sort(key=lambda group: (len(group) != 1, len(group)))
        first = [n for n in groups.pop(0) if self.usable(n, net)]
        if not first:
            raise RouteError(f"{net}: no terminal of its first group can be used")
        tree = {min(first, key=lambda n: self._price(n, net, pressure))}
        pending = [group for group in groups if not tree.intersection(group)]
        while pending:
            targets = {n for group in pending for n in group}
            path = self._search(net, tree, targets, pressure)
            if path is None:
                raise RouteError(f"{net}: no path to {self.keys[pending[0][0]]}")
            tree.update(path)
            pending = [group for group in pending if not tree.intersection(group)]
        return tree

    def _search(self, net, tree, targets, pressure):
        best = {n: 0.0 for n in tree}
        queue = [(0.0, n) for n in tree]
        heapq.heapify(queue)
        back = {}
        while queue:
            cost, n = heapq.heappop(queue)
            if cost > best[n]:
                continue
            if n in targets and n not in tree:
                path = [n]
                while path[-1] in back:
                    path.append(back[path[-1]])
                return [k for k in path if k not in tree]
            if self.shapes[n].leaf and n not in tree:
                continue
            for link in self.links[n]:
                if not self.usable(link, net):
                    continue
                shape = self.shapes[link]
                if (shape.fixed or shape.leaf) and link not in targets and link not in tree:
                    continue
                total = cost + self._price(link, net, pressure)
                if total < best.get(link, float("inf")):
                    best[link] = total
                    back[link] = n
                    heapq.heappush(queue, (total, link))
        return None

    def _clashes(self, used):
        owner = {}
        for net, shapes in used.items():
            for n in shapes:
                owner[n] = net
        for n, shape in enumerate(self.shapes):
            if shape.fixed:
                owner.setdefault(n, shape.fixed)
        by_layer = defaultdict(Buckets)
        for n, net in owner.items():
            for layer, rect in self.shapes[n].rects.items():
                by_layer[layer].add(net, rect)
        clashes = set()
        self.fills = defaultdict(list)
        for n, net in owner.items():
            for other in self.clash[n]:
                if other not in owner:
                    continue
                if owner[other] != net:
                    clashes.add(n)
                    clashes.add(other)
                elif other > n and not self._fill(n, other, net, by_layer):
                    clashes.add(n)
                    clashes.add(other)
        return clashes

    def _fill(self, a, b, net, by_layer):
        """Fills the gap between two near shapes of one net, if that keeps clear of the
        other nets; False when no fill does."""
        for layer, space in self.problem.space.items():
            if layer not in self.shapes[a].rects or layer not in self.shapes[b].rects:
                continue
            first, second = self.shapes[a].rects[layer], self.shapes[b].rects[layer]
            if not 0 < first.gap(second) < space:
                continue
            # Cuts such as mcon are never merged, so two of one net must keep their spacing
            if layer not in self.problem.width:
                return False
            keep_out = self.problem.keep_out.get(layer, ())
            for option in fill_options(first, second, self.problem.width[layer]):
                if all(by_layer[layer].clear(rect, net, space) for rect in option) and \
                        all(rect.gap(obstacle) >= distance and not _overlaps(rect, obstacle)
                            for rect in option for obstacle, distance in keep_out):
                    self.fills[net].append((layer, option))
                    for rect in option:
                        by_layer[layer].add(net, rect)
                    break
            else:
                return False
        return True


def fill_options(a, b, width):
    """Ways to join two shapes that come closer than their spacing: one bridge where they
    face each other squarely, or an L through either shape's row or column."""
    bridge = bridge_rect(a, b, width)
    if bridge is not None:
        return [[bridge]]
    options = []
    for first, second in ((a, b), (b, a)):
        row = Rect(min(first.x1, second.x1), first.y1, max(first.x2, second.x2), first.y2)
        column = Rect(first.x1, min(first.y1, second.y1), first.x2, max(first.y2, second.y2))
        for leg in (row, column):
            if leg.gap(second) == 0 and not leg.touches(second):
                continue
            joint = bridge_rect(leg, second, width) if leg.gap(second) else None
            if leg.gap(second) and joint is None:
                continue
            options.append([leg] + ([joint] if joint else []))
    return options


def bridge_rect(a, b, width=1):
    """The fill between two shapes that face each other across a gap over at least width,
    or None when they touch or meet less squarely."""
    if a.gap(b) == 0:
        return None
    x1, x2 = max(a.x1, b.x1), min(a.x2, b.x2)
    y1, y2 = max(a.y1, b.y1), min(a.y2, b.y2)
    if x2 - x1 >= width:
        return Rect(x1, min(a.y2, b.y2), x2, max(a.y1, b.y1))
    if y2 - y1 >= width:
        return Rect(min(a.x2, b.x2), y1, max(a.x1, b.x1), y2)
    return None


def _overlaps(a, b):
    return min(a.x2, b.x2) > max(a.x1, b.x1) and min(a.y2, b.y2) > max(a.y1, b.y1)
