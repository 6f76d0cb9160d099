import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from farbias.blocks import Mos
from farbias.cells import BIAS_SOURCE, REFERENCE_CORE, by_name
from farbias.sizing import SizingError, bias_source, devices, reference_core, tables
from farbias.sizing.bias_source import LIMITS

ROOT = Path(__file__).parent.parent

# The prototype's hand decks: a 1/4 um load, a 12/4 um second stage, a 10/8 um Miller capacitor and 6 units of Rz
PROTOTYPE = replace(
    BIAS_SOURCE,
    v_to_i=replace(
        BIAS_SOURCE.v_to_i, load=Mos("nmos", 1.0, 4.0, 1), second=Mos("nmos", 12.0, 4.0, 2),
        capacitor=Mos("nmos", 10.0, 8.0, 1), zero_units=6,
    ),
    tap1_factor=1.0097,
)


@pytest.fixture(scope="module")
def device_tables():
    return tables.read_tables()


@pytest.fixture(scope="module")
def switch_table():
    return devices.read_table()


@pytest.fixture(scope="module")
def figures(device_tables, switch_table):
    return bias_source.evaluate(device_tables, switch_table, BIAS_SOURCE)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The bias source's schematic, written once for the decks below."""
    from farbias.build import schematic
    from farbias.circuits.primitives import write

    path = tmp_path_factory.mktemp("netlist") / "bias_source.spice"
    write(schematic(BIAS_SOURCE), path)
    return path


def _size(device_tables, switch_table, limits=LIMITS):
    return bias_source.size(
        device_tables, switch_table, REFERENCE_CORE, by_name("trim_ladder_5b"), by_name("pair_ota2_pmos"),
        BIAS_SOURCE.inverter_p, BIAS_SOURCE.inverter_n, limits=limits,
    )


# A set worked by hand


def test_out_resistor_by_hand(device_tables, figures):
    # I_T at tt into R_T(16) is the core's 5.4103 uA at its 50 kohm load, a little less at the ladder's 50.6 kohm
    core = reference_core.evaluate(device_tables, REFERENCE_CORE).at("tt")
    assert figures.it_a == pytest.approx(core.it_a, rel=1e-4)

    # Ladder unit 260 ohm/sq over 6.7 um by 2.012 um and two 35 ohm um heads over 2 um: 900.805 ohm. Code 16
    # keeps 40 + 16 units and shorts segments 0 to 3 through 11.21, 22.47, 44.69 and 87.61 ohm (switch and
    # 1 ohm of wiring), so R_T(16) = 56 units + 11.077 + 22.198 + 44.141 + 86.559 ohm = 50609.06 ohm.
    unit = 260 * 6.7 / 2.012 + 2 * 35 / 2
    shorted = [2**k * unit * path / (2**k * unit + path) for k, path in enumerate((11.2146, 22.4747, 44.6884, 87.6115))]
    r_t = 56 * unit + sum(shorted)
    assert unit == pytest.approx(900.805, abs=1e-3)
    assert r_t == pytest.approx(50609.06, abs=0.05)
    assert figures.unit_ohm == pytest.approx(unit, rel=1e-9)
    assert figures.ladder_ohm == pytest.approx(r_t, rel=1e-6)

    # I_M = I_T R_T / R_out with R_out = 35 units in 2 strings: 5.40997 uA * 50609.06 / 15764.09 ohm = 17.368 uA,
    # 0.75 % under 17.5 uA, inside half a step at code 16 (0.5 * 900.805 / 50609.06 = 0.890 %). 17 units take
    # +2.17 % and 18 units -3.51 %, and no count under 70 units in 1 to 4 strings comes nearer.
    it = 5.40997e-6
    assert figures.it_a == pytest.approx(it, rel=2e-6)
    master = it * r_t / (17.5 * unit)
    assert master == pytest.approx(17.368e-6, rel=1e-4)
    assert figures.master_a == pytest.approx(master, rel=1e-5)
    assert figures.master_off == pytest.approx(-0.00753, abs=2e-5)
    assert figures.master_tolerance / 2 == pytest.approx(0.00890, abs=1e-5)
    assert figures.out_units_ideal == pytest.approx(it * r_t / 17.5e-6 / unit, rel=1e-6)
    assert (BIAS_SOURCE.v_to_i.out_units, BIAS_SOURCE.v_to_i.out_strings) == (35, 2)
    for units in (17, 18):
        assert abs(it * r_t / (units * unit) / 17.5e-6 - 1) > 0.0089


def test_fanout_unit_by_hand(device_tables, switch_table):
    # ss_wcs, -20 C, 1.08 V, code 31: I_M 20.099 uA in a 40/2 um unit, 0.5025 uA/um. The bias table at 0.4375 and
    # 0.7 uA/um gives VSG 0.541434 and 0.580791 V, vdss 0.14566 and 0.168277 V; a share of ln(0.5025/0.4375) /
    # ln(1.6) = 0.2947 of the way gives VSG 0.55303 V and vdss 0.15233 V. A stage tap at 0.85 V keeps
    # 1.08 - 0.85 - 0.15233 = 77.7 mV, and M_n, its drain on GL = 1.08 - 0.55303 V and its source at
    # V_T = 0.34526 V, 0.18171 V less its vdss of 0.11479 V: 66.9 mV.
    point = bias_source.operating(device_tables, switch_table, BIAS_SOURCE, "ss_wcs", -20.0, 1.08, 31)
    assert point.master_a == pytest.approx(20.099e-6, rel=1e-4)
    assert point.vt == pytest.approx(0.34526, abs=2e-5)
    share = math.log(point.master_a / 40 / 0.4375e-6) / math.log(0.7 / 0.4375)
    vsg = 0.541434 + share * (0.580791 - 0.541434)
    vdsat = 0.14566 + share * (0.168277 - 0.14566)
    assert (share, vsg, vdsat) == (pytest.approx(0.2947, abs=2e-4), pytest.approx(0.55303, abs=2e-5), pytest.approx(0.15233, abs=2e-5))
    assert point.vsg_unit == pytest.approx(vsg, abs=1e-9)
    assert point.margins["stage taps"] == pytest.approx(1.08 - 0.85 - vdsat, abs=1e-9)
    follower = tables.mos_bias(device_tables, ("nmos", 1.0, 10.0), "ss", -20.0, point.master_a / 20, vsb=point.vt, vds=1.08 - vsg - point.vt)
    assert follower[1] == pytest.approx(0.11479, abs=2e-5)
    assert point.margins["M_n"] == pytest.approx(1.08 - vsg - point.vt - follower[1], abs=1e-9)
    assert point.margins["M_n"] == pytest.approx(0.0669, abs=1e-4)


