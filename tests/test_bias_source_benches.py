import os
import subprocess
import tomllib

import pytest

from bench_running import FIGURE, ROOT, BenchError, block_on_kit, run_bench

ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "bias_source.limits.toml").read_text())["spec"]}
RANGE_DOWN_MIN = ROWS["tap_trim_range_down"]["min"]
RANGE_UP_MIN = ROWS["tap_trim_range_up"]["min"]
STEP_MAX = ROWS["tap_trim_lsb"]["max"]
STEP_MIN = ROWS["tap_trim_monotonic"]["min"]
DRIFT_MAX = ROWS["tap_temperature"]["max"]
LINE_MAX = ROWS["tap_line"]["max"]
SUPPLY_MAX = ROWS["source_supply"]["max"]

PORTS = "VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DET REP TAP1 TAP2 TAP3"
TAP_AMPS = 70e-6
# Stage taps at k = 2: TAP1 to TAP3 each half the detector tap
STAGE_AMPS = 35e-6
LADDER_BASE = 40


def run_source_bench(bench, cell, folder, **options):
    return run_bench(f"bias_source/{bench}", cell, folder, **options)


def printed_figures(folder, bench):
    """Names of every figure that the deck written by run_source_bench prints, whatever else ngspice says."""
    run = subprocess.run(
        ["ngspice", "-b", f"{bench}.sp"],
        cwd=folder,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
        capture_output=True,
        text=True,
        timeout=120,
    )
    matches = (FIGURE.match(line.strip()) for line in (run.stdout + run.stderr).splitlines())
    return {match.group(1) for match in matches if match}


def assert_no_figure(bench, cell, folder, match, **options):
    with pytest.raises(BenchError, match=match):
        run_source_bench(bench, cell, folder, **options)
    assert printed_figures(folder, bench) == set()


# Ideal devices for the bench's load network, so that the stand-in decks need no kit
LOAD_STANDINS = "\n".join([
    "* Ideal stand-ins for the load network's kit devices",
    ".model load_pmos pmos (level=1 vto=-0.4 kp=100e-6)",
    ".subckt sg13_lv_pmos d g s b w=1u l=1u ng=1",
    "M1 d g s b load_pmos w={w} l={l}",
    ".ends",
    ".model load_diode d (is=1e-17)",
    ".subckt npn13G2 c b e bn Nx=1 Ny=1",
    "D1 b e load_diode",
    "RCB c b 1",
    ".ends",
])


def code():
    """The trim code that the bench sets, bit k = 1 with TRIM<k> at the rail."""
    return "(" + " + ".join(f"(V(TRIM{k}) > V(VDD) / 2 ? {2**k} : 0)" for k in range(5)) + ")"


def at_codes(values):
    """Current that takes values[c] at code c."""
    points = ", ".join(f"{c}, {value!r}" for c, value in enumerate(values))
    return f"pwl({code()}, {points})"


def source_standin(tap=repr(TAP_AMPS), stage=repr(STAGE_AMPS), extra=(), ports=PORTS):
    """Ideal bias_source: the detector and replica taps from behavioural sources, tap an expression of the code,
    temper and V(VDD), the stage taps stage each, with extra lines inside."""
    lines = [
        LOAD_STANDINS,
        "* Ideal stand-in for bias_source",
        f".subckt bias_source {ports}",
        f"BDET VDD DET I = {tap}",
        f"BREP VDD REP I = {tap}",
        *[f"BTAP{k} VDD TAP{k} I = {stage}" for k in (1, 2, 3)],
        *extra,
        ".ends",
    ]
    return "\n".join(lines)


def ladder_taps(x=0.02, amps_per_unit=TAP_AMPS / 56.3):
    """Taps of an ideal ladder whose every shorting path is x of its segment, in proportion to R_T(code)."""
    return [amps_per_unit * (LADDER_BASE + 31 * x + c * (1 - x)) for c in range(32)]


