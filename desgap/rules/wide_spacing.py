import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from desgap.rules import cells
from desgap.rules.cells import Result, RuleError, Violation


@dataclass(frozen=True)
class Rule:
    """Least space beside a line wider than `width` over a parallel run longer than `run`, all in um."""

    name: str
    layer: str
    width: float
    run: float
    space: float


# the kit's M1.f is kept beside the Metal2 to Metal5 rule of the same figures
RULES = (
    Rule("M1.e", "Metal1.drawing", 0.3, 1.0, 0.22),
    Rule("M1.f", "Metal1.drawing", 10.0, 10.0, 0.6),
    *(rule for level in range(2, 6) for rule in (
        Rule(f"M{level}.e", f"Metal{level}.drawing", 0.39, 1.0, 0.24),
        Rule(f"M{level}.f", f"Metal{level}.drawing", 10.0, 10.0, 0.6),
    )),
    Rule("TM2.bR", "TopMetal2.drawing", 5.0, 50.0, 5.0),
)

# The closest pair within this much past the limit is reported even when none violates, so the
# report shows the margin.
REACH = 1.0

NAME = "wide"


def wide_part(metal, width):
    """The parts of `metal` wider than `width`: a line of exactly that width shrinks to nothing."""
    half = width // 2
    if width % 2:
        raise RuleError(f"a width of {width} database units has no exact half")
    return metal.sized(-half).sized(half) & metal


def overlap(pair):
    """(run, x, y) of an edge pair: the overlap of the second edge projected on the first, and the gap's middle there."""
    first, second = pair.first, pair.second
    dx, dy = first.dx(), first.dy()
    length = (dx * dx + dy * dy) ** 0.5
    if length == 0:
        return 0.0, first.p1.x, first.p1.y

    def along(point):
        return ((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length

    low, high = sorted((along(second.p1), along(second.p2)))
    low, high = max(low, 0.0), min(high, length)
    middle = (low + high) / 2
    x, y = first.p1.x + dx * middle / length, first.p1.y + dy * middle / length

    # the foot of that point on the second edge's line
    sx, sy = second.dx(), second.dy()
    span = sx * sx + sy * sy
    t = ((x - second.p1.x) * sx + (y - second.p1.y) * sy) / span if span else 0.0
    foot_x, foot_y = second.p1.x + t * sx, second.p1.y + t * sy
    return max(0.0, high - low), (x + foot_x) / 2, (y + foot_y) / 2


def check_rule(layout, cell, rule, layers):
    dbu = layout.dbu
    metal = cells.region(layout, cell, layers[rule.layer])
    width, run, space = (round(value / dbu) for value in (rule.width, rule.run, rule.space))
    wide = wide_part(metal, width)

    # a run counts when it is longer than the rule's, so the projection must reach one unit more
    reach = space + round(REACH / dbu)
    pairs = metal.separation_check(wide, reach, True, db.Region.Euclidian, None, run + 1, None, False)
    found = []
    for pair in pairs.each():
        measured, x, y = overlap(pair)
        if measured <= run:
            continue
        found.append((pair.distance(), Violation(rule.name, x * dbu, y * dbu, pair.distance() * dbu,
                                                 {"run": round(measured * dbu, 4), "limit": rule.space})))
    found.sort(key=lambda item: (item[0], item[1].x, item[1].y))
    violations = unique([violation for distance, violation in found if distance < space])
    worst = found[0][1] if found else None
    return Result(rule.name, cell.name, wide.count(), violations, worst)


def unique(violations):
    """One violation a place: the check reports a pair once from each side."""
    seen, kept = set(), []
    for violation in violations:
        key = (round(violation.x, 3), round(violation.y, 3), round(violation.value, 4))
        if key not in seen:
            seen.add(key)
            kept.append(violation)
    return kept


def check(path, layers, rules=RULES):
    """One result a rule for the top cell of the GDS file at `path`; a cell that can't be checked raises RuleError."""
    layout, top = cells.read_top(path)
    return [check_rule(layout, top, rule, layers) for rule in rules]


def run(paths, out, layer_map=None, rules=RULES):
    """Check every GDS file, write one report a cell to `out`, and return the results in order."""
    layers = cells.resolve(cells.read_layer_map(layer_map), sorted({rule.layer for rule in rules}))
    results = []
    for path in paths:
        try:
            found = check(path, layers, rules)
            cell = found[0].cell
        except RuleError as error:
            cell = Path(path).stem
            found = [Result(NAME, cell, 0, [], error=str(error))]
        cells.write_report(Path(out) / f"{cell}.wide_spacing.json", path, found)
        results.extend(found)
    return results


def main(argv=None):
    description = "Measure the space beside wide metal lines against the kit's wide-line rules."
    return cells.command("desgap.rules.wide_spacing", description, run, argv)


if __name__ == "__main__":
    sys.exit(main())
