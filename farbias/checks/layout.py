"""Layout check of matched devices: end dummies, dummy ties, guard rings and MOS centroids, read from GDS layers alone.

We flatten each top cell, find the devices, taps and wiring on the kit's drawing layers, and
join them into nets with klayout.db. Then every row of like devices must end in a dummy at
both sides, every dummy must sit on the net of its ring, every group of like devices must
lie inside one closed ring of the right kind, and like MOS fingers or npn13G2 units that
share their nets must share one centroid with every other such set.

A device is an npn13G2 (one TRANS shape holding emitter windows), a MOS finger (GatPoly over
Activ, pmos where pSD covers it, else nmos) or an rppd body (PolyRes, with the GatPoly heads
touching it as its terminals). A dummy is a device whose terminals are all on one net. A ring
is a closed tap loop with a hole: ptap is Activ under pSD outside NWell, ntap is Activ inside
NWell without pSD. The loop must carry contacts to a Metal1 loop that also runs round the
devices. Tap and Metal1 narrower than the ring generator's narrowest wall do not close a loop,
and the contacts must follow each other all round it.

Usage: python -m farbias.checks.layout GDS [GDS ...]
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import KitError
from ..layout import guard_ring

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSDBlock": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "TRANS": (26, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "EmWind": (33, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
METAL_STACK = [
    "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
    "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2",
]
TEXT_DATATYPE = 25
REQUIRED = ("Activ", "Cont", "Metal1")
DEVICE_LAYERS = ("EmWind", "GatPoly", "PolyRes")

# The npn13G2 PCell draws its own substrate tie from 0.2 to 0.7 um outside TRANS. No tap that
# close to TRANS counts towards a ring, so a unit's tie never passes for a guard ring.
NPN_TIE_REACH_UM = 0.7

# A ring needs a contact at least every this many um along its loop, counted between contact
# edges. That is over the widest gap the ring generator draws (under 0.94 um, at the corners of a
# 1 um wall), and it catches a bare wall that the kit's 20 um latch-up reach (LU.b) passes.
CONTACT_GAP_UM = 1.0

# Neighbours further apart than this many times a row's closest pitch start a new row
ROW_SPLIT = 1.5

# Like MOS fingers or npn13G2 units on different nets must centre within this distance of each other
CENTROID_TOLERANCE_UM = 0.005
MOS_KINDS = ("nmos", "pmos")
NPN = "npn13G2"

SUBSTRATE, WELL = "substrate", "well"
RING_KIND = {"npn13G2": SUBSTRATE, "nmos": SUBSTRATE, "rppd": SUBSTRATE, "pmos": WELL}


class LayoutCheckError(RuntimeError):
    pass


@dataclass
class Finding:
    cell: str
    rule: str
    x: float
    y: float
    message: str

    def __str__(self):
        return f"{self.cell} {self.rule} ({self.x:.3f}, {self.y:.3f}) um: {self.message}"


@dataclass
class Device:
    kind: str
    size: tuple
    box: db.Box
    footprint: db.Region
    terminals: dict
    gate: db.Region = None

    @property
    def centre(self):
        return self.box.center()

    @property
    def exact_centre(self):
        """Centre of the box in dbu, without rounding to the grid."""
        return ((self.box.left + self.box.right) / 2, (self.box.bottom + self.box.top) / 2)

    @property
    def nets(self):
        return {net for nets in self.terminals.values() for net in nets}

    @property
    def dummy(self):
        return len(self.nets) == 1 and all(self.terminals.values())

    def signature(self):
        return tuple(sorted((name, tuple(sorted(set(nets)))) for name, nets in self.terminals.items()))

    def matching(self):
        """The signature without an npn's emitter, which every unit has of its own."""
        return tuple((name, nets) for name, nets in self.signature() if not (self.kind == NPN and name == "E"))


@dataclass
class Ring:
    kind: str
    loop: db.Polygon
    holes: list
    metal: list
    net: int
    well: db.Region = None
    contacted: bool = True


