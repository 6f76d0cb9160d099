"""Layout of a trim ladder: rows of rppd units in a serpentine string, the switches in a row below."""

import math

import klayout.db as db

from ..kit import rules
from . import guard_ring, mos_strap
from .draw import GRID, VIA_PITCH, VIA_SIZE, Canvas, snap
from .mos_array import ACTIV_PAST_LAST, COLUMN_X, LayoutError, _place, pitch_of
from .rppd_array import BLOCK_MARGIN_X, BLOCK_MARGIN_Y, GAP, HEAD_FAR, HEAD_INSET, HEAD_NEAR

# SalBlock of neighbouring rows stays 0.6 um apart
ROW_SPACE = 2 * BLOCK_MARGIN_Y + 0.6
# Joints that a switch takes get Metal1 and Metal2 pads beside the head for a field of Via1
JOINT_PAD = 1.0
# A joint above the first row may reach this far into the space between rows
INNER_PAD = 0.5
SPINE = 1.2
# Space from a switch's Activ to the spine of the joint on its other side
SWITCH_TO_SPINE = 0.25
# Metal1 of the gate straps keeps this space to the joint pads above them
STRAP_TO_PAD = 0.25
ROUTE = 1.0
# The drain strap runs on to its spine at least this high, upwards so that it keeps clear of the source pad
DRAIN_RUN = 0.8
RING_CLEARANCE = 1.0
RING_WIDTH = guard_ring.WIDTH
# Finger columns are widened to take Via1 with its end enclosure
COLUMN_METAL = 0.29
VIA_END = 0.05






class _Plan:
    """Unit sites, heads and joints of the string."""

    def __init__(self, params):
        self.params = params
        self.w, self.l = params.unit_w_um, params.unit_l_um
        self.pitch = snap(self.w + GAP)
        self.row_pitch = snap(self.l + ROW_SPACE)
        self.grid = params.grid()
        self.site = {}
        for r, row in enumerate(self.grid):
            for c, unit in enumerate(row):
                if unit is not None:
                    self.site[unit] = (r, c)
        self.rows = params.string_rows()

    def x(self, column):
        return column * self.pitch

    def y(self, row):
        return row * self.row_pitch

    def head(self, row, column, top):
        x, y = self.x(column), self.y(row)
        y1, y2 = (y + self.l + HEAD_NEAR, y + self.l + HEAD_FAR) if top else (y - HEAD_FAR, y - HEAD_NEAR)
        return db.DBox(x + HEAD_INSET, y1, x + self.w - HEAD_INSET, y2)

    def enters_top(self, unit):
        row, _ = self.site[unit]
        index = self.rows[row].index(unit)
        return (index % 2 == 0) == (row == 0)

    def exit_head(self, unit):
        row, column = self.site[unit]
        return self.head(row, column, top=not self.enters_top(unit))

    def entry_head(self, unit):
        row, column = self.site[unit]
        return self.head(row, column, top=self.enters_top(unit))


def _string(canvas, plan):
    """Jumpers between consecutive units; returns the Metal1 of each joint, keyed by the unit below it."""
    jumpers = {}
    for unit in range(plan.params.units() - 1):
        here, there = plan.exit_head(unit), plan.entry_head(unit + 1)
        box = here + there
        jumpers[unit] = canvas.rect("Metal1", box.left, box.bottom, box.right, box.top)
    return jumpers


def _dummies(canvas, plan, ring_top):
    """Metal1 over every dummy from head to head, up to the ring, and the string's ground end onto it."""
    last = len(plan.grid[0]) - 1
    top = ring_top - RING_WIDTH / 2
    bottom = plan.head(0, 0, top=False).bottom
    for column in (0, last):
        canvas.rect("Metal1", plan.x(column) + HEAD_INSET, bottom, plan.x(column) + plan.w - HEAD_INSET, top)

    # The fill dummies of column 1 and the entry head of the first unit, which is VSS, join column 0
    canvas.rect("Metal1", plan.x(0) + HEAD_INSET, plan.entry_head(0).bottom, plan.x(1) + plan.w - HEAD_INSET, top)

    for r, row in enumerate(plan.grid):
        for c, unit in enumerate(row):
            if unit is None and 1 < c < last:
                if r != len(plan.grid) - 1:
                    raise LayoutError(f"{plan.params.name}: a fill dummy in row {r}, below the last row")
                canvas.rect("Metal1", plan.x(c) + HEAD_INSET, plan.head(r, c, top=False).bottom, plan.x(c) + plan.w - HEAD_INSET, top)


def _joint_pad(canvas, jumper, reach):
    """Metal1 and Metal2 pads on a joint's jumper, reaching down (negative) or up from it, with a field of Via1."""
    if reach < 0:
        box = db.DBox(jumper.left, jumper.bottom + reach, jumper.right, jumper.top)
    else:
        box = db.DBox(jumper.left, jumper.bottom, jumper.right, jumper.top + reach)
    canvas.rect("Metal1", box.left, box.bottom, box.right, box.top)
    pad = canvas.rect("Metal2", box.left, box.bottom, box.right, box.top)
    canvas.via_field(1, pad)
    return pad


