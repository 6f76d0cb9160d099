import csv
import math
from dataclasses import replace

import pytest

from farbias import sizing
from farbias.cells import TRIM_LADDERS
from farbias.sizing import SizingError, Targets

DETECTOR = Targets(range_pct=25.5, step_pct=1.8)


@pytest.fixture(scope="module")
def table():
    return sizing.read_table()


def test_detector_ladder_by_hand():
    # Base 40, five bits, every path 2 % of its segment: R(16) = 56.3 u, R(0) = 40.62 u, R(31) = 71 u
    figures = sizing.ideal_figures(40, 5, 0.02)
    assert figures.range_down_pct == pytest.approx(15.68 / 56.3 * 100, rel=1e-9)
    assert figures.range_up_pct == pytest.approx(14.7 / 56.3 * 100, rel=1e-9)
    assert figures.step_max_pct == pytest.approx(0.98 / 56.3 * 100, rel=1e-9)
    assert figures.step_min_pct == pytest.approx(0.98 / 56.3 * 100, rel=1e-9)
    assert figures.x == pytest.approx((0.02,) * 5, rel=1e-9)
    assert not figures.misses(DETECTOR)


def test_five_percent_path_is_refused():
    figures = sizing.ideal_figures(40, 5, 0.05)
    # R(16) = 56.75 u and R(31) = 71 u
    assert figures.range_up_pct == pytest.approx(14.25 / 56.75 * 100, rel=1e-9)
    misses = " ".join(figures.misses(DETECTOR))
    assert "range up 25.11 % is under 25.5 %" in misses
    assert "over 2 %" in misses


def test_first_plan_base_falls_under_the_row():
    # A base of 41 units with 5 % paths leaves under 25 % of range up
    assert sizing.ideal_figures(41, 5, 0.05).range_up_pct < 25.0


@pytest.mark.parametrize(
    "field,offset",
    [("range_pct", +0.01), ("range_pct", -0.01), ("step_pct", -0.001), ("step_pct", +0.001), ("x_max", -0.0001), ("x_max", +0.0001)],
)
def test_each_target_just_past_and_inside(field, offset):
    figures = sizing.ideal_figures(40, 5, 0.02)
    at = {"range_pct": figures.range_up_pct, "step_pct": figures.step_max_pct, "x_max": 0.02}[field]
    targets = replace(DETECTOR, **{field: at + offset})
    refused = bool(figures.misses(targets))
    past = offset > 0 if field == "range_pct" else offset < 0
    assert refused == past


def test_range_down_alone_can_miss():
    figures = sizing.ideal_figures(40, 5, 0.02)
    targets = Targets(range_pct=figures.range_down_pct + 0.01, step_pct=2.0)
    misses = figures.misses(targets)
    assert any("range down" in text for text in misses)


@pytest.mark.parametrize("early", [True, False], ids=["early", "late"])
def test_largest_and_smallest_step_anywhere(early):
    values = [40.0 + code for code in range(32)]
    big, small = (3, 20) if early else (20, 3)
    for code in range(big + 1, 32):
        values[code] += 0.3
    for code in range(small + 1, 32):
        values[code] -= 0.5
    figures = sizing.figures_from(values, 40, 5)
    assert figures.step_max_pct == pytest.approx(1.3 / values[16] * 100)
    assert figures.step_min_pct == pytest.approx(0.5 / values[16] * 100)


@pytest.mark.parametrize("bit", [0, 4], ids=["lsb", "msb"])
def test_largest_path_at_either_end(bit):
    x = [0.01] * 5
    x[bit] = 0.03
    values = [40 + sum(2**k if code >> k & 1 else 2**k * x[k] for k in range(5)) for code in range(32)]
    figures = sizing.figures_from(values, 40, 5)
    assert figures.x_max == pytest.approx(0.03, rel=1e-9)
    assert figures.x.index(figures.x_max) == bit


def test_shorted_segment_of_four_steps_back():
    values = [40 + sum(2**k for k in range(5) if code >> k & 1 and k != 2) for code in range(32)]
    figures = sizing.figures_from(values, 40, 5)
    assert figures.step_min_pct == pytest.approx(-3 / values[16] * 100)
    assert "smallest step" in " ".join(figures.misses(DETECTOR))


def test_wrong_number_of_codes_fails():
    with pytest.raises(SizingError, match="31 resistances for 5 bits"):
        sizing.figures_from([1.0] * 31, 40, 5)


def test_unit_from_sheet_and_heads():
    # A single unit of the kit's rppd reads 900.8 ohm in ngspice at res_typ
    assert sizing.unit_ohm(2.0, 6.7) == pytest.approx(260 * 6.7 / 2.012 + 35, rel=1e-12)
    assert sizing.unit_ohm(2.0, 6.7) == pytest.approx(900.8, abs=0.1)
    with pytest.raises(SizingError, match="unknown rppd corner 'nokit'"):
        sizing.unit_ohm(2.0, 6.7, "nokit")


def test_missing_table_fails(tmp_path):
    with pytest.raises(SizingError, match="no switch table"):
        sizing.read_table(tmp_path / "none.csv")


