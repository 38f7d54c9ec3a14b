import math

import numpy as np
import pytest

from titratedtaps.fit import (DELAY_KNOTS, FitError, band_model, charge_slope, first_order_lag, liberty_cell,
                              liberty_tables, nearest_entry, read_sweep, recovery, relative_to_mid,
                              shape_from_currents, window_coefficients, worst)
from titratedtaps.bench import BenchError

PS = 1e-12


# DELAY SHAPE

def test_shape_follows_inverse_current_and_is_one_at_mid():
    fractions = np.linspace(0, 1, 101)
    current = 1e-6 * (1 + 3 * fractions)
    shape = shape_from_currents(fractions, current, current)
    assert shape[10] == pytest.approx(1.0, abs=1e-12)
    expected = (1 + 3 * 0.5) / (1 + 3 * DELAY_KNOTS)
    np.testing.assert_allclose(shape, expected, rtol=1e-3)


def test_shape_takes_the_sign_of_the_meter_off():
    fractions = np.linspace(0, 1, 11)
    current = 1e-6 * (2 - fractions)
    np.testing.assert_allclose(shape_from_currents(fractions, -current, current),
                               shape_from_currents(fractions, current, current))


@pytest.mark.parametrize("currents", [([1, 2, np.nan], [1, 2, 3]), ([1, 2], [1, 2, 3]), ([1, 0, 3], [1, 2, 3]),
                                      ("abc", [1, 2, 3])])
def test_shape_refuses_garbled_currents(currents):
    with pytest.raises(FitError):
        shape_from_currents([0, 0.5, 1], *currents)


def test_shape_refuses_a_sweep_short_of_the_supply():
    with pytest.raises(FitError):
        shape_from_currents([0, 0.5, 0.9], [1, 2, 3], [1, 2, 3])


# WINDOW COEFFICIENTS

def test_window_coefficients_recover_a_known_line():
    shape = 2.0 - 2.0 * DELAY_KNOTS  # 1.5 at 25%, 0.5 at 75%
    a, b = window_coefficients(shape, 300 * PS, 200 * PS)
    assert a == pytest.approx(100 * PS, rel=1e-9)
    assert b == pytest.approx(150 * PS, rel=1e-9)


def test_window_coefficients_refuse_a_flat_shape_or_a_missing_delay():
    with pytest.raises(FitError):
        window_coefficients(np.ones(21), 300 * PS, 200 * PS)
    with pytest.raises(FitError):
        window_coefficients(2.0 - DELAY_KNOTS, math.nan, 200 * PS)


# BAND MODEL

def model(code, low=100 * PS, high=200 * PS, steps=(0.1, 0.2, 0.4)):
    bits = [(code >> bit) & 1 for bit in range(4)]
    return (high if bits[3] else low) * (1 + sum(step * bit for step, bit in zip(steps, bits)))


def test_band_model_predicts_unmeasured_codes():
    measured = {code: model(code) for code in (0, 1, 2, 4, 7, 8, 15)}
    predicted, steps, ratio = band_model(measured, (0.05, 0.05, 0.05), 1.0)
    np.testing.assert_allclose(predicted, [model(code) for code in range(16)], rtol=1e-6)
    np.testing.assert_allclose(steps, (0.1, 0.2, 0.4), rtol=1e-5)
    assert ratio == pytest.approx(2.0, rel=1e-6)


def test_band_model_falls_back_on_defaults_for_one_code():
    predicted, steps, ratio = band_model({7: model(7)}, (0.1, 0.2, 0.4), 2.0)
    np.testing.assert_allclose(predicted, [model(code) for code in range(16)], rtol=1e-9)


@pytest.mark.parametrize("measured", [{}, {16: 1e-10}, {3: -1e-10}, {3: math.nan}])
def test_band_model_refuses_bad_input(measured):
    with pytest.raises(FitError):
        band_model(measured, (0.1, 0.2, 0.4), 2.0)


# PUMP

def test_charge_slope_sign_and_scale():
    # 40 uA for 6 ps more in late than in early, in each of 4 cycles
    slope = charge_slope(4 * 3 * 40e-6 * 1e-12, -4 * 3 * 40e-6 * 1e-12, 3 * PS, 4)
    assert slope == pytest.approx(40e-6, rel=1e-9)
    assert charge_slope(-1e-16, 1e-16, 3 * PS, 4) < 0


