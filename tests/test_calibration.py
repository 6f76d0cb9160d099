import tomllib
from dataclasses import replace

import pytest

from bench_running import ROOT, run_bench
from farbias import calibration
from farbias.calibration import CODES, TARGET_UA, CalibrationError, nearest_code, parse_readings
from farbias.cells import BIAS_SOURCE

ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "bias_source.limits.toml").read_text())["spec"]}
TAP_MIN = ROWS["tap_after_calibration"]["min"]
TAP_MAX = ROWS["tap_after_calibration"]["max"]
PORTS = "VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DET REP TAP1 TAP2 TAP3"

# Stand-in TAP1: 24 uA at code 0 and 0.6 uA a code
BASE_UA = 24.0
STEP_UA = 0.6


def ramp(start, step=1.0):
    return [start + step * code for code in range(CODES)]


def printed(values_ua, skip=(), points=CODES):
    lines = [f"points = {points!r}"]
    lines += [f"tap1_{code} = {value * 1e-6!r}" for code, value in enumerate(values_ua) if code not in skip]
    return "\n".join(lines)


# Choice of the code

@pytest.mark.parametrize("low,high,expected", [(69.8, 70.9, 0), (69.2, 70.3, 1)], ids=["below", "above"])
def test_nearest_code_on_either_side(low, high, expected):
    values = [low - 10.0] + [low, high] + [high + 10.0] * (CODES - 3)
    assert nearest_code(values) == 1 + expected


@pytest.mark.parametrize("values,expected", [([69.5, 70.5], 0), ([70.5, 69.5], 0)], ids=["rising", "falling"])
def test_equal_distances_pick_the_lower_code(values, expected):
    assert nearest_code(values) == expected


@pytest.mark.parametrize("offset,inside", [(0.01, False), (-0.01, True)], ids=["past", "inside"])
def test_reach_at_code_zero(offset, inside):
    # Code 0 reads 70.5 uA scaled and steps by 1 uA, so its reach ends at 70 uA
    values = ramp(TARGET_UA + 0.5 + offset)
    if inside:
        assert nearest_code(values) == 0
    else:
        with pytest.raises(CalibrationError, match="below the reach of the codes: code 0 reads 70.5100"):
            nearest_code(values)


@pytest.mark.parametrize("offset,inside", [(0.01, False), (-0.01, True)], ids=["past", "inside"])
def test_reach_at_the_last_code(offset, inside):
    values = ramp(TARGET_UA - 0.5 - offset - (CODES - 1))
    if inside:
        assert nearest_code(values) == CODES - 1
    else:
        with pytest.raises(CalibrationError, match=f"above the reach of the codes: code {CODES - 1} reads 69.4900"):
            nearest_code(values)


def test_scale_is_four_over_k_times_c():
    assert calibration.tap1_scale(BIAS_SOURCE) == pytest.approx(4 / BIAS_SOURCE.k() * BIAS_SOURCE.tap1_factor, rel=1e-12)
    wider = replace(BIAS_SOURCE, fanout=replace(BIAS_SOURCE.fanout, groups={**BIAS_SOURCE.fanout.groups, "TAP1": 4}))
    assert calibration.tap1_scale(wider) == pytest.approx(BIAS_SOURCE.tap1_factor, rel=1e-12)


# Readings

def test_readings_in_microamps():
    values = ramp(30.0, 0.5)
    assert parse_readings(printed(values) + "\nNote: done") == pytest.approx(values, rel=1e-12)


@pytest.mark.parametrize("line,match", [
    ("tap1_5 = 3.4e-05x", "cannot read '3.4e-05x' as a current"),
    ("tap1_5 = nan", "cannot read 'nan' as a current"),
    ("tap1_5 =", "cannot read '' as a current"),
    ("tap1_x5 = 3.4e-05", "tap1_x5 names no code"),
], ids=["trailing", "nan", "empty", "label"])
def test_garbled_reading_is_refused(line, match):
    with pytest.raises(CalibrationError, match=match):
        parse_readings(printed(ramp(30.0), skip={5}) + "\n" + line)


def test_missing_reading_is_refused():
    with pytest.raises(CalibrationError, match="no TAP1 reading at code 7$"):
        parse_readings(printed(ramp(30.0), skip={7}))


def test_repeated_reading_is_refused():
    with pytest.raises(CalibrationError, match="code 3 is printed twice"):
        parse_readings(printed(ramp(30.0)) + "\ntap1_3 = 3e-05")


