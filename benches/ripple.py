#!/usr/bin/env python3
"""Closed transistor loop at 4 GHz, started in lock, with sine ripple on the supply of the IP."""

import math
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from titratedtaps.bench import BenchError, Conditions, print_figure, run_ngspice  # noqa: E402
from titratedtaps.model_run import pump_table  # noqa: E402
from titratedtaps.waveform import (  # noqa: E402
    WaveformError, crossings, phase_error, read_wrdata)

REFERENCE_HZ = loop.REFERENCE_HZ
PERIOD_S = loop.PERIOD_S
RIPPLE_VOLTS = 20e-3  # peak, so 40 mV peak to peak
RIPPLE_DIVIDER = 8  # ripple at f_ref/8
RIPPLE_PERIODS = 5
RIPPLE_CYCLES = RIPPLE_DIVIDER * RIPPLE_PERIODS
RIPPLE_TOLERANCE = 0.02  # of the amplitude, read back from the supply node
SETTLE_CYCLES = 4  # from the first reference cycle after the release of vctl
HOLD_S = 2.5e-9
ENABLE_S = 1.0e-9
JUDGED_CYCLES = loop.JUDGED_CYCLES
SETTLED_S = loop.SETTLED_S
TAIL_S = 1.1 * PERIOD_S  # after the ripple cycles, so that every tap has all its edges in the record
TIMEOUT_S = 3000
PHASES = loop.PHASES
SAMPLES = loop.SAMPLES

# LOCK POINTS
# The loop bench's high run at each corner, which ended in lock at these fractions of vdd
# (control_pct of its runs on this cell). The line starts there, so the loop needs only a few cycles
# to settle before the clean window.
#
# The pump and the line bias start at their operating point (loop.settled_start), but the line
# still rings for about 3 ns after the uic start, from 33 ps short to 15 ps long at tt with vctl
# held. vctl therefore stays held for 10 cycles, and the judged cycles start 4 cycles later.
# Released at 1.5 ns, the loop was pushed to 71.5% of vdd and the judged cycles still held 6.4 ps of
# the ring at tt. pfd_en rises while vctl is held, because the first cycle after pfd_en moved vctl
# down by 0.7% of vdd at tt and 1.3% at ss, which the loop then took about 10 cycles to take back.
# The operating point of the pump and the line bias is fragile: at ff with icp 4 it failed at
# 0.659 and 0.660 of vdd (singular at the bias's low tap, then every gmin and source stepping) and
# solved at 0.6585 and 0.6595. A failed start moves the preset by these fractions of vdd in turn,
# as the agree bench's step runs do, under 0.3 ps of the line.
START_NUDGES = (0.0, 5e-4, -5e-4, 1e-3, -1e-3)
LOCK_POINTS = {
    "tt": {"code": 9, "fraction": 0.704},
    "ss": {"code": 3, "fraction": 0.592},
    "ff": {"code": 11, "fraction": 0.659},
}


def case(corner, table=None):
    """The run at one corner: the loop bench's high code, vctl at its lock point and the timeline."""
    point = LOCK_POINTS.get(corner)
    if point is None:
        raise BenchError(f"ripple: no lock point for corner {corner!r} (known: {', '.join(LOCK_POINTS)})")
    high = loop.PRESETS[REFERENCE_HZ].get(corner, {}).get("high")
    if high is None or high["code"] != point["code"]:
        raise BenchError(f"ripple: the lock point at {corner} holds code {point['code']}, and the loop bench's "
                         f"high run does not")
    table = pump_table() if table is None else table
    if len(table) != 16:
        raise BenchError(f"ripple: the pump table holds {len(table)} entries, not 16")

    first_cycle = math.ceil(max(HOLD_S, ENABLE_S) / PERIOD_S)
    ripple_start = (first_cycle + SETTLE_CYCLES + JUDGED_CYCLES) * PERIOD_S
    stop = ripple_start + RIPPLE_CYCLES * PERIOD_S + TAIL_S
    return {"name": "ripple", "code": point["code"], "icp": int(table[point["code"]]), "vctl": point["fraction"],
            "period_s": PERIOD_S, "hold_s": HOLD_S, "enable_s": ENABLE_S, "ripple_start_s": ripple_start, "stop_s": stop,
            "cycles": stop / PERIOD_S}


