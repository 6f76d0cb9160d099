"""Sizing of the bias source's V-to-I stage and fan-out mirror from hand equations and the device tables."""

import math
from dataclasses import dataclass, replace

from ..blocks import FANOUT_MIN_L_UM, MAX_FINGER_UM, BiasSource, Mos, VToI
from ..primitives import PmosMirror
from . import SizingError
from .devices import TABLE_VG, unit_ohm
from .reference_core import CORNERS, NOMINAL_TEMP, NOMINAL_VDD, RAILS, condition_label, core, greatest, least
from .tables import CV_CAPACITORS_UM, CV_GEOMETRIES, TEMPERATURES, gate_bulk_capacitance, gate_capacitance, line_ratio, mos_bias, rppd_ohm
from .trim_ladder import resistance

# Master current at code 16, tt, 27 C, 1.2 V
MASTER_A = 17.5e-6
CENTRE_CODE = 16
CODES = (0, CENTRE_CODE, 31)
# TAP1 feeds a meter at this voltage; the detector and replica taps sit one VSG of a unit at MASTER_A under VDD
METER_V = 0.85
LOW_RAIL = RAILS[0]

# R_out: out_units in each of out_strings parallel strings of the ladder's unit
OUT_STRINGS = (1, 2, 3, 4)
MAX_OUT_UNITS = 200

# Fan-out units of 10 um fingers at L = 2 um, tried from the fewest fingers (the mirror's units take an even number)
FANOUT_L_UM = FANOUT_MIN_L_UM
FANOUT_FINGER_UM = MAX_FINGER_UM
FANOUT_FINGERS = (2, 4, 6, 8)
FANOUT_NAME = "pmos_mirror_fanout_l2"
FANOUT_GROUPS = {"OUT": 1, "DET": 4, "REP": 4, "TAP1": 2, "TAP2": 2, "TAP3": 2}

# OTA2's tail and second-stage load copy the core's mirror in whole fingers of its unit, so that their
# currents are I_T / 6 and I_T
TAIL_FINGERS = 1
SECOND_LOAD_FINGERS = 6
# First-stage loads, tried from the shortest. A longer one puts N1 higher over its vdsat and takes that from the
# pair: at commit 421ecea the pair kept 50.4 mV with 1/6 um and 28.5 mV with 1/8 um (sf_bcs, 85 C, code 0), so the
# tables stop at 1/5 um.
LOADS = tuple(Mos("nmos", 1.0, l_um, 1) for l_um in (4.0, 5.0))
FOLLOWER = Mos("nmos", 20.0, 1.0, 2)
# Miller capacitors of 40 um in four fingers, the lengths of the cv table, tried from the shortest. The first whose
# hand phase margin clears the limit by DESIGN_MARGIN_DEG at every code is taken, for the junction, overlap and
# wiring capacitance that the estimate leaves out. At code 0 its gate sits about V_T over its channel, near its
# threshold on the slow corners in the cold, where a 10/10 um capacitor kept 5 % of its gate capacitance.
CAPACITOR_SIZES_UM = CV_CAPACITORS_UM
DESIGN_MARGIN_DEG = 10.0
# Saturated gate-source capacitance as a share of the gate's full capacitance
SATURATED_SHARE = 2 / 3
# Full gate capacitance read from the cv table at this gate voltage
FULL_VGS = 1.0

PASSES = 60


@dataclass(frozen=True)
class Limits:
    margin_v: float = 0.05
    phase_margin_deg: float = 60.0
    line_pct: float = 1.5
    # I_M at tt within this share of a ladder step at code 16, so that code 16 is the code nearest the target
    master_steps: float = 0.5


LIMITS = Limits()


def _geometry(mos):
    return (mos.device, mos.l_um, round(mos.finger_um(), 6))


def _fixed_point(step, start, what, tolerance=1e-12):
    value = start
    for _ in range(PASSES):
        following = step(value)
        if abs(following - value) <= tolerance * max(1.0, abs(value)):
            return following
        value = following
    raise SizingError(f"{what} does not settle in {PASSES} passes")


def switch_gate(vdd):
    """Gate voltage of the ladder's switches: the rail, which the switch table holds up to 1.2 V. Over that the
    switches are taken at 1.2 V, which leaves R_T a little high."""
    return min(vdd, TABLE_VG[-1])


