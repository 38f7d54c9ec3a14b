from pathlib import Path

import numpy as np
import pytest

from titratedtaps.waveform import (WaveformError, average_power, crossings, duty_cycle, judge_lock, period,
                                   phase_error, read_wrdata, worst_deviation)

CASES = Path(__file__).parent / "cases"
VDD = 0.7
LEVEL = VDD / 2
EDGE = 10e-12
STEP = 0.1e-12


def pulses(time, rises, high):
    """Trapezoid pulses with mid-swing rising edges at rises, each high for the given time."""
    corners_time, corners_value = [0.0], [0.0]
    for rise in rises:
        corners_time += [rise - EDGE / 2, rise + EDGE / 2, rise + high - EDGE / 2, rise + high + EDGE / 2]
        corners_value += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners_time, corners_value)


def clock(time, cycle, duty, delay, stop=None):
    """A clock with rising edges at delay + k * cycle, up to stop."""
    stop = time[-1] if stop is None else stop
    rises = np.arange(delay, stop - cycle + EDGE / 2, cycle)
    return pulses(time, rises, duty * cycle)


@pytest.fixture
def time():
    return np.arange(0, 6e-9, STEP)


# READING

def test_read_wrdata_gives_vectors_by_name():
    waves = read_wrdata(CASES / "rc.wrdata")
    assert list(waves) == ["time", "v(ph0)", "i(vdd)"]
    np.testing.assert_array_equal(waves["time"], [0, 1e-12, 2e-12])
    np.testing.assert_array_equal(waves["v(ph0)"], [0, 0.35, 0.7])
    np.testing.assert_array_equal(waves["ph0"], waves["v(ph0)"])
    np.testing.assert_array_equal(waves["i(vdd)"], [-1e-3, -2e-3, -1e-3])
    assert "ph0" in waves and "ph5" not in waves
    with pytest.raises(KeyError, match="ph5"):
        waves["ph5"]


@pytest.mark.parametrize("name, reason", [
    ("garbled", ":3: not a number"),
    ("truncated", ":4: 2 columns"),
    ("short_row", ":3: 2 columns"),
    ("header_mismatch", ":2: 3 columns where the header names 2"),
    ("time_backwards", ":4: time does not increase"),
    ("nan", ":3: NaN"),
    ("header_only", "fewer than two rows"),
    ("two_scales", "repeated vector names"),
])
def test_read_wrdata_rejects_a_bad_file(name, reason):
    with pytest.raises(WaveformError, match=reason):
        read_wrdata(CASES / f"{name}.wrdata")


def test_read_wrdata_rejects_a_missing_or_empty_file(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_wrdata(tmp_path / "absent.wrdata")
    (tmp_path / "empty.wrdata").write_text("")
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(tmp_path / "empty.wrdata")


# EDGES

def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.2])
    np.testing.assert_allclose(crossings(time, values, 0.25, "rise"), [0.25])
    np.testing.assert_allclose(crossings(time, values, 0.6, "fall"), [2.5])


def test_crossings_tell_rise_from_fall(time):
    values = clock(time, 250e-12, 0.47, 20e-12)
    rises = crossings(time, values, LEVEL, "rise")
    falls = crossings(time, values, LEVEL, "fall")
    np.testing.assert_allclose(rises[:3], [20e-12, 270e-12, 520e-12], atol=1e-16)
    np.testing.assert_allclose(falls[:3], 20e-12 + 0.47 * 250e-12 + np.array([0, 250e-12, 500e-12]), atol=1e-16)
    with pytest.raises(ValueError):
        crossings(time, values, LEVEL, "both")


@pytest.mark.parametrize("cycle", [250e-12, 500e-12])
def test_period(time, cycle):
    assert period(time, clock(time, cycle, 0.5, 30e-12), LEVEL) == pytest.approx(cycle, abs=1e-16)


def test_period_needs_three_edges(time):
    with pytest.raises(WaveformError):
        period(time, clock(time, 2.5e-9, 0.5, 30e-12), LEVEL)


# PHASE ERROR

@pytest.mark.parametrize("cycle", [250e-12, 500e-12])
@pytest.mark.parametrize("error", [3e-12, -3e-12])
def test_phase_error_has_the_sign_of_a_long_line(time, cycle, error):
    ref = clock(time, cycle, 0.5, 20e-12)
    last = clock(time, cycle, 0.5, 20e-12 + cycle + error)
    times, errors = phase_error(time, ref, last, LEVEL, cycle)
    np.testing.assert_allclose(errors, error, atol=1e-16)
    np.testing.assert_allclose(times, crossings(time, last, LEVEL, "rise"), atol=1e-16)