def _switch(canvas, params, bit, x, top):
    """One switch with its Activ's top edge at y = top: widened columns, straps, and Via1 up every drain."""
    width = params.switch_finger_um[bit]
    fingers = _place(canvas, "nmos", params.switch_fingers, width, params.switch_l_um, x, top - width)
    gate = mos_strap.gate_strap(canvas, fingers)

    # Columns widened over the finger for the source current and the drain vias
    half = COLUMN_METAL / 2
    for column in fingers.columns:
        centre = column.center().x
        canvas.rect("Metal1", centre - half, column.bottom, centre + half, column.top)

    # Via1 up every drain column over most of its height. The drain's Metal2 keeps the wide-line space
    # (M2.e) above the source strap below the Activ, whose Metal2 pad is wide in the higher bits.
    floor = fingers.activ.bottom + mos_strap.SOURCE_STRAP[1] + rules()["Mn_e"]
    height = fingers.activ.top - floor
    count = max(1, math.floor((height - 2 * VIA_END - VIA_SIZE) / VIA_PITCH + 1e-9) + 1)
    span = (count - 1) * VIA_PITCH
    # The lowest cut is centred in what is left and then rounded up to the grid, so that no snap lowers it
    first = math.ceil(round(((floor + fingers.activ.top) / 2 - span / 2) / GRID, 6)) * GRID
    ys = [snap(first + i * VIA_PITCH) for i in range(count)]
    low, high = ys[0] - VIA_SIZE / 2 - VIA_END, ys[-1] + VIA_SIZE / 2 + VIA_END
    for column in fingers.drains:
        centre = column.center().x
        canvas.rect("Metal1", centre - half, min(low, column.bottom), centre + half, max(high, column.top))
        for y in ys:
            canvas.cut(1, centre, y)
    drain = db.DBox(fingers.drains[0].center().x - half, low, fingers.drains[-1].center().x + half, high)
    return fingers, gate, drain