def test_fanout_is_the_fewest_fingers_over_the_margin(device_tables, switch_table):
    # M_n binds: 0.1 mV with 20/2 um units and 66.9 mV with 40/2 um at ss_wcs, -20 C, 1.08 V, code 31
    trials = [replace(BIAS_SOURCE, fanout=bias_source.fanout_mirror(fingers)) for fingers in (2, 4)]
    found = [bias_source.fanout_margin(device_tables, switch_table, trial) for trial in trials]
    assert [round(value * 1000, 1) for value, _ in found] == [0.1, 66.9]
    assert all(where == ("M_n", "ss_wcs -20 C 1.08 V code 31") for _, where in found)
    assert (BIAS_SOURCE.fanout.w_um, BIAS_SOURCE.fanout.l_um, BIAS_SOURCE.fanout.fingers) == (40.0, 2.0, 4)


@pytest.mark.parametrize("offset,fingers", [(-1e-6, 4), (1e-6, 6)], ids=["inside", "past"])
def test_fanout_choice_just_past_and_inside(device_tables, switch_table, offset, fingers):
    value, _ = bias_source.fanout_margin(device_tables, switch_table, BIAS_SOURCE)
    chosen = bias_source.choose_fanout(device_tables, switch_table, BIAS_SOURCE, replace(LIMITS, margin_v=value + offset))
    assert chosen.fanout.fingers == fingers


def test_no_fanout_is_refused(device_tables, switch_table):
    with pytest.raises(SizingError, match=r"no fan-out unit keeps 200 mV over vdsat: 2 fingers: M_n 0.1 mV over vdsat at ss_wcs -20 C"):
        bias_source.choose_fanout(device_tables, switch_table, BIAS_SOURCE, replace(LIMITS, margin_v=0.2))


def test_tap_factor_by_hand(figures):
    # The line table holds the 40/2 um unit at 0.4375 uA/um (17.5 uA) and 0.35 V at 0.990307 of its diode at
    # tt, 27 C, so c = 1 / 0.990307 = 1.009788
    assert figures.tap_factor == pytest.approx(1 / 0.990307, rel=1e-7)
    assert BIAS_SOURCE.tap1_factor == 1.00979


def _unit_deck(folder, process):
    """c of one 40/2 um unit from ngspice: a diode at 17.5 uA and its copy with the drain at 0.85 V, 1.2 V, 27 C."""
    from bench_running import kit_models, run_ngspice

    fanout = BIAS_SOURCE.fanout
    size = f"w={fanout.w_um:g}u l={fanout.l_um:g}u ng={fanout.fingers}"
    lines = [
        "* one fan-out unit at 0.35 V against its diode", *kit_models(folder, process),
        "Vdd vdd 0 1.2", "Id g 0 17.5u", f"Xd g g vdd vdd sg13_lv_pmos {size}",
        "Vtap tap 0 0.85", f"Xc tap g vdd vdd sg13_lv_pmos {size}",
        ".control", "op", 'echo "unit $&i(vtap)"', ".endc", ".end", "",
    ]
    path = Path(folder) / f"unit_{process}.sp"
    path.write_text("\n".join(lines))
    found = re.findall(r"^unit (\S+)$", run_ngspice(path), re.MULTILINE)
    assert len(found) == 1
    return 17.5e-6 / float(found[0])


def test_tap_factor_and_its_spread_against_ngspice(tmp_path, figures):
    # At commit c3edad5 ngspice gave c = 1.009751 at tt, 1.012515 at ss and 1.006493 at ff: the corners spread c
    # by 0.6 %, because the detector tap sits at the corner's VSG (0.43 to 0.53 V) against TAP1's fixed 0.35 V
    for corner, process in (("tt", "tt"), ("ss_wcs", "ss"), ("ff_bcs", "ff")):
        simulated = _unit_deck(tmp_path, process)
        print(f"c at {corner}: {figures.tap_factors[corner]:.6f} from the table, {simulated:.6f} in ngspice")
        assert figures.tap_factors[corner] == pytest.approx(simulated, rel=5e-4)
    spread = max(figures.tap_factors.values()) / min(figures.tap_factors.values()) - 1
    assert spread == pytest.approx(0.0059, abs=0.0002)


# The set in the cell list


