"""Write the netlists and layouts of the primitive cells into build/."""

import argparse
import sys
from pathlib import Path

from .blocks import BiasSource, ReferenceCore
from .cells import BLOCKS, PRIMITIVES
from .primitives import CentroidPair, GuardRingCell, NpnArray, PmosMirror, RppdArray, TrimLadder


def schematic(cell):
    from .circuits import primitives as circuits
    from .circuits.bias_source import bias_source
    from .circuits.reference_core import reference_core

    generator = {
        NpnArray: circuits.npn_array,
        RppdArray: circuits.rppd_array,
        GuardRingCell: circuits.guard_ring_cell,
        PmosMirror: circuits.mos_array,
        CentroidPair: circuits.mos_array,
        TrimLadder: circuits.trim_ladder,
        ReferenceCore: reference_core,
        BiasSource: bias_source,
    }[type(cell)]
    return generator(cell)


def draw(cell, path):
    from .layout import mos_array, npn_array, ring_cell, rppd_array, trim_ladder

    generator = {
        NpnArray: npn_array,
        RppdArray: rppd_array,
        GuardRingCell: ring_cell,
        PmosMirror: mos_array,
        CentroidPair: mos_array,
        TrimLadder: trim_ladder,
    }[type(cell)]
    return generator.draw(cell, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m farbias.build")
    parser.add_argument("view", choices=["netlist", "gds"])
    parser.add_argument("cells", nargs="*", help="cell names, every primitive (and block, for netlists) by default")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)

    # Blocks have schematics only until their layouts exist
    known = PRIMITIVES + BLOCKS if args.view == "netlist" else PRIMITIVES
    cells = [c for c in known if not args.cells or c.name in args.cells]
    unknown = set(args.cells) - {c.name for c in cells}
    if unknown:
        parser.error(f"unknown cells: {', '.join(sorted(unknown))}")

    for cell in cells:
        if args.view == "netlist":
            from .circuits import primitives as circuits

            path = args.out / "netlist" / f"{cell.name}.spice"
            circuits.write(schematic(cell), path)
        else:
            path = args.out / "gds" / f"{cell.name}.gds"
            draw(cell, path)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
