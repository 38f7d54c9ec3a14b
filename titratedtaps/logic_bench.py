import concurrent.futures
import dataclasses
import math
import os
import re
import resource
from pathlib import Path

import numpy as np

from titratedtaps import model_deck
from titratedtaps.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "logic" / "dll_control" / "dll_control_pkg.sv"

WORKERS = 4
WORKERS_VARIABLE = "TITRATEDTAPS_WORKERS"  # a smaller pool on a shared machine
WINDOW = (0.25, 0.75)  # comparator thresholds, fractions of vdd
RESET_RELEASE_S = 2e-9

# SEQUENCER TIMING, in reference cycles
LOGIC_DIVIDER = 8
STEP_CYCLES = 32
RELEASE_CYCLES = 56
CROSSING_CYCLES = 72  # the landing band's climb into the window at the lowest loop gain
SEARCH_ICP = 15  # pump setting from reset until lock, the table's once locked
RAIL_CYCLES = 8  # logic cycles outside the window before a loss of lock with no step allowed
LOCK_WATCHDOG = 125  # logic cycles, and the lock count beyond its reset value
STEP_TOLERANCE = 0.25  # reference cycles, for the bridges' and flops' few picoseconds
EDGE_S = 1e-12  # outputs that change on the same clock edge differ by less than this
THRESHOLD_SLACK = 0.01  # fraction of vdd around a comparator threshold where either reading is right

# BUS CLOCKS
TYPICAL_BUS_S = 10e-9
FAST_BUS_S = 1e-9
# Meter windows of 400 ns and 154 ns tell 1.5 from 2.0 GHz and 5.5 from 4.0 GHz by more than a count.
BELOW_BUS_S = 1.5625e-9
ABOVE_BUS_S = 0.6e-9
RELOCK_BUS_S = 0.5e-9  # a short meter window for the relock, with a longer watchdog count
RELOCK_WATCHDOG = 32
FASTEST_BUS_S = 0.8e-9
FASTEST_WATCHDOG = 64  # a 1.25 GHz bus needs at least 19 at a 2.0 GHz reference
METER_CYCLES = 256
METER_DIVIDER = 128  # the meter counts clk_logic / 16
# The relock's stop holds a whole meter window, whose count of 0 would fail calibration if the
# meter kept it across the loss.
RELOCK_STOP_CYCLES = 2 * METER_CYCLES + 16

# SPEEDS
# The speed input scales every cell's current. Code 15 at 25% of the supply is 851.4 ps at tt and
# 540.6 ps at ff, against 157.7 and 113.8 ps for code 0 (the fit's one-cell transistor runs at
# each corner, wire x1). The ratio grows with the code because the band capacitors carry the
# passive spread, so the fast corner's search at 2.0 GHz follows the top band's ratio.
FAST_SPEED = 851.4 / 540.6
# Code 0 with vctl at the supply is 124.3 ps at tt and 171.5 ps at ss (line bench, wire x2).
SLOW_SPEED = 124.3 / 171.5
CODE15_LOCK = 0.27  # lock point of band 15 in the window-edge case, fraction of vdd
# Code 7 short of the period, and code 8 after the speed step faster than code 7 before it, each
# by this ratio at the window's lower edge.
CODE8_MARGIN = 1.04
# At the search's pump setting vctl leaves the window's top within a logic cycle of a release at
# 4.0 GHz. Cells slowed until the band at the supply is this fraction of the period hold it above.
DIP_DELAY = 0.93
DRIFT_LOCK = 0.80  # where each drift step moves the lock point of the band in use, fraction of vdd
# Written after the first lock at 4.0 GHz, so that the search and two drift steps keep the loop out
# of lock for about 250 logic cycles, past the 225 that the lock watchdog then allows from one start.
DRIFT_LOCK_COUNT = 108

# REGISTERS
CONTROL, MANUAL_CODE, STATUS, CODE_REGISTER = 0, 1, 2, 3
PUMP_FIRST, PUMP_LAST = 4, 11
LOCK_COUNT, WATCHDOG_COUNT, REFERENCE_RANGE = 12, 13, 14
ENABLE, MANUAL, RESTART = 1, 2, 4
LOSS_CLEAR = 2
STATE_LOCKED, STATE_FAILED = 4, 5
STEP_NAMES = ("code", "icp", "preset", "pfd_en", "locked")


class CaseFailure(Exception):
    pass


# RESET VALUES

def reset_counts(text=None):
    """Lock count and watchdog count at reset, from the RTL package."""
    if text is None:
        try:
            text = PACKAGE.read_text()
        except OSError as error:
            raise BenchError(f"can't read {PACKAGE}: {error.strerror}") from None
    counts = []
    for name in ("LOCK_COUNT_RESET", "WATCHDOG_COUNT_RESET"):
        found = re.findall(rf"\b{name}\s*=\s*8'd(\d+)\s*;", text)
        if len(found) != 1 or int(found[0]) > 255:
            raise BenchError(f"the RTL package must set {name} once, as an 8-bit decimal")
        counts.append(int(found[0]))
    return tuple(counts)


def pump_register(table, address):
    """A pump table register holds band 2k in [3:0] and band 2k+1 in [7:4]."""
    band = 2 * (address - PUMP_FIRST)
    return table[band] | table[band + 1] << 4


# REGISTER DECODE

@dataclasses.dataclass(frozen=True)
class Status:
    locked: bool
    loss: bool
    failed: bool
    lost: bool
    state: int


def _register(value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= 0xFFFF:
        raise CaseFailure(f"register value {value!r} is not a 16-bit number")
    return int(value)


def decode_status(value):
    value = _register(value)
    return Status(bool(value & 1), bool(value & 2), bool(value & 4), bool(value & 8), value >> 4 & 7)


def decode_code(value):
    """Band in use and the last sample as {q5,q4,q3,q2,q1}."""
    value = _register(value)
    return value & 15, value >> 4 & 31


def pattern_good(q):
    """q1, q2 and q4 read 0, 0 and 1."""
    return not q & 1 and not q & 2 and bool(q & 8)


# RESULT ACCESS

def _time(value):
    return not isinstance(value, bool) and isinstance(value, (int, float, np.integer, np.floating)) \
        and math.isfinite(value)


def checked_steps(result, name):
    """One step function of the result as a list of (time_s, value), checked for order. Unknown
    values (None) are allowed only before the first known one, and are dropped."""
    steps = getattr(result, name, None)
    if steps is None or len(steps) == 0:
        raise CaseFailure(f"the result has no {name} steps")
    checked, previous = [], -math.inf
    for entry in steps:
        try:
            time_s, value = entry
        except (TypeError, ValueError):
            raise CaseFailure(f"{name} step {entry!r} is not a (time, value) pair") from None
        if not _time(time_s) or time_s < previous:
            raise CaseFailure(f"{name} step time {time_s!r} is not finite and in order")
        previous = float(time_s)
        if value is None and not checked:
            continue
        if value is None:
            raise CaseFailure(f"{name} went unknown at {ns(previous)}")
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise CaseFailure(f"{name} step value {value!r} is not a whole number")
        checked.append((previous, int(value)))
    if not checked:
        raise CaseFailure(f"{name} was never known")
    return checked


def checked_reads(result):
    reads = getattr(result, "reads", None)
    if reads is None:
        raise CaseFailure("the result has no reads")
    checked = []
    for entry in reads:
        try:
            time_s, address, value = entry
        except (TypeError, ValueError):
            raise CaseFailure(f"read {entry!r} is not a (time, address, value) triple") from None
        if not _time(time_s):
            raise CaseFailure(f"read time {time_s!r} is not finite")
        if isinstance(address, bool) or not isinstance(address, (int, np.integer)) or not 0 <= address <= 15:
            raise CaseFailure(f"read address {address!r} is not 0 to 15")
        checked.append((float(time_s), int(address), _register(value)))
    return sorted(checked)


def checked_result(result):
    """The result, once every part that the checks read is present and sane."""
    if result is None:
        raise CaseFailure("no result")
    for name in STEP_NAMES:
        checked_steps(result, name)
    checked_reads(result)
    time_s, vctl = getattr(result, "time_s", None), getattr(result, "vctl", None)
    if time_s is None or vctl is None:
        raise CaseFailure("the result has no vctl")
    time_s, vctl = np.asarray(time_s, dtype=float), np.asarray(vctl, dtype=float)
    if time_s.ndim != 1 or time_s.shape != vctl.shape or len(time_s) < 2:
        raise CaseFailure("vctl and its times differ in length or hold under two points")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(vctl))) or np.any(np.diff(time_s) < 0):
        raise CaseFailure("vctl or its times are not finite and in order")
    if not _time(getattr(result, "simulated_s", None)) or result.simulated_s <= 0:
        raise CaseFailure("the result has no simulated time")
    return result