def draw(params, path):
    params.check()
    plan = _Plan(params)
    canvas = Canvas(params.name)
    bits = params.bits
    pcell = {"w": f"{plan.w:g}u", "l": f"{plan.l:g}u"}
    for r, row in enumerate(plan.grid):
        for c, _ in enumerate(row):
            canvas.pcell("rppd", pcell, plan.x(c), plan.y(r))
    jumpers = _string(canvas, plan)

    # Joints, and which of them lie along the bottom of the first row
    joints = {k: jumpers[params.joint(k)] for k in range(1, bits + 1)}
    bottom_heads = plan.head(0, 0, top=False)
    in_first_row = {k for k, box in joints.items() if abs(box.top - bottom_heads.top) < 1e-6}
    missing = [k for k in range(1, bits) if k not in in_first_row]
    if missing:
        raise LayoutError(f"{params.name}: joints {missing} are not along the first row, where their switches reach them")
    spine_x = {k: snap((joints[k].left + joints[k].right) / 2) for k in in_first_row}

    # Switch row: Activ tops level, below the joint pads and the gate straps
    switch_pitch = pitch_of(params.switch_l_um)
    switch_width = params.switch_fingers * switch_pitch + ACTIV_PAST_LAST
    pad_bottom = bottom_heads.bottom - JOINT_PAD
    top = snap(pad_bottom - STRAP_TO_PAD - mos_strap.STRAP_METAL[1])
    positions = {}
    for bit in range(bits):
        if bit == 0:
            positions[0] = snap(spine_x[1] - SPINE / 2 - SWITCH_TO_SPINE - switch_width)
        else:
            # The first drain strap keeps the wide-line space (M2.e) to the 1.2 um spine of the switch's own source
            positions[bit] = snap(spine_x[bit] + SPINE / 2 + rules()["Mn_e"] - (COLUMN_X + switch_pitch - COLUMN_METAL / 2))
        if bit + 1 in spine_x and positions[bit] + switch_width > spine_x[bit + 1] - SPINE / 2 - SWITCH_TO_SPINE + 1e-6:
            raise LayoutError(f"{params.name}: switch {bit} does not fit between joints J{bit} and J{bit + 1}")

    switches = {bit: _switch(canvas, params, bit, positions[bit], top) for bit in range(bits)}

    # Joint pads and spines down to the switches on both sides
    for k in sorted(in_first_row):
        pad = _joint_pad(canvas, joints[k], -JOINT_PAD)
        ends = [pad.top]
        if k - 1 in switches:
            ends.append(switches[k - 1][2].bottom)
        if k in switches:
            ends.append(switches[k][0].activ.bottom + mos_strap.SOURCE_STRAP[0] - JOINT_PAD)
        canvas.rect("Metal2", spine_x[k] - SPINE / 2, min(ends), spine_x[k] + SPINE / 2, pad.bottom)

    # Sources: the LSB's to the ring later, the others along their strap to the spine on their left
    sources = {}
    for bit, (fingers, gate, drain) in switches.items():
        bottom = fingers.activ.bottom
        if bit == 0:
            sources[bit] = mos_strap.source_strap(canvas, fingers)
            continue
        strap = mos_strap.source_strap(canvas, fingers, left=spine_x[bit] - SPINE / 2)
        pad = db.DBox(strap.left, bottom + mos_strap.SOURCE_STRAP[0] - JOINT_PAD, strap.right, strap.top)
        canvas.rect("Metal1", pad.left, pad.bottom, pad.right, pad.top)
        canvas.rect("Metal2", pad.left, pad.bottom, pad.right, pad.top)
        canvas.via_field(1, pad)
        sources[bit] = strap

    # Drains: Metal2 over the fingers, running on at least DRAIN_RUN high to the next spine or the riser
    riser_x = None
    for bit, (fingers, gate, drain) in switches.items():
        y1, y2 = drain.bottom, max(drain.top, drain.bottom + DRAIN_RUN)
        if bit + 1 in spine_x:
            right = spine_x[bit + 1]
        else:
            riser_x = snap(fingers.activ.right + SWITCH_TO_SPINE + SPINE / 2)
            right = riser_x + SPINE / 2
        canvas.rect("Metal2", drain.left, drain.bottom, drain.right, drain.top)
        canvas.rect("Metal2", drain.left, y1, right, y2)

    # The top joint, when it is not along the first row, comes down in Metal3 to a riser from the top switch
    if bits not in in_first_row:
        jumper = joints[bits]
        transition = jumper.height() > HEAD_FAR - HEAD_NEAR + 1e-6
        if transition:
            pad = canvas.rect("Metal2", jumper.left, jumper.bottom, jumper.right, jumper.top)
            canvas.via_field(1, pad)
        else:
            below = any(abs(jumper.top - plan.head(r, 0, top=False).top) < 1e-6 for r in range(len(plan.grid)))
            pad = _joint_pad(canvas, jumper, -INNER_PAD if below else INNER_PAD)
        canvas.rect("Metal3", pad.left, pad.bottom, pad.right, pad.top)
        canvas.via_field(2, pad)
        route_x = snap(pad.center().x)
        route_y = snap(bottom_heads.bottom - JOINT_PAD / 2)
        canvas.rect("Metal3", route_x - ROUTE / 2, route_y - ROUTE / 2, route_x + ROUTE / 2, pad.top)
        canvas.rect("Metal3", min(route_x, riser_x) - ROUTE / 2, route_y - ROUTE / 2, max(route_x, riser_x) + ROUTE / 2, route_y + ROUTE / 2)
        fingers, _, drain = switches[bits - 1]
        riser = canvas.rect("Metal2", riser_x - SPINE / 2, drain.center().y - DRAIN_RUN / 2, riser_x + SPINE / 2, route_y + ROUTE / 2)
        canvas.via_field(2, db.DBox(riser.left, route_y - ROUTE / 2, riser.right, route_y + ROUTE / 2))

    # Ring round everything drawn so far
    drawn = db.Region()
    for name in ("Activ", "GatPoly", "pSD", "Metal1", "Metal2", "Metal3", "SalBlock", "EXTBlock"):
        drawn += db.Region(canvas.top.begin_shapes_rec(canvas.layer(name)))
    extent = drawn.bbox().to_dtype(canvas.layout.dbu)
    last_column = len(plan.grid[0]) - 1
    left = min(extent.left, plan.x(0) - BLOCK_MARGIN_X)
    right = max(extent.right, plan.x(last_column) + plan.w + BLOCK_MARGIN_X)
    ceiling = plan.y(len(plan.grid) - 1) + plan.l + BLOCK_MARGIN_Y
    inner = db.DBox(left, extent.bottom, right, max(extent.top, ceiling)).enlarged(RING_CLEARANCE, RING_CLEARANCE)
    outer = guard_ring.around(inner, RING_WIDTH)
    outer = db.DBox(*(snap(v) for v in (outer.left, outer.bottom, outer.right, outer.top)))
    _dummies(canvas, plan, outer.top)
    ring = guard_ring.draw(canvas, "substrate", outer, RING_WIDTH)

    # The LSB switch's sources run along their strap to the ring's left wall
    strap = sources[0]
    wall = ring.outer.left + RING_WIDTH / 2
    canvas.rect("Metal1", wall, strap.bottom, strap.right, strap.top)

    for bit, (_, gate, _) in switches.items():
        canvas.label("Metal1", f"G{bit}", gate)
    canvas.label("Metal1", "TOP", plan.exit_head(params.units() - 1))
    canvas.label("Metal1", "VSS", ring.port)
    canvas.write(path)
    return canvas
