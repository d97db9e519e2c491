import math
from dataclasses import dataclass, field

import klayout.db as db

from desgap.layout import layers as L
from desgap.layout import rings
from desgap.layout.devices import label, pcell, rect, square, um

DEVICES = ("Q1", "Q2", "Q3")
DUMMY = "dummy"

# npn13G2 with Nx = 1 abuts its neighbours pSD to pSD
PITCH_X = 6.70
PITCH_Y = 7.11
UNIT_BOTTOM = -3.33
UNIT_TOP = 3.78
UNIT_HALF_WIDTH = 3.35

# unit-relative geometry of the PCell's terminals
COLLECTOR_BAR = (-0.925, 1.01, 0.925, 1.25)
BASE_BAR = (-0.975, -1.26, 0.975, -1.02)
STRAP_INNER = 0.60
STRAP_OUTER = 0.925

# one Metal3 track a device in every column, at these unit-relative x
TRACK_X = {"Q1": -1.60, "Q2": 2.35, "Q3": 1.60}
TRACK_WIDTH = 0.40
VIA = 0.19
VIA_PAD = 0.50
VIA_Y = 1.30
RAIL_HALF = 0.25

# the buses are the cell's pins, two of the router's 0.6 um tracks apart
BUS_WIDTH = 0.50
BUS_PITCH = 1.20
RING_GAP = 0.50
RING_WIDTH = 0.60


@dataclass
class NpnPlan:
    units: int
    rows: int
    columns: int
    grid: list = field(default_factory=list)

    def positions(self, device):
        """Unit-centre coordinates in um of every unit of `device` in the active grid."""
        return [
            (c * PITCH_X, r * PITCH_Y)
            for r, row in enumerate(self.grid)
            for c, name in enumerate(row)
            if name == device
        ]

    def centroid(self, device):
        points = self.positions(device)
        return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))

    def centre(self):
        return ((self.columns - 1) * PITCH_X / 2, (self.rows - 1) * PITCH_Y / 2)

    def centroid_offsets(self):
        cx, cy = self.centre()
        return {d: math.hypot(self.centroid(d)[0] - cx, self.centroid(d)[1] - cy) for d in DEVICES}

    def counts(self):
        return {d: len(self.positions(d)) for d in DEVICES}


def _grid_shape(total):
    best = None
    for rows in range(1, total + 1):
        columns = math.ceil(total / rows)
        slack = rows * columns - total
        aspect = abs(rows * PITCH_Y - columns * PITCH_X)
        key = (slack, aspect, rows)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


def _spread(pairs, chosen, take):
    """Pick `take` pairs from `pairs` one at a time, each as far as possible from all chosen cells."""
    picked = []
    for _ in range(take):
        def distance(pair):
            if not chosen:
                return (0.0, pair)
            d = min(
                math.hypot((a[0] - b[0]) * PITCH_Y, (a[1] - b[1]) * PITCH_X)
                for a in pair
                for b in chosen
            )
            return (-d, pair)

        pair = min(pairs, key=distance)
        pairs.remove(pair)
        chosen.extend(pair)
        picked.append(pair)
    return picked


def _balance(grid, fixed, passes=50):
    """Swap mirrored pairs between Q1 or Q3 and Q2 while that brings the second moments together.

    A common centroid cancels a linear gradient only. Matching each device's mean squared distance
    from the centre, in x and in y, to Q2's also cancels most of a bowl-shaped one, such as the
    heat of a neighbouring block. Touching units of Q1 or Q3 cost a little, which keeps them spread.
    """
    rows, columns = len(grid), len(grid[0])
    middle_r, middle_c = (rows - 1) / 2, (columns - 1) / 2
    pairs = {"Q1": [], "Q2": [], "Q3": []}
    seen = set(fixed)
    for r in range(rows):
        for c in range(columns):
            device = grid[r][c]
            mate = (rows - 1 - r, columns - 1 - c)
            if device in pairs and (r, c) not in seen and mate != (r, c):
                seen.update({(r, c), mate})
                pairs[device].append(((r, c), mate))

    def cost():
        moments = {}
        for device in DEVICES:
            cells = [(r, c) for r in range(rows) for c in range(columns) if grid[r][c] == device]
            moments[device] = (
                sum(((c - middle_c) * PITCH_X) ** 2 for r, c in cells) / len(cells),
                sum(((r - middle_r) * PITCH_Y) ** 2 for r, c in cells) / len(cells),
            )
        total = 0.0
        for device in ("Q1", "Q3"):
            for axis in (0, 1):
                reference = moments["Q2"][axis] or 1.0
                total += ((moments[device][axis] - reference) / reference) ** 2
        touching = sum(
            1
            for r in range(rows)
            for c in range(columns)
            if grid[r][c] in ("Q1", "Q3")
            for dr, dc in ((0, 1), (1, 0))
            if r + dr < rows and c + dc < columns and grid[r + dr][c + dc] == grid[r][c]
        )
        return total + 0.002 * touching

    def swap(a, b, device_a, device_b):
        for r, c in a:
            grid[r][c] = device_b
        for r, c in b:
            grid[r][c] = device_a

    best = cost()
    for _ in range(passes):
        improved = False
        for device in ("Q1", "Q3"):
            for i, small in enumerate(pairs[device]):
                for j, large in enumerate(pairs["Q2"]):
                    swap(small, large, device, "Q2")
                    trial = cost()
                    if trial < best - 1e-12:
                        best = trial
                        pairs[device][i], pairs["Q2"][j] = large, small
                        small = large
                        improved = True
                    else:
                        swap(large, small, device, "Q2")
        if not improved:
            break


