"""Sizing of the reference core from hand equations and the device tables."""

import math
from dataclasses import dataclass, replace

from ..blocks import MAX_FINGER_UM, Mos, ReferenceCore
from ..primitives import PmosMirror
from . import SizingError, thermal_voltage
from .tables import NMOS_LINE_VOLTAGES, RPPD_WIDTH_UM, TEMPERATURES, line_ratio, mos_bias, mos_density, rppd_ohm, sink_current, vbe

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

# OTA1's tail bias copies the gate line in whole fingers of the mirror's, tried from the most. Each load is
# half the tail bias, so that it runs at the gate line's current density and D1 sits at AMP: OTA1 then has
# no systematic offset.
TAIL_BIAS_FINGERS = (4, 3, 2, 1)
# OTA1's tail and its diode, tried from the largest W/L
TAILS = (Mos("nmos", 4.0, 4.0, 1), Mos("nmos", 2.0, 4.0, 1), Mos("nmos", 1.0, 4.0, 1), Mos("nmos", 1.0, 8.0, 1))

# OTA1 input pair units (W and L in um, two fingers), tried from the largest W/L
PAIR_UNITS_UM = ((4.0, 1.0), (2.0, 1.0), (2.0, 2.0), (1.0, 2.0))
PAIR_FINGERS = 2
PAIR_NAME = "pair_ota1_core"

# Start-up: the sense unit's current copied 1:1 onto S against a long sink, and a short pull-down on the gate line
SENSE_MIRROR = Mos("pmos", 16.0, 4.0, 2)
SINK_W_UM = 0.15
# Sink lengths on a 0.5 um grid; the longest draws the least current once the core runs
SINK_LENGTHS_UM = tuple(length / 2 for length in range(160, 19, -1))
# Pull-downs tried from the smallest. A wider one lets go with S higher, where the sink's current follows
# the rail and the process less.
PULL_DOWNS = (Mos("pmos", 2.0, 0.5, 1), Mos("pmos", 10.0, 0.5, 1), Mos("pmos", 20.0, 0.5, 2), Mos("pmos", 40.0, 0.5, 4))
# The pull-down lets go of the gate line once it carries a tenth of OTA1's tail
PULL_DOWN_SHARE = 0.1

PASSES = 60


@dataclass(frozen=True)
class Limits:
    margin_v: float = 0.05
    line_pct: float = 0.5
    drift_pct: float = 1.0
    split_v: float = 0.02
    release_ua: float = 0.5
    release_share: float = 0.5
    # 5 % under the locked 40 uA budget, for what the hand estimate leaves out
    supply_ua: float = 38.0
    # D1 against AMP, which OTA1's gain of about 20 turns into an input offset (0.5 mV, 0.4 % of I_T, at 10 mV)
    balance_v: float = 0.01
    # R0 is the whole number of units nearest to Delta VBE / 4 uA, R1 one of the two around zero TC
    r0_units_off: float = 0.5
    r1_units_off: float = 1.0


LIMITS = Limits()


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
    bias_a: float
    tail_a: float
    supply_a: float
    margins: dict
    # Start-up, once solved
    release_a: float = None
    release_node: float = None
    split_v: float = None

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


def _root(function, low, high, passes=50):
    """Where function crosses from negative at low to positive at high, by bisection."""
    for _ in range(passes):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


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
    q2 = _root(excess, low, high)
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


def tail_bias(tables, params, process, temp, vdd, vsg):
    """OTA1's tail bias, a copy of the gate line into the tail's NMOS diode: its current, NB and its vdsat."""
    geometry = _geometry(params.tail_bias)
    density = mos_density(tables, geometry, process, temp, vsg)
    tail_geometry = _geometry(params.tail)

    def step(current):
        nb = mos_bias(tables, tail_geometry, process, temp, current / params.tail.w_um)[0]
        return params.tail_bias.w_um * density * line_ratio(tables, process, temp, density, vdd - nb, geometry)

    bias = _fixed_point(step, 1e-6, f"the OTA1 tail bias at {process} {temp:g} C {vdd:g} V")
    nb = mos_bias(tables, tail_geometry, process, temp, bias / params.tail.w_um)[0]
    return bias, nb, mos_bias(tables, geometry, process, temp, density)[1]


