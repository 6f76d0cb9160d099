"""Sizing of the reference core from hand equations and the device tables."""

import math
from dataclasses import dataclass, replace

from ..blocks import Mos, ReferenceCore
from ..primitives import PmosMirror
from . import SizingError
from .tables import LINE_GEOMETRY, RPPD_WIDTH_UM, TEMPERATURES, line_ratio, mos_bias, mos_density, rppd_ohm, sink_current, vbe

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19

# The budget's corners (MOS process, hbt, rppd), at 27 C and 1.2 V
CORNERS = {
    "tt": ("tt", "typ", "typ"),
    "ss_wcs": ("ss", "wcs", "wcs"),
    "ff_bcs": ("ff", "bcs", "bcs"),
    "sf_bcs": ("sf", "bcs", "bcs"),
    "fs_wcs": ("fs", "wcs", "wcs"),
}
NOMINAL_TEMP = 27.0
NOMINAL_VDD = 1.2
RAILS = (1.08, 1.2, 1.32)

# I_T drives the trim ladder at code 16 in every bench
LOAD_OHM = 50e3
PTAT_A = 4e-6

# rppd unit of R0 and R1: 1 um wide, its length on a 10 nm grid near 10 um
UNIT_L_UM = 10.0
UNIT_GRID_UM = 0.01

# Mirror: L = 4 um, fingers of 10 um, M1 and M2 two units, M3 one
MIRROR_L_UM = 4.0
MIRROR_FINGER_UM = 10.0
MIRROR_GROUPS = {"M1": 2, "M2": 2, "M3": 1}
MIRROR_FINGERS = (2, 4, 6, 8, 10, 12, 14, 16)

# OTA1 around pair_ota1_nmos. Its tail bias on the gate line is twice the load, so that each load
# runs at the gate line's current density and D1 sits at AMP: OTA1 then has no systematic offset.
LOAD = Mos("pmos", 16.0, 4.0, 2)
TAIL_BIAS = Mos("pmos", 2 * LOAD.w_um, LOAD.l_um, 2 * LOAD.fingers)
TAIL = Mos("nmos", 4.0, 4.0, 1)

# Start-up: the sense unit's current copied 1:1 onto S against a long sink, and a short pull-down on the gate line
SENSE_MIRROR = Mos("pmos", 16.0, 4.0, 2)
SINK = Mos("nmos", 0.15, 40.0, 1)
PULL_DOWN = Mos("pmos", 2.0, 0.5, 1)
# The pull-down lets go of the gate line once it carries a tenth of OTA1's tail
PULL_DOWN_SHARE = 0.1

PASSES = 60


@dataclass(frozen=True)
class Limits:
    margin_v: float = 0.05
    line_pct: float = 0.5
    drift_pct: float = 1.0
    split_v: float = 0.02
    release_share: float = 0.5
    supply_ua: float = 40.0
    # D1 against AMP, which OTA1's gain of about 20 turns into an input offset (0.5 mV, 0.4 % of I_T, at 10 mV)
    balance_v: float = 0.01
    # R0 is the whole number of units nearest to Delta VBE / 4 uA, R1 one of the two around zero TC
    r0_units_off: float = 0.5
    r1_units_off: float = 1.0


LIMITS = Limits()


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def condition_label(corner, temp, vdd):
    return f"{corner} {temp:g} C {vdd:g} V"


@dataclass(frozen=True)
class Point:
    """The core at one corner, temperature and rail, from the hand equations."""

    corner: str
    temp: float
    vdd: float
    emission: float
    delta_vbe: float
    ptat_a: float
    branch_a: float
    it_a: float
    va: float
    gate: float
    tail_node: float
    d1: float
    nb: float
    tail_a: float
    release_a: float
    release_node: float
    split_v: float
    supply_a: float
    margins: dict

    @property
    def label(self):
        return condition_label(self.corner, self.temp, self.vdd)


def _fixed_point(step, start, what, tolerance=1e-13):
    value = start
    for _ in range(PASSES):
        following = step(value)
        if abs(following - value) <= tolerance * max(1.0, abs(value)):
            return following
        value = following
    raise SizingError(f"{what} does not settle in {PASSES} passes")


