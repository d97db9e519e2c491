import klayout.db as db
import pytest

from desgap.layout import devices, router
from desgap.layout.router import Net, Pin, RouteError, Router


def pin(net, name, layer, x, y, size=0.30):
    return Pin(net, name, layer, (x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def drawn(grid, routes):
    layout = devices.new_layout()
    cell = layout.create_cell("top")
    grid.draw(cell, routes)
    return layout, cell


def metal(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*router.METALS[layer]))).merged()


def test_space_takes_the_wide_line_rules():
    assert router.space("Metal2", 0.30, 0.39) == 0.21
    assert router.space("Metal2", 0.395, 0.30) == 0.24
    assert router.space("Metal3", 0.30, 0.395) == 0.24
    assert router.space("Metal2", 10.0, 0.3) == 0.24
    assert router.space("Metal4", 0.3, 10.005) == 0.60
    assert router.space("Metal1", 0.31, 0.2) == 0.22


def test_fixed_order_puts_supplies_first():
    names = ["e2", "vref", "y", "x", "pg", "VSS", "tail", "VDD"]
    assert sorted(names, key=router.rank) == ["VDD", "VSS", "pg", "x", "y", "vref", "e2", "tail"]


def test_straight_route():
    grid = Router((-3, -3, 9, 3))
    net = Net("a", [pin("a", "a/left", "Metal2", 0, 0), pin("a", "a/right", "Metal2", 6, 0)])
    routes = grid.route([net])
    assert routes["a"].length(0.6) == pytest.approx(6.0)
    assert routes["a"].vias() == 0
    layout, cell = drawn(grid, routes)
    assert metal(layout, cell, "Metal2").bbox() == devices.box(-0.15, -0.15, 6.15, 0.15)
    assert metal(layout, cell, "Metal3").is_empty()


def test_detour_around_an_obstacle():
    grid = Router((-3, -3, 9, 3))
    grid.add_obstacle("Metal2", (2.5, -1.0, 3.5, 1.0), "block")
    net = Net("a", [pin("a", "a/left", "Metal2", 0, 0), pin("a", "a/right", "Metal2", 6, 0)])
    routes = grid.route([net])
    assert routes["a"].length(0.6) > 6.0
    layout, cell = drawn(grid, routes)
    wire = metal(layout, cell, "Metal2")
    obstacle = db.Region(devices.box(2.5, -1.0, 3.5, 1.0))
    assert (wire & obstacle).is_empty()
    assert wire.separation_check(obstacle, devices.um(0.21)).is_empty()


def test_walled_pin_fails_naming_net_pin_and_wall():
    grid = Router((-6, -6, 6, 6))
    for layer in ("Metal2", "Metal3"):
        for box in ((-2, -2, 2, -1.5), (-2, 1.5, 2, 2), (-2, -2, -1.5, 2), (1.5, -2, 2, 2)):
            grid.add_obstacle(layer, box, "wall")
    net = Net("a", [pin("a", "a/inside", "Metal2", 0, 0), pin("a", "a/outside", "Metal2", 4.8, 4.8)])
    with pytest.raises(RouteError, match=r"net a: pin a/(inside|outside) .*blocked by Metal[23] of wall"):
        grid.route([net])


def test_nothing_is_drawn_when_a_net_fails():
    grid = Router((-6, -6, 6, 6))
    for layer in ("Metal2", "Metal3"):
        grid.add_obstacle(layer, (-2, -6, -1.5, 6), "wall")
    good = Net("b", [pin("b", "b/1", "Metal2", 3, 0), pin("b", "b/2", "Metal2", 5, 0)])
    bad = Net("a", [pin("a", "a/1", "Metal2", -4, 0), pin("a", "a/2", "Metal2", 4, 3)])
    layout = devices.new_layout()
    cell = layout.create_cell("top")
    with pytest.raises(RouteError, match="net a"):
        grid.draw(cell, grid.route([good, bad]))
    assert cell.bbox().empty()


