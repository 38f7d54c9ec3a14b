#!/usr/bin/env python3
"""Whole line with threshold mismatch over fixed seeds: vctl placed at one period, tap spacing and duty."""

import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from titratedtaps.bench import BenchError, Conditions, print_figure, run_ngspice  # noqa: E402
from titratedtaps.model_run import pump_table  # noqa: E402
from titratedtaps.mismatch import (  # noqa: E402
    CHECK_CURRENT_A, CHECK_DEVICES, SIGMA_V, MismatchError, duty_distance, final_state, initial_conditions, mismatched,
    rising_edges, spacing_errors, threshold_deck, threshold_shifts, worst)
from titratedtaps.waveform import WaveformError, duty_cycle, phase_error, read_wrdata  # noqa: E402

REFERENCE_HZ = 4.0e9
PERIOD_S = 1 / REFERENCE_HZ
SEEDS = tuple(range(1, 21))
PRESET = "low"  # the loop bench's run whose code the search lands on, near 30% of vdd
PHASES = ["ph0", "ph1", "ph2", "ph3", "ph4", "ph5"]
SAMPLES = ["q1", "q2", "q3", "q4", "q5"]

# STIMULUS
EDGE_S = 15e-12
SOURCE_OHMS = 50.0
PAD_FARADS = 2e-15
CONTROL_OHMS = 1e3  # vctl source, into the loop capacitor
LOGIC_LOAD_FARADS = 0.5e-15
STEP_S = 1e-12
TIMEOUT_S = 3600

# PLACING THE LOCK POINT
# The loop at tt holds ph5 within 1.6 ps of one period (static phase error budget). A seed runs at
# the lock point without mismatch, then once more at one secant step of the delay gain without
# mismatch, and is placed only where a run lands inside that and has stopped moving.
TOLERANCE_S = 1.6e-12
SPREAD_S = 0.5e-12  # largest change of ph5 - ph0 - T over the measured cycles
RUNS_A_SEED = 2
WINDOW = (0.25, 0.75)
STAIR = (0.55, 0.40, 0.25)  # fractions of vdd, where the line's delay is near linear in vctl
STAIR_SETTLE_CYCLES = 10
STAIR_STEP_CYCLES = 6  # after each step of vctl, the last cycle measured
COLD_SETTLE_CYCLES = 10  # from uic
WARM_SETTLE_CYCLES = 3  # from the settled line without mismatch
MEASURED_CYCLES = 2
CHECK_TOLERANCE_V = 0.2e-3
WORKERS = 2
STATE = "nominal_state.ic"
DRIVEN = ("vctl", "vctl_drive")  # set by each run, not by the saved state

PARENTS = [ROOT / "circuits" / "delay_line.sp", ROOT / "circuits" / "dll_analog.sp"]
OUTPUTS = [f"v({name})" for name in PHASES] + ["v(vctl)"]


# THRESHOLD CHECK

def check_threshold(conditions):
    """delvtrand must move each kit device's gate voltage at a fixed current by exactly its value."""
    offset = SIGMA_V
    log = run_ngspice(threshold_deck(conditions.header_path, offset), conditions.folder, "delvtrand_check", 120)
    shifts = threshold_shifts(log)
    for (model, fins, _), shift in zip(CHECK_DEVICES, shifts):
        print(f"* delvtrand {offset * 1e3:g} mV moves the gate of {model}, {fins} fin(s), by {shift * 1e3:+.3f} mV "
              f"at {CHECK_CURRENT_A * 1e6:g} uA a fin")
        if abs(abs(shift) - offset) > CHECK_TOLERANCE_V:
            raise BenchError(f"delvtrand of {offset * 1e3:g} mV moved the {model} threshold by {shift * 1e3:.3f} mV")
    return shifts


# DECKS

@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    seed: int  # 0: no mismatch
    code: int
    icp: int
    levels: tuple  # vctl as fractions of vdd, each held for its cycles
    cycles: tuple
    state: str = ""  # .ic file of a settled line to start from, else uic
    keep_state: bool = False


def netlist(conditions, seed, folder):
    text = conditions.netlist + "\n" + "\n".join(path.read_text() for path in PARENTS)
    result = mismatched(text, "dll_analog", seed, SIGMA_V if seed else 0.0)
    path = folder / f"netlist_seed{seed}.sp"
    path.write_text(result.text)
    return path, result


