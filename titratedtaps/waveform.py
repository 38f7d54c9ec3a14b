import dataclasses
import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class Waveforms(dict):
    """Vectors by the names that ngspice wrote. A node voltage is also found by its bare node name."""

    def __missing__(self, name):
        key = name.lower()
        for candidate in (key, f"v({key})"):
            if candidate in self.keys():
                return self[candidate]
        raise KeyError(f"no vector {name!r}; the file holds {', '.join(self.keys())}")

    def __contains__(self, name):
        try:
            self[name]
        except KeyError:
            return False
        return True


# READING

def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: the waveform file is empty")

    names = lines[0][1]
    if names[0] != "time":
        raise WaveformError(f"{path}: the first column is {names[0]!r}, not time (was wr_vecnames set?)")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated vector names in the header (was wr_singlescale set?)")
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")

    numbers, rows = [], []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns where the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        numbers.append(number)
    data = np.array(rows)

    if not np.all(np.isfinite(data)):
        row = numbers[int(np.argwhere(~np.isfinite(data))[0][0])]
        raise WaveformError(f"{path}:{row}: NaN or infinite value")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = numbers[int(np.argmax(steps <= 0)) + 1]
        raise WaveformError(f"{path}:{row}: time does not increase")
    return Waveforms((name, data[:, column]) for column, name in enumerate(names))


# EDGES

def crossings(time, values, level, direction):
    """Times at which values cross level, rising or falling, interpolated linearly."""
    time, values = _pair(time, values)
    before, after = values[:-1], values[1:]
    if direction == "rise":
        found = (before < level) & (after >= level)
    elif direction == "fall":
        found = (before > level) & (after <= level)
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    index = np.flatnonzero(found)
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def phase_error(time, ref, last, level, period):
    """Offset of each rising edge of last from the ref edge one period before it, less that period.

    For last edge n this is last[n] - ref[n] - T. Each last edge is paired with the ref edge
    nearest to it, ref[n + 1], and T is taken as ref[n + 1] - ref[n], so the error reduces to
    last[n] - ref[n + 1]. The pairing is right while every error lies within half a period.
    A last edge with no earlier ref edge, or more than period / 2 from every ref edge (past
    the end of the ref record), is dropped. A positive error means the line is too long.

    Returns the times of the paired last edges and their errors.
    """
    ref_rises = crossings(time, ref, level, "rise")
    last_rises = crossings(time, last, level, "rise")
    if len(ref_rises) < 2 or len(last_rises) < 1:
        raise WaveformError(f"{len(ref_rises)} reference and {len(last_rises)} last-tap rising edges, too few to pair")

    following = np.clip(np.searchsorted(ref_rises, last_rises), 1, len(ref_rises) - 1)
    earlier_nearer = last_rises - ref_rises[following - 1] < ref_rises[following] - last_rises
    nearest = np.where(earlier_nearer, following - 1, following)
    offsets = last_rises - ref_rises[nearest]
    kept = (nearest >= 1) & (np.abs(offsets) <= period / 2)
    if not np.any(kept):
        raise WaveformError("no last-tap edge lies within half a period of a reference edge")
    return last_rises[kept], offsets[kept]


