import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from desgap.layout import layers as L
from desgap.rules import cells

DEVICES = ("npn13G2", "rppd", "nmosHV", "pmosHV", "cmim")
TAPS = {"p": "ptap", "n": "ntap"}

# the devices a group of each tap holds; an ntap group is about the wells of its PMOS
KINDS = {"n": ("pmosHV",), "p": tuple(d for d in DEVICES if d != "pmosHV")}

MIM = (36, 0)

# the outline that a ring must clear; for npn13G2 this includes the unit's own substrate ring
FOOTPRINT_LAYERS = (L.ACTIV, L.GATPOLY, MIM)

# The ring generator draws contacts at a 0.36 um pitch, so any longer gap means contacts were
# dropped; 5 um keeps every point of a ring within 2.5 um of a contact.
CONTACT_GAP = 5.0

# gaps up to twice this are bridged when telling an open ring from no ring at all
OPEN_GAP = 2.0



class GuardRingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Expectation:
    cell: str
    tap: str
    net: str

    @classmethod
    def parse(cls, text):
        parts = text.split(":")
        if len(parts) != 3 or not all(parts):
            raise ValueError(f"expected CELL:TAP:NET, not {text!r}")
        cell, tap, net = parts
        if tap not in TAPS:
            raise ValueError(f"tap must be 'p' or 'n', not {tap!r} in {text!r}")
        return cls(cell, tap, net)

    @property
    def ring(self):
        return f"{TAPS[self.tap]} ring"

    def passed(self):
        return f"{self.cell}: closed {self.ring} on {self.net}"

    def finding(self, message, error=False):
        return Finding(self.cell, message, error)

    def record(self):
        return {"cell": self.cell, "tap": TAPS[self.tap], "net": self.net}


@dataclass(frozen=True)
class Group:
    """The devices of one kind whose centres lie in `box`, (x1, y1, x2, y2) in um in the cell's coordinates."""

    cell: str
    name: str
    tap: str
    net: str
    box: tuple

    SPELLING = "CELL/GROUP:TAP:NET@X1,Y1,X2,Y2"

    def __post_init__(self):
        if not (self.cell and self.name and self.net):
            raise ValueError(f"a group needs a cell, a name and a net, not {self!r}")
        if self.tap not in TAPS:
            raise ValueError(f"tap must be 'p' or 'n', not {self.tap!r}")
        try:
            box = tuple(float(value) for value in self.box)
        except (TypeError, ValueError):
            box = ()
        if len(box) != 4 or not all(math.isfinite(v) for v in box) or not (box[0] < box[2] and box[1] < box[3]):
            raise ValueError(f"group box must be four numbers x1 < x2, y1 < y2 in um, not {self.box!r}")
        object.__setattr__(self, "box", box)

    @classmethod
    def parse(cls, text):
        head, at, corners = text.partition("@")
        parts = head.split(":")
        numbers = corners.split(",")
        if not at or len(parts) != 3 or parts[0].count("/") != 1 or len(numbers) != 4:
            raise ValueError(f"expected {cls.SPELLING}, not {text!r}")
        cell, name = parts[0].split("/")
        try:
            return cls(cell, name, parts[1], parts[2], tuple(float(n) for n in numbers))
        except ValueError as exc:
            raise ValueError(f"{exc} in {text!r}") from None

    @property
    def ring(self):
        return f"{TAPS[self.tap]} ring"

    @property
    def kinds(self):
        return KINDS[self.tap]

    def passed(self):
        return f"{self.cell}: group {self.name}: closed {self.ring} on {self.net}"

    def finding(self, message, error=False):
        return Finding(self.cell, message, error, self.name)

    def record(self):
        return {"cell": self.cell, "group": self.name, "tap": TAPS[self.tap], "net": self.net, "box": list(self.box)}

    def holds(self, footprint, dbu):
        return db.DBox(*self.box).to_itype(dbu).contains(footprint.center())


