"""Layout of a row of equal rppd units with a dummy at each end."""

import klayout.db as db

from . import guard_ring
from .draw import Canvas

# rppd PCell, relative to its origin: body from 0 to l, heads beyond
HEAD_INSET = 0.02
HEAD_NEAR, HEAD_FAR = 0.13, 0.43
BLOCK_MARGIN_X, BLOCK_MARGIN_Y = 0.2, 0.61

# SalBlock of neighbouring units stays 0.5 um apart, over the 0.42 um minimum
GAP = 0.9
RING_CLEARANCE = 0.6
RING_WIDTH = guard_ring.WIDTH


def draw(params, path):
    params.check()
    w, l = params.w_um, params.l_um
    pitch = round(w + GAP, 3)
    row = params.grid()[0]
    count = len(row)
    canvas = Canvas(params.name)
    pcell = {"w": f"{w}u", "l": f"{l}u"}

    def head(index, top):
        x = index * pitch
        y1, y2 = (l + HEAD_NEAR, l + HEAD_FAR) if top else (-HEAD_FAR, -HEAD_NEAR)
        return db.DBox(x + HEAD_INSET, y1, x + w - HEAD_INSET, y2)

    for index in range(count):
        canvas.pcell("rppd", pcell, index * pitch, 0)

    ring_left = -BLOCK_MARGIN_X - RING_CLEARANCE - RING_WIDTH
    ring_right = (count - 1) * pitch + w + BLOCK_MARGIN_X + RING_CLEARANCE + RING_WIDTH
    ring_bottom = -BLOCK_MARGIN_Y - RING_CLEARANCE - RING_WIDTH
    ring_top = l + BLOCK_MARGIN_Y + RING_CLEARANCE + RING_WIDTH

    # Dummies: both heads down to the ring
    for index in (i for i, unit in enumerate(row) if unit is None):
        for top in (True, False):
            box = head(index, top)
            if top:
                canvas.rect("Metal1", box.left, box.bottom, box.right, ring_top - RING_WIDTH / 2)
            else:
                canvas.rect("Metal1", box.left, ring_bottom + RING_WIDTH / 2, box.right, box.top)

    if params.series:
        canvas.label("Metal1", "T0", head(1, top=False))
        for joint in range(1, params.units):
            top = joint % 2 == 1
            left, right = head(joint, top), head(joint + 1, top)
            jumper = canvas.rect("Metal1", left.left, left.bottom, right.right, left.top)
            canvas.label("Metal1", f"T{joint}", jumper)
        last = params.units
        canvas.label("Metal1", f"T{last}", head(last, top=last % 2 == 1))
    else:
        for unit in range(params.units):
            canvas.label("Metal1", f"P{unit}", head(unit + 1, top=True))
            canvas.label("Metal1", f"N{unit}", head(unit + 1, top=False))

    outer = db.DBox(round(ring_left, 3), round(ring_bottom, 3), round(ring_right, 3), round(ring_top, 3))
    ring = guard_ring.draw(canvas, "substrate", outer, RING_WIDTH)
    canvas.label("Metal1", "VSS", ring.port)
    canvas.write(path)
    return canvas
