"""Hand estimates of the sampled sigmas, from the kit's own mismatch parameters."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .sizing import thermal_voltage

# npn13G2: qarea per instance, and the VBIC emission coefficient
NPN_AREA_SIGMA_PCT = 10.0
NPN_NF = 1.018

# rppd in R3_CMC
RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM_UM = 35.0
RPPD_WIDTH_GROWTH_UM = 0.012
RPPD_SMM_RSH = 1.5
RPPD_SMM_W = 0.01
RPPD_SMM_L = 0.01

# MOS instances in sg13g2_moslv_mod_mismatch.lib: delvto and factuo over sqrt(m w l), dw and dl absolute
MOS_MISMATCH_LIB = Path("libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")

# Sampled sigma over 50 samples: hand value plus this share
SAMPLING_MARGIN = 0.35

# Sigma of the largest |B(t)| of a Brownian bridge (the Kolmogorov distribution)
KOLMOGOROV_SIGMA = math.sqrt(math.pi**2 / 12 - math.pi / 2 * math.log(2) ** 2)


def rppd_body_share(w_um, l_um):
    """Share of a unit's resistance in its body; the two heads do not mismatch."""
    body = RPPD_SHEET_OHM * l_um / (w_um + RPPD_WIDTH_GROWTH_UM)
    return body / (body + 2 * RPPD_HEAD_OHM_UM / w_um)


def rppd_terms_pct(w_um, l_um):
    """Relative change of one unit for +1 of each nsmm draw, in %: sheet, width, length.

    R3_CMC scales smm_rsh by 1/sqrt(w l), smm_w by 1/sqrt(l) and smm_l by 1/sqrt(w), all in um.
    """
    share = rppd_body_share(w_um, l_um)
    sheet = RPPD_SMM_RSH / math.sqrt(w_um * l_um)
    width = -100 * RPPD_SMM_W / math.sqrt(l_um) / w_um
    length = 100 * RPPD_SMM_L / math.sqrt(w_um) / l_um
    return tuple(share * term for term in (sheet, width, length))


def rppd_sigma_pct(w_um, l_um):
    return math.sqrt(sum(term**2 for term in rppd_terms_pct(w_um, l_um)))


def rppd_shift_pct(w_um, l_um):
    """Mean shift of a sampled unit, since the kit draws every nsmm from gauss(1, 1, 1)."""
    return sum(rppd_terms_pct(w_um, l_um))


def degeneration(current_a, emitter_ohm, temp_c=27.0):
    """Share of an area change that reaches the collector current, n VT / (n VT + I R_E)."""
    slope = NPN_NF * thermal_voltage(temp_c)
    return slope / (slope + current_a * emitter_ohm)


def degenerated_unit_sigma_pct(current_a, emitter_ohm, resistor_sigma_pct):
    """Collector current of one npn unit over its own rppd emitter resistor."""
    share = degeneration(current_a, emitter_ohm)
    return math.hypot(share * NPN_AREA_SIGMA_PCT, (1 - share) * resistor_sigma_pct)


def group_ratio_sigma(ratio, units_over, units_under, unit_sigma_pct):
    """Sigma of a current ratio of two groups of independent units."""
    return ratio * unit_sigma_pct / 100 * math.sqrt(1 / units_over + 1 / units_under)


def delta_vbe_sigma_mv(units_one, units_two, temp_c=27.0):
    """Sigma of VBE one minus VBE two at fixed currents, from the areas alone."""
    area_sigma = NPN_AREA_SIGMA_PCT / 100 * math.sqrt(1 / units_one + 1 / units_two)
    return NPN_NF * thermal_voltage(temp_c) * area_sigma * 1000


def ladder_error_sigma_pct(units, unit_sigma_pct):
    """Sigma of the worst joint error of a string, in % of one unit.

    The joint errors form a Brownian bridge of sigma unit_sigma * sqrt(units), so its largest
    magnitude follows the Kolmogorov distribution; at 8 and 16 units the discrete string is within 1 %.
    """
    return KOLMOGOROV_SIGMA * math.sqrt(units) * unit_sigma_pct


