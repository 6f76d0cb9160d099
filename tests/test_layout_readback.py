from collections import Counter

import numpy as np
import pytest

from farbias.cells import PRIMITIVES, by_name
from farbias.primitives import NpnArray, RppdArray, TrimLadder
from layout_reading import METAL1_TEXT, LayoutReadError, labels, load, npn_units, rows, rppd_units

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