class Extraction:
    """Flat layers, derived device and tap layers, and the nets that join them."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.cell_name = cell.name
        self.raw = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            self.raw[name] = region.merged()

        missing = [name for name in REQUIRED if self.raw[name].is_empty()]
        if missing:
            names = ", ".join(f"{n} ({LAYERS[n][0]}/{LAYERS[n][1]})" for n in missing)
            raise LayoutCheckError(f"cell {cell.name} has no shapes on {names}, which the check needs")
        if all(self.raw[name].is_empty() for name in DEVICE_LAYERS):
            names = ", ".join(f"{n} ({LAYERS[n][0]}/{LAYERS[n][1]})" for n in DEVICE_LAYERS)
            raise LayoutCheckError(f"cell {cell.name} has no shapes on any device layer ({names})")

        raw = self.raw
        # Devices
        self.trans = raw["TRANS"]
        self.emitter = raw["EmWind"] & raw["TRANS"]
        self.collector = (raw["Activ"] & raw["TRANS"]) - raw["nSDBlock"]
        self.base = (raw["nSDBlock"] & raw["TRANS"]) - raw["EmWind"]
        self.resistor = raw["PolyRes"]
        self.poly = raw["GatPoly"] - raw["PolyRes"]
        self.gate = (raw["GatPoly"] & raw["Activ"]) - raw["PolyRes"] - raw["TRANS"]

        # Diffusion and taps
        diffusion = raw["Activ"] - raw["GatPoly"] - raw["TRANS"]
        self.pactive = (raw["Activ"] & raw["pSD"]) - raw["TRANS"]
        self.nactive = raw["Activ"] - raw["pSD"] - raw["TRANS"]
        self.ptap = (diffusion & raw["pSD"]) - raw["NWell"]
        self.psd = diffusion & raw["pSD"] & raw["NWell"]
        self.ntap = (diffusion - raw["pSD"]) & raw["NWell"]
        self.nsd = (diffusion - raw["pSD"]) - raw["NWell"]

        self._connect(layout, cell)

    def _connect(self, layout, cell):
        l2n = db.LayoutToNetlist(cell.name, self.dbu)
        self.l2n = l2n
        registered = {}

        def register(name, region):
            l2n.register(region, name)
            l2n.connect(region)
            registered[name] = region
            return region

        for name in METAL_STACK:
            register(name, self.raw[name])
        cont = register("Cont", self.raw["Cont"])
        for name in ("ptap", "psd", "ntap", "nsd", "poly", "collector", "base"):
            l2n.connect(register(name, getattr(self, name)), cont)
        l2n.connect(register("emitter", self.emitter), registered["Metal1"])
        for lower, via, upper in zip(METAL_STACK[0::2], METAL_STACK[1::2], METAL_STACK[2::2]):
            l2n.connect(registered[lower], registered[via])
            l2n.connect(registered[via], registered[upper])
        l2n.connect(cont, registered["Metal1"])

        # Port labels name the nets in the messages
        for name in METAL_STACK[0::2]:
            layer, _ = LAYERS[name]
            index = layout.find_layer(layer, TEXT_DATATYPE)
            if index is None:
                continue
            texts = db.Texts(cell.begin_shapes_rec(index))
            l2n.register(texts, f"{name}_text")
            l2n.connect(registered[name], texts)

        l2n.extract_netlist()
        self.layers = registered
        self.names = {}

    def net(self, layer, polygon):
        """Net id of the shape of a registered layer that holds the given polygon."""
        region = self.layers[layer]
        net = self.l2n.probe_net(region, inner_point(polygon))
        if net is None:
            raise LayoutCheckError(f"{self.cell_name}: no net found on {layer} at {polygon.bbox().center()}")
        self.names[net.cluster_id] = net.expanded_name()
        return net.cluster_id

    def net_name(self, net):
        name = self.names.get(net, "")
        return name if name and not name.startswith("$") else "an unlabelled net"


def inner_point(polygon):
    """A point strictly inside a polygon, as the vertex mean of one convex piece."""
    points = list(polygon.decompose_convex()[0].each_point())
    x = sum(p.x for p in points) / len(points)
    y = sum(p.y for p in points) / len(points)
    return db.Point(round(x), round(y))


def polygons(region):
    return list(region.merged().each())


def region_of(polygon):
    return db.Region(polygon)


# Devices


def npn_devices(ext):
    reach = round(NPN_TIE_REACH_UM / ext.dbu)
    found = []
    for body in polygons(ext.trans):
        area = region_of(body)
        emitters = polygons(ext.emitter & area)
        if not emitters:
            continue
        windows = db.Region()
        for window in emitters:
            windows.insert(window)
        box = windows.bbox()
        terminals = {
            "C": [ext.net("collector", p) for p in polygons(ext.collector & area)],
            "B": [ext.net("base", p) for p in polygons(ext.base & area)],
            "E": [ext.net("emitter", p) for p in emitters],
        }
        found.append(Device(
            kind=NPN,
            size=(len(emitters), box.width(), box.height()),
            box=box,
            footprint=area.sized(reach),
            terminals=terminals,
        ))
    return found


def mos_devices(ext):
    found = []
    for finger in polygons(ext.gate):
        gate = region_of(finger)
        ptype = (gate - ext.raw["pSD"]).is_empty()
        kind = "pmos" if ptype else "nmos"
        active = ext.pactive if ptype else ext.nactive
        island = active.interacting(gate)
        sides = []
        for piece in polygons((island - ext.raw["GatPoly"]).interacting(gate.sized(1))):
            layer = "psd" if ptype else "nsd"
            if ptype and not (region_of(piece) - ext.raw["NWell"]).is_empty():
                layer = "ptap"
            if not ptype and not (region_of(piece) & ext.raw["NWell"]).is_empty():
                layer = "ntap"
            sides.append(ext.net(layer, piece))
        box = finger.bbox()
        found.append(Device(
            kind=kind,
            size=(box.width(), box.height()),
            box=box,
            footprint=island.merged(),
            terminals={"G": [ext.net("poly", poly) for poly in polygons(ext.poly & gate)][:1], "SD": sides},
            gate=gate,
        ))
    return found


def rppd_devices(ext):
    found = []
    for body in polygons(ext.resistor):
        area = region_of(body)
        heads = polygons(ext.poly.interacting(area.sized(1)))
        box = body.bbox()
        footprint = area.dup()
        for head in heads:
            footprint.insert(head)
        found.append(Device(
            kind="rppd",
            size=(box.width(), box.height()),
            box=box,
            footprint=footprint.merged(),
            terminals={"heads": [ext.net("poly", head) for head in heads]},
        ))
    return found


# Rings


def ring_walls():
    """Least Activ and Metal1 width of a ring wall in um, from the ring generator and the kit's rules."""
    try:
        activ = guard_ring.minimum_width()
    except KitError as error:
        raise LayoutCheckError(f"cannot read the least ring wall from the kit: {error}") from None
    return activ, round(activ - 2 * guard_ring.METAL_INSET, 3)