def operating(tables, params, corner, temp, vdd):
    """The core at one condition without its start-up, which has let go of the gate line."""
    found = core(tables, params, corner, temp, vdd)
    process, hbt, _ = CORNERS[corner]
    va, it, vsg, vdsat_mirror = found.va, found.it_a, found.vsg, found.vdsat_mirror
    emission = found.delta_vbe / (thermal_voltage(temp) * math.log(found.ratio))
    gate = vdd - vsg
    bias, nb, vdsat_bias = tail_bias(tables, params, process, temp, vdd, vsg)
    tail_geometry = _geometry(params.tail)
    vdsat_tail = mos_bias(tables, tail_geometry, process, temp, bias / params.tail.w_um)[1]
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
        "M1, M2": vdd - va - vdsat_mirror,
        "M3": vdd - it * LOAD_OHM - vdsat_mirror,
        "OTA1 pair, AMP side": gate - tail_node - vdsat_pair,
        "OTA1 pair, D1 side": d1 - tail_node - vdsat_pair,
        "OTA1 load diode": load_vsg - vdsat_load,
        "OTA1 load on AMP": vsg - vdsat_load,
        "OTA1 tail": tail_node - vdsat_tail,
        "OTA1 tail diode": nb - vdsat_tail,
        "OTA1 tail bias": vdd - nb - vdsat_bias,
    }
    # Supply: both branches, I_T, the tail bias and tail, the sense unit, and the sink against S near the rail
    sink = sink_current(tables, process, temp, vdd, vdd, (params.sink.w_um, params.sink.l_um))
    return Point(
        corner=corner, temp=temp, vdd=vdd, emission=emission, delta_vbe=found.delta_vbe, ptat_a=found.ptat_a,
        branch_a=found.branch_a, it_a=it, va=va, gate=gate, tail_node=tail_node, d1=d1, nb=nb, bias_a=bias, tail_a=tail,
        supply_a=2 * found.branch_a + it + bias + tail + found.ptat_a + sink, margins=margins,
    )


def release(tables, params, point):
    """Q1's current where the start-up lets the gate line go, and S then.

    S lets go at the pull-down's threshold under the gate line, where the sink current equals the sense copy
    of Q1's current (1:1, since the schematic draws the sense diode and its copy from one size). The gate line
    and OTA1's tail follow the branch current at that point.
    """
    process, hbt, res = CORNERS[point.corner]
    temp, vdd = point.temp, point.vdd
    r1 = params.r1_units * rppd_ohm(tables, res, temp, params.unit_l_um, params.unit_w_um)
    mirror = params.mirror
    geometry, unit_w, master = _geometry(mirror), mirror.w_um, mirror.groups["M1"]
    pull_geometry = _geometry(params.pull_down)
    sink_size = (params.sink.w_um, params.sink.l_um)

    def node(q1):
        branch = q1 + vbe(tables, hbt, temp, q1) / r1
        gate = vdd - mos_bias(tables, geometry, process, temp, branch / (master * unit_w))[0]
        pull_density = PULL_DOWN_SHARE * point.tail_a * branch / point.branch_a / params.pull_down.w_um
        return gate - mos_bias(tables, pull_geometry, process, temp, pull_density, vsb=vdd - gate)[0]

    current = _fixed_point(
        lambda q1: sink_current(tables, process, temp, vdd, node(q1), sink_size), 0.5e-6, f"the start-up release at {point.label}"
    )
    return current, node(current)


