import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from titratedtaps.agree import (ENABLE_S, RELEASE_S, AgreeError, OperatingPoint, StepTiming, bias_lag,
                                check_matched, check_pump_settled, check_records, check_released_at, check_start,
                                check_switch_clear, choose_point, control_for, cycle_errors, delays_along, fit_decay,
                                gain_along, held_pulses, jump_error_pct, lagged, late_cycles, model_moments,
                                model_records, record_cycles, search_point, settled_drift, step_points, shift_for, shift_points,
                                split_records, step_bandwidths, step_case, step_error_pct, step_errors, step_jumps,
                                step_problems, step_timing, switch_moment, switch_source, threshold_delay,
                                transistor_case, with_pfd_outputs, with_step_switch, step_farads)

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 250e-12
RELEASE = 1.1e-9
VDD = 0.7
WINDOW = (0.25, 0.75)


def decaying(tau, start=-30e-12, final=0.8e-12, cycles=25):
    return final + (start - final) * math.exp(-1 / tau) ** np.arange(cycles)


# DECAY FIT

def test_fit_recovers_time_constant_and_final():
    decay = fit_decay(decaying(6.0))
    assert decay.tau == pytest.approx(6.0, rel=1e-3)
    assert decay.final == pytest.approx(0.8e-12, abs=0.01e-12)
    assert decay.amplitude == pytest.approx(-30.8e-12, rel=1e-3)


def test_fit_from_a_long_start():
    assert fit_decay(decaying(4.0, start=25e-12, final=-0.5e-12)).tau == pytest.approx(4.0, rel=1e-3)


def test_unsettled_tail_does_not_bias_the_fit():
    # After 15 cycles of a 7-cycle decay the error is still 3.5 ps from its final value.
    assert fit_decay(decaying(7.0, cycles=15)).tau == pytest.approx(7.0, rel=1e-3)


def test_step_error_in_both_orders():
    slow, fast = fit_decay(decaying(7.2)), fit_decay(decaying(6.0))
    assert step_error_pct(slow, fast) == pytest.approx(20.0, abs=0.1)
    assert step_error_pct(fast, slow) == pytest.approx(100 * 1.2 / 7.2, abs=0.1)


def test_twice_the_time_constant_is_seen():
    assert step_error_pct(fit_decay(decaying(8.0)), fit_decay(decaying(4.0))) == pytest.approx(100, abs=0.5)
    assert step_error_pct(fit_decay(decaying(4.0)), fit_decay(decaying(8.0))) == pytest.approx(50, abs=0.5)


def test_equal_decays_agree():
    assert step_error_pct(fit_decay(decaying(5.0)), fit_decay(decaying(5.0, start=-40e-12))) < 0.1


@pytest.mark.parametrize("errors", [
    decaying(6.0)[:8],
    np.array([]),
    np.full(25, 1e-12),
    np.where(np.arange(25) == 10, np.nan, decaying(6.0)),
    np.array([decaying(6.0), decaying(6.0)]),
])
def test_short_garbled_or_flat_errors_fail(errors):
    with pytest.raises(AgreeError):
        fit_decay(errors)


def test_ringing_is_no_first_order_decay():
    with pytest.raises(AgreeError):
        fit_decay(-30e-12 * (-0.6) ** np.arange(25))


def test_lost_first_edge_is_no_first_order_decay():
    # A first dn pulse a whole period long throws the line long, and it then creeps back.
    errors = np.concatenate([[-28.8e-12, -21.6e-12], 14e-12 * 0.9 ** np.arange(23)])
    with pytest.raises(AgreeError, match="first-order"):
        fit_decay(errors)


def test_noise_is_no_decay():
    noise = np.random.default_rng(7).normal(0, 1e-12, 25)
    with pytest.raises(AgreeError):
        fit_decay(noise)


def test_decay_slower_than_the_record_fails():
    with pytest.raises(AgreeError):
        fit_decay(decaying(20.0))


def test_growth_fails():
    with pytest.raises(AgreeError):
        fit_decay(-1e-12 * 1.1 ** np.arange(25))


# START

def test_short_start_with_a_decay_passes():
    check_start(decaying(5.0))
    check_start(decaying(5.0, start=-25e-12, final=2.5e-12))


@pytest.mark.parametrize("errors", [np.full(20, -17.4e-12), decaying(40.0, cycles=20)])
def test_loop_that_does_not_pull_fails(errors):
    with pytest.raises(AgreeError, match="not pulling"):
        check_start(errors)


def test_long_start_fails():
    with pytest.raises(AgreeError, match="long"):
        check_start(decaying(5.0, start=30e-12))


def test_swing_past_zero_fails():
    # A first dn pulse a whole period long: the transistor loop at tt released 41 ps short.
    errors = np.concatenate([[-40.8e-12, -31.1e-12], 7.7e-12 * 0.9 ** np.arange(23)])
    with pytest.raises(AgreeError, match="swings"):
        check_start(errors)


# PHASE ERRORS

def edges(errors, launch_delay=60e-12):
    ph0 = launch_delay + PERIOD * np.arange(40)
    ph5 = ph0[:len(errors)] + PERIOD + np.asarray(errors)
    return ph0, ph5


