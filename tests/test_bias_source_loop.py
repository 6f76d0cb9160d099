import math
import tomllib

import pytest

from bench_running import ROOT, BenchError, run_bench
from test_bias_source_benches import LOAD_STANDINS, printed_figures, source_on_kit
from test_reference_core_loop import first_pole_for_start, second_pole_for, two_pole

LIMITS = tomllib.loads((ROOT / "signoff" / "bias_source.limits.toml").read_text())
ROW = next(row for row in LIMITS["spec"] if row["name"] == "v_to_i_loop_margin")

TAP_AMPS = 70e-6
STAGE_AMPS = 35e-6


def run_loop(cell, folder, vdd=1.2, edits=()):
    return run_bench("bias_source/loop", cell, folder, vdd=vdd, edits=edits)


def assert_refused(cell, folder, match, edits=()):
    with pytest.raises(BenchError, match=match):
        run_loop(cell, folder, edits=edits)
    assert printed_figures(folder, "loop") == set()


# Stand-in OTA2 loop: GATE drives an inverting transconductor into R2 || C2 (the second pole), whose voltage drives
# AMP through a second one. The low side holds 1 kohm and the first pole's capacitor, the other side 1 Mohm alone,
# so that the loop gain is gain / ((1 + s/w1) (1 + s/w2)) whichever side is low.
LOW_OHM, HIGH_OHM = 1e3, 1e6
SECOND_GM, SECOND_OHM = 1e-3, 1e3


def v_to_i_standin(gain, first_hz, second_hz, low="driver", positive=False, bump=None):
    """bump (gain, hertz) adds a path from GATE to AMP through a high-pass at hertz, with that mid-band loop gain."""
    parallel_ohm = LOW_OHM * HIGH_OHM / (LOW_OHM + HIGH_OHM)
    first_f = 1 / (2 * math.pi * parallel_ohm * first_hz)
    amp, gate = (f"{LOW_OHM!r}", f"{HIGH_OHM!r}") if low == "driver" else (f"{HIGH_OHM!r}", f"{LOW_OHM!r}")
    amp_c, gate_c = (first_f, 0) if low == "driver" else (0, first_f)
    drive = gain / (SECOND_GM * SECOND_OHM * parallel_ohm)
    output = "AMP VSS" if positive else "VSS AMP"
    lines = [
        "* Ideal stand-in for v_to_i, a two-pole loop",
        ".subckt v_to_i VDD VSS VT BIAS AMP GATE GL",
        f"G2 N2 VSS GATE VSS {SECOND_GM!r}",
        f"R2 N2 VSS {SECOND_OHM!r}",
        f"C2 N2 VSS {1 / (2 * math.pi * SECOND_OHM * second_hz)!r}",
        f"G1 {output} N2 VSS {drive!r}",
        f"RX AMP VSS {amp}",
        f"RY GATE VSS {gate}",
        "EGL GL VSS VT VSS 1",
    ]
    lines += [f"CX AMP VSS {amp_c!r}"] if amp_c else []
    lines += [f"CY GATE VSS {gate_c!r}"] if gate_c else []
    if bump:
        bump_gain, bump_hz = bump
        lines += [
            "C3 GATE N3 1e-9",
            f"R3 N3 VSS {1 / (2 * math.pi * 1e-9 * bump_hz)!r}",
            f"G3 AMP VSS N3 VSS {bump_gain / parallel_ohm!r}",
        ]
    return "\n".join(lines + [".ends"])


