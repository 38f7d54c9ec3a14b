import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import line as bench  # noqa: E402
from titratedtaps.line import (LineError, best_control, code_step_ratios, gain_evenness, local_gains,  # noqa: E402
                               lock_control, nearest_stair, overlaps_pct, pair_crossings, settled_delay, settled_step,
                               shaped_curve,
                               smallest_code_step, step_ratios, window_ratios)
from titratedtaps.waveform import WaveformError, read_wrdata  # noqa: E402

PS = 1e-12
FRACTIONS = np.linspace(0, 1, 21)


# EDGE DELAYS

def test_pair_crossings_measures_each_launch():
    first = np.array([10, 110, 210]) * PS
    second = np.array([30, 130, 235]) * PS
    delays = pair_crossings(first, second, np.array([5, 105, 205]) * PS, within=50 * PS)
    np.testing.assert_allclose(delays, np.array([20, 20, 25]) * PS, atol=1e-18)


def test_pair_crossings_never_takes_an_earlier_arrival():
    delays = pair_crossings([100 * PS], [60 * PS, 150 * PS], [90 * PS], within=80 * PS)
    np.testing.assert_allclose(delays, [50 * PS], atol=1e-18)


def test_pair_crossings_looks_past_after():
    second = np.array([60, 150, 245]) * PS
    np.testing.assert_allclose(pair_crossings([100 * PS], second, [90 * PS], within=60 * PS, after=100 * PS),
                               [145 * PS], atol=1e-18)


def test_pair_crossings_lets_the_launch_lag_longer_than_the_arrival_window():
    first, second = np.array([60, 110]) * PS, np.array([80, 130]) * PS
    assert np.isnan(pair_crossings(first, second, [0.0], within=50 * PS)[0])
    np.testing.assert_allclose(pair_crossings(first, second, [0.0], within=50 * PS, launch=100 * PS), [20 * PS],
                               atol=1e-18)


def test_pair_crossings_gives_nan_for_a_missing_edge():
    delays = pair_crossings([10 * PS, 110 * PS], [30 * PS], [5 * PS, 105 * PS], within=50 * PS)
    assert delays[0] == pytest.approx(20 * PS)
    assert np.isnan(delays[1])
    assert np.isnan(pair_crossings([300 * PS], [330 * PS], [5 * PS], within=50 * PS)[0])
    delays = pair_crossings([200 * PS, 450 * PS], [220 * PS, 470 * PS], [190 * PS, 300 * PS], within=50 * PS)
    assert delays[0] == pytest.approx(20 * PS) and np.isnan(delays[1])


@pytest.mark.parametrize("first, second, within", [
    ([20 * PS, 10 * PS], [30 * PS], 50 * PS),
    ([10 * PS], [np.nan], 50 * PS),
    ([10 * PS], [30 * PS], 0.0),
])
def test_pair_crossings_refuses_bad_input(first, second, within):
    with pytest.raises(LineError):
        pair_crossings(first, second, [0.0], within=within)


@pytest.mark.parametrize("rises, falls, found", [
    ([50.08, 50.02], [48.0], (50.02, 48.0)),
    ([50.02], [47.95, 48.0], (50.02, 48.0)),
    ([50.08, 50.02], [47.95, 48.0], (50.02, 48.0)),
])
def test_settled_step_checks_the_direction_measured_twice(rises, falls, found):
    assert settled_step(np.array(rises) * PS, np.array(falls) * PS, 0.1 * PS) == pytest.approx(
        (found[0] * PS, found[1] * PS))


@pytest.mark.parametrize("rises, falls, reason", [
    ([50.3, 50.0], [48.0], "differ"),
    ([50.0], [48.3, 48.0], "differ"),
    ([50.0], [48.0], "settled"),
    ([50.0, 50.0, 50.0], [48.0], "alternating"),
    ([], [48.0, 48.0], "rising and a falling"),
    ([50.0, np.nan], [48.0], "missing"),
])
def test_settled_step_refuses_an_unsettled_or_garbled_step(rises, falls, reason):
    with pytest.raises(LineError, match=reason):
        settled_step(np.array(rises) * PS, np.array(falls) * PS, 0.1 * PS)