def value_at(steps, time_s):
    """Value of a step function at a time; a change at exactly that time counts."""
    value = steps[0][1]
    for when, after in steps:
        if when > time_s:
            break
        value = after
    return value


def changes(steps, start_s=-math.inf, end_s=math.inf):
    """(time, before, after) for every change of value within [start_s, end_s]."""
    found = []
    for (_, before), (when, after) in zip(steps, steps[1:]):
        if after != before and start_s <= when <= end_s:
            found.append((when, before, after))
    return found


def rises(steps, start_s=-math.inf, end_s=math.inf):
    return [when for when, before, after in changes(steps, start_s, end_s) if not before and after]


def falls(steps, start_s=-math.inf, end_s=math.inf):
    return [when for when, before, after in changes(steps, start_s, end_s) if before and not after]


def sequence(steps, start_s=-math.inf, end_s=math.inf):
    """Values taken within [start_s, end_s], repeats merged."""
    values = [value_at(steps, start_s)]
    values += [after for _, _, after in changes(steps, start_s, end_s)]
    return values


def step_spacings(steps, frequency_hz, start_s=-math.inf, end_s=math.inf):
    """Reference cycles between successive changes within [start_s, end_s]."""
    times = [when for when, _, _ in changes(steps, start_s, end_s)]
    return [(later - earlier) * frequency_hz for earlier, later in zip(times, times[1:])]


def reads_of(result, address, start_s=-math.inf, end_s=math.inf):
    return [(when, value) for when, where, value in checked_reads(result)
            if where == address and start_s <= when <= end_s]


def vctl_at(result, time_s):
    return float(np.interp(time_s, np.asarray(result.time_s, dtype=float), np.asarray(result.vctl, dtype=float)))


def vctl_peak(result, start_s, end_s):
    time_s, vctl = np.asarray(result.time_s, dtype=float), np.asarray(result.vctl, dtype=float)
    inside = (time_s >= start_s) & (time_s <= end_s)
    if not np.any(inside):
        raise CaseFailure(f"no vctl sample from {ns(start_s)} to {ns(end_s)}")
    return float(np.max(vctl[inside]))


def first_lock(result, start_s=-math.inf):
    found = rises(checked_steps(result, "locked"), start_s)
    return found[0] if found else None


def ns(time_s):
    return f"{time_s * 1e9:.1f} ns"


class Cut:
    """A result seen only up to a time, so that a check can't read later stimulus."""

    def __init__(self, result, end_s):
        self.result, self.end_s = checked_result(result), end_s

    def __getattr__(self, name):
        value = getattr(self.result, name)
        if name in STEP_NAMES:
            return tuple(entry for entry in value if entry[0] <= self.end_s) or tuple(value[:1])
        if name == "reads":
            return tuple(entry for entry in value if entry[0] <= self.end_s)
        if name == "simulated_s":
            return min(value, self.end_s)
        return value


# CHECKS
# Each returns a list of what failed, empty when the case passed.

def _no_failed_reads(result):
    seen = [when for when, value in reads_of(result, STATUS) if decode_status(value).failed]
    return [f"status read calibration failed at {ns(seen[0])}"] if seen else []


def _lock_state(result, table, vdd, lock_s):
    failures = []
    code = value_at(checked_steps(result, "code"), lock_s)
    icp = value_at(checked_steps(result, "icp"), lock_s)
    if icp != table[code]:
        failures.append(f"icp {icp} on band {code} at lock, the pump table gives {table[code]}")
    vctl = vctl_at(result, lock_s)
    if not WINDOW[0] * vdd <= vctl <= WINDOW[1] * vdd:
        failures.append(f"vctl at {vctl / vdd:.1%} of vdd at lock, outside the window")
    return code, failures


def read_near(result, address, time_s, bus_period_s):
    """The read of an address that was asked for at time_s, captured within three bus cycles."""
    found = reads_of(result, address, time_s, time_s + 3 * bus_period_s)
    if not found:
        raise CaseFailure(f"no read of register {address} captured within three bus cycles of {ns(time_s)}")
    return found[0]


def _reads_after(result, address, start_s):
    found = reads_of(result, address, start_s)
    if not found:
        raise CaseFailure(f"no read of register {address} after {ns(start_s)}")
    return found


def check_lock(result, table, vdd, frequency_hz, bus_period_s):
    """Lock from reset: icp from the table, vctl in the window, and the registers agreeing."""
    lock_s = first_lock(result)
    if lock_s is None:
        return [f"locked never rose in {ns(result.simulated_s)}"]
    code, failures = _lock_state(result, table, vdd, lock_s)
    # icp leaves the search setting on the lock edge itself
    for name, after_s in (("code", lock_s), ("icp", lock_s + EDGE_S)):
        moved = changes(checked_steps(result, name), after_s)
        if moved:
            failures.append(f"{name} moved to {moved[0][2]} at {ns(moved[0][0])} after lock")
    if falls(checked_steps(result, "locked"), lock_s):
        failures.append(f"locked fell at {ns(falls(checked_steps(result, 'locked'), lock_s)[0])}")
    failures += _no_failed_reads(result)

    settled = lock_s + readback_s(frequency_hz, bus_period_s)
    for when, value in _reads_after(result, STATUS, settled):
        status = decode_status(value)
        if not status.locked or status.loss or status.failed or status.lost or status.state != STATE_LOCKED:
            failures.append(f"status read {value:#06x} at {ns(when)} while locked on band {code}")
            break
    for when, value in _reads_after(result, CODE_REGISTER, settled):
        band, q = decode_code(value)
        if band != code or not pattern_good(q):
            failures.append(f"code register read {value:#06x} at {ns(when)} while locked on band {code}")
            break
    return failures


def check_refused(result, range_value):
    """A reference out of range ends in calibration failed and never locks."""
    failures = []
    locks = rises(checked_steps(result, "locked"))
    if locks:
        failures.append(f"locked rose at {ns(locks[0])}")
    status = reads_of(result, STATUS)
    if not status:
        raise CaseFailure("no status read")
    if any(decode_status(value).locked for _, value in status):
        failures.append("a status read showed locked")
    when, value = status[-1]
    if not decode_status(value).failed or decode_status(value).state != STATE_FAILED:
        failures.append(f"last status read {value:#06x} at {ns(when)}, not calibration failed")
    ranges = [value for _, value in reads_of(result, REFERENCE_RANGE)]
    if not ranges or any(value != range_value for value in ranges):
        failures.append(f"register 14 read {[hex(value) for value in ranges]}, {range_value:#06x} written")
    return failures


def lost_after_s(stop_start_s, frequency_hz, bus_period_s, watchdog):
    """Latest time reference lost must read set: the watchdog's count may have just restarted
    when the reference stopped, and the last reply may still be on its way."""
    return stop_start_s + (watchdog + 6) * bus_period_s + 3 * LOGIC_DIVIDER / frequency_hz


def check_stop(result, stop, frequency_hz, bus_period_s, watchdog=None):
    """Reference held low: locked clears, reference lost reads set, and lock returns after it.
    Without a watchdog count the reads during the stop are not judged."""
    start_s, end_s = stop
    locked = checked_steps(result, "locked")
    if not value_at(locked, start_s):
        return [f"not locked when the reference stopped at {ns(start_s)}"]
    failures = []
    if not falls(locked, start_s, end_s):
        failures.append("locked did not clear while the reference was stopped")

    if watchdog is not None:
        lost_s = lost_after_s(start_s, frequency_hz, bus_period_s, watchdog)
        during = reads_of(result, STATUS, lost_s, end_s)
        if not during:
            raise CaseFailure(f"no status read between {ns(lost_s)} and {ns(end_s)}")
        for when, value in during:
            status = decode_status(value)
            if not status.lost or status.locked or not status.loss:
                failures.append(f"status read {value:#06x} at {ns(when)} with the reference stopped")
                break

    again = first_lock(result, end_s)
    if again is None:
        failures.append(f"no lock in {ns(result.simulated_s - end_s)} after the reference restarted")
        return failures
    settled = again + readback_s(frequency_hz, bus_period_s)
    when, value = _reads_after(result, STATUS, settled)[0]
    if not decode_status(value).locked or decode_status(value).lost:
        failures.append(f"status read {value:#06x} at {ns(when)} after the relock")
    return failures


def check_never_lost(result, written=None):
    """Reference lost never reads set, the written registers read back, and the loop locks."""
    status = reads_of(result, STATUS)
    if len(status) < 4:
        raise CaseFailure(f"{len(status)} status reads, too few to watch the watchdog")
    failures = []
    lost = [when for when, value in status if decode_status(value).lost]
    if lost:
        failures.append(f"reference lost read at {ns(lost[0])} and {len(lost) - 1} more times")
    if first_lock(result) is None:
        failures.append(f"locked never rose in {ns(result.simulated_s)}")
    return failures + check_written(result, written or {})