def test_two_nets_cross_on_two_layers():
    grid = Router((-3, -3, 9, 9))
    across = Net("a", [pin("a", "a/west", "Metal2", 0, 3), pin("a", "a/east", "Metal2", 6, 3)])
    up = Net("b", [pin("b", "b/south", "Metal3", 3, 0), pin("b", "b/north", "Metal3", 3, 6)])
    routes = grid.route([across, up])
    assert routes["a"].length(0.6) == pytest.approx(6.0)
    assert routes["b"].length(0.6) == pytest.approx(6.0)
    assert routes["a"].layers[0] == "Metal2" and routes["b"].vias() == 0
    layout = devices.new_layout()
    cell = layout.create_cell("top")
    grid.draw(cell, {"a": routes["a"]})
    a2 = metal(layout, cell, "Metal2")
    other = devices.new_layout()
    cell_b = other.create_cell("top")
    grid.draw(cell_b, {"b": routes["b"]})
    b3 = metal(other, cell_b, "Metal3")
    assert a2.bbox() == devices.box(-0.15, 2.85, 6.15, 3.15)
    assert b3.bbox() == devices.box(2.85, -0.15, 3.15, 6.15)


def corridor(gap):
    """A wide net along y = 0 with a neighbour above whose edge is `gap` um from the line."""
    grid = Router((-3, -3, 9, 3))
    half = 0.5
    grid.add_obstacle("Metal2", (-3, half + gap, 9, half + gap + 0.3), "neighbour")
    grid.add_obstacle("Metal2", (-3, -3, 9, -half - 0.6), "floor")
    for layer in ("Metal3",):
        grid.add_obstacle(layer, (-3, -3, 9, 3), "Metal3 fill")
    net = Net("VSS", [pin("VSS", "VSS/west", "Metal2", 0, 0, 1.0), pin("VSS", "VSS/east", "Metal2", 6, 0, 1.0)], width=1.0)
    return grid, net


def test_wide_line_keeps_its_wide_space():
    grid, net = corridor(0.24)
    routes = grid.route([net])
    assert routes["VSS"].length(0.6) == pytest.approx(6.0)
    layout, cell = drawn(grid, routes)
    wire = metal(layout, cell, "Metal2")
    neighbour = db.Region(devices.box(-3, 0.74, 9, 1.04))
    assert wire.separation_check(neighbour, devices.um(0.24)).is_empty()
    assert not wire.separation_check(neighbour, devices.um(0.245)).is_empty()


def test_wide_line_one_grid_step_closer_is_refused():
    grid, net = corridor(0.235)
    with pytest.raises(RouteError, match=r"net VSS: pin VSS/(west|east) has no free grid node, blocked by Metal2 of neighbour"):
        grid.route([net])


def pair_grid():
    grid = Router((-3, -3, 12, 9))
    grid.add_obstacle("Metal2", (4.0, 1.5, 5.0, 4.5), "block")
    grid.add_obstacle("Metal3", (4.0, 1.5, 5.0, 4.5), "block")
    x = Net("x", [pin("x", "x/a", "Metal2", 0, 3), pin("x", "x/b", "Metal2", 9, 3)])
    y = Net("y", [pin("y", "y/a", "Metal2", 0, 6), pin("y", "y/b", "Metal2", 9, 6)])
    return grid, x, y


def geometry(grid, routes):
    layout, cell = drawn(grid, routes)
    return {name: metal(layout, cell, name) for name in ("Metal2", "Metal3")}


def test_matched_pair_equal_within_a_pitch():
    grid, x, y = pair_grid()
    routes = grid.route([x, y])
    lengths = [routes[name].length(0.6) for name in ("x", "y")]
    assert lengths[0] > 9.0
    assert abs(lengths[0] - lengths[1]) <= 0.6 + 1e-9
    assert routes["x"].layers == routes["y"].layers


def test_matched_pair_same_result_in_both_orders():
    grid, x, y = pair_grid()
    first = geometry(grid, grid.route([x, y]))
    grid, x, y = pair_grid()
    second = geometry(grid, grid.route([y, x]))
    for layer in first:
        assert (first[layer] ^ second[layer]).is_empty(), layer


def test_unmatched_pair_would_differ():
    grid, x, y = pair_grid()
    routes = grid.route([x, y], matched=())
    assert abs(routes["x"].length(0.6) - routes["y"].length(0.6)) > 0.6


def supply_vias(pins, lower):
    """The vias above `lower` of a 2.4 um supply routed on Metal4 and Metal5 between two pins."""
    grid = Router((-3, -3, 9, 9))
    routes = grid.route([Net("VDD", pins, width=2.4, layers=("Metal4", "Metal5"))])
    layout, cell = drawn(grid, routes)
    upper = router.ORDER[router.ORDER.index(lower) + 1]
    vias = db.Region()
    vias.insert(cell.begin_shapes_rec(layout.layer(*router.VIAS[(lower, upper)])))
    return vias


