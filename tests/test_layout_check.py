import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from check_layouts import (
    CONT,
    METAL1,
    METAL2,
    MOS_PITCH,
    NWELL,
    PSD,
    RING_WIDTH,
    VIA1,
    Sketch,
    matched_rows,
    mos_in_ring,
    mos_row,
    rppd_stack,
    tap_ring,
)
from farbias.cells import PRIMITIVES, by_name
from farbias.checks.layout import Finding, LayoutCheckError, centroid_spread
from layout_reading import mos_fingers, npn_units, rows

ROOT = Path(__file__).parent.parent
FAULTS = Path(__file__).parent / "faults"
CLEAN = [cell.name for cell in PRIMITIVES]
FINDING = re.compile(r"(\S+) (\w+) \((-?\d+\.\d+), (-?\d+\.\d+)\) um: (.+)")
SUMMARY = re.compile(r"layout check: \d+ layouts?, \d+ findings?(, not every layout was read)?")


@dataclass
class Run:
    status: int
    findings: list
    errors: str


def check(*paths, env=None):
    """Run the command in a process of its own, since the tests load the kit's PCell library."""
    result = subprocess.run(
        [sys.executable, "-m", "farbias.checks.layout", *map(str, paths)],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=300,
    )
    lines = result.stdout.splitlines()
    assert lines and SUMMARY.fullmatch(lines[-1]), result.stdout + result.stderr
    findings = []
    for line in lines[:-1]:
        match = FINDING.fullmatch(line)
        assert match, f"unparsed line: {line}"
        cell, rule, x, y, message = match.groups()
        findings.append(Finding(cell, rule, float(x), float(y), message))
    return Run(result.returncode, findings, result.stderr)


def findings_of(path):
    run = check(path)
    assert run.status == (1 if run.findings else 0), run.errors
    return run.findings


def rules(findings):
    return sorted({f.rule for f in findings})


# Clean cells


@pytest.mark.parametrize("name", CLEAN)
def test_clean_cell_passes(gds_dir, name):
    assert findings_of(gds_dir / f"{name}.gds") == []


def test_command_passes_every_clean_cell(gds_dir):
    run = check(*sorted(gds_dir.glob("*.gds")))
    assert run.status == 0
    assert run.findings == []


# Planted faults on a copy of the project


def generate(tmp_path, patch, cell="npn_core_1x8"):
    """Copy farbias/, apply one patch from tests/faults, and run the copy's generator."""
    shutil.copytree(ROOT / "farbias", tmp_path / "farbias", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        applied = subprocess.run(
            ["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{patch}.patch")],
            cwd=tmp_path, capture_output=True, text=True,
        )
        assert applied.returncode == 0, applied.stdout + applied.stderr
    env = dict(os.environ, PYTHONPATH=str(tmp_path))
    source = subprocess.run(
        [sys.executable, "-c", "import farbias.layout.npn_array as m; print(m.__file__)"],
        cwd=tmp_path, env=env, capture_output=True, text=True,
    )
    assert Path(source.stdout.strip()).is_relative_to(tmp_path), source.stdout + source.stderr
    built = subprocess.run(
        [sys.executable, "-m", "farbias.build", "gds", cell, "--out", str(tmp_path / "build")],
        cwd=tmp_path, env=env, capture_output=True, text=True, timeout=600,
    )
    assert built.returncode == 0, built.stdout + built.stderr
    return tmp_path / "build" / "gds" / f"{cell}.gds"


@pytest.fixture(scope="module")
def core_rows(gds_dir):
    return rows(npn_units(gds_dir / "npn_core_1x8.gds"))


def test_unpatched_copy_passes(tmp_path):
    assert findings_of(generate(tmp_path, None)) == []


@pytest.mark.parametrize("patch,end", [("dummy_removed_left", 0), ("dummy_removed_right", -1)])
def test_dummy_removed(tmp_path, core_rows, patch, end):
    findings = findings_of(generate(tmp_path, patch))
    assert rules(findings) == ["missing_dummy"]
    assert len(findings) == 1
    # The row's new end unit is the working unit next to the removed dummy
    x, y, port = core_rows[0][1 if end == 0 else -2]
    assert port
    assert (findings[0].x, findings[0].y) == pytest.approx((x, y), abs=0.001)
    assert ("left" if end == 0 else "right") in findings[0].message


@pytest.mark.parametrize("patch,net", [("dummy_floating", "an unlabelled net"), ("dummy_on_collector", "C_Q2")])
def test_dummy_off_ring(tmp_path, core_rows, patch, net):
    findings = findings_of(generate(tmp_path, patch))
    assert rules(findings) == ["dummy_off_ring"]
    assert len(findings) == 1
    x, y, port = core_rows[0][0]
    assert port is None
    assert (findings[0].x, findings[0].y) == pytest.approx((x, y), abs=0.001)
    assert f"dummy is on {net}," in findings[0].message


