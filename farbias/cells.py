"""The sized primitive cells that sign-off checks."""

from .primitives import CentroidPair, GuardRingCell, NpnArray, PmosMirror, RppdArray
from .sizing.devices import read_table
from .sizing.trim_ladder import Targets, size_ladder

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
    # Rings at their narrowest wall and space, at 1 um, and at two stretched aspect ratios
    GuardRingCell("ring_substrate_small", "substrate", "nmos", 1.0, 0.5, space_x_um=0.34, space_y_um=0.34, width_um=0.42),
    GuardRingCell("ring_substrate_medium", "substrate", "nmos", 4.0, 1.0, fingers=4),
    GuardRingCell("ring_substrate_tall", "substrate", "rppd", 1.0, 10.0, space_x_um=0.6, space_y_um=0.6, width_um=0.5),
    GuardRingCell("ring_well_small", "well", "pmos", 1.0, 0.5, space_x_um=0.21, space_y_um=0.21, width_um=0.42),
    GuardRingCell("ring_well_medium", "well", "pmos", 4.0, 1.0, fingers=4),
    GuardRingCell("ring_well_wide", "well", "pmos", 8.0, 0.5, fingers=8, space_x_um=2.0, space_y_um=0.5, width_um=0.5),
    # Mirror units sized for 2 I/gm under 0.12 V at their unit current (5, 17.5 and 5 uA)
    PmosMirror(name="pmos_mirror_core", groups={"M1": 2, "M2": 2, "M3": 1}, w_um=40.0, l_um=2.0, fingers=4),
    PmosMirror(
        name="pmos_mirror_fanout",
        # Stage taps of 2 units each until the noise study sets k
        groups={"OUT": 1, "DET": 4, "REP": 4, "TAP1": 2, "TAP2": 2, "TAP3": 2},
        w_um=80.0,
        l_um=1.0,
        fingers=4,
    ),
    PmosMirror(name="pmos_mirror_2row", groups={"REF": 2, "A": 4, "B": 2}, w_um=20.0, l_um=1.0, fingers=2, rows=2),
    CentroidPair(name="pair_ota1_nmos", device="nmos", groups={"A": 4, "B": 4}, w_um=4.0, l_um=1.0, fingers=2, rows=2),
    CentroidPair(name="pair_ota3_nmos", device="nmos", groups={"A": 2, "B": 2}, w_um=2.0, l_um=4.0, fingers=2, rows=2),
    CentroidPair(name="pair_ota2_pmos", device="pmos", groups={"A": 4, "B": 4}, w_um=8.0, l_um=1.0, fingers=4, rows=2),
]


# Trim ladders: the detector's (range and step from the plan), and two smaller ones with the same
# base of 2.5 times the centre code and coarser steps
SWITCH_FINGERS = 8
_TABLE = read_table()
TRIM_LADDERS = [
    (size_ladder(_TABLE, name, base, bits, targets, LADDER_W_UM, LADDER_L_UM, SWITCH_FINGERS, columns), targets)
    for name, base, bits, targets, columns in (
        ("trim_ladder_5b", 40, 5, Targets(range_pct=25.5, step_pct=1.8), 0),
        ("trim_ladder_4b", 20, 4, Targets(range_pct=24.0, step_pct=3.6), 10),
        ("trim_ladder_3b", 10, 3, Targets(range_pct=20.5, step_pct=7.2), 6),
    )
]
PRIMITIVES += [params for params, _ in TRIM_LADDERS]


def by_name(name):
    for cell in PRIMITIVES:
        if cell.name == name:
            return cell
    raise KeyError(f"no primitive cell named {name}")


# Blocks built from the primitives, sized by hand equations on the device tables
from .sizing.reference_core import size as size_reference_core  # noqa: E402
from .sizing.tables import read_tables  # noqa: E402

_DEVICES = read_tables()
REFERENCE_CORE = size_reference_core(_DEVICES, by_name("npn_core_1x8"), by_name("pair_ota1_nmos"))
BLOCKS = [REFERENCE_CORE]

from .blocks import Mos  # noqa: E402
from .sizing.bias_source import size as size_bias_source  # noqa: E402

BIAS_SOURCE = size_bias_source(
    _DEVICES, _TABLE, REFERENCE_CORE, by_name("trim_ladder_5b"), by_name("pair_ota2_pmos"),
    inverter_p=Mos("pmos", 1.0, 0.13, 1), inverter_n=Mos("nmos", 0.5, 0.13, 1),
)
BLOCKS.append(BIAS_SOURCE)