def test_errors_pair_each_ph5_edge_with_its_launch():
    wanted = decaying(6.0, cycles=35)
    ph0, ph5 = edges(wanted)
    errors = cycle_errors(ph0, ph5, PERIOD, RELEASE, cycles=25)
    first = int(np.argmax(ph5 > RELEASE))
    assert np.allclose(errors, wanted[first:first + 25], atol=1e-18)
    assert errors[0] < 0


def test_long_line_reads_positive():
    ph0, ph5 = edges(np.full(35, 20e-12))
    assert np.allclose(cycle_errors(ph0, ph5, PERIOD, RELEASE), 20e-12)


def test_edges_before_the_release_are_left_out():
    ph0, ph5 = edges(np.where(np.arange(35) < 4, -90e-12, -10e-12))
    assert np.allclose(cycle_errors(ph0, ph5, PERIOD, RELEASE, cycles=20), -10e-12)


def test_swallowed_edge_fails():
    ph0, ph5 = edges(decaying(6.0, cycles=35))
    with pytest.raises(AgreeError, match="edge"):
        cycle_errors(ph0, np.delete(ph5, 12), PERIOD, RELEASE)


def test_too_few_edges_fail():
    ph0, ph5 = edges(decaying(6.0, cycles=20))
    with pytest.raises(AgreeError, match="fewer"):
        cycle_errors(ph0, ph5, PERIOD, RELEASE)


@pytest.mark.parametrize("garble", ["nan", "backwards", "two_dimensional"])
def test_garbled_edges_fail(garble):
    ph0, ph5 = edges(decaying(6.0, cycles=35))
    if garble == "nan":
        ph5[20] = np.nan
    elif garble == "backwards":
        ph5[[20, 21]] = ph5[[21, 20]]
    else:
        ph5 = np.vstack([ph5, ph5])
    with pytest.raises(AgreeError):
        cycle_errors(ph0, ph5, PERIOD, RELEASE)


def test_record_length():
    assert record_cycles(PERIOD, RELEASE, 25) == 31
    assert record_cycles(PERIOD, 1.0e-9, 25) == 30
    assert record_cycles(PERIOD, 8e-9, 20) == 53


# HELD COMPARISONS
# ph0 rises 125 ps after each reference edge and the line is 30 ps short. Both flip-flops set
# 28 ps after their edge and reset 10 ps after the later one.

SET_S, RESET_S = 28e-12, 10e-12
OPEN_S = 15e-12


def pfd(shortfall=30e-12, miss_first=False, enable=ENABLE_S, cycles=12):
    ph0 = 125e-12 + PERIOD * np.arange(cycles)
    ph5 = ph0 + PERIOD - shortfall
    up, dn = [[], []], [[], []]
    busy_until, first = 0.0, True
    for edge in ph5:
        if edge < enable or edge < busy_until:
            continue
        following = ph0[ph0 > edge]
        if following.size < 2:
            break
        caught = following[1] if (miss_first and first) else following[0]
        up_rise = caught + SET_S
        up[0].append(up_rise)
        up[1].append(up_rise + RESET_S)
        dn[0].append(edge + SET_S)
        dn[1].append(up_rise + RESET_S)
        busy_until, first = up_rise + RESET_S, False
    return ph0, ph5, tuple(map(np.array, up)), tuple(map(np.array, dn))


HELD_RELEASE = 1.75e-9


def held(edges, release=HELD_RELEASE):
    ph0, ph5, up, dn = edges
    return held_pulses(ph0, ph5, up, dn, ENABLE_S, release, release + OPEN_S)


def test_held_pulses_match_the_shortfall():
    pulses = held(pfd())
    assert len(pulses) == 6
    assert [pulse.excess for pulse in pulses] == pytest.approx([30e-12] * 6, abs=1e-15)
    assert [pulse.shortfall for pulse in pulses] == pytest.approx([30e-12] * 6, abs=1e-15)


def test_long_first_pulse_while_held_passes():
    pulses = held(pfd(miss_first=True))
    assert pulses[0].excess == pytest.approx(PERIOD + 30e-12, abs=1e-15)
    assert pulses[-1].excess == pytest.approx(30e-12, abs=1e-15)


def test_long_last_pulse_fails():
    # The first pulse, missed, is the last before a release at 1.0 ns, with two held before.
    ph0, ph5, up, dn = pfd(miss_first=True, enable=0.55e-9)
    with pytest.raises(AgreeError, match="fewer"):
        held_pulses(ph0, ph5, up, dn, 0.55e-9, 1.0e-9, 1.0e-9 + OPEN_S)
    with pytest.raises(AgreeError, match="not pairing"):
        held_pulses(ph0, ph5, up, dn, 0.55e-9, 1.0e-9, 1.0e-9 + OPEN_S, least=1)


def test_too_few_held_pulses_fail():
    with pytest.raises(AgreeError, match="fewer than 3"):
        held(pfd(), release=0.85e-9)


def test_release_inside_a_pulse_fails():
    # A dn pulse runs from 1.873 to 1.913 ns, with up from 1.903 ns.
    with pytest.raises(AgreeError, match="dn is still high"):
        held(pfd(), release=1.88e-9)
    with pytest.raises(AgreeError, match="rises while"):
        held(pfd(), release=1.865e-9)


