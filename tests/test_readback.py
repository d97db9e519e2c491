from pathlib import Path

import klayout.db as db
import pytest

from desgap.layout import devices, layers as L, readback

ROOT = Path(__file__).resolve().parents[1]

# gate heads hang below the Activ: contact 0.25 um from it, poly 0.07 um past the contact
HEAD_CONTACT = 0.25
CONTACT = 0.16
POLY_ENCLOSURE = 0.07
HEAD_METAL = 0.20
RISER = 0.26
VIA = 0.19
TRACK = 0.30
TRACK_TOP = -1.2
TRACK_PITCH = 0.6
TAP = 1.0
TAP_GAP = 3.0
NWELL_MARGIN = 0.62

BULK = {"pmos": "VDD", "nmos": "VSS"}


def boxes(cell, spec):
    return [shape.dbbox() for shape in cell.shapes(cell.layout().layer(*spec)).each()]


class Bench:
    """A test cell of MOS PCells in a row, every net on a Metal2 track under the row, tied by Metal1
    risers and Via1; PMOS sit in one NWell with an N+ tap, NMOS get a P+ tap."""

    def __init__(self):
        self.layout = devices.new_layout()
        self.cell = self.layout.create_cell("bench")
        self.tracks = {}
        self.risers = []
        self.extents = {}

    def track(self, net):
        if net not in self.tracks:
            self.tracks[net] = TRACK_TOP - TRACK_PITCH * len(self.tracks)
        return self.tracks[net]

    def mos(self, x, kind, w, l, ng, drain, gate, source):
        name = "pmosHV" if kind == "pmos" else "nmosHV"
        unit = devices.pcell(self.layout, name, w=f"{w}u", l=f"{l}u", ng=ng)
        self.cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(devices.um(x), 0)))

        # strips alternate source and drain from the left
        strips = sorted(boxes(unit, L.METAL1), key=lambda b: b.left)
        for i, strip in enumerate(strips):
            self.risers.append((drain if i % 2 else source, x + strip.center().x, strip.bottom + 0.1))

        # gate heads
        for poly in sorted(boxes(unit, L.GATPOLY), key=lambda b: b.left):
            middle = x + poly.center().x
            contact_top = -HEAD_CONTACT
            contact_bottom = contact_top - CONTACT
            devices.rect(self.cell, L.GATPOLY, x + poly.left, 0, x + poly.right, contact_bottom - POLY_ENCLOSURE)
            devices.rect(self.cell, L.CONT, middle - CONTACT / 2, contact_bottom, middle + CONTACT / 2, contact_top)
            devices.rect(self.cell, L.METAL1, middle - HEAD_METAL, contact_bottom - 0.05,
                         middle + HEAD_METAL, contact_top + 0.05)
            self.risers.append((gate, middle, contact_top))

        box = unit.dbbox().moved(x, 0)
        self.extents[kind] = box if kind not in self.extents else self.extents[kind] + box

    def finish(self):
        # taps left of each kind's devices, the PMOS ones in an NWell over the whole group
        for kind, extent in self.extents.items():
            x = extent.left - TAP_GAP
            devices.rect(self.cell, L.ACTIV, x, 0, x + TAP, TAP)
            devices.square(self.cell, L.CONT, x + TAP / 2, TAP / 2, CONTACT)
            devices.rect(self.cell, L.METAL1, x, 0, x + TAP, TAP)
            self.risers.append((BULK[kind], x + TAP / 2, TAP / 2))
            if kind == "pmos":
                devices.rect(self.cell, L.NWELL, x - NWELL_MARGIN, extent.bottom, extent.right, extent.top)
            else:
                devices.rect(self.cell, L.PSD, x - 0.1, -0.1, x + TAP + 0.1, TAP + 0.1)

        for net, x, top in self.risers:
            y = self.track(net)
            devices.rect(self.cell, L.METAL1, x - RISER / 2, top, x + RISER / 2, y - TRACK / 2)
            devices.square(self.cell, L.VIA1, x, y, VIA)
        left = min(x for _, x, _ in self.risers) - 1
        right = max(x for _, x, _ in self.risers) + 1
        for net, y in self.tracks.items():
            devices.rect(self.cell, L.METAL2, left, y - TRACK / 2, right, y + TRACK / 2)
            devices.label(self.cell, L.METAL2_LABEL, net, left + 0.2, y)
        return self.cell


def read(bench):
    return readback.read_cell(bench.finish())


