from dataclasses import dataclass

import klayout.db as db

from desgap import netlist
from desgap.layout import layers as L
from desgap.layout import npn_array, resistance, resistor_array, router
from desgap.layout.devices import DBU, label, um
from desgap.layout.router import Net, Pin, Router

NAME = "bandgap"
PORTS = ("VDD", "VSS", "VREF")

PITCH = 0.60
SIGNAL_WIDTH = 0.30
SUPPLY_WIDTH = 2.40
SUPPLY_LAYERS = ("Metal4", "Metal5")
SIGNAL_LAYERS = ("Metal2", "Metal3")

CHANNEL = 16.0
GAP = 8.0
MARGIN = 8.0
SUPPLY_PAD = 6.0
SIGNAL_PAD = 2.0

# VSS straps over the array rings: Metal4 over each ring side, joined to the ring's Metal1 by
# a via stack every STACK_PITCH, so the npn array's return current leaves it over many vias
STRAP_WIDTH = 3.0
STACK_PAD = 0.60
STACK_PITCH = 2.0
VIA = 0.19

# Nets that carry a branch current are stars from the pin where the reference is defined: the
# amplifier then senses x at Q1 and y at R1, and VREF leaves from R2, with no wire drop between
STARS = {"x": "bg_npn/Q1", "y": "bg_res/r1a", "VREF": "bg_res/r2a"}

# ports that the top cell joins by straps over the cell's ring, never as a routed pin
STRAPPED = {"bg_npn": {"VSS"}, "bg_res": {"VSS"}}

LABELS = {"Metal1": L.METAL1_LABEL, "Metal2": L.METAL2_LABEL, "Metal3": L.METAL3_LABEL}
METALS = {"Metal1": L.METAL1, "Metal2": L.METAL2, "Metal3": L.METAL3}


class FloorplanError(RuntimeError):
    pass


@dataclass
class Placed:
    name: str
    cell: object
    trans: object
    ports: dict

    def box(self):
        return self.cell.bbox().transformed(self.trans)


def cell_ports():
    """Each cell's ports in the order of its subcircuit line."""
    found = {name: ports.split() for name, (ports, _) in netlist.CELLS.items()}
    found["bg_npn"] = [*npn_array.DEVICES, "VSS"]
    found["bg_res"] = [*resistor_array.PORTS, "VSS"]
    return found


def connections():
    """Top-level net of each cell port, read from the block's instance lines."""
    ports = cell_ports()
    found = {}
    for line in netlist.TOP:
        _, *nets, cell = line.split()
        if len(nets) != len(ports[cell]):
            raise FloorplanError(f"{line!r} does not match the ports {ports[cell]} of {cell}")
        found[cell] = dict(zip(ports[cell], nets))
    return found


def pin_shapes(cell):
    """(port, metal, box) for each label of the cell on Metal1 to Metal3: the metal piece under it."""
    layout = cell.layout()
    found = []
    for metal, spec in METALS.items():
        text_layer = layout.find_layer(*LABELS[metal])
        metal_layer = layout.find_layer(*spec)
        if text_layer is None or metal_layer is None:
            continue
        pieces = db.Region(cell.begin_shapes_rec(metal_layer)).merged().decompose_trapezoids_to_region()
        for shape in cell.shapes(text_layer).each():
            point = db.Point(shape.text.x, shape.text.y)
            under = [p.bbox() for p in pieces.each() if p.bbox().contains(point)]
            if not under:
                raise FloorplanError(f"{cell.name}: label {shape.text.string} at {point} is on no {metal}")
            found.append((shape.text.string, metal, max(under, key=lambda b: b.area())))
    return found


def _phase(values, count, name):
    phases = {v % count for v in values}
    if len(phases) != 1:
        raise FloorplanError(f"{name}: its pins are not on one {count * DBU:g} um track lattice")
    return phases.pop()


def _snap_up(value, phase, pitch):
    """The least position from `value` at which a pin at `phase` falls on a track."""
    return value + (-(value + phase)) % pitch


