"""Layout of one small device inside a guard ring, which is the cell's supply port."""

import klayout.db as db

from . import guard_ring, mos_strap
from .draw import VIA_PAD, Canvas

# The ring keeps its space to every shape of these; a well cell's NWell is the ring's own
EXTENT_LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "Metal1", "Metal2", "Via1", "SalBlock", "EXTBlock")


def _mos(canvas, params):
    pcell = {"w": f"{params.w_um:g}u", "l": f"{params.l_um:g}u", "ng": str(params.fingers)}
    cell = canvas.pcell(params.device, pcell, 0, 0)
    fingers = mos_strap.read(canvas, cell, params.fingers)
    gate = mos_strap.gate_strap(canvas, fingers)
    source = mos_strap.source_strap(canvas, fingers)

    # Drains up to a Metal2 strap across the fingers
    drains = fingers.drains
    if len(drains) == 1:
        drain = ("Metal1", drains[0])
    else:
        y = fingers.activ.center().y
        for column in drains:
            canvas.via(1, column.center().x, y)
        pad = VIA_PAD / 2
        strap = canvas.wire_h("Metal2", drains[0].center().x - pad, drains[-1].center().x + pad, y, width=2 * pad)
        drain = ("Metal2", strap)
    return {"D": drain, "G": ("Metal1", gate), "S": ("Metal1", source)}


def _rppd(canvas, params):
    cell = canvas.pcell("rppd", {"w": f"{params.w_um:g}u", "l": f"{params.l_um:g}u"}, 0, 0)
    heads = sorted(mos_strap.merged(canvas, cell, "Metal1"), key=lambda b: b.bottom)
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
