import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from bench_running import FIGURE, ROOT, BenchError, run_bench

ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "reference_core.limits.toml").read_text())["spec"]}
ERROR_MAX = ROWS["core_startup_state"]["max"]
FAULT = next(f for f in tomllib.loads((ROOT / "signoff" / "reference_core.toml").read_text())["fault"] if f["name"] == "startup_removed")

PORTS = "VDD VSS IT GATE AMP EQ1"
IT_AMPS = 5.6e-6
Q1_AMPS = 5e-6
RAMPS_US = (1, 10, 100)
START_UP_DEVICES = {"xqsense", "xmsense_diode", "xmsense_out", "xmsink", "xmpull_down"}


def window(ramp_us):
    """True while TR holds the value that a ramp of ramp_us leaves, 0.99 V a microsecond."""
    return f"(v(TR) > {ramp_us / 2!r} && v(TR) < {ramp_us * 5!r})"


def core_standin(q1_amps=Q1_AMPS, shifts=(0, 0, 0), abort_ramp_us=None, no_operating_point=False, ports=PORTS):
    """Ideal reference_core whose I_T follows the rail and ends shifts[k] (a fraction) away from its operating point
    after the k-th ramp, with Q1 fixed at q1_amps. TR integrates the time the rail spends under 99 % of its final
    value, which is zero at the operating point and tells the ramps apart. With abort_ramp_us, a node with no
    solution appears 10 us after that ramp, so its transient stops on a time step too small. With
    no_operating_point, that node has no solution at the full rail in the operating point alone."""
    terms = " + ".join(f"{shift!r} * ({window(ramp)} ? 1 : 0)" for shift, ramp in zip(shifts, RAMPS_US))
    lines = [
        "* Ideal stand-in for reference_core",
        f".subckt reference_core {ports}",
        f"BIT VDD IT I = {IT_AMPS!r} * v(VDD) / {{vdd}} * (1 + {terms})",
        f"BQ1 VDD EQ1 I = {q1_amps!r} * v(VDD) / {{vdd}}",
        "RGATE GATE VSS 1meg",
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
    return run_bench("reference_core/startup", cell, folder, vdd=vdd)


def printed_figures(folder):
    run = subprocess.run(
        ["ngspice", "-b", "startup.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
        capture_output=True, text=True, timeout=120,
    )
    matches = (FIGURE.match(line.strip()) for line in (run.stdout + run.stderr).splitlines())
    return {match.group(1) for match in matches if match}


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_core_that_starts_reads_zero(tmp_path, vdd):
    figures = run_startup(core_standin(), tmp_path, vdd)
    assert figures["it_op_ua"] == pytest.approx(IT_AMPS * 1e6, rel=1e-6)
    assert figures["q1_op_ua"] == pytest.approx(Q1_AMPS * 1e6, rel=1e-6)
    assert figures["final_error_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("q1_ua,expected", [(1.9, 100), (2.1, 0)], ids=["false_state", "just_inside"])
def test_q1_at_the_false_state_bound(tmp_path, q1_ua, expected):
    # Both transients end at the operating point, so only Q1's current tells the false state
    figures = run_startup(core_standin(q1_amps=q1_ua * 1e-6), tmp_path)
    assert figures["q1_op_ua"] == pytest.approx(q1_ua, rel=1e-6)
    assert figures["final_error_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("error_pct", [1.1, 0.9], ids=["past", "inside"])
def test_settled_away_from_the_operating_point(tmp_path, sign, error_pct):
    shift = sign * error_pct / 100
    figures = run_startup(core_standin(shifts=(shift, shift, shift)), tmp_path)
    assert figures["final_error_pct"] == pytest.approx(error_pct, rel=1e-4)
    assert (figures["final_error_pct"] > ERROR_MAX) == (error_pct > ERROR_MAX)


@pytest.mark.parametrize(
    "shifts_pct",
    [(1.5, 0, 0), (0, 1.5, 0), (0, 0, 1.5), (1.2, 0, -0.6), (0.6, 0, -1.2), (-0.6, 0.3, 1.2)],
    ids=["fast", "medium", "slow", "fast_worse", "slow_worse", "slow_worse_fast_low"],
)
def test_worst_ramp_is_taken(tmp_path, shifts_pct):
    figures = run_startup(core_standin(shifts=[shift / 100 for shift in shifts_pct]), tmp_path)
    for ramp, shift in zip(RAMPS_US, shifts_pct):
        assert figures[f"ramp_{ramp}us_error_pct"] == pytest.approx(abs(shift), abs=1e-6)
    assert figures["final_error_pct"] == pytest.approx(max(abs(shift) for shift in shifts_pct), rel=1e-4)


@pytest.mark.parametrize("ramp_us", RAMPS_US)
def test_stopped_transient_gives_no_figure(tmp_path, ramp_us):
    with pytest.raises(BenchError, match="Timestep too small"):
        run_startup(core_standin(abort_ramp_us=ramp_us), tmp_path)
    assert printed_figures(tmp_path) == set()


def test_operating_point_off_the_rail_gives_no_figure(tmp_path):
    # Newton, gmin and source stepping fail, and ngspice's transient fallback holds the rail at zero
    with pytest.raises(BenchError, match="not at the full rail"):
        run_startup(core_standin(no_operating_point=True), tmp_path)
    assert printed_figures(tmp_path) == set()


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="unknown subckt"):
        run_startup("", tmp_path)


def test_cell_without_the_q1_port_fails(tmp_path):
    with pytest.raises(BenchError):
        run_startup(core_standin(ports="VDD VSS IT GATE AMP"), tmp_path)
    assert printed_figures(tmp_path) == set()


def devices(netlist):
    return {line.split()[0].lower() for line in netlist.read_text().splitlines() if line[:1].lower() == "x"}


def build_core(folder):
    built = subprocess.run(
        [sys.executable, "-m", "farbias.build", "netlist", "reference_core", "--out", str(folder / "build")],
        cwd=folder, env=dict(os.environ, PYTHONPATH=str(folder)), capture_output=True, text=True, timeout=300,
    )
    assert built.returncode == 0, built.stdout + built.stderr
    return folder / "build" / "netlist" / "reference_core.spice"


def test_fault_patch_removes_the_start_up_branch_alone(tmp_path):
    clean, patched = tmp_path / "clean", tmp_path / "patched"
    for copy in (clean, patched):
        shutil.copytree(ROOT / "farbias", copy / "farbias", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(
        ["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / FAULT["patch"])],
        cwd=patched, capture_output=True, text=True,
    )
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert not re.search(r"fuzz|offset", applied.stdout), applied.stdout
    assert applied.stdout.split() == ["patching", "file", "farbias/circuits/reference_core.py"]

    before, after = devices(build_core(clean)), devices(build_core(patched))
    assert before - after == START_UP_DEVICES
    assert after < before