def _geometry(mos):
    return (mos.device, mos.l_um, round(mos.finger_um(), 6))


def _ptat(tables, hbt, temp, r0, ratio):
    """Q1's current (and Q2's, the loop holding A and B equal): Delta VBE(I) = I R0."""
    def delta(current):
        return vbe(tables, hbt, temp, current) - vbe(tables, hbt, temp, current / ratio)

    current = _fixed_point(lambda i: delta(i) / r0, PTAT_A, f"the PTAT current at {hbt} {temp:g} C")
    return current, delta(current)


def split(tables, hbt, temp, r0, r1, ratio, q1_a):
    """V_A - V_B with the loop open and M1, M2 equal, at a given current in Q1."""
    branch = q1_a + vbe(tables, hbt, temp, q1_a) / r1

    def excess(q2):
        return q2 + (vbe(tables, hbt, temp, q2 / ratio) + q2 * r0) / r1 - branch

    # Q2's units no lower than the table's least current
    low, high = ratio * tables.npn[(hbt, temp)][0][0], branch
    if excess(low) > 0:
        raise SizingError(f"V_A - V_B at {q1_a * 1e6:.3g} uA in Q1 needs Q2 under the npn table's currents ({hbt} {temp:g} C)")
    for _ in range(100):
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    q2 = (low + high) / 2
    return vbe(tables, hbt, temp, q1_a) - vbe(tables, hbt, temp, q2 / ratio) - q2 * r0


@dataclass(frozen=True)
class Core:
    """The Banba core and its mirror with OTA1 taken as ideal (A = B)."""

    r0: float
    r1: float
    ratio: float
    ptat_a: float
    delta_vbe: float
    va: float
    branch_a: float
    diode_density: float
    vsg: float
    vdsat_mirror: float
    it_a: float


def core(tables, params, corner, temp, vdd):
    if corner not in CORNERS:
        raise SizingError(f"unknown corner {corner!r}, use {', '.join(CORNERS)}")
    process, hbt, res = CORNERS[corner]
    unit = rppd_ohm(tables, res, temp, params.unit_l_um, params.unit_w_um)
    r0, r1 = params.r0_units * unit, params.r1_units * unit
    ratio = params.npn.groups["Q2"] / params.npn.groups["Q1"]

    # Banba core with A = B
    ptat, delta_vbe = _ptat(tables, hbt, temp, r0, ratio)
    va = vbe(tables, hbt, temp, ptat)
    branch = ptat + va / r1

    # Mirror: M1 carries the branch current at VDD - V_A, M3 copies it into the load
    mirror = params.mirror
    unit_w = mirror.w_um
    master, copy = mirror.groups["M1"], mirror.groups["M3"]
    geometry = _geometry(mirror)
    vsd_master = vdd - va
    density = branch / (master * unit_w)
    diode_density = _fixed_point(
        lambda d: density / line_ratio(tables, process, temp, d, vsd_master, geometry), density, f"the mirror at {corner}"
    )
    vsg, vdsat_mirror = mos_bias(tables, geometry, process, temp, diode_density)

    def output(current):
        return copy * unit_w * diode_density * line_ratio(tables, process, temp, diode_density, vdd - current * LOAD_OHM, geometry)

    it = _fixed_point(output, branch * copy / master, f"I_T at {corner}")
    return Core(r0, r1, ratio, ptat, delta_vbe, va, branch, diode_density, vsg, vdsat_mirror, it)