def deck(conditions, case):
    """The loop bench's deck with the ripple on its supply and the reference source saved."""
    vdd = conditions.vdd
    lines = loop.deck(conditions, case, []).split("\n")

    # The loop deck is edited line by line, and each edit must land exactly once.
    supply = f"Vsupply vdd 0 {vdd:g}"
    rippled = (f"Vsupply vdd 0 sin({vdd:g} {RIPPLE_VOLTS:g} {REFERENCE_HZ / RIPPLE_DIVIDER:g} "
               f"{case['ripple_start_s']:g} 0 0)")
    found = [index for index, line in enumerate(lines) if line == supply]
    saved = [index for index, line in enumerate(lines)
             if line.startswith((".save ", "wrdata ")) and line.endswith(" i(vsupply)")]
    if len(found) != 1 or len(saved) != 2:
        raise BenchError(f"ripple: the loop deck holds {len(found)} supply lines and {len(saved)} output lists, "
                         f"not 1 and 2")
    lines[found[0]] = rippled
    for index in saved:
        lines[index] = lines[index].removesuffix(" i(vsupply)") + " v(source) v(vdd) i(vsupply)"
    lines[0] = f"titratedtaps ripple {conditions.corner}"
    return "\n".join(lines)


# MEASUREMENT

def tie(time, source, last, level, period, start, count, before=False):
    """Offsets of count rising edges of last from the nearest rising edges of source.

    The edges are the first count after start, or with before set the last count up to start.
    They must follow each other a period apart, so a missing or extra edge fails. Returns
    their times and offsets, positive for a late edge.
    """
    rises = crossings(time, last, level, "rise")
    edges, offsets = phase_error(time, source, last, level, period)
    if before:
        chosen = np.flatnonzero(rises <= start)[-count:]
    else:
        chosen = np.flatnonzero(rises > start)[:count]
    if len(chosen) < count:
        side = "up to" if before else "after"
        raise WaveformError(f"{len(chosen)} last-tap edges {side} {start:g} s, fewer than {count}")
    rises = rises[chosen]
    gaps = np.diff(rises)
    worst = int(np.argmax(np.abs(gaps - period))) if gaps.size else 0
    if gaps.size and abs(gaps[worst] - period) > period / 2:
        raise WaveformError(f"last-tap edges {gaps[worst] * 1e12:.1f} ps apart at {rises[worst + 1]:g} s, "
                            f"not a period")
    paired = np.isin(edges, rises)
    if np.count_nonzero(paired) != count:
        raise WaveformError(f"{count - np.count_nonzero(paired)} last-tap edges have no source edge within "
                            f"half a period")
    return edges[paired], offsets[paired]


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise WaveformError(f"a peak-to-peak needs two or more finite values, not {values.size}")
    return float(values.max() - values.min())


def judge(waves, level, period, vdd, end, cycles):
    """The loop bench's lock judgement over the cycles whose sampler reads fall by end."""
    lock, _, edges, errors, _ = loop.judged_lock(waves, level, period, vdd, end, cycles)
    return lock, edges, errors


def measure(conditions, case, folder):
    waves = read_wrdata(folder / f"{case['name']}.txt")
    time, vdd, level = waves["time"], conditions.vdd, conditions.vdd / 2
    period, start, stop = case["period_s"], case["ripple_start_s"], case["stop_s"]
    if time[-1] < stop - loop.STEP_S:
        raise WaveformError(f"the record ends at {time[-1]:g} s, before the planned {stop:g} s")

    # SUPPLY
    # The amplitude is read back so that a lost edit of the supply line can't pass as a clean run.
    before = time <= start
    during = (time > start + period) & (time <= start + RIPPLE_CYCLES * period)
    clean_swing = peak_to_peak(waves["vdd"][before]) / 2
    amplitude = peak_to_peak(waves["vdd"][during]) / 2
    if abs(amplitude - RIPPLE_VOLTS) > RIPPLE_TOLERANCE * RIPPLE_VOLTS or clean_swing > 1e-6:
        raise WaveformError(f"the supply swings {clean_swing * 1e3:.3f} mV before and {amplitude * 1e3:.2f} mV "
                            f"during the ripple, not 0 and {RIPPLE_VOLTS * 1e3:g} mV")

    # CLEAN WINDOW
    lock, edges, errors = judge(waves, level, period, vdd, start, JUDGED_CYCLES)
    if not lock.locked:
        raise WaveformError(f"not settled before the ripple: spread {lock.spread * 1e12:.2f} ps, spacing_ok "
                            f"{lock.spacing_ok}, pattern_ok {lock.pattern_ok}, control_ok {lock.control_ok}")
    released = (edges > max(case["hold_s"], case["enable_s"])) & (edges <= start)
    away = np.flatnonzero(np.abs(errors[released] - lock.error) > SETTLED_S)
    settled = away[-1] + 1 if away.size else 0
    settled_cycle = edges[released][settled] / period if settled < np.count_nonzero(released) else math.inf

    # RIPPLE WINDOW
    # The count must hold through the ripple, or the offsets below pair the wrong edges.
    held, _, _ = judge(waves, level, period, vdd, time[-1], RIPPLE_CYCLES)
    if not (held.spacing_ok and held.pattern_ok and held.control_ok):
        raise WaveformError(f"the loop lost its count under the ripple: spacing_ok {held.spacing_ok}, "
                            f"pattern_ok {held.pattern_ok}, control_ok {held.control_ok}")

    # JITTER
    _, clean = tie(time, waves["source"], waves["ph5"], level, period, start, JUDGED_CYCLES, before=True)
    ripple_edges, rippled = tie(time, waves["source"], waves["ph5"], level, period, start, RIPPLE_CYCLES)
    taps = [peak_to_peak(tie(time, waves["source"], waves[name], level, period, start, RIPPLE_CYCLES)[1])
            for name in PHASES]
    ripple_errors = errors[np.isin(edges, ripple_edges)]
    if len(ripple_errors) != RIPPLE_CYCLES:
        raise WaveformError(f"{len(ripple_errors)} of the {RIPPLE_CYCLES} last-tap edges under the ripple pair "
                            f"with a ph0 edge")
    return {
        "pp_jitter_ps": peak_to_peak(rippled) * 1e12,
        "clean_pp_jitter_ps": peak_to_peak(clean) * 1e12,
        "pp_error_ps": peak_to_peak(ripple_errors) * 1e12,
        "clean_spread_ps": lock.spread * 1e12,
        "phase_error_ps": lock.error * 1e12,
        "insertion_ps": float(np.mean(clean)) * 1e12,
        "ripple_mv": amplitude * 1e3,
        "control_pct": 100 * float(np.interp(start, time, waves["vctl"])) / vdd,
        "settled_cycle": settled_cycle,
        "tap_pp_ps": [value * 1e12 for value in taps],
        "last_period_pp_ps": peak_to_peak(rippled[-RIPPLE_DIVIDER:]) * 1e12,
    }