def trim_figures(taps):
    mid = taps[16]
    steps = [(b - a) / mid * 100 for a, b in zip(taps, taps[1:])]
    return {
        "range_down_pct": (1 - taps[0] / mid) * 100,
        "range_up_pct": (taps[31] / mid - 1) * 100,
        "step_max_pct": max(steps),
        "step_min_pct": min(steps),
    }


def assert_trim(figures, taps):
    for name, value in trim_figures(taps).items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-5), name


# Trim bench on stand-ins

def test_trim_of_an_ideal_ladder_by_hand(tmp_path):
    # Every path 2 % of its segment: R(16) = 56.3 u, R(0) = 40.62 u, R(31) = 71 u, every step 0.98 u
    figures = run_source_bench("trim", source_standin(at_codes(ladder_taps())), tmp_path)
    assert figures["range_down_pct"] == pytest.approx((1 - 40.62 / 56.3) * 100, rel=1e-5)
    assert figures["range_up_pct"] == pytest.approx((71 / 56.3 - 1) * 100, rel=1e-5)
    assert figures["step_max_pct"] == pytest.approx(0.98 / 56.3 * 100, rel=1e-5)
    assert figures["step_min_pct"] == pytest.approx(0.98 / 56.3 * 100, rel=1e-5)
    assert figures["mid_ua"] == pytest.approx(TAP_AMPS * 1e6, rel=1e-5)


def test_trim_reads_the_bits_in_their_order(tmp_path):
    # The tap follows TRIM0 alone: bit 0 = 1 at every odd code, so the steps alternate up and down by 10 %
    tap = f"{TAP_AMPS!r} * (1 + 0.1 * (V(TRIM0) > V(VDD) / 2 ? 1 : 0))"
    figures = run_source_bench("trim", source_standin(tap), tmp_path)
    assert figures["step_max_pct"] == pytest.approx(10, rel=1e-5)
    assert figures["step_min_pct"] == pytest.approx(-10, rel=1e-5)
    assert figures["range_up_pct"] == pytest.approx(10, rel=1e-5)
    assert figures["range_down_pct"] == pytest.approx(0, abs=1e-5)


@pytest.mark.parametrize("large,small", [(3, 27), (27, 3)], ids=["large_first", "small_first"])
def test_trim_takes_the_largest_and_smallest_step_anywhere(tmp_path, large, small):
    taps = ladder_taps()
    unit = taps[1] - taps[0]
    # The step into code large is 1.5 units and into code small 0.4 units, every other one unit
    for c in range(32):
        taps[c] += unit * (0.5 * (c >= large) - 0.6 * (c >= small))
    figures = run_source_bench("trim", source_standin(at_codes(taps)), tmp_path)
    assert_trim(figures, taps)
    assert figures["step_max_pct"] == pytest.approx(1.5 * unit / taps[16] * 100, rel=1e-5)
    assert figures["step_min_pct"] == pytest.approx(0.4 * unit / taps[16] * 100, rel=1e-5)


def scaled_taps(low, high):
    """Linear taps in 31 equal steps from low to high times the mid code."""
    return [TAP_AMPS * (low + (high - low) * c / 31) for c in range(32)]


@pytest.mark.parametrize("margin", [0.001, -0.001], ids=["inside", "past"])
def test_trim_range_down_at_its_limit(tmp_path, margin):
    # Code 0 at (limit + margin) % under the mid code, the top code well above
    down = (RANGE_DOWN_MIN + margin) / 100
    taps = [TAP_AMPS * (1 - down * (16 - c) / 16) if c <= 16 else TAP_AMPS * (1 + 0.3 * (c - 16) / 15) for c in range(32)]
    figures = run_source_bench("trim", source_standin(at_codes(taps)), tmp_path)
    assert figures["range_down_pct"] == pytest.approx(RANGE_DOWN_MIN + margin, rel=1e-5)
    assert (figures["range_down_pct"] >= RANGE_DOWN_MIN) == (margin > 0)


