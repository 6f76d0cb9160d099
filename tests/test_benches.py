import math
import tomllib

import pytest

from bench_running import (
    ROOT,
    BenchError,
    emitter_standin,
    ladder_standin,
    mirror_standin,
    pair_standin,
    rppd_standin,
    run_bench,
    standin,
)
from farbias.cells import EMITTER_L_UM, EMITTER_W_UM

ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]}
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
VT_27C = BOLTZMANN_OVER_Q * 300.15

LADDER_UNIT = 900.0
EMITTER_UNIT = 5700.0

# The pair and quad benches take kit rppd units as emitter resistors; the plain run gets 260 ohm a square
SHEET_OHM = 260.0
EMITTER_OHM = SHEET_OHM * EMITTER_L_UM / EMITTER_W_UM


def ladder_error_pct(segments):
    """Hand value of the ladder figure: worst joint error against an even division, in units."""
    total = sum(segments)
    unit = total / len(segments)
    joints = [sum(segments[:k]) for k in range(1, len(segments))]
    return max(abs(v - k * unit) / unit * 100 for k, v in enumerate(joints, start=1))


LADDERS = [("ladder8", 8), ("ladder16", 16)]


def segment_for_error(count, position, target_pct):
    """Segments all equal but one, whose excess gives the target figure (bisection on the hand value)."""
    low, high = 0.0, 0.1
    for _ in range(60):
        middle = (low + high) / 2
        segments = [LADDER_UNIT] * count
        segments[position] = LADDER_UNIT * (1 + middle)
        if ladder_error_pct(segments) < target_pct:
            low = middle
        else:
            high = middle
    return segments


@pytest.mark.parametrize("bench,count", LADDERS, ids=[b for b, _ in LADDERS])
def test_ladder_even_string(tmp_path, bench, count):
    figures = run_bench(bench, ladder_standin([LADDER_UNIT] * count), tmp_path)
    assert figures["unit_ohm"] == pytest.approx(LADDER_UNIT, rel=1e-6)
    assert figures["segment_error_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("bench,count", LADDERS, ids=[b for b, _ in LADDERS])
@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("offset", [+0.005, -0.005], ids=["past", "inside"])
def test_ladder_worst_joint_at_either_end(tmp_path, bench, count, end, offset):
    limit = ROWS[f"{bench}_linearity"]["max"]
    segments = segment_for_error(count, 0 if end == "low" else count - 1, limit + offset)
    figures = run_bench(bench, ladder_standin(segments), tmp_path)
    assert figures["segment_error_pct"] == pytest.approx(ladder_error_pct(segments), rel=1e-4)
    assert (figures["segment_error_pct"] > limit) == (offset > 0)




@pytest.mark.parametrize("odd_unit", [0, 15], ids=["first", "last"])
@pytest.mark.parametrize("scale", [1.0051, 0.9949, 1.0049, 0.9951], ids=["high_past", "low_past", "high_inside", "low_inside"])
def test_emitter_spread_high_or_low(tmp_path, odd_unit, scale):
    limit = ROWS["emitter_spread"]["max"]
    units = [EMITTER_UNIT] * 16
    units[odd_unit] *= scale
    figures = run_bench("emitter16", emitter_standin(units), tmp_path)
    mean = sum(units) / 16
    expected = (max(units) - min(units)) / mean * 100
    assert figures["spread_pct"] == pytest.approx(expected, rel=1e-4)
    assert figures["unit_kohm"] == pytest.approx(mean / 1000, rel=1e-6)
    assert (figures["spread_pct"] > limit) == (abs(scale - 1) > 0.005)


def test_core_delta_vbe_against_hand_value(tmp_path):
    # Ideal units with n = 1: Q2 carries the same current in eight units, so VT ln 8
    figures = run_bench("npn_core", standin("npn_core_1x8"), tmp_path)
    assert figures["delta_vbe_mv"] == pytest.approx(VT_27C * math.log(8) * 1000, rel=1e-3)


def degenerated_current(area, base_volts=0.9, emitter_ohm=EMITTER_OHM, saturation=1e-17, beta=100):
    """Collector current of one ideal unit with its emitter resistor, by bisection."""
    low, high = 0.0, base_volts / emitter_ohm
    for _ in range(100):
        current = (low + high) / 2
        vbe = VT_27C * math.log(current / (area * saturation))
        if vbe + current * (1 + 1 / beta) * emitter_ohm > base_volts:
            high = current
        else:
            low = current
    return current


@pytest.mark.parametrize("replica_area,generator_area", [(2, 1), (1, 2)])
def test_pair_ratios_keep_their_sense(tmp_path, replica_area, generator_area):
    params = {"replica_area": replica_area, "generator_area": generator_area}
    cells = standin("npn_pair_4x4x8") + "\n" + rppd_standin(SHEET_OHM)
    figures = run_bench("npn_pair", cells, tmp_path, params)
    unit = degenerated_current(1)
    assert figures["replica_to_detector"] == pytest.approx(degenerated_current(replica_area) / unit, rel=1e-3)
    assert figures["generator_to_detector"] == pytest.approx(2 * degenerated_current(generator_area) / unit, rel=1e-3)
    assert figures["detector_ua"] == pytest.approx(4 * unit * 1e6, rel=1e-3)


@pytest.mark.parametrize("b_area", [2, 0.5])
def test_quad_ratio_keeps_its_sense(tmp_path, b_area):
    cells = standin("npn_quad_2x2") + "\n" + rppd_standin(SHEET_OHM)
    figures = run_bench("npn_quad", cells, tmp_path, {"b_area": b_area})
    assert figures["b_to_a"] == pytest.approx(degenerated_current(b_area) / degenerated_current(1), rel=1e-3)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="unknown subckt"):
        run_bench("npn_core", "", tmp_path)


