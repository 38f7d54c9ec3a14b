import math

import numpy as np


class LineError(ValueError):
    pass


WINDOW = (0.25, 0.75)
CELLS = 5
GRID_TOLERANCE = 1e-9


# EDGE DELAYS

def pair_crossings(first, second, starts, within, after=0.0, launch=None):
    """Delay from the first crossing of first in [start, start + launch) to the first crossing
    of second at least after later and no more than within beyond that, for every start.

    first and second are crossing times of one direction, sorted, and launch defaults to within.
    A start whose first or second crossing is missing gives NaN.
    """
    first, second, starts = (np.asarray(values, dtype=float) for values in (first, second, starts))
    launch = within if launch is None else launch
    if not all(math.isfinite(value) and value > 0 for value in (within, launch)) or not (
            math.isfinite(after) and after >= 0):
        raise LineError(f"within {within!r} and launch {launch!r} must be positive and after {after!r} not negative")
    for name, values in (("first", first), ("second", second)):
        if values.ndim != 1 or np.any(np.diff(values) <= 0) or not np.all(np.isfinite(values)):
            raise LineError(f"the {name} crossings must be finite and increasing")

    delays = np.full(len(starts), np.nan)
    for index, start in enumerate(starts):
        candidates = first[(first >= start) & (first < start + launch)]
        if len(candidates) == 0:
            continue
        launched = candidates[0]
        arrivals = second[(second >= launched + after) & (second <= launched + after + within)]
        if len(arrivals):
            delays[index] = arrivals[0] - launched
    return delays


def settled_delay(delays, tolerance):
    """The last of a step's delays, once the last two agree within tolerance."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or len(delays) < 2:
        raise LineError(f"a step needs two delays or more to show it has settled, not {delays.size}")
    if not np.all(np.isfinite(delays)):
        raise LineError("an edge of the step is missing")
    change = abs(delays[-1] - delays[-2])
    if change > tolerance:
        raise LineError(f"successive delays differ by {change * 1e12:.3f} ps, over the {tolerance * 1e12:.3f} ps "
                        f"that shows a settled step")
    return float(delays[-1])


def settled_step(rises, falls, tolerance):
    """Rising and falling delays of a step whose measured edges alternate. Each direction measured
    twice or more must agree on its last two within tolerance. A direction measured once lies
    between the other's two, so it is taken as settled with them."""
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    if rises.ndim != 1 or falls.ndim != 1 or not (len(rises) and len(falls)):
        raise LineError("a step needs a rising and a falling delay")
    if max(len(rises), len(falls)) < 2 or abs(len(rises) - len(falls)) > 1:
        raise LineError(f"{len(rises)} rising and {len(falls)} falling delays do not show an alternating, "
                        f"settled step")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise LineError("an edge of the step is missing")
    return tuple(settled_delay(delays, tolerance) if len(delays) > 1 else float(delays[0])
                 for delays in (rises, falls))


# WINDOW FIGURES

def window_ratios(slow, fast):
    """R for every code: delay at the low window edge over delay at the high one."""
    slow, fast = _delays(slow, fast)
    return slow / fast


def overlaps_pct(slow, fast):
    """Overlap of codes c and c + 1 in percent: 100 (d_c(25%) / d_c+1(75%) - 1)."""
    slow, fast = _delays(slow, fast)
    if len(slow) < 2:
        raise LineError("an overlap needs two codes or more")
    return 100 * (slow[:-1] / fast[1:] - 1)


def step_ratios(fast):
    """Delay ratio of each code over the one below it, at the high window edge."""
    fast, _ = _delays(fast, fast)
    if len(fast) < 2:
        raise LineError("a step ratio needs two codes or more")
    return fast[1:] / fast[:-1]


def code_step_ratios(slow, fast):
    """Delay of each code over the code below it at the same control, at the low window edge
    and then at the high one. A ratio of 1 or less is a step that does not lengthen the line."""
    slow, fast = _delays(slow, fast)
    if len(slow) < 2:
        raise LineError("a code step needs two codes or more")
    return np.concatenate([slow[1:] / slow[:-1], fast[1:] / fast[:-1]])


