import csv
import math
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from farbias.cells import REFERENCE_CORE, by_name
from farbias.sizing import SizingError, reference_core, tables
from farbias.sizing.reference_core import LIMITS, Limits

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def device_tables():
    return tables.read_tables()


@pytest.fixture(scope="module")
def figures(device_tables):
    return reference_core.evaluate(device_tables, REFERENCE_CORE)


# A set worked by hand


def test_core_by_hand(device_tables, figures):
    # npn table, typ 27 C: VBE 0.702126 V at 4 uA and 0.646986 V at 0.5 uA, so Delta VBE = 55.140 mV and
    # n = 0.055140 / (0.0258649 * ln 8) = 1.0252. rppd table, typ 27 C: 2639.17 ohm at 10 um and 5208.34 ohm
    # at 20 um, so the 10.46 um unit is 2757.35 ohm and R0 = 5 units = 13786.8 ohm.
    assert REFERENCE_CORE.unit_l_um == 10.46 and REFERENCE_CORE.r0_units == 5 and REFERENCE_CORE.r1_units == 38
    unit = 2639.17 + 0.46 / 10 * (5208.34 - 2639.17)
    delta = 0.702126 - 0.646986
    ptat = delta / (5 * unit)
    assert unit == pytest.approx(2757.35, abs=0.01)
    assert ptat == pytest.approx(3.9995e-6, rel=1e-4)
    assert delta / (0.0258649 * math.log(8)) == pytest.approx(1.0252, abs=1e-4)

    # Branch: Q1's 3.9995 uA and V_A / R1 = 0.7021 V / (38 * 2757.35 ohm) = 6.701 uA, 10.700 uA in all.
    # M3 is one unit against M1's two, at 0.93 V against 0.50 V source-drain: the line table at 0.067 uA/um
    # gives 1.01452 and 1.00367, so I_T = 10.700 / 2 * 1.01452 / 1.00367 = 5.408 uA.
    branch = ptat + 0.702126 / (38 * unit)
    it = branch / 2 * 1.01452 / 1.00367
    assert branch == pytest.approx(10.700e-6, rel=2e-4)
    assert it == pytest.approx(5.408e-6, rel=2e-4)

    nominal = figures.at("tt")
    assert figures.unit_ohm == pytest.approx(unit, rel=1e-6)
    assert nominal.delta_vbe == pytest.approx(delta, abs=2e-6)
    assert nominal.emission == pytest.approx(1.0252, abs=1e-4)
    assert nominal.ptat_a == pytest.approx(ptat, rel=1e-3)
    assert nominal.branch_a == pytest.approx(branch, rel=1e-3)
    assert nominal.it_a == pytest.approx(it, rel=1e-3)
    assert figures.r0_units_ideal == pytest.approx(delta / 4e-6 / unit, rel=1e-9)


def test_open_loop_split_vanishes_at_the_operating_point(device_tables, figures):
    # With M1 and M2 equal, V_A - V_B is zero at the current the closed loop settles on, and positive below it
    nominal = figures.at("tt")
    r0 = REFERENCE_CORE.r0_units * figures.unit_ohm
    r1 = REFERENCE_CORE.r1_units * figures.unit_ohm
    assert reference_core.split(device_tables, "typ", 27.0, r0, r1, 8.0, nominal.ptat_a) == pytest.approx(0.0, abs=2e-6)
    assert reference_core.split(device_tables, "typ", 27.0, r0, r1, 8.0, nominal.ptat_a / 4) > 0.02


def test_release_is_the_sink_at_the_release_node(device_tables, figures):
    point = figures.at("ss_wcs", -20.0, 1.08)
    sink = tables.sink_current(device_tables, "ss", -20.0, 1.08, point.release_node)
    assert point.release_a == pytest.approx(sink, rel=1e-9)
    assert 0.1 < point.release_node < 0.3