@pytest.mark.parametrize("patch", ["ring_cut", "ring_deleted"])
def test_ring_open_or_deleted(tmp_path, core_rows, patch):
    findings = findings_of(generate(tmp_path, patch))
    assert rules(findings) == ["open_guard_ring"]
    units = sum(len(row) for row in core_rows)
    assert len(findings) == units


def test_mirror_dummy_removed(tmp_path, gds_dir):
    findings = findings_of(generate(tmp_path, "mirror_dummy_removed", "pmos_mirror_core"))
    assert rules(findings) == ["missing_dummy"]
    assert len(findings) == 1
    # The row's new end is the first finger of the first unit: five units of four fingers and the right dummy
    fingers = mos_fingers(gds_dir / "pmos_mirror_core.gds")
    assert (findings[0].x, findings[0].y) == pytest.approx(fingers[1], abs=0.001)
    assert findings[0].message == "left end of a row of 21 pmos is a working device on D_M1, G, VDD, not a dummy"


def test_pair_unit_off_centre(tmp_path, gds_dir):
    findings = findings_of(generate(tmp_path, "pair_unit_off_centre", "pair_ota1_nmos"))
    assert rules(findings) == ["off_centroid"]
    assert len(findings) == 1
    message = findings[0].message
    assert "D_A, G_A, S" in message and "D_B, G_B, S" in message
    # Units of two 1.38 um fingers: an A unit moves one unit right and a B unit one unit left, so
    # halves of four units move a quarter unit each, 1.38 um apart in all
    assert "centre 1.38 um apart" in message
    # Placed at the centre of the working fingers, which the swap leaves where it was
    by_row = rows(mos_fingers(gds_dir / "pair_ota1_nmos.gds"))
    working = [finger for row in by_row for finger in row[1:-1]]
    x = sum(f[0] for f in working) / len(working)
    y = sum(f[1] for f in working) / len(working)
    assert (findings[0].x, findings[0].y) == pytest.approx((x, y), abs=0.001)


def test_pair_detector_unit_moved(tmp_path, gds_dir):
    findings = findings_of(generate(tmp_path, "pair_detector_unit_moved", "npn_pair_4x4x8"))
    assert rules(findings) == ["off_centroid"]
    assert len(findings) == 1
    message = findings[0].message
    assert message.startswith("npn13G2 units on ")
    assert "B_D, C_D" in message and "B_R, C_R" in message
    # Bottom row G D R G G D R G becomes G R G G D R G D: the D units move 1.25 columns right on
    # average and the R units 0.5 left, so their centroids part by 1.75 columns of 7.1 um, 12.425 um
    assert "centre 12.43 um apart, over the 0.005 um allowed" in message
    # Placed at the centre of the working units, which the move leaves where it was
    working = [(x, y) for x, y, port in npn_units(gds_dir / "npn_pair_4x4x8.gds") if port]
    x = sum(u[0] for u in working) / len(working)
    y = sum(u[1] for u in working) / len(working)
    assert (findings[0].x, findings[0].y) == pytest.approx((x, y), abs=0.001)


def test_every_patch_says_it_is_a_test_bug():
    patches = sorted(FAULTS.glob("*.patch"))
    assert len(patches) == 17
    for patch in patches:
        assert patch.read_text().startswith("Deliberate test bug"), patch.name


CUT_RING = """
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()[0]
box = top.dbbox()
middle = box.center().y
cut = db.Region(db.DBox(box.right - 1.5, middle - 1.5, box.right + 0.5, middle + 1.5).to_itype(layout.dbu))
for number in (1, 6, 8):
    shapes = top.shapes(layout.find_layer(number, 0))
    kept = db.Region(shapes) - cut
    shapes.clear()
    shapes.insert(kept)
layout.write(sys.argv[2])
"""


@pytest.mark.parametrize("name,kind", [("pmos_mirror_2row", "well"), ("pair_ota3_nmos", "substrate"), ("pair_ota2_pmos", "well")])
def test_mos_cell_with_its_ring_cut(gds_dir, tmp_path, name, kind):
    # A 3 um cut through the Activ, contacts and Metal1 of the ring's right wall, in the top cell only
    path = tmp_path / f"{name}_cut.gds"
    subprocess.run([sys.executable, "-c", CUT_RING, str(gds_dir / f"{name}.gds"), str(path)], check=True)
    findings = findings_of(path)
    assert rules(findings) == ["open_guard_ring"]
    assert len(findings) == len(mos_fingers(gds_dir / f"{name}.gds"))
    assert all(f"is not inside a closed {kind} ring" in f.message for f in findings)


