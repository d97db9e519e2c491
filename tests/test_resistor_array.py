import math

import pytest

from desgap.layout import devices, resistor_array
from desgap.layout.nets import Nets


def drawn(plan):
    """Every drawn unit's origin and the nets on its two heads, read back from the layout."""
    layout = devices.new_layout()
    cell, _, _ = resistor_array.draw(layout, plan)
    origins = [
        (round(inst.dcplx_trans.disp.x, 3), round(inst.dcplx_trans.disp.y, 3))
        for inst in cell.each_inst()
        if inst.cell.basic_name() == "rppd"
    ]
    cell.flatten(-1, True)
    nets = Nets(cell)
    middle = plan.unit.width / 2
    heads = (-resistor_array.HEAD_CENTRE, plan.unit.length + resistor_array.HEAD_CENTRE)
    units = {}
    for x, y in origins:
        units[(x, y)] = tuple(nets.name_at(x + middle, y + h) for h in heads)
    return units


def members(units):
    """Units of each resistor, found by joining units that share a head net."""
    owner = {}
    for origin, pair in units.items():
        for net in pair:
            owner.setdefault(net, set()).add(origin)
    groups = {}
    for port, name in (("r1a", "R1"), ("r2a", "R2")):
        found, nets = set(), [port]
        while nets:
            net = nets.pop()
            for origin in owner.get(net, ()):
                if origin not in found:
                    found.add(origin)
                    nets.extend(units[origin])
        groups[name] = found
    return groups


