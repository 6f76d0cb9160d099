"""Schematics of the layout primitives (Hdl21 with ihp-hdl21)."""

import hdl21 as h
from hdl21.primitives import MosFamily, MosType, MosVth
from ihp_hdl21.pdk_data import IhpHbtParams, IhpMosParams, IhpResParams
from ihp_hdl21.primitives.prim_dicts import bjts, ress, xtors

NPN = bjts["npn13G2"]
RPPD = ress["rppd"]
MOS = {
    "nmos": xtors[("LV_NMOS", MosType.NMOS, MosVth.STD, MosFamily.CORE)],
    "pmos": xtors[("LV_PMOS", MosType.PMOS, MosVth.STD, MosFamily.CORE)],
}
UNIT_NPN = IhpHbtParams(Nx=1, Ny=1, m=1)


def _module(name, ports):
    module = h.Module(name=name)
    for port in ports:
        module.add(h.Port(), name=port)
    return module


def _dummy_count(params):
    """Dummies as the layout places them."""
    return sum(row.count(None) for row in params.grid())


def npn_array(params):
    params.check()
    module = _module(params.name, params.ports())
    net = lambda name: getattr(module, name)
    vss = net("VSS")
    for group, count in params.groups.items():
        for index in range(count):
            device = NPN(UNIT_NPN)(c=net(f"C_{group}"), b=net(f"B_{group}"), e=net(f"E_{group}{index}"), bn=vss)
            module.add(device, name=f"q{group}{index}")
    for index in range(_dummy_count(params)):
        module.add(NPN(UNIT_NPN)(c=vss, b=vss, e=vss, bn=vss), name=f"qdummy{index}")
    return module


def rppd_array(params):
    params.check()
    module = _module(params.name, params.ports())
    net = lambda name: getattr(module, name)
    vss = net("VSS")
    unit = RPPD(IhpResParams(w=params.w_um * h.prefix.MICRO, l=params.l_um * h.prefix.MICRO, m=1))
    for index in range(params.units):
        if params.series:
            ends = net(f"T{index}"), net(f"T{index + 1}")
        else:
            ends = net(f"P{index}"), net(f"N{index}")
        module.add(unit(p=ends[0], n=ends[1], b=vss), name=f"r{index}")
    for index in range(_dummy_count(params)):
        module.add(unit(p=vss, n=vss, b=vss), name=f"rdummy{index}")
    return module


def guard_ring_cell(params):
    """The enclosed device alone: inside a cell the ring is only the supply net, which is its bulk."""
    params.check()
    module = _module(params.name, params.ports())
    net = lambda name: getattr(module, name)
    supply = net(params.supply())
    w, l = params.w_um * h.prefix.MICRO, params.l_um * h.prefix.MICRO
    if params.device == "rppd":
        device = RPPD(IhpResParams(w=w, l=l, m=1))(p=net("P"), n=net("N"), b=supply)
        module.add(device, name="r0")
    else:
        sizes = IhpMosParams(w=w, l=l, ng=params.fingers, m=1)
        device = MOS[params.device](sizes)(d=net("D"), g=net("G"), s=net("S"), b=supply)
        module.add(device, name="m0")
    return module


def mos_array(params):
    params.check()
    module = _module(params.name, params.ports())
    net = lambda name: getattr(module, name)
    supply = net(params.supply())
    device = MOS[params.device]
    w, l = params.w_um * h.prefix.MICRO, params.l_um * h.prefix.MICRO
    unit = device(IhpMosParams(w=w, l=l, ng=params.fingers, m=1))
    for group, count in params.groups.items():
        for index in range(count):
            terminals = dict(d=net(f"D_{group}"), g=net(params.gate(group)), s=net(params.source()), b=supply)
            module.add(unit(**terminals), name=f"m{group}{index}")

    # Dummies are single fingers of the unit's finger width
    dummy = device(IhpMosParams(w=params.finger_um() * h.prefix.MICRO, l=l, ng=1, m=1))
    for index in range(_dummy_count(params)):
        module.add(dummy(d=supply, g=supply, s=supply, b=supply), name=f"mdummy{index}")
    return module


def trim_ladder(params):
    params.check()
    module = _module(params.name, params.ports())

    def net(name):
        if not hasattr(module, name):
            module.add(h.Signal(), name=name)
        return getattr(module, name)

    vss = net("VSS")
    unit = RPPD(IhpResParams(w=params.unit_w_um * h.prefix.MICRO, l=params.unit_l_um * h.prefix.MICRO, m=1))
    for index in range(params.units()):
        module.add(unit(p=net(params.net_above(index)), n=net(params.net_below(index)), b=vss), name=f"r{index}")
    dummies = sum(row.count(None) for row in params.grid())
    for index in range(dummies):
        module.add(unit(p=vss, n=vss, b=vss), name=f"rdummy{index}")

    length = params.switch_l_um * h.prefix.MICRO
    for bit, finger in enumerate(params.switch_finger_um):
        width = finger * params.switch_fingers * h.prefix.MICRO
        switch = MOS["nmos"](IhpMosParams(w=width, l=length, ng=params.switch_fingers, m=1))
        source, drain = params.switch_nets(bit)
        module.add(switch(d=net(drain), g=net(f"G{bit}"), s=net(source), b=vss), name=f"m{bit}")
    return module


def write(module, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as stream:
        h.netlist(module, stream, fmt="spice")
