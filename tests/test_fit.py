import math

import numpy as np
import pytest

from titratedtaps import fit, model_deck
from titratedtaps.bench import BenchError
from titratedtaps.fit import (DELAY_KNOTS, POINTS, WINDOW, FitError, band_model, charge_slope, code_coefficients, code_corrections,
                              cycle_charges, fit_recovery, fit_skew, fit_switch, gain_error_pct,
                              edge_point, liberty_cell, liberty_tables, lock_ratio_delay, loss_controls, loss_length,
                              nearest_entry, ramp_lags,
                              read_sweep, recovery_gain, recovery_target, relative_to_mid, schedule_slopes,
                              secant_gain, shape_from_currents, signed_slopes, solve_share, window_coefficients,
                              window_steps, worst)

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


# CODE COEFFICIENTS AND CORRECTIONS

LINE = 2.0 - 2.0 * DELAY_KNOTS  # 1.5 at 25%, 0.5 at 75%


def test_window_coefficients_recover_a_known_line():
    a, b = window_coefficients(LINE, 300 * PS, 200 * PS)
    assert a == pytest.approx(100 * PS, rel=1e-9)
    assert b == pytest.approx(150 * PS, rel=1e-9)


def test_code_coefficients_fit_four_points_of_a_line():
    points = [(fraction, (100 * (2 - 2 * fraction) + 150) * PS) for fraction in (0.25, 0.3, 0.7, 0.75)]
    a, b = code_coefficients(LINE, points)
    assert a == pytest.approx(100 * PS, rel=1e-9)
    assert b == pytest.approx(150 * PS, rel=1e-9)


def test_code_coefficients_refuse_a_flat_shape_or_a_missing_delay():
    with pytest.raises(FitError):
        window_coefficients(np.ones(21), 300 * PS, 200 * PS)
    with pytest.raises(FitError):
        window_coefficients(2.0 - DELAY_KNOTS, math.nan, 200 * PS)
    with pytest.raises(FitError):
        code_coefficients(LINE, [(0.25, -1 * PS), (0.75, 2 * PS)])


def test_corrections_restore_measured_slopes_and_spread_to_other_codes():
    shapes = [LINE, LINE]
    a, b = [100 * PS] * 16, [150 * PS] * 16
    # code 0 is 2 ps slower at 25% and code 7 4 ps, both only there
    curves = {0: [(0.25, 302 * PS), (0.3, 290 * PS), (0.7, 210 * PS), (0.75, 200 * PS)],
              7: [(0.25, 304 * PS), (0.3, 290 * PS), (0.7, 210 * PS), (0.75, 200 * PS)]}
    rows = code_corrections(shapes, curves, a, b)
    assert rows[0] == pytest.approx([2 * PS, 0, 0, 0], abs=1e-18)
    assert rows[7] == pytest.approx([4 * PS, 0, 0, 0], abs=1e-18)
    assert rows[3][0] == pytest.approx(2 * PS + 3 / 7 * 2 * PS, rel=1e-9)
    assert rows[9] == [0.0] * 4  # no measured code in the upper half


# BAND MODEL

def model(code, low=100 * PS, high=200 * PS, steps=(0.1, 0.2, 0.4)):
    bits = [(code >> bit) & 1 for bit in range(4)]
    return (high if bits[3] else low) * (1 + sum(step * bit for step, bit in zip(steps, bits)))


def test_band_model_predicts_unmeasured_codes():
    measured = {code: model(code) for code in (0, 1, 3, 7, 8, 15)}
    predicted, steps, ratio = band_model(measured, (0.05, 0.05, 0.05), 1.0)
    np.testing.assert_allclose(predicted, [model(code) for code in range(16)], rtol=1e-6)
    np.testing.assert_allclose(steps, (0.1, 0.2, 0.4), rtol=1e-5)
    assert ratio == pytest.approx(2.0, rel=1e-6)


def test_band_model_fits_every_weight_from_the_window_codes():
    measured = {code: model(code) for code in POINTS}
    predicted, steps, ratio = band_model(measured, (0.05, 0.05, 0.05), 1.0)
    np.testing.assert_allclose(predicted, [model(code) for code in range(16)], rtol=1e-6)
    np.testing.assert_allclose(steps, (0.1, 0.2, 0.4), rtol=1e-5)


