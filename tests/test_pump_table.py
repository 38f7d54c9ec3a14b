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