@pytest.mark.parametrize("row", ["tt,1.2,0,one,700", "tt,1.2,0,1.0,-5", "tt,1.2,0,1.0"], ids=["text", "negative", "short"])
def test_garbled_table_fails(tmp_path, row):
    path = tmp_path / "table.csv"
    path.write_text("process,vg,vs,wf_um,rho_ohm_um\n" + row + "\n")
    with pytest.raises(SizingError):
        sizing.read_table(path)


def test_width_outside_the_table_fails(table):
    with pytest.raises(SizingError, match="outside the switch table"):
        sizing.rho(table, "tt", 1.2, 12.0, 0.0)
    with pytest.raises(SizingError, match="has no nokit"):
        sizing.rho(table, "nokit", 1.2, 1.0, 0.0)


def test_table_matches_a_fresh_run(tmp_path):
    fresh = sizing.simulate("tt", (0.5, 4.0), tmp_path)
    with open(sizing.TABLE) as stream:
        committed = {
            (row["process"], float(row["vg"]), float(row["vs"]), float(row["wf_um"])): float(row["rho_ohm_um"])
            for row in csv.DictReader(line for line in stream if not line.startswith("#"))
        }
    for process, vg, vs, width, value in fresh:
        assert committed[(process, vg, vs, width)] == pytest.approx(value, rel=1e-5)


def test_interpolation_against_a_second_simulation(table, tmp_path):
    # A finger width and a source voltage that the table does not hold
    width, vs = 7.4, 0.05
    rows = sizing.simulate("sf", (width,), tmp_path, sources=(vs,))
    simulated = next(row[4] for row in rows if row[1] == 1.08)
    assert sizing.rho(table, "sf", 1.08, width, vs) == pytest.approx(simulated, rel=0.01)


@pytest.mark.parametrize("params,targets", TRIM_LADDERS, ids=[p.name for p, _ in TRIM_LADDERS])
def test_sized_ladders_hold_their_targets(table, params, targets):
    found = sizing.check(table, params, targets)
    for (process, res, vg), figures in found.items():
        assert figures.x_max <= sizing.X_CEILING + 1e-9
        for bit in range(1, params.bits):
            assert sizing._carry_excess(table, params, bit, process, res, vg) <= sizing.CARRY_MARGIN + 1e-12
    for condition in sizing.SIZING_CONDITIONS:
        assert sizing._worst_x(table, params, 0, *condition) <= sizing.X_DESIGN + 1e-9


def test_narrow_switches_are_refused(table):
    params, _ = TRIM_LADDERS[0]
    narrow = replace(params, switch_finger_um=(2.0, 1.0, 0.5, 0.3, 0.3))
    with pytest.raises(SizingError, match="shorting path of bit"):
        sizing.check(table, narrow, DETECTOR)


def test_switch_resistance_by_hand(table):
    # The LSB switch alone at tt, 1.2 V: rho at its finger width over eight fingers
    params, _ = TRIM_LADDERS[0]
    width = params.switch_finger_um[0]
    value = sizing.switch_ohm(table, params, 0, "tt", 1.2, 0.0)
    assert value == pytest.approx(sizing.rho(table, "tt", 1.2, width, 0.0) / (8 * width), rel=1e-12)
    assert 5 < value < 20
    assert math.isfinite(value)


def test_schematic_bench_against_the_sizing_code(table, tmp_path):
    # The bench on the schematic has no wiring, so the sizing code runs without its allowance
    from bench_running import run_bench

    from farbias.build import schematic
    from farbias.cells import by_name
    from farbias.circuits.primitives import write

    params = by_name("trim_ladder_5b")
    netlist = tmp_path / "trim_ladder_5b.spice"
    write(schematic(params), netlist)
    root = sizing.kit_root() / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted((root / "osdi").glob("*.osdi"))))
    header = "\n".join([
        f".lib {root / 'models' / 'cornerMOSlv.lib'} mos_tt",
        f".lib {root / 'models' / 'cornerRES.lib'} res_typ",
        ".temp 27",
        f".include {netlist}",
    ])
    figures = run_bench("trim5", header, tmp_path)
    hand = sizing.evaluate(table, params, "tt", "typ", 1.2, wiring=0.0)

    assert figures["unit_ohm"] == pytest.approx(hand.unit_ohm, rel=1e-3)
    assert figures["mid_kohm"] == pytest.approx(hand.resistance[16] / 1e3, rel=1e-3)
    for bit in range(5):
        assert figures[f"x{bit}_pct"] == pytest.approx(hand.x[bit] * 100, rel=0.03), bit
    assert figures["step_max_pct"] == pytest.approx(hand.step_max_pct, rel=2e-3)
    assert figures["range_up_pct"] == pytest.approx(hand.range_up_pct, rel=2e-3)


@pytest.mark.parametrize("step,refused", [(0.0, True), (1e-6, False)], ids=["zero", "just_above"])
def test_smallest_step_must_be_above_zero(step, refused):
    values = [40.0 + code for code in range(32)]
    for code in range(8, 32):
        values[code] -= 1 - step
    figures = sizing.figures_from(values, 40, 5)
    assert figures.step_min_pct == pytest.approx(step / values[16] * 100, abs=1e-12)
    assert any("smallest step" in text for text in figures.misses(Targets(range_pct=0, step_pct=100, x_max=1))) == refused