def test_settled_delay_takes_the_last_edge():
    assert settled_delay([50.3 * PS, 50.00 * PS, 50.08 * PS], 0.1 * PS) == pytest.approx(50.08 * PS)


@pytest.mark.parametrize("delays, reason", [
    ([50.0 * PS, 50.2 * PS], "differ by 0.200 ps"),
    ([50.2 * PS, 50.0 * PS], "differ by 0.200 ps"),
    ([50.0 * PS, np.nan], "missing"),
    ([50.0 * PS], "two delays"),
])
def test_settled_delay_refuses_an_unsettled_or_short_step(delays, reason):
    with pytest.raises(LineError, match=reason):
        settled_delay(delays, 0.1 * PS)


# WINDOW FIGURES

def test_window_figures():
    slow = np.array([250.0, 300.0, 360.0])
    fast = np.array([200.0, 250.0 / 1.1, 280.0])
    np.testing.assert_allclose(window_ratios(slow, fast), [1.25, 1.32, 360 / 280])
    np.testing.assert_allclose(overlaps_pct(slow, fast), [10.0, 100 * (300 / 280 - 1)])
    np.testing.assert_allclose(step_ratios(fast), [250 / 1.1 / 200, 280 * 1.1 / 250])


def test_code_step_ratios_at_both_window_edges():
    slow = np.array([300.0, 360.0, 342.0])
    fast = np.array([200.0, 250.0, 275.0])
    np.testing.assert_allclose(code_step_ratios(slow, fast), [1.2, 0.95, 1.25, 1.1])


@pytest.mark.parametrize("slow, fast, found", [
    ([300.0, 360.0, 342.0], [200.0, 250.0, 275.0], (0.95, 1, 0.25)),
    ([300.0, 360.0, 396.0], [200.0, 190.0, 275.0], (0.95, 0, 0.75)),
])
def test_smallest_code_step_names_its_code_and_edge(slow, fast, found):
    ratio, code, edge = smallest_code_step(slow, fast)
    assert (ratio, code, edge) == (pytest.approx(found[0]), found[1], found[2])


@pytest.mark.parametrize("slow, fast", [
    ([250.0], [200.0]),
    ([250.0, np.nan], [200.0, 220.0]),
    ([250.0, 300.0, 330.0], [200.0, 220.0]),
])
def test_code_step_ratios_refuse_bad_delays(slow, fast):
    with pytest.raises(LineError):
        code_step_ratios(slow, fast)


@pytest.mark.parametrize("slow, fast", [
    ([250.0, np.nan], [200.0, 220.0]),
    ([250.0, 300.0], [200.0, -220.0]),
    ([250.0, 300.0], [200.0]),
    ([], []),
])
def test_window_figures_refuse_bad_delays(slow, fast):
    with pytest.raises(LineError):
        overlaps_pct(slow, fast)


# DELAY GAIN

def test_local_gains_are_positive_where_delay_falls():
    gains = local_gains([0, 0.5, 1], [300 * PS, 250 * PS, 260 * PS], vdd=0.7)
    np.testing.assert_allclose(gains * 1e9, [50 / 350, -10 / 350])


def staircase(inside, below, above):
    """Delays on the 5% grid whose step gains, in ps/mV, are below, inside and above, in that order."""
    gains = np.concatenate([below, inside, above])
    return gains, 500 * PS - np.concatenate([[0], np.cumsum(gains) * 1e-9 * 0.05 * 0.7])