def duty_cycle(time, values, level):
    """Percent of time above level, over whole cycles from rising edge to rising edge."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    if len(rises) < 2:
        raise WaveformError(f"{len(rises)} rising crossings of {level:g}, and a duty cycle needs a whole cycle")

    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(falls) != len(rises) - 1 or np.any(np.searchsorted(rises, falls) != np.arange(1, len(rises))):
        raise WaveformError("the falling edges do not alternate with the rising edges")
    high = np.sum(falls - rises[:-1])
    return float(100 * high / (rises[-1] - rises[0]))


def edge_offsets(time, ref, tap, level):
    """Time from each rising edge of ref to the first rising edge of tap after it.

    Returns the ref edges that have a later tap edge, and those times.
    """
    ref_rises = crossings(time, ref, level, "rise")
    tap_rises = crossings(time, tap, level, "rise")
    following = np.searchsorted(tap_rises, ref_rises, side="right")
    kept = following < len(tap_rises)
    if not np.any(kept):
        raise WaveformError(f"{len(ref_rises)} reference and {len(tap_rises)} tap rising edges, "
                            f"and no tap edge follows a reference edge")
    return ref_rises[kept], tap_rises[following[kept]] - ref_rises[kept]


def tap_spacings(rises, start, stop):
    """Time between each rising tap edge and the next one around the period, wrap-around included.

    rises holds the rising edges of each tap in their order along the line (ph1 to ph5). Inside
    [start, stop] the edges must come in that order, the last tap followed by the first again.
    Returns the spacings and, for each, the index in rises of the tap whose edge starts it.
    """
    if len(rises) < 2:
        raise WaveformError(f"{len(rises)} taps, and a spacing needs two")
    times = np.concatenate([np.asarray(edges, dtype=float) for edges in rises])
    taps = np.concatenate([np.full(len(edges), index) for index, edges in enumerate(rises)])
    inside = (times >= start) & (times <= stop)
    order = np.argsort(times[inside], kind="stable")
    times, taps = times[inside][order], taps[inside][order]
    if len(times) < 2:
        raise WaveformError(f"{len(times)} tap edges between {start:g} and {stop:g} s, too few for a spacing")

    # A missing, extra or swapped edge breaks the turn order.
    broken = np.flatnonzero((taps[1:] - taps[:-1]) % len(rises) != 1)
    if broken.size:
        at = broken[0]
        raise WaveformError(f"tap {taps[at + 1]} follows tap {taps[at]} at {times[at + 1]:g} s, out of turn")
    return np.diff(times), taps[:-1]


def levels_at(time, values, moments, level):
    """Logic levels of values at the given moments, 1 above level and 0 below."""
    time, values = _pair(time, values)
    moments = np.asarray(moments, dtype=float)
    if np.any(moments < time[0]) or np.any(moments > time[-1]):
        raise WaveformError(f"a sampling moment lies outside the record {time[0]:g} to {time[-1]:g} s")
    return (np.interp(moments, time, values) > level).astype(int)


# SUPPLY

def average_power(time, current, vdd, start, stop):
    """Mean power delivered by a supply over [start, stop], in watts.

    ngspice gives a voltage source's current as flowing into its positive node, so a supply
    that delivers power reads negative. The sign is turned here, and delivered power is positive.
    """
    time, current = _pair(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"the window {start:g} to {stop:g} s is empty or outside the record {time[0]:g} to {time[-1]:g} s")
    power = -np.broadcast_to(np.asarray(vdd, dtype=float), time.shape) * current

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


# JUDGEMENT

@dataclasses.dataclass(frozen=True)
class Lock:
    """The lock verdict over the judged cycles and the figures behind it."""

    locked: int
    spread: float  # largest minus smallest phase error, s
    error: float  # mean phase error, s, positive for a long line
    spacing_ok: int
    pattern_ok: int
    control_ok: int


def judge_lock(errors, spacings, patterns, controls, period, vdd, cycles=20, spread=1e-12, window=(0.25, 0.75),
               pattern=(0, 0, 1)):
    """Lock over the last cycles of each record.

    errors are ph5 - ph0 - T, spacings ph1 - ph0, patterns the rows (q1, q2, q4) read after
    each ph0 edge and controls vctl at each ph0 edge. Lock needs a phase error spread of at
    most spread, every spacing within T/5 +- T/10, every pattern equal to pattern (00x1)
    and every control inside the window, in fractions of vdd.
    """
    if not (math.isfinite(period) and period > 0 and math.isfinite(vdd) and vdd > 0):
        raise WaveformError(f"period {period!r} and vdd {vdd!r} must be positive numbers")
    errors = _judged("phase errors", errors, cycles)
    spacings = _judged("ph1 - ph0 spacings", spacings, cycles)
    controls = _judged("control samples", controls, cycles)
    patterns = np.asarray(patterns, dtype=float)
    if patterns.ndim != 2 or patterns.shape[1] != len(pattern):
        raise WaveformError(f"the sampler patterns are {patterns.shape}, not rows of {len(pattern)} bits")
    patterns = _judged("sampler patterns", patterns, cycles)
    if not np.all((patterns == 0) | (patterns == 1)):
        raise WaveformError("a sampler pattern holds a value that is not 0 or 1")

    error_spread = float(np.max(errors) - np.min(errors))
    spacing_ok = bool(np.all(np.abs(spacings - period / 5) <= period / 10))
    pattern_ok = bool(np.all(patterns == np.asarray(pattern)))
    low, high = window
    control_ok = bool(np.all((controls >= low * vdd) & (controls <= high * vdd)))
    locked = error_spread <= spread and spacing_ok and pattern_ok and control_ok
    return Lock(int(locked), error_spread, float(np.mean(errors)), int(spacing_ok), int(pattern_ok), int(control_ok))


def _judged(what, values, cycles):
    values = np.asarray(values, dtype=float)
    if len(values) < cycles:
        raise WaveformError(f"{len(values)} {what}, fewer than the {cycles} cycles that lock is judged on")
    values = values[-cycles:]
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"the {what} hold a value that is not finite")
    return values


def _pair(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise WaveformError(f"time {time.shape} and values {values.shape} must be equal vectors of two or more samples")
    return time, values
