"""Every planted fault's build redraws exactly the cells whose views its patch changes."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
CONFIGS = [ROOT / "signoff" / name for name in ("primitives.toml", "reference_core.toml", "bias_source.toml")]
CELLS_ARGUMENT = re.compile(r'\bCELLS=(?:"([^"]*)"|(\S+))')


def named_cells(fault):
    """The cells a fault's build or command hands to make as CELLS."""
    found = [quoted or bare for quoted, bare in CELLS_ARGUMENT.findall(f"{fault.get('build', '')} {fault.get('command', '')}")]
    if not found:
        raise ValueError(f"fault {fault['name']} names no CELLS, so its build would redraw every cell")
    cells = set()
    for argument in found:
        cells.update(argument.split())
    return cells


def build_views(tmp_path, patch=None):
    """Copy farbias/, apply a patch if given, and write every cell's netlist and GDS from the copy."""
    shutil.copytree(ROOT / "farbias", tmp_path / "farbias", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        applied = subprocess.run(
            ["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / patch)],
            cwd=tmp_path, capture_output=True, text=True,
        )
        assert applied.returncode == 0, applied.stdout + applied.stderr
    env = dict(os.environ, PYTHONPATH=str(tmp_path))
    for view in ("netlist", "gds"):
        built = subprocess.run(
            [sys.executable, "-m", "farbias.build", view, "--out", str(tmp_path / "build")],
            cwd=tmp_path, env=env, capture_output=True, text=True, timeout=600,
        )
        assert built.returncode == 0, built.stdout + built.stderr
    return tmp_path / "build"


def _read_flat(path):
    layout = db.Layout()
    layout.read(str(path))
    layout.flatten(layout.top_cell().cell_index(), -1, True)
    return layout


def _labels(layout):
    top = layout.top_cell()
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add((info.layer, info.datatype, shape.text_string, shape.text_pos.x, shape.text_pos.y))
    return labels


def layouts_differ(first, second):
    # Both layouts stay alive here, because a Region read from a layout refers to its shapes
    layout_a, layout_b = _read_flat(first), _read_flat(second)
    if _labels(layout_a) != _labels(layout_b):
        return True
    keys = {(info.layer, info.datatype) for layout in (layout_a, layout_b) for info in layout.layer_infos()}
    for layer, datatype in keys:
        regions = []
        for layout in (layout_a, layout_b):
            index = layout.find_layer(layer, datatype)
            regions.append(db.Region() if index is None else db.Region(layout.top_cell().begin_shapes_rec(index)))
        if not (regions[0] ^ regions[1]).is_empty():
            return True
    return False


def changed_cells(clean, patched):
    """Cells whose netlist text or GDS geometry and labels differ between two builds. A block has a netlist
    alone until its layout exists."""
    netlists = {path.stem for path in (clean / "netlist").glob("*.spice")}
    layouts = {path.stem for path in (clean / "gds").glob("*.gds")}
    assert layouts and layouts <= netlists
    assert netlists == {path.stem for path in (patched / "netlist").glob("*.spice")}
    assert layouts == {path.stem for path in (patched / "gds").glob("*.gds")}
    changed = set()
    for name in netlists:
        netlist = f"netlist/{name}.spice"
        if (clean / netlist).read_text() != (patched / netlist).read_text():
            changed.add(name)
        elif name in layouts and layouts_differ(clean / "gds" / f"{name}.gds", patched / "gds" / f"{name}.gds"):
            changed.add(name)
    return changed


def _faults():
    """Each fault with the cells of its configuration: a block that holds a patched cell changes too, and a
    configuration's fault run reads only its own cells."""
    found = []
    for config in CONFIGS:
        text = tomllib.loads(config.read_text())
        for fault in text.get("fault", []):
            found.append((set(text["library"]["cells"]), fault))
    return found


FAULTS = _faults()


@pytest.fixture(scope="module")
def clean_build(tmp_path_factory):
    return build_views(tmp_path_factory.mktemp("clean"))


@pytest.mark.parametrize("cells, fault", FAULTS, ids=[fault["name"] for _, fault in FAULTS])
def test_fault_build_redraws_the_cells_its_patch_changes(tmp_path, clean_build, cells, fault):
    patched = build_views(tmp_path, fault["patch"])
    changed = changed_cells(clean_build, patched) & cells
    assert changed, f"{fault['patch']} changes no view of its configuration's cells"
    assert named_cells(fault) == changed


def test_clean_build_against_itself_changes_nothing(clean_build):
    assert changed_cells(clean_build, clean_build) == set()


def edited_copy(tmp_path, clean_build, cell, edit):
    """A copy of the clean build in which edit(layout) has changed one cell's GDS."""
    copy = tmp_path / "copy"
    shutil.copytree(clean_build, copy)
    path = copy / "gds" / f"{cell}.gds"
    layout = db.Layout()
    layout.read(str(path))
    edit(layout)
    layout.write(str(path))
    return copy


def test_moved_label_is_a_change(tmp_path, clean_build):
    def move_first_label(layout):
        top = layout.top_cell()
        for index in layout.layer_indexes():
            for shape in top.shapes(index).each():
                if shape.is_text():
                    shape.text = db.Text(shape.text_string, shape.text_trans * db.Trans(db.Vector(10, 0)))
                    return
        raise AssertionError("no label to move")

    copy = edited_copy(tmp_path, clean_build, "npn_quad_2x2", move_first_label)
    assert changed_cells(clean_build, copy) == {"npn_quad_2x2"}


def test_removed_shape_is_a_change(tmp_path, clean_build):
    def remove_first_metal1(layout):
        shapes = layout.top_cell().shapes(layout.find_layer(8, 0))
        shapes.erase(next(iter(shapes.each())))

    copy = edited_copy(tmp_path, clean_build, "rppd_ladder_8", remove_first_metal1)
    assert changed_cells(clean_build, copy) == {"rppd_ladder_8"}


def test_changed_block_netlist_is_a_change(tmp_path, clean_build):
    copy = tmp_path / "copy"
    shutil.copytree(clean_build, copy)
    netlist = copy / "netlist" / "reference_core.spice"
    text = netlist.read_text()
    assert "xmpull_down" in text
    netlist.write_text(text.replace("xmpull_down", "xmpull_down_moved"))
    assert changed_cells(clean_build, copy) == {"reference_core"}


def test_fault_without_cells_is_refused():
    with pytest.raises(ValueError, match="names no CELLS"):
        named_cells({"name": "everything", "build": "make extract KPEX_JOBS=1"})


@pytest.mark.parametrize(
    "fault,cells",
    [
        ({"name": "one", "build": "make extract CELLS=npn_core_1x8 KPEX_JOBS=1"}, {"npn_core_1x8"}),
        ({"name": "three", "command": "make check-layout CELLS=\"a b c\""}, {"a", "b", "c"}),
    ],
)
def test_named_cells(fault, cells):
    assert named_cells(fault) == cells
