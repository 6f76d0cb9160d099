import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))


@pytest.fixture(scope="session")
def gds_dir(tmp_path_factory):
    """Every primitive cell drawn once into a folder of the session's own."""
    from farbias.cells import PRIMITIVES
    from farbias.layout import mos_array, npn_array, ring_cell, rppd_array
    from farbias.primitives import CentroidPair, GuardRingCell, NpnArray, PmosMirror, RppdArray

    generators = {
        NpnArray: npn_array,
        RppdArray: rppd_array,
        GuardRingCell: ring_cell,
        PmosMirror: mos_array,
        CentroidPair: mos_array,
    }
    folder = tmp_path_factory.mktemp("gds")
    for cell in PRIMITIVES:
        generators[type(cell)].draw(cell, folder / f"{cell.name}.gds")
    return folder