def test_release_against_ngspice(tmp_path, figures):
    # The loop opened at the gate line, which is swept down at ss_wcs, -20 C, 1.08 V: the pull-down lets go
    # (carries a tenth of OTA1's tail) at 0.19 uA in Q1 and 23.5 mV from A to B in ngspice, against 0.194 uA
    # and 23.8 mV by hand. Half or twice the current would move V_A - V_B by 5 mV or more.
    from bench_running import kit_models, run_ngspice

    from farbias.build import schematic
    from farbias.circuits.primitives import write
    from farbias.kit import kit_root

    netlist = tmp_path / "reference_core.spice"
    write(schematic(REFERENCE_CORE), netlist)
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    (tmp_path / "release.sp").write_text("\n".join([
        "* reference_core with its gate line swept, the loop open",
        kit_models(tmp_path, "ss")[0],
        f".lib {models / 'cornerHBT.lib'} hbt_wcs",
        f".lib {models / 'cornerRES.lib'} res_wcs",
        ".temp -20",
        f".include {netlist}",
        "Vdd vdd 0 1.08",
        "Xdut vdd 0 it gate amp eq1 reference_core",
        "Vgate gate 0 0.7",
        "Ramp amp 0 1e12",
        "Veq1 eq1 0 0",
        "Vit it load 0",
        "Rload load 0 50k",
        ".control",
        "save all @n.xdut.xmpull_down.nsg13_lv_pmos[ids] @n.xdut.xmtail.nsg13_lv_nmos[ids]",
        "dc vgate 0.66 0.62 -0.0002",
        "let q1 = i(veq1)",
        "let pull = @n.xdut.xmpull_down.nsg13_lv_pmos[ids]",
        "let tail = @n.xdut.xmtail.nsg13_lv_nmos[ids]",
        "let split = v(xdut.a) - v(xdut.b)",
        "set wr_singlescale",
        "wrdata release.txt q1 pull tail split",
        ".endc",
        ".end",
        "",
    ]))
    run_ngspice(tmp_path / "release.sp")
    points = [tuple(float(value) for value in line.split()) for line in (tmp_path / "release.txt").read_text().splitlines() if line.strip()]
    assert len(points) == 201
    crossing = next(index for index, point in enumerate(points) if point[2] <= 0.1 * point[3])
    (_, q1_before, pull_before, tail_before, split_before), (_, q1, pull, tail, split) = points[crossing - 1], points[crossing]
    share = math.log(pull_before / (0.1 * tail_before)) / math.log(pull_before / pull)
    released = q1_before + share * (q1 - q1_before)
    opened = split_before + share * (split - split_before)
    hand = figures.at("ss_wcs", -20.0, 1.08)
    print(f"release at {released * 1e6:.3f} uA and {opened * 1000:.1f} mV in ngspice, "
          f"{hand.release_a * 1e6:.3f} uA and {hand.split_v * 1000:.1f} mV by hand")
    assert hand.release_a == pytest.approx(released, rel=0.15)
    assert hand.split_v == pytest.approx(opened, abs=1.5e-3)


# The set in the cell list


def test_cell_list_holds_the_sized_set(device_tables, figures):
    params = reference_core.size(device_tables, by_name("npn_core_1x8"), by_name("pair_ota1_nmos"))
    assert params == REFERENCE_CORE
    assert not figures.misses()
    assert (params.mirror.w_um, params.mirror.l_um, params.mirror.fingers) == (80.0, 4.0, 8)
    assert (params.tail_bias.w_um, params.tail_bias.fingers) == (32.0, 4)


def test_first_set_misses_the_supply(device_tables):
    # 10 um units (R0 13.2 kohm, 4.18 uA) with R1 of 38 units: 41.5 uA at ff_bcs, which ngspice gives as 41.6 uA
    first = replace(REFERENCE_CORE, unit_l_um=10.0)
    found = reference_core.evaluate(device_tables, first)
    assert found.supply_ua == (pytest.approx(41.51, abs=0.01), "ff_bcs 27 C 1.2 V")
    assert found.misses() == ["supply 41.51 uA at ff_bcs 27 C 1.2 V is over 40 uA"]


@pytest.mark.parametrize("units,refused", [(37, True), (38, False)])
def test_r1_of_smaller_drift_gives_way_to_the_supply(device_tables, units, refused):
    # 37 units drift less at tt (0.10 % against 0.17 %) but take 40.32 uA at ff_bcs
    found = reference_core.evaluate(device_tables, replace(REFERENCE_CORE, r1_units=units))
    assert abs(found.drift_pct["tt"][0]) == pytest.approx(0.105 if units == 37 else 0.171, abs=0.002)
    assert (found.supply_ua[0] > 40) == refused
    assert bool(found.misses()) == refused


