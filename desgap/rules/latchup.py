import heapq
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

from desgap.rules import cells
from desgap.rules.cells import Result, RuleError, Violation

RULE = "LU.b"
LIMIT = 20.0

LAYERS = ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block")

# A branch and bound over convex pieces of each N+ area finds its farthest point from the ties.
# Pieces are halved until the bounds meet within TOLERANCE, at most SPLITS times an area; an
# area still undecided then is an error, never a pass.
TOLERANCE = 0.0005
SPLITS = 20000


def areas(layout, cell, layers):
    """(N+ active outside NWell, substrate ties) of a cell, each merged, as the kit's deck derives them."""
    def get(name):
        return cells.region(layout, cell, layers[name])

    activ = get("Activ.drawing")
    psd = get("pSD.drawing")
    well = get("NWell.drawing") + get("PWell.block")
    nplus = (activ - psd - get("nSD.block")) - well
    ties = (activ & psd) - well
    return nplus, ties


def segments(region):
    edges = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in region.edges()]
    return np.array(edges, dtype=float).reshape(-1, 4)


def squared_distances(points, lines):
    """Squared distance from each point (rows) to each segment (columns)."""
    start = lines[:, :2]
    along = lines[:, 2:] - start
    length = np.maximum((along ** 2).sum(axis=1), 1e-30)
    offset = points[:, None, :] - start[None, :, :]
    t = np.clip((offset * along[None]).sum(axis=2) / length[None], 0.0, 1.0)
    gap = offset - t[..., None] * along[None]
    return (gap ** 2).sum(axis=2)


def bounds(piece, lines):
    """(lower, point, upper) of the squared distance to the ties over a convex piece.

    The lower bound is met at the piece's farthest vertex. Distance to one segment is convex, so
    over the piece it peaks at a vertex, and the least of those peaks bounds the nearest tie from above.
    """
    squared = squared_distances(piece, lines)
    nearest = squared.min(axis=1)
    corner = int(nearest.argmax())
    return nearest[corner], piece[corner], squared.max(axis=0).min()


def halves(piece, lines):
    """The two halves of a convex polygon, cut across x or y at the middle of its box, with their bounds.

    The cut is the one whose halves have the lower upper bounds, the worse half first: a piece
    that is long across the boundary between two ties gains nothing from cuts along it.
    """
    low, high = piece.min(axis=0), piece.max(axis=0)
    choices = []
    for axis in (0, 1):
        if high[axis] <= low[axis]:
            continue
        middle = (low[axis] + high[axis]) / 2
        parts = [clip(piece, axis, middle, keep_below) for keep_below in (True, False)]
        parts = [(part, *bounds(part, lines)) for part in parts if len(part) >= 3]
        uppers = sorted((upper for *_, upper in parts), reverse=True)
        choices.append((uppers, -(high[axis] - low[axis]), parts))
    return min(choices, key=lambda choice: choice[:2])[2] if choices else []


def clip(piece, axis, middle, keep_below):
    kept = []
    count = len(piece)
    for index in range(count):
        here, after = piece[index], piece[(index + 1) % count]
        here_in = here[axis] <= middle if keep_below else here[axis] >= middle
        after_in = after[axis] <= middle if keep_below else after[axis] >= middle
        if here_in:
            kept.append(here)
        if here_in != after_in:
            t = (middle - here[axis]) / (after[axis] - here[axis])
            kept.append(here + t * (after - here))
    return np.array(kept)