def rppd_scale(tables, res, temp):
    """rppd at a temperature over rppd at 27 C, from the table's 10 um unit."""
    return rppd_ohm(tables, res, temp, 10.0) / rppd_ohm(tables, res, NOMINAL_TEMP, 10.0)


def ladder_ohm(switch_table, ladder, code, corner, temp_scale, vdd, it_a):
    """R_T(code) with its switches at 27 C (the switch table's), the whole string scaled by the rppd's
    temperature ratio."""
    process, _, res = _corner(corner)
    return resistance(switch_table, ladder, code, process, res, switch_gate(vdd), current=it_a) * temp_scale


def out_ohm(params, res, temp_scale):
    return params.out_share() * unit_ohm(params.unit_w_um, params.unit_l_um, res) * temp_scale


@dataclass(frozen=True)
class Master:
    """I_T into the ladder at one code, V_T and the master current V_T / R_out."""

    it_a: float
    ladder_ohm: float
    vt: float
    master_a: float
    gate_density: float
    core_vsg: float


def _corner(corner):
    if corner not in CORNERS:
        raise SizingError(f"unknown corner {corner!r}, use {', '.join(CORNERS)}")
    return CORNERS[corner]


def master(tables, switch_table, params, corner, temp, vdd, code):
    """M3 copies the core's branch into R_T(code), with its source-drain voltage VDD - V_T."""
    process, _, res = _corner(corner)
    found = core(tables, params.core, corner, temp, vdd)
    mirror = params.core.mirror
    geometry = _geometry(mirror)
    copy_w = mirror.groups["M3"] * mirror.w_um
    scale = rppd_scale(tables, res, temp)

    def step(it):
        r_t = ladder_ohm(switch_table, params.ladder, code, corner, scale, vdd, it)
        return copy_w * found.diode_density * line_ratio(tables, process, temp, found.diode_density, vdd - it * r_t, geometry)

    it = _fixed_point(step, found.it_a, f"I_T at {condition_label(corner, temp, vdd)} code {code}")
    r_t = ladder_ohm(switch_table, params.ladder, code, corner, scale, vdd, it)
    vt = it * r_t
    return Master(it, r_t, vt, vt / out_ohm(params.v_to_i, res, scale), found.diode_density, found.vsg)


@dataclass(frozen=True)
class Point:
    """The V-to-I stage and the fan-out at one corner, temperature, rail and code, OTA2's loop holding FB at V_T."""

    corner: str
    temp: float
    vdd: float
    code: int
    it_a: float
    vt: float
    master_a: float
    vsg_unit: float
    vsg_level: float
    gl: float
    amp: float
    tail_a: float
    source: float
    dn: float
    n1: float
    second_a: float
    margins: dict

    @property
    def label(self):
        return f"{condition_label(self.corner, self.temp, self.vdd)} code {self.code}"


def fanout_unit(params):
    return _geometry(params.fanout), params.fanout.w_um


