"""Layout of a common-centroid npn13G2 array with per-unit emitters and dummy ends."""

import klayout.db as db

from . import guard_ring
from .draw import VIA_SIZE, WIRE, Canvas

# npn13G2 PCell (Nx = 1), relative to its origin
UNIT_LEFT, UNIT_RIGHT = -3.35, 3.35
UNIT_BOTTOM, UNIT_TOP = -3.33, 3.78
COLLECTOR_Y = 1.13
BASE_Y = -1.14
EMITTER_PIN = (-0.745, -0.785, 0.745, 0.77)

# pSD of neighbouring units stays 0.4 um apart, over the 0.31 um merge distance
PITCH_X = 7.1
COLLECTOR_STUB_X = 0.45
BASE_STUB_X = -0.45
TRACK_PITCH = 0.6
CHANNEL_MARGIN = 0.5
BUS_PITCH = 0.9
# Keeps the substrate ring's Activ well clear of each unit's own substrate tie
RING_CLEARANCE = 1.0
RING_WIDTH = guard_ring.WIDTH


def _track_names(params, grid, channel):
    """Nets with a Metal3 track in a channel: collectors below it, bases above it."""
    rows = len(grid)
    below = grid[channel - 1] if channel > 0 else []
    above = grid[channel] if channel < rows else []
    collectors = [f"C_{g}" for g in params.groups if g in below]
    bases = [f"B_{g}" for g in params.groups if g in above]
    return collectors + ["VSS"] + bases


def _stub(canvas, x, y_bar, y_track):
    """Metal2 riser from a Metal1 bar (Via1) to a Metal3 track (Via2)."""
    half = VIA_SIZE / 2
    # The riser's sides give the endcap enclosure, so its ends need only a little
    reach = half + 0.02
    low, high = sorted((y_bar, y_track))
    canvas.wire_v("Metal2", x, low - reach, high + reach)
    canvas.rect("Via1", x - half, y_bar - half, x + half, y_bar + half)
    canvas.rect("Via2", x - half, y_track - half, x + half, y_track + half)


def draw(params, path):
    params.check()
    grid = params.grid()
    rows = len(grid)
    columns = len(grid[0])
    canvas = Canvas(params.name)

    # Channel heights and row centres, bottom up
    channels = [_track_names(params, [[c for c in row if c] for row in grid], k) for k in range(rows + 1)]
    heights = [2 * CHANNEL_MARGIN + TRACK_PITCH * (len(names) - 1) for names in channels]
    track_y = {}
    row_y = []
    y = 0.0
    for k, names in enumerate(channels):
        for index, name in enumerate(names):
            track_y[(k, name)] = round(y + CHANNEL_MARGIN + index * TRACK_PITCH, 3)
        y += heights[k]
        if k < rows:
            row_y.append(round(y - UNIT_BOTTOM, 3))
            y += UNIT_TOP - UNIT_BOTTOM
    array_top = y

    # Units, noting how far right each track must reach
    emitter_count = {g: 0 for g in params.groups}
    track_end = {}

    def riser(x, y_bar, channel, net):
        _stub(canvas, x, y_bar, track_y[(channel, net)])
        track_end[(channel, net)] = max(track_end.get((channel, net), x), x)

    for r, row in enumerate(grid):
        for c, group in enumerate(row):
            x = round(c * PITCH_X, 3)
            yc = row_y[r]
            canvas.pcell("npn13G2", {"Nx": 1}, x, yc)
            if group is None:
                # Dummy: collector, base and emitter all on one riser to VSS
                riser(x, yc + COLLECTOR_Y, r + 1, "VSS")
                riser(x, yc + BASE_Y, r, "VSS")
                canvas.wire_v("Metal2", x, yc + BASE_Y, yc + COLLECTOR_Y)
                continue
            riser(x + COLLECTOR_STUB_X, yc + COLLECTOR_Y, r + 1, f"C_{group}")
            riser(x + BASE_STUB_X, yc + BASE_Y, r, f"B_{group}")
            x1, y1, x2, y2 = EMITTER_PIN
            index = emitter_count[group]
            emitter_count[group] += 1
            canvas.label("Metal2", f"E_{group}{index}", db.DBox(x + x1, yc + y1, x + x2, yc + y2))

    # Buses for the group nets, left of the array
    group_nets = [f"{t}_{g}" for g in params.groups for t in ("C", "B")]
    array_left = UNIT_LEFT
    bus_x = {net: round(array_left - 1.5 - i * BUS_PITCH, 3) for i, net in enumerate(group_nets)}
    ring_inner_left = min(bus_x.values()) - 1.0
    ring_left = round(min(ring_inner_left, array_left - RING_CLEARANCE) - RING_WIDTH, 3)
    right_end = (columns - 1) * PITCH_X + UNIT_RIGHT

    for (k, net), yt in track_y.items():
        x_end = track_end[(k, net)] + WIRE / 2
        if net == "VSS":
            x_start = ring_left + RING_WIDTH / 2
            canvas.wire_h("Metal3", x_start - 0.3, x_end, yt)
            canvas.via(1, x_start, yt)
            canvas.via(2, x_start + 0.6, yt)
            canvas.wire_h("Metal2", x_start, x_start + 0.6, yt)
            continue
        xb = bus_x[net]
        canvas.wire_h("Metal3", xb - WIRE / 2, x_end, yt)
        canvas.rect("Via2", xb - VIA_SIZE / 2, yt - VIA_SIZE / 2, xb + VIA_SIZE / 2, yt + VIA_SIZE / 2)

    for net, xb in bus_x.items():
        ys = [yt for (k, n), yt in track_y.items() if n == net]
        # Keeps a bus with one track above the kit's minimum Metal2 area
        low, high = min(ys) - 0.5, max(ys) + 0.5
        box = canvas.wire_v("Metal2", xb, low, high)
        canvas.label("Metal2", net, box)

    # Substrate ring, the VSS port
    ring_bottom = round(-RING_CLEARANCE - RING_WIDTH, 3)
    ring_top = round(array_top + RING_CLEARANCE + RING_WIDTH, 3)
    ring_right = round(right_end + RING_CLEARANCE + RING_WIDTH, 3)
    outer = db.DBox(ring_left, ring_bottom, ring_right, ring_top)
    ring = guard_ring.draw(canvas, "substrate", outer, RING_WIDTH)
    canvas.label("Metal1", "VSS", ring.port)

    canvas.write(path)
    return canvas
