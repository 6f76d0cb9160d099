"""Usage: python -m farbias.sizing characterise    rewrite the device tables from ngspice runs on the kit
       python -m farbias.sizing report          the sizing code's figures for the cells in farbias.cells
"""

import argparse
import math
import sys
from dataclasses import replace

from . import bias_source, devices, reference_core, tables, trim_ladder


def report(ladders):
    table = devices.read_table()
    for params, targets in ladders:
        print(f"{params.name}: base {params.base}, {params.bits} bits, unit {params.unit_w_um:g} by {params.unit_l_um:g} um, "
              f"switch {params.switch_fingers} fingers of {', '.join(f'{w:g}' for w in params.switch_finger_um)} um")
        conditions = [(f"{p} rppd {r} {v} V", (p, r, v)) for p, r, v in trim_ladder.SIZING_CONDITIONS]
        conditions += list(trim_ladder.BENCH_CORNERS.items())
        for label, (process, res, vg) in conditions:
            figures = trim_ladder.evaluate(table, params, process, res, vg)
            x = " ".join(f"{value * 100:.3f}" for value in figures.x)
            print(f"  {label:>20}: down {figures.range_down_pct:.2f} up {figures.range_up_pct:.2f} "
                  f"step {figures.step_min_pct:.3f}..{figures.step_max_pct:.3f} % x {x} % "
                  f"mid {figures.resistance[2**(params.bits - 1)] / 1e3:.3f} kohm unit {figures.unit_ohm:.1f} ohm")


def report_core(params, device_tables):
    figures = reference_core.check(device_tables, params)
    nominal = figures.at("tt")
    mirror = params.mirror
    print(f"{params.name}: rppd unit {params.unit_w_um:g} by {params.unit_l_um:g} um ({figures.unit_ohm:.1f} ohm at tt, "
          f"{figures.rppd_tc_ppm:.0f} ppm/K over -20..85 C)")
    print(f"  R0 {params.r0_units} units {params.r0_units * figures.unit_ohm / 1e3:.3f} kohm "
          f"(Delta VBE / 4 uA = {figures.r0_units_ideal:.3f} units), "
          f"R1 {params.r1_units} units {params.r1_units * figures.unit_ohm / 1e3:.2f} kohm "
          f"(zero TC at {figures.r1_units_ideal:.2f} units), R1/R0 {params.r1_units / params.r0_units:.3f} "
          f"(zero TC {figures.r1_units_ideal / params.r0_units:.3f})")
    for units in sorted({math.floor(figures.r1_units_ideal), math.ceil(figures.r1_units_ideal)} - {params.r1_units}):
        other = reference_core.evaluate(device_tables, replace(params, r1_units=units))
        misses = "; ".join(other.misses()) or "meets every limit"
        print(f"  R1 of {units} units instead: drift at tt {other.drift_pct['tt'][0]:+.3f} %, {misses}")
    emission = " ".join(f"{n:.4f} at {t:g} C" for t, n in figures.emission.items())
    slopes = " and ".join(f"{slope * 1000:.3f}" for slope in figures.vbe_slope)
    print(f"  n {emission}; VBE slope at 4 uA {slopes} mV/K (typ, -20..27 and 27..85 C)")
    def size(mos):
        return f"{mos.w_um:g}/{mos.l_um:g} um in {mos.fingers}"

    pair = params.pair
    print(f"  mirror {mirror.w_um:g}/{mirror.l_um:g} um units of {mirror.fingers} fingers, M1:M2:M3 "
          f"{mirror.groups['M1']}:{mirror.groups['M2']}:{mirror.groups['M3']}; OTA1 pair {pair.groups['A']} units a side of "
          f"{pair.w_um:g}/{pair.l_um:g} um in {pair.fingers}, load {size(params.load)}, tail bias {size(params.tail_bias)}, "
          f"tail {size(params.tail)}; start-up sink {size(params.sink)}, pull-down {size(params.pull_down)}")
    print(f"  tt 27 C 1.2 V: Q1 {nominal.ptat_a * 1e6:.3f} uA, Delta VBE {nominal.delta_vbe * 1000:.2f} mV, "
          f"branch {nominal.branch_a * 1e6:.3f} uA, I_T {nominal.it_a * 1e6:.4f} uA, OTA1 tail {nominal.tail_a * 1e6:.3f} uA")
    low, high = reference_core.RAILS[0], reference_core.RAILS[-1]
    for corner in reference_core.CORNERS:
        cold, warm, hot = (figures.points[(corner, t, reference_core.NOMINAL_VDD)].it_a * 1e6 for t in tables.TEMPERATURES)
        value, temp = figures.drift_pct[corner]

        def change(temp, vdd):
            return (figures.points[(corner, temp, vdd)].it_a / figures.points[(corner, temp, reference_core.NOMINAL_VDD)].it_a - 1) * 100

        lines = ", ".join(f"{change(t, low):+.3f}/{change(t, high):+.3f} at {t:g} C" for t in tables.TEMPERATURES)
        print(f"  {corner:>6}: I_T {cold:.4f} {warm:.4f} {hot:.4f} uA at -20 27 85 C, drift {value:+.3f} % at {temp:g} C; "
              f"line {lines} % ({low:g}/{high:g} V); supply {figures.at(corner).supply_a * 1e6:.2f} uA")
    for device, (value, label) in figures.margins.items():
        print(f"  {device:>20}: {value * 1000:6.1f} mV over vdsat at worst, {label}")
    (low, low_label), (high, high_label) = figures.release_a
    print(f"  start-up release {low * 1e6:.3f} uA ({low_label}) to {high * 1e6:.3f} uA ({high_label}); "
          f"V_A - V_B there at least {figures.split_v[0] * 1000:.1f} mV ({figures.split_v[1]}); "
          f"release at most {figures.release_share[0] * 100:.0f} % of Q1 ({figures.release_share[1]})")
    print(f"  supply at most {figures.supply_ua[0]:.2f} uA at the corners ({figures.supply_ua[1]}), "
          f"{figures.supply_all_ua[0]:.2f} uA at any temperature and rail ({figures.supply_all_ua[1]}); "
          f"D1 - AMP at most {figures.balance_v[0] * 1000:+.1f} mV ({figures.balance_v[1]})")