# Each limit just past and just inside

# figure, and whether it must stay above its limit (else under it)
LIMIT_FIGURES = {
    "margin_v": (lambda f: min(v for v, _ in f.margins.values()), True),
    "line_pct": (lambda f: max(abs(v) for v, _ in f.line_pct.values()), False),
    "drift_pct": (lambda f: max(abs(v) for v, _ in f.drift_pct.values()), False),
    "split_v": (lambda f: f.split_v[0], True),
    "release_share": (lambda f: f.release_share[0], False),
    "supply_ua": (lambda f: f.supply_ua[0], False),
    "balance_v": (lambda f: abs(f.balance_v[0]), False),
    "r0_units_off": (lambda f: abs(f.r0_units - f.r0_units_ideal), False),
    "r1_units_off": (lambda f: abs(f.r1_units - f.r1_units_ideal), False),
}
WORDS = {
    "margin_v": "OTA1 pair, D1 side is 53.6 mV over vdsat at fs_wcs -20 C 1.08 V",
    "line_pct": "line term +0.398 % at ",
    "drift_pct": "drift of I_T -0.229 % at ss_wcs",
    "split_v": "V_A - V_B at the start-up's release is 23.8 mV at ss_wcs -20 C 1.08 V",
    "release_share": "start-up releases at 21 % of Q1's current at ff_bcs -20 C 1.32 V",
    "supply_ua": "supply 39.74 uA at ff_bcs 27 C 1.2 V",
    "balance_v": "OTA1's D1 sits -6.1 mV from AMP at ff_bcs 85 C 1.32 V",
    "r0_units_off": "R0 of 5 units is not the nearest whole number",
    "r1_units_off": "R1 of 38 units is not next to the zero-TC value of 37.24",
}


@pytest.mark.parametrize("offset", [-1e-6, 1e-6], ids=["under", "over"])
@pytest.mark.parametrize("field", list(LIMIT_FIGURES))
def test_each_limit_just_past_and_inside(figures, field, offset):
    value, floor = LIMIT_FIGURES[field]
    limit = value(figures) + offset
    misses = figures.misses(replace(LIMITS, **{field: limit}))
    refused = offset > 0 if floor else offset < 0
    assert len(misses) == int(refused), misses
    if refused:
        assert WORDS[field] in misses[0]


def test_r1_two_units_off_zero_tc_is_refused(figures):
    assert "R1 of 39 units is not next to" in " ".join(replace(figures, r1_units=39).misses())
    assert not replace(figures, r1_units=37).misses(replace(LIMITS, supply_ua=41))


def test_nothing_within_limits_is_refused(device_tables):
    with pytest.raises(SizingError, match=r"no mirror of 8 to 8 fingers meets the limits:\n8 fingers, R1 of 37 units: .*supply 40.32 uA"):
        reference_core.size(device_tables, by_name("npn_core_1x8"), by_name("pair_ota1_nmos"), limits=Limits(supply_ua=39.7), fingers=(8,))


def test_mirror_of_fewer_fingers_is_refused_for_headroom(device_tables):
    # Six fingers leave OTA1's pair under 50 mV at fs_wcs, -20 C, 1.08 V, since the gate line sits lower
    found = reference_core.evaluate(device_tables, replace(REFERENCE_CORE, mirror=reference_core._mirror(6)))
    assert found.margins["OTA1 pair, D1 side"][0] < 0.05
    assert found.margins["OTA1 pair, D1 side"][1] == "fs_wcs -20 C 1.08 V"


def test_mirror_of_another_length_is_refused(device_tables):
    mirror = replace(REFERENCE_CORE.mirror, l_um=2.0)
    with pytest.raises(SizingError, match="the mirror is drawn with L = 4 um, not 2 um"):
        reference_core.evaluate(device_tables, replace(REFERENCE_CORE, mirror=mirror))


# Worst-picking in both orders


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
def test_least_and_greatest_in_both_orders(first):
    items = [(0.07, "a"), (0.03, "b"), (0.09, "c")]
    if not first:
        items.reverse()
    assert reference_core.least(items) == (0.03, "b")
    assert reference_core.greatest(items) == (0.09, "c")
    with pytest.raises(SizingError):
        reference_core.least([])


