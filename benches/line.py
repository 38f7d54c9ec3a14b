#!/usr/bin/env python3
"""One delay cell between its neighbours: window table, vctl staircases, plain cell, control at lock and power."""

import argparse
import concurrent.futures
import dataclasses
import itertools
import math
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from titratedtaps.bench import BenchError, Conditions, print_figure, run_ngspice  # noqa: E402
from titratedtaps.line import (  # noqa: E402
    CELLS, WINDOW, LineError, best_control, gain_evenness, local_gains, nearest_stair, overlaps_pct, pair_crossings,
    settled_delay, settled_step, shaped_curve, smallest_code_step, step_ratios, window_ratios)
from titratedtaps.waveform import WaveformError, average_power, crossings, read_wrdata  # noqa: E402

# STIMULUS
EDGE_S = 15e-12
SOURCE_OHMS = 50.0
PAD_FARADS = 2e-15
STEP_S = 1e-12
RAMP_S = 10e-12
TIMEOUT_S = 3600

# A cell's delay depends on the period it runs at, because its output has not quite reached the
# rail when the next edge comes: code 15 at 25% was 2% slower at eight delays a period than at
# five, and at 4.3 its edges had not settled (one-cell deck, tt, first-cut delay cell). The line runs
# at exactly five delays a period in lock, so every step runs just above that, and a step that
# ran below it is run again.
PERIOD_OVER_DELAY = 5.25
LEAST_PERIOD_OVER_DELAY = 5.0
INTERPOLATION_MARGIN = 1.05

# SETTLING
# A band capacitor whose switch opens leaves its plate floating, and the plate pumps itself to
# its level over several cycles, moving the delay by up to 0.9 ps (one-cell deck, tt, first-cut delay cell).
# A code step that opens a switch therefore settles longest, and from the operating point every
# open plate starts at 0 V.
SETTLE_S = 150e-12  # after a 5% vctl step
CODE_SETTLE_PERIODS = 1  # after a code step that only closes switches
OPEN_SETTLE_PERIODS = 4  # after one that opens a switch
JUMP_SETTLE_S = 1.5e-9  # after a code jump between staircases, and two periods at least
JUMP_SETTLE_PERIODS = 2
START_SETTLE_PERIODS = 10
PROBE_SETTLE_S = 600e-12
PROBE_PERIOD_S = 1.2e-9
PROBE_OVER_DELAY = 6.0
CHECK_SETTLE_S = 4e-9  # the whole line's open plates pump for about 20 periods at code 0 (ss)
TOLERANCE_S = 0.1e-12
# Three edges a step: the direction measured twice shows the step has settled, and the other
# direction's edge lies between them.
MEASURED_EDGES = 3
# A source edge reaches the cell's output after the reference buffer and two cell delays, and
# the line's last tap after six.
CELL_REACH = 2.2
LINE_REACH = 6.6
REACH_MARGIN_S = 30e-12

# POINTS
# Only the gain rows need the whole staircase, and they are read with wire x1. With other wire
# loads the staircase only gives the window's shape for the control at lock, so it covers the
# window, and code 0 runs on to vdd for the preset delay.
FRACTIONS = np.round(np.linspace(0, 1, 21), 6)
FULL_STAIR_WIRE = 1.0
PRESET_CODE = 0
PLAIN_FRACTIONS = np.round(np.linspace(0, 1, 11), 6)  # the plain cell has no row and is only plotted
STAIR_CODES = (0, 7, 15)
CODES = tuple(range(16))
REFERENCES_HZ = tuple(round(2.0e9 + 0.1e9 * step) for step in range(21))
POWER_HZ = 4.0e9
POWER_WIRE = 1.0
PLAIN_CORNER = "tt"
PLAIN_WIRE = 1.0
POWER_CYCLES = 4
LINE_CELLS = 7  # five cells and the two dummies
CHECK_POINTS = ((0, 0.75), (15, 0.25))
WORKERS = 2

PARENTS = [ROOT / "circuits" / "delay_line.sp"]

# minbreak merges source breakpoints closer than 1 fs. Without it ngspice stopped with a 1e-24 s
# timestep at a reference edge after many cycles (one-cell deck, ss, code 15 at 25%).
OPTIONS = ".option method=trap klu rshunt=1e12 minbreak=1e-15"


# SCHEDULE

@dataclasses.dataclass(frozen=True)
class Step:
    code: int
    fraction: float
    period: float
    settle: float  # from the change of code or vctl to the first measured edge
    expected: float  # expected cell delay, which places the next change after this step's last edge
    measured: int = MEASURED_EDGES


