import concurrent.futures
import dataclasses
import gzip
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from titratedtaps import model_deck
from titratedtaps.bench import BenchError, run_ngspice
from titratedtaps.line import CELLS, WINDOW, LineError
from titratedtaps.waveform import WaveformError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

DELAY_KNOTS = np.round(np.linspace(0, 1, 21), 6)
PUMP_KNOTS = np.round(np.linspace(0, 1, 11), 6)
BIAS_KNOTS = np.round(np.linspace(0, 1, 11), 6)
MID = 0.5
CODES = tuple(range(16))
LOOP_FARADS = 120e-15
TIMEOUT_S = 1800
STEP_S = 1e-12
OPTIONS = ".option method=trap klu rshunt=1e12 minbreak=1e-15"
# The PFD and pump transient stopped at ff with a time step too small under KLU and runs with
# the default solver, as pump_match does.
PUMP_OPTIONS = ".option method=trap rshunt=1e12 minbreak=1e-15"

# WINDOW RUN
# Codes 0, 3 and 7 get four points, two at each window edge, so that the gain at both edges is
# fitted, and codes 1 and 15 one at each edge, which with them fixes the band capacitors' weights
# and the c3 step. The run takes the codes in the order 0, 1, 3, 7, 15, every point of a code
# before the next, so that every code step closes switches only. A band or c3 switch that opens
# leaves a floating node that takes 10 to 20 periods to settle: code 0 at 25% came out 1.5 ps fast
# three periods after a step from code 8, and from the operating point it still moved by 0.15 ps
# after 1.5 ns (one-cell deck, ff).
SLOPE_POINTS = (0.25, 0.30, 0.70, 0.75)
POINTS = {0: SLOPE_POINTS, 1: WINDOW, 3: SLOPE_POINTS, 7: SLOPE_POINTS, 15: WINDOW}
ORDER = tuple(POINTS)
SLOPE_CODES = tuple(code for code, points in POINTS.items() if len(points) == 4)
PROBE_CODE, PROBE_FRACTION = 7, 0.5
PROBE_PERIOD_S = 500e-12
PROBE_SETTLE_S = 400e-12
PROBE_TO_LOCK = 0.95  # a cell at eight delays a period is about 5% slower than in lock (one-cell deck, tt)
FIRST_SETTLE_S = 2.2e-9  # open plates pump themselves from the operating point
JUMP_SETTLE_S = 400e-12  # after a jump of vctl across the window; 100 ps left 0.2 ps (ff)
NEAR_SETTLE_S = 150e-12  # after a 5% step of vctl
CODE_SETTLE_PERIODS = 1  # after a code step that closes switches; the first edge was within 0.3 ps
EDGE_HIGHEST = 0.95  # of vdd, for the 4 GHz point, which the fast corner needs above the window
LOCK_RATIO = 5  # cell delays a period in lock
FIXED_SHARE = 1 / 3  # part of a cell's delay that the starving current does not set, for the periods only

# Relative band loads and the c3 step, from the tt fit of the measured codes. They place the
# periods of the window run only.
DEFAULT_BAND_STEPS = (0.183, 0.362, 0.737)
DEFAULT_HALF_RATIO = 2.30

# SWING
# One more point of the one-cell deck at 4 GHz with the line near 1.25 T fits the swing share from
# the ratio of its rising delay to the same point's near the lock period, and the swing skew from
# its rising and falling delays. The swing width is fixed: at
# 0.6 the mirror follows the one-cell deck's delay against period from 6 to 4 cell delays a period
# within 1.2% (tt, codes 4 and 15 at 50%), and it spans the period term of every corner.
EDGE_HZ = 4.0e9
EDGE_LENGTH = 1.25
EDGE_SETTLE_PERIODS = 3
EDGE_EDGES = 4
SWING_WIDTH = 0.6
SHARES = np.round(np.linspace(0.4, 0.97, 12), 6)
TABLE_PERIODS = np.array([3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 7.0, 8.0])
SKEW_PROBE = 0.02
SHARE_SLACK = 0.03  # of the lock delay, the fit's own spread at the 4 GHz point
LOSS_LENGTHS = np.round(np.arange(1.0, 2.4001, 0.02), 6)
# From a cold start the mirror dropped edges in a narrow window at 1.72 periods (ss) and kept them
# again from 1.74 to 1.84, and the model line, lengthened step by step, kept them through it. The
# fitted length is therefore the shortest from which the mirror loses edges at five lengths in a row.
LOSS_RUN = 5

# WHOLE LINE
# The whole line at 4 GHz runs faster than five one-cell delays and with less gain, so two of its
# points on one code scale the fitted delays of every code. The points sit where the unscaled fit
# puts the line at these lengths, near the whole line's lock point. Keep the longer one short of
# 1.1 T, where the whole line lost its edges at ff (code 9 at 29.7% of vdd).
LINE_HZ = 4.0e9
LINE_LENGTHS = (1.05, 0.97)
LINE_INSIDE = 0.1  # least distance of the code's lock point from a window edge, as the agree bench
# The first point settles from the operating point, where open band plates pump themselves for
# about 2.5 ns (whole line, ss, code 2). After the step of vctl to the second point the delay was
# within 0.3 ps in 0.5 ns.
LINE_FIRST_SETTLE_S = 2.75e-9
LINE_NEXT_SETTLE_S = 0.8e-9
# At ff the first point of code 9 rang with a period of about 1.25 ns, 272 to 229 to 251 ps, and
# still moved by 2.3 ps between its edges after 2.75 ns, while the second point held within 0.4 ps.
# A point that has not settled is run once more on its own with this settle; the ring had halved
# every period.
LINE_RETRY_SETTLE_S = 4.5e-9
LINE_EDGES = 4
LINE_TOLERANCE_S = 1e-12  # between a point's rising delays
# A third point midway between the two in vctl places the bump. At ss the scaled two-point fit ran
# 1.8 ps slow at the transistor loop's lock point (44.3% of vdd, between points at 36.7 and 54.2%),
# so the model loop locked 1.7% of vdd higher and settled 22% faster (agree bench).
LINE_BUMP_LARGEST = 0.05  # of the delay at the middle point

# PUMP
PUMP_ICP = 9  # pump_match's setting
PERIOD_S = 250e-12
EDGE_S = 15e-12
WARM_CYCLES = 4  # the start-up hold widens the first pulses after pfd_en rises
# Errors of the gain schedule, one cycle each, in mirrored order so that a slow drift of the
# pump's offset cancels from each slope. The zero-error cycles give the offset that the near-lock
# slope of each sign is taken from. Each measured cycle follows a cycle at its own error, because
# a cycle carries about 1% of the previous cycle's error into its charge.
ERRORS_PS = (0, 0, 1, 1, -1, -1, 1, 1, 0, 0, 3, 3, -3, -3, 3, 3, 20, -20, -20, 20)
MEASURED_CYCLES = (1, 3, 5, 7, 9, 11, 13, 15, 16, 17, 18, 19)  # indices into ERRORS_PS
# The near-lock slopes are taken at 1 ps. Readings at 0.5 and 0.7 ps scattered by up to 6%
# (tt), and the offset's drift over the block weighs less at the larger error.
NEAR_S = 1e-12

# RECOVERY
RELEASE_S = 100e-12
UP_PULSE_S = 30e-12
DN_PULSE_S = 120e-12
RECOVERY_CYCLES = 18
RECOVERY_SUBSTEPS = 8

# SWITCH MIRROR
# At ss the mean near-lock slope is 1.32 times the 20 ps slope, beyond the mirror's 1.28 at the
# measured 14.3 ps overlap, and the two switches reach their own slopes at equal charge at zero
# error only from 11.7 ps. The model's zero-error pulse is narrowed in these steps until the
# mirror reaches both, and the measured overlap is kept in the record.
OVERLAP_RATIO = 0.95
SWITCH_TAUS = np.geomspace(1e-12, 40e-12, 28)
LEVEL_HALVINGS = 8  # of the levels' range before Newton's steps place a switch's turn-on level
LEVEL_NEWTON_STEPS = 4
PUMP_FIT_PASSES = 4
# Pulses with vctl this close to the supply are left out of the recovery fit: the up source has no
# headroom there, and the first pulse after the release also carries the preset switch's charge.
RECOVERY_TOP = 0.85

# BIAS RAMP
RAMP_S = 1.5e-9
RAMP_START_S = 100e-12
RAMP_STEP_S = 10e-12  # the bias and the static cells see no edge, only the ramp
BIAS_CELLS = 7
GAIN_FLOOR = 0.1  # knots where the current moves by less than this share of its steepest are held
KNOT_REACH = 0.025  # either side of a knot, as a fraction of vdd

# SAMPLER
# The kit folder has no Liberty files; the stock flow carries ASAP7's own.
LIBERTY_FOLDER = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "asap7" / "lib" / "NLDM"
SAMPLER_SLEW_PS = 20.0  # phase buffer output and the local clock buffer's edge
SAMPLER_LOAD_FF = 0.72  # INVx1 input and one wire load on qn
INVERTER_LOAD_FF = 1.44  # q into the logic's synchroniser and its wire


class FitError(ValueError):
    pass


# DELAY MATH

def shape_from_currents(fractions, pull_down, pull_up, knots=DELAY_KNOTS):
    """Delay shape against vctl from the starving currents, taking delay as the mean of 1/I of the
    two legs, normalised to exactly 1.0 at mid supply."""
    fractions, pull_down, pull_up = (_vector(values, name) for values, name in
                                     ((fractions, "fractions"), (pull_down, "pull-down current"),
                                      (pull_up, "pull-up current")))
    if not (fractions.shape == pull_down.shape == pull_up.shape) or len(fractions) < 2:
        raise FitError("sweep points and currents must be equal vectors of two or more")
    if np.any(np.diff(fractions) <= 0):
        raise FitError("the sweep points must rise")
    if fractions[0] > knots[0] + 1e-9 or fractions[-1] < knots[-1] - 1e-9:
        raise FitError("the sweep does not span the knots")
    if np.any(np.abs(pull_down) <= 0) or np.any(np.abs(pull_up) <= 0):
        raise FitError("a starving current is zero")
    slowness = (1 / np.abs(pull_down) + 1 / np.abs(pull_up)) / 2
    shape = np.interp(knots, fractions, slowness)
    return shape / np.interp(MID, knots, shape)


def code_coefficients(shape, points, knots=DELAY_KNOTS):
    """a and b of D = a shape(v) + b, by least squares through a code's (fraction, delay) points,
    with the shape evaluated as the model evaluates it."""
    shape = _vector(shape, "shape")
    if len(points) < 2:
        raise FitError("a code needs two points or more")
    fractions = _vector([fraction for fraction, _ in points], "fractions")
    delays = _vector([delay for _, delay in points], "delays")
    if np.any(delays <= 0):
        raise FitError("a delay is not positive")
    values = np.array([model_deck.shape(list(shape), fraction) for fraction in fractions])
    if np.ptp(values) < 1e-9:
        raise FitError("the shape is flat across the code's points")
    a, b = np.polyfit(values, delays, 1)
    return float(a), float(b)