@pytest.mark.parametrize("cold,hot,expected", [(0.98, 1.01, (-2.0, -20.0)), (0.99, 1.03, (3.0, 85.0))], ids=["cold", "hot"])
def test_drift_and_line_pick_the_larger_end(cold, hot, expected):
    points = {("tt", t, 1.2): SimpleNamespace(it_a=value) for t, value in ((-20.0, cold), (27.0, 1.0), (85.0, hot))}
    value, temp = reference_core.drift(points, "tt")
    assert (round(value, 9), temp) == expected
    rails = {("tt", 27.0, v): SimpleNamespace(it_a=value) for v, value in ((1.08, cold), (1.2, 1.0), (1.32, hot))}
    value, vdd = reference_core.line(rails, "tt", 27.0)
    assert (round(value, 9), vdd) == (expected[0], {-20.0: 1.08, 85.0: 1.32}[expected[1]])


def _tail_vdsat_raised(device_tables, process, volts):
    mos = {
        key: [(d, g, s + volts) for d, g, s in points] if key[:4] == ("nmos", 4.0, 4.0, process) else points
        for key, points in device_tables.mos.items()
    }
    return tables.Tables(device_tables.npn, device_tables.rppd, mos, device_tables.line, device_tables.sink)


@pytest.mark.parametrize("process,corner", [("ss", "ss_wcs"), ("ff", "ff_bcs")])
def test_worst_tail_corner_follows_the_table(device_tables, process, corner):
    # The tail's vdsat raised by 0.2 V at one process moves its worst margin there, whichever it is
    found = reference_core.evaluate(device_tables, REFERENCE_CORE)
    raised = reference_core.evaluate(_tail_vdsat_raised(device_tables, process, 0.2), REFERENCE_CORE)
    value, label = raised.margins["OTA1 tail"]
    assert label.startswith(corner + " ")
    assert value < found.margins["OTA1 tail"][0] - 0.1


# Device tables


def _copy_tables(folder):
    for name in tables.FILES.values():
        shutil.copy(tables.DATA / name, folder / name)


@pytest.mark.parametrize("kind", list(tables.FILES))
def test_missing_table_fails(tmp_path, kind):
    _copy_tables(tmp_path)
    (tmp_path / tables.FILES[kind]).unlink()
    with pytest.raises(SizingError, match=f"no {kind} table at"):
        tables.read_tables(tmp_path)


# kind, the start of the row, the column to change and its new text (None drops it, a list appends)
GARBLES = {
    "npn_text": ("npn", "typ,27,4,", 3, "high"),
    "npn_short": ("npn", "typ,27,4,", 3, None),
    "npn_long": ("npn", "typ,27,4,", 3, ["0.702126", "1"]),
    "npn_not_a_diode": ("npn", "typ,27,4,", 3, "0.0"),
    "rppd_negative": ("rppd", "typ,27,1,10,", 4, "-2639.17"),
    "pmos_nan": ("pmos", "pmos,4,10,tt,27,0,diode,0.05,", 7, "nan"),
    "nmos_drain": ("nmos", "nmos,4,4,tt,27,0,diode,", 6, "diod"),
    "pmos_line_device": ("pmos_line", "pmos,4,10,tt,27,0.03,0.2,", 0, "nmos"),
    "sink_zero": ("sink", "0.15,40,tt,27,1.2,0.1,", 6, "0"),
    "nmos_line_header": ("nmos_line", "device,", 5, "density"),
    "npn_repeated": ("npn", "typ,27,4,", 2, "2"),
    "npn_falling": ("npn", "typ,27,4,", 3, "0.68"),
    "pmos_falling": ("pmos", "pmos,4,10,tt,27,0,diode,0.1,", 8, "0.3"),
}


@pytest.mark.parametrize("case", list(GARBLES))
def test_garbled_table_fails(tmp_path, case):
    kind, start, column, text = GARBLES[case]
    _copy_tables(tmp_path)
    path = tmp_path / tables.FILES[kind]
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(start))
    cells = lines[index].split(",")
    if text is None:
        del cells[column]
    elif isinstance(text, list):
        cells[column:column + 1] = text
    else:
        cells[column] = text
    lines[index] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizingError):
        tables.read_tables(tmp_path)


