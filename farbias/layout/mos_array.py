"""Layout of a MOS array: common-centroid rows of abutting units with dummy ends, in a guard ring."""

import klayout.db as db

from ..kit import rules
from . import guard_ring, mos_strap
from .draw import VIA_SIZE, WIRE, Canvas, snap

# SG13_dev MOS PCell at its origin: finger pitch L + 0.38, S/D columns and gates measured from the
# Activ's left edge, and the Activ ending 0.3 um past the last column's start
PITCH_OVER_L = 0.38
COLUMN_X = 0.15
COLUMN_WIDTH = 0.16
GATE_X = 0.34
ACTIV_PAST_LAST = 0.30
GATE_OVERHANG = 0.18
TOLERANCE = 0.0005

# A pair's dummy has its own Activ, so the gate pitch across the gap grows by the Activ space and
# the 0.3 um end of the Activ. The layout check reads neighbours up to 1.5 pitches apart as one row.
DUMMY_PITCH_LIMIT = 1.5

TRACK = WIRE
TRACK_SPACE = 0.3
# A mirror's VDD track carries the current of every unit, so it is wide to keep the drop along a row small
SOURCE_TRACK = {"supply": 2.0, "tail": 1.0}
SOURCE_BUS = 1.0
CHANNEL_MARGIN = 0.5
BUS_SPACE = 0.6
ARRAY_TO_BUS = 1.0
RING_CLEARANCE = 1.0
RING_WIDTH = guard_ring.WIDTH
# Risers reach a little past their vias; the riser's sides give the endcap enclosure
RISER_REACH = VIA_SIZE / 2 + 0.02


class LayoutError(RuntimeError):
    pass


def pitch_of(l_um):
    return snap(l_um + PITCH_OVER_L)


def expected_fingers(fingers, w_um, l_um):
    """The Activ, columns and gates that the generator assumes of a PCell at its origin."""
    pitch = pitch_of(l_um)
    activ = db.DBox(0, 0, fingers * pitch + ACTIV_PAST_LAST, w_um)
    half = COLUMN_WIDTH / 2
    columns = tuple(
        db.DBox(COLUMN_X + k * pitch - half, 0, COLUMN_X + k * pitch + half, w_um) for k in range(fingers + 1)
    )
    gates = tuple(
        db.DBox(GATE_X + k * pitch, -GATE_OVERHANG, GATE_X + k * pitch + l_um, w_um + GATE_OVERHANG)
        for k in range(fingers)
    )
    return mos_strap.Fingers(activ, columns, gates)


def differences(drawn, expected):
    """Where a PCell's fingers differ from what the generator assumes, as short texts."""
    found = []
    pairs = [("Activ", drawn.activ, expected.activ)]
    if len(drawn.columns) != len(expected.columns) or len(drawn.gates) != len(expected.gates):
        return [f"{len(drawn.columns)} columns and {len(drawn.gates)} gates, expected "
                f"{len(expected.columns)} and {len(expected.gates)}"]
    pairs += [(f"column {k}", a, b) for k, (a, b) in enumerate(zip(drawn.columns, expected.columns))]
    pairs += [(f"gate {k}", a, b) for k, (a, b) in enumerate(zip(drawn.gates, expected.gates))]
    for name, a, b in pairs:
        edges = zip((a.left, a.bottom, a.right, a.top), (b.left, b.bottom, b.right, b.top))
        if any(abs(u - v) > TOLERANCE for u, v in edges):
            found.append(f"{name} at {a}, expected {b}")
    return found


def _place(canvas, device, fingers, w_um, l_um, x, y):
    params = {"w": f"{w_um * fingers:g}u", "l": f"{l_um:g}u", "ng": str(fingers)}
    cell = canvas.pcell(device, params, x, y)
    drawn = mos_strap.read(canvas, cell, fingers)
    wrong = differences(drawn, expected_fingers(fingers, w_um, l_um))
    if wrong:
        raise LayoutError(f"{device} PCell {params} is not drawn as the generator assumes: {'; '.join(wrong)}")
    return drawn.moved(x, y)






def _riser(canvas, x, y_from, y_track):
    """Metal2 from a strap to a Metal3 track, with the Via2 on the track."""
    low, high = sorted((y_from, y_track))
    canvas.wire_v("Metal2", x, low - RISER_REACH, high + RISER_REACH)
    canvas.cut(2, x, y_track)


