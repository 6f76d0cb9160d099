"""Process kit lookup and the SG13_dev PCell library."""

import os
import sys
import tempfile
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

    # The kit's module registers SG13_dev as a side effect of the import. It writes preprocessed
    # modules under fixed names in the temp folder and deletes them, so two builds at once (the
    # sign-off's faults run in parallel) remove each other's files. Each import gets its own folder.
    with tempfile.TemporaryDirectory(prefix="farbias-pcells-") as private:
        shared, tempfile.tempdir = tempfile.tempdir, private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the kit's PCell library SG13_dev did not register")
    return library


# Rule values the layouts were checked with in DRC. The kit's own value is read and must agree.
CHECKED_RULES = {
    "Act_b": 0.21,
    "Cnt_a": 0.16,
    "Cnt_b": 0.18,
    "Cnt_c": 0.07,
    "M1_b": 0.18,
    "M1_c1": 0.05,
    "M1_d": 0.09,
    "NW_e": 0.24,
    "pSD_b": 0.31,
    "pSD_c1": 0.03,
    "pSD_d": 0.18,
    "nmos_minW": 0.15,
    "nmos_minL": 0.13,
    "pmos_minW": 0.15,
    "pmos_minL": 0.13,
    "rppd_minW": 0.5,
    "rppd_minL": 0.5,
    # Spaces beside wide lines: space, width and parallel run
    "M1_e": 0.22,
    "M1_e_w": 0.3,
    "M1_e_cr": 1.0,
    "M1_f": 0.6,
    "M1_f_w": 10.0,
    "M1_f_cr": 10.0,
    "Mn_e": 0.24,
    "Mn_e_w": 0.39,
    "Mn_e_cr": 1.0,
    "Mn_f": 0.6,
    "Mn_f_w": 10.0,
    "Mn_f_cr": 10.0,
}
_rules = {}


def tech_file(name=KIT):
    return kit_root(name) / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


def _um(value):
    """A techParams entry in um: either a number or a string such as '0.15u'."""
    if isinstance(value, (int, float)):
        return float(value)
    text = str(value).strip()
    if text.endswith("u"):
        text = text[:-1]
    return float(text)


def read_rules(path):
    """The checked rules as the given technology file states them."""
    import json

    try:
        params = json.loads(Path(path).read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"cannot read the kit's technology data {path}: {error}") from None
    rules = {}
    for key, expected in CHECKED_RULES.items():
        if key not in params:
            raise KitError(f"{path} has no rule {key}")
        try:
            value = _um(params[key])
        except ValueError:
            raise KitError(f"{path} gives rule {key} as {params[key]!r}, not a length") from None
        if abs(value - expected) > 1e-9:
            raise KitError(f"{path} gives {key} = {value} um, the layouts were checked with {expected} um")
        rules[key] = value
    return rules


def rules(name=KIT):
    """Kit rule values in um, read once from the PCells' technology data."""
    if name not in _rules:
        _rules[name] = read_rules(tech_file(name))
    return _rules[name]
