#!/usr/bin/env python3
"""Whole line with threshold mismatch over fixed seeds, each placed at T + 1.6 ps and T - 1.6 ps."""

import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import queue
import resource
import subprocess
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from titratedtaps.bench import FATAL, BenchError, Conditions, print_figure, run_ngspice  # noqa: E402
from titratedtaps.model_run import pump_table  # noqa: E402
from titratedtaps.mismatch import (  # noqa: E402
    CHECK_CURRENT_A, CHECK_DEVICES, SIGMA_V, MismatchError, duty_distance, final_state, initial_conditions, mismatched,
    rising_edges, spacing_errors, threshold_deck, threshold_shifts, worst)
from titratedtaps.waveform import WaveformError, duty_cycle, phase_error, read_wrdata  # noqa: E402

REFERENCE_HZ = 4.0e9
PERIOD_S = 1 / REFERENCE_HZ
SEEDS = tuple(range(1, 21))
PRESET = "low"  # the loop bench's run whose code the search lands on, 37% of vdd without mismatch at tt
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

# PLACING THE BRACKET
# Each seed is placed twice at one code, with ph5 - ph0 - T at +1.6 ps and at -1.6 ps, the static
# phase error that the budget allows at tt. One ngspice run a seed stays open while vctl steps from
# level to level, and each level is held until its error has settled, then measured on its last cycle.
TARGETS_S = (1.6e-12, -1.6e-12)
TOLERANCE_S = 0.3e-12
# After a step of vctl the error closes by about half each cycle, so 0.25 ps of change from the
# cycle before leaves about as much still to come.
SPREAD_S = 0.25e-12  # largest change of ph5 - ph0 - T from the cycle before the measured one
LEVELS_A_SEED = 10
LEVEL_CYCLES = (3, 6)  # fewest and most cycles a level is held
LOST_CYCLES = 4  # a level whose edges are still lost after this many is left
WINDOW = (0.25, 0.75)
# The seeds start where the nominal run ends, and every new code starts there too. Near the lower
# window edge the bias's low pair is barely on and a seed can take 8 cycles to settle, so the
# start sits well inside the window.
STAIR = (0.30, 0.40)  # fractions of vdd held by the nominal run
RETRY = 0.60  # a second level where the line lost its edges at the first, with the line shorter
LOST_MARGIN = 0.01  # nearest that a level is aimed to one where the line lost its edges
BASELINE = 0.002  # least difference of vctl between two levels that give a delay gain
COLD_SETTLE_CYCLES = 10  # from uic
NOMINAL_CYCLES = 5  # after the nominal run's step of vctl
MEASURED_CYCLES = 1
MARGIN_S = 20e-12  # between the last edge measured and the next step of vctl
CHECK_TOLERANCE_V = 0.2e-3
WORKERS = 2
STATE = "nominal_state.ic"
DRIVEN = ("vctl", "vctl_drive", *(f"{name}{bit}{end}" for name in ("c", "icp") for bit in range(4)
                                  for end in ("", "_drive")))  # set by each run, not by the saved state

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

    def bounds(self):
        """Start and end of each level, s."""
        ends = np.cumsum(self.cycles) * PERIOD_S
        return list(zip([0.0, *ends[:-1]], ends))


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


def deck(conditions, run, netlist_path, top, control_block=True):
    """The deck of a run; without its control block for a session, which sends its own commands."""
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
    if len(points) == 1:
        control = f"dc {points[0][1]:.6g}"
    else:
        control = "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"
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
        f"Vctl vctl_drive 0 {control}",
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
        *([".control",
           "set wr_singlescale",
           "set wr_vecnames",
           "run",
           f"wrdata {run.name}.txt {' '.join(OUTPUTS)}",
           *(["set filetype=binary", f"write {run.name}.raw"] if run.keep_state else []),
           ".endc"] if control_block else []),
        ".end",
        "",
    ])


# MEASUREMENT