def solve(tables, params, corner, temp, vdd):
    found = core(tables, params, corner, temp, vdd)
    process, hbt, _ = CORNERS[corner]
    r0, r1, ratio, ptat, va, branch = found.r0, found.r1, found.ratio, found.ptat_a, found.va, found.branch_a
    vsg, vdsat_mirror, it = found.vsg, found.vdsat_mirror, found.it_a
    emission = found.delta_vbe / (thermal_voltage(temp) * math.log(ratio))
    gate = vdd - vsg
    vsd_master = vdd - va
    mirror = params.mirror
    unit_w, master = mirror.w_um, mirror.groups["M1"]
    geometry = _geometry(mirror)

    # OTA1 tail: a copy of the gate line into an NMOS diode, mirrored 1:1 into the tail
    tail_bias = params.tail_bias
    bias_geometry = _geometry(tail_bias)
    bias_density = mos_density(tables, bias_geometry, process, temp, vsg)
    tail_geometry = _geometry(params.tail)

    def bias_step(current):
        nb = mos_bias(tables, tail_geometry, process, temp, current / params.tail.w_um)[0]
        return tail_bias.w_um * bias_density * line_ratio(tables, process, temp, bias_density, vdd - nb, LINE_GEOMETRY)

    bias = _fixed_point(bias_step, 2e-6, f"the OTA1 tail bias at {corner}")
    nb, vdsat_tail = mos_bias(tables, tail_geometry, process, temp, bias / params.tail.w_um)
    vdsat_bias = mos_bias(tables, bias_geometry, process, temp, bias_density)[1]
    load_geometry = _geometry(params.load)

    # Input pair: its source sits one VGS under A, with the body effect of that voltage and its drain
    # one load VSG under the rail; the tail follows its own drain at that node
    pair = params.pair
    pair_geometry = _geometry(pair)
    side = pair.groups["A"] * pair.w_um
    tail_density = bias / params.tail.w_um

    def tail_at(node):
        drain_ratio = line_ratio(tables, process, temp, tail_density, node, tail_geometry)
        return bias * drain_ratio / line_ratio(tables, process, temp, tail_density, nb, tail_geometry)

    def node_step(t):
        current = tail_at(t)
        drain = vdd - mos_bias(tables, load_geometry, process, temp, current / 2 / params.load.w_um)[0]
        return va - mos_bias(tables, pair_geometry, process, temp, current / 2 / side, vsb=t, vds=drain - t)[0]

    tail_node = _fixed_point(node_step, va - 0.3, f"the OTA1 tail node at {corner}")
    tail = tail_at(tail_node)
    load_vsg, vdsat_load = mos_bias(tables, load_geometry, process, temp, tail / 2 / params.load.w_um)
    d1 = vdd - load_vsg
    vdsat_pair = mos_bias(tables, pair_geometry, process, temp, tail / 2 / side, vsb=tail_node, vds=d1 - tail_node)[1]

    margins = {
        "M1, M2": vsd_master - vdsat_mirror,
        "M3": vdd - it * LOAD_OHM - vdsat_mirror,
        "OTA1 pair, AMP side": gate - tail_node - vdsat_pair,
        "OTA1 pair, D1 side": d1 - tail_node - vdsat_pair,
        "OTA1 load diode": load_vsg - vdsat_load,
        "OTA1 load on AMP": vsg - vdsat_load,
        "OTA1 tail": tail_node - vdsat_tail,
        "OTA1 tail diode": nb - vdsat_tail,
        "OTA1 tail bias": vdd - nb - vdsat_bias,
    }

    # Start-up: S lets the gate line go at the pull-down's threshold under the gate line, where the sink
    # current equals the sense copy of Q1's current (1:1, since the schematic draws the sense diode and
    # its copy from one size). The gate line and OTA1's tail follow the branch current at that point.
    sense_ratio = 1.0
    sink_size = (params.sink.w_um, params.sink.l_um)
    pull_geometry = _geometry(params.pull_down)

    def release_node(q1):
        branch_then = q1 + vbe(tables, hbt, temp, q1) / r1
        density_then = branch_then / (master * unit_w)
        gate_then = vdd - mos_bias(tables, geometry, process, temp, density_then)[0]
        pull_density = PULL_DOWN_SHARE * tail * branch_then / branch / params.pull_down.w_um
        return gate_then - mos_bias(tables, pull_geometry, process, temp, pull_density, vsb=vdd - gate_then)[0]

    release = _fixed_point(
        lambda q1: sink_current(tables, process, temp, vdd, release_node(q1), sink_size) / sense_ratio,
        0.5e-6,
        f"the start-up release at {corner}",
    )
    node = release_node(release)

    # Supply: both branches, I_T, the tail bias and tail, the sense unit, and the sink against S near the rail
    sink_normal = sink_current(tables, process, temp, vdd, vdd, sink_size)
    supply = 2 * branch + it + bias + tail + ptat + sink_normal

    return Point(
        corner=corner, temp=temp, vdd=vdd, emission=emission, delta_vbe=found.delta_vbe, ptat_a=ptat, branch_a=branch,
        it_a=it, va=va, gate=gate, tail_node=tail_node, d1=d1, nb=nb, tail_a=tail, release_a=release,
        release_node=node, split_v=split(tables, hbt, temp, r0, r1, ratio, release), supply_a=supply, margins=margins,
    )