def test_phase_error_drops_edges_past_the_reference(time):
    cycle = 250e-12
    ref = clock(time, cycle, 0.5, 20e-12, stop=3e-9)
    last = clock(time, cycle, 0.5, 20e-12 + cycle + 3e-12)
    times, errors = phase_error(time, ref, last, LEVEL, cycle)
    np.testing.assert_allclose(errors, 3e-12, atol=1e-16)
    assert times[-1] < crossings(time, ref, LEVEL, "rise")[-1] + cycle / 2


def test_phase_error_follows_a_drifting_error(time):
    cycle = 250e-12
    ref = clock(time, cycle, 0.5, 20e-12)
    ref_rises = crossings(time, ref, LEVEL, "rise")
    drift = np.linspace(10e-12, -5e-12, len(ref_rises))
    last_rises = ref_rises + cycle + drift
    inside = last_rises < time[-1] - cycle
    times, errors = phase_error(time, ref, pulses(time, last_rises[inside], cycle / 2), LEVEL, cycle)
    np.testing.assert_allclose(times, last_rises[inside], atol=1e-16)
    np.testing.assert_allclose(errors, drift[inside], atol=1e-16)


# DUTY CYCLE

def test_duty_cycle(time):
    values = clock(time, 250e-12, 0.47, 20e-12)
    assert duty_cycle(time, values, LEVEL) == pytest.approx(47.0, abs=1e-9)
    assert duty_cycle(time, VDD - values, LEVEL) == pytest.approx(53.0, abs=1e-9)


def test_duty_cycle_needs_a_whole_cycle(time):
    with pytest.raises(WaveformError):
        duty_cycle(time, clock(time, 4e-9, 0.47, 20e-12), LEVEL)


# POWER

def test_average_power_turns_the_source_current_sign():
    time = np.linspace(0, 10e-9, 11)
    current = np.full_like(time, -1e-3)
    assert average_power(time, current, VDD, 0, 10e-9) == pytest.approx(0.7e-3, rel=1e-12)
    assert average_power(time, -current, VDD, 0, 10e-9) == pytest.approx(-0.7e-3, rel=1e-12)


def test_average_power_integrates_inside_the_window():
    time = np.linspace(0, 10e-9, 11)
    current = -1e-3 * time / 10e-9
    assert average_power(time, current, VDD, 2.5e-9, 7.5e-9) == pytest.approx(0.35e-3, rel=1e-12)

    pulse_time = np.array([0, 1e-9, 1.001e-9, 4e-9])
    pulse = np.array([-3e-3, -3e-3, 0, 0])
    expected = VDD * 3e-3 * (1e-9 + 0.0005e-9) / 4e-9
    assert average_power(pulse_time, pulse, VDD, 0, 4e-9) == pytest.approx(expected, rel=1e-12)


def test_average_power_rejects_a_bad_window():
    time = np.linspace(0, 10e-9, 11)
    current = np.full_like(time, -1e-3)
    for start, stop in [(5e-9, 5e-9), (6e-9, 4e-9), (-1e-9, 5e-9), (5e-9, 11e-9)]:
        with pytest.raises(WaveformError):
            average_power(time, current, VDD, start, stop)


# LOCK AND WORST VALUES

def test_judge_lock_passes_a_settled_loop():
    errors = np.concatenate([np.linspace(25e-12, 2e-12, 30), np.full(20, 0.5e-12)])
    times = np.arange(50) * 250e-12
    locked, worst = judge_lock(times, errors, 0.3 * VDD, VDD)
    assert locked == 1
    assert worst == pytest.approx(0.5e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_judge_lock_reports_the_largest_magnitude(order):
    errors = np.full(20, 0.2e-12)
    errors[[4, 12][::order]] = [-1.5e-12, 0.9e-12]
    locked, worst = judge_lock(np.arange(20), errors, 0.5 * VDD, VDD)
    assert locked == 0
    assert worst == pytest.approx(1.5e-12)


@pytest.mark.parametrize("vctl", [0.2 * VDD, 0.8 * VDD])
def test_judge_lock_needs_control_inside_the_window(vctl):
    assert judge_lock(np.arange(20), np.zeros(20), vctl, VDD) == (0, 0.0)


def test_judge_lock_needs_enough_cycles():
    with pytest.raises(WaveformError):
        judge_lock(np.arange(19), np.zeros(19), 0.5 * VDD, VDD)


@pytest.mark.parametrize("values, worst", [([48.0, 52.5], 52.5), ([52.5, 48.0], 52.5),
                                           ([47.9, 51.0], 47.9), ([51.0, 47.9], 47.9)])
def test_worst_deviation(values, worst):
    assert worst_deviation(values, 50.0) == worst


def test_worst_deviation_needs_values():
    with pytest.raises(WaveformError):
        worst_deviation([], 50.0)
    with pytest.raises(WaveformError):
        worst_deviation([50.0, float("nan")], 50.0)