@dataclasses.dataclass(frozen=True)
class Point:
    control: float  # vctl, fraction of vdd, mean over the measured cycles
    error: float  # ph5 - ph0 - T, s, mean over the measured cycles
    drift: float  # largest minus smallest error over the measured cycles and the one before them, s
    spacings: np.ndarray = None  # spacing - T/5, s, every adjacent spacing of ph1 to ph5 in the measured cycles
    starts: np.ndarray = None  # index in ph1 to ph5 of the tap that starts each spacing
    first_spacing: float = math.nan  # ph1 - ph0 - T/5, s, mean over the measured cycles
    duties: tuple = ()  # percent, ph0 to ph5
    problem: str = ""  # why spacing or duty could not be read


def measure_point(waves, vdd, begin=None, end=None, cycles=MEASURED_CYCLES):
    """The last whole cycles of one level of vctl, held from begin to end (s).

    A cycle counts once the ph1 edge that closes its wrap-around spacing lies MARGIN_S before end,
    and one counted cycle before the measured ones gives the drift.
    """
    time, level = waves["time"], vdd / 2
    begin = float(time[0]) if begin is None else begin
    end = float(time[-1]) if end is None else end
    references = rising_edges(time, waves, ["ph0"], level)[0]
    references = references[(references > begin) & (references < end)]
    firsts = rising_edges(time, waves, ["ph1"], level)[0]
    closing = [firsts[(firsts > edge) & (firsts < edge + PERIOD_S / 2)] for edge in references]
    closed = [index for index, found in enumerate(closing) if found.size and found[0] <= end - MARGIN_S]
    if not closed or closed[-1] < cycles + 1:
        raise BenchError(f"{len(references)} ph0 edges between {begin * 1e9:.3f} and {end * 1e9:.3f} ns, too few "
                         f"for {cycles} measured cycle(s) after a settled one")
    last = closed[-1]
    edges = references[last - cycles:last + 1]
    if not all(closing[index].size for index in range(last - cycles, last)):
        raise BenchError(f"ph1 misses a cycle between {edges[0] * 1e9:.3f} and {edges[-1] * 1e9:.3f} ns")

    # ph5 of the cycle that starts at one ph0 edge pairs with the next
    paired, errors = phase_error(time, waves["ph0"], waves["ph5"], level, PERIOD_S)
    judged = errors[(paired > edges[0] - PERIOD_S / 2) & (paired <= edges[-1] + PERIOD_S / 2)]
    if len(judged) != cycles + 1:
        raise BenchError(f"{len(judged)} ph5 edges paired with the {cycles + 1} ph0 edges up to "
                         f"{edges[-1] * 1e9:.3f} ns")
    start, stop = closing[last - cycles][0], closing[last][0]
    inside = (time >= start) & (time <= stop)
    control = float(np.mean(waves["vctl"][inside]) / vdd)
    error, drift = float(np.mean(judged[1:])), float(np.ptp(judged))

    try:
        rises = rising_edges(time, waves, PHASES[1:], level)
        spacings, starts = spacing_errors(rises, PERIOD_S, start, stop)
        if len(spacings) != len(rises) * cycles:
            raise MismatchError(f"{len(spacings)} spacings in {cycles} cycle(s)")
        window = (time >= edges[0] - 0.9 * PERIOD_S) & (time <= stop - PERIOD_S / 20)
        duties = tuple(duty_cycle(time[window], waves[name][window], level) for name in PHASES)
    except (MismatchError, WaveformError) as problem:
        return Point(control, error, drift, problem=str(problem))
    first = float(np.mean([closing[index][0] for index in range(last - cycles, last)] - edges[:-1])) - PERIOD_S / 5
    return Point(control, error, drift, spacings, starts, first, duties)


@dataclasses.dataclass(frozen=True)
class Level:
    code: int
    control: float  # vctl set, fraction of vdd
    point: Point = None  # None where the line lost its edges
    failure: str = ""
    cycles: int = 0  # held for


def measure_levels(waves, run, vdd):
    levels = []
    for control, (begin, end) in zip(run.levels, run.bounds()):
        try:
            levels.append(Level(run.code, control, measure_point(waves, vdd, begin, end)))
        except (BenchError, MismatchError, WaveformError) as error:
            levels.append(Level(run.code, control, failure=str(error)))
    return levels


# SESSION