@pytest.mark.parametrize("margin", [0.001, -0.001], ids=["inside", "past"])
def test_trim_range_up_at_its_limit(tmp_path, margin):
    up = (RANGE_UP_MIN + margin) / 100
    taps = [TAP_AMPS * (1 - 0.3 * (16 - c) / 16) if c <= 16 else TAP_AMPS * (1 + up * (c - 16) / 15) for c in range(32)]
    figures = run_source_bench("trim", source_standin(at_codes(taps)), tmp_path)
    assert figures["range_up_pct"] == pytest.approx(RANGE_UP_MIN + margin, rel=1e-5)
    assert (figures["range_up_pct"] >= RANGE_UP_MIN) == (margin > 0)


@pytest.mark.parametrize("margin", [0.001, -0.001], ids=["past", "inside"])
def test_trim_largest_step_at_its_limit(tmp_path, margin):
    # One step of (limit + margin) % of the mid code into code 24, one unit elsewhere
    taps = ladder_taps()
    unit = taps[1] - taps[0]
    jump = (STEP_MAX + margin) / 100 * taps[16]
    taps = [value + (jump - unit) * (c >= 24) for c, value in enumerate(taps)]
    figures = run_source_bench("trim", source_standin(at_codes(taps)), tmp_path)
    assert figures["step_max_pct"] == pytest.approx(STEP_MAX + margin, rel=1e-5)
    assert (figures["step_max_pct"] > STEP_MAX) == (margin > 0)


@pytest.mark.parametrize("step", [0.001, -0.001], ids=["inside", "past"])
def test_trim_smallest_step_at_its_limit(tmp_path, step):
    # The step into code 24 is step % of the mid code, up or down
    taps = ladder_taps()
    unit = taps[1] - taps[0]
    taps = [value + (step / 100 * taps[16] - unit) * (c >= 24) for c, value in enumerate(taps)]
    figures = run_source_bench("trim", source_standin(at_codes(taps)), tmp_path)
    assert figures["step_min_pct"] == pytest.approx(step, rel=1e-4)
    assert (figures["step_min_pct"] >= STEP_MIN) == (step > 0)


@pytest.mark.parametrize("failing", [0, 16, 31])
def test_trim_failed_operating_point_prints_nothing(tmp_path, failing):
    # A node with no solution at one code alone
    extra = [f"BZ VSS Z I = (abs({code()} - {failing}) < 0.5) ? ((v(Z) > 0) ? -1m : 1m) : 0", "RZ Z VSS 1k"]
    cell = source_standin(at_codes(ladder_taps()), extra=extra)
    assert_no_figure("trim", cell, tmp_path, "an operating point failed")


@pytest.mark.parametrize("value", [0.0, -1e-9, -TAP_AMPS], ids=["zero", "slightly_reversed", "reversed"])
@pytest.mark.parametrize("where", [0, 16, 31])
def test_trim_reading_that_is_not_positive_prints_nothing(tmp_path, value, where):
    taps = ladder_taps()
    taps[where] = value
    assert_no_figure("trim", source_standin(at_codes(taps)), tmp_path, "did not flow into the X level")


@pytest.mark.parametrize("bench", ["trim", "temperature", "line", "supply", "op"])
def test_standin_without_its_tap3_port_prints_nothing(tmp_path, bench):
    cell = source_standin(ports=PORTS.removesuffix(" TAP3")).replace("BTAP3 VDD TAP3", "BTAP3 VDD VSS")
    assert_no_figure(bench, cell, tmp_path, "ngspice failed")


@pytest.mark.parametrize("bench", ["trim", "temperature", "line", "supply"])
def test_missing_cell_prints_nothing(tmp_path, bench):
    assert_no_figure(bench, LOAD_STANDINS, tmp_path, "unknown subckt")


@pytest.mark.parametrize("bench", ["trim", "temperature", "line", "supply"])
def test_garbled_cell_prints_nothing(tmp_path, bench):
    cell = source_standin(tap="{itap}")
    assert_no_figure(bench, cell, tmp_path, "ngspice failed")