def test_lookups_outside_the_tables_fail(device_tables):
    with pytest.raises(SizingError, match=r"npn current in uA at typ 27 C: 20 is outside the table \(0.03125 to 16\)"):
        tables.vbe(device_tables, "typ", 27.0, 20e-6)
    with pytest.raises(SizingError, match="no entry for"):
        tables.vbe(device_tables, "typ", 0.0, 4e-6)
    with pytest.raises(SizingError, match="rppd length in um at typ 27 C: 25 is outside the table"):
        tables.rppd_ohm(device_tables, "typ", 27.0, 25.0)
    with pytest.raises(SizingError, match="the mos table has no pmos of 2 um with 10 um fingers"):
        tables.mos_bias(device_tables, ("pmos", 2.0, 10.0), "tt", 27.0, 0.1e-6)
    with pytest.raises(SizingError, match="holds the diode-connected device only"):
        tables.mos_bias(device_tables, ("pmos", 4.0, 10.0), "tt", 27.0, 0.1e-6, vds=0.3)
    with pytest.raises(SizingError, match="a drain voltage, which must be given"):
        tables.mos_bias(device_tables, ("nmos", 1.0, 2.0), "tt", 27.0, 0.06e-6, vsb=0.4)
    with pytest.raises(SizingError, match="source-bulk voltage: 0.7 is outside the table"):
        tables.mos_bias(device_tables, ("nmos", 1.0, 2.0), "tt", 27.0, 0.06e-6, vsb=0.7, vds=0.3)
    with pytest.raises(SizingError, match="holds 0 V only, not 0.1000 V"):
        tables.mos_bias(device_tables, ("pmos", 4.0, 10.0), "tt", 27.0, 0.1e-6, vsb=0.1)
    with pytest.raises(SizingError, match=r"density in uA/um at tt 27 C: 0.6 is outside the table \(0.02 to 0.5\)"):
        tables.mos_bias(device_tables, ("pmos", 4.0, 10.0), "tt", 27.0, 0.6e-6)
    with pytest.raises(SizingError, match="drain-source voltage at tt 27 C: 1.2 is outside the table"):
        tables.line_ratio(device_tables, "tt", 27.0, 0.1e-6, 1.2)
    with pytest.raises(SizingError, match="sink drain voltage at tt 27 C: 1.4 is outside the table"):
        tables.sink_current(device_tables, "tt", 27.0, 1.2, 1.4)


def test_density_inverts_the_bias_table(device_tables):
    geometry = ("pmos", 4.0, 8.0)
    vgs, _ = tables.mos_bias(device_tables, geometry, "fs", 85.0, 0.07e-6)
    assert tables.mos_density(device_tables, geometry, "fs", 85.0, vgs) == pytest.approx(0.07e-6, rel=1e-9)


def test_table_matches_a_fresh_run(tmp_path):
    fresh = tables.simulate("npn", "wcs", tmp_path)
    with open(tables.DATA / tables.FILES["npn"]) as stream:
        committed = {
            (row["hbt"], float(row["temp_c"]), float(row["ie_ua"])): float(row["vbe_v"])
            for row in csv.DictReader(line for line in stream if not line.startswith("#"))
        }
    assert len(fresh) == len(tables.TEMPERATURES) * len(tables.NPN_CURRENTS_UA)
    for hbt, temp, current, value in fresh:
        assert committed[(hbt, temp, current)] == pytest.approx(value, abs=1e-6)


def test_tables_say_they_are_generated():
    for name in tables.FILES.values():
        first = (tables.DATA / name).read_text().splitlines()[0]
        assert first.startswith("# Generated by python -m farbias.sizing characterise from ngspice runs")


# Against ngspice on the generated netlist


