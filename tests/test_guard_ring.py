import json
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from desgap.layout import layers as L
from desgap.layout import npn_array, rings
from desgap.layout.devices import box, label, new_layout, pcell, rect
from desgap.layout.rings import draw_ring
from desgap.rules.guard_ring import Expectation, Finding, Group, check_each, check_guard_rings, main, parse_expectation

ROOT = Path(__file__).resolve().parent.parent
RING_LAYERS = (L.ACTIV, L.PSD, L.NWELL, L.CONT, L.METAL1)
PTAP = [Expectation("bg_npn", "p", "VSS")]


def devices(layout, name="bg_npn", columns=2, rows=2, device="npn13G2", **params):
    top = layout.create_cell(name)
    unit = pcell(layout, device, **(params or {"Nx": 1}))
    extent = unit.dbbox()
    pitch_x, pitch_y = extent.width() + 0.5, extent.height() + 0.5
    for i in range(columns):
        for j in range(rows):
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(i * pitch_x, j * pitch_y)))
    return top


def hole_around(cell, margin=1.0, extent=None):
    extent = extent or cell.dbbox()
    return (extent.left - margin, extent.bottom - margin, extent.right + margin, extent.top + margin)


def ring_around(cell, tap="p", net="VSS", margin=1.0, extent=None):
    hole = hole_around(cell, margin, extent)
    ring = draw_ring(cell, hole, tap)
    if net:
        x1, y1, _, _ = ring.outer
        label(cell, L.METAL1_LABEL, net, x1 + ring.width / 2, y1 + ring.width / 2)
    return ring


def cut(cell, area, specs=RING_LAYERS):
    """Cut `area` out of the cell's own shapes on `specs`."""
    hole = db.Region(box(*area))
    for spec in specs:
        shapes = cell.shapes(cell.layout().layer(*spec))
        kept = db.Region(shapes) - hole
        shapes.clear()
        shapes.insert(kept)


def drop_contacts(cell, area):
    shapes = cell.shapes(cell.layout().layer(*L.CONT))
    kept = db.Region(shapes).not_interacting(db.Region(box(*area)))
    shapes.clear()
    shapes.insert(kept)


def write(layout, tmp_path, name="cell.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def messages(path, expectations=PTAP, **options):
    return [str(f) for f in check_guard_rings(path, expectations, **options)]


def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "desgap.rules.guard_ring", *map(str, args)],
        capture_output=True, text=True, env=env, cwd=ROOT, timeout=120,
    )


@pytest.fixture
def layout():
    return new_layout()


# passing rings

def test_closed_ring_on_ring_label_passes(layout, tmp_path):
    top = devices(layout)
    ring_around(top)
    assert messages(write(layout, tmp_path)) == []


def test_ring_tied_through_metal2_and_metal3_passes(layout, tmp_path):
    top = devices(layout)
    ring = ring_around(top, net=None)
    x1, y1, x2, _ = ring.outer
    middle = y1 + ring.width / 2
    rect(top, L.VIA1, x1 + 0.2, middle - 0.1, x1 + 0.4, middle + 0.1)
    rect(top, L.METAL2, x1, middle - 0.2, x2, middle + 0.2)
    rect(top, L.VIA2, x2 - 0.4, middle - 0.1, x2 - 0.2, middle + 0.1)
    rect(top, L.METAL3, x2 - 0.5, middle - 0.2, x2 + 5, middle + 0.2)
    label(top, L.METAL3_LABEL, "VSS", x2 + 4, middle)
    assert messages(write(layout, tmp_path)) == []


def test_resistor_array_passes(layout, tmp_path):
    top = devices(layout, "bg_res", columns=4, rows=1, device="rppd", w="1u", l="4u")
    ring_around(top)
    assert messages(write(layout, tmp_path), [Expectation("bg_res", "p", "VSS")]) == []


def test_ntap_ring_around_pmos_passes(layout, tmp_path):
    top = devices(layout, "bg_mirror", columns=3, rows=1, device="pmosHV")
    ring_around(top, tap="n", net="VDD")
    assert messages(write(layout, tmp_path), [Expectation("bg_mirror", "n", "VDD")]) == []