def code_corrections(shapes, curves, a, b):
    """Residuals of a shape(v) + b at the corrected knots for every code. A code measured there
    takes its own residual; any other takes the residual of the nearest measured codes of its c3
    half, relative to a and linear in the code, so the slopes at the window edges follow the
    measured codes."""
    knots = [knot / (len(DELAY_KNOTS) - 1) for knot in model_deck.CORRECTED_KNOTS]
    relative = {}
    for code, curve in curves.items():
        points = dict(curve)
        base = [a[code] * model_deck.shape(list(shapes[code >> 3]), knot) + b[code] for knot in knots]
        relative[code] = {index: (points[knot] - base[index]) / a[code]
                          for index, knot in enumerate(knots) if knot in points}
    rows = []
    for code in CODES:
        row = []
        for index in range(len(knots)):
            known = sorted(other for other, found in relative.items() if index in found and other >> 3 == code >> 3)
            if not known:
                row.append(0.0)
                continue
            values = [relative[other][index] for other in known]
            row.append(a[code] * float(np.interp(code, known, values)))
        rows.append(row)
    return rows


def window_coefficients(shape, low_delay, high_delay, knots=DELAY_KNOTS, window=WINDOW):
    """a and b of D = a shape + b through the delays at the two window edges."""
    shape = _vector(shape, "shape")
    for value in (low_delay, high_delay):
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"window delay {value!r} must be a positive number")
    return code_coefficients(shape, [(window[0], low_delay), (window[1], high_delay)], knots)


def _bits(code):
    return np.array([(code >> bit) & 1 for bit in range(4)], dtype=float)


def band_model(delays, default_steps, default_ratio):
    """Delays of all 16 codes from some, taking each c3 half as Q (1 + r0 c0 + r1 c1 + r2 c2)
    with the same r in both halves. Unknowns that the measured codes can't fix come from the
    defaults. Returns the 16 delays and the fitted steps and half ratio."""
    if not delays:
        raise FitError("no measured code")
    for code, value in delays.items():
        if code not in CODES or not (math.isfinite(value) and value > 0):
            raise FitError(f"code {code!r} with delay {value!r} is not a code and a positive delay")
    codes = sorted(delays)
    lower = [code for code in codes if code < 8]
    upper = [code for code in codes if code >= 8]
    distinct = {code & 7 for code in codes}
    free_steps = len(distinct) >= 4 and len(codes) >= 5 and lower and upper

    def residuals(parameters):
        low, high, *steps = parameters
        return [(_model(code, low, high, steps) - delays[code]) / delays[code] for code in codes]

    if free_steps:
        from scipy.optimize import least_squares
        start = [delays[lower[0]], delays[upper[0]], *default_steps]
        found = least_squares(residuals, start, x_scale="jac")
        low, high, *steps = found.x
    else:
        steps = list(default_steps)
        halves = {}
        for half, members in ((0, lower), (1, upper)):
            if members:
                halves[half] = float(np.mean([delays[code] / (1 + np.dot(steps, _bits(code)[:3])) for code in members]))
        low = halves.get(0, halves.get(1, 0) / default_ratio)
        high = halves.get(1, low * default_ratio)
    predicted = [float(_model(code, low, high, steps)) for code in CODES]
    return predicted, [float(step) for step in steps], float(high / low)


def _model(code, low, high, steps):
    bits = _bits(code)
    return (high if bits[3] else low) * (1 + np.dot(steps, bits[:3]))


def secant_gain(points, low, high, vdd):
    """Fall of delay per volt between two of a code's (fraction, delay) points."""
    found = dict(points)
    if low not in found or high not in found:
        raise FitError(f"no points at {100 * low:g} and {100 * high:g}% of vdd")
    if not (math.isfinite(vdd) and vdd > 0) or high <= low:
        raise FitError("the points must rise and vdd must be positive")
    return (found[low] - found[high]) / ((high - low) * vdd)


def gain_error_pct(model, transistor):
    """Error of a model gain against the transistors' in percent of the transistors'."""
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor == 0:
        raise FitError(f"gains {model!r} and {transistor!r} can't be compared")
    return 100 * abs(model - transistor) / abs(transistor)


# SWING MATH

def lock_ratio_delay(delay, period, periods, table, lock):
    """A cell delay measured at some period, moved to the lock period through the cell mirror's
    delay against period (table, in stage parameters over periods) and its lock delay."""
    if not (delay > 0 and period > 0):
        raise FitError(f"delay {delay!r} and period {period!r} must be positive")
    ratios = np.asarray(table) / np.asarray(periods)
    target = delay / period
    if not (ratios.min() <= target <= ratios.max()):
        raise FitError(f"a cell delay of {delay / period:.3f} periods is outside the mirror's table")
    order = np.argsort(ratios)
    scaled = float(np.interp(target, ratios[order], np.asarray(periods)[order]))
    return period / scaled * lock


def solve_share(edge_rise, lock_rise, lock_period, period, shares, periods, rise):
    """The swing share at which the mirror gives the 4 GHz point's rising delay, taking the lock
    delay from the same point run near the lock period, which itself moves to the lock period
    through the share. The two readings differ by only a few percent, so the share is found by a
    scan and not by iteration, which swung between 0.66 and 0.85 at ss."""
    if not (edge_rise > 0 and lock_rise > 0 and lock_period > 0 and period > 0):
        raise FitError("the 4 GHz point's delays and periods must be positive")
    found = []
    for index, share in enumerate(shares):
        lock = model_deck.lock_delay(periods, rise[index])
        try:
            lock_delay = lock_ratio_delay(lock_rise, lock_period, periods, rise[index], lock)
        except FitError:
            continue
        stage = lock_delay / lock
        predicted = stage * float(np.interp(period / stage, periods, rise[index])) / lock_delay
        found.append((float(share), predicted - edge_rise / lock_delay, edge_rise / lock_delay))
    if not found:
        raise FitError("the 4 GHz point's lock reading is outside the mirror's table at every share")
    for (share, miss, _), (after, next_miss, _) in zip(found, found[1:]):
        if miss == 0 or miss * next_miss < 0:
            return share + (after - share) * miss / (miss - next_miss)
    share, miss, target = min(found, key=lambda item: abs(item[1]))
    if abs(miss) > SHARE_SLACK:
        raise FitError(f"the 4 GHz point runs at {target:.3f} of its lock delay, {abs(miss):.3f} from the "
                       f"mirror's nearest")
    # Within the slack a reading beyond the mirror's range takes the share at that end.
    return share


def fit_skew(measured_split, mirror_split, probe=SKEW_PROBE):
    """The skew that gives the measured rising-minus-falling delay, from the mirror's split at a
    probe skew (the split is close to linear in the skew)."""
    if not (math.isfinite(measured_split) and math.isfinite(mirror_split)) or mirror_split == 0:
        raise FitError("the splits must be finite and the mirror's must not be zero")
    skew = probe * measured_split / mirror_split
    if abs(skew) >= 0.4:
        raise FitError(f"a swing skew of {skew:.3f} is outside the model's range")
    return float(skew)


# PUMP MATH

def charge_slope(charge_late, charge_early, shift, cycles):
    """Pump charge per second of phase error from the charge over cycles with feedback late and
    early by shift. Positive when a late feedback (ph0 leading) raises vctl."""
    for value in (charge_late, charge_early):
        if not math.isfinite(value):
            raise FitError(f"charge {value!r} is not a number")
    if not (shift > 0 and cycles > 0):
        raise FitError("the shift and the cycle count must be positive")
    return (charge_late - charge_early) / cycles / (2 * shift)


def schedule_slopes(errors, charges):
    """Charge slope at each error size from charges per cycle taken at signed errors: the mean
    charge of its late cycles less that of its early ones, over twice the error."""
    errors, charges = _vector(errors, "errors"), _vector(charges, "charges")
    if errors.shape != charges.shape:
        raise FitError("one charge for each error")
    slopes = {}
    for size in sorted(set(np.round(np.abs(errors[errors != 0]), 15))):
        late = np.isclose(errors, size, rtol=1e-6, atol=0)
        early = np.isclose(errors, -size, rtol=1e-6, atol=0)
        if not (late.sum() and early.sum()):
            raise FitError(f"the schedule needs late and early cycles at {size:g} s")
        slopes[float(size)] = charge_slope(charges[late].mean(), charges[early].mean(), size, 1)
    return slopes


def schedule_figures(errors, charges, measured=MEASURED_CYCLES, near=NEAR_S):
    """The gain schedule's symmetric slope at each error size and the near-lock slope of each sign,
    from the charge of every cycle, warm-up included."""
    cycles = [WARM_CYCLES + index for index in measured]
    if len(errors) != len(charges) or max(cycles) >= len(errors):
        raise FitError("the charges do not cover the gain schedule")
    errors, charges = [errors[index] for index in cycles], [charges[index] for index in cycles]
    signed = signed_slopes(errors, charges)
    found = [value for size, value in signed.items() if math.isclose(size, near, rel_tol=1e-6)]
    if not found:
        raise FitError(f"the gain schedule has no cycles at {near * 1e12:g} ps")
    return schedule_slopes(errors, charges), found[0]


def signed_slopes(errors, charges):
    """Charge slope of each sign at each error size from the offset, the mean charge of the
    zero-error cycles: (up, dn) with up = (Q(+e) - Q(0)) / e and dn = (Q(0) - Q(-e)) / e."""
    errors, charges = _vector(errors, "errors"), _vector(charges, "charges")
    if errors.shape != charges.shape:
        raise FitError("one charge for each error")
    zero = errors == 0
    if not zero.any():
        raise FitError("the schedule needs zero-error cycles")
    offset = charges[zero].mean()
    slopes = {}
    for size in sorted(set(np.round(np.abs(errors[~zero]), 15))):
        late = np.isclose(errors, size, rtol=1e-6, atol=0)
        early = np.isclose(errors, -size, rtol=1e-6, atol=0)
        if not (late.sum() and early.sum()):
            raise FitError(f"the schedule needs late and early cycles at {size:g} s")
        slopes[float(size)] = (float((charges[late].mean() - offset) / size),
                               float((offset - charges[early].mean()) / size))
    return slopes


def switch_contour(states, target, levels=model_deck.SWITCH_LEVELS, halvings=LEVEL_HALVINGS,
                   newton=LEVEL_NEWTON_STEPS):
    """Turn-on level of each lag at which the first pulse of switch_states passes target seconds
    of full current, NaN where no level within levels does. The charge falls as the level rises."""
    first = states[:, 0]
    width, step = model_deck.SWITCH_WIDTH, model_deck.SWITCH_STEP_S

    def charge(level):
        return model_deck.states_charge(first[:, None], level)[:, 0]

    low, high = np.full(len(states), float(levels[0])), np.full(len(states), float(levels[1]))
    reached = (charge(low) >= target) & (charge(high) <= target)
    for _ in range(halvings):
        middle = (low + high) / 2
        above = charge(middle) > target
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    level = (low + high) / 2
    for _ in range(newton):
        on, off = np.tanh((first - level[:, None]) / width), np.tanh(-level / width)
        miss = 0.5 * (on - off[:, None]).sum(axis=-1) * step - target
        slope = -0.5 / width * ((1 - on ** 2).sum(axis=-1) - (1 - off ** 2) * first.shape[-1]) * step
        level = np.clip(level - miss / np.where(slope < 0, slope, -1.0), low, high)
    return np.where(reached, level, np.nan)


def contour_slopes(overlap, errors, taus, zero):
    """Levels that pass zero seconds of full current at zero error, one a lag, and the charge
    slope at each error from there, NaN where no level reaches it."""
    errors = np.asarray(errors, dtype=float)
    states = model_deck.switch_states(overlap + np.concatenate([[0.0], errors]), taus)
    levels = switch_contour(states, zero)
    charges = model_deck.states_charge(states, np.nan_to_num(levels, nan=0.5))
    slopes = (charges[:, 1:] - charges[:, :1]) / errors
    slopes[np.isnan(levels)] = np.nan
    return levels, slopes


