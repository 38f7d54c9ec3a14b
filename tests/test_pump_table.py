import math

import pytest

from titratedtaps import pump_table


def test_setting_centres_the_gain():
    # the target needs exactly 10 units at a tenth of it a unit, which is icp 6 on 4 base units
    target = pump_table.TARGET_GAIN
    assert pump_table.BASE_UNITS == 4
    assert pump_table.band_setting([target / 10]) == 6
    assert pump_table.band_setting([target / 19]) == 15
    assert pump_table.band_setting([target / 4]) == 0


def test_setting_balances_the_worst_point_in_both_orders():
    target = pump_table.TARGET_GAIN
    low, high = target / 14, target / 9  # best single settings icp 10 and icp 5
    for gains in ([low, high], [high, low]):
        icp = pump_table.band_setting(gains)
        assert icp in (7, 8)
        ratio = [(4 + icp) * gain / target for gain in gains]
        assert max(ratio) > 1 > min(ratio)


def test_out_of_reach_gain_takes_the_end_setting():
    assert pump_table.band_setting([1.0]) == 0
    assert pump_table.band_setting([1e-6]) == 15


@pytest.mark.parametrize("gains", [[], [0.0], [-0.01], [math.nan]])
def test_garbled_gains_fail(gains):
    with pytest.raises(ValueError):
        pump_table.band_setting(gains)


def test_package_text_puts_band_15_first():
    text = pump_table.package_text(list(range(16)))
    assert text.startswith("localparam logic [63:0] PUMP_RESET = {4'd15, 4'd14,")
    assert text.endswith("4'd1, 4'd0};")


def measured_fit(up, dn, icp=9):
    return {"measured": {"pump": {"icp": icp, "errors": [3e-12, 20e-12], "slopes": [50e-6, 40e-6],
                                  "near": {"error": 1e-12, "up": up, "dn": dn}}}}


def test_slope_per_unit_is_the_mean_near_lock_slope_of_both_signs():
    assert pump_table.slope_per_unit(measured_fit(52e-6, 60e-6)) == pytest.approx(56e-6 / 13)
    assert pump_table.slope_per_unit(measured_fit(52e-6, 60e-6, icp=3)) == pytest.approx(56e-6 / 7)


@pytest.mark.parametrize("fit", [
    {"measured": {"pump": {"icp": 9, "errors": [3e-12, 20e-12], "slopes": [50e-6, 40e-6]}}},
    measured_fit(52e-6, -1e-6),
    measured_fit(math.nan, 60e-6),
    measured_fit("fast", 60e-6),
])
def test_slope_per_unit_refuses_a_fit_without_both_near_lock_slopes(fit):
    with pytest.raises(ValueError):
        pump_table.slope_per_unit(fit)