class _Plan:
    """Rows, channels and tracks of one array, bottom up."""

    def __init__(self, params, width):
        self.params = params
        self.grid = params.grid()
        self.rows = len(self.grid)
        source = params.source()
        self.source_width = SOURCE_TRACK["supply" if source == params.supply() else "tail"]

        self.track_y = {}
        self.track_width = {}
        self.row_y = []
        y = 0.0
        for channel in range(self.rows + 1):
            names = self.channel_nets(channel)
            y += CHANNEL_MARGIN
            for index, name in enumerate(names):
                track = self.source_width if name == source else TRACK
                self.track_y[(channel, name)] = snap(y + track / 2)
                self.track_width[name] = track
                y += track + (TRACK_SPACE if index < len(names) - 1 else 0)
            y += CHANNEL_MARGIN
            if channel < self.rows:
                y -= mos_strap.SOURCE_STRAP[0]
                self.row_y.append(snap(y))
                y += width + mos_strap.STRAP_POLY[1]

    def groups(self, row):
        return [g for g in self.params.groups if g in self.grid[row]]

    def channel_nets(self, channel):
        """Gate tracks of the row below, then drain tracks and the source track of the row above."""
        gates, drains, source = [], [], []
        if channel > 0:
            gates = list(dict.fromkeys(self.params.gate(g) for g in self.groups(channel - 1)))
            if (channel - 1) % 2:
                gates.reverse()
        if channel < self.rows:
            drains = [f"D_{g}" for g in self.groups(channel)]
            # Alternate rows take the drain tracks in reverse, so that the groups' risers even out
            if channel % 2:
                drains.reverse()
            source = [self.params.source()]
        return gates + drains + source


