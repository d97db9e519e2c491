import sys
import tempfile

import klayout.db as db

from desgap import kit

LIBRARY = "SG13_dev"
DBU = 0.001
GRID = 0.005


def load_library():
    """Register the kit's SG13_dev PCell library with klayout.db and return it."""
    lib = db.Library.library_by_name(LIBRARY)
    if lib is not None:
        return lib
    path = kit.klayout_python()
    for entry in (path / "pycell4klayout-api" / "source" / "python", path):
        if str(entry) not in sys.path:
            sys.path.insert(0, str(entry))
    # the kit's PCell code imports pya; klayout.db offers the same classes
    sys.modules.setdefault("pya", db)

    # The library writes each PCell's preprocessed code to a file of a fixed name in the temporary
    # folder and deletes it after loading, so two processes loading it at once delete each other's
    # files. Each load therefore gets a temporary folder of its own.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="desgap-pycells-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared
    lib = db.Library.library_by_name(LIBRARY)
    if lib is None:
        raise kit.KitError(f"the kit did not register the {LIBRARY} library")
    return lib


def new_layout():
    load_library()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def pcell(layout, name, **params):
    """A variant of the kit PCell `name`; lengths are given as strings such as '1u'."""
    load_library()
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise kit.KitError(f"{LIBRARY} has no PCell {name}")
    return cell


def snap(value):
    """The nearest point of the kit's 5 nm drawing grid."""
    return round(value / GRID) * GRID


def um(value):
    return int(round(snap(value) / DBU))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def layer(layout, spec):
    return layout.layer(*spec)


def rect(cell, spec, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), spec)).insert(box(x1, y1, x2, y2))


def square(cell, spec, x, y, size):
    """A square of `size` centred on the grid point nearest (x, y), as vias need."""
    x, y = snap(x), snap(y)
    rect(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, spec, text, x, y):
    cell.shapes(layer(cell.layout(), spec)).insert(db.Text(text, db.Trans(um(x), um(y))))