def schematic(tmp_path, *lines, name="cell"):
    path = tmp_path / "schematic.spice"
    path.write_text("\n".join([f".subckt {name} VDD VSS", *lines, f".ends {name}"]) + "\n")
    return readback.read_subcircuit(path, name)


def on(found, net):
    return [d for d in found if net in (d.drain, d.source)]


@pytest.mark.parametrize("order", [("x", "y"), ("y", "x")])
def test_unequal_devices_read_back_apart(tmp_path, order):
    widths = {"x": 4, "y": 6}
    bench = Bench()
    for i, net in enumerate(order):
        bench.mos(10 * i, "pmos", widths[net], 1, 1, net, "pg", "VDD")
    found = read(bench)

    assert len(found) == 2
    for net in order:
        (device,) = on(found, net)
        assert device.kind == "pmos"
        assert device.w == pytest.approx(widths[net])
        assert device.l == pytest.approx(1)
        assert (device.gate, device.bulk) == ("pg", "VDD")
        assert {device.drain, device.source} == {net, "VDD"}
    first, second = (on(found, net)[0] for net in order)
    assert first.centre[0] == pytest.approx(0.84)
    assert second.centre[0] == pytest.approx(10.84)

    right = schematic(tmp_path, "XMA x pg VDD VDD sg13_hv_pmos w=4u l=1u ng=1",
                      "XMB y pg VDD VDD sg13_hv_pmos w=6u l=1u ng=1")
    assert readback.compare(found, right).differences() == []
    swapped = schematic(tmp_path, "XMA x pg VDD VDD sg13_hv_pmos w=6u l=1u ng=1",
                        "XMB y pg VDD VDD sg13_hv_pmos w=4u l=1u ng=1")
    found_differences = readback.compare(found, swapped).differences()
    assert len(found_differences) == 2
    assert all(" W " in line for line in found_differences)


def test_nmos_reads_its_substrate_tap(tmp_path):
    bench = Bench()
    bench.mos(0, "pmos", 2, 1, 1, "d5", "pg", "VDD")
    bench.mos(10, "nmos", 6, 2, 3, "d5", "d5", "VSS")
    found = read(bench)

    nmos = [d for d in found if d.kind == "nmos"]
    assert len(nmos) == 3
    assert {(d.gate, d.bulk, d.w, d.l) for d in nmos} == {("d5", "VSS", 2.0, 2.0)}
    assert [d.centre for d in nmos] == [pytest.approx((10 + x, 1.0)) for x in (1.34, 3.72, 6.1)]

    instances = schematic(tmp_path, "XMM d5 pg VDD VDD sg13_hv_pmos w=2u l=1u ng=1",
                          "XMS5 d5 d5 VSS VSS sg13_hv_nmos w=6u l=2u ng=3")
    comparison = readback.compare(found, instances)
    assert comparison.differences() == []
    readback.check(comparison)


def test_parallel_pair_merges_into_one_device(tmp_path):
    bench = Bench()
    bench.mos(0, "pmos", 4, 1, 1, "tail", "pg", "VDD")
    bench.mos(6, "pmos", 4, 1, 1, "VDD", "pg", "tail")
    found = read(bench)

    instances = schematic(tmp_path, "XMT tail pg VDD VDD sg13_hv_pmos w=8u l=1u ng=2")
    comparison = readback.compare(found, instances)
    assert comparison.differences() == []
    (match,) = comparison.matches
    assert match.instances == ["MT"]
    assert (match.drawn_w, match.drawn_l, match.fingers) == (pytest.approx(8), (1.0,), 2)
    assert (match.w, match.l, match.ng) == (pytest.approx(8), (1.0,), 2)

    # schematic units on the same nets merge the same way
    units = schematic(tmp_path, "XMT_1 tail pg VDD VDD sg13_hv_pmos w=4u l=1u ng=1",
                      "XMT_2 tail pg VDD VDD sg13_hv_pmos w=4u l=1u ng=1")
    assert readback.compare(found, units).differences() == []


def pair():
    bench = Bench()
    bench.mos(0, "pmos", 8, 1, 2, "x", "pg", "VDD")
    bench.mos(8, "pmos", 4, 1, 1, "y", "pg", "VDD")
    return read(bench)


def differences(tmp_path, *lines):
    return readback.compare(pair(), schematic(tmp_path, *lines)).differences()


def test_right_pair_passes(tmp_path):
    assert differences(tmp_path, "XMA x pg VDD VDD sg13_hv_pmos w=8u l=1u ng=2",
                       "XMB y pg VDD VDD sg13_hv_pmos w=4u l=1u ng=1") == []