def operating(tables, switch_table, params, corner, temp, vdd, code):
    process = _corner(corner)[0]
    found = master(tables, switch_table, params, corner, temp, vdd, code)
    stage = params.v_to_i
    vt, current = found.vt, found.master_a

    # Fan-out: the master is a diode on GL, the detector and replica taps sit at the X level
    unit_geometry, unit_w = fanout_unit(params)
    vsg_unit, vdsat_unit = mos_bias(tables, unit_geometry, process, temp, current / unit_w)
    vsg_level = mos_bias(tables, unit_geometry, process, temp, MASTER_A / unit_w)[0]
    gl = vdd - vsg_unit

    # M_n: source on FB = V_T, drain on GL
    vgs_n, vdsat_n = mos_bias(tables, _geometry(stage.follower), process, temp, current / stage.follower.w_um, vsb=vt, vds=gl - vt)
    amp = vt + vgs_n

    # First stage: the tail follows its drain S, which sits one pair VSG over V_T
    density = found.gate_density
    bias_geometry = _geometry(stage.tail)
    vdsat_bias = mos_bias(tables, bias_geometry, process, temp, density)[1]
    pair = stage.pair
    pair_geometry = _geometry(pair)
    side = pair.groups["A"] * pair.w_um
    load_geometry = _geometry(stage.load)

    def tail_at(node):
        return stage.tail.w_um * density * line_ratio(tables, process, temp, density, vdd - node, bias_geometry)

    def source_step(node):
        tail = tail_at(node)
        dn = mos_bias(tables, load_geometry, process, temp, tail / 2 / stage.load.w_um)[0]
        return vt + mos_bias(tables, pair_geometry, process, temp, tail / 2 / side, vsb=vdd - node, vds=node - dn)[0]

    source = _fixed_point(source_step, vt + 0.4, f"OTA2's tail node at {condition_label(corner, temp, vdd)} code {code}")
    tail = tail_at(source)
    dn, vdsat_load = mos_bias(tables, load_geometry, process, temp, tail / 2 / stage.load.w_um)

    # Second stage: its load copies the gate line with AMP on its drain; N1 is the VGS that carries it there
    second = stage.second_load.w_um * density * line_ratio(tables, process, temp, density, vdd - amp, bias_geometry)
    second_geometry = _geometry(stage.second)
    wanted = second / stage.second.w_um
    diode = _fixed_point(lambda d: wanted / line_ratio(tables, process, temp, d, amp, second_geometry), wanted,
                         f"OTA2's second stage at {condition_label(corner, temp, vdd)} code {code}")
    n1, vdsat_second = mos_bias(tables, second_geometry, process, temp, diode)

    def pair_margin(drain):
        vdsat = mos_bias(tables, pair_geometry, process, temp, tail / 2 / side, vsb=vdd - source, vds=source - drain)[1]
        return source - drain - vdsat

    margins = {
        "OTA2 tail": vdd - source - vdsat_bias,
        "OTA2 pair, DN side": pair_margin(dn),
        "OTA2 pair, N1 side": pair_margin(n1),
        "OTA2 load diode": dn - vdsat_load,
        "OTA2 load on N1": n1 - vdsat_load,
        "OTA2 second stage": amp - vdsat_second,
        "OTA2 second-stage load": vdd - amp - vdsat_bias,
        "M_n": gl - vt - vdsat_n,
        "fan-out master": vsg_unit - vdsat_unit,
        "detector and replica taps": vsg_level - vdsat_unit,
        "stage taps": vdd - METER_V - vdsat_unit,
    }
    return Point(
        corner=corner, temp=temp, vdd=vdd, code=code, it_a=found.it_a, vt=vt, master_a=current, vsg_unit=vsg_unit,
        vsg_level=vsg_level, gl=gl, amp=amp, tail_a=tail, source=source, dn=dn, n1=n1, second_a=second, margins=margins,
    )


def _transconductance(tables, geometry, process, temp, current, width, vsb=0.0, vds=None, step=0.02):
    """gm from the slope of VGS against the logarithm of the current in the bias table."""
    density = current / width
    high = mos_bias(tables, geometry, process, temp, density * (1 + step), vsb, vds)[0]
    low = mos_bias(tables, geometry, process, temp, density / (1 + step), vsb, vds)[0]
    return current * 2 * math.log(1 + step) / (high - low)


@dataclass(frozen=True)
class Signals:
    """Small-signal figures of OTA2's loop at one point."""

    label: str
    gm1: float
    gm2: float
    gm_load: float
    gm_n: float
    gmb_n: float
    follower_gain: float
    out_ohm: float
    unit_ohm: float
    cox: float
    capacitor_share: float
    capacitor_vgs: float
    # Gate-to-channel and gate-to-bulk capacitance of each capacitor of the cv table at this point's bias, by
    # (w, l) in um. The gate-to-bulk part loads AMP.
    capacitances: dict
    bulk_capacitances: dict
    n1_farad: float
    amp_farad: float
    dn_farad: float
    fb_farad: float