def check_written(result, written):
    """Every read of each written register gives what was written."""
    failures = []
    for address, value in written.items():
        found = [got for _, got in reads_of(result, address)]
        if not found or any(got != value for got in found):
            failures.append(f"register {address} read {found}, {value} written")
    return failures


def check_landing(result, table, vdd, band):
    """Lock on the given band after a search that stepped up one band at a time from code 0."""
    lock_s = first_lock(result)
    if lock_s is None:
        highest = max(value for _, value in checked_steps(result, "code"))
        seen = reads_of(result, CODE_REGISTER)
        pattern = f", code register last read {seen[-1][1]:#06x} (band, q5 to q1 {decode_code(seen[-1][1])[1]:05b})" \
            if seen else ""
        return [f"locked never rose in {ns(result.simulated_s)}, highest code {highest}{pattern}"]
    landed, failures = _lock_state(result, table, vdd, lock_s)
    if landed != band:
        failures.append(f"locked on band {landed}, not {band}")
    path = sequence(checked_steps(result, "code"), end_s=lock_s)
    if path != list(range(path[-1] + 1)):
        failures.append(f"search went {path}")
    return failures


def check_manual_loss(result, code, vdd, ramp_start_s):
    """Manual code, cells slowing until vctl rails: loss of lock, sticky bit set, locked clear."""
    lock_s = first_lock(result)
    if lock_s is None or lock_s > ramp_start_s:
        return [f"no lock before the cells slowed at {ns(ramp_start_s)}"]
    failures = []
    codes, locked = checked_steps(result, "code"), checked_steps(result, "locked")
    if value_at(codes, lock_s) != code:
        failures.append(f"locked on band {value_at(codes, lock_s)}, manual code {code}")
    peak = vctl_peak(result, ramp_start_s, result.simulated_s)
    if peak < WINDOW[1] * vdd:
        failures.append(f"vctl peaked at {peak / vdd:.1%} of vdd, never above the window")
    cleared = falls(locked, lock_s)
    if not cleared:
        failures.append("locked never cleared")
    else:
        moved = changes(codes, lock_s, cleared[0] - EDGE_S)
        if moved:
            failures.append(f"code moved to {moved[0][2]} at {ns(moved[0][0])} while locked in manual mode")
        if cleared[0] < ramp_start_s:
            failures.append(f"locked cleared at {ns(cleared[0])}, before the cells slowed")
        if value_at(locked, math.inf):
            failures.append(f"locked again at {ns(rises(locked, cleared[0])[0])}")
    when, value = _reads_after(result, STATUS, ramp_start_s)[-1]
    if not decode_status(value).loss or decode_status(value).locked:
        failures.append(f"last status read {value:#06x} at {ns(when)} shows no loss of lock")
    return failures


def check_registers(result, table, lock_count, watchdog, new_table, new_lock_count, times, bus_period_s):
    """Reset values and writes read back, icp following the table, the sticky bit cleared by
    writing 1, and a restart from the control register."""
    failures = []
    expected = {address: pump_register(table, address) for address in range(PUMP_FIRST, PUMP_LAST + 1)}
    expected.update({LOCK_COUNT: lock_count, WATCHDOG_COUNT: watchdog, CONTROL: ENABLE})
    for address, value in expected.items():
        found = [got for _, got in reads_of(result, address, end_s=times["write"])]
        if not found or found[0] != value:
            failures.append(f"register {address} read {found} at reset, expected {value}")

    written = {address: pump_register(new_table, address) for address in range(PUMP_FIRST, PUMP_LAST + 1)}
    written[LOCK_COUNT] = new_lock_count
    for address, value in written.items():
        found = [got for _, got in reads_of(result, address, times["write"], times["stop"])]
        if not found or found[0] != value:
            failures.append(f"register {address} read {found} after writing {value}")

    code = value_at(checked_steps(result, "code"), times["stop"])
    icp = value_at(checked_steps(result, "icp"), times["stop"])
    if icp != new_table[code]:
        failures.append(f"icp {icp} on band {code} after the table write, expected {new_table[code]}")

    when, value = read_near(result, STATUS, times["relocked"], bus_period_s)
    if not decode_status(value).loss:
        failures.append(f"status read {value:#06x} at {ns(when)} before the clear, no sticky loss")
    when, value = read_near(result, STATUS, times["cleared"], bus_period_s)
    if decode_status(value).loss:
        failures.append(f"status read {value:#06x} at {ns(when)} after writing 1 to clear the loss")

    if not value_at(checked_steps(result, "locked"), times["restart"]):
        failures.append(f"not locked at the restart write at {ns(times['restart'])}")
    elif not rises(checked_steps(result, "preset"), times["restart"]):
        failures.append("preset did not rise after the restart write")
    when, value = read_near(result, CONTROL, times["control"], bus_period_s)
    if value != ENABLE:
        failures.append(f"control read {value:#06x} at {ns(when)} after the restart, expected {ENABLE:#06x}")
    return failures


def expected_spacing(result, frequency_hz, vdd, step_s):
    """Reference cycles from a step up at step_s to the next, by the plan's exact counts: the
    comparator samples vctl on each logic edge, one flop passes the reading to the next edge, and
    the first decision comes on the fourth edge. Returns the earliest and latest spacing allowed,
    both the same unless a sample sits within THRESHOLD_SLACK of the window's lower edge."""
    low = WINDOW[0] * vdd
    earliest = None
    for edge in range(3, 64):
        sample = vctl_at(result, step_s + edge * LOGIC_DIVIDER / frequency_hz)
        if sample < low + THRESHOLD_SLACK * vdd and earliest is None:
            earliest = (edge + 1) * LOGIC_DIVIDER
        if sample < low - THRESHOLD_SLACK * vdd:
            return earliest, (edge + 1) * LOGIC_DIVIDER
    raise CaseFailure(f"vctl stayed in the window for 64 logic cycles after the step at {ns(step_s)}")


def check_spacing(result, frequency_hz, vdd):
    """Each step up of the search comes on the first logic edge that can act on a comparator
    reading below the window, and never sooner than 32 reference cycles after the last step."""
    lock_s = first_lock(result)
    codes = checked_steps(result, "code")
    steps = changes(codes, end_s=math.inf if lock_s is None else lock_s)
    if len(steps) < 2 or any(after != before + 1 for _, before, after in steps):
        raise CaseFailure(f"the search went {sequence(codes, end_s=lock_s or math.inf)}, not two or more steps up")
    failures = []
    spacings = step_spacings(codes, frequency_hz, end_s=math.inf if lock_s is None else lock_s)
    for (earlier, _, _), (_, _, after), spacing in zip(steps, steps[1:], spacings):
        least, most = expected_spacing(result, frequency_hz, vdd, earlier)
        if not least - STEP_TOLERANCE <= spacing <= most + STEP_TOLERANCE:
            failures.append(f"step to {after} {spacing:.2f} reference cycles after the last, expected "
                            f"{least if least == most else f'{least} to {most}'}")
    if not any(abs(value - STEP_CYCLES) <= STEP_TOLERANCE for value in spacings):
        failures.append(f"no two steps {STEP_CYCLES} reference cycles apart: {[round(value, 2) for value in spacings]}")
    return failures


def check_step_through(result, frequency_hz, vdd, band):
    """The search leaves the band on the first edge that can act on a comparator reading below
    the window, so a band that can't reach the reference costs one step."""
    steps = changes(checked_steps(result, "code"))
    into = [when for when, _, after in steps if after == band]
    out = [when for when, before, _ in steps if before == band]
    if not into or not out:
        return [f"the search never stepped through band {band}"]
    least, most = expected_spacing(result, frequency_hz, vdd, into[0])
    spacing = (out[0] - into[0]) * frequency_hz
    if not least - STEP_TOLERANCE <= spacing <= most + STEP_TOLERANCE:
        return [f"band {band} held for {spacing:.2f} reference cycles, expected {least} to {most}"]
    return []


def check_relock(result, stop, range_value, frequency_hz, bus_period_s, watchdog=None):
    """Range check on across a reference stop: the loop locks again and never fails."""
    failures = check_stop(result, stop, frequency_hz, bus_period_s, watchdog)
    ranges = [value for _, value in reads_of(result, REFERENCE_RANGE, stop[1])]
    if not ranges or ranges[-1] != range_value:
        failures.append(f"register 14 read {[hex(value) for value in ranges]}, {range_value:#06x} written")
    return failures + _no_failed_reads(result)


