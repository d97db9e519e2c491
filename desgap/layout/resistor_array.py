import math
from dataclasses import dataclass

import klayout.db as db

from desgap.layout import layers as L
from desgap.layout import rings
from desgap.layout.devices import label, load_library, pcell, rect, snap, square, um

RESISTORS = ("R1", "R2")
DUMMY = "dummy"
PORTS = ("r1a", "r1b", "r2a", "r2b")

WIDTH = 1.0
LENGTH_STEP = 0.01
LENGTH_RANGE = (2.0, 20.0)

# rppd pSD reaches 0.18 um past the body, so units abut pSD to pSD
PSD_OVERHANG = 0.18
HEAD_CENTRE = 0.28

# Metal2 tracks in each head channel, the first over the heads themselves
TRACK_WIDTH = 0.30
TRACK_PITCH = 0.60
VIA = 0.19
ROW_GAP = 0.40
LINK_GAP = 0.30
RING_GAP = 0.40
RING_WIDTH = 0.60
BUS_GAP = 0.50


@dataclass(frozen=True)
class Unit:
    width: float
    length: float
    resistance: float


@dataclass(frozen=True)
class Resistor:
    name: str
    series: int
    parallel: int
    resistance: float

    @property
    def count(self):
        return self.series * self.parallel


@dataclass(frozen=True)
class Place:
    """One unit of the grid; `string` and `position` count from terminal a, None for dummies."""

    row: int
    column: int
    resistor: str
    string: int | None = None
    position: int | None = None


@dataclass(frozen=True)
class Plan:
    unit: Unit
    r1: Resistor
    r2: Resistor
    target: float
    ratio: float
    error: float
    tolerance: float
    rows: int
    columns: int
    places: tuple

    def resistor(self, name):
        return {"R1": self.r1, "R2": self.r2}[name]

    def units(self, name):
        return [p for p in self.places if p.resistor == name]

    def centroid_offsets(self):
        """Each resistor's centroid less the array centre, in (columns, rows)."""
        centre = ((self.columns - 1) / 2, (self.rows - 1) / 2)
        offsets = {}
        for name in RESISTORS:
            units = self.units(name)
            column = sum(p.column for p in units) / len(units)
            row = sum(p.row for p in units) / len(units)
            offsets[name] = (column - centre[0], row - centre[1])
        return offsets


def _kit_calculation():
    load_library()
    from sg13g2_pycell_lib.ihp import utility_functions

    return utility_functions.CbResCalc


def unit_resistance(length, width=WIDTH):
    """The rppd PCell's own resistance for a straight unit, lengths in um."""
    return _kit_calculation()("R", 0, length * 1e-6, width * 1e-6, 0, 0, "rppd")


def unit_length(resistance, width=WIDTH):
    """The rppd PCell's own length in um for a straight unit of `resistance` ohm."""
    return _kit_calculation()("l", resistance, 0, width * 1e-6, 0, 0, "rppd") * 1e6


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def drawn_length(length):
    """The unit length in um on the drawing's steps of LENGTH_STEP."""
    return round(round(length / LENGTH_STEP) * LENGTH_STEP, 6)


