"""Straps that join the fingers of an SG13_dev MOS PCell, which draws none of its own."""

import math
from dataclasses import dataclass

import klayout.db as db

from ..kit import rules
from .draw import GRID

# Gate strap above the Activ, measured from its top edge
STRAP_POLY = (0.10, 0.50)
STRAP_CONTACT_Y = 0.32
STRAP_METAL = (0.19, 0.45)
# Fingers under 0.3 um get a strap that still encloses each contact (Cnt.d) and its Metal1 endcap
POLY_REACH = 0.15
METAL_REACH = 0.13
# Source strap below the Activ, measured from its bottom edge
SOURCE_STRAP = (-0.50, -0.20)


@dataclass(frozen=True)
class Fingers:
    """Activ, S/D columns (Metal1) and gates of one PCell, in um where it is placed."""

    activ: db.DBox
    columns: tuple
    gates: tuple

    def moved(self, dx, dy):
        shift = db.DVector(dx, dy)
        return Fingers(
            self.activ.moved(shift),
            tuple(box.moved(shift) for box in self.columns),
            tuple(box.moved(shift) for box in self.gates),
        )

    @property
    def sources(self):
        return self.columns[0::2]

    @property
    def drains(self):
        return self.columns[1::2]


def merged(canvas, cell, name):
    region = db.Region(cell.begin_shapes_rec(canvas.layer(name))).merged()
    return sorted((polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in region.each()), key=lambda b: (b.left, b.bottom))


def read(canvas, cell, fingers):
    """The fingers of a placed PCell, at its origin."""
    columns = merged(canvas, cell, "Metal1")
    gates = merged(canvas, cell, "GatPoly")
    activ = db.Region(cell.begin_shapes_rec(canvas.layer("Activ"))).bbox().to_dtype(canvas.layout.dbu)
    if len(columns) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{cell.name} PCell drew {len(columns)} columns and {len(gates)} gates for {fingers} fingers")
    return Fingers(activ, tuple(columns), tuple(gates))


def gate_strap(canvas, fingers):
    """Poly across every gate above the Activ, a contact on each, and a Metal1 strap; returns the Metal1."""
    top = fingers.activ.top
    gates = fingers.gates
    centres = [gate.center().x for gate in gates]
    left = min(gates[0].left, centres[0] - POLY_REACH)
    right = max(gates[-1].right, centres[-1] + POLY_REACH)
    canvas.rect("GatPoly", left, top + STRAP_POLY[0], right, top + STRAP_POLY[1])
    half = rules()["Cnt_a"] / 2
    for x in centres:
        y = top + STRAP_CONTACT_Y
        canvas.rect("Cont", x - half, y - half, x + half, y + half)

    # One finger alone would leave the strap under the Metal1 minimum area (M1.d)
    height = STRAP_METAL[1] - STRAP_METAL[0]
    needed = (rules()["M1_d"] / height - (centres[-1] - centres[0])) / 2
    reach = max(METAL_REACH, math.ceil(needed / GRID - 1e-6) * GRID)
    return canvas.rect("Metal1", centres[0] - reach, top + STRAP_METAL[0], centres[-1] + reach, top + STRAP_METAL[1])


def source_strap(canvas, fingers, left=None, right=None):
    """Source columns down to a Metal1 strap below the Activ, from left to right (the outer sources by default)."""
    bottom = fingers.activ.bottom
    sources = fingers.sources
    for column in sources:
        canvas.rect("Metal1", column.left, bottom + SOURCE_STRAP[0], column.right, column.bottom)
    x1 = sources[0].left if left is None else left
    x2 = sources[-1].right if right is None else right
    return canvas.rect("Metal1", x1, bottom + SOURCE_STRAP[0], x2, bottom + SOURCE_STRAP[1])
