import ast
import csv
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from farbias.cells import TRIM_LADDERS
from farbias.kit import kit_root
from farbias.primitives import TrimLadder
from farbias.sizing import SizingError, devices, trim_ladder
from farbias.sizing.trim_ladder import Targets

ROOT = Path(__file__).parent.parent

DETECTOR = Targets(range_pct=25.5, step_pct=1.8)


@pytest.fixture(scope="module")
def table():
    return devices.read_table()


def test_detector_ladder_by_hand():
    # Base 40, five bits, every path 2 % of its segment: R(16) = 56.3 u, R(0) = 40.62 u, R(31) = 71 u
    figures = trim_ladder.ideal_figures(40, 5, 0.02)
    assert figures.range_down_pct == pytest.approx(15.68 / 56.3 * 100, rel=1e-9)
    assert figures.range_up_pct == pytest.approx(14.7 / 56.3 * 100, rel=1e-9)
    assert figures.step_max_pct == pytest.approx(0.98 / 56.3 * 100, rel=1e-9)
    assert figures.step_min_pct == pytest.approx(0.98 / 56.3 * 100, rel=1e-9)
    assert figures.x == pytest.approx((0.02,) * 5, rel=1e-9)
    assert not figures.misses(DETECTOR)


def test_five_percent_path_is_refused():
    figures = trim_ladder.ideal_figures(40, 5, 0.05)
    # R(16) = 56.75 u and R(31) = 71 u
    assert figures.range_up_pct == pytest.approx(14.25 / 56.75 * 100, rel=1e-9)
    misses = " ".join(figures.misses(DETECTOR))
    assert "range up 25.11 % is under 25.5 %" in misses
    assert "over 2 %" in misses


def test_first_plan_base_falls_under_the_row():
    # A base of 41 units with 5 % paths leaves under 25 % of range up
    assert trim_ladder.ideal_figures(41, 5, 0.05).range_up_pct < 25.0


@pytest.mark.parametrize(
    "field,offset",
    [("range_pct", +0.01), ("range_pct", -0.01), ("step_pct", -0.001), ("step_pct", +0.001), ("x_max", -0.0001), ("x_max", +0.0001)],
)
def test_each_target_just_past_and_inside(field, offset):
    figures = trim_ladder.ideal_figures(40, 5, 0.02)
    at = {"range_pct": figures.range_up_pct, "step_pct": figures.step_max_pct, "x_max": 0.02}[field]
    targets = replace(DETECTOR, **{field: at + offset})
    refused = bool(figures.misses(targets))
    past = offset > 0 if field == "range_pct" else offset < 0
    assert refused == past


def test_range_down_alone_can_miss():
    figures = trim_ladder.ideal_figures(40, 5, 0.02)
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
    figures = trim_ladder.figures_from(values, 40, 5)
    assert figures.step_max_pct == pytest.approx(1.3 / values[16] * 100)
    assert figures.step_min_pct == pytest.approx(0.5 / values[16] * 100)


@pytest.mark.parametrize("bit", [0, 4], ids=["lsb", "msb"])
def test_largest_path_at_either_end(bit):
    x = [0.01] * 5
    x[bit] = 0.03
    values = [40 + sum(2**k if code >> k & 1 else 2**k * x[k] for k in range(5)) for code in range(32)]
    figures = trim_ladder.figures_from(values, 40, 5)
    assert figures.x_max == pytest.approx(0.03, rel=1e-9)
    assert figures.x.index(figures.x_max) == bit


def test_shorted_segment_of_four_steps_back():
    values = [40 + sum(2**k for k in range(5) if code >> k & 1 and k != 2) for code in range(32)]
    figures = trim_ladder.figures_from(values, 40, 5)
    assert figures.step_min_pct == pytest.approx(-3 / values[16] * 100)
    assert "smallest step" in " ".join(figures.misses(DETECTOR))


def test_wrong_number_of_codes_fails():
    with pytest.raises(SizingError, match="31 resistances for 5 bits"):
        trim_ladder.figures_from([1.0] * 31, 40, 5)


def test_unit_from_sheet_and_heads():
    # A single unit of the kit's rppd reads 900.8 ohm in ngspice at res_typ
    assert devices.unit_ohm(2.0, 6.7) == pytest.approx(260 * 6.7 / 2.012 + 35, rel=1e-12)
    assert devices.unit_ohm(2.0, 6.7) == pytest.approx(900.8, abs=0.1)
    with pytest.raises(SizingError, match="unknown rppd corner 'nokit'"):
        devices.unit_ohm(2.0, 6.7, "nokit")


