import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db
import numpy

from desgap.layout import layers as L
from desgap.layout.devices import DBU

METALS = {"Metal1": L.METAL1, "Metal2": L.METAL2, "Metal3": L.METAL3, "Metal4": L.METAL4, "Metal5": L.METAL5}
ORDER = list(METALS)
VIAS = {
    ("Metal1", "Metal2"): L.VIA1,
    ("Metal2", "Metal3"): L.VIA2,
    ("Metal3", "Metal4"): L.VIA3,
    ("Metal4", "Metal5"): L.VIA4,
}

# kit rules in um: Metal2 to Metal5 share them, Metal1 has its own
MIN_WIDTH = 0.20
SPACE = {"Metal1": 0.18}
DEFAULT_SPACE = 0.21
WIDE = {"Metal1": (0.30, 0.22)}
DEFAULT_WIDE = (0.39, 0.24)
HUGE = (10.0, 0.60)
VIA = 0.19
VIA_SPACE = 0.22
ARRAY_SPACE = 0.29
VIA_ENCLOSURE = 0.005
VIA_ENDCAP = 0.05

VIA_COST = 2
NET_ORDER = ("VDD", "VSS", "pg", "x", "y", "vref")


class RouteError(Exception):
    pass


def dbu(value):
    return int(round(value / DBU))


def space(layer, width, other):
    """Least space in um between two lines on `layer` of these widths, taking the wide-line rules.

    The parallel run is taken as long enough for every rule, which never gives less than the kit asks.
    """
    wide, wide_space = WIDE.get(layer, DEFAULT_WIDE)
    widest = max(width, other)
    if widest > HUGE[0]:
        return HUGE[1]
    if widest > wide:
        return wide_space
    return SPACE.get(layer, DEFAULT_SPACE)


def rank(name):
    """Routing order: the supplies, pg, the matched inputs, vref, then the rest by name."""
    lowered = name.lower()
    order = [n.lower() for n in NET_ORDER]
    return (order.index(lowered) if lowered in order else len(order), name)


@dataclass(frozen=True)
class Pin:
    """A shape of a net that a route may end on; `box` is (x1, y1, x2, y2) in um."""

    net: str
    name: str
    layer: str
    box: tuple


@dataclass
class Net:
    """A net to route. A star net joins every other pin to its first pin alone, each branch apart from
    the others, so a pin that only senses sees the first pin's voltage and none of the others' drops."""

    name: str
    pins: list
    width: float = 0.30
    layers: tuple = ("Metal2", "Metal3")
    star: bool = False


@dataclass
class Obstacle:
    layer: str
    box: db.Box
    owner: str
    net: str = None


@dataclass
class Route:
    net: str
    width: float
    layers: tuple
    paths: list = field(default_factory=list)
    pin_vias: list = field(default_factory=list)

    def length(self, pitch, layer=None):
        """Wire length in um, on one layer or on both."""
        steps = 0
        for path in self.paths:
            for a, b in zip(path, path[1:]):
                if a[0] == b[0] and (layer is None or self.layers[a[0]] == layer):
                    steps += 1
        return steps * pitch

    def vias(self):
        return sum(1 for path in self.paths for a, b in zip(path, path[1:]) if a[0] != b[0])