def test_band_model_falls_back_on_defaults_for_one_code():
    predicted, steps, ratio = band_model({7: model(7)}, (0.1, 0.2, 0.4), 2.0)
    np.testing.assert_allclose(predicted, [model(code) for code in range(16)], rtol=1e-9)


@pytest.mark.parametrize("measured", [{}, {16: 1e-10}, {3: -1e-10}, {3: math.nan}])
def test_band_model_refuses_bad_input(measured):
    with pytest.raises(FitError):
        band_model(measured, (0.1, 0.2, 0.4), 2.0)


# GAIN CHECK

def test_secant_gain_is_the_fall_of_delay_per_volt():
    points = [(0.25, 300 * PS), (0.3, 290 * PS)]
    assert secant_gain(points, 0.25, 0.3, 0.7) == pytest.approx(10 * PS / 0.035, rel=1e-9)
    assert secant_gain([(0.25, 290 * PS), (0.3, 300 * PS)], 0.25, 0.3, 0.7) < 0
    with pytest.raises(FitError):
        secant_gain(points, 0.7, 0.75, 0.7)


@pytest.mark.parametrize("model, transistor, error", [(1.1, 1.0, 10.0), (0.9, 1.0, 10.0), (1.0, 1.25, 20.0)])
def test_gain_error_in_percent_of_the_transistor(model, transistor, error):
    assert gain_error_pct(model, transistor) == pytest.approx(error)


def test_gain_error_refuses_a_missing_gain():
    with pytest.raises(FitError):
        gain_error_pct(math.nan, 1.0)
    with pytest.raises(FitError):
        gain_error_pct(1.0, 0.0)


# SWING

PERIODS = np.array([3.0, 4.0, 5.0, 6.0, 8.0])


def test_lock_ratio_delay_keeps_a_delay_that_does_not_follow_the_period():
    flat = np.full(len(PERIODS), 0.9)
    assert lock_ratio_delay(50 * PS, 300 * PS, PERIODS, flat, 0.9) == pytest.approx(50 * PS, rel=1e-9)


def test_lock_ratio_delay_moves_a_long_period_reading_down():
    # a cell twice as slow at a long period as at the lock one reads 40 ps at 8 delays a period
    table = np.array([0.8, 0.8, 0.8, 0.9, 1.0])
    lock = model_deck.lock_delay(PERIODS, table)
    assert lock == pytest.approx(0.8, rel=1e-9)
    found = lock_ratio_delay(40 * PS, 320 * PS, PERIODS, table, lock)
    assert found == pytest.approx(32 * PS, rel=1e-6)
    with pytest.raises(FitError):
        lock_ratio_delay(200 * PS, 300 * PS, PERIODS, table, lock)


def test_solve_share_recovers_the_mirror_share():
    shares = np.array([0.6, 0.75, 0.9])
    rise, _ = model_deck.period_table(shares, PERIODS, width=0.6)
    lock = model_deck.lock_delay(PERIODS, rise[1])
    # the middle share's stage at 4.2 lock delays a period, and read at the lock period
    period = 4.2 * lock
    measured = float(np.interp(period, PERIODS, rise[1]))
    assert solve_share(measured, lock, 5 * lock, period, shares, PERIODS, rise) == pytest.approx(0.75, abs=0.01)
    # the same stage read at a long period moves to its lock delay first
    slow = float(np.interp(6.5, PERIODS, rise[1]))
    assert solve_share(measured, slow, 6.5, period, shares, PERIODS, rise) == pytest.approx(0.75, abs=0.03)
    with pytest.raises(FitError):
        solve_share(0.5 * lock, lock, 5 * lock, period, shares, PERIODS, rise)
    with pytest.raises(FitError):
        solve_share(measured, -lock, 5 * lock, period, shares, PERIODS, rise)


@pytest.mark.parametrize("split, skew", [(2.0, 0.04), (-1.0, -0.02)])
def test_fit_skew_scales_the_probe_with_its_sign(split, skew):
    assert fit_skew(split, 1.0, probe=0.02) == pytest.approx(skew)