def test_long_line_while_held_fails():
    # The line 20 ps long: up sets first, and dn starts inside it.
    ph0 = 125e-12 + PERIOD * np.arange(12)
    ph5 = ph0 + PERIOD + 20e-12
    up = (ph0[1:] + SET_S, ph0[1:] + 20e-12 + SET_S + RESET_S)
    dn = (ph5 + SET_S, ph5 + SET_S + RESET_S)
    with pytest.raises(AgreeError, match="no up pulse"):
        held_pulses(ph0, ph5, up, dn, ENABLE_S, RELEASE_S, RELEASE_S + OPEN_S)


def test_up_pulse_after_the_last_dn_pulse_fails():
    ph0, ph5, up, dn = pfd()
    lone = 1.7e-9
    up = (np.sort(np.append(up[0], lone)), np.sort(np.append(up[1], lone + RESET_S)))
    with pytest.raises(AgreeError, match="follows"):
        held(pfd()[:2] + (up, dn))


def test_garbled_pulse_edges_fail():
    ph0, ph5, up, dn = pfd()
    with pytest.raises(AgreeError):
        held((ph0, ph5, up, (dn[0][::-1], dn[1])))


# DELAY GAIN
# A line that loses 2 ps per % of vdd, 240 ps at 50%. vctl steps from 60% towards 50% in the
# pump's pulse, between each ph5 edge and the next ph0 edge, and holds while an edge runs.

def line_run(gain_ps=2.0, base=240e-12, cycles=30):
    ph0 = 125e-12 + PERIOD * np.arange(cycles)
    levels = 0.5 + 0.1 * 0.8 ** np.arange(cycles)
    ph5 = ph0 + base - gain_ps * 1e-12 * 100 * (levels - 0.5)
    steps = ph0 - 5e-12
    time = np.concatenate([[0.0], np.column_stack([steps, steps + 1e-12]).ravel(), [ph5[-1] + PERIOD]])
    vctl = VDD * np.concatenate([[levels[0]], np.column_stack([np.roll(levels, 1), levels]).ravel(), [levels[-1]]])
    vctl[1] = vctl[2]
    return ph0, ph5, time, vctl


def test_delay_gain_along_a_known_line():
    ph0, ph5, time, vctl = line_run()
    delays, controls = delays_along(ph0, ph5, time, vctl, PERIOD, 0.0)
    assert delays[0] < delays[-1]
    assert controls[0] > controls[-1]
    assert gain_along(delays[:4], controls[:4], VDD) == pytest.approx(200e-12, rel=0.01)
    assert gain_along(delays[-8:], controls[-8:], VDD) == pytest.approx(200e-12, rel=0.01)
    assert gain_along(*delays_along(*line_run(4.0), PERIOD, 0.0)[:2], VDD) == pytest.approx(400e-12, rel=0.01)


def test_delay_rising_with_vctl_gives_a_negative_gain():
    ph0, ph5, time, vctl = line_run(-2.0, base=215e-12)
    assert gain_along(*delays_along(ph0, ph5, time, vctl, PERIOD, 0.0), VDD) == pytest.approx(-200e-12, rel=0.01)


def test_lag_of_a_step():
    time = np.linspace(0, 1e-9, 10001)
    step = np.where(time > 0, 1.0, 0.0)
    seen = lagged(time, step, 0.1e-9)
    assert np.interp(0.1e-9, time, seen) == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert np.interp(0.3e-9, time, seen) == pytest.approx(1 - math.exp(-3), abs=2e-3)
    assert np.array_equal(lagged(time, step, 0.0), step)


def test_lag_that_follows_the_input():
    # 100 ps at the low rail and 50 ps at the top one: a step up settles with the top's lag.
    time = np.linspace(0, 1e-9, 10001)
    step = np.where(time > 0, 1.0, 0.0)
    seen = lagged(time, step, lambda level: 100e-12 - 50e-12 * level)
    assert np.interp(50e-12, time, seen) == pytest.approx(1 - math.exp(-1), abs=2e-3)
    falling = lagged(time, 1 - step, lambda level: 100e-12 - 50e-12 * level)
    assert np.interp(100e-12, time, falling) == pytest.approx(math.exp(-1), abs=2e-3)


def test_bias_lag_reads_the_fit_against_vctl(monkeypatch):
    import titratedtaps.agree as agree
    fractions = np.linspace(0, 1, 11)
    monkeypatch.setattr(agree.model_deck, "checked", lambda fit: {
        "vdd": VDD, "bias_fractions": list(fractions), "bias_tau": list(100e-12 - 60e-12 * fractions)})
    lag = bias_lag({})
    assert lag(0.5 * VDD) == pytest.approx(70e-12)
    assert lag(np.array([0.0, 0.25 * VDD, VDD])) == pytest.approx([100e-12, 85e-12, 40e-12])


