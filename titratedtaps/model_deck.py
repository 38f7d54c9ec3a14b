import functools
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

from titratedtaps.bench import BenchError

MODEL = Path(__file__).resolve().parent.parent / "model"
SUBCIRCUIT = MODEL / "dll_model.sp"
SOURCES = ("cell", "bias_lag", "charge_pump", "loop_capacitor")

# OpenVAF compiles these but gives wrong results, and the event controls make no sense in an
# event-free model.
FORBIDDEN = re.compile(r"\b(cross|above|timer|transition|slew|idtmod|absdelay|last_crossing|"
                       r"laplace_\w+|zi_\w+|initial_step|final_step)\b|@")

DELAY_KNOTS = 21
PUMP_KNOTS = 11
BIAS_KNOTS = 11
CORRECTED_KNOTS = (5, 6, 14, 15)  # 25, 30, 70 and 75% of vdd
CODES = 16
NO_BUMP = (0.4, 0.5, 0.6, 0.0)  # the cell's defaults
PUMP_BASE_UNITS = 4  # the charge pump's always-on units; icp adds 0 to 15 more

# XSPICE TIMING
# Fixed delays in model/dll_model.sp, in seconds. A d_dff output moves after its clock or reset
# delay plus its own rise or fall delay. The PFD's overlap at zero phase error is the reset
# gate's rising delay plus the OR gate and the flop's reset. The sampler's output follows ph0 by
# the bridge, the late clock, the decision buffer and the decision flop.
BRIDGE = 1e-12
GATE = 1e-12
FLOP_RESET = 2e-12
FLOP_OUTPUT = 1e-12
DECIDE_CLOCK = 5e-12
LEAST = 1e-12

# The detector's bridges see ph0 and ph5 one time step late at most, so those two stages bound
# the step near their crossings.
CROSSING_STEP = 0.2e-12


# FIT CHECKS