def opened(region, width):
    """The region without every part narrower than width dbu (to one dbu less, as sizing goes by halves)."""
    step = (width - 1) // 2
    return region.sized(-step).sized(step).merged()


def surrounds(cover, hole):
    return any(piece.holes() and (hole - hull(piece)).is_empty() for piece in polygons(cover))


def rings(ext):
    activ_wall, metal_wall = ring_walls()
    metal_loops = [m for m in polygons(opened(ext.raw["Metal1"], round(metal_wall / ext.dbu))) if m.holes()]
    npn_ties = ext.trans.interacting(ext.emitter).sized(round(NPN_TIE_REACH_UM / ext.dbu))
    reach = round(CONTACT_GAP_UM / ext.dbu / 2)
    found = []
    for kind, taps, layer in ((SUBSTRATE, ext.ptap - npn_ties, "ptap"), (WELL, ext.ntap, "ntap")):
        for loop in polygons(opened(taps, round(activ_wall / ext.dbu))):
            if not loop.holes():
                continue
            area = region_of(loop)
            contacts = ext.raw["Cont"] & area
            metal = [m for m in metal_loops if not (region_of(m) & contacts).is_empty()]
            if not metal:
                continue

            # Contacts to the Metal1 loop, each reaching half the allowed gap along the tap loop
            joined = db.Region()
            for piece in metal:
                joined.insert(piece)
            cover = (contacts & joined).sized(reach) & area
            holes = [db.Region(db.Polygon(list(loop.each_point_hole(i)))) for i in range(loop.holes())]
            contacted = all(surrounds(cover, hole) for hole in holes)
            well = ext.raw["NWell"].interacting(area) if kind == WELL else None
            found.append(Ring(kind, loop, holes, metal, ext.net(layer, loop), well, contacted))
    return found