@dataclasses.dataclass(frozen=True)
class Schedule:
    steps: tuple
    edges: tuple  # source edge mid-points, rising first and alternating
    changes: tuple  # start of each step's ramp of code and vctl
    measured: tuple  # for each step, (rising edge times, falling edge times)
    stop: float


def plan(steps, reach, trailing=False):
    """Source edges and control changes for steps run back to back with no gap in the clock.

    With trailing, the clock runs on at a step's period until its last measured edge has left
    the line, because the cells share the bias and an edge that no other follows down the line
    came out 1.5 ps late (whole line, tt, code 0 at 75%).
    """
    edges, changes, measured = [], [], []
    last = done = None
    for index, step in enumerate(steps):
        half = step.period / 2
        if last is None:
            change, first = 0.0, 100e-12
        else:
            change = done
            first = last + half
        settling = max(1, math.ceil((change + step.settle - first) / half - 1e-9))
        times = [first + half * number for number in range(settling + step.measured)]
        done = times[-1] + reach * step.expected + REACH_MARGIN_S
        if trailing:
            times += [times[-1] + half * number for number in range(1, math.ceil((done - times[-1]) / half) + 1)]
        start = len(edges)
        edges += times
        kept = times[settling:settling + step.measured]
        rises = [time for number, time in enumerate(kept, start=start + settling) if number % 2 == 0]
        falls = [time for number, time in enumerate(kept, start=start + settling) if number % 2 == 1]
        changes.append(change)
        measured.append((tuple(rises), tuple(falls)))
        last = times[-1]
    stop = max(last + steps[-1].period / 2, done) + 50e-12
    return Schedule(tuple(steps), tuple(edges), tuple(changes), tuple(measured), stop)


def pwl(points):
    pairs = [f"{time:.6e} {value:.6g}" for time, value in points]
    lines = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def source_points(schedule, vdd):
    points, level = [(0.0, 0.0)], 0.0
    for time in schedule.edges:
        after = vdd - level
        points += [(time - EDGE_S / 2, level), (time + EDGE_S / 2, after)]
        level = after
    return points


def control_points(schedule, value):
    """A level for each step, ramped in at the step's change."""
    points = [(0.0, value(schedule.steps[0]))]
    for change, before, step in zip(schedule.changes[1:], schedule.steps, schedule.steps[1:]):
        points += [(change, value(before)), (change + RAMP_S, value(step))]
    return points


def code_bit(code, bit):
    return (code >> bit) & 1


# DECKS

def stimulus(conditions, schedule, plain):
    vdd = conditions.vdd
    lines = [f"Vref source 0 {pwl(source_points(schedule, vdd))}",
             f"Rref source ref {SOURCE_OHMS:g}",
             f"Cpad ref 0 {PAD_FARADS:g}",
             "Xref ref ref_p ref_n ref_clk vdd 0 ref_buffer"]
    for bit in range(4):
        levels = control_points(schedule, lambda step, bit=bit: code_bit(step.code, bit) * vdd)
        lines.append(f"Vc{bit} c{bit} 0 {pwl(levels)}")
    if plain:
        lines.append(f"Vbn vbn 0 {pwl(control_points(schedule, lambda step: step.fraction * vdd))}")
        lines.append(f"Vbp vbp 0 {pwl(control_points(schedule, lambda step: vdd - step.fraction * vdd))}")
    else:
        lines.append(f"Vctl vctl 0 {pwl(control_points(schedule, lambda step: step.fraction * vdd))}")
        lines.append("Xbias vctl vbn vbp vdd_bias 0 line_bias")
    return lines


def wire(nets):
    return [f"Cw_{net} {net} 0 {{0.15f*wire}}" for net in nets]