def _rising_branch(taus, levels, slopes, centre):
    """The lags around centre that reach the contour, up to the largest near-lock slope."""
    valid = np.isfinite(levels)
    if not valid[centre]:
        raise FitError("the switch mirror's contour misses the symmetric lag")
    first = last = centre
    while first > 0 and valid[first - 1]:
        first -= 1
    while last + 1 < len(taus) and valid[last + 1]:
        last += 1
    last = first + int(np.argmax(slopes[first:last + 1, 0]))
    if last - first < 1 or np.any(np.diff(slopes[first:last + 1, 0]) <= 0):
        raise FitError("the switch mirror's near-lock slope does not rise with its lag")
    return slice(first, last + 1)


def fit_switch(near_up, near_dn, slope_large, near, large, overlap, count, taus=SWITCH_TAUS):
    """Lag and turn-on level of each switch and the current per unit that give the near-lock slope
    of each sign and the large-error slope through the model's detector pulses (overlap wide at
    zero error) and its switch mirror, with equal charge through both switches at zero error."""
    for name, value in (("up slope", near_up), ("dn slope", near_dn), ("large-error slope", slope_large),
                        ("overlap", overlap)):
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{name} {value!r} must be positive")
    from scipy.optimize import brentq

    taus = np.asarray(taus, dtype=float)

    # Both switches alike at level 0.5 set the charge at zero error
    charges = model_deck.switch_charge(overlap + np.array([0.0, near, large]), taus)
    ratios = ((charges[:, 1] - charges[:, 0]) / near) / ((charges[:, 2] - charges[:, 0]) / large)
    # Beyond the largest ratio the pulse at zero error no longer turns the switch on.
    usable = int(np.argmax(ratios)) + 1
    taus_used, ratios = taus[:usable], ratios[:usable]
    target = (near_up + near_dn) / 2 / slope_large
    if not ratios.min() <= target <= ratios.max():
        raise FitError(f"a slope ratio of {target:.3f} is outside the switch mirror's "
                       f"{ratios.min():.3f} to {ratios.max():.3f}")
    order = np.argsort(ratios)
    middle = float(np.exp(np.interp(target, ratios[order], np.log(taus_used[order]))))
    zero = float(model_deck.switch_charge([overlap], middle)[0])

    # Lags along the contour of that charge, each with the level that keeps it
    levels, slopes = contour_slopes(overlap, [near, large], taus, zero)
    branch = _rising_branch(taus, levels, slopes, int(np.argmin(np.abs(np.log(taus / middle)))))
    logs, nears, larges = np.log(taus[branch]), slopes[branch, 0], slopes[branch, 1]

    def lags(current):
        """Each side's lag on the grid, and the large-error slope that the current then gives."""
        found = np.interp([near_up / current, near_dn / current], nears, logs)
        return found, current * float(np.interp(found, logs, larges).mean()) - slope_large

    # The current couples the two lags through the large-error slope. It is placed on the grid
    # first, then the lags are solved exactly and the current corrected along the grid's slope.
    lowest, highest = max(near_up, near_dn) / nears[-1], min(near_up, near_dn) / nears[0]
    if not (lowest < highest and lags(lowest)[1] <= 0 <= lags(highest)[1]):
        raise FitError(f"near-lock slopes of {near_up / slope_large:.3f} and {near_dn / slope_large:.3f} of the "
                       f"large-error slope are beyond the switch mirror at equal charge at zero error")
    current = brentq(lambda value: lags(value)[1], lowest, highest, xtol=lowest * 1e-9)
    change = current * 1e-4
    rate = (lags(current + change)[1] - lags(current - change)[1]) / (2 * change)

    def exact(slope, start):
        index = int(np.clip(np.searchsorted(logs, start), 1, len(logs) - 1))
        return brentq(lambda log: contour_slopes(overlap, [near], [math.exp(log)], zero)[1][0, 0] - slope,
                      logs[index - 1] - 0.1, logs[index] + 0.1, xtol=1e-7)

    for _ in range(PUMP_FIT_PASSES):
        grid, _ = lags(current)
        sides = [exact(slope / current, start) for slope, start in zip((near_up, near_dn), grid)]
        levels, slopes = contour_slopes(overlap, [near, large], np.exp(sides), zero)
        if np.any(np.isnan(levels)):
            raise FitError("a switch lag left the contour of equal charge at zero error")
        miss = current * float(slopes[:, 1].mean()) - slope_large
        if abs(miss) < 1e-4 * slope_large:
            break
        current -= miss / rate
    else:
        raise FitError(f"the switch current did not settle in {PUMP_FIT_PASSES} passes")
    return {"unit": current / count,
            "up_switch_tau": math.exp(sides[0]), "up_switch_level": float(levels[0]),
            "dn_switch_tau": math.exp(sides[1]), "dn_switch_level": float(levels[1])}


def fit_switch_overlap(near_up, near_dn, slope_large, near, large, overlap, count, least, ratio=OVERLAP_RATIO):
    """fit_switch at the measured overlap, or at the widest narrower pulse at which the mirror
    reaches the measured slopes: (the switches, the model's overlap)."""
    trial = overlap
    while True:
        try:
            return fit_switch(near_up, near_dn, slope_large, near, large, trial, count), trial
        except FitError:
            if trial * ratio < least:
                raise
            trial *= ratio


def recovery_target(fractions, top, knee, width):
    return 1 + (top - 1) * 0.5 * (1 + np.tanh((np.asarray(fractions) - knee) / width))


def recovery_gain(times, fractions, top, knee, width, tau, rise):
    """The pump model's up-source gain along a vctl trajectory, from its target at the first point."""
    gain = float(recovery_target(fractions[0], top, knee, width))
    gains = [gain]
    for index in range(1, len(times)):
        step = (times[index] - times[index - 1]) / RECOVERY_SUBSTEPS
        for sub in range(RECOVERY_SUBSTEPS):
            share = (sub + 0.5) / RECOVERY_SUBSTEPS
            fraction = fractions[index - 1] + share * (fractions[index] - fractions[index - 1])
            target = 1 + (top - 1) * 0.5 * (1 + math.tanh((fraction - knee) / width))
            time_constant = tau + (rise - tau) * 0.5 * (1 + math.tanh((target - gain) / 0.05))
            gain = target + (gain - target) * math.exp(-step / time_constant)
        gains.append(gain)
    return np.array(gains)


def fit_recovery(times, fractions, charges, settled):
    """Target (top, knee and width against vctl) and the rise and return times of the up source's
    gain, from charges per up pulse at times and vctl fractions against the charge that the settled
    pump would give there."""
    times, fractions = _vector(times, "pulse times"), _vector(fractions, "pulse controls")
    charges, settled = _vector(charges, "pulse charges"), _vector(settled, "settled charges")
    if not (times.shape == fractions.shape == charges.shape == settled.shape) or len(times) < 6:
        raise FitError("recovery needs six pulses or more, each with a time, control and charge")
    if np.any(np.diff(times) <= 0):
        raise FitError("the pulse times must rise")
    scale = float(np.max(np.abs(charges)))
    if scale <= 0:
        raise FitError("the up pulses carry no charge")
    from scipy.optimize import least_squares

    used = fractions < RECOVERY_TOP
    if used.sum() < 6:
        raise FitError("fewer than six up pulses with vctl below the supply's edge")

    def residuals(parameters):
        top, knee, width, tau, rise = parameters
        gains = recovery_gain(times, fractions, top, knee, width, tau, rise)
        return ((settled * gains / recovery_target(fractions, top, knee, width) - charges) / scale)[used]

    start = [3.0, 0.75, 0.05, 3e-9, 1e-9]
    bounds = ([1.0, 0.3, 0.01, 0.2e-9, 20e-12], [20.0, 1.0, 0.3, 10e-9, 10e-9])
    found = least_squares(residuals, start, bounds=bounds, x_scale=[1.0, 0.1, 0.01, 1e-9, 1e-9], max_nfev=200)
    if found.status < 0:
        raise FitError(f"the up charge after the preset does not fit the recovery: {found.message}")
    top, knee, width, tau, rise = (float(value) for value in found.x)
    return {"top": top, "knee": knee, "width": width, "tau": tau, "rise": rise,
            "error_pct": float(100 * np.max(np.abs(found.fun)))}


# BIAS MATH

def ramp_lags(time, control, current, fractions, settled, vdd, knots=BIAS_KNOTS, start=0.0):
    """Lag of the leg current behind a slow ramp of vctl at each knot: the time from vctl passing
    the knot to the current reaching its settled value there. Knots where the current barely
    moves with vctl take the lag of the nearest knot where it does."""
    time, control, current = (_vector(values, name) for values, name in
                              ((time, "time"), (control, "control"), (current, "current")))
    fractions, settled = _vector(fractions, "DC fractions"), _vector(settled, "DC current")
    if not (time.shape == control.shape == current.shape) or fractions.shape != settled.shape:
        raise FitError("the ramp and the DC sweep must be equal vectors each")
    if np.any(np.diff(control[time > start]) < 0):
        raise FitError("vctl must rise through the ramp")
    gain = np.abs(np.gradient(settled, fractions))
    steepest = gain.max()
    if steepest <= 1e-9 * np.max(np.abs(settled)):
        raise FitError("the leg current does not move with vctl")
    direction = np.sign(settled[-1] - settled[0])
    lags = np.full(len(knots), np.nan)
    after = time > start
    for index, knot in enumerate(knots):
        near = (fractions >= knot - KNOT_REACH) & (fractions <= knot + KNOT_REACH)
        if not (0 < knot < 1) or not np.any(near) or gain[near].min() < GAIN_FLOOR * steepest:
            continue
        passed = float(np.interp(knot * vdd, control[after], time[after]))
        target = float(np.interp(knot, fractions, settled))
        reached = np.flatnonzero(after & (direction * (current - target) >= 0) & (time >= passed - 1e-9))
        if not len(reached):
            raise FitError(f"the current never reaches its settled value at {100 * knot:g}% of vdd")
        last = reached[0]
        before = last - 1
        share = (target - current[before]) / (current[last] - current[before]) if current[last] != current[before] else 0
        lags[index] = time[before] + share * (time[last] - time[before]) - passed
    valid = np.flatnonzero(np.isfinite(lags))
    if not len(valid):
        raise FitError("no knot where the leg current follows vctl")
    if np.any(lags[valid] <= 0):
        raise FitError("the leg current leads vctl")
    for index in range(len(knots)):
        if not np.isfinite(lags[index]):
            lags[index] = lags[valid[np.argmin(np.abs(valid - index))]]
    return lags


def worst(values, name):
    """The largest of values, which must all be finite."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise FitError(f"{name}: a value is missing or not finite")
    return max(values)


def relative_to_mid(knots, values):
    knots, values = _vector(knots, "knots"), _vector(values, "values")
    middle = float(np.interp(MID, knots, values))
    if middle == 0:
        raise FitError("the value at mid supply is zero")
    return values / middle


def _vector(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a list of numbers") from None
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise FitError(f"{name} must be a finite vector")
    return values


# DECKS

def _run_and_write(name, outputs):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {name}.txt {' '.join(outputs)}", ".endc", ".end", ""]


def _deck(conditions, title, body, analysis, outputs, name, options=OPTIONS):
    return "\n".join([
        f"titratedtaps fit {title} at {conditions.corner}",
        conditions.includes(),
        options,
        "",
        *body,
        "",
        analysis,
        *_run_and_write(name, outputs),
    ])


def _legs(vdd):
    """Copies of a cell's starving legs, drains held at mid supply, for both c3 settings."""
    return [
        f"Vdn0 dn0 0 {vdd / 2:g}",
        "Nn0a dn0 vbn 0 0 nmos_lvt l=20n nfin=3",
        "Nn0b dn0 vbn ns0 0 nmos_lvt l=20n nfin=5",
        "Nn0s ns0 vdd 0 0 nmos_lvt l=20n nfin=10",
        f"Vup0 vdd up0 {vdd / 2:g}",
        "Np0a up0 vbp vdd vdd pmos_lvt l=20n nfin=3",
        "Np0b up0 vbp ps0 vdd pmos_lvt l=20n nfin=5",
        "Np0s ps0 0 vdd vdd pmos_lvt l=20n nfin=10",
        f"Vdn1 dn1 0 {vdd / 2:g}",
        "Nn1a dn1 vbn 0 0 nmos_lvt l=20n nfin=3",
        f"Vup1 vdd up1 {vdd / 2:g}",
        "Np1a up1 vbp vdd vdd pmos_lvt l=20n nfin=3",
    ]


