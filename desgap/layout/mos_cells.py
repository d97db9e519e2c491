import math

import klayout.db as db

from desgap import netlist
from desgap.layout import layers as L
from desgap.layout.devices import pcell, rect, square, um
from desgap.layout.mos import DUMMY as D
from desgap.layout.mos import Block, Cell, Group, LayoutError, Row, instances, microns

VIA = 0.19
PAD = 0.50
TOP_VIA = 0.42
TOP_METAL = 2.0
PLATE_MARGIN = 0.6
TOP_INSET = 0.33
RESISTOR_PITCH_OVER_WIDTH = 0.36


def schematic(cell, values):
    return netlist.subcircuit(cell, values["devices"])


def ports(cell):
    return netlist.CELLS[cell][0].split()


def _stack(cell, x, y, layers):
    """Vias from the given pairs of (via, upper metal) at one point, with a pad on each metal."""
    for via, metal in layers:
        square(cell, via, x, y, VIA)
        square(cell, metal, x, y, PAD)


def capacitor(layout, members):
    """cap_cmim units in a grid whose bottom plates abut and whose top plates are bridged on
    TopMetal1, both brought down to Metal3 pins below the grid. The top plate is the first net."""
    first = members[0]
    width, length = microns(first.params["w"]), microns(first.params["l"])
    name = first.name.rsplit("_", 1)[0] if len(members) > 1 else first.name
    top, bottom = first.nets[:2]
    if any(m.nets[:2] != (top, bottom) or m.params != first.params for m in members):
        raise LayoutError(f"{name}: the capacitor's units differ")
    if width < 8.0:
        raise LayoutError(f"{name}: a plate of {width:g} um leaves no room for both taps")
    cell = layout.create_cell(f"{name}_plates")
    device = pcell(layout, "cmim", w=f"{width:g}u", l=f"{length:g}u")
    columns = math.ceil(math.sqrt(len(members)))
    pitch_x, pitch_y = width + 2 * PLATE_MARGIN, length + 2 * PLATE_MARGIN
    places = [(i % columns, i // columns) for i in range(len(members))]
    for column, row in places:
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(um(column * pitch_x), um(row * pitch_y))))

    # top plates bridged across the abutting bottom plates
    inset = TOP_INSET
    for column, row in places:
        x, y = column * pitch_x, row * pitch_y
        if (column + 1, row) in places:
            rect(cell, L.TOP_METAL1, x + width - inset - 1, y + inset, x + pitch_x + inset + 1, y + inset + TOP_METAL)
        if (column, row + 1) in places:
            rect(cell, L.TOP_METAL1, x + inset, y + length - inset - 1, x + inset + TOP_METAL, y + pitch_y + inset + 1)

    # bottom plate: a Metal5 tab below the first unit, stacked down to Metal3
    x = 2.5
    rect(cell, L.METAL5, x - 0.5, -PLATE_MARGIN - 1.6, x + 0.5, -PLATE_MARGIN + 0.1)
    _stack(cell, x, -PLATE_MARGIN - 1.0, [(L.VIA4, L.METAL4), (L.VIA3, L.METAL3)])
    square(cell, L.METAL5, x, -PLATE_MARGIN - 1.0, PAD)
    pins = [(bottom, x, -PLATE_MARGIN - 1.0, L.METAL3)]

    # top plate: a TopMetal1 tab out past the plate to a Metal5 island
    x = width - 3.0
    island = -PLATE_MARGIN - 2.4
    rect(cell, L.TOP_METAL1, x - TOP_METAL / 2, island - 0.8, x + TOP_METAL / 2, 1.0)
    rect(cell, L.METAL5, x - 0.5, island - 0.5, x + 0.5, island + 0.5)
    square(cell, L.TOP_VIA1, x, island, TOP_VIA)
    _stack(cell, x, island, [(L.VIA4, L.METAL4), (L.VIA3, L.METAL3)])
    pins.append((top, x, island, L.METAL3))
    return _block(name, cell, pins)


