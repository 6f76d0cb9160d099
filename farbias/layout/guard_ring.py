"""Guard rings: a ptap ring on the substrate, or an NWell closed by an ntap ring."""

from dataclasses import dataclass

import klayout.db as db

from ..kit import rules
from .draw import snap

KINDS = ("substrate", "well")
WIDTH = 1.0
CONTACT_PITCH = 0.4
# Metal1 stays inside the ring's Activ so that it never meets wiring the ring encloses
METAL_INSET = 0.08


class RingError(ValueError):
    pass


@dataclass(frozen=True)
class Ring:
    kind: str
    outer: db.DBox
    inner: db.DBox
    port: db.DBox


def minimum_width():
    """Narrowest ring that holds one line of contacts with its Activ and Metal1 enclosures."""
    kit = rules()
    enclosure = max(kit["Cnt_c"], kit["M1_c1"] + METAL_INSET)
    return round(kit["Cnt_a"] + 2 * enclosure, 3)


def minimum_space(kind):
    """Least space from a device's drawn extent (NWell left out) to the ring's inner Activ edge."""
    kit = rules()
    if kind == "substrate":
        # The ring's pSD must keep pSD.b to the pSD of an rppd, and pSD.d to n+ Activ
        return round(max(kit["pSD_b"], kit["pSD_d"]) + kit["pSD_c1"], 3)
    if kind == "well":
        return round(kit["Act_b"], 3)
    raise RingError(f"unknown ring kind {kind!r}, use one of {', '.join(KINDS)}")


def around(inner, width):
    """Outer edge of a ring of the given width whose inner Activ edge is the box."""
    return db.DBox(inner.left - width, inner.bottom - width, inner.right + width, inner.top + width)


def draw(canvas, kind, outer, width=WIDTH):
    """Draw a closed ring whose outer Activ edge is the box, and return its edges and a port side."""
    if kind not in KINDS:
        raise RingError(f"unknown ring kind {kind!r}, use one of {', '.join(KINDS)}")
    kit = rules()
    if CONTACT_PITCH - kit["Cnt_a"] < kit["Cnt_b"]:
        raise RingError(f"contact pitch {CONTACT_PITCH} um leaves less than the kit's {kit['Cnt_b']} um space")
    if width < minimum_width() - 1e-9:
        raise RingError(f"ring width {width} um is under the minimum {minimum_width()} um")
    x1, y1, x2, y2 = (snap(v) for v in (outer.left, outer.bottom, outer.right, outer.top))
    width = snap(width)
    if x2 - x1 <= 2 * width or y2 - y1 <= 2 * width:
        raise RingError(f"a ring of {x2 - x1} by {y2 - y1} um has no room inside a {width} um wall")

    dbu = canvas.layout.dbu
    outer = db.DBox(x1, y1, x2, y2)
    inner = db.DBox(x1 + width, y1 + width, x2 - width, y2 - width)
    ring = db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))
    canvas.top.shapes(canvas.layer("Activ")).insert(ring)
    canvas.top.shapes(canvas.layer("Metal1")).insert(ring.sized(-round(METAL_INSET / dbu)))

    # Implant or well: pSD over a ptap ring, a plain NWell under an ntap ring and all it encloses
    if kind == "substrate":
        canvas.top.shapes(canvas.layer("pSD")).insert(ring.sized(round(kit["pSD_c1"] / dbu)))
    else:
        well = kit["NW_e"]
        canvas.rect("NWell", x1 - well, y1 - well, x2 + well, y2 + well)

    # Contacts on the centre line, the corner squares only from the horizontal sides
    centre = width / 2
    for y in (y1 + centre, y2 - centre):
        _contact_line(canvas, x1 + centre, x2 - centre, y, horizontal=True)
    for x in (x1 + centre, x2 - centre):
        _contact_line(canvas, y1 + width + CONTACT_PITCH, y2 - width - CONTACT_PITCH, x, horizontal=False)

    port = db.DBox(x1 + METAL_INSET, y1 + width, x1 + width - METAL_INSET, y2 - width)
    return Ring(kind, outer, inner, port)


def _contact_line(canvas, start, stop, across, horizontal):
    if stop < start:
        return
    half = rules()["Cnt_a"] / 2
    count = int((stop - start) / CONTACT_PITCH) + 1
    first = start + ((stop - start) - (count - 1) * CONTACT_PITCH) / 2
    for index in range(count):
        along = snap(first + index * CONTACT_PITCH)
        x, y = (along, across) if horizontal else (across, along)
        canvas.rect("Cont", x - half, y - half, x + half, y + half)