def check_lock_count(result, frequency_hz, lock_count):
    """Lock comes no sooner than the lock count after the last step, and nothing fails."""
    lock_s = first_lock(result)
    if lock_s is None:
        return [f"locked never rose in {ns(result.simulated_s)}"]
    failures = []
    steps = changes(checked_steps(result, "code"), end_s=lock_s)
    release = rises(checked_steps(result, "pfd_en"), end_s=lock_s)
    last = max([when for when, _, _ in steps] + release[-1:], default=0.0)
    held = (lock_s - last) * frequency_hz / LOGIC_DIVIDER
    if held < lock_count:
        failures.append(f"lock {held:.1f} logic cycles after the last step, under the lock count {lock_count}")
    return failures + _no_failed_reads(result)


def check_no_restart(result, end_s):
    """Up to end_s the code only stepped up one band at a time and, after the first release, preset
    rose only with a step up, so neither a restart nor a watchdog retry came between."""
    codes = checked_steps(result, "code")
    steps = changes(codes, end_s=end_s)
    failures = []
    if any(after != before + 1 for _, before, after in steps):
        failures.append(f"search went {sequence(codes, end_s=end_s)}")
    released = rises(checked_steps(result, "pfd_en"), end_s=end_s)
    if not released:
        return failures + [f"pfd_en never rose before {ns(end_s)}"]
    ups = [when for when, _, _ in steps]
    for rise in rises(checked_steps(result, "preset"), released[0], end_s):
        if not any(abs(rise - when) <= EDGE_S for when in ups):
            failures.append(f"preset rose at {ns(rise)} without a step up")
            break
    return failures


def check_dropout(result, stop, lock_count=0, frequency_hz=None):
    """A short reference dropout while locked clears locked, and lock comes back. Every code step
    after it clears locked, a step up presets, and the relock waits out the lock count."""
    start_s, _ = stop
    locked = checked_steps(result, "locked")
    if not value_at(locked, start_s):
        return [f"not locked when the reference stopped at {ns(start_s)}"]
    cleared = falls(locked, start_s)
    if not cleared:
        return ["locked never cleared after the dropout"]
    again = first_lock(result, cleared[0])
    if again is None:
        return [f"locked cleared at {ns(cleared[0])} and never rose again"]

    failures = []
    codes = checked_steps(result, "code")
    presets = rises(checked_steps(result, "preset"), start_s)
    for when, before, after in changes(codes, start_s):
        if value_at(locked, when + EDGE_S):
            failures.append(f"locked held through the step to band {after} at {ns(when)}")
        if after > before and not any(abs(rise - when) <= EDGE_S for rise in presets):
            failures.append(f"the step up to band {after} at {ns(when)} did not preset")
    if frequency_hz and lock_count:
        moves = [when for when, _, _ in changes(codes, start_s, again)]
        last = max(moves + rises(checked_steps(result, "pfd_en"), start_s, again), default=cleared[0])
        held = (again - last) * frequency_hz / LOGIC_DIVIDER
        if held < lock_count - STEP_TOLERANCE / LOGIC_DIVIDER:
            failures.append(f"relock {held:.1f} logic cycles after the last step, under the lock count {lock_count}")
    if not value_at(locked, math.inf):
        failures.append("not locked at the end")
    return failures


def check_faster_band(result, table, vdd, frequency_hz, step, band):
    """The band that the cells' speed step made faster than the band below it is held for one
    search step, like any band short of the period, and the search lands on the given band."""
    into = [when for when, _, after in changes(checked_steps(result, "code")) if after == step.band]
    if not into:
        return [f"the search never stepped into band {step.band}"]
    if into[0] >= step.start_s:
        raise CaseFailure(f"the step into band {step.band} came at {ns(into[0])}, after the cells sped up at "
                          f"{ns(step.start_s)}")
    released = rises(checked_steps(result, "pfd_en"), into[0])
    if released and released[0] <= step.end_s:
        raise CaseFailure(f"band {step.band} was released at {ns(released[0])}, before the cells' speed step ended at "
                          f"{ns(step.end_s)}")
    return check_landing(result, table, vdd, band) + check_step_through(result, frequency_hz, vdd, step.band)


def check_search_budget(result, frequency_hz, band, lock_count):
    """Lock on the band within the plan's lock budget, counted from the reset."""
    budget = lock_budget_cycles(band, lock_count)
    lock_s = first_lock(result)
    if lock_s is None:
        return [f"locked never rose in {ns(result.simulated_s)}, against a budget of {budget} reference cycles"]
    taken = (lock_s - RESET_RELEASE_S) * frequency_hz
    if taken > budget + STEP_TOLERANCE:
        return [f"lock {taken:.1f} reference cycles after the reset, over the budget of {budget} for band {band}"]
    return []


def check_search_gear(result, table, vdd):
    """icp holds the search setting from the reset's release until lock and takes the pump table's
    entry on the lock edge."""
    lock_s = first_lock(result)
    if lock_s is None:
        return [f"locked never rose in {ns(result.simulated_s)}"]
    failures = []
    settings = sequence(checked_steps(result, "icp"), RESET_RELEASE_S, lock_s - EDGE_S)
    if settings != [SEARCH_ICP]:
        failures.append(f"icp went {settings} before lock at {ns(lock_s)}, not {SEARCH_ICP} throughout")
    return failures + _lock_state(result, table, vdd, lock_s)[1]


def check_no_step_back(result, vdd):
    """Steps up whose preset reads hi never step back down."""
    lock_s = first_lock(result)
    if lock_s is None:
        return [f"locked never rose in {ns(result.simulated_s)}"]
    failures = []
    steps = changes(checked_steps(result, "code"), end_s=lock_s)
    ups = [when for when, before, after in steps if after > before]
    if not ups:
        raise CaseFailure("no step up before lock")
    if any(after < before for _, before, after in steps):
        failures.append(f"search went {sequence(checked_steps(result, 'code'), end_s=lock_s)}")
    for when, later in zip(ups, ups[1:] + [lock_s]):
        peak = vctl_peak(result, when, later)
        if peak < WINDOW[1] * vdd:
            failures.append(f"the preset after the step at {ns(when)} reached only {peak / vdd:.1%} of vdd")
    return failures


def check_high_ignored(result, frequency_hz):
    """Some release after a step up left vctl above the window at the comparator's next decision,
    a reading that the sequencer must ignore rather than step down on."""
    signals = getattr(result, "signals", None)
    high = [(when, value) for when, value in (signals or {}).get("hi", ()) if value is not None]
    if not high:
        raise CaseFailure("the result holds no record of the comparator's hi")
    codes, enabled = checked_steps(result, "code"), checked_steps(result, "pfd_en")
    releases = []
    for when, before, after in changes(codes):
        found = rises(enabled, when)
        if after > before and found:
            releases.append(found[0])
    cycle = LOGIC_DIVIDER / frequency_hz
    if not any(value_at(high, release + 1.5 * cycle) for release in releases):
        return [f"none of {len(releases)} releases after a step up read hi a logic cycle later, so the case can't "
                f"show that the reading is ignored"]
    return []


def check_drift(result, frequency_hz, bus_period_s, drift_start_s):
    """Two drift steps down after lock, each relocking, with no restart and no sticky loss."""
    lock_s = first_lock(result)
    if lock_s is None or lock_s > drift_start_s:
        return [f"no lock before the first drift at {ns(drift_start_s)}"]
    failures = []
    codes = checked_steps(result, "code")
    steps = changes(codes, lock_s)
    if [after - before for _, before, after in steps] != [-1, -1]:
        failures.append(f"code went {sequence(codes, lock_s)} after lock, not two steps down")
    presets = rises(checked_steps(result, "preset"), lock_s)
    if presets:
        failures.append(f"preset rose at {ns(presets[0])} after lock")
    for when, _, _ in steps:
        if first_lock(result, when) is None:
            failures.append(f"no lock after the drift step at {ns(when)}")
    if not value_at(checked_steps(result, "locked"), math.inf):
        failures.append("not locked at the end")
    if steps:
        settled = steps[-1][0] + readback_s(frequency_hz, bus_period_s)
        when, value = _reads_after(result, STATUS, settled)[-1]
        if decode_status(value).loss:
            failures.append(f"status read {value:#06x} at {ns(when)} shows a sticky loss of lock")
    return failures


def check_outlasts_watchdog(result, frequency_hz, limit):
    """The drift case can tell a lock watchdog that restarts at each drift step from one that never
    does only if the loop spent more than the latter's limit out of lock."""
    spent = unlocked_logic_cycles(result, frequency_hz)
    if spent <= limit:
        return [f"{spent:.0f} logic cycles out of lock, within the {limit} of a lock watchdog that never restarts, "
                f"so the drift steps can't show it"]
    return []


