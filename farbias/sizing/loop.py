"""Hand estimate of the reference core's OTA1 loop at tt and 27 C."""

import cmath
import math
from dataclasses import dataclass

from . import SizingError, thermal_voltage
from .devices import unit_ohm

VT_27C = thermal_voltage(27.0)


@dataclass(frozen=True)
class Ekv:
    """A kit transistor in the charge-based (EKV) model: slope factor, specific current of one square, gate
    capacitance per area of the inversion layer, overlap per edge and drain junction, both per um of width."""

    slope: float
    square_a: float
    gate_f_um2: float
    overlap_f_um: float
    junction_f_um: float


# sg13_lv_pmos and sg13_lv_nmos at tt and 27 C, fitted on one 80/4 pmos unit of 8 fingers and on 4/1 and 4/4 nmos
# units from 0.03 to 100 uA. The gate capacitance is 0.72 of the oxide's (toxo) for the pmos, because of poly
# depletion and the inversion layer's depth.
PMOS = Ekv(slope=1.185, square_a=0.178e-6, gate_f_um2=12.6e-15, overlap_f_um=0.40e-15, junction_f_um=0.165e-15)
NMOS = Ekv(slope=1.225, square_a=0.78e-6, gate_f_um2=10.0e-15, overlap_f_um=0.55e-15, junction_f_um=0.18e-15)

# Early voltages at the operating point, by device and length: nmos at 0.35 V (4/1 near 0.3 uA, 2/2 at 0.15 uA),
# pmos 4 um at 0.4 V
EARLY_V = {("nmos", 1.0): 0.78, ("nmos", 2.0): 1.29, ("pmos", 4.0): 21.5}


def early_v(kind, l_um):
    if (kind, l_um) not in EARLY_V:
        raise SizingError(f"no Early voltage for {kind} of {l_um:g} um in the hand model")
    return EARLY_V[(kind, l_um)]


# npn13G2 unit from the kit's VBIC card at 27 C, its capacitances near 4 uA
NPN_IDEALITY = 1.018
NPN_SATURATION_A = 4.81e-17 * 0.25
NPN_BASE_EMITTER_F = 3.5e-15
NPN_COLLECTOR_SUBSTRATE_F = 1.2e-15

# rppd subcircuit: area and edge capacitance of each half of the body with its head
RPPD_AREA_F_UM2 = 90e-18
RPPD_EDGE_F_UM = 25e-18
RPPD_HEAD_UM = 0.86

SWEEP_HZ = (1.0, 1e9)
POINTS_A_DECADE = 100
# A loop in negative feedback starts near 0 degrees
START_PHASE_DEG = 30.0


@dataclass(frozen=True)
class Device:
    gm: float
    gate_f: float
    trans_f: float
    overlap_f: float
    junction_f: float


def device(kind, current_a, w_um, l_um):
    """g_m and capacitances in saturation. gate_f is C_gg with both overlaps; trans_f is C_dg with the
    gate-drain overlap, which sets the right-half-plane zero g_m/C_dg of the drain current."""
    if current_a <= 0:
        raise SizingError(f"no current in a {w_um:g}/{l_um:g} um device")
    q = math.sqrt(0.25 + current_a / (kind.square_a * w_um / l_um)) - 0.5
    gate_source = q * (2 * q + 3) / (3 * (q + 1) ** 2)
    gate_bulk = (kind.slope - 1) / kind.slope * (1 - gate_source)
    drain_gate = q * (8 * q**3 + 24 * q**2 + 20 * q + 5) / (15 * (2 * q + 1) * (q + 1) ** 3)
    oxide = w_um * l_um * kind.gate_f_um2
    overlap = w_um * kind.overlap_f_um
    return Device(
        gm=current_a / (kind.slope * VT_27C * (q + 1)),
        gate_f=oxide * (gate_source + gate_bulk) + 2 * overlap,
        trans_f=oxide * drain_gate + overlap,
        overlap_f=overlap,
        junction_f=w_um * kind.junction_f_um,
    )