def range_sigma(count, step=0.01, reach=8.0):
    """Sigma of the range of count standard normal draws (d3 of the control-chart tables)."""
    x = np.arange(-reach, reach + step / 2, step)
    cdf = 0.5 * (1 + np.vectorize(math.erf)(x / math.sqrt(2)))
    mean = np.sum(1 - cdf**count - (1 - cdf) ** count) * step

    # E[W^2] = 2 times the integral over x < y of 1 - F(y)^n - (1 - F(x))^n + (F(y) - F(x))^n
    low, high = np.meshgrid(cdf, cdf, indexing="ij")
    inside = 1 - high**count - (1 - low) ** count + np.clip(high - low, 0, None) ** count
    # Trapezoid rule: the diagonal counts half
    square = 2 * (np.sum(np.triu(inside, k=1)) + np.trace(inside) / 2) * step**2
    return math.sqrt(square - mean**2)


def spread_sigma_pct(count, unit_sigma_pct):
    """Sigma of largest minus smallest of count units, as a share of their mean."""
    return range_sigma(count) * unit_sigma_pct


@dataclass(frozen=True)
class MosMismatch:
    """One device's mismatch parameters as the kit states them, in V, 1, m and m."""

    delvto: float
    factuo: float
    dw: float
    dl: float


class MismatchError(ValueError):
    pass