BRIDGE_RING = """
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()[0]
activ = db.Region(top.begin_shapes_rec(layout.find_layer(1, 0))).bbox().to_dtype(layout.dbu)
middle, wall = activ.center().y, activ.right - 0.5
cut = db.Region(db.DBox(activ.right - 1.2, middle - 1.5, activ.right + 0.5, middle + 1.5).to_itype(layout.dbu))
for number, width in ((1, 0.15), (6, None), (8, 0.16)):
    shapes = top.shapes(layout.find_layer(number, 0))
    kept = db.Region(shapes) - cut
    shapes.clear()
    shapes.insert(kept)
    if width:
        shapes.insert(db.DBox(wall - width / 2, middle - 1.6, wall + width / 2, middle + 1.6))
layout.write(sys.argv[2])
"""


def units_of(path):
    return len(npn_units(path)) if "npn" in path.name else len(mos_fingers(path))


@pytest.mark.parametrize("name,kind", [("pmos_mirror_core", "well"), ("npn_core_1x8", "substrate")])
def test_ring_bridged_by_a_thin_strip(gds_dir, tmp_path, name, kind):
    # 3 um of the right wall's Activ, contacts and Metal1 cut and bridged by 0.15 um of Activ and
    # 0.16 um of Metal1 without a contact, narrower than the 0.42 um wall
    path = tmp_path / f"{name}_bridged.gds"
    subprocess.run([sys.executable, "-c", BRIDGE_RING, str(gds_dir / f"{name}.gds"), str(path)], check=True)
    findings = findings_of(path)
    assert rules(findings) == ["open_guard_ring"]
    assert len(findings) == units_of(gds_dir / f"{name}.gds")
    assert all(f.message.endswith(f"is not inside a closed {kind} ring") for f in findings)


BARE_WALL = """
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
width = round(float(sys.argv[3]) / layout.dbu)
top = layout.top_cells()[0]
activ = db.Region(top.begin_shapes_rec(layout.find_layer(1, 0))).bbox()
wall = db.Region(db.Box(activ.right - width, activ.bottom + width, activ.right, activ.top - width))
shapes = top.shapes(layout.find_layer(6, 0))
kept = db.Region(shapes) - db.Region(shapes).interacting(wall)
shapes.clear()
shapes.insert(kept)
layout.write(sys.argv[2])
"""


@pytest.mark.parametrize("name", ["ring_substrate_medium", "ring_well_medium", "ring_substrate_small", "ring_well_small"])
def test_ring_wall_without_contacts(gds_dir, tmp_path, name):
    # Every contact of the right wall removed, the corner squares of the horizontal sides kept
    cell = by_name(name)
    path = tmp_path / f"{name}_bare.gds"
    script = [sys.executable, "-c", BARE_WALL, str(gds_dir / f"{name}.gds"), str(path), str(cell.width_um)]
    subprocess.run(script, check=True)
    findings = findings_of(path)
    assert rules(findings) == ["open_guard_ring"]
    assert len(findings) == cell.fingers
    kind = "substrate" if cell.ring == "substrate" else "well"
    assert all(
        f.message == f"{cell.device} is not inside a closed {kind} ring, the loop round it has over 1 um without a contact"
        for f in findings
    )


# Missing, garbled or bare input


def refused(path, message):
    run = check(path)
    assert run.status == 2
    assert run.findings == []
    assert re.search(message, run.errors), run.errors


def test_missing_gds(tmp_path):
    refused(tmp_path / "nothing.gds", "no GDS at")


def test_missing_gds_beside_a_clean_one(gds_dir, tmp_path):
    run = check(gds_dir / "npn_quad_2x2.gds", tmp_path / "nothing.gds")
    assert run.status == 2
    assert "no GDS at" in run.errors


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    refused(path, "not a readable GDS")