def test_fit_skew_refuses_a_flat_mirror_or_a_skew_out_of_range():
    with pytest.raises(FitError):
        fit_skew(1.0, 0.0)
    with pytest.raises(FitError):
        fit_skew(30.0, 1.0, probe=0.02)


def hand_fit():
    fractions = [index / 20 for index in range(21)]
    return {
        "corner": "tt", "vdd": 0.7,
        "delay": {"fractions": fractions, "shape0": [1.5 - fraction for fraction in fractions],
                  "shape1": [2.0 - 2 * fraction for fraction in fractions],
                  "a": [100e-12 + code * 10e-12 for code in range(16)],
                  "b": [50e-12 + code * 1e-12 for code in range(16)],
                  "corrections": [[0.0] * 4 for _ in range(16)]},
        "swing": {"share": 0.8, "width": 0.6, "skew": 0.02, "delay_scale": 0.85, "edge_loss": 1.3},
        "bias": {"fractions": [index / 10 for index in range(11)], "tau": [70e-12] * 11},
        "pump": {"unit": 4.2e-6, "fractions": [index / 10 for index in range(11)], "up": [1.0] * 11,
                 "dn": [1.0] * 11, "switch_tau": 11e-12,
                 "recovery": {"top": 4.0, "knee": 0.8, "width": 0.1, "tau": 2e-9, "rise": 1e-9}},
        "pfd": {"reset_overlap": 11e-12},
        "sampler": {"setup": 10e-12, "hold": 10e-12, "clock_to_q": 30e-12},
        "window": {"low": 0.25, "high": 0.75},
        "loop_capacitor": 60e-15,
    }


def test_loss_controls_give_each_length_nearest_mid_supply():
    fit = hand_fit()
    values = model_deck.checked(fit)
    lengths = [1.0, 1.3, 1.8]
    found = loss_controls(fit, lengths, values)
    levels = np.linspace(1.0, 0.2, 801)
    for length, (code, fraction) in zip(lengths, found):
        assert model_deck.delay_d5(fit, code, fraction * 0.7, values) * 4e9 == pytest.approx(length, rel=1e-3)
        for other in range(16):
            curve = np.array([model_deck.delay_d5(fit, other, level * 0.7, values) * 4e9 for level in levels])
            if curve[0] <= length <= curve[-1]:
                assert abs(fraction - 0.5) <= abs(np.interp(length, curve, levels) - 0.5) + 1e-3


def test_loss_controls_refuse_a_length_no_code_reaches():
    fit = hand_fit()
    with pytest.raises(BenchError):
        loss_controls(fit, [10.0], model_deck.checked(fit))


def test_edge_point_takes_a_window_code_and_a_control_the_fit_can_reach():
    shapes = [np.linspace(1.5, 0.5, 21), np.linspace(2.0, 0.0, 21) + 0.1]
    for probe in (10e-12, 40e-12, 200e-12):
        code, fraction = edge_point(probe, shapes)
        assert code in POINTS and WINDOW[0] <= fraction <= fit.EDGE_HIGHEST


@pytest.mark.parametrize("edge, twin", [((7, 0.33), True), ((15, 0.75), False)])
def test_window_steps_close_switches_only_and_place_the_4_ghz_point(edge, twin):
    line = fit._line_module()
    shapes = [np.linspace(1.5, 0.5, 21), np.linspace(2.0, 0.5, 21)]
    steps = window_steps(line, 40e-12, shapes, edge)
    codes = [step.code for step in steps]
    assert all(before & ~after == 0 for before, after in zip(codes, codes[1:]))
    fast = [step for step in steps if step.period == 1 / fit.EDGE_HZ]
    assert len(fast) == 1 and (fast[0].code, fast[0].fraction) == edge
    locked = [(step.code, step.fraction) for step in steps if step is not fast[0]]
    expected = [(code, fraction) for code, points in POINTS.items() for fraction in points]
    assert sorted(locked) == sorted(expected + ([edge] if twin else []))
    assert steps[steps.index(fast[0]) - 1].fraction == edge[1]


def test_loss_length_is_the_first_short_count():
    assert loss_length([1.1, 1.2, 1.3], [5, 5, 5], [5, 4, 0]) == 1.2
    assert loss_length([1.1, 1.2], [5, 5], [5, 5]) is None