def test_gain_through_the_bias_lag():
    # The cells follow vctl 90 ps late through the bias. A 0.6 ns decay read without the lag
    # shows too steep a line.
    time = np.linspace(0, 7.5e-9, 75001)
    vctl = VDD * (0.5 + 0.1 * np.exp(-np.clip(time - 1e-9, 0, None) / 0.6e-9))
    seen = lagged(time, vctl, 90e-12) / VDD
    ph0 = 125e-12 + PERIOD * np.arange(29)
    ph5 = ph0.copy()
    for index, start in enumerate(ph0):
        # the delay that a line of 2 ps per % gives with its cells at the lagged control
        ph5[index] = start + 240e-12 - 200e-12 * (np.interp(start + 120e-12, time, seen) - 0.5)
    delays, controls = delays_along(ph0, ph5, time, vctl, PERIOD, 1e-9, cycles=20, lag=90e-12)
    assert gain_along(delays[3:7], controls[3:7], VDD) == pytest.approx(200e-12, rel=0.02)
    delays, controls = delays_along(ph0, ph5, time, vctl, PERIOD, 1e-9, cycles=20)
    assert gain_along(delays[3:7], controls[3:7], VDD) > 1.1 * 200e-12


def test_late_cycles_start_with_a_quarter_of_the_move_left():
    controls = 0.5 + 0.1 * 0.8 ** np.arange(20)
    assert late_cycles(controls) == slice(7, 11)
    assert late_cycles(controls[:9]) == slice(5, 9)


def test_still_vctl_gives_no_gain():
    with pytest.raises(AgreeError, match="too little"):
        gain_along(np.linspace(240e-12, 250e-12, 5), np.full(5, 0.35), VDD)


def test_short_vctl_record_fails():
    ph0, ph5, time, vctl = line_run()
    with pytest.raises(AgreeError, match="cover"):
        delays_along(ph0, ph5, time[:20], vctl[:20], PERIOD, 0.0)


def test_vctl_at_the_release():
    time = np.array([0.0, RELEASE_S, 2 * RELEASE_S])
    held_still = {"time": time, "vctl": np.array([0.46, 0.4620, 0.3])}
    assert check_released_at(held_still, 0.66, 0.7) == pytest.approx(0.66, abs=1e-3)
    with pytest.raises(AgreeError, match="preset"):
        check_released_at({"time": time, "vctl": np.array([0.46, 0.45, 0.3])}, 0.66, 0.7)


def test_pump_replica_at_the_release():
    time = np.array([0.0, RELEASE_S, RELEASE_S + 1e-9])
    vctl = np.array([0.46, 0.46, 0.40])
    settled = {"time": time, "vctl": vctl, "replica": vctl + np.array([-0.4, 0.004, 0.0])}
    assert check_pump_settled(settled, VDD) == pytest.approx(0.004, abs=1e-9)
    for offset in (-0.42, 0.02):
        with pytest.raises(AgreeError, match="not settled"):
            check_pump_settled({**settled, "replica": vctl + offset}, VDD)
    with pytest.raises(AgreeError, match="release"):
        check_pump_settled({"time": time[:1], "vctl": vctl[:1], "replica": vctl[:1]}, VDD)


# TRANSISTOR DECK

def loop_module():
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import loop
    finally:
        sys.path.remove(str(ROOT / "benches"))
    return loop


def test_transistor_deck_enables_the_pfd_while_held_and_records_it():
    loop = loop_module()
    conditions = types.SimpleNamespace(vdd=VDD, corner="tt", includes=lambda: "* corner\n")
    text = with_pfd_outputs(loop.deck(conditions, transistor_case(OperatingPoint(5, 10, 0.52, 0.66), 28), ()))
    enable = next(line for line in text.splitlines() if line.startswith("Vpfd_en"))
    assert f"{ENABLE_S:g} 0 {ENABLE_S + loop.LOGIC_EDGE_S:g} {VDD:g}" in enable
    hold = next(line for line in text.splitlines() if line.startswith("Vhold "))
    assert f"{RELEASE_S:g} 1 {RELEASE_S + loop.EDGE_S:g} 0" in hold
    assert ENABLE_S + 3 * PERIOD < RELEASE_S
    assert f"Vhold_level held 0 {0.66 * VDD:g}" in text
    for line in text.splitlines():
        if line.startswith((".save", "wrdata")):
            assert line.endswith("i(vsupply) v(xdll.up) v(xdll.dn) v(xdll.xpump.vrep)")


def test_deck_without_the_expected_outputs_fails():
    from titratedtaps.bench import BenchError
    with pytest.raises(BenchError):
        with_pfd_outputs(".save v(ph0) i(vsupply)\n")


# OPERATING POINT
# A hand-made fit: each code a band 1.12 times slower than the last, falling linearly
# from 1.3 to 0.8 times its base delay from 0 V to vdd.

def band_delay(code, v):
    return 120e-12 * 1.12 ** code * (1.3 - 0.5 * v / VDD)


def test_control_for_a_known_delay():
    # code 8: base 297.1 ps, so 250 ps sits at (1.3 - 250 / 297.1) / 0.5 of vdd
    assert control_for(band_delay, 8, 250e-12, VDD) == pytest.approx((1.3 - 250 / 297.115) / 0.5, abs=1e-4)
    assert control_for(band_delay, 0, 250e-12, VDD) is None


def test_delay_rising_with_control_fails():
    with pytest.raises(AgreeError):
        control_for(lambda code, v: 200e-12 + 100e-12 * v, 3, 250e-12, VDD)