def test_truncated_gds(gds_dir, tmp_path):
    data = (gds_dir / "npn_quad_2x2.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    refused(path, "not a readable GDS")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    refused(path, "not a readable GDS|holds no cell")


def test_gds_without_the_layers(tmp_path):
    sketch = Sketch("metal2_only")
    sketch.box((10, 0), 0, 0, 5, 5)
    refused(sketch.write(tmp_path / "metal2_only.gds"), r"Activ \(1/0\), Cont \(6/0\), Metal1 \(8/0\)")


def test_gds_with_activ_stripped(gds_dir, tmp_path):
    # Read and written in a process without the PCell library, so the units lose Activ too
    source, path = gds_dir / "npn_quad_2x2.gds", tmp_path / "no_activ.gds"
    script = (
        "import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); "
        "layout.clear_layer(layout.find_layer(1, 0)); layout.write(sys.argv[2])"
    )
    subprocess.run([sys.executable, "-c", script, str(source), str(path)], check=True)
    refused(path, r"no shapes on Activ \(1/0\)")


def test_gds_without_devices(tmp_path):
    sketch = Sketch("ring_only")
    tap_ring(sketch, 0, 0, 10, 10, "ptap")
    refused(sketch.write(tmp_path / "ring_only.gds"), "no shapes on any device layer")


def test_refused_without_the_kit_data(gds_dir):
    # The least ring wall comes from the kit's rules, so the check cannot judge a ring without them
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    run = check(gds_dir / "npn_quad_2x2.gds", env=env)
    assert run.status == 2
    assert run.findings == []
    assert "cannot read the least ring wall from the kit" in run.errors


def test_refused_with_the_pcell_library_loaded(gds_dir):
    from farbias.checks.layout import LayoutCheckError, check_file
    from farbias.kit import load_pcells

    load_pcells()
    with pytest.raises(LayoutCheckError, match="redrawn by a loaded PCell library"):
        check_file(gds_dir / "npn_quad_2x2.gds")


# MOS rows and rings drawn here


ROW = ["dummy", "A", "B", "dummy"]


def sketch_check(tmp_path, name, draw):
    sketch = Sketch(name)
    draw(sketch)
    return findings_of(sketch.write(tmp_path / f"{name}.gds"))


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_mos_row_in_its_ring_passes(tmp_path, kind):
    assert sketch_check(tmp_path, kind, lambda s: mos_in_ring(s, kind, ROW)) == []


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("gap,flagged", [(0.0, False), (0.005, True)])
def test_ring_gap_at_the_limit(tmp_path, kind, gap, flagged):
    # Both pieces of the right side meet at gap = 0; one grid step apart opens the ring
    findings = sketch_check(tmp_path, f"{kind}_gap", lambda s: mos_in_ring(s, kind, ROW, activ_gap=gap, metal_gap=gap))
    if flagged:
        assert rules(findings) == ["open_guard_ring"]
        assert len(findings) == len(ROW)
    else:
        assert findings == []


@pytest.mark.parametrize("gap", [0.005, 0.3])
@pytest.mark.parametrize("layer", ["activ_gap", "metal_gap"])
def test_ring_open_on_one_layer_only(tmp_path, layer, gap):
    findings = sketch_check(tmp_path, layer, lambda s: mos_in_ring(s, "nmos", ROW, **{layer: gap}))
    assert rules(findings) == ["open_guard_ring"]
    assert len(findings) == len(ROW)


@pytest.mark.parametrize("gap,flagged", [(0.0, False), (0.005, True)])
def test_ring_open_where_psd_is_cut(tmp_path, gap, flagged):
    # Without pSD the Activ of the ring is n+ diffusion, not a substrate tap
    def draw(sketch):
        x1, y1, x2, y2 = mos_in_ring(sketch, "nmos", ROW)
        middle = (y1 + y2) / 2
        shapes = sketch.shapes(PSD)
        cut = db.Region(db.DBox(x2 - 1.5, middle - gap / 2, x2 + 0.5, middle + gap / 2).to_itype(0.001))
        kept = db.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)

    findings = sketch_check(tmp_path, "psd_cut", draw)
    assert rules(findings) == (["open_guard_ring"] if flagged else [])


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("activ,metal,flagged", [(0.42, 0.26, False), (0.415, 0.26, True), (0.42, 0.255, True)])
def test_ring_neck_at_the_least_wall(tmp_path, kind, activ, metal, flagged):
    # The least wall is 0.16 + 2 (0.05 + 0.08) = 0.42 um of Activ with 0.26 um of Metal1 inset
    # 0.08 um on both edges. A 3 um neck of the right side keeps its line of contacts.
    findings = sketch_check(tmp_path, f"{kind}_neck", lambda s: mos_in_ring(s, kind, ROW, neck=(activ, metal)))
    if flagged:
        assert rules(findings) == ["open_guard_ring"]
        assert len(findings) == len(ROW)
    else:
        assert findings == []


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("length,flagged", [(1.0, False), (1.005, True)])
def test_ring_contact_gap_at_the_limit(tmp_path, kind, length, flagged):
    # No contact on the right side for the given length, measured between the two contacts' edges
    findings = sketch_check(tmp_path, f"{kind}_bare", lambda s: mos_in_ring(s, kind, ROW, bare=length))
    if flagged:
        assert rules(findings) == ["open_guard_ring"]
        assert len(findings) == len(ROW)
        assert all(f.message.endswith("the loop round it has over 1 um without a contact") for f in findings)
    else:
        assert findings == []