def resistor(layout, members):
    """rppd units side by side, joined head to head into one series string with both ends at the bottom."""
    if len(members) % 2:
        raise LayoutError(f"{members[0].name}: an odd string would end at the top")
    first = members[0]
    width, length = microns(first.params["w"]), microns(first.params["l"])
    name = first.name.rsplit("_", 1)[0]
    cell = layout.create_cell(f"{name}_string")
    unit = pcell(layout, "rppd", w=f"{width:g}u", l=f"{length:g}u", b="0", R="")
    heads = sorted((s.dbbox() for s in unit.shapes(layout.layer(*L.METAL1)).each()), key=lambda b: b.bottom)
    pitch = width + RESISTOR_PITCH_OVER_WIDTH
    for i in range(len(members)):
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(um(i * pitch), 0)))
    for i in range(len(members) - 1):
        head = heads[1] if i % 2 == 0 else heads[0]
        rect(cell, L.METAL1, i * pitch + head.left, head.bottom, (i + 1) * pitch + head.right, head.top)
    low = heads[0]
    centre = (low.left + low.right) / 2
    y = (low.bottom + low.top) / 2
    pins = [(first.nets[0], centre, y, L.METAL1),
            (members[-1].nets[1], (len(members) - 1) * pitch + centre, y, L.METAL1)]
    return _block(name, cell, pins)


def _block(name, cell, pins):
    """A block whose frame starts at its lower left corner."""
    box = cell.dbbox()
    shifted = cell.layout().create_cell(f"{cell.name}_block")
    shifted.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(-box.left), um(-box.bottom))))
    moved = [(net, x - box.left, y - box.bottom, layer) for net, x, y, layer in pins]
    return Block(name, shifted, box.width(), box.height(), moved)


def draw(layout, name, values):
    """Draw one of the block's MOS cells from the design's values; gives the cell and its ring groups."""
    lines = schematic(name, values)
    cell = Cell(layout, name, lines, ports(name), split=SPLITS.get(name))
    found = {i.name: i for i in instances(lines)}
    groups = PLANS[name](layout, found)
    return cell.finish(groups), groups


def netlist_text(name, values, command):
    return "\n".join([f"* {name}, generated by {command}", *schematic(name, values)]) + "\n"


def _members(found, device):
    """The instances of one device: the single one, or its units in order."""
    if device in found:
        return [found[device]]
    units = [i for name, i in found.items() if name.rsplit("_", 1)[0] == device and name.rsplit("_", 1)[1].isdigit()]
    if not units:
        raise LayoutError(f"no {device} in the schematic")
    return sorted(units, key=lambda i: int(i.name.rsplit("_", 1)[1]))


def _mirror(layout, found):
    return [
        Group("mirror", "n", "VDD", [
            Row([D, "MT", "MA", "MB", "MC", "MR", "MT", D], dummy="VDD"),
            Row([D, "MT", "MR", "MC", "MB", "MA", "MT", D], dummy="VDD"),
        ]),
    ]


def _amp(layout, found):
    return [
        Group("loads", "p", "VSS", [
            Row([D, "M2_1", "MN1_1", "MN2_1", "MN2_2", "MN1_2", "M2_2", D], dummy="VSS"),
            Row([], block=capacitor(layout, _members(found, "CC"))),
        ]),
        Group("pair", "n", "VDD", [
            Row([D, "MP1", "MP2", "MP2", "MP1", D], dummy="VDD"),
            Row([D, "MP2", "MP1", "MP1", "MP2", D], dummy="VDD"),
        ]),
    ]


def _startup(layout, found):
    string = _members(found, "RS")
    pull_up = _members(found, "MKP")
    groups = [
        Group("sense", "p", "VSS", [
            Row(["MS2_1", "MS2_2", "MS5", "MS2_3"]),
            Row(["MKS", "MKF"]),
            Row([], block=resistor(layout, string)),
            Row([], block=capacitor(layout, _members(found, "CS"))),
        ]),
        Group("copies", "n", "VDD", [
            Row(["MK_1", "MM_1", "MK_2", "MM_2", "MK_3", "MM_3"]),
            Row(["MM_4", "MK_4", "MM_5", "MK_5", "MM_6", "MK_6"]),
            Row(["MS3", "MSB"]),
        ]),
    ]
    # each pull-up device sits in a well of its own, tied by its ring to its source
    for index, device in enumerate(pull_up):
        groups.append(Group(f"pull-up {index + 1}", "n", device.nets[2], [Row([device.name])]))
    return groups


PLANS = {"bg_mirror": _mirror, "bg_amp": _amp, "bg_startup": _startup}
SPLITS = {
    "bg_mirror": {"MA": 2, "MB": 2, "MC": 2, "MR": 2, "MT": 2},
    "bg_amp": {"MP1": 2, "MP2": 2},
}