def least(items):
    """The (value, label) with the smallest value; the first of equal ones."""
    items = list(items)
    if not items:
        raise SizingError("nothing to pick the least of")
    return min(items, key=lambda item: item[0])


def greatest(items):
    items = list(items)
    if not items:
        raise SizingError("nothing to pick the greatest of")
    return max(items, key=lambda item: item[0])


@dataclass(frozen=True)
class Figures:
    """Hand figures of one parameter set over every corner, temperature and rail."""

    r0_units: int
    r0_units_ideal: float
    r1_units: int
    r1_units_ideal: float
    unit_ohm: float
    emission: dict
    vbe_slope: tuple
    rppd_tc_ppm: float
    points: dict
    drift_pct: dict
    line_pct: dict
    margins: dict
    release_a: tuple
    split_v: tuple
    release_share: tuple
    supply_ua: tuple
    supply_all_ua: tuple
    balance_v: tuple

    def at(self, corner, temp=NOMINAL_TEMP, vdd=NOMINAL_VDD):
        return self.points[(corner, temp, vdd)]

    def misses(self, limits=LIMITS):
        found = []
        slack = 1e-12
        if abs(self.r0_units - self.r0_units_ideal) > limits.r0_units_off + slack:
            found.append(f"R0 of {self.r0_units} units is not the nearest whole number to Delta VBE / 4 uA ({self.r0_units_ideal:.3f} units)")
        if abs(self.r1_units - self.r1_units_ideal) >= limits.r1_units_off - slack:
            found.append(f"R1 of {self.r1_units} units is not next to the zero-TC value of {self.r1_units_ideal:.3f} units")
        for corner, (value, _) in self.drift_pct.items():
            if abs(value) > limits.drift_pct + slack:
                found.append(f"drift of I_T {value:+.3f} % at {corner} is over {limits.drift_pct:g} %")
        for (corner, temp), (value, _) in self.line_pct.items():
            if abs(value) > limits.line_pct + slack:
                found.append(f"line term {value:+.3f} % at {corner} {temp:g} C is over {limits.line_pct:g} %")
        for device, (value, label) in self.margins.items():
            if value < limits.margin_v - slack:
                found.append(f"{device} is {value * 1000:.1f} mV over vdsat at {label}, under {limits.margin_v * 1000:g} mV")
        value, label = self.split_v
        if value <= limits.split_v + slack:
            found.append(f"V_A - V_B at the start-up's release is {value * 1000:.1f} mV at {label}, not over {limits.split_v * 1000:g} mV")
        value, label = self.release_share
        if value >= limits.release_share - slack:
            found.append(f"start-up releases at {value * 100:.0f} % of Q1's current at {label}, not under {limits.release_share * 100:g} %")
        value, label = self.supply_ua
        if value > limits.supply_ua + slack:
            found.append(f"supply {value:.2f} uA at {label} is over {limits.supply_ua:g} uA")
        value, label = self.balance_v
        if abs(value) > limits.balance_v + slack:
            found.append(f"OTA1's D1 sits {value * 1000:+.1f} mV from AMP at {label}, more than {limits.balance_v * 1000:g} mV")
        return found


def drift(points, corner, vdd=NOMINAL_VDD):
    """Largest change of I_T over the temperatures against 27 C, in %, with its temperature."""
    nominal = points[(corner, NOMINAL_TEMP, vdd)].it_a
    changes = [((points[(corner, t, vdd)].it_a / nominal - 1) * 100, t) for t in TEMPERATURES]
    return greatest((abs(value), (value, t)) for value, t in changes)[1]


