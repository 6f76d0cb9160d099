"""Hand sizing of the bias blocks from tables of the kit's devices, one module a block.

The package sits upstream of the cell list in farbias.cells and imports nothing from it. Only the command
line in __main__ reads the cell list, for its report.
"""


class SizingError(ValueError):
    pass