def test_point_nearest_the_middle_with_its_own_icp():
    # Lock points are 0.236 at code 5, 0.489 at code 6 and 0.715 at code 7.
    table = list(range(15, -1, -1))
    point = choose_point(band_delay, table, PERIOD, VDD, WINDOW)
    assert point.code == 6
    assert point.icp == 9
    assert point.lock == pytest.approx((1.3 - 250 / (120 * 1.12 ** 6)) / 0.5, abs=1e-4)
    assert band_delay(point.code, point.preset * VDD) == pytest.approx(PERIOD - 30e-12, abs=0.01e-12)
    assert point.preset > point.lock


def test_nearest_the_middle_in_both_orders():
    # Two feasible codes, the nearer one placed first and then second.
    def two_bands(near, far):
        def delay(code, v):
            level = {near: 0.52, far: 0.62}.get(code, 5.0)
            return PERIOD * (1 + 0.6 * (level - v / VDD))
        return delay
    assert choose_point(two_bands(3, 4), list(range(16)), PERIOD, VDD, WINDOW).code == 3
    assert choose_point(two_bands(4, 3), list(range(16)), PERIOD, VDD, WINDOW).code == 4


def test_no_room_for_the_preset_fails():
    # Every lock point sits so high that the supply can't make the line 30 ps short.
    def steep(code, v):
        return PERIOD * (1 + 0.05 * (0.6 - v / VDD)) * (1 + (code != 5))
    with pytest.raises(AgreeError, match="preset"):
        choose_point(steep, list(range(16)), PERIOD, VDD, WINDOW)


def test_short_pump_table_fails():
    with pytest.raises(AgreeError):
        choose_point(band_delay, list(range(8)), PERIOD, VDD, WINDOW)


def test_transistor_run_starts_from_the_settled_pump(monkeypatch, tmp_path):
    import titratedtaps.agree as agree
    from titratedtaps.bench import BenchError
    loop = loop_module()
    monkeypatch.setattr(agree, "_loop_module", lambda: loop)
    monkeypatch.setattr(loop, "start_state", lambda conditions, case, folder, name: {"xdll.xpump.vtrim": 0.398})
    decks = []

    def ngspice(text, folder, name, timeout):
        decks.append(text)
        raise BenchError("stop after the deck")

    monkeypatch.setattr(agree, "run_ngspice", ngspice)
    conditions = types.SimpleNamespace(vdd=VDD, corner="tt", includes=lambda: "* corner\n", folder=tmp_path)
    with pytest.raises(BenchError, match="stop after the deck"):
        agree.run_transistors(conditions, OperatingPoint(5, 10, 0.52, 0.66), 28)
    lines = decks[0].splitlines()
    assert lines.index(f".ic v(vctl)={0.66 * VDD:g}") < lines.index(".ic v(xdll.xpump.vtrim)=0.398")
    assert f".ic v(vdd)={VDD:g}" in lines


# PHASE STEP

def test_search_stops_on_the_first_band_inside_the_window():
    # Lock points are 0.236 at code 5, 0.489 at code 6 and 0.715 at code 7, so the search passes
    # code 5 and stops on code 6, though code 7 also lies inside.
    table = list(range(15, -1, -1))
    point = search_point(band_delay, table, PERIOD, VDD, WINDOW, short_s=3e-12)
    assert (point.code, point.icp) == (6, 9)
    assert band_delay(6, point.preset * VDD) == pytest.approx(PERIOD - 3e-12, abs=0.01e-12)
    assert point.lock == pytest.approx((1.3 - 250 / (120 * 1.12 ** 6)) / 0.5, abs=1e-4)


def test_search_takes_a_band_just_inside_the_low_edge():
    def delay(code, v):
        return PERIOD * (1 + 0.6 * ({3: 0.2, 4: 0.26, 5: 0.5}.get(code, 5.0) - v / VDD))
    assert search_point(delay, list(range(16)), PERIOD, VDD, WINDOW).code == 4
    assert search_point(delay, list(range(16)), PERIOD, VDD, WINDOW, inside=0.05).code == 5


def test_step_points_take_the_corner_bands_with_the_fitted_preset():
    table = list(range(15, -1, -1))
    points = step_points(band_delay, table, VDD, "tt", 1e-12, points={"tt": ((2.0e9, 12), (1 / PERIOD, 6))})
    assert [(step.point.code, step.point.icp) for step in points] == [(12, 3), (6, 9)]
    assert band_delay(12, points[0].point.preset * VDD) == pytest.approx(500e-12 - 3e-12, abs=0.01e-12)
    assert band_delay(6, points[1].point.lock * VDD) == pytest.approx(PERIOD, abs=0.01e-12)
    assert [step.timing.record for step in points] == [32, 48]  # records below and above 3 GHz


def test_step_points_fail_on_a_band_the_fit_cant_lock_or_an_unknown_corner():
    with pytest.raises(AgreeError, match="no lock point"):
        step_points(band_delay, list(range(16)), VDD, "tt", 1e-12, points={"tt": ((1 / PERIOD, 0),)})
    with pytest.raises(AgreeError, match="corner"):
        step_points(band_delay, list(range(16)), VDD, "nokit_corner", 1e-12)


def test_search_without_a_band_or_a_preset_fails():
    with pytest.raises(AgreeError, match="no code"):
        search_point(lambda code, v: 2 * PERIOD * (1.3 - 0.5 * v / VDD), list(range(16)), PERIOD, VDD, WINDOW)
    with pytest.raises(AgreeError, match="short"):
        search_point(lambda code, v: PERIOD * (1 + 0.01 * (0.74 - v / VDD)), list(range(16)), PERIOD, VDD, WINDOW,
                     short_s=3e-12)
    with pytest.raises(AgreeError, match="16"):
        search_point(band_delay, list(range(8)), PERIOD, VDD, WINDOW)