def test_pmos_in_a_substrate_ring(tmp_path):
    findings = sketch_check(tmp_path, "pmos_ptap", lambda s: mos_in_ring(s, "pmos", ROW, tap="ptap"))
    assert rules(findings) == ["open_guard_ring"]
    assert "well ring" in findings[0].message


def test_nmos_in_a_well_ring(tmp_path):
    findings = sketch_check(tmp_path, "nmos_ntap", lambda s: mos_in_ring(s, "nmos", ROW, tap="ntap"))
    assert rules(findings) == ["open_guard_ring"]
    assert "substrate ring" in findings[0].message


def test_pmos_well_not_closed_by_the_ring(tmp_path):
    # NWell over the row and the left half of the ring only: the right half is n+ in substrate
    def draw(sketch):
        x1, y1, x2, y2 = mos_in_ring(sketch, "pmos", ROW, well=False)
        sketch.box(NWELL, x1 - 0.24, y1 - 0.24, (x1 + x2) / 2, y2 + 0.24)

    findings = sketch_check(tmp_path, "pmos_half_well", draw)
    assert rules(findings) == ["open_guard_ring"]


def test_pmos_in_a_well_of_its_own(tmp_path):
    # The ring sits in an NWell band of its own, apart from the NWell the PCells draw
    def draw(sketch):
        x1, y1, x2, y2 = mos_in_ring(sketch, "pmos", ROW, well=False)
        band = db.Region(db.DBox(x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24).to_itype(0.001))
        band -= db.Region(db.DBox(x1 + 1.24, y1 + 1.24, x2 - 1.24, y2 - 1.24).to_itype(0.001))
        sketch.region(NWELL, band)

    findings = sketch_check(tmp_path, "pmos_own_well", draw)
    assert rules(findings) == ["open_guard_ring"]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("roles,ends", [
    (["A", "B", "dummy"], ["left"]),
    (["dummy", "A", "B"], ["right"]),
    (["A", "B"], ["left", "right"]),
])
def test_mos_dummy_at_one_end_only(tmp_path, kind, roles, ends):
    findings = sketch_check(tmp_path, f"{kind}_ends", lambda s: mos_in_ring(s, kind, roles))
    assert rules(findings) == ["missing_dummy"]
    assert sorted(f.message.split()[0] for f in findings) == sorted(ends)


@pytest.mark.parametrize("roles,ends", [
    (["dummy", "A", "B", "dummy"], []),
    (["A", "B", "dummy"], ["bottom"]),
    (["dummy", "A", "B"], ["top"]),
])
def test_rppd_column_read_along_y(tmp_path, roles, ends):
    findings = sketch_check(tmp_path, "stack", lambda s: rppd_stack(s, roles))
    assert sorted(f.message.split()[0] for f in findings) == ends
    assert rules(findings) == (["missing_dummy"] if ends else [])


@pytest.mark.parametrize("offset,ends", [(0.49, ["left", "right"]), (0.51, [])])
def test_row_takes_units_within_half_a_body(tmp_path, offset, ends):
    # Two unwired fingers 1 um wide, the second shifted up: within half its 1 um width it still
    # shares the row, past that each stands alone and needs no dummy
    def draw(sketch):
        for x, y in ((0.0, 0.0), (3.0, offset)):
            sketch.pcell("nmos", {"w": "1u", "l": "1u", "ng": "1"}, x, y)
        tap_ring(sketch, -2.5, -2.5, 7.5, 4.5, "ptap")

    findings = sketch_check(tmp_path, "offset", draw)
    assert sorted(f.message.split()[0] for f in findings) == ends


# npn13G2 Nx = 1 at the origin: TRANS from -2.45 to 2.45 in x and -2.43 to 2.88 in y, its own
# substrate tie reaching 0.7 um further out
NPN_TIE = (-3.15, -3.13, 3.15, 3.58)


def test_npn_own_tie_is_no_guard_ring(tmp_path):
    # Contacts and a Metal1 loop drawn on the unit's tie make it look like a ring
    def draw(sketch):
        sketch.pcell("npn13G2", {"Nx": 1}, 0, 0)
        x1, y1, x2, y2 = NPN_TIE
        for x, y in ((x1 + 0.25, 0), (x2 - 0.25, 0), (0, y1 + 0.25), (0, y2 - 0.25)):
            sketch.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        loop = db.Region(db.DBox(x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08).to_itype(0.001))
        loop -= db.Region(db.DBox(x1 + 0.42, y1 + 0.42, x2 - 0.42, y2 - 0.42).to_itype(0.001))
        sketch.region(METAL1, loop)

    findings = sketch_check(tmp_path, "npn_tie", draw)
    assert rules(findings) == ["open_guard_ring"]
    assert (findings[0].x, findings[0].y) == (0.0, 0.0)


