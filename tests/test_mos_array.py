import re
import subprocess

import klayout.db as db
import pytest

from farbias.build import main as build_main
from farbias.cells import PRIMITIVES
from farbias.layout import mos_array, mos_strap
from farbias.layout.draw import Canvas
from farbias.primitives import CentroidPair, MosArray, PmosMirror
from layout_reading import load, mos_fingers, mos_instances, region, rows

MOS_CELLS = [c for c in PRIMITIVES if isinstance(c, MosArray)]
TOLERANCE_UM = 0.001
# Layers of a unit's own straps, risers and vias
WIRING = [(5, 0), (6, 0), (8, 0), (10, 0), (19, 0)]


# The kit's PCells as the generator assumes them

PCELL_SIZES = sorted(
    {(c.device, c.fingers, c.finger_um(), c.l_um) for c in MOS_CELLS}
    | {(c.device, 1, c.finger_um(), c.l_um) for c in MOS_CELLS}
    | {("nmos", 2, 0.5, 0.13), ("pmos", 8, 0.5, 0.5), ("pmos", 2, 0.3, 10.0)}
)


@pytest.mark.parametrize("device,fingers,width,length", PCELL_SIZES)
def test_pcell_is_drawn_as_assumed(device, fingers, width, length):
    canvas = Canvas("probe")
    params = {"w": f"{width * fingers:g}u", "l": f"{length:g}u", "ng": str(fingers)}
    cell = canvas.pcell(device, params, 0, 0)
    drawn = mos_strap.read(canvas, cell, fingers)
    assert mos_array.differences(drawn, mos_array.expected_fingers(fingers, width, length)) == []


def test_narrow_finger_is_refused(tmp_path):
    # Under 0.3 um the PCell widens the Activ round its contacts, which the abutting rows do not allow for
    canvas = Canvas("probe")
    cell = canvas.pcell("nmos", {"w": "0.3u", "l": "0.13u", "ng": "2"}, 0, 0)
    drawn = mos_strap.read(canvas, cell, 2)
    assert "Activ at (0,0;1.44,0.3), expected (0,0;1.32,0.15)" in mos_array.differences(
        drawn, mos_array.expected_fingers(2, 0.15, 0.13)
    )
    mirror = PmosMirror(name="narrow", groups={"A": 2}, w_um=0.3, l_um=0.13, fingers=2)
    with pytest.raises(mos_array.LayoutError, match="not drawn as the generator assumes"):
        mos_array.draw(mirror, tmp_path / "narrow.gds")


def test_pitch_by_hand():
    # Gate length plus 0.38 um: 0.16 um columns and 0.11 um from each column to the gate
    assert mos_array.pitch_of(1.0) == pytest.approx(1.38)
    expected = mos_array.expected_fingers(4, 10.0, 2.0)
    assert expected.activ.right == pytest.approx(4 * 2.38 + 0.3)
    assert [c.center().x for c in expected.columns] == pytest.approx([0.15, 2.53, 4.91, 7.29, 9.67])
    assert [g.left for g in expected.gates] == pytest.approx([0.34, 2.72, 5.10, 7.48])


def test_a_moved_column_is_reported():
    expected = mos_array.expected_fingers(2, 1.0, 1.0)
    columns = list(expected.columns)
    columns[1] = columns[1].moved(db.DVector(0.005, 0))
    drawn = mos_strap.Fingers(expected.activ, tuple(columns), expected.gates)
    found = mos_array.differences(drawn, expected)
    assert len(found) == 1 and found[0].startswith("column 1 at")


def test_a_missing_gate_is_reported():
    expected = mos_array.expected_fingers(2, 1.0, 1.0)
    drawn = mos_strap.Fingers(expected.activ, expected.columns, expected.gates[:1])
    assert mos_array.differences(drawn, expected) == ["3 columns and 1 gates, expected 3 and 2"]


# Placement


@pytest.mark.parametrize("cell", MOS_CELLS, ids=lambda c: c.name)
def test_one_gate_pitch_along_every_row(gds_dir, cell):
    pitch = mos_array.pitch_of(cell.l_um)
    fingers = mos_fingers(gds_dir / f"{cell.name}.gds")
    by_row = rows([(x, y) for x, y in fingers])
    assert len(by_row) == cell.rows
    for row in by_row:
        steps = [round(b[0] - a[0], 3) for a, b in zip(row, row[1:])]
        inner = steps[1:-1]
        assert inner == pytest.approx([pitch] * len(inner), abs=TOLERANCE_UM)
        if isinstance(cell, PmosMirror):
            # The dummies share the row's outer source columns
            assert steps[0] == pytest.approx(pitch, abs=TOLERANCE_UM)
        else:
            # Own Activ, 0.21 um from the row's
            assert steps[0] == pytest.approx(pitch + 0.3 + 0.21, abs=TOLERANCE_UM)
        assert steps[-1] == pytest.approx(steps[0], abs=TOLERANCE_UM)
        assert steps[0] <= 1.5 * pitch


@pytest.mark.parametrize("cell", MOS_CELLS, ids=lambda c: c.name)
def test_units_abut(gds_dir, cell):
    unit = cell.fingers * mos_array.pitch_of(cell.l_um)
    for row in rows(mos_instances(gds_dir / f"{cell.name}.gds")):
        xs = [x for x, _, fingers in row if fingers > 1]
        assert xs == pytest.approx([index * unit for index in range(len(xs))], abs=TOLERANCE_UM)


