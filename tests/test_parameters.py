import tomllib
from pathlib import Path

import pytest

from farbias.kit import KitError, kit_root
from farbias.placement import PlacementError, centroid, common_centroid
from farbias.primitives import CentroidPair, GuardRingCell, NpnArray, ParameterError, PmosMirror, RppdArray, TrimLadder

CASES = tomllib.loads((Path(__file__).parent / "cases" / "parameters.toml").read_text())
KINDS = {"npn": NpnArray, "rppd": RppdArray, "ring": GuardRingCell, "mirror": PmosMirror, "pair": CentroidPair, "trim": TrimLadder}


def build(kind, case):
    fields = {k: v for k, v in case.items() if k not in ("accepted", "refused")}
    return KINDS[kind](**fields)


@pytest.mark.parametrize(
    "kind,case",
    [(kind, case) for kind in KINDS for case in CASES[kind]],
    ids=lambda value: value if isinstance(value, str) else value["name"],
)
def test_parameter_limits(kind, case):
    params = build(kind, case)
    if case.get("accepted"):
        params.check()
    else:
        with pytest.raises(ParameterError, match=case["refused"]):
            params.check()


def test_every_case_says_what_it_expects():
    for kind in KINDS:
        for case in CASES[kind]:
            assert ("accepted" in case) != ("refused" in case), case["name"]


@pytest.mark.parametrize("groups", [{"A": 2, "B": 6}, {"B": 6, "A": 2}])
def test_centroids_in_either_group_order(groups):
    grid = common_centroid(groups, rows=2)
    for name in groups:
        assert centroid(grid, name) == (0.5, 1.5)
    assert sum(row.count("A") for row in grid) == 2


def test_centre_site_takes_the_odd_group():
    grid = common_centroid({"Q1": 1, "Q2": 8}, rows=3)
    assert grid[1][1] == "Q1"


def test_centroid_of_absent_group_fails():
    with pytest.raises(PlacementError):
        centroid([["A", "A"]], "B")


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        kit_root("nokit")


def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_root()


def test_pcell_imports_at_once_do_not_collide(tmp_path):
    # The kit's library once shared fixed temp file names, so parallel builds broke each other
    import subprocess
    import sys

    code = "from farbias.kit import load_pcells; load_pcells()"
    runs = [subprocess.Popen([sys.executable, "-c", code], stderr=subprocess.PIPE, text=True) for _ in range(8)]
    errors = [run.communicate()[1] for run in runs]
    assert all(run.returncode == 0 for run in runs), "\n".join(errors)