def _wire(nets):
    return [f"Cw_{net} {net} 0 {{0.15f*wire}}" for net in nets]


def shape_deck(conditions, name):
    vdd = conditions.vdd
    body = [f"Vsupply vdd 0 {vdd:g}", "Vctl vctl 0 0", "Xbias vctl vbn vbp vdd 0 line_bias", *_legs(vdd)]
    outputs = ["i(vdn0)", "i(vup0)", "i(vdn1)", "i(vup1)"]
    return _deck(conditions, "starving current", body, f".dc Vctl 0 {vdd:g} {vdd / 100:g}", outputs, name)


def bias_deck(conditions, name):
    """A slow ramp of vctl into the bias, loaded by the line's seven cells with their inputs low,
    which leaves the cells' latches an easy operating point."""
    vdd = conditions.vdd
    stop = RAMP_START_S + RAMP_S
    cells = [f"Xcell{index} lo lo p{index} n{index} tap{index} vbn vbp 0 0 0 0 vdd 0 delay_cell"
             for index in range(BIAS_CELLS)]
    body = [f"Vsupply vdd 0 {vdd:g}", "Vlo lo 0 0",
            f"Vctl vctl 0 pwl(0 0 {RAMP_START_S:g} 0 {stop:g} {vdd:g})",
            "Xbias vctl vbn vbp vdd 0 line_bias", *cells, *_legs(vdd)[:8], *_wire(["vctl", "vbn", "vbp"])]
    return _deck(conditions, "bias ramp", body, f".tran {RAMP_STEP_S:g} {stop + 50e-12:g} 0 {RAMP_STEP_S:g}",
                 ["v(vctl)", "i(vdn0)", "i(vup0)"], name)


def _icp_nets(icp):
    return " ".join("code_hi" if (icp >> bit) & 1 else "code_lo" for bit in range(4))


def pump_dc_deck(conditions, name):
    vdd = conditions.vdd
    nets = _icp_nets(PUMP_ICP)
    # Both pumps sweep together through their own meters, so one .dc gives up and dn against vctl.
    body = [f"vdd vdd 0 {vdd:g}", f"vcode_hi code_hi 0 {vdd:g}", "vcode_lo code_lo 0 0",
            f"vup_on up_on 0 {vdd:g}", "vdn_off dn_off 0 0", "vup_off up_off 0 0", f"vdn_on dn_on 0 {vdd:g}",
            f"xup up_on dn_off {nets} code_lo up_meter vdd 0 charge_pump",
            f"xdn up_off dn_on {nets} code_lo dn_meter vdd 0 charge_pump",
            "vsw_up up_meter vsw 0", "vsw_dn dn_meter vsw 0", "vsw vsw 0 0",
            # the error amplifier's operating point at -40 C needs pump_match's iteration limits
            ".option gmin=1e-15 itl1=1000 itl2=1000"]
    # The sweep runs down from the supply with the default solver: up from 0 V under KLU it took
    # 68 s at ff in gmin and source stepping, down 5 s, with the same currents within 0.5 nA.
    return _deck(conditions, "pump currents", body, f".dc vsw {vdd:g} 0 {-vdd / 50:g}",
                 ["i(vsw_up)", "i(vsw_dn)"], name, options=PUMP_OPTIONS)


def clock_points(shifts, vdd, start, period=PERIOD_S, edge=EDGE_S):
    """PWL points of a clock whose rising edge n comes shifts[n] after start + n periods."""
    points = [(0.0, 0.0)]
    for number, shift in enumerate(shifts):
        rise = start + number * period + shift
        fall = rise + period / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return points


def _pwl(points):
    pairs = [f"{time:.6e} {value:.6g}" for time, value in points]
    return "pwl(" + "\n+ ".join(" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)) + ")"


def gain_schedule():
    """Errors of every cycle, warm-up first, in seconds."""
    return [0.0] * WARM_CYCLES + [error * 1e-12 for error in ERRORS_PS]


def pump_gain_deck(conditions, name):
    """One detector and pump at mid window, fed a reference and a feedback clock whose error
    steps through the gain schedule, one cycle an error."""
    vdd = conditions.vdd
    errors = gain_schedule()
    start = 50e-12
    body = [f"vdd vdd 0 {vdd:g}", f"vddp vddp 0 pwl(0 0 20p 0 50p {vdd:g})",
            f"ven en_src 0 pwl(0 0 0.2n 0 0.215n {vdd:g})", "ren en_src pfd_en 100",
            f"vcode_hi code_hi 0 {vdd:g}", "vcode_lo code_lo 0 0",
            f"vref ref_src 0 {_pwl(clock_points([0.0] * len(errors), vdd, start))}",
            f"vfb fb_src 0 {_pwl(clock_points(errors, vdd, start))}",
            "rref ref_src ref 100", "rfb fb_src fb 100", "cref ref 0 {10f*cpas}", "cfb fb 0 {10f*cpas}",
            "xpfd ref fb pfd_en up dn vddp 0 pfd",
            f"xcp up dn {_icp_nets(PUMP_ICP)} code_lo vc vdd 0 charge_pump",
            f"vc vc 0 {MID * vdd:g}",
            *_wire(["up", "dn"]),
            ".option gmin=1e-15 itl1=1000 itl2=1000"]
    stop = start + len(errors) * PERIOD_S
    return _deck(conditions, "pump gain", body, f".tran {STEP_S:g} {stop:g} 0 {STEP_S:g}",
                 ["i(vc)", "v(up)", "v(dn)"], name, options=PUMP_OPTIONS), errors, start


def recovery_deck(conditions, name):
    """The pump on the loop capacitor from the preset: vctl starts at the supply, and after the
    release dn pulses drive it down while up pulses half a cycle later show the up source's gain."""
    vdd = conditions.vdd
    first = RELEASE_S + 20e-12
    stop = first + RECOVERY_CYCLES * PERIOD_S
    body = [f"vdd vdd 0 {vdd:g}", f"vcode_hi code_hi 0 {vdd:g}", "vcode_lo code_lo 0 0",
            f"vpre preset 0 pwl(0 {vdd:g} {RELEASE_S:g} {vdd:g} {RELEASE_S + EDGE_S:g} 0)",
            f"vup up 0 pulse(0 {vdd:g} {first:g} {EDGE_S:g} {EDGE_S:g} {UP_PULSE_S - EDGE_S:g} {PERIOD_S:g})",
            f"vdn dn 0 pulse(0 {vdd:g} {first + PERIOD_S / 2:g} {EDGE_S:g} {EDGE_S:g} {DN_PULSE_S - EDGE_S:g} "
            f"{PERIOD_S:g})",
            f"xcp up dn {_icp_nets(PUMP_ICP)} preset vctl vdd 0 charge_pump",
            "vmeter vctl vcap 0", "cloop vcap 0 {120f*cpas}",
            ".option gmin=1e-15 itl1=1000 itl2=1000",
            *_wire(["up", "dn", "preset", "vctl"])]
    return _deck(conditions, "pump recovery", body, f".tran {STEP_S:g} {stop:g} 0 {STEP_S:g}",
                 ["i(vmeter)", "v(vctl)"], name, options=PUMP_OPTIONS), first


# MEASUREMENTS

def _run(conditions, folder, name, text, sweep=False):
    folder.mkdir(parents=True, exist_ok=True)
    run_ngspice(text, folder, name, TIMEOUT_S)
    if sweep:
        return read_sweep(folder / f"{name}.txt")
    try:
        return read_wrdata(folder / f"{name}.txt")
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def read_sweep(path):
    """A .dc wrdata file, its first column the swept source, as vectors by name with the sweep as
    sweep, rising. A falling sweep is turned round."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two rows of data")
    names = lines[0]
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a field is not a number") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: ragged or not finite")
    if np.all(np.diff(data[:, 0]) < 0):
        data = data[::-1]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: the sweep neither rises nor falls throughout")
    return {"sweep": data[:, 0], **{name.lower(): data[:, column] for column, name in enumerate(names) if column}}



def measure_shapes(conditions, folder):
    waves = _run(conditions, folder / "shape", "shape", shape_deck(conditions, "shape"), sweep=True)
    sweep = waves["sweep"] / conditions.vdd
    shapes = [shape_from_currents(sweep, waves[f"i(vdn{half})"], waves[f"i(vup{half})"]) for half in (0, 1)]
    settled = (np.abs(waves["i(vdn0)"]) + np.abs(waves["i(vup0)"])) / 2
    return shapes, (sweep, settled)


def measure_bias_lags(conditions, folder, settled):
    waves = _run(conditions, folder / "bias", "bias", bias_deck(conditions, "bias"))
    current = (np.abs(waves["i(vdn0)"]) + np.abs(waves["i(vup0)"])) / 2
    return ramp_lags(waves["time"], waves["v(vctl)"], current, *settled, conditions.vdd, start=RAMP_START_S)


def measure_pump_currents(conditions, folder):
    waves = _run(conditions, folder / "pump_dc", "pump_dc", pump_dc_deck(conditions, "pump_dc"), sweep=True)
    sweep = waves["sweep"] / conditions.vdd
    up = np.abs(np.interp(PUMP_KNOTS, sweep, waves["i(vsw_up)"]))
    down = np.abs(np.interp(PUMP_KNOTS, sweep, waves["i(vsw_dn)"]))
    return relative_to_mid(PUMP_KNOTS, up), relative_to_mid(PUMP_KNOTS, down)


def _charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(current[inside], time[inside]))


def cycle_charges(time, current, start, count, period=PERIOD_S):
    """Charge of each cycle, each window opening a quarter period before the cycle's edge."""
    if time[-1] < start + (count - 0.25) * period:
        raise FitError("the transient stopped before its last cycle")
    return np.array([_charge(time, current, start + number * period - period / 4,
                             start + (number + 0.75) * period) for number in range(count)])


def pulse_width(time, wave, level, after):
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")
    rises = rises[rises > after]
    if not len(rises):
        raise FitError("no pulse at zero phase error")
    later = falls[falls > rises[0]]
    if not len(later):
        raise FitError("the pulse at zero phase error does not end")
    return float(later[0] - rises[0])


def measure_pump_gain(conditions, folder):
    text, errors, start = pump_gain_deck(conditions, "pump_gain")
    waves = _run(conditions, folder / "pump_gain", "pump_gain", text)
    time = waves["time"]
    charges = cycle_charges(time, waves["i(vc)"], start, len(errors))
    slopes, near = schedule_figures(errors, charges)
    last_warm = start + (WARM_CYCLES - 1) * PERIOD_S - PERIOD_S / 4
    overlap = worst([pulse_width(time, waves[f"v({net})"], conditions.vdd / 2, last_warm) for net in ("up", "dn")],
                    "reset overlap")
    return slopes, near, overlap


