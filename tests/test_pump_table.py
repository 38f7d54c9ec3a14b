import math

import pytest

from titratedtaps import pump_table


def test_setting_centres_the_gain():
    # 0.145 needs exactly 10 units at 0.0145 a unit, which is icp 3
    assert pump_table.band_setting([0.0145]) == 3
    assert pump_table.band_setting([0.0145 * 10 / 22]) == 15
    assert pump_table.band_setting([0.0145 * 10 / 7]) == 0


def test_setting_balances_the_worst_point_in_both_orders():
    low, high = 0.0145 * 10 / 14, 0.0145 * 10 / 9  # best single settings icp 7 and icp 2
    for gains in ([low, high], [high, low]):
        icp = pump_table.band_setting(gains)
        assert icp in (4, 5)
        ratio = [(7 + icp) * gain / 0.145 for gain in gains]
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