def centroid(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


@pytest.fixture(scope="module")
def block():
    plan = resistor_array.plan(11000, 7.45)
    return plan, drawn(plan)


def test_block_ratio_within_tolerance(block):
    plan, _ = block
    assert abs(plan.ratio - 7.45) <= 0.02
    assert plan.error == pytest.approx(abs(plan.ratio - 7.45))
    assert plan.r2.resistance / plan.r1.resistance == pytest.approx(plan.ratio)
    assert plan.r1.resistance == pytest.approx(11000, rel=0.01)


def test_unit_matches_kit_calculation(block):
    plan, _ = block
    unit = plan.unit
    assert resistor_array.unit_resistance(unit.length, unit.width) == pytest.approx(unit.resistance)
    assert unit.resistance == pytest.approx(260 * unit.length / (unit.width + 0.006) + 2 * 35 / unit.width)


def test_ratio_just_past_tolerance_refused():
    with pytest.raises(ValueError, match=r"best reachable is 7\.4286"):
        resistor_array.plan(11000, 7.45, max_units=62)


def test_ratio_just_inside_tolerance_accepted():
    plan = resistor_array.plan(11000, 7.448, max_units=62)
    assert plan.ratio == pytest.approx(52 / 7)
    assert plan.error < 0.02
    assert plan.r1.count + plan.r2.count <= 62


def test_smallest_symmetric_count_is_chosen():
    plan = resistor_array.plan(2000, 2.019, max_units=3)
    assert plan.r1.count + plan.r2.count == 3
    assert plan.ratio == pytest.approx(2)


def test_block_centroids_coincide_in_layout(block):
    plan, units = block
    groups = members(units)
    assert len(groups["R1"]) == plan.r1.count
    assert len(groups["R2"]) == plan.r2.count
    first, second = centroid(groups["R1"]), centroid(groups["R2"])
    assert math.dist(first, second) < 1e-6
    assert math.dist(first, centroid(units)) < 1e-6


def test_block_is_point_symmetric_in_layout(block):
    _, units = block
    centre = centroid(units)
    for name, group in members(units).items():
        mirrored = {(round(2 * centre[0] - x, 3), round(2 * centre[1] - y, 3)) for x, y in group}
        assert mirrored == group, name


def test_every_row_ends_in_dummies(block):
    plan, units = block
    rows = {}
    for x, y in units:
        rows.setdefault(y, []).append(x)
    assert len(rows) == plan.rows
    for y, xs in rows.items():
        for x in (min(xs), max(xs)):
            assert units[(x, y)] == ("VSS", "VSS"), (x, y)
    for place in plan.places:
        if place.column in (0, plan.columns - 1):
            assert place.resistor == resistor_array.DUMMY


def test_strings_are_wired_as_planned(block):
    plan, units = block
    touches = {}
    for pair in units.values():
        if pair != ("VSS", "VSS"):
            assert pair[0] != pair[1]
            assert "VSS" not in pair
        for net in pair:
            touches[net] = touches.get(net, 0) + 1
    for port in resistor_array.PORTS:
        assert touches[port] == plan.resistor(port[:2].upper()).parallel, port
    inner = [count for net, count in touches.items() if net not in resistor_array.PORTS + ("VSS",)]
    assert inner and all(count == 2 for count in inner)


def test_both_odd_counts_report_offsets():
    plan = resistor_array.plan(2000, 3.0, max_units=4)
    assert (plan.r1.count, plan.r2.count) == (1, 3)

    # hand calculation of the plan's one row of four active units between the end dummies. Both
    # counts are odd, so the middle pair (columns 2 and 3) holds one R1 and one R2, and the outer
    # pair is R2. R1 then sits half a pitch left of the centre and R2 a sixth of a pitch right.
    row = [resistor_array.DUMMY, "R2", "R1", "R2", "R2", resistor_array.DUMMY]
    assert (plan.rows, plan.columns) == (1, 6)
    assert [place.resistor for place in plan.places] == row
    pitch = plan.unit.width + 2 * resistor_array.PSD_OVERHANG
    centre = (len(row) - 1) / 2
    expected = {}
    for name in resistor_array.RESISTORS:
        columns = [c for c, held in enumerate(row) if held == name]
        expected[name] = (sum(columns) / len(columns) - centre) * pitch
    assert expected["R1"] == pytest.approx(-0.5 * pitch)
    assert expected["R2"] == pytest.approx(pitch / 6)

    offsets = plan.centroid_offsets()
    for name in resistor_array.RESISTORS:
        column, row_offset = offsets[name]
        assert abs(column * pitch - expected[name]) < 1e-3, name
        assert row_offset == 0, name

    # the drawn cell puts each resistor at the same offset from the centre of all its units
    units = drawn(plan)
    assert sum(pair != ("VSS", "VSS") for pair in units.values()) == 4
    middle = centroid(units)
    for name, group in members(units).items():
        x, y = centroid(group)
        assert abs(x - middle[0] - expected[name]) < 1e-3, name
        assert abs(y - middle[1]) < 1e-3, name


@pytest.mark.parametrize(
    "length, expected",
    [(20.0, 20.0), (20.01, None), (2.0, 2.0), (1.99, None), (20.004, 20.0), (20.006, None), (1.996, 2.0), (1.994, None)],
)
def test_unit_length_range_edges(length, expected):
    # one unit for R1 and one for R2 leaves no split to move the unit length elsewhere, and
    # the range holds the length as drawn on its 0.01 um steps
    low, high = resistor_array.LENGTH_RANGE
    assert (low, high) == (2.0, 20.0)
    r1 = resistor_array.unit_resistance(length)
    if expected is None:
        with pytest.raises(ValueError, match=f"between {low} and {high} um long"):
            resistor_array.plan(r1, 1.0, max_units=2)
    else:
        plan = resistor_array.plan(r1, 1.0, max_units=2)
        assert plan.unit.length == expected
        assert (plan.r1.count, plan.r2.count) == (1, 1)


@pytest.mark.parametrize(
    "r1, ratio",
    [(-11000, 7.45), (0, 7.45), (11000, 0.5), (math.nan, 7.45), (11000, math.nan), (math.inf, 7.45), ("11k", 7.45)],
)
def test_garbled_input_refused(r1, ratio):
    with pytest.raises(ValueError):
        resistor_array.plan(r1, ratio)


@pytest.mark.parametrize("tolerance, bound", [(math.nan, 160), (-0.02, 160), (0.02, 1), (0.02, 2.5), (0.02, True)])
def test_garbled_limits_refused(tolerance, bound):
    with pytest.raises(ValueError):
        resistor_array.plan(11000, 7.45, tolerance=tolerance, max_units=bound)


def test_schematic_has_one_instance_a_unit(block):
    plan, _ = block
    text = resistor_array.netlist(plan, "`desgap netlist`")
    lines = text.splitlines()
    assert lines[0].startswith("* bg_res, generated by `desgap netlist`")
    assert lines[1] == ".subckt bg_res r1a r1b r2a r2b VSS"
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == plan.r1.count + plan.r2.count
    assert not any(" m=" in line.lower() for line in instances)
    size = f"rppd w={plan.unit.width:g}u l={plan.unit.length:g}u"
    assert all(line.split()[3] == "VSS" and line.endswith(size) for line in instances)
    assert sum(line.startswith("XR1_") for line in instances) == plan.r1.count