def control_points(run, vdd):
    points, start = [], 0.0
    for index, (level, cycles) in enumerate(zip(run.levels, run.cycles)):
        value = level * vdd
        if index:
            points += [(start, points[-1][1]), (start + EDGE_S, value)]
        else:
            points.append((0.0, value))
        start += cycles * PERIOD_S
    return points


def deck(conditions, run, netlist_path, top):
    vdd = conditions.vdd
    half = PERIOD_S / 2
    inputs = []
    for bit, level in enumerate(loop.bits(run.code)):
        inputs += loop.logic_input(f"c{bit}", level, [], vdd)
    for bit, level in enumerate(loop.bits(run.icp)):
        inputs += loop.logic_input(f"icp{bit}", level, [], vdd)
    inputs += loop.logic_input("preset", 0, [], vdd)
    inputs += loop.logic_input("pfd_en", 0, [], vdd)
    points = control_points(run, vdd)
    control = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    stop = sum(run.cycles) * PERIOD_S
    return "\n".join([
        f"titratedtaps mismatch {run.name}, seed {run.seed} at {conditions.corner}",
        f'.include "{conditions.header_path}"',
        f'.include "{netlist_path}"',
        *([f'.include "{run.state}"'] if run.state else []),
        ".option method=trap klu rshunt=1e12 itl1=1000",
        f"Vsupply vdd 0 {vdd:g}",
        f"Vref source 0 pulse(0 {vdd:g} {2 * EDGE_S:g} {EDGE_S:g} {EDGE_S:g} {half - EDGE_S:g} {PERIOD_S:g})",
        f"Rref source ref {SOURCE_OHMS:g}",
        f"Cpad ref 0 {PAD_FARADS:g}",
        *inputs,
        f"Vctl vctl_drive 0 pwl({control})",
        f"Rctl vctl_drive vctl {CONTROL_OHMS:g}",
        "Xdll ref c0 c1 c2 c3 icp0 icp1 icp2 icp3 preset pfd_en ph0 ph1 ph2 ph3 ph4 ph5 vctl clk_logic lo hi "
        f"q1 q2 q3 q4 q5 vdd 0 {top}",
        *(f"Cl{name} {name} 0 {LOGIC_LOAD_FARADS:g}" for name in ["clk_logic", "lo", "hi", *SAMPLES]),
        # The operating point of the whole block fails, so a first run starts from uic with vctl at
        # its first level. From a saved state the operating point is solved with every node held at
        # its saved voltage, which also sets the devices' internal nodes that .ic can't name.
        f".ic v(vctl)={points[0][1]:g}",
        f".save {'all ' if run.keep_state else ''}{' '.join(OUTPUTS)}",
        f".tran {STEP_S:g} {stop:.6e} 0 {STEP_S:g}{'' if run.state else ' uic'}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {run.name}.txt {' '.join(OUTPUTS)}",
        *(["set filetype=binary", f"write {run.name}.raw"] if run.keep_state else []),
        ".endc",
        ".end",
        "",
    ])


# MEASUREMENT

def level_errors(waves, run, vdd):
    """ph5 - ph0 - T at the last cycle of each level of a staircase run."""
    time = waves["time"]
    edges, errors = phase_error(time, waves["ph0"], waves["ph5"], vdd / 2, PERIOD_S)
    found, end = [], 0.0
    for cycles in run.cycles:
        end += cycles * PERIOD_S
        inside = np.flatnonzero((edges > end - cycles * PERIOD_S) & (edges < end - PERIOD_S / 2))
        if inside.size < 2:
            raise BenchError(f"{run.name}: {inside.size} ph5 edges paired inside the level ending at "
                             f"{end * 1e9:.3f} ns, fewer than two")
        found.append((float(errors[inside[-1]]), float(errors[inside[-1]] - errors[inside[-2]])))
    return found