def cell_deck(conditions, schedule, plain, name):
    """The cell under test (Xcell) driven by a cell as the line's input dummy drives cell 1, and loaded
    by a cell as cell 2 loads it. Its supply is its own, so its current can be read."""
    kind = "plain" if plain else "biased"
    outputs = "v(ph0) v(ph1) i(vcell)" + ("" if plain else " i(vbias)")
    nets = ["ref", "ref_p", "ref_n", "ref_clk", "p0", "n0", "p1", "n1", "p2", "n2", "tap0", "tap1", "tap2",
            "ph0", "ph1", "ph2", "vbn", "vbp"] + ([] if plain else ["vctl"])
    return "\n".join([
        f"titratedtaps line {name}, {kind} cell at {conditions.corner}",
        conditions.includes(),
        # rshunt keeps the cross-coupled halves and the open band capacitors' plates from leaving
        # the operating point singular; 1 Tohm adds under 1 pA a node.
        OPTIONS,
        "",
        "* SUPPLIES",
        f"Vsupply vdd 0 {conditions.vdd:g}",
        f"Vcell vdd_cell 0 {conditions.vdd:g}",
        *([] if plain else [f"Vbias vdd_bias 0 {conditions.vdd:g}"]),
        "",
        "* REFERENCE, CODE AND CONTROL",
        *stimulus(conditions, schedule, plain),
        "",
        "* CELLS",
        "Xdrive ref_p ref_n p0 n0 tap0 vbn vbp c0 c1 c2 c3 vdd 0 delay_cell",
        "Xcell p0 n0 p1 n1 tap1 vbn vbp c0 c1 c2 c3 vdd_cell 0 delay_cell",
        "Xload p1 n1 p2 n2 tap2 vbn vbp c0 c1 c2 c3 vdd 0 delay_cell",
        "",
        "* TAPS",
        *(f"Xphase{tap} tap{tap} ph{tap} vdd 0 phase_buffer" for tap in range(3)),
        *(f"Cload{tap} ph{tap} 0 {{10f*cpas}}" for tap in range(3)),
        "",
        "* WIRE",
        *wire(nets),
        "",
        f".save {outputs}",
        f".tran {STEP_S:g} {schedule.stop:.6e} 0 {STEP_S:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt {outputs}",
        ".endc",
        ".end",
        "",
    ])


def line_deck(conditions, schedule, name):
    """The whole line with its buffers, bias and loads, as dll_analog has them."""
    taps = range(6)
    nets = ["ref", "ref_p", "ref_n", "ref_clk", *(f"tap{tap}" for tap in taps), *(f"ph{tap}" for tap in taps),
            "vbn", "vbp", "vctl"]
    return "\n".join([
        f"titratedtaps line {name}, whole line at {conditions.corner}",
        conditions.includes(),
        *(f'.include "{path}"' for path in PARENTS),
        OPTIONS,
        "",
        "* SUPPLIES",
        f"Vsupply vdd 0 {conditions.vdd:g}",
        f"Vbias vdd_bias 0 {conditions.vdd:g}",
        "",
        "* REFERENCE, CODE AND CONTROL",
        *stimulus(conditions, schedule, plain=False),
        "",
        "* LINE AND TAPS",
        "Xline ref_p ref_n tap0 tap1 tap2 tap3 tap4 tap5 vbn vbp c0 c1 c2 c3 vdd 0 delay_line",
        *(f"Xphase{tap} tap{tap} ph{tap} vdd 0 phase_buffer" for tap in taps),
        *(f"Cload{tap} ph{tap} 0 {{10f*cpas}}" for tap in taps),
        "",
        "* WIRE",
        *wire(nets),
        "",
        ".save v(ph0) v(ph5)",
        f".tran {STEP_S:g} {schedule.stop:.6e} 0 {STEP_S:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt v(ph0) v(ph5)",
        ".endc",
        ".end",
        "",
    ])


# SIMULATION

@dataclasses.dataclass(frozen=True)
class Job:
    conditions: Conditions
    name: str
    steps: tuple
    deck: str = "biased"  # biased, plain or line
    whole: bool = True  # a short step runs the whole job again, not just that step


@dataclasses.dataclass(frozen=True)
class StepResult:
    step: Step
    rises: np.ndarray  # measured cell delays, s, NaN where an edge is missing
    falls: np.ndarray
    cell_power: float = math.nan  # W, over the measured edges
    bias_power: float = math.nan


