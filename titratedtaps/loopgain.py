import math

import numpy as np


class LoopGainError(ValueError):
    pass


# SAMPLED FIRST-ORDER LOOP
# The error obeys e[n+1] = (1 - G) e[n], so the jitter transfer is H(z) = G / (z - (1 - G)).

def loop_gain(charge_slope, delay_gain, capacitance):
    """Loop gain per reference cycle from the pump's current per second of error (A), the line's
    delay gain (s/V, either sign) and the loop capacitance (F)."""
    for name, value in (("charge slope", charge_slope), ("delay gain", delay_gain), ("capacitance", capacitance)):
        if not math.isfinite(value):
            raise LoopGainError(f"{name} is {value}")
    if charge_slope <= 0 or capacitance <= 0:
        raise LoopGainError(f"charge slope {charge_slope:g} A and capacitance {capacitance:g} F must be positive")
    return charge_slope * abs(delay_gain) / capacitance


def reference_over_bandwidth(gain):
    """f_ref / BW at the -3 dB point of the sampled loop, from cos(theta) = (1 + a^2 - 2 G^2) / 2a, a = 1 - G."""
    if not 0 < gain < 1:
        raise LoopGainError(f"loop gain {gain:g} per cycle is outside 0 to 1, where the loop has no -3 dB point")
    a = 1 - gain
    cosine = (1 + a * a - 2 * gain * gain) / (2 * a)
    if cosine <= -1:
        raise LoopGainError(f"loop gain {gain:g} per cycle gives no -3 dB point below f_ref/2")
    return 2 * math.pi / math.acos(min(1.0, cosine))


# STEP RESPONSE

def decay(errors, settled_cycles=5):
    """Fit e[n] = final + (e[0] - final) r^n to the errors of successive cycles after a release.

    The final value is the mean of the last settled_cycles, and r comes from a straight line
    through log|e - final| over the cycles whose distance from it is still above a fifth of the
    first. Returns (r, time constant in cycles, final).
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < settled_cycles + 4:
        raise LoopGainError(f"{errors.size} cycles are too few to fit a decay")
    if not np.all(np.isfinite(errors)):
        raise LoopGainError("an error sample is not finite")
    final = float(np.mean(errors[-settled_cycles:]))
    distance = errors - final
    start = abs(distance[0])
    if start == 0:
        raise LoopGainError("the first error equals the settled one, so nothing decays")
    if np.any(np.sign(distance[:2]) != np.sign(distance[0])):
        raise LoopGainError("the error changes sign at once, so the decay is no first-order one")
    kept = np.flatnonzero(np.abs(distance) < start / 5)
    used = kept[0] if kept.size else errors.size
    if used < 3:
        raise LoopGainError(f"the error fell below a fifth of its start within {used} cycles, too fast to fit")
    cycles = np.arange(used)
    slope = np.polyfit(cycles, np.log(np.abs(distance[:used])), 1)[0]
    ratio = math.exp(slope)
    if not 0 < ratio < 1:
        raise LoopGainError(f"the error grows (ratio {ratio:.3f} a cycle)")
    return ratio, -1 / math.log(ratio), final


def step_response(errors, settled_cycles=5):
    """The normalised error s[n] = (e[n] - final) / (e[0] - final) of a phase step, with the final
    value the mean of the last settled_cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < settled_cycles + 4 or not np.all(np.isfinite(errors)):
        raise LoopGainError("the error sequence is too short or not finite")
    final = float(np.mean(errors[-settled_cycles:]))
    start = errors[0] - final
    if start == 0:
        raise LoopGainError("the first error equals the settled one")
    return (errors - final) / start


def jitter_transfer(step, theta):
    """H at theta = 2 pi f / f_ref from the normalised step response s of the error, which is the
    step response of 1 - H, so H(z) = 1 - (1 - 1/z) S(z)."""
    theta = np.atleast_1d(np.asarray(theta, dtype=float))
    powers = np.exp(-1j * np.outer(theta, np.arange(len(step))))
    return 1 - (1 - np.exp(-1j * theta)) * (powers @ step)


def peaking_db(errors, settled_cycles=5, points=512):
    """Largest jitter transfer in dB, from the error sequence of a phase step, from 0 to f_ref/2."""
    step = step_response(errors, settled_cycles)
    theta = np.linspace(0, math.pi, points)
    return float(20 * np.log10(np.max(np.abs(jitter_transfer(step, theta)))))


def step_reference_over_bandwidth(errors, settled_cycles=5, points=2048):
    """f_ref / BW at the first -3 dB point of the jitter transfer, from the error sequence of a
    phase step. The crossing found on a grid from 0 to f_ref/2 is refined by bisection."""
    step = step_response(errors, settled_cycles)
    half_power = 1 / math.sqrt(2)

    def excess(theta):
        return float(np.abs(jitter_transfer(step, theta))[0]) - half_power

    theta = np.linspace(0, math.pi, points)
    magnitude = np.abs(jitter_transfer(step, theta))
    below = np.flatnonzero(magnitude < half_power)
    if not below.size:
        raise LoopGainError("the jitter transfer never falls 3 dB below f_ref/2")
    low, high = theta[below[0] - 1], theta[below[0]]
    for _ in range(60):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return 2 * math.pi / ((low + high) / 2)