@pytest.mark.parametrize("gap", [0.0, 0.005, 1.0])
def test_npn_guard_ring_beside_its_tie(tmp_path, gap):
    # A guard ring whose Activ touches the tie still closes round the unit
    def draw(sketch):
        sketch.pcell("npn13G2", {"Nx": 1}, 0, 0)
        x1, y1, x2, y2 = NPN_TIE
        reach = gap + RING_WIDTH
        tap_ring(sketch, x1 - reach, y1 - reach, x2 + reach, y2 + reach, "ptap")

    assert sketch_check(tmp_path, "npn_ring", draw) == []


@pytest.mark.parametrize("gap,flagged", [(-0.005, True), (0.0, False), (0.005, False)])
def test_npn_least_ring_at_the_tie_reach(tmp_path, gap, flagged):
    # A ring of the least wall, 0.42 um, whose inner edge lies gap um outside the 0.7 um reach of
    # the unit's tie. Just inside the reach, 5 nm of the wall does not count and 0.415 um is left.
    def draw(sketch):
        sketch.pcell("npn13G2", {"Nx": 1}, 0, 0)
        x1, y1, x2, y2 = NPN_TIE
        reach = gap + 0.42
        tap_ring(sketch, x1 - reach, y1 - reach, x2 + reach, y2 + reach, "ptap", width=0.42)

    findings = sketch_check(tmp_path, "npn_least_ring", draw)
    if flagged:
        assert rules(findings) == ["open_guard_ring"]
        assert findings[0].message == "npn13G2 is not inside a closed substrate ring"
    else:
        assert findings == []


@pytest.mark.parametrize("start,ends", [(4.80, []), (4.86, ["left", "right"])])
def test_row_split_past_one_and_a_half_pitches(tmp_path, start, ends):
    # Two rows of three fingers at one height, each missing its dummy at the inner end. The
    # closest pitch is 1.38 um, so the rows part once the inner fingers are over 2.07 um apart.
    def draw(sketch):
        mos_row(sketch, "nmos", ["dummy", "A", "B"], ring_bottom=-2.5, ring_top=4.0)
        mos_row(sketch, "nmos", ["C", "D", "dummy"], x0=start, ring_bottom=-2.5, ring_top=4.0)
        tap_ring(sketch, -2.5, -2.5, start + 3 * MOS_PITCH + 2.8, 4.0, "ptap")

    findings = sketch_check(tmp_path, "two_rows", draw)
    assert sorted(f.message.split()[0] for f in findings) == ends


@pytest.mark.xfail(strict=True, reason="a unit in mid-row with one head on VSS and one floating is read as a working device")
def test_half_tied_dummy_in_mid_row(tmp_path):
    findings = sketch_check(tmp_path, "half_tied", lambda s: rppd_stack(s, ["dummy", "A", "half", "B", "dummy"]))
    assert rules(findings) == ["dummy_off_ring"]


def test_one_device_needs_no_dummy(tmp_path):
    assert sketch_check(tmp_path, "lone", lambda s: mos_in_ring(s, "nmos", ["A"])) == []


def test_dummy_in_mid_row_off_the_ring(tmp_path):
    # The middle finger has gate, source and drain on one labelled net that is not the ring's
    def draw(sketch):
        mos_in_ring(sketch, "nmos", ["dummy", "A", "X", "A", "dummy"], label="VSS")
        x = 2 * MOS_PITCH
        sketch.box(METAL1, x + 0.07, 1.0, x + 1.61, 1.45)
        sketch.box(METAL1, x + 0.07, 0.0, x + 0.23, 1.45)
        sketch.box(METAL1, x + 1.45, 0.0, x + 1.61, 1.45)

    findings = sketch_check(tmp_path, "mid_dummy", draw)
    assert rules(findings) == ["dummy_off_ring"]
    assert findings[0].x == pytest.approx(2 * MOS_PITCH + 0.84)


def dummy_bars(sketch, metal1_to=None, via_at=None):
    """Metal1 bars that join the gates and columns of ROW's dummies, with a Metal1 riser down to metal1_to, or a
    Metal2 riser from the bars to a Via1 at via_at, to reach a ring."""
    right = len(ROW) * MOS_PITCH + 0.3
    sketch.box(METAL1, -1.1, -1.1, right, -0.9)
    sketch.box(METAL1, -1.1, 2.7, right, 2.9)
    sketch.box(METAL1, -1.1, -1.1, -0.9, 2.9)
    if metal1_to is not None:
        sketch.box(METAL1, -1.1, metal1_to, -0.9, -0.9)
    else:
        for y in (-1.0, via_at):
            sketch.box(VIA1, -1.095, y - 0.095, -0.905, y + 0.095)
        sketch.box(METAL2, -1.15, via_at - 0.15, -0.85, -0.85)


