"""Usage: python -m farbias.sizing characterise    rewrite the switch table from ngspice runs on the kit
       python -m farbias.sizing report          the sizing code's figures for the ladders in farbias.cells
"""

import argparse
import sys

from . import devices, trim_ladder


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m farbias.sizing")
    parser.add_argument("command", choices=["characterise", "report"])
    args = parser.parse_args(argv)
    if args.command == "characterise":
        print(f"wrote {devices.characterise()}")
    else:
        # Imported here because the cell list reads the switch table on import, and characterise must run without one
        from ..cells import TRIM_LADDERS

        report(TRIM_LADDERS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