def test_wrong_length_reported(tmp_path):
    found = differences(tmp_path, "XMA x pg VDD VDD sg13_hv_pmos w=8u l=2u ng=2",
                        "XMB y pg VDD VDD sg13_hv_pmos w=4u l=1u ng=1")
    assert len(found) == 1
    assert found[0].startswith("MA ") and "L 1 um drawn, 2 um in the schematic" in found[0]


def test_wrong_finger_count_reported(tmp_path):
    found = differences(tmp_path, "XMA x pg VDD VDD sg13_hv_pmos w=8u l=1u ng=1",
                        "XMB y pg VDD VDD sg13_hv_pmos w=4u l=1u ng=1")
    assert len(found) == 1
    assert "2 fingers drawn, 1 in the schematic" in found[0]


@pytest.mark.parametrize("width, passes", [(4.019, True), (4.021, False), (3.981, True), (3.979, False)])
def test_width_limit(tmp_path, width, passes):
    found = differences(tmp_path, "XMA x pg VDD VDD sg13_hv_pmos w=8u l=1u ng=2",
                        f"XMB y pg VDD VDD sg13_hv_pmos w={width}u l=1u ng=1")
    assert (found == []) == passes


def test_missing_and_extra_devices_reported(tmp_path):
    comparison = readback.compare(pair(), schematic(
        tmp_path,
        "XMA x pg VDD VDD sg13_hv_pmos w=8u l=1u ng=2",
        "XMC vref pg VDD VDD sg13_hv_pmos w=4u l=1u ng=1",
    ))
    assert [match.instances for match in comparison.missing()] == [["MC"]]
    assert list(comparison.extra) == [("pmos", "VDD", "y", "pg", "VDD")]
    with pytest.raises(readback.ReadbackError) as error:
        readback.check(comparison, "bg_mirror")
    message = str(error.value)
    assert message.startswith("bg_mirror does not match")
    assert "MC (pmos VDD/vref gate pg bulk VDD): no layout device" in message
    assert "layout pmos VDD/y gate pg bulk VDD: 1 fingers, W 4 um, no schematic instance" in message


def test_every_difference_listed(tmp_path):
    comparison = readback.compare(pair(), schematic(
        tmp_path,
        "XMA x pg VDD VDD sg13_hv_pmos w=9u l=2u ng=3",
        "XMB y pg VDD VDD sg13_hv_pmos w=4u l=1u ng=1",
        "XMC vref pg VDD VDD sg13_hv_pmos w=4u l=1u ng=1",
    ))
    with pytest.raises(readback.ReadbackError) as error:
        readback.check(comparison)
    lines = str(error.value).splitlines()[1:]
    assert len(lines) == 4
    assert sum(" W " in line for line in lines) == 1
    assert sum(" L " in line for line in lines) == 1
    assert sum("fingers drawn" in line for line in lines) == 1
    assert sum("no layout device" in line for line in lines) == 1


def test_shorted_dummy_left_out(tmp_path):
    bench = Bench()
    bench.mos(0, "pmos", 4, 1, 1, "VDD", "VDD", "VDD")
    bench.mos(6, "pmos", 4, 1, 1, "x", "pg", "VDD")
    found = read(bench)
    comparison = readback.compare(found, schematic(tmp_path, "XMA x pg VDD VDD sg13_hv_pmos w=4u l=1u ng=1"))
    assert comparison.differences() == []
    assert len(comparison.dummies) == 1


def test_label_on_unconnected_metal_refused():
    bench = Bench()
    bench.mos(0, "pmos", 4, 1, 1, "x", "pg", "VDD")
    cell = bench.finish()
    devices.rect(cell, L.METAL1, 30, 0, 31, 1)
    devices.label(cell, L.METAL1_LABEL, "x", 30.5, 0.5)
    with pytest.raises(readback.ReadbackError, match="unconnected metal: x"):
        readback.read_cell(cell)


def row(order, pitch=5.0):
    bench = Bench()
    for i, name in enumerate(order):
        net = name.lower()
        bench.mos(pitch * i, "pmos", 4, 1, 1, net, "pg", "VDD")
    return read(bench)