def test_cell_list_holds_the_sized_set(device_tables, switch_table, figures):
    assert _size(device_tables, switch_table) == BIAS_SOURCE
    assert not figures.misses()
    stage = BIAS_SOURCE.v_to_i
    assert (stage.tail.w_um, stage.tail.l_um, stage.tail.fingers) == (10.0, 4.0, 1)
    assert (stage.second_load.w_um, stage.second_load.l_um, stage.second_load.fingers) == (60.0, 4.0, 6)
    assert (stage.load.w_um, stage.load.l_um, stage.second.w_um, stage.second.l_um, stage.second.fingers) == (1.0, 5.0, 12.0, 5.0, 2)
    assert (stage.capacitor.w_um, stage.capacitor.l_um, stage.capacitor.fingers, stage.zero_units) == (40.0, 25.0, 4, 13)
    assert (stage.follower.w_um, stage.follower.l_um, stage.follower.fingers) == (20.0, 1.0, 2)


def test_ota2_currents_are_ratios_of_the_core(figures):
    # The tail is one 10 um finger against the core mirror's six in its unit, the second-stage load six: I_T / 6
    # and I_T, each moved a little by its drain. The second stage is twelve times the load, the ratio of
    # I_T to half of I_T / 6, so that N1 sits within 30 mV of DN at tt.
    point = figures.points[("tt", 27.0, 1.08, 16)]
    assert point.tail_a == pytest.approx(point.it_a / 6, rel=0.02)
    assert point.second_a == pytest.approx(point.it_a, rel=0.02)
    stage = BIAS_SOURCE.v_to_i
    assert (stage.second.w_um / stage.second.l_um) / (stage.load.w_um / stage.load.l_um) == pytest.approx(12.0)
    assert abs(point.n1 - point.dn) < 0.03


def test_prototype_set_is_refused_for_its_load(device_tables, switch_table):
    # The prototype's 1/4 um load holds 53.7 mV at code 0, ff_bcs, 85 C but only 49.1 mV at code 31, where AMP
    # sits 0.2 V higher and the second stage needs 5 mV less VGS. At commit c3edad5 _operating_deck on this set's
    # schematic gave 53.1 and 47.8 mV.
    # Its 10/8 um capacitor also fails at code 0 (the fresh review of the bias source read 2.6 deg there in ngspice
    # at ss_wcs, -20 C, 1.32 V on the prototype's decks)
    found = bias_source.evaluate(device_tables, switch_table, PROTOTYPE)
    assert found.misses() == [
        "OTA2 load on N1 is 49.1 mV over vdsat at ff_bcs 85 C 1.08 V code 31, under 50 mV",
        "OTA2's phase margin is -0.2 deg at ss_wcs -20 C 1.32 V code 0, under 60 deg",
    ]
    assert found.points[("ff_bcs", 85.0, 1.08, 0)].margins["OTA2 load on N1"] == pytest.approx(0.0537, abs=1e-4)
    with pytest.raises(SizingError, match="bias_source: OTA2 load on N1 is 49.1 mV"):
        bias_source.check(device_tables, switch_table, PROTOTYPE)


@pytest.mark.parametrize("offset,l_um", [(-1e-6, 4.0), (1e-6, 5.0)], ids=["inside", "past"])
def test_load_is_the_first_over_the_margin(device_tables, switch_table, offset, l_um):
    # The first stage's least margin is 49.1 mV with the 1/4 um load and 56.4 mV with 1/5 um, each on N1
    margins = [
        bias_source.first_stage_margin(device_tables, switch_table, bias_source.with_load(BIAS_SOURCE, load))
        for load in bias_source.LOADS
    ]
    assert [round(value * 1000, 1) for value, _ in margins] == [49.1, 56.4]
    limits = replace(LIMITS, margin_v=margins[0][0] + offset)
    assert bias_source.choose_load(device_tables, switch_table, BIAS_SOURCE, limits).v_to_i.load.l_um == l_um


def test_no_load_is_refused(device_tables, switch_table):
    with pytest.raises(SizingError, match=r"no OTA2 load keeps its first stage 57 mV over vdsat: 1/4 um: OTA2 load on N1 49.1 mV"):
        bias_source.choose_load(device_tables, switch_table, BIAS_SOURCE, replace(LIMITS, margin_v=0.057))


@pytest.mark.parametrize("offset,l_um", [(-1e-6, 25.0), (1e-6, 30.0)], ids=["inside", "past"])
def test_capacitor_is_the_shortest_over_the_margin(device_tables, switch_table, offset, l_um):
    value, label = bias_source.worst_phase_margin(
        bias_source.loop_signals(device_tables, switch_table, BIAS_SOURCE), BIAS_SOURCE.v_to_i.capacitor, BIAS_SOURCE.v_to_i.zero_units
    )
    assert (round(value, 1), label) == (73.7, "ss_wcs -20 C 1.32 V code 0")
    limits = replace(LIMITS, phase_margin_deg=value - bias_source.DESIGN_MARGIN_DEG + offset)
    chosen = bias_source.choose_compensation(device_tables, switch_table, BIAS_SOURCE, limits)
    assert chosen.v_to_i.capacitor.l_um == l_um


def test_zero_resistor_is_nearest_one_over_gm2(device_tables, switch_table):
    # gm2 at tt is 87.5 uS: 1/gm2 = 11.42 kohm, 12.68 units of 900.8 ohm
    point = bias_source.operating(device_tables, switch_table, BIAS_SOURCE, "tt", 27.0, 1.2, 16)
    found = bias_source.signals(device_tables, BIAS_SOURCE, point)
    assert found.gm2 == pytest.approx(87.5e-6, rel=2e-3)
    assert 1 / found.gm2 / found.unit_ohm == pytest.approx(12.68, abs=0.01)
    assert bias_source.zero_units(device_tables, switch_table, BIAS_SOURCE) == 13