@dataclass(frozen=True)
class Coverage:
    """Every kit device of a cell checked by groups belongs to one of its groups of the device's kind."""

    cell: str
    groups: tuple

    def passed(self):
        return f"{self.cell}: every device in a group of its kind"

    def finding(self, message, error=False):
        return Finding(self.cell, message, error)

    def record(self):
        return {"cell": self.cell, "check": "devices in groups", "groups": [g.name for g in self.groups]}


def parse_expectation(text):
    """Group for the CELL/GROUP:TAP:NET@X1,Y1,X2,Y2 spelling, else a whole-cell Expectation for CELL:TAP:NET."""
    if "@" in text or "/" in text.split(":")[0]:
        return Group.parse(text)
    return Expectation.parse(text)


@dataclass(frozen=True)
class Finding:
    cell: str
    message: str
    error: bool = False
    group: str = None

    def __str__(self):
        subject = self.cell if self.group is None else f"{self.cell}: group {self.group}"
        kind = "error: " if self.error else ""
        return f"{subject}: {kind}{self.message}"


def check_guard_rings(path, expectations, contact_gap=CONTACT_GAP):
    """Findings for every expected ring in the GDS file at `path`; no findings means all passed.

    Errors (unreadable file, unknown cell, no devices, an empty group) are findings with error set,
    at least one per expectation, so a check that cannot run never reads as a pass.
    """
    return [f for _, found in check_each(path, expectations, contact_gap) for f in found]


def check_each(path, expectations, contact_gap=CONTACT_GAP):
    """(expectation, findings) pairs in the order given, so one cell may carry several rings.

    A cell checked by groups also gets a Coverage pair after its last group, whose findings are
    its devices that no group of their kind holds.
    """
    items = with_coverage(expectations)
    if not contact_gap > 0:
        raise ValueError(f"contact gap must be positive, not {contact_gap}")
    try:
        layout = read_gds(path)
    except GuardRingError as exc:
        return [(item, [item.finding(str(exc), error=True)]) for item in items]
    results = []
    for item in items:
        try:
            if isinstance(item, Coverage):
                messages = coverage_findings(layout, item)
            else:
                messages = check_cell(layout, item, contact_gap)
            found = [item.finding(m) for m in messages]
        except GuardRingError as exc:
            found = [item.finding(str(exc), error=True)]
        results.append((item, found))
    return results


def with_coverage(expectations):
    expectations = list(expectations)
    groups = {}
    for item in expectations:
        if not isinstance(item, (Expectation, Group)):
            raise TypeError(f"expected an Expectation or a Group, not {item!r}")
        if isinstance(item, Group):
            named = groups.setdefault(item.cell, {})
            if item.name in named:
                raise ValueError(f"group {item.name} of {item.cell} is given twice")
            named[item.name] = item
    last = {item.cell: n for n, item in enumerate(expectations) if isinstance(item, Group)}
    items = []
    for n, item in enumerate(expectations):
        items.append(item)
        if last.get(item.cell) == n:
            items.append(Coverage(item.cell, tuple(groups[item.cell].values())))
    return items


def read_gds(path):
    try:
        return cells.read_layout(path)
    except cells.RuleError as error:
        raise GuardRingError(str(error)) from error


def check_cell(layout, expectation, contact_gap=CONTACT_GAP):
    """Messages naming what is wrong with the ring of one cell or group; an empty list is a pass."""
    cell = find_cell(layout, expectation.cell)
    if isinstance(expectation, Group):
        members = [box for name, box in placed_devices(layout, cell)
                   if name in expectation.kinds and expectation.holds(box, layout.dbu)]
        if not members:
            corners = ", ".join(f"{v:g}" for v in expectation.box)
            raise GuardRingError(f"no {either(expectation.kinds)} device has its centre in the box ({corners}) um")
        devices = db.Region(members)
    else:
        devices = device_footprints(layout, cell)
        if devices.is_empty():
            raise GuardRingError(f"no kit devices ({', '.join(DEVICES)}) in {expectation.cell}")
    shapes = Shapes(layout, cell)

    rings = enclosing_rings(shapes.tap(expectation.tap), devices)
    if not rings:
        return [missing_ring(shapes, expectation, devices)]

    results = []
    for ring in rings:
        messages = contact_findings(ring, shapes, expectation.ring, contact_gap)
        messages += tie_findings(ring, shapes, expectation)
        if isinstance(expectation, Group) and expectation.tap == "n":
            messages += well_findings(ring, shapes, members, expectation.net)
        if not messages:
            return []
        # prefer the ring nearest to passing, then the innermost, so shape order never matters
        hull = db.Polygon(list(ring.each_point_hull()))
        box = ring.bbox()
        results.append(((len(messages), hull.area(), box.left, box.bottom), messages))
    return min(results)[1]


