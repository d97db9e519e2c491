import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
GRID = 0.005

ACTIV, PSD, NWELL = "Activ.drawing", "pSD.drawing", "NWell.drawing"
TIE = [[-2.0, -2.0, 0.0, 0.0]]


def um(value):
    return round(value, 3)


def transposed(boxes):
    return [[y1, x1, y2, x2] for x1, y1, x2, y2 in boxes]


def case(name, shapes, violations, value=None, place=None, note=None):
    found = {"name": name, "shapes": {layer: [[um(v) for v in box] for box in boxes] for layer, boxes in shapes},
             "violations": violations}
    if value is not None:
        found["value"] = um(value)
    if place is not None:
        found["place"] = [um(v) for v in place]
    if note:
        found["note"] = note
    return found


def tie_layers(ties):
    return [(ACTIV, ties), (PSD, ties)]


def latchup_cases():
    cases = []

    # the farthest corner of an N+ box up and to the right of the tie's corner: 12-16-20 and 13.8-14.49-20.01
    for distance, (x, y) in ((20.0, (12.0, 16.0)), (20.01, (13.8, 14.49))):
        for orientation in ("x", "y"):
            corner = (x, y) if orientation == "x" else (y, x)
            nplus = [[corner[0] - 2, corner[1] - 2, corner[0], corner[1]]]
            shapes = [(ACTIV, nplus + TIE), (PSD, TIE)]
            cases.append(case(f"lu_b_corner_{distance:.2f}_{orientation}", shapes,
                              {"LU.b": int(distance > 20)}, distance, corner))

    # a bar between two ties is farthest from both half-way along an edge, not at a corner
    for distance in (20.0, 20.01):
        for orientation in ("x", "y"):
            ties = [[-2, 0, 0, 2], [2 * distance, 0, 2 * distance + 2, 2]]
            nplus = [[0, 0.5, 2 * distance, 1.5]]
            if orientation == "y":
                ties, nplus = transposed(ties), transposed(nplus)
            cases.append(case(f"lu_b_between_ties_{distance:.2f}_{orientation}", [(ACTIV, nplus + ties), (PSD, ties)],
                              {"LU.b": int(distance > 20)}, distance))

    # a bar clear of one tie: no halving of its box falls on the farthest point, which the search must close in on
    for orientation in ("x", "y"):
        ties = [[-2, 0, 0, 2], [40, 0, 42, 2]]
        nplus = [[0.5, 0.5, 40, 1.5]]
        if orientation == "y":
            ties, nplus = transposed(ties), transposed(nplus)
        cases.append(case(f"lu_b_between_ties_offset_20.00_{orientation}", [(ACTIV, nplus + ties), (PSD, ties)],
                          {"LU.b": 0}, 20.0))

    # two areas past the limit, 21 um and 22 um from the tie, in both orders
    near, far = [[20, 0, 21, 1]], [[-24, 0, -23, 1]]
    ties = [[-2, 0, 0, 1]]
    for order, areas in (("near_first", near + far), ("far_first", far + near)):
        cases.append(case(f"lu_b_worst_{order}", [(ACTIV, areas + ties), (PSD, ties)], {"LU.b": 2}, 22.0))

    cases.append(case("lu_b_no_tie", [(ACTIV, [[0, 0, 1, 1]])], {"LU.b": 1},
                      note="N+ active in a cell without a substrate tie"))
    cases.append(case("lu_b_nplus_in_nwell", [(ACTIV, [[40, 0, 42, 2]] + TIE), (PSD, TIE), (NWELL, [[39, -1, 43, 3]])],
                      {"LU.b": 0}, note="N+ active inside NWell is a well tap, not a latch-up site"))
    return cases


RULES = {
    # name: layer, width, run, space, narrow width
    "M1.e": ("Metal1.drawing", 0.3, 1.0, 0.22, 0.16),
    "M1.f": ("Metal1.drawing", 10.0, 10.0, 0.6, 0.16),
    **{f"M{n}.e": (f"Metal{n}.drawing", 0.39, 1.0, 0.24, 0.2) for n in range(2, 6)},
    **{f"M{n}.f": (f"Metal{n}.drawing", 10.0, 10.0, 0.6, 0.2) for n in range(2, 6)},
    "TM2.bR": ("TopMetal2.drawing", 5.0, 50.0, 5.0, 2.0),
}