@dataclasses.dataclass(frozen=True)
class Point:
    control: float  # vctl, fraction of vdd, at the end of the run
    error: float  # ph5 - ph0 - T, s, mean over the measured cycles
    drift: float  # largest minus smallest error over the measured cycles, s
    spacings: np.ndarray  # spacing - T/5, s, every adjacent spacing of ph1 to ph5 in the measured cycles
    starts: np.ndarray  # index in ph1 to ph5 of the tap that starts each spacing
    first_spacing: float  # ph1 - ph0 - T/5, s, mean over the measured cycles
    duties: tuple  # percent, ph0 to ph5


def measure_point(waves, vdd):
    time, level = waves["time"], vdd / 2
    references = rising_edges(time, waves, ["ph0"], level)[0]
    if len(references) < MEASURED_CYCLES + 2:
        raise BenchError(f"{len(references)} ph0 edges, fewer than {MEASURED_CYCLES + 2}")
    start = references[-(MEASURED_CYCLES + 1)] + PERIOD_S / 10
    stop = start + MEASURED_CYCLES * PERIOD_S

    edges, errors = phase_error(time, waves["ph0"], waves["ph5"], level, PERIOD_S)
    judged = errors[(edges > start) & (edges <= stop + PERIOD_S / 2)]
    if len(judged) < MEASURED_CYCLES:
        raise BenchError(f"{len(judged)} paired ph5 edges in the measured cycles, fewer than {MEASURED_CYCLES}")

    rises = rising_edges(time, waves, PHASES[1:], level)
    spacings, starts = spacing_errors(rises, PERIOD_S, start, stop)
    first = [rises[0][np.searchsorted(rises[0], edge)] - edge - PERIOD_S / 5
             for edge in references[-(MEASURED_CYCLES + 1):-1]]

    inside = time >= start - PERIOD_S / 5
    duties = tuple(duty_cycle(time[inside], waves[name][inside], level) for name in PHASES)
    return Point(float(waves["vctl"][-1] / vdd), float(np.mean(judged)), float(np.ptp(judged)), spacings, starts,
                 float(np.mean(first)), duties)


# SEARCH

@dataclasses.dataclass
class Outcome:
    seed: int
    tries: list  # (control, error) of every run, error None where the line lost its edges
    point: Point = None
    cpu_s: float = 0.0
    failure: str = ""


def simulate(conditions, run, folder, netlist_path, top):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(deck(conditions, run, netlist_path, top), folder, run.name, TIMEOUT_S)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves = read_wrdata(folder / f"{run.name}.txt")
    return waves, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def staircase(conditions, case, folder):
    """Lock point and delay gain of the line without mismatch, from one run across the lock point."""
    netlist_path, result = netlist(conditions, 0, folder)
    levels = tuple(float(level) for level in STAIR)
    run = Run("staircase", 0, case["code"], case["icp"], levels,
              (STAIR_SETTLE_CYCLES,) + (STAIR_STEP_CYCLES,) * (len(levels) - 1))
    waves, cpu = simulate(conditions, run, folder, netlist_path, result.top)
    found = level_errors(waves, run, conditions.vdd)
    for level, (error, change) in zip(levels, found):
        print(f"* staircase, no mismatch, code {case['code']}: vctl {100 * level:.0f}%, ph5 - ph0 - T "
              f"{error * 1e12:+.2f} ps (last cycle moved {change * 1e12:+.2f} ps)")
    control, slope = crossing(levels, [error for error, _ in found])
    if control is None:
        raise BenchError(f"code {case['code']} does not reach one period between {100 * levels[0]:.0f} and "
                         f"{100 * levels[-1]:.0f}% of vdd")
    return control, slope, cpu


def crossing(levels, errors):
    """Control and delay gain where the error changes sign, from the first pair of levels that brackets it."""
    for index in range(len(levels) - 1):
        high, low = errors[index], errors[index + 1]
        if high <= 0 <= low and high != low:
            share = high / (high - low)
            control = levels[index] + share * (levels[index + 1] - levels[index])
            return control, (low - high) / (levels[index + 1] - levels[index])
    return None, None


def secant(control, error, slope):
    """The control that the delay gain puts at one period."""
    if not (math.isfinite(slope) and slope < 0):
        raise BenchError(f"a delay gain of {slope:g} s per vdd does not shorten the line as vctl rises")
    return control - error / slope


def placed(point):
    return abs(point.error) <= TOLERANCE_S and point.drift <= SPREAD_S


