import io
import json

import hdl21 as h
import klayout.db as db
import pytest

from farbias import kit
from farbias.build import main as build_main
from farbias.cells import PRIMITIVES, by_name
from farbias.circuits import primitives as circuits
from farbias.layout import guard_ring, ring_cell
from farbias.layout.draw import Canvas
from farbias.primitives import GuardRingCell, MosArray, ParameterError
from layout_reading import LayoutReadError, labels, load, region, ring_loop

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
EXTBLOCK = (111, 0)
METAL1_TEXT = (8, 25)
METAL2_TEXT = (10, 25)
DEVICE_LAYERS = (ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, SALBLOCK, EXTBLOCK)



def ring_kind(cell):
    if isinstance(cell, GuardRingCell):
        return cell.ring
    if isinstance(cell, MosArray):
        return cell.ring()
    return "substrate"


def supply(cell):
    return cell.supply() if isinstance(cell, (GuardRingCell, MosArray)) else "VSS"


RING_CELLS = [c for c in PRIMITIVES if isinstance(c, GuardRingCell)]
MOS_CELLS = [c for c in PRIMITIVES if isinstance(c, MosArray)]
SUBSTRATE_CELLS = [c for c in PRIMITIVES if ring_kind(c) == "substrate"]
WELL_CELLS = [c for c in PRIMITIVES if ring_kind(c) == "well"]
TOLERANCE_UM = 0.001


def um(layout, value):
    return round(value / layout.dbu)


def read(gds_dir, cell):
    layout, top = load(gds_dir / f"{cell.name}.gds")
    activ, hole = ring_loop(layout, top, ACTIV)
    return layout, top, activ, hole


def device_extent(layout, top, hole):
    """Bounding box of every device shape wholly inside the ring's hole."""
    inside = db.Region(hole.to_itype(layout.dbu))
    shapes = db.Region()
    for layer in DEVICE_LAYERS:
        shapes += region(layout, top, layer).inside(inside)
    return shapes.bbox().to_dtype(layout.dbu)


def on(layout, shapes, x, y):
    point = db.Point(um(layout, x), um(layout, y))
    return any(polygon.inside(point) for polygon in shapes.each())


@pytest.mark.parametrize("cell", PRIMITIVES, ids=lambda c: c.name)
def test_activ_and_metal1_rings_are_closed_around_everything(gds_dir, cell):
    layout, top, activ, hole = read(gds_dir, cell)
    metal, metal_hole = ring_loop(layout, top, METAL1)

    # Metal1 sits 0.08 um inside the Activ on both edges
    inset = guard_ring.METAL_INSET
    outer = activ.bbox().to_dtype(layout.dbu)
    metal_outer = metal.bbox().to_dtype(layout.dbu)
    assert metal_outer.left == pytest.approx(outer.left + inset, abs=TOLERANCE_UM)
    assert metal_outer.top == pytest.approx(outer.top - inset, abs=TOLERANCE_UM)
    assert metal_hole.left == pytest.approx(hole.left - inset, abs=TOLERANCE_UM)
    assert metal_hole.top == pytest.approx(hole.top + inset, abs=TOLERANCE_UM)


@pytest.mark.parametrize("cell", PRIMITIVES, ids=lambda c: c.name)
def test_ring_has_contacts_on_every_side(gds_dir, cell):
    layout, top, activ, hole = read(gds_dir, cell)
    metal, _ = ring_loop(layout, top, METAL1)
    contacts = region(layout, top, CONT).inside(activ)
    assert (contacts - metal).is_empty()
    centres = [polygon.bbox().center().to_dtype(layout.dbu) for polygon in contacts.each()]
    sides = {
        "left": [c for c in centres if c.x < hole.left],
        "right": [c for c in centres if c.x > hole.right],
        "bottom": [c for c in centres if c.y < hole.bottom],
        "top": [c for c in centres if c.y > hole.top],
    }
    assert all(sides.values()), {side: len(found) for side, found in sides.items()}


@pytest.mark.parametrize("cell", SUBSTRATE_CELLS, ids=lambda c: c.name)
def test_substrate_ring_is_ptap(gds_dir, cell):
    layout, top, activ, _ = read(gds_dir, cell)
    enclosure = kit.rules()["pSD_c1"]
    assert (activ.sized(um(layout, enclosure)) - region(layout, top, PSD)).is_empty()
    assert (activ & region(layout, top, NWELL)).is_empty()
    assert (activ & region(layout, top, NSD)).is_empty()