# PUMP

def test_charge_slope_sign_and_scale():
    # 40 uA for 6 ps more in late than in early, in each of 4 cycles
    slope = charge_slope(4 * 3 * 40e-6 * 1e-12, -4 * 3 * 40e-6 * 1e-12, 3 * PS, 4)
    assert slope == pytest.approx(40e-6, rel=1e-9)
    assert charge_slope(-1e-16, 1e-16, 3 * PS, 4) < 0


def test_charge_slope_refuses_a_missing_charge():
    with pytest.raises(FitError):
        charge_slope(math.nan, 0.0, 3 * PS, 4)


def test_schedule_slopes_cancel_a_linear_drift():
    errors = np.array([3, -3, 3, 20, -20, -20, 20]) * PS
    gain = {3 * PS: 52e-6, 20 * PS: 42e-6}
    drift = 1e-18 * np.arange(len(errors))
    charges = np.array([gain[abs(error)] * error for error in errors]) + drift
    slopes = schedule_slopes(errors, charges)
    assert slopes[3 * PS] == pytest.approx(52e-6, rel=1e-9)
    assert slopes[20 * PS] == pytest.approx(42e-6, rel=1e-9)
    assert schedule_slopes(errors, -charges + 2 * drift)[3 * PS] == pytest.approx(-52e-6, rel=1e-9)


def test_schedule_slopes_refuse_an_unpaired_error_or_garbled_charges():
    with pytest.raises(FitError):
        schedule_slopes([3 * PS, 3 * PS], [1e-16, 1e-16])
    with pytest.raises(FitError):
        schedule_slopes([3 * PS, -3 * PS], [1e-16])
    with pytest.raises(FitError):
        schedule_slopes([3 * PS, -3 * PS], [1e-16, math.nan])


def test_signed_slopes_take_each_sign_from_the_offset():
    errors = np.array(fit.ERRORS_PS)[list(fit.MEASURED_CYCLES)] * PS
    gain = {1: 52e-6, -1: 58e-6, 3: 50e-6, -3: 48e-6, 20: 40e-6, -20: 41e-6}
    offset, drift = -3e-17, 1e-18 * np.arange(len(errors))
    charges = offset + np.array([gain[round(error / PS)] * error if error else 0.0 for error in errors])
    slopes = signed_slopes(errors, charges)
    assert slopes[3 * PS] == pytest.approx((50e-6, 48e-6), rel=1e-9)
    assert slopes[20 * PS] == pytest.approx((40e-6, 41e-6), rel=1e-9)
    # the zero-error cycles mirror only the near-lock block, so a linear drift cancels there
    assert signed_slopes(errors, charges + drift)[1 * PS] == pytest.approx((52e-6, 58e-6), rel=1e-9)
    assert schedule_slopes(errors, charges + drift)[3 * PS] == pytest.approx(49e-6, rel=1e-9)


def test_signed_slopes_need_zero_cycles_and_both_signs():
    with pytest.raises(FitError):
        signed_slopes([PS, -PS], [1e-16, -1e-16])
    with pytest.raises(FitError):
        signed_slopes([0.0, PS, PS], [0.0, 1e-16, 1e-16])
    with pytest.raises(FitError):
        signed_slopes([0.0, PS, -PS], [0.0, math.nan, -1e-16])


def test_gain_schedule_measures_each_error_after_its_own_and_in_mirrored_order():
    errors = np.array(fit.ERRORS_PS)
    for index in fit.MEASURED_CYCLES:
        before = errors[index - 1] if index else 0
        assert before == errors[index] or abs(errors[index]) == 20
    cycles = np.array(fit.MEASURED_CYCLES)
    for size in (1, 3, 20):
        times = [cycles[errors[cycles] == sign * size].mean() for sign in (1, -1)]
        assert times[0] == times[1]
    near = [cycles[errors[cycles] == error].mean() for error in (0, 1, -1)]
    assert near[0] == near[1] == near[2]
    assert fit.NEAR_S == 1 * PS