class Session:
    """One ngspice run held open on a pipe, so that sources can change between stops of its transient."""

    def __init__(self, deck_text, folder, name, outputs=OUTPUTS, timeout_s=TIMEOUT_S):
        self.folder, self.name, self.outputs, self.timeout_s = pathlib.Path(folder), name, outputs, timeout_s
        (self.folder / f"{name}.sp").write_text(deck_text)
        self.log = (self.folder / f"{name}.log").open("w")
        self.lines = queue.Queue()
        self.count = 0
        self.started = False
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        threading.Thread(target=self._read, daemon=True).start()
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text):
        """Send one command and return what ngspice printed for it."""
        self.count += 1
        marker = f"@@ {self.name} {self.count} @@"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise BenchError(f"ngspice ended before {text!r} on {self.name}; see {self.log.name}") from None
        found = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout_s)
            except queue.Empty:
                raise BenchError(f"ngspice gave no answer to {text!r} within {self.timeout_s:g} s on {self.name}; "
                                 f"see {self.log.name}") from None
            if line is None:
                raise BenchError(f"ngspice ended during {text!r} on {self.name}; see {self.log.name}")
            self.log.write(line)
            if line.strip() == marker:
                break
            found.append(line)
        self.log.flush()
        fatal = [line.strip() for line in found if FATAL.search(line)]
        if fatal:
            raise BenchError(f"ngspice failed on {text!r} in {self.name}: {fatal[0]}; see {self.log.name}")
        return found

    def alter(self, source, value):
        self.command(f"alter {source} dc = {value:.6g}")

    def advance(self, stop_s):
        """Run the transient on to stop_s and return every vector so far."""
        self.command("delete all")
        self.command(f"stop when time = {stop_s:.9e}")
        self.command("resume" if self.started else "run")
        self.started = True
        self.command(f"wrdata {self.name}.txt {' '.join(self.outputs)}")
        waves = read_wrdata(self.folder / f"{self.name}.txt")
        if waves["time"][-1] < stop_s - STEP_S:
            raise BenchError(f"{self.name} stopped at {waves['time'][-1] * 1e9:.4f} ns, short of "
                             f"{stop_s * 1e9:.4f} ns; see {self.log.name}")
        return waves

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


def set_code(session, code, icp, vdd):
    for name, value in (("c", code), ("icp", icp)):
        for bit, level in enumerate(loop.bits(value)):
            session.alter(f"v{name}{bit}", level * vdd)


def hold(session, code, control, start_s, vdd):
    """vctl held at control from start_s until ph5 has settled: the level and the time it ends."""
    session.alter("vctl", control * vdd)
    cycles, failure = LEVEL_CYCLES[0], ""
    while True:
        end = start_s + cycles * PERIOD_S
        waves = session.advance(end)
        try:
            point, failure = measure_point(waves, vdd, start_s, end), ""
        except (BenchError, MismatchError, WaveformError) as error:
            point, failure = None, str(error)
        done = point.drift <= SPREAD_S if point is not None else cycles >= LOST_CYCLES
        if done or cycles >= LEVEL_CYCLES[1]:
            return Level(code, control, point, failure, cycles), end
        cycles += 1


# SEARCH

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
    """The control that the delay gain moves the error to zero from."""
    if not (math.isfinite(slope) and slope < 0):
        raise BenchError(f"a delay gain of {slope:g} s per vdd does not shorten the line as vctl rises")
    return control - error / slope


def aim(levels, target, slope):
    """The control that puts ph5 - ph0 - T at target, from the levels measured at one code.

    The level whose error lies nearest the target and the next nearest at least BASELINE away
    give the delay gain, settled levels before those still moving. Without such a pair the gain
    without mismatch is taken.
    """
    usable = sorted((level.point.drift > SPREAD_S, abs(level.point.error - target), level.control, level.point.error)
                    for level in levels if level.point is not None)
    if not usable:
        raise BenchError("no level to aim from")
    control, error = usable[0][2:]
    other = next(((more, value) for _, _, more, value in usable[1:] if abs(more - control) >= BASELINE), None)
    if other is not None:
        slope = (other[1] - error) / (other[0] - control)
    return secant(control, error - target, slope)


def placed(level, target):
    point = level.point
    return (point is not None and point.spacings is not None and abs(point.error - target) <= TOLERANCE_S
            and point.drift <= SPREAD_S and WINDOW[0] <= level.control <= WINDOW[1])