def unlocked_logic_cycles(result, frequency_hz):
    """Logic cycles spent out of lock from the first release to the end, which a lock watchdog
    that never restarts would have counted."""
    enabled = rises(checked_steps(result, "pfd_en"))
    if not enabled:
        return 0.0
    locked = checked_steps(result, "locked")
    total, since = 0.0, enabled[0]
    for when, _, after in changes(locked, enabled[0]):
        if after:
            total += when - since
        else:
            since = when
    if not value_at(locked, result.simulated_s):
        total += result.simulated_s - since
    return total * frequency_hz / LOGIC_DIVIDER


# STIMULUS

def landing_code(fit, frequency_hz, speed=1.0):
    """Lowest band that reaches one period at the window's lower edge, where the search from
    code 0 stops."""
    vdd = model_deck.checked(fit)["vdd"]
    for code in range(16):
        if model_deck.delay_d5(fit, code, WINDOW[0] * vdd) / speed >= 1 / frequency_hz:
            return code
    return 15


def lock_budget_cycles(steps, lock_count):
    """Reference cycles from a start to lock after the given number of search steps: the release,
    the steps, the landing band's climb into the window and the lock count."""
    return RELEASE_CYCLES + STEP_CYCLES * steps + CROSSING_CYCLES + LOGIC_DIVIDER * max(lock_count, 1)


def lock_bound_s(fit, frequency_hz, lock_count, speed=1.0, start_s=RESET_RELEASE_S):
    """Latest expected lock after a start: the lock budget with one step more than the landing
    band needs."""
    steps = landing_code(fit, frequency_hz, speed) + 1
    return start_s + lock_budget_cycles(steps, lock_count) / frequency_hz


def between_edges(time_s, frequency_hz):
    """The time a quarter period past the reference's last falling edge before time_s.

    A speed breakpoint on a reference edge made d_cosim report its time behind ngspice's and left
    a repeated time point in the record, so breakpoints are kept off the edges."""
    period = 1 / frequency_hz
    return (math.floor(time_s / period + 1e-9) + 0.25) * period


def round_trip_s(frequency_hz, bus_period_s):
    return 3 * LOGIC_DIVIDER / frequency_hz + 3 * bus_period_s


def readback_s(frequency_hz, bus_period_s):
    """Time for a change of state to reach a read: two handshake round trips and the read."""
    return 2 * round_trip_s(frequency_hz, bus_period_s) + 3 * bus_period_s


def meter_counts(bus_period_s, frequency_hz):
    """Least and largest count that the reference meter can give over its window."""
    edges = METER_CYCLES * bus_period_s * frequency_hz / METER_DIVIDER
    if abs(edges - round(edges)) < 1e-9:
        return round(edges) - 1, round(edges) + 1
    return math.floor(edges), math.ceil(edges)


def range_register(bus_period_s, low_hz=2.0e9, high_hz=4.0e9):
    """Register 14 that accepts every reference from low_hz to high_hz on this bus clock."""
    low, high = meter_counts(bus_period_s, low_hz)[0], meter_counts(bus_period_s, high_hz)[1]
    if not 0 < low <= high <= 255:
        raise BenchError(f"a {ns(bus_period_s)} bus can't measure {low_hz:g} to {high_hz:g} Hz")
    return high << 8 | low


def range_refuses(register, bus_period_s, frequency_hz):
    least, largest = meter_counts(bus_period_s, frequency_hz)
    return largest < (register & 0xFF) or least > register >> 8


class Timeline:
    """Bus writes and reads, each in its own bus cycle."""

    def __init__(self, period_s):
        self.period_s = period_s
        self.first = RESET_RELEASE_S + 3 * period_s  # the registers take writes from the third bus edge
        self.taken = {}

    def time(self, slot):
        return self.first + self.period_s * slot

    def _slot(self, time_s):
        slot = max(0, math.ceil((time_s - self.first) / self.period_s - 1e-9))
        while slot in self.taken:
            slot += 1
        return slot

    def write(self, time_s, address, data):
        """Write in the first free cycle from time_s on, and return its time."""
        slot = self._slot(time_s)
        self.taken[slot] = ("write", address, data)
        return self.time(slot)

    def read(self, time_s, address):
        slot = self._slot(time_s)
        self.taken[slot] = ("read", address)
        return self.time(slot)

    def poll(self, stop_s, spacing_s, addresses=(STATUS, CODE_REGISTER)):
        """Reads of the addresses in turn about every spacing_s in free cycles up to stop_s, with
        the last of each in the free cycles nearest stop_s."""
        last = math.floor((stop_s - 3 * self.period_s - self.first) / self.period_s)
        step = max(1, round(spacing_s / self.period_s))
        index = 0
        for slot in range(0, last + 1 - len(addresses), step):
            if slot not in self.taken:
                self.taken[slot] = ("read", addresses[index % len(addresses)])
                index += 1
        free = [slot for slot in range(last, -1, -1) if slot not in self.taken]
        for slot, address in zip(free, reversed(addresses)):
            self.taken[slot] = ("read", address)

    def bus(self, coherent_divider=0):
        from titratedtaps.model_run import Bus
        writes = tuple((self.time(slot), entry[1], entry[2]) for slot, entry in sorted(self.taken.items())
                       if entry[0] == "write")
        reads = tuple((self.time(slot), entry[1]) for slot, entry in sorted(self.taken.items())
                      if entry[0] == "read")
        return Bus(period_s=self.period_s, coherent_divider=coherent_divider, reset_release_s=RESET_RELEASE_S,
                   writes=writes, reads=reads)


# PLAN

@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    frequency_hz: float
    stop_s: float
    bus: object
    stops: tuple = ()
    speed: object = 1.0
    stop_when_locked: bool = False
    follows: str = ""  # a run whose result sets this run's speed
    speed_after: object = None  # speed_after(result of follows) -> speed


class SpeedStep:
    """Cells sped up by a factor within the logic cycle after a run stepped into a band. The run
    that follows repeats the same stimulus up to that step, so it steps at the same edge."""

    def __init__(self, band, factor, frequency_hz):
        self.band, self.factor, self.frequency_hz = band, factor, frequency_hz
        self.start_s = self.end_s = None

    def __call__(self, result):
        into = [when for when, _, after in changes(checked_steps(result, "code")) if after == self.band]
        if not into:
            raise CaseFailure(f"the run never stepped into band {self.band}, so the speed step has no time")
        period = 1 / self.frequency_hz
        self.start_s = between_edges(into[0] + period, self.frequency_hz)
        self.end_s = between_edges(into[0] + LOGIC_DIVIDER * period, self.frequency_hz)
        return (0.0, 1.0), (self.start_s, 1.0), (self.end_s, self.factor)


class SpeedDip:
    """Cells slowed by a factor from just after a run stepped into a band until past the
    comparator's first sample after that band's release, then back. The run that follows repeats
    the same stimulus up to the dip, so it steps and releases at the same edges."""

    def __init__(self, band, speed, factor, frequency_hz):
        self.band, self.speed, self.factor, self.frequency_hz = band, speed, factor, frequency_hz
        self.start_s = self.end_s = None

    def __call__(self, result):
        into = [when for when, _, after in changes(checked_steps(result, "code")) if after == self.band]
        if not into:
            raise CaseFailure(f"the run never stepped into band {self.band}, so the speed dip has no time")
        released = rises(checked_steps(result, "pfd_en"), into[0])
        if not released:
            raise CaseFailure(f"band {self.band} was never released, so the speed dip has no end")
        period = 1 / self.frequency_hz
        self.start_s = between_edges(into[0] + period, self.frequency_hz)
        self.end_s = between_edges(released[0] + (LOGIC_DIVIDER + 2) * period, self.frequency_hz)
        slowed = self.speed * self.factor
        return ((0.0, self.speed), (self.start_s, self.speed), (self.start_s + 3 * period, slowed),
                (self.end_s, slowed), (self.end_s + 4 * period, self.speed))


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    run: str
    check: object  # check(result) -> what failed
    note: object = None  # note(result) -> a comment line


@dataclasses.dataclass(frozen=True)
class Setting:
    fit: dict
    vdd: float
    table: tuple
    lock_count: int
    watchdog: int