def simulate(job):
    reach = LINE_REACH if job.deck == "line" else CELL_REACH
    schedule = plan(job.steps, reach, trailing=job.deck == "line")
    if job.deck == "line":
        text = line_deck(job.conditions, schedule, job.name)
    else:
        text = cell_deck(job.conditions, schedule, job.deck == "plain", job.name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(text, job.conditions.folder, job.name, timeout_s=TIMEOUT_S)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    waves = read_wrdata(job.conditions.folder / f"{job.name}.txt")
    return measure(waves, schedule, job.conditions.vdd, job.deck), schedule.stop, seconds


def measure(waves, schedule, vdd, deck):
    time, level = waves["time"], vdd / 2
    last = "ph5" if deck == "line" else "ph1"
    found = {(name, direction): crossings(time, waves[name], level, direction)
             for name in ("ph0", last) for direction in ("rise", "fall")}
    results = []
    for step, (rises, falls) in zip(schedule.steps, schedule.measured):
        if not step.measured:
            continue
        # The whole line's last edge is looked for around five expected cell delays.
        after = max(0.0, CELLS * step.expected - step.period / 4) if deck == "line" else 0.0
        delays = {}
        for direction, starts in (("rise", rises), ("fall", falls)):
            launches = np.asarray(starts) - EDGE_S / 2
            # ph0 can lag its source edge by more than half a fast step's period.
            delays[direction] = pair_crossings(found[("ph0", direction)], found[(last, direction)], launches,
                                               within=step.period / 2, after=after, launch=step.period)
        powers = [math.nan, math.nan]
        if rises and deck != "line":
            start = min(rises[0], falls[0])
            stop = start + len(rises) * step.period
            if stop <= time[-1]:
                powers[0] = average_power(time, waves["i(vcell)"], vdd, start, stop)
                if deck == "biased":
                    powers[1] = average_power(time, waves["i(vbias)"], vdd, start, stop)
        results.append(StepResult(step, delays["rise"], delays["fall"], *powers))
    return results


def run_jobs(jobs):
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(WORKERS, len(jobs))) as pool:
        runs = list(pool.map(simulate, jobs))
    for job, (_, simulated, seconds) in zip(jobs, runs):
        print(f"* {job.name}: {simulated * 1e9:.1f} ns simulated, {seconds:.0f} s of CPU", flush=True)
    return [results for results, _, _ in runs]


def slowest(result):
    """The slower of a step's measured rising and falling cell delays, NaN if an edge is missing."""
    measured = np.concatenate([result.rises, result.falls])
    return float(np.max(measured)) if np.all(np.isfinite(measured)) else math.nan


def settled(result, where):
    try:
        return settled_step(result.rises, result.falls, TOLERANCE_S)
    except LineError as error:
        raise BenchError(f"{where}, code {result.step.code} at {100 * result.step.fraction:g}% of vdd: {error}") from None


def too_short(results):
    """Steps whose period is below five of their measured cell delays."""
    return [result for result in results if result.step.period < LEAST_PERIOD_OVER_DELAY * slowest(result)]


def unsettled(results):
    found = []
    for result in results:
        try:
            settled_step(result.rises, result.falls, TOLERANCE_S)
        except LineError:
            found.append(result)
    return found


def again(job, results):
    """Steps of a biased job to run again: those that ran below five delays a period or did not settle."""
    if job.deck != "biased":
        return []
    found = too_short(results) + unsettled(results)
    return [result for result in results if any(result is other for other in found)]


def lengthened(job, results):
    """The job again, for the steps that need it.

    A staircase with a short step runs whole again with one period a code, set by its slowest
    step, so that its gain is still taken at a fixed period. Otherwise only the short and
    unsettled steps run again, each settling like a transient's first step or a step that opens
    a switch. A staircase step keeps its period, and a table step gets one from its delay.
    """
    for result in results:
        if not math.isfinite(slowest(result)):
            raise BenchError(f"{job.name}: no edge through the cell at code {result.step.code}, "
                             f"{100 * result.step.fraction:g}% of vdd")
    if job.whole and too_short(results):
        longest = {}
        for result in results:
            longest[result.step.code] = max(longest.get(result.step.code, 0.0), slowest(result))
        lead = list(itertools.takewhile(lambda step: not step.measured, job.steps))
        steps = lead + [dataclasses.replace(result.step, expected=max(result.step.expected, longest[result.step.code]),
                                            period=max(result.step.period, PERIOD_OVER_DELAY * longest[result.step.code]))
                        for result in results]
        return dataclasses.replace(job, name=f"{job.name}_again", steps=tuple(steps))

    steps = []
    for number, result in enumerate(again(job, results)):
        delay = max(slowest(result), result.step.expected)
        period = result.step.period if job.whole else max(result.step.period, PERIOD_OVER_DELAY * delay)
        periods = START_SETTLE_PERIODS if number == 0 else OPEN_SETTLE_PERIODS
        steps.append(Step(result.step.code, result.step.fraction, period, max(JUMP_SETTLE_S, periods * period), delay))
    return dataclasses.replace(job, name=f"{job.name}_steps", steps=tuple(steps), whole=False)