def farthest(pieces, lines, limit, tolerance, splits=SPLITS, unit=1.0, floor=0.0):
    """(distance, point) of the point of the pieces farthest from the segments, within the tolerance.

    A search whose bounds still lie either side of the limit goes on past the tolerance, so an area
    is never judged on a figure that could fall on either side. A search that can't exceed `floor`,
    the worst figure of the cell so far, nor the limit stops early with a lower figure.
    """
    best, where = -1.0, None
    queue = []
    for piece in pieces:
        lower, point, upper = bounds(piece, lines)
        if lower > best:
            best, where = lower, point
        heapq.heappush(queue, (-upper, len(queue), piece))
    limit_squared = limit * limit
    count = len(queue)
    for _ in range(splits):
        top = -queue[0][0] if queue else best
        straddles = best <= limit_squared < top
        if not straddles and np.sqrt(top) - np.sqrt(best) <= tolerance:
            break
        if top <= min(floor * floor, limit_squared):
            break
        _, _, piece = heapq.heappop(queue)
        for half, lower, point, upper in halves(piece, lines):
            if lower > best:
                best, where = lower, point
            if upper > best:
                count += 1
                heapq.heappush(queue, (-upper, count, half))
    else:
        x, y = where * unit
        raise RuleError(f"{RULE}: no decision within {splits} splits near ({x:.3f}, {y:.3f}) um, "
                        f"between {np.sqrt(best) * unit:.4f} and {np.sqrt(top) * unit:.4f} um")
    return float(np.sqrt(best)), (float(where[0]), float(where[1]))


def convex_pieces(polygon):
    found = db.Region(polygon).decompose_convex_to_region()
    return [np.array([(p.x, p.y) for p in piece.each_point_hull()], dtype=float) for piece in found.each()]


def nearby(lines, polygon, reach):
    """The segments whose boxes lie within `reach` of the polygon's box."""
    box = polygon.bbox()
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    dx = np.maximum(0, np.maximum(np.minimum(lines[:, 0], lines[:, 2]) - x2, x1 - np.maximum(lines[:, 0], lines[:, 2])))
    dy = np.maximum(0, np.maximum(np.minimum(lines[:, 1], lines[:, 3]) - y2, y1 - np.maximum(lines[:, 1], lines[:, 3])))
    return lines[dx * dx + dy * dy <= reach * reach]


def check_layout(layout, cell, layers, limit=LIMIT):
    # distances are taken in database units, so a corner exactly at the limit compares exactly
    dbu = layout.dbu
    nplus, ties = areas(layout, cell, layers)
    lines = segments(ties)
    violations, worst = [], None
    for polygon in nplus.each():
        if len(lines) == 0:
            centre = polygon.bbox().center()
            found = Violation(RULE, centre.x * dbu, centre.y * dbu, float("inf"),
                              {"area": "no substrate tie in the cell"})
            violations.append(found)
            worst = worst or found
            continue

        # only ties within reach of the area's box can be nearest to any of its points
        pieces = convex_pieces(polygon)
        corners = np.vstack(pieces)
        box = polygon.bbox()
        reach = np.sqrt(squared_distances(corners, lines).min(axis=1).max()) + np.hypot(box.width(), box.height())
        near = nearby(lines, polygon, reach)
        floor = worst.value / dbu if worst else 0.0
        distance, (x, y) = farthest(pieces, near, round(limit / dbu), TOLERANCE / dbu, unit=dbu, floor=floor)

        found = Violation(RULE, x * dbu, y * dbu, distance * dbu, {"area": str(box.to_dtype(dbu))})
        if worst is None or found.value > worst.value:
            worst = found
        if distance > round(limit / dbu):
            violations.append(found)
    violations.sort(key=lambda v: -v.value)
    return Result(RULE, cell.name, nplus.count(), violations, worst)


def check(path, layers):
    """The LU.b result of the top cell of the GDS file at `path`; a cell that can't be checked raises RuleError."""
    layout, top = cells.read_top(path)
    return check_layout(layout, top, layers)


def run(paths, out, layer_map=None):
    """Check every GDS file, write one report a cell to `out`, and return the results in order."""
    layers = cells.resolve(cells.read_layer_map(layer_map), LAYERS)
    results = []
    for path in paths:
        try:
            result = check(path, layers)
        except RuleError as error:
            result = Result(RULE, Path(path).stem, 0, [], error=str(error))
        cells.write_report(Path(out) / f"{result.cell}.lu_b.json", path, [result])
        results.append(result)
    return results


def main(argv=None):
    description = f"Measure every point of N+ active outside NWell against {LIMIT:g} um to the nearest substrate tie."
    return cells.command("desgap.rules.latchup", description, run, argv)


if __name__ == "__main__":
    sys.exit(main())