class Router:
    """Grid router on two layers a net: the first routed horizontally, the second vertically.

    Tracks are `pitch` apart from `origin`; `area` is (x1, y1, x2, y2) in um.
    """

    def __init__(self, area, pitch=0.60, origin=(0.0, 0.0)):
        self.pitch = dbu(pitch)
        self.x0 = dbu(origin[0]) + math.ceil((dbu(area[0]) - dbu(origin[0])) / self.pitch) * self.pitch
        self.y0 = dbu(origin[1]) + math.ceil((dbu(area[1]) - dbu(origin[1])) / self.pitch) * self.pitch
        self.nx = (dbu(area[2]) - self.x0) // self.pitch + 1
        self.ny = (dbu(area[3]) - self.y0) // self.pitch + 1
        if self.nx < 2 or self.ny < 2:
            raise RouteError(f"routing area {area} holds no grid of pitch {pitch} um")
        self.obstacles = []

    def add_obstacle(self, layer, box, owner, net=None):
        """A shape that routes keep their space from; a shape of `net` is no obstacle to that net."""
        if layer not in METALS:
            raise RouteError(f"{owner}: {layer} is no routing metal")
        self.obstacles.append(Obstacle(layer, as_box(box), owner, net))

    def add_cell(self, layout, cell, trans, owner, pins=(), layers=ORDER[1:]):
        """Every metal shape of a placed cell, the shapes under its pins taken as the pins' nets."""
        for layer in layers:
            spec = METALS[layer]
            index = layout.find_layer(*spec)
            if index is None:
                continue
            region = db.Region(cell.begin_shapes_rec(index)).merged().transformed(trans)
            for polygon in region.each():
                net = None
                for pin in pins:
                    if pin.layer == layer and polygon.touches(as_box(pin.box)):
                        net = pin.net
                for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
                    self.obstacles.append(Obstacle(layer, piece.bbox(), owner, net))

    def point(self, node):
        _, i, j = node
        return self.x0 + i * self.pitch, self.y0 + j * self.pitch

    def _blocked(self, net, layer):
        """Grid nodes of `layer` where a line of `net` would come too close to another net's metal."""
        grid = numpy.zeros((self.ny, self.nx), dtype=bool)
        half = dbu(net.width) // 2
        for obstacle in self.obstacles:
            if obstacle.layer != layer or obstacle.net == net.name:
                continue
            self._mark(grid, obstacle.box, dbu(space(layer, _width(obstacle.box), net.width)) + half)
        return grid

    def _mark(self, grid, box, bloat):
        i1, i2 = self._open_range(box.left - bloat, box.right + bloat, self.x0, self.nx)
        j1, j2 = self._open_range(box.bottom - bloat, box.top + bloat, self.y0, self.ny)
        if i1 <= i2 and j1 <= j2:
            grid[j1 : j2 + 1, i1 : i2 + 1] = True

    def _open_range(self, low, high, start, count):
        """Grid indices strictly between `low` and `high`, so a line at exactly the least space is legal."""
        first = (low - start) // self.pitch + 1
        last = -((start - high) // self.pitch) - 1
        return max(first, 0), min(last, count - 1)

    def _blocker(self, net, node):
        layer = net.layers[node[0]]
        x, y = self.point(node)
        half = dbu(net.width) // 2
        for obstacle in self.obstacles:
            if obstacle.layer != layer or obstacle.net == net.name:
                continue
            bloat = dbu(space(layer, _width(obstacle.box), net.width)) + half
            b = obstacle.box
            if b.left - bloat < x < b.right + bloat and b.bottom - bloat < y < b.top + bloat:
                return obstacle
        return None

    def access(self, net, pin, blocked):
        """Grid nodes where a route of `net` joins `pin`, each with the via that it needs, if any."""
        if pin.layer in net.layers:
            level, via = net.layers.index(pin.layer), None
        elif ORDER.index(pin.layer) + 1 == ORDER.index(net.layers[0]):
            level, via = 0, VIAS[(pin.layer, net.layers[0])]
        else:
            raise RouteError(f"net {net.name}: pin {pin.name} is on {pin.layer}, out of reach of {net.layers}")
        box = as_box(pin.box)
        if via is None:
            inner = box
        else:
            long_x = box.width() >= box.height()
            margin_x = dbu(VIA / 2 + (VIA_ENDCAP if long_x else VIA_ENCLOSURE))
            margin_y = dbu(VIA / 2 + (VIA_ENCLOSURE if long_x else VIA_ENDCAP))
            inner = db.Box(box.left + margin_x, box.bottom + margin_y, box.right - margin_x, box.top - margin_y)
        nodes = []
        i1 = max(0, -((self.x0 - inner.left) // self.pitch))
        j1 = max(0, -((self.y0 - inner.bottom) // self.pitch))
        i2 = min(self.nx - 1, (inner.right - self.x0) // self.pitch)
        j2 = min(self.ny - 1, (inner.top - self.y0) // self.pitch)
        for j in range(j1, j2 + 1):
            for i in range(i1, i2 + 1):
                if not blocked[level][j, i]:
                    nodes.append((level, i, j))
        return nodes, via

    def route(self, nets, matched=(("x", "y"),)):
        """Route every net, in the fixed order, and return the routes; nothing is drawn here."""
        names = [net.name for net in nets]
        if len(set(names)) != len(names):
            raise RouteError(f"a net is given twice in {names}")
        routes = {}
        for net in sorted(nets, key=lambda net: rank(net.name)):
            routes[net.name] = self._route_net(net)
            self._claim(net, routes[net.name])
        by_name = {net.name: net for net in nets}
        for pair in matched:
            if all(name in by_name for name in pair):
                self._match(by_name, routes, sorted(pair))
        return routes

    def _claim(self, net, route):
        for layer, box in self.shapes(route):
            self.obstacles.append(Obstacle(layer, box, f"route of {net.name}", net.name))

    def _unclaim(self, name):
        self.obstacles = [o for o in self.obstacles if not (o.owner == f"route of {name}" and o.net == name)]

    def _route_net(self, net):
        if len(net.pins) < 2:
            raise RouteError(f"net {net.name} has {len(net.pins)} pin, a route needs two")
        if dbu(net.width) < dbu(MIN_WIDTH):
            raise RouteError(f"net {net.name}: width {net.width} um is under the kit's {MIN_WIDTH} um")
        for layer in net.layers:
            # a shape between two nodes is only seen when it comes within its space of one of them
            if self.pitch > dbu(net.width) + 2 * dbu(SPACE.get(layer, DEFAULT_SPACE)):
                raise RouteError(f"net {net.name}: a pitch of {self.pitch * DBU:g} um is too wide for its width")
        blocked = [self._blocked(net, layer) for layer in net.layers]
        route = Route(net.name, net.width, net.layers)
        access = []
        for pin in net.pins:
            nodes, via = self.access(net, pin, blocked)
            if not nodes:
                raise RouteError(self._walled(net, pin, blocked))
            access.append((pin, nodes, via))

        first, nodes, via = access[0]
        if net.star:
            return self._star(net, route, access, blocked)
        tree = set(nodes)
        rooted = set(nodes) if via is not None else set()
        waiting = access[1:]
        while waiting:
            waiting.sort(key=lambda item: self._gap(item[1], tree))
            pin, nodes, via = waiting.pop(0)
            path = self._search(net, nodes, tree, blocked, pin)
            route.paths.append(path)
            tree.update(path)
            if via is not None:
                route.pin_vias.append((via, path[0], pin))
            if path[-1] in rooted:
                rooted.discard(path[-1])
                route.pin_vias.append((access[0][2], path[-1], first))
        return route

    def _star(self, net, route, access, blocked):
        """Each pin in the given order by a branch of its own to the first pin, spaced from earlier branches."""
        first, root, root_via = access[0]
        blocked = [grid.copy() for grid in blocked]
        for pin, nodes, via in access[1:]:
            # a branch keeps clear of the net's other pins too, or it would join them on its way
            around = [grid.copy() for grid in blocked]
            for other, _, _ in access[1:]:
                if other is not pin and other.layer in net.layers:
                    level = net.layers.index(other.layer)
                    bloat = dbu(space(other.layer, _width(as_box(other.box)), net.width)) + dbu(net.width) // 2
                    self._mark(around[level], as_box(other.box), bloat)
            targets = {node for node in root if not around[node[0]][node[2], node[1]]}
            if not targets:
                raise RouteError(f"net {net.name}: earlier branches leave no node of its first pin {first.name} free")
            path = self._search(net, [n for n in nodes if not around[n[0]][n[2], n[1]]] or nodes, targets, around, pin)
            route.paths.append(path)
            if via is not None:
                route.pin_vias.append((via, path[0], pin))
            if root_via is not None:
                route.pin_vias.append((root_via, path[-1], first))
            self._mark_branch(net, path, blocked)
        return route

    def _mark_branch(self, net, path, blocked):
        """Block the nodes around a branch for the net's later branches, by the net's own space."""
        half = dbu(net.width) // 2
        branch = Route(net.name, net.width, net.layers, [path])
        for layer, box in self.shapes(branch):
            level = net.layers.index(layer)
            self._mark(blocked[level], box, dbu(space(layer, net.width, net.width)) + half)

    def _gap(self, nodes, tree):
        xs = [n[1] for n in tree]
        ys = [n[2] for n in tree]
        box = (min(xs), min(ys), max(xs), max(ys))
        return min(_outside(n[1], box[0], box[2]) + _outside(n[2], box[1], box[3]) for n in nodes)

    def _search(self, net, sources, targets, blocked, pin):
        """A* from a pin's nodes to the net's tree; Metal moves only along each layer's direction."""
        xs = [n[1] for n in targets]
        ys = [n[2] for n in targets]
        box = (min(xs), min(ys), max(xs), max(ys))

        def estimate(node):
            return _outside(node[1], box[0], box[2]) + _outside(node[2], box[1], box[3])

        cost = {}
        came = {}
        frontier = []
        for node in sorted(sources):
            cost[node] = 0
            came[node] = None
            heapq.heappush(frontier, (estimate(node), 0, node))
        best = min(sources, key=estimate)
        free = [grid.tobytes() for grid in blocked]
        width = self.nx
        while frontier:
            _, spent, node = heapq.heappop(frontier)
            if spent > cost[node]:
                continue
            if node in targets:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            if estimate(node) < estimate(best):
                best = node
            for step, price in self._moves(node):
                level, i, j = step
                if free[level][j * width + i]:
                    continue
                total = spent + price
                if total < cost.get(step, math.inf):
                    cost[step] = total
                    came[step] = node
                    heapq.heappush(frontier, (total + estimate(step), total, step))
        raise RouteError(self._stuck(net, pin, best, box, blocked))

    def _moves(self, node):
        level, i, j = node
        if level == 0:
            if i > 0:
                yield (0, i - 1, j), 1
            if i < self.nx - 1:
                yield (0, i + 1, j), 1
        else:
            if j > 0:
                yield (1, i, j - 1), 1
            if j < self.ny - 1:
                yield (1, i, j + 1), 1
        yield (1 - level, i, j), VIA_COST

    def _stuck(self, net, pin, best, box, blocked):
        """The message for a pin that can't reach its net: the shape that stops the search nearest the goal."""
        walls = []
        for level in (0, 1):
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                i, j = best[1] + di, best[2] + dj
                if 0 <= i < self.nx and 0 <= j < self.ny and blocked[level][j, i]:
                    gap = _outside(i, box[0], box[2]) + _outside(j, box[1], box[3])
                    walls.append((gap, level, i, j))
        blocker = None
        for _, level, i, j in sorted(walls):
            blocker = self._blocker(net, (level, i, j))
            if blocker is not None:
                break
        what = _describe(blocker) if blocker else "the edge of the routing area"
        return f"net {net.name}: pin {pin.name} can't reach the rest of the net, blocked by {what}"

    def _walled(self, net, pin, blocked):
        level = net.layers.index(pin.layer) if pin.layer in net.layers else 0
        box = as_box(pin.box)
        centre = ((box.left + box.right) // 2, (box.bottom + box.top) // 2)
        i = min(max(round((centre[0] - self.x0) / self.pitch), 0), self.nx - 1)
        j = min(max(round((centre[1] - self.y0) / self.pitch), 0), self.ny - 1)
        blocker = self._blocker(net, (level, i, j))
        what = _describe(blocker) if blocker else "the grid, which has no node on the pin"
        return f"net {net.name}: pin {pin.name} has no free grid node, blocked by {what}"

    def _match(self, by_name, routes, pair):
        """Lengthen the shorter of a matched pair by a detour until both are equal within a pitch."""
        a, b = (routes[name] for name in pair)
        if a.layers != b.layers:
            raise RouteError(f"matched nets {pair[0]} and {pair[1]} are on different layers")
        short, long_ = (a, b) if a.length(1) <= b.length(1) else (b, a)
        difference = long_.length(1) - short.length(1)
        if difference <= 1:
            return
        height = round(difference / 2)
        net = by_name[short.net]
        self._unclaim(short.net)
        blocked = [self._blocked(net, layer) for layer in net.layers]
        for index, path in enumerate(short.paths):
            if net.star:
                blocked = [self._blocked(net, layer) for layer in net.layers]
                for other in short.paths[:index] + short.paths[index + 1 :]:
                    self._mark_branch(net, other, blocked)
            detour = self._detour(path, height, blocked, short)
            if detour is not None:
                short.paths[index] = detour
                self._claim(net, short)
                return
        self._claim(net, short)
        raise RouteError(
            f"matched nets {pair[0]} and {pair[1]}: lengths {a.length(self.pitch * DBU):.2f} and "
            f"{b.length(self.pitch * DBU):.2f} um, and no detour of the shorter one fits"
        )

    def _detour(self, path, height, blocked, route):
        """The path with one straight step replaced by a bump `height` tracks to one side, or None."""
        own = {node for p in route.paths for node in p}
        for k in range(len(path) - 1):
            a, b = path[k], path[k + 1]
            if a[0] != b[0]:
                continue
            for side in (1, -1):
                bump = self._bump(a, b, a[0], height * side)
                inside = all(0 <= n[1] < self.nx and 0 <= n[2] < self.ny for n in bump)
                if not inside or any(blocked[n[0]][n[2], n[1]] for n in bump):
                    continue
                if any(n in own for n in bump[1:-1]):
                    continue
                return path[: k + 1] + bump[1:-1] + path[k + 1 :]
        return None

    def _bump(self, a, b, level, offset):
        """Nodes from a to b: up the other layer by `offset` tracks, along, and back down."""
        other = 1 - level
        nodes = [a, (other, a[1], a[2])]

        def shifted(node, n):
            return (other, node[1], node[2] + n) if level == 0 else (other, node[1] + n, node[2])

        sign = 1 if offset > 0 else -1
        for n in range(1, abs(offset) + 1):
            nodes.append(shifted(a, sign * n))
        far_a, far_b = shifted(a, offset), shifted(b, offset)
        nodes.append((level, far_a[1], far_a[2]))
        nodes.append((level, far_b[1], far_b[2]))
        nodes.append(far_b)
        for n in range(abs(offset) - 1, -1, -1):
            nodes.append(shifted(b, sign * n))
        nodes.append(b)
        return nodes

    def shapes(self, route):
        """The route's metal as (layer, box): a line of its width along every straight run."""
        half = dbu(route.width) // 2
        found = []
        for path in route.paths:
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:
                    continue
                (xa, ya), (xb, yb) = self.point(a), self.point(b)
                found.append(
                    (route.layers[a[0]], db.Box(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))
                )
            for node in path:
                x, y = self.point(node)
                found.append((route.layers[node[0]], db.Box(x - half, y - half, x + half, y + half)))
        return found

    def draw(self, cell, routes):
        """Every route's metal and vias into `cell`; call it only once every net has routed."""
        layout = cell.layout()
        for route in routes.values():
            merged = {}
            for layer, box in self.shapes(route):
                merged.setdefault(layer, db.Region()).insert(box)
            for layer, region in merged.items():
                cell.shapes(layout.layer(*METALS[layer])).insert(region.merged())
            half = dbu(route.width) // 2
            spec = VIAS[tuple(sorted(route.layers, key=ORDER.index))]
            turns = db.Region()
            for path in route.paths:
                for a, b in zip(path, path[1:]):
                    if a[0] != b[0]:
                        x, y = self.point(a)
                        turns.insert(db.Box(x - half, y - half, x + half, y + half))
            _via_arrays(cell, spec, [piece.bbox() for piece in turns.each()], VIA_ENDCAP)
            for spec, node, pin in route.pin_vias:
                x, y = self.point(node)
                overlap = db.Box(x - half, y - half, x + half, y + half) & as_box(pin.box)
                _via_array(cell, spec, overlap, VIA_ENCLOSURE, VIA_ENDCAP)


def via_places(box, margin, long_margin=None):
    """Lower-left corners (xs, ys) of vias filling `box`, kept `margin` inside it (`long_margin` along its length).

    An array of more than three rows and three columns takes the kit's larger array space (V2.b1 to V4.b1).
    """
    long_margin = margin if long_margin is None else long_margin
    long_x = box.width() >= box.height()
    mx = dbu(long_margin if long_x else margin)
    my = dbu(margin if long_x else long_margin)
    size = dbu(VIA)
    for gap in (dbu(VIA_SPACE), dbu(ARRAY_SPACE)):
        places = []
        for low, high, m in ((box.left, box.right, mx), (box.bottom, box.top, my)):
            room = high - low - 2 * m
            count = max(1, (room - size) // (size + gap) + 1)
            used = count * size + (count - 1) * gap
            start = low + (high - low - used) // 2
            places.append([start + n * (size + gap) for n in range(count)])
        if min(len(p) for p in places) <= 3:
            break
    return places


def via_count(box, margin, long_margin=None):
    xs, ys = via_places(box, margin, long_margin)
    return len(xs) * len(ys)


def _via_arrays(cell, spec, boxes, margin):
    """The via array of each box in turn, leaving out each via that would come nearer than the array
    space to one already placed, so the arrays of turns a track or two apart never overlap."""
    size, reach = dbu(VIA), dbu(VIA) + dbu(ARRAY_SPACE)
    placed = []
    layer = cell.layout().layer(*spec)
    for box in sorted(boxes, key=lambda b: (b.left, b.bottom)):
        xs, ys = via_places(box, margin)
        for x in xs:
            for y in ys:
                if any(abs(x - px) < reach and abs(y - py) < reach for px, py in placed):
                    continue
                placed.append((x, y))
                cell.shapes(layer).insert(db.Box(x, y, x + size, y + size))


def _via_array(cell, spec, box, margin, long_margin=None):
    xs, ys = via_places(box, margin, long_margin)
    size = dbu(VIA)
    layer = cell.layout().layer(*spec)
    for x in xs:
        for y in ys:
            cell.shapes(layer).insert(db.Box(x, y, x + size, y + size))


def as_box(box):
    """A box in database units from a db.Box or from (x1, y1, x2, y2) in um."""
    if isinstance(box, db.Box):
        return box
    return db.Box(dbu(box[0]), dbu(box[1]), dbu(box[2]), dbu(box[3]))


def _width(box):
    return min(box.width(), box.height()) * DBU


def _outside(value, low, high):
    return low - value if value < low else value - high if value > high else 0


def _describe(obstacle):
    b = obstacle.box
    return (
        f"{obstacle.layer} of {obstacle.owner} at ({b.left * DBU:.3f}, {b.bottom * DBU:.3f}; "
        f"{b.right * DBU:.3f}, {b.top * DBU:.3f})"
    )