def _number(fit, *keys):
    value = fit
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise BenchError(f"fit has no {'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"fit {'.'.join(keys)} = {value!r} is not a finite number")
    return float(value)


def _numbers(fit, length, *keys):
    value = fit
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise BenchError(f"fit has no {'.'.join(keys)}")
        value = value[key]
    if not isinstance(value, (list, tuple)) or len(value) != length:
        raise BenchError(f"fit {'.'.join(keys)} must hold {length} numbers")
    numbers = []
    for index, item in enumerate(value):
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise BenchError(f"fit {'.'.join(keys)}[{index}] = {item!r} is not a finite number")
        numbers.append(float(item))
    return numbers


def _corrections(fit):
    delay = fit.get("delay") if isinstance(fit, dict) else None
    rows = delay.get("corrections") if isinstance(delay, dict) else None
    if not isinstance(rows, (list, tuple)) or len(rows) != CODES:
        raise BenchError(f"fit delay.corrections must hold {CODES} rows")
    found = []
    for code, row in enumerate(rows):
        found.append(_numbers({"row": row}, len(CORRECTED_KNOTS), "row"))
    return found


def _bump(fit):
    """The whole-line bump as (low, middle, high, height). A fit without one has none."""
    delay = fit.get("delay") if isinstance(fit, dict) else None
    if not isinstance(delay, dict) or "bump" not in delay:
        return NO_BUMP
    found = tuple(_number(fit, "delay", "bump", key) for key in ("low", "middle", "high", "height"))
    if not 0 < found[0] < found[1] < found[2] < 1:
        raise BenchError(f"fit delay.bump places {found[:3]} must rise inside 0 to 1")
    return found


def bump(fraction, low, middle, high, height):
    """The bump's share of a at fraction, as in cell.va: a biweight on each side of middle, zero
    outside low to high, so both ends and the top are flat."""
    if not low < fraction < high:
        return 0.0
    place = (fraction - middle) / ((middle - low) if fraction < middle else (high - middle))
    return height * (1 - place * place) ** 2


def _positive(name, value):
    if value <= 0:
        raise BenchError(f"fit {name} = {value!r} must be positive")
    return value


def _switches(fit):
    """Lag and turn-on level of each switch. A fit with one switch_tau has two alike switches at
    level 0.5."""
    pump = fit.get("pump") if isinstance(fit, dict) else None
    if isinstance(pump, dict) and "up_switch_tau" not in pump and "switch_tau" in pump:
        tau = _positive("pump.switch_tau", _number(fit, "pump", "switch_tau"))
        return {"up_switch_tau": tau, "dn_switch_tau": tau, "up_switch_level": 0.5, "dn_switch_level": 0.5}
    found = {}
    for side in ("up", "dn"):
        found[f"{side}_switch_tau"] = _positive(f"pump.{side}_switch_tau", _number(fit, "pump", f"{side}_switch_tau"))
        level = _number(fit, "pump", f"{side}_switch_level")
        if not SWITCH_LEVELS[0] <= level <= SWITCH_LEVELS[1]:
            raise BenchError(f"fit pump.{side}_switch_level = {level} is outside {SWITCH_LEVELS[0]} to "
                             f"{SWITCH_LEVELS[1]}")
        found[f"{side}_switch_level"] = level
    return found


def checked(fit):
    """The fit's numbers, checked for presence, length, finiteness and sign."""
    values = {
        "vdd": _positive("vdd", _number(fit, "vdd")),
        "fractions": _numbers(fit, DELAY_KNOTS, "delay", "fractions"),
        "shape0": _numbers(fit, DELAY_KNOTS, "delay", "shape0"),
        "shape1": _numbers(fit, DELAY_KNOTS, "delay", "shape1"),
        "a": _numbers(fit, CODES, "delay", "a"),
        "b": _numbers(fit, CODES, "delay", "b"),
        "corrections": _corrections(fit),
        "bump": _bump(fit),
        "delay_scale": _positive("swing.delay_scale", _number(fit, "swing", "delay_scale")),
        "swing_share": _number(fit, "swing", "share"),
        "swing_width": _positive("swing.width", _number(fit, "swing", "width")),
        "swing_skew": _number(fit, "swing", "skew"),
        "edge_loss": _positive("swing.edge_loss", _number(fit, "swing", "edge_loss")),
        "bias_fractions": _numbers(fit, BIAS_KNOTS, "bias", "fractions"),
        "bias_tau": _numbers(fit, BIAS_KNOTS, "bias", "tau"),
        "unit": _positive("pump.unit", _number(fit, "pump", "unit")),
        "pump_fractions": _numbers(fit, PUMP_KNOTS, "pump", "fractions"),
        "up": _numbers(fit, PUMP_KNOTS, "pump", "up"),
        "dn": _numbers(fit, PUMP_KNOTS, "pump", "dn"),
        **_switches(fit),
        "recovery_top": _number(fit, "pump", "recovery", "top"),
        "recovery_knee": _number(fit, "pump", "recovery", "knee"),
        "recovery_width": _positive("pump.recovery.width", _number(fit, "pump", "recovery", "width")),
        "recovery_tau": _positive("pump.recovery.tau", _number(fit, "pump", "recovery", "tau")),
        "recovery_rise": _positive("pump.recovery.rise", _number(fit, "pump", "recovery", "rise")),
        "reset_overlap": _number(fit, "pfd", "reset_overlap"),
        "setup": _number(fit, "sampler", "setup"),
        "hold": _number(fit, "sampler", "hold"),
        "clock_to_q": _number(fit, "sampler", "clock_to_q"),
        "low": _number(fit, "window", "low"),
        "high": _number(fit, "window", "high"),
        "loop_capacitor": _positive("loop_capacitor", _number(fit, "loop_capacitor")),
    }

    # The knots are fixed, so the Verilog-A can place them without arrays.
    for name, count in (("fractions", DELAY_KNOTS), ("pump_fractions", PUMP_KNOTS), ("bias_fractions", BIAS_KNOTS)):
        expected = [index / (count - 1) for index in range(count)]
        if any(abs(got - want) > 1e-9 for got, want in zip(values[name], expected)):
            raise BenchError(f"fit {name} must be {count} even knots from 0 to 1")
    if not 0 < values["low"] < values["high"] < 1:
        raise BenchError(f"fit window {values['low']} to {values['high']} is not inside 0 to 1")
    if not 0 < values["swing_share"] < 1:
        raise BenchError(f"fit swing.share = {values['swing_share']} is not between 0 and 1")
    if abs(values["swing_skew"]) >= 0.5:
        raise BenchError(f"fit swing.skew = {values['swing_skew']} is not within +-0.5")
    if values["recovery_top"] < 1:
        raise BenchError(f"fit pump.recovery.top = {values['recovery_top']} is below 1")
    if min(values["bias_tau"]) <= 0:
        raise BenchError("fit bias.tau holds a lag that is not positive")
    for code in range(CODES):
        if delay_d5(fit, code, 0.5 * values["vdd"], values) <= 0:
            raise BenchError(f"fit gives no positive delay at code {code}")
    return values


# DELAY

def _kernel(x):
    y = abs(x)
    if y < 1:
        return (1.5 * y - 2.5) * y * y + 1
    if y < 2:
        return ((-0.5 * y + 2.5) * y - 4) * y + 2
    return 0.0


def shape(knots, fraction):
    """The C1 Catmull-Rom curve through 21 even knots, linear beyond the ends, as in cell.va."""
    last = len(knots) - 1
    p = last * fraction
    if p < 0:
        return knots[0] + p * (knots[1] - knots[0])
    if p > last:
        return knots[last] + (p - last) * (knots[last] - knots[last - 1])
    padded = [2 * knots[0] - knots[1], *knots, 2 * knots[last] - knots[last - 1]]
    return sum(value * _kernel(p - index + 1) for index, value in enumerate(padded))


def delay_d5(fit, code, v, values=None):
    """Five-cell delay at the lock period that the model is built to give at a whole code and a
    control voltage."""
    values = values or checked(fit)
    knots = values["shape1"] if code >= 8 else values["shape0"]
    fraction = v / values["vdd"]
    correction = sum(value * _kernel((DELAY_KNOTS - 1) * fraction - knot)
                     for value, knot in zip(values["corrections"][code], CORRECTED_KNOTS))
    lifted = shape(knots, fraction) + bump(fraction, *values["bump"])
    return values["a"][code] * lifted + values["b"][code] + correction


def lock_gain(fit, code, v, step=1e-4):
    """The fall per volt of vctl of the five-cell delay at the lock period, which moves with vctl."""
    values = checked(fit)
    return (delay_d5(fit, code, v - step, values) - delay_d5(fit, code, v + step, values)) / (2 * step)


def delay_gain(fit, code, v, step=1e-4):
    """Kdl, the fall of the five-cell delay per volt of vctl at a fixed period, the lock period at v,
    in seconds a volt. The loop sees this gain. It is below the lock gain, because a line that gets
    faster also runs at more cell delays a period, which slows it again."""
    values = checked(fit)
    sensitivity = period_sensitivity(values["swing_share"], values["swing_skew"], values["swing_width"])
    return lock_gain(fit, code, v, step) * (1 - sensitivity)


def loop_gain(fit, code, icp, v):
    """G per reference cycle, the pump unit times PUMP_BASE_UNITS + icp times Kdl over the loop capacitor."""
    values = checked(fit)
    return values["unit"] * (PUMP_BASE_UNITS + icp) * delay_gain(fit, code, v) / values["loop_capacitor"]


# CELL MIRROR
# The cell's equations in Python, with the stage parameter as the unit of time and the supply as
# the unit of voltage. The fit and the tests use it to place the swing parameters.

THRESHOLD_WIDTH = 0.03
TIMING_WIDTH = 0.05
SWITCH_WIDTH = 0.05
# Below 0.3 a switch that is off still passes 6e-6 of its current, which no longer cancels between
# the two switches at different levels.
SWITCH_LEVELS = (0.3, 0.7)
SWITCH_STEP_S = 0.05e-12  # of the switch mirror
SOURCE_EDGE = 0.3  # reference edge, in stage parameters
MIRROR_STEPS = 50  # per stage parameter; 200 moves a delay by under 0.05%


def ramp_time(width):
    """Time for the swing to run from one rail to mid supply at unit slope."""
    if not (math.isfinite(width) and width > 0):
        raise BenchError(f"swing width {width!r} must be positive")
    levels = (np.arange(2000) + 0.5) / 4000
    return float(0.5 * np.mean(1 / np.tanh((1 - levels) / width)))


def chain(stages, periods, share, skew, width, cycles, steps=MIRROR_STEPS):
    """Outputs of a line of stages driven by a square wave, one case for each period (and share and
    skew, which broadcast). Returns the time and waves of shape (samples, cases, stages + 1), the
    source first."""
    periods = np.atleast_1d(np.asarray(periods, dtype=float))
    cases = len(periods)
    share = np.broadcast_to(np.asarray(share, dtype=float), (cases,))[:, None]
    skew = np.broadcast_to(np.asarray(skew, dtype=float), (cases,))[:, None]
    if np.any(share <= 0) or np.any(share >= 1) or np.any(periods <= 0):
        raise BenchError("the swing share must lie between 0 and 1 and every period must be positive")
    timing = 0.5 / (1 - share)
    swing = ramp_time(width) / share
    step = 1.0 / steps
    count = int(math.ceil(cycles * periods.max() / step))
    timed = np.zeros((cases, stages))
    output = np.zeros((cases, stages))
    waves = np.empty((count, cases, stages + 1), dtype=np.float32)

    def source(time):
        phase = np.mod(time, periods)
        return np.clip(np.minimum(phase / SOURCE_EDGE, (periods / 2 + SOURCE_EDGE - phase) / SOURCE_EDGE), 0, 1)

    def rates(time, timed, output):
        inputs = np.concatenate([source(time)[:, None], output[:, :-1]], axis=1)
        drive = 0.5 * (1 + np.tanh((inputs - 0.5) / THRESHOLD_WIDTH))
        switched = 0.5 * (1 + np.tanh((timed - 0.5) / THRESHOLD_WIDTH))
        return (timing * np.tanh((drive - timed) / TIMING_WIDTH),
                swing * np.tanh((switched - output) / (width * (1 + skew * (2 * switched - 1)))))

    time = 0.0
    for index in range(count):
        first = rates(time, timed, output)
        second = rates(time + step / 2, timed + step / 2 * first[0], output + step / 2 * first[1])
        third = rates(time + step / 2, timed + step / 2 * second[0], output + step / 2 * second[1])
        fourth = rates(time + step, timed + step * third[0], output + step * third[1])
        timed = timed + step / 6 * (first[0] + 2 * second[0] + 2 * third[0] + fourth[0])
        output = output + step / 6 * (first[1] + 2 * second[1] + 2 * third[1] + fourth[1])
        time += step
        waves[index, :, 0] = source(time)
        waves[index, :, 1:] = output
    return (np.arange(count) + 1) * step, waves


def _crossings(time, values, direction):
    before, after = values[:-1], values[1:]
    found = (before < 0.5) & (after >= 0.5) if direction == "rise" else (before > 0.5) & (after <= 0.5)
    index = np.flatnonzero(found)
    return time[index] + (0.5 - before[index]) / (after[index] - before[index]) * (time[index + 1] - time[index])


def stage_delays(time, waves, case, first, last, after):
    """Mean rising and falling delays from output first to output last (0 is the source) over the
    edges launched after the given time, NaN where an edge is missing."""
    found = []
    for direction in ("rise", "fall"):
        launched = _crossings(time, waves[:, case, first], direction)
        arrived = _crossings(time, waves[:, case, last], direction)
        launched = launched[(launched > after) & (launched < time[-1] - 1.0 * (last - first) - 1)]
        delays = []
        for start in launched:
            later = arrived[arrived > start]
            delays.append(later[0] - start if len(later) else math.nan)
        found.append(float(np.mean(delays)) if delays else math.nan)
    return tuple(found)


def period_table(shares, periods, skew=0.0, width=None, cycles=6):
    """Rising and falling stage delays, in stage parameters, of the middle of three stages for
    every share (rows) and period (columns)."""
    width = SWING_WIDTH if width is None else width
    shares, periods = np.asarray(shares, dtype=float), np.asarray(periods, dtype=float)
    grid_share, grid_period = np.meshgrid(shares, periods, indexing="ij")
    time, waves = chain(3, grid_period.ravel(), grid_share.ravel(), skew, width, cycles)
    rise = np.empty(grid_share.size)
    fall = np.empty(grid_share.size)
    for case, period in enumerate(grid_period.ravel()):
        rise[case], fall[case] = stage_delays(time, waves, case, 2, 3, (cycles - 3) * period)
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise BenchError("a mirror stage lost its edges inside the period table")
    return rise.reshape(grid_share.shape), fall.reshape(grid_share.shape)


def lock_delay(periods, delays):
    """The stage delay u at which the delay curve over the periods meets five stages a period,
    D(5u) = u, by interpolation in the period."""
    periods, delays = np.asarray(periods, dtype=float), np.asarray(delays, dtype=float)
    excess = delays - periods / 5
    sign = np.flatnonzero(np.diff(np.sign(excess)) != 0)
    if not len(sign):
        raise BenchError("the mirror's delay never meets a fifth of the period")
    index = sign[0]
    share = excess[index] / (excess[index] - excess[index + 1])
    return float(periods[index] / 5 + share * (periods[index + 1] - periods[index]) / 5)


@functools.lru_cache(maxsize=64)
def period_sensitivity(share, skew, width, spread=0.1):
    """dD5/dT of the mirror line at its lock period, five times the slope of the stage delay
    against the period there."""
    periods = np.array([2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 6.0, 7.0, 8.0])
    rise, _ = period_table([share], periods, skew=skew, width=width)
    periods = 5 * lock_delay(periods, rise[0]) * np.linspace(1 - spread, 1 + spread, 5)
    rise, _ = period_table([share], periods, skew=skew, width=width)
    return float(5 * np.polyfit(periods, rise[0], 1)[0])


def edge_loss(share, skew, width, lock, lengths, cycles=20, stages=6, run=1):
    """The shortest line length, as five lock delays over the period, at which the last stage of
    the line loses edges and goes on losing them at the next run - 1 lengths, or None within the
    lengths given."""
    lengths = np.asarray(lengths, dtype=float)
    periods = 5 * lock / lengths
    time, waves = chain(stages, periods, share, skew, width, cycles)
    losing = []
    for case, period in enumerate(periods):
        start = time[-1] - 6 * period
        sent = _crossings(time, waves[:, case, 0], "rise")
        passed = _crossings(time, waves[:, case, stages], "rise")
        losing.append(bool(np.sum(passed > start) < np.sum(sent > start)))
    return lasting_loss(lengths, losing, run)


def lasting_loss(lengths, losing, run):
    """The first length that loses edges with the next run - 1 lengths losing too, those up to the
    last length where fewer remain, or None."""
    if run < 1 or len(lengths) != len(losing):
        raise BenchError(f"a run of {run} over {len(lengths)} lengths and {len(losing)} readings")
    for index, length in enumerate(lengths):
        if all(losing[index:index + run]):
            return float(length)
    return None


SWING_WIDTH = 0.3


# SWITCH MIRROR

def switch_states(widths, taus, ramp=4e-12, step=SWITCH_STEP_S):
    """The lagged switch state for logic pulses of the given widths through the detector bridge's
    linear ramp, one row a lag and one column a width, sampled every step."""
    widths = np.atleast_1d(np.asarray(widths, dtype=float))
    lags = np.atleast_1d(np.asarray(taus, dtype=float))
    if not (np.all(lags > 0) and np.all(widths >= 0)):
        raise BenchError("switch lags and pulse widths must be positive")
    time = np.arange(0, widths.max() + ramp + 12 * lags.max(), step)
    level = np.clip(np.minimum(time / ramp, (widths[:, None] + ramp - time) / ramp), 0, 1)
    states = np.empty((len(lags), len(widths), len(time)))
    for row, lag in enumerate(lags):
        decay = math.exp(-step / lag)
        states[row] = lfilter([1 - decay], [1, -decay], level, axis=-1)
    return states


def states_charge(states, levels=0.5, width=SWITCH_WIDTH, step=SWITCH_STEP_S):
    """Seconds of full current through the tanh turn-on of each row of switch_states, each lag with
    its own turn-on level. The open switch's own leakage is left out, so that the charge does not
    depend on the length of the run."""
    levels = np.broadcast_to(np.asarray(levels, dtype=float), states.shape[:1])[:, None, None]
    return 0.5 * (np.tanh((states - levels) / width) - np.tanh(-levels / width)).sum(axis=-1) * step


def switch_charge(widths, taus, levels=0.5, ramp=4e-12, width=SWITCH_WIDTH, step=SWITCH_STEP_S):
    """Seconds of full current that the pump's switch passes for logic pulses of the given widths,
    through the detector bridge's linear ramp, the switch lag and the tanh turn-on at its level.
    With several lags, one row a lag."""
    charge = states_charge(switch_states(widths, taus, ramp, step), levels, width, step)
    return charge if np.ndim(taus) else charge[0]


# CARDS

def _card(name, module, parameters):
    lines = [f".model {name} {module}"]
    items = [f"{key}={value:.10g}" for key, value in parameters.items()]
    for start in range(0, len(items), 6):
        lines.append("+ " + " ".join(items[start:start + 6]))
    return "\n".join(lines)


def sampler_timing(values):
    """Delays of the tap sampler that place its two samples at ph0 - setup and ph0 + hold."""
    setup, hold, clock_to_q = values["setup"], values["hold"], values["clock_to_q"]
    if setup + hold < 0:
        raise BenchError(f"sampler setup {setup:g} and hold {hold:g} leave no window")
    data = max(setup, -hold, 0.0) + LEAST
    late = data + hold
    decide = clock_to_q - BRIDGE - late - DECIDE_CLOCK - FLOP_OUTPUT
    if decide < LEAST:
        raise BenchError(f"sampler clock_to_q {clock_to_q:g} is too short for hold {hold:g}")
    return {"data_delay": data, "early_clock": data - setup, "late_clock": late, "decide_delay": decide}


def model_cards(fit, crossing_step=CROSSING_STEP):
    """The .param lines and .model cards that model/dll_model.sp needs for one fit."""
    values = checked(fit)
    reset = values["reset_overlap"] - GATE - FLOP_RESET
    if reset < LEAST:
        raise BenchError(f"fit pfd.reset_overlap = {values['reset_overlap']:g} is below the model's "
                         f"least {GATE + FLOP_RESET + LEAST:g}")

    parameters = {"vdd": values["vdd"], "low": values["low"], "high": values["high"], "reset": reset,
                  **sampler_timing(values)}
    lines = [".param " + " ".join(f"dll_model_{key}={value:.10g}" for key, value in parameters.items())]

    cell = {"vdd_fit": values["vdd"], "delay_scale": values["delay_scale"], "swing_share": values["swing_share"],
            "swing_width": values["swing_width"], "swing_ramp": ramp_time(values["swing_width"]),
            "swing_skew": values["swing_skew"], "timing_width": TIMING_WIDTH, "threshold_width": THRESHOLD_WIDTH}
    cell.update({f"a{code}": value for code, value in enumerate(values["a"])})
    cell.update({f"b{code}": value for code, value in enumerate(values["b"])})
    for band in (0, 1):
        cell.update({f"shape{band}_{index}": value for index, value in enumerate(values[f"shape{band}"])})
    for code, row in enumerate(values["corrections"]):
        cell.update({f"c{code}_{index}": value for index, value in enumerate(row)})
    cell.update(zip(("bump_low", "bump_middle", "bump_high", "bump_height"), values["bump"]))
    lines.append(_card("dll_model_cell", "dll_cell", cell))
    if crossing_step <= 0 or not math.isfinite(crossing_step):
        raise BenchError(f"crossing step {crossing_step!r} must be positive")
    lines.append(_card("dll_model_cell_timed", "dll_cell", {**cell, "crossing_step": crossing_step}))

    lag = {"vdd_fit": values["vdd"]}
    lag.update({f"tau_{index}": value for index, value in enumerate(values["bias_tau"])})
    lines.append(_card("dll_model_lag", "dll_bias_lag", lag))

    pump = {"vdd_fit": values["vdd"], "unit": values["unit"], "base_units": PUMP_BASE_UNITS,
            **{f"{side}_switch_{key}": values[f"{side}_switch_{key}"]
               for side in ("up", "dn") for key in ("tau", "level")},
            "switch_width": SWITCH_WIDTH, "recovery_top": values["recovery_top"],
            "recovery_knee": values["recovery_knee"], "recovery_width": values["recovery_width"],
            "recovery_tau": values["recovery_tau"], "recovery_rise": values["recovery_rise"]}
    pump.update({f"up_{index}": value for index, value in enumerate(values["up"])})
    pump.update({f"dn_{index}": value for index, value in enumerate(values["dn"])})
    lines.append(_card("dll_model_pump", "dll_charge_pump", pump))

    lines.append(_card("dll_model_capacitor", "dll_loop_capacitor", {"c": values["loop_capacitor"]}))
    return "\n".join(lines) + "\n"


def includes(fit, crossing_step=CROSSING_STEP):
    """The cards and the subcircuit, ready to go into a deck."""
    return model_cards(fit, crossing_step) + f'.include "{SUBCIRCUIT}"\n'


# COMPILE

def check_sources():
    """Raise if a Verilog-A source of the model uses an event or delay function."""
    for name in SOURCES:
        path = MODEL / f"{name}.va"
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"can't read {path}: {error.strerror}") from None
        code = "\n".join(line.split("//")[0] for line in text.splitlines())
        found = FORBIDDEN.search(code)
        if found:
            raise BenchError(f"{path} uses {found.group(0)!r}, which OpenVAF does not simulate correctly")


def compile_models(folder, openvaf="openvaf", timeout_s=120):
    """Compile the model's Verilog-A into folder and return the .osdi paths."""
    check_sources()
    tool = shutil.which(openvaf)
    if tool is None:
        raise BenchError(f"{openvaf} not found; the model can't be compiled")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in SOURCES:
        source, target = MODEL / f"{name}.va", folder / f"{name}.osdi"
        try:
            done = subprocess.run([tool, str(source), "-o", str(target)], capture_output=True, text=True,
                                  timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise BenchError(f"openvaf ran over {timeout_s} s on {source}") from None
        if done.returncode != 0 or not target.is_file():
            message = re.sub(r"\x1b\[[0-9;]*m", "", done.stderr + done.stdout).strip()
            raise BenchError(f"openvaf failed on {source}: {message}")
        paths.append(target)
    return paths


def write_spiceinit(folder, osdi_paths, extra=()):
    """Write the run folder's .spiceinit, which loads the compiled models into ngspice -b."""
    lines = ["set num_threads=1", *extra, *(f"osdi {Path(path).resolve()}" for path in osdi_paths)]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path