def test_no_capacitor_is_refused(device_tables, switch_table):
    with pytest.raises(SizingError, match=r"no Miller capacitor with 13 units of Rz gives 90 deg: 40/10 um: 34.5 deg at ss_wcs -20 C 1.32 V code 0; 40/15 um: 56.7"):
        bias_source.choose_compensation(device_tables, switch_table, BIAS_SOURCE, replace(LIMITS, phase_margin_deg=80.0))


@pytest.mark.parametrize("offset,chosen", [(-1e-6, (35, 2)), (1e-6, (52, 3))], ids=["inside", "past"])
def test_out_resistor_just_past_and_inside(device_tables, switch_table, figures, offset, chosen):
    # Just under 35 x 2's 0.753 % the fewest units are 52 in 3 strings (+0.20 %, 156 units)
    steps = abs(figures.master_off) / figures.master_tolerance
    limits = replace(LIMITS, master_steps=steps - offset)
    assert bias_source.out_resistor(device_tables, switch_table, BIAS_SOURCE, limits) == chosen


@pytest.mark.parametrize("strings", [(1, 2, 3), (3, 2, 1)], ids=["rising", "falling"])
def test_out_resistor_takes_the_fewest_units_in_either_order(device_tables, switch_table, figures, strings):
    # Within 3 % both 17 units (+2.17 %) and 35 x 2 (-0.75 %) fit, and 17 is the fewer whatever the order tried
    limits = replace(LIMITS, master_steps=0.03 / figures.master_tolerance)
    assert bias_source.out_resistor(device_tables, switch_table, BIAS_SOURCE, limits, strings) == (17, 1)


def test_no_out_resistor_is_refused(device_tables, switch_table):
    with pytest.raises(SizingError, match=r"no R_out of up to 200 units in 1 strings gives 17.5 uA within 0.00 % \(ideal 17.368 units\)"):
        bias_source.out_resistor(device_tables, switch_table, BIAS_SOURCE, replace(LIMITS, master_steps=1e-6), strings=(1,))


# Each limit just past and just inside

# figure, and whether it must stay above its limit (else under it)
LIMIT_FIGURES = {
    "margin_v": (lambda f: min(v for v, _ in f.margins.values()), True),
    "phase_margin_deg": (lambda f: f.phase_margin[0], True),
    "line_pct": (lambda f: max(abs(v) for v, _ in f.line_pct.values()), False),
    "master_steps": (lambda f: abs(f.master_off) / f.master_tolerance, False),
}
WORDS = {
    "margin_v": "M_n is 53.9 mV over vdsat at ss_wcs 85 C 1.08 V code 31",
    "phase_margin_deg": "OTA2's phase margin is 73.7 deg at ss_wcs -20 C 1.32 V code 0",
    "line_pct": "line term +0.478 % at ss_wcs -20 C 1.08 V",
    "master_steps": "I_M 17.368 uA at tt is -0.75 % off 17.5 uA",
}


@pytest.mark.parametrize("offset", [-1e-6, 1e-6], ids=["under", "over"])
@pytest.mark.parametrize("field", list(LIMIT_FIGURES))
def test_each_limit_just_past_and_inside(figures, field, offset):
    value, floor = LIMIT_FIGURES[field]
    misses = figures.misses(replace(LIMITS, **{field: value(figures) + offset}))
    refused = offset > 0 if floor else offset < 0
    assert len(misses) == int(refused), misses
    if refused:
        assert WORDS[field] in misses[0]


def test_the_ends_where_the_brief_puts_them(figures):
    # The pair's tightest at code 0, 85 C on a fast PMOS corner, the load's at 85 C on ff, M_n's at code 31 on ss
    assert figures.margins["OTA2 pair, DN side"][1] == "sf_bcs 85 C 1.08 V code 0"
    assert figures.margins["OTA2 load on N1"][1].startswith("ff_bcs 85 C 1.08 V")
    assert figures.margins["M_n"][1] == "ss_wcs 85 C 1.08 V code 31"
    cold = [p for key, p in figures.points.items() if key[1] == -20.0]
    assert bias_source.worst_margins(cold, ["M_n"])["M_n"] == (pytest.approx(0.0669, abs=1e-4), "ss_wcs -20 C 1.08 V code 31")


def test_fanout_taps_are_held_at_minus_20_only(figures):
    # At 85 C a stage tap at 0.23 V keeps only 27.5 mV, reported and not held
    assert figures.margins["stage taps"] == (pytest.approx(0.0699, abs=1e-4), "sf_bcs -20 C 1.08 V code 31")
    assert figures.fanout_warm["stage taps"] == (pytest.approx(0.0275, abs=1e-4), "sf_bcs 85 C 1.08 V code 31")


def test_set_with_a_narrow_fanout_is_refused(device_tables, switch_table):
    # 20/2 um units: M_n's drain runs out at 85 C, and a stage tap keeps 27.8 mV at -20 C
    narrow = replace(BIAS_SOURCE, fanout=bias_source.fanout_mirror(2))
    with pytest.raises(SizingError) as error:
        bias_source.check(device_tables, switch_table, narrow)
    assert "M_n is -29.8 mV over vdsat at ss_wcs 85 C 1.08 V code 31, under 50 mV" in str(error.value)
    assert "stage taps is 27.8 mV over vdsat at sf_bcs -20 C 1.08 V code 31, under 50 mV" in str(error.value)


def test_set_with_a_short_capacitor_is_refused(device_tables, switch_table):
    short = replace(BIAS_SOURCE, v_to_i=replace(BIAS_SOURCE.v_to_i, capacitor=Mos("nmos", 40.0, 15.0, 4)))
    with pytest.raises(SizingError, match=r"OTA2's phase margin is 56.7 deg at ss_wcs -20 C 1.32 V code 0, under 60 deg"):
        bias_source.check(device_tables, switch_table, short)