def find_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise GuardRingError(f"no cell {name} in the layout")
    return cell


def either(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} or {names[-1]}"


def well_findings(ring, shapes, members, net):
    # Only NWell merged with the ring's own counts, since a PMOS in a well of its own floats
    # however good the ring is.
    wells = shapes.nwell.interacting(db.Region(ring))
    apart = [box for box in members if not (db.Region(box) - wells).is_empty()]
    messages = [f"pmosHV at {where(box.center(), shapes.dbu)} not in the {TAPS['n']} ring's NWell"
                for box in sorted(apart, key=lambda b: (b.bottom, b.left))]

    # the well conducts, so another tap in it ties the ring's net to its own
    others = shapes.tap("n").interacting(wells) - db.Region(ring)
    contacts = shapes.contacts.inside(others).inside(shapes.metals[0])
    names = set()
    for metal, labels in zip(shapes.connected(contacts), shapes.labels):
        names.update(text.string for text in labels.interacting(metal).each())
    if names - {net}:
        messages.append(f"{TAPS['n']} ring's NWell also tapped on {', '.join(sorted(names - {net}))}")
    return messages


def coverage_findings(layout, coverage):
    cell = find_cell(layout, coverage.cell)
    placed = placed_devices(layout, cell)
    if not placed:
        raise GuardRingError(f"no kit devices ({', '.join(DEVICES)}) in {coverage.cell}")
    messages = []
    for name, box in sorted(placed, key=lambda p: (p[0], p[1].bottom, p[1].left)):
        tap = "n" if name in KINDS["n"] else "p"
        if not any(g.tap == tap and g.holds(box, layout.dbu) for g in coverage.groups):
            messages.append(f"{name} at {where(box.center(), layout.dbu)} is in no {TAPS[tap]} group")
    return messages


def missing_ring(shapes, expectation, devices):
    message = f"no closed {expectation.ring} around its devices"
    other = "n" if expectation.tap == "p" else "p"
    if enclosing_rings(shapes.tap(other), devices):
        return f"{message} ({TAPS[other]} ring instead)"
    if enclosing_rings(shapes.activ, devices):
        where = "in pSD outside NWell" if expectation.tap == "p" else "N+ inside NWell"
        return f"{message} (ring Activ not all {where})"
    if is_open_ring(shapes.tap(expectation.tap), devices, shapes.dbu):
        return f"{message} (ring open)"
    return message


def is_open_ring(region, devices, dbu):
    gap = round(OPEN_GAP / dbu)
    if enclosing_rings(region.sized(gap).sized(-gap), devices):
        return True
    extent = devices.bbox()
    return any(extent.inside(polygon.bbox()) for polygon in region.each_merged())


def enclosing_rings(region, devices):
    """Merged polygons of `region` whose holes together hold every device footprint."""
    rings = []
    for polygon in region.each_merged():
        holes = hole_region(polygon)
        if not holes.is_empty() and (devices - holes).is_empty():
            rings.append(polygon)
    return rings


def hole_region(polygon):
    return db.Region([db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())])


def ring_contacts(ring, shapes):
    # a contact without Metal1 over it taps nothing, so it is not counted
    return shapes.contacts.inside(db.Region(ring)).inside(shapes.metals[0])