def test_schedule_figures_give_the_near_lock_slope_of_each_sign():
    errors = fit.gain_schedule()
    charges = -2e-17 + np.array([(47e-6 if error > 0 else 53e-6) * error for error in errors])
    slopes, near = fit.schedule_figures(errors, charges)
    assert near == pytest.approx((47e-6, 53e-6), rel=1e-9)
    assert sorted(slopes) == pytest.approx([1 * PS, 3 * PS, 20 * PS])
    assert slopes[20 * PS] == pytest.approx(50e-6, rel=1e-9)
    with pytest.raises(FitError):
        fit.schedule_figures(errors[:-1], charges[:-1])


def test_switch_contour_places_each_lag_at_the_charge():
    taus = np.geomspace(4e-12, 30e-12, 8)
    states = model_deck.switch_states([10 * PS], taus)
    levels = fit.switch_contour(states, 6 * PS)
    reached = np.isfinite(levels)
    assert reached.sum() >= 3 and np.all(np.diff(levels[reached]) < 0)
    assert np.all((levels[reached] >= 0.3) & (levels[reached] <= 0.7))
    charges = model_deck.states_charge(states[reached], levels[reached])[:, 0]
    np.testing.assert_allclose(charges, 6 * PS, rtol=1e-9)


def mirror_slopes(found, overlap, count, errors=(1 * PS, 3 * PS, 20 * PS)):
    """Zero-error charge and the slopes of each sign of fitted switches through the mirror."""
    widths = overlap + np.array([0.0, *errors])
    current = found["unit"] * count
    up, dn = (current * model_deck.switch_charge(widths, found[f"{side}_switch_tau"], found[f"{side}_switch_level"])
              for side in ("up", "dn"))
    return up[0] - dn[0], (up[1:] - up[0]) / errors, (dn[1:] - dn[0]) / errors


def test_fit_switch_gives_each_sign_its_near_lock_slope_with_no_charge_at_zero_error():
    overlap, count = 11 * PS, 13
    found = fit_switch(55e-6, 60e-6, 43e-6, 1 * PS, 20 * PS, overlap, count)
    zero, up, dn = mirror_slopes(found, overlap, count)
    assert abs(zero) < 1e-4 * PS * 55e-6
    assert (up[0], dn[0]) == pytest.approx((55e-6, 60e-6), rel=1e-3)
    assert (up[2] + dn[2]) / 2 == pytest.approx(43e-6, rel=1e-3)
    assert found["dn_switch_tau"] > found["up_switch_tau"] and found["dn_switch_level"] < found["up_switch_level"]


def test_fit_switch_makes_alike_switches_for_alike_slopes():
    found = fit_switch(52e-6, 52e-6, 42e-6, 1 * PS, 20 * PS, 11 * PS, 13)
    assert found["up_switch_tau"] == pytest.approx(found["dn_switch_tau"], rel=1e-4)
    assert found["up_switch_level"] == pytest.approx(found["dn_switch_level"], abs=1e-6)
    assert found["up_switch_level"] == pytest.approx(0.5, abs=0.01)


def test_fit_switch_refuses_a_pump_that_narrows_short_pulses():
    with pytest.raises(FitError):
        fit_switch(40e-6, 40e-6, 45e-6, 1 * PS, 20 * PS, 11 * PS, 13)
    with pytest.raises(FitError):
        fit_switch(-40e-6, 40e-6, 45e-6, 1 * PS, 20 * PS, 11 * PS, 13)
    # one sign far beyond the other leaves the mirror's reach at equal charge at zero error
    with pytest.raises(FitError):
        fit_switch(45e-6, 75e-6, 45e-6, 1 * PS, 20 * PS, 11 * PS, 13)


def test_cycle_charges_of_known_pulses():
    time = np.arange(0, 1e-9, 0.1e-12)
    current = np.where(np.mod(time - 50e-12, 250e-12) < 10e-12, 40e-6, 0.0)
    np.testing.assert_allclose(cycle_charges(time, current, 50e-12, 3), 40e-6 * 10e-12, rtol=0.02)
    with pytest.raises(FitError):
        cycle_charges(time, current, 50e-12, 5)


# RECOVERY

