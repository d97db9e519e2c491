import klayout.db as db
import klayout.lay as lay
import pytest

from desgap.layout import picture

HIDDEN = """<?xml version="1.0" encoding="utf-8"?>
<layer-properties>
 <properties>
  <visible>false</visible>
  <source>8/0@1</source>
 </properties>
</layer-properties>
"""

SOLID = """<?xml version="1.0" encoding="utf-8"?>
<layer-properties>
 <properties>
  <frame-color>#ff0000</frame-color>
  <fill-color>#ff0000</fill-color>
  <dither-pattern>I0</dither-pattern>
  <visible>true</visible>
  <source>8/0@1</source>
 </properties>
</layer-properties>
"""


def write_gds(path, width=40.0, height=20.0, empty=False):
    """A top cell whose only shapes lie two levels down, as a Metal1 frame around an Activ box."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, middle, bottom = (layout.create_cell(name) for name in ("top", "middle", "bottom"))
    if not empty:
        bottom.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
        bottom.shapes(layout.layer(1, 0)).insert(db.DBox(width / 4, height / 4, width * 3 / 4, height * 3 / 4))
    middle.insert(db.DCellInstArray(bottom.cell_index(), db.DTrans(db.DVector(1, 1))))
    top.insert(db.DCellInstArray(middle.cell_index(), db.DTrans(db.DVector(2, 2))))
    layout.write(str(path))
    return path


def read_png(path):
    return lay.PixelBuffer.read_png(str(path))


def test_renders_the_lowest_level_at_the_asked_width(tmp_path):
    out = picture.render(write_gds(tmp_path / "small.gds"), "top", tmp_path / "pictures" / "top.png", pixels=300)
    image = read_png(out)
    assert (image.width(), image.height()) == (300, 150)

    # every pixel the colour of the first would be a picture of nothing
    same = lay.PixelBuffer(image.width(), image.height())
    same.fill(image.pixel(0, 0))
    assert image != same


def test_shapes_two_levels_down_are_drawn(tmp_path):
    # the Metal1 frame in solid red, left of the Activ box in the middle
    (tmp_path / "solid.lyp").write_text(SOLID)
    out = picture.render(write_gds(tmp_path / "small.gds"), "top", tmp_path / "top.png", pixels=300,
                         properties=tmp_path / "solid.lyp")
    image = read_png(out)
    assert image.pixel(45, 75) & 0xFFFFFF == 0xFF0000


def test_renders_with_default_layers_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert picture.layer_properties() is None
    out = picture.render(write_gds(tmp_path / "small.gds"), "top", tmp_path / "top.png", pixels=200)
    assert read_png(out).width() == 200


def test_size_is_the_box_over_all_levels(tmp_path):
    assert picture.size(write_gds(tmp_path / "small.gds", 40.0, 20.0), "top") == pytest.approx((40.0, 20.0))


@pytest.mark.parametrize("width, height, rows", [(100.0, 50.0, 450), (100.0, 150.0, 1350), (100.0, 151.0, 1350),
                                                  (100.0, 25.0, 225), (100.0, 24.0, 225)])
def test_frame_follows_the_cell_within_its_proportions(width, height, rows):
    assert picture.frame(width, height, 900) == (900, rows)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(picture.PictureError, match="no such GDS"):
        picture.render(tmp_path / "absent.gds", "top", tmp_path / "top.png")
    assert not (tmp_path / "top.png").exists()


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "garbled.gds").write_text("not a stream file\n")
    with pytest.raises(picture.PictureError, match="not a layout"):
        picture.render(tmp_path / "garbled.gds", "top", tmp_path / "top.png")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(picture.PictureError, match="no cell bg_amp"):
        picture.render(write_gds(tmp_path / "small.gds"), "bg_amp", tmp_path / "top.png")
    assert not (tmp_path / "top.png").exists()


def test_empty_cell_fails(tmp_path):
    with pytest.raises(picture.PictureError, match="top is empty"):
        picture.render(write_gds(tmp_path / "empty.gds", empty=True), "top", tmp_path / "top.png")
    assert not (tmp_path / "top.png").exists()


def test_cell_of_a_label_alone_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(8, 25)).insert(db.DText("VREF", db.DTrans(db.DVector(3, 4))))
    layout.write(str(tmp_path / "label.gds"))
    with pytest.raises(picture.PictureError, match="covers no area"):
        picture.render(tmp_path / "label.gds", "top", tmp_path / "top.png")
    assert not (tmp_path / "top.png").exists()


def test_cell_on_hidden_layers_only_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 10, 10))
    layout.write(str(tmp_path / "metal.gds"))
    (tmp_path / "hidden.lyp").write_text(HIDDEN)
    with pytest.raises(picture.PictureError, match="drew nothing"):
        picture.render(tmp_path / "metal.gds", "top", tmp_path / "top.png", properties=tmp_path / "hidden.lyp")
    assert not (tmp_path / "top.png").exists()
