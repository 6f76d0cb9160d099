"""Hand estimates of the sampled sigmas, from the kit's own mismatch parameters."""

import math

import numpy as np

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19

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

# Sampled sigma over 50 samples: hand value plus this share
SAMPLING_MARGIN = 0.35

# Sigma of the largest |B(t)| of a Brownian bridge (the Kolmogorov distribution)
KOLMOGOROV_SIGMA = math.sqrt(math.pi**2 / 12 - math.pi / 2 * math.log(2) ** 2)


def thermal_voltage(temp_c=27.0):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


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


def bound(hand):
    """Bound of a twin row: the hand value plus the sampling margin, to three figures."""
    value = hand * (1 + SAMPLING_MARGIN)
    return float(f"{value:.3g}")


# Collector current of one unit at 0.9 V on the bases, from the nominal tt run of npn_pair
PAIR_UNIT_CURRENT_A = 103.7e-6 / 4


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
    }