def decide(code, levels, slope, tried):
    """Code and control of a seed's next level, and why the code moved, with no control once both
    targets are placed at the code.

    The code moves as the search of dll_control moves it: up where +1.6 ps needs vctl below the
    window, since the line is short there, and down where -1.6 ps needs it above. A new code
    starts where the nominal run ended.
    """
    here = [level for level in levels if level.code == code]
    missing = [target for target in TARGETS_S if not any(placed(level, target) for level in here)]
    if not missing:
        return code, None, ""
    if all(level.point is None for level in here):
        if len(here) == 1:
            return code, RETRY, ""
        raise BenchError(f"the line lost its edges at every level of code {code}")
    errors = [level.point.error for level in here if level.point is not None]
    lowest = min(level.control for level in here if level.point is not None)
    lost = [level.control for level in here if level.point is None]
    try:
        aims = [aim(here, target, slope) for target in TARGETS_S]
    except BenchError as error:
        # Where the delay follows vctl the wrong way, the loop runs vctl to a rail and the search
        # moves the code on, as long as the line is short, or long, at every level measured.
        step = 1 if max(errors) < TARGETS_S[1] else -1 if min(errors) > TARGETS_S[0] else 0
        if not step:
            raise BenchError(f"code {code}: {error}") from None
        where = f"is {'short' if step > 0 else 'long'} at every level, with {error}"
    else:
        step = 1 if aims[0] < WINDOW[0] else -1 if aims[1] > WINDOW[1] else 0
        where = f"needs vctl at {100 * aims[step < 0]:.1f}%, {'below' if step > 0 else 'above'} the window"
        below = [control for control in lost if control < lowest]
        if not step and below and aims[0] <= max(below) + LOST_MARGIN:
            # The next code reaches the same delay at a higher vctl, with more current in the cells.
            step, where = 1, f"loses its edges at {100 * max(below):.1f}% before ph5 reaches T + 1.6 ps"
        elif not step and any(abs(aims[TARGETS_S.index(target)] - control) <= LOST_MARGIN
                              for target in missing for control in lost):
            raise BenchError(f"code {code} needs vctl where the line lost its edges")
    if step:
        neighbour = code + step
        if neighbour in tried or not 0 <= neighbour <= 15:
            raise BenchError(f"code {code} {where}, and code {neighbour} was "
                             f"{'already tried' if neighbour in tried else 'not there'}")
        return neighbour, STAIR[-1], f"code {code} {where}"
    last = here[-1]
    following = min((aims[TARGETS_S.index(target)] for target in missing),
                    key=lambda control: abs(control - last.control))
    if abs(following - last.control) < 1e-4 and last.point is not None and last.point.drift <= SPREAD_S:
        raise BenchError(f"code {code} aims at {100 * following:.2f}% again, where ph5 - ph0 - T is "
                         f"{last.point.error * 1e12:+.2f} ps")
    return code, following, ""


def picks(code, levels):
    """The placed level nearest each target at code."""
    here = [level for level in levels if level.code == code]
    return [min((level for level in here if placed(level, target)), key=lambda level: abs(level.point.error - target))
            for target in TARGETS_S]


@dataclasses.dataclass
class Outcome:
    seed: int
    code: int
    levels: list
    points: list = dataclasses.field(default_factory=list)  # the placed levels, one a target
    steps: list = dataclasses.field(default_factory=list)  # (code, reason) of each step of the code
    cpu_s: float = 0.0
    failure: str = ""


def open_session(conditions, run, folder, netlist_path, top):
    return Session(deck(conditions, run, netlist_path, top, control_block=False), folder, run.name)


def place(conditions, case, table, seed, slope, folder, state):
    """At most LEVELS_A_SEED levels at one seed, in one session from the settled line without mismatch."""
    folder.mkdir(parents=True, exist_ok=True)
    outcome = Outcome(seed, case["code"], [])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    session = None
    try:
        netlist_path, result = netlist(conditions, seed, folder)
        code, control, tried, start = case["code"], STAIR[-1], [case["code"]], 0.0
        run = Run(f"seed{seed}", seed, code, int(table[code]), (control,), (LEVELS_A_SEED * LEVEL_CYCLES[1],),
                  state=str(state))
        session = open_session(conditions, run, folder, netlist_path, result.top)
        for _ in range(LEVELS_A_SEED):
            level, start = hold(session, code, control, start, conditions.vdd)
            outcome.levels.append(level)
            following, control, why = decide(code, outcome.levels, slope, tried)
            if control is None:
                outcome.points = picks(code, outcome.levels)
                break
            if following != code:
                outcome.steps.append((following, why))
                code = following
                tried.append(code)
                set_code(session, code, int(table[code]), conditions.vdd)
            outcome.code = code
        else:
            outcome.failure = f"not placed at both targets within {LEVELS_A_SEED} levels"
    except (BenchError, MismatchError, WaveformError) as error:
        outcome.failure = str(error)
    finally:
        if session is not None:
            session.close()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    outcome.cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return outcome