def settled_state(conditions, run, nudges=START_NUDGES):
    """The pump and line bias's operating point at the preset, or at the first nudged preset that
    solves; returns it with the run at that preset."""
    state, solved = loop.nudged_start(conditions, run, conditions.folder, f"{run['name']}_start", nudges)
    if solved["vctl"] != run["vctl"]:
        print(f"* the operating point failed at {run['vctl']:.4f} vdd and solved at {solved['vctl']:.4f} vdd, "
              f"where vctl is held", flush=True)
    return state, solved


def main():
    try:
        conditions = Conditions.from_environment()
        run = case(conditions.corner)
    except BenchError as error:
        raise SystemExit(str(error)) from None

    print(f"* code {run['code']}, icp {run['icp']} from the pump table, vctl held at {run['vctl']:.3f} vdd until "
          f"{HOLD_S * 1e9:g} ns, pfd_en at {ENABLE_S * 1e9:g} ns, {SETTLE_CYCLES} cycles to settle and "
          f"{JUDGED_CYCLES} judged, then {RIPPLE_VOLTS * 1e3:g} mV peak at {REFERENCE_HZ / RIPPLE_DIVIDER / 1e6:g} MHz "
          f"from {run['ripple_start_s'] * 1e9:g} ns for {RIPPLE_CYCLES} cycles", flush=True)
    started, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        state, run = settled_state(conditions, run)
        text = loop.settled_start(deck(conditions, run), state, conditions, run)
        run_ngspice(text, conditions.folder, run["name"], timeout_s=TIMEOUT_S)
        spent = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (spent.ru_utime - used.ru_utime) + (spent.ru_stime - used.ru_stime)
        print(f"* {cpu:.0f} s of CPU ({cpu / 60:.1f} core-minutes), {cpu / (run['stop_s'] * 1e9):.1f} s a simulated "
              f"ns, {time.monotonic() - started:.0f} s of wall time", flush=True)
        result = measure(conditions, run, conditions.folder)
    except (BenchError, WaveformError) as error:
        raise SystemExit(f"ripple at {conditions.corner}: {error}") from None

    settled = result["settled_cycle"]
    settled = f"from cycle {settled:.0f}" if math.isfinite(settled) else "at no cycle"
    print(f"* error within {SETTLED_S * 1e12:g} ps of its judged mean {settled}; vctl at {result['control_pct']:.1f}% "
          f"when the ripple starts; supply ripple read back as {result['ripple_mv']:.2f} mV peak")
    print(f"* last tap {result['insertion_ps']:.1f} ps after the source edges; ph0 to ph5 peak to peak against "
          f"the source under ripple: " + ", ".join(f"{value:.2f}" for value in result["tap_pp_ps"]) + " ps; last tap "
          f"{result['last_period_pp_ps']:.2f} ps over the last ripple period alone")
    for name in ["pp_jitter_ps", "clean_pp_jitter_ps", "pp_error_ps", "clean_spread_ps", "phase_error_ps"]:
        print_figure(name, result[name])


if __name__ == "__main__":
    main()
