"""Usage: python -m farbias.sizing characterise    rewrite the device tables from ngspice runs on the kit
       python -m farbias.sizing report          the sizing code's figures for the cells in farbias.cells
"""

import argparse
import math
import sys
from dataclasses import replace

from . import devices, reference_core, tables, trim_ladder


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
        from ..cells import REFERENCE_CORE, TRIM_LADDERS

        report(TRIM_LADDERS)
        report_core(REFERENCE_CORE, tables.read_tables())
    return 0


if __name__ == "__main__":
    sys.exit(main())
