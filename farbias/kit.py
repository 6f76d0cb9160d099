"""Process kit lookup and the SG13_dev PCell library."""

import os
import sys
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root(name=KIT):
    if name != KIT:
        raise KitError(f"unknown kit {name!r}: farbias is drawn for {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} is not installed under {pdk_root}")
    return root


def load_pcells(name=KIT):
    """Register the SG13_dev PCell library with klayout.db and return it."""
    import klayout.db as db

    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library

    klayout_dir = kit_root(name) / "libs.tech" / "klayout" / "python"
    for folder in (klayout_dir / "pycell4klayout-api" / "source" / "python", klayout_dir):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # The kit's module registers SG13_dev as a side effect of the import
    import sg13g2_pycell_lib  # noqa: F401

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the kit's PCell library SG13_dev did not register")
    return library