def contact_findings(ring, shapes, name, gap):
    area = db.Region(ring)
    on_ring = ring_contacts(ring, shapes)
    if on_ring.is_empty():
        return [f"{name} not contacted"]

    # sides without contacts
    missing = []
    width = ring.area() / (ring.perimeter() / 2)
    for side, strip in ring_sides(ring, width, shapes.dbu):
        if on_ring.overlapping(strip & area).is_empty():
            missing.append(f"{name} has no contact on its {side}")
    if missing:
        return missing

    # a bare patch that reaches across the ring from its hole to its outside is a gap in the taps
    bare = area - on_ring.sized(round(gap / 2 / shapes.dbu))
    band = 5
    hull = db.Region(db.Polygon(list(ring.each_point_hull())))
    outer = area - hull.sized(-band)
    inner = area & hole_region(ring).sized(band)
    stretches = []
    for piece in bare.overlapping(outer).overlapping(inner).each():
        stretches.append(
            f"{name} has a stretch of more than {gap:g} um without a contact"
            f" at {where(piece.bbox().center(), shapes.dbu)}"
        )
    return sorted(stretches)


def ring_sides(ring, width, dbu):
    """(name, strip) for each inner edge of the ring; the strip reaches into the ring by about its width."""
    depth = max(1, int(round(1.5 * width)))
    named = []
    for n in range(ring.holes()):
        hole = db.Polygon(list(ring.each_point_hole(n)))
        for edge in hole.each_edge():
            if edge.length() == 0:
                continue
            strip = db.Edges([edge]).extended(0, 0, depth, depth, False)
            named.append((side_name(hole, edge), edge, strip))
    counts = {}
    for name, _, _ in named:
        counts[name] = counts.get(name, 0) + 1
    sides = []
    for name, edge, strip in named:
        if counts[name] > 1:
            name = f"{name} at {where(edge.bbox().center(), dbu)}"
        sides.append((name, strip))
    return sides


def side_name(hole, edge):
    centre = edge.bbox().center()
    step = 2
    if edge.dx() == 0:
        probe = db.Point(centre.x - step, centre.y)
        return "right side" if hole.inside(probe) else "left side"
    if edge.dy() == 0:
        probe = db.Point(centre.x, centre.y - step)
        return "top side" if hole.inside(probe) else "bottom side"
    return "slanted side"


def tie_findings(ring, shapes, expectation):
    on_ring = ring_contacts(ring, shapes)
    names = set()
    for metal, labels in zip(shapes.connected(on_ring), shapes.labels):
        names.update(text.string for text in labels.interacting(metal).each())
    name, net = expectation.ring, expectation.net
    others = ", ".join(sorted(names - {net}))
    if net not in names:
        if others:
            return [f"{name} tied to {others} instead of {net}"]
        return [f"{name} not tied to {net}"]
    if others:
        return [f"{name} tied to {others} as well as {net}"]
    return []


def device_footprints(layout, cell):
    boxes = db.Region()
    for _, box in placed_devices(layout, cell):
        boxes.insert(box)
    return boxes


def placed_devices(layout, cell):
    """(device name, footprint box) for every kit device placed in `cell`, in the cell's coordinates."""
    devices = [c.cell_index() for c in layout.each_cell() if is_device(c)]
    if not devices:
        return []
    footprint_layers = [layout.find_layer(*spec) for spec in FOOTPRINT_LAYERS]
    footprint_layers = [li for li in footprint_layers if li is not None]
    if is_device(cell):
        return [(device_name(cell), footprint(cell, footprint_layers))]
    placed = []
    instances = db.RecursiveInstanceIterator(layout, cell)
    instances.targets = devices
    for item in instances.each():
        trans = item.trans() * item.inst_trans()
        placed.append((device_name(item.inst_cell()), trans * footprint(item.inst_cell(), footprint_layers)))
    return placed


def footprint(cell, layer_indexes):
    box = db.Box()
    for li in layer_indexes:
        box += cell.bbox(li)
    return box if not box.empty() else cell.bbox()


def device_name(cell):
    for name in (cell.basic_name(), re.sub(r"\$\d+$", "", cell.name)):
        if name in DEVICES:
            return name
    return None


