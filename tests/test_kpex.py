from pathlib import Path

import pytest

from farbias import extraction, kpex
from farbias.extraction import Cell, NetlistError

ROOT = Path(__file__).parent.parent
KPEX = ROOT / ".venv-kpex" / "bin" / "kpex"

HDL21 = """* Anonymous `circuit.Package`

.SUBCKT cell
+ A B VSS
* No parameters

xr0
+ A B VSS
+ rppd
+ w='1u' l='21.9u' m='1'

xq0
+ A B B VSS
+ npn13G2
+ Nx='1' Ny='1' m='1'

xm0
+ A B A VSS
+ sg13_lv_nmos
+ w='4u' l='1u' ng='4' m='1'

xs0
+ A B
+ own_block

.ENDS
"""


def test_schematic_for_kpex():
    lines = kpex.kpex_schematic(HDL21).splitlines()
    assert ".SUBCKT cell A B VSS" in lines
    assert "Rr0 A B VSS rppd w=1u l=21.9u m=1" in lines
    assert "Qq0 A B B VSS npn13G2 nx=1 ny=1 m=1 le=0.9u we=0.07u" in lines
    assert [line for line in lines if line.startswith("Mm0")] == [
        f"Mm0_{finger} A B A VSS sg13_lv_nmos w=1u l=1u m=1" for finger in range(4)
    ]
    assert "xs0 A B own_block" in lines


def test_mode_follows_the_devices():
    assert kpex.mode(HDL21) == "CC"
    assert kpex.mode(HDL21.replace("npn13G2", "rppd")) == "RC"


def test_port_order_and_substrate():
    raw = ".SUBCKT cell B sub! A\n+ VSS\nX$1 A B sub! rppd w=1e-06\nCext_1 A sub! 1f\n.ENDS cell\n"
    fixed, note = kpex.with_port_order(raw, "cell", ["A", "B", "VSS"])
    assert note is None
    assert fixed.splitlines()[0] == ".SUBCKT cell A B VSS"
    assert "X$1 A B 0 rppd w=1e-06" in fixed and "Cext_1 A 0 1f" in fixed
    assert "sub!" not in fixed

    # A port lost in the layout keeps kpex's header, for signoff's lvs to refuse
    kept, note = kpex.with_port_order(raw, "cell", ["A", "B", "C", "VSS"])
    assert "differ" in note
    assert kept.splitlines()[0] == ".SUBCKT cell B A VSS"


def test_configured_cells(tmp_path):
    config = tmp_path / "cells.toml"
    config.write_text(
        '[library]\ncells = ["one"]\nlayout = "gds/{cell}.gds"\nschematic = "net/{cell}.spice"\n'
        '[[cell]]\nname = "one"\nextracted = ""\n[[cell]]\nname = "two"\nschematic = "own/two.spice"\n'
    )
    cells = extraction.configured_cells(config)
    assert [(cell.name, str(cell.layout), str(cell.schematic)) for cell in cells] == [
        ("one", "gds/one.gds", "net/one.spice"),
        ("two", "gds/two.gds", "own/two.spice"),
    ]
    config.write_text('[library]\ncells = ["one"]\nschematic = "net/{cell}.spice"\n')
    with pytest.raises(NetlistError, match="no layout"):
        extraction.configured_cells(config)


def test_missing_layout_fails(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text(HDL21)
    with pytest.raises(kpex.KpexError, match="missing"):
        kpex.extract(Cell("cell", tmp_path / "cell.gds", schematic), tmp_path / "out", KPEX)


# A Metal1 wire 0.5 um wide and 400 um long from an rppd head to the label P
WIRE_W, WIRE_L = 0.5, 400.0
# Metal1 sheet resistance of the kit's typical ITF (libs.tech/parasitics/itf/sg13g2_typ.itf, RPSQ)
METAL1_OHM_SQ = 0.110


def draw_wire(folder, rppd_l="2u"):
    from farbias.layout.draw import Canvas
    from farbias.layout.mos_strap import merged

    canvas = Canvas("wire")
    cell = canvas.pcell("rppd", {"w": "1u", "l": "2u"}, 0, 0)
    bottom, top = sorted(merged(canvas, cell, "Metal1"), key=lambda box: box.bottom)
    x = top.center().x
    canvas.rect("Metal1", x - WIRE_W / 2, top.top, x + WIRE_W / 2, top.top + WIRE_L)
    end = canvas.rect("Metal1", x - WIRE_W / 2, top.top + WIRE_L - WIRE_W, x + WIRE_W / 2, top.top + WIRE_L)
    canvas.label("Metal1", "P", end)
    canvas.label("Metal1", "N", bottom)
    canvas.write(folder / "wire.gds")
    schematic = folder / "wire.spice"
    schematic.write_text(f".SUBCKT wire P N\nxr0\n+ P N sub!\n+ rppd\n+ w='1u' l='{rppd_l}' m='1'\n.ENDS\n")
    return Cell("wire", folder / "wire.gds", schematic)


def test_wire_resistance_against_sheet_resistance(tmp_path):
    cell = draw_wire(tmp_path)
    messages = kpex.extract(cell, tmp_path / "out", KPEX)
    assert messages == [f"wire: RC mode, wrote {tmp_path / 'out' / 'wire.spice'}"]

    netlist = extraction.read(tmp_path / "out" / "wire.spice", "wire")
    # The port sits at the label's centre, half a width short of the wire's end
    squares = (WIRE_L - WIRE_W / 2) / WIRE_W
    hand = METAL1_OHM_SQ * squares
    # The figure also holds the rppd head's contacts, a few ohm
    assert extraction.series_ohm(netlist, "P") == pytest.approx(hand, rel=0.05)
    assert extraction.series_ohm(netlist, "N") < 0.05 * hand


def test_kpex_lvs_mismatch_is_reported_and_kept(tmp_path):
    cell = draw_wire(tmp_path, rppd_l="3u")
    messages = kpex.extract(cell, tmp_path / "out", KPEX)
    assert "kpex's LVS did not match the schematic" in messages[-1]
    assert (tmp_path / "out" / "wire.spice").is_file()