def line(points, corner, temp):
    """Largest change of I_T over the rail against 1.2 V, in %, with its rail."""
    nominal = points[(corner, temp, NOMINAL_VDD)].it_a
    changes = [((points[(corner, temp, v)].it_a / nominal - 1) * 100, v) for v in RAILS]
    return greatest((abs(value), (value, v)) for value, v in changes)[1]


def r0_ohm_ideal(tables, npn):
    """Delta VBE at 4 uA over 4 uA, at tt and 27 C."""
    ratio = npn.groups["Q2"] / npn.groups["Q1"]
    delta = vbe(tables, "typ", NOMINAL_TEMP, PTAT_A) - vbe(tables, "typ", NOMINAL_TEMP, PTAT_A / ratio)
    return delta / PTAT_A


def r0_units_ideal(tables, npn, unit_l_um, unit_w_um=RPPD_WIDTH_UM):
    return r0_ohm_ideal(tables, npn) / rppd_ohm(tables, "typ", NOMINAL_TEMP, unit_l_um, unit_w_um)


def unit_length(tables, npn):
    """Whole units of R0 with a unit near UNIT_L_UM, then the unit's length on the grid that makes R0
    Delta VBE / 4 uA: (units, length)."""
    target = r0_ohm_ideal(tables, npn)
    units = max(1, round(r0_units_ideal(tables, npn, UNIT_L_UM)))
    # The unit is linear in its length
    short, long = UNIT_L_UM / 2, UNIT_L_UM * 2
    low, high = rppd_ohm(tables, "typ", NOMINAL_TEMP, short), rppd_ohm(tables, "typ", NOMINAL_TEMP, long)
    length = short + (target / units - low) / (high - low) * (long - short)
    return units, round(round(length / UNIT_GRID_UM) * UNIT_GRID_UM, 6)