def test_devices_in_a_subcell_array_pass(layout, tmp_path):
    unit = pcell(layout, "npn13G2", Nx=1)
    row = layout.create_cell("npn_row")
    pitch = unit.dbbox().width() + 0.5
    row.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(), db.DVector(pitch, 0), db.DVector(), 3, 1))
    top = layout.create_cell("bg_npn")
    top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(), db.DVector(), db.DVector(0, 8), 1, 2))
    ring_around(top)
    assert messages(write(layout, tmp_path)) == []


# missing, open and wrong rings

def test_no_ring_fails_although_each_npn_has_its_own(layout, tmp_path):
    devices(layout)
    assert messages(write(layout, tmp_path)) == ["bg_npn: no closed ptap ring around its devices"]


def test_single_npn_without_ring_fails(layout, tmp_path):
    devices(layout, columns=1, rows=1)
    assert messages(write(layout, tmp_path)) == ["bg_npn: no closed ptap ring around its devices"]


def test_device_outside_the_ring_fails(layout, tmp_path):
    top = devices(layout)
    ring_around(top)
    unit = pcell(layout, "npn13G2", Nx=1)
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(40, 0))))
    assert messages(write(layout, tmp_path)) == ["bg_npn: no closed ptap ring around its devices"]


@pytest.mark.parametrize("width", [1.0, 10.0])
def test_gap_through_one_side_fails(layout, tmp_path, width):
    top = devices(layout)
    ring = ring_around(top)
    x1, y1, x2, y2 = ring.outer
    middle = (y1 + y2) / 2
    cut(top, (x2 - 2, middle - width / 2, x2 + 2, middle + width / 2))
    assert messages(write(layout, tmp_path)) == ["bg_npn: no closed ptap ring around its devices (ring open)"]


def test_gaps_through_two_sides_fail(layout, tmp_path):
    top = devices(layout)
    ring = ring_around(top)
    x1, y1, x2, y2 = ring.outer
    middle = (y1 + y2) / 2
    cut(top, (x1 - 2, middle - 0.5, x2 + 2, middle + 0.5))
    assert messages(write(layout, tmp_path)) == ["bg_npn: no closed ptap ring around its devices (ring open)"]


def test_ring_without_psd_fails(layout, tmp_path):
    top = devices(layout)
    ring_around(top)
    top.shapes(layout.layer(*L.PSD)).clear()
    assert messages(write(layout, tmp_path)) == [
        "bg_npn: no closed ptap ring around its devices (ring Activ not all in pSD outside NWell)"
    ]


def test_ntap_ring_where_ptap_expected_fails(layout, tmp_path):
    top = devices(layout)
    ring_around(top, tap="n")
    assert messages(write(layout, tmp_path)) == ["bg_npn: no closed ptap ring around its devices (ntap ring instead)"]


def test_ptap_ring_where_ntap_expected_fails(layout, tmp_path):
    top = devices(layout, "bg_mirror", columns=3, rows=1, device="pmosHV")
    ring_around(top, tap="p", net="VDD")
    assert messages(write(layout, tmp_path), [Expectation("bg_mirror", "n", "VDD")]) == [
        "bg_mirror: no closed ntap ring around its devices (ptap ring instead)"
    ]


# contacts

@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_side_without_contacts_fails(layout, tmp_path, side):
    top = devices(layout)
    ring = ring_around(top)
    x1, y1, x2, y2 = ring.hole
    X1, Y1, X2, Y2 = ring.outer
    strips = {
        "left": (X1, y1, x1, y2),
        "right": (x2, y1, X2, y2),
        "bottom": (x1, Y1, x2, y1),
        "top": (x1, y2, x2, Y2),
    }
    drop_contacts(top, strips[side])
    assert messages(write(layout, tmp_path)) == [f"bg_npn: ptap ring has no contact on its {side} side"]


def test_contacts_without_metal1_do_not_count(layout, tmp_path):
    top = devices(layout)
    ring = ring_around(top)
    x1, y1, x2, y2 = ring.hole
    cut(top, (ring.outer[0], y1, x1, y2), [L.METAL1])
    assert messages(write(layout, tmp_path)) == ["bg_npn: ptap ring has no contact on its left side"]