def test_pin_below_the_layers_gets_a_via_array():
    spine = Pin("VDD", "VDD/spine", "Metal3", (-0.15, -2.0, 0.15, 8.0))
    pad = Pin("VDD", "VDD/pad", "Metal4", (4.8, 1.8, 7.2, 4.2))
    vias = supply_vias([spine, pad], "Metal3")
    assert vias.count() == 6
    assert vias.bbox().width() == devices.um(0.19)
    assert (vias - db.Region(devices.box(-0.145, -2.0, 0.145, 8.0))).is_empty()


def test_bad_input_fails():
    grid = Router((-3, -3, 9, 3))
    with pytest.raises(RouteError, match="a route needs two"):
        grid.route([Net("a", [pin("a", "a/only", "Metal2", 0, 0)])])
    with pytest.raises(RouteError, match="under the kit's"):
        grid.route([Net("a", [pin("a", "a/1", "Metal2", 0, 0), pin("a", "a/2", "Metal2", 6, 0)], width=0.15)])
    with pytest.raises(RouteError, match="out of reach"):
        grid.route([Net("a", [pin("a", "a/1", "Metal5", 0, 0), pin("a", "a/2", "Metal2", 6, 0)])])
    with pytest.raises(RouteError, match="no routing metal"):
        grid.add_obstacle("Poly", (0, 0, 1, 1), "gate")
    with pytest.raises(RouteError, match="given twice"):
        net = Net("a", [pin("a", "a/1", "Metal2", 0, 0), pin("a", "a/2", "Metal2", 6, 0)])
        grid.route([net, net])


def test_large_via_array_takes_the_array_space():
    a = Pin("VDD", "VDD/a", "Metal4", (-1.2, -1.2, 1.2, 1.2))
    b = Pin("VDD", "VDD/b", "Metal5", (4.8, 4.8, 7.2, 7.2))
    vias = supply_vias([a, b], "Metal4")
    assert vias.count() == 25
    assert vias.space_check(devices.um(0.29)).is_empty()
    assert not vias.space_check(devices.um(0.295)).is_empty()


def star_case(star):
    """A bus pin and two pins far off it, one above the other: a tree would join them there."""
    grid = Router((-3, -3, 15, 9))
    root = Pin("y", "res/r1a", "Metal2", (0.0, -0.15, 6.0, 0.15))
    force = pin("y", "mirror/y", "Metal3", 12.0, 6.0)
    sense = pin("y", "amp/y", "Metal3", 12.0, 4.8)
    return grid, grid.route([Net("y", [root, force, sense], star=star)], matched=())["y"]


def test_star_branches_meet_only_at_the_first_pin():
    grid, route = star_case(True)
    assert len(route.paths) == 2
    layout = devices.new_layout()
    branches = []
    for k, path in enumerate(route.paths):
        cell = layout.create_cell(f"branch{k}")
        grid.draw(cell, {"y": router.Route("y", 0.3, route.layers, [path])})
        branches.append({name: metal(layout, cell, name) for name in ("Metal2", "Metal3")})
    pin_box = db.Region(devices.box(0.0, -0.15, 6.0, 0.15))
    for layer in ("Metal2", "Metal3"):
        first = branches[0][layer] - pin_box
        second = branches[1][layer] - pin_box
        assert first.separation_check(second, devices.um(0.21)).is_empty(), layer
        assert (first & second).is_empty(), layer


def test_tree_joins_the_nearest_part_of_the_net():
    _, star = star_case(True)
    _, tree = star_case(False)
    assert tree.length(0.6) < star.length(0.6)


def test_via_arrays_of_turns_side_by_side_share_one_lattice():
    grid = Router((-3, -3, 12, 12))
    a = Pin("VSS", "VSS/a", "Metal4", (-1.2, -1.2, 1.2, 1.2))
    b = Pin("VSS", "VSS/b", "Metal4", (7.2, 0.0, 9.6, 2.4))
    grid.add_obstacle("Metal4", (2.0, -3.0, 5.5, 3.0), "block")
    routes = grid.route([Net("VSS", [a, b], width=2.4, layers=("Metal4", "Metal5"))])
    assert routes["VSS"].vias() >= 2
    layout, cell = drawn(grid, routes)
    vias = db.Region(cell.begin_shapes_rec(layout.layer(*router.VIAS[("Metal4", "Metal5")])))
    merged = vias.merged()
    assert merged.count() == vias.count() > 0
    assert all(p.bbox().width() == p.bbox().height() == devices.um(0.19) for p in merged.each())
    assert merged.space_check(devices.um(0.29)).is_empty()