def test_recovery_gain_rises_at_the_supply_and_returns_in_the_window():
    times = np.arange(30) * 250 * PS
    fractions = np.where(times < 2e-9, 1.0, 0.5)
    gains = recovery_gain(times, fractions, 4.0, 0.9, 0.02, 1e-9, 0.2e-9)
    assert gains[0] == pytest.approx(4.0, rel=1e-3)
    # one time constant after vctl has reached the window the excess has fallen to 1/e
    start, later = int(np.flatnonzero(times >= 2e-9)[0]), int(np.flatnonzero(times >= 3e-9)[0])
    assert (gains[later] - 1) / (gains[start] - 1) == pytest.approx(math.exp(-1), rel=0.02)


def test_fit_recovery_returns_known_parameters():
    times = np.arange(18) * 250 * PS
    fractions = np.linspace(0.8, 0.3, 18)
    truth = dict(top=5.0, knee=0.7, width=0.1, tau=1.5e-9, rise=0.8e-9)
    settled = np.full(18, 1e-15)
    gains = recovery_gain(times, fractions, **truth)
    charges = settled * gains / recovery_target(fractions, truth["top"], truth["knee"], truth["width"])
    found = fit_recovery(times, fractions, charges, settled)
    assert found["error_pct"] < 1
    predicted = settled * recovery_gain(times, fractions, found["top"], found["knee"], found["width"], found["tau"],
                                        found["rise"]) / recovery_target(fractions, found["top"], found["knee"],
                                                                         found["width"])
    np.testing.assert_allclose(predicted, charges, rtol=0.02)


def test_fit_recovery_refuses_too_few_pulses_or_no_charge():
    with pytest.raises(FitError):
        fit_recovery([0, 1, 2], [0.5] * 3, [1, 2, 1], [1, 1, 1])
    with pytest.raises(FitError):
        fit_recovery(np.arange(8), [0.5] * 8, [0.0] * 8, [1.0] * 8)


# BIAS LAG

def test_ramp_lags_of_a_known_first_order_lag():
    vdd, tau, slope = 0.7, 80 * PS, 0.7 / 1.5e-9
    time = np.arange(0, 1.6e-9, 1e-12)
    control = np.clip((time - 0.1e-9) * slope, 0, vdd)
    fractions = np.linspace(0, 1, 101)
    settled = 1e-6 + 50e-6 * np.clip(fractions - 0.2, 0, None)  # flat below 20%
    # a first-order lag behind a ramp trails it by tau once the start has died away
    lagged = np.clip((time - 0.1e-9 - tau * (1 - np.exp(-np.clip(time - 0.1e-9, 0, None) / tau))) * slope, 0, vdd)
    current = 1e-6 + 50e-6 * np.clip(lagged / vdd - 0.2, 0, None)
    lags = ramp_lags(time, control, current, fractions, settled, vdd, start=0.1e-9)
    assert lags[5] == pytest.approx(tau, rel=0.03)
    assert lags[0] == lags[1] == lags[3]  # held from the first knot where the current follows


def test_ramp_lags_refuse_a_falling_control_or_a_still_current():
    time = np.linspace(0, 1e-9, 100)
    fractions = np.linspace(0, 1, 11)
    with pytest.raises(FitError):
        ramp_lags(time, 0.7 - 0.7 * time / 1e-9, time, fractions, fractions, 0.7)
    with pytest.raises(FitError):
        ramp_lags(time, 0.7 * time / 1e-9, time, fractions, np.ones(11), 0.7)


# WORST

def test_relative_to_mid():
    knots = np.linspace(0, 1, 11)
    np.testing.assert_allclose(relative_to_mid(knots, 2 * knots + 1), (2 * knots + 1) / 2)
    with pytest.raises(FitError):
        relative_to_mid(knots, knots - 0.5)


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


def test_read_sweep_turns_a_falling_sweep_round(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep i(vdn0)\n 0.7 3e-6\n 0.35 2e-6\n 0 1e-6\n")
    waves = read_sweep(path)
    np.testing.assert_allclose(waves["sweep"], [0, 0.35, 0.7])
    np.testing.assert_allclose(waves["i(vdn0)"], [1e-6, 2e-6, 3e-6])


@pytest.mark.parametrize("text", [" v-sweep i(x)\n 0 1\n", " v-sweep i(x)\n 0 1\n 1 nan\n 2 3\n",
                                  " v-sweep i(x)\n 0 1\n 2 2\n 1 3\n",
                                  " v-sweep i(x)\n 0 1\n 1 abc\n 2 3\n", " v-sweep i(x)\n 0 1\n 1\n 2 3\n"])
def test_read_sweep_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "dc.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_sweep(path)


def test_read_sweep_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError):
        read_sweep(tmp_path / "none.txt")