def measure_recovery(conditions, folder):
    text, first = recovery_deck(conditions, "recovery")
    waves = _run(conditions, folder / "recovery", "recovery", text)
    time, current, control = waves["time"], waves["i(vmeter)"], waves["v(vctl)"]
    starts = first + np.arange(RECOVERY_CYCLES) * PERIOD_S
    if time[-1] < starts[-1] + PERIOD_S / 2:
        raise FitError("the recovery transient stopped early")
    charges = np.array([_charge(time, current, start - EDGE_S, start + PERIOD_S / 2 - EDGE_S) for start in starts])
    fractions = np.interp(starts + UP_PULSE_S / 2, time, control) / conditions.vdd
    return starts - starts[0], fractions, charges


def _line_module():
    path = str(ROOT / "benches")
    if path not in sys.path:
        sys.path.insert(0, path)
    import line
    return line


def predicted_delay(probe, code, fraction, shapes):
    """A cell delay expected near the lock period, from the probe, the default band model and the DC
    shape, for placing the window run's periods."""
    def shaped(fraction, half):
        return FIXED_SHARE + (1 - FIXED_SHARE) * float(np.interp(fraction, DELAY_KNOTS, shapes[half]))

    relative = (_model(code, 1.0, DEFAULT_HALF_RATIO, DEFAULT_BAND_STEPS)
                / _model(PROBE_CODE, 1.0, DEFAULT_HALF_RATIO, DEFAULT_BAND_STEPS))
    return PROBE_TO_LOCK * probe * relative * shaped(fraction, code >> 3) / shaped(PROBE_FRACTION, PROBE_CODE >> 3)


def edge_point(probe, shapes, period=1 / EDGE_HZ, length=EDGE_LENGTH):
    """The window run's code and the control at which five cells are expected to be nearest length
    periods long at period, the control nearest mid supply among near equals."""
    fractions = np.round(np.linspace(WINDOW[0], EDGE_HIGHEST, 71), 3)
    best = None
    for code in ORDER:
        for fraction in fractions:
            miss = abs(CELLS * predicted_delay(probe, code, fraction, shapes) / period - length)
            score = miss + 0.1 * abs(fraction - MID)
            if best is None or score < best[0]:
                best = (score, code, float(fraction))
    return best[1], best[2]


def window_steps(line, probe, shapes, edge):
    """The window run's steps in order, each cell delay expected at the lock period. The 4 GHz
    point ends its code's steps, after the same point at the lock period unless that is one of
    the code's window points."""
    steps, previous = [], None
    for number, code in enumerate(ORDER):
        points = [(fraction, True) for fraction in sorted(POINTS[code], reverse=bool(number % 2))]
        if code == edge[0]:
            if edge[1] not in POINTS[code]:
                points.append((edge[1], True))
            points.append((edge[1], False))
        for fraction, lock in points:
            if lock:
                expected = predicted_delay(probe, code, fraction, shapes)
                period, measured = LOCK_RATIO * expected, 2
            else:
                period, measured = 1 / EDGE_HZ, EDGE_EDGES
                expected = EDGE_LENGTH * period / CELLS
            if previous is None:
                settle = max(FIRST_SETTLE_S, 4 * period)
            else:
                settle = NEAR_SETTLE_S if lock else max(NEAR_SETTLE_S, EDGE_SETTLE_PERIODS * period)
                if previous[0] != code:
                    settle = max(settle, CODE_SETTLE_PERIODS * period)
                if abs(previous[1] - fraction) > 0.1:
                    settle = max(settle, JUMP_SETTLE_S)
            steps.append(line.Step(code, fraction, period, settle, expected, measured=measured))
            previous = (code, fraction)
    return _rising_first(line, steps)


def _rising_first(line, steps):
    """The steps with a settle half a period longer wherever the first measured edge would fall.
    The measured rising edge is then followed by a falling one at its own period, because a shorter
    pulse from the next step's period can be swallowed by the cell under test."""
    fixed = []
    for step in steps:
        fixed.append(step)
        rises, falls = line.plan(fixed, line.CELL_REACH).measured[-1]
        if not rises or (falls and falls[0] < rises[0]):
            fixed[-1] = dataclasses.replace(step, settle=step.settle + step.period / 2)
    return fixed


def measure_window(conditions, folder, shapes):
    """Probe, then one run of every window point and the 4 GHz point. Returns the points as
    (code, fraction, period, rise, fall) with fall NaN where it was not read, the 4 GHz point's
    code and fraction, and the probe's rising and falling delays."""
    line = _line_module()
    here = dataclasses.replace(conditions, folder=folder / "line")
    here.folder.mkdir(parents=True, exist_ok=True)
    probe_step = line.Step(PROBE_CODE, PROBE_FRACTION, PROBE_PERIOD_S, PROBE_SETTLE_S, PROBE_PERIOD_S / 8, measured=2)
    (result,), _, _ = line.simulate(line.Job(here, "probe", (probe_step,), whole=False))
    probe = line.slowest(result)
    if not math.isfinite(probe):
        raise FitError(f"no edge through the cell at code {PROBE_CODE}, {100 * PROBE_FRACTION:g}% of vdd")
    split = (float(result.rises[0]), float(result.falls[0]))

    edge = edge_point(probe, shapes)
    steps = window_steps(line, probe, shapes, edge)
    results, _, _ = line.simulate(line.Job(here, "window", tuple(steps), whole=False))
    # A step's last edge meets the next step's period, which can swallow it, so only the edges
    # that a full half period follows are read.
    points = []
    for result in results:
        step = result.step
        rises, falls = result.rises, result.falls[:-1]
        if not (len(rises) and np.all(np.isfinite(rises))):
            raise FitError(f"no rising edge through the cell at code {step.code}, {100 * step.fraction:g}% of vdd")
        fall = float(np.mean(falls)) if len(falls) and np.all(np.isfinite(falls)) else math.nan
        points.append((step.code, step.fraction, step.period, float(np.mean(rises)), fall))
    return points, edge, split


# WHOLE LINE

def at_period(d5, period, sensitivity):
    """Five-cell delay at a period near the lock period, from the delay at the lock period."""
    return (1 - sensitivity) * d5 + sensitivity * period


def _crossing(delay, target, low=0.0, high=1.0, steps=50):
    """The vctl fraction between low and high at which a falling delay(fraction) meets target, or None."""
    if not delay(high) <= target <= delay(low):
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if delay(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def line_point(delay, period=1 / LINE_HZ, window=WINDOW, lengths=LINE_LENGTHS, inside=LINE_INSIDE):
    """The code whose lock point at period lies nearest the window's middle, at least inside from
    its edges, and the vctl fractions at which delay(code, fraction) gives each length there."""
    middle = (window[0] + window[1]) / 2
    found = []
    for code in CODES:
        lock = _crossing(lambda fraction: delay(code, fraction), period)
        if lock is not None and window[0] + inside <= lock <= window[1] - inside:
            found.append((abs(lock - middle), code))
    if not found:
        raise FitError(f"no code locks at {1e-9 / period:g} GHz {inside:.0%} inside the window")
    _, code = min(found)
    fractions = []
    for length in lengths:
        fraction = _crossing(lambda value: delay(code, value), length * period, *window)
        if fraction is None:
            fraction = window[0] if delay(code, window[0]) < length * period else window[1]
        fractions.append(round(fraction, 3))
    if len(set(fractions)) < len(fractions):
        raise FitError(f"the whole-line points of code {code} meet at {100 * fractions[0]:g}% of vdd")
    return code, fractions


def line_scale(model, measured, period, sensitivity, a):
    """Gain scale k and offset g of D5' = k D5 + g a that put the model's delay at period on the
    whole line's at two points of one code, from the unscaled model's delays at the lock period
    there and the code's a."""
    model, measured = _vector(model, "model delays"), _vector(measured, "whole-line delays")
    if model.shape != (2,) or measured.shape != (2,):
        raise FitError("the line scale needs two model and two whole-line delays")
    if np.any(model <= 0) or np.any(measured <= 0) or not (a > 0 and 0 <= sensitivity < 1):
        raise FitError("the delays and a must be positive and the period sensitivity below 1")
    if abs(model[0] - model[1]) < 1e-3 * model.max():
        raise FitError("the model gives the two whole-line points the same delay")
    target = (measured - sensitivity * period) / (1 - sensitivity)
    scale = (target[0] - target[1]) / (model[0] - model[1])
    if not scale > 0:
        raise FitError(f"the whole line's delay does not fall with vctl as the model's does (scale {scale:.3f})")
    return float(scale), float((target[0] - scale * model[0]) / a)


def line_bump(model, measured, period, sensitivity, a):
    """Height of the bump, as a share of a, that puts the scaled model's delay at period on the
    whole line's at the middle point, from the scaled model's delay at the lock period there."""
    if not (model > 0 and measured > 0 and a > 0 and 0 <= sensitivity < 1):
        raise FitError("the middle point's delays and a must be positive and the period sensitivity below 1")
    target = (measured - sensitivity * period) / (1 - sensitivity)
    if abs(target - model) > LINE_BUMP_LARGEST * model:
        raise FitError(f"the whole line is {100 * (target / model - 1):+.1f}% off the scaled fit at its middle point")
    return float((target - model) / a)


def scaled_delay(delay, scale, offset):
    """The fit's delay section with every code's D5 moved to scale D5 + offset a."""
    a = [float(value) for value in delay["a"]]
    return {**delay,
            "a": [scale * value for value in a],
            "b": [scale * value + offset * first for value, first in zip(delay["b"], a)],
            "corrections": [[scale * value for value in row] for row in delay["corrections"]]}


def middle_point(fractions):
    """The outer whole-line points with the bump's point midway between them, in rising order."""
    low, high = sorted(fractions)
    return [low, round((low + high) / 2, 3), high]


def line_steps(line, code, fractions, period=1 / LINE_HZ, first=LINE_FIRST_SETTLE_S):
    steps = []
    for number, fraction in enumerate(fractions):
        settle = LINE_NEXT_SETTLE_S if number else first
        steps.append(line.Step(code, fraction, period, settle, period / CELLS, measured=LINE_EDGES))
    return tuple(steps)


def measure_line(conditions, folder, code, fractions, first=LINE_FIRST_SETTLE_S, name="whole_line"):
    """Mean rising ph0 to ph5 delay of the whole line at each fraction, and the spread of its
    rising delays, in one run at 4 GHz."""
    line = _line_module()
    here = dataclasses.replace(conditions, folder=folder / name)
    here.folder.mkdir(parents=True, exist_ok=True)
    results, _, _ = line.simulate(line.Job(here, name, line_steps(line, code, fractions, first=first), "line"))
    delays, spreads = [], []
    for result in results:
        # A point that passes no rising edge through the line is recorded as None, and the fit
        # treats the line as unsettled there.
        if not (len(result.rises) and np.all(np.isfinite(result.rises))):
            delays.append(None)
            spreads.append(None)
            continue
        delays.append(float(np.mean(result.rises)))
        spreads.append(float(np.ptp(result.rises)))
    return delays, spreads


def _settled(spread):
    return spread is not None and spread <= LINE_TOLERANCE_S


def measure_settled_line(conditions, folder, code, fractions):
    """measure_line, with every point that has not settled run once more with the longer settle.
    Returns the delays, the spreads and the fractions that were run again."""
    measured, spreads = measure_line(conditions, folder, code, fractions)
    again = [index for index, spread in enumerate(spreads) if not _settled(spread)]
    if again:
        retried, retried_spreads = measure_line(conditions, folder, code, [fractions[index] for index in again],
                                                LINE_RETRY_SETTLE_S, "whole_line_again")
        for index, delay, spread in zip(again, retried, retried_spreads):
            measured[index], spreads[index] = delay, spread
    return measured, spreads, [fractions[index] for index in again]


def fit_line(conditions, folder, found):
    """Scale the fit's delays to the whole line. Returns the scaled delay section and the record."""
    values = model_deck.checked(found)
    vdd, period = values["vdd"], 1 / LINE_HZ
    sensitivity = model_deck.period_sensitivity(values["swing_share"], values["swing_skew"], values["swing_width"])

    def delay(code, fraction):
        return at_period(model_deck.delay_d5(found, code, fraction * vdd, values), period, sensitivity)

    code, outer = line_point(delay, period)
    fractions = middle_point(outer)
    measured, spreads, again = measure_settled_line(conditions, folder, code, fractions)
    model = [model_deck.delay_d5(found, code, fraction * vdd, values) for fraction in fractions]
    settled = all(_settled(spread) for spread in spreads)
    # A whole line whose delay still wanders after the longer settle gives no scale, and the fit
    # keeps five one-cell delays.
    scale, offset, height = 1.0, 0.0, 0.0
    if settled:
        scale, offset = line_scale(model[::2], measured[::2], period, sensitivity, values["a"][code])
        a = scale * values["a"][code]
        middle = scale * model[1] + offset * values["a"][code]
        height = line_bump(middle, measured[1], period, sensitivity, a)
    record = {"code": code, "fractions": fractions, "period": period, "rise": measured, "spread": spreads,
              "settled": settled, "run_again": again, "model": [at_period(value, period, sensitivity) for value in model],
              "scale": scale, "offset": offset, "bump": height}
    delay = scaled_delay(found["delay"], scale, offset)
    delay["bump"] = {"low": fractions[0], "middle": fractions[1], "high": fractions[2], "height": height}
    return delay, record


# LIBERTY

def liberty_cell(text, cell):
    """The text of one cell group of a Liberty file."""
    start = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text)
    if not start:
        raise FitError(f"no cell {cell} in the Liberty file")
    return _group(text, start.end() - 1)


