import klayout.db as db
import pytest

from desgap.layout import devices, layers as L, rings


def drawn(tap):
    layout = devices.new_layout()
    cell = layout.create_cell("ring")
    ring = rings.draw_ring(cell, (0, 0, 10, 6), tap=tap)
    return layout, cell, ring


def region(cell, spec):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*spec))).merged()


@pytest.mark.parametrize("tap, implant", [("p", L.PSD), ("n", L.NWELL)])
def test_ring_is_one_closed_loop(tap, implant):
    layout, cell, ring = drawn(tap)
    activ = region(cell, L.ACTIV)
    assert activ.count() == 1
    assert activ[0].holes() == 1
    assert activ.bbox() == devices.box(*ring.outer)
    assert region(cell, implant).covering(activ).count() == 1
    other = L.NWELL if tap == "p" else L.PSD
    assert region(cell, other).is_empty()


def test_every_side_has_contacts():
    layout, cell, ring = drawn("p")
    contacts = region(cell, L.CONT)
    for name, side in ring.sides().items():
        inside = contacts & db.Region(devices.box(*side))
        assert inside.count() >= 3, name


def test_bad_ring_refused():
    layout = devices.new_layout()
    cell = layout.create_cell("ring")
    with pytest.raises(ValueError):
        rings.draw_ring(cell, (0, 0, 5, 5), tap="x")
    with pytest.raises(ValueError):
        rings.draw_ring(cell, (0, 0, 5, 5), width=0.2)