def rppd_unit_farad(w_um, l_um):
    half_area = 0.5 * (l_um + RPPD_HEAD_UM) * w_um
    edge = l_um + RPPD_HEAD_UM + w_um
    return 2 * (RPPD_AREA_F_UM2 * half_area + RPPD_EDGE_F_UM * edge)


@dataclass(frozen=True)
class LoopEstimate:
    branch_a: float
    tail_a: float
    pair_gm: float
    mirror_gm: float
    impedance_a: float
    impedance_b: float
    gate_f: float
    d1_hz: float
    dc_gain_db: float
    unity_gain_hz: float
    phase_margin_deg: float


def core_loop(core, it_load_ohm=50e3):
    """Loop gain of OTA1 opened between AMP and GATE, for a parameter set with the fields of ReferenceCore."""
    q2_units = core.npn.groups["Q2"]
    q1_units = core.npn.groups["Q1"]
    branch_units = core.mirror.groups["M1"]
    r0 = core.r0_units * unit_ohm(core.unit_w_um, core.unit_l_um)
    r1 = core.r1_units * unit_ohm(core.unit_w_um, core.unit_l_um)

    # Currents
    ptat = NPN_IDEALITY * VT_27C * math.log(q2_units / q1_units) / r0
    vbe = NPN_IDEALITY * VT_27C * math.log(ptat / (q1_units * NPN_SATURATION_A))
    branch = ptat + vbe / r1
    unit_current = branch / branch_units
    unit_ratio = core.mirror.w_um / core.mirror.l_um
    tail = unit_current * (core.tail_bias.w_um / core.tail_bias.l_um) / unit_ratio
    pair_units = core.pair.groups["A"]

    mirror = device(PMOS, unit_current, core.mirror.w_um, core.mirror.l_um)
    tail_bias = device(PMOS, tail, core.tail_bias.w_um, core.tail_bias.l_um)
    tail_nmos = device(NMOS, tail, core.tail.w_um, core.tail.l_um)
    load = device(PMOS, tail / 2, core.load.w_um, core.load.l_um)
    pair = device(NMOS, tail / 2 / pair_units, core.pair.w_um, core.pair.l_um)
    mirror_gm = branch_units * mirror.gm
    pair_gm = pair_units * pair.gm

    # A and B: diode-connected npn and R1, Q2 over R0
    emitter = NPN_IDEALITY * VT_27C / ptat
    impedance_a = 1 / (1 / emitter + 1 / r1)
    impedance_b = 1 / (1 / (emitter + r0) + 1 / r1)
    string = core.r1_units * rppd_unit_farad(core.unit_w_um, core.unit_l_um) / 3
    mirror_drains = branch_units * (mirror.overlap_f + mirror.junction_f)
    pair_gates = pair_units * pair.gate_f
    cap_a = mirror_drains + pair_gates + string + (q1_units + 1) * NPN_BASE_EMITTER_F + q1_units * NPN_COLLECTOR_SUBSTRATE_F
    cap_b = mirror_drains + pair_gates + string + q2_units * NPN_COLLECTOR_SUBSTRATE_F

    # Gate line and AMP, the gate-drain overlaps multiplied by their drains' gain
    gain_a = mirror_gm * impedance_a
    gain_b = mirror_gm * impedance_b
    gain_it = mirror.gm * it_load_ohm
    gain_nb = tail_bias.gm / tail_nmos.gm
    units = sum(core.mirror.groups.values())
    gate_f = units * (mirror.gate_f - mirror.overlap_f) + tail_bias.gate_f - tail_bias.overlap_f
    gate_f += mirror.overlap_f * (branch_units * (1 + gain_a) + branch_units * (1 + gain_b) + core.mirror.groups["M3"] * (1 + gain_it))
    gate_f += tail_bias.overlap_f * (1 + gain_nb)
    gate_f += load.overlap_f + load.junction_f + pair_units * (pair.overlap_f + pair.junction_f)
    pair_early = early_v(core.pair.device, core.pair.l_um)
    load_early = early_v(core.load.device, core.load.l_um)
    output_g = tail / 2 / pair_early + tail / 2 / load_early

    # D1: the load's diode, its copy's gate and the B half's drains
    d1_g = load.gm + tail / 2 / pair_early + tail / 2 / load_early
    d1_f = (load.gate_f - load.trans_f) + load.junction_f + load.gate_f + pair_units * (pair.overlap_f + pair.junction_f)
    nb_f = (tail_nmos.gate_f - tail_nmos.trans_f) + tail_nmos.junction_f + tail_nmos.gate_f
    nb_f += tail_bias.overlap_f + tail_bias.junction_f

    def loop(hertz):
        s = 2j * math.pi * hertz
        difference = impedance_b / (1 + s * impedance_b * cap_b) - impedance_a / (1 + s * impedance_a * cap_a)
        core_gain = mirror_gm * (1 - s * mirror.trans_f / mirror.gm) * difference
        copy = load.gm * (1 - s * load.trans_f / load.gm) / (d1_g + s * d1_f)
        # The tail follows the gate line, and only the load's copy through D1 stops it reaching AMP
        tail_gain = tail_bias.gm * (1 - s * tail_bias.trans_f / tail_bias.gm) * tail_nmos.gm / (tail_nmos.gm + s * nb_f)
        drive = pair_gm * core_gain * (1 + copy) / 2 + tail_gain * (copy - 1) / 2
        return drive / (output_g + s * gate_f)

    dc_gain_db, unity_gain_hz, phase_margin_deg = margin(loop)
    return LoopEstimate(
        branch_a=branch,
        tail_a=tail,
        pair_gm=pair_gm,
        mirror_gm=mirror_gm,
        impedance_a=impedance_a,
        impedance_b=impedance_b,
        gate_f=gate_f,
        d1_hz=d1_g / d1_f / (2 * math.pi),
        dc_gain_db=dc_gain_db,
        unity_gain_hz=unity_gain_hz,
        phase_margin_deg=phase_margin_deg,
    )