def test_set_over_the_line_budget_is_refused(device_tables, switch_table):
    with pytest.raises(SizingError, match=r"line term \+0.478 % at ss_wcs -20 C 1.08 V, over 0.4 %"):
        bias_source.check(device_tables, switch_table, BIAS_SOURCE, replace(LIMITS, line_pct=0.4))


def test_out_resistor_of_another_unit_is_refused(device_tables, switch_table):
    other = replace(BIAS_SOURCE, v_to_i=replace(BIAS_SOURCE.v_to_i, unit_l_um=6.0))
    with pytest.raises(SizingError, match="R_out's unit 2 by 6 um is not the ladder's"):
        bias_source.evaluate(device_tables, switch_table, other)


def test_unknown_corner_is_refused(device_tables, switch_table):
    with pytest.raises(SizingError, match="unknown corner"):
        bias_source.operating(device_tables, switch_table, BIAS_SOURCE, "typical", 27.0, 1.2, 16)


def test_op_bench_loads_match_the_sizing_code():
    # The X level is one VSG of the fan-out's own unit at MASTER_A, and TAP1 sits on the meter voltage that c assumes
    deck = (ROOT / "benches" / "bias_source" / "op.sp").read_text()
    fanout = BIAS_SOURCE.fanout
    assert f"Ix xref 0 {bias_source.MASTER_A * 1e6:g}u" in deck
    assert f"XMx xref xref vdd vdd sg13_lv_pmos w={fanout.w_um:g}u l={fanout.l_um:g}u ng={fanout.fingers}" in deck
    assert f"Vtap1 tap1 0 {bias_source.METER_V:g}" in deck


# Phase margin by hand


def _signals(**values):
    base = dict(
        label="made", gm1=10e-6, gm2=100e-6, gm_load=1.0, gm_n=1.0, gmb_n=0.0, follower_gain=1.0, out_ohm=1e3,
        unit_ohm=1e3, cox=1e-14, capacitor_share=1.0, capacitor_vgs=0.5, capacitances={(10.0, 10.0): 1e-12}, bulk_capacitances={(10.0, 10.0): 0.0},
        n1_farad=1e-18, amp_farad=1e-18, dn_farad=1e-18, fb_farad=1e-18,
    )
    base.update(values)
    return bias_source.Signals(**base)


def test_phase_margin_of_one_pole():
    # Cc = 1e-14 F/um2 * 100 um2 = 1 pF, Rz = 10 kohm = 1/gm2 and every other pole far out: 90 deg at gm1/Cc
    found = bias_source.phase_margin(_signals(), Mos("nmos", 10.0, 10.0, 1), 10)
    assert found.capacitor_farad * 1e12 == pytest.approx(1.0)
    assert found.degrees == pytest.approx(90.0, abs=0.01)
    assert found.crossover_hz == pytest.approx(10e-6 / 1e-12 / 2 / math.pi, rel=1e-4)


def test_phase_margin_of_two_poles():
    # 1 pF on AMP and next to none on N1 put the second pole at gm2 / 1 pF, with gm2 = 10 uS at the unity-gain
    # frequency gm1 / Cc = 1e7 rad/s, and Rz = 1/gm2 = 100 kohm. The loop then crosses where
    # x^2 (1 + x^2) = 1, x = sqrt((sqrt(5) - 1) / 2) = 0.786 of it, with 90 - atan(0.786) = 51.83 deg.
    found = bias_source.phase_margin(_signals(gm2=10e-6, amp_farad=1e-12, unit_ohm=1e5), Mos("nmos", 10.0, 10.0, 1), 1)
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert found.crossover_hz == pytest.approx(x * 1e7 / 2 / math.pi, rel=1e-4)
    assert found.degrees == pytest.approx(51.83, abs=0.01)


def test_phase_margin_without_a_crossing_is_refused():
    with pytest.raises(SizingError, match="does not cross unity"):
        bias_source.phase_margin(_signals(gm2=1e-9, n1_farad=1e-9, amp_farad=1e-9), Mos("nmos", 10.0, 10.0, 1), 10)


def test_hand_phase_margin_beside_the_prototype_probe(device_tables, switch_table):
    # The prototype's Middlebrook probe read 68 to 76 deg over the five corners, -20 and 85 C, 1.08 and 1.32 V at
    # code 16; this estimate gives that set 70.9 to 77.0 deg
    found = bias_source.evaluate(device_tables, switch_table, PROTOTYPE)
    values = [m.degrees for key, m in found.loops.items() if key[1] != 27.0 and key[2] != 1.2 and key[3] == 16]
    assert (round(min(values), 1), round(max(values), 1)) == (70.9, 77.0)


# Worst-picking in both orders


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
def test_worst_margins_in_both_orders(first):
    made = [
        SimpleNamespace(label="x", temp=-20.0, margins={"M_n": 0.07, "stage taps": 0.09, "OTA2 tail": 0.2}),
        SimpleNamespace(label="y", temp=85.0, margins={"M_n": 0.06, "stage taps": 0.03, "OTA2 tail": 0.3}),
        SimpleNamespace(label="z", temp=-20.0, margins={"M_n": 0.08, "stage taps": 0.08, "OTA2 tail": 0.1}),
    ]
    if not first:
        made.reverse()
    found = bias_source.worst_margins(made)
    assert found == {"M_n": (0.06, "y"), "stage taps": (0.08, "z"), "OTA2 tail": (0.1, "z")}
    with pytest.raises(SizingError):
        bias_source.worst_margins([])


