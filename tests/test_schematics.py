import io

import hdl21 as h
import pytest

from farbias.cells import PRIMITIVES, by_name
from farbias.circuits import primitives as circuits
from farbias.primitives import MosArray, NpnArray, RppdArray, TrimLadder
from layout_reading import mos_instances, npn_units, rows, rppd_units


def netlist(module):
    stream = io.StringIO()
    h.netlist(module, stream, fmt="spice")
    return stream.getvalue()


def instances(text, model):
    lines = text.splitlines()
    return [lines[i - 2] for i, line in enumerate(lines) if line.strip() == f"+ {model}"]


def test_core_array_devices():
    text = netlist(circuits.npn_array(by_name("npn_core_1x8")))
    assert len(instances(text, "npn13G2")) == 9 + 6
    assert "+ C_Q2 B_Q2 E_Q27 VSS" in text
    assert text.count("+ VSS VSS VSS VSS") == 6


def test_ladder_is_one_string():
    text = netlist(circuits.rppd_array(by_name("rppd_ladder_8")))
    assert len(instances(text, "rppd")) == 8 + 2
    for joint in range(8):
        assert f"+ T{joint} T{joint + 1} VSS" in text
    assert "w='2u' l='6.7u'" in text


def test_separate_units_keep_their_ends():
    text = netlist(circuits.rppd_array(by_name("rppd_emitter_16")))
    assert "+ P15 N15 VSS" in text


def test_schematic_refuses_bad_parameters():
    with pytest.raises(ValueError):
        circuits.npn_array(NpnArray("bad", {"A": 1, "B": 1}, rows=1))


def dummy_lines(text, terminals, supply="VSS"):
    line = "+ " + " ".join([supply] * terminals)
    return sum(1 for row in text.splitlines() if row.strip() == line)


@pytest.mark.parametrize("cell", [c for c in PRIMITIVES if isinstance(c, (NpnArray, RppdArray))], ids=lambda c: c.name)
def test_schematic_dummies_match_the_layout(gds_dir, cell):
    if isinstance(cell, NpnArray):
        text = netlist(circuits.npn_array(cell))
        drawn = sum(1 for _, _, port in npn_units(gds_dir / f"{cell.name}.gds") if port is None)
        listed = dummy_lines(text, 4)
    else:
        text = netlist(circuits.rppd_array(cell))
        drawn = sum(1 for _, _, names in rppd_units(gds_dir / f"{cell.name}.gds") if not names)
        listed = dummy_lines(text, 3)
    assert listed == drawn == sum(row.count(None) for row in cell.grid())


@pytest.mark.parametrize("cell", [c for c in PRIMITIVES if isinstance(c, MosArray)], ids=lambda c: c.name)
def test_mos_dummies_match_the_layout(gds_dir, cell):
    text = netlist(circuits.mos_array(cell))
    placed = mos_instances(gds_dir / f"{cell.name}.gds")
    drawn = sum(1 for _, _, fingers in placed if fingers == 1)
    assert dummy_lines(text, 4, cell.supply()) == drawn == sum(row.count(None) for row in cell.grid())
    assert len(instances(text, f"sg13_lv_{cell.device}")) == len(placed)


@pytest.mark.parametrize("cell", [c for c in PRIMITIVES if isinstance(c, MosArray)], ids=lambda c: c.name)
def test_mos_rows_end_in_single_fingers(gds_dir, cell):
    placed = rows(mos_instances(gds_dir / f"{cell.name}.gds"))
    assert len(placed) == cell.rows
    for row in placed:
        counts = [fingers for _, _, fingers in row]
        assert counts == [1] + [cell.fingers] * (len(counts) - 2) + [1]


TRIM_CELLS = [c for c in PRIMITIVES if isinstance(c, TrimLadder)]


def test_trim_string_and_switches():
    cell = by_name("trim_ladder_5b")
    text = netlist(circuits.trim_ladder(cell))
    dummies = sum(row.count(None) for row in cell.grid())
    assert len(instances(text, "rppd")) == 40 + 31 + dummies
    assert dummy_lines(text, 3) == dummies

    # The LSB unit from VSS to J1, the segment of weight 4 from J2 through three inner joints to J3
    assert "+ J1 VSS VSS" in text
    assert "+ N4 J2 VSS" in text and "+ J3 N6 VSS" in text
    assert "+ TOP N70 VSS" in text
    for bit, (source, drain) in enumerate([("VSS", "J1"), ("J1", "J2"), ("J2", "J3"), ("J3", "J4"), ("J4", "J5")]):
        assert f"+ {drain} G{bit} {source} VSS" in text
        width = cell.switch_finger_um[bit] * cell.switch_fingers
        assert f"w='{width:g}u' l='0.13u' nf='8'" in text or f"w='{width:g}u' l='0.13u' ng='8'" in text


@pytest.mark.parametrize("cell", TRIM_CELLS, ids=lambda c: c.name)
def test_trim_units_and_switches_match_the_layout(gds_dir, cell):
    units = rppd_units(gds_dir / f"{cell.name}.gds")
    assert len(units) == sum(len(row) for row in cell.grid())
    placed = mos_instances(gds_dir / f"{cell.name}.gds")
    assert sorted(fingers for _, _, fingers in placed) == [cell.switch_fingers] * cell.bits
    text = netlist(circuits.trim_ladder(cell))
    assert len(instances(text, "sg13_lv_nmos")) == cell.bits