def signals(tables, params, point):
    process, _, res = CORNERS[point.corner]
    temp = point.temp
    stage = params.v_to_i
    pair = stage.pair
    side = pair.groups["A"] * pair.w_um
    scale = rppd_scale(tables, res, temp)
    gm1 = _transconductance(tables, _geometry(pair), process, temp, point.tail_a / 2, side, vsb=point.vdd - point.source,
                            vds=point.source - point.dn)
    gm2 = _transconductance(tables, _geometry(stage.second), process, temp, point.second_a, stage.second.w_um)
    gm_load = _transconductance(tables, _geometry(stage.load), process, temp, point.tail_a / 2, stage.load.w_um)

    # M_n as a follower: its body effect from VGS against the source-bulk voltage at its current
    follower = _geometry(stage.follower)
    density, vds = point.master_a / stage.follower.w_um, point.gl - point.vt
    gm_n = _transconductance(tables, follower, process, temp, point.master_a, stage.follower.w_um, vsb=point.vt, vds=vds)
    shift = 0.02
    rise = (mos_bias(tables, follower, process, temp, density, point.vt + shift, vds)[0]
            - mos_bias(tables, follower, process, temp, density, point.vt - shift, vds)[0]) / (2 * shift)
    gmb_n = gm_n * rise
    r_out = out_ohm(stage, res, scale)
    follower_gain = gm_n * r_out / (1 + (gm_n + gmb_n) * r_out)

    # Gate capacitance per um2 at full inversion; each capacitor of the table at the Miller capacitor's bias, and
    # the set's own capacitor as a share of its full gate capacitance
    first = next(iter(CV_GEOMETRIES))
    cox = gate_capacitance(tables, *first, process, temp, FULL_VGS) / (first[1] * first[2])
    vgs = point.amp - point.n1
    capacitances = {
        (w_um, l_um): gate_capacitance(tables, device, w_um, l_um, process, temp, vgs, vsb=point.n1)
        for device, w_um, l_um in CV_GEOMETRIES
    }
    bulk_capacitances = {
        (w_um, l_um): gate_bulk_capacitance(tables, device, w_um, l_um, process, temp, vgs, vsb=point.n1)
        for device, w_um, l_um in CV_GEOMETRIES
    }
    own = (stage.capacitor.w_um, stage.capacitor.l_um)
    full = gate_capacitance(tables, "nmos", *own, process, temp, FULL_VGS) if own in capacitances else math.nan
    share = capacitances.get(own, math.nan) / full

    def saturated(mos):
        return SATURATED_SHARE * cox * mos.w_um * mos.l_um

    return Signals(
        label=point.label, gm1=gm1, gm2=gm2, gm_load=gm_load, gm_n=gm_n, gmb_n=gmb_n, follower_gain=follower_gain,
        out_ohm=r_out, unit_ohm=unit_ohm(stage.unit_w_um, stage.unit_l_um, res) * scale, cox=cox, capacitor_share=share,
        capacitor_vgs=vgs, capacitances=capacitances, bulk_capacitances=bulk_capacitances,
        n1_farad=saturated(stage.second),
        amp_farad=saturated(stage.follower) * (1 - follower_gain),
        dn_farad=2 * saturated(stage.load),
        fb_farad=SATURATED_SHARE * cox * side * pair.l_um,
    )


@dataclass(frozen=True)
class Margin:
    degrees: float
    crossover_hz: float
    capacitor_farad: float
    zero_ohm: float


def phase_margin(found, capacitor, zero_units):
    """Phase margin of OTA2's loop: an integrator at gm1 A3 / Cc (the first stage's pole lies far below), the
    second stage's pole after Miller splitting, the pole of Rz on N1, the mirror's pole-zero pair at DN, the
    pole of FB, and the zero of Rz against 1/gm2."""
    geometry = (capacitor.w_um, capacitor.l_um)
    if geometry not in found.capacitances or capacitor.fingers != math.ceil(capacitor.w_um / MAX_FINGER_UM - 1e-9):
        raise SizingError(f"Miller capacitor {capacitor.w_um:g}/{capacitor.l_um:g} um in {capacitor.fingers} is not in the cv table")
    cc = found.capacitances[geometry]
    rz = zero_units * found.unit_ohm
    c1, c2 = found.n1_farad, found.amp_farad + found.bulk_capacitances[geometry]
    unity = found.follower_gain * found.gm1 / cc
    second = found.gm2 * cc / (c1 * c2 + cc * (c1 + c2))
    third = 1 / (rz * c1)
    mirror = found.gm_load / found.dn_farad
    feedback = (1 / found.out_ohm + found.gm_n + found.gmb_n) / found.fb_farad
    zero_time = cc * (rz - 1 / found.gm2)

    def magnitude(w):
        value = unity / w * math.hypot(1, w * zero_time) * math.hypot(1, w / (2 * mirror))
        return value / (math.hypot(1, w / second) * math.hypot(1, w / third) * math.hypot(1, w / mirror) * math.hypot(1, w / feedback))

    low, high = unity / 100, unity * 100
    if not magnitude(low) > 1 > magnitude(high):
        raise SizingError(f"OTA2's loop gain does not cross unity near {unity / 2 / math.pi / 1e6:.3g} MHz at {found.label}")
    for _ in range(PASSES):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    w = math.sqrt(low * high)
    phase = (-90 + math.degrees(math.atan(w * zero_time) - math.atan(w / second) - math.atan(w / third)
                                - math.atan(w / mirror) + math.atan(w / (2 * mirror)) - math.atan(w / feedback)))
    return Margin(180 + phase, w / 2 / math.pi, cc, rz)