def simulate(conditions, run, folder, netlist_path, top):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(deck(conditions, run, netlist_path, top), folder, run.name, TIMEOUT_S)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves = read_wrdata(folder / f"{run.name}.txt")
    return waves, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def nominal(conditions, case, folder):
    """The line without mismatch from uic over STAIR: lock point, delay gain, and the final state for the seeds."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path, result = netlist(conditions, 0, folder)
    run = Run("nominal", 0, case["code"], case["icp"], STAIR, (COLD_SETTLE_CYCLES, NOMINAL_CYCLES), keep_state=True)
    waves, cpu = simulate(conditions, run, folder, netlist_path, result.top)
    raw = folder / f"{run.name}.raw"
    state = final_state(raw)
    raw.unlink()
    levels = measure_levels(waves, run, conditions.vdd)
    for level in levels:
        if level.point is None:
            raise BenchError(f"without mismatch the line lost its edges at {100 * level.control:.0f}% of vdd: "
                             f"{level.failure}")
        print(f"* no mismatch, code {case['code']}: vctl {100 * level.control:.0f}%, ph5 - ph0 - T "
              f"{level.point.error * 1e12:+.2f} ps (moved {level.point.drift * 1e12:.2f} ps from the cycle before)")
    ordered = sorted(((level.control, level.point.error) for level in levels), reverse=True)
    control, slope = crossing([control for control, _ in ordered], [error for _, error in ordered])
    if control is None:
        raise BenchError(f"code {case['code']} does not reach one period between {100 * STAIR[0]:.0f} and "
                         f"{100 * STAIR[-1]:.0f}% of vdd")
    path = folder / STATE
    path.write_text(initial_conditions(state, DRIVEN))
    print(f"* no mismatch: one period at {100 * control:.2f}% of vdd, {slope * 1e12 / 100:+.2f} ps per 1% of vdd, "
          f"{len(state)} node voltages kept, {cpu:.0f} s of CPU", flush=True)
    return slope, cpu, path


# REPORT

def describe(outcome):
    label = f"seed {outcome.seed}"
    tried = "; ".join(f"code {level.code} at {100 * level.control:.2f}% for {level.cycles} cycles " +
                      ("lost its edges" if level.point is None else f"{level.point.error * 1e12:+.2f} ps")
                      for level in outcome.levels)
    cycles = sum(level.cycles for level in outcome.levels)
    print(f"* {label}: {tried}; {cycles} cycles, {outcome.cpu_s:.0f} s of CPU")
    for code, why in outcome.steps:
        print(f"* {label} moved to code {code}: {why}")
    if not outcome.points:
        print(f"* {label} not placed: {outcome.failure}")
        return
    names = PHASES[1:]
    for target, level in zip(TARGETS_S, outcome.points):
        point = level.point
        pairs = {}
        for error, start in zip(point.spacings, point.starts):
            pairs.setdefault(int(start), []).append(error)
        text = ", ".join(f"{names[start]}-{names[(start + 1) % len(names)]} {np.mean(pairs[start]) * 1e12:+.2f}"
                         for start in sorted(pairs))
        index, value = worst(point.spacings)
        start = int(point.starts[index])
        print(f"* {label}, T {target * 1e12:+.1f} ps: code {level.code}, vctl {100 * level.control:.2f}%, "
              f"ph5 - ph0 - T {point.error * 1e12:+.2f} ps (residual {(point.error - target) * 1e12:+.2f}, "
              f"moved {point.drift * 1e12:.2f}); spacing - T/5 in ps {text}; worst {abs(value) * 1e12:.2f} ps, "
              f"{names[start]} to {names[(start + 1) % len(names)]}; ph0-ph1 {point.first_spacing * 1e12:+.2f} ps; "
              "duty in % " + ", ".join(f"{name} {duty:.2f}" for name, duty in zip(PHASES, point.duties)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), choices=range(1, len(SEEDS) + 1),
                        help="run only the first seeds, for a trial outside sign-off")
    arguments = parser.parse_args()

    try:
        conditions = Conditions.from_environment()
        table = pump_table()
        case = next(run for run in loop.cases(conditions.corner, REFERENCE_HZ, table) if run["name"] == PRESET)
        print(f"* {conditions.corner}, {conditions.vdd:g} V, {conditions.temp:g} C, {REFERENCE_HZ / 1e9:g} GHz, "
              f"code {case['code']} and icp {case['icp']} of the loop bench's {case['name']} run to start from, "
              f"pfd_en low, vctl held through {CONTROL_OHMS:g} ohm")
        check_threshold(conditions)
        sample = netlist(conditions, SEEDS[0], conditions.folder)[1]
        sigmas = sorted({(device.fins, SIGMA_V / math.sqrt(device.fins)) for device in sample.devices})
        print(f"* {len(sample.devices)} kit devices with their own delvtrand, sigma "
              + ", ".join(f"{sigma * 1e3:.2f} mV at {fins} fin(s)" for fins, sigma in sigmas))
        slope, cpu, state = nominal(conditions, case, conditions.folder / "seed0")
    except (BenchError, MismatchError, WaveformError) as error:
        raise SystemExit(f"mismatch: {error}") from None

    seeds = SEEDS[:arguments.seeds]
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(place, conditions, case, table, seed, slope, conditions.folder / f"seed{seed}", state)
                   for seed in seeds]
        outcomes = [future.result() for future in futures]
    for outcome in outcomes:
        describe(outcome)

    spent = cpu + sum(outcome.cpu_s for outcome in outcomes)
    cycles = COLD_SETTLE_CYCLES + NOMINAL_CYCLES + sum(level.cycles for outcome in outcomes
                                                       for level in outcome.levels)
    own = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"* {spent / 60:.1f} core-minutes of ngspice over {cycles} reference cycles, "
          f"{sum(usage.ru_utime + usage.ru_stime for usage in own) / 60:.1f} for the whole bench")
    print("* seed: code, vctl and residual at T + 1.6 ps / T - 1.6 ps")
    for outcome in outcomes:
        if outcome.points:
            print(f"*   {outcome.seed}: code {outcome.code}, " + " / ".join(
                f"{100 * level.control:.2f}% {(level.point.error - target) * 1e12:+.2f} ps"
                for target, level in zip(TARGETS_S, outcome.points)))
        else:
            print(f"*   {outcome.seed}: not placed")
    if len(seeds) != len(SEEDS):
        print(f"* {len(seeds)} of {len(SEEDS)} seeds run, so no figure is printed")
        return

    done = [outcome for outcome in outcomes if outcome.points]
    failed = [outcome.seed for outcome in outcomes if not outcome.points]
    print_figure("placed_seeds", len(done))
    if done:
        points = [(outcome.seed, target, level.point) for outcome in done
                  for target, level in zip(TARGETS_S, outcome.points)]
        index, value = worst([worst(point.spacings)[1] for _, _, point in points])
        where, duty = worst([duty for _, _, point in points for duty in point.duties], key=duty_distance)
        seed, target, _ = points[index]
        duty_seed, duty_target, _ = points[where // len(PHASES)]
        print(f"* worst spacing at seed {seed}, T {target * 1e12:+.1f} ps; worst duty {duty:.2f}% at seed "
              f"{duty_seed}, T {duty_target * 1e12:+.1f} ps, on {PHASES[where % len(PHASES)]}")
        print_figure("spacing_error_placed_ps", abs(value) * 1e12)
    if failed:
        raise SystemExit(f"mismatch: seeds {', '.join(map(str, failed))} not placed at both T + 1.6 ps and "
                         f"T - 1.6 ps, so spacing_error_ps and duty_worst_pct are not measured")
    print_figure("spacing_error_ps", abs(value) * 1e12)
    print_figure("duty_worst_pct", duty)


if __name__ == "__main__":
    main()
