import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from farbias import mismatch
from farbias.cells import LADDER_L_UM, LADDER_W_UM

CONFIG = Path(__file__).parent.parent / "signoff" / "primitives.toml"
ROWS = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}


def test_ladder_unit_sigma_by_hand():
    # 1.5/sqrt(13.4) = 0.4098, 1/(sqrt(6.7) 2) = 0.1932, 1/(sqrt(2) 6.7) = 0.1055, body 865.8 of 900.8 ohm
    assert mismatch.rppd_sigma_pct(LADDER_W_UM, LADDER_L_UM) == pytest.approx(0.4652 * 0.9611, rel=2e-3)


def test_ladder_unit_shift_by_hand():
    # The width term lowers the resistance, the other two raise it
    assert mismatch.rppd_shift_pct(LADDER_W_UM, LADDER_L_UM) == pytest.approx((0.4098 - 0.1932 + 0.1055) * 0.9611, rel=2e-3)


def test_degenerated_unit_by_hand():
    # n VT = 1.018 * 25.865 mV = 26.33 mV against 25.9 uA * 5696 ohm = 147.5 mV
    share = 26.33 / (26.33 + 147.5)
    assert mismatch.degeneration(25.9e-6, 5696) == pytest.approx(share, rel=2e-3)
    expected = math.hypot(share * 10, (1 - share) * 0.383)
    assert mismatch.degenerated_unit_sigma_pct(25.9e-6, 5696, 0.383) == pytest.approx(expected, rel=2e-3)
    assert expected == pytest.approx(1.548, rel=2e-3)


def test_group_ratio_by_hand():
    # 2 * 1.548 % * sqrt(1/8 + 1/4)
    assert mismatch.group_ratio_sigma(2, 8, 4, 1.548) == pytest.approx(0.01896, rel=2e-3)


def test_delta_vbe_by_hand():
    # 26.33 mV * 0.1 * sqrt(1 + 1/8)
    assert mismatch.delta_vbe_sigma_mv(1, 8) == pytest.approx(2.793, rel=2e-3)


def test_ladder_error_by_hand():
    # 0.2603 * sqrt(8) * 0.447 %
    assert mismatch.ladder_error_sigma_pct(8, 0.447) == pytest.approx(0.3291, rel=2e-3)


@pytest.mark.parametrize("units", [8, 16])
def test_ladder_error_against_drawn_strings(units):
    # The bench's own arithmetic on strings of ideal Gaussian units
    draws = np.random.default_rng(5).normal(1, 0.01, size=(40000, units))
    joints = np.cumsum(draws, axis=1)
    unit = joints[:, -1:] / units
    errors = np.abs(joints[:, :-1] - unit * np.arange(1, units)) / unit * 100
    assert errors.max(axis=1).std() == pytest.approx(mismatch.ladder_error_sigma_pct(units, 1.0), rel=0.02)


def test_range_of_two_by_hand():
    # |x1 - x2| is half-normal with sigma sqrt(2): sqrt(2 (1 - 2/pi))
    assert mismatch.range_sigma(2) == pytest.approx(math.sqrt(2 * (1 - 2 / math.pi)), rel=1e-3)


def test_range_of_sixteen_against_table():
    assert mismatch.range_sigma(16) == pytest.approx(0.750, rel=2e-3)


@pytest.mark.parametrize(
    "device,delvto,factuo",
    [("nmos", 3.9e-3, 0.005), ("pmos", 2.2e-3, 0.0033)],
)
def test_kit_mos_mismatch_as_read(device, delvto, factuo):
    # sg13g2_moslv_mismatch.lib as installed: 4 nm on w and 2 nm on l for both devices
    params = mismatch.kit_mos_mismatch(device)
    assert (params.delvto, params.factuo) == (delvto, factuo)
    assert (params.dw, params.dl) == (4e-9, 2e-9)


def test_missing_mismatch_lib_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="cannot read"):
        mismatch.read_mos_mismatch(tmp_path / "nokit.lib", "nmos")


def test_mismatch_lib_without_a_parameter_fails(tmp_path):
    lib = tmp_path / "mismatch.lib"
    lib.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_nmos_factuo_mm = 0.005\n")
    with pytest.raises(mismatch.MismatchError, match="no parameter sg13g2_lv_nmos_dw_mm"):
        mismatch.read_mos_mismatch(lib, "nmos")


def test_garbled_mismatch_parameter_fails(tmp_path):
    lines = ["delvto_mm = 0.0039", "factuo_mm = 0.005x", "dw_mm = 4e-9", "dl_mm = 2e-9"]
    lib = tmp_path / "mismatch.lib"
    lib.write_text("".join(f".param sg13g2_lv_pmos_{line}\n" for line in lines))
    with pytest.raises(mismatch.MismatchError, match="not a number"):
        mismatch.read_mos_mismatch(lib, "pmos")


def test_mos_unit_by_hand():
    # OTA1 unit, nmos 4 um by 1 um at g_m/I_D = 24.15/V: delvto 3.9 mV/sqrt(4) = 1.95 mV, current factor
    # sqrt(0.25^2 + 0.1^2 + 0.2^2) = 0.3354 % over 24.15/V = 0.1389 mV
    nmos = mismatch.kit_mos_mismatch("nmos")
    assert mismatch.mos_threshold_sigma_mv(nmos, 4.0, 1.0) == pytest.approx(1.95, rel=1e-3)
    assert mismatch.mos_beta_sigma_pct(nmos, 4.0, 1.0) == pytest.approx(0.3354, rel=1e-3)
    assert mismatch.mos_unit_sigma_mv(nmos, 4.0, 1.0, 24.15) == pytest.approx(1.9549, rel=1e-3)