def _candidates(r1, ratio, max_units, width, length_range):
    """Every split of R1 and R2 into strings within the unit bound whose unit length is drawable.

    Yields (series1, parallel1, series2, parallel2, drawn ratio, drawn unit length).
    """
    for series1 in range(1, max_units):
        for parallel1 in range(1, (max_units - 1) // series1 + 1):
            # the range holds the length as drawn, so 20.004 um passes as 20.00 um and 20.006 um fails
            length = drawn_length(unit_length(r1 * parallel1 / series1, width))
            if not length_range[0] <= length <= length_range[1]:
                continue
            spare = max_units - series1 * parallel1
            for parallel2 in range(1, spare + 1):
                ideal = ratio * series1 / parallel1 * parallel2
                for series2 in {max(1, math.floor(ideal)), max(1, math.ceil(ideal))}:
                    if series2 * parallel2 <= spare:
                        drawn = (series2 / parallel2) / (series1 / parallel1)
                        yield series1, parallel1, series2, parallel2, drawn, length


def _symmetric(count1, count2):
    return count1 % 2 == 0 or count2 % 2 == 0


def plan(r1, ratio, tolerance=0.02, max_units=160, width=WIDTH, length_range=LENGTH_RANGE):
    """Choose identical straight rppd units for R1 and R2 = ratio * R1 and place them.

    The choice is the smallest unit count whose drawn ratio is within `tolerance`, among counts
    that allow a point-symmetric placement when there are any.
    """
    r1 = _number(r1, "R1")
    ratio = _number(ratio, "R2/R1")
    tolerance = _number(tolerance, "tolerance")
    if r1 <= 0:
        raise ValueError(f"R1 must be positive, not {r1} ohm")
    if ratio < 1:
        raise ValueError(f"R2/R1 must be at least 1, not {ratio}")
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, not {tolerance}")
    if isinstance(max_units, bool) or not isinstance(max_units, int) or max_units < 2:
        raise ValueError(f"the unit bound must be a whole number of at least 2, not {max_units!r}")

    best = None
    chosen = None
    for candidate in _candidates(r1, ratio, max_units, width, length_range):
        series1, parallel1, series2, parallel2, drawn, length = candidate
        error = abs(drawn - ratio)
        if best is None or error < best[0]:
            best = (error, candidate)
        if error > tolerance + 1e-12:
            continue
        count1, count2 = series1 * parallel1, series2 * parallel2
        key = (not _symmetric(count1, count2), count1 + count2, error, parallel1 + parallel2)
        if chosen is None or key < chosen[0]:
            chosen = (key, candidate)

    if best is None:
        raise ValueError(
            f"no unit of {width} um width between {length_range[0]} and {length_range[1]} um long "
            f"makes R1 = {r1:g} ohm within {max_units} units"
        )
    if chosen is None:
        error, (series1, parallel1, series2, parallel2, drawn, _) = best
        raise ValueError(
            f"no R2/R1 within {tolerance} of {ratio} with at most {max_units} units; the best reachable "
            f"is {drawn:.4f} (R1 {series1} in series x {parallel1}, R2 {series2} in series x {parallel2}), "
            f"{error:.4f} off"
        )

    series1, parallel1, series2, parallel2, drawn, length = chosen[1]
    resistance = unit_resistance(length, width)
    unit = Unit(width, length, resistance)
    first = Resistor("R1", series1, parallel1, resistance * series1 / parallel1)
    second = Resistor("R2", series2, parallel2, resistance * series2 / parallel2)
    rows, columns, grid = _arrange(first.count, second.count, width, length)
    places = _strings(grid, rows, columns, {"R1": first, "R2": second})
    return Plan(unit, first, second, ratio, drawn, abs(drawn - ratio), tolerance, rows, columns, places)


def _fill(count1, count2, rows, active):
    """Point-symmetric grid of R1, R2 and spare dummies, or None where a spare would sit inside."""
    columns = active + 2
    cells = [(r, c) for r in range(rows) for c in range(1, active + 1)]
    mirror = {(r, c): (rows - 1 - r, columns - 1 - c) for r, c in cells}
    half = len(cells) // 2
    counts = {"R1": count1, "R2": count2, DUMMY: len(cells) - count1 - count2}
    grid = {}

    if len(cells) % 2:
        odd = [name for name in ("R1", "R2", DUMMY) if counts[name] % 2]
        if odd[0] == DUMMY:
            return None
        grid[cells[half]] = odd[0]
        counts[odd[0]] -= 1

    slots = cells[:half]
    odd = [name for name in ("R1", "R2", DUMMY) if counts[name] % 2]
    if odd:
        if DUMMY in odd:
            return None
        nearest = slots.pop()
        grid[nearest], grid[mirror[nearest]] = odd
        counts["R1"] -= 1
        counts["R2"] -= 1

    # spare cells extend the end dummies of the first and last rows
    spare = counts[DUMMY] // 2
    if spare > active:
        return None
    for cell in slots[:spare]:
        grid[cell] = grid[mirror[cell]] = DUMMY
    slots = slots[spare:]

    # R1 pairs spread evenly along the half, R2 takes the rest
    pairs = counts["R1"] // 2
    picks = {round((i + 0.5) * len(slots) / pairs - 0.5) for i in range(pairs)} if pairs else set()
    for i, cell in enumerate(slots):
        name = "R1" if i in picks else "R2"
        grid[cell] = grid[mirror[cell]] = name

    for r in range(rows):
        grid[(r, 0)] = grid[(r, columns - 1)] = DUMMY
    return grid


def _arrange(count1, count2, width, length):
    """Rows and columns nearest a square outline, then the grid with a dummy at each row end."""
    pitch = width + 2 * PSD_OVERHANG
    row_pitch = length + 2 * (HEAD_CENTRE + TRACK_PITCH) + TRACK_WIDTH + ROW_GAP
    total = count1 + count2
    best = None
    for rows in range(1, total + 1):
        for active in {math.ceil(total / rows), math.ceil(total / rows) + 1}:
            grid = _fill(count1, count2, rows, active)
            if grid is None:
                continue
            aspect = abs(math.log((active + 2) * pitch / (rows * row_pitch)))
            key = (aspect + 0.05 * (rows * active - total), rows)
            if best is None or key < best[0]:
                best = (key, rows, active + 2, grid)
    return best[1], best[2], best[3]


def _strings(grid, rows, columns, resistors):
    """Walk each resistor row by row in a serpentine and cut the walk into its series strings.

    Neighbouring strings share an end, so the walk runs a to b, then b to a, and so on.
    """
    places = [Place(r, c, DUMMY) for (r, c), name in sorted(grid.items()) if name == DUMMY]
    for name, resistor in resistors.items():
        walk = []
        direction = 1
        for r in range(rows):
            row = [c for c in range(columns) if grid[(r, c)] == name]
            if row:
                walk.extend((r, c) for c in row[::direction])
                direction = -direction
        for index, (r, c) in enumerate(walk):
            string, step = divmod(index, resistor.series)
            position = step if string % 2 == 0 else resistor.series - 1 - step
            places.append(Place(r, c, name, string, position))
    return tuple(sorted(places, key=lambda p: (p.row, p.column)))


def _walk(array_plan, name):
    """The resistor's units in walk order, as placed by _strings."""
    series = array_plan.resistor(name).series

    def step(place):
        offset = place.position if place.string % 2 == 0 else series - 1 - place.position
        return place.string * series + offset

    return sorted(array_plan.units(name), key=step)


def _heads(unit):
    """Centre y of the bottom and top Metal1 heads and their y bands, read from the PCell."""
    boxes = sorted(
        (s.dbbox() for s in unit.shapes(unit.layout().layer(*L.METAL1)).each()),
        key=lambda b: b.bottom,
    )
    if len(boxes) != 2:
        raise AssertionError(f"rppd drew {len(boxes)} Metal1 heads, expected 2")
    return [((b.bottom + b.top) / 2, b.bottom, b.top, b.left, b.right) for b in boxes]


def _rows_of(array_plan, name):
    """Direction of the walk in every row that holds the resistor, +1 left to right."""
    rows = sorted({place.row for place in array_plan.units(name)})
    return {row: 1 if i % 2 == 0 else -1 for i, row in enumerate(rows)}


class _Router:
    def __init__(self, cell, array_plan, geometry):
        self.cell = cell
        self.plan = array_plan
        self.geometry = geometry
        self.slots = {}
        self.taps = {}

    def x(self, column):
        return column * self.geometry["pitch"] + self.geometry["head_x"]

    def head_y(self, row, side):
        return row * self.geometry["row_pitch"] + self.geometry[side]

    def track_y(self, row, side, name):
        outward = -1 if side == "bottom" else 1
        far = 0 if name == RESISTORS[0] else TRACK_PITCH
        return self.head_y(row, side) + outward * far

    def wire(self, spec, x1, y1, x2, y2):
        half = TRACK_WIDTH / 2
        rect(self.cell, spec, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def drop(self, place, side):
        """Join a unit head to its resistor's track in that channel."""
        x = self.x(place.column)
        head = self.head_y(place.row, side)
        track = self.track_y(place.row, side, place.resistor)
        if track != head:
            self.wire(L.METAL1, x, head, x, track)
        square(self.cell, L.VIA1, x, track, VIA)
        return x, track

    def link_x(self, end, name):
        step = LINK_GAP + TRACK_WIDTH / 2 + RESISTORS.index(name) * TRACK_PITCH
        if end < 0:
            return -PSD_OVERHANG - step
        return (self.plan.columns - 1) * self.geometry["pitch"] + self.plan.unit.width + PSD_OVERHANG + step

    def slot_x(self, slot):
        """Metal3 columns run over every head and every gap between heads."""
        return slot * self.geometry["pitch"] / 2 + self.geometry["head_x"]

    def tap(self, net, candidates, y):
        """Claim a Metal3 column for `net` among candidate slots and drop a Via2 on the track there.

        A column runs up over every row above to the port buses, so it belongs to one net in the whole array.
        """
        for slot in candidates:
            if self.slots.get(slot, net) == net:
                self.slots[slot] = net
                x = self.slot_x(slot)
                square(self.cell, L.VIA2, x, y, VIA)
                self.taps.setdefault(net, {})
                self.taps[net][slot] = min(self.taps[net].get(slot, y), y)
                return x
        raise ValueError(f"no free Metal3 column for {net} near y = {y:.2f} um")

    def toward_end(self, column, end):
        last = 2 * (self.plan.columns - 1)
        return range(2 * column - 1, -1, -1) if end < 0 else range(2 * column + 1, last + 1)

    def resistor(self, name):
        resistor = self.plan.resistor(name)
        prefix = name.lower()
        walk = _walk(self.plan, name)
        direction = _rows_of(self.plan, name)
        for before, after in zip(walk, walk[1:]):
            forward = (after.column - before.column) * direction[before.row] > 0
            if after.row < before.row or (after.row == before.row and not forward):
                raise ValueError(f"{name} units are not in a serpentine walk at row {after.row}")

        # joint j lies between walk units j - 1 and j, and every series-th joint is a terminal
        for joint in range(len(walk) + 1):
            side = "bottom" if joint % 2 == 0 else "top"
            net = None
            if joint % resistor.series == 0:
                net = prefix + ("a" if (joint // resistor.series) % 2 == 0 else "b")
            before = walk[joint - 1] if joint > 0 else None
            after = walk[joint] if joint < len(walk) else None

            # joint inside a row
            if before and after and before.row == after.row:
                xa, y = self.drop(before, side)
                xb, _ = self.drop(after, side)
                self.wire(L.METAL2, xa, y, xb, y)
                if net:
                    low, high = sorted((before.column, after.column))
                    middle = low + high
                    candidates = sorted(range(2 * low + 1, 2 * high), key=lambda slot: abs(slot - middle))
                    self.tap(net, candidates, y)
                continue

            # joint between rows, by Metal3 beyond the row end
            if before and after:
                end = direction[before.row]
                x = self.link_x(end, name)
                xa, ya = self.drop(before, side)
                xb, yb = self.drop(after, side)
                self.wire(L.METAL2, xa, ya, x, ya)
                self.wire(L.METAL2, x, yb, xb, yb)
                square(self.cell, L.VIA2, x, ya, VIA)
                square(self.cell, L.VIA2, x, yb, VIA)
                self.wire(L.METAL3, x, ya, x, yb)
                if net:
                    self.tap(net, self.toward_end(before.column, end), ya)
                continue

            # either end of the walk
            place = after or before
            end = -direction[place.row] if after else direction[place.row]
            xa, y = self.drop(place, side)
            xb = self.tap(net, self.toward_end(place.column, end), y)
            self.wire(L.METAL2, xa, y, xb, y)


def draw(layout, array_plan, name="bg_res"):
    """Draw the array cell: units, dummies, series wiring, ptap ring and port labels."""
    cell = layout.create_cell(name)
    unit = pcell(
        layout,
        "rppd",
        w=f"{array_plan.unit.width:g}u",
        l=f"{array_plan.unit.length:g}u",
        b="0",
        R=f"{array_plan.unit.resistance:.3f}",
    )
    (bottom, b1, b2, left, right), (top, t1, t2, _, _) = _heads(unit)
    pitch = array_plan.unit.width + 2 * PSD_OVERHANG
    span = (top + TRACK_PITCH + TRACK_WIDTH / 2) - (bottom - TRACK_PITCH - TRACK_WIDTH / 2)
    geometry = {
        "pitch": pitch,
        "row_pitch": snap(span + ROW_GAP),
        "head_x": (left + right) / 2,
        "bottom": bottom,
        "top": top,
    }

    # units and dummies
    placed = {}
    for place in array_plan.places:
        x, y = place.column * pitch, place.row * geometry["row_pitch"]
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(um(x), um(y))))
        placed[(place.row, place.column)] = (place, x, y)

    # series strings and their terminals
    router = _Router(cell, array_plan, geometry)
    for resistor in RESISTORS:
        router.resistor(resistor)

    # ptap ring around units, channels and links
    hole = (
        router.link_x(-1, RESISTORS[-1]) - TRACK_WIDTH / 2 - RING_GAP,
        router.track_y(0, "bottom", RESISTORS[-1]) - TRACK_WIDTH / 2 - RING_GAP,
        router.link_x(1, RESISTORS[-1]) + TRACK_WIDTH / 2 + RING_GAP,
        router.track_y(array_plan.rows - 1, "top", RESISTORS[-1]) + TRACK_WIDTH / 2 + RING_GAP,
    )
    ring = rings.draw_ring(cell, hole, tap="p", width=RING_WIDTH)

    # dummy heads to the ring, both ends of every row
    tied = set()
    for row in range(array_plan.rows):
        for end in (-1, 1):
            columns = range(array_plan.columns) if end < 0 else range(array_plan.columns - 1, -1, -1)
            run = []
            for column in columns:
                if placed[(row, column)][0].resistor != DUMMY:
                    break
                run.append(column)
            tied.update((row, column) for column in run)
            outer = hole[0] - RING_WIDTH / 2 if end < 0 else hole[2] + RING_WIDTH / 2
            inner = run[-1] * pitch + (right if end < 0 else left)
            y = row * geometry["row_pitch"]
            for y1, y2 in ((b1, b2), (t1, t2)):
                rect(cell, L.METAL1, outer, y + y1, inner, y + y2)
    loose = [key for key, (place, _, _) in placed.items() if place.resistor == DUMMY and key not in tied]
    if loose:
        raise ValueError(f"dummies at {loose} are not next to a row end")

    # Metal3 columns up over the ring to one Metal2 bus a port, which runs out to the cell's right
    # edge as its pin; the buses sit on the block router's 0.6 um tracks
    bus_y = {net: ring.outer[3] + BUS_GAP + TRACK_WIDTH / 2 + i * TRACK_PITCH for i, net in enumerate(PORTS)}
    for net in PORTS:
        columns = router.taps[net]
        y = bus_y[net]
        xs = [router.slot_x(slot) for slot in sorted(columns)]
        for slot, lowest in columns.items():
            router.wire(L.METAL3, router.slot_x(slot), lowest, router.slot_x(slot), y)
        router.wire(L.METAL2, xs[0], y, ring.outer[2] - TRACK_WIDTH / 2, y)
        for x in xs:
            square(cell, L.VIA2, x, y, VIA)
        label(cell, L.METAL2_LABEL, net, ring.outer[2] - TRACK_WIDTH / 2, y)
    label(cell, L.METAL1_LABEL, "VSS", (hole[0] + hole[2]) / 2, hole[1] - RING_WIDTH / 2)
    return cell, ring, placed


def netlist(array_plan, command, name="bg_res"):
    """The cell's schematic: one rppd instance a unit in series strings, no dummies."""
    unit = array_plan.unit
    size = f"w={unit.width:g}u l={unit.length:g}u"
    lines = [f"* {name}, generated by {command}", f".subckt {name} {' '.join(PORTS)} VSS"]
    for resistor in (array_plan.r1, array_plan.r2):
        prefix = resistor.name.lower()
        index = 0
        for string in range(resistor.parallel):
            for position in range(resistor.series):
                index += 1
                a = f"{prefix}a" if position == 0 else f"{prefix}_{string + 1}_{position}"
                last = position == resistor.series - 1
                b = f"{prefix}b" if last else f"{prefix}_{string + 1}_{position + 1}"
                lines.append(f"X{resistor.name}_{index} {a} {b} VSS rppd {size}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