# WHOLE LINE

def test_at_period_moves_the_lock_delay_by_the_sensitivity():
    assert fit.at_period(250 * PS, 250 * PS, 0.3) == pytest.approx(250 * PS)
    assert fit.at_period(260 * PS, 250 * PS, 0.0) == pytest.approx(260 * PS)
    assert fit.at_period(260 * PS, 250 * PS, 0.3) == pytest.approx(257 * PS)


@pytest.mark.parametrize("scale, offset", [(0.6, 0.5), (1.1, -0.2)])
def test_line_scale_recovers_a_known_scale_and_offset(scale, offset):
    model = [270 * PS, 240 * PS]
    a = 200 * PS
    measured = [fit.at_period(scale * value + offset * a, 250 * PS, 0.3) for value in model]
    found = fit.line_scale(model, measured, 250 * PS, 0.3, a)
    assert found == pytest.approx((scale, offset), rel=1e-9)
    assert fit.line_scale(model[::-1], measured[::-1], 250 * PS, 0.3, a) == pytest.approx(found, rel=1e-9)


@pytest.mark.parametrize("model, measured", [
    ([250 * PS, 250 * PS], [250 * PS, 240 * PS]),  # the model can't give a gain
    ([270 * PS, 240 * PS], [240 * PS, 250 * PS]),  # the whole line rises with vctl
    ([270 * PS, 240 * PS], [math.nan, 250 * PS]),
    ([270 * PS], [250 * PS]),
])
def test_line_scale_refuses_points_that_give_no_scale(model, measured):
    with pytest.raises(FitError):
        fit.line_scale(model, measured, 250 * PS, 0.3, 200 * PS)


def test_scaled_delay_moves_every_code_and_scales_its_gain():
    found = hand_fit()
    found["delay"]["corrections"][3] = [1 * PS, -2 * PS, 0.5 * PS, 3 * PS]
    scaled = dict(found, delay=fit.scaled_delay(found["delay"], 0.7, 0.25))
    for code in (0, 3, 9, 15):
        for fraction in (0.27, 0.5, 0.72):
            before = model_deck.delay_d5(found, code, fraction * 0.7)
            after = model_deck.delay_d5(scaled, code, fraction * 0.7)
            assert after == pytest.approx(0.7 * before + 0.25 * found["delay"]["a"][code], rel=1e-9)
        assert model_deck.delay_gain(scaled, code, 0.35) == pytest.approx(
            0.7 * model_deck.delay_gain(found, code, 0.35), rel=1e-6)


def test_line_bump_puts_the_middle_point_on_the_whole_line():
    a, model = 200 * PS, 252 * PS
    measured = fit.at_period(model - 0.01 * a, 250 * PS, 0.4)
    assert fit.line_bump(model, measured, 250 * PS, 0.4, a) == pytest.approx(-0.01, rel=1e-9)
    with pytest.raises(FitError):
        fit.line_bump(model, fit.at_period(0.9 * model, 250 * PS, 0.4), 250 * PS, 0.4, a)


def test_middle_point_lies_midway_between_the_outer_points():
    assert fit.middle_point([0.367, 0.542]) == pytest.approx([0.367, 0.4545, 0.542], abs=1e-3)
    assert fit.middle_point([0.542, 0.367])[0] == 0.367


def test_line_point_takes_the_code_locked_nearest_mid_window():
    def delay(code, fraction):
        return (200 + 10 * code) * PS * (1.5 - fraction)

    code, fractions = fit.line_point(delay, 250 * PS, lengths=(1.10, 1.02))
    # code 5 locks at 0.5 exactly, code 4 at 0.458 and code 6 at 0.538
    assert code == 5
    assert [delay(code, fraction) / (250 * PS) for fraction in fractions] == pytest.approx([1.10, 1.02], abs=2e-3)
    assert fractions[0] < fractions[1]


