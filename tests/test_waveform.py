from pathlib import Path

import numpy as np
import pytest

from titratedtaps.waveform import (Lock, WaveformError, average_power, crossings, duty_cycle, edge_offsets,
                                   judge_lock, levels_at, phase_error, read_wrdata, tap_spacings)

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


# SPACING AND SAMPLED LEVELS

@pytest.mark.parametrize("offset", [50e-12, 100e-12])
def test_edge_offsets_measure_the_next_tap_edge(time, offset):
    ref = clock(time, 250e-12, 0.5, 20e-12)
    tap = clock(time, 250e-12, 0.5, 20e-12 + offset)
    edges, offsets = edge_offsets(time, ref, tap, LEVEL)
    np.testing.assert_allclose(offsets, offset, atol=1e-16)
    np.testing.assert_allclose(edges, crossings(time, ref, LEVEL, "rise")[:len(edges)], atol=1e-16)


def test_edge_offsets_never_go_back_to_an_earlier_tap_edge(time):
    ref = clock(time, 250e-12, 0.5, 70e-12)
    tap = clock(time, 250e-12, 0.5, 20e-12)
    edges, offsets = edge_offsets(time, ref, tap, LEVEL)
    np.testing.assert_allclose(offsets, 200e-12, atol=1e-16)


def test_edge_offsets_need_a_later_tap_edge(time):
    ref = clock(time, 250e-12, 0.5, 20e-12)
    with pytest.raises(WaveformError):
        edge_offsets(time, ref, np.zeros_like(time), LEVEL)


def test_levels_at(time):
    values = clock(time, 250e-12, 0.5, 20e-12)
    np.testing.assert_array_equal(levels_at(time, values, [10e-12, 80e-12, 200e-12, 330e-12], LEVEL), [0, 1, 0, 1])
    with pytest.raises(WaveformError):
        levels_at(time, values, [time[-1] + 1e-12], LEVEL)


def tap_edges(offsets, cycles=8, period=250e-12, start=20e-12):
    """Rising edges of taps at the given offsets within each period."""
    return [start + np.asarray(offset) + period * np.arange(cycles) for offset in offsets]


def test_tap_spacings_include_the_wrap_around():
    # ph1 to ph5 at 50, 99, 151, 200 and 250 ps after ph0: the wrap from ph5 to the next ph1 is 50 ps.
    rises = tap_edges([50e-12, 99e-12, 151e-12, 200e-12, 250e-12])
    spacings, taps = tap_spacings(rises, 0, 1.5e-9)
    assert list(taps[:6]) == [0, 1, 2, 3, 4, 0]
    np.testing.assert_allclose(spacings[:5], [49e-12, 52e-12, 49e-12, 50e-12, 50e-12], atol=1e-18)
    np.testing.assert_allclose(spacings[taps == 4], 50e-12, atol=1e-18)


def test_tap_spacings_see_a_long_wrap_around():
    # ph5 early by 4 ps moves the wrap to the next ph1 by the same 4 ps.
    spacings, taps = tap_spacings(tap_edges([50e-12, 100e-12, 150e-12, 200e-12, 246e-12]), 0, 1.5e-9)
    np.testing.assert_allclose(spacings[taps == 3], 46e-12, atol=1e-18)
    np.testing.assert_allclose(spacings[taps == 4], 54e-12, atol=1e-18)


def test_tap_spacings_keep_to_the_window():
    rises = tap_edges([50e-12, 100e-12, 150e-12, 200e-12, 250e-12])
    spacings, taps = tap_spacings(rises, 530e-12, 780e-12)
    assert list(taps) == [0, 1, 2, 3]
    assert len(spacings) == 4


@pytest.mark.parametrize("change", ["swap", "missing", "extra"])
def test_tap_spacings_refuse_edges_out_of_turn(change):
    rises = tap_edges([50e-12, 100e-12, 150e-12, 200e-12, 250e-12])
    if change == "swap":
        rises[1], rises[2] = rises[2], rises[1]
    elif change == "missing":
        rises[3] = np.delete(rises[3], 4)
    else:
        rises[2] = np.sort(np.append(rises[2], rises[2][3] + 10e-12))
    with pytest.raises(WaveformError, match="out of turn"):
        tap_spacings(rises, 0, 2e-9)


def test_tap_spacings_need_edges():
    with pytest.raises(WaveformError):
        tap_spacings(tap_edges([50e-12]), 0, 2e-9)
    with pytest.raises(WaveformError):
        tap_spacings([np.array([]), np.array([])], 0, 2e-9)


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

PERIOD = 250e-12
GOOD = {"errors": np.full(20, 0.5e-12), "spacings": np.full(20, PERIOD / 5), "patterns": np.tile([0, 0, 1], (20, 1)),
        "controls": np.full(20, 0.3 * VDD)}