def test_ring_without_contacts_fails(layout, tmp_path):
    top = devices(layout)
    ring_around(top)
    top.shapes(layout.layer(*L.CONT)).clear()
    assert messages(write(layout, tmp_path)) == [
        "bg_npn: ptap ring not contacted",
        "bg_npn: ptap ring not tied to VSS",
    ]


@pytest.mark.parametrize("length, failing", [(3.0, False), (7.0, True)])
def test_stretch_without_contacts(layout, tmp_path, length, failing):
    top = devices(layout)
    ring = ring_around(top)
    x1, y1, x2, _ = ring.hole
    start = (x1 + x2) / 2 - length / 2
    drop_contacts(top, (start, ring.outer[1], start + length, y1))
    found = messages(write(layout, tmp_path))
    if failing:
        assert len(found) == 1
        assert found[0].startswith("bg_npn: ptap ring has a stretch of more than 5 um without a contact at (")
    else:
        assert found == []
        assert messages(write(layout, tmp_path), contact_gap=2.0) != []


# ties

def test_ring_tied_to_vdd_fails(layout, tmp_path):
    top = devices(layout)
    ring_around(top, net="VDD")
    assert messages(write(layout, tmp_path)) == ["bg_npn: ptap ring tied to VDD instead of VSS"]


def test_ring_without_label_fails(layout, tmp_path):
    top = devices(layout)
    ring_around(top, net=None)
    assert messages(write(layout, tmp_path)) == ["bg_npn: ptap ring not tied to VSS"]


def test_label_off_the_metal_fails(layout, tmp_path):
    top = devices(layout)
    ring = ring_around(top, net=None)
    label(top, L.METAL1_LABEL, "VSS", ring.outer[0] - 3, ring.outer[1] - 3)
    assert messages(write(layout, tmp_path)) == ["bg_npn: ptap ring not tied to VSS"]


def test_metal3_label_without_via2_fails(layout, tmp_path):
    top = devices(layout)
    ring = ring_around(top, net=None)
    x1, y1, x2, _ = ring.outer
    middle = y1 + ring.width / 2
    rect(top, L.VIA1, x1 + 0.2, middle - 0.1, x1 + 0.4, middle + 0.1)
    rect(top, L.METAL2, x1, middle - 0.2, x2, middle + 0.2)
    rect(top, L.METAL3, x2 - 0.5, middle - 0.2, x2 + 5, middle + 0.2)
    label(top, L.METAL3_LABEL, "VSS", x2 + 4, middle)
    assert messages(write(layout, tmp_path)) == ["bg_npn: ptap ring not tied to VSS"]


def test_ring_shorted_to_vdd_fails(layout, tmp_path):
    top = devices(layout)
    ring = ring_around(top)
    label(top, L.METAL1_LABEL, "VDD", ring.outer[2] - 0.3, ring.outer[3] - 0.3)
    assert messages(write(layout, tmp_path)) == ["bg_npn: ptap ring tied to VDD as well as VSS"]


# several rings

def two_rings(layout, inner, outer, inner_first):
    """Two ptap rings (or one of each tap) around the array, drawn in the order given."""
    top = devices(layout)
    extent = top.dbbox()
    order = [(inner, 1.0), (outer, 3.0)]
    if not inner_first:
        order.reverse()
    for (tap, net, contacted), margin in order:
        before = db.Region(top.shapes(layout.layer(*L.CONT)))
        ring = ring_around(top, tap=tap, net=net, margin=margin, extent=extent)
        if not contacted:
            shapes = top.shapes(layout.layer(*L.CONT))
            kept = before + (db.Region(shapes) - db.Region(box(*ring.outer)))
            shapes.clear()
            shapes.insert(kept)
    return top