def test_line_point_clamps_to_the_window_and_refuses_no_lock():
    def delay(code, fraction):
        return (200 + 10 * code) * PS * (1.5 - fraction)

    code, fractions = fit.line_point(delay, 250 * PS, lengths=(1.6, 1.02))
    assert code == 5 and fractions[0] == WINDOW[0]
    with pytest.raises(FitError):
        fit.line_point(lambda code, fraction: 900 * PS * (1.5 - fraction), 250 * PS)


def test_slope_check_needs_the_whole_line_scale(tmp_path):
    found = hand_fit()
    found["measured"] = {"window": {}, "slope_codes": [], "line": {"scale": math.nan}}
    with pytest.raises(BenchError):
        fit.check_slopes(found, tmp_path)


def test_fit_switch_overlap_narrows_the_pulse_only_when_the_mirror_falls_short():
    overlap = 14 * PS
    found, kept = fit.fit_switch_overlap(48e-6, 49e-6, 40e-6, 1 * PS, 20 * PS, overlap, 13, 3 * PS)
    assert kept == overlap
    # the ss transistor pump's slopes
    found, narrowed = fit.fit_switch_overlap(52.5e-6, 52.1e-6, 39.7e-6, 1 * PS, 20 * PS, overlap, 13, 3 * PS)
    assert 3 * PS <= narrowed < overlap
    zero, up, dn = mirror_slopes(found, narrowed, 13)
    assert (up[0], dn[0]) == pytest.approx((52.5e-6, 52.1e-6), rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.fit_switch(52.5e-6, 52.1e-6, 39.7e-6, 1 * PS, 20 * PS, overlap, 13)
    with pytest.raises(fit.FitError):
        fit.fit_switch_overlap(80e-6, 80e-6, 30e-6, 1 * PS, 20 * PS, overlap, 13, 10 * PS)


def test_loss_segments_never_run_the_line_past_the_length_held():
    hand = hand_fit()
    values = model_deck.checked(hand)
    lengths = [1.2, 1.5, 1.8]
    segments = fit.loss_segments(hand, lengths, values)
    counted = [segment for segment in segments if segment[2]]
    assert [segment[:2] for segment in counted] == loss_controls(hand, lengths, values)
    assert not segments[0][2] and segments[0][:2] == loss_controls(hand, [1.0], values)[0]
    held, steps = 1.0, 0
    for before, after in zip(segments, segments[1:]):
        length = model_deck.delay_d5(hand, after[0], after[1] * 0.7, values) * 4e9
        if after[2]:
            held = lengths[counted.index(after)]
            assert length == pytest.approx(held, rel=1e-3)
            continue
        assert length <= held * (1 + 1e-3)
        if before[0] != after[0]:
            steps += 1
            assert before[1] == after[1]
    assert steps == 2


def test_lock_miss_grows_a_fixed_period_miss_by_the_period_share():
    assert fit.lock_miss(99e-12, 100e-12, 0.0) == pytest.approx(-0.01)
    assert fit.lock_miss(99e-12, 100e-12, 0.5) == pytest.approx(-0.02)
    for delay, sensitivity in ((99e-12, 1.0), (-1e-12, 0.3), (99e-12, -0.1)):
        with pytest.raises(FitError):
            fit.lock_miss(delay, 100e-12, sensitivity)


def test_settled_line_runs_only_the_unsettled_points_again(monkeypatch, tmp_path):
    calls = []

    def measured(conditions, folder, code, fractions, first=fit.LINE_FIRST_SETTLE_S, name="whole_line"):
        calls.append((list(fractions), first))
        if first == fit.LINE_FIRST_SETTLE_S:
            return [250e-12, 240e-12], [2.3e-12, 0.4e-12]
        return [245e-12], [0.1e-12]

    monkeypatch.setattr(fit, "measure_line", measured)
    delays, spreads, again = fit.measure_settled_line(None, tmp_path, 9, [0.46, 0.58])
    assert calls == [([0.46, 0.58], fit.LINE_FIRST_SETTLE_S), ([0.46], fit.LINE_RETRY_SETTLE_S)]
    assert delays == [245e-12, 240e-12] and spreads == [0.1e-12, 0.4e-12] and again == [0.46]