def margin(loop):
    """DC gain in dB, unity-gain frequency and phase margin of a loop gain loop(hertz), its phase unwrapped from
    the lowest frequency. Refuses a loop that does not cross unity gain exactly once from above, or that does not
    start near 0 degrees."""
    low, high = SWEEP_HZ
    count = int(round(POINTS_A_DECADE * math.log10(high / low))) + 1
    grid = [low * (high / low) ** (k / (count - 1)) for k in range(count)]
    values = [loop(f) for f in grid]
    start = math.degrees(cmath.phase(values[0]))
    if abs(start) > START_PHASE_DEG:
        raise SizingError(f"loop phase at {low:g} Hz is {start:.1f} degrees, not near 0: positive feedback")
    above = [abs(v) >= 1 for v in values]
    crossings = [k for k in range(1, count) if above[k] != above[k - 1]]
    if len(crossings) != 1 or not above[0]:
        raise SizingError(f"loop gain crosses unity {len(crossings)} times from {low:g} to {high:g} Hz, not once from above")
    index = crossings[0]

    phases = [cmath.phase(values[0])]
    for value, last in zip(values[1 : index + 1], values):
        phases.append(phases[-1] + cmath.phase(value / last))

    below, over = grid[index], grid[index - 1]
    for _ in range(60):
        middle = math.sqrt(below * over)
        if abs(loop(middle)) >= 1:
            over = middle
        else:
            below = middle
    crossing = math.sqrt(below * over)
    phase = phases[index - 1] + cmath.phase(loop(crossing) / values[index - 1])
    return 20 * math.log10(abs(values[0])), crossing, 180 + math.degrees(phase)