def _core_deck(folder, params, conditions):
    """I_T, Q1's current and the supply of the core's schematic at tt, as benches/reference_core/op.sp loads it."""
    from bench_running import kit_models, run_ngspice

    from farbias.build import schematic
    from farbias.circuits.primitives import write
    from farbias.kit import kit_root

    netlist = Path(folder).resolve() / f"{params.name}_{params.r1_units}.spice"
    write(schematic(params), netlist)
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = [
        "* reference_core against the sizing code",
        kit_models(folder, "tt")[0],
        f".lib {models / 'cornerHBT.lib'} hbt_typ",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".include {netlist}",
        "Vdd vdd 0 1.2",
        "Xdut vdd 0 it gate amp eq1 reference_core",
        "Vloop gate amp 0",
        "Veq1 eq1 0 0",
        "Vit it load 0",
        "Rload load 0 50k",
        ".control",
    ]
    for temp, vdd in conditions:
        lines += [f"set temp = {temp:g}", f"alter vdd = {vdd:g}", "op", f'echo "core {temp:g} {vdd:g} $&i(vit) $&i(veq1) $&i(vdd)"']
    path = Path(folder) / f"core_{params.r1_units}.sp"
    path.write_text("\n".join(lines + [".endc", ".end", ""]))
    found = re.findall(r"^core (\S+) (\S+) (\S+) (\S+) (\S+)$", run_ngspice(path), re.MULTILINE)
    assert len(found) == len(conditions)
    return {(float(t), float(v)): (float(it), float(q1), -float(supply)) for t, v, it, q1, supply in found}


def test_current_and_drift_against_ngspice(tmp_path, figures):
    # The sizing code's I_T within 0.5 % of ngspice, its drift and line term within 0.05 % of I_T: a factor of
    # 2 or a swapped sign in either would be 0.08 % or more off. At the sizing commit ngspice gave 5.4150 uA,
    # -0.179 % and +0.060 % at -20 and 85 C, and +0.411 % and -0.271 % at 1.08 and 1.32 V, -20 C.
    conditions = [(-20.0, 1.2), (27.0, 1.2), (85.0, 1.2), (-20.0, 1.08), (-20.0, 1.32)]
    simulated = _core_deck(tmp_path, REFERENCE_CORE, conditions)
    hand = {key: figures.points[("tt", *key)] for key in conditions}

    nominal = simulated[(27.0, 1.2)]
    assert hand[(27.0, 1.2)].it_a == pytest.approx(nominal[0], rel=5e-3)
    assert hand[(27.0, 1.2)].ptat_a == pytest.approx(nominal[1], rel=5e-3)
    assert hand[(27.0, 1.2)].supply_a == pytest.approx(nominal[2], rel=5e-3)
    for key in conditions:
        reference = (27.0, 1.2) if key[1] == 1.2 else (-20.0, 1.2)
        simulated_change = (simulated[key][0] / simulated[reference][0] - 1) * 100
        hand_change = (hand[key].it_a / hand[reference].it_a - 1) * 100
        print(f"{key}: I_T changes {hand_change:+.3f} % by hand, {simulated_change:+.3f} % in ngspice")
        assert hand_change == pytest.approx(simulated_change, abs=0.05)


def test_zero_tc_ratio_against_ngspice(tmp_path, device_tables, figures):
    # The tilt I_T(85 C) - I_T(-20 C) at 37 and 38 units of R1 crosses zero at 37.29 units in ngspice and 37.25
    # by hand; the two must agree within 0.2 units, a tenth of what a swapped mirror term moves it
    tilts = []
    for units in (37, 38):
        simulated = _core_deck(tmp_path, replace(REFERENCE_CORE, r1_units=units), [(-20.0, 1.2), (85.0, 1.2)])
        tilts.append(simulated[(85.0, 1.2)][0] - simulated[(-20.0, 1.2)][0])
    crossing = 37 - tilts[0] / (tilts[1] - tilts[0])
    print(f"zero TC at {crossing:.3f} units in ngspice, {figures.r1_units_ideal:.3f} by hand")
    assert crossing == pytest.approx(figures.r1_units_ideal, abs=0.2)


# The command


def test_report_prints_the_core():
    run = subprocess.run([sys.executable, "-m", "farbias.sizing", "report"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert "reference_core: rppd unit 1 by 10.46 um" in run.stdout
    assert "R0 5 units 13.787 kohm" in run.stdout and "R1 38 units" in run.stdout and "R1/R0 7.600" in run.stdout
    assert "OTA1 pair, D1 side:   53.6 mV over vdsat at worst, fs_wcs -20 C 1.08 V" in run.stdout
    assert "start-up release 0.194 uA (ss_wcs -20 C 1.08 V) to 0.786 uA (ff_bcs -20 C 1.32 V)" in run.stdout