def test_charge_slope_refuses_a_missing_charge():
    with pytest.raises(FitError):
        charge_slope(math.nan, 0.0, 3 * PS, 4)


def test_relative_to_mid():
    knots = np.linspace(0, 1, 11)
    np.testing.assert_allclose(relative_to_mid(knots, 2 * knots + 1), (2 * knots + 1) / 2)
    with pytest.raises(FitError):
        relative_to_mid(knots, knots - 0.5)


# LAGS

def test_first_order_lag_of_a_known_exponential():
    time = np.linspace(0, 2e-9, 2001)
    start, tau = 0.2e-9, 90 * PS
    response = np.where(time < start, 1.0, 2.0 - np.exp(-(time - start) / tau))
    assert first_order_lag(time, response, start) == pytest.approx(tau, rel=0.01)
    assert first_order_lag(time, -response, start) == pytest.approx(tau, rel=0.01)


def test_first_order_lag_refuses_a_still_response():
    with pytest.raises(FitError):
        first_order_lag(np.linspace(0, 1, 10), np.ones(10), 0.5)


def test_recovery_of_a_known_decay():
    times = np.arange(24) * 250 * PS
    charges = 1e-15 * (1 + 2.0 * np.exp(-times / 1.5e-9))
    start, tau = recovery(times, charges)
    assert start == pytest.approx(3.0, rel=0.02)
    assert tau == pytest.approx(1.5e-9, rel=0.1)


def test_recovery_refuses_too_few_pulses():
    with pytest.raises(FitError):
        recovery([0, 1, 2], [1, 2, 1])


@pytest.mark.parametrize("values", [(3.0, 5.0), (5.0, 3.0)])
def test_worst_picks_the_largest_in_either_order(values):
    assert worst(values, "test") == 5.0


def test_worst_refuses_a_missing_value():
    with pytest.raises(FitError):
        worst([1.0, math.nan], "test")
    with pytest.raises(FitError):
        worst([], "test")


# LIBERTY

LIBERTY = """
library (test) {
  cell (FLOP) {
    pin (QN) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template_2x2) {
          index_1 ("10, 20");
          index_2 ("0.72, 1.44");
          values ( \\
            "11, 12", \\
            "21, 22" \\
          );
        }
      }
    }
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("10, 20");
          index_2 ("10, 20");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
"""


def test_liberty_table_nearest_point():
    cell = liberty_cell(LIBERTY, "FLOP")
    table, = liberty_tables(cell, "QN", "CLK", "rising_edge", "cell_rise")
    assert nearest_entry(table, 19.0, 0.8) == (21.0, 20.0, 0.72)
    setup, = liberty_tables(cell, "D", "CLK", "setup_rising", "rise_constraint")
    assert nearest_entry(setup, 11.0, 18.0)[0] == 2.0


def test_liberty_refuses_a_missing_cell_or_arc():
    with pytest.raises(FitError):
        liberty_cell(LIBERTY, "LATCH")
    with pytest.raises(FitError):
        liberty_tables(liberty_cell(LIBERTY, "FLOP"), "D", "CLK", "hold_rising", "rise_constraint")


def test_liberty_refuses_a_short_table():
    broken = LIBERTY.replace('"21, 22"', '"21"')
    with pytest.raises(FitError):
        liberty_tables(liberty_cell(broken, "FLOP"), "QN", "CLK", "rising_edge", "cell_rise")


# SWEEP FILES

def test_read_sweep(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep i(vdn0)\n 0 1e-6\n 0.35 2e-6\n 0.7 3e-6\n")
    waves = read_sweep(path)
    np.testing.assert_allclose(waves["sweep"], [0, 0.35, 0.7])
    np.testing.assert_allclose(waves["i(vdn0)"], [1e-6, 2e-6, 3e-6])


@pytest.mark.parametrize("text", [" v-sweep i(x)\n 0 1\n", " v-sweep i(x)\n 0 1\n 1 nan\n 2 3\n",
                                  " v-sweep i(x)\n 0 1\n 1 abc\n 2 3\n", " v-sweep i(x)\n 0 1\n 1\n 2 3\n"])
def test_read_sweep_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "dc.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_sweep(path)


def test_read_sweep_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError):
        read_sweep(tmp_path / "none.txt")