def test_common_centroid_row_has_no_offset():
    points = readback.centroids(row("ABBA"), ["a", "b"], gate="pg")
    # gate centres at x = 0.84, 5.84, 10.84, 15.84 and y = 2
    assert points["a"] == pytest.approx(((0.84 + 15.84) / 2, 2.0), abs=0.01)
    assert points["b"] == pytest.approx(((5.84 + 10.84) / 2, 2.0), abs=0.01)
    assert readback.largest_offset(points) == pytest.approx(0.0, abs=0.01)


def test_interdigitated_pairs_offset_by_two_pitches():
    points = readback.centroids(row("AABB"), ["a", "b"])
    assert points["a"] == pytest.approx(((0.84 + 5.84) / 2, 2.0), abs=0.01)
    assert points["b"] == pytest.approx(((10.84 + 15.84) / 2, 2.0), abs=0.01)
    assert readback.largest_offset(points, ["a", "b"]) == pytest.approx(10.0, abs=0.01)


def test_centroid_weighs_width():
    bench = Bench()
    bench.mos(0, "pmos", 2, 1, 1, "a", "pg", "VDD")
    bench.mos(10, "pmos", 6, 1, 1, "a", "pg", "VDD")
    points = readback.centroids(read(bench), ["a"])
    # gate centres (0.84, 1) of W 2 and (10.84, 3) of W 6
    assert points["a"] == pytest.approx(((2 * 0.84 + 6 * 10.84) / 8, (2 * 1 + 6 * 3) / 8), abs=0.01)


@pytest.mark.parametrize("names", [["a", "b", "c"], ["c", "b", "a"], ["b", "c", "a"]])
def test_largest_offset_any_order(names):
    points = {"a": (0.0, 0.0), "b": (3.0, 4.0), "c": (1.0, 1.0)}
    assert readback.largest_offset(points, names) == pytest.approx(5.0)


def test_centroid_of_absent_group_refused():
    with pytest.raises(readback.ReadbackError, match="no MOS finger on net c"):
        readback.centroids(row("AB"), ["a", "c"])
    with pytest.raises(readback.ReadbackError, match="gate x"):
        readback.centroids(row("AB"), ["a"], gate="x")
    with pytest.raises(readback.ReadbackError):
        readback.largest_offset({"a": (0, 0)})
    with pytest.raises(readback.ReadbackError):
        readback.largest_offset({"a": (0, 0), "b": (1, 1)}, ["a", "z"])


def test_labels_inside_a_subcell_name_the_nets():
    bench = Bench()
    bench.mos(0, "pmos", 4, 1, 1, "x", "pg", "VDD")
    child = bench.finish()
    parent = bench.layout.create_cell("parent")
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(devices.um(20), devices.um(5))))
    (device,) = readback.read_cell(parent)
    assert ({device.drain, device.source}, device.gate, device.bulk) == ({"x", "VDD"}, "pg", "VDD")
    assert device.centre == pytest.approx((20.84, 7.0))

    # a second copy beside it has its own, unconnected nets under the same labels
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(devices.um(60), devices.um(5))))
    with pytest.raises(readback.ReadbackError, match="unconnected metal: VDD, pg, x"):
        readback.read_cell(parent)


def test_resistor_body_joins_no_nets():
    bench = Bench()
    bench.mos(0, "pmos", 4, 1, 1, "x", "pg", "VDD")
    resistor = devices.pcell(bench.layout, "rppd", w="1u", l="4u")
    bench.cell.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Trans.R90, devices.um(15), 0)))
    bench.risers += [("x", 15 + 0.28, 0.5), ("VDD", 15 - 4.28, 0.5)]
    # GatPoly drawn over the body as well, which the PCell leaves to PolyRes alone
    devices.rect(bench.cell, L.GATPOLY, 11, 0, 15, 1)
    (device,) = read(bench)
    assert {device.drain, device.source} == {"x", "VDD"}


def test_gate_outside_both_classes_refused():
    bench = Bench()
    bench.mos(0, "pmos", 4, 1, 1, "x", "pg", "VDD")
    cell = bench.finish()
    devices.rect(cell, L.ACTIV, 30, 0, 32, 2)
    devices.rect(cell, L.GATPOLY, 30.5, -0.2, 31, 2.2)
    with pytest.raises(readback.ReadbackError, match=r"no HV PMOS or NMOS at \(30.75, 1\)"):
        readback.read_cell(cell)


def test_gds_round_trip(tmp_path):
    bench = Bench()
    bench.mos(0, "pmos", 4, 1, 1, "x", "pg", "VDD")
    cell = bench.finish()
    path = tmp_path / "bench.gds"
    bench.layout.write(str(path))
    assert readback.read_gds(path, "bench") == readback.read_cell(cell)


