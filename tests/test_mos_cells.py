import copy

import klayout.db as db
import pytest

from desgap import design, netlist
from desgap.layout import devices, mos, mos_cells, readback
from desgap.layout import layers as L
from desgap.rules import guard_ring

CELLS = ("bg_mirror", "bg_amp", "bg_startup")


@pytest.fixture(scope="module")
def values():
    return design.load(design.DEFAULT)


def draw(values, name):
    layout = devices.new_layout()
    cell, groups = mos_cells.draw(layout, name, values)
    return layout, cell, groups


def schematic(tmp_path, values, name):
    path = tmp_path / f"{name}.spice"
    path.write_text(mos_cells.netlist_text(name, values, "the test"))
    return readback.read_subcircuit(path, name)


@pytest.fixture(scope="module")
def drawn(values):
    return {name: draw(values, name) for name in CELLS}


def ring_groups(name, groups):
    return [guard_ring.Group(name, g.name, g.tap, g.net, tuple(g.hole)) for g in groups]


def findings(tmp_path, layout, name, groups):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return [str(f) for f in guard_ring.check_guard_rings(path, ring_groups(name, groups))]


# read-back


@pytest.mark.parametrize("name", CELLS)
def test_devices_read_back_equal_the_design(tmp_path, values, drawn, name):
    _, cell, _ = drawn[name]
    comparison = readback.compare(readback.read_cell(cell), schematic(tmp_path, values, name))
    readback.check(comparison, name)
    assert comparison.matches


def test_mirror_reads_back_every_finger(drawn, values):
    found = [d for d in readback.read_cell(drawn["bg_mirror"][1]) if d.drain != d.gate or d.gate != d.source]
    mirror = ("MA", "MB", "MC", "MR", "MT")
    expected = sum(values["devices"][n]["ng"] * values["devices"][n].get("units", 1) for n in mirror)
    assert len(found) == expected


@pytest.mark.parametrize("bigger, smaller", [("MA", "MB"), ("MB", "MA")])
def test_unequal_branch_sources_are_told_apart(tmp_path, values, bigger, smaller):
    changed = copy.deepcopy(values)
    changed["devices"][bigger]["w"] = 10.0
    layout, cell, _ = draw(changed, "bg_mirror")
    drawn_devices = readback.read_cell(cell)
    readback.check(readback.compare(drawn_devices, schematic(tmp_path, changed, "bg_mirror")))
    against_design = readback.compare(drawn_devices, schematic(tmp_path, values, "bg_mirror"))
    differences = "\n".join(against_design.differences())
    assert bigger in differences
    assert smaller not in differences


def test_branch_sources_share_one_centroid(drawn):
    found = readback.read_cell(drawn["bg_mirror"][1])
    points = readback.centroids(found, ["x", "y", "vref"], gate="pg")
    assert readback.largest_offset(points) < 0.01


def test_input_pair_shares_one_centroid(drawn):
    found = readback.read_cell(drawn["bg_amp"][1])
    pair = [d for d in found if d.kind == "pmos"]
    points = readback.centroids(pair, ["d1", "o1"])
    assert readback.largest_offset(points) < 0.01


def test_loads_share_one_centroid(drawn):
    found = readback.read_cell(drawn["bg_amp"][1])
    loads = [d for d in found if d.kind == "nmos" and d.gate == "d1"]
    # each series pair is the fingers on its middle node, MN1_1 and MN1_2 on mn1_1
    points = readback.centroids(loads, ["mn1_1", "mn2_1"])
    assert readback.largest_offset(points) < 0.01


# a small row of two devices in a fixed pattern


def small(pattern):
    lines = [
        ".subckt small VDD a b g",
        "XA a g VDD VDD sg13_hv_pmos w=2u l=1u ng=2",
        "XB b g VDD VDD sg13_hv_pmos w=2u l=1u ng=2",
        ".ends small",
    ]
    layout = devices.new_layout()
    cell = mos.Cell(layout, "small", lines, ["VDD", "a", "b", "g"], split={"A": 2, "B": 2})
    cell.finish([mos.Group("row", "n", "VDD", [mos.Row(pattern)])])
    return readback.read_cell(cell.cell)


def test_four_units_in_a_b_b_a_share_a_centroid():
    points = readback.centroids(small(["A", "B", "B", "A"]), ["a", "b"])
    assert readback.largest_offset(points) < 0.01


def test_four_units_in_a_a_b_b_are_two_pitches_apart():
    # a 1 um gate with its two diffusions is 1.68 um of Activ, and pieces sit 1 um apart
    pitch = 1.0 + 0.68 + mos.PIECE_GAP
    points = readback.centroids(small(["A", "A", "B", "B"]), ["a", "b"])
    assert readback.largest_offset(points) == pytest.approx(2 * pitch, abs=0.01)


# devices that cannot be drawn


@pytest.mark.parametrize("card, reason", [
    ("w=9.55u l=10u ng=2", "off the 10 nm grid"),
    ("w=0.5u l=10u ng=2", "under the PCell's 0.3 um"),
    ("w=4u l=10.5u ng=2", "over the PCell's 10 um"),
    ("w=3u l=10u ng=3", "do not split into 2 equal pieces"),
])
def test_a_device_that_cannot_be_drawn_fails_with_its_name(card, reason):
    lines = [".subckt small VDD a g", f"XQ a g VDD VDD sg13_hv_pmos {card}", ".ends small"]
    with pytest.raises(mos.LayoutError, match=f"Q: .*{reason}"):
        mos.Cell(devices.new_layout(), "small", lines, ["VDD"], split={"Q": 2})


