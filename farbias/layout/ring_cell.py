"""Layout of one small device inside a guard ring, which is the cell's supply port."""

import math

import klayout.db as db

from ..kit import rules
from . import guard_ring
from .draw import GRID, VIA_PAD, Canvas

# Gate strap above the Activ, measured from its top edge
STRAP_POLY = (0.10, 0.50)
STRAP_CONTACT_Y = 0.32
STRAP_METAL = (0.19, 0.45)
# Fingers under 0.3 um get a strap that still encloses each contact (Cnt.d) and its Metal1 endcap
POLY_REACH = 0.15
METAL_REACH = 0.13
# Source strap below the Activ, measured from its bottom edge
SOURCE_STRAP = (-0.50, -0.20)

# The ring keeps its space to every shape of these; a well cell's NWell is the ring's own
EXTENT_LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "Metal1", "Metal2", "Via1", "SalBlock", "EXTBlock")


def _merged(canvas, cell, name):
    region = db.Region(cell.begin_shapes_rec(canvas.layer(name))).merged()
    return sorted((polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in region.each()), key=lambda b: (b.left, b.bottom))


def _mos(canvas, params):
    pcell = {"w": f"{params.w_um:g}u", "l": f"{params.l_um:g}u", "ng": str(params.fingers)}
    cell = canvas.pcell(params.device, pcell, 0, 0)
    columns = _merged(canvas, cell, "Metal1")
    gates = _merged(canvas, cell, "GatPoly")
    activ = db.Region(cell.begin_shapes_rec(canvas.layer("Activ"))).bbox().to_dtype(canvas.layout.dbu)
    if len(columns) != params.fingers + 1 or len(gates) != params.fingers:
        raise RuntimeError(f"{params.device} PCell drew {len(columns)} columns and {len(gates)} gates")

    # Gate strap: poly joining every finger, one contact per finger
    top = activ.top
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
    gate = canvas.rect("Metal1", centres[0] - reach, top + STRAP_METAL[0], centres[-1] + reach, top + STRAP_METAL[1])

    # Sources (even columns) down to a Metal1 strap
    bottom = activ.bottom
    sources, drains = columns[0::2], columns[1::2]
    for column in sources:
        canvas.rect("Metal1", column.left, bottom + SOURCE_STRAP[0], column.right, column.bottom)
    source = canvas.rect("Metal1", sources[0].left, bottom + SOURCE_STRAP[0], sources[-1].right, bottom + SOURCE_STRAP[1])

    # Drains (odd columns) up to a Metal2 strap across the fingers
    if len(drains) == 1:
        drain = ("Metal1", drains[0])
    else:
        y = activ.center().y
        for column in drains:
            canvas.via(1, column.center().x, y)
        pad = VIA_PAD / 2
        strap = canvas.wire_h("Metal2", drains[0].center().x - pad, drains[-1].center().x + pad, y, width=2 * pad)
        drain = ("Metal2", strap)
    return {"D": drain, "G": ("Metal1", gate), "S": ("Metal1", source)}


def _rppd(canvas, params):
    cell = canvas.pcell("rppd", {"w": f"{params.w_um:g}u", "l": f"{params.l_um:g}u"}, 0, 0)
    heads = sorted(_merged(canvas, cell, "Metal1"), key=lambda b: b.bottom)
    if len(heads) != 2:
        raise RuntimeError(f"rppd PCell drew {len(heads)} heads")
    return {"P": ("Metal1", heads[1]), "N": ("Metal1", heads[0])}


def extent(canvas):
    """Bounding box of everything drawn so far on the extent layers."""
    region = db.Region()
    for name in EXTENT_LAYERS:
        region += db.Region(canvas.top.begin_shapes_rec(canvas.layer(name)))
    return region.bbox().to_dtype(canvas.layout.dbu)


def draw(params, path):
    params.check()
    canvas = Canvas(params.name)
    ports = _rppd(canvas, params) if params.device == "rppd" else _mos(canvas, params)

    device = extent(canvas)
    inner = db.DBox(
        device.left - params.space_x_um,
        device.bottom - params.space_y_um,
        device.right + params.space_x_um,
        device.top + params.space_y_um,
    )
    ring = guard_ring.draw(canvas, params.ring, guard_ring.around(inner, params.width_um), params.width_um)

    for name, (metal, box) in ports.items():
        canvas.label(metal, name, box)
    canvas.label("Metal1", params.supply(), ring.port)
    canvas.write(path)
    return canvas