@pytest.mark.parametrize("cell", WELL_CELLS, ids=lambda c: c.name)
def test_well_ring_is_ntap_in_nwell(gds_dir, cell):
    layout, top, activ, hole = read(gds_dir, cell)
    well = region(layout, top, NWELL)
    assert (activ & region(layout, top, PSD)).is_empty()
    assert (activ & region(layout, top, NSD)).is_empty()
    assert (activ.sized(um(layout, 0.24)) - well).is_empty()
    # The device's bulk is the same NWell
    assert (db.Region(hole.to_itype(layout.dbu)) - well).is_empty()
    assert well.count() == 1


def test_well_enclosure_by_hand(gds_dir):
    # Ring outer edge grown by NW.e on every side, and no further
    layout, top, activ, _ = read(gds_dir, by_name("ring_well_wide"))
    outer = activ.bbox().to_dtype(layout.dbu)
    well = region(layout, top, NWELL).bbox().to_dtype(layout.dbu)
    for edge in ("left", "bottom"):
        assert getattr(outer, edge) - getattr(well, edge) == pytest.approx(0.24, abs=TOLERANCE_UM)
    for edge in ("right", "top"):
        assert getattr(well, edge) - getattr(outer, edge) == pytest.approx(0.24, abs=TOLERANCE_UM)


@pytest.mark.parametrize("cell", RING_CELLS, ids=lambda c: c.name)
def test_device_sits_inside_at_its_space(gds_dir, cell):
    layout, top, activ, hole = read(gds_dir, cell)
    instances = [instance.dbbox() for instance in top.each_inst()]
    assert len(instances) == 1
    assert hole.contains(instances[0].p1) and hole.contains(instances[0].p2)

    device = device_extent(layout, top, hole)
    assert device.left - hole.left == pytest.approx(cell.space_x_um, abs=TOLERANCE_UM)
    assert hole.right - device.right == pytest.approx(cell.space_x_um, abs=TOLERANCE_UM)
    assert device.bottom - hole.bottom == pytest.approx(cell.space_y_um, abs=TOLERANCE_UM)
    assert hole.top - device.top == pytest.approx(cell.space_y_um, abs=TOLERANCE_UM)
    wall = hole.left - activ.bbox().to_dtype(layout.dbu).left
    assert wall == pytest.approx(cell.width_um, abs=TOLERANCE_UM)


def test_small_substrate_ring_by_hand(gds_dir):
    # nmos 1 um by 0.5 um, one finger: Activ 1.18 um wide, source strap down to -0.5, gate strap up to 1.5.
    # Hole: 0.34 um beyond that, wall 0.42 um, pSD 0.03 um beyond the wall: 2.76 by 3.58 um.
    layout, top, activ, hole = read(gds_dir, by_name("ring_substrate_small"))
    assert (hole.left, hole.bottom, hole.right, hole.top) == pytest.approx((-0.34, -0.84, 1.52, 1.84), abs=TOLERANCE_UM)
    cell = top.dbbox()
    assert (cell.width(), cell.height()) == pytest.approx((2.76, 3.58), abs=TOLERANCE_UM)


@pytest.mark.parametrize("cell", PRIMITIVES, ids=lambda c: c.name)
def test_supply_port_is_on_the_ring(gds_dir, cell):
    layout, top, _, _ = read(gds_dir, cell)
    metal, _ = ring_loop(layout, top, METAL1)
    found = [(x, y) for name, x, y in labels(layout, top, METAL1_TEXT) if name == supply(cell)]
    assert len(found) == 1
    assert on(layout, metal, *found[0])


@pytest.mark.parametrize("cell", RING_CELLS + MOS_CELLS, ids=lambda c: c.name)
def test_every_port_is_labelled_on_metal(gds_dir, cell):
    layout, top, _, hole = read(gds_dir, cell)
    named = []
    for text, layer in ((METAL1_TEXT, METAL1), (METAL2_TEXT, METAL2)):
        shapes = region(layout, top, layer)
        for name, x, y in labels(layout, top, text):
            assert on(layout, shapes, x, y), name
            if name != supply(cell):
                assert hole.contains(db.DPoint(x, y)), name
            named.append(name)
    assert sorted(named) == sorted(cell.ports())


def test_cut_ring_is_not_closed(tmp_path):
    canvas = Canvas("cut")
    guard_ring.draw(canvas, "substrate", db.DBox(0, 0, 10, 8))
    gap = db.Region(db.DBox(4, -1, 7, 2).to_itype(canvas.layout.dbu))
    for name in ("Activ", "Metal1"):
        layer = canvas.layer(name)
        shapes = db.Region(canvas.top.shapes(layer)) - gap
        canvas.top.shapes(layer).clear()
        canvas.top.shapes(layer).insert(shapes)
    canvas.write(tmp_path / "cut.gds")
    layout, top = load(tmp_path / "cut.gds")
    for layer in (ACTIV, METAL1):
        with pytest.raises(LayoutReadError, match="0 holes"):
            ring_loop(layout, top, layer)