def test_missing_table_fails(tmp_path):
    with pytest.raises(SizingError, match="no switch table"):
        devices.read_table(tmp_path / "none.csv")


@pytest.mark.parametrize("row", ["tt,1.2,0,one,700", "tt,1.2,0,1.0,-5", "tt,1.2,0,1.0"], ids=["text", "negative", "short"])
def test_garbled_table_fails(tmp_path, row):
    path = tmp_path / "table.csv"
    path.write_text("process,vg,vs,wf_um,rho_ohm_um\n" + row + "\n")
    with pytest.raises(SizingError):
        devices.read_table(path)


def test_width_outside_the_table_fails(table):
    with pytest.raises(SizingError, match="outside the switch table"):
        devices.rho(table, "tt", 1.2, 12.0, 0.0)
    with pytest.raises(SizingError, match="has no nokit"):
        devices.rho(table, "nokit", 1.2, 1.0, 0.0)


def test_table_matches_a_fresh_run(tmp_path):
    fresh = devices.simulate("tt", (0.5, 4.0), tmp_path)
    with open(devices.TABLE) as stream:
        committed = {
            (row["process"], float(row["vg"]), float(row["vs"]), float(row["wf_um"])): float(row["rho_ohm_um"])
            for row in csv.DictReader(line for line in stream if not line.startswith("#"))
        }
    for process, vg, vs, width, value in fresh:
        assert committed[(process, vg, vs, width)] == pytest.approx(value, rel=1e-5)


def test_interpolation_against_a_second_simulation(table, tmp_path):
    # A finger width and a source voltage that the table does not hold
    width, vs = 7.4, 0.05
    rows = devices.simulate("sf", (width,), tmp_path, sources=(vs,))
    simulated = next(row[4] for row in rows if row[1] == 1.08)
    assert devices.rho(table, "sf", 1.08, width, vs) == pytest.approx(simulated, rel=0.01)


@pytest.mark.parametrize("params,targets", TRIM_LADDERS, ids=[p.name for p, _ in TRIM_LADDERS])
def test_sized_ladders_hold_their_targets(table, params, targets):
    found = trim_ladder.check(table, params, targets)
    for (process, res, vg), figures in found.items():
        assert figures.x_max <= trim_ladder.X_CEILING + 1e-9
        for bit in range(1, params.bits):
            assert trim_ladder._carry_excess(table, params, bit, process, res, vg) <= trim_ladder.CARRY_MARGIN + 1e-12
    for condition in trim_ladder.SIZING_CONDITIONS:
        assert trim_ladder._worst_x(table, params, 0, *condition) <= trim_ladder.X_DESIGN + 1e-9


def test_narrow_switches_are_refused(table):
    params, _ = TRIM_LADDERS[0]
    narrow = replace(params, switch_finger_um=(2.0, 1.0, 0.5, 0.3, 0.3))
    with pytest.raises(SizingError, match="shorting path of bit"):
        trim_ladder.check(table, narrow, DETECTOR)


def _spiceinit(folder):
    root = kit_root() / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted((root / "osdi").glob("*.osdi"))))
    return root