@pytest.mark.parametrize("text,match", [
    (printed(ramp(30.0), points=CODES - 1), "the sweep gave 31 points, not 32"),
    (printed(ramp(30.0)).replace(f"points = {CODES}", "points = 3.2e+01x"), "as the sweep's count of points"),
    (printed(ramp(30.0)).replace(f"points = {CODES}\n", ""), "found 0"),
], ids=["short", "garbled", "missing"])
def test_sweep_count_is_checked(text, match):
    with pytest.raises(CalibrationError, match=match):
        parse_readings(text)


@pytest.mark.parametrize("value", ["0", "-3.4e-05"])
def test_non_positive_reading_is_refused(value):
    with pytest.raises(CalibrationError, match="not a positive current"):
        parse_readings(printed(ramp(30.0), skip={9}) + f"\ntap1_9 = {value}")


# Stand-in source on the kit's models for the loads

def standin(folder, body):
    path = folder / "standin.spice"
    path.write_text("\n".join(["* Ideal stand-in for bias_source", f".subckt bias_source {PORTS}", *body, ".ends", ""]))
    return path


def tap1_source(sign=1):
    bits = " + ".join(f"{2**bit} * u(v(TRIM{bit}) - v(VDD) / 2)" for bit in range(5))
    return f"BTAP1 VDD TAP1 I = {sign} * ({BASE_UA * 1e-6!r} + {STEP_UA * 1e-6!r} * ({bits}))"


def run_standin(folder, body):
    header = calibration.corner_header("tt")
    return calibration.calibrate(BIAS_SOURCE, header, standin(folder, body), folder)


def test_nothing_but_tap1(tmp_path):
    # DET and REP carry nothing: only TAP1 flows
    found = run_standin(tmp_path, [tap1_source()])
    assert found.readings_ua == pytest.approx([BASE_UA + STEP_UA * code for code in range(CODES)], rel=1e-6)
    scale = calibration.tap1_scale(BIAS_SOURCE)
    assert found.code == round((TARGET_UA / scale - BASE_UA) / STEP_UA)
    control = (tmp_path / "calibration_tap1.sp").read_text().split(".control")[1]
    assert "i(vtap1)" in control
    assert "det" not in control and "rep" not in control


def test_ngspice_error_is_refused(tmp_path):
    with pytest.raises(CalibrationError, match="ngspice exited with 1"):
        run_standin(tmp_path, [tap1_source(), "Xbroken TAP1 VSS nocell"])


def test_reversed_current_is_refused(tmp_path):
    with pytest.raises(CalibrationError, match="not a positive current, so the simulation failed"):
        run_standin(tmp_path, [tap1_source(sign=-1)])


def test_missing_vector_is_refused(tmp_path, monkeypatch):
    built = calibration.tap1_deck

    def misread(*args):
        # Deliberate test bug: the deck reads a source that is not in it
        return built(*args).replace("i(vtap1)", "i(vmeter)")

    monkeypatch.setattr(calibration, "tap1_deck", misread)
    with pytest.raises(CalibrationError, match=r"ngspice failed on .*i\(vmeter\)"):
        run_standin(tmp_path, [tap1_source()])


def test_short_sweep_is_refused(tmp_path, monkeypatch):
    built = calibration.tap1_deck

    def cut(*args):
        # Deliberate test bug: the sweep stops a code short, and ngspice reads code 31 as code 30
        return built(*args).replace(f"dc vcode 0 {CODES - 1} 1", f"dc vcode 0 {CODES - 2} 1")

    monkeypatch.setattr(calibration, "tap1_deck", cut)
    with pytest.raises(CalibrationError, match="the sweep gave 31"):
        run_standin(tmp_path, [tap1_source()])


def test_time_out_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(calibration, "BACKSTOP_S", 0.01)
    with pytest.raises(CalibrationError, match="did not finish in 0.01 s"):
        run_standin(tmp_path, [tap1_source()])


# The bench command under signoff's variables

def bench_run(folder, body, monkeypatch, capsys, **changes):
    header = folder / "header.spice"
    header.write_text(calibration.corner_header("tt") + "\n")
    variables = {
        "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(standin(folder, body)),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "",
    }
    variables.update(changes)
    for name, value in variables.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    status = calibration.main(["bench"])
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, output.err


def test_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    # The detector tap at 4/k of TAP1, 1 % over it
    detector = tap1_source().replace("BTAP1 VDD TAP1 I =", "BDET VDD DET I = 2.02 *")
    status, figures, _ = bench_run(tmp_path, [tap1_source(), detector], monkeypatch, capsys)
    assert status == 0
    code = round((TARGET_UA / calibration.tap1_scale(BIAS_SOURCE) - BASE_UA) / STEP_UA)
    tap1 = BASE_UA + STEP_UA * code
    assert figures == pytest.approx(
        {"code": code, "tap1_scaled_ua": tap1 * calibration.tap1_scale(BIAS_SOURCE), "detector_tap_ua": 2.02 * tap1},
        rel=1e-5,
    )


