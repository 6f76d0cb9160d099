"""The sized primitive cells that sign-off checks."""

from .primitives import NpnArray, RppdArray

# Ladder unit of the trim: about 880 ohm, 0.45 % sigma
LADDER_W_UM, LADDER_L_UM = 2.0, 6.7
# Emitter resistor of one detector-pair unit, 5.7 kohm
EMITTER_W_UM, EMITTER_L_UM = 1.0, 21.9

PRIMITIVES = [
    NpnArray("npn_core_1x8", {"Q1": 1, "Q2": 8}, rows=3),
    NpnArray("npn_pair_4x4x8", {"D": 4, "R": 4, "G": 8}, rows=2),
    NpnArray("npn_quad_2x2", {"A": 2, "B": 2}, rows=2),
    RppdArray("rppd_ladder_8", 8, LADDER_W_UM, LADDER_L_UM, series=True),
    RppdArray("rppd_ladder_16", 16, LADDER_W_UM, LADDER_L_UM, series=True),
    RppdArray("rppd_emitter_16", 16, EMITTER_W_UM, EMITTER_L_UM, series=False),
]


def by_name(name):
    for cell in PRIMITIVES:
        if cell.name == name:
            return cell
    raise KeyError(f"no primitive cell named {name}")
