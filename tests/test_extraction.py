import pytest

from farbias import extraction
from farbias.extraction import NetlistError, parse, series_ohm, spice_number


def netlist(body, ports="P Q VSS", cell="cell"):
    return parse(f"* test\n.subckt {cell} {ports}\n{body}\n.ends {cell}\n", cell)


# Port P reaches X1 at 10 ohm and X2 at 10 + 20 ohm
CHAIN = ["R1 P a 10", "R2 a b 20"]
DEVICES = ["X1 a Q VSS rppd w=1u l=1u", "X2 b Q VSS rppd w=1u l=1u"]


@pytest.mark.parametrize("text, value", [
    ("4u", 4e-6), ("0.9u", 0.9e-6), ("1e-06", 1e-6), ("3.4e-13", 3.4e-13), ("1meg", 1e6),
    ("1m", 1e-3), ("0.0068f", 6.8e-18), ("2.5k", 2.5e3), ("15", 15.0),
])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.2.3f", "x3", "", "12x3"])
def test_garbled_numbers_fail(text):
    with pytest.raises(NetlistError):
        spice_number(text)


def test_devices_wiring_and_continuations():
    parsed = netlist("X1 a Q VSS rppd w=1u\n+ l=2u\nCext_1 a VSS 0.5f\nCw0 Q VSS 1.5e-15\nRw0 P a 10")
    assert [device.name for device in parsed.devices] == ["X1"]
    assert parsed.devices[0].nodes == ["a", "Q", "VSS"]
    assert extraction.wiring_farad(parsed) == pytest.approx(2e-15)
    assert parsed.resistors == [("P", "a", 10.0)]


@pytest.mark.parametrize("text", [
    "* no subcircuit\n",
    ".subckt cell P\nX1 P 0 rppd w=1u\n",                              # no .ends
    ".subckt other P\nX1 P 0 rppd w=1u\n.ends\n",                      # another cell
    ".subckt cell P\nV1 P 0 1\nX1 P 0 rppd w=1u\n.ends\n",             # a source in an extraction
    ".subckt cell P\nC1 P 0 1.2.3f\nX1 P 0 rppd w=1u\n.ends\n",        # a C line without value or model
    ".subckt cell P\nR1 P a\nX1 P 0 rppd w=1u\n.ends\n",               # a resistor cut short
    ".subckt cell P\nR1 P 0 10\n.ends\n",                              # no device
    ".subckt cell P\nX1 P 0 rppd w=1u\n.ends\nX2 P 0 rppd w=1u\n",     # a line after .ends
    ".subckt cell P\n.subckt inner A\n.ends\n.ends\n",                 # not flat
])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        parse(text, "cell")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        extraction.read(tmp_path / "cell.spice", "cell")


@pytest.mark.parametrize("devices", [DEVICES, DEVICES[::-1]])
@pytest.mark.parametrize("resistors", [CHAIN, CHAIN[::-1]])
def test_series_picks_the_farthest_terminal(devices, resistors):
    parsed = netlist("\n".join(devices + resistors))
    assert series_ohm(parsed, "P") == pytest.approx(30.0)


def test_series_of_a_mesh_against_hand_value():
    # P to a: 10 ohm; a to b: two 20 ohm paths in parallel and a 40 ohm path through c
    body = "\n".join(["R1 P a 10", "R2 a b 20", "R3 a b 20", "R4 a c 20", "R5 c b 20", DEVICES[1]])
    assert series_ohm(netlist(body), "P") == pytest.approx(10 + 1 / (1 / 20 + 1 / 20 + 1 / 40))


def test_series_is_zero_on_a_terminal_and_none_without_resistors():
    parsed = netlist("\n".join(CHAIN + DEVICES))
    assert series_ohm(parsed, "Q") == 0.0
    assert series_ohm(netlist("\n".join(DEVICES) + "\nC1 a b 1f"), "P") is None


def test_open_resistance_limit():
    # Just under 1 Gohm joins b to P's net, at 1 Gohm it is open
    joined = netlist("R1 P b 0.999e9\nX1 b Q VSS rppd w=1u")
    assert series_ohm(joined, "P") == pytest.approx(0.999e9)
    cut = netlist("R1 P b 1e9\nR2 P c 5\nX1 b Q VSS rppd w=1u\nX2 c Q VSS rppd w=1u")
    assert series_ohm(cut, "P") == pytest.approx(5.0)


def test_floating_capacitance():
    # body is tied only through 1e15 ohm, substrate through 1 mohm to ground
    body = "\n".join([
        DEVICES[0], "C1 a body 2f", "C2 body VSS 3f", "Rfloat0 body 0 1e15",
        "C3 a substrate 4f", "Rsubstrate substrate 0 1m",
    ])
    parsed = netlist(body)
    assert extraction.floating_nodes(parsed) == {"body"}
    assert extraction.floating_farad(parsed) == pytest.approx(5e-15)
    assert extraction.wiring_farad(parsed) == pytest.approx(9e-15)


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
def test_worst_port_in_both_orders(order):
    values = {"A": 5.0, "B": 9.0}
    summary = extraction.Summary(1, 0.0, 0.0, {port: values[port] for port in order})
    assert extraction.worst_port(summary) == ("B", 9.0)
    assert extraction.worst_port(extraction.Summary(1, 0.0, 0.0, {"A": None})) == (None, None)


def write_config(folder, cells):
    config = folder / "cells.toml"
    config.write_text(
        f'[library]\ncells = {cells!r}\nlayout = "gds/{{cell}}.gds"\nschematic = "netlist/{{cell}}.spice"\n'.replace("'", '"')
    )
    return config


def test_compare_fails_on_a_missing_or_garbled_netlist(tmp_path, capsys):
    config = write_config(tmp_path, ["cell"])
    magic, kpex = tmp_path / "magic", tmp_path / "kpex"
    magic.mkdir()
    kpex.mkdir()
    good = ".subckt cell P Q VSS\n" + "\n".join(CHAIN + DEVICES) + "\nC1 a VSS 1f\n.ends\n"
    (magic / "cell.spice").write_text(good)
    arguments = ["compare", str(config), "--magic", str(magic), "--kpex", str(kpex)]

    assert extraction.main(arguments) == 1
    assert "missing" in capsys.readouterr().err

    (kpex / "cell.spice").write_text(good.replace("C1 a VSS 1f", "C1 a VSS one"))
    assert extraction.main(arguments) == 1
    assert "unexpected line" in capsys.readouterr().err

    (kpex / "cell.spice").write_text(good)
    assert extraction.main(arguments + ["--ports"]) == 0
    out = capsys.readouterr().out
    assert "30.0/30.0" in out and "1.00/1.00" in out