@pytest.mark.parametrize("low,high,expected", [(0.99, 1.005, (-1.0, 1.08)), (0.995, 1.02, (2.0, 1.32))], ids=["low", "high"])
def test_line_term_picks_the_larger_end(low, high, expected):
    made = {("tt", 27.0, v): SimpleNamespace(master_a=value, vt=0.27) for v, value in ((1.08, low), (1.2, 1.0), (1.32, high))}
    offsets = {key: 0.0 for key in made}
    value, vdd = bias_source.line_term(made, offsets, "tt", 27.0)
    assert (round(value, 9), vdd) == expected


def test_line_term_takes_the_offset():
    # FB - V_T of -0.27 mV at 1.08 V against none at 1.2 V moves I_M by -0.1 %
    made = {("tt", 27.0, v): SimpleNamespace(master_a=1.0, vt=0.27) for v in (1.08, 1.2, 1.32)}
    offsets = {("tt", 27.0, 1.08): -0.27e-3, ("tt", 27.0, 1.2): 0.0, ("tt", 27.0, 1.32): 0.0}
    assert bias_source.line_term(made, offsets, "tt", 27.0) == (pytest.approx(-0.1), 1.08)


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
def test_worst_phase_margin_in_both_orders(first):
    made = [
        _signals(label="wide"),
        _signals(label="narrow", gm2=30e-6, n1_farad=1e-12, amp_farad=1e-12),
        _signals(label="mid", gm2=300e-6, n1_farad=1e-12, amp_farad=1e-12),
    ]
    if not first:
        made.reverse()
    value, label = bias_source.worst_phase_margin(made, Mos("nmos", 10.0, 10.0, 1), 10)
    assert label == "narrow" and value < 60


# Device tables


def test_capacitor_table_against_ngspice(tmp_path, device_tables):
    # The sized 40/25 um capacitor in four fingers at tt, 27 C with its channel 0.29 V over the bulk and 0.28 V on
    # its gate, from its own rows of the table. The table's 50 mV steps take about 1 % off the steep C-V curve.
    from bench_running import kit_models, run_ngspice

    cap = BIAS_SOURCE.v_to_i.capacitor
    lines = [
        "* capacitor at its bias", *kit_models(tmp_path, "tt"), "Vs s 0 0.29", "Vg g 0 0.57",
        f"Xc s g s 0 sg13_lv_nmos w={cap.w_um:g}u l={cap.l_um:g}u ng={cap.fingers}",
        ".control", "op", 'echo "cap $&@n.xc.nsg13_lv_nmos[cgs] $&@n.xc.nsg13_lv_nmos[cgd]"', ".endc", ".end", "",
    ]
    (tmp_path / "cap.sp").write_text("\n".join(lines))
    found = re.findall(r"^cap (\S+) (\S+)$", run_ngspice(tmp_path / "cap.sp"), re.MULTILINE)
    assert len(found) == 1
    simulated = sum(float(value) for value in found[0])
    hand = tables.gate_capacitance(device_tables, "nmos", cap.w_um, cap.l_um, "tt", 27.0, 0.28, vsb=0.29)
    print(f"capacitor {hand * 1e12:.4f} pF from the table, {simulated * 1e12:.4f} pF in ngspice")
    assert hand * 1e12 == pytest.approx(simulated * 1e12, rel=0.05)


def test_capacitor_table_matches_a_fresh_run(tmp_path, device_tables):
    fresh = tables.simulate("cv", "ss", tmp_path)
    assert len(fresh) == tables.expected_points("cv", "ss")
    for device, w_um, l_um, process, temp, vsb, vgs, cgc, cgb in fresh:
        entry = {point[0]: point[1:] for point in device_tables.cv[(device, w_um, l_um, process, temp, vsb)]}
        assert entry[vgs][0] * 1e15 == pytest.approx(cgc, rel=1e-6)
        assert entry[vgs][1] * 1e15 == pytest.approx(cgb, rel=1e-6, abs=1e-6)


def test_capacitor_lookups_outside_the_table_fail(device_tables):
    with pytest.raises(SizingError, match="capacitor gate voltage at tt 27 C: 1.2 is outside the table"):
        tables.gate_capacitance(device_tables, "nmos", 40.0, 25.0, "tt", 27.0, 1.2)
    with pytest.raises(SizingError, match="capacitor source-bulk voltage at tt 27 C: 0.7 is outside the table"):
        tables.gate_capacitance(device_tables, "nmos", 40.0, 25.0, "tt", 27.0, 0.3, vsb=0.7)
    with pytest.raises(SizingError, match="the cv table has no nmos 10/10 um"):
        tables.gate_capacitance(device_tables, "nmos", 10.0, 10.0, "tt", 27.0, 0.3)
    with pytest.raises(SizingError, match="the cv table has no pmos"):
        tables.gate_capacitance(device_tables, "pmos", 10.0, 10.0, "tt", 27.0, 0.3)


@pytest.mark.parametrize("text", ["many", "-3.5", ""], ids=["text", "negative", "empty"])
def test_garbled_capacitor_table_fails(tmp_path, text):
    for name in tables.FILES.values():
        (tmp_path / name).write_text((tables.DATA / name).read_text())
    path = tmp_path / tables.FILES["cv"]
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("nmos,10,8,tt,27,0.2,0.3,"))
    cells = lines[index].split(",")
    cells[-1] = text
    lines[index] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizingError):
        tables.read_tables(tmp_path)


def test_follower_outside_its_table_fails(device_tables):
    with pytest.raises(SizingError, match="drain-source voltage: 0.05 is outside the table"):
        tables.mos_bias(device_tables, ("nmos", 1.0, 10.0), "ss", -20.0, 1e-6, vsb=0.3, vds=0.05)


