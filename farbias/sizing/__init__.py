"""Hand sizing of the bias blocks from tables of the kit's devices, one module a block.

The package sits upstream of the cell list in farbias.cells and imports nothing from it. Only the command
line in __main__ reads the cell list, for its report.
"""


class SizingError(ValueError):
    pass


BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19


def thermal_voltage(temp_c=27.0):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)
