import pytest

from desgap.layout import resistance
from desgap.layout.resistance import ResistanceError, between, network, pin_nodes
from desgap.layout.router import Net, Pin, Router


def supply(b):
    grid = Router((-3, -3, 9, 9))
    a = Pin("VSS", "VSS/a", "Metal4", (-1.2, -1.2, 1.2, 1.2))
    routes = grid.route([Net("VSS", [a, b], width=2.4, layers=("Metal4", "Metal5"))])
    return grid, routes["VSS"], a, b


def test_straight_line_by_hand():
    grid, route, a, b = supply(Pin("VSS", "VSS/b", "Metal4", (4.8, -1.2, 7.2, 1.2)))
    ohm = between(network(grid, route), pin_nodes(grid, route, a), pin_nodes(grid, route, b))
    # the two pins' nodes nearest each other are 6.0 - 2 x 1.2 um apart, in 0.088 ohm squares of 2.4 um
    assert ohm == pytest.approx(0.088 * 3.6 / 2.4, rel=1e-6)


def test_turn_adds_its_via_array_by_hand():
    grid, route, a, b = supply(Pin("VSS", "VSS/b", "Metal5", (4.8, 4.8, 7.2, 7.2)))
    ohm = between(network(grid, route), pin_nodes(grid, route, a), pin_nodes(grid, route, b))
    # 3.6 um on Metal4 from pin a's corner, 25 cuts of 9 ohm at the turn, 3.6 um on Metal5 to pin b's corner
    assert ohm == pytest.approx(0.088 * 7.2 / 2.4 + 9.0 / 25, rel=1e-6)


def test_pin_reached_by_a_via_counts_its_cuts():
    grid, route, a, spine = supply(Pin("VSS", "VSS/spine", "Metal3", (5.85, -4.0, 6.15, 4.0)))
    ohm = between(network(grid, route), pin_nodes(grid, route, a), pin_nodes(grid, route, spine))
    assert pin_nodes(grid, route, spine) == {"VSS/spine"}
    assert ohm == pytest.approx(0.088 * 4.8 / 2.4 + 9.0 / 6, rel=1e-6)


@pytest.mark.parametrize("values", [(2.0, 6.0), (6.0, 2.0)])
def test_parallel_and_series_in_either_order(values):
    parallel = [("a", "b", values[0]), ("a", "b", values[1])]
    assert between(parallel, {"a"}, {"b"}) == pytest.approx(1.5)
    series = [("a", "m", values[0]), ("m", "b", values[1])]
    assert between(series, {"b"}, {"a"}) == pytest.approx(8.0)


def test_stacks_in_parallel():
    assert resistance.stacks(27) == pytest.approx(1.0)
    with pytest.raises(ResistanceError):
        resistance.stacks(0)


def test_bad_networks_fail():
    with pytest.raises(ResistanceError, match="not joined"):
        between([("a", "m", 1.0), ("n", "b", 1.0)], {"a"}, {"b"})
    with pytest.raises(ResistanceError, match="separate"):
        between([("a", "b", 1.0)], {"a"}, {"a", "b"})
    with pytest.raises(ResistanceError, match="no resistance"):
        between([("a", "b", 0.0)], {"a"}, {"b"})