def place(conditions, case, seed, start, slope, folder, state):
    """At most RUNS_A_SEED runs at one seed, each from the settled line without mismatch.

    A run that loses its edges ends the seed, and so does a secant step that leaves the window,
    since dll_control would change the code there.
    """
    folder.mkdir(parents=True, exist_ok=True)
    outcome = Outcome(seed, [])
    try:
        netlist_path, result = netlist(conditions, seed, folder)
        control = start
        for attempt in range(RUNS_A_SEED):
            run = Run(f"seed{seed}_run{attempt}", seed, case["code"], case["icp"], (control,),
                      (WARM_SETTLE_CYCLES + MEASURED_CYCLES + 1,), state=str(state))
            waves, cpu = simulate(conditions, run, folder, netlist_path, result.top)
            outcome.cpu_s += cpu
            try:
                point = measure_point(waves, conditions.vdd)
            except (BenchError, MismatchError, WaveformError) as error:
                outcome.tries.append((control, None))
                outcome.failure = f"the line lost its edges at {100 * control:.2f}% ({error})"
                return outcome
            outcome.tries.append((control, point.error))
            if placed(point):
                outcome.point = point
                return outcome
            if attempt + 1 < RUNS_A_SEED:
                control = secant(control, point.error, slope)
                if not WINDOW[0] <= control <= WINDOW[1]:
                    outcome.failure = (f"one period needs vctl at {100 * control:.1f}% of vdd, outside the window "
                                       f"at code {case['code']}")
                    return outcome
        outcome.failure = (f"ph5 is not within {TOLERANCE_S * 1e12:g} ps of one period with under "
                           f"{SPREAD_S * 1e12:g} ps of movement after {RUNS_A_SEED} runs")
    except (BenchError, MismatchError, WaveformError) as error:
        outcome.failure = str(error)
    return outcome


def nominal_point(conditions, case, control, slope, folder):
    """The line without mismatch at the lock point from uic, in at most RUNS_A_SEED runs, keeping the
    final state of the placed run for the seeds."""
    folder.mkdir(parents=True, exist_ok=True)
    outcome = Outcome(0, [])
    netlist_path, result = netlist(conditions, 0, folder)
    for attempt in range(RUNS_A_SEED):
        run = Run(f"nominal_run{attempt}", 0, case["code"], case["icp"], (control,),
                  (COLD_SETTLE_CYCLES + MEASURED_CYCLES + 1,), keep_state=True)
        waves, cpu = simulate(conditions, run, folder, netlist_path, result.top)
        outcome.cpu_s += cpu
        raw = folder / f"{run.name}.raw"
        state = final_state(raw)
        raw.unlink()
        point = measure_point(waves, conditions.vdd)
        outcome.tries.append((control, point.error))
        if placed(point):
            outcome.point = point
            path = folder / STATE
            path.write_text(initial_conditions(state, DRIVEN))
            print(f"* no mismatch: {len(state)} node voltages kept from {run.name}", flush=True)
            return outcome, path
        control = secant(control, point.error, slope)
    outcome.failure = f"ph5 - ph0 - T is {point.error * 1e12:+.2f} ps, moving {point.drift * 1e12:.2f} ps"
    return outcome, None


# REPORT

