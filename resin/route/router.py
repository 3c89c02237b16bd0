"""Grid maze router on met1, met2 and met3 with shields and matched-length groups.

Nets are found by an A* search over one grid shared by the three layers, where a step along
the layer's preferred direction is cheapest and a via costs a little more than a step. A
shielded net may only use nodes whose eight neighbours on the same layer can take a vss
wire, and those neighbours become shield nodes once the path is laid. A matched group is a
star from one pin bar: every branch is brought to the length of the longest, either by
square bumps off its straight runs or through a waypoint whose distances to both ends add
up to that length.
"""

from __future__ import annotations

import heapq
import time
from collections import deque
from dataclasses import dataclass, field

from resin.layout import Box, Canvas, Pin, snap
from resin.route.grid import NM, ROUTING, Grid, Rect, RouteError, nm, read_shapes

STEP = 10
ACROSS = 25         # a step against the layer's preferred direction
VIA = 15
TRIES = 60          # waypoints tried for one matched branch
SLACK = 6
ROUNDS = 5
END_REACH = 3       # shield nodes this near a path end count as that end
TIE_STEPS = 40

# Every point of a shield stays within half this length of vss metal, measured along the
# shield and its ties, so a straight run is tied at least every 20 um. That keeps the worst
# point of a 0.2 um met2 shield within 10 um of wire, about 6 ohm at 0.125 ohm/sq, of vss.
TIE_INTERVAL = 20.0
TIE_REACH = 8       # grid steps a tie along the way may take to reach vss metal


def tolerance(lengths: list[float]) -> float:
    mean = sum(lengths) / len(lengths)
    return max(0.01 * mean, 0.5)


@dataclass
class GroupReport:
    net: str
    lengths: list
    shielded: bool = False
    seconds: float = 0.0
    paths: list = field(default_factory=list)

    @property
    def mean(self) -> float:
        return sum(self.lengths) / len(self.lengths)

    @property
    def spread(self) -> float:
        return max(self.lengths) - min(self.lengths)

    @property
    def tolerance(self) -> float:
        return tolerance(self.lengths)

    @property
    def within(self) -> bool:
        return all(abs(length - self.mean) <= self.tolerance + 1e-9 for length in self.lengths)

    @property
    def deviation(self) -> float:
        return max(abs(length - self.mean) for length in self.lengths)

    def line(self) -> str:
        paths = " ".join(f"{length:.2f}" for length in self.lengths)
        return (f"{self.net}: paths {paths} um, mean {self.mean:.2f} um, spread {self.spread:.2f} um, "
                f"farthest from the mean {self.deviation:.2f} um against {self.tolerance:.2f} um")


@dataclass(frozen=True)
class Tap:
    """A unit hanging off a straight line: where along the line, and the wire from there to it."""
    unit: str
    line: float         # the line's centre across its length
    x: float
    link: float


def unit_lengths(ends: list, taps: list) -> dict:
    """Wire length from a group pin to every tap, the shortest way through any branch that lands
    on the tap's line, then along the line and down the tap's link. Ends are (line, x, branch
    length) for every branch."""
    if not ends or not taps:
        raise RouteError("unit lengths need at least one branch end and one tap")
    lengths = {}
    for tap in taps:
        ways = [length + abs(x - tap.x) for line, x, length in ends if abs(line - tap.line) < 0.01]
        if not ways:
            raise RouteError(f"unit {tap.unit}: no branch lands on its line at {tap.line:g} um")
        if tap.link < 0:
            raise RouteError(f"unit {tap.unit}: negative link length {tap.link:g} um")
        lengths[tap.unit] = min(ways) + tap.link
    return lengths


def widest_spread(reports: list[GroupReport]) -> GroupReport:
    if not reports:
        raise RouteError("no matched group to compare")
    return max(reports, key=lambda report: report.spread)


@dataclass
class Path:
    net: str
    nodes: list
    shielded: bool = False

    def length(self, grid: Grid) -> float:
        total = 0
        for a, b in zip(self.nodes, self.nodes[1:]):
            if a[0] == b[0]:
                (xa, ya), (xb, yb) = grid.centre(a[1], a[2]), grid.centre(b[1], b[2])
                total += abs(xa - xb) + abs(ya - yb)
        return total / NM