def test_switches_over_the_table_are_taken_at_its_top():
    assert bias_source.switch_gate(1.08) == 1.08
    assert bias_source.switch_gate(1.32) == devices.TABLE_VG[-1] == 1.2


# Against ngspice on the generated netlist


def _kit_opening(title, folder, netlist, corner, temp, vdd, code):
    """Deck lines up to the analysis: the kit's models at the corner, the netlist, the bias source at a code with
    the op bench's loads (every stage tap into 0.85 V), and the node shunt."""
    from bench_running import kit_models

    from farbias.kit import kit_root

    process, hbt, res = reference_core.CORNERS[corner]
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return [
        f"* bias_source {title}", kit_models(folder, process)[0],
        f".lib {models / 'cornerHBT.lib'} hbt_{hbt}", f".lib {models / 'cornerRES.lib'} res_{res}",
        f".temp {temp:g}", f".include {netlist}", f"Vdd vdd 0 {vdd:g}",
        *[f"Vtrim{bit} trim{bit} 0 {vdd * (code >> bit & 1):g}" for bit in range(5)],
        "Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 det rep tap1 tap2 tap3 bias_source",
        "Ix xref 0 17.5u", "XMx xref xref vdd vdd sg13_lv_pmos w=40u l=2u ng=4", "Ex xlevel 0 xref 0 1",
        "Vdet det xlevel 0", "Vrep rep xlevel 0", "Vtap1 tap1 0 0.85", "Vtap2 tap2 0 0.85", "Vtap3 tap3 0 0.85",
        ".control", "option rshunt=1e12",
    ]


def _operating_deck(folder, netlist, corner, temp, vdd, code):
    """Node voltages, vdss of the devices the sizing code holds, and the detector tap, from the bias source's
    schematic with the op bench's loads."""
    from bench_running import run_ngspice

    devices_held = {
        "follower": "xxv2i.xmfollower.nsg13_lv_nmos", "tap": "xxfanout.xmtap10.nsg13_lv_pmos",
        "pair_n1": "xxv2i.xxpair.xma0.nsg13_lv_pmos", "pair_dn": "xxv2i.xxpair.xmb0.nsg13_lv_pmos",
        "load": "xxv2i.xmload_out.nsg13_lv_nmos",
    }
    nodes = ("vt", "xxv2i.fb", "gl", "amp", "xxv2i.s", "xxv2i.dn", "xxv2i.n1")
    lines = [
        *_kit_opening("operating point against the sizing code", folder, netlist, corner, temp, vdd, code), "op",
        *[f'echo "node {node} $&v(xdut.{node})"' for node in nodes],
        *[f'echo "vdss {name} $&@n.xdut.{path}[vdss]"' for name, path in devices_held.items()],
        'echo "node det $&i(vdet)"', ".endc", ".end", "",
    ]
    path = Path(folder) / f"op_{corner}_{code}.sp"
    path.write_text("\n".join(lines))
    output = run_ngspice(path)
    found = {name: float(value) for name, value in re.findall(r"^(?:node|vdss) (\S+) (\S+)$", output, re.MULTILINE)}
    assert len(found) == len(nodes) + len(devices_held) + 1
    return found


@pytest.mark.parametrize(
    "corner,temp,vdd,code",
    [
        ("tt", 27.0, 1.2, 16),
        pytest.param(
            "ff_bcs", 85.0, 1.08, 31,
            marks=pytest.mark.xfail(
                strict=True,
                reason="listed miss: the hand offset leaves out the Miller capacitor's gate leakage into N1, which with "
                "the 40/25 um capacitor puts FB - V_T at -0.92 mV in ngspice against -0.33 mV by hand at ff_bcs, 85 C",
            ),
            id="load",
        ),
        ("sf_bcs", 85.0, 1.08, 0),
    ],
    ids=["tt", None, "pair"],
)
def test_operating_point_against_ngspice(tmp_path, netlist, device_tables, switch_table, corner, temp, vdd, code):
    # At commit c3edad5 the nodes agreed within 1.8 mV, the margins within 2.8 mV and FB - V_T within 0.06 mV
    # at these points; M_n's margin at ss_wcs 85 C code 31, the least, was 3.2 mV over the hand figure (57.1
    # against 53.9). Twice or half a vdsat, or a margin taken against the wrong node, would be 50 mV or more off.
    sim = _operating_deck(tmp_path, netlist, corner, temp, vdd, code)
    point = bias_source.operating(device_tables, switch_table, BIAS_SOURCE, corner, temp, vdd, code)
    hand_nodes = {"vt": point.vt, "gl": point.gl, "amp": point.amp, "xxv2i.s": point.source, "xxv2i.dn": point.dn, "xxv2i.n1": point.n1}
    for node, value in hand_nodes.items():
        print(f"{node}: {value:.4f} V by hand, {sim[node]:.4f} V in ngspice")
        assert value == pytest.approx(sim[node], abs=3e-3)
    simulated_margins = {
        "M_n": sim["gl"] - sim["xxv2i.fb"] - sim["follower"],
        "stage taps": vdd - 0.85 - sim["tap"],
        "OTA2 pair, DN side": sim["xxv2i.s"] - sim["xxv2i.dn"] - sim["pair_dn"],
        "OTA2 pair, N1 side": sim["xxv2i.s"] - sim["xxv2i.n1"] - sim["pair_n1"],
        "OTA2 load on N1": sim["xxv2i.n1"] - sim["load"],
    }
    for device, value in simulated_margins.items():
        print(f"{device}: {point.margins[device] * 1000:.1f} mV by hand, {value * 1000:.1f} mV in ngspice")
        assert point.margins[device] == pytest.approx(value, abs=4e-3)
    hand_offset = bias_source.offset(device_tables, BIAS_SOURCE, point)
    assert hand_offset == pytest.approx(sim["xxv2i.fb"] - sim["vt"], abs=0.15e-3)
    detector = 4 * point.master_a * (1 + hand_offset / point.vt)
    assert detector == pytest.approx(sim["det"], rel=3e-3)


