import math

import numpy as np
import pytest

from titratedtaps.loopgain import (LoopGainError, decay, loop_gain, peaking_db, reference_over_bandwidth,
                                   step_reference_over_bandwidth)


# BANDWIDTH

def test_centre_gain_gives_forty():
    assert reference_over_bandwidth(0.145) == pytest.approx(40.0, abs=0.1)


def test_limits_of_the_row():
    assert reference_over_bandwidth(0.268) == pytest.approx(20.0, abs=0.2)
    assert reference_over_bandwidth(0.0755) == pytest.approx(80.0, abs=0.5)


def test_larger_gain_is_wider_in_both_orders():
    assert reference_over_bandwidth(0.1) > reference_over_bandwidth(0.2)
    assert reference_over_bandwidth(0.2) < reference_over_bandwidth(0.1)


@pytest.mark.parametrize("gain", [0.0, -0.1, 1.0, 1.5, math.nan])
def test_gain_outside_the_loop_fails(gain):
    with pytest.raises(LoopGainError):
        reference_over_bandwidth(gain)


def test_loop_gain_from_its_parts():
    # 40 uA per s of error into 60 fF with 0.2 ps/mV
    assert loop_gain(40e-6, 0.2e-9, 60e-15) == pytest.approx(0.1333, rel=1e-3)
    assert loop_gain(40e-6, -0.2e-9, 60e-15) == pytest.approx(0.1333, rel=1e-3)
    with pytest.raises(LoopGainError):
        loop_gain(-40e-6, 0.2e-9, 60e-15)
    with pytest.raises(LoopGainError):
        loop_gain(40e-6, math.nan, 60e-15)


# DECAY

def test_decay_recovers_ratio_and_final():
    errors = 0.3e-12 + 12e-12 * 0.8 ** np.arange(40)
    ratio, constant, final = decay(errors)
    assert ratio == pytest.approx(0.8, abs=0.005)
    assert constant == pytest.approx(-1 / math.log(0.8), rel=0.03)
    assert final == pytest.approx(0.3e-12, abs=0.05e-12)


def test_decay_of_a_negative_start():
    ratio, _, _ = decay(-10e-12 * 0.6 ** np.arange(30))
    assert ratio == pytest.approx(0.6, abs=0.01)


def test_twice_the_gain_is_seen():
    slow, _, _ = decay(10e-12 * 0.9 ** np.arange(60))
    fast, _, _ = decay(10e-12 * 0.81 ** np.arange(60))
    assert 1 - fast == pytest.approx(1.9 * (1 - slow), rel=0.05)


def test_decay_fails_on_growth_ringing_and_short_input():
    with pytest.raises(LoopGainError):
        decay(np.concatenate([1e-12 * 1.1 ** np.arange(20), np.full(6, 1e-12)]))
    with pytest.raises(LoopGainError):
        decay(10e-12 * (-0.5) ** np.arange(30))
    with pytest.raises(LoopGainError):
        decay([1e-12, 0.5e-12])
    with pytest.raises(LoopGainError):
        decay([1e-12, math.nan] + [0.0] * 10)


# PEAKING

def test_first_order_loop_does_not_peak():
    assert peaking_db(10e-12 * 0.85 ** np.arange(80)) == pytest.approx(0.0, abs=0.01)


def test_ringing_loop_peaks():
    # e[n] = a^n cos(w n) with a = 0.8 and w = 0.5 gives a resonant H
    cycles = np.arange(120)
    errors = 10e-12 * 0.8 ** cycles * np.cos(0.5 * cycles)
    assert peaking_db(errors) > 1.0


def test_peaking_fails_on_garbled_input():
    with pytest.raises(LoopGainError):
        peaking_db([1e-12] * 3)
    with pytest.raises(LoopGainError):
        peaking_db([0.0] * 20)


# -3 DB FROM THE STEP RESPONSE

@pytest.mark.parametrize("gain", [0.0755, 0.145, 0.268])
def test_step_bandwidth_of_a_first_order_loop(gain):
    errors = 5e-12 * (1 - gain) ** np.arange(300)
    assert step_reference_over_bandwidth(errors) == pytest.approx(reference_over_bandwidth(gain), rel=1e-6)


def test_step_bandwidth_ignores_sign_and_offset():
    errors = 0.4e-12 - 3e-12 * 0.8 ** np.arange(200)
    assert step_reference_over_bandwidth(errors) == pytest.approx(reference_over_bandwidth(0.2), rel=1e-6)


def test_wider_loop_gives_the_smaller_ratio_in_both_orders():
    slow = step_reference_over_bandwidth(0.9 ** np.arange(200))
    fast = step_reference_over_bandwidth(0.8 ** np.arange(200))
    assert fast < slow
    assert slow / fast == pytest.approx(reference_over_bandwidth(0.1) / reference_over_bandwidth(0.2), rel=1e-6)


def test_step_bandwidth_of_the_loop_with_the_dummy_root():
    # r^2 - (1 - 0.8 G) r + 0.2 G = 0 at G = 0.268: the dominant root 0.710 makes the loop wider
    # than the first-order formula, which assumes 0.732.
    gain = 0.268
    errors = [1.0, 1 - gain]
    for _ in range(200):
        errors.append((1 - 0.8 * gain) * errors[-1] - 0.2 * gain * errors[-2])
    ratio = step_reference_over_bandwidth(np.array(errors))
    theta = np.linspace(1e-4, math.pi, 200001)
    z = np.exp(1j * theta)
    transfer = 1 - (z - 1) * (z - 0.2 * gain) / (z * z - (1 - 0.8 * gain) * z + 0.2 * gain)
    exact = 2 * math.pi / theta[np.argmax(np.abs(transfer) < 1 / math.sqrt(2))]
    assert ratio == pytest.approx(exact, rel=1e-3)
    assert ratio < reference_over_bandwidth(gain)


def test_step_bandwidth_fails_on_garbled_input():
    with pytest.raises(LoopGainError):
        step_reference_over_bandwidth([1e-12] * 3)
    with pytest.raises(LoopGainError):
        step_reference_over_bandwidth([1e-12, math.nan] + [0.0] * 20)
    with pytest.raises(LoopGainError):
        step_reference_over_bandwidth(np.zeros(30))
