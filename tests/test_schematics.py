import io

import hdl21 as h
import pytest

from farbias.cells import by_name
from farbias.circuits import primitives as circuits
from farbias.primitives import NpnArray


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
