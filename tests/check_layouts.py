"""Small layouts for the layout check: MOS rows, npn units and tap rings drawn as plain shapes."""

import klayout.db as db

from farbias.kit import load_pcells

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
VIA1 = (19, 0)
PSD = (14, 0)
NWELL = (31, 0)

# SG13_dev MOS with ng = 1, w = 1u, l = 1u: S/D columns 1.38 um apart, Activ 1.68 um wide
MOS_PITCH = 1.38
MOS_W = 1.0
COLUMN_X = 0.15
GATE_X1, GATE_X2 = 0.34, 1.34
COLUMN_HALF = 0.08

RING_WIDTH = 1.0
METAL_INSET = 0.08
CONTACT = 0.16
CONTACT_PITCH = 0.4
NWELL_OVER_RING = 0.24
PSD_OVER_RING = 0.03


class Sketch:
    def __init__(self, name="sketch"):
        load_pcells()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self._pcells = {}

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def box(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def region(self, layer, region):
        self.shapes(layer).insert(region)

    def text(self, name, x, y):
        self.shapes(METAL1_TEXT).insert(db.DText(name, db.DTrans(x, y)))

    def pcell(self, device, params, x, y, rotation=0):
        key = (device, tuple(sorted(params.items())))
        if key not in self._pcells:
            self._pcells[key] = self.layout.create_cell(device, "SG13_dev", params)
        trans = db.DCplxTrans(1, rotation, False, x, y)
        self.top.insert(db.DCellInstArray(self._pcells[key].cell_index(), trans))

    def write(self, path):
        self.layout.write(str(path))
        return path


def ring_region(sketch, x1, y1, x2, y2, width, gap=None, gap_y=None):
    """Loop of width um with its outer edge on the box; a gap cuts the right side at gap_y.

    The right side is drawn as two pieces that meet at gap_y, so gap = 0 leaves them abutting.
    """
    dbu = sketch.layout.dbu
    region = db.Region()
    for box in (
        db.DBox(x1, y1, x2 - width, y1 + width),
        db.DBox(x1, y2 - width, x2 - width, y2),
        db.DBox(x1, y1, x1 + width, y2),
    ):
        region.insert(box.to_itype(dbu))
    if gap is None:
        region.insert(db.DBox(x2 - width, y1, x2, y2).to_itype(dbu))
    else:
        middle = (y1 + y2) / 2 if gap_y is None else gap_y
        region.insert(db.DBox(x2 - width, y1, x2, middle - gap / 2).to_itype(dbu))
        region.insert(db.DBox(x2 - width, middle + gap / 2, x2, y2).to_itype(dbu))
    return region


def tap_ring(
    sketch, x1, y1, x2, y2, kind, activ_gap=None, metal_gap=None, well=True, label=None, width=RING_WIDTH,
    neck=None, bare=None,
):
    """A ptap or ntap ring of plain shapes: Activ, one line of contacts, Metal1, pSD or NWell.

    A neck (Activ width, Metal1 width) narrows 3 um in the middle of the right side about its
    centre line. Bare leaves that many um of the right side without contacts, centred on its
    middle, between a contact ending there and one starting there.
    """
    dbu = sketch.layout.dbu
    activ = ring_region(sketch, x1, y1, x2, y2, width, activ_gap)
    inset = METAL_INSET
    metal = ring_region(sketch, x1 + inset, y1 + inset, x2 - inset, y2 - inset, width - 2 * inset, metal_gap)
    middle = (y1 + y2) / 2
    if neck:
        wall = x2 - width / 2
        cut = db.Region(db.DBox(x2 - width, middle - 1.5, x2, middle + 1.5).to_itype(dbu))
        for region, narrow in zip((activ, metal), neck):
            region -= cut
            region.insert(db.DBox(wall - narrow / 2, middle - 1.5, wall + narrow / 2, middle + 1.5).to_itype(dbu))
    sketch.region(ACTIV, activ)
    sketch.region(METAL1, metal)
    if kind == "ptap":
        sketch.region(PSD, activ.sized(round(PSD_OVER_RING / dbu)))
    elif well:
        grow = NWELL_OVER_RING
        sketch.box(NWELL, x1 - grow, y1 - grow, x2 + grow, y2 + grow)

    # Contacts on the centre line where Activ and Metal1 both remain, one pitch apart all round
    both = activ & metal
    centre = width / 2
    half = CONTACT / 2
    points = []
    for along in _steps(x1 + centre, x2 - centre):
        points += [(along, y1 + centre), (along, y2 - centre)]
    for along in _steps(y1 + centre + CONTACT_PITCH, y2 - centre - CONTACT_PITCH):
        points += [(x1 + centre, along), (x2 - centre, along)]
    if bare:
        start = round(middle - bare / 2, 3)
        end = start + bare
        right = x2 - centre
        points = [(x, y) for x, y in points if not (x == right and y + half > start and y - half < end)]
        points += [(right, start - half), (right, end + half)]
    for x, y in points:
        contact = db.Region(db.DBox(x - half, y - half, x + half, y + half).to_itype(dbu))
        if (contact - both).is_empty():
            sketch.region(CONT, contact)
    if label:
        sketch.text(label, x1 + centre, middle)


def _steps(start, stop):
    count = int((stop - start) / CONTACT_PITCH + 1e-9) + 1
    return [round(start + index * CONTACT_PITCH, 3) for index in range(count)]


def mos_row(sketch, kind, roles, x0=0.0, y0=0.0, ring_bottom=None, ring_top=None):
    """A row of ng = 1 fingers sharing S/D columns; roles name each finger, "dummy" ties it to the ring.

    A column beside a dummy runs down to the ring's bottom side and a dummy gate runs up to its
    top side. Other columns and gates carry labels of their own.
    """
    params = {"w": f"{MOS_W}u", "l": "1u", "ng": "1"}
    top = y0 + MOS_W
    for index, role in enumerate(roles):
        x = x0 + index * MOS_PITCH
        sketch.pcell(kind, params, x, y0)

        # Gate pad above Activ, contact and Metal1
        gx1, gx2 = x + GATE_X1, x + GATE_X2
        sketch.box(GATPOLY, gx1, top, gx2, top + 0.50)
        cx = (gx1 + gx2) / 2
        sketch.box(CONT, cx - 0.08, top + 0.24, cx + 0.08, top + 0.40)
        sketch.box(METAL1, cx - 0.2, top + 0.19, cx + 0.2, top + 0.45)
        if role == "dummy":
            sketch.box(METAL1, cx - 0.2, top + 0.19, cx + 0.2, ring_top - RING_WIDTH / 2)
        else:
            sketch.text(f"G{role}", cx, top + 0.32)

    for column in range(len(roles) + 1):
        x = x0 + COLUMN_X + column * MOS_PITCH
        beside = [roles[i] for i in (column - 1, column) if 0 <= i < len(roles)]
        if "dummy" in beside:
            sketch.box(METAL1, x - COLUMN_HALF, ring_bottom + RING_WIDTH / 2, x + COLUMN_HALF, y0 + MOS_W)
        else:
            sketch.text(f"SD{column}", x, y0 + MOS_W / 2)


def mos_in_ring(sketch, kind, roles, clearance=1.5, **ring):
    """A MOS row inside a tap ring clearance um from its Activ, returning the ring box."""
    width = len(roles) * MOS_PITCH + 0.3
    x1, y1 = -clearance - RING_WIDTH, -clearance - RING_WIDTH
    x2 = width + clearance + RING_WIDTH
    y2 = MOS_W + 0.5 + clearance + RING_WIDTH
    mos_row(sketch, kind, roles, ring_bottom=y1, ring_top=y2)
    tap = "ntap" if kind == "pmos" else "ptap"
    tap_ring(sketch, x1, y1, x2, y2, ring.pop("tap", tap), **ring)
    return x1, y1, x2, y2


# rppd w = 1u, l = 4u turned by 90 degrees: body from x - 4 to x, heads' Metal1 beyond both ends
RPPD_PITCH = 1.9
RPPD_HEAD_NEAR, RPPD_HEAD_FAR = 0.13, 0.43


def rppd_stack(sketch, roles, x0=4.0, clearance=1.5):
    """A column of rppd bodies lying along x inside a ptap ring; a dummy's heads run to the ring.

    A "half" unit has only its left head on the ring and its right head floating.
    """
    top = (len(roles) - 1) * RPPD_PITCH + 1.0
    x1 = x0 - 4.0 - RPPD_HEAD_FAR - clearance - RING_WIDTH
    x2 = x0 + RPPD_HEAD_FAR + clearance + RING_WIDTH
    y1, y2 = -clearance - RING_WIDTH, top + clearance + RING_WIDTH
    for index, role in enumerate(roles):
        y = index * RPPD_PITCH
        sketch.pcell("rppd", {"w": "1u", "l": "4u"}, x0, y, rotation=90)
        heads = [(x0 - 4.0 - RPPD_HEAD_FAR, x0 - 4.0 - RPPD_HEAD_NEAR), (x0 + RPPD_HEAD_NEAR, x0 + RPPD_HEAD_FAR)]
        for side, (hx1, hx2) in zip(("N", "P"), heads):
            if role == "dummy" or (role == "half" and side == "N"):
                edge = x1 + RING_WIDTH / 2 if side == "N" else x2 - RING_WIDTH / 2
                sketch.box(METAL1, min(edge, hx1), y + 0.02, max(edge, hx2), y + 0.98)
            elif role != "half":
                sketch.text(f"{side}{role}", (hx1 + hx2) / 2, y + 0.5)
    tap_ring(sketch, x1, y1, x2, y2, "ptap", label="VSS")


# Matched rows: ng = 1 fingers on Activ of their own, wired by set through Metal2 risers to
# Metal3 bars, the bars of one net joined by a Metal2 bus left of the rows
MATCHED_PITCH = 2.6
MATCHED_ROW_PITCH = 9.0
METAL2_TEXT = (10, 25)
METAL3 = (30, 0)
VIA2 = (29, 0)
BAR_PITCH = 0.6
BUS_PITCH = 0.8


def _via(sketch, layer, x, y):
    sketch.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def matched_rows(sketch, rows, kind="nmos", shifts=None):
    """Rows of fingers named by set ("dummy" ties one to the ring); shifts move a finger by (dx, dy)."""
    shifts = shifts or {}
    params = {"w": f"{MOS_W}u", "l": "1u", "ng": "1"}
    sets = sorted({role for row in rows for role in row if role != "dummy"})
    nets = [f"{terminal}_{name}" for name in sets for terminal in ("G", "D")] + ["S"]
    bus_x = {net: -2.0 - index * BUS_PITCH for index, net in enumerate(nets)}
    ring_left = min(bus_x.values()) - 1.5 - RING_WIDTH
    ring_right = max(len(row) for row in rows) * MATCHED_PITCH + 1.5 + RING_WIDTH
    ring_bottom = -1.2 - BAR_PITCH * (len(sets) + 1) - 1.0 - RING_WIDTH
    ring_top = (len(rows) - 1) * MATCHED_ROW_PITCH + 2.2 + BAR_PITCH * len(sets) + 1.0 + RING_WIDTH
    bars = {}

    for r, row in enumerate(rows):
        y0 = r * MATCHED_ROW_PITCH
        gate_bar = {name: y0 + 2.2 + index * BAR_PITCH for index, name in enumerate(sets)}
        drain_bar = {name: y0 - 1.2 - index * BAR_PITCH for index, name in enumerate(sets)}
        source_bar = y0 - 1.2 - len(sets) * BAR_PITCH
        working = [i for i, role in enumerate(row) if role != "dummy"]
        for index, role in enumerate(row):
            dx, dy = shifts.get((r, index), (0.0, 0.0))
            x, y = index * MATCHED_PITCH + dx, y0 + dy
            sketch.pcell(kind, params, x, y)
            sketch.box(GATPOLY, x + GATE_X1, y + MOS_W, x + GATE_X2, y + MOS_W + 0.5)
            sketch.box(CONT, x + 0.76, y + 1.24, x + 0.92, y + 1.40)
            sketch.box(METAL1, x + 0.64, y + 1.19, x + 1.04, y + 1.45)
            columns = (x + COLUMN_X, x + 1.53) if role == "dummy" else (x + COLUMN_X,)
            for column in columns:
                sketch.box(METAL1, column - COLUMN_HALF, y - 0.5, column + COLUMN_HALF, y + MOS_W)
            if role == "dummy":
                left = index < working[0] if working else True
                outer, inner = (x + COLUMN_X, x + 1.53) if left else (x + 1.53, x + COLUMN_X)
                sketch.box(METAL1, outer - COLUMN_HALF, y + MOS_W, outer + COLUMN_HALF, y + 1.45)
                sketch.box(METAL1, min(outer - COLUMN_HALF, x + 0.64), y + 1.19, max(outer + COLUMN_HALF, x + 1.04), y + 1.45)
                wall = ring_left + RING_WIDTH / 2 if left else ring_right - RING_WIDTH / 2
                sketch.box(METAL1, wall, y - 0.5, inner + (COLUMN_HALF if left else -COLUMN_HALF), y - 0.2)
                continue

            # Gate and drain risers to the bars of the finger's set
            _via(sketch, VIA1, x + 0.84, y + 1.32)
            sketch.box(METAL2, x + 0.69, y + 1.2, x + 0.99, gate_bar[role] + 0.115)
            _via(sketch, VIA2, x + 0.84, gate_bar[role])
            sketch.box(METAL1, x + 1.385, y + 0.355, x + 1.675, y + 0.645)
            _via(sketch, VIA1, x + 1.53, y + 0.5)
            sketch.box(METAL2, x + 1.38, drain_bar[role] - 0.115, x + 1.68, y + 0.645)
            _via(sketch, VIA2, x + 1.53, drain_bar[role])

        # Sources on a Metal1 bar, which one riser takes to the row's source bar
        if working:
            first, last = working[0] * MATCHED_PITCH, working[-1] * MATCHED_PITCH
            sketch.box(METAL1, first + 0.07, y0 - 0.5, last + 0.23, y0 - 0.2)
            _via(sketch, VIA1, first + 0.15, y0 - 0.35)
            sketch.box(METAL2, first, source_bar - 0.115, first + 0.3, y0 - 0.2)
            _via(sketch, VIA2, first + 0.15, source_bar)
            right = last + 1.7
            for name in sets:
                bars.setdefault(f"G_{name}", []).append((gate_bar[name], right))
                bars.setdefault(f"D_{name}", []).append((drain_bar[name], right))
            bars.setdefault("S", []).append((source_bar, right))

    # Bars run left to their net's bus
    for net, found in bars.items():
        x = bus_x[net]
        for y, right in found:
            sketch.box(METAL3, x - 0.15, y - 0.15, right, y + 0.15)
            _via(sketch, VIA2, x, y)
        ys = [y for y, _ in found]
        sketch.box(METAL2, x - 0.15, min(ys) - 0.5, x + 0.15, max(ys) + 0.5)
        sketch.shapes(METAL2_TEXT).insert(db.DText(net, db.DTrans(x, max(ys))))

    supply = "VDD" if kind == "pmos" else "VSS"
    tap_ring(sketch, ring_left, ring_bottom, ring_right, ring_top, "ntap" if kind == "pmos" else "ptap", label=supply)