def opened(tables, params, point, q1_a):
    """V_A - V_B at a current in Q1, at the point's condition."""
    _, hbt, res = CORNERS[point.corner]
    unit = rppd_ohm(tables, res, point.temp, params.unit_l_um, params.unit_w_um)
    ratio = params.npn.groups["Q2"] / params.npn.groups["Q1"]
    return split(tables, hbt, point.temp, params.r0_units * unit, params.r1_units * unit, ratio, q1_a)


def solve(tables, params, corner, temp, vdd):
    point = operating(tables, params, corner, temp, vdd)
    current, node = release(tables, params, point)
    return replace(point, release_a=current, release_node=node, split_v=opened(tables, params, point, current))


def conditions():
    return [(corner, temp, vdd) for corner in CORNERS for temp in TEMPERATURES for vdd in RAILS]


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
        value, label = self.release_a[0]
        if value * 1e6 < limits.release_ua - slack:
            found.append(f"start-up releases at {value * 1e6:.3f} uA of Q1's current at {label}, under {limits.release_ua:g} uA")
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
    return _root(tilt, low, high)


def evaluate(tables, params):
    """Figures of a set at every corner, temperature and rail; a set outside the tables is refused."""
    params.check()
    if params.mirror.l_um != MIRROR_L_UM:
        raise SizingError(f"{params.name}: the mirror is drawn with L = {MIRROR_L_UM:g} um, not {params.mirror.l_um:g} um")
    if params.unit_w_um != RPPD_WIDTH_UM:
        raise SizingError(f"{params.name}: the rppd table holds units {RPPD_WIDTH_UM:g} um wide, not {params.unit_w_um:g} um")

    points = {key: solve(tables, params, *key) for key in conditions()}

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


def tail_bias_and_load(fingers):
    bias = Mos("pmos", fingers * MIRROR_FINGER_UM, MIRROR_L_UM, fingers)
    width = bias.w_um / 2
    return bias, Mos("pmos", width, MIRROR_L_UM, math.ceil(width / MAX_FINGER_UM - 1e-9))


def input_pair(template, w_um, l_um):
    """The pair of the template's units and centroid with units of w_um by l_um; the template itself where it
    has them."""
    if (template.w_um, template.l_um, template.fingers) == (w_um, l_um, PAIR_FINGERS):
        return template
    return replace(template, name=PAIR_NAME, w_um=w_um, l_um=l_um, fingers=PAIR_FINGERS)


def with_tail_bias(params, fingers):
    bias, load = tail_bias_and_load(fingers)
    return replace(params, tail_bias=bias, load=load)


def choose_tail(tables, params, limits=LIMITS, tails=TAILS):
    """The set with the first tail whose diode keeps its VGS over vdsat by the limit everywhere."""
    cores = {key: core(tables, params, *key) for key in conditions()}
    refused = []
    for tail in tails:
        trial = replace(params, tail=tail)
        found = []
        for (corner, temp, vdd), result in cores.items():
            process = CORNERS[corner][0]
            bias, nb, _ = tail_bias(tables, trial, process, temp, vdd, result.vsg)
            vdsat = mos_bias(tables, _geometry(tail), process, temp, bias / tail.w_um)[1]
            found.append((nb - vdsat, condition_label(corner, temp, vdd)))
        value, label = least(found)
        if value >= limits.margin_v - 1e-12:
            return trial
        refused.append(f"{tail.w_um:g}/{tail.l_um:g} um: diode {value * 1000:.1f} mV over vdsat at {label}")
    raise SizingError(f"no OTA1 tail keeps its diode {limits.margin_v * 1000:g} mV over vdsat: " + "; ".join(refused))