@pytest.mark.parametrize("process,res,vg", [*trim_ladder.SIZING_CONDITIONS, ("tt", "typ", 1.2)])
def test_ladder_switches_against_ngspice(table, tmp_path, process, res, vg):
    # Each switch of trim_ladder_5b as the schematic draws it (eight fingers, bulk at VSS), with its source
    # at the top of the open segments below it and the gate at the rail, against the sizing code's R_on.
    # The two agree within 0.4 %, and 1 % would catch a wrong finger count or a table read at the wrong width.
    params = dict((p.name, p) for p, _ in TRIM_LADDERS)["trim_ladder_5b"]
    root = _spiceinit(tmp_path)
    unit = devices.unit_ohm(params.unit_w_um, params.unit_l_um, res)
    sources = [trim_ladder.CURRENT_A * (2**bit - 1) * unit for bit in range(params.bits)]
    lines = [
        f"* trim_ladder_5b switches at their places, {process} {vg} V",
        f".lib {root / 'models' / 'cornerMOSlv.lib'} mos_{process}",
        ".temp 27",
        f"Vg g 0 {vg}",
    ]
    for bit, finger in enumerate(params.switch_finger_um):
        lines += [
            f"Vs{bit} s{bit} 0 {sources[bit]!r}",
            f"I{bit} 0 d{bit} {trim_ladder.CURRENT_A!r}",
            f"Xm{bit} d{bit} g s{bit} 0 sg13_lv_nmos w={finger * params.switch_fingers:.4f}u l={params.switch_l_um}u ng={params.switch_fingers} m=1",
        ]
    lines += [".control", "op"]
    for bit in range(params.bits):
        lines += [f"let r{bit} = (v(d{bit}) - v(s{bit})) / {trim_ladder.CURRENT_A!r}", f'echo "switch {bit} $&r{bit}"']
    (tmp_path / "switches.sp").write_text("\n".join(lines + [".endc", ".end", ""]))
    run = subprocess.run(
        ["ngspice", "-b", "switches.sp"], cwd=tmp_path, env=dict(os.environ, OMP_NUM_THREADS="1"),
        capture_output=True, text=True, timeout=120,
    )
    found = dict(re.findall(r"^switch (\d) (\S+)$", run.stdout, re.MULTILINE))
    assert run.returncode == 0 and len(found) == params.bits, run.stdout[-1500:] + run.stderr[-1500:]

    errors = []
    for bit in range(params.bits):
        simulated = float(found[str(bit)])
        errors.append(trim_ladder.switch_ohm(table, params, bit, process, vg, sources[bit]) / simulated - 1)
    worst = max(range(params.bits), key=lambda bit: abs(errors[bit]))
    print(f"{process} {vg} V: R_on of the sizing code {errors[worst] * 100:+.2f} % off ngspice at worst (bit {worst})")
    assert all(abs(error) <= 0.01 for error in errors), errors


@pytest.mark.parametrize("process,res,vg", [*trim_ladder.SIZING_CONDITIONS, ("tt", "typ", 1.2)])
def test_schematic_bench_against_the_sizing_code(table, tmp_path, process, res, vg):
    # The bench on the schematic has no wiring, so the sizing code runs without its allowance
    from bench_running import run_bench

    from farbias.build import schematic
    from farbias.cells import by_name
    from farbias.circuits.primitives import write

    params = by_name("trim_ladder_5b")
    netlist = tmp_path / "trim_ladder_5b.spice"
    write(schematic(params), netlist)
    root = _spiceinit(tmp_path)
    header = "\n".join([
        f".lib {root / 'models' / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {root / 'models' / 'cornerRES.lib'} res_{res}",
        ".temp 27",
        f".include {netlist}",
    ])
    figures = run_bench("trim5", header, tmp_path, vdd=vg)
    hand = trim_ladder.evaluate(table, params, process, res, vg, wiring=0.0)

    errors = [figures[f"x{bit}_pct"] / (hand.x[bit] * 100) - 1 for bit in range(5)]
    worst = max(range(5), key=lambda bit: abs(errors[bit]))
    centre = figures["mid_kohm"] / (hand.resistance[16] / 1e3) - 1
    print(f"{process} {vg} V: x {errors[worst] * 100:+.2f} % off the sizing code at worst (bit {worst}), R_T at the centre {centre * 100:+.4f} %")
    assert figures["unit_ohm"] == pytest.approx(hand.unit_ohm, rel=1e-3)
    assert abs(centre) <= 1e-3
    assert all(abs(error) <= 0.03 for error in errors), errors
    assert figures["step_max_pct"] == pytest.approx(hand.step_max_pct, rel=2e-3)
    assert figures["range_up_pct"] == pytest.approx(hand.range_up_pct, rel=2e-3)


@pytest.mark.parametrize("step,refused", [(0.0, True), (1e-6, False)], ids=["zero", "just_above"])
def test_smallest_step_must_be_above_zero(step, refused):
    values = [40.0 + code for code in range(32)]
    for code in range(8, 32):
        values[code] -= 1 - step
    figures = trim_ladder.figures_from(values, 40, 5)
    assert figures.step_min_pct == pytest.approx(step / values[16] * 100, abs=1e-12)
    assert any("smallest step" in text for text in figures.misses(Targets(range_pct=0, step_pct=100, x_max=1))) == refused


# Refusals of the device tables


@pytest.mark.parametrize("w_um,l_um,refused", [(0.0, 6.7, True), (1e-6, 6.7, False), (2.0, 0.0, True), (2.0, 1e-6, False)])
def test_unit_without_area_is_refused(w_um, l_um, refused):
    if refused:
        with pytest.raises(SizingError, match="has no area"):
            devices.unit_ohm(w_um, l_um)
    else:
        assert devices.unit_ohm(w_um, l_um) > 0