def judged(**changes):
    inputs = {name: np.array(value, dtype=float) for name, value in GOOD.items()}
    for name, change in changes.items():
        if callable(change):
            change(inputs[name])
        else:
            inputs[name] = change
    return judge_lock(inputs["errors"], inputs["spacings"], inputs["patterns"], inputs["controls"], PERIOD, VDD)


def test_judge_lock_passes_a_settled_loop():
    errors = np.concatenate([np.linspace(25e-12, 2e-12, 30), np.full(20, 1.2e-12)])
    lock = judged(errors=errors, spacings=np.full(50, PERIOD / 5 + 1e-12))
    assert lock == Lock(locked=1, spread=0.0, error=pytest.approx(1.2e-12), spacing_ok=1, pattern_ok=1, control_ok=1)


@pytest.mark.parametrize("first, second, locked", [(-0.45e-12, 0.5e-12, 1), (-0.55e-12, 0.5e-12, 0),
                                                   (0.2e-12, 0.8e-12, 1), (2.6e-12, 3.7e-12, 0)])
@pytest.mark.parametrize("order", [1, -1])
def test_judge_lock_takes_the_spread_of_the_errors(first, second, locked, order):
    errors = np.full(20, (first + second) / 2)
    errors[[3, 15][::order]] = [first, second]
    lock = judged(errors=errors)
    assert lock.spread == pytest.approx(second - first)
    assert lock.locked == locked


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_lock_keeps_the_sign_of_the_mean_error(sign):
    errors = sign * np.linspace(0.8e-12, 1.6e-12, 20)
    assert judged(errors=errors).error == pytest.approx(sign * 1.2e-12)


@pytest.mark.parametrize("spacing, ok", [(0.29, 1), (0.11, 1), (0.31, 0), (0.09, 0), (0.4, 0), (-0.2, 0)])
@pytest.mark.parametrize("place", [0, 19])
def test_judge_lock_needs_every_spacing_near_a_fifth(spacing, ok, place):
    def change(spacings):
        spacings[place] = spacing * PERIOD
    lock = judged(spacings=change)
    assert (lock.spacing_ok, lock.locked) == (ok, ok)


@pytest.mark.parametrize("pattern", [(0, 1, 1), (0, 0, 0), (1, 0, 1), (1, 0, 0)])
@pytest.mark.parametrize("place", [0, 19])
def test_judge_lock_needs_every_pattern(pattern, place):
    def change(patterns):
        patterns[place] = pattern
    lock = judged(patterns=change)
    assert (lock.pattern_ok, lock.locked) == (0, 0)


@pytest.mark.parametrize("control, ok", [(0.26, 1), (0.74, 1), (0.24, 0), (0.76, 0)])
@pytest.mark.parametrize("place", [0, 19])
def test_judge_lock_needs_control_inside_the_window(control, ok, place):
    def change(controls):
        controls[place] = control * VDD
    lock = judged(controls=change)
    assert (lock.control_ok, lock.locked) == (ok, ok)


def test_judge_lock_reads_only_the_last_cycles():
    lock = judged(errors=np.concatenate([[9e-12], GOOD["errors"]]), spacings=np.concatenate([[0.4 * PERIOD], GOOD["spacings"]]),
                  patterns=np.vstack([[0, 1, 1], GOOD["patterns"]]), controls=np.concatenate([[0.9 * VDD], GOOD["controls"]]))
    assert lock.locked == 1


@pytest.mark.parametrize("name", list(GOOD))
def test_judge_lock_needs_enough_cycles(name):
    with pytest.raises(WaveformError, match="fewer than the 20"):
        judged(**{name: GOOD[name][:19]})


@pytest.mark.parametrize("name", list(GOOD))
def test_judge_lock_refuses_a_value_that_is_not_finite(name):
    def change(values):
        values[7] = np.nan
    with pytest.raises(WaveformError, match="not finite"):
        judged(**{name: change})


@pytest.mark.parametrize("patterns", [np.zeros((20, 2)), np.zeros(20), np.tile([0, 0.5, 1], (20, 1)),
                                      np.tile([0, 0, 2], (20, 1))])
def test_judge_lock_refuses_garbled_patterns(patterns):
    with pytest.raises(WaveformError, match="pattern"):
        judged(patterns=patterns)


@pytest.mark.parametrize("period, vdd", [(0.0, VDD), (-PERIOD, VDD), (np.nan, VDD), (PERIOD, 0.0)])
def test_judge_lock_refuses_a_bad_period_or_supply(period, vdd):
    with pytest.raises(WaveformError, match="positive"):
        judge_lock(GOOD["errors"], GOOD["spacings"], GOOD["patterns"], GOOD["controls"], period, vdd)