def offset(tables, params, point):
    """FB - V_T: the first stage holds N1 at the second stage's VGS, which its mirror would put at DN, so its
    input moves by (N1 - DN) over the first stage's gain gm1 / (gds of the pair and of the load)."""
    process = CORNERS[point.corner][0]
    temp = point.temp
    stage = params.v_to_i
    pair = stage.pair
    geometry, side = _geometry(pair), pair.groups["A"] * pair.w_um
    density, vsb = point.tail_a / 2 / side, point.vdd - point.source
    gm1 = _transconductance(tables, geometry, process, temp, point.tail_a / 2, side, vsb=vsb, vds=point.source - point.dn)
    shift = 0.02
    drain = point.source - point.n1
    slope = (mos_bias(tables, geometry, process, temp, density, vsb, drain - shift)[0]
             - mos_bias(tables, geometry, process, temp, density, vsb, drain + shift)[0]) / (2 * shift)
    load_density = point.tail_a / 2 / stage.load.w_um
    load = _geometry(stage.load)
    rise = (line_ratio(tables, process, temp, load_density, point.n1 + shift, load)
            - line_ratio(tables, process, temp, load_density, point.n1 - shift, load)) / (2 * shift)
    conductance = gm1 * slope + point.tail_a / 2 * rise / line_ratio(tables, process, temp, load_density, point.dn, load)
    return (point.n1 - point.dn) * conductance / gm1


def tap_factor(tables, fanout, corner, temp=NOMINAL_TEMP, vdd=NOMINAL_VDD):
    """c: a unit at VSD = VSG over a unit at VDD - METER_V, its gate held by a diode at MASTER_A."""
    process = CORNERS[corner][0]
    return 1 / line_ratio(tables, process, temp, MASTER_A / fanout.w_um, vdd - METER_V, _geometry(fanout))


def headroom_conditions():
    return [(corner, temp, LOW_RAIL, code) for corner in CORNERS for temp in TEMPERATURES for code in CODES]


def loop_conditions():
    return [(corner, temp, vdd, code) for corner in CORNERS for temp in TEMPERATURES for vdd in RAILS for code in CODES]


# The fan-out's devices; the taps are held at -20 C only, and their figures at 27 and 85 C are reported
FANOUT_DEVICES = ("fan-out master", "detector and replica taps", "stage taps")
FANOUT_TEMP = TEMPERATURES[0]


def enforced(device, point):
    return device not in FANOUT_DEVICES or point.temp == FANOUT_TEMP


def worst_margins(points, devices=None, hold=enforced):
    """The least margin of each device over the points where it is held: {device: (value, label)}."""
    points = list(points)
    if not points:
        raise SizingError("no operating point to take a margin from")
    found = {}
    for device in devices or points[0].margins:
        found[device] = least((p.margins[device], p.label) for p in points if hold(device, p))
    return found


def master_target(tables, switch_table, params):
    """At tt, 27 C, 1.2 V and code 16: (I_T, R_T, the unit, and R_out in units that gives MASTER_A)."""
    found = master(tables, switch_table, params, "tt", NOMINAL_TEMP, NOMINAL_VDD, CENTRE_CODE)
    unit = unit_ohm(params.v_to_i.unit_w_um, params.v_to_i.unit_l_um, "typ")
    return found.it_a, found.ladder_ohm, unit, found.it_a * found.ladder_ohm / MASTER_A / unit