def _lock_cases(setting):
    """Lock from reset at 2.0, 3.0 and 4.0 GHz. The 2.0 GHz run, on the typical bus, also gives
    the search's step spacing. The 4.0 GHz run goes on after lock with a longer lock count and two
    drift steps."""
    fit, vdd, table, lock_count = setting.fit, setting.vdd, setting.table, setting.lock_count
    runs, cases = [], []
    for frequency_hz, bus_period_s, name in ((2.0e9, TYPICAL_BUS_S, "lock_2g0"), (3.0e9, FAST_BUS_S, "lock_3g0")):
        stop_s = lock_bound_s(fit, frequency_hz, lock_count) + readback_s(frequency_hz, bus_period_s)
        timeline = Timeline(bus_period_s)
        timeline.poll(stop_s, 2 * bus_period_s if bus_period_s == TYPICAL_BUS_S else 8 * bus_period_s)
        runs.append(Run(name, frequency_hz, stop_s, timeline.bus()))
        cases.append(Case(name, name, lambda result, frequency_hz=frequency_hz, bus_period_s=bus_period_s: check_lock(
            result, table, vdd, frequency_hz, bus_period_s), _lock_note(frequency_hz, vdd)))
    cases.append(Case("step_spacing", "lock_2g0", lambda result: check_spacing(result, 2.0e9, vdd),
                      _spacing_note(2.0e9)))

    # Each drift slows the cells until the band in use would lock at DRIFT_LOCK, above the window.
    frequency_hz, bus_period_s = 4.0e9, FAST_BUS_S
    locked_s = lock_bound_s(fit, frequency_hz, lock_count)
    drift_start = locked_s + readback_s(frequency_hz, bus_period_s) + 4 * bus_period_s
    timeline = Timeline(bus_period_s)
    timeline.write(locked_s, LOCK_COUNT, DRIFT_LOCK_COUNT)

    # Status and code are read once the latest expected lock has reached the registers, as the stop
    # case reads its relock, so that a lock within the bound always has a read to show it. The poll
    # alone reads status every 16 ns and missed the 9 ns before the drift.
    for address in (STATUS, CODE_REGISTER):
        timeline.read(locked_s + readback_s(frequency_hz, bus_period_s), address)
    band = landing_code(fit, frequency_hz)
    ramp_s = 10e-9
    relock_s = (STEP_CYCLES + LOGIC_DIVIDER * (DRIFT_LOCK_COUNT + 8)) / frequency_hz
    profile, begin, speed = [(0.0, 1.0)], drift_start, 1.0
    for code in (band, band - 1):
        slower = model_deck.delay_d5(fit, code, DRIFT_LOCK * vdd) * frequency_hz
        profile += [(between_edges(begin, frequency_hz), speed),
                    (between_edges(begin + ramp_s, frequency_hz), slower)]
        begin, speed = begin + ramp_s + relock_s, slower
    stop_s = begin + readback_s(frequency_hz, bus_period_s)
    timeline.poll(stop_s, 8 * bus_period_s)
    runs.append(Run("lock_4g0", frequency_hz, stop_s, timeline.bus(), speed=tuple(profile)))

    def drift_note(result):
        limit = LOCK_WATCHDOG + max(0, DRIFT_LOCK_COUNT - lock_count)
        return (f"{unlocked_logic_cycles(result, 4.0e9):.0f} logic cycles out of lock from the first "
                f"release to the end, against the {limit} of a lock watchdog that never restarts")

    cases += [
        Case("lock_4g0", "lock_4g0", lambda result: check_lock(Cut(result, profile[1][0]), table, vdd, 4.0e9,
                                                               FAST_BUS_S), _lock_note(4.0e9, vdd)),
        Case("drift_steps", "lock_4g0", lambda result: check_drift(result, 4.0e9, FAST_BUS_S, drift_start)
             + check_outlasts_watchdog(result, 4.0e9, LOCK_WATCHDOG + max(0, DRIFT_LOCK_COUNT - lock_count)),
             drift_note),
    ]
    return runs, cases


def _spacing_note(frequency_hz):
    def note(result):
        lock_s = first_lock(result)
        spacings = step_spacings(checked_steps(result, "code"), frequency_hz,
                                 end_s=math.inf if lock_s is None else lock_s)
        return f"search steps {', '.join(f'{value:.1f}' for value in spacings)} reference cycles apart"
    return note


def _lock_note(frequency_hz, vdd):
    def note(result):
        lock_s = first_lock(result)
        if lock_s is None:
            return None
        enabled = rises(checked_steps(result, "pfd_en"))
        code = value_at(checked_steps(result, "code"), lock_s)
        return (f"lock at {frequency_hz / 1e9:.3g} GHz on band {code} with vctl at {vctl_at(result, lock_s) / vdd:.1%}"
                f" of vdd, {(lock_s - RESET_RELEASE_S) * frequency_hz:.0f} reference cycles after the reset and "
                f"{(lock_s - enabled[0]) * frequency_hz if enabled else math.nan:.0f} after the release")
    return note


def _range_cases(setting):
    """1.5 and 5.5 GHz, which the line reaches at tt, so that only the range check refuses them.
    Each bus clock lets the meter tell the reference from the nearest end of the range."""
    runs, cases = [], []
    for frequency_hz, bus_period_s, name in ((1.5e9, BELOW_BUS_S, "below_range"), (5.5e9, ABOVE_BUS_S, "above_range")):
        value = range_register(bus_period_s)
        if not range_refuses(value, bus_period_s, frequency_hz):
            raise BenchError(f"register 14 = {value:#06x} can't refuse {frequency_hz:g} Hz")
        measured = RESET_RELEASE_S + (METER_CYCLES + 4) * bus_period_s
        stop_s = (measured + (RELEASE_CYCLES + 4 * LOGIC_DIVIDER) / frequency_hz
                  + readback_s(frequency_hz, bus_period_s))
        timeline = Timeline(bus_period_s)
        timeline.write(0.0, REFERENCE_RANGE, value)
        timeline.read(0.0, REFERENCE_RANGE)
        timeline.poll(stop_s, 16 * bus_period_s)
        runs.append(Run(name, frequency_hz, stop_s, timeline.bus()))
        cases.append(Case(name, name, lambda result, value=value: check_refused(result, value)))
    return runs, cases


def _stop_cases(setting):
    """Locked at 4.0 GHz on a 1 GHz bus: the pump table and lock count written and read back,
    the reference stopped and restarted, the sticky loss cleared, and a restart written."""
    fit, table, lock_count, watchdog = setting.fit, setting.table, setting.lock_count, setting.watchdog
    frequency_hz, bus_period_s = 4.0e9, FAST_BUS_S
    new_table = tuple((entry + 5) % 16 for entry in table)
    new_lock_count = lock_count + 1
    times = {"write": lock_bound_s(fit, frequency_hz, lock_count)}

    timeline = Timeline(bus_period_s)
    registers = range(PUMP_FIRST, PUMP_LAST + 1)
    for address in (*registers, LOCK_COUNT, WATCHDOG_COUNT, CONTROL):
        timeline.read(0.0, address)
    for address in registers:
        timeline.write(times["write"], address, pump_register(new_table, address))
    timeline.write(times["write"], LOCK_COUNT, new_lock_count)
    for address in (*registers, LOCK_COUNT):
        last = timeline.read(times["write"], address)

    start_s = last + readback_s(frequency_hz, bus_period_s)
    stop = (start_s, start_s + (watchdog + 16) * bus_period_s)
    times["stop"] = start_s
    for back in (4, 2):
        timeline.read(stop[1] - back * bus_period_s, STATUS)
    times["relocked"] = (lock_bound_s(fit, frequency_hz, new_lock_count, start_s=stop[1])
                         + readback_s(frequency_hz, bus_period_s))
    times["relocked"] = timeline.read(times["relocked"], STATUS)
    times["clear"] = timeline.write(times["relocked"], STATUS, LOSS_CLEAR)
    times["cleared"] = timeline.read(times["clear"] + 2 * bus_period_s, STATUS)  # the sticky bit lives on clk_bus
    times["restart"] = timeline.write(times["cleared"], CONTROL, ENABLE | RESTART)
    stop_s = times["restart"] + readback_s(frequency_hz, bus_period_s)
    times["control"] = timeline.read(stop_s - 8 * bus_period_s, CONTROL)
    timeline.poll(stop_s, 6 * bus_period_s, (STATUS,))
    run = Run("stop_4g0", frequency_hz, stop_s, timeline.bus(), stops=(stop,))

    return [run], [
        Case("reference_stop", run.name, lambda result: check_stop(
            Cut(result, times["clear"]), stop, frequency_hz, bus_period_s, watchdog)),
        Case("registers", run.name, lambda result: check_registers(
            result, table, lock_count, watchdog, new_table, new_lock_count, times, bus_period_s)),
    ]


