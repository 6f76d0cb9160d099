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

from farbias.blocks import Mos
from farbias.cells import REFERENCE_CORE, by_name
from farbias.primitives import CentroidPair, PmosMirror
from farbias.sizing import SizingError, reference_core, tables
from farbias.sizing.reference_core import LIMITS, Limits

ROOT = Path(__file__).parent.parent
TEMPLATE = by_name("pair_ota1_nmos")

# The set that the cell list held by hand before the sizing code sized it again
LITERAL = replace(
    REFERENCE_CORE,
    mirror=PmosMirror(name="pmos_mirror_core_l4", groups={"M1": 2, "M2": 2, "M3": 1}, w_um=80.0, l_um=4.0, fingers=8),
    pair=CentroidPair(name="pair_ota1_core", device="nmos", groups={"A": 4, "B": 4}, w_um=2.0, l_um=2.0, fingers=2, rows=2),
    unit_l_um=10.45,
    r1_units=38,
    load=Mos("pmos", 8.0, 4.0, 1),
    tail=Mos("nmos", 4.0, 4.0, 1),
    tail_bias=Mos("pmos", 16.0, 4.0, 2),
    sink=Mos("nmos", 0.15, 50.0, 1),
    pull_down=Mos("pmos", 2.0, 0.5, 1),
)


@pytest.fixture(scope="module")
def device_tables():
    return tables.read_tables()


@pytest.fixture(scope="module")
def figures(device_tables):
    return reference_core.evaluate(device_tables, REFERENCE_CORE)


@pytest.fixture(scope="module")
def points(device_tables):
    return [reference_core.operating(device_tables, REFERENCE_CORE, *key) for key in reference_core.conditions()]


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

    # Branch: Q1's 3.9995 uA and V_A / R1 = 0.7021 V / (38 * 2757.35 ohm) = 6.701 uA, 10.700 uA in all, so
    # M1's two 60 um units run at 0.0892 uA/um. M3 is one unit against M1's two, at 0.929 V against 0.498 V
    # source-drain: the line table at 0.09 uA/um gives 1.01448 (0.8 and 0.95 V: 1.01183, 1.0149) and 1.00319
    # (0.4 and 0.5 V: 0.999107, 1.00328), so I_T = 10.700 / 2 * 1.01448 / 1.00319 = 5.410 uA.
    assert REFERENCE_CORE.mirror.w_um == 60.0
    branch = ptat + 0.702126 / (38 * unit)
    m3 = 1.01183 + (0.929 - 0.8) / 0.15 * (1.0149 - 1.01183)
    m1 = 0.999107 + (0.498 - 0.4) / 0.1 * (1.00328 - 0.999107)
    it = branch / 2 * m3 / m1
    assert branch == pytest.approx(10.700e-6, rel=2e-4)
    assert branch / 120 * 1e6 == pytest.approx(0.0892e-6 * 1e6, rel=1e-3)
    assert it == pytest.approx(5.410e-6, rel=2e-4)

    nominal = figures.at("tt")
    assert figures.unit_ohm == pytest.approx(unit, rel=1e-6)
    assert nominal.delta_vbe == pytest.approx(delta, abs=2e-6)
    assert nominal.emission == pytest.approx(1.0252, abs=1e-4)
    assert nominal.ptat_a == pytest.approx(ptat, rel=1e-3)
    assert nominal.branch_a == pytest.approx(branch, rel=1e-3)
    assert nominal.it_a == pytest.approx(it, rel=1e-3)
    assert figures.r0_units_ideal == pytest.approx(delta / 4e-6 / unit, rel=1e-9)


def test_tail_bias_and_load_by_hand(device_tables, figures):
    # The tail bias is one 10 um finger against the mirror's six in a unit, at the gate line's density: a
    # sixth of M1's 5.35 uA, 0.89 uA, with its drain moving it by a few %. Each 5 um load carries half the
    # tail, at the same density, so that D1 sits within a few mV of AMP.
    nominal = figures.at("tt")
    assert (REFERENCE_CORE.tail_bias.w_um, REFERENCE_CORE.load.w_um) == (10.0, 5.0)
    assert nominal.bias_a == pytest.approx(nominal.branch_a / 2 / 6, rel=0.03)
    assert nominal.tail_a / 2 / REFERENCE_CORE.load.w_um == pytest.approx(nominal.tail_a / REFERENCE_CORE.tail_bias.w_um, rel=1e-12)
    assert abs(nominal.d1 - nominal.gate) < 0.005