@dataclass
class Router:
    canvas: Canvas
    area: Box
    origin: tuple | None = None
    shield_net: str = "vss"
    rows: tuple = ()
    columns: tuple = ()
    grid: Grid = field(init=False)
    paths: list = field(default_factory=list)
    bars: list = field(default_factory=list)
    occupied: dict = field(default_factory=dict)
    reports: list = field(default_factory=list)
    reserved: dict = field(default_factory=dict)
    crossing: dict = field(default_factory=dict)       # nodes that may only be crossed, and which way
    no_detour: set = field(default_factory=set)        # nodes that take no bump or waypoint
    bare: set = field(default_factory=set)             # nodes where a shielded net goes unshielded
    seconds: float = 0.0
    ends_tied: list = field(default_factory=lambda: [0, 0])     # shielded path ends tied, of all
    ties_along: int = 0
    untied: list = field(default_factory=list)     # (node, um from vss) where no tie could be laid
    units: list = field(default_factory=list)      # per-unit length reports that a cell adds

    def __post_init__(self):
        self.grid = Grid(self.canvas.tech, self.area, self.origin, self.rows, self.columns)
        for layer, net, rect in read_shapes(self.canvas):
            self.grid.add(layer, net, rect)

    # obstructions

    def block(self, box: Box, layers=ROUTING) -> None:
        for layer in layers:
            self.grid.block(layer, Rect.of(box))

    def _shapes_on(self, layer: str) -> list:
        index = self.canvas.layout.layer(*self.canvas.tech.layer(layer))
        rects = []
        iterator = self.canvas.cell.begin_shapes_rec(index)
        while not iterator.at_end():
            b = iterator.shape().bbox().transformed(iterator.trans())
            rects.append(Rect(b.left, b.bottom, b.right, b.top))
            iterator.next()
        return rects

    def keep_off(self, layer: str, under: tuple, margin: float, boxes=None) -> None:
        """Keep the routing layers in under at least margin clear of the shapes on layer,
        or of the given boxes on it."""
        rects = [Rect.of(box) for box in boxes] if boxes is not None else self._shapes_on(layer)
        for rect in rects:
            for routing in under:
                self.grid.block(routing, rect, nm(margin))

    def cross_only(self, layer: str, margin: float) -> None:
        """Let routes pass under the shapes on layer only straight across them, on the routing
        layer whose preferred direction crosses each shape, so that no run follows one."""
        for rect in self._shapes_on(layer):
            across = "v" if rect.x2 - rect.x1 >= rect.y2 - rect.y1 else "h"
            for rules in self.grid.rules:
                for node in self.grid.nodes_near(rules.name, rect, nm(margin)):
                    if rules.direction != across or self.crossing.get(node, across) != across:
                        self.grid.over[node].add(None)
                    else:
                        self.crossing[node] = across

    # node tests

    def _shield_fits(self, node, net=None) -> bool:
        holder = self.occupied.get(node)
        return (holder in (None, self.shield_net) and self.reserved.get(node) in (None, net)
                and self.grid.clear_for(self.shield_net, node))

    def reserve(self, pin: Pin) -> None:
        """Keep the way into a terminal free of other nets until its own group is routed."""
        _check_pin(pin.net, pin, "terminal")
        for node in self._exempt(self._terminal_nodes(pin.net, pin)):
            if self.grid.inside(node) and self.reserved.get(node, pin.net) == pin.net:
                self.reserved[node] = pin.net
            elif self.grid.inside(node):
                self.reserved[node] = None

    @staticmethod
    def _ring(node):
        l, i, j = node
        return [(l, i + di, j + dj) for di in (-1, 0, 1) for dj in (-1, 0, 1) if di or dj]

    def _usable(self, net: str, node, shielded: bool, exempt: set, own: set, reuse: bool = False) -> bool:
        holder = self.occupied.get(node)
        if holder is not None and not (reuse and holder == net):
            return False
        if self.reserved.get(node, net) != net or not self.grid.clear_for(net, node):
            return False
        if not shielded or node in exempt:
            return True
        for q in self._ring(node):
            if q in own or (self.grid.touches(net, q) and self.grid.clear_for(net, q)):
                continue
            if not self._shield_fits(q, net):
                return False
        return True

    def _exempt(self, ends) -> set:
        """The ends and their neighbours on every layer, where no shield is asked for."""
        near = set()
        for _, i, j in ends:
            for l in range(len(self.grid.layers)):
                near.add((l, i, j))
                near.update(self._ring((l, i, j)))
        return near

    def _neighbours(self, node):
        l, i, j = node
        horizontal = self.grid.rules[l].direction == "h"
        here = self.crossing.get(node)
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            axis = "h" if di else "v"
            nxt = (l, i + di, j + dj)
            if here not in (None, axis) or self.crossing.get(nxt, axis) != axis:
                continue
            yield nxt, STEP if (di != 0) == horizontal else ACROSS
        if here is None:
            for dl in (-1, 1):
                if 0 <= l + dl < len(self.grid.layers) and (l + dl, i, j) not in self.crossing:
                    yield (l + dl, i, j), VIA

    def _joined(self, node):
        """Neighbours as drawn metal joins them, whatever the crossing rules."""
        l, i, j = node
        for q in ((l, i + 1, j), (l, i - 1, j), (l, i, j + 1), (l, i, j - 1)):
            yield q, STEP
        for dl in (-1, 1):
            if 0 <= l + dl < len(self.grid.layers):
                yield (l + dl, i, j), VIA

    # search

    def _search(self, net, sources, targets, shielded, exempt, own=frozenset(), reuse=False, limit=None):
        targets = set(targets)
        if not targets or not sources:
            return None
        tx1 = min(t[1] for t in targets)
        tx2 = max(t[1] for t in targets)
        ty1 = min(t[2] for t in targets)
        ty2 = max(t[2] for t in targets)

        def estimate(node):
            _, i, j = node
            return STEP * (max(tx1 - i, 0, i - tx2) + max(ty1 - j, 0, j - ty2))

        parent = {}
        cost = {}
        heap = []
        for s in sources:
            if self._usable(net, s, shielded, exempt, own, reuse):
                cost[s] = 0
                parent[s] = None
                heapq.heappush(heap, (estimate(s), 0, s))
        usable = {}
        while heap:
            _, g, node = heapq.heappop(heap)
            if g > cost.get(node, 1 << 60):
                continue
            if node in targets:
                path = []
                while node is not None:
                    path.append(node)
                    node = parent[node]
                return path[::-1]
            for nxt, step in self._neighbours(node):
                if not self.grid.inside(nxt):
                    continue
                ok = usable.get(nxt)
                if ok is None:
                    ok = usable[nxt] = self._usable(net, nxt, shielded, exempt, own, reuse)
                if not ok:
                    continue
                g2 = g + step
                if limit is not None and g2 > limit:
                    continue
                if g2 < cost.get(nxt, 1 << 60):
                    cost[nxt] = g2
                    parent[nxt] = node
                    heapq.heappush(heap, (g2 + estimate(nxt), g2, nxt))
        return None

    def _distances(self, net, sources, shielded, exempt) -> dict:
        """Planar steps from the nearest source to every reachable node; vias count no length."""
        distance = {}
        queue = deque()
        for s in sources:
            if self._usable(net, s, shielded, exempt, set()):
                distance[s] = 0
                queue.append(s)
        while queue:
            node = queue.popleft()
            for nxt, step in self._neighbours(node):
                if nxt in distance or not self.grid.inside(nxt):
                    continue
                if not self._usable(net, nxt, shielded, exempt, set()):
                    continue
                if step == VIA:
                    distance[nxt] = distance[node]
                    queue.appendleft(nxt)
                else:
                    distance[nxt] = distance[node] + 1
                    queue.append(nxt)
        return distance

    # laying paths

    def _lay(self, path: Path, exempt: set) -> list:
        """Occupy the path's nodes and its shield nodes; return what was taken, for undoing."""
        taken = []
        on_path = set(path.nodes)
        for node in path.nodes:
            if node not in self.occupied:
                self.occupied[node] = path.net
                taken.append(node)
        if path.shielded:
            for node in path.nodes:
                if node in exempt:
                    continue
                for q in self._ring(node):
                    if q in on_path or q in self.occupied:
                        continue
                    if self.grid.touches(path.net, q):
                        continue
                    self.occupied[q] = self.shield_net
                    taken.append(q)
        return taken

    def _undo(self, taken: list) -> None:
        for node in taken:
            del self.occupied[node]

    def _terminal_nodes(self, net: str, pin: Pin) -> list:
        if pin.layer not in self.grid.layers:
            raise RouteError(f"net {net}: pin on {pin.layer}, which the router does not reach")
        l = self.grid.layers.index(pin.layer)
        half = self.grid.rules[l].pad // 2
        r = Rect.of(pin.box)
        reach = Rect(r.x1 - half, r.y1 - half, r.x2 + half, r.y2 + half)
        nodes = [n for n in self.grid.nodes_in(pin.layer, reach)
                 if self.grid.touches(net, n) and self.grid.clear_for(net, n)]
        if not nodes:
            raise RouteError(f"net {net}: no grid node fits on its pin at {_where(pin.box)}")
        return nodes

    def route(self, net: str, start: Pin, end: Pin, shielded: bool = False, reuse: bool = False) -> Path:
        """Connect two pins of one net by the cheapest path; with reuse the path may run over
        the net's own earlier routes, as a pin already reached by one must be for the next."""
        _check_pin(net, start, "start")
        _check_pin(net, end, "end")
        sources = self._terminal_nodes(net, start)
        targets = self._terminal_nodes(net, end)
        exempt = self._exempt(sources + targets) | self.bare
        nodes = self._search(net, sources, targets, shielded, exempt, reuse=reuse)
        if nodes is None:
            raise RouteError(f"net {net}: no path from {_where(start.box)} to {_where(end.box)}")
        path = Path(net, nodes, shielded)
        self._lay(path, exempt)
        self.paths.append(path)
        return path

    def route_group(self, net: str, pin: Pin, terminals, shielded: bool = False) -> GroupReport:
        """Draw the pin bar and reach every terminal from it by paths of one length."""
        started = time.perf_counter()
        _check_pin(net, pin, "pin")
        if not isinstance(terminals, (list, tuple)) or not terminals:
            raise RouteError(f"net {net}: a matched group needs a list of terminal pins, got {terminals!r}")
        for k, terminal in enumerate(terminals):
            _check_pin(net, terminal, f"terminal {k}")
        if not any(bar.net == net and bar.box == pin.box for bar in self.bars):
            self.pin_bar(pin)
        sources = self._terminal_nodes(net, pin)
        ends = [self._terminal_nodes(net, t) for t in terminals]

        before = dict(self.occupied)
        target = None
        first = []
        report = None
        for _ in range(ROUNDS):
            self.occupied = dict(before)
            try:
                paths = self._star(net, sources, ends, shielded, target, first)
            except BranchError as error:
                # the branch that found no way through goes first next time
                self.occupied = before
                if error.branch in first:
                    raise
                first.insert(0, error.branch)
                continue
            except RouteError:
                self.occupied = before
                raise
            lengths = [p.length(self.grid) for p in paths]
            report = GroupReport(net, lengths, shielded, paths=paths)
            if report.within:
                self.reserved = {n: holder for n, holder in self.reserved.items() if holder != net}
                self.paths.extend(paths)
                report.seconds = time.perf_counter() - started
                self.reports.append(report)
                return report
            # a target one step longer changes the parity of every branch
            longest = max(_steps(p.nodes) for p in paths)
            target = longest + 1 if target == longest else longest
        self.occupied = before
        if report is None:
            raise RouteError(f"net {net}: no order of its {len(terminals)} branches could be laid")
        raise RouteError(f"net {net}: cannot reach its {len(terminals)} terminals by paths within "
                         f"{report.tolerance:.2f} um of one length (best spread {report.spread:.2f} um)")

    def _star(self, net, sources, ends, shielded, target, first=()):
        """One pass over the branches; the length in steps is the longest shortest branch unless given."""
        if target is None:
            longest = 0
            for k, end in enumerate(ends):
                nodes = self._search(net, sources, end, shielded, self._exempt(sources + end) | self.bare)
                if nodes is None:
                    raise RouteError(f"net {net}: no path from its pin to terminal {k} "
                                     f"at {_node_where(self.grid, end[0])}")
                longest = max(longest, _steps(nodes))
            steps = longest
        else:
            steps = target

        # the branches that need the most detour take their room first
        order = sorted(range(len(ends)), key=lambda k: _gap(sources, ends[k]))
        order = list(first) + [k for k in order if k not in first]
        paths = [None] * len(ends)
        for k in order:
            free = [s for s in sources if s not in self.occupied]
            exempt = self._exempt(free + ends[k]) | self.bare
            path = self._matched(net, free, ends[k], shielded, exempt, steps)
            if path is None:
                nodes = self._search(net, free, ends[k], shielded, exempt)
                if nodes is None:
                    raise BranchError(k, f"net {net}: no path from its pin to terminal {k} "
                                         f"at {_node_where(self.grid, ends[k][0])}")
                path = Path(net, nodes, shielded)
            self._lay(path, exempt)
            paths[k] = path
        return paths

    def _matched(self, net, sources, targets, shielded, exempt, steps):
        """A path of exactly steps planar steps: the shortest path from a source of the right
        parity, lengthened by bumps, or failing that a detour through a waypoint."""
        reach = self._distances(net, targets, shielded, exempt)
        starts = sorted((s for s in sources if s in reach and reach[s] <= steps), key=lambda s: (reach[s], s))
        for source in starts[:6]:
            for end in targets:
                nodes = self._search(net, [source], [end], shielded, exempt)
                if nodes is None or (steps - _steps(nodes)) % 2 or _steps(nodes) > steps:
                    continue
                nodes = self._bumped(net, nodes, steps - _steps(nodes), shielded, exempt)
                if nodes is not None:
                    return Path(net, nodes, shielded)

        from_start = self._distances(net, sources, shielded, exempt)
        contour = [n for n, d in from_start.items() if n in reach and n not in exempt
                   and n not in self.no_detour and 0 <= steps - d - reach[n] <= SLACK]
        contour.sort(key=lambda n: (steps - from_start[n] - reach[n], -min(from_start[n], reach[n]), n))
        tried = set()
        for waypoint in contour:
            if len(tried) >= TRIES:
                break
            if any(q in tried for q in self._ring(waypoint)):
                continue
            tried.add(waypoint)
            first = self._search(net, sources, [waypoint], shielded, exempt)
            if first is None:
                continue
            held = self._lay(Path(net, first[:-1], False), set())
            own = set(first[-2:])
            seconds = [self._search(net, [waypoint], [end], shielded, exempt | {waypoint}, own)
                       for end in targets]
            self._undo(held)
            for second in seconds:
                if second is None:
                    continue
                nodes = first + second[1:]
                extra = steps - _steps(nodes)
                if extra < 0 or extra % 2 or not _clean(nodes, shielded, exempt, self._ring):
                    continue
                nodes = self._bumped(net, nodes, extra, shielded, exempt)
                if nodes is not None:
                    return Path(net, nodes, shielded)
        return None

    def _bumped(self, net, nodes, extra, shielded, exempt):
        """Lengthen a path by extra steps with square bumps off its straight runs."""
        nodes = list(nodes)
        while extra > 0:
            done = False
            # bumps from the middle of the path out, away from the crowded pin and terminal
            middle = len(nodes) / 2
            for k in sorted(range(1, len(nodes) - 1), key=lambda k: abs(k - middle)):
                a, c, b = nodes[k - 1], nodes[k], nodes[k + 1]
                if not (a[0] == c[0] == b[0]) or c in exempt:
                    continue
                di, dj = b[1] - c[1], b[2] - c[2]
                if (c[1] - a[1], c[2] - a[2]) != (di, dj):
                    continue
                for side in (1, -1):
                    si, sj = -dj * side, di * side
                    for depth in range(min(extra // 2, 12), 0, -1):
                        up = [(a[0], a[1] + si * h, a[2] + sj * h) for h in range(1, depth + 1)]
                        top = [(c[0], c[1] + si * depth, c[2] + sj * depth)]
                        down = [(b[0], b[1] + si * h, b[2] + sj * h) for h in range(depth, 0, -1)]
                        bump = up + top + down
                        if any(n in nodes or n in self.crossing or n in self.no_detour
                               or not self._usable(net, n, shielded, exempt, set()) for n in bump):
                            continue
                        trial = nodes[:k] + bump + nodes[k + 1:]
                        if _clean(trial, shielded, exempt, self._ring):
                            nodes = trial
                            extra -= 2 * depth
                            done = True
                            break
                    if done:
                        break
                if done:
                    break
            if not done:
                return None
        return nodes

    def pin_bar(self, pin: Pin) -> None:
        """Draw a group's pin as metal of its net, before any route can take its place."""
        net = pin.net
        _check_pin(net, pin, "pin")
        rect = Rect.of(pin.box)
        l = self.grid.layers.index(pin.layer)
        space = self.grid.rules[l].space
        for layer, other, shape in read_shapes(self.canvas):
            if layer == pin.layer and other != net and _apart(rect, shape) < space:
                raise RouteError(f"net {net}: its pin at {_where(pin.box)} comes within "
                                 f"{space / NM} um of other metal on {pin.layer}")
        self.grid.add(pin.layer, net, rect)
        taken = [n for n in self._terminal_nodes(net, pin) if self.occupied.get(n) not in (None, net)]
        if taken:
            raise RouteError(f"net {net}: its pin at {_where(pin.box)} lies on a route of "
                             f"{self.occupied[taken[0]]}")
        self.bars.append(Pin(net, pin.layer, pin.box))

    # shield ties

    def tie_shields(self) -> int:
        """Tie every shield to the shield net's own metal at both ends of its path, and join
        any piece left over; return the number of tie routes laid."""
        shield = self.shield_net
        anchors = {node for node, nets in self.grid.over.items()
                   if shield in nets and self.grid.clear_for(shield, node)}
        if not anchors:
            raise RouteError(f"net {shield}: the shields have no {shield} metal to tie to")
        ties = 0
        self.ends_tied = [0, 0]

        # both ends of every shielded path
        for path in [p for p in self.paths if p.shielded]:
            for end in (path.nodes[0], path.nodes[-1]):
                if end in self.bare:
                    continue
                self.ends_tied[1] += 1
                near = [n for n, holder in self.occupied.items() if holder == shield
                        and max(abs(n[1] - end[1]), abs(n[2] - end[2])) <= END_REACH]
                if any(self.grid.touches(shield, n) for n in near):
                    self.ends_tied[0] += 1
                    continue
                nodes = self._search(shield, near, anchors, False, set(), reuse=True) if near else None
                if nodes is not None and len(nodes) <= TIE_STEPS:
                    self._tie(nodes)
                    self.ends_tied[0] += 1
                    ties += 1

        # every piece still apart from the shield net's metal
        nodes = {n for n, holder in self.occupied.items() if holder == shield}
        tied = {n for n in nodes if self.grid.touches(shield, n)}
        pieces = _pieces(nodes, self._joined)
        tied = set().union(*[p for p in pieces if p & tied]) if tied else set()
        for piece in sorted((p for p in pieces if not p & tied), key=min):
            nodes = self._search(shield, list(piece), anchors | tied, False, set(), reuse=True)
            if nodes is None:
                raise RouteError(f"net {shield}: a shield piece at {_node_where(self.grid, min(piece))} "
                                 f"cannot be tied to {shield}")
            self._tie(nodes)
            tied |= piece | set(nodes)
            ties += 1

        self.ties_along = self._tie_along(anchors)
        return ties + self.ties_along

    def _tie_along(self, anchors: set) -> int:
        """Tie the shield to vss metal wherever a point of it lies farther than half the tie
        interval from vss, and keep in untied the points that no short tie can reach."""
        half = nm(TIE_INTERVAL) // 2
        limit = TIE_REACH * ACROSS + 2 * VIA
        ties = 0
        given_up = set()
        while True:
            distance = self.shield_distances()
            far = {n: d for n, d in distance.items() if d > half and n not in given_up}
            if not far:
                break
            # start from the middle of the worst stretch, then from anywhere along it
            worst = max(far.values())
            middle = [n for n, d in far.items() if d >= max(half, worst - half // 2)]
            nodes = None
            for sources in (middle, list(far)):
                nodes = self._search(self.shield_net, sources, anchors, False, set(), reuse=True, limit=limit)
                if nodes is not None:
                    break
            # A tie shorter than half the interval brings its first node within reach, so
            # every tie laid takes at least one node off the far list.
            if nodes is None or Path(self.shield_net, nodes).length(self.grid) * NM >= half:
                given_up |= set(far)
                continue
            self._tie(nodes)
            ties += 1

        distance = self.shield_distances()
        self.untied = []
        for piece in _pieces({n for n in given_up if distance.get(n, 0) > half}, self._joined):
            node = max(piece, key=lambda n: (distance[n], n))
            self.untied.append((node, distance[node] / NM))
        return ties

    def shield_distances(self) -> dict:
        """Wire length in nm from each shield node to the nearest vss metal, along the shield."""
        shield = self.shield_net
        nodes = {n for n, holder in self.occupied.items() if holder == shield}
        distance = {n: 0 for n in nodes if self.grid.touches(shield, n)}
        heap = [(0, n) for n in distance]
        heapq.heapify(heap)
        while heap:
            d, node = heapq.heappop(heap)
            if d > distance[node]:
                continue
            for nxt, _ in self._joined(node):
                if nxt not in nodes:
                    continue
                step = 0
                if nxt[0] == node[0]:
                    (xa, ya), (xb, yb) = self.grid.centre(node[1], node[2]), self.grid.centre(nxt[1], nxt[2])
                    step = abs(xa - xb) + abs(ya - yb)
                if d + step < distance.get(nxt, 1 << 60):
                    distance[nxt] = d + step
                    heapq.heappush(heap, (d + step, nxt))
        for node in nodes - set(distance):
            distance[node] = 1 << 40
        return distance

    def shield_report(self) -> str:
        distance = self.shield_distances()
        if not distance:
            return "no shields"
        farthest = max(distance.values(), default=0) / NM
        line = (f"{self.ties_along} shield ties along the way, every shield point within "
                f"{farthest:.2f} um of vss (at most {TIE_INTERVAL / 2:g} um)")
        for node, length in self.untied:
            line += f"; no vss metal within reach at {_node_where(self.grid, node)}, {length:.2f} um from vss"
        return line

    def _tie(self, nodes) -> None:
        path = Path(self.shield_net, nodes)
        self._lay(path, set())
        self.paths.append(path)

    # drawing

    def draw(self) -> None:
        grid = self.grid
        canvas = self.canvas
        for bar in self.bars:
            canvas.box(bar.layer, bar.box)

        def point(node):
            x, y = grid.centre(node[1], node[2])
            return x / NM, y / NM

        def landing(l, node, size):
            x, y = point(node)
            half = size / NM / 2
            canvas.box(grid.layers[l], Box(x - half, y - half, x + half, y + half))

        def wire(l, a, b):
            (xa, ya), (xb, yb) = point(a), point(b)
            half = grid.rules[l].width / NM / 2
            canvas.box(grid.layers[l], Box(min(xa, xb) - half, min(ya, yb) - half,
                                           max(xa, xb) + half, max(ya, yb) + half))

        def via(lower, node):
            name = ("via", "via2")[lower]
            size = canvas.tech.via if lower == 0 else canvas.tech.via2
            x, y = point(node)
            canvas.box(name, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
            landing(lower, node, grid.rules[lower].pad)
            landing(lower + 1, node, grid.rules[lower + 1].pad)

        for path in self.paths:
            nodes = path.nodes
            # full landings at both ends, so that each end overlaps the metal it joins
            for end in (nodes[0], nodes[-1]):
                landing(end[0], end, grid.rules[end[0]].pad)
            for a, b in zip(nodes, nodes[1:]):
                if a[0] == b[0]:
                    wire(a[0], a, b)
                else:
                    via(min(a[0], b[0]), a)

        # Fill every grid square closed by four wires of one net, because that ring of wires
        # would leave a hole smaller than m3.7 allows. Squares left open on a side stay open,
        # so that neighbouring branches of one net never merge into wide metal.
        holder = {}
        wired = set()
        for path in self.paths:
            for node in path.nodes:
                holder[node] = path.net
            wired.update(frozenset(pair) for pair in zip(path.nodes, path.nodes[1:]) if pair[0][0] == pair[1][0])
        for bar in self.bars:
            nodes = set(self._terminal_nodes(bar.net, bar))
            for node in nodes:
                holder.setdefault(node, bar.net)
                wired.update(frozenset((node, q)) for q, _ in self._joined(node) if q in nodes)
        for node, net in self.occupied.items():
            holder.setdefault(node, net)
            if net == self.shield_net:
                wired.update(frozenset((node, q)) for q, _ in self._joined(node)
                             if q[0] == node[0] and self.occupied.get(q) == net)
        for (l, i, j), net in holder.items():
            corners = ((l, i + 1, j), (l, i, j + 1), (l, i + 1, j + 1))
            sides = (((l, i, j), corners[0]), ((l, i, j), corners[1]), (corners[0], corners[2]), (corners[1], corners[2]))
            if all(holder.get(q) == net for q in corners) and all(frozenset(side) in wired for side in sides):
                (xa, ya), (xb, yb) = point((l, i, j)), point((l, i + 1, j + 1))
                half = grid.rules[l].width / NM / 2
                canvas.box(grid.layers[l], Box(xa - half, ya - half, xb + half, yb + half))

        # shield nodes, joined along each layer and stitched across layers
        shield = {n for n, holder in self.occupied.items() if holder == self.shield_net}
        for node in shield:
            l, i, j = node
            landing(l, node, grid.rules[l].pad)
            for q in ((l, i + 1, j), (l, i, j + 1)):
                if q in shield:
                    wire(l, node, q)
            if (l + 1, i, j) in shield:
                via(l, node)

    def summary(self) -> list[str]:
        return [report.line() for report in self.reports]


class BranchError(RouteError):
    def __init__(self, branch: int, message: str):
        super().__init__(message)
        self.branch = branch


def _check_pin(net: str, pin, what: str) -> None:
    if not isinstance(pin, Pin) or not isinstance(pin.box, Box):
        raise RouteError(f"net {net}: {what} is not a pin with a box, got {pin!r}")
    if pin.net != net:
        raise RouteError(f"net {net}: {what} belongs to net {pin.net}")
    b = pin.box
    if not all(isinstance(v, (int, float)) for v in (b.x1, b.y1, b.x2, b.y2)) or b.x2 <= b.x1 or b.y2 <= b.y1:
        raise RouteError(f"net {net}: {what} has an empty or unreadable box {b}")


def _where(box: Box) -> str:
    x, y = box.centre
    return f"{snap(x):g} {snap(y):g} um"


def _node_where(grid: Grid, node) -> str:
    x, y = grid.centre(node[1], node[2])
    return f"{grid.layers[node[0]]} {x / NM:g} {y / NM:g} um"


def _gap(sources, targets) -> int:
    return min(abs(s[1] - t[1]) + abs(s[2] - t[2]) for s in sources for t in targets)


def _steps(nodes) -> int:
    return sum(1 for a, b in zip(nodes, nodes[1:]) if a[0] == b[0])


def _apart(a: Rect, b: Rect) -> int:
    dx = max(b.x1 - a.x2, a.x1 - b.x2, 0)
    dy = max(b.y1 - a.y2, a.y1 - b.y2, 0)
    if dx == 0 and dy == 0:
        return -1 if (a.x1 < b.x2 and b.x1 < a.x2 and a.y1 < b.y2 and b.y1 < a.y2) else 0
    return max(dx, dy)


def _clean(nodes, shielded, exempt, ring) -> bool:
    """A path never visits a node twice and, when shielded, never runs beside itself."""
    if len(set(nodes)) != len(nodes):
        return False
    if not shielded:
        return True
    position = {node: k for k, node in enumerate(nodes)}
    for k, node in enumerate(nodes):
        if node in exempt:
            continue
        for q in ring(node):
            other = position.get(q)
            if other is not None and abs(other - k) > 2:
                return False
    return True


def _pieces(nodes: set, neighbours) -> list[set]:
    left = set(nodes)
    pieces = []
    while left:
        start = left.pop()
        piece = {start}
        stack = [start]
        while stack:
            node = stack.pop()
            for nxt, _ in neighbours(node):
                if nxt in left:
                    left.remove(nxt)
                    piece.add(nxt)
                    stack.append(nxt)
        pieces.append(piece)
    return pieces