def unit_wiring(layout, top, x, y, unit, width):
    """A unit's wiring between its source strap and its gate strap, moved to the origin."""
    window = db.DBox(x, y + mos_strap.SOURCE_STRAP[0], x + unit, y + width + mos_strap.STRAP_POLY[1])
    clip = db.Region(window.to_itype(layout.dbu))
    shift = db.Vector(-round(x / layout.dbu), -round(y / layout.dbu))
    return [(region(layout, top, layer) & clip).moved(shift) for layer in WIRING]


@pytest.mark.parametrize("cell", MOS_CELLS, ids=lambda c: c.name)
def test_every_unit_is_wired_alike(gds_dir, cell):
    path = gds_dir / f"{cell.name}.gds"
    layout, top = load(path)
    unit = cell.fingers * mos_array.pitch_of(cell.l_um)
    units = [(x, y) for x, y, fingers in mos_instances(path) if fingers > 1]
    assert len(units) == sum(cell.groups.values())
    first = unit_wiring(layout, top, *units[0], unit, cell.finger_um())
    assert all(not shapes.is_empty() for shapes in first)
    for x, y in units[1:]:
        other = unit_wiring(layout, top, x, y, unit, cell.finger_um())
        for layer, a, b in zip(WIRING, first, other):
            assert (a ^ b).is_empty(), f"unit at ({x}, {y}) differs on {layer}"


def test_pair_refuses_a_dummy_past_one_and_a_half_pitches(tmp_path):
    # At L = 0.63 um the dummy stands 1.01 + 0.51 = 1.52 um from the row, over 1.5 pitches (1.515 um)
    pair = CentroidPair(name="short", device="nmos", groups={"A": 2, "B": 2}, w_um=2.0, l_um=0.63, fingers=2, rows=2)
    with pytest.raises(mos_array.LayoutError, match="over 1.5 times the 1.01 um pitch"):
        mos_array.draw(pair, tmp_path / "short.gds")


def test_pair_takes_a_dummy_at_one_and_a_half_pitches(tmp_path):
    # At L = 0.64 um the dummy stands 1.53 um from the row, exactly 1.5 pitches
    pair = CentroidPair(name="edge", device="nmos", groups={"A": 2, "B": 2}, w_um=2.0, l_um=0.64, fingers=2, rows=2)
    mos_array.draw(pair, tmp_path / "edge.gds")
    assert (tmp_path / "edge.gds").is_file()


def test_generator_refuses_bad_parameters(tmp_path):
    pair = CentroidPair(name="odd", device="nmos", groups={"A": 2, "B": 2}, w_um=3.0, l_um=1.0, fingers=3, rows=2)
    with pytest.raises(ValueError, match="even number"):
        mos_array.draw(pair, tmp_path / "odd.gds")
    assert not (tmp_path / "odd.gds").exists()


# Extraction: one device a finger, dummies tied to the ring's net

EXTRACT_CONFIG = """kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = [{cells}]
layout = "build/gds/{{cell}}.gds"
schematic = "build/netlist/{{cell}}.spice"
parasitics = "rc"
"""
DEVICE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) ", re.MULTILINE)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Every MOS cell built into a folder of its own and extracted there with signoff extract."""
    root = tmp_path_factory.mktemp("extract")
    names = [c.name for c in MOS_CELLS]
    for view in ("netlist", "gds"):
        assert build_main([view, *names, "--out", str(root / "build")]) == 0
    (root / "signoff").mkdir()
    config = root / "signoff" / "extract.toml"
    config.write_text(EXTRACT_CONFIG.format(cells=", ".join(f'"{n}"' for n in names)))
    result = subprocess.run(
        ["signoff", "extract", "signoff/extract.toml"], cwd=root, capture_output=True, text=True, timeout=600
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return root / "build" / "extracted"


# Magic extracts one device a finger: the units' fingers and one dummy finger at each row end
EXPECTED_DEVICES = {
    "pmos_mirror_core": (5 * 4, 2),
    "pmos_mirror_fanout": (15 * 4, 2),
    "pmos_mirror_2row": (8 * 2, 4),
    "pair_ota1_nmos": (8 * 2, 4),
    "pair_ota3_nmos": (4 * 2, 4),
    "pair_ota2_pmos": (8 * 4, 4),
}


def test_expected_devices_cover_every_mos_cell():
    assert sorted(EXPECTED_DEVICES) == sorted(c.name for c in MOS_CELLS)
    for cell in MOS_CELLS:
        working, dummies = EXPECTED_DEVICES[cell.name]
        assert working == sum(cell.groups.values()) * cell.fingers
        assert dummies == sum(row.count(None) for row in cell.grid())


@pytest.mark.parametrize("cell", MOS_CELLS, ids=lambda c: c.name)
def test_extraction_holds_every_finger_and_dummy(extracted, cell):
    text = (extracted / f"{cell.name}.spice").read_text()
    devices = DEVICE.findall(text)
    supply = cell.supply()
    net = lambda name: name.split("__")[0]
    dummies = [d for d in devices if all(net(t) == supply for t in d[:4])]
    assert {d[4] for d in devices} == {f"sg13_lv_{cell.device}"}
    assert (len(devices) - len(dummies), len(dummies)) == EXPECTED_DEVICES[cell.name]
    # Working fingers have their bulk on the ring and their gate on a gate port
    for d, g, s, b in (d[:4] for d in devices if d not in dummies):
        assert net(b) == supply
        assert net(g) in {cell.gate(group) for group in cell.groups}