def test_pair_offset_by_hand():
    # Four units a half: 1.9549 mV * sqrt(2/4)
    assert mismatch.pair_offset_sigma_mv(4, 1.9549) == pytest.approx(1.3823, rel=1e-3)


def test_mirror_ratio_by_hand():
    # Core M3 over M1, pmos 40 um by 2 um at 2 I/g_m = 107.71 mV: delvto 2.2 mV/sqrt(80) = 0.2460 mV, current factor
    # sqrt(0.0369^2 + 0.01^2 + 0.1^2) = 0.1071 % over 18.568/V = 0.0577 mV, so 0.2526 mV a unit;
    # 1.0245 * 18.568/V * 0.2526 mV * sqrt(1 + 1/2)
    pmos = mismatch.kit_mos_mismatch("pmos")
    gm_over_id = 2 / 0.10771
    unit = mismatch.mos_unit_sigma_mv(pmos, 40.0, 2.0, gm_over_id)
    assert unit == pytest.approx(0.2526, rel=1e-3)
    assert mismatch.mirror_ratio_sigma(1.0245, 1, 2, unit, gm_over_id) == pytest.approx(0.005886, rel=2e-3)


def test_bound_adds_the_margin():
    assert mismatch.bound(1.0) == 1.35
    assert mismatch.bound(0.0109437) == 0.0148


@pytest.mark.parametrize("name", list(mismatch.twin_estimates()))
def test_twin_row_follows_its_estimate(name):
    nominal, twin = ROWS[name], ROWS[f"{name}_sigma"]
    assert twin["figure"] == nominal["figure"]
    assert twin["cell"] == nominal["cell"]
    assert twin["samples"] == 50
    assert twin["statistic"] == "sigma"
    assert twin["max"] == mismatch.bound(mismatch.twin_estimates()[name])


def worst_joints(draws):
    units = draws.shape[1]
    joints = np.cumsum(draws, axis=1)
    return np.abs(joints[:, :-1] - joints[:, -1:] * np.arange(1, units) / units).max(axis=1)


def ranges(draws):
    return draws.max(axis=1) - draws.min(axis=1)


@pytest.mark.parametrize("figure", [worst_joints, ranges], ids=["worst_joint", "range"])
def test_margin_covers_the_sampling_error(figure):
    # 4000 sets of 50 samples of a 16-unit figure: 99 % of their sigmas lie inside the margin
    values = figure(np.random.default_rng(3).standard_normal((200000, 16)))
    sigmas = values.reshape(4000, 50).std(axis=1, ddof=1) / values.std()
    low, high = np.percentile(sigmas, [0.5, 99.5])
    assert 1 - mismatch.SAMPLING_MARGIN < low and high < 1 + mismatch.SAMPLING_MARGIN


CORE_ROWS = {row["name"]: row for row in tomllib.loads((CONFIG.parent / "reference_core.toml").read_text())["spec"]}


def test_core_area_term_by_hand():
    # n VT = 1.018 * 25.865 mV = 26.33 mV; R0 = 5 * 2757.4 ohm, R1 = 38 * 2757.4 ohm; I_B = 10.64 uA from the loop's
    # hand model. Q1: 26.33 mV * 10 % * (1/13.787k + 1/104.78k) = 0.2161 uA; Q2: 26.33 mV * 10 %/sqrt(8) / 13.787k
    # = 0.0675 uA; together 0.2264 uA, 2.128 % of I_B
    from farbias.cells import REFERENCE_CORE

    spread = mismatch.core_spread(REFERENCE_CORE)
    assert spread.areas_pct == pytest.approx(100 * math.hypot(0.2161e-6, 0.0675e-6) / 10.64e-6, rel=3e-3)


def test_core_offset_term_by_hand():
    # OTA1 offset over R0: the pair's unit of 1 by 2 um has 3.9 mV um / sqrt(2 um2) = 2.758 mV of delvto and
    # 2.766 mV with its current factor at g_m/I_D = 25.6/V, so four a side give 1.956 mV, and over 13.787 kohm
    # that is 0.1419 uA, 1.334 % of I_B. The load adds a share in quadrature, well under the pair's.
    from farbias.cells import REFERENCE_CORE

    spread = mismatch.core_spread(REFERENCE_CORE)
    pair_only = 100 * 0.1419e-6 / 10.64e-6
    assert pair_only - 0.005 < spread.offset_pct < pair_only * 1.1
    assert spread.total_pct == pytest.approx(
        math.sqrt(sum(t**2 for t in (spread.areas_pct, spread.offset_pct, spread.mirror_pct, spread.branches_pct, spread.resistors_pct)))
    )


def test_core_twin_row_follows_its_estimate():
    from farbias.cells import REFERENCE_CORE

    twin = CORE_ROWS["core_spread_hand"]
    assert twin["figure"] == "op.it_ua" and twin["samples"] == 50 and twin["statistic"] == "sigma/mean"
    assert twin["max"] == mismatch.bound(mismatch.core_spread(REFERENCE_CORE).total_pct / 100)