def describe(outcome):
    point = outcome.point
    tries = ", ".join(f"{100 * control:.2f}% " + ("loses its edges" if error is None else f"gives {error * 1e12:+.2f} ps")
                      for control, error in outcome.tries)
    label = f"seed {outcome.seed}" if outcome.seed else "no mismatch"
    print(f"* {label}: {tries}; {outcome.cpu_s:.0f} s of CPU")
    if point is None:
        print(f"* {label} not placed: {outcome.failure}")
        return
    names = PHASES[1:]
    pairs = {}
    for error, start in zip(point.spacings, point.starts):
        pairs.setdefault(int(start), []).append(error)
    text = ", ".join(f"{names[start]}-{names[(start + 1) % len(names)]} {np.mean(pairs[start]) * 1e12:+.2f}"
                     for start in sorted(pairs))
    index, value = worst(point.spacings)
    start = int(point.starts[index])
    print(f"* {label}: spacing - T/5 in ps {text}; worst {abs(value) * 1e12:.2f} ps, {names[start]} to "
          f"{names[(start + 1) % len(names)]}; ph0-ph1 {point.first_spacing * 1e12:+.2f} ps; ph5 - ph0 - T "
          f"{point.error * 1e12:+.2f} ps, moving {point.drift * 1e12:.2f} ps over {MEASURED_CYCLES} cycles")
    print(f"* {label}: duty in % " + ", ".join(f"{name} {duty:.2f}" for name, duty in zip(PHASES, point.duties)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), choices=range(1, len(SEEDS) + 1),
                        help="run only the first seeds, for a trial outside sign-off")
    arguments = parser.parse_args()

    try:
        conditions = Conditions.from_environment()
        case = next(run for run in loop.cases(conditions.corner, REFERENCE_HZ, pump_table()) if run["name"] == PRESET)
        print(f"* {conditions.corner}, {conditions.vdd:g} V, {conditions.temp:g} C, {REFERENCE_HZ / 1e9:g} GHz, "
              f"code {case['code']} and icp {case['icp']} of the loop bench's {case['name']} run, pfd_en low, "
              f"vctl held through {CONTROL_OHMS:g} ohm")
        check_threshold(conditions)
        sample = netlist(conditions, SEEDS[0], conditions.folder)[1]
        sigmas = sorted({(device.fins, SIGMA_V / math.sqrt(device.fins)) for device in sample.devices})
        print(f"* {len(sample.devices)} kit devices with their own delvtrand, sigma "
              + ", ".join(f"{sigma * 1e3:.2f} mV at {fins} fin(s)" for fins, sigma in sigmas))
        control, slope, cpu = staircase(conditions, case, conditions.folder)
        print(f"* staircase: one period at {100 * control:.2f}% of vdd, {slope * 1e12 / 100:+.2f} ps per 1% of vdd, "
              f"{cpu:.0f} s of CPU")
        nominal, state = nominal_point(conditions, case, control, slope, conditions.folder / "seed0")
    except (BenchError, MismatchError, WaveformError) as error:
        raise SystemExit(f"mismatch: {error}") from None
    describe(nominal)
    if nominal.point is None:
        raise SystemExit(f"mismatch: no lock point without mismatch: {nominal.failure}")
    start = nominal.tries[-1][0]

    seeds = SEEDS[:arguments.seeds]
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(place, conditions, case, seed, start, slope, conditions.folder / f"seed{seed}", state)
                   for seed in seeds]
        outcomes = [future.result() for future in futures]
    for outcome in outcomes:
        describe(outcome)

    spent = cpu + nominal.cpu_s + sum(outcome.cpu_s for outcome in outcomes)
    runs = 1 + len(nominal.tries) + sum(len(outcome.tries) for outcome in outcomes)
    own = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"* {spent / 60:.1f} core-minutes of ngspice in {runs} runs, "
          f"{sum(usage.ru_utime + usage.ru_stime for usage in own) / 60:.1f} for the whole bench")
    if len(seeds) != len(SEEDS):
        print(f"* {len(seeds)} of {len(SEEDS)} seeds run, so no figure is printed")
        return

    placed_outcomes = [outcome for outcome in outcomes if outcome.point is not None]
    failed = [outcome.seed for outcome in outcomes if outcome.point is None]
    print_figure("placed_seeds", len(placed_outcomes))
    if placed_outcomes:
        spacings = [worst(outcome.point.spacings)[1] for outcome in placed_outcomes]
        index, value = worst(spacings)
        duties = [duty for outcome in placed_outcomes for duty in outcome.point.duties]
        where, duty = worst(duties, key=duty_distance)
        print(f"* worst spacing at seed {placed_outcomes[index].seed}, worst duty {duty:.2f}% at seed "
              f"{placed_outcomes[where // len(PHASES)].seed} on {PHASES[where % len(PHASES)]}")
        print_figure("spacing_error_placed_ps", abs(value) * 1e12)
    if failed:
        raise SystemExit(f"mismatch: seeds {', '.join(map(str, failed))} not placed, so spacing_error_ps and "
                         f"duty_worst_pct are not measured")
    print_figure("spacing_error_ps", abs(value) * 1e12)
    print_figure("duty_worst_pct", duty)


if __name__ == "__main__":
    main()