@pytest.mark.parametrize("inside", [[2.0] + [1.0] * 8 + [1.6], [1.6] + [1.0] * 8 + [2.0]])
@pytest.mark.parametrize("below, above, outside", [
    ([0.2, 0.2, 0.2, 0.2, 1.8], [0.5] * 5, 0.9),
    ([0.2] * 5, [1.8, 0.5, 0.5, 0.5, 0.5], 0.9),
    ([0.2] * 5, [-2.2, 0.5, 0.5, 0.5, 0.5], 1.1),
])
def test_gain_evenness(inside, below, above, outside):
    gains, delays = staircase(inside, below, above)
    ratio, over = gain_evenness(FRACTIONS, local_gains(FRACTIONS, delays, 0.7))
    assert ratio == pytest.approx(2.0)
    assert over == pytest.approx(outside)


def test_gain_evenness_refuses_a_rising_delay_in_the_window():
    gains = local_gains(FRACTIONS, staircase([1.0] * 4 + [-0.1] + [1.0] * 5, [0.2] * 5, [0.5] * 5)[1], 0.7)
    with pytest.raises(LineError, match="from 45 to 50%"):
        gain_evenness(FRACTIONS, gains)


def test_gain_evenness_refuses_a_short_gain_list():
    with pytest.raises(LineError):
        gain_evenness(FRACTIONS, np.ones(19))


# CONTROL AT LOCK

def test_nearest_stair():
    assert [nearest_stair(code, (0, 7, 15)) for code in (0, 3, 4, 10, 11, 12, 15)] == [0, 0, 7, 7, 7, 15, 15]
    with pytest.raises(LineError):
        nearest_stair(3, ())


def test_shaped_curve_passes_through_the_window_edges():
    shape = 400.0 - 200.0 * FRACTIONS
    curve = shaped_curve(FRACTIONS, shape, slow=300.0, fast=250.0)
    assert np.interp([0.25, 0.75], FRACTIONS, curve) == pytest.approx([300.0, 250.0])
    assert curve[0] == pytest.approx(325.0)
    assert curve[-1] == pytest.approx(225.0)


def test_shaped_curve_refuses_a_flat_shape():
    with pytest.raises(LineError):
        shaped_curve(FRACTIONS, np.full(21, 300.0), slow=300.0, fast=250.0)


@pytest.mark.parametrize("period, control", [(400.0, 0.5), (350.0, 0.75), (600.0, -0.5), (250.0, 1.25)])
def test_lock_control(period, control):
    assert lock_control(FRACTIONS, 500.0 - 200.0 * FRACTIONS, period) == pytest.approx(control)


def test_lock_control_takes_the_crossing_nearest_the_centre():
    curve = np.interp(FRACTIONS, [0, 0.2, 0.4, 1], [400.0, 300.0, 400.0, 200.0])
    assert lock_control(FRACTIONS, curve, 350.0) == pytest.approx(0.55)


@pytest.mark.parametrize("curve", [100.0 + 200.0 * FRACTIONS, np.where(FRACTIONS > 0.5, np.nan, 300.0)])
def test_lock_control_refuses_a_rising_or_broken_curve(curve):
    with pytest.raises(LineError):
        lock_control(FRACTIONS, curve, 50.0)


@pytest.mark.parametrize("low, high, code", [(0.3, 0.6, 1), (0.6, 0.3, 0), (0.4, 0.6, 0)])
def test_best_control_takes_the_lock_point_nearest_the_centre(low, high, code):
    curves = {0: 400.0 - 200.0 * (FRACTIONS - low), 1: 400.0 - 200.0 * (FRACTIONS - high)}
    assert best_control(FRACTIONS, curves, 400.0) == (code, pytest.approx([low, high][code]))


# BENCH SCHEDULE AND MEASUREMENT

def test_plan_alternates_edges_and_settles_before_measuring():
    steps = [bench.Step(0, 0.0, 400 * PS, 1.5e-9, 60 * PS), bench.Step(0, 0.05, 400 * PS, 150 * PS, 60 * PS)]
    schedule = bench.plan(steps, bench.CELL_REACH)
    assert np.allclose(np.diff(schedule.edges), 200 * PS)
    for change, step, (rises, falls) in zip(schedule.changes, steps, schedule.measured):
        assert len(rises) + len(falls) == bench.MEASURED_EDGES and abs(len(rises) - len(falls)) == 1
        assert min(rises + falls) >= change + step.settle - 1e-15
        rising = [schedule.edges.index(time) % 2 == 0 for time in rises]
        falling = [schedule.edges.index(time) % 2 == 1 for time in falls]
        assert all(rising) and all(falling)
    assert schedule.stop > schedule.edges[-1]