@dataclass(frozen=True)
class Figures:
    """Hand figures of one bias source over its corners, temperatures, rails and codes."""

    it_a: float
    ladder_ohm: float
    unit_ohm: float
    out_units_ideal: float
    master_a: float
    master_tolerance: float
    tap_factor: float
    tap_factors: dict
    points: dict
    margins: dict
    fanout_warm: dict
    loops: dict
    phase_margin: tuple
    capacitor_vgs: tuple
    capacitor_share: tuple
    offset_v: tuple
    line_pct: dict

    @property
    def master_off(self):
        return self.master_a / MASTER_A - 1

    def misses(self, limits=LIMITS):
        found = []
        slack = 1e-12
        if abs(self.master_off) > limits.master_steps * self.master_tolerance + slack:
            found.append(f"I_M {self.master_a * 1e6:.3f} uA at tt is {self.master_off * 100:+.2f} % off {MASTER_A * 1e6:g} uA, "
                         f"over {limits.master_steps:g} of a ladder step ({self.master_tolerance * 100:.2f} %)")
        for device, (value, label) in self.margins.items():
            if value < limits.margin_v - slack:
                found.append(f"{device} is {value * 1000:.1f} mV over vdsat at {label}, under {limits.margin_v * 1000:g} mV")
        value, label = self.phase_margin
        if value < limits.phase_margin_deg - slack:
            found.append(f"OTA2's phase margin is {value:.1f} deg at {label}, under {limits.phase_margin_deg:g} deg")
        for (corner, temp), (value, vdd) in self.line_pct.items():
            if abs(value) > limits.line_pct + slack:
                found.append(f"line term {value:+.3f} % at {condition_label(corner, temp, vdd)}, over {limits.line_pct:g} %")
        return found


def line_term(points, found_offsets, corner, temp):
    """The larger change of FB / R_out at the rail's ends against 1.2 V: (percent, rail). It holds the core's
    I_T into the ladder, the ladder's switches and OTA2's offset. The detector tap adds nothing against the
    master, since both sit one VSG of a unit under the rail, and TAP1 is not read once the code is set."""
    def master_at(vdd):
        point = points[(corner, temp, vdd)]
        return point.master_a * (1 + found_offsets[(corner, temp, vdd)] / point.vt)

    nominal = master_at(NOMINAL_VDD)
    return greatest((abs(master_at(v) / nominal - 1) * 100, (master_at(v) / nominal - 1) * 100, v) for v in RAILS if v != NOMINAL_VDD)[1:]


def evaluate(tables, switch_table, params):
    params.check()
    stage = params.v_to_i
    if (stage.unit_w_um, stage.unit_l_um) != (params.ladder.unit_w_um, params.ladder.unit_l_um):
        raise SizingError(f"{params.name}: R_out's unit {stage.unit_w_um:g} by {stage.unit_l_um:g} um is not the ladder's")
    it, r_t, unit, ideal = master_target(tables, switch_table, params)
    nominal = master(tables, switch_table, params, "tt", NOMINAL_TEMP, NOMINAL_VDD, CENTRE_CODE)

    points = {key: operating(tables, switch_table, params, *key) for key in headroom_conditions()}
    loops, offsets = {}, {}
    for key in loop_conditions():
        point = points.get(key) or operating(tables, switch_table, params, *key)
        loops[key] = (point, signals(tables, params, point))
        offsets[key] = offset(tables, params, point)
    margins = worst_margins(points.values())
    warm = worst_margins(points.values(), FANOUT_DEVICES, lambda device, p: p.temp != FANOUT_TEMP)
    found_margins = {key: phase_margin(found, stage.capacitor, stage.zero_units) for key, (_, found) in loops.items()}
    # The line row holds the centre code
    line_points = {key[:3]: point for key, (point, _) in loops.items() if key[3] == CENTRE_CODE}
    line_offsets = {key[:3]: value for key, value in offsets.items() if key[3] == CENTRE_CODE}
    return Figures(
        it_a=it, ladder_ohm=r_t, unit_ohm=unit, out_units_ideal=ideal, master_a=nominal.master_a,
        master_tolerance=unit / r_t,
        tap_factor=tap_factor(tables, params.fanout, "tt"),
        tap_factors={corner: tap_factor(tables, params.fanout, corner) for corner in CORNERS},
        points=points, margins=margins, fanout_warm=warm, loops=found_margins,
        phase_margin=least((m.degrees, loops[key][1].label) for key, m in found_margins.items()),
        capacitor_vgs=least((found.capacitor_vgs, found.label) for _, found in loops.values()),
        capacitor_share=(least((found.capacitor_share, found.label) for _, found in loops.values()),
                         greatest((found.capacitor_share, found.label) for _, found in loops.values())),
        offset_v=(least((v, loops[k][1].label) for k, v in offsets.items()), greatest((v, loops[k][1].label) for k, v in offsets.items())),
        line_pct={(c, t): line_term(line_points, line_offsets, c, t) for c in CORNERS for t in TEMPERATURES},
    )