def run_checked(jobs):
    """Run the jobs, then up to twice more the biased steps that ran below five delays a period or
    did not settle. A step still unsettled fails later, where its delay is read."""
    results = run_jobs(jobs)
    for _ in range(2):
        repeated = [index for index, (job, found) in enumerate(zip(jobs, results)) if again(job, found)]
        if not repeated:
            break
        rerun = [lengthened(jobs[index], results[index]) for index in repeated]
        for index, job, found in zip(repeated, rerun, run_jobs(rerun)):
            if job.whole:
                results[index] = found
            else:
                by_point = {(result.step.code, result.step.fraction): result for result in found}
                results[index] = [by_point.get((result.step.code, result.step.fraction), result)
                                  for result in results[index]]
    for job, found in zip(jobs, results):
        short = too_short(found) if job.deck == "biased" else []
        if short:
            step = short[0].step
            raise BenchError(f"{job.name}: code {step.code} at {100 * step.fraction:g}% of vdd still runs below "
                             f"{LEAST_PERIOD_OVER_DELAY:g} cell delays a period")
    return results


# STAGES

def probe(conditions, points, name):
    """Cell delay at each (code, fraction) point, to set the periods. A point that is slow for the
    probe's period reads short, so it is probed once more at a period from its first reading."""
    steps = [Step(code, fraction, PROBE_PERIOD_S, PROBE_SETTLE_S, PROBE_PERIOD_S / 5, measured=2)
             for code, fraction in points]
    estimates = {}
    for attempt in (name, f"{name}_again"):
        for result in run_jobs([Job(conditions, attempt, tuple(steps))])[0]:
            delay = slowest(result)
            if not math.isfinite(delay):
                raise BenchError(f"{attempt}: no edge through the cell at code {result.step.code}, "
                                 f"{100 * result.step.fraction:g}% of vdd, in a {result.step.period * 1e12:g} ps period")
            estimates[(result.step.code, result.step.fraction)] = (delay, result.step.period)
        steps = [Step(code, fraction, PROBE_OVER_DELAY * delay, PROBE_SETTLE_S, delay, measured=2)
                 for (code, fraction), (delay, period) in estimates.items() if period < PERIOD_OVER_DELAY * delay]
        if not steps:
            break
    return {point: delay for point, (delay, _) in estimates.items()}


def stair_fractions(code, full):
    """The staircase points of one code, the whole staircase or the window's."""
    if full:
        return FRACTIONS
    top = 1.0 if code == PRESET_CODE else WINDOW[1]
    return FRACTIONS[(FRACTIONS > WINDOW[0] - 1e-9) & (FRACTIONS < top + 1e-9)]


def stair_steps(delays, full=True):
    """Codes 0, 7 and 15 on the vctl staircase, up, down and up again, so that between codes only
    the code jumps. A staircase that starts above 0 V starts from an unmeasured step at code 0
    and 0 V, where every deck's operating point is found."""
    steps = []
    for number, code in enumerate(STAIR_CODES):
        fractions = stair_fractions(code, full)
        fractions = fractions if number % 2 == 0 else fractions[::-1]
        first = not steps
        if first and fractions[0] > 0:
            start, = staircase(PRESET_CODE, [0.0], delays[PRESET_CODE], first=True)
            steps.append(dataclasses.replace(start, settle=0.0, measured=0))
        steps += staircase(code, fractions, delays[code], first=first)
    return steps


def staircase(code, fractions, delay, first):
    """One code's steps. The first step of a transient settles longest, because every open
    capacitor's plate starts from the operating point."""
    period = PERIOD_OVER_DELAY * delay
    jump = max(JUMP_SETTLE_S, (START_SETTLE_PERIODS if first else JUMP_SETTLE_PERIODS) * period)
    return [Step(code, float(fraction), period, jump if index == 0 else SETTLE_S, delay)
            for index, fraction in enumerate(fractions)]


def plain_steps(delays, codes, upper):
    """The plain cell's staircase from the top down, in two parts. The lower part only runs for
    codes that still give a delay at the bottom of the upper part, because the plain cell only
    gets slower as vctl falls. Both parts start at vdd, the lower one with an unmeasured step,
    since with vbn near 0 V the plain cell's nodes float and the operating point fails."""
    split = len(PLAIN_FRACTIONS) // 2
    fractions = PLAIN_FRACTIONS[::-1][:split + 1] if upper else PLAIN_FRACTIONS[::-1][split + 1:]
    steps = []
    if not upper:
        steps = staircase(codes[0], [1.0], delays[codes[0]], first=True)
        steps[0] = dataclasses.replace(steps[0], measured=0)
    for code in codes:
        steps += staircase(code, fractions, delays[code], first=not steps)
    return steps


