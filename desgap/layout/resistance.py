import klayout.db as db
import numpy

from desgap.layout import router

# typical sheet and via resistances of the kit's Magic extraction rules, in ohm per square and per cut
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088}
CUT = 9.0


class ResistanceError(RuntimeError):
    pass


def network(grid, route):
    """Resistors (a, b, ohm) of a drawn route: its straight steps, its via arrays and the vias onto its pins.

    Nodes are grid nodes (level, i, j) and, for each pin that a route reaches by a via, the pin's name.
    """
    width = router.dbu(route.width)
    half = width // 2
    resistors = []
    for path in route.paths:
        for a, b in zip(path, path[1:]):
            if a[0] == b[0]:
                layer = route.layers[a[0]]
                resistors.append((a, b, SHEET[layer] * grid.pitch / width))
            else:
                cuts = router.via_count(db.Box(-half, -half, half, half), router.VIA_ENDCAP)
                resistors.append((a, b, CUT / cuts))
    for _, node, pin in route.pin_vias:
        x, y = grid.point(node)
        overlap = db.Box(x - half, y - half, x + half, y + half) & router.as_box(pin.box)
        cuts = router.via_count(overlap, router.VIA_ENCLOSURE, router.VIA_ENDCAP)
        resistors.append((pin.name, node, CUT / cuts))
    return resistors


def between(resistors, first, second):
    """Resistance in ohm between two groups of nodes, each group joined into one terminal."""
    first, second = set(first), set(second)
    if not first or not second or first & second:
        raise ResistanceError("two terminals need two separate, non-empty groups of nodes")
    index = {}

    def node(name):
        if name in first:
            return 0
        if name in second:
            return 1
        return index.setdefault(name, len(index) + 2)

    edges = [(node(a), node(b), ohm) for a, b, ohm in resistors if node(a) != node(b)]
    if any(ohm <= 0 for _, _, ohm in edges):
        raise ResistanceError("a resistor of no resistance")
    size = len(index) + 2
    conductance = numpy.zeros((size, size))
    for a, b, ohm in edges:
        g = 1.0 / ohm
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    # one ampere into the first terminal with the second grounded
    reduced = conductance[numpy.ix_([0, *range(2, size)], [0, *range(2, size)])]
    current = numpy.zeros(size - 1)
    current[0] = 1.0
    try:
        voltage = numpy.linalg.solve(reduced, current)
    except numpy.linalg.LinAlgError:
        raise ResistanceError("the terminals are not joined by the resistors") from None
    if not numpy.isfinite(voltage[0]) or voltage[0] <= 0:
        raise ResistanceError("the terminals are not joined by the resistors")
    return float(voltage[0])


def stacks(count, levels=3):
    """Parallel via stacks from Metal1 to Metal(levels + 1), one cut a level."""
    if count < 1:
        raise ResistanceError("no via stack")
    return levels * CUT / count


def pin_nodes(grid, route, pin):
    """The route's nodes on `pin`: its grid nodes inside the pin's shape on the pin's layer, or the pin itself."""
    if any(p.name == pin.name for _, _, p in route.pin_vias):
        return {pin.name}
    if pin.layer not in route.layers:
        raise ResistanceError(f"route of {route.net} does not reach {pin.name}")
    level = route.layers.index(pin.layer)
    box = router.as_box(pin.box)
    found = set()
    for path in route.paths:
        for node in path:
            x, y = grid.point(node)
            if node[0] == level and box.left <= x <= box.right and box.bottom <= y <= box.top:
                found.add(node)
    if not found:
        raise ResistanceError(f"route of {route.net} does not reach {pin.name}")
    return found