@pytest.mark.parametrize("inner_first", [True, False])
@pytest.mark.parametrize(
    "inner, outer, expected",
    [
        (("p", "VSS", True), ("p", None, False), []),
        (("p", None, False), ("p", "VSS", True), []),
        (("p", "VDD", True), ("p", "VSS", True), []),
        (("n", "VDD", True), ("p", "VSS", True), []),
        (("p", "VSS", True), ("n", "VDD", True), []),
        (("p", None, False), ("p", "VDD", True), ["bg_npn: ptap ring tied to VDD instead of VSS"]),
        (("p", "VDD", True), ("p", "AVSS", True), ["bg_npn: ptap ring tied to VDD instead of VSS"]),
    ],
)
def test_two_rings_in_either_order(layout, tmp_path, inner, outer, expected, inner_first):
    two_rings(layout, inner, outer, inner_first)
    assert messages(write(layout, tmp_path)) == expected


# the array generator's own cell

@pytest.mark.parametrize("with_ring", [True, False])
def test_npn_array_cell(layout, tmp_path, monkeypatch, with_ring):
    if not with_ring:
        monkeypatch.setattr(rings, "draw_ring", lambda *args, **kwargs: None)
    npn_array.draw(layout, npn_array.plan(2))
    expected = [] if with_ring else ["bg_npn: no closed ptap ring around its devices"]
    assert messages(write(layout, tmp_path)) == expected


# errors are never a pass

def test_missing_file_is_an_error(tmp_path):
    found = check_guard_rings(tmp_path / "absent.gds", PTAP)
    assert [f.error for f in found] == [True]
    assert "no such file" in found[0].message


@pytest.mark.parametrize("header", [b"", b"\x00\x06\x00\x02"])
def test_garbled_file_is_an_error(tmp_path, header):
    path = tmp_path / "garbled.gds"
    path.write_bytes(header + random.Random(13).randbytes(4096))
    found = check_guard_rings(path, PTAP)
    assert [f.error for f in found] == [True]
    assert found[0].message.startswith(f"cannot read {path}")


def test_truncated_file_is_an_error(layout, tmp_path):
    top = devices(layout)
    ring_around(top)
    path = write(layout, tmp_path)
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    found = check_guard_rings(path, PTAP)
    assert [f.error for f in found] == [True]


def test_unknown_cell_is_an_error(layout, tmp_path):
    top = devices(layout)
    ring_around(top)
    found = check_guard_rings(write(layout, tmp_path), [Expectation("bg_res", "p", "VSS")])
    assert found == [Finding("bg_res", "no cell bg_res in the layout", error=True)]


def test_cell_without_devices_is_an_error(layout, tmp_path):
    top = layout.create_cell("bg_npn")
    draw_ring(top, (0, 0, 10, 10), "p")
    label(top, L.METAL1_LABEL, "VSS", -0.3, 5)
    found = check_guard_rings(write(layout, tmp_path), PTAP)
    assert [f.error for f in found] == [True]
    assert "no kit devices" in found[0].message


def test_expectation_parsing():
    assert Expectation.parse("bg_mirror:n:VDD") == Expectation("bg_mirror", "n", "VDD")
    for text in ("bg_npn:x:VSS", "bg_npn:p", "bg_npn::VSS", "bg_npn:p:VSS:extra"):
        with pytest.raises(ValueError):
            Expectation.parse(text)


# command line, run without the kit library loaded

@pytest.fixture
def two_cells(tmp_path):
    layout = new_layout()
    ring_around(devices(layout, "bg_npn"))
    devices(layout, "bg_res", columns=4, rows=1, device="rppd", w="1u", l="4u")
    return write(layout, tmp_path, "two.gds")


def test_command_passes(two_cells):
    result = run(two_cells, "bg_npn:p:VSS")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "bg_npn: closed ptap ring on VSS\n"


def test_command_passes_without_pcell_context(tmp_path):
    layout = new_layout()
    ring_around(devices(layout))
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    path = tmp_path / "plain.gds"
    layout.write(str(path), options)
    result = run(path, "bg_npn:p:VSS")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "bg_npn: closed ptap ring on VSS\n"