def test_open_loop_split_vanishes_at_the_operating_point(device_tables, figures):
    # With M1 and M2 equal, V_A - V_B is zero at the current the closed loop settles on, and positive below it
    nominal = figures.at("tt")
    r0 = REFERENCE_CORE.r0_units * figures.unit_ohm
    r1 = REFERENCE_CORE.r1_units * figures.unit_ohm
    assert reference_core.split(device_tables, "typ", 27.0, r0, r1, 8.0, nominal.ptat_a) == pytest.approx(0.0, abs=2e-6)
    assert reference_core.split(device_tables, "typ", 27.0, r0, r1, 8.0, nominal.ptat_a / 4) > 0.02


def test_release_is_the_sink_at_the_release_node(device_tables, figures):
    point = figures.at("ss_wcs", -20.0, 1.08)
    sink = tables.sink_current(device_tables, "ss", -20.0, 1.08, point.release_node, (0.15, 20.0))
    assert point.release_a == pytest.approx(sink, rel=1e-9)
    assert 0.15 < point.release_node < 0.3


def _release_deck(folder, corner, temp, vdd):
    """The core with its gate line swept down and the loop open, as a list of (Q1, pull-down, tail, V_A - V_B)."""
    from bench_running import kit_models, run_ngspice

    from farbias.build import schematic
    from farbias.circuits.primitives import write
    from farbias.kit import kit_root

    process, hbt, res = reference_core.CORNERS[corner]
    netlist = folder / "reference_core.spice"
    write(schematic(REFERENCE_CORE), netlist)
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    (folder / "release.sp").write_text("\n".join([
        "* reference_core with its gate line swept, the loop open",
        kit_models(folder, process)[0],
        f".lib {models / 'cornerHBT.lib'} hbt_{hbt}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".temp {temp:g}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd:g}",
        "Xdut vdd 0 it gate amp eq1 reference_core",
        f"Vgate gate 0 {vdd - 0.15:g}",
        "Ramp amp 0 1e12",
        "Veq1 eq1 0 0",
        "Vit it load 0",
        "Rload load 0 50k",
        ".control",
        "save all @n.xdut.xmpull_down.nsg13_lv_pmos[ids] @n.xdut.xmtail.nsg13_lv_nmos[ids]",
        f"dc vgate {vdd - 0.15:g} {vdd - 0.75:g} -0.0005",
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
    run_ngspice(folder / "release.sp")
    found = [tuple(float(value) for value in line.split()) for line in (folder / "release.txt").read_text().splitlines() if line.strip()]
    assert len(found) == 1201
    return found


@pytest.mark.parametrize("corner,temp,vdd", [("ss_wcs", -20.0, 1.08), ("fs_wcs", -20.0, 1.32)], ids=["least_release", "least_split"])
def test_release_against_ngspice(tmp_path, figures, corner, temp, vdd):
    # The pull-down lets go (carries a tenth of OTA1's tail) at the least release and at the least V_A - V_B
    # of the sizing code. At commit cd1223f ngspice gave 0.505 uA and 26.2 mV at ss_wcs, -20 C, 1.08 V, and
    # 1.353 uA and 20.15 mV at fs_wcs, -20 C, 1.32 V, against 0.507 uA, 26.6 mV, 1.364 uA and 20.2 mV by hand.
    # Half or twice the current would move V_A - V_B by 3 mV or more.
    swept = _release_deck(tmp_path, corner, temp, vdd)
    crossing = next(index for index, point in enumerate(swept) if point[2] <= 0.1 * point[3])
    (_, q1_before, pull_before, tail_before, split_before), (_, q1, pull, tail, split) = swept[crossing - 1], swept[crossing]
    share = math.log(pull_before / (0.1 * tail_before)) / math.log(pull_before / pull)
    released = q1_before + share * (q1 - q1_before)
    opened = split_before + share * (split - split_before)
    hand = figures.at(corner, temp, vdd)
    print(f"release at {released * 1e6:.3f} uA and {opened * 1000:.2f} mV in ngspice, "
          f"{hand.release_a * 1e6:.3f} uA and {hand.split_v * 1000:.2f} mV by hand")
    assert hand.release_a == pytest.approx(released, rel=0.03)
    assert hand.split_v == pytest.approx(opened, abs=0.6e-3)


# The set in the cell list


def test_cell_list_holds_the_sized_set(device_tables, figures):
    params = reference_core.size(device_tables, by_name("npn_core_1x8"), TEMPLATE)
    assert params == REFERENCE_CORE
    assert not figures.misses()
    assert (params.mirror.w_um, params.mirror.l_um, params.mirror.fingers) == (60.0, 4.0, 6)
    assert (params.tail_bias.w_um, params.tail_bias.fingers, params.load.w_um, params.load.fingers) == (10.0, 1, 5.0, 1)
    assert (params.tail.w_um, params.tail.l_um) == (2.0, 4.0)
    assert (params.pair.name, params.pair.w_um, params.pair.l_um, params.pair.fingers) == ("pair_ota1_core", 1.0, 2.0, 2)
    assert (params.pull_down.w_um, params.pull_down.l_um, params.pull_down.fingers) == (20.0, 0.5, 2)
    assert (params.sink.w_um, params.sink.l_um) == (0.15, 20.0)


def test_literal_set_is_refused(device_tables):
    # Its 4/4 tail diode sits 44 mV over vdsat at ff_bcs, 85 C, 1.32 V (ngspice: 43.8 mV), and its 0.15/50 um
    # sink with the 2/0.5 um pull-down lets go at 0.17 uA (ngspice: 0.173 uA)
    found = reference_core.evaluate(device_tables, LITERAL)
    assert found.misses() == [
        "OTA1 tail diode is 44.1 mV over vdsat at ff_bcs 85 C 1.32 V, under 50 mV",
        "start-up releases at 0.172 uA of Q1's current at ss_wcs -20 C 1.08 V, under 0.5 uA",
    ]
    assert found.supply_ua == (pytest.approx(37.18, abs=0.01), "ff_bcs 27 C 1.2 V")


@pytest.mark.parametrize("units,refused", [(37, True), (38, False)])
def test_r1_of_smaller_drift_gives_way_to_the_supply(device_tables, units, refused):
    # 37 units drift less at tt (0.11 % against 0.17 %) but take 38.01 uA at ff_bcs
    found = reference_core.evaluate(device_tables, replace(REFERENCE_CORE, r1_units=units))
    assert abs(found.drift_pct["tt"][0]) == pytest.approx(0.111 if units == 37 else 0.168, abs=0.002)
    assert (found.supply_ua[0] > 38) == refused
    assert bool(found.misses()) == refused


# Each limit just past and just inside

# figure, and whether it must stay above its limit (else under it)
LIMIT_FIGURES = {
    "margin_v": (lambda f: min(v for v, _ in f.margins.values()), True),
    "line_pct": (lambda f: max(abs(v) for v, _ in f.line_pct.values()), False),
    "drift_pct": (lambda f: max(abs(v) for v, _ in f.drift_pct.values()), False),
    "split_v": (lambda f: f.split_v[0], True),
    "release_ua": (lambda f: f.release_a[0][0] * 1e6, True),
    "release_share": (lambda f: f.release_share[0], False),
    "supply_ua": (lambda f: f.supply_ua[0], False),
    "balance_v": (lambda f: abs(f.balance_v[0]), False),
    "r0_units_off": (lambda f: abs(f.r0_units - f.r0_units_ideal), False),
    "r1_units_off": (lambda f: abs(f.r1_units - f.r1_units_ideal), False),
}
WORDS = {
    "margin_v": "OTA1 pair, D1 side is 50.6 mV over vdsat at fs_wcs -20 C 1.08 V",
    "line_pct": "line term +0.415 % at ss_wcs -20 C",
    "drift_pct": "drift of I_T -0.227 % at ss_wcs",
    "split_v": "V_A - V_B at the start-up's release is 20.2 mV at fs_wcs -20 C 1.32 V",
    "release_ua": "start-up releases at 0.507 uA of Q1's current at ss_wcs -20 C 1.08 V",
    "release_share": "start-up releases at 44 % of Q1's current at fs_wcs -20 C 1.32 V",
    "supply_ua": "supply 37.47 uA at ff_bcs 27 C 1.2 V",
    "balance_v": "OTA1's D1 sits -4.4 mV from AMP at ff_bcs 85 C 1.32 V",
    "r0_units_off": "R0 of 5 units is not the nearest whole number",
    "r1_units_off": "R1 of 38 units is not next to the zero-TC value of 37.27",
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


def test_supply_design_limit_is_under_the_budget():
    budget = next(row for row in _limits_rows() if row["name"] == "core_supply")
    assert LIMITS.supply_ua == pytest.approx(0.95 * budget["max"])


def _limits_rows():
    import tomllib

    return tomllib.loads((ROOT / "signoff" / "reference_core.limits.toml").read_text())["spec"]


def test_r1_two_units_off_zero_tc_is_refused(figures):
    assert "R1 of 39 units is not next to" in " ".join(replace(figures, r1_units=39).misses())
    assert not replace(figures, r1_units=37).misses()


# The choices, each just past and just inside its limit


@pytest.mark.parametrize("offset,fingers", [(1e-6, 2), (-1e-6, 1)], ids=["inside", "past"])
def test_tail_bias_is_the_largest_within_the_supply(device_tables, offset, fingers):
    # With R1 of 38 units and the six-finger mirror, two fingers of tail bias take 39.55 uA at ff_bcs and one
    # finger 37.47 uA
    two = reference_core.choose_startup(
        device_tables,
        reference_core.choose_pair(
            device_tables, reference_core.choose_tail(device_tables, reference_core.with_tail_bias(REFERENCE_CORE, 2)), TEMPLATE
        ),
    )
    drawn = reference_core.evaluate(device_tables, two).supply_ua
    assert drawn == (pytest.approx(39.55, abs=0.01), "ff_bcs 27 C 1.2 V")
    limits = replace(LIMITS, supply_ua=drawn[0] + offset)
    chosen = reference_core.choose_tail_bias(device_tables, REFERENCE_CORE, TEMPLATE, limits)
    assert chosen.tail_bias.fingers == fingers


def test_supply_floor_is_under_the_supply(device_tables, figures):
    value, corner = reference_core.supply_floor(device_tables, REFERENCE_CORE)
    assert corner == "ff_bcs"
    assert figures.supply_ua[0] - 1.5 < value < figures.supply_ua[0]


def test_tail_bias_over_the_supply_floor_is_refused(device_tables):
    with pytest.raises(SizingError, match=r"tail bias of 2 fingers: supply at least 37.89 uA at ff_bcs") as error:
        reference_core.choose_tail_bias(device_tables, REFERENCE_CORE, TEMPLATE, replace(LIMITS, supply_ua=37.8), counts=(2,))
    assert "tail bias of 1" not in str(error.value)


def _with_pair(params, w_um, l_um):
    return replace(params, pair=reference_core.input_pair(TEMPLATE, w_um, l_um))


@pytest.mark.parametrize("offset,unit", [(-1e-6, (2.0, 1.0)), (1e-6, (1.0, 2.0))], ids=["inside", "past"])
def test_pair_is_the_first_over_the_margin(device_tables, offset, unit):
    # At the sized set the pairs keep 20.2 (4/1), 39.4 (2/1), 38.4 (2/2) and 50.6 mV (1/2), each on its D1 side
    # at fs_wcs, -20 C, 1.08 V
    margins = {}
    for w_um, l_um in reference_core.PAIR_UNITS_UM:
        trial = _with_pair(REFERENCE_CORE, w_um, l_um)
        margins[(w_um, l_um)] = reference_core.ota1_margin([reference_core.operating(device_tables, trial, *key) for key in reference_core.conditions()])
    assert [round(value * 1000, 1) for value, _ in margins.values()] == [20.2, 39.4, 38.4, 50.6]
    limits = replace(LIMITS, margin_v=margins[(2.0, 1.0)][0] + offset)
    chosen = reference_core.choose_pair(device_tables, REFERENCE_CORE, TEMPLATE, limits)
    assert (chosen.pair.w_um, chosen.pair.l_um) == unit


def test_first_pair_of_the_template_is_the_template():
    assert reference_core.input_pair(TEMPLATE, 4.0, 1.0) is TEMPLATE
    assert reference_core.input_pair(TEMPLATE, 2.0, 2.0) == LITERAL.pair


def test_no_pair_is_refused(device_tables):
    with pytest.raises(SizingError, match=r"no OTA1 pair keeps 51 mV over vdsat: 4/1 um: OTA1 pair, D1 side 20.2 mV"):
        reference_core.choose_pair(device_tables, REFERENCE_CORE, TEMPLATE, replace(LIMITS, margin_v=0.051))


@pytest.mark.parametrize("offset,tail", [(-1e-6, (2.0, 4.0)), (1e-6, (1.0, 4.0))], ids=["inside", "past"])
def test_tail_is_the_first_whose_diode_keeps_the_margin(device_tables, offset, tail):
    # The 4/4 diode keeps 36.1 mV and the 2/4 diode 72.0 mV at ff_bcs, 85 C, 1.32 V
    diode = reference_core.evaluate(device_tables, REFERENCE_CORE).margins["OTA1 tail diode"]
    assert (round(diode[0] * 1000, 1), diode[1]) == (72.0, "ff_bcs 85 C 1.32 V")
    chosen = reference_core.choose_tail(device_tables, REFERENCE_CORE, replace(LIMITS, margin_v=diode[0] + offset))
    assert (chosen.tail.w_um, chosen.tail.l_um) == tail


@pytest.mark.parametrize("offset,pull_down,sink", [(-1e-6, 20.0, 20.0), (1e-6, 40.0, 21.0)], ids=["inside", "past"])
def test_startup_is_the_first_within_the_release(device_tables, offset, pull_down, sink):
    # Just past the sized set's least release, the 20/0.5 um pull-down needs a shorter sink, with which V_A - V_B
    # falls under 20 mV, so the 40/0.5 um pull-down takes its place
    limits = replace(LIMITS, release_ua=reference_core.evaluate(device_tables, REFERENCE_CORE).release_a[0][0] * 1e6 + offset)
    chosen = reference_core.choose_startup(device_tables, REFERENCE_CORE, limits)
    assert (chosen.pull_down.w_um, chosen.sink.l_um) == (pull_down, sink)


@pytest.mark.parametrize("offset,pull_down", [(-1e-6, 20.0), (1e-6, 40.0)], ids=["inside", "past"])
def test_startup_is_the_first_over_the_split(device_tables, figures, offset, pull_down):
    chosen = reference_core.choose_startup(device_tables, REFERENCE_CORE, replace(LIMITS, split_v=figures.split_v[0] + offset))
    assert chosen.pull_down.w_um == pull_down


def test_startup_with_the_first_pull_down_alone_is_refused(device_tables):
    # With the 2/0.5 um pull-down the release spreads 3.9 to 1 over the corners, wider than the window
    # from 0.5 uA to where V_A - V_B falls to 20 mV
    with pytest.raises(SizingError, match=r"pull-down 2/0.5 um, sink 0.15/15.5 um: V_A - V_B 1\d.\d mV at ff_bcs -20 C 1.32 V"):
        reference_core.choose_startup(device_tables, REFERENCE_CORE, pull_downs=reference_core.PULL_DOWNS[:1])


def test_sink_search_walks_to_the_longest(device_tables):
    lengths = (40.0, 30.0, 20.0, 10.0)
    current = {0: 0.25, 1: 0.33, 2: 0.5, 3: 1.0}
    assert reference_core.longest_sink(lengths, current.get, 0.5) == 2
    assert reference_core.longest_sink(lengths, current.get, 0.5 + 1e-9) == 3
    assert reference_core.longest_sink(lengths, current.get, 0.25) == 0
    assert reference_core.longest_sink(lengths, current.get, 1.01) is None


def test_nothing_within_limits_is_refused(device_tables):
    with pytest.raises(SizingError, match=r"no mirror of 6 to 6 fingers meets the limits:\n6 fingers, R1 of 37 units, tail bias of 4 fingers"):
        reference_core.size(device_tables, by_name("npn_core_1x8"), TEMPLATE, limits=Limits(supply_ua=37.4), fingers=(6,))


def test_mirror_of_fewer_fingers_is_refused_for_headroom(device_tables):
    # Four fingers put the gate line lower, and no pair keeps OTA1 50 mV over vdsat at fs_wcs, -20 C, 1.08 V
    with pytest.raises(SizingError, match=r"4 fingers, R1 of 38 units, tail bias of 1 fingers: no OTA1 pair keeps 50 mV") as error:
        reference_core.size(device_tables, by_name("npn_core_1x8"), TEMPLATE, fingers=(4,))
    assert "1/2 um: OTA1 pair, D1 side 36.9 mV over vdsat at fs_wcs -20 C 1.08 V" in str(error.value)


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


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
def test_ota1_margin_in_both_orders(first):
    made = [
        SimpleNamespace(label="x", margins={"M1, M2": 0.01, "OTA1 tail": 0.09, "OTA1 pair, D1 side": 0.06}),
        SimpleNamespace(label="y", margins={"M1, M2": 0.2, "OTA1 tail": 0.05, "OTA1 pair, D1 side": 0.07}),
    ]
    if not first:
        made.reverse()
    assert reference_core.ota1_margin(made) == (0.05, ("OTA1 tail", "y"))


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
def test_startup_figures_in_both_orders(device_tables, points, first):
    ordered = points if first else list(reversed(points))
    least, greatest, opened, share = reference_core.startup(device_tables, REFERENCE_CORE, ordered)
    assert least[1] == "ss_wcs -20 C 1.08 V" and greatest[1] == "ff_bcs -20 C 1.32 V"
    assert opened[1] == "fs_wcs -20 C 1.32 V" and share[1] == "fs_wcs -20 C 1.32 V"
    assert least[0] == pytest.approx(0.507e-6, abs=1e-9)


@pytest.mark.parametrize("cold,hot,expected", [(0.98, 1.01, (-2.0, -20.0)), (0.99, 1.03, (3.0, 85.0))], ids=["cold", "hot"])
def test_drift_and_line_pick_the_larger_end(cold, hot, expected):
    made = {("tt", t, 1.2): SimpleNamespace(it_a=value) for t, value in ((-20.0, cold), (27.0, 1.0), (85.0, hot))}
    value, temp = reference_core.drift(made, "tt")
    assert (round(value, 9), temp) == expected
    rails = {("tt", 27.0, v): SimpleNamespace(it_a=value) for v, value in ((1.08, cold), (1.2, 1.0), (1.32, hot))}
    value, vdd = reference_core.line(rails, "tt", 27.0)
    assert (round(value, 9), vdd) == (expected[0], {-20.0: 1.08, 85.0: 1.32}[expected[1]])


def _tail_vdsat_raised(device_tables, process, volts):
    geometry = reference_core._geometry(REFERENCE_CORE.tail)
    mos = {
        key: [(d, g, s + volts) for d, g, s in entries] if key[:4] == (*geometry, process) else entries
        for key, entries in device_tables.mos.items()
    }
    return tables.Tables(device_tables.npn, device_tables.rppd, mos, device_tables.line, device_tables.sink)


@pytest.mark.parametrize("process,corner", [("ss", "ss_wcs"), ("ff", "ff_bcs")])
def test_worst_tail_corner_follows_the_table(device_tables, figures, process, corner):
    # The tail's vdsat raised by 0.2 V at one process moves its worst margin there, whichever it is
    raised = reference_core.evaluate(_tail_vdsat_raised(device_tables, process, 0.2), REFERENCE_CORE)
    value, label = raised.margins["OTA1 tail"]
    assert label.startswith(corner + " ")
    assert value < figures.margins["OTA1 tail"][0] - 0.1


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
    "sink_zero": ("sink", "0.15,20,tt,27,1.2,0.1,", 6, "0"),
    "sink_falling": ("sink", "0.15,20,tt,27,1.2,0.2,", 6, "0.01"),
    "nmos_line_header": ("nmos_line", "device,", 5, "density"),
    "npn_repeated": ("npn", "typ,27,4,", 2, "2"),
    "npn_falling": ("npn", "typ,27,4,", 3, "0.68"),
    "pmos_falling": ("pmos", "pmos,4,10,tt,27,0,diode,0.1,", 8, "0.3"),
    "pull_down_falling": ("pmos", "pmos,0.5,10,tt,27,0.3,diode,0.016,", 8, "0.01"),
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


def test_density_axes_that_differ_fail(device_tables):
    geometry = ("pmos", 0.5, 10.0)
    key = (*geometry, "tt", 27.0, 0.3, tables.DIODE)
    mos = dict(device_tables.mos)
    mos[key] = [(d * 1.01, g, s) for d, g, s in mos[key]]
    changed = tables.Tables(device_tables.npn, device_tables.rppd, mos, device_tables.line, device_tables.sink)
    with pytest.raises(SizingError, match="the densities differ between source voltages"):
        tables.mos_density(changed, geometry, "tt", 27.0, 0.4, vsb=0.35)


def test_lookups_outside_the_tables_fail(device_tables):
    with pytest.raises(SizingError, match=r"npn current in uA at typ 27 C: 20 is outside the table \(0.03125 to 16\)"):
        tables.vbe(device_tables, "typ", 27.0, 20e-6)
    with pytest.raises(SizingError, match="no entry for"):
        tables.vbe(device_tables, "typ", 0.0, 4e-6)
    with pytest.raises(SizingError, match="rppd length in um at typ 27 C: 25 is outside the table"):
        tables.rppd_ohm(device_tables, "typ", 27.0, 25.0)
    with pytest.raises(SizingError, match="the mos table has no pmos of 3 um with 10 um fingers"):
        tables.mos_bias(device_tables, ("pmos", 3.0, 10.0), "tt", 27.0, 0.1e-6)
    with pytest.raises(SizingError, match="holds the diode-connected device only"):
        tables.mos_bias(device_tables, ("pmos", 4.0, 10.0), "tt", 27.0, 0.1e-6, vds=0.3)
    with pytest.raises(SizingError, match="a drain voltage, which must be given"):
        tables.mos_bias(device_tables, ("nmos", 2.0, 0.5), "tt", 27.0, 0.06e-6, vsb=0.4)
    with pytest.raises(SizingError, match="source-bulk voltage: 0.7 is outside the table"):
        tables.mos_bias(device_tables, ("nmos", 2.0, 0.5), "tt", 27.0, 0.06e-6, vsb=0.7, vds=0.3)
    with pytest.raises(SizingError, match="holds 0 V only, not 0.1000 V"):
        tables.mos_bias(device_tables, ("pmos", 4.0, 10.0), "tt", 27.0, 0.1e-6, vsb=0.1)
    with pytest.raises(SizingError, match=r"density in uA/um at tt 27 C: 1.2 is outside the table \(0.02 to 1\)"):
        tables.mos_bias(device_tables, ("pmos", 4.0, 10.0), "tt", 27.0, 1.2e-6)
    with pytest.raises(SizingError, match="drain-source voltage at tt 27 C: 1.3 is outside the table"):
        tables.line_ratio(device_tables, "tt", 27.0, 0.1e-6, 1.3, ("pmos", 4.0, 10.0))
    with pytest.raises(SizingError, match="the line table has no nmos of 4 um with 3 um fingers"):
        tables.line_ratio(device_tables, "tt", 27.0, 0.5e-6, 0.3, ("nmos", 4.0, 3.0))
    with pytest.raises(SizingError, match="sink drain voltage at tt 27 C: 1.4 is outside the table"):
        tables.sink_current(device_tables, "tt", 27.0, 1.2, 1.4, (0.15, 20.0))
    with pytest.raises(SizingError, match=r"sink 1/L in 1/um at tt 27 C: 0.2 is outside the table"):
        tables.sink_current(device_tables, "tt", 27.0, 1.2, 0.5, (0.15, 5.0))
    with pytest.raises(SizingError, match="the sink table has no nmos 0.3 um wide"):
        tables.sink_current(device_tables, "tt", 27.0, 1.2, 0.5, (0.3, 20.0))


def test_density_inverts_the_bias_table(device_tables):
    for geometry, vsb in ((("pmos", 4.0, 8.0), 0.0), (("pmos", 0.5, 10.0), 0.35)):
        vgs, _ = tables.mos_bias(device_tables, geometry, "fs", 85.0, 0.07e-6, vsb=vsb)
        assert tables.mos_density(device_tables, geometry, "fs", 85.0, vgs, vsb=vsb) == pytest.approx(0.07e-6, rel=1e-9)


def test_sink_between_lengths_goes_as_one_over_length(device_tables):
    low = tables.sink_current(device_tables, "ff", -20.0, 1.32, 0.6, (0.15, 20.0))
    high = tables.sink_current(device_tables, "ff", -20.0, 1.32, 0.6, (0.15, 25.0))
    share = (1 / 22.5 - 1 / 20) / (1 / 25 - 1 / 20)
    assert tables.sink_current(device_tables, "ff", -20.0, 1.32, 0.6, (0.15, 22.5)) == pytest.approx(low + share * (high - low), rel=1e-12)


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


def test_pair_table_matches_a_fresh_run(tmp_path, device_tables):
    # The sized pair's geometry at fs, from a deck of its own: every held drain and source of the table
    geometry = reference_core._geometry(REFERENCE_CORE.pair)
    fresh = tables.simulate("nmos", ("fs", geometry), tmp_path)
    densities, sources, drains = tables.MOS_GEOMETRIES[geometry]
    assert len(fresh) == len(tables.TEMPERATURES) * len(densities) * len(sources) * len(drains)
    for device, l_um, finger_um, process, temp, vsb, drain, density, vgs, vdsat in fresh:
        entry = dict((d, (g, s)) for d, g, s in device_tables.mos[(device, l_um, finger_um, process, temp, vsb, drain)])
        assert entry[density] == (pytest.approx(vgs, abs=1e-6), pytest.approx(vdsat, abs=1e-6))


def _kit_deck(folder, title, lines, control):
    from bench_running import kit_models, run_ngspice

    deck = [f"* {title}", *kit_models(folder, "tt"), *lines, ".control", *control, ".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(deck))
    return run_ngspice(folder / "deck.sp")


def test_single_finger_load_has_the_table_dc(tmp_path, device_tables):
    # The sized load, 5/4 um in one finger, against the table's two fingers of 5 um, at 0.06 uA/um and 27 C
    load = REFERENCE_CORE.load
    assert load.fingers == 1
    output = _kit_deck(tmp_path, "one load, diode-connected", [
        "Vdd vdd 0 1.2",
        f"I1 d 0 {0.06 * load.w_um:g}u",
        f"Xm d d vdd vdd sg13_lv_pmos w={load.w_um:g}u l={load.l_um:g}u ng={load.fingers}",
    ], ["op", 'echo "vsg $&v(vdd) $&v(d)"'])
    rail, drain = (float(value) for value in re.search(r"^vsg (\S+) (\S+)$", output, re.MULTILINE).groups())
    table = tables.mos_bias(device_tables, reference_core._geometry(load), "tt", 27.0, 0.06e-6)[0]
    assert rail - drain == pytest.approx(table, abs=2e-5)


def test_sink_interpolation_against_ngspice(tmp_path, device_tables):
    # 22.5 um, between the table's 20 and 25 um, at tt, 27 C and a rail of 1.08 V, at the drain voltages where
    # the start-up lets go
    voltages = (0.2, 0.3, 0.5)
    lines = ["Vg g 0 1.08"]
    for index, vds in enumerate(voltages):
        lines += [f"Vd{index} d{index} 0 {vds:g}", f"Xs{index} d{index} g 0 0 sg13_lv_nmos w=0.15u l=22.5u ng=1"]
    output = _kit_deck(tmp_path, "start-up sink between table lengths", lines,
                       ["op", *[f'echo "sink {index} $&i(vd{index})"' for index in range(len(voltages))]])
    found = {int(index): -float(value) for index, value in re.findall(r"^sink (\d) (\S+)$", output, re.MULTILINE)}
    assert len(found) == len(voltages)
    for index, vds in enumerate(voltages):
        hand = tables.sink_current(device_tables, "tt", 27.0, 1.08, vds, (0.15, 22.5))
        print(f"{vds} V: {hand * 1e6:.5f} uA from the table, {found[index] * 1e6:.5f} uA in ngspice")
        assert hand == pytest.approx(found[index], rel=2e-3)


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
    # 2 or a swapped sign in either would be 0.08 % or more off. At commit cd1223f ngspice gave 5.4101 uA,
    # -0.169 % and +0.037 % at -20 and 85 C, and +0.412 % and -0.264 % at 1.08 and 1.32 V, -20 C.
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
    # The tilt I_T(85 C) - I_T(-20 C) at 37 and 38 units of R1 crossed zero at 37.38 units in ngspice and 37.28
    # by hand at commit cd1223f; the two must agree within 0.2 units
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
    assert "OTA1 pair 4 units a side of 1/2 um in 2, load 5/4 um in 1, tail bias 10/4 um in 1, tail 2/4 um in 1" in run.stdout
    assert "start-up sink 0.15/20 um in 1, pull-down 20/0.5 um in 2" in run.stdout
    assert "OTA1 pair, D1 side:   50.6 mV over vdsat at worst, fs_wcs -20 C 1.08 V" in run.stdout
    assert "start-up release 0.507 uA (ss_wcs -20 C 1.08 V) to 1.653 uA (ff_bcs -20 C 1.32 V)" in run.stdout
    assert "V_A - V_B there at least 20.2 mV (fs_wcs -20 C 1.32 V)" in run.stdout