def floorplan(cells):
    """Placements of the five cells, their pins on the router's tracks.

    The start-up stands in a column of its own, mirrored so its spines face the channel, over the
    resistor array; the npn array, mirror and amplifier stack up on the channel's other side.
    """
    pitch = um(PITCH)
    channel, gap = um(CHANNEL), um(GAP)
    shapes = {name: pin_shapes(cell) for name, cell in cells.items()}

    def routed(name, metal):
        return [b for port, m, b in shapes[name] if m == metal and port not in STRAPPED.get(name, ())]

    def spine_phase(name, sign=1):
        return _phase([sign * (b.left + b.right) // 2 for b in routed(name, "Metal3")], pitch, name)

    def bus_phase(name, sign=1):
        return _phase([sign * (b.bottom + b.top) // 2 for b in routed(name, "Metal2")], pitch, name)

    def row(name, port):
        boxes = [b for found, m, b in shapes[name] if found == port and m == "Metal2"]
        if len(boxes) != 1:
            raise FloorplanError(f"{name}: {len(boxes)} Metal2 pins {port}, not one")
        return (boxes[0].bottom + boxes[0].top) // 2

    trans = {}
    res = cells["bg_res"].bbox()
    startup = cells["bg_startup"].bbox()
    npn = cells["bg_npn"].bbox()
    left_width = max(startup.width(), res.width())
    x_right = left_width + channel

    # The npn array is flipped so its buses face the bottom of the block, and the resistor array is
    # flipped too and set beside it with R1's foot on Q2's bus row and R2's on Q3's, so e2 and e3 run
    # straight along Metal2 with no via. Their wires lie in series with R1 and R2, and the extraction
    # gives wires to an npn13G2 no resistance, so no simulated row would show a drop there.
    dy = _snap_up(npn.top, bus_phase("bg_npn", -1), pitch)
    trans["bg_npn"] = db.Trans(db.Trans.M0, x_right - npn.left, dy)
    foot = dy - row("bg_npn", "Q2")
    if row("bg_res", "r2b") - row("bg_res", "r1b") != row("bg_npn", "Q3") - row("bg_npn", "Q2"):
        raise FloorplanError("bg_res: r1b and r2b are not as far apart as Q2 and Q3")
    res_dy = foot + row("bg_res", "r1b")
    trans["bg_res"] = db.Trans(db.Trans.M0, left_width - res.right, res_dy)
    bottom = dy - npn.bottom + gap
    for name in ("bg_mirror", "bg_amp"):
        box = cells[name].bbox()
        dx = _snap_up(x_right - box.left, spine_phase(name), pitch)
        trans[name] = db.Trans(dx, bottom - box.bottom)
        bottom += box.height() + gap

    # the start-up, mirrored so its spines face the channel, above the resistor array
    dx = _snap_up(left_width + startup.left, spine_phase("bg_startup", -1), pitch)
    trans["bg_startup"] = db.Trans(db.Trans.M90, dx, res_dy - res.bottom + gap - startup.bottom)
    return trans, shapes


def _stack(cell, x, y):
    """Metal1 up to Metal4 at one point, a square pad on Metal2 and Metal3."""
    layout = cell.layout()
    half, via = um(STACK_PAD) // 2, um(VIA) // 2
    for spec in (L.VIA1, L.VIA2, L.VIA3):
        cell.shapes(layout.layer(*spec)).insert(db.Box(x - via, y - via, x + via, y + via))
    for spec in (L.METAL2, L.METAL3):
        cell.shapes(layout.layer(*spec)).insert(db.Box(x - half, y - half, x + half, y + half))


def strap(cell, side, avoid):
    """A Metal4 strap over one side of a ptap ring, tied down to its Metal1 by via stacks.

    `side` is the ring side's box in the top cell; `avoid` is the Metal2 of the cell under it, which
    the stacks' pads keep their space from. Returns the strap's box and the stacks' Metal2 pads.
    """
    layout = cell.layout()
    vertical = side.height() > side.width()
    centre = (side.left + side.right) // 2 if vertical else (side.bottom + side.top) // 2
    start, stop = (side.bottom, side.top) if vertical else (side.left, side.right)
    clearance = um(router.space("Metal2", STACK_PAD, 0.5))
    half = um(STACK_PAD) // 2
    pads = []
    position = start + um(STACK_PITCH) // 2
    while position <= stop - um(STACK_PITCH) // 2:
        x, y = (centre, position) if vertical else (position, centre)
        pad = db.Box(x - half, y - half, x + half, y + half)
        if avoid.interacting(db.Region(pad.enlarged(clearance, clearance))).is_empty():
            _stack(cell, x, y)
            pads.append(pad)
        position += um(STACK_PITCH)
    if len(pads) < 2:
        raise FloorplanError(f"{cell.name}: a ring side at {side} takes fewer than two via stacks")
    width = um(STRAP_WIDTH) // 2
    box = (
        db.Box(centre - width, side.bottom, centre + width, side.top)
        if vertical
        else db.Box(side.left, centre - width, side.right, centre + width)
    )
    cell.shapes(layout.layer(*L.METAL4)).insert(box)
    return box, pads


def _ring_side(placed, ring, name):
    outer, width = ring["outer"], ring["width"]
    x1, y1, x2, y2 = outer
    sides = {
        "left": (x1, y1, x1 + width, y2),
        "right": (x2 - width, y1, x2, y2),
        "bottom": (x1, y1, x2, y1 + width),
    }
    return db.Box(*[um(v) for v in sides[name]]).transformed(placed.trans)


def draw(layout, drawn):
    """The top cell: the cells placed by the floorplan, supply straps and pads, and every net routed.

    `drawn` maps each cell's name to (cell, rings), as the cell generators give them. Returns the top
    cell and a summary of the routes.
    """
    cells = {name: cell for name, (cell, _) in drawn.items()}
    trans, shapes = floorplan(cells)
    nets_of = connections()
    top = layout.create_cell(NAME)
    placed = {}
    for name, cell in cells.items():
        top.insert(db.CellInstArray(cell.cell_index(), trans[name]))
        placed[name] = Placed(name, cell, trans[name], nets_of[name])

    # pins of every cell, in the top cell's coordinates
    pins = {}
    for name, item in placed.items():
        for port, metal, box in shapes[name]:
            if port not in item.ports or port in STRAPPED.get(name, ()):
                continue
            net = item.ports[port]
            pins.setdefault(net, []).append(
                Pin(net, f"{name}/{port}", metal, _um(box.transformed(item.trans)))
            )

    # VSS straps over the array rings
    extra = []
    stacks = {}
    for name, sides in (("bg_npn", ("left", "right")), ("bg_res", ("bottom",))):
        item = placed[name]
        ring = next(r for r in drawn[name][1] if "outer" in r)
        metal2 = db.Region(item.cell.begin_shapes_rec(layout.layer(*L.METAL2))).transformed(item.trans)

        # no stack on the rows of the Metal2 pins, which e2 and e3 reach straight across the ring
        block = top.bbox()
        for pin in (p for found in pins.values() for p in found if p.layer == "Metal2"):
            low, high = um(pin.box[1]), um(pin.box[3])
            metal2.insert(db.Box(block.left, low, block.right, high))
        for side in sides:
            box, pads = strap(top, _ring_side(item, ring, side), metal2)
            stacks[name] = stacks.get(name, 0) + len(pads)
            pin = Pin("VSS", f"{name}/VSS {side} strap", "Metal4", _um(box))
            pins.setdefault("VSS", []).append(pin)
            extra.append(("Metal4", box, pin.name, "VSS"))
            for pad in pads:
                for metal in ("Metal2", "Metal3"):
                    extra.append((metal, pad, f"{pin.name} via stack", "VSS"))

    # port pads: VDD on the top edge over the channel, VSS on the bottom edge under the npn array's
    # left strap, so its return current has the shortest way out, and VREF beside it under the channel
    block = top.bbox()
    npn = placed["bg_npn"].box()
    channel = (block.left + npn.left) // 2
    places = {
        "VDD": (channel, block.top + um(MARGIN) // 2, um(SUPPLY_PAD)),
        "VSS": (npn.left + um(SUPPLY_PAD), block.bottom - um(MARGIN) // 2 - um(SUPPLY_PAD), um(SUPPLY_PAD)),
        "VREF": (channel, block.bottom - um(MARGIN) // 2 - um(SIGNAL_PAD), um(SIGNAL_PAD)),
    }
    for port in PORTS:
        x, y, size = places[port]
        metal = "Metal3" if port == "VREF" else "Metal5"
        box = db.Box(x - size // 2, y, x + size // 2, y + size)
        spec = L.METAL3 if metal == "Metal3" else L.METAL5
        top.shapes(layout.layer(*spec)).insert(box)
        text = L.METAL3_LABEL if metal == "Metal3" else L.METAL5_LABEL
        label(top, text, port, (box.left + box.right) / 2 * DBU, (box.bottom + box.top) / 2 * DBU)
        pins.setdefault(port, []).append(Pin(port, f"{NAME}/{port}", metal, _um(box)))
        extra.append((metal, box, f"{NAME}/{port} pad", port))

    # route
    area = top.bbox().enlarged(um(MARGIN), um(MARGIN))
    grid = Router(_um(area), pitch=PITCH)
    for name, item in placed.items():
        owned = [pin for net_pins in pins.values() for pin in net_pins if pin.name.startswith(name + "/")]
        grid.add_cell(layout, item.cell, item.trans, name, owned)
    for metal, box, owner, net in extra:
        grid.add_obstacle(metal, box, owner, net)
    nets = []
    for net, net_pins in sorted(pins.items()):
        supply = net in ("VDD", "VSS")
        if supply:
            # the tree grows from the pad, so the nearest straps join the pad itself
            net_pins = sorted(net_pins, key=lambda pin: pin.name != f"{NAME}/{net}")
        if net in STARS:
            net_pins = sorted(net_pins, key=lambda pin: pin.name != STARS[net])
            if net_pins[0].name != STARS[net]:
                raise FloorplanError(f"net {net} has no pin {STARS[net]} to start its star from")
        nets.append(
            Net(
                net,
                net_pins,
                width=SUPPLY_WIDTH if supply else SIGNAL_WIDTH,
                layers=SUPPLY_LAYERS if supply else SIGNAL_LAYERS,
                star=net in STARS,
            )
        )
    routes = grid.route(nets)
    grid.draw(top, routes)

    # the npn array's return: the route from the VSS pad to both straps, then the stacks in parallel
    vss = routes["VSS"]
    pad = next(pin for pin in pins["VSS"] if pin.name == f"{NAME}/VSS")
    straps = set()
    for pin in pins["VSS"]:
        if pin.name.startswith("bg_npn/"):
            straps |= resistance.pin_nodes(grid, vss, pin)
    route_ohm = resistance.between(resistance.network(grid, vss), resistance.pin_nodes(grid, vss, pad), straps)
    stack_ohm = resistance.stacks(stacks["bg_npn"])
    summary = {
        name: {
            "length_um": round(route.length(PITCH), 2),
            "vias": route.vias(),
            "layers": list(route.layers),
            "width_um": route.width,
        }
        for name, route in routes.items()
    }
    summary["vss_return"] = {
        "route_ohm": round(route_ohm, 3),
        "stacks": stacks["bg_npn"],
        "stacks_ohm": round(stack_ohm, 3),
        "total_ohm": round(route_ohm + stack_ohm, 3),
    }
    return top, summary


def _corners(box):
    return (box.left, box.bottom, box.right, box.top)


def _um(box):
    return tuple(v * DBU for v in _corners(box))