def test_command_fails_on_missing_ring(two_cells, tmp_path):
    report = tmp_path / "rules" / "rings.json"
    result = run(two_cells, "bg_npn:p:VSS", "bg_res:p:VSS", "--json", report)
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "bg_npn: closed ptap ring on VSS",
        "bg_res: no closed ptap ring around its devices",
    ]
    cells = json.loads(report.read_text())["cells"]
    assert [c["passed"] for c in cells] == [True, False]
    assert cells[1]["findings"] == ["no closed ptap ring around its devices"]


@pytest.mark.parametrize("case", ["missing", "garbled", "unknown"])
def test_command_errors(two_cells, tmp_path, case):
    path, expectation = two_cells, "bg_npn:p:VSS"
    if case == "missing":
        path = tmp_path / "absent.gds"
    elif case == "garbled":
        path = tmp_path / "garbled.gds"
        path.write_bytes(random.Random(7).randbytes(2048))
    else:
        expectation = "bg_amp:p:VSS"
    result = run(path, expectation)
    assert result.returncode == 2
    line, = result.stdout.splitlines()
    assert line.startswith(f"{expectation.split(':')[0]}: error: ")


def test_command_rejects_bad_arguments(two_cells):
    assert run(two_cells).returncode != 0
    assert run(two_cells, "bg_npn:q:VSS").returncode != 0
    assert run(two_cells, "bg_npn:p:VSS", "--contact-gap", "0").returncode != 0


def test_main_returns_nonzero_on_finding(two_cells, capsys):
    assert main([str(two_cells), "bg_res:p:VSS"]) == 1
    assert capsys.readouterr().out == "bg_res: no closed ptap ring around its devices\n"


# groups of devices, each in a ring of its own

def group_row(top, device, origin, count=2, **params):
    """A row of `count` kit devices from `origin`; returns its extent."""
    unit = pcell(top.layout(), device, **params)
    pitch = unit.dbbox().width() + 0.5
    x, y = origin
    for i in range(count):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x + i * pitch, y)))
    return unit.dbbox().moved(db.DVector(x, y)) + unit.dbbox().moved(db.DVector(x + (count - 1) * pitch, y))


def grouped(top, device, origin, tap, net, count=2, ring=True, joined=True):
    """A row of devices in a ring of `tap` labelled `net`; returns (ring, box around the row)."""
    extent = group_row(top, device, origin, count)
    drawn = None
    if ring:
        drawn = ring_around(top, tap, net, extent=extent)
        if tap == "n" and joined:
            # the devices' well box, merged with the ring's as in the MOS cells
            rect(top, L.NWELL, *drawn.hole)
    return drawn, (extent.left, extent.bottom, extent.right, extent.top)


GROUP_DEVICES = {"p": "nmosHV", "n": "pmosHV"}
GROUP_NETS = {"p": "VSS", "n": "VDD"}


def one_group(layout, tap, **options):
    top = layout.create_cell("bg_amp")
    ring, area = grouped(top, GROUP_DEVICES[tap], (0, 0), tap, GROUP_NETS[tap], **options)
    name = "inputs" if tap == "n" else "loads"
    return top, ring, Group("bg_amp", name, tap, GROUP_NETS[tap], area)


@pytest.mark.parametrize("tap", ["p", "n"])
def test_group_in_its_ring_passes(layout, tmp_path, tap):
    _, _, group = one_group(layout, tap)
    path = write(layout, tmp_path)
    assert messages(path, [group]) == []
    assert [(type(item).__name__, found) for item, found in check_each(path, [group])] == [
        ("Group", []), ("Coverage", []),
    ]


@pytest.mark.parametrize("tap", ["p", "n"])
def test_group_without_ring_fails(layout, tmp_path, tap):
    _, _, group = one_group(layout, tap, ring=False)
    ring = "ntap" if tap == "n" else "ptap"
    assert messages(write(layout, tmp_path), [group]) == [
        f"bg_amp: group {group.name}: no closed {ring} ring around its devices"
    ]