def chain_standin(v_to_i, cell_amps=TAP_AMPS, copy_amps=TAP_AMPS, step=0.01, ports="VDD VSS IT GATE AMP EQ1"):
    """The stand-in v_to_i with an ideal core, ladder and fan-out for the copies, and an ideal closed bias_source
    whose detector tap is cell_amps. In each copy the core feeds 1 uA into a ladder of 100 kohm at code 16, one
    step (a fraction) more with segment 0 kept (G0 low), V_T drives the gate line and the detector tap is
    copy_amps at V_T = 0.1 V."""
    lines = [
        LOAD_STANDINS,
        v_to_i,
        "* Ideal stand-ins for the rest of the chain",
        f".subckt reference_core {ports}",
        "RGATE GATE VSS 1meg",
        "BIT VDD IT I = 1e-6",
        ".ends",
        ".subckt trim_ladder_5b TOP G0 G1 G2 G3 G4 VSS",
        f"BT TOP VSS I = V(TOP) / (100e3 * (1 + {step!r} * (V(G0) < 0.5 ? 1 : 0)))",
        ".ends",
        ".subckt pmos_mirror_fanout_l2 G D_OUT D_DET D_REP D_TAP1 D_TAP2 D_TAP3 VDD",
        "RG G VDD 1meg",
        f"BDET VDD D_DET I = {copy_amps!r} * V(G) / 0.1",
        f"BREP VDD D_REP I = {TAP_AMPS!r}",
        *[f"BTAP{k} VDD D_TAP{k} I = {STAGE_AMPS!r}" for k in (1, 2, 3)],
        ".ends",
        "* Ideal stand-in for bias_source",
        ".subckt bias_source VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DET REP TAP1 TAP2 TAP3",
        f"BDET VDD DET I = {cell_amps!r}",
        f"BREP VDD REP I = {cell_amps!r}",
        *[f"BTAP{k} VDD TAP{k} I = {STAGE_AMPS!r}" for k in (1, 2, 3)],
        ".ends",
    ]
    return "\n".join(lines)


GAIN, FIRST_HZ = 100.0, 1e3


@pytest.mark.parametrize("low", ["driver", "load"])
@pytest.mark.parametrize("target", [ROW["min"] - 1, ROW["min"] + 1], ids=["past", "inside"])
def test_two_pole_margin_by_hand(tmp_path, low, target):
    second_hz = second_pole_for(GAIN, FIRST_HZ, target)
    figures = run_loop(chain_standin(v_to_i_standin(GAIN, FIRST_HZ, second_hz, low)), tmp_path)
    crossing, hand = two_pole(GAIN, FIRST_HZ, second_hz)
    assert hand == pytest.approx(target, abs=1e-6)
    assert figures["phase_margin_deg"] == pytest.approx(hand, abs=0.05)
    assert figures["unity_gain_mhz"] == pytest.approx(crossing / 1e6, rel=1e-3)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert figures["tap_ua"] == pytest.approx(TAP_AMPS * 1e6, rel=1e-6)
    assert (figures["phase_margin_deg"] < ROW["min"]) == (target < ROW["min"])


# A deck that took one injection alone reads the loop with the other side's impedance in it, and each case catches
# the injection that its low side defeats
SINGLE = {"driver": "let loop = ti", "load": "let loop = tv"}


@pytest.mark.parametrize("low", list(SINGLE))
def test_one_injection_alone_misses(tmp_path, low):
    second_hz = second_pole_for(GAIN, FIRST_HZ, 61)
    bug = "* Deliberate test bug: the loop gain from one injection alone\n" + SINGLE[low]
    edit = ("let loop = (tv * ti - 1) / (tv + ti + 2)", bug)
    cell = chain_standin(v_to_i_standin(GAIN, FIRST_HZ, second_hz, low))
    assert_refused(cell, tmp_path, "crosses unity 0 times", edits=[edit])
    assert run_loop(cell, tmp_path)["phase_margin_deg"] == pytest.approx(61, abs=0.05)


def test_positive_feedback_gives_no_margin(tmp_path):
    assert_refused(chain_standin(v_to_i_standin(GAIN, FIRST_HZ, 1e5, positive=True)), tmp_path, "not near 0")


@pytest.mark.parametrize("gain,first_hz", [(0.5, 1e3), (1e6, 1e4)], ids=["below_unity", "above_unity_to_1ghz"])
def test_no_crossing_gives_no_margin(tmp_path, gain, first_hz):
    assert_refused(chain_standin(v_to_i_standin(gain, first_hz, 1e12)), tmp_path, "crosses unity 0 times")


def test_two_crossings_give_no_margin(tmp_path):
    # Under unity at DC, 50 from 10 kHz up, falling through unity near 5 MHz
    cell = chain_standin(v_to_i_standin(0.5, 1e5, 1e12, bump=(50.0, 1e4)))
    assert_refused(cell, tmp_path, "crosses unity 2 times")


@pytest.mark.parametrize("start", [29.0, 31.0], ids=["inside", "past"])
def test_start_phase_limit(tmp_path, start):
    gain, second_hz = 1e3, 5e3
    first_hz = first_pole_for_start(start, second_hz)
    cell = chain_standin(v_to_i_standin(gain, first_hz, second_hz))
    if start > 30:
        assert_refused(cell, tmp_path, "not near 0")
        return
    figures = run_loop(cell, tmp_path)
    crossing, hand = two_pole(gain, first_hz, second_hz)
    assert figures["phase_margin_deg"] == pytest.approx(hand, abs=0.05)
    assert figures["unity_gain_mhz"] == pytest.approx(crossing / 1e6, rel=1e-3)