@pytest.mark.parametrize("bench,cell", [("npn_pair", "npn_pair_4x4x8"), ("npn_quad", "npn_quad_2x2")])
def test_missing_emitter_resistor_fails(tmp_path, bench, cell):
    with pytest.raises(BenchError, match="unknown subckt.* rppd "):
        run_bench(bench, standin(cell), tmp_path, {"replica_area": 1, "generator_area": 1, "b_area": 1})


def test_garbled_cell_fails(tmp_path):
    # A ladder whose first segment names a parameter that nothing defines
    cell = ladder_standin([LADDER_UNIT] * 8).replace(f"R1 T0 T1 {LADDER_UNIT!r}", "R1 T0 T1 {r1}")
    with pytest.raises(BenchError, match="Undefined parameter"):
        run_bench("ladder8", cell, tmp_path)


def test_valueless_segment_fails_the_row(tmp_path):
    # ngspice runs a resistor with no value without an error, so here the row's limit must catch it
    cell = ladder_standin([LADDER_UNIT] * 8).replace(f"R1 T0 T1 {LADDER_UNIT!r}", "R1 T0 T1")
    figures = run_bench("ladder8", cell, tmp_path)
    assert figures["segment_error_pct"] > ROWS["ladder8_linearity"]["max"]


# Square-law stand-ins for the MOS benches: level 1 without channel-length modulation or body effect
KP = 100e-6
MIRRORS = {
    "mirror_core": ("pmos_mirror_core", 5e-6, {"M2": 1.02, "M3": 0.97}),
    "mirror_fanout": ("pmos_mirror_fanout", 17.5e-6, {"DET": 1.03, "REP": 0.96, "TAP1": 1.01, "TAP2": 0.98, "TAP3": 1.05}),
    "mirror_2row": ("pmos_mirror_2row", 5e-6, {"A": 0.97, "B": 1.02}),
}
PAIRS = {
    "pair_ota1": ("pair_ota1_nmos", "nmos", 10e-6),
    "pair_ota3": ("pair_ota3_nmos", "nmos", 4e-6),
    "pair_ota2": ("pair_ota2_pmos", "pmos", 10e-6),
}


def overdrive(current, width, length=1e-6):
    return math.sqrt(2 * current / (KP * width / length))


def width_for_overdrive(current, volts, length=1e-6):
    return 2 * current * length / (KP * volts**2)


@pytest.mark.parametrize("bench", list(MIRRORS))
def test_mirror_ratios_keep_their_groups(tmp_path, bench):
    # Every output gets its own width error, so a swapped or mislabelled output shows
    cell, unit_current, scales = MIRRORS[bench]
    figures = run_bench(bench, mirror_standin(cell, 10e-6, scales), tmp_path)
    for group, scale in scales.items():
        assert figures[f"{group.lower()}_ratio"] == pytest.approx(scale, rel=1e-5)


@pytest.mark.parametrize("bench", list(MIRRORS))
def test_mirror_saturation_voltage_by_hand(tmp_path, bench):
    # Square law: 2 I_D/g_m is the overdrive sqrt(2 I/(kp W/L)) of one unit
    cell, unit_current, _ = MIRRORS[bench]
    figures = run_bench(bench, mirror_standin(cell, 10e-6), tmp_path)
    assert figures["vsat_mv"] == pytest.approx(overdrive(unit_current, 10e-6) * 1000, rel=1e-4)


MIRROR_ROWS = [name for name in ROWS if name.startswith("mirror_") and name.endswith("_ratio")]