def is_device(cell):
    return device_name(cell) is not None


class Shapes:
    """Flat regions of one cell; ring Activ leaves out the device cells' own Activ."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        devices = [c.cell_index() for c in layout.each_cell() if is_device(c)]
        self.activ = self.region(L.ACTIV, exclude=devices)
        self.psd = self.region(L.PSD)
        self.nwell = self.region(L.NWELL)
        self.contacts = self.region(L.CONT)
        self.metals = [self.region(spec) for spec in (L.METAL1, L.METAL2, L.METAL3)]
        self.vias = [self.region(spec) for spec in (L.VIA1, L.VIA2)]
        self.labels = [self.texts(L.LABEL_OF[spec]) for spec in (L.METAL1, L.METAL2, L.METAL3)]

    def region(self, spec, exclude=()):
        li = self.layout.find_layer(*spec)
        if li is None:
            return db.Region()
        shapes = db.RecursiveShapeIterator(self.layout, self.cell, li)
        if exclude:
            shapes.unselect_cells(list(exclude))
        return db.Region(shapes).merged()

    def texts(self, spec):
        li = self.layout.find_layer(*spec)
        if li is None:
            return db.Texts()
        return db.Texts(db.RecursiveShapeIterator(self.layout, self.cell, li))

    def tap(self, tap):
        if tap == "p":
            return (self.activ & self.psd) - self.nwell
        return (self.activ & self.nwell) - self.psd

    def connected(self, contacts):
        """Metal1, Metal2 and Metal3 reached from `contacts` through vias."""
        reached = [self.metals[0].overlapping(contacts), db.Region(), db.Region()]
        while True:
            before = [r.area() for r in reached]
            for level, via in enumerate(self.vias):
                cuts = via.overlapping(reached[level]) + via.overlapping(reached[level + 1])
                for side in (level, level + 1):
                    reached[side] = (reached[side] + self.metals[side].overlapping(cuts)).merged()
            if [r.area() for r in reached] == before:
                return reached


def where(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def report(path, results):
    return {
        "gds": str(path),
        "cells": [
            {
                **item.record(),
                "passed": not found,
                "findings": [f.message for f in found if not f.error],
                "errors": [f.message for f in found if f.error],
            }
            for item, found in results
        ],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m desgap.rules.guard_ring",
        description="Check that each cell's devices sit inside a closed, contacted tap ring tied to its supply.",
    )
    parser.add_argument("gds", help="GDS file whose cells are checked")
    parser.add_argument(
        "expect", nargs="+", metavar="EXPECT",
        help=f"CELL:TAP:NET for all devices of a cell, or {Group.SPELLING} for the devices whose centres lie"
             " in the box (um); tap is p (ptap) or n (ntap), and an ntap group holds the pmosHV devices",
    )
    parser.add_argument("--contact-gap", type=float, default=CONTACT_GAP, metavar="UM",
                        help=f"longest stretch of ring without a contact (default {CONTACT_GAP:g} um)")
    parser.add_argument("--json", metavar="FILE", help="also write the results as JSON")
    args = parser.parse_args(argv)
    try:
        expectations = [parse_expectation(text) for text in args.expect]
        with_coverage(expectations)
    except ValueError as exc:
        parser.error(str(exc))
    if not args.contact_gap > 0:
        parser.error(f"--contact-gap must be positive, not {args.contact_gap:g}")

    try:
        results = check_each(args.gds, expectations, args.contact_gap)
    except Exception as exc:  # a crash must read as a failed check, never as silence
        message = f"check crashed: {type(exc).__name__}: {exc}"
        results = [(e, [e.finding(message, error=True)]) for e in expectations]

    for item, found in results:
        if not found:
            print(item.passed())
        for finding in found:
            print(finding)

    if args.json:
        path = Path(args.json)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(report(args.gds, results), indent=2) + "\n")

    if any(f.error for _, found in results for f in found):
        return 2
    return 1 if any(found for _, found in results) else 0


if __name__ == "__main__":
    sys.exit(main())
