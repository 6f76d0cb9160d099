from collections import Counter

import klayout.db as db
import numpy as np
import pytest

from farbias.cells import PRIMITIVES, by_name
from farbias.kit import rules
from farbias.primitives import NpnArray, RppdArray, TrimLadder
from layout_reading import (
    METAL1, METAL1_TEXT, METAL2, METAL3, LayoutReadError, labels, load, npn_units, region, rows, rppd_units, wide_line_spaces,
)

NPN_CELLS = [c for c in PRIMITIVES if isinstance(c, NpnArray)]
RPPD_CELLS = [c for c in PRIMITIVES if isinstance(c, RppdArray)]
TOLERANCE_UM = 0.001


def group_of(cell):
    return {f"E_{group}{index}": group for group, count in cell.groups.items() for index in range(count)}


@pytest.mark.parametrize("cell", NPN_CELLS, ids=lambda c: c.name)
def test_npn_units_per_group(gds_dir, cell):
    units = npn_units(gds_dir / f"{cell.name}.gds")
    names = group_of(cell)
    counted = Counter(names[port] for _, _, port in units if port)
    assert counted == Counter(cell.groups)
    assert sorted(port for _, _, port in units if port) == sorted(names)


@pytest.mark.parametrize("cell", NPN_CELLS, ids=lambda c: c.name)
def test_npn_centroids_on_array_centre(gds_dir, cell):
    units = npn_units(gds_dir / f"{cell.name}.gds")
    every = np.array([(x, y) for x, y, _ in units])
    centre = (every.min(axis=0) + every.max(axis=0)) / 2
    names = group_of(cell)
    for group in cell.groups:
        sites = np.array([(x, y) for x, y, port in units if port and names[port] == group])
        assert np.allclose(sites.mean(axis=0), centre, atol=TOLERANCE_UM), group


def test_npn_quad_centroid_by_hand(gds_dir):
    # Columns sit 7.1 um apart with a dummy in column 0, so A at columns 1 and 2 gives x = 10.65.
    # Row 0: bottom channel of 3 tracks (2 * 0.5 + 2 * 0.6 = 2.2) plus 3.33 to the unit origin, 5.53.
    # Row 1: 5.53 + 3.78 + a 5-track channel (1.0 + 4 * 0.6 = 3.4) + 3.33 = 16.04, so y = 10.785.
    units = npn_units(gds_dir / "npn_quad_2x2.gds")
    sites = [(x, y) for x, y, port in units if port in ("E_A0", "E_A1")]
    assert len(sites) == 2
    x = sum(s[0] for s in sites) / 2
    y = sum(s[1] for s in sites) / 2
    assert x == pytest.approx(10.65, abs=TOLERANCE_UM)
    assert y == pytest.approx(10.785, abs=TOLERANCE_UM)


@pytest.mark.parametrize("cell", NPN_CELLS, ids=lambda c: c.name)
def test_npn_dummies_at_both_row_ends(gds_dir, cell):
    grid = rows(npn_units(gds_dir / f"{cell.name}.gds"))
    assert len(grid) == cell.rows
    for row in grid:
        assert row[0][2] is None and row[-1][2] is None
        assert all(port for _, _, port in row[1:-1])


@pytest.mark.parametrize("cell", RPPD_CELLS, ids=lambda c: c.name)
def test_rppd_units_and_dummies(gds_dir, cell):
    grid = rows(rppd_units(gds_dir / f"{cell.name}.gds"))
    assert len(grid) == 1
    row = grid[0]
    assert len(row) == cell.units + 2
    assert row[0][2] == [] and row[-1][2] == []
    assert all(labels for _, _, labels in row[1:-1])
    pitches = {round(b[0] - a[0], 3) for a, b in zip(row, row[1:])}
    assert len(pitches) == 1