@pytest.mark.parametrize("supply", ["VDD", "VSS"])
def test_pmos_dummy_on_a_supply(tmp_path, supply):
    # A pmos row in a well ring on VDD, inside a substrate ring on VSS. The dummies' gates and
    # columns end on Metal1 bars inside the well ring, which reach either ring.
    def draw(sketch):
        mos_row(sketch, "pmos", ROW, ring_bottom=-1.5, ring_top=3.3)
        tap_ring(sketch, -3.5, -3.5, 9.5, 5.0, "ntap", label="VDD")
        tap_ring(sketch, -5.5, -5.5, 11.5, 7.0, "ptap", label="VSS")
        if supply == "VDD":
            dummy_bars(sketch, metal1_to=-3.0)
        else:
            dummy_bars(sketch, via_at=-5.0)

    findings = sketch_check(tmp_path, f"pmos_dummy_{supply}", draw)
    if supply == "VDD":
        assert findings == []
    else:
        assert rules(findings) == ["dummy_off_ring"]
        assert len(findings) == 2
        assert all(f.message == "pmos dummy is on VSS, its well ring is on VDD" for f in findings)


@pytest.mark.parametrize("outer_first", [True, False])
@pytest.mark.parametrize("dummy_ring", ["inner", "outer"])
def test_dummy_judged_by_its_innermost_ring(tmp_path, outer_first, dummy_ring):
    # Two nested substrate rings on different nets, drawn in either order. The inner ring is
    # wider and holds more Activ than the outer one. The dummies' gates and columns end on two
    # Metal1 bars inside the inner ring, and the bars reach one ring.
    def draw(sketch):
        mos_row(sketch, "nmos", ROW, ring_bottom=-1.5, ring_top=3.3)
        rings = [(-3.5, -3.5, 9.5, 5.0, "INNER", 2.0), (-5.0, -5.0, 11.0, 6.5, "OUTER", 0.5)]
        for x1, y1, x2, y2, label, width in (rings[::-1] if outer_first else rings):
            tap_ring(sketch, x1, y1, x2, y2, "ptap", label=label, width=width)
        if dummy_ring == "inner":
            dummy_bars(sketch, metal1_to=-2.5)
        else:
            dummy_bars(sketch, via_at=-4.75)

    findings = sketch_check(tmp_path, f"nested_{dummy_ring}", draw)
    if dummy_ring == "inner":
        assert findings == []
    else:
        assert rules(findings) == ["dummy_off_ring"]
        assert len(findings) == 2
        assert all("its substrate ring is on INNER" in f.message for f in findings)


# Centroids of like MOS fingers


def centroid_check(tmp_path, name, rows, **options):
    return sketch_check(tmp_path, name, lambda s: matched_rows(s, rows, **options))


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("rows", [
    [["dummy", "A", "B", "B", "A", "dummy"]],
    [["dummy", "A", "B", "dummy"], ["dummy", "B", "A", "dummy"]],
], ids=["abba", "ab_over_ba"])
def test_centred_sets_pass(tmp_path, kind, rows):
    assert centroid_check(tmp_path, f"centred_{kind}", rows, kind=kind) == []


@pytest.mark.parametrize("roles", [
    ["dummy", "B", "A", "B", "B", "A", "B", "dummy"],
    ["dummy", "A", "B", "A", "A", "B", "A", "dummy"],
], ids=["a2_b4", "a4_b2"])
def test_unequal_sets_centred_pass(tmp_path, roles):
    assert centroid_check(tmp_path, "unequal_centred", [roles]) == []


@pytest.mark.parametrize("roles", [
    ["dummy", "A", "A", "B", "B", "B", "B", "dummy"],
    ["dummy", "B", "B", "B", "B", "A", "A", "dummy"],
], ids=["a_first", "b_first"])
def test_unequal_sets_apart_in_either_order(tmp_path, roles):
    # Two fingers centred 1.5 pitches from the row's first finger, four centred 4.5: 3 pitches of 2.6 um
    findings = centroid_check(tmp_path, "unequal_apart", [roles])
    assert rules(findings) == ["off_centroid"]
    assert len(findings) == 1
    message = findings[0].message
    assert "D_A, G_A, S" in message and "D_B, G_B, S" in message
    assert "centre 7.8 um apart" in message