@pytest.mark.parametrize(
    "width,refused", [(0.3 - 1e-6, True), (0.3, False), (10.0, False), (10.0 + 1e-6, True)],
    ids=["under", "narrowest", "widest", "over"],
)
def test_finger_width_outside_the_table_is_refused(table, width, refused):
    if refused:
        with pytest.raises(SizingError, match="finger width .* is outside the switch table"):
            devices.rho(table, "ss", 1.08, width, 0.0)
    else:
        assert 0 < devices.rho(table, "ss", 1.08, width, 0.0) < 2000


@pytest.mark.parametrize(
    "vs,refused", [(-1e-6, True), (0.0, False), (0.15, False), (0.15 + 1e-6, True)],
    ids=["under", "bottom", "top", "over"],
)
def test_source_voltage_outside_the_table_is_refused(table, vs, refused):
    if refused:
        with pytest.raises(SizingError, match="source voltage .* is outside the switch table"):
            devices.rho(table, "ss", 1.08, 1.0, vs)
    else:
        assert 0 < devices.rho(table, "ss", 1.08, 1.0, vs) < 2000


def test_ladder_with_sources_outside_the_table_is_refused(table):
    # 300 um units put 43 kohm under bit 1's switch, 0.21 V at 5 uA
    with pytest.raises(SizingError, match="source voltage 0.21.* V is outside the switch table"):
        trim_ladder.size_ladder(table, "long", 4, 2, Targets(range_pct=0, step_pct=100), 2.0, 300.0, 8)


@pytest.mark.parametrize("vs,refused", [(0.15, True), (0.1499, False)], ids=["off", "just_on"])
def test_switch_off_is_refused(vs, refused):
    # read_table refuses a rho that is not finite, so only a table built here can hold an off switch
    table = {("tt", 1.2, 0.0): [(1.0, 800.0)], ("tt", 1.2, 0.15): [(1.0, float("inf"))]}
    if refused:
        with pytest.raises(SizingError, match="the switch is off at 0.15 V"):
            devices.rho(table, "tt", 1.2, 1.0, vs)
    else:
        # The conductance falls linearly to zero at 0.15 V
        assert devices.rho(table, "tt", 1.2, 1.0, vs) == pytest.approx(800.0 * 0.15 / 0.0001, rel=1e-6)


# Refusals of the ladder sizing

LOOSE = Targets(range_pct=0, step_pct=100)


def _lsb_limit_length(table):
    """Unit length at which a 10 um LSB switch of eight fingers is exactly X_DESIGN of its unit at the
    sizing condition that needs the longest unit."""
    lengths = []
    for process, res, vg in trim_ladder.SIZING_CONDITIONS:
        path = devices.rho(table, process, vg, 10.0, 0.0) / 80 + trim_ladder.WIRING_OHM
        unit = path * (1 - trim_ladder.X_DESIGN) / trim_ladder.X_DESIGN
        lengths.append((unit - 2 * devices.RPPD_HEAD_OHM_UM / 2.0) * (2.0 + devices.RPPD_DELTA_W_UM) / devices.RPPD_SHEET_OHM[res])
    return max(lengths)


@pytest.mark.parametrize("share,refused", [(1 - 1e-4, True), (1 + 1e-4, False)], ids=["past", "inside"])
def test_lsb_wider_than_the_table_is_refused(table, share, refused):
    # At 4.925 um (sf, 1.08 V) the widest finger in the table just holds the LSB path to 1.6 %
    length = _lsb_limit_length(table) * share
    assert length == pytest.approx(4.925, abs=0.001)
    if refused:
        with pytest.raises(SizingError, match="bit 0 needs fingers wider than 10 um for a path of 1.6 %"):
            trim_ladder.size_ladder(table, "short", 4, 2, LOOSE, 2.0, length, 8)
    else:
        assert trim_ladder.size_ladder(table, "short", 4, 2, LOOSE, 2.0, length, 8).switch_finger_um[0] == 10.0


def _carry_over_lsb_step(table, length, widths):
    """Largest carry step into bit 1 less the LSB step above it, in ohm, over the check conditions."""
    params = TrimLadder(
        name="long", base=4, bits=2, unit_w_um=2.0, unit_l_um=length, switch_fingers=8,
        switch_finger_um=widths, switch_l_um=devices.SWITCH_L_UM,
    )
    found = []
    for condition in trim_ladder.CHECK_CONDITIONS:
        values = trim_ladder.evaluate(table, params, *condition).resistance
        found.append((values[2] - values[1]) - (values[3] - values[2]))
    return max(found)