def test_bench_fails_without_a_detector_current(tmp_path, monkeypatch, capsys):
    status, figures, error = bench_run(tmp_path, [tap1_source()], monkeypatch, capsys)
    assert status != 0 and figures == {}
    assert "the detector tap" in error and "not a positive current" in error


@pytest.mark.parametrize("name,value,match", [
    ("SIGNOFF_HEADER", None, "SIGNOFF_HEADER is not set"),
    ("SIGNOFF_VDD", "1.2V", "is not a voltage"),
    ("SIGNOFF_NETLIST", "/nonexistent/cells.spice", "cells.spice is missing"),
])
def test_bench_refuses_a_bad_variable(tmp_path, monkeypatch, capsys, name, value, match):
    status, figures, error = bench_run(tmp_path, [tap1_source()], monkeypatch, capsys, **{name: value})
    assert status != 0 and figures == {}
    assert match in error


# On the kit's models

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    from farbias.build import schematic
    from farbias.circuits.primitives import write

    path = tmp_path_factory.mktemp("bias_source") / "bias_source.spice"
    write(schematic(BIAS_SOURCE), path)
    return path


@pytest.fixture(scope="module")
def routine(netlist, tmp_path_factory):
    """The routine's result at a corner, run once a corner."""
    found = {}

    def at(corner):
        if corner not in found:
            folder = tmp_path_factory.mktemp(f"calibration_{corner}")
            found[corner] = (calibration.calibrate(BIAS_SOURCE, calibration.corner_header(corner), netlist, folder), folder)
        return found[corner]

    return at


def test_kit_routine_at_tt(netlist, routine):
    found, folder = routine("tt")
    detector = calibration.detector_tap_ua(BIAS_SOURCE, calibration.corner_header("tt"), netlist, found.code, folder)
    assert TAP_MIN <= detector <= TAP_MAX
    assert abs(detector - found.scaled_ua[found.code]) <= abs(found.scaled_ua[found.code] - found.scaled_ua[found.code - 1]) / 2


def test_tap1_factor_against_op(netlist, routine, tmp_path):
    # The op bench at code 16: detector tap at the X level, TAP1 into the meter
    calibration.spice_init(tmp_path)
    header = f"{calibration.corner_header('tt')}\n.include {netlist}"
    figures = run_bench("bias_source/op", header, tmp_path)
    ratio = figures["det_ua"] / (4 / BIAS_SOURCE.k() * figures["tap1_ua"])
    assert ratio == pytest.approx(BIAS_SOURCE.tap1_factor, rel=1e-3)

    found, _ = routine("tt")
    assert found.readings_ua[16] == pytest.approx(figures["tap1_ua"], rel=1e-5)


# Hand code: I_M = I_T R_T(code) / R_out with R_T and R_out of one rppd unit, so from corner to corner the tt
# readings move with I_T, by the sizing code's ratio to tt, and with the tap ratios, which the hand code leaves
# out. At commit 9c8dfa9 (signoff sim signoff/bias_source.toml calibration --schematic) the hand code equalled
# the routine's at every corner, and its scaled reading at that code lay 0.1 to 0.4 % off the routine's, while the
# sizing code's I_T ratios agreed with signoff/reference_core.toml's op bench within 0.05 %. A code one off is
# accepted only where the hand figures put 70 uA that close to the midpoint of two codes.
HAND_ERROR = 0.005


def hand_code(readings_ua, corner):
    from farbias.cells import REFERENCE_CORE
    from farbias.sizing import reference_core, tables

    device_tables = tables.read_tables()
    ratio = reference_core.core(device_tables, REFERENCE_CORE, corner, 27.0, 1.2).it_a
    ratio /= reference_core.core(device_tables, REFERENCE_CORE, "tt", 27.0, 1.2).it_a
    values = [reading * calibration.tap1_scale(BIAS_SOURCE) * ratio for reading in readings_ua]
    return nearest_code(values), values


@pytest.mark.parametrize("corner", list(calibration.CORNERS))
def test_routine_against_hand_code(routine, corner):
    tt, _ = routine("tt")
    found, _ = routine(corner)
    code, values = hand_code(tt.readings_ua, corner)
    if found.code != code:
        assert abs(found.code - code) == 1
        midpoint = (values[found.code] + values[code]) / 2
        assert abs(midpoint - TARGET_UA) <= HAND_ERROR * TARGET_UA
