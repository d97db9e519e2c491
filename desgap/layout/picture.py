from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from desgap import kit

WIDTH = 900
BACKGROUND = 0xFFFFFF

# A cell much taller or flatter than the frame is drawn smaller inside it, with white beside it, so
# that a long strip neither turns into a picture of thousands of pixels nor into a thin line.
PROPORTIONS = (0.25, 1.5)


class PictureError(RuntimeError):
    pass


def layer_properties():
    """The kit's layer properties file, or None where the kit has none and KLayout's own palette is used."""
    try:
        path = kit.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    except kit.KitError:
        return None
    return path if path.is_file() else None


def _cell(layout, gds, name):
    cell = layout.cell(name)
    if cell is None:
        found = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise PictureError(f"{gds}: no cell {name} (top cells: {found})")
    box = cell.bbox()
    if box.empty():
        raise PictureError(f"{gds}: cell {name} is empty at every level of its hierarchy")
    if box.width() == 0 or box.height() == 0:
        raise PictureError(f"{gds}: cell {name} covers no area, only a line or a point")
    return cell


def _read(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"{gds}: no such GDS; run `desgap layout` first")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds}: not a layout KLayout reads ({error})") from None
    return layout


def size(gds, name):
    """The width and height in um of the cell's bounding box over all its levels."""
    layout = _read(gds)
    box = _cell(layout, gds, name).dbbox()
    return box.width(), box.height()


def frame(width, height, pixels=WIDTH):
    """The picture's width and height in pixels for a cell of `width` by `height`."""
    shortest, tallest = PROPORTIONS
    ratio = min(max(height / width, shortest), tallest)
    return pixels, round(pixels * ratio)


def render(gds, name, out, pixels=WIDTH, properties=None):
    """Draw cell `name` of `gds` with all its levels, zoomed to fit, as a PNG `pixels` wide at `out`."""
    width, height = size(gds, name)
    columns, rows = frame(width, height, pixels)

    view = lay.LayoutView()
    view.set_config("background-color", f"#{BACKGROUND:06x}")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    properties = properties or layer_properties()
    if properties:
        view.load_layer_props(str(properties), index, True)
    else:
        view.add_missing_layers()
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(name).cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    image = view.get_pixels_with_options(columns, rows, 0, 1, 0, db.DBox())

    # a picture in the background colour alone means no layer was drawn, which is never a cell's picture
    blank = lay.PixelBuffer(columns, rows)
    blank.fill(0xFF000000 | BACKGROUND)
    if image == blank:
        scheme = properties or "KLayout's default layers"
        raise PictureError(f"{gds}: cell {name} drew nothing with {scheme}")

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    image.write_png(str(out))
    return out