# Temperature and line benches on stand-ins

def sided(variable, centre, low_end, high_end, low_pct, high_pct):
    """Tap that moves linearly from its value at centre to low_pct off it at low_end and high_pct off it at high_end."""
    low = f"{low_pct / 100!r} * ({centre!r} - {variable}) / {centre - low_end!r}"
    high = f"{high_pct / 100!r} * ({variable} - {centre!r}) / {high_end - centre!r}"
    return f"{TAP_AMPS!r} * (1 + ({variable} < {centre!r} ? {low} : {high}))"


def hump(variable, height_pct, at, width):
    distance = f"(({variable} - {at!r}) / {width!r})"
    return f"{TAP_AMPS!r} * (1 + {height_pct / 100!r} * exp(-{distance} * {distance}))"


def in_temperature(cold_pct, hot_pct):
    return sided("temper", 27.0, -20.0, 85.0, cold_pct, hot_pct)


def in_rail(low_pct, high_pct):
    return sided("V(VDD)", 1.2, 1.08, 1.32, low_pct, high_pct)


def assert_extremes(figures, name, values):
    """The deck's largest, highest and lowest change against the changes at the sweep's ends and its reference, to
    the sweep's reltol of 1e-5."""
    values = list(values) + [0.0]
    assert figures[f"{name}_pct"] == pytest.approx(max(abs(v) for v in values), rel=1e-5, abs=1e-3)
    assert figures[f"{name}_high_pct"] == pytest.approx(max(values), rel=1e-5, abs=1e-3)
    assert figures[f"{name}_low_pct"] == pytest.approx(min(values), rel=1e-5, abs=1e-3)


@pytest.mark.parametrize(
    "cold,hot", [(0.8, -0.6), (-0.6, 0.8), (-0.8, 0.6), (0.6, -0.8), (0.3, 0.7), (-0.7, -0.3)],
    ids=["cold_rises", "hot_rises", "cold_falls", "hot_falls", "both_rise", "both_fall"],
)
def test_temperature_takes_the_larger_end(tmp_path, cold, hot):
    figures = run_source_bench("temperature", source_standin(in_temperature(cold, hot)), tmp_path)
    assert_extremes(figures, "drift", [cold, hot])
    assert figures["tap_ua"] == pytest.approx(TAP_AMPS * 1e6, rel=1e-5)


@pytest.mark.parametrize("height", [0.7, -0.7], ids=["rise", "dip"])
def test_temperature_finds_a_change_between_the_ends(tmp_path, height):
    # A narrow hump at 56 C, a point of the sweep, with the tap back at its 27 C value at both ends
    figures = run_source_bench("temperature", source_standin(hump("temper", height, 56.0, 4.0)), tmp_path)
    assert_extremes(figures, "drift", [height])


@pytest.mark.parametrize("end", ["cold", "hot"])
@pytest.mark.parametrize("margin", [0.001, -0.001], ids=["past", "inside"])
def test_temperature_at_its_limit(tmp_path, end, margin):
    change = -(DRIFT_MAX + margin)
    cold, hot = (change, 0.0) if end == "cold" else (0.0, change)
    figures = run_source_bench("temperature", source_standin(in_temperature(cold, hot)), tmp_path)
    assert figures["drift_pct"] == pytest.approx(DRIFT_MAX + margin, rel=1e-5)
    assert (figures["drift_pct"] > DRIFT_MAX) == (margin > 0)


def test_temperature_holds_code_16(tmp_path):
    # The tap follows the code alone, 1 % a code from code 16
    tap = f"{TAP_AMPS!r} * (1 + 0.01 * ({code()} - 16))"
    figures = run_source_bench("temperature", source_standin(tap), tmp_path)
    assert_extremes(figures, "drift", [0.0])
    assert figures["tap_ua"] == pytest.approx(TAP_AMPS * 1e6, rel=1e-5)