def opens(before, after):
    """Whether a code step opens a band capacitor's switch."""
    return bool(before & ~after)


def table_steps(estimates, fraction):
    """Every code in rising order at one window edge."""
    steps, previous = [], None
    for code in CODES:
        delay = estimates[code]
        period = PERIOD_OVER_DELAY * delay
        if previous is None:
            settle = max(JUMP_SETTLE_S, START_SETTLE_PERIODS * period)
        else:
            settle = period * (OPEN_SETTLE_PERIODS if opens(previous, code) else CODE_SETTLE_PERIODS)
        steps.append(Step(code, fraction, period, settle, delay))
        previous = code
    return steps


def table_estimates(stair, fraction):
    """Expected cell delay of every code at one window edge, interpolated in code between the
    staircases, with a margin where the code's decode can make it slower than the line between."""
    known = {code: max(point[fraction]) for code, point in stair.items()}
    stairs = sorted(known)
    return {code: float(np.interp(code, stairs, [known[stair] for stair in stairs])) *
            (1 if code in known else INTERPOLATION_MARGIN) for code in CODES}


def staircases(conditions, estimates, with_plain, full):
    jobs = [Job(conditions, "stair", tuple(stair_steps(estimates, full)))]
    if with_plain:
        jobs.append(Job(conditions, "plain_upper", tuple(plain_steps(estimates, STAIR_CODES, True)), "plain"))
    results = run_checked(jobs)
    return results[0], results[1] if with_plain else []


def tables(conditions, stair, estimates, alive):
    """Both window edges, with the lower part of the plain staircase for the codes in alive."""
    jobs = [Job(conditions, f"table_{label(fraction)}", tuple(table_steps(table_estimates(stair, fraction), fraction)),
                whole=False) for fraction in WINDOW]
    if alive:
        jobs.append(Job(conditions, "plain_lower", tuple(plain_steps(estimates, alive, False)), "plain"))
    results = run_checked(jobs)
    return dict(zip(WINDOW, results)), results[2] if alive else []


def power(conditions, code, fraction, delay):
    """Cell and bias power at the 4 GHz lock point.

    The deck starts from code 0 at 0 V, where the probe and staircase decks start, and jumps to
    the lock point, because the operating point at the lock point itself failed to converge
    (code 8 at 51.6% of vdd, ff, wire x2)."""
    period = 1 / POWER_HZ
    expected = min(delay, period / 5)
    start = Step(0, 0.0, period, period, expected, measured=0)
    step = Step(code, fraction, period, max(JUMP_SETTLE_S, START_SETTLE_PERIODS * period), expected,
                measured=2 * POWER_CYCLES)
    result, = run_jobs([Job(conditions, "power", (start, step))])[0]
    if not np.all(np.isfinite(result.rises)) or not np.all(np.isfinite(result.falls)):
        raise BenchError(f"power: the cell does not pass every edge at 4 GHz, code {code}, "
                         f"{100 * fraction:.1f}% of vdd")
    return LINE_CELLS * result.cell_power, result.bias_power


# FIGURES

def label(fraction):
    return f"v{round(100 * fraction)}"


def stair_delays(results):
    """Settled five-cell delays by code and staircase point: {code: {fraction: (rise, fall)}}."""
    stair = {code: {} for code in STAIR_CODES}
    for result in results:
        rise, fall = settled(result, "staircase")
        stair[result.step.code][round(result.step.fraction, 6)] = (CELLS * rise, CELLS * fall)
    return stair


def plain_delays(results):
    """Five-cell delays of the plain cell, or the reason a point has none.

    Near its threshold the plain cell is slower than the step's period can hold, and where it
    comes alive its open capacitors' plates are still pumping, so such points are reported
    rather than failed. The plain cell has no row.
    """
    plain = {code: {} for code in STAIR_CODES}
    for result in results:
        point = round(result.step.fraction, 6)
        delay = slowest(result)
        if not math.isfinite(delay):
            plain[result.step.code][point] = "no edge"
        elif result.step.period < LEAST_PERIOD_OVER_DELAY * delay:
            plain[result.step.code][point] = "beyond the period"
        else:
            try:
                rise, fall = settled_step(result.rises, result.falls, TOLERANCE_S)
            except LineError:
                plain[result.step.code][point] = "not settled"
                continue
            plain[result.step.code][point] = (CELLS * rise, CELLS * fall)
    return plain