def draw(params, path):
    params.check()
    canvas = Canvas(params.name)
    width, length, fingers = params.finger_um(), params.l_um, params.fingers
    pitch = pitch_of(length)
    plan = _Plan(params, width)
    source_net = params.source()
    supply = params.supply()
    shared = source_net == supply

    # A dummy on the supply shares the row's outer source column; on a tail it needs its own Activ
    if shared:
        offset = pitch
    else:
        offset = snap(pitch + ACTIV_PAST_LAST + rules()["Act_b"])
        if offset > DUMMY_PITCH_LIMIT * pitch + 1e-9:
            raise LayoutError(
                f"{params.name}: a dummy with its own Activ sits {offset:g} um from the row's first gate, "
                f"over {DUMMY_PITCH_LIMIT} times the {pitch:g} um pitch; use a longer gate"
            )
    units = len(plan.grid[0]) - 2
    unit_width = fingers * pitch
    row_right = units * unit_width + ACTIV_PAST_LAST
    track_end = {}
    dummy_ties = []

    def land(channel, net, x, y_from):
        _riser(canvas, x, y_from, plan.track_y[(channel, net)])
        key = (channel, net)
        track_end[key] = max(track_end.get(key, x), x)

    for r, row in enumerate(plan.grid):
        y0 = plan.row_y[r]
        gate_y = y0 + width + mos_strap.STRAP_CONTACT_Y
        source_y = y0 + sum(mos_strap.SOURCE_STRAP) / 2
        drain_y = y0 + width / 2

        # Units
        for index, group in enumerate(row[1:-1]):
            x0 = index * unit_width
            unit = _place(canvas, params.device, fingers, width, length, x0, y0)
            mos_strap.gate_strap(canvas, unit)
            mos_strap.source_strap(canvas, unit)
            for column in unit.drains:
                canvas.via(1, column.center().x, drain_y)
            first, last = unit.drains[0].center().x, unit.drains[-1].center().x
            canvas.wire_h("Metal2", first - WIRE / 2, last + WIRE / 2, drain_y, width=WIRE)

            middle = x0 + fingers // 2 * pitch + COLUMN_X
            canvas.cut(1, middle, gate_y)
            land(r + 1, params.gate(group), middle, gate_y)
            land(r, f"D_{group}", middle, drain_y)
            canvas.cut(1, x0 + COLUMN_X, source_y)
            land(r, source_net, x0 + COLUMN_X, source_y)

        # Dummies: a single finger with its gate on its outer column
        ends = []
        for side, x in (("left", -offset), ("right", units * unit_width + offset - pitch)):
            dummy = _place(canvas, params.device, 1, width, length, x, y0)
            gate = mos_strap.gate_strap(canvas, dummy)
            outer, inner = dummy.columns if side == "left" else dummy.columns[::-1]
            canvas.rect("Metal1", outer.left, outer.top, outer.right, gate.top)
            canvas.rect("Metal1", min(outer.left, gate.left), gate.bottom, max(outer.right, gate.right), gate.top)
            for column in (outer, inner):
                canvas.rect("Metal1", column.left, y0 + mos_strap.SOURCE_STRAP[0], column.right, column.bottom)
            ends.append((side, outer, inner))

        # Source strap along the row, under the dummies too where they share its net
        bottom, top = (y0 + edge for edge in mos_strap.SOURCE_STRAP)
        if shared:
            canvas.rect("Metal1", ends[0][1].left, bottom, ends[1][1].right, top)
        else:
            canvas.rect("Metal1", 0, bottom, row_right, top)
            for side, outer, inner in ends:
                dummy_ties.append((side, min(outer.left, inner.left), max(outer.right, inner.right), bottom, top))

    # Buses left of the array, one per port net but the supply
    nets = [params.gate(g) for g in params.groups] + [f"D_{g}" for g in params.groups]
    if not shared:
        nets.append(source_net)
    nets = list(dict.fromkeys(nets))
    array_left = -offset
    edge = array_left - ARRAY_TO_BUS
    bus_x, bus_width = {}, {}
    for net in nets:
        bus_width[net] = SOURCE_BUS if net == source_net else WIRE
        bus_x[net] = snap(edge - bus_width[net] / 2)
        edge -= bus_width[net] + BUS_SPACE

    for (channel, net), y in plan.track_y.items():
        if net == supply:
            continue
        half = plan.track_width[net] / 2
        right = track_end[(channel, net)] + WIRE / 2
        left = bus_x[net] - bus_width[net] / 2
        canvas.rect("Metal3", left, y - half, right, y + half)
        overlap = db.DBox(left, y - half, bus_x[net] + bus_width[net] / 2, y + half)
        canvas.via_field(2, overlap)

    for net, x in bus_x.items():
        ys = [y for (channel, name), y in plan.track_y.items() if name == net]
        half = plan.track_width[net] / 2
        box = canvas.rect("Metal2", x - bus_width[net] / 2, min(ys) - half - 0.5, x + bus_width[net] / 2, max(ys) + half + 0.5)
        canvas.label("Metal2", net, box)

    # Ring round everything drawn so far
    drawn = db.Region()
    for name in ("Activ", "GatPoly", "pSD", "Metal1", "Metal2", "Metal3"):
        drawn += db.Region(canvas.top.begin_shapes_rec(canvas.layer(name)))
    extent = drawn.bbox().to_dtype(canvas.layout.dbu)
    inner = extent.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    outer = guard_ring.around(inner, RING_WIDTH)
    ring = guard_ring.draw(canvas, params.ring(), outer, RING_WIDTH)
    left_wall = ring.outer.left + RING_WIDTH / 2
    right_wall = ring.outer.right - RING_WIDTH / 2
    wall = RING_WIDTH / 2 - guard_ring.METAL_INSET

    # Supply tracks end on both walls of the ring through Via1 and Via2
    for (channel, net), y in plan.track_y.items():
        if net != supply:
            continue
        half = plan.track_width[net] / 2
        canvas.rect("Metal3", left_wall - wall, y - half, right_wall + wall, y + half)
        for x in (left_wall, right_wall):
            pad = canvas.rect("Metal2", x - wall, y - half, x + wall, y + half)
            canvas.via_field(1, pad)
            canvas.via_field(2, pad)

    # A tail's dummies tie to the nearer wall in Metal1
    for side, x1, x2, bottom, top in dummy_ties:
        if side == "left":
            canvas.rect("Metal1", left_wall, bottom, x2, top)
        else:
            canvas.rect("Metal1", x1, bottom, right_wall, top)

    canvas.label("Metal1", supply, ring.port)
    canvas.write(path)
    return canvas