def plan(units):
    """Place Q1 (n), Q2 (8n) and Q3 (n) units on one point-symmetric grid.

    Every device takes cells in pairs mirrored through the grid centre, so all three centroids
    coincide. An odd n leaves Q1 and Q3 one unpaired unit each; they then share one mirrored
    pair and their centroids sit half a pair apart, which centroid_offsets() reports.
    """
    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise ValueError(f"units must be a whole number of at least 1, not {units!r}")
    counts = {"Q1": units, "Q2": 8 * units, "Q3": units}
    total = sum(counts.values())
    rows, columns = _grid_shape(total)

    cells = [(r, c) for r in range(rows) for c in range(columns)]
    mirror = {(r, c): (rows - 1 - r, columns - 1 - c) for r, c in cells}
    pairs = sorted({tuple(sorted((p, mirror[p]))) for p in cells})
    centre = [p for p in pairs if p[0] == p[1]]
    pairs = [p for p in pairs if p[0] != p[1]]
    grid = [[None] * columns for _ in range(rows)]

    # spare cells become inner dummies, at the centre first, then next to the outer dummies
    spare = rows * columns - total
    if spare % 2:
        r, c = centre.pop()[0]
        grid[r][c] = DUMMY
        spare -= 1
    edge = sorted(pairs, key=lambda p: -math.hypot(p[0][0] - (rows - 1) / 2, p[0][1] - (columns - 1) / 2))
    for pair in edge[: spare // 2]:
        pairs.remove(pair)
        for r, c in pair:
            grid[r][c] = DUMMY

    chosen = []
    if units % 2:
        pair = min(pairs, key=lambda p: math.hypot(p[0][0] - p[1][0], p[0][1] - p[1][1]))
        pairs.remove(pair)
        for (r, c), device in zip(pair, ("Q1", "Q3")):
            grid[r][c] = device
        chosen.extend(pair)

    for i in range(units // 2):
        for device in ("Q1", "Q3"):
            for r, c in _spread(pairs, chosen, 1)[0]:
                grid[r][c] = device
    for pair in pairs:
        for r, c in pair:
            grid[r][c] = "Q2"
    _balance(grid, fixed=chosen[:2] if units % 2 else [])
    if centre:
        raise AssertionError("the centre cell of an odd grid was left unassigned")

    result = NpnPlan(units, rows, columns, grid)
    drawn = result.counts()
    if drawn != counts:
        raise AssertionError(f"placement gave {drawn}, expected {counts}")
    return result


def _via_stack(cell, x, y, top="Metal3"):
    square(cell, L.METAL1, x, y, VIA_PAD)
    square(cell, L.VIA1, x, y, VIA)
    square(cell, L.METAL2, x, y, VIA_PAD)
    if top == "Metal3":
        square(cell, L.VIA2, x, y, VIA)


def draw(layout, npn_plan, name="bg_npn"):
    """Draw the array cell: active grid, a ring of dummy units, buses, ptap ring and port labels."""
    cell = layout.create_cell(name)
    unit = pcell(layout, "npn13G2", Nx=1)
    rows, columns = npn_plan.rows, npn_plan.columns

    # active grid inside one ring of dummies
    placed = {}
    for r in range(-1, rows + 1):
        for c in range(-1, columns + 1):
            inside = 0 <= r < rows and 0 <= c < columns
            device = npn_plan.grid[r][c] if inside else DUMMY
            x, y = c * PITCH_X, r * PITCH_Y
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(um(x), um(y))))
            placed[(r, c)] = (device, x, y)

    # diode straps from base bar to collector bar
    for device, x, y in placed.values():
        for sign in (1, -1):
            a, b = sorted((x + sign * STRAP_INNER, x + sign * STRAP_OUTER))
            rect(cell, L.METAL1, a, y + BASE_BAR[1], b, y + COLLECTOR_BAR[3])

    # dummies: collector and base to the emitter rail
    for device, x, y in placed.values():
        if device == DUMMY:
            for sign in (1, -1):
                middle = x + sign * (STRAP_INNER + STRAP_OUTER) / 2
                square(cell, L.VIA1, middle, y, VIA)

    # collector bar to its device track
    lowest = {}
    for (r, c), (device, x, y) in placed.items():
        if device == DUMMY:
            continue
        track = x + TRACK_X[device]
        edge = COLLECTOR_BAR[2] if TRACK_X[device] > 0 else COLLECTOR_BAR[0]
        a, b = sorted((x + edge, track))
        rect(cell, L.METAL1, a, y + COLLECTOR_BAR[1], b, y + COLLECTOR_BAR[3])
        _via_stack(cell, track, y + VIA_Y)
        key = (c, device)
        lowest[key] = min(lowest.get(key, y + VIA_Y), y + VIA_Y)

    # emitter rails, one a row, out to the ring
    left = -PITCH_X - UNIT_HALF_WIDTH - RING_GAP
    right = columns * PITCH_X + UNIT_HALF_WIDTH + RING_GAP
    for r in range(-1, rows + 1):
        y = r * PITCH_Y
        rect(cell, L.METAL2, left - RING_WIDTH, y - RAIL_HALF, right + RING_WIDTH, y + RAIL_HALF)

    # buses above the top dummy row, one a device
    top_dummies = rows * PITCH_Y + UNIT_TOP
    bus_y = {}
    for i, device in enumerate(DEVICES):
        bus_y[device] = top_dummies + RING_GAP + BUS_WIDTH / 2 + i * BUS_PITCH
    bus_left = -UNIT_HALF_WIDTH
    bus_right = (columns - 1) * PITCH_X + UNIT_HALF_WIDTH
    for device, y in bus_y.items():
        rect(cell, L.METAL2, bus_left, y - BUS_WIDTH / 2, bus_right, y + BUS_WIDTH / 2)

    # device tracks up to their bus
    for (c, device), y0 in sorted(lowest.items()):
        x = c * PITCH_X + TRACK_X[device]
        y1 = bus_y[device]
        rect(cell, L.METAL3, x - TRACK_WIDTH / 2, y0 - VIA_PAD / 2, x + TRACK_WIDTH / 2, y1 + BUS_WIDTH / 2)
        square(cell, L.VIA2, x, y1, VIA)

    # port labels
    for device, y in bus_y.items():
        label(cell, L.METAL2_LABEL, device, bus_left + 0.5, y)

    # ptap guard ring around dummies and buses, tied to every emitter rail
    bottom = -PITCH_Y + UNIT_BOTTOM - RING_GAP
    top = bus_y[DEVICES[-1]] + BUS_WIDTH / 2 + RING_GAP
    ring = rings.draw_ring(cell, (left, bottom, right, top), tap="p", width=RING_WIDTH)
    for r in range(-1, rows + 1):
        for x in (left - RING_WIDTH / 2, right + RING_WIDTH / 2):
            square(cell, L.VIA1, x, r * PITCH_Y, VIA)
    label(cell, L.METAL1_LABEL, "VSS", left - RING_WIDTH / 2, (bottom + top) / 2)
    return cell, ring, placed


def netlist(npn_plan, command):
    """The cell's schematic: one npn13G2 instance a unit, diode-connected, no dummies."""
    lines = [f"* bg_npn, generated by {command}", ".subckt bg_npn Q1 Q2 Q3 VSS"]
    for device in DEVICES:
        for i in range(len(npn_plan.positions(device))):
            lines.append(f"X{device}_{i + 1} {device} {device} VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u")
    lines.append(".ends bg_npn")
    return "\n".join(lines) + "\n"