def test_ring_refuses_unknown_kind():
    with pytest.raises(guard_ring.RingError, match="unknown ring kind 'deep'"):
        guard_ring.draw(Canvas("bad"), "deep", db.DBox(0, 0, 10, 10))


def test_ring_refuses_a_wall_under_the_minimum():
    assert guard_ring.minimum_width() == pytest.approx(0.42)
    with pytest.raises(guard_ring.RingError, match="under the minimum 0.42 um"):
        guard_ring.draw(Canvas("bad"), "well", db.DBox(0, 0, 10, 10), width=0.415)


def test_ring_refuses_a_box_with_no_room_inside():
    with pytest.raises(guard_ring.RingError, match="no room"):
        guard_ring.draw(Canvas("bad"), "substrate", db.DBox(0, 0, 2, 10), width=1.0)


def test_minimum_spaces_follow_the_kind():
    assert guard_ring.minimum_space("substrate") == pytest.approx(0.34)
    assert guard_ring.minimum_space("well") == pytest.approx(0.21)
    with pytest.raises(guard_ring.RingError):
        guard_ring.minimum_space("deep")


def test_layout_refuses_pmos_in_substrate_ring(tmp_path):
    params = GuardRingCell("bad", "substrate", "pmos", 1.0, 0.5)
    with pytest.raises(ParameterError, match="pmos belongs in a well ring"):
        ring_cell.draw(params, tmp_path / "bad.gds")
    assert not (tmp_path / "bad.gds").exists()


def netlist(module):
    stream = io.StringIO()
    h.netlist(module, stream, fmt="spice")
    return stream.getvalue()


def test_well_cell_schematic():
    text = netlist(circuits.guard_ring_cell(by_name("ring_well_medium")))
    assert ".SUBCKT ring_well_medium\n+ D G S VDD" in text
    assert text.count("+ sg13_lv_pmos") == 1
    assert "sg13_lv_nmos" not in text
    assert "+ D G S VDD \n+ sg13_lv_pmos\n+ w='4u' l='1u' ng='4' m='1'" in text


def test_substrate_cell_schematics():
    text = netlist(circuits.guard_ring_cell(by_name("ring_substrate_tall")))
    assert "+ P N VSS \n+ rppd\n+ w='1u' l='10u' m='1'" in text
    text = netlist(circuits.guard_ring_cell(by_name("ring_substrate_small")))
    assert "+ D G S VSS \n+ sg13_lv_nmos\n+ w='1u' l='0.5u' ng='1' m='1'" in text


def test_schematic_refuses_nmos_in_well_ring():
    with pytest.raises(ParameterError, match="nmos belongs in a substrate ring"):
        circuits.guard_ring_cell(GuardRingCell("bad", "well", "nmos", 1.0, 0.5))


def test_build_writes_a_ring_cell(tmp_path):
    assert build_main(["netlist", "ring_well_small", "--out", str(tmp_path)]) == 0
    assert "sg13_lv_pmos" in (tmp_path / "netlist" / "ring_well_small.spice").read_text()


def tech_copy(tmp_path, change):
    params = json.loads(kit.tech_file().read_text())
    change(params["techParams"])
    path = tmp_path / "tech.json"
    path.write_text(json.dumps(params))
    return path


def test_kit_rules_read_from_the_kit():
    rules = kit.rules()
    assert rules == kit.CHECKED_RULES
    assert isinstance(json.loads(kit.tech_file().read_text())["techParams"]["nmos_minW"], str)


def test_kit_rule_that_differs_fails(tmp_path):
    path = tech_copy(tmp_path, lambda params: params.update(Cnt_b=0.2))
    with pytest.raises(kit.KitError, match="Cnt_b = 0.2 um, the layouts were checked with 0.18 um"):
        kit.read_rules(path)


def test_kit_rule_missing_fails(tmp_path):
    path = tech_copy(tmp_path, lambda params: params.pop("NW_e"))
    with pytest.raises(kit.KitError, match="no rule NW_e"):
        kit.read_rules(path)


def test_kit_rule_garbled_fails(tmp_path):
    path = tech_copy(tmp_path, lambda params: params.update(pmos_minL="short"))
    with pytest.raises(kit.KitError, match="not a length"):
        kit.read_rules(path)


def test_kit_technology_file_missing_or_unreadable_fails(tmp_path):
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.read_rules(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{techParams: ")
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.read_rules(tmp_path / "garbled.json")