def test_temperature_of_a_reversed_tap_prints_nothing(tmp_path):
    assert_no_figure("temperature", source_standin(repr(-TAP_AMPS)), tmp_path, "did not finish")


def test_temperature_sweep_that_cannot_finish_prints_nothing(tmp_path):
    assert_no_figure("temperature", source_standin(f"{TAP_AMPS!r} * sqrt(60 - temper)"), tmp_path, "ngspice failed")


def test_temperature_without_its_reference_point_prints_nothing(tmp_path):
    # Deliberate test bug on a copy of the deck: the reference is looked up at 27.5 C, which the sweep never reaches
    edits = [("abs(temperature[k] - 27)", "abs(temperature[k] - 27.5)")]
    assert_no_figure("temperature", source_standin(), tmp_path, "did not finish", edits=edits)


@pytest.mark.parametrize(
    "low,high", [(0.4, -0.3), (-0.3, 0.4), (-0.4, 0.3), (0.3, -0.4), (-0.2, 0.45), (0.45, -0.2)],
    ids=["low_rises", "high_rises", "low_falls", "high_falls", "slope_up", "slope_down"],
)
def test_line_takes_the_larger_end(tmp_path, low, high):
    figures = run_source_bench("line", source_standin(in_rail(low, high)), tmp_path)
    assert_extremes(figures, "change", [low, high])


@pytest.mark.parametrize("height", [0.45, -0.45], ids=["rise", "dip"])
def test_line_finds_a_change_between_the_ends(tmp_path, height):
    figures = run_source_bench("line", source_standin(hump("V(VDD)", height, 1.26, 0.01)), tmp_path)
    assert_extremes(figures, "change", [height])


@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("margin", [0.001, -0.001], ids=["past", "inside"])
def test_line_at_its_limit(tmp_path, end, margin):
    change = LINE_MAX + margin
    low, high = (change, 0.0) if end == "low" else (0.0, change)
    figures = run_source_bench("line", source_standin(in_rail(low, high)), tmp_path)
    assert figures["change_pct"] == pytest.approx(LINE_MAX + margin, rel=1e-5)
    assert (figures["change_pct"] > LINE_MAX) == (margin > 0)


def test_line_holds_code_16_as_the_rail_moves(tmp_path):
    # TRIM4 follows the rail, so the code stays 16 over the sweep
    tap = f"{TAP_AMPS!r} * (1 + 0.01 * ({code()} - 16))"
    figures = run_source_bench("line", source_standin(tap), tmp_path)
    assert_extremes(figures, "change", [0.0])


def test_line_sweeps_around_the_corner_rail(tmp_path):
    # At a 1.0 V corner the sweep runs from 0.9 to 1.1 V against 1.0 V
    cell = source_standin(f"{TAP_AMPS!r} * (1 + 0.02 * (V(VDD) - 1.0))")
    figures = run_source_bench("line", cell, tmp_path, vdd=1.0)
    assert_extremes(figures, "change", [0.2, -0.2])


def test_line_of_a_reversed_tap_prints_nothing(tmp_path):
    assert_no_figure("line", source_standin(repr(-TAP_AMPS)), tmp_path, "did not finish")


def test_line_sweep_that_cannot_finish_prints_nothing(tmp_path):
    assert_no_figure("line", source_standin(f"{TAP_AMPS!r} * sqrt(1.25 - V(VDD))"), tmp_path, "ngspice failed")


def test_line_without_its_reference_point_prints_nothing(tmp_path):
    # Deliberate test bug on a copy of the deck: the reference is looked up between two points of the sweep
    edits = [("abs(factor[k] - 1)", "abs(factor[k] - 1.001)")]
    assert_no_figure("line", source_standin(), tmp_path, "did not finish", edits=edits)


# Supply bench on stand-ins