def test_rows_stacked_alike_are_apart(tmp_path):
    findings = centroid_check(tmp_path, "stacked", [["dummy", "A", "B", "dummy"], ["dummy", "A", "B", "dummy"]])
    assert rules(findings) == ["off_centroid"]
    assert "centre 2.6 um apart" in findings[0].message


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("shift,flagged", [(0.010, False), (0.011, True)])
def test_centroid_tolerance(tmp_path, axis, shift, flagged):
    # One of the two A fingers moves, so set A moves by half the shift: 5 nm is the limit, 5.5 nm is past it
    move = (shift, 0.0) if axis == "x" else (0.0, shift)
    rows = [["dummy", "A", "B", "dummy"], ["dummy", "B", "A", "dummy"]]
    findings = centroid_check(tmp_path, f"shift_{axis}", rows, shifts={(1, 2): move})
    if flagged:
        assert rules(findings) == ["off_centroid"]
        assert "centre 0.0055 um apart, over the 0.005 um allowed" in findings[0].message
    else:
        assert findings == []


MOVE_UNIT = """
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
row, column, dx, dy = int(sys.argv[3]), int(sys.argv[4]), float(sys.argv[5]), float(sys.argv[6])
top = layout.top_cells()[0]
units = [i for i in top.each_inst() if i.cell.name.startswith("npn13G2")]
rows = sorted({round(i.dcplx_trans.disp.y, 3) for i in units})
unit = sorted((i for i in units if round(i.dcplx_trans.disp.y, 3) == rows[row]), key=lambda i: i.dcplx_trans.disp.x)[column]
unit.transform(db.DCplxTrans(dx, dy))
layout.write(sys.argv[2])
"""


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("name,row,column,shift,apart", [
    ("npn_quad_2x2", 0, 1, 0.010, None),
    ("npn_quad_2x2", 0, 1, 0.011, "0.0055"),
    ("npn_core_1x8", 1, 2, 0.005, None),
    ("npn_core_1x8", 1, 2, 0.006, "0.006"),
], ids=["quad_a_10nm", "quad_a_11nm", "core_q1_5nm", "core_q1_6nm"])
def test_npn_centroid_tolerance(gds_dir, tmp_path, axis, name, row, column, shift, apart):
    # One A unit of the quad moves, so set A moves by half the shift. Q1 is the core's only unit,
    # so it moves by the whole shift and a set of one unit counts.
    move = (shift, 0.0) if axis == "x" else (0.0, shift)
    path = tmp_path / f"{name}_moved.gds"
    script = [sys.executable, "-c", MOVE_UNIT, str(gds_dir / f"{name}.gds"), str(path), str(row), str(column)]
    subprocess.run(script + [str(v) for v in move], check=True)
    findings = findings_of(path)
    if apart is None:
        assert findings == []
    else:
        assert rules(findings) == ["off_centroid"]
        assert len(findings) == 1
        assert findings[0].message.startswith("npn13G2 units on ")
        assert f"centre {apart} um apart, over the 0.005 um allowed" in findings[0].message


def test_single_finger_sets_are_not_compared(tmp_path):
    assert centroid_check(tmp_path, "singles", [["dummy", "A", "B", "C", "dummy"]]) == []


def test_spread_picks_the_farthest_pair_in_any_order():
    points = {"a": [(0.0, 0.0)], "b": [(3.0, 4.0)], "c": [(1.0, 1.0)]}
    for order in (["a", "b", "c"], ["c", "b", "a"], ["b", "c", "a"]):
        assert centroid_spread({key: points[key] for key in order}) == ("a", "b", 5.0)


def test_spread_of_unequal_sets_in_either_order():
    # Centroids at x = 1 and x = 2
    small, large = [(0.0, 0.0), (2.0, 0.0)], [(0.0, 0.0), (1.0, 0.0), (2.0, 0.0), (5.0, 0.0)]
    assert centroid_spread({"a": small, "b": large}) == ("a", "b", 1.0)
    assert centroid_spread({"b": large, "a": small}) == ("a", "b", 1.0)
    assert centroid_spread({"a": large, "b": small}) == ("a", "b", 1.0)


def test_spread_of_one_set_is_none():
    assert centroid_spread({"a": [(0.0, 0.0), (1.0, 0.0)]}) is None
    assert centroid_spread({}) is None


@pytest.mark.parametrize("points", [
    [],
    [(0.0, float("nan"))],
    [(float("inf"), 0.0)],
    [(0.0,)],
    [(0.0, 0.0, 0.0)],
    [("0", 0.0)],
    [(True, 0.0)],
    [None],
], ids=["empty", "nan", "inf", "one", "three", "text", "bool", "none"])
def test_spread_refuses_garbled_points(points):
    with pytest.raises(LayoutCheckError):
        centroid_spread({"a": [(0.0, 0.0)], "b": points})