def _bus_cases(setting):
    """A 100 MHz bus from the reference's own source at 3.2 GHz, and a 1.25 GHz bus at 2.0 GHz
    with the longer watchdog count written first. The second also carries a lock count of 100."""
    fit, lock_count = setting.fit, setting.lock_count
    frequency_hz, divider = 3.2e9, 32
    bus_period_s = divider / frequency_hz
    stop_s = lock_bound_s(fit, frequency_hz, lock_count)
    timeline = Timeline(bus_period_s)
    timeline.poll(stop_s, 2 * bus_period_s, (STATUS,))
    coherent = Run("coherent_bus", frequency_hz, stop_s, timeline.bus(coherent_divider=divider),
                   stop_when_locked=True)

    frequency_hz, long_count = 2.0e9, 100
    stop_s = lock_bound_s(fit, frequency_hz, long_count)
    timeline = Timeline(FASTEST_BUS_S)
    timeline.write(0.0, WATCHDOG_COUNT, FASTEST_WATCHDOG)
    timeline.write(0.0, LOCK_COUNT, long_count)
    timeline.poll(stop_s, 10 * FASTEST_BUS_S, (STATUS, WATCHDOG_COUNT, LOCK_COUNT))
    fast = Run("fast_bus", frequency_hz, stop_s, timeline.bus(), stop_when_locked=True)

    return [coherent, fast], [
        Case("coherent_bus", coherent.name, check_never_lost, _lock_note(3.2e9, setting.vdd)),
        Case("fast_bus", fast.name, lambda result: check_never_lost(result, {WATCHDOG_COUNT: FASTEST_WATCHDOG})),
        Case("lock_count_100", fast.name, lambda result: check_written(result, {LOCK_COUNT: long_count})
             + check_lock_count(result, 2.0e9, long_count)
             + check_no_restart(result, first_lock(result) or result.simulated_s), _lock_note(2.0e9, setting.vdd)),
    ]


def _top_band_cases(setting):
    """2.0 GHz from 0 V with the cells at the fast corner's speed, landing on the band that the
    fitted line reaches first at that speed (code 14 or 15), and with band 15's lock point set just
    inside the window, landing on code 15. The first run's lock is also held to the plan's budget
    with no step to spare, which the long bands' descents at their small table settings overran,
    and its icp to the search setting until lock."""
    fit, vdd = setting.fit, setting.vdd
    edge_speed = model_deck.delay_d5(fit, 15, CODE15_LOCK * vdd) / 0.5e-9
    runs, cases = [], []
    for speed, name in ((FAST_SPEED, "fast_cells"), (edge_speed, "code15_edge")):
        stop_s = lock_bound_s(fit, 2.0e9, setting.lock_count, speed) + STEP_CYCLES * 0.5e-9
        timeline = Timeline(TYPICAL_BUS_S)
        timeline.poll(stop_s, 4 * TYPICAL_BUS_S, (CODE_REGISTER,))
        runs.append(Run(name, 2.0e9, stop_s, timeline.bus(), speed=speed, stop_when_locked=True))
        band = 15 if name == "code15_edge" else landing_code(fit, 2.0e9, speed)
        cases.append(Case(name, name, lambda result, band=band: check_landing(result, setting.table, vdd, band),
                          _speed_note(speed, 2.0e9, vdd)))

    band = landing_code(fit, 2.0e9, FAST_SPEED)
    cases += [
        Case("search_budget", "fast_cells", lambda result: check_search_budget(result, 2.0e9, band, setting.lock_count),
             _budget_note(2.0e9, band, setting.lock_count)),
        Case("search_gear", "fast_cells", lambda result: check_search_gear(result, setting.table, vdd)),
    ]
    return runs, cases


def _budget_note(frequency_hz, band, lock_count):
    def note(result):
        lock_s = first_lock(result)
        spacings = step_spacings(checked_steps(result, "code"), frequency_hz,
                                 end_s=math.inf if lock_s is None else lock_s)
        taken = "no lock" if lock_s is None else f"lock {(lock_s - RESET_RELEASE_S) * frequency_hz:.0f}"
        return (f"search steps {', '.join(f'{value:.0f}' for value in spacings)} reference cycles apart, {taken} "
                f"against a budget of {lock_budget_cycles(band, lock_count)} for band {band}")
    return note


def _speed_note(speed, frequency_hz, vdd):
    lock_note = _lock_note(frequency_hz, vdd)

    def note(result):
        found = lock_note(result)
        return f"cells at {speed:.3f} times the fit's speed" + (f", {found}" if found else "")
    return note


def _manual_cases(setting):
    """Manual code at 4.0 GHz on the band the search would find, then the cells slowing steadily
    until the line is long even with vctl at the supply."""
    fit, vdd = setting.fit, setting.vdd
    frequency_hz = 4.0e9
    manual_code = landing_code(fit, frequency_hz)
    timeline = Timeline(FAST_BUS_S)
    timeline.write(0.0, MANUAL_CODE, manual_code)
    written = timeline.write(0.0, CONTROL, ENABLE | MANUAL | RESTART)
    ramp_start = between_edges(lock_bound_s(fit, frequency_hz, setting.lock_count, start_s=written), frequency_hz)
    ramp_end = ramp_start + 40e-9
    slowest = 0.95 * model_deck.delay_d5(fit, manual_code, vdd) * frequency_hz
    stop_s = (ramp_end + 2 * RAIL_CYCLES * LOGIC_DIVIDER / frequency_hz
              + readback_s(frequency_hz, FAST_BUS_S))
    timeline.poll(stop_s, 8 * FAST_BUS_S, (STATUS,))
    run = Run("manual_slow", frequency_hz, stop_s, timeline.bus(),
              speed=((0.0, 1.0), (ramp_start, 1.0), (ramp_end, slowest)))
    return [run], [Case("manual_slow", run.name, lambda result: check_manual_loss(result, manual_code, vdd,
                                                                                  ramp_start))]


def _range_relock_cases(setting):
    """Range check written once locked at 4.0 GHz, then the reference stopped for two meter windows
    and restarted: the sequencer waits for a fresh count and locks again."""
    fit, lock_count = setting.fit, setting.lock_count
    frequency_hz, bus_period_s = 4.0e9, RELOCK_BUS_S
    value = range_register(bus_period_s)
    timeline = Timeline(bus_period_s)
    timeline.write(0.0, WATCHDOG_COUNT, RELOCK_WATCHDOG)
    written = timeline.write(lock_bound_s(fit, frequency_hz, lock_count), REFERENCE_RANGE, value)
    start_s = written + round_trip_s(frequency_hz, bus_period_s)
    stop = (start_s, start_s + RELOCK_STOP_CYCLES * bus_period_s)
    measured = stop[1] + round_trip_s(frequency_hz, bus_period_s) + (METER_CYCLES + 4) * bus_period_s
    stop_s = lock_bound_s(fit, frequency_hz, lock_count, start_s=measured) + readback_s(frequency_hz, bus_period_s)
    timeline.poll(stop_s, 16 * bus_period_s, (STATUS, REFERENCE_RANGE))
    run = Run("range_relock", frequency_hz, stop_s, timeline.bus(), stops=(stop,))
    return [run], [Case("range_relock", run.name, lambda result: check_relock(
        result, stop, value, frequency_hz, bus_period_s, RELOCK_WATCHDOG))]


def _dropout_cases(setting):
    """100 ns without a reference while locked at 3.2 GHz, shorter than the watchdog's count on a
    100 MHz bus."""
    fit, lock_count = setting.fit, setting.lock_count
    frequency_hz = 3.2e9
    start_s = lock_bound_s(fit, frequency_hz, lock_count)
    stop = (start_s, start_s + 100e-9)
    stop_s = lock_bound_s(fit, frequency_hz, lock_count, start_s=stop[1])
    timeline = Timeline(TYPICAL_BUS_S)
    timeline.poll(stop_s, 2 * TYPICAL_BUS_S, (STATUS,))
    run = Run("dropout", frequency_hz, stop_s, timeline.bus(), stops=(stop,))
    return [run], [Case("dropout", run.name, lambda result: check_dropout(result, stop, lock_count, frequency_hz)
                        + check_never_lost(result))]


