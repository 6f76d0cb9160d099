"""Schematic of the bias source (Hdl21 with ihp-hdl21): reference core, trim ladder, V-to-I and fan-out."""

import hdl21 as h
from ihp_hdl21.pdk_data import IhpResParams

from . import primitives
from .primitives import RPPD
from .reference_core import _mos, reference_core


def _module(name, ports):
    module = h.Module(name=name)
    for port in ports:
        module.add(h.Port(), name=port)

    def net(label):
        if not hasattr(module, label):
            module.add(h.Signal(), name=label)
        return getattr(module, label)

    return module, net


def _string(module, net, unit, label, top, bottom, count, bulk):
    """count units in series from net top to net bottom."""
    for index in range(count):
        upper = net(top) if index == 0 else net(f"{label.upper()}_{index}")
        lower = net(bottom) if index == count - 1 else net(f"{label.upper()}_{index + 1}")
        module.add(unit(p=upper, n=lower, b=bulk), name=f"{label}_{index}")


def v_to_i(params):
    params.check()
    module, net = _module(params.name, params.ports())
    vdd, vss = net("VDD"), net("VSS")

    # OTA2 first stage: the VT side drains into N1, so that N1 falls as FB rises above VT
    module.add(_mos(params.tail)(d=net("S"), g=net("BIAS"), s=vdd, b=vdd), name="mtail")
    pair = primitives.mos_array(params.pair)
    module.add(pair(G_A=net("VT"), G_B=net("FB"), D_A=net("N1"), D_B=net("DN"), S=net("S"), VDD=vdd), name="xpair")
    load = _mos(params.load)
    module.add(load(d=net("DN"), g=net("DN"), s=vss, b=vss), name="mload_diode")
    module.add(load(d=net("N1"), g=net("DN"), s=vss, b=vss), name="mload_out")

    # Second stage and its Miller capacitor, gate on AMP, in series with the zero resistor
    module.add(_mos(params.second)(d=net("AMP"), g=net("N1"), s=vss, b=vss), name="msecond")
    module.add(_mos(params.second_load)(d=net("AMP"), g=net("BIAS"), s=vdd, b=vdd), name="msecond_load")
    module.add(_mos(params.capacitor)(d=net("Z"), g=net("AMP"), s=net("Z"), b=vss), name="mcap")
    unit = RPPD(IhpResParams(w=params.unit_w_um * h.prefix.MICRO, l=params.unit_l_um * h.prefix.MICRO, m=1))
    _string(module, net, unit, "rz", "N1", "Z", params.zero_units, vss)

    # M_n and R_out
    module.add(_mos(params.follower)(d=net("GL"), g=net("GATE"), s=net("FB"), b=vss), name="mfollower")
    for string in range(params.out_strings):
        _string(module, net, unit, f"rout{string}", "FB", "VSS", params.out_units, vss)
    return module


def trim_inverter(params):
    module, net = _module("trim_inverter", ["A", "Y", "VDD", "VSS"])
    module.add(_mos(params.inverter_p)(d=net("Y"), g=net("A"), s=net("VDD"), b=net("VDD")), name="mp")
    module.add(_mos(params.inverter_n)(d=net("Y"), g=net("A"), s=net("VSS"), b=net("VSS")), name="mn")
    return module


def bias_source(params):
    params.check()
    module, net = _module(params.name, params.ports())
    vdd, vss = net("VDD"), net("VSS")

    # The core's loop closed, Q1's emitter on VSS, I_T into the ladder top VT
    core = reference_core(params.core)
    module.add(core(VDD=vdd, VSS=vss, IT=net("VT"), GATE=net("GC"), AMP=net("GC"), EQ1=vss), name="xcore")

    # TRIM<k> high keeps segment k: its inverter holds the switch gate G<k> low
    inverter = trim_inverter(params)
    for bit in range(params.ladder.bits):
        module.add(inverter(A=net(f"TRIM{bit}"), Y=net(f"G{bit}"), VDD=vdd, VSS=vss), name=f"xinv{bit}")
    ladder = primitives.trim_ladder(params.ladder)
    gates = {f"G{bit}": net(f"G{bit}") for bit in range(params.ladder.bits)}
    module.add(ladder(TOP=net("VT"), VSS=vss, **gates), name="xladder")

    stage = v_to_i(params.v_to_i)
    module.add(stage(VDD=vdd, VSS=vss, VT=net("VT"), BIAS=net("GC"), AMP=net("AMP"), GATE=net("AMP"), GL=net("GL")), name="xv2i")

    # The master is the diode-connected OUT unit of the fan-out
    fanout = primitives.mos_array(params.fanout)
    drains = {f"D_{group}": net(group if group != "OUT" else "GL") for group in params.fanout.groups}
    module.add(fanout(G=net("GL"), VDD=vdd, **drains), name="xfanout")
    return module