def test_missing_cell_or_file_fails(tmp_path):
    bench = Bench()
    bench.mos(0, "pmos", 4, 1, 1, "x", "pg", "VDD")
    bench.finish()
    path = tmp_path / "bench.gds"
    bench.layout.write(str(path))
    with pytest.raises(readback.ReadbackError, match="no cell bg_mirror"):
        readback.read_gds(path, "bg_mirror")
    with pytest.raises(readback.ReadbackError, match="no such layout file"):
        readback.read_gds(tmp_path / "none.gds", "bench")


def test_subcircuit_read_with_skipped_cards(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(
        "* comment\n"
        ".subckt other a b\n"
        "XQ a b b b sg13_hv_nmos w=1u l=1u ng=1\n"
        ".ends other\n"
        ".SUBCKT bg_amp VDD VSS\n"
        "XMN1_2 mn1_1 d1 VSS VSS sg13_hv_nmos w=24.65u l=10u ng=3\n"
        "XMA_1 x pg VDD VDD sg13_hv_pmos\n"
        "+ w=4770n l=1e-5 ng=1\n"
        "XCC o1 VSS cap_cmim w=150.6u l=150.6u\n"
        "XR1_1 r1a r1_1_1 VSS rppd w=1u l=14.25u\n"
        ".ends bg_amp\n"
    )
    found = readback.read_subcircuit(path, "bg_amp")
    assert [i.name for i in found] == ["MN1_2", "MA_1"]
    first, second = found
    assert (first.kind, first.drain, first.gate, first.source, first.bulk) == ("nmos", "mn1_1", "d1", "VSS", "VSS")
    assert (first.w, first.l, first.ng) == (pytest.approx(24.65), pytest.approx(10), 3)
    assert (second.kind, second.w, second.l, second.ng) == ("pmos", pytest.approx(4.77), pytest.approx(10), 1)


@pytest.mark.parametrize("cell", ["bg_mirror", "bg_amp", "bg_startup"])
def test_block_netlist_cells_read(cell):
    found = readback.read_subcircuit(ROOT / "netlist" / "bandgap.spice", cell)
    assert found
    assert {i.kind for i in found} <= {"pmos", "nmos"}
    assert all(i.w > 0 and i.l > 0 and i.ng >= 1 for i in found)


GARBLED = {
    "no ends": [".subckt cell VDD", "XM1 a b VDD VDD sg13_hv_pmos w=1u l=1u ng=1"],
    "other ends": [".subckt cell VDD", "XM1 a b VDD VDD sg13_hv_pmos w=1u l=1u ng=1", ".ends bg_amp"],
    "three nets": [".subckt cell VDD", "XM1 a b VDD sg13_hv_pmos w=1u l=1u ng=1", ".ends cell"],
    "unknown model": [".subckt cell VDD", "XM1 a b VDD VDD sg13_lv_pmos w=1u l=1u", ".ends cell"],
    "bad width": [".subckt cell VDD", "XM1 a b VDD VDD sg13_hv_pmos w=1x l=1u ng=1", ".ends cell"],
    "no length": [".subckt cell VDD", "XM1 a b VDD VDD sg13_hv_pmos w=1u ng=1", ".ends cell"],
    "fractional fingers": [".subckt cell VDD", "XM1 a b VDD VDD sg13_hv_pmos w=1u l=1u ng=1.5", ".ends cell"],
    "unknown parameter": [".subckt cell VDD", "XM1 a b VDD VDD sg13_hv_pmos w=1u l=1u nf=2", ".ends cell"],
    "bare device line": [".subckt cell VDD", "M1 a b VDD VDD sg13_hv_pmos w=1u l=1u", ".ends cell"],
    "no MOS": [".subckt cell VDD", "XC a VDD cap_cmim w=8u l=8u", ".ends cell"],
    "no subcircuit": [".subckt other VDD", "XM1 a b VDD VDD sg13_hv_pmos w=1u l=1u ng=1", ".ends other"],
    "stray continuation": ["+ w=1u", ".subckt cell VDD", ".ends cell"],
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_subcircuit_fails(tmp_path, case):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join(GARBLED[case]) + "\n")
    with pytest.raises(readback.ReadbackError):
        readback.read_subcircuit(path, "cell")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(readback.ReadbackError, match="no such netlist file"):
        readback.read_subcircuit(tmp_path / "none.spice", "cell")
