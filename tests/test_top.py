import json

import klayout.db as db
import pytest

from desgap import cli, design
from desgap.layout import devices, top
from desgap.layout.top import FloorplanError


@pytest.fixture(scope="module")
def block():
    values = design.load(design.DEFAULT)
    layout = devices.new_layout()
    drawn = {name: draw(layout) for name, (_, draw) in cli.cells(values).items()}
    cell, summary = top.draw(layout, drawn)
    return layout, cell, summary


def test_connections_follow_the_block_netlist():
    found = top.connections()
    assert found["bg_npn"] == {"Q1": "x", "Q2": "e2", "Q3": "e3", "VSS": "VSS"}
    assert found["bg_res"]["r2a"] == "VREF"
    assert found["bg_mirror"]["vref"] == "VREF"


def test_snap_up_moves_a_pin_onto_the_next_track():
    assert top._snap_up(1000, 140, 600) == 1060
    assert top._snap_up(1060, 140, 600) == 1060
    assert (top._snap_up(1000, 450, 600) + 450) % 600 == 0


def test_pins_off_one_lattice_are_refused():
    assert top._phase([-1060, -1660, -2260], 600, "cell") == 140
    with pytest.raises(FloorplanError, match="not on one 0.6 um track lattice"):
        top._phase([-1060, -1960], 600, "cell")
    with pytest.raises(FloorplanError, match="not on one"):
        top._phase([-1960, -1060], 600, "cell")


def test_every_cell_placed_once_without_overlap(block):
    layout, cell, _ = block
    boxes = [(i.cell.name, i.bbox()) for i in cell.each_inst()]
    assert sorted(name for name, _ in boxes) == ["bg_amp", "bg_mirror", "bg_npn", "bg_res", "bg_startup"]
    for n, (a, box_a) in enumerate(boxes):
        for b, box_b in boxes[n + 1 :]:
            assert not box_a.overlaps(box_b), (a, b)


def test_ports_labelled_on_metal_in_the_top_cell(block):
    layout, cell, _ = block
    found = {}
    for spec in ((30, 25), (67, 25)):
        index = layout.find_layer(*spec)
        for shape in cell.shapes(index).each():
            found[shape.text.string] = spec
    assert found == {"VDD": (67, 25), "VSS": (67, 25), "VREF": (30, 25)}


def test_routes_and_the_matched_pair(block):
    _, _, summary = block
    for net in ("VDD", "VSS", "pg", "x", "y", "VREF", "tail", "e2", "e3"):
        assert summary[net]["length_um"] > 0, net
    assert abs(summary["x"]["length_um"] - summary["y"]["length_um"]) <= 0.6 + 1e-9
    assert summary["VSS"]["width_um"] == 2.4 and summary["VSS"]["layers"] == ["Metal4", "Metal5"]
    json.dumps(summary)


def test_vss_return_is_low(block):
    _, _, summary = block
    ret = summary["vss_return"]
    assert ret["stacks"] >= 100
    assert ret["total_ohm"] == pytest.approx(ret["route_ohm"] + ret["stacks_ohm"], abs=0.002)
    assert ret["total_ohm"] < 2.0


def test_a_strap_with_no_room_for_stacks_fails():
    layout = devices.new_layout()
    cell = layout.create_cell("t")
    side = db.Box(0, 0, 600, 20000)
    with pytest.raises(FloorplanError, match="fewer than two via stacks"):
        top.strap(cell, side, db.Region(db.Box(-1000, -1000, 1600, 21000)))