def test_switch_moment_centres_the_low_half():
    # 4 GHz: reference mid swing at 37.5 ps, ph0 50 + 50 ps later, less a quarter period
    assert switch_moment(250e-12, 0.0, 15e-12) == pytest.approx(75e-12)
    assert switch_moment(250e-12, 10e-9, 15e-12) == pytest.approx(10.075e-9)
    assert switch_moment(500e-12, 10e-9, 15e-12) == pytest.approx(10.0625e-9)
    # exactly on a moment stays there
    assert switch_moment(250e-12, 10.075e-9, 15e-12) == pytest.approx(10.075e-9)


def test_step_timing_places_both_records():
    timing = step_timing(250e-12, 40, 40, 15e-12)
    assert timing.close_s == pytest.approx(RELEASE_S + 10e-9 + 75e-12)
    assert timing.open_s - timing.close_s == pytest.approx(40 * 250e-12)
    assert timing.stop_s - timing.open_s == pytest.approx(41 * 250e-12)
    assert timing.record == 40
    for settle, record in ((40, 8), (8, 40)):
        with pytest.raises(AgreeError):
            step_timing(250e-12, settle, record, 15e-12)


def test_switch_source_closes_and_opens_once():
    timing = StepTiming(250e-12, 12.075e-9, 22.075e-9, 32.325e-9, 40)
    assert switch_source(timing) == ("Vstep_control step_control 0 pwl(0 0 1.2075e-08 0 1.2085e-08 1 2.2075e-08 1 "
                                     "2.2085e-08 0)")


def test_switch_clear_of_ph5_edges():
    rises = 150e-12 + 250e-12 * np.arange(40)
    falls = rises + 125e-12
    # ph5 is low from 2.025 to 2.15 ns
    check_switch_clear(rises, falls, (2.08e-9, 4.58e-9), 250e-12)
    with pytest.raises(AgreeError, match="ps from a ph5 edge"):
        check_switch_clear(rises, falls, (2.035e-9,), 250e-12)
    with pytest.raises(AgreeError, match="inside the switch's ramp"):
        check_switch_clear(rises, falls, (2.145e-9,), 250e-12)
    with pytest.raises(AgreeError, match="either side"):
        check_switch_clear(rises, falls, (20e-9,), 250e-12)


def test_records_split_by_step():
    errors = np.arange(30.0)
    before, on, off = split_records(errors, 10, 20, 10)
    assert before.tolist() == list(range(10))
    assert on.tolist() == list(range(10, 20))
    assert off.tolist() == list(range(20, 30))
    assert split_records(np.arange(35.0), 10, 20, 10)[2].tolist() == list(range(20, 30))
    for first_on, first_off, record in ((10, 20, 12), (10, 25, 10), (0, 20, 10), (20, 10, 10)):
        with pytest.raises(AgreeError):
            split_records(errors, first_on, first_off, record)


def stepped(record=40, before=30, up=0.75e-12, down=-0.75e-12, ratio=0.86, static=0.2e-12):
    cycles = np.arange(record)
    return (static + np.zeros(before), static + up * ratio ** cycles,
            static + up * ratio ** record + down * ratio ** cycles)


def test_settled_records_pass_with_their_jumps():
    up, down = check_records(*stepped())
    assert up == pytest.approx(0.75e-12)
    assert down == pytest.approx(-0.75e-12, abs=0.005e-12)
    assert step_jumps(*stepped()) == (up, down)


def test_unsettled_records_fail():
    with pytest.raises(AgreeError, match="end of the up record"):
        check_records(*stepped(record=20, ratio=0.93))
    before, on, off = stepped()
    with pytest.raises(AgreeError, match="before the up step"):
        check_records(before + np.linspace(0.5e-12, 0, before.size), on, off)


def test_settling_is_the_last_two_five_cycle_means():
    assert settled_drift([0, 0, 0, 0, 0, 1, 1, 1, 1, 1]) == pytest.approx(1)
    assert settled_drift([9, 9, 0, 0, 0, 0, 0, 0.1, 0.1, 0.1, 0.1, 0.1]) == pytest.approx(0.1)
    with pytest.raises(AgreeError):
        settled_drift(np.zeros(9))


def test_unlocked_loop_fails():
    # vctl on the bias floor with the line 14.7 ps short: flat records with the right jumps
    before = np.full(30, -14.7e-12)
    on = np.full(32, -14.18e-12)
    off = np.full(32, -14.68e-12)
    with pytest.raises(AgreeError, match="not locked") as raised:
        check_records(before, on, off)
    assert "pulls" in str(raised.value)


def test_step_the_loop_does_not_pull_back_fails():
    before, on, off = stepped()
    with pytest.raises(AgreeError, match="pulls .* dn step"):
        check_records(before, on, np.full(off.size, off[0]))


@pytest.mark.parametrize("up, down, match", [(0.2e-12, -0.75e-12, "up step"), (1.3e-12, -0.75e-12, "up step"),
                                             (-0.75e-12, -0.75e-12, "up step"), (0.75e-12, 0.75e-12, "dn step"),
                                             (0.75e-12, -0.25e-12, "dn step")])