def _search_cases(setting):
    """Steps up at 4.0 GHz with the cells at the slow corner's speed, whose preset reads hi. The
    second run slows the cells further around the release into band 1, so that vctl is still above
    the window at the comparator's first decision after it. Its pump table is halved first, and
    lock must take the written entry."""
    fit, vdd, table, lock_count = setting.fit, setting.vdd, setting.table, setting.lock_count
    frequency_hz = 4.0e9
    stop_s = lock_bound_s(fit, frequency_hz, lock_count, SLOW_SPEED) + STEP_CYCLES / frequency_hz
    slow = Run("slow_cells", frequency_hz, stop_s, Timeline(TYPICAL_BUS_S).bus(), speed=SLOW_SPEED,
               stop_when_locked=True)

    halved = tuple(entry // 2 for entry in table)
    timeline = Timeline(FAST_BUS_S)
    for address in range(PUMP_FIRST, PUMP_LAST + 1):
        timeline.write(0.0, address, pump_register(halved, address))
    stop_s += STEP_CYCLES / frequency_hz
    band = 1
    factor = model_deck.delay_d5(fit, band, vdd) / SLOW_SPEED * frequency_hz / DIP_DELAY
    dip = SpeedDip(band, SLOW_SPEED, factor, frequency_hz)
    weak = Run("slow_descent", frequency_hz, stop_s, timeline.bus(), speed=SLOW_SPEED, stop_when_locked=True,
               follows="slow_cells", speed_after=dip)

    def check_weak(result):
        into = [when for when, _, after in changes(checked_steps(result, "code")) if after == band]
        if not into or into[0] >= dip.start_s:
            raise CaseFailure(f"the step into band {band} did not come before the speed dip at {ns(dip.start_s)}")
        lock_s = first_lock(result)
        failures = check_no_step_back(result, vdd) + check_high_ignored(result, frequency_hz)
        return failures + (_lock_state(result, halved, vdd, lock_s)[1] if lock_s is not None else [])

    speed_note = _speed_note(SLOW_SPEED, frequency_hz, vdd)

    def dip_note(result):
        return (f"{speed_note(result)}, and {factor:.3f} times that from {ns(dip.start_s)} to {ns(dip.end_s)}, "
                f"where band {band} is {DIP_DELAY:.0%} of the period at the supply")

    return [slow, weak], [
        Case("slow_cells", slow.name, lambda result: check_no_step_back(result, vdd), speed_note),
        Case("slow_descent", weak.name, check_weak, dip_note),
    ]


def _code8_cases(setting):
    """A reference that code 7 falls short of, run at the fit's speed and again with the cells sped
    up just after the step into code 8, so that code 8 is then faster than code 7 was. The second
    search holds code 8 for one step and lands on code 9."""
    fit, vdd, table, lock_count = setting.fit, setting.vdd, setting.table, setting.lock_count
    reach = {code: model_deck.delay_d5(fit, code, WINDOW[0] * vdd) for code in (7, 8, 9)}
    frequency_hz = 1 / (CODE8_MARGIN * reach[7])
    factor = CODE8_MARGIN * reach[8] / reach[7]
    band = landing_code(fit, frequency_hz, factor)
    if band != 9 or reach[9] / factor < CODE8_MARGIN / frequency_hz:
        raise BenchError(f"with code 8 sped up {factor:.3f} times, band 9 can't reach {frequency_hz:g} Hz "
                         f"with margin")

    runs, step = [], SpeedStep(8, factor, frequency_hz)
    for name, speed, follows in (("code8_reach", 1.0, ""), ("code8_faster", factor, "code8_reach")):
        stop_s = lock_bound_s(fit, frequency_hz, lock_count, speed) + STEP_CYCLES / frequency_hz
        timeline = Timeline(TYPICAL_BUS_S)
        timeline.poll(stop_s, 4 * TYPICAL_BUS_S, (CODE_REGISTER,))
        runs.append(Run(name, frequency_hz, stop_s, timeline.bus(), stop_when_locked=True, follows=follows,
                        speed_after=step if follows else None))

    lock_note = _lock_note(frequency_hz, vdd)

    def note(result):
        found = lock_note(result)
        return (f"code 8 at {reach[8] / factor * 1e12:.1f} ps against code 7 at {reach[7] * 1e12:.1f} ps at the "
                f"window's lower edge, the cells sped up {factor:.3f} times from {ns(step.start_s)}"
                + (f", {found}" if found else ""))

    return runs, [
        Case("code8_reach", "code8_reach", lambda result: check_landing(
            result, table, vdd, landing_code(fit, frequency_hz)), lock_note),
        Case("code8_faster", "code8_faster", lambda result: check_faster_band(
            result, table, vdd, frequency_hz, step, band), note),
    ]


BUILDERS = (_lock_cases, _range_cases, _stop_cases, _bus_cases, _top_band_cases, _manual_cases,
            _range_relock_cases, _dropout_cases, _search_cases, _code8_cases)


def plan(fit, vdd, builders=BUILDERS):
    """Every run and case, from the fit and the RTL package's reset values."""
    from titratedtaps.model_run import pump_table

    lock_count, watchdog = reset_counts()
    table = pump_table()
    setting = Setting(fit, vdd, table, lock_count, watchdog)
    runs, cases = [], []
    for builder in builders:
        more_runs, more_cases = builder(setting)
        runs += more_runs
        cases += more_cases
    return runs, cases


def judge(case, results):
    """What failed in one case, and its note."""
    result = results.get(case.run)
    if isinstance(result, Exception):
        return [f"run {case.run} failed: {result}"], None
    try:
        checked_result(result)
        failures = list(case.check(result))
        note = case.note(result) if case.note else None
    except CaseFailure as error:
        return [str(error)], None
    return failures, note


# BENCH

def run_one(fit, folder, run):
    from titratedtaps.model_run import Reference, simulate
    folder.mkdir(parents=True, exist_ok=True)
    return simulate(fit, folder, run.name, Reference(run.frequency_hz, stops=run.stops), run.stop_s, run.bus,
                    speed=run.speed, stop_when_locked=run.stop_when_locked)


def run_all(fit, folder, runs, workers=None):
    """Results by run name; a run that raised keeps its error in place of a result. A run that
    follows another starts when that one has finished, with its speed made from that result."""
    results = {}
    followers = [run for run in runs if run.follows]
    for run in followers:
        if run.follows not in {other.name for other in runs if not other.follows}:
            results[run.name] = BenchError(f"{run.name} follows {run.follows!r}, which is not a first run")

    # Leaders first, then the longest, since CPU follows simulated time.
    leaders = {run.follows for run in followers}
    ordered = sorted((run for run in runs if not run.follows), key=lambda run: (run.name not in leaders, -run.stop_s))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers or WORKERS)) as pool:
        pending = {pool.submit(run_one, fit, Path(folder) / run.name, run): run for run in ordered}
        while pending:
            done, _ = concurrent.futures.wait(pending, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                run = pending.pop(future)
                try:
                    results[run.name] = future.result()
                except (BenchError, OSError, ValueError) as error:
                    results[run.name] = error
                for follower in (other for other in followers if other.follows == run.name):
                    try:
                        if isinstance(results[run.name], Exception):
                            raise BenchError(f"{run.name}, which sets its speed, failed")
                        started = dataclasses.replace(follower, speed=follower.speed_after(results[run.name]))
                    except (BenchError, CaseFailure) as error:
                        results[follower.name] = error
                        continue
                    pending[pool.submit(run_one, fit, Path(folder) / follower.name, started)] = follower
    return results


def pool_size(environment=None):
    """Model runs at once: WORKERS, or the count in TITRATEDTAPS_WORKERS."""
    text = (os.environ if environment is None else environment).get(WORKERS_VARIABLE)
    if text is None:
        return WORKERS
    if not text.strip().isdigit() or int(text) < 1:
        raise BenchError(f"{WORKERS_VARIABLE} = {text!r} is not a positive whole number")
    return int(text)


def logic_cases(conditions, workers=None):
    """Fit the model at the corner, run every case around dll_control and return how many failed."""
    from titratedtaps.fit import fit_corner

    workers = workers or pool_size()
    folder = Path(conditions.folder) / "logic_cases"
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    fit = fit_corner(conditions, folder / "fit", workers=workers)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"* fit at {conditions.corner}: {spent:.0f} s of CPU in its ngspice runs", flush=True)

    runs, cases = plan(fit, conditions.vdd)
    results = run_all(fit, folder, runs, workers)

    total = 0.0
    for run in runs:
        result = results[run.name]
        users = ", ".join(case.name for case in cases if case.run == run.name)
        if isinstance(result, Exception):
            print(f"* run {run.name} at {run.frequency_hz / 1e9:.4g} GHz failed, for {users}")
            continue
        total += result.cpu_s
        print(f"* run {run.name} at {run.frequency_hz / 1e9:.4g} GHz: {result.simulated_s * 1e9:.0f} ns, "
              f"{result.cpu_s:.1f} s of CPU, for {users}")
    print(f"* model runs: {total:.0f} s of CPU", flush=True)

    failed = 0
    for case in cases:
        failures, note = judge(case, results)
        if note:
            print(f"* {case.name}: {note}")
        if failures:
            failed += 1
            print(f"* case {case.name}: FAILED: {'; '.join(failures)}", flush=True)
        else:
            print(f"* case {case.name}: passed", flush=True)
    return failed
