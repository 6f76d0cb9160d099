"""Reads units, port labels and rows back from a generated GDS."""

from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATE_POLY = (5, 0)
EMITTER_WINDOW = (33, 0)
POLY_RESISTOR = (128, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL1_TEXT = (8, 25)
METAL2_TEXT = (10, 25)


class LayoutReadError(RuntimeError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutReadError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutReadError(f"{path} is not a readable layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutReadError(f"{path} has {len(tops)} top cells, one is expected")
    return layout, tops[0]


def boxes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(top.begin_shapes_rec(index)).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def labels(layout, top, layer):
    """Port texts placed in the top cell itself."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    for shape in top.shapes(index).each():
        if shape.is_text():
            text = shape.dtext
            found.append((text.string, text.x, text.y))
    return found


def npn_units(path):
    """Every npn13G2 unit as (x, y, emitter port or None), from its emitter window."""
    layout, top = load(path)
    ports = labels(layout, top, METAL2_TEXT)
    units = []
    for window in boxes(layout, top, EMITTER_WINDOW):
        centre = window.center()
        names = [n for n, x, y in ports if n.startswith("E_") and abs(x - centre.x) < 1 and abs(y - centre.y) < 1]
        if len(names) > 1:
            raise LayoutReadError(f"unit at {centre} has emitter labels {names}")
        units.append((round(centre.x, 3), round(centre.y, 3), names[0] if names else None))
    if not units:
        raise LayoutReadError(f"{path} holds no npn13G2 unit")
    return units


def rppd_units(path):
    """Every rppd unit as (x, y, port labels on its heads), from its PolyRes body."""
    layout, top = load(path)
    ports = labels(layout, top, METAL1_TEXT)
    units = []
    for body in boxes(layout, top, POLY_RESISTOR):
        near = [
            n for n, x, y in ports
            if body.left - 1 <= x <= body.right + 1 and body.bottom - 1 <= y <= body.top + 1 and n != "VSS"
        ]
        units.append((round(body.center().x, 3), round(body.center().y, 3), sorted(near)))
    if not units:
        raise LayoutReadError(f"{path} holds no rppd unit")
    return units


def mos_instances(path):
    """Every MOS PCell instance in the top cell as (x, y, fingers), its fingers counted as GatPoly over Activ."""
    layout, top = load(path)
    activ, gate = (layout.find_layer(*layer) for layer in (ACTIV, GATE_POLY))
    found = []
    for instance in top.each_inst():
        cell = instance.cell
        if activ is None or gate is None:
            break
        fingers = (db.Region(cell.begin_shapes_rec(gate)) & db.Region(cell.begin_shapes_rec(activ))).merged()
        if fingers.is_empty():
            continue
        origin = instance.dcplx_trans.disp
        found.append((round(origin.x, 3), round(origin.y, 3), fingers.count()))
    if not found:
        raise LayoutReadError(f"{path} holds no MOS PCell")
    return found


def mos_fingers(path):
    """Centres of every MOS finger (GatPoly over Activ) in the flattened layout, in um."""
    layout, top = load(path)
    fingers = region(layout, top, GATE_POLY) & region(layout, top, ACTIV)
    if fingers.is_empty():
        raise LayoutReadError(f"{path} holds no MOS finger")
    centres = []
    for polygon in fingers.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        centres.append((round((box.left + box.right) / 2, 4), round((box.bottom + box.top) / 2, 4)))
    return sorted(centres, key=lambda c: (c[1], c[0]))


def rows(units):
    """Units grouped by row, bottom up, each row left to right."""
    by_y = {}
    for unit in units:
        by_y.setdefault(unit[1], []).append(unit)
    return [sorted(by_y[y]) for y in sorted(by_y)]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def ring_loop(layout, top, layer):
    """The outermost merged polygon on a layer, which must enclose every other one in its single hole.

    Returns the loop as a region and the bounding box of its hole, in um. Wiring tied into the
    ring (a dummy's Metal1 strip) makes the hole's outline other than a rectangle.
    """
    polygons = list(region(layout, top, layer).each())
    if not polygons:
        raise LayoutReadError(f"no shapes on layer {layer}")
    outer = max(polygons, key=lambda p: p.bbox().area())
    if outer.holes() != 1:
        raise LayoutReadError(f"the outermost shape on layer {layer} has {outer.holes()} holes, a closed ring has 1")
    hole = db.Polygon(list(outer.each_point_hole(0)))
    hole_region = db.Region(hole)
    for polygon in polygons:
        if polygon is not outer and not (db.Region(polygon) - hole_region).is_empty():
            raise LayoutReadError(f"a shape at {polygon.bbox().to_dtype(layout.dbu)} on layer {layer} lies outside the ring")
    return db.Region(outer), hole.bbox().to_dtype(layout.dbu)


def wide_line_spaces(layout, top, layer, space, width, run):
    """Spaces under `space` beside a part of a line wider than `width`, over a parallel run longer than `run`.

    Returns (space, box of the two facing edges) in um, closest first. The part of either facing edge
    that bounds a wide part of its line must itself be longer than the run.
    """
    metal = region(layout, top, layer)
    if metal.is_empty():
        raise LayoutReadError(f"no shapes on layer {layer}")
    dbu = layout.dbu
    half = round(width / dbu) // 2
    run_dbu = round(run / dbu)
    wide_edges = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, run_dbu + 1, None)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            beside = db.Edges([edge]) & wide_edges
            if sum(part.length() for part in beside.each()) > run_dbu:
                found.append((round(pair.distance() * dbu, 4), pair.bbox().to_dtype(dbu)))
                break
    return sorted(found, key=lambda f: f[0])