@pytest.mark.parametrize("tap", ["p", "n"])
def test_group_ring_cut_by_a_narrow_gap_fails(layout, tmp_path, tap):
    top, ring, group = one_group(layout, tap)
    x1, y1, x2, y2 = ring.sides()["right"]
    middle = (y1 + y2) / 2
    cut(top, (x1 - 0.5, middle - 0.05, x2 + 0.5, middle + 0.05), [L.ACTIV, L.METAL1, L.CONT])
    name = "ntap" if tap == "n" else "ptap"
    assert messages(write(layout, tmp_path), [group]) == [
        f"bg_amp: group {group.name}: no closed {name} ring around its devices (ring open)"
    ]


def test_group_ring_side_without_contacts_fails(layout, tmp_path):
    top, ring, group = one_group(layout, "p")
    drop_contacts(top, ring.sides()["left"])
    assert messages(write(layout, tmp_path), [group]) == [
        "bg_amp: group loads: ptap ring has no contact on its left side"
    ]


def test_ntap_group_tied_to_vss_fails(layout, tmp_path):
    top = layout.create_cell("bg_amp")
    _, area = grouped(top, "pmosHV", (0, 0), "n", "VSS")
    assert messages(write(layout, tmp_path), [Group("bg_amp", "inputs", "n", "VDD", area)]) == [
        "bg_amp: group inputs: ntap ring tied to VSS instead of VDD"
    ]


def test_pmos_well_apart_from_the_ring_well_fails(layout, tmp_path):
    top, _, group = one_group(layout, "n", joined=False)
    path = write(layout, tmp_path)
    footprints = sorted(i.dbbox(layout.layer(*L.ACTIV)) + i.dbbox(layout.layer(*L.GATPOLY)) for i in top.each_inst())
    assert messages(path, [group]) == [
        f"bg_amp: group inputs: pmosHV at ({b.center().x:.3f}, {b.center().y:.3f}) um not in the ntap ring's NWell"
        for b in footprints
    ]


def pull_ups(layout, broken):
    """Two PMOS, each in a well and ring of its own tied to its source net; ring `broken` is tied to VSS."""
    top = layout.create_cell("bg_startup")
    groups = []
    for n in (1, 2):
        net = f"mkp_{n}"
        _, area = grouped(top, "pmosHV", (12 * (n - 1), 0), "n", "VSS" if n == broken else net, count=1)
        groups.append(Group("bg_startup", f"pull-up {n}", "n", net, area))
    return top, groups


@pytest.mark.parametrize("broken", [1, 2])
@pytest.mark.parametrize("reverse", [False, True])
def test_two_groups_where_one_fails(layout, tmp_path, broken, reverse):
    _, groups = pull_ups(layout, broken)
    if reverse:
        groups.reverse()
    results = check_each(write(layout, tmp_path), groups)
    assert [item for item, _ in results[:2]] == groups
    expected = {
        "pull-up 1": [], "pull-up 2": [],
        f"pull-up {broken}": [f"bg_startup: group pull-up {broken}: ntap ring tied to VSS instead of mkp_{broken}"],
    }
    assert [[str(f) for f in found] for _, found in results] == [expected[g.name] for g in groups] + [[]]


def test_pull_up_wells_merged_into_one_fail(layout, tmp_path):
    top, groups = pull_ups(layout, broken=None)
    # an NWell strip from one device's well to the other's
    rect(top, L.NWELL, groups[0].box[2], 0, groups[1].box[0], 0.3)
    assert messages(write(layout, tmp_path), groups) == [
        "bg_startup: group pull-up 1: ntap ring's NWell also tapped on mkp_2",
        "bg_startup: group pull-up 2: ntap ring's NWell also tapped on mkp_1",
    ]


@pytest.mark.parametrize("tap, box", [("n", (30, 30, 40, 40)), ("p", None)])
def test_group_without_devices_of_its_kind_is_an_error(layout, tmp_path, tap, box):
    top, _, inputs = one_group(layout, "n")
    group = Group("bg_amp", "empty", tap, "VSS", box or inputs.box)
    found = check_guard_rings(write(layout, tmp_path), [inputs, group])
    kinds = "pmosHV" if tap == "n" else "npn13G2, rppd, nmosHV or cmim"
    corners = ", ".join(f"{v:g}" for v in group.box)
    assert [str(f) for f in found] == [
        f"bg_amp: group empty: error: no {kinds} device has its centre in the box ({corners}) um"
    ]
    assert found[0].error