def pair(wide_width, narrow_width, length, gap, run=None, narrow_below=False):
    """A wide line along x from 0 and a narrow line `gap` above it (or below), overlapping it by `run`."""
    run = length if run is None else run
    wide = [0.0, 0.0, length, wide_width]
    if narrow_below:
        narrow = [length - run, -gap - narrow_width, 2 * length - run, -gap]
    else:
        narrow = [length - run, wide_width + gap, 2 * length - run, wide_width + gap + narrow_width]
    return wide, narrow


def place(wide, narrow):
    """The middle of the gap over the run, as the hand reads it."""
    x = (max(wide[0], narrow[0]) + min(wide[2], narrow[2])) / 2
    y = (wide[3] + narrow[1]) / 2 if narrow[1] >= wide[3] else (wide[1] + narrow[3]) / 2
    return x, y


def wide_case(name, rule, violations, wide, narrow, gap, orientation, wide_first=True, note=None):
    layer = RULES[rule][0]
    boxes = [wide, narrow] if wide_first else [narrow, wide]
    at = place(wide, narrow)
    if orientation == "y":
        boxes, at = transposed(boxes), (at[1], at[0])
    value = gap if violations else None
    return case(name, [(layer, boxes)], {rule: violations}, value, at if violations else None, note)


def spacing_cases():
    cases = []

    # every rule at its limit and one grid step under it, lines along x and along y
    for rule, (layer, width, run, space, narrow) in RULES.items():
        for gap, violations in ((space, 0), (space - GRID, 1)):
            wide, line = pair(width + 2.0, narrow, run + 4.0, gap)
            for orientation in ("x", "y"):
                cases.append(wide_case(f"{rule}_space_{gap:.3f}_{orientation}", rule, violations, wide, line, gap,
                                       orientation))

    # the run and the width of each rule exactly at its threshold and one grid step past it
    for rule, (layer, width, run, space, narrow) in RULES.items():
        gap = space - GRID
        for step, violations in ((0.0, 0), (GRID, 1)):
            wide, line = pair(width + 2.0, narrow, run + 4.0, gap, run=run + step)
            for orientation in ("x", "y"):
                cases.append(wide_case(f"{rule}_run_{run + step:.3f}_{orientation}", rule, violations, wide, line,
                                       gap, orientation))
            wide, line = pair(width + step, narrow, run + 4.0, gap)
            for orientation in ("x", "y"):
                cases.append(wide_case(f"{rule}_width_{width + step:.3f}_{orientation}", rule, violations, wide, line,
                                       gap, orientation))

    # a wide line beside a narrow one in both orders of drawing and on both sides
    wide, line = pair(1.0, 0.2, 5.0, 0.235)
    below = pair(1.0, 0.2, 5.0, 0.235, narrow_below=True)
    for side, (first, second) in (("above", (wide, line)), ("below", below)):
        for wide_first in (True, False):
            order = "wide_first" if wide_first else "narrow_first"
            cases.append(wide_case(f"M2.e_narrow_{side}_{order}", "M2.e", 1, first, second, 0.235, "x", wide_first))

    # two wide lines too close: each is the wide line beside the other
    wide, other = pair(1.0, 1.0, 5.0, 0.235)
    cases.append(wide_case("M2.e_two_wide_lines", "M2.e", 1, wide, other, 0.235, "x",
                           note="both lines are wider than 0.39 um"))

    # two narrow lines past the limit on either side, 0.225 um and 0.23 um away, in both orders
    wide = [0.0, 0.0, 5.0, 1.0]
    near = [0.0, -0.425, 5.0, -0.225]
    far = [0.0, 1.23, 5.0, 1.43]
    for order, boxes in (("near_first", [wide, near, far]), ("far_first", [wide, far, near])):
        found = case(f"M2.e_worst_{order}", [("Metal2.drawing", boxes)], {"M2.e": 2}, 0.225, (2.5, -0.1125))
        cases.append(found)
    return cases


def main():
    cases = latchup_cases() + spacing_cases()
    names = [c["name"] for c in cases]
    assert len(names) == len(set(names)), "case names must be unique"
    lines = ",\n".join(f"  {json.dumps(c)}" for c in cases)
    text = f'{{"written_by": "tests/cases/rules/make_cases.py, which is the file to edit",\n "cases": [\n{lines}\n]}}\n'
    (HERE / "cases.json").write_text(text)
    print(f"wrote {len(cases)} cases to {HERE / 'cases.json'}")


if __name__ == "__main__":
    main()