def check(tables, switch_table, params, limits=LIMITS):
    figures = evaluate(tables, switch_table, params)
    misses = figures.misses(limits)
    if misses:
        raise SizingError(f"{params.name}: " + "; ".join(misses))
    return figures


def out_resistor(tables, switch_table, params, limits=LIMITS, strings=OUT_STRINGS):
    """R_out of the fewest units, then the nearer I_M, whose I_M at tt lies within the limit's share of a ladder
    step of MASTER_A: (units, strings)."""
    it, r_t, unit, ideal = master_target(tables, switch_table, params)
    tolerance = limits.master_steps * unit / r_t
    found = []
    for count in strings:
        for units in range(1, MAX_OUT_UNITS + 1):
            error = it * r_t / (units / count * unit) / MASTER_A - 1
            if abs(error) <= tolerance + 1e-12:
                found.append((units * count, abs(error), units, count))
    if not found:
        raise SizingError(f"no R_out of up to {MAX_OUT_UNITS} units in {strings[-1]} strings gives {MASTER_A * 1e6:g} uA "
                          f"within {tolerance * 100:.2f} % (ideal {ideal:.3f} units)")
    _, _, units, count = min(found)
    return units, count


def with_out(params, units, strings):
    return replace(params, v_to_i=replace(params.v_to_i, out_units=units, out_strings=strings))


def fanout_mirror(fingers):
    return PmosMirror(
        name=FANOUT_NAME, groups=dict(FANOUT_GROUPS), w_um=fingers * FANOUT_FINGER_UM, l_um=FANOUT_L_UM, fingers=fingers
    )


FANOUT_HELD = FANOUT_DEVICES + ("M_n",)


def fanout_margin(tables, switch_table, params):
    """The least margin of the fan-out's devices and M_n at -20 C, 1.08 V: (value, (device, label))."""
    points = [operating(tables, switch_table, params, *key) for key in headroom_conditions() if key[1] == FANOUT_TEMP]
    return least((value, (device, label)) for device, (value, label) in worst_margins(points, FANOUT_HELD).items())


def choose_fanout(tables, switch_table, params, limits=LIMITS, fingers=FANOUT_FINGERS):
    """The set with the fan-out unit of the fewest fingers that keeps its taps, its master and M_n over vdsat
    by the limit at -20 C and 1.08 V. A wider unit needs less VSG, which M_n's drain gains."""
    refused = []
    for count in fingers:
        trial = replace(params, fanout=fanout_mirror(count))
        try:
            value, (device, label) = fanout_margin(tables, switch_table, trial)
        except SizingError as error:
            refused.append(f"{count} fingers: {error}")
            continue
        if value >= limits.margin_v - 1e-12:
            return trial
        refused.append(f"{count} fingers: {device} {value * 1000:.1f} mV over vdsat at {label}")
    raise SizingError(f"no fan-out unit keeps {limits.margin_v * 1000:g} mV over vdsat: " + "; ".join(refused))


OTA2_FIRST_STAGE = ("OTA2 pair, DN side", "OTA2 pair, N1 side", "OTA2 load diode", "OTA2 load on N1")


def with_load(params, load):
    stage = params.v_to_i
    second = second_stage(load, TAIL_FINGERS, SECOND_LOAD_FINGERS)
    return replace(params, v_to_i=replace(stage, load=load, second=second))


def first_stage_margin(tables, switch_table, params):
    """The least margin of OTA2's pair and load over every headroom condition: (value, (device, label))."""
    points = [operating(tables, switch_table, params, *key) for key in headroom_conditions()]
    return least((value, (device, label)) for device, (value, label) in worst_margins(points, OTA2_FIRST_STAGE).items())


def choose_load(tables, switch_table, params, limits=LIMITS, loads=LOADS):
    """The set with the first first-stage load, and the second stage in ratio to it, that keeps OTA2's pair and
    load over vdsat by the limit. A longer load raises DN and N1, which the load gains and the pair loses."""
    refused = []
    for load in loads:
        trial = with_load(params, load)
        try:
            value, (device, label) = first_stage_margin(tables, switch_table, trial)
        except SizingError as error:
            refused.append(f"{load.w_um:g}/{load.l_um:g} um: {error}")
            continue
        if value >= limits.margin_v - 1e-12:
            return trial
        refused.append(f"{load.w_um:g}/{load.l_um:g} um: {device} {value * 1000:.1f} mV over vdsat at {label}")
    raise SizingError(f"no OTA2 load keeps its first stage {limits.margin_v * 1000:g} mV over vdsat: " + "; ".join(refused))