def r1_units_ideal(tables, params, low=6.0, high=10.0):
    """The (fractional) R1 that gives I_T the same value at -20 and 85 C, at tt and 1.2 V, searched
    from low to high times R0."""
    low, high = low * params.r0_units, high * params.r0_units
    def tilt(units):
        # A fractional unit count, for the search only
        trial = replace(params, r1_units=units)
        cold = core(tables, trial, "tt", TEMPERATURES[0], NOMINAL_VDD).it_a
        hot = core(tables, trial, "tt", TEMPERATURES[-1], NOMINAL_VDD).it_a
        return hot - cold

    # More R1 takes less of the falling VBE / R1, so I_T rises with temperature
    if not tilt(low) < 0 < tilt(high):
        raise SizingError(f"no R1 between {low:g} and {high:g} units gives I_T zero TC")
    for _ in range(50):
        middle = (low + high) / 2
        if tilt(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def evaluate(tables, params):
    """Figures of a set at every corner, temperature and rail; a set outside the tables is refused."""
    params.check()
    if params.mirror.l_um != MIRROR_L_UM:
        raise SizingError(f"{params.name}: the mirror is drawn with L = {MIRROR_L_UM:g} um, not {params.mirror.l_um:g} um")
    if params.unit_w_um != RPPD_WIDTH_UM:
        raise SizingError(f"{params.name}: the rppd table holds units {RPPD_WIDTH_UM:g} um wide, not {params.unit_w_um:g} um")

    points = {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            for vdd in RAILS:
                points[(corner, temp, vdd)] = solve(tables, params, corner, temp, vdd)

    margins = {}
    for device in points[("tt", NOMINAL_TEMP, NOMINAL_VDD)].margins:
        margins[device] = least((p.margins[device], p.label) for p in points.values())

    nominal = [points[(c, NOMINAL_TEMP, NOMINAL_VDD)] for c in CORNERS]
    emission = {t: points[("tt", t, NOMINAL_VDD)].emission for t in TEMPERATURES}
    slopes = tuple(
        (vbe(tables, "typ", b, PTAT_A) - vbe(tables, "typ", a, PTAT_A)) / (b - a) for a, b in zip(TEMPERATURES, TEMPERATURES[1:])
    )
    cold, hot = TEMPERATURES[0], TEMPERATURES[-1]
    unit = rppd_ohm(tables, "typ", NOMINAL_TEMP, params.unit_l_um, params.unit_w_um)
    tc = (rppd_ohm(tables, "typ", hot, params.unit_l_um) - rppd_ohm(tables, "typ", cold, params.unit_l_um)) / (hot - cold) / unit * 1e6
    return Figures(
        r0_units=params.r0_units,
        r0_units_ideal=r0_units_ideal(tables, params.npn, params.unit_l_um, params.unit_w_um),
        r1_units=params.r1_units,
        r1_units_ideal=r1_units_ideal(tables, params),
        unit_ohm=unit,
        emission=emission,
        vbe_slope=slopes,
        rppd_tc_ppm=tc,
        points=points,
        drift_pct={c: drift(points, c) for c in CORNERS},
        line_pct={(c, t): line(points, c, t) for c in CORNERS for t in TEMPERATURES},
        margins=margins,
        release_a=(least((p.release_a, p.label) for p in points.values()), greatest((p.release_a, p.label) for p in points.values())),
        split_v=least((p.split_v, p.label) for p in points.values()),
        release_share=greatest((p.release_a / p.ptat_a, p.label) for p in points.values()),
        supply_ua=greatest((p.supply_a * 1e6, p.label) for p in nominal),
        supply_all_ua=greatest((p.supply_a * 1e6, p.label) for p in points.values()),
        balance_v=greatest((abs(p.d1 - p.gate), (p.d1 - p.gate, p.label)) for p in points.values())[1],
    )


def check(tables, params, limits=LIMITS):
    figures = evaluate(tables, params)
    misses = figures.misses(limits)
    if misses:
        raise SizingError(f"{params.name}: " + "; ".join(misses))
    return figures


def _mirror(fingers):
    return PmosMirror(
        name="pmos_mirror_core_l4", groups=dict(MIRROR_GROUPS), w_um=fingers * MIRROR_FINGER_UM, l_um=MIRROR_L_UM, fingers=fingers
    )


def size(tables, npn, pair, name="reference_core", limits=LIMITS, fingers=MIRROR_FINGERS):
    """R0 and R1 in whole rppd units, the mirror's unit in 10 um fingers and the OTA1 tail bias.

    R0 takes the whole number of units nearest to Delta VBE / 4 uA with 10 um units, and the unit is then
    stretched so that R0 is exactly that. The mirror takes the fewest fingers, and R1 the one of the two
    counts around zero TC with the smaller drift at tt, whose set meets every limit.
    """
    r0, unit_l = unit_length(tables, npn)
    refusals = []
    for count in fingers:
        params = ReferenceCore(
            name=name, npn=npn, mirror=_mirror(count), pair=pair, unit_w_um=RPPD_WIDTH_UM, unit_l_um=unit_l,
            r0_units=r0, r1_units=r0, load=LOAD, tail=TAIL, tail_bias=TAIL_BIAS,
            sense_mirror=SENSE_MIRROR, sink=SINK, pull_down=PULL_DOWN,
        )
        try:
            ideal = r1_units_ideal(tables, params)
            trials = [replace(params, r1_units=units) for units in sorted({math.floor(ideal), math.ceil(ideal)})]
            trials.sort(key=lambda p: abs(_tt_drift(tables, p)))
        except SizingError as error:
            refusals.append(f"{count} fingers: {error}")
            continue
        for trial in trials:
            try:
                check(tables, trial, limits)
                return trial
            except SizingError as error:
                refusals.append(f"{count} fingers, R1 of {trial.r1_units} units: {error}")
    raise SizingError(f"{name}: no mirror of {fingers[0]} to {fingers[-1]} fingers meets the limits:\n" + "\n".join(refusals))


def _tt_drift(tables, params):
    points = {("tt", t, NOMINAL_VDD): core(tables, params, "tt", t, NOMINAL_VDD) for t in TEMPERATURES}
    return drift(points, "tt")[0]
