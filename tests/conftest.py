import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))


@pytest.fixture(scope="session")
def gds_dir(tmp_path_factory):
    """Every primitive cell drawn once into a folder of the session's own."""
    from farbias.build import draw
    from farbias.cells import PRIMITIVES

    folder = tmp_path_factory.mktemp("gds")
    for cell in PRIMITIVES:
        draw(cell, folder / f"{cell.name}.gds")
    return folder
