from dataclasses import dataclass

from desgap.layout import layers as L
from desgap.layout.devices import rect

CONTACT = 0.16
CONTACT_SPACE = 0.20
ACTIV_ENCLOSURE = 0.07
IMPLANT_ENCLOSURE = 0.03
NWELL_ENCLOSURE = 0.31


@dataclass(frozen=True)
class Ring:
    """A drawn tap ring; `hole` and `outer` are (x1, y1, x2, y2) in um."""

    tap: str
    hole: tuple
    outer: tuple
    width: float

    def sides(self):
        x1, y1, x2, y2 = self.hole
        X1, Y1, X2, Y2 = self.outer
        return {
            "bottom": (X1, Y1, X2, y1),
            "top": (X1, y2, X2, Y2),
            "left": (X1, y1, x1, y2),
            "right": (x2, y1, X2, y2),
        }


def _contacts_along(cell, x1, y1, x2, y2):
    """A row of contacts on the centre line of a strip, the long axis picked from its shape."""
    pitch = CONTACT + CONTACT_SPACE
    margin = ACTIV_ENCLOSURE
    horizontal = (x2 - x1) >= (y2 - y1)
    start, stop = (x1, x2) if horizontal else (y1, y2)
    middle = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
    span = stop - start - 2 * margin
    count = int((span - CONTACT) // pitch) + 1
    if count < 1:
        return
    first = start + margin + (span - (CONTACT + (count - 1) * pitch)) / 2
    for i in range(count):
        a = first + i * pitch
        if horizontal:
            rect(cell, L.CONT, a, middle - CONTACT / 2, a + CONTACT, middle + CONTACT / 2)
        else:
            rect(cell, L.CONT, middle - CONTACT / 2, a, middle + CONTACT / 2, a + CONTACT)


def draw_ring(cell, hole, tap="p", width=0.6):
    """Draw a closed, contacted tap ring whose inner edge is `hole`.

    tap "p" is a substrate ring (Activ in pSD); tap "n" is an N+ ring in its own NWell.
    Metal1 covers the whole ring, so the caller ties it to the supply anywhere on it.
    """
    if tap not in ("p", "n"):
        raise ValueError(f"tap must be 'p' or 'n', not {tap!r}")
    if width < CONTACT + 2 * ACTIV_ENCLOSURE:
        raise ValueError(f"ring width {width} um is too narrow for a contact")
    x1, y1, x2, y2 = hole
    ring = Ring(tap, tuple(hole), (x1 - width, y1 - width, x2 + width, y2 + width), width)
    sides = ring.sides()

    for strip in sides.values():
        rect(cell, L.ACTIV, *strip)
        rect(cell, L.METAL1, *strip)

    # corner squares belong to the top and bottom strips, so no contact is drawn twice
    for strip in sides.values():
        _contacts_along(cell, *strip)

    X1, Y1, X2, Y2 = ring.outer
    if tap == "p":
        e = IMPLANT_ENCLOSURE
        for a, b, c, d in sides.values():
            rect(cell, L.PSD, a - e, b - e, c + e, d + e)
    else:
        e = NWELL_ENCLOSURE
        for a, b, c, d in sides.values():
            rect(cell, L.NWELL, a - e, b - e, c + e, d + e)
    return ring