def test_plan_runs_the_clock_on_past_a_line_step():
    steps = [bench.Step(0, 0.75, 125 * PS, 1.5e-9, 24 * PS), bench.Step(15, 0.25, 1000 * PS, 1.5e-9, 190 * PS)]
    plain, line = bench.plan(steps, bench.LINE_REACH), bench.plan(steps, bench.LINE_REACH, trailing=True)
    assert plain.changes == line.changes
    for schedule in (plain, line):
        last = max(schedule.measured[0][0] + schedule.measured[0][1])
        assert schedule.changes[1] >= last + bench.LINE_REACH * 24 * PS
    last = max(line.measured[0][0] + line.measured[0][1])
    before_change = [edge for edge in line.edges if last < edge <= line.changes[1]]
    assert np.allclose(np.diff([last] + before_change), 62.5 * PS)
    assert before_change[-1] + 62.5 * PS > line.changes[1]
    assert not [edge for edge in plain.edges if last < edge <= plain.changes[1]]


def test_opens_tells_an_opening_code_step():
    assert bench.opens(7, 8) and bench.opens(3, 2)
    assert not bench.opens(2, 3) and not bench.opens(0, 15)


def test_table_settles_longer_where_a_switch_opens():
    steps = bench.table_steps({code: 50 * PS for code in bench.CODES}, 0.25)
    assert [step.code for step in steps] == list(bench.CODES)
    period = steps[0].period
    assert steps[8].settle == pytest.approx(bench.OPEN_SETTLE_PERIODS * period)
    assert steps[9].settle == pytest.approx(bench.CODE_SETTLE_PERIODS * period)
    assert steps[0].settle >= bench.START_SETTLE_PERIODS * period


def test_plain_staircase_starts_at_vdd_and_runs_down():
    delays = {code: 50 * PS for code in bench.STAIR_CODES}
    upper = bench.plain_steps(delays, bench.STAIR_CODES, upper=True)
    lower = bench.plain_steps(delays, (7,), upper=False)
    assert upper[0].fraction == 1.0 and upper[0].measured
    assert [step.fraction for step in upper[:6]] == pytest.approx(np.linspace(1, 0.5, 6))
    assert lower[0].fraction == 1.0 and not lower[0].measured
    assert [step.fraction for step in lower[1:]] == pytest.approx(np.linspace(0.4, 0, 5))


def test_whole_staircase_runs_every_point_from_0_v():
    steps = bench.stair_steps({code: 50 * PS for code in bench.STAIR_CODES}, full=True)
    assert steps[0].fraction == 0.0 and all(step.measured for step in steps)
    for code in bench.STAIR_CODES:
        points = sorted(step.fraction for step in steps if step.code == code)
        assert points == pytest.approx(np.linspace(0, 1, 21))


def test_window_staircase_keeps_the_window_and_the_preset_point():
    steps = bench.stair_steps({code: 50 * PS for code in bench.STAIR_CODES}, full=False)
    assert (steps[0].code, steps[0].fraction, steps[0].measured) == (0, 0.0, 0)
    assert steps[1].settle >= bench.START_SETTLE_PERIODS * steps[1].period
    measured = [step for step in steps if step.measured]
    assert sorted(step.fraction for step in measured if step.code == 0) == pytest.approx(np.linspace(0.25, 1, 16))
    for code in (7, 15):
        assert sorted(step.fraction for step in measured if step.code == code) == pytest.approx(
            np.linspace(0.25, 0.75, 11))