def enclosing(device, ring_list):
    """Keys (ring index, hole index) of every closed loop of the right kind round a device."""
    keys = []
    for ring_index, ring in enumerate(ring_list):
        if ring.kind != RING_KIND[device.kind]:
            continue
        if ring.kind == WELL and not (device.gate - ring.well).is_empty():
            continue
        wound = any(
            (device.footprint - hull(metal)).is_empty() and not (device.footprint - region_of(metal)).is_empty()
            for metal in ring.metal
        )
        if not wound:
            continue
        for hole_index, hole in enumerate(ring.holes):
            if (device.footprint - hole).is_empty():
                keys.append((ring_index, hole_index))
    return keys


def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def rows_of(group):
    """Rows of like devices, each with the names of its two ends.

    Devices whose centres lie within half a body height of the next one up form a row along x.
    Where every such row holds one device, the group stands as a column and is read along y.
    A row is split wherever neighbours stand more than ROW_SPLIT times its closest pitch apart.
    """
    def lines(across, reach):
        found = []
        for device in sorted(group, key=across):
            if found and across(device) - across(found[-1][-1]) <= reach:
                found[-1].append(device)
            else:
                found.append([device])
        return found

    def split(line, along):
        line = sorted(line, key=along)
        steps = [along(b) - along(a) for a, b in zip(line, line[1:])]
        if not steps:
            return [line]
        limit = ROW_SPLIT * min(steps)
        parts = [[line[0]]]
        for step, device in zip(steps, line[1:]):
            if step > limit:
                parts.append([])
            parts[-1].append(device)
        return parts

    body = group[0].box
    along_x = lines(lambda d: d.centre.y, body.height() / 2)
    if any(len(line) > 1 for line in along_x):
        ends, along, found = ("left", "right"), (lambda d: d.centre.x), along_x
    else:
        ends, along, found = ("bottom", "top"), (lambda d: d.centre.y), lines(lambda d: d.centre.x, body.width() / 2)
    return [(ends, part) for line in found for part in split(line, along)]


def centroid_spread(groups):
    """The two groups whose centroids lie farthest apart, as (key, key, distance).

    Groups map a sortable key to (x, y) points. Fewer than two groups give None. Pairs are
    taken in key order, so the answer does not depend on the order of the groups.
    """
    centroids = {}
    for key, points in groups.items():
        points = list(points)
        if not points:
            raise LayoutCheckError(f"group {key} holds no device")
        for point in points:
            finite = isinstance(point, (tuple, list)) and len(point) == 2 and all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) for value in point
            )
            if not finite:
                raise LayoutCheckError(f"group {key} holds {point!r}, which is not a point of two finite coordinates")
        centroids[key] = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
    if len(centroids) < 2:
        return None
    keys = sorted(centroids)
    worst = None
    for index, first in enumerate(keys):
        for second in keys[index + 1:]:
            distance = math.dist(centroids[first], centroids[second])
            if worst is None or distance > worst[2]:
                worst = (first, second, distance)
    return worst


# Rules