def _loop_deck(folder, netlist, corner, temp, vdd, code):
    """OTA2's loop gain at a code from a voltage injected in series between AMP and GATE, opened in a copy of
    the netlist: (crossover in Hz, phase margin in degrees, DC loop gain in dB). M_n's gate, which GATE drives,
    is a small capacitance, so the single injection reads the loop gain within about 1 % near the crossover."""
    from bench_running import run_ngspice

    text = netlist.read_text()
    closed = "+ VDD VSS VT GC AMP AMP GL \n+ v_to_i"
    assert text.count(closed) == 1
    opened = Path(folder).resolve() / "opened.spice"
    opened.write_text(text.replace(closed, "+ VDD VSS VT GC AMP GATE GL \n+ v_to_i\nVinject GATE AMP dc 0 ac 1"))
    lines = [
        *_kit_opening("OTA2 loop gain by a series voltage between AMP and GATE", folder, opened, corner, temp, vdd, code),
        "ac dec 100 10 1g",
        "let loop = -v(xdut.amp) / v(xdut.gate)", "let gain = db(loop)", "let phase = 180 / pi * cph(loop)",
        "meas ac crossing when gain=0", "meas ac margin find phase at=crossing", "meas ac low find gain at=10",
        'echo "loop $&crossing $&margin $&low"', ".endc", ".end", "",
    ]
    path = Path(folder) / "loop.sp"
    path.write_text("\n".join(lines))
    found = re.findall(r"^loop (\S+) (\S+) (\S+)$", run_ngspice(path), re.MULTILINE)
    assert len(found) == 1
    crossing, phase, low = (float(value) for value in found[0])
    return crossing, 180 + phase, low


@pytest.mark.parametrize(
    "corner,temp,vdd,code", [("tt", 27.0, 1.2, 16), ("ss_wcs", -20.0, 1.32, 0)], ids=["tt", "least"]
)
def test_phase_margin_against_ngspice(tmp_path, netlist, figures, corner, temp, vdd, code):
    # At commit c3edad5, with the 10/10 um capacitor sized at code 16 alone, ngspice gave 78.8 deg at 1.91 MHz at
    # tt and 75.5 deg at 2.83 MHz at ss_wcs, -20 C, 1.32 V, against 75.9 and 70.4 deg by hand. At code 0 the
    # capacitor's gate sits about V_T over its channel, near its threshold, and that set read 0.7 deg in
    # ngspice and -6.1 deg by hand at ss_wcs, -20 C, 1.32 V. With the 40/25 um capacitor (commit 670d47e) ngspice
    # gives 87.8 deg at 0.187 MHz at tt and 72.8 deg at 1.57 MHz at ss_wcs, code 0, against 88.5 and 73.7 deg by
    # hand. Half or twice the Miller capacitor would move the crossover by a factor of 2 and the margin by 8 deg
    # or more.
    crossing, margin, low = _loop_deck(tmp_path, netlist, corner, temp, vdd, code)
    hand = figures.loops[(corner, temp, vdd, code)]
    print(f"{corner} code {code}: {margin:.1f} deg at {crossing / 1e6:.3f} MHz and {low:.1f} dB in ngspice, "
          f"{hand.degrees:.1f} deg at {hand.crossover_hz / 1e6:.3f} MHz by hand")
    # Near 90 deg the hand estimate runs about 1 deg over ngspice (88.7 against 87.8 deg at tt), nearer 70 deg
    # about 2 to 5 deg under
    assert hand.crossover_hz == pytest.approx(crossing, rel=0.25)
    assert abs(margin - hand.degrees) < 6
    assert low > 50


def test_line_term_against_ngspice(tmp_path, netlist, figures):
    # The detector tap at tt, -20 C, code 16 at 1.08 V against 1.2 V. At commit c3edad5 ngspice gave +0.466 %
    # against +0.464 % by hand; a swapped sign or a factor of 2 would be 0.2 % or more off.
    cold = {vdd: _operating_deck(tmp_path, netlist, "tt", -20.0, vdd, 16)["det"] for vdd in (1.08, 1.2)}
    simulated = (cold[1.08] / cold[1.2] - 1) * 100
    value, vdd = figures.line_pct[("tt", -20.0)]
    print(f"line at tt -20 C: {value:+.3f} % by hand at {vdd:g} V, {simulated:+.3f} % in ngspice at 1.08 V")
    assert vdd == 1.08
    assert value == pytest.approx(simulated, abs=0.1)


# The command


def test_report_prints_the_bias_source():
    run = subprocess.run([sys.executable, "-m", "farbias.sizing", "report"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert "R_out 35 units in 2 strings (17.5 units, 15.764 kohm; 17.368 units for 17.5 uA): I_M 17.368 uA (-0.75 %" in run.stdout
    assert "fan-out unit 40/2 um in 4" in run.stdout and "c 1.00979 at tt" in run.stdout and "spread 0.59 %" in run.stdout
    assert "load 1/5 um in 1, second stage 12/5 um in 2, its load 60/4 um in 6; M_n 20/1 um in 2" in run.stdout
    assert "Miller capacitor 40/25 um in 4" in run.stdout and "Rz 13 units" in run.stdout
    assert "least 73.7 deg at ss_wcs -20 C 1.32 V code 0" in run.stdout
    assert "stage taps:   69.9 mV over vdsat at worst, sf_bcs -20 C 1.08 V code 31" in run.stdout