def read_mos_mismatch(path, device):
    """The four mismatch parameters of sg13_lv_nmos or sg13_lv_pmos from the kit's lib file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MismatchError(f"cannot read {path}: {error}") from None
    values = {}
    for name in ("delvto", "factuo", "dw", "dl"):
        key = f"sg13g2_lv_{device}_{name}_mm"
        match = re.search(rf"^\s*\.param\s+{key}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise MismatchError(f"{path} has no parameter {key}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise MismatchError(f"{path} gives {key} as {match.group(1)!r}, not a number") from None
    return MosMismatch(**values)


def kit_mos_mismatch(device):
    from .kit import kit_root

    return read_mos_mismatch(kit_root() / MOS_MISMATCH_LIB, device)


def mos_threshold_sigma_mv(params, w_um, l_um):
    """Sigma of delvto for one instance, w the total width."""
    return params.delvto / math.sqrt(w_um * l_um) * 1000


def mos_beta_sigma_pct(params, w_um, l_um):
    """Sigma of the current factor of one instance, from factuo, w and l as W/L."""
    mobility = params.factuo / math.sqrt(w_um * l_um)
    width = params.dw * 1e6 / w_um
    length = params.dl * 1e6 / l_um
    return 100 * math.sqrt(mobility**2 + width**2 + length**2)


def mos_unit_sigma_mv(params, w_um, l_um, gm_over_id):
    """Gate-referred sigma of one instance at fixed current: delvto, and the current factor over g_m/I_D."""
    beta = mos_beta_sigma_pct(params, w_um, l_um) / 100 / gm_over_id * 1000
    return math.hypot(mos_threshold_sigma_mv(params, w_um, l_um), beta)


def mirror_ratio_sigma(ratio, units_out, units_master, unit_sigma_mv, gm_over_id):
    """Sigma of an output's current over the master's, each group the mean of its units."""
    relative = gm_over_id * unit_sigma_mv / 1000 * math.sqrt(1 / units_out + 1 / units_master)
    return ratio * relative


def pair_offset_sigma_mv(units_per_half, unit_sigma_mv):
    """Sigma of the input offset of a pair whose halves each average their units."""
    return unit_sigma_mv * math.sqrt(2 / units_per_half)


def bound(hand):
    """Bound of a twin row: the hand value plus the sampling margin, to three figures."""
    value = hand * (1 + SAMPLING_MARGIN)
    return float(f"{value:.3g}")


# Collector current of one unit at 0.9 V on the bases, from the nominal tt run of npn_pair
PAIR_UNIT_CURRENT_A = 103.7e-6 / 4

# From the nominal tt runs of the mirror benches on the schematic (signoff sim ... --schematic):
# 2 I_D/g_m of the master in mV, and each output's ratio, normalised to its unit counts
MIRROR_BENCHES = {
    "mirror_core": ("pmos_mirror_core", 107.71, {"M2": 1.0066, "M3": 1.0245}),
    "mirror_fanout": (
        "pmos_mirror_fanout",
        105.15,
        {"DET": 1.0163, "REP": 1.0163, "TAP1": 0.99239, "TAP2": 0.99239, "TAP3": 0.99239},
    ),
    "mirror_2row": ("pmos_mirror_2row", 107.9, {"A": 1.018, "B": 1.018}),
}

# g_m/I_D of one half at balance, in 1/V, from the nominal tt runs of the pair benches on the schematic
PAIR_BENCHES = {
    "pair_ota1": ("pair_ota1_nmos", 24.153),
    "pair_ota3": ("pair_ota3_nmos", 14.631),
    "pair_ota2": ("pair_ota2_pmos", 21.224),
}


def mirror_estimates():
    from .cells import by_name

    estimates = {}
    for bench, (cell_name, two_i_over_gm_mv, ratios) in MIRROR_BENCHES.items():
        cell = by_name(cell_name)
        gm_over_id = 2 / (two_i_over_gm_mv / 1000)
        unit = mos_unit_sigma_mv(kit_mos_mismatch(cell.device), cell.w_um, cell.l_um, gm_over_id)
        master, *outputs = cell.groups
        for group in outputs:
            sigma = mirror_ratio_sigma(ratios[group], cell.groups[group], cell.groups[master], unit, gm_over_id)
            estimates[f"{bench}_{group.lower()}_ratio"] = sigma
    return estimates


def pair_estimates():
    from .cells import by_name

    estimates = {}
    for bench, (cell_name, gm_over_id) in PAIR_BENCHES.items():
        cell = by_name(cell_name)
        unit = mos_unit_sigma_mv(kit_mos_mismatch(cell.device), cell.w_um, cell.l_um, gm_over_id)
        estimates[f"{bench}_offset"] = pair_offset_sigma_mv(cell.groups["A"], unit)
    return estimates


def twin_estimates():
    """Hand sigma of every twin row, in the unit that its bench prints."""
    from .cells import EMITTER_L_UM, EMITTER_W_UM, LADDER_L_UM, LADDER_W_UM

    emitter_ohm = RPPD_SHEET_OHM * EMITTER_L_UM / (EMITTER_W_UM + RPPD_WIDTH_GROWTH_UM)
    emitter_ohm += 2 * RPPD_HEAD_OHM_UM / EMITTER_W_UM
    emitter_sigma = rppd_sigma_pct(EMITTER_W_UM, EMITTER_L_UM)
    ladder_sigma = rppd_sigma_pct(LADDER_W_UM, LADDER_L_UM)
    unit = degenerated_unit_sigma_pct(PAIR_UNIT_CURRENT_A, emitter_ohm, emitter_sigma)
    return {
        "core_delta_vbe": delta_vbe_sigma_mv(1, 8),
        "pair_replica_ratio": group_ratio_sigma(1, 4, 4, unit),
        "pair_generator_ratio": group_ratio_sigma(2, 8, 4, unit),
        "quad_ratio": group_ratio_sigma(1, 2, 2, unit),
        "ladder8_linearity": ladder_error_sigma_pct(8, ladder_sigma),
        "ladder16_linearity": ladder_error_sigma_pct(16, ladder_sigma),
        "emitter_spread": spread_sigma_pct(16, emitter_sigma),
        **mirror_estimates(),
        **pair_estimates(),
    }


@dataclass(frozen=True)
class CoreSpread:
    """Hand sigma of the reference core's I_T over mismatch, each term in % of I_T."""

    areas_pct: float
    offset_pct: float
    mirror_pct: float
    branches_pct: float
    resistors_pct: float

    @property
    def total_pct(self):
        return math.sqrt(sum(term**2 for term in (self.areas_pct, self.offset_pct, self.mirror_pct, self.branches_pct, self.resistors_pct)))