def supply_floor(tables, params, tails=TAILS, length=SINK_LENGTHS_UM[0]):
    """The least supply that any tail, pair and sink leave the set, at its worst corner: (uA, corner). OTA1's
    tail carries no less than its bias with its drain at the line table's lowest voltage, whatever the pair,
    and the longest sink draws the least."""
    found = []
    for corner, (process, _, _) in CORNERS.items():
        result = core(tables, params, corner, NOMINAL_TEMP, NOMINAL_VDD)
        tails_least = []
        for tail in tails:
            trial = replace(params, tail=tail)
            bias, nb, _ = tail_bias(tables, trial, process, NOMINAL_TEMP, NOMINAL_VDD, result.vsg)
            density, geometry = bias / tail.w_um, _geometry(tail)
            ratio = line_ratio(tables, process, NOMINAL_TEMP, density, NMOS_LINE_VOLTAGES[0], geometry)
            tails_least.append(bias + bias * ratio / line_ratio(tables, process, NOMINAL_TEMP, density, nb, geometry))
        sink = sink_current(tables, process, NOMINAL_TEMP, NOMINAL_VDD, NOMINAL_VDD, (SINK_W_UM, length))
        supply = 2 * result.branch_a + result.it_a + result.ptat_a + sink + min(tails_least)
        found.append((supply * 1e6, corner))
    return greatest(found)


def ota1_margin(points):
    """The least margin over vdsat of OTA1's devices: (value, (device, condition))."""
    return least((p.margins[device], (device, p.label)) for p in points for device in p.margins if device.startswith("OTA1"))


def choose_pair(tables, params, template, limits=LIMITS, units=PAIR_UNITS_UM):
    """The set with the first input pair whose OTA1 keeps every device over vdsat by the limit everywhere."""
    refused = []
    for w_um, l_um in units:
        trial = replace(params, pair=input_pair(template, w_um, l_um))
        try:
            value, (device, label) = ota1_margin([operating(tables, trial, *key) for key in conditions()])
        except SizingError as error:
            refused.append(f"{w_um:g}/{l_um:g} um: {error}")
            continue
        if value >= limits.margin_v - 1e-12:
            return trial
        refused.append(f"{w_um:g}/{l_um:g} um: {device} {value * 1000:.1f} mV over vdsat at {label}")
    raise SizingError(f"no OTA1 pair keeps {limits.margin_v * 1000:g} mV over vdsat: " + "; ".join(refused))


def startup(tables, params, points):
    """Least and greatest release, least V_A - V_B there and greatest share of Q1's current, each with its condition."""
    found = []
    for point in points:
        current, _ = release(tables, params, point)
        found.append((current, opened(tables, params, point, current), current / point.ptat_a, point.label))
    return (
        least((f[0], f[3]) for f in found),
        greatest((f[0], f[3]) for f in found),
        least((f[1], f[3]) for f in found),
        greatest((f[2], f[3]) for f in found),
    )


def longest_sink(lengths, releases, floor):
    """Index of the longest of lengths (longest first) whose least release is no less than floor, the release
    falling as the sink grows longer. A sink's current goes nearly as 1/L, so the search starts where that puts
    the floor and walks from there; None where even the shortest falls under it."""
    last = len(lengths) - 1
    if releases(last) < floor:
        return None
    index = min(range(len(lengths)), key=lambda k: abs(lengths[k] - lengths[last] * releases(last) / floor))
    while index < last and releases(index) < floor:
        index += 1
    while index > 0 and releases(index - 1) >= floor:
        index -= 1
    return index