GOOD_LOOP = dict(gain=GAIN, first_hz=FIRST_HZ, second_hz=1e6)


@pytest.mark.parametrize(
    "tap_ua,refused",
    [(52.4, True), (52.6, False), (87.4, False), (87.6, True)],
    ids=["under_the_band", "just_inside_low", "just_inside_high", "over_the_band"],
)
def test_cell_at_the_false_state_band(tmp_path, tap_ua, refused):
    # The copies follow the cell, so that only the band can refuse
    cell = chain_standin(v_to_i_standin(**GOOD_LOOP), cell_amps=tap_ua * 1e-6, copy_amps=tap_ua * 1e-6)
    if refused:
        assert_refused(cell, tmp_path, "outside 70 uA")
        return
    figures = run_loop(cell, tmp_path)
    assert figures["tap_ua"] == pytest.approx(tap_ua, rel=1e-6)
    assert figures["copy1_ua"] == pytest.approx(tap_ua, rel=1e-6)


@pytest.mark.parametrize("copy", [1, 2])
@pytest.mark.parametrize("step,refused", [(0.0011, True), (0.0009, False), (-0.0011, True), (-0.0009, False)],
                         ids=["above_past", "above_inside", "below_past", "below_inside"])
def test_copy_away_from_the_cell(tmp_path, copy, step, refused):
    # Deliberate test bug on a copy of the deck: one copy's ladder on code 17, G0 on VSS, so that its tap moves by step
    edit = (f"Xladder{copy} vt{copy} g0 ", f"* Deliberate test bug: copy {copy} on code 17\nXladder{copy} vt{copy} 0 ")
    cell = chain_standin(v_to_i_standin(**GOOD_LOOP), step=step)
    if refused:
        assert_refused(cell, tmp_path, "are not that of the cell", edits=[edit])
        return
    figures = run_loop(cell, tmp_path, edits=[edit])
    assert figures[f"copy{copy}_ua"] == pytest.approx(TAP_AMPS * 1e6 * (1 + step), rel=1e-6)
    assert figures[f"copy{3 - copy}_ua"] == pytest.approx(TAP_AMPS * 1e6, rel=1e-6)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="unknown subckt"):
        run_loop(LOAD_STANDINS, tmp_path)


def test_missing_v_to_i_fails(tmp_path):
    with pytest.raises(BenchError, match="unknown subckt"):
        run_loop(chain_standin(""), tmp_path)


def test_garbled_cell_fails(tmp_path):
    cell = chain_standin(v_to_i_standin(**GOOD_LOOP)).replace(f"R2 N2 VSS {SECOND_OHM!r}", "R2 N2 VSS {r2}")
    with pytest.raises(BenchError, match="Undefined parameter"):
        run_loop(cell, tmp_path)


def test_failed_operating_point_fails(tmp_path):
    cell = chain_standin(v_to_i_standin(**GOOD_LOOP)).replace(
        'BIT VDD IT I = 1e-6', 'BIT VDD IT I = 1e-6\nBZ VSS Z I = (v(Z) > 0) ? -1m : 1m\nRZ Z VSS 1k'
    )
    assert_refused(cell, tmp_path, "operating point")


def test_margin_against_the_voltage_injection_alone_on_the_kit(tmp_path):
    # OTA2 drives M_n's gate alone, a high impedance, so that Ti is large up to the crossing and the voltage
    # injection by itself gives nearly the loop gain: a second reading of the same loop at tt, 27 C and 1.2 V
    header = source_on_kit(tmp_path)
    figures = run_loop(header, tmp_path)
    voltage = run_loop(header, tmp_path, edits=[("let loop = (tv * ti - 1) / (tv + ti + 2)", "let loop = tv")])
    print(f"loop deck at tt: {figures}; voltage injection alone: {voltage}")
    assert figures["phase_margin_deg"] == pytest.approx(voltage["phase_margin_deg"], abs=2)
    assert figures["unity_gain_mhz"] == pytest.approx(voltage["unity_gain_mhz"], rel=0.05)
    assert figures["dc_gain_db"] == pytest.approx(voltage["dc_gain_db"], abs=1)
    assert figures["copy1_ua"] == pytest.approx(figures["tap_ua"], rel=1e-4)