def zero_units(tables, switch_table, params):
    """Rz in whole units nearest 1/gm2 at tt, 27 C, 1.2 V, which moves the zero far out."""
    point = operating(tables, switch_table, params, "tt", NOMINAL_TEMP, NOMINAL_VDD, CENTRE_CODE)
    found = signals(tables, params, point)
    return max(1, round(1 / found.gm2 / found.unit_ohm))


def capacitor(w_um, l_um):
    return Mos("nmos", w_um, l_um, math.ceil(w_um / MAX_FINGER_UM - 1e-9))


def loop_signals(tables, switch_table, params):
    return [signals(tables, params, operating(tables, switch_table, params, *key)) for key in loop_conditions()]


def worst_phase_margin(found, mos, units):
    return least((phase_margin(item, mos, units).degrees, item.label) for item in found)


def choose_compensation(tables, switch_table, params, limits=LIMITS, sizes=CAPACITOR_SIZES_UM, design_margin=DESIGN_MARGIN_DEG):
    """The set with Rz nearest 1/gm2 and the Miller capacitor of the smallest gate whose hand phase margin is at
    least the limit and the design margin everywhere."""
    units = zero_units(tables, switch_table, params)
    found = loop_signals(tables, switch_table, params)
    refused = []
    for w_um, l_um in sizes:
        value, label = worst_phase_margin(found, capacitor(w_um, l_um), units)
        if value >= limits.phase_margin_deg + design_margin - 1e-12:
            return replace(params, v_to_i=replace(params.v_to_i, capacitor=capacitor(w_um, l_um), zero_units=units))
        refused.append(f"{w_um:g}/{l_um:g} um: {value:.1f} deg at {label}")
    raise SizingError(f"no Miller capacitor with {units} units of Rz gives {limits.phase_margin_deg + design_margin:g} deg: "
                      + "; ".join(refused))


def second_stage(load, tail_fingers, second_fingers):
    """The second stage at the load's W/L times the ratio of their currents, I_T second_fingers / 6 against half
    of I_T tail_fingers / 6, so that N1 sits at DN."""
    width = load.w_um * second_fingers / (tail_fingers / 2)
    return Mos("nmos", width, load.l_um, math.ceil(width / MAX_FINGER_UM - 1e-9))


def copy_of_mirror(mirror, fingers):
    finger = mirror.finger_um()
    return Mos("pmos", fingers * finger, mirror.l_um, fingers)


def size(tables, switch_table, core_params, ladder, pair, inverter_p, inverter_n, name="bias_source", limits=LIMITS):
    """R_out of the fewest units near MASTER_A (out_resistor), the fan-out unit of the fewest fingers that keeps
    its headroom (choose_fanout) and c from it (tap_factor), OTA2's tail and second-stage load as copies of the
    core's mirror unit, its first-stage load with the second stage in ratio (choose_load), then its Miller
    capacitor and Rz (choose_compensation). The set is then refused if it misses a limit."""
    stage = VToI(
        name="v_to_i", pair=pair, tail=copy_of_mirror(core_params.mirror, TAIL_FINGERS), load=LOADS[0],
        second=second_stage(LOADS[0], TAIL_FINGERS, SECOND_LOAD_FINGERS),
        second_load=copy_of_mirror(core_params.mirror, SECOND_LOAD_FINGERS),
        capacitor=capacitor(*CAPACITOR_SIZES_UM[0]), zero_units=1, follower=FOLLOWER,
        unit_w_um=ladder.unit_w_um, unit_l_um=ladder.unit_l_um, out_units=1, out_strings=1,
    )
    params = BiasSource(
        name=name, core=core_params, ladder=ladder, v_to_i=stage, fanout=fanout_mirror(FANOUT_FINGERS[0]),
        inverter_p=inverter_p, inverter_n=inverter_n, tap1_factor=1.0,
    )
    params = with_out(params, *out_resistor(tables, switch_table, params, limits))
    params = choose_fanout(tables, switch_table, params, limits)
    params = replace(params, tap1_factor=round(tap_factor(tables, params.fanout, "tt"), 5))
    params = choose_load(tables, switch_table, params, limits)
    params = choose_compensation(tables, switch_table, params, limits)
    check(tables, switch_table, params, limits)
    return params