def _group(text, brace):
    depth = 0
    for index in range(brace, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[brace + 1:index]
    raise FitError("an unclosed group in the Liberty file")


def liberty_tables(cell_text, pin, related, timing_type, kind):
    """The (index_1, index_2, values) tables of one timing arc's kind, such as cell_rise."""
    found = []
    for pin_match in re.finditer(rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)\s*\{{", cell_text):
        pin_text = _group(cell_text, pin_match.end() - 1)
        for timing in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pin_text):
            arc = _group(pin_text, timing.end() - 1)
            if not re.search(rf'related_pin\s*:\s*"?{re.escape(related)}"?\s*;', arc):
                continue
            if not re.search(rf"timing_type\s*:\s*{re.escape(timing_type)}\s*;", arc):
                continue
            table = re.search(rf"\b{re.escape(kind)}\s*\([^)]*\)\s*\{{", arc)
            if table:
                found.append(_table(_group(arc, table.end() - 1)))
    if not found:
        raise FitError(f"no {kind} table for {related} to {pin}, {timing_type}")
    return found


def _table(text):
    def numbers(key):
        match = re.search(rf"{key}\s*\(([^)]*)\)", text)
        if not match:
            raise FitError(f"a Liberty table has no {key}")
        rows = re.findall(r'"([^"]*)"', match.group(1))
        return [[float(value) for value in row.split(",")] for row in rows]
    first = numbers("index_1")[0]
    second = numbers("index_2")[0]
    rows = numbers("values")
    if any(len(row) != len(second) for row in rows):
        raise FitError("a Liberty table's rows are not all as long as index_2")
    values = np.array(rows)
    if values.shape != (len(first), len(second)):
        raise FitError(f"a Liberty table's values are {values.shape}, not {len(first)} by {len(second)}")
    return first, second, values


def nearest_entry(table, first, second):
    """The table value at the index points nearest to first and second."""
    index_1, index_2, values = table
    row = int(np.argmin(np.abs(np.asarray(index_1) - first)))
    column = int(np.argmin(np.abs(np.asarray(index_2) - second)))
    return float(values[row, column]), index_1[row], index_2[column]


def liberty_text(kind, process):
    pattern = {"seq": "asap7sc7p5t_SEQ_RVT_{}_nldm_*.lib", "buffer": "asap7sc7p5t_INVBUF_RVT_{}_nldm_*.lib*"}[kind]
    paths = sorted(LIBERTY_FOLDER.glob(pattern.format(process.upper())))
    if not paths:
        raise BenchError(f"no {kind} Liberty file for {process} in {LIBERTY_FOLDER}")
    path = paths[-1]
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as handle:
        return handle.read(), path


def sampler_timing(process):
    """Setup, hold and clock-to-q at the sampler's clock input (ph0), in seconds, through the
    local BUFx2 and the output INVx1, from the kit's Liberty tables at the process corner."""
    sequential, _ = liberty_text("seq", process)
    buffers, _ = liberty_text("buffer", process)
    flop = liberty_cell(sequential, "DFFHQNx1_ASAP7_75t_R")
    buffer = liberty_cell(buffers, "BUFx2_ASAP7_75t_R")
    inverter = liberty_cell(buffers, "INVx1_ASAP7_75t_R")

    def entry(cell, pin, related, timing_type, kind, second):
        return nearest_entry(liberty_tables(cell, pin, related, timing_type, kind)[0], SAMPLER_SLEW_PS, second)[0]

    buffer_delay = worst([entry(buffer, "Y", "A", "combinational", kind, SAMPLER_LOAD_FF * 5)
                          for kind in ("cell_rise", "cell_fall")], "clock buffer")
    setup = worst([entry(flop, "D", "CLK", "setup_rising", kind, SAMPLER_SLEW_PS)
                   for kind in ("rise_constraint", "fall_constraint")], "setup")
    hold = worst([entry(flop, "D", "CLK", "hold_rising", kind, SAMPLER_SLEW_PS)
                  for kind in ("rise_constraint", "fall_constraint")], "hold")
    flop_delay = worst([entry(flop, "QN", "CLK", "rising_edge", kind, SAMPLER_LOAD_FF)
                        for kind in ("cell_rise", "cell_fall")], "clock to qn")
    inverter_delay = worst([entry(inverter, "Y", "A", "combinational", kind, INVERTER_LOAD_FF)
                            for kind in ("cell_rise", "cell_fall")], "output inverter")
    scale = 1e-12
    return {"setup": (setup - buffer_delay) * scale, "hold": (hold + buffer_delay) * scale,
            "clock_to_q": (buffer_delay + flop_delay + inverter_delay) * scale}


# FIT

def _cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _interpolated_row(shares, table, share):
    """A row of the mirror's table at share, linear between the rows."""
    table = np.asarray(table)
    return np.array([np.interp(share, shares, table[:, column]) for column in range(table.shape[1])])


def every_code(shapes, coefficients):
    """a and b of all 16 codes, from the band model at both window edges where a code was not
    measured."""
    edges = {}
    for fraction in WINDOW:
        known = {code: a * model_deck.shape(list(shapes[code >> 3]), fraction) + b
                 for code, (a, b) in coefficients.items()}
        edges[fraction], _, _ = band_model(known, DEFAULT_BAND_STEPS, DEFAULT_HALF_RATIO)
    a_all, b_all = [], []
    for code in CODES:
        if code in coefficients:
            a, b = coefficients[code]
        else:
            a, b = window_coefficients(shapes[code >> 3], edges[WINDOW[0]][code], edges[WINDOW[1]][code])
        a_all.append(a)
        b_all.append(b)
    return a_all, b_all


def fit_delay(vdd, shapes, points, edge, probe):
    """The delay formula at the lock period and the swing parameters from the window run. The
    probe's rising and falling delays, at a long period, give the cell's own split of the two,
    which the swing skew leaves out."""
    table_rise, _ = model_deck.period_table(SHARES, TABLE_PERIODS, width=SWING_WIDTH)
    measured = {}
    for code, fraction, period, rise, fall in points:
        if (code, fraction) != edge or period != 1 / EDGE_HZ:
            measured.setdefault(code, []).append((fraction, period, rise))
    edge_rise, edge_fall = next((rise, fall) for code, fraction, period, rise, fall in points
                                if (code, fraction) == edge and period == 1 / EDGE_HZ)
    if not math.isfinite(edge_fall):
        raise FitError("the 4 GHz point has no falling edge")

    lock_rise, lock_period = next((rise, period) for fraction, period, rise in measured[edge[0]]
                                  if fraction == edge[1])
    share = solve_share(edge_rise, lock_rise, lock_period, 1 / EDGE_HZ, SHARES, TABLE_PERIODS, table_rise)
    row = _interpolated_row(SHARES, table_rise, share)
    lock = model_deck.lock_delay(TABLE_PERIODS, row)
    curves = {code: [(fraction, CELLS * lock_ratio_delay(rise, period, TABLE_PERIODS, row, lock))
                     for fraction, period, rise in found] for code, found in measured.items()}
    coefficients = {code: code_coefficients(shapes[code >> 3], curve) for code, curve in curves.items()}
    edge_lock = dict(curves[edge[0]])[edge[1]] / CELLS

    a_all, b_all = every_code(shapes, coefficients)
    corrections = code_corrections(shapes, curves, a_all, b_all)

    # Skew from the 4 GHz point's rising and falling delays, then the mirror line's edge loss
    row = _interpolated_row(SHARES, table_rise, share)
    lock = model_deck.lock_delay(TABLE_PERIODS, row)
    stage = edge_lock / lock
    period = 1 / EDGE_HZ / stage
    time, waves = model_deck.chain(3, [period], share, SKEW_PROBE, SWING_WIDTH, 8)
    mirror_rise, mirror_fall = model_deck.stage_delays(time, waves, 0, 2, 3, 5 * period)
    static = (probe[0] - probe[1]) / probe[0] * edge_rise
    skew = fit_skew((edge_rise - edge_fall - static) / stage, mirror_rise - mirror_fall)
    loss = model_deck.edge_loss(share, skew, SWING_WIDTH, lock, LOSS_LENGTHS, run=LOSS_RUN)
    if loss is None:
        raise FitError(f"the mirror line keeps its edges up to {LOSS_LENGTHS[-1]:g} periods")

    delay = {"fractions": [float(value) for value in DELAY_KNOTS],
             "shape0": [float(value) for value in shapes[0]], "shape1": [float(value) for value in shapes[1]],
             "a": [float(value) for value in a_all], "b": [float(value) for value in b_all],
             "corrections": [[float(value) for value in row] for row in corrections]}
    swing = {"share": share, "width": SWING_WIDTH, "skew": skew, "delay_scale": lock, "edge_loss": loss}
    record = {"window": {str(code): {f"{fraction:g}": delay for fraction, delay in curve}
                         for code, curve in sorted(curves.items())},
              "slope_codes": list(SLOPE_CODES),
              "edge": {"code": edge[0], "fraction": edge[1], "period": 1 / EDGE_HZ, "rise": edge_rise,
                       "fall": edge_fall, "length": CELLS * edge_lock * EDGE_HZ}}
    return delay, swing, record


def fit_corner(conditions, folder, workers=1):
    """Fit the model at the corner from short transistor runs in folder; a JSON-serialisable dict."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = _cpu_seconds()
    vdd, cpas = conditions.vdd, conditions.parameter("cpas")

    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            shaped = pool.submit(measure_shapes, conditions, folder)
            pump_dc = pool.submit(measure_pump_currents, conditions, folder)
            gain = pool.submit(measure_pump_gain, conditions, folder)
            recovered = pool.submit(measure_recovery, conditions, folder)
            shapes, settled = shaped.result()
            window = pool.submit(measure_window, conditions, folder, shapes)
            bias = pool.submit(measure_bias_lags, conditions, folder, settled)
            (points, edge, split), lags = window.result(), bias.result()
            up, down = pump_dc.result()
            slopes, near, overlap = gain.result()
            times, fractions, charges = recovered.result()
        sampler = sampler_timing(conditions.process)

        delay, swing, record = fit_delay(vdd, shapes, points, edge, split)
        small, large = (size for size in sorted(slopes) if not math.isclose(size, NEAR_S, rel_tol=1e-6))
        switches, model_overlap = fit_switch_overlap(
            *near, slopes[large], NEAR_S, large, overlap, model_deck.PUMP_BASE_UNITS + PUMP_ICP,
            model_deck.GATE + model_deck.FLOP_RESET + model_deck.LEAST)
        unit = switches.pop("unit")
        pulse = float(model_deck.switch_charge([UP_PULSE_S], switches["up_switch_tau"], switches["up_switch_level"])[0])
        settled_charge = unit * (model_deck.PUMP_BASE_UNITS + PUMP_ICP) * pulse * np.interp(fractions, PUMP_KNOTS, up)
        recovery = fit_recovery(times, fractions, charges, settled_charge)
    except (FitError, LineError, WaveformError) as error:
        raise BenchError(f"fit at {conditions.corner}: {error}") from None

    record["pump"] = {"icp": PUMP_ICP, "errors": [small, large], "slopes": [slopes[small], slopes[large]],
                      "near": {"error": NEAR_S, "up": near[0], "dn": near[1]},
                      "recovery_error_pct": recovery.pop("error_pct")}
    # The up table is the settled source over the recovery target, so that the model's DC current
    # near the supply, target included, is the measured one.
    base = up / recovery_target(PUMP_KNOTS, recovery["top"], recovery["knee"], recovery["width"])
    found = {
        "corner": conditions.corner, "vdd": vdd,
        "delay": delay,
        "swing": swing,
        "bias": {"fractions": [float(value) for value in BIAS_KNOTS], "tau": [float(value) for value in lags]},
        "pump": {"unit": unit, "fractions": [float(value) for value in PUMP_KNOTS],
                 "up": [float(value) for value in base], "dn": [float(value) for value in down],
                 **switches, "recovery": recovery},
        "pfd": {"reset_overlap": model_overlap, "measured_overlap": overlap},
        "sampler": sampler,
        "window": {"low": WINDOW[0], "high": WINDOW[1]},
        "loop_capacitor": LOOP_FARADS * cpas,
        "measured": record,
    }
    try:
        found["delay"], found["measured"]["line"] = fit_line(conditions, folder, found)
        found["swing"]["delay_scale"], found["measured"]["calibration"] = calibrate_scale(found, folder / "calibration")
    except (FitError, LineError, WaveformError) as error:
        raise BenchError(f"fit at {conditions.corner}: {error}") from None
    found["cpu_s"] = _cpu_seconds() - started
    return found


# MODEL CHECKS
# Short runs of the model alone against the fit's own transistor points.

CHECK_SETTLE_PERIODS = 8
CHECK_MEASURED_PERIODS = 3
CHECK_GUARD_PERIODS = 1  # the last measured edge reaches ph5 about a period after it left ph0
# A 2 ps step moved the model line's delay by up to 8 ps cycle to cycle at code 0 (tt), which is
# more than the 5 ps that the delay moves over a 5% step of vctl. At 0.25 ps it holds within 0.05 ps.
CHECK_STEP_S = 0.25e-12
PUMP_CHECK_STEP_S = 0.25e-12  # the detector's bridges see ref and fb one step late at most
# The fit holds the model pump's charge at zero error to none. A charge beyond this share of the
# near-lock error's means that the model no longer carries its fit.
ZERO_CHARGE_SHARE = 0.1
LOSS_CYCLES = 10
LOSS_BRIDGE_CYCLES = 4  # each of the two holds of a code step, over ten bias lags
LOSS_COARSE = 0.05  # line length, in periods, between the coarse run's steps
LOSS_STEP = 0.01  # and between the fine run's
LOSS_LONGEST = 2.5
LOSS_LOWEST = 0.2
# At 1 ps the model line lost its edges at 1.85 periods in one run and kept them to 1.95 in another
# (tt), and at 0.5 ps it loses them within 0.02 periods of the same length at 0.25 ps.
LOSS_STEP_S = 0.5e-12


def _model_deck(fit, title, body, stop, outputs, name, step=CHECK_STEP_S):
    return "\n".join([
        f"titratedtaps model check {title}",
        model_deck.includes(fit),
        # minbreak merges the sources' breakpoints, which otherwise left two rows with one printed time (ff)
        ".option method=trap minbreak=1e-15",
        ".model level_bridge adc_bridge(in_low={dll_model_vdd/2} in_high={dll_model_vdd/2} rise_delay=1p "
        "fall_delay=1p)",
        ".model zero_level d_pulldown(load=0)",
        "",
        *body,
        "",
        f".tran {step:g} {stop:.6e} 0 {step:g}",
        *_run_and_write(name, outputs),
    ])


def _line_body(vdd, reference, control, codes):
    """The model's line under test with its digital inputs tied off except the code."""
    return [f"Vdd vdd 0 {vdd:g}", "Vspeed speed 0 1",
            f"Vref ref 0 {_pwl(reference)}",
            f"Vctl vctl 0 {_pwl(control)}",
            *(f"Vcode{bit} code{bit} 0 {_pwl(codes[bit])}" for bit in range(4)),
            "Acode [code0 code1 code2 code3] [c0 c1 c2 c3] level_bridge",
            "Azero off zero_level",
            "Xmodel ref speed c0 c1 c2 c3 off off off off off off ph0 ph1 ph2 ph3 ph4 ph5 ph5 vctl clk_logic lo hi "
            "q1 q2 q3 q4 q5 vdd 0 dll_model"]


def _levels(changes, value):
    """PWL points that hold value(item) from each change time, with 10 ps ramps."""
    points = []
    for number, (time, item) in enumerate(changes):
        level = value(item)
        if number:
            points.append((time, points[-1][1]))
            points.append((time + 10e-12, level))
        else:
            points.append((0.0, level))
    return points


def _run_model(fit, folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    paths = model_deck.compile_models(folder / "osdi")
    model_deck.write_spiceinit(folder, paths)
    run_ngspice(text, folder, name, TIMEOUT_S)
    try:
        return read_wrdata(folder / f"{name}.txt")
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def _source(periods, vdd, start=50e-12):
    """Clock points of consecutive cycles of the given periods, and each cycle's rising edge."""
    points, edges, time = [(0.0, 0.0)], [], start
    for period in periods:
        points += [(time - EDGE_S / 2, 0.0), (time + EDGE_S / 2, vdd),
                   (time + period / 2 - EDGE_S / 2, vdd), (time + period / 2 + EDGE_S / 2, 0.0)]
        edges.append(time)
        time += period
    return points, np.array(edges), time


def line_delays(time, first, last, launches, period, vdd):
    """Delay from each launch's first edge of first to the edge of last that arrives between half a
    period and one and a half periods later."""
    starts = crossings(time, first, vdd / 2, "rise")
    ends = crossings(time, last, vdd / 2, "rise")
    delays = []
    for launch in launches:
        found = starts[(starts >= launch - 1e-12) & (starts < launch + period / 2)]
        if not len(found):
            delays.append(math.nan)
            continue
        arrived = ends[(ends > found[0] + period / 2) & (ends < found[0] + 1.5 * period)]
        delays.append(arrived[0] - found[0] if len(arrived) else math.nan)
    return np.array(delays)


# MODEL LINE SCALE
# At the delay_scale placed by the mirror, the Verilog-A line ran 0.6% faster than the formula at
# the formula's lock period (tt, every code from 3 up at 25, 50 and 75% of vdd). That moved the
# first band to reach a period at the window's lower edge, which the logic bench expects from the
# formula, so the scale is set from runs of the model line itself.
CALIBRATION_FRACTION = MID
CALIBRATION_SETTLE = 10
CALIBRATION_MEASURED = 3
CALIBRATION_PASSES = 4
CALIBRATION_TOLERANCE = 2e-4  # of the lock delay


def lock_error(fit, folder, name, code, fraction):
    """The model line's own five-cell delay at its lock period over the formula's, less one, at one
    code and control, from a run at the formula's lock period."""
    values = model_deck.checked(fit)
    vdd = values["vdd"]
    period = model_deck.delay_d5(fit, code, fraction * vdd, values)
    cycles = CALIBRATION_SETTLE + CALIBRATION_MEASURED + CHECK_GUARD_PERIODS
    reference, edges, stop = _source([period] * cycles, vdd)
    body = _line_body(vdd, reference, [(0.0, fraction * vdd)], [[(0.0, ((code >> bit) & 1) * vdd)] for bit in range(4)])
    text = _model_deck(fit, "lock delay", body, stop, ["v(ph0)", "v(ph5)"], name)
    waves = _run_model(fit, Path(folder), name, text)
    launches = edges[CALIBRATION_SETTLE:CALIBRATION_SETTLE + CALIBRATION_MEASURED]
    delays = line_delays(waves["time"], waves["v(ph0)"], waves["v(ph5)"], launches, period, vdd)
    if not np.all(np.isfinite(delays)):
        raise FitError(f"no ph5 edge in the model line's lock run at code {code}, {100 * fraction:g}% of vdd")
    if np.ptp(delays) > 10 * CALIBRATION_TOLERANCE * period:
        raise FitError(f"the model line's delay still moves by {np.ptp(delays) * 1e12:.2f} ps at code {code}")
    sensitivity = model_deck.period_sensitivity(values["swing_share"], values["swing_skew"], values["swing_width"])
    return lock_miss(float(np.mean(delays)), period, sensitivity)


def lock_miss(delay, period, sensitivity):
    """Relative error of a line's lock delay from its delay at a period set to the expected lock
    delay. A line off by e at its lock period is off by (1 - sensitivity) e at a fixed period."""
    if not (delay > 0 and period > 0 and 0 <= sensitivity < 1):
        raise FitError(f"delay {delay!r}, period {period!r} and sensitivity {sensitivity!r} give no lock error")
    return (delay - period) / ((1 - sensitivity) * period)


def calibrate_scale(fit, folder):
    """delay_scale at which the model line gives the formula's lock delay at the whole-line code and
    CALIBRATION_FRACTION. The line's delay goes as the inverse of the scale, so each pass divides
    its error out. Returns the scale and the record."""
    code = fit["measured"]["line"]["code"]
    first = scale = fit["swing"]["delay_scale"]
    errors = []
    for number in range(CALIBRATION_PASSES):
        trial = {**fit, "swing": {**fit["swing"], "delay_scale": scale}}
        error = lock_error(trial, folder, f"lock{number}", code, CALIBRATION_FRACTION)
        errors.append(error)
        if abs(error) <= CALIBRATION_TOLERANCE:
            return scale, {"code": code, "fraction": CALIBRATION_FRACTION, "errors": errors, "scale": scale / first}
        scale *= 1 + error
    raise FitError(f"the model line's lock delay is still {100 * errors[-1]:+.3f}% off the formula's after "
                   f"{CALIBRATION_PASSES} passes")


def check_slopes(fit, folder):
    """Worst error of the model line's gain over 25 to 30% and 70 to 75% of vdd against the fit's
    transistor points scaled to the whole line, each point run at its own lock period."""
    values = model_deck.checked(fit)
    vdd = values["vdd"]
    window = fit["measured"]["window"]
    # The window points are five one-cell delays, and the whole line's scale multiplies their gain.
    scale = fit["measured"]["line"]["scale"]
    if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not scale > 0:
        raise BenchError(f"fit measured.line.scale = {scale!r} is not a positive number")
    points = []
    for code in fit["measured"]["slope_codes"]:
        for fraction in SLOPE_POINTS:
            points.append((code, fraction, model_deck.delay_d5(fit, code, fraction * vdd, values)))
    periods, changes, measured = [], [], []
    for code, fraction, length in points:
        count = len(periods)
        periods += [length] * (CHECK_SETTLE_PERIODS + CHECK_MEASURED_PERIODS + CHECK_GUARD_PERIODS)
        changes.append((count, (code, fraction)))
        measured.append(list(range(count + CHECK_SETTLE_PERIODS, count + CHECK_SETTLE_PERIODS + CHECK_MEASURED_PERIODS)))
    reference, edges, stop = _source(periods, vdd)
    timed = [(edges[count] - periods[count - 1] / 2 if count else 0.0, item) for count, item in changes]
    control = _levels(timed, lambda item: item[1] * vdd)
    codes = [_levels(timed, lambda item, bit=bit: ((item[0] >> bit) & 1) * vdd) for bit in range(4)]
    text = _model_deck(fit, "window gain", _line_body(vdd, reference, control, codes), stop, ["v(ph0)", "v(ph5)"],
                       "slopes")
    waves = _run_model(fit, folder / "check_slopes", "slopes", text)
    model = {}
    for (code, fraction, length), cycles in zip(points, measured):
        delays = line_delays(waves["time"], waves["v(ph0)"], waves["v(ph5)"], edges[cycles], length, vdd)
        if not np.all(np.isfinite(delays)):
            raise BenchError(f"model check: no ph5 edge at code {code}, {100 * fraction:g}% of vdd")
        model.setdefault(code, []).append((fraction, float(np.mean(delays))))
    errors = []
    for code, curve in model.items():
        transistor = [(float(fraction), delay) for fraction, delay in window[str(code)].items()]
        for low, high in (SLOPE_POINTS[:2], SLOPE_POINTS[2:]):
            errors.append(gain_error_pct(secant_gain(curve, low, high, vdd),
                                         scale * secant_gain(transistor, low, high, vdd)))
    return worst(errors, "window gain error")


def model_pump_charges(fit, folder):
    """Errors and charges of every cycle of the gain schedule through the model detector and pump."""
    values = model_deck.checked(fit)
    vdd = values["vdd"]
    errors = gain_schedule()
    start = 50e-12
    stop = start + len(errors) * PERIOD_S
    icp = fit["measured"]["pump"]["icp"]
    body = [f"Vdd vdd 0 {vdd:g}",
            f"Vref ref 0 {_pwl(clock_points([0.0] * len(errors), vdd, start))}",
            f"Vfb fb 0 {_pwl(clock_points(errors, vdd, start))}",
            f"Ven en 0 pwl(0 0 0.2n 0 0.215n {vdd:g})",
            "Ainputs [ref fb en] [dref dfb den] level_bridge",
            "Xpfd dref dfb den up dn dll_model_pfd",
            *(f"Vicp{bit} icp{bit} 0 {((icp >> bit) & 1) * vdd:g}" for bit in range(4)),
            "Vpreset preset 0 0",
            f"Vc vc 0 {MID * vdd:g}",
            "Npump up dn icp0 icp1 icp2 icp3 preset vc vdd 0 dll_model_pump"]
    text = _model_deck(fit, "pump gain", body, stop, ["i(vc)"], "pump", step=PUMP_CHECK_STEP_S)
    waves = _run_model(fit, folder / "check_pump", "pump", text)
    return errors, cycle_charges(waves["time"], waves["i(vc)"], start, len(errors))


def check_pump(fit, folder):
    """Worst error of the model detector and pump's near-lock slope of each sign and its slopes at
    the schedule's larger errors against the transistor ones."""
    errors, charges = model_pump_charges(fit, folder)
    slopes, near = schedule_figures(errors, charges)
    pump = fit["measured"]["pump"]
    transistor = (pump["near"]["up"], pump["near"]["dn"])
    zero = np.mean([charges[WARM_CYCLES + index] for index in MEASURED_CYCLES if ERRORS_PS[index] == 0])
    if abs(zero) > ZERO_CHARGE_SHARE * np.mean(transistor) * NEAR_S:
        raise BenchError(f"model check: the model pump's charge at zero error is {zero:.3g} C, over "
                         f"{100 * ZERO_CHARGE_SHARE:g}% of that of {NEAR_S * 1e12:g} ps of error")
    found = [gain_error_pct(model, measured) for model, measured in zip(near, transistor)]
    for size, slope in zip(pump["errors"], pump["slopes"]):
        match = [value for key, value in slopes.items() if math.isclose(key, size, rel_tol=1e-6)]
        if not match:
            raise BenchError(f"model check: no model slope at {size * 1e12:g} ps")
        found.append(gain_error_pct(match[0], slope))
    return worst(found, "pump charge error")


def loss_length(lengths, sent, passed):
    """The first length at which fewer edges passed than were sent, or None."""
    for length, out, back in zip(lengths, sent, passed):
        if back < out:
            return float(length)
    return None


def loss_controls(fit, lengths, values, period=None):
    """For each line length at 4 GHz, in lock delays, a (code, fraction) that gives it from
    LOSS_LOWEST to 100% of vdd, the control nearest mid supply among the codes that reach it.
    Below that the DC shape flattens and can turn."""
    period = 1 / EDGE_HZ if period is None else period
    vdd = values["vdd"]
    fractions = np.linspace(1.0, LOSS_LOWEST, 161)
    curves = {}
    for code in CODES:
        curve = np.array([model_deck.delay_d5(fit, code, fraction * vdd, values) for fraction in fractions]) / period
        if np.all(np.diff(curve) > -1e-6):
            curves[code] = curve
    found = []
    for length in lengths:
        best = None
        for code, curve in curves.items():
            if curve[0] <= length <= curve[-1]:
                fraction = float(np.interp(length, curve, fractions))
                if best is None or abs(fraction - MID) < abs(best[1] - MID):
                    best = (code, fraction)
        if best is None:
            raise BenchError(f"model check: no code gives a line {length:.2f} periods long at 4 GHz")
        found.append(best)
    return found


def _control_at(fit, code, length, values, period=None):
    """vctl fraction at which a code gives a line length at 4 GHz, held to LOSS_LOWEST to 100% of vdd."""
    period = 1 / EDGE_HZ if period is None else period
    vdd = values["vdd"]
    fractions = np.linspace(1.0, LOSS_LOWEST, 161)
    curve = np.array([model_deck.delay_d5(fit, code, fraction * vdd, values) for fraction in fractions]) / period
    return float(np.interp(length, curve, fractions, left=1.0, right=LOSS_LOWEST))


def loss_segments(fit, lengths, values):
    """The loss run's (code, fraction, counted) holds: an uncounted one at 1 T, then one counted hold
    for each length. A code step is made at the length before it in two uncounted holds, vctl or
    code first, whichever makes the line shorter, so that it never runs longer than that length."""
    controls = loss_controls(fit, [1.0, *lengths], values)
    segments = [(*controls[0], False)]
    for length, (code, fraction) in zip([1.0, *lengths], controls[1:]):
        held_code, held_fraction, _ = segments[-1]
        if code != held_code:
            bridge = _control_at(fit, code, length, values)
            first = (held_code, bridge) if bridge >= held_fraction else (code, held_fraction)
            segments += [(*first, False), (code, bridge, False)]
        segments.append((code, fraction, True))
    return segments


def _loss_run(fit, folder, name, lengths, values):
    """Rising edges sent into and out of the model line at each length, the line held at each for
    LOSS_CYCLES cycles and counted over the second half."""
    vdd = values["vdd"]
    period = 1 / EDGE_HZ
    segments = loss_segments(fit, lengths, values)
    holds = [LOSS_CYCLES if counted or not number else LOSS_BRIDGE_CYCLES
             for number, (_, _, counted) in enumerate(segments)]
    reference, edges, stop = _source([period] * sum(holds), vdd)
    starts = np.concatenate([[0], np.cumsum(holds)[:-1]]).astype(int)
    timed = [(edges[start] - period / 2 if number else 0.0, segment[:2])
             for number, (start, segment) in enumerate(zip(starts, segments))]
    control = _levels(timed, lambda item: item[1] * vdd)
    codes = [_levels(timed, lambda item, bit=bit: ((item[0] >> bit) & 1) * vdd) for bit in range(4)]
    text = _model_deck(fit, "edge loss", _line_body(vdd, reference, control, codes), stop, ["v(ph0)", "v(ph5)"],
                       name, step=LOSS_STEP_S)
    waves = _run_model(fit, folder, name, text)
    time = waves["time"]
    launched = crossings(time, waves["v(ph0)"], vdd / 2, "rise")
    arrived = crossings(time, waves["v(ph5)"], vdd / 2, "rise")
    sent, passed = [], []
    for start, hold, (_, _, counted) in zip(starts, holds, segments):
        if not counted:
            continue
        begin = edges[start + hold // 2] - period / 4
        end = edges[start + hold - 1] + 3 * period / 4
        sent.append(int(np.sum((launched > begin) & (launched <= end))))
        passed.append(int(np.sum((arrived > begin) & (arrived <= end))))
    if len(sent) != len(lengths) or not all(sent):
        raise BenchError(f"model check: no edge at ph0 in {name}")
    return sent, passed


def check_edge_loss(fit, folder):
    """Error of the model line's edge-loss length at 4 GHz against the fitted point, in percent.
    A coarse run steps the line from 1 T to well beyond the fitted point, moving code and vctl,
    and a fine run places the loss within LOSS_STEP periods."""
    values = model_deck.checked(fit)
    target = values["edge_loss"]
    folder = Path(folder) / "check_edges"
    reach = max(model_deck.delay_d5(fit, code, LOSS_LOWEST * values["vdd"], values) for code in CODES) * EDGE_HZ
    longest = min(max(LOSS_LONGEST, target + LOSS_COARSE), reach - LOSS_STEP)
    coarse = np.round(np.arange(1.0, longest + 1e-9, LOSS_COARSE), 6)
    sent, passed = _loss_run(fit, folder, "coarse", coarse, values)
    found = loss_length(coarse, sent, passed)
    if found is None:
        raise BenchError(f"model check: the model line keeps its edges to {coarse[-1]:.2f} periods at 4 GHz")
    # Near the loss the line drops an edge only now and then (tt, 4 of 5 passed at 1.95 periods), so
    # the fine run, with its smaller steps, goes on one coarse step past the coarse run's loss.
    fine = np.round(np.arange(max(1.0, found - LOSS_COARSE), found + LOSS_COARSE + LOSS_STEP / 2, LOSS_STEP), 6)
    sent, passed = _loss_run(fit, folder, "fine", fine, values)
    found = loss_length(fine, sent, passed)
    if found is None:
        raise BenchError(f"model check: the fine run kept its edges to {fine[-1]:.2f} periods, one coarse step "
                         f"past the coarse run's loss")
    return 100 * abs(found - target) / target


def model_checks(fit, folder):
    """Figures of the model alone against the fit's transistor points, worst first in percent."""
    folder = Path(folder)
    try:
        return {"slope_error_pct": check_slopes(fit, folder),
                "pump_charge_error_pct": check_pump(fit, folder),
                "edge_loss_error_pct": check_edge_loss(fit, folder)}
    except (FitError, WaveformError, KeyError, TypeError) as error:
        raise BenchError(f"model check: {error}") from None


