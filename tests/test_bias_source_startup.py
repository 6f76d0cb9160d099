import os
import subprocess
import tomllib

import pytest

from bench_running import FIGURE, ROOT, BenchError, run_bench
from test_bias_source_benches import LOAD_STANDINS, PORTS, source_on_kit

ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "bias_source.limits.toml").read_text())["spec"]}
ERROR_MAX = ROWS["tap_startup_state"]["max"]

TAP_AMPS = 70e-6
STAGE_AMPS = 35e-6
RAMPS_US = (1, 10, 100)


def window(ramp_us):
    """True while TR holds the value that a ramp of ramp_us leaves, 0.99 V a microsecond."""
    return f"(v(TR) > {ramp_us / 2!r} && v(TR) < {ramp_us * 5!r})"


def source_standin(tap_amps=TAP_AMPS, shifts=(0, 0, 0), abort_ramp_us=None, no_operating_point=False, ports=PORTS):
    """Ideal bias_source whose taps follow the rail and whose detector tap ends shifts[k] (a fraction) away from its
    operating point after the k-th ramp. TR integrates the time the rail spends under 99 % of its final value,
    which is zero at the operating point and tells the ramps apart. With abort_ramp_us, a node with no solution
    appears 10 us after that ramp, so its transient stops on a time step too small. With no_operating_point,
    that node has no solution at the full rail in the operating point alone."""
    terms = " + ".join(f"{shift!r} * ({window(ramp)} ? 1 : 0)" for shift, ramp in zip(shifts, RAMPS_US))
    lines = [
        LOAD_STANDINS,
        "* Ideal stand-in for bias_source",
        f".subckt bias_source {ports}",
        f"BDET VDD DET I = {tap_amps!r} * v(VDD) / {{vdd}} * (1 + {terms})",
        f"BREP VDD REP I = {tap_amps!r} * v(VDD) / {{vdd}}",
        *[f"BTAP{k} VDD TAP{k} I = {STAGE_AMPS!r} * v(VDD) / {{vdd}}" for k in (1, 2, 3)],
        "BTR VSS TR I = (time > 0 && v(VDD) < 0.99 * {vdd}) ? 1 : 0",
        "CTR TR VSS 1u",
        "RTR TR VSS 1e12",
    ]
    if abort_ramp_us is not None:
        start = (abort_ramp_us + 10) * 1e-6
        lines += [
            f"BZ VSS Z I = (time > {start!r} && {window(abort_ramp_us)}) ? ((v(Z) > 0) ? -1m : 1m) : 0",
            "RZ Z VSS 1k",
        ]
    if no_operating_point:
        lines += ["BZ VSS Z I = (time == 0 && v(VDD) > 0.5) ? ((v(Z) > 0) ? -1m : 1m) : 0", "RZ Z VSS 1k"]
    return "\n".join(lines + [".ends"])


def run_startup(cell, folder, vdd=1.2):
    return run_bench("bias_source/startup", cell, folder, vdd=vdd)


def printed_figures(folder):
    run = subprocess.run(
        ["ngspice", "-b", "startup.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
        capture_output=True, text=True, timeout=120,
    )
    matches = (FIGURE.match(line.strip()) for line in (run.stdout + run.stderr).splitlines())
    return {match.group(1) for match in matches if match}


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_source_that_starts_reads_zero(tmp_path, vdd):
    figures = run_startup(source_standin(), tmp_path, vdd)
    assert figures["tap_op_ua"] == pytest.approx(TAP_AMPS * 1e6, rel=1e-6)
    assert figures["final_error_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize(
    "tap_ua,expected",
    [(52.4, 100), (52.6, 0), (87.4, 0), (87.6, 100)],
    ids=["under_the_band", "just_inside_low", "just_inside_high", "over_the_band"],
)
def test_tap_at_the_false_state_band(tmp_path, tap_ua, expected):
    # Every transient ends at the operating point, so only the tap's value there tells the false state
    figures = run_startup(source_standin(tap_amps=tap_ua * 1e-6), tmp_path)
    assert figures["tap_op_ua"] == pytest.approx(tap_ua, rel=1e-6)
    assert figures["final_error_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("error_pct", [1.1, 0.9], ids=["past", "inside"])
def test_settled_away_from_the_operating_point(tmp_path, sign, error_pct):
    shift = sign * error_pct / 100
    figures = run_startup(source_standin(shifts=(shift, shift, shift)), tmp_path)
    assert figures["final_error_pct"] == pytest.approx(error_pct, rel=1e-4)
    assert (figures["final_error_pct"] > ERROR_MAX) == (error_pct > ERROR_MAX)


@pytest.mark.parametrize(
    "shifts_pct",
    [(1.5, 0, 0), (0, 1.5, 0), (0, 0, 1.5), (1.2, 0, -0.6), (0.6, 0, -1.2), (-0.6, 0.3, 1.2)],
    ids=["fast", "medium", "slow", "fast_worse", "slow_worse", "slow_worse_fast_low"],
)
def test_worst_ramp_is_taken(tmp_path, shifts_pct):
    figures = run_startup(source_standin(shifts=[shift / 100 for shift in shifts_pct]), tmp_path)
    for ramp, shift in zip(RAMPS_US, shifts_pct):
        assert figures[f"ramp_{ramp}us_error_pct"] == pytest.approx(abs(shift), abs=1e-6)
    assert figures["final_error_pct"] == pytest.approx(max(abs(shift) for shift in shifts_pct), rel=1e-4)


@pytest.mark.parametrize("ramp_us", RAMPS_US)
def test_stopped_transient_gives_no_figure(tmp_path, ramp_us):
    with pytest.raises(BenchError, match="Timestep too small"):
        run_startup(source_standin(abort_ramp_us=ramp_us), tmp_path)
    assert printed_figures(tmp_path) == set()


def test_operating_point_off_the_rail_gives_no_figure(tmp_path):
    # Newton, gmin and source stepping fail, and ngspice's transient fallback holds the rail at zero
    with pytest.raises(BenchError, match="not at the full rail"):
        run_startup(source_standin(no_operating_point=True), tmp_path)
    assert printed_figures(tmp_path) == set()


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="unknown subckt"):
        run_startup(LOAD_STANDINS, tmp_path)


def test_cell_without_the_tap3_port_fails(tmp_path):
    cell = source_standin(ports=PORTS.removesuffix(" TAP3")).replace("BTAP3 VDD TAP3", "BTAP3 VDD VSS")
    with pytest.raises(BenchError):
        run_startup(cell, tmp_path)
    assert printed_figures(tmp_path) == set()


def test_schematic_settles_at_the_op_bench_on_the_kit(tmp_path):
    # At tt, 27 C and 1.2 V the start-up deck's operating point is the op bench's, to the start-up's reltol of
    # 1e-4, and every ramp ends there
    header = source_on_kit(tmp_path)
    figures = run_startup(header, tmp_path)
    det_ua = run_bench("bias_source/op", header, tmp_path)["det_ua"]
    print(f"start-up deck at tt: {figures}; op bench: det_ua {det_ua}")
    assert figures["tap_op_ua"] == pytest.approx(det_ua, rel=3e-4)
    assert figures["final_error_pct"] < 0.01