@pytest.mark.parametrize("row", MIRROR_ROWS)
@pytest.mark.parametrize("edge", ["min", "max"])
@pytest.mark.parametrize("offset", [0.0005, -0.0005], ids=["past", "inside"])
def test_mirror_ratio_at_its_band_edges(tmp_path, row, edge, offset):
    bench, group = ROWS[row]["figure"].split(".")
    group = group.removesuffix("_ratio").upper()
    cell = MIRRORS[bench][0]
    limit = ROWS[row][edge]
    scale = limit + offset if edge == "max" else limit - offset
    figures = run_bench(bench, mirror_standin(cell, 10e-6, {group: scale}), tmp_path)
    value = figures[f"{group.lower()}_ratio"]
    assert value == pytest.approx(scale, rel=1e-5)
    outside = value > ROWS[row]["max"] or value < ROWS[row]["min"]
    assert outside == (offset > 0)


@pytest.mark.parametrize("bench", list(MIRRORS))
@pytest.mark.parametrize("target", [0.1205, 0.1195], ids=["past", "inside"])
def test_mirror_saturation_voltage_at_its_limit(tmp_path, bench, target):
    cell, unit_current, _ = MIRRORS[bench]
    figures = run_bench(bench, mirror_standin(cell, width_for_overdrive(unit_current, target)), tmp_path)
    assert figures["vsat_mv"] == pytest.approx(target * 1000, rel=1e-4)
    assert (figures["vsat_mv"] > ROWS[f"{bench}_vsat"]["max"]) == (target > 0.12)


def test_mirror_with_an_open_group_fails_its_row(tmp_path):
    cell = "\n".join(line for line in mirror_standin("pmos_mirror_core", 10e-6).splitlines() if not line.startswith("MM3"))
    figures = run_bench("mirror_core", cell, tmp_path)
    assert figures["m3_ratio"] < ROWS["mirror_core_m3_ratio"]["min"]


@pytest.mark.parametrize("bench", list(MIRRORS) + list(PAIRS))
def test_missing_mos_cell_fails(tmp_path, bench):
    with pytest.raises(BenchError, match="unknown subckt"):
        run_bench(bench, "", tmp_path)


@pytest.mark.parametrize("bench", list(PAIRS))
@pytest.mark.parametrize("shift", [0.3e-3, -0.3e-3], ids=["b_high", "b_low"])
def test_pair_offset_is_the_threshold_difference(tmp_path, bench, shift):
    # Equal currents need V_GA - V_TA = V_GB - V_TB, so the offset is V_TA - V_TB, for either polarity
    cell, device, _ = PAIRS[bench]
    figures = run_bench(bench, pair_standin(cell, device, b_shift=shift), tmp_path)
    assert figures["offset_mv"] == pytest.approx(-shift * 1000, rel=1e-4)


@pytest.mark.parametrize("bench", list(PAIRS))
@pytest.mark.parametrize("scale", [1.02, 0.98])
def test_pair_offset_from_the_current_factor(tmp_path, bench, scale):
    # Half B with kp scaled: each half carries I/2, so the gates differ by the two overdrives
    cell, device, tail = PAIRS[bench]
    figures = run_bench(bench, pair_standin(cell, device, b_scale=scale), tmp_path)
    width = 16e-6
    difference = overdrive(tail / 2, width) - overdrive(tail / 2, width * scale)
    polarity = 1 if device == "nmos" else -1
    assert figures["offset_mv"] == pytest.approx(polarity * difference * 1000, rel=1e-3)


@pytest.mark.parametrize("bench", list(PAIRS))
def test_pair_transconductance_by_hand(tmp_path, bench):
    cell, device, tail = PAIRS[bench]
    figures = run_bench(bench, pair_standin(cell, device), tmp_path)
    assert figures["gm_over_id"] == pytest.approx(2 / overdrive(tail / 2, 16e-6), rel=1e-3)


@pytest.mark.parametrize("bench", list(PAIRS))
@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
@pytest.mark.parametrize("margin", [0.005e-3, -0.005e-3], ids=["past", "inside"])
def test_pair_offset_at_its_limits(tmp_path, bench, sign, margin):
    cell, device, _ = PAIRS[bench]
    row = ROWS[f"{bench}_offset"]
    shift = -sign * (row["max"] / 1000 + margin)
    figures = run_bench(bench, pair_standin(cell, device, b_shift=shift), tmp_path)
    value = figures["offset_mv"]
    assert value == pytest.approx(-shift * 1000, rel=1e-4)
    assert (value > row["max"] or value < row["min"]) == (margin > 0)


@pytest.mark.parametrize("bench", list(PAIRS))
def test_pair_with_an_open_half_fails(tmp_path, bench):
    # All the tail current flows in half A whatever the input, so the search cannot settle
    cell, device, _ = PAIRS[bench]
    lines = pair_standin(cell, device).splitlines()
    with pytest.raises(BenchError, match="did not settle"):
        run_bench(bench, "\n".join(line for line in lines if not line.startswith("MB")), tmp_path)
