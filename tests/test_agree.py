import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from titratedtaps.agree import (ENABLE_S, RELEASE_S, AgreeError, OperatingPoint, bias_lag, check_pump_settled,
                                check_released_at, check_start, choose_point, control_for, cycle_errors, delays_along,
                                fit_decay, gain_along, held_pulses, lagged, late_cycles, record_cycles,
                                step_error_pct, transistor_case, with_pfd_outputs)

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