def control_figures(stair, slow, fast):
    """Best code and its control, as a fraction of vdd, for every reference, over the staircase
    points that every staircase code has."""
    fractions = sorted(set.intersection(*(set(stair[code]) for code in STAIR_CODES)))
    curves = {}
    for code in CODES:
        shape = nearest_stair(code, STAIR_CODES)
        curves[code] = shaped_curve(fractions, [stair[shape][fraction][0] for fraction in fractions],
                                    slow[code], fast[code])
    return {frequency: best_control(fractions, curves, 1 / frequency) for frequency in REFERENCES_HZ}


def report(conditions, stair_results, plain_results, table_results, full=True):
    """Print every figure; returns the analysis errors, after printing what could be worked out.
    The gain evenness is only read from a whole staircase."""
    errors = []
    vdd = conditions.vdd

    # Window table
    slow, fast = {}, {}
    for fraction, results in table_results.items():
        for result in results:
            rise, fall = settled(result, "window table")
            code = result.step.code
            (slow if fraction == WINDOW[0] else fast)[code] = CELLS * rise
            print_figure(f"d_code{code}_{label(fraction)}", CELLS * rise * 1e12)
            print_figure(f"d_fall_code{code}_{label(fraction)}", CELLS * fall * 1e12)
    slow_row = [slow[code] for code in CODES]
    fast_row = [fast[code] for code in CODES]
    for value in window_ratios(slow_row, fast_row):
        print_figure("R", value)
    for value in step_ratios(fast_row):
        print_figure("step_ratio", value)
    for value in overlaps_pct(slow_row, fast_row):
        print_figure("overlap_pct", value)
    ratio, code, fraction = smallest_code_step(slow_row, fast_row)
    print(f"* smallest code step: code {code + 1} over code {code} at {100 * fraction:g}% of vdd")
    print_figure("min_code_step_ratio", ratio)

    # Staircases and delay gain
    stair = stair_delays(stair_results)
    worst = {"rise": [0.0, 0.0], "fall": [0.0, 0.0]}
    for code in STAIR_CODES:
        fractions = sorted(stair[code])
        for edge, column in (("rise", 0), ("fall", 1)):
            prefix = "" if edge == "rise" else "fall_"
            delays = [stair[code][fraction][column] for fraction in fractions]
            for fraction, delay in zip(fractions, delays):
                print_figure(f"stair_d_{prefix}code{code}_{label(fraction)}", delay * 1e12)
            gains = local_gains(fractions, delays, vdd)
            for fraction, gain in zip(fractions, gains):
                print_figure(f"kdl_{prefix}code{code}_{label(fraction)}", gain * 1e9)
            if not full:
                continue
            try:
                ratio, outside = gain_evenness(fractions, gains)
            except LineError as error:
                errors.append(f"code {code}, {edge}: {error}")
                continue
            worst[edge] = [max(worst[edge][0], ratio), max(worst[edge][1], outside)]
    if not full:
        print("* staircase over the window only, so no gain evenness")
    elif not errors:
        print_figure("kdl_ratio", worst["rise"][0])
        print_figure("kdl_outside_over_max", worst["rise"][1])
        print_figure("kdl_ratio_fall", worst["fall"][0])
        print_figure("kdl_outside_over_max_fall", worst["fall"][1])
    print_figure("d_code0_v100", stair[0][1.0][0] * 1e12)
    print_figure("d_code0_v100_fall", stair[0][1.0][1] * 1e12)

    # Plain cell
    if not plain_results:
        print(f"* plain cell not run: it is only plotted, at {PLAIN_CORNER} with wire x{PLAIN_WIRE:g}")
    plain = plain_delays(plain_results)
    for code in STAIR_CODES if plain_results else ():
        skipped = [label(fraction) for fraction in PLAIN_FRACTIONS if fraction not in plain[code]]
        if skipped:
            print(f"* plain cell, code {code}, not run below {label(PLAIN_FRACTIONS[len(PLAIN_FRACTIONS) // 2])}, "
                  f"which already gave no delay: {' '.join(skipped)}")
        for reason in ("no edge", "beyond the period", "not settled"):
            points = [label(fraction) for fraction in PLAIN_FRACTIONS if plain[code].get(fraction) == reason]
            if points:
                print(f"* plain cell, code {code}, {reason}: {' '.join(points)}")
        for fraction in PLAIN_FRACTIONS:
            if isinstance(plain[code].get(fraction), tuple):
                rise, fall = plain[code][fraction]
                print_figure(f"plain_d_code{code}_{label(fraction)}", rise * 1e12)
                print_figure(f"plain_d_fall_code{code}_{label(fraction)}", fall * 1e12)

    # Control at lock
    controls = control_figures(stair, slow, fast)
    for frequency, (code, fraction) in controls.items():
        print(f"* {frequency / 1e9:.1f} GHz: code {code} at {100 * fraction:.1f}% of vdd")
        print_figure("control_pct", 100 * fraction)
    return errors, controls, stair, slow, fast