@pytest.mark.parametrize("pattern, reason", [
    (["A", "B", "C"], "no MOS device or instance C"),
    (["A", "B", "B", "B"], "more pieces of B"),
    (["A", "B"], "leaves B unplaced"),
])
def test_a_pattern_that_does_not_fit_the_schematic_fails(pattern, reason):
    lines = [
        ".subckt small VDD a b g",
        "XA a g VDD VDD sg13_hv_pmos w=2u l=1u ng=1",
        "XB b g VDD VDD sg13_hv_pmos w=2u l=1u ng=2",
        ".ends small",
    ]
    cell = mos.Cell(devices.new_layout(), "small", lines, ["VDD", "a", "b", "g"], split={"B": 2})
    with pytest.raises(mos.LayoutError, match=reason):
        cell.finish([mos.Group("row", "n", "VDD", [mos.Row(pattern)])])


def test_a_port_that_reaches_no_device_fails():
    lines = [".subckt small VDD a g out", "XA a g VDD VDD sg13_hv_pmos w=2u l=1u ng=1", ".ends small"]
    cell = mos.Cell(devices.new_layout(), "small", lines, ["VDD", "a", "g", "out"])
    with pytest.raises(mos.LayoutError, match="ports out reach no device"):
        cell.finish([mos.Group("row", "n", "VDD", [mos.Row(["A"])])])


# guard rings of every MOS group


@pytest.mark.parametrize("name", CELLS)
def test_every_group_has_its_ring(tmp_path, drawn, name):
    layout, _, groups = drawn[name]
    assert findings(tmp_path, layout, name, groups) == []


def _cut(cell, box, specs=(L.ACTIV, L.CONT, L.METAL1)):
    """Remove the top cell's shapes of `specs` inside `box`, cutting polygons that cross it."""
    layout = cell.layout()
    cut = db.Region(devices.box(*box))
    for spec in specs:
        shapes = cell.shapes(layout.layer(*spec))
        region = db.Region(shapes)
        shapes.clear()
        shapes.insert(region - cut)


def test_a_removed_ring_names_its_cell_and_group(tmp_path, values):
    layout, cell, groups = draw(values, "bg_amp")
    pair = next(g for g in groups if g.name == "pair")
    x1, y1, x2, y2 = pair.hole
    w = mos.RING_WIDTH
    _cut(cell, (x1 - w, y1 - w, x2 + w, y1))
    _cut(cell, (x1 - w, y2, x2 + w, y2 + w))
    _cut(cell, (x1 - w, y1, x1, y2))
    _cut(cell, (x2, y1, x2 + w, y2))
    assert "bg_amp: group pair: no closed ntap ring around its devices" in findings(tmp_path, layout, "bg_amp", groups)


def test_a_ring_broken_by_a_tenth_of_a_micron_fails(tmp_path, values):
    layout, cell, groups = draw(values, "bg_mirror")
    x1, y1, x2, y2 = groups[0].hole
    middle = (x1 + x2) / 2
    _cut(cell, (middle - 0.05, y1 - mos.RING_WIDTH, middle + 0.05, y1))
    found = findings(tmp_path, layout, "bg_mirror", groups)
    assert any(f.startswith("bg_mirror: group mirror: no closed ntap ring") for f in found)


def test_an_ntap_ring_tied_to_vss_fails(tmp_path, values, monkeypatch):
    plan = mos_cells.PLANS["bg_startup"]

    def tied_to_vss(layout, found):
        groups = plan(layout, found)
        copies = next(g for g in groups if g.name == "copies")
        copies.net = "VSS"
        return groups

    monkeypatch.setitem(mos_cells.PLANS, "bg_startup", tied_to_vss)
    layout, _, groups = draw(values, "bg_startup")
    for group in groups:
        if group.name == "copies":
            group.net = "VDD"
    found = findings(tmp_path, layout, "bg_startup", groups)
    assert "bg_startup: group copies: ntap ring tied to VSS instead of VDD" in found


def test_each_cell_has_a_schematic_of_its_own(values):
    for name in CELLS:
        text = mos_cells.netlist_text(name, values, "the test")
        assert text.splitlines()[1] == f".subckt {name} {netlist.CELLS[name][0]}"


# the rings file that `desgap layout` writes and `desgap rules` reads


def test_ring_spellings_come_from_the_rings_file(tmp_path):
    from desgap import cli

    path = tmp_path / "bg_x.rings.json"
    path.write_text('[{"group": "pull-up 3", "tap": "n", "net": "mkp_3", "box": [1, 2, 3.5, 4]}, {"tap": "p", "net": "VSS"}]')
    assert cli.ring_expectations("bg_x", path) == ["bg_x/pull-up 3:n:mkp_3@1,2,3.5,4", "bg_x:p:VSS"]


@pytest.mark.parametrize("text", ["", "[]", "{", '[{"tap": "n"}]', '[{"group": "a", "tap": "n", "net": "VDD"}]'])
def test_a_missing_or_garbled_rings_file_fails(tmp_path, text):
    from desgap import cli

    path = tmp_path / "bg_x.rings.json"
    if text:
        path.write_text(text)
    with pytest.raises(ValueError, match="bg_x"):
        cli.ring_expectations("bg_x", path)