def test_ladder_joints_labelled_in_order(gds_dir):
    row = rows(rppd_units(gds_dir / "rppd_ladder_8.gds"))[0]
    assert row[1][2][0] == "T0"
    assert "T8" in row[-2][2]
    joints = sorted({name for _, _, names in row for name in names}, key=lambda n: int(n[1:]))
    assert joints == [f"T{k}" for k in range(9)]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(LayoutReadError, match="no layout"):
        npn_units(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no stream format")
    with pytest.raises(LayoutReadError):
        npn_units(path)


def test_layout_without_units_fails(gds_dir):
    with pytest.raises(LayoutReadError, match="no npn13G2 unit"):
        npn_units(gds_dir / "rppd_ladder_8.gds")


def test_by_name_refuses_unknown_cell():
    with pytest.raises(KeyError):
        by_name("nosuchcell")


@pytest.mark.parametrize("cell", [c for c in PRIMITIVES if isinstance(c, TrimLadder)], ids=lambda c: c.name)
def test_trim_rows_and_ports(gds_dir, cell):
    grid = rows(rppd_units(gds_dir / f"{cell.name}.gds"))
    assert len(grid) == len(cell.grid())
    assert {len(row) for row in grid} == {cell.first_row() + 2}
    layout, top = load(gds_dir / f"{cell.name}.gds")
    names = sorted(name for name, _, _ in labels(layout, top, METAL1_TEXT))
    assert names == sorted(cell.ports())


# The kit's DRC deck reports no M1.e or Mn.e error where both facing lines are wider than the rule's
# width, so the spaces beside wide lines are read back here
WIDE_LINE_RULES = [(METAL1, "M1_e"), (METAL1, "M1_f"), (METAL2, "Mn_e"), (METAL2, "Mn_f"), (METAL3, "Mn_e"), (METAL3, "Mn_f")]


def wide_line_rule(rule):
    return rules()[rule], rules()[f"{rule}_w"], rules()[f"{rule}_cr"]


@pytest.mark.parametrize("cell", PRIMITIVES, ids=lambda c: c.name)
def test_space_beside_wide_lines(gds_dir, cell):
    layout, top = load(gds_dir / f"{cell.name}.gds")
    drawn = {layer for layer, _ in WIDE_LINE_RULES if not region(layout, top, layer).is_empty()}
    assert METAL1 in drawn, f"{cell.name} has no Metal1"
    for layer, rule in WIDE_LINE_RULES:
        if layer in drawn:
            assert wide_line_spaces(layout, top, layer, *wide_line_rule(rule)) == [], f"{rule} on layer {layer[0]}"


def metal2_spaces(path, boxes):
    """Mn.e spaces of Metal2 boxes (x1, y1, x2, y2) written to a layout of their own."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lines")
    layer = layout.layer(*METAL2)
    for box in boxes:
        top.shapes(layer).insert(db.DBox(*box))
    layout.write(str(path))
    return wide_line_spaces(*load(path), METAL2, 0.24, 0.39, 1.0)


def two_lines(path, left_width, right_width, space, run, height=3.0):
    """Two Metal2 lines side by side on a common run of `run` um, the right one offset upwards."""
    right = left_width + space
    bottom = height - run
    return metal2_spaces(path, [(0, 0, left_width, height), (right, bottom, right + right_width, bottom + height)])


def test_wide_line_rule_is_the_kits():
    assert wide_line_rule("Mn_e") == (0.24, 0.39, 1.0)


@pytest.mark.parametrize("widths", [(0.395, 0.29), (0.29, 0.395), (1.2, 1.2)], ids=["wide_left", "wide_right", "both_wide"])
def test_wide_line_space_just_under(tmp_path, widths):
    found = two_lines(tmp_path / "lines.gds", *widths, space=0.235, run=1.1)
    assert [space for space, _ in found] == [0.235]


@pytest.mark.parametrize("widths, space, run", [
    ((0.395, 0.29), 0.24, 1.1),
    ((0.39, 0.29), 0.235, 1.1),
    ((0.29, 0.39), 0.235, 1.1),
    ((0.395, 0.29), 0.235, 1.0),
], ids=["space_at_rule", "left_at_width", "right_at_width", "run_at_rule"])
def test_wide_line_space_at_each_limit(tmp_path, widths, space, run):
    assert two_lines(tmp_path / "lines.gds", *widths, space=space, run=run) == []


def test_wide_line_space_run_just_over(tmp_path):
    assert len(two_lines(tmp_path / "lines.gds", 0.395, 0.29, space=0.235, run=1.005)) == 1


def test_wide_line_spaces_closest_first(tmp_path):
    found = metal2_spaces(tmp_path / "lines.gds", [(0, 0, 1.2, 3), (1.43, 0, 1.72, 3), (5, 0, 6.2, 3), (6.41, 0, 6.7, 3)])
    assert [space for space, _ in found] == [0.21, 0.23]


def test_wide_line_spaces_of_an_empty_layer_fail(tmp_path):
    two_lines(tmp_path / "lines.gds", 0.395, 0.29, space=0.235, run=1.1)
    with pytest.raises(LayoutReadError, match="no shapes on layer"):
        wide_line_spaces(*load(tmp_path / "lines.gds"), METAL3, 0.24, 0.39, 1.0)


def test_wide_line_spaces_of_a_missing_or_garbled_layout_fail(tmp_path):
    with pytest.raises(LayoutReadError, match="no layout"):
        wide_line_spaces(*load(tmp_path / "absent.gds"), METAL2, 0.24, 0.39, 1.0)
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no stream format")
    with pytest.raises(LayoutReadError):
        wide_line_spaces(*load(path), METAL2, 0.24, 0.39, 1.0)