def whole_line(conditions):
    """Line delay from ph0 to ph5 against five one-cell delays, both at the same period.

    Each point runs from its own operating point, because the whole line's bias settles for
    several nanoseconds after a jump of vctl (ss)."""
    estimates = probe(conditions, CHECK_POINTS, "check_probe")
    jobs = []
    for code, fraction in CHECK_POINTS:
        delay = estimates[(code, fraction)]
        period = PERIOD_OVER_DELAY * delay
        step = Step(code, fraction, period, max(CHECK_SETTLE_S, START_SETTLE_PERIODS * period), delay)
        name = f"code{code}_{label(fraction)}"
        jobs += [Job(conditions, f"check_cell_{name}", (step,)), Job(conditions, f"check_line_{name}", (step,), "line")]
    found = run_jobs(jobs)
    for (cell_result,), (line_result,) in zip(found[0::2], found[1::2]):
        step = cell_result.step
        name = f"code{step.code}_{label(step.fraction)}"
        cell_rise, cell_fall = settled(cell_result, "check, one cell")
        line_rise, line_fall = settled(line_result, "check, whole line")
        print(f"* code {step.code} at {100 * step.fraction:g}% of vdd, period {step.period * 1e12:.1f} ps")
        for prefix, whole, single in (("", line_rise, cell_rise), ("fall_", line_fall, cell_fall)):
            print_figure(f"whole_line_{prefix}{name}", whole * 1e12)
            print_figure(f"five_cells_{prefix}{name}", CELLS * single * 1e12)
            print_figure(f"mapping_{prefix}{name}_pct", 100 * (whole / (CELLS * single) - 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole-line", action="store_true",
                        help="compare the whole line's delay with five one-cell delays at two points")
    arguments = parser.parse_args()

    try:
        conditions = Conditions.from_environment()
        wire_scale = conditions.parameter("wire")
        print(f"* {conditions.corner}, {conditions.vdd:g} V, {conditions.temp:g} C, wire x{wire_scale:g}")
        if arguments.whole_line:
            whole_line(conditions)
            return

        estimates = {code: delay for (code, _), delay in probe(conditions, [(code, 0.0) for code in STAIR_CODES],
                                                                "probe").items()}
        # The plain cell has no row and is only plotted, at tt with wire x1, so it runs there alone.
        with_plain = conditions.corner == PLAIN_CORNER and wire_scale == PLAIN_WIRE
        full = wire_scale == FULL_STAIR_WIRE
        stair_results, upper_results = staircases(conditions, estimates, with_plain, full)
        stair = stair_delays(stair_results)
        bottom = PLAIN_FRACTIONS[len(PLAIN_FRACTIONS) // 2]
        upper = plain_delays(upper_results)
        alive = tuple(code for code in STAIR_CODES if isinstance(upper[code].get(bottom), tuple))
        table_results, lower_results = tables(
            conditions, {code: {fraction: [value / CELLS for value in stair[code][fraction]] for fraction in WINDOW}
                         for code in STAIR_CODES}, estimates, alive)
        errors, controls, stair, slow, fast = report(conditions, stair_results, upper_results + lower_results,
                                                     table_results, full)

        # Power is budgeted with wire x1 only.
        if wire_scale != POWER_WIRE:
            print(f"* power not run: its rows are read with wire x{POWER_WIRE:g}")
            return
        code, fraction = controls[POWER_HZ]
        line_power, bias_power = power(conditions, code, min(max(fraction, 0.0), 1.0), fast[code] / CELLS)
        print(f"* power at 4 GHz: code {code}, {100 * min(max(fraction, 0.0), 1.0):.1f}% of vdd")
        print_figure("line_power_mw", line_power * 1e3)
        print_figure("bias_power_mw", bias_power * 1e3)
    except (BenchError, LineError, WaveformError) as error:
        raise SystemExit(f"line: {error}") from None
    if errors:
        raise SystemExit("line: " + "; ".join(errors))


if __name__ == "__main__":
    main()
