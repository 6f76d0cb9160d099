"""Schematic of the reference core (Hdl21 with ihp-hdl21)."""

import hdl21 as h
from ihp_hdl21.pdk_data import IhpMosParams, IhpResParams

from . import primitives
from .primitives import MOS, NPN, RPPD, UNIT_NPN


def _mos(params):
    sizes = IhpMosParams(w=params.w_um * h.prefix.MICRO, l=params.l_um * h.prefix.MICRO, ng=params.fingers, m=1)
    return MOS[params.device](sizes)


def reference_core(params):
    params.check()
    module = h.Module(name=params.name)
    for port in params.ports():
        module.add(h.Port(), name=port)

    def net(name):
        if not hasattr(module, name):
            module.add(h.Signal(), name=name)
        return getattr(module, name)

    vdd, vss = net("VDD"), net("VSS")

    # Q1 at A, Q2 at B over R0
    q2_emitters = {f"E_Q2{index}": net("E2") for index in range(params.npn.groups["Q2"])}
    npn = primitives.npn_array(params.npn)
    module.add(npn(C_Q1=net("A"), B_Q1=net("A"), E_Q10=net("EQ1"), C_Q2=net("B"), B_Q2=net("B"), VSS=vss, **q2_emitters), name="xnpn")

    # R0 and both R1 as strings of whole units
    unit = RPPD(IhpResParams(w=params.unit_w_um * h.prefix.MICRO, l=params.unit_l_um * h.prefix.MICRO, m=1))
    for label, top, count in (("r0", "E2", params.r0_units), ("r1a", "A", params.r1_units), ("r1b", "B", params.r1_units)):
        for index in range(count):
            upper = net(top) if index == 0 else net(f"{label.upper()}_{index}")
            lower = vss if index == count - 1 else net(f"{label.upper()}_{index + 1}")
            module.add(unit(p=upper, n=lower, b=vss), name=f"{label}_{index}")

    mirror = primitives.mos_array(params.mirror)
    module.add(mirror(G=net("GATE"), D_M1=net("A"), D_M2=net("B"), D_M3=net("IT"), VDD=vdd), name="xmirror")

    # OTA1: B on the diode side of the load, so that AMP rises with B - A
    pair = primitives.mos_array(params.pair)
    module.add(pair(G_A=net("A"), G_B=net("B"), D_A=net("AMP"), D_B=net("D1"), S=net("T"), VSS=vss), name="xpair")
    load = _mos(params.load)
    module.add(load(d=net("D1"), g=net("D1"), s=vdd, b=vdd), name="mload_diode")
    module.add(load(d=net("AMP"), g=net("D1"), s=vdd, b=vdd), name="mload_out")

    # Tail from a copy of the core current
    module.add(_mos(params.tail_bias)(d=net("NB"), g=net("GATE"), s=vdd, b=vdd), name="mtail_bias")
    tail = _mos(params.tail)
    module.add(tail(d=net("NB"), g=net("NB"), s=vss, b=vss), name="mtail_diode")
    module.add(tail(d=net("T"), g=net("NB"), s=vss, b=vss), name="mtail")

    # Start-up: QS carries Q1's current; its copy in MS2 lifts S above the sink's current and turns the pull-down off
    module.add(NPN(UNIT_NPN)(c=net("SC"), b=net("A"), e=vss, bn=vss), name="qsense")
    sense = _mos(params.sense_mirror)
    module.add(sense(d=net("SC"), g=net("SC"), s=vdd, b=vdd), name="msense_diode")
    module.add(sense(d=net("S"), g=net("SC"), s=vdd, b=vdd), name="msense_out")
    module.add(_mos(params.sink)(d=net("S"), g=vdd, s=vss, b=vss), name="msink")
    module.add(_mos(params.pull_down)(d=vss, g=net("S"), s=net("GATE"), b=vdd), name="mpull_down")
    return module