def check_cell(layout, cell):
    ext = Extraction(layout, cell)
    devices = npn_devices(ext) + mos_devices(ext) + rppd_devices(ext)
    if not devices:
        raise LayoutCheckError(f"cell {cell.name} holds no npn13G2, MOS or rppd device")
    ring_list = rings(ext)
    findings = []

    def finding(rule, device, message):
        findings.append(Finding(cell.name, rule, device.centre.x * ext.dbu, device.centre.y * ext.dbu, message))

    # A loop with a bare stretch counts as no ring, and the findings of its devices say why
    loops, bare = {}, {}
    for device in devices:
        keys = enclosing(device, ring_list)
        loops[id(device)] = [key for key in keys if ring_list[key[0]].contacted]
        bare[id(device)] = any(not ring_list[key[0]].contacted for key in keys)

    # Rows of like devices end in dummies
    groups = {}
    for device in devices:
        groups.setdefault((device.kind, device.size), []).append(device)
    for (kind, _), group in groups.items():
        for ends, row in rows_of(group):
            working = {d.signature() for d in row if not d.dummy}
            if len(working) < 2:
                continue
            for side, device in zip(ends, (row[0], row[-1])):
                if not device.dummy:
                    nets = ", ".join(sorted({ext.net_name(n) for n in device.nets}))
                    finding(
                        "missing_dummy", device,
                        f"{side} end of a row of {len(row)} {kind} is a working device on {nets}, not a dummy",
                    )

    # Dummies sit on the net of their ring
    for device in devices:
        if not device.dummy or not loops[id(device)]:
            continue
        inner, _ = min(loops[id(device)], key=lambda key: ring_list[key[0]].holes[key[1]].area())
        ring = ring_list[inner]
        net = next(iter(device.nets))
        if net != ring.net:
            finding(
                "dummy_off_ring", device,
                f"{device.kind} dummy is on {ext.net_name(net)}, its {ring.kind} ring is on {ext.net_name(ring.net)}",
            )

    # Like MOS fingers and like npn13G2 units on the same nets share one centroid with every
    # other such set, dummies left out. An npn set of one unit counts, since the core's Q1 is a
    # single unit amid Q2's eight. A MOS set of one finger is left out, and so are rppd units,
    # whose own head nets make every unit a set of one.
    tolerance = CENTROID_TOLERANCE_UM / ext.dbu
    for (kind, _), group in groups.items():
        if kind not in MOS_KINDS + (NPN,):
            continue
        by_nets = {}
        for device in group:
            if not device.dummy:
                by_nets.setdefault(device.matching(), []).append(device)
        least = 1 if kind == NPN else 2
        by_nets = {key: members for key, members in by_nets.items() if len(members) >= least}
        working = [device for members in by_nets.values() for device in members]
        spread = centroid_spread({key: [d.exact_centre for d in members] for key, members in by_nets.items()})
        if spread is None or spread[2] <= tolerance + 1e-6:
            continue
        first, second, distance = spread

        def nets(signature):
            return ", ".join(sorted({ext.net_name(net) for _, found in signature for net in found}))

        x = sum(d.exact_centre[0] for d in working) / len(working)
        y = sum(d.exact_centre[1] for d in working) / len(working)
        members = "units" if kind == NPN else "fingers"
        findings.append(Finding(
            cell.name, "off_centroid", x * ext.dbu, y * ext.dbu,
            f"{kind} {members} on {nets(first)} and on {nets(second)} centre {distance * ext.dbu:.4g} um apart, "
            f"over the {CENTROID_TOLERANCE_UM:g} um allowed",
        ))

    # Every group of like devices inside one closed loop
    for (kind, _), group in groups.items():
        ring_kind = RING_KIND[kind]
        outside = [d for d in group if not loops[id(d)]]
        for device in outside:
            message = f"{kind} is not inside a closed {ring_kind} ring"
            if bare[id(device)]:
                message += f", the loop round it has over {CONTACT_GAP_UM:g} um without a contact"
            finding("open_guard_ring", device, message)
        if outside:
            continue
        shared = set.intersection(*(set(loops[id(d)]) for d in group))
        if not shared:
            device = group[0]
            finding("open_guard_ring", device, f"the {len(group)} like {kind} devices are not all inside one {ring_kind} ring")
    return findings


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path} is not a readable GDS: {error}") from None
    if not layout.top_cells():
        raise LayoutCheckError(f"{path} holds no cell")

    # With a PCell library loaded, KLayout redraws that library's cells on reading and drops
    # the shapes stored in the file, so the check refuses to run in such a process.
    rebuilt = sorted({cell.name for cell in layout.each_cell() if cell.library() is not None})
    if rebuilt:
        raise LayoutCheckError(
            f"{path}: cells {', '.join(rebuilt)} were redrawn by a loaded PCell library, "
            "so run the check in a process of its own"
        )
    return layout


def check_file(path):
    layout = load(path)
    findings = []
    for cell in layout.top_cells():
        cell.flatten(True)
        findings += check_cell(layout, cell)
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m farbias.checks.layout",
        description=(
            "Flag rows without end dummies, dummies off their ring's net, devices outside a closed guard ring "
            "and like MOS fingers or npn13G2 units whose sets do not share one centroid."
        ),
    )
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    count = 0
    failed = False
    for path in args.gds:
        try:
            findings = check_file(path)
        except LayoutCheckError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        for item in findings:
            print(item)
        count += len(findings)
    layouts = f"{len(args.gds)} layout{'' if len(args.gds) == 1 else 's'}"
    found = f"{count} finding{'' if count == 1 else 's'}"
    print(f"layout check: {layouts}, {found}{', not every layout was read' if failed else ''}")
    if failed:
        return 2
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