def report_bias_source(params, device_tables, switch_table):
    figures = bias_source.check(device_tables, switch_table, params)
    stage, fanout = params.v_to_i, params.fanout

    def size(mos):
        return f"{mos.w_um:g}/{mos.l_um:g} um in {mos.fingers}"

    print(f"{params.name}: I_T {figures.it_a * 1e6:.4f} uA into R_T(16) {figures.ladder_ohm / 1e3:.3f} kohm "
          f"({figures.ladder_ohm / figures.unit_ohm:.3f} units of {figures.unit_ohm:.1f} ohm) at tt 27 C 1.2 V")
    print(f"  R_out {stage.out_units} units in {stage.out_strings} strings ({stage.out_share():g} units, "
          f"{stage.out_share() * figures.unit_ohm / 1e3:.3f} kohm; {figures.out_units_ideal:.3f} units for "
          f"{bias_source.MASTER_A * 1e6:g} uA): I_M {figures.master_a * 1e6:.3f} uA ({figures.master_off * 100:+.2f} %, "
          f"half a step {figures.master_tolerance * 50:.2f} %)")
    spread = figures.tap_factors.values()
    factors = " ".join(f"{corner} {value:.5f}" for corner, value in figures.tap_factors.items())
    print(f"  fan-out unit {size(fanout)}, groups {fanout.groups}; c {params.tap1_factor:.5f} at tt "
          f"({factors}; spread {(max(spread) / min(spread) - 1) * 100:.2f} %)")
    print(f"  OTA2 pair {stage.pair.groups['A']} units a side of {stage.pair.w_um:g}/{stage.pair.l_um:g} um in {stage.pair.fingers}, "
          f"tail {size(stage.tail)}, load {size(stage.load)}, second stage {size(stage.second)}, its load {size(stage.second_load)}; "
          f"M_n {size(stage.follower)}")
    nominal = figures.loops[("tt", reference_core.NOMINAL_TEMP, reference_core.NOMINAL_VDD, bias_source.CENTRE_CODE)]
    value, label = figures.phase_margin
    print(f"  Miller capacitor {size(stage.capacitor)} ({nominal.capacitor_farad * 1e12:.3f} pF at tt), Rz {stage.zero_units} units "
          f"({nominal.zero_ohm / 1e3:.2f} kohm); hand phase margin {nominal.degrees:.1f} deg at {nominal.crossover_hz / 1e6:.2f} MHz "
          f"at tt, least {value:.1f} deg at {label}")
    vgs, vgs_label = figures.capacitor_vgs
    (least_share, least_label), (most_share, _) = figures.capacitor_share
    (low, low_label), (high, high_label) = figures.offset_v
    print(f"  capacitor AMP - N1 at least {vgs * 1000:.0f} mV ({vgs_label}), {least_share * 100:.0f} to {most_share * 100:.0f} % "
          f"of its full gate capacitance (least at {least_label}); FB - V_T {low * 1000:+.2f} mV ({low_label}) "
          f"to {high * 1000:+.2f} mV ({high_label})")
    for device, (value, label) in figures.margins.items():
        print(f"  {device:>26}: {value * 1000:6.1f} mV over vdsat at worst, {label}")
    for device, (value, label) in figures.fanout_warm.items():
        print(f"  {device:>26}: {value * 1000:6.1f} mV over vdsat at 27 and 85 C (not held), {label}")
    worst = max(figures.line_pct.items(), key=lambda item: abs(item[1][0]))
    print(f"  line term at most {worst[1][0]:+.3f} % at {reference_core.condition_label(*worst[0], worst[1][1])}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m farbias.sizing")
    parser.add_argument("command", choices=["characterise", "report"])
    args = parser.parse_args(argv)
    if args.command == "characterise":
        print(f"wrote {devices.characterise()}")
        for path in tables.characterise():
            print(f"wrote {path}")
    else:
        # Imported here because the cell list reads the tables on import, and characterise must run without them
        from ..cells import BIAS_SOURCE, REFERENCE_CORE, TRIM_LADDERS

        report(TRIM_LADDERS)
        device_tables = tables.read_tables()
        report_core(REFERENCE_CORE, device_tables)
        report_bias_source(BIAS_SOURCE, device_tables, devices.read_table())
    return 0


if __name__ == "__main__":
    sys.exit(main())