def test_supply_leaves_the_taps_out(tmp_path):
    # 30 uA from the rail to VSS besides the five taps
    figures = run_source_bench("supply", source_standin(extra=["RRAIL VDD VSS 40k"]), tmp_path)
    assert figures["reference_ua"] == pytest.approx(30, rel=1e-6)
    assert figures["taps_ua"] == pytest.approx(2 * 70 + 3 * 35, rel=1e-6)
    assert figures["drawn_ua"] == pytest.approx(30 + 2 * 70 + 3 * 35, rel=1e-6)


def test_supply_counts_a_branch_into_a_tap_node(tmp_path):
    # A second branch of 10 uA into DET's node passes DET's ammeter, so it counts as tap current
    extra = ["RRAIL VDD VSS 40k", "BSPILL VDD DET I = 10u"]
    figures = run_source_bench("supply", source_standin(extra=extra), tmp_path)
    assert figures["reference_ua"] == pytest.approx(30, rel=1e-6)
    assert figures["taps_ua"] == pytest.approx(2 * 70 + 3 * 35 + 10, rel=1e-6)


@pytest.mark.parametrize("margin", [0.01, -0.01], ids=["past", "inside"])
def test_supply_at_its_limit(tmp_path, margin):
    total = SUPPLY_MAX + margin
    figures = run_source_bench("supply", source_standin(extra=[f"RRAIL VDD VSS {1.2 / (total * 1e-6)!r}"]), tmp_path)
    assert figures["reference_ua"] == pytest.approx(total, rel=1e-6)
    assert (figures["reference_ua"] > SUPPLY_MAX) == (margin > 0)


@pytest.mark.parametrize("tap", ["DET", "REP", "TAP1", "TAP2", "TAP3"])
def test_supply_with_a_reversed_tap_prints_nothing(tmp_path, tap):
    cell = source_standin(extra=["RRAIL VDD VSS 40k"]).replace(f"B{tap} VDD {tap} I = ", f"B{tap} {tap} VDD I = ")
    assert f"B{tap} {tap} VDD" in cell
    assert_no_figure("supply", cell, tmp_path, "no operating point")


def test_supply_of_a_cell_that_feeds_the_rail_prints_nothing(tmp_path):
    # The taps flow, but the cell returns more to the rail than they take
    extra = ["BFEED VSS VDD I = 400u"]
    assert_no_figure("supply", source_standin(extra=extra), tmp_path, "no operating point")


def test_supply_failed_operating_point_prints_nothing(tmp_path):
    extra = ["BZ VSS Z I = (v(Z) > 0) ? -1m : 1m", "RZ Z VSS 1k"]
    assert_no_figure("supply", source_standin(extra=extra), tmp_path, "no operating point")


# The schematic on the kit's models at tt, against the ladder's sizing code, single operating points and the
# branch currents

def source_on_kit(folder, temp=27):
    """Header lines for run_source_bench: the models and the schematic of block_on_kit."""
    from farbias.cells import BIAS_SOURCE

    return block_on_kit(BIAS_SOURCE, folder, temp)


def test_trim_against_the_ladder_sizing_code(tmp_path):
    # The tap is V_T/R_out mirrored, so I(c)/I(16) follows R_T(c)/R_T(16). The sizing code takes I_T at 5 uA
    # against 5.4 uA on the schematic and has no wiring, and I_T and OTA2's offset move a little with V_T.
    from farbias.cells import BIAS_SOURCE
    from farbias.sizing import devices, trim_ladder

    figures = run_source_bench("trim", source_on_kit(tmp_path), tmp_path)
    hand = trim_ladder.evaluate(devices.read_table(), BIAS_SOURCE.ladder, "tt", "typ", 1.2, wiring=0.0)
    names = ["range_down_pct", "range_up_pct", "step_max_pct", "step_min_pct"]
    print("trim deck against the ladder's sizing code at tt: " + ", ".join(
        f"{name} {figures[name]:.4f} against {getattr(hand, name):.4f}" for name in names
    ))
    for name in names:
        assert figures[name] == pytest.approx(getattr(hand, name), rel=0.02), name


def changes(points, reference):
    return [(value / points[reference] - 1) * 100 for key, value in points.items() if key != reference]