def choose_startup(tables, params, limits=LIMITS, pull_downs=PULL_DOWNS, lengths=SINK_LENGTHS_UM):
    """The set with the first pull-down, and the longest sink that releases at no less than the limit
    everywhere, whose start-up also lets go under the share of Q1's current and with V_A - V_B over the limit."""
    points = [operating(tables, params, *key) for key in conditions()]
    refused = []
    for pull_down in pull_downs:
        name = f"pull-down {pull_down.w_um:g}/{pull_down.l_um:g} um"
        found = {}

        def with_sink(index):
            return replace(params, pull_down=pull_down, sink=Mos("nmos", SINK_W_UM, lengths[index], 1))

        def releases(index):
            if index not in found:
                found[index] = least((release(tables, with_sink(index), point)[0], point.label) for point in points)[0] * 1e6
            return found[index]

        try:
            index = longest_sink(lengths, releases, limits.release_ua - 1e-12)
            if index is None:
                refused.append(f"{name}: the shortest sink releases at {releases(len(lengths) - 1):.3f} uA")
                continue
            trial = with_sink(index)
            _, _, (split_v, split_label), (share, share_label) = startup(tables, trial, points)
        except SizingError as error:
            refused.append(f"{name}: {error}")
            continue
        if split_v > limits.split_v + 1e-12 and share < limits.release_share - 1e-12:
            return trial
        refused.append(
            f"{name}, sink {trial.sink.w_um:g}/{trial.sink.l_um:g} um: V_A - V_B {split_v * 1000:.1f} mV at {split_label}, "
            f"release at {share * 100:.0f} % of Q1 at {share_label}"
        )
    raise SizingError("no start-up lets go within the limits: " + "; ".join(refused))


def choose_tail_bias(tables, params, template, limits=LIMITS, counts=TAIL_BIAS_FINGERS):
    """The set with the most fingers of tail bias whose set, with its tail, pair and start-up, meets every limit.
    The supply binds: a tail bias whose supply floor is over the limit is refused before the rest is chosen."""
    refused = []
    for count in counts:
        try:
            chosen = with_tail_bias(params, count)
            value, corner = supply_floor(tables, chosen)
            if value > limits.supply_ua + 1e-12:
                raise SizingError(f"supply at least {value:.2f} uA at {corner} with any tail and pair and the longest sink")
            chosen = choose_startup(tables, choose_pair(tables, choose_tail(tables, chosen, limits), template, limits), limits)
            check(tables, chosen, limits)
            return chosen
        except SizingError as error:
            refused.append(f"tail bias of {count} fingers: {error}")
    raise SizingError("\n".join(refused))


def size(tables, npn, pair, name="reference_core", limits=LIMITS, fingers=MIRROR_FINGERS):
    """R0 and R1 in whole rppd units, the mirror's unit in 10 um fingers, OTA1's tail bias, tail, pair and load,
    and the start-up's pull-down and sink.

    R0 takes the whole number of units nearest to Delta VBE / 4 uA with 10 um units, and the unit is then
    stretched so that R0 is exactly that. The mirror takes the fewest fingers, and R1 the one of the two
    counts around zero TC with the smaller drift at tt, whose set meets every limit. For each, OTA1's tail
    bias takes the most fingers whose set meets every limit (choose_tail_bias), the tail the first of TAILS
    whose diode keeps over vdsat, the pair the first of PAIR_UNITS_UM that keeps OTA1 over vdsat, and the
    start-up the first pull-down with a sink that lets go within the limits.
    """
    r0, unit_l = unit_length(tables, npn)
    bias, load = tail_bias_and_load(TAIL_BIAS_FINGERS[0])
    refusals = []
    for count in fingers:
        params = ReferenceCore(
            name=name, npn=npn, mirror=_mirror(count), pair=pair, unit_w_um=RPPD_WIDTH_UM, unit_l_um=unit_l,
            r0_units=r0, r1_units=r0, load=load, tail=TAILS[0], tail_bias=bias, sense_mirror=SENSE_MIRROR,
            sink=Mos("nmos", SINK_W_UM, SINK_LENGTHS_UM[0], 1), pull_down=PULL_DOWNS[0],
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
                return choose_tail_bias(tables, trial, pair, limits)
            except SizingError as error:
                refusals += [f"{count} fingers, R1 of {trial.r1_units} units, {line}" for line in str(error).splitlines()]
    raise SizingError(f"{name}: no mirror of {fingers[0]} to {fingers[-1]} fingers meets the limits:\n" + "\n".join(refusals))


def _tt_drift(tables, params):
    points = {("tt", t, NOMINAL_VDD): core(tables, params, "tt", t, NOMINAL_VDD) for t in TEMPERATURES}
    return drift(points, "tt")[0]