def core_spread(core):
    """The branch current I_B = n VT ln(8)/R0 + V_A/R1 moves with Q1's and Q2's areas, OTA1's offset (which adds
    to Delta VBE) and the mismatch of M2 against M1; M3 against M1 scales I_T on its own. A larger Q1 lowers both
    V_A and Delta VBE, so its area enters through 1/R0 + 1/R1."""
    from .sizing.devices import unit_ohm
    from .sizing.loop import NMOS, PMOS, core_loop, device

    loop = core_loop(core)
    unit = unit_ohm(core.unit_w_um, core.unit_l_um)
    r0, r1 = core.r0_units * unit, core.r1_units * unit
    slope = NPN_NF * thermal_voltage()
    q1, q2 = core.npn.groups["Q1"], core.npn.groups["Q2"]
    branch = loop.branch_a

    # Areas: Q1 alone, and Q2 as the mean of its units
    q1_term = slope * NPN_AREA_SIGMA_PCT / 100 / math.sqrt(q1) * (1 / r0 + 1 / r1)
    q2_term = slope * NPN_AREA_SIGMA_PCT / 100 / math.sqrt(q2) / r0
    areas = math.hypot(q1_term, q2_term) / branch

    # OTA1 offset: the pair, and its load referred to the input
    nmos, pmos = kit_mos_mismatch("nmos"), kit_mos_mismatch("pmos")
    pair, load = core.pair, core.load
    half = loop.tail_a / 2
    pair_gm_over_id = device(NMOS, half / pair.groups["A"], pair.w_um, pair.l_um).gm / (half / pair.groups["A"])
    load_gm_over_id = device(PMOS, half, load.w_um, load.l_um).gm / half
    pair_unit = mos_unit_sigma_mv(nmos, pair.w_um, pair.l_um, pair_gm_over_id)
    load_unit = mos_unit_sigma_mv(pmos, load.w_um, load.l_um, load_gm_over_id)
    offset_mv = math.hypot(pair_offset_sigma_mv(pair.groups["A"], pair_unit), math.sqrt(2) * load_unit * load_gm_over_id / pair_gm_over_id)
    offset = offset_mv / 1000 / r0 / branch

    # Mirror: M3 against M1 scales I_T; M2 against M1 puts a share e of I_B into Q2, which moves Delta VBE by
    # n VT e I_B / I_PTAT
    mirror = core.mirror
    unit_current = branch / mirror.groups["M1"]
    gm_over_id = device(PMOS, unit_current, mirror.w_um, mirror.l_um).gm / unit_current
    mirror_unit = mos_unit_sigma_mv(pmos, mirror.w_um, mirror.l_um, gm_over_id)
    m3 = mirror_ratio_sigma(1.0, mirror.groups["M3"], mirror.groups["M1"], mirror_unit, gm_over_id)
    m2 = mirror_ratio_sigma(1.0, mirror.groups["M2"], mirror.groups["M1"], mirror_unit, gm_over_id)
    ptat = slope * math.log(q2 / q1) / r0
    branches = m2 * slope / (ptat * r0)

    # R0 and the two R1 strings, each the sum of its units
    unit_sigma = rppd_sigma_pct(core.unit_w_um, core.unit_l_um) / 100
    r0_term = ptat * unit_sigma / math.sqrt(core.r0_units)
    r1_term = (branch - ptat) * unit_sigma / math.sqrt(core.r1_units)
    resistors = math.hypot(r0_term, r1_term) / branch

    return CoreSpread(100 * areas, 100 * offset, 100 * m3, 100 * branches, 100 * resistors)