@pytest.mark.parametrize("length,refused", [(111.04, False), (111.05, True)], ids=["inside", "past"])
def test_carry_step_over_the_lsb_step_is_refused(table, length, refused):
    # On 111 um units bit 1 already sits at the narrowest finger. Just under 111.043 um the LSB needs
    # 0.56 um fingers and the carry step stays 1.9 ohm under the LSB step. Just over it 0.55 um fingers
    # hold the LSB path to 1.6 %, and then even 0.3 um fingers on bit 1 put the carry step 3.9 ohm over
    # it (ff, rppd bcs, 1.2 V), out of 12.8 kohm.
    if refused:
        assert _carry_over_lsb_step(table, length, (0.55, 0.3)) == pytest.approx(3.9, abs=0.1)
        with pytest.raises(SizingError, match="every switch width for bit 1 makes its carry step larger than the LSB step"):
            trim_ladder.size_ladder(table, "long", 4, 2, LOOSE, 2.0, length, 8)
    else:
        assert _carry_over_lsb_step(table, length, (0.56, 0.3)) == pytest.approx(-1.9, abs=0.1)
        assert trim_ladder.size_ladder(table, "long", 4, 2, LOOSE, 2.0, length, 8).switch_finger_um == (0.56, 0.3)


@pytest.mark.parametrize("passes,refused", [(2, True), (3, False)], ids=["past", "inside"])
def test_widths_that_keep_changing_are_refused(table, monkeypatch, passes, refused):
    # trim_ladder_4b settles on its third pass. The second puts bits 1 to 3 10 nm under the first, and the third repeats them
    params, targets = dict((p.name, (p, t)) for p, t in TRIM_LADDERS)["trim_ladder_4b"]
    monkeypatch.setattr(trim_ladder, "SIZING_PASSES", passes)
    arguments = (table, params.name, params.base, params.bits, targets, params.unit_w_um, params.unit_l_um, params.switch_fingers, params.columns)
    if refused:
        with pytest.raises(SizingError, match=r"still change after 2 passes: \[7.43, 3.68, 1.89, 1.0\]"):
            trim_ladder.size_ladder(*arguments)
    else:
        assert trim_ladder.size_ladder(*arguments) == params


# The package and its command


def test_sizing_imports_nothing_from_the_cell_list():
    # A fresh interpreter imports the package and every module of it but the command line, which alone
    # reads the cell list for its report
    script = """
import importlib, pkgutil, sys
import farbias.sizing
names = ["farbias.sizing"]
if hasattr(farbias.sizing, "__path__"):
    names += [module.name for module in pkgutil.walk_packages(farbias.sizing.__path__, "farbias.sizing.")]
for name in names:
    if not name.endswith("__main__"):
        print(name, importlib.import_module(name).__file__)
print("farbias.cells" in sys.modules)
"""
    run = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    *modules, cells = run.stdout.split("\n")[:-1]
    assert cells == "False"

    # Imports inside functions too, which sys.modules shows only once they run
    files = dict(line.split(" ", 1) for line in modules)
    for name, path in files.items():
        for node in ast.walk(ast.parse(Path(path).read_text())):
            if isinstance(node, ast.ImportFrom):
                imported = [node.module or ""] + [f"{node.module or ''}.{alias.name}" for alias in node.names]
            elif isinstance(node, ast.Import):
                imported = [alias.name for alias in node.names]
            else:
                continue
            assert not any(re.search(r"(^|\.)cells($|\.)", text) for text in imported), f"{name}: {ast.unparse(node)}"
    assert {"farbias.sizing", "farbias.sizing.devices", "farbias.sizing.trim_ladder"} <= set(files)


def test_report_command_prints_the_ladders():
    run = subprocess.run(
        [sys.executable, "-m", "farbias.sizing", "report"], cwd=ROOT, capture_output=True, text=True, timeout=120
    )
    assert run.returncode == 0, run.stderr
    for params, _ in TRIM_LADDERS:
        widths = ", ".join(f"{width:g}" for width in params.switch_finger_um)
        assert f"{params.name}: base {params.base}, {params.bits} bits" in run.stdout
        assert f"switch 8 fingers of {widths} um" in run.stdout


def test_ladder_widths_are_those_drawn():
    # The trim layouts were drawn for these widths, so a change to the sizing code must not move them
    widths = {params.name: params.switch_finger_um for params, _ in TRIM_LADDERS}
    assert widths == {
        "trim_ladder_5b": (7.43, 3.69, 1.9, 1.01, 0.55),
        "trim_ladder_4b": (7.43, 3.68, 1.89, 1.0),
        "trim_ladder_3b": (7.43, 3.68, 1.89),
    }