def test_device_outside_every_group_fails(layout, tmp_path):
    top, _, inputs = one_group(layout, "n")
    _, area = grouped(top, "nmosHV", (0, 20), "p", "VSS")
    loads = Group("bg_amp", "loads", "p", "VSS", (area[0], area[1], area[2], 27))
    group_row(top, "nmosHV", (30, 0), count=1)
    group_row(top, "pmosHV", (1, 25), count=1)
    path = write(layout, tmp_path)
    assert messages(path, [inputs, loads]) == [
        "bg_amp: nmosHV at (30.565, 0.300) um is in no ptap group",
        "bg_amp: pmosHV at (1.540, 25.150) um is in no ntap group",
    ]

    # a group of the device's kind holds it even where that group's own ring fails
    rest = [Group("bg_amp", "rest", "p", "VSS", (20, -10, 50, 10)), Group("bg_amp", "top", "n", "VDD", (0, 24, 3, 26))]
    coverage = check_each(path, [inputs, loads, *rest])[-1]
    assert coverage[1] == []


def test_duplicate_group_names_are_refused(layout, tmp_path):
    _, _, group = one_group(layout, "p")
    with pytest.raises(ValueError):
        check_each(write(layout, tmp_path), [group, group])


def test_group_parsing():
    assert parse_expectation("bg_startup/pull-up 3:n:mkp_3@-1.5,0,4,2.25") == Group(
        "bg_startup", "pull-up 3", "n", "mkp_3", (-1.5, 0.0, 4.0, 2.25)
    )
    assert parse_expectation("bg_npn:p:VSS") == Expectation("bg_npn", "p", "VSS")
    for text in GARBLED:
        with pytest.raises(ValueError):
            parse_expectation(text)
    with pytest.raises(ValueError):
        Group("bg_amp", "loads", "p", "VSS", (0, 0, 1))


GARBLED = [
    "bg_amp/loads:p:VSS",
    "bg_amp:p:VSS@0,0,1,1",
    "bg_amp/loads:p:VSS@0,0,1",
    "bg_amp/loads:p:VSS@0,0,1,x",
    "bg_amp/loads:p:VSS@1,0,0,1",
    "bg_amp/loads:p:VSS@0,0,1,nan",
    "bg_amp/loads:q:VSS@0,0,1,1",
    "bg_amp/:p:VSS@0,0,1,1",
    "bg_amp/a/b:p:VSS@0,0,1,1",
    "bg_amp/loads:p:@0,0,1,1",
    "bg_amp/loads:p:VSS@0,0,1,1@2",
]


def test_command_checks_groups(layout, tmp_path):
    top, _, inputs = one_group(layout, "n")
    _, area = grouped(top, "nmosHV", (0, 20), "p", "VDD")
    path = write(layout, tmp_path)
    report = tmp_path / "rings.json"
    corners = ",".join(f"{v:g}" for v in area)
    inputs_corners = ",".join(f"{v:g}" for v in inputs.box)
    result = run(path, f"bg_amp/loads:p:VSS@{corners}", f"bg_amp/inputs:n:VDD@{inputs_corners}", "--json", report)
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "bg_amp: group loads: ptap ring tied to VDD instead of VSS",
        "bg_amp: group inputs: closed ntap ring on VDD",
        "bg_amp: every device in a group of its kind",
    ]
    cells = json.loads(report.read_text())["cells"]
    assert [(c.get("group"), c["passed"]) for c in cells] == [("loads", False), ("inputs", True), (None, True)]
    assert cells[0]["box"] == [float(v) for v in corners.split(",")]


@pytest.mark.parametrize("text", GARBLED)
def test_command_rejects_garbled_group(two_cells, capsys, text):
    with pytest.raises(SystemExit) as exit:
        main([str(two_cells), text])
    assert exit.value.code == 2
    assert "usage:" in capsys.readouterr().err


def test_command_rejects_garbled_group_in_a_subprocess(two_cells):
    result = run(two_cells, "bg_npn:p:VSS", "bg_amp/loads:p:VSS@0,0,1")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "usage:" in result.stderr
