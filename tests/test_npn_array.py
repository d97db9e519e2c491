import math

import klayout.db as db
import pytest

from desgap.layout import devices, npn_array
from desgap.layout.nets import Nets


def drawn(units, gds=None):
    """Each drawn unit's centre and the net on its collector bar, read back from the layout.

    With a path the cell is first written to GDS there and read back from that file.
    """
    layout = devices.new_layout()
    npn_plan = npn_array.plan(units)
    cell, ring, _ = npn_array.draw(layout, npn_plan)
    if gds is not None:
        layout.write(str(gds))
        layout = db.Layout()
        layout.read(str(gds))
        cell = layout.cell("bg_npn")
    positions = [
        (round(inst.dcplx_trans.disp.x, 3), round(inst.dcplx_trans.disp.y, 3))
        for inst in cell.each_inst()
        if inst.cell.basic_name() == "npn13G2"
    ]
    layout.cell(cell.cell_index()).flatten(-1, True)
    nets = Nets(cell)
    bar = (npn_array.COLLECTOR_BAR[1] + npn_array.COLLECTOR_BAR[3]) / 2
    units_on = {}
    for x, y in positions:
        units_on.setdefault(nets.name_at(x, y + bar), []).append((x, y))
    return npn_plan, units_on, nets


@pytest.fixture(scope="module")
def block():
    return drawn(24)


def centroid(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def test_block_counts(block):
    _, units_on, _ = block
    assert {name: len(units_on.get(name, [])) for name in ("Q1", "Q2", "Q3")} == {"Q1": 24, "Q2": 192, "Q3": 24}


def test_block_centroids_coincide(block):
    _, units_on, _ = block
    centres = [centroid(units_on[name]) for name in ("Q1", "Q2", "Q3")]
    for x, y in centres[1:]:
        assert math.hypot(x - centres[0][0], y - centres[0][1]) < 1e-6


def test_every_active_unit_has_four_neighbours(block):
    _, units_on, _ = block
    everywhere = {p for points in units_on.values() for p in points}
    for name in ("Q1", "Q2", "Q3"):
        for x, y in units_on[name]:
            for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                near = (round(x + dx * npn_array.PITCH_X, 3), round(y + dy * npn_array.PITCH_Y, 3))
                assert near in everywhere, f"{name} unit at {(x, y)} has no neighbour at {near}"


def test_dummies_are_on_vss(block):
    npn_plan, units_on, nets = block
    dummies = (npn_plan.rows + 2) * (npn_plan.columns + 2) - 10 * npn_plan.units
    assert len(units_on["VSS"]) == dummies
    base = (npn_array.BASE_BAR[1] + npn_array.BASE_BAR[3]) / 2
    for x, y in units_on["VSS"]:
        assert nets.name_at(x, y + base) == "VSS"
        assert nets.name_at(x, y, metal=2) == "VSS"


def test_active_units_are_diode_connected(block):
    _, units_on, nets = block
    base = (npn_array.BASE_BAR[1] + npn_array.BASE_BAR[3]) / 2
    for name in ("Q1", "Q2", "Q3"):
        for x, y in units_on[name]:
            assert nets.name_at(x, y + base) == name
            assert nets.name_at(x, y, metal=2) == "VSS"


def single_unit_hand_calculation():
    """Grid, centre and centroid offsets in um of the n = 1 plan, from the placement rule.

    Ten units fill 2 rows of 5 with no slack, the shape nearest a square (1 x 10 and 5 x 2 are
    further off). Q1 and Q3 take the mirrored pair whose cells lie closest together, the middle
    column, Q1 in row 0 and Q3 in row 1. Q2 takes the other eight cells.
    """
    grid = [["Q2", "Q2", "Q1", "Q2", "Q2"], ["Q2", "Q2", "Q3", "Q2", "Q2"]]
    centre = ((5 - 1) * npn_array.PITCH_X / 2, (2 - 1) * npn_array.PITCH_Y / 2)
    offsets = {}
    for name in ("Q1", "Q2", "Q3"):
        points = [
            (c * npn_array.PITCH_X, r * npn_array.PITCH_Y)
            for r, row in enumerate(grid)
            for c, held in enumerate(row)
            if held == name
        ]
        x, y = centroid(points)
        offsets[name] = (x - centre[0], y - centre[1])
    return grid, centre, offsets


def test_single_unit_offsets_match_hand_calculation():
    grid, _, expected = single_unit_hand_calculation()
    # Q1 and Q3 each sit half a row pitch off the centre, 3.555 um, and Q2 on it
    assert expected == {
        "Q1": pytest.approx((0.0, -3.555)),
        "Q2": pytest.approx((0.0, 0.0)),
        "Q3": pytest.approx((0.0, 3.555)),
    }
    npn_plan = npn_array.plan(1)
    assert npn_plan.grid == grid
    offsets = npn_plan.centroid_offsets()
    for name, (dx, dy) in expected.items():
        assert abs(offsets[name] - math.hypot(dx, dy)) < 1e-3, name


def test_single_unit_offsets_in_gds(tmp_path):
    _, centre, expected = single_unit_hand_calculation()
    npn_plan, units_on, _ = drawn(1, tmp_path / "bg_npn.gds")
    assert {name: len(units_on[name]) for name in ("Q1", "Q2", "Q3")} == {"Q1": 1, "Q2": 8, "Q3": 1}
    assert len(units_on["VSS"]) == (2 + 2) * (5 + 2) - 10

    # the ring of dummies is symmetric, so the centre of all drawn units is the array centre
    everywhere = [p for points in units_on.values() for p in points]
    middle = centroid(everywhere)
    assert math.dist(middle, centre) < 1e-3
    for name, (dx, dy) in expected.items():
        x, y = centroid(units_on[name])
        assert abs(x - middle[0] - dx) < 1e-3, name
        assert abs(y - middle[1] - dy) < 1e-3, name


@pytest.mark.parametrize("units", [2, 3, 5, 16])
def test_even_units_coincide_odd_units_report(units):
    offsets = npn_array.plan(units).centroid_offsets()
    assert offsets["Q2"] < 1e-9
    if units % 2:
        assert offsets["Q1"] > 0
    else:
        assert max(offsets.values()) < 1e-9


@pytest.mark.parametrize("units", [0, -3, 2.5, True, "24", None])
def test_bad_unit_count_refused(units):
    with pytest.raises(ValueError):
        npn_array.plan(units)


def test_schematic_has_one_instance_a_unit():
    text = npn_array.netlist(npn_array.plan(24), "test")
    instances = [line for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == 240
    assert not any(" m=" in line.lower() for line in instances)
    assert all("Nx=1" in line for line in instances)
    assert sum(line.split()[1:3] == ["Q2", "Q2"] for line in instances) == 192


def test_second_moments_match_q2():
    npn_plan = npn_array.plan(24)
    cx, cy = npn_plan.centre()

    def moments(device):
        points = npn_plan.positions(device)
        return (
            sum((x - cx) ** 2 for x, _ in points) / len(points),
            sum((y - cy) ** 2 for _, y in points) / len(points),
        )

    reference = moments("Q2")
    for device in ("Q1", "Q3"):
        for value, target in zip(moments(device), reference):
            assert abs(value - target) / target < 0.02