def test_step_of_the_wrong_size_or_sign_fails(up, down, match):
    with pytest.raises(AgreeError, match=match):
        check_records(*stepped(up=up, down=down))


def test_bandwidth_of_a_first_order_step():
    from titratedtaps.loopgain import reference_over_bandwidth
    _, on, off = stepped(record=80, ratio=0.88)
    up, down = step_bandwidths(on, off)
    assert up == pytest.approx(reference_over_bandwidth(0.12), rel=1e-3)
    assert down == pytest.approx(up, rel=1e-6)
    with pytest.raises(AgreeError):
        step_bandwidths(np.zeros(20), off)


def test_threshold_delay_of_a_ramp():
    # 2.5 mV/ps through mid supply, so 2 mV above it comes 0.8 ps later
    time = np.arange(0, 1e-9, 0.1e-12)
    edges = np.array([0.3e-9, 0.8e-9])
    values = np.clip(VDD / 2 + 2.5e9 * (time - 0.3e-9), 0, VDD)
    values = np.where(time > 0.55e-9, np.clip(VDD / 2 + 2.5e9 * (time - 0.8e-9), 0, VDD), values)
    assert threshold_delay(time, values, VDD / 2, 2e-3, edges, 60e-12) == pytest.approx(0.8e-12, rel=1e-6)
    assert threshold_delay(time, values, VDD / 2, -1e-3, edges, 60e-12) == pytest.approx(-0.4e-12, rel=1e-6)
    with pytest.raises(AgreeError):
        threshold_delay(time, values, VDD / 2, 0.2, edges, 60e-12)


def test_shift_for_a_delay():
    assert shift_for(lambda shift: shift / 2.5e9, 0.76e-12) == pytest.approx(1.9e-3, rel=1e-6)
    assert shift_for(lambda shift: shift / 2.5e9, -0.1e-12) == pytest.approx(-0.25e-3, rel=1e-6)
    with pytest.raises(AgreeError):
        shift_for(lambda shift: shift / 2.5e9, 30e-12)


def test_shift_points_step_up_then_down():
    points = shift_points(10e-9, 20e-9, 2e-3, 0.1e-3)
    assert np.array(points) == pytest.approx(np.array([(0.0, 0.0), (10e-9, 0.0), (10.01e-9, 2e-3), (20e-9, 2e-3),
                                                       (20.01e-9, 0.1e-3)]), abs=1e-18)


def test_matched_steps():
    check_matched((0.7e-12, -0.8e-12), (0.76e-12, -0.75e-12))
    assert jump_error_pct(-0.6e-12, -0.75e-12) == pytest.approx(20)
    with pytest.raises(AgreeError, match="dn step"):
        check_matched((0.76e-12, -0.5e-12), (0.76e-12, -0.75e-12))


class FakeModel:
    """Detector errors of fb edges 0.2 T into each cycle, as model_run.Result gives them."""

    def __init__(self, period, count):
        self.fb = 2e-9 + (np.arange(count) + 0.2) * period
        self.ph5_rise_s = self.fb
        self.errors = np.arange(count) * 1e-12

    def detector_errors(self, after_s):
        return self.errors[self.fb > after_s]


def test_model_records_split_by_the_fb_edge():
    model = FakeModel(250e-12, 100)
    timing = StepTiming(250e-12, 7.1e-9, 12.1e-9, 17.35e-9, 20)
    close, opened = model_moments(model, timing, extra=0)
    assert close == pytest.approx(model.fb[21] - 62.5e-12)
    assert model_moments(model, timing, extra=10)[0] == pytest.approx(model.fb[31] - 62.5e-12)
    assert opened == pytest.approx(close + 20 * 250e-12)
    before, on, off = model_records(model, close, opened, 20)
    assert before.size == 21
    assert on[0] == pytest.approx(21e-12)
    assert off[0] == pytest.approx(41e-12)
    assert off.size == 20


def test_step_deck_switches_the_capacitor_onto_ph5():
    loop = loop_module()
    conditions = types.SimpleNamespace(vdd=VDD, corner="ss", includes=lambda: "* corner\n")
    timing = step_timing(500e-12, 36, 32, loop.EDGE_S)
    case = step_case(OperatingPoint(7, 10, 0.33, 0.34), timing, "step_20")
    assert case["cycles"] * 500e-12 >= timing.stop_s
    assert case["period_s"] == 500e-12
    text = with_step_switch(loop.deck(conditions, case, ()), timing, step_farads("ss"))
    lines = text.splitlines()
    assert "Sstep ph5 step step_control 0 bench_step" in lines
    assert "Cstep step 0 5e-16" in lines
    assert switch_source(timing) in lines
    assert lines.index(switch_source(timing)) < lines.index(f".ic v(vctl)={0.34 * VDD:g}")
    assert "pulse(0 0.7 3e-11 1.5e-11 1.5e-11 2.35e-10 5e-10)" in text
    with pytest.raises(Exception):
        with_step_switch(text.replace(".ic v(vctl)=", "* "), timing, 0.5e-15)
    assert step_farads("ff") == 1.0e-15
    with pytest.raises(AgreeError, match="corner"):
        step_farads("nokit_corner")