def smallest_code_step(slow, fast, window=WINDOW):
    """The smallest code step ratio, the lower code of that step and the window edge it was read at."""
    ratios = code_step_ratios(slow, fast)
    index = int(np.argmin(ratios))
    steps = len(ratios) // 2
    return float(ratios[index]), index % steps, window[index // steps]


def _delays(slow, fast):
    slow, fast = np.asarray(slow, dtype=float), np.asarray(fast, dtype=float)
    if slow.ndim != 1 or slow.shape != fast.shape or slow.size == 0:
        raise LineError(f"delays {slow.shape} and {fast.shape} must be equal vectors, one value a code")
    if not (np.all(np.isfinite(slow)) and np.all(np.isfinite(fast)) and np.all(slow > 0) and np.all(fast > 0)):
        raise LineError("a delay is missing, not finite or not positive")
    return slow, fast


# DELAY GAIN

def local_gains(fractions, delays, vdd):
    """Delay gain of each step of the staircase, in s/V, positive where delay falls as vctl rises."""
    fractions, delays = _curve(fractions, delays)
    if not (math.isfinite(vdd) and vdd > 0):
        raise LineError(f"vdd {vdd!r} must be a positive number")
    return (delays[:-1] - delays[1:]) / (np.diff(fractions) * vdd)


def gain_evenness(fractions, gains, window=WINDOW):
    """Largest over smallest gain inside the window, and largest gain magnitude outside it over the
    largest inside. fractions are the staircase points and gains the steps between them."""
    fractions = np.asarray(fractions, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if fractions.ndim != 1 or gains.shape != (len(fractions) - 1,):
        raise LineError(f"{gains.size} gains for {fractions.size} staircase points; a gain belongs to each step")
    if not np.all(np.isfinite(gains)):
        raise LineError("a gain is not finite")

    low, high = window
    starts, ends = fractions[:-1], fractions[1:]
    inside = (starts >= low - GRID_TOLERANCE) & (ends <= high + GRID_TOLERANCE)
    outside = (ends <= low + GRID_TOLERANCE) | (starts >= high - GRID_TOLERANCE)
    if not np.any(inside) or not np.any(outside):
        raise LineError("the staircase needs steps both inside and outside the window")

    smallest, largest = np.min(gains[inside]), np.max(gains[inside])
    if smallest <= 0:
        step = int(np.flatnonzero(inside)[np.argmin(gains[inside])])
        raise LineError(f"the delay does not fall from {100 * starts[step]:g} to {100 * ends[step]:g}% of vdd, "
                        f"so the gain inside the window has no ratio")
    return float(largest / smallest), float(np.max(np.abs(gains[outside])) / largest)


# CONTROL AT LOCK

def nearest_stair(code, stair_codes):
    """The staircase code nearest to code, the lower one on a tie."""
    if not stair_codes:
        raise LineError("no staircase code to take a shape from")
    return min(sorted(stair_codes), key=lambda stair: abs(stair - code))


def shaped_curve(fractions, shape, slow, fast, window=WINDOW):
    """A code's delay over the staircase points: shape scaled and shifted to pass through the
    code's own delays at the two window edges."""
    fractions, shape = _curve(fractions, shape)
    low, high = window
    if fractions[0] > low or fractions[-1] < high:
        raise LineError("the staircase does not span the window")
    if not all(math.isfinite(value) and value > 0 for value in (slow, fast)):
        raise LineError(f"window delays {slow!r} and {fast!r} must be positive numbers")
    shape_slow, shape_fast = np.interp([low, high], fractions, shape)
    if shape_slow == shape_fast:
        raise LineError("the staircase delay is the same at both window edges, so it gives no shape")
    return slow + (shape - shape_slow) * (fast - slow) / (shape_fast - shape_slow)


def lock_control(fractions, curve, period, centre=0.5):
    """The control, as a fraction of vdd, at which curve equals period.

    Where the curve crosses the period more than once, the crossing nearest centre is taken.
    Beyond the staircase the curve is extended with its overall slope from end to end, so a
    period that the code can't reach gives a control below 0 or above 1.
    """
    fractions, curve = _curve(fractions, curve)
    if not (math.isfinite(period) and period > 0):
        raise LineError(f"period {period!r} must be a positive number")

    offset = curve - period
    found = []
    for index in range(len(fractions) - 1):
        left, right = offset[index], offset[index + 1]
        if left == 0:
            found.append(fractions[index])
        elif left * right < 0:
            found.append(fractions[index] + (fractions[index + 1] - fractions[index]) * left / (left - right))
    if offset[-1] == 0:
        found.append(fractions[-1])
    if found:
        return float(min(found, key=lambda fraction: abs(fraction - centre)))

    slope = (curve[0] - curve[-1]) / (fractions[-1] - fractions[0])
    if slope <= 0:
        raise LineError("the delay does not fall from one end of the staircase to the other")
    if period > curve[0]:
        return float(fractions[0] - (period - curve[0]) / slope)
    return float(fractions[-1] + (curve[-1] - period) / slope)


def best_control(fractions, curves, period, centre=0.5):
    """The code whose lock point lies nearest centre, the lower code on a tie, and that lock point."""
    if not curves:
        raise LineError("no code to lock with")
    locks = {code: lock_control(fractions, curves[code], period, centre) for code in sorted(curves)}
    code = min(locks, key=lambda candidate: abs(locks[candidate] - centre))
    return code, locks[code]


def _curve(fractions, values):
    fractions, values = np.asarray(fractions, dtype=float), np.asarray(values, dtype=float)
    if fractions.ndim != 1 or fractions.shape != values.shape or len(fractions) < 2:
        raise LineError(f"staircase points {fractions.shape} and delays {values.shape} must be equal vectors of two or more")
    if not (np.all(np.isfinite(fractions)) and np.all(np.isfinite(values))):
        raise LineError("a staircase point or delay is missing or not finite")
    if np.any(np.diff(fractions) <= 0):
        raise LineError("the staircase points must rise")
    return fractions, values