def test_a_whole_rerun_keeps_the_unmeasured_start():
    steps = bench.stair_steps({code: 50 * PS for code in bench.STAIR_CODES}, full=False)
    found = results([step for step in steps if step.measured], [70 * PS] * (len(steps) - 1))
    job = bench.lengthened(bench.Job(None, "stair", tuple(steps)), found)
    assert job.steps[0] == steps[0] and len(job.steps) == len(steps)


def results(steps, delays):
    return [bench.StepResult(step, np.array([delay, delay]), np.array([delay, delay])) for step, delay in zip(steps, delays)]


@pytest.mark.parametrize("whole", [True, False])
def test_lengthened_runs_short_steps_again(whole):
    steps = [bench.Step(0, 0.0, 300 * PS, 0.0, 50 * PS), bench.Step(0, 0.05, 300 * PS, 0.0, 50 * PS),
             bench.Step(7, 0.0, 600 * PS, 0.0, 100 * PS)]
    found = results(steps, [50 * PS, 70 * PS, 100 * PS])
    assert [result.step for result in bench.too_short(found)] == [steps[1]]
    job = bench.lengthened(bench.Job(None, "stair", tuple(steps), whole=whole), found)
    if whole:
        assert job.name == "stair_again" and job.whole
        assert [step.period for step in job.steps] == pytest.approx([367.5 * PS, 367.5 * PS, 600 * PS])
    else:
        assert job.name == "stair_steps" and not job.whole
        assert [(step.code, step.fraction) for step in job.steps] == [(0, 0.05)]
        assert job.steps[0].period == pytest.approx(367.5 * PS)


@pytest.mark.parametrize("whole, period", [(True, 300 * PS), (False, 315 * PS)])
def test_lengthened_runs_an_unsettled_step_alone(whole, period):
    steps = [bench.Step(0, 0.0, 300 * PS, 0.0, 60 * PS), bench.Step(0, 0.05, 300 * PS, 0.0, 50 * PS)]
    found = [bench.StepResult(steps[0], np.array([50, 50.2]) * PS, np.array([50, 50]) * PS),
             bench.StepResult(steps[1], np.array([50, 50]) * PS, np.array([50, 50]) * PS)]
    assert bench.unsettled(found) == [found[0]] and not bench.too_short(found)
    job = bench.lengthened(bench.Job(None, "stair", tuple(steps), whole=whole), found)
    assert [(step.code, step.fraction) for step in job.steps] == [(0, 0.0)] and not job.whole
    assert job.steps[0].period == pytest.approx(period)
    assert job.steps[0].settle >= bench.START_SETTLE_PERIODS * period


def test_lengthened_refuses_a_step_with_no_edge():
    steps = [bench.Step(0, 0.0, 300 * PS, 0.0, 50 * PS)]
    with pytest.raises(bench.BenchError, match="no edge"):
        bench.lengthened(bench.Job(None, "table", tuple(steps)), results(steps, [np.nan]))


def step_schedule():
    step = bench.Step(0, 0.5, 400 * PS, 0.0, 40 * PS)
    return bench.Schedule((step,), (), (0.0,), (((100 * PS, 500 * PS), (300 * PS, 700 * PS)),), 1e-9)


def test_measure_reads_rise_and_fall_delays():
    result, = bench.measure(read_wrdata(CASES / "line_step.wrdata"), step_schedule(), 0.7, "plain")
    np.testing.assert_allclose(result.rises, [40 * PS, 40 * PS], atol=1e-16)
    np.testing.assert_allclose(result.falls, [38 * PS, 38 * PS], atol=1e-16)
    assert result.cell_power == pytest.approx(7e-6)


def test_measure_leaves_a_missing_edge_missing():
    result, = bench.measure(read_wrdata(CASES / "line_missing_edge.wrdata"), step_schedule(), 0.7, "plain")
    assert np.isnan(result.falls[1])
    with pytest.raises(LineError):
        settled_delay(result.falls, 0.1 * PS)


def test_measure_refuses_a_garbled_record():
    with pytest.raises(WaveformError, match="not a number"):
        read_wrdata(CASES / "line_garbled.wrdata")