def test_transistor_errors_split_by_the_ph5_edge():
    period = 250e-12
    timing = step_timing(period, 12, 12, 15e-12)
    # ph0 and ph5 rise 150 ps into each cycle, as at ss, so the switch at 75 ps finds ph5 low
    ph0 = 150e-12 + period * np.arange(80)
    launched = ph0[:-1]
    ph5 = launched + period + np.where(launched + period >= timing.close_s, 0.7e-12, 0.0)
    ph5 = np.where(launched + period >= timing.open_s, ph5 - 0.7e-12, ph5)
    run = {"ph0": ph0, "ph5": ph5, "ph5_falls": ph5 + period / 2}
    before, on, off = step_errors(run, timing)
    assert np.all(before == pytest.approx(0.0, abs=1e-18))
    assert on == pytest.approx(np.full(12, 0.7e-12), abs=1e-18)
    assert off == pytest.approx(np.zeros(12), abs=1e-18)
    assert before.size == np.sum((ph5 > RELEASE_S) & (ph5 < timing.close_s))
    with pytest.raises(AgreeError, match="ph5 edge"):
        step_errors({**run, "ph5_falls": run["ph5_falls"] + 40e-12}, timing)


def test_step_problems_are_all_named():
    records = stepped()
    assert step_problems(*records) == []
    assert step_problems(*records, control=0.4, window=WINDOW, matched=(0.75e-12, -0.75e-12)) == []
    problems = step_problems(*records, control=0.129, window=WINDOW, matched=(0.5e-12, -0.75e-12))
    assert len(problems) == 2
    assert "12.90%" in problems[0] and "up step" in problems[1]
    assert len(step_problems(records[0] - 15e-12, *records[1:])) == 1


def test_step_run_moves_its_preset_where_the_start_fails(monkeypatch, tmp_path):
    import titratedtaps.agree as agree
    from titratedtaps.bench import BenchError
    loop = loop_module()
    monkeypatch.setattr(agree, "_loop_module", lambda: loop)
    tried = []

    def start_state(conditions, case, folder, name):
        tried.append(case["vctl"])
        if len(tried) == 1:
            raise BenchError("singular matrix")
        return {"xdll.xpump.vtrim": 0.398}

    decks = []

    def ngspice(text, folder, name, timeout):
        decks.append(text)
        raise BenchError("stop after the deck")

    monkeypatch.setattr(loop, "start_state", start_state)
    monkeypatch.setattr(agree, "run_ngspice", ngspice)
    conditions = types.SimpleNamespace(vdd=VDD, corner="ff", includes=lambda: "* corner\n", folder=tmp_path)
    timing = step_timing(250e-12, 48, 48, loop.EDGE_S)
    with pytest.raises(BenchError, match="stop after the deck"):
        agree.run_step_transistors(conditions, OperatingPoint(8, 8, 0.286, 0.3012), timing, "step_40")
    assert tried == pytest.approx([0.3012, 0.3017])
    assert f"Vhold_level held 0 {0.3017 * VDD:g}" in decks[0]
    assert "Sstep ph5 step step_control 0 bench_step" in decks[0]

    monkeypatch.setattr(loop, "start_state", lambda *arguments: (_ for _ in ()).throw(BenchError("singular")))
    with pytest.raises(BenchError, match="no start"):
        agree.run_step_transistors(conditions, OperatingPoint(8, 8, 0.286, 0.3012), timing, "step_40")


# MODEL SPEED

def _fake_runs(monkeypatch, cpus, rises):
    import titratedtaps.model_run as model_run
    calls = iter(zip(cpus, rises))

    def simulate(*args, **kwargs):
        cpu, rise = next(calls)
        return types.SimpleNamespace(ph0_rise_s=np.array([1e-9]), ph5_rise_s=np.array(rise), time_s=np.zeros(4),
                                     vctl=np.zeros(4), cpu_s=cpu, simulated_s=4e-9)
    monkeypatch.setattr(model_run, "simulate", simulate)


def test_model_speed_takes_the_median_of_its_runs(monkeypatch, tmp_path):
    from titratedtaps.agree import run_model
    _fake_runs(monkeypatch, (2.0, 9.0, 2.2, 3.1, 2.5), [(1.2e-9,)] * 5)
    conditions = types.SimpleNamespace(folder=tmp_path, vdd=VDD)
    point = OperatingPoint(5, 15, 0.5, 0.6)
    run = run_model(conditions, {}, point, 4e-9, 4e9, repeats=5)
    assert run["cpu_s"] == pytest.approx(2.5)
    assert run["cpu_runs_s"] == [2.0, 9.0, 2.2, 3.1, 2.5]


def test_model_runs_that_differ_fail(monkeypatch, tmp_path):
    from titratedtaps.agree import run_model
    _fake_runs(monkeypatch, (2.0, 2.1, 2.2), [(1.2e-9,), (1.2e-9,), (1.3e-9,)])
    conditions = types.SimpleNamespace(folder=tmp_path, vdd=VDD)
    from titratedtaps.bench import BenchError
    with pytest.raises(BenchError, match="differ"):
        run_model(conditions, {}, OperatingPoint(5, 15, 0.5, 0.6), 4e-9, 4e9, repeats=3)