def test_temperature_drift_against_single_points_on_the_kit(tmp_path):
    # On today's design the largest change sits at -20 C, but the tap peaks inside the range, so the separate
    # operating points at the ends bound the sweep's highest change from below
    sweep = run_source_bench("temperature", source_on_kit(tmp_path), tmp_path)
    points = {temp: run_source_bench("op", source_on_kit(tmp_path, temp), tmp_path)["det_ua"] for temp in (-20, 27, 85)}
    values = changes(points, 27)
    print(f"temperature deck: {sweep}; op at -20 and 85 C against 27 C: {values}")
    values += [0.0]
    assert sweep["tap_ua"] == pytest.approx(points[27], rel=1e-5)
    assert sweep["drift_pct"] == pytest.approx(max(abs(v) for v in values), abs=1e-3)
    assert sweep["drift_low_pct"] == pytest.approx(min(values), abs=1e-3)
    assert sweep["drift_high_pct"] >= max(values) - 1e-3
    assert sweep["drift_pct"] > 0.01


def test_line_change_against_single_points_on_the_kit(tmp_path):
    # At -20 C, where the line term is largest
    header = source_on_kit(tmp_path, -20)
    sweep = run_source_bench("line", header, tmp_path)
    points = {vdd: run_source_bench("op", header, tmp_path, vdd=vdd)["det_ua"] for vdd in (1.08, 1.2, 1.32)}
    values = changes(points, 1.2)
    print(f"line deck at -20 C: {sweep}; op at 1.08 and 1.32 V against 1.2 V: {values}")
    values += [0.0]
    assert sweep["tap_ua"] == pytest.approx(points[1.2], rel=1e-5)
    # Each operating point stops within the solver's tolerance of the swept one
    assert sweep["change_pct"] == pytest.approx(max(abs(v) for v in values), abs=1e-3)
    assert sweep["change_high_pct"] == pytest.approx(max(values), abs=1e-3)
    assert sweep["change_low_pct"] == pytest.approx(min(values), abs=1e-3)
    assert sweep["change_pct"] > 0.01


def test_supply_against_its_branch_currents_on_the_kit(tmp_path):
    # Every current from the rail enters a PMOS source: the core, OTA2's tail and second-stage load, the fan-out's
    # master and taps, and the trim inverters. Gate and well leakage are left out, so the sums may fall short by
    # a few nA, and a branch left out of either sum would show.
    from test_reference_core_benches import rail_devices

    header = source_on_kit(tmp_path)
    devices = rail_devices((tmp_path / "bias_source.spice").read_text(), top="bias_source")
    reads = "".join(
        f"  let branch{k}_ua = @{device}[ids] * 1e6\n  print branch{k}_ua\n" for k, (device, _) in enumerate(devices)
    )
    edit = ("  print reference_ua drawn_ua taps_ua\n", "  print reference_ua drawn_ua taps_ua\n" + reads)
    figures = run_source_bench("supply", header, tmp_path, edits=[edit])
    branches = [figures[f"branch{k}_ua"] for k in range(len(devices))]
    taps = {"DET", "REP", "TAP1", "TAP2", "TAP3"}
    tapped = sum(amps for amps, (_, drain) in zip(branches, devices) if drain in taps)
    inner = sum(amps for amps, (_, drain) in zip(branches, devices) if drain not in taps)
    print(f"supply deck: {figures['reference_ua']:.4f} uA; {len(devices)} rail branches: {inner:.4f} uA inside, {tapped:.4f} uA into the taps")
    assert min(branches) > -1e-6
    assert {drain for _, drain in devices} >= taps
    assert figures["reference_ua"] == pytest.approx(inner, rel=0.002)
    assert figures["taps_ua"] == pytest.approx(tapped, rel=0.002)

    det_ua = run_source_bench("op", header, tmp_path)["det_ua"]
    assert sum(amps for amps, (_, drain) in zip(branches, devices) if drain == "DET") == pytest.approx(det_ua, rel=1e-4)
