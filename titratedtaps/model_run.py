import concurrent.futures
import dataclasses
import math
import os
import re
import resource
import shutil
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from titratedtaps import model_deck
from titratedtaps.bench import FATAL, FINISHED, BenchError, print_figure
from titratedtaps.waveform import crossings

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "logic" / "dll_control"
PACKAGE = RTL / "dll_control_pkg.sv"
WRAPPER = ROOT / "logic" / "cosim" / "dll_control_cosim.v"
LIBRARY = "dll_control_cosim.so"
VLNGGEN = Path("/usr/local/share/ngspice/scripts/vlnggen")

# DECK
STEPS_PER_PERIOD = 200
MAX_STEP_S = 1.25e-12
COSIM_DELAY = "5p"
# d_source drops every event of its file when the first one after time zero comes earlier
# than about 0.15 ns, so no digital stimulus moves before this.
FIRST_EVENT_S = 0.5e-9
TIMEOUT_BASE_S = 300
TIMEOUT_PER_NS_S = 5

# ngspice goes on with every d_cosim output at 0 when the library does not load, and none of
# these lines match the usual fatal patterns.
LOAD_FAILED = re.compile(r"cannot open shared (library|object)|failed to load|error loading", re.I)

# COSIM BIT MAP, MSB first as the d_cosim instance lists them
COSIM_INPUTS = ("write", *(f"wdata{bit}" for bit in range(15, -1, -1)), *(f"addr{bit}" for bit in range(3, -1, -1)),
                "q5", "q4", "q3", "q2", "q1", "hi", "lo", "rst_n", "clk_bus", "clk_logic")
COSIM_OUTPUTS = (*(f"rdata{bit}" for bit in range(15, -1, -1)), "locked", "pfd_en", "preset",
                 *(f"icp{bit}" for bit in range(3, -1, -1)), *(f"c{bit}" for bit in range(3, -1, -1)))
BUS_DRIVEN = ("clk_bus", "rst_n", *(f"addr{bit}" for bit in range(3, -1, -1)),
              *(f"wdata{bit}" for bit in range(15, -1, -1)), "write")
CODE_BITS = tuple(f"c{bit}" for bit in range(3, -1, -1))
ICP_BITS = tuple(f"icp{bit}" for bit in range(3, -1, -1))
RDATA_BITS = tuple(f"rdata{bit}" for bit in range(15, -1, -1))
Q_BITS = ("q5", "q4", "q3", "q2", "q1")
TAPS = ("ph0", "ph1", "ph2", "ph3", "ph4", "ph5")
RECORDED = (*CODE_BITS, *ICP_BITS, "preset", "pfd_en", "locked", *RDATA_BITS, "lo", "hi", *Q_BITS, "rst_n")

# BENCHES
WORKERS = 4
NOMINAL_UNIT_A = 3e-6  # the pump's unit current by design; the fit's pump slopes are printed over it
REFERENCES_HZ = (2.0e9, 4.0e9)
# The whole CI run passes its 200 core-minutes, so the search steps its references by 0.2 GHz, as
# planned for that case, rather than 0.1.
SEARCH_STEP_HZ = 0.2e9
LOCK_LIMIT_CYCLES = 1500
RELEASE_ERROR_S = -5e-12  # line short, beyond the start-up hold's own arming time
RELEASE_TOLERANCE_S = (-9e-12, -3.5e-12)
RELEASE_TRIES = 3
PROBE_CYCLES = 8
PROBE_TRIES = 3
PROBE_TOLERANCE_S = 1e-12
PRESTEP_CYCLES = 6
DECAY_CONSTANTS = 6
DECAY_CYCLES = (20, 250)
# The step delays ph5 into the detector alone, through the detector's threshold. A step of every
# cell's speed reached the error over two cycles, because the cells remember the previous edge,
# and read a wider bandwidth than the loop's own.
STEP_DELAY_S = 0.7e-12
STEP_RANGE_S = (0.4e-12, 1.0e-12)
LEVEL_RAMP_S = 1e-12
EDGE_CLEARANCE = 0.2  # of a period, from a change of the fb level to any ph5 edge

# The detector's bridge takes fb's crossing at the first time point after it. Away from ph0's
# and ph5's own crossings those are 0.2 ps apart, which added up to a fifth to the late record's
# loop gain, so that record holds time points 0.02 ps apart around every expected detector edge.
DETECTOR_SPACING_S = 0.02e-12
DETECTOR_WINDOW_S = (-1.5e-12, 2.0e-12)  # around ph0's edge in lock

# Measuring points just inside the window. Below 25% the bias floor holds the starving current,
# so the delay gain collapses there, and a loop locking exactly at the edge can stall on it.
MEASURED_WINDOW = (0.27, 0.73)

# At the fine step below a settled loop ripples by under 0.01 ps a cycle, and by up to 0.03 ps
# at coarser steps. 0.05 ps between two five-cycle means is a tenth of the delay step.
SETTLED_S = 0.05e-12

# At a step of 0.3 ps or more the error takes numerical kicks of 0.1 to 0.7 ps every few tens
# of cycles, which swamp a 0.5 ps delay step and read as up to 12 dB of false peaking. They are
# gone at 0.2 ps.
FINE_STEP_S = 0.2e-12
FINE_CROSSING_S = 0.01e-12

# INTERFACE

@dataclasses.dataclass(frozen=True)
class Reference:
    frequency_hz: float
    stops: tuple = ()  # ((start_s, end_s), ...) held low, then restarted in phase
    edge_s: float = 15e-12

    @property
    def period_s(self):
        return 1 / self.frequency_hz


@dataclasses.dataclass(frozen=True)
class Fixed:
    code: int
    icp: int
    pfd_en_s: float
    preset_until_s: float = 0.0  # 0: never


@dataclasses.dataclass(frozen=True)
class Bus:
    period_s: float = 10e-9
    coherent_divider: int = 0  # >0: clk_bus is the reference divided by this
    reset_release_s: float = 2e-9
    writes: tuple = ()  # ((time_s, address, data), ...)
    reads: tuple = ()  # ((time_s, address), ...)


@dataclasses.dataclass
class Result:
    """One model run. The step functions hold (time_s, value) at every change, with None while a
    bit is unknown. reads holds (capture time_s, address, value)."""

    ph0_rise_s: np.ndarray
    ph5_rise_s: np.ndarray
    time_s: np.ndarray
    vctl: np.ndarray
    code: tuple
    icp: tuple
    preset: tuple
    pfd_en: tuple
    locked: tuple
    reads: tuple
    cpu_s: float
    simulated_s: float
    period_s: float = 0.0
    signals: dict = dataclasses.field(default_factory=dict)  # lo, hi, q ({q5..q1}) and rst_n as step functions
    tap_rise_s: tuple = ()  # rising edges of ph0 to ph5
    fb_rise_s: np.ndarray = dataclasses.field(default_factory=lambda: np.empty(0))  # ph5 as the detector sees it
    ph5_fall_s: np.ndarray = dataclasses.field(default_factory=lambda: np.empty(0))
    ph5_slope: float = math.nan  # V/s at mid supply, the median over ph5's rising edges

    def phase_errors(self, after_s=None):
        """ph5 edge n - ph0 edge n - T for every cycle whose ph5 edge comes after after_s, by
        default the first rise of pfd_en, so the first value is the first pair the PFD compares."""
        if after_s is None:
            after_s = first_rise(self.pfd_en)
            if after_s is None:
                raise BenchError("pfd_en never rises, so no cycle is compared")
        ph0, ph5 = self.pairs()
        kept = ph5 > after_s
        return ph5[kept] - ph0[kept] - self.period_s

    def detector_errors(self, after_s):
        """As phase_errors, with each ph5 edge taken where the detector's input fb crosses, which a
        threshold step on fb delays or advances."""
        ph0, fb = self.detector_pairs(after_s)
        return fb - ph0 - self.period_s

    def detector_pairs(self, after_s):
        """Each fb rising edge after after_s with the ph0 edge its ph5 edge came from."""
        ph0, ph5 = self.pairs()
        fb = np.asarray(self.fb_rise_s, dtype=float)
        if fb.size == 0:
            raise BenchError("the result holds no edges of the detector's input")
        if fb.size == 1:
            matched = np.full(ph5.shape, fb[0])
        else:
            nearest = np.clip(np.searchsorted(fb, ph5), 1, fb.size - 1)
            nearest = np.where(np.abs(fb[nearest - 1] - ph5) < np.abs(fb[nearest] - ph5), nearest - 1, nearest)
            matched = fb[nearest]
        if np.any(np.abs(matched - ph5) > self.period_s / 4):
            raise BenchError("a ph5 edge has no detector input edge within a quarter period")
        kept = matched > after_s
        return ph0[kept], matched[kept]

    def pairs(self):
        """Each ph5 rising edge with the ph0 edge it came from, traced through the taps."""
        if len(self.tap_rise_s) != 6:
            raise BenchError("the result holds no tap edges to trace")
        return traced_edges(self.tap_rise_s, self.period_s)

    def lock_time_s(self):
        return first_rise(self.locked)


# STEP FUNCTIONS

def first_rise(steps):
    """Time of the first change to 1 in a step function, or None."""
    previous = None
    for moment, value in steps:
        if value == 1 and previous != 1:
            return moment
        previous = value
    return None


def value_at(steps, moment):
    """The step function's value at moment (changes at moment included)."""
    value = None
    for changed, level in steps:
        if changed > moment:
            break
        value = level
    return value


def traced_edges(taps, period):
    """ph0 and ph5 rising edges paired by tracing each ph5 edge back through ph4 to ph1: every
    tap edge comes from the last edge of the tap before it. An edge the line lost, at start-up or
    in a line too long to finish its swings, then leaves no ph5 edge and moves no pairing.

    taps holds the rising edges of ph0 to ph5. A stage slower than a period, or two ph5 edges from
    one ph0 edge, can't be traced and fails.
    """
    if len(taps) != 6:
        raise BenchError(f"{len(taps)} taps given; tracing needs ph0 to ph5")
    taps = [np.asarray(edges, dtype=float) for edges in taps]
    for index, edges in enumerate(taps):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise BenchError(f"the ph{index} edges must be finite and rising")
    index = np.arange(len(taps[5]))
    alive = np.ones(len(taps[5]), dtype=bool)
    for tap in range(5, 0, -1):
        later, earlier = taps[tap][index], taps[tap - 1]
        before = np.searchsorted(earlier, later) - 1
        alive &= before >= 0
        before = np.where(alive, before, 0)
        if np.any(alive & (later - earlier[before] > period)):
            raise BenchError(f"a ph{tap} edge comes more than a period after its ph{tap - 1} edge, so the taps "
                             f"can't be traced")
        index = before
    sources = index[alive]
    if np.any(np.diff(sources) <= 0):
        raise BenchError("two ph5 edges trace back to one ph0 edge")
    return taps[0][sources], taps[5][alive]


# PUMP TABLE

LITERAL = re.compile(r"^(?:(\d+)\s*)?'\s*([sS]?)([dDhHbBoO])\s*([0-9a-fA-F_]+)$|^(\d+)$")


def _literal(text):
    match = LITERAL.match(text.strip())
    if not match:
        raise BenchError(f"PUMP_RESET: {text.strip()!r} is not a Verilog number")
    if match.group(5) is not None:
        return None, int(match.group(5))
    width = int(match.group(1)) if match.group(1) else None
    base = {"d": 10, "h": 16, "b": 2, "o": 8}[match.group(3).lower()]
    try:
        value = int(match.group(4).replace("_", ""), base)
    except ValueError:
        raise BenchError(f"PUMP_RESET: {text.strip()!r} is not a Verilog number") from None
    if width is not None and value >= 1 << width:
        raise BenchError(f"PUMP_RESET: {text.strip()!r} does not fit its width")
    return width, value


def pump_table(path=PACKAGE):
    """icp of bands 0 to 15 from PUMP_RESET in the logic's package: either a concatenation of
    sixteen 4-bit values, band 15 first, or one 64-bit value with band 0 in its low bits."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"can't read the pump table from {path}: {error.strerror}") from None
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found = re.findall(r"\bPUMP_RESET\s*=\s*([^;]*);", text)
    if len(found) != 1:
        raise BenchError(f"{path} assigns PUMP_RESET {len(found)} times, not once")
    value = found[0].strip()
    if value.startswith("{") and value.endswith("}"):
        items = [_literal(item) for item in value[1:-1].split(",")]
        if len(items) != 16 or any(width != 4 for width, _ in items):
            raise BenchError(f"PUMP_RESET in {path} is not sixteen 4-bit values")
        return tuple(entry for _, entry in reversed(items))
    width, number = _literal(value)
    if width != 64:
        raise BenchError(f"PUMP_RESET in {path} is neither sixteen 4-bit values nor one 64-bit value")
    return tuple((number >> (4 * band)) & 15 for band in range(16))


# BUILD

@dataclasses.dataclass(frozen=True)
class Build:
    osdi: tuple
    cosim: Path = None

    def present(self, cosim):
        paths = [*self.osdi, *([self.cosim] if cosim else [])]
        return all(path is not None and Path(path).is_file() for path in paths)


def rtl_sources():
    """The package first, the wrapper second, which names the library, then the other RTL."""
    others = sorted(path for path in RTL.glob("*.sv") if path != PACKAGE)
    sources = [PACKAGE, WRAPPER, *others]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing or not others:
        raise BenchError(f"dll_control sources missing: {', '.join(missing) or 'no module besides the package'}")
    return sources


def vlnggen():
    found = shutil.which("ngspice")
    candidates = [VLNGGEN]
    if found:
        candidates.append(Path(found).resolve().parent.parent / "share" / "ngspice" / "scripts" / "vlnggen")
    for candidate in candidates:
        if candidate.is_file():
            return candidate
    raise BenchError("ngspice's vlnggen script was not found, so dll_control can't be built for d_cosim")


def build_cosim(folder, timeout_s=900):
    """Build dll_control for d_cosim with Verilator in a fresh folder and return the library."""
    if shutil.which("ngspice") is None or shutil.which("verilator") is None:
        raise BenchError("ngspice and verilator must both be on the path to build dll_control for d_cosim")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = ["ngspice", "--", str(vlnggen()), "--timescale", "1ps/1ps", "--top-module", "dll_control_cosim",
               *map(str, rtl_sources())]
    log = folder / "vlnggen.log"
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the Verilator build ran over {timeout_s} s in {folder}") from None
    log.write_text(done.stdout + done.stderr)

    # vlnggen returns 0 when Verilator fails, so only the library shows success.
    library = folder / LIBRARY
    if done.returncode != 0 or not library.is_file():
        raise BenchError(f"the Verilator build of dll_control made no {LIBRARY}; see {log}")
    return library


def build(folder, cosim=True):
    folder = Path(folder).resolve()
    osdi = tuple(model_deck.compile_models(folder / "osdi"))
    return Build(osdi, build_cosim(folder / "cosim") if cosim else None)


_shared = {}
_shared_lock = threading.Lock()


def shared_build(folder, cosim):
    """One build a process, made in the first caller's folder and rebuilt if its files went."""
    with _shared_lock:
        found = _shared.get("build")
        if found is None or not found.present(cosim):
            found = build(Path(folder) / "build", cosim)
            _shared["build"] = found
        return found


# REFERENCE

def reference_starts(reference, stop_s):
    """Start times of the reference's pulses before stop_s. Pulse n rises at (n + 1/2) T, and a
    pulse that would meet a stop is left out whole, so the reference restarts in phase."""
    period, edge = _reference_timing(reference)
    count = int(math.ceil(stop_s / period)) + 1
    starts = (np.arange(count) + 0.5) * period
    keep = starts < stop_s
    for start, end in reference.stops:
        keep &= ~((starts < end) & (starts + period / 2 + edge > start))
    return starts[keep]


def _reference_timing(reference):
    frequency, edge = reference.frequency_hz, reference.edge_s
    if not (_finite(frequency) and frequency > 0):
        raise BenchError(f"reference frequency {frequency!r} must be a positive number")
    period = 1 / frequency
    if not (_finite(edge) and 0 < edge < period / 4):
        raise BenchError(f"reference edge {edge!r} s must be positive and under a quarter period")
    for stop in reference.stops:
        if len(stop) != 2 or not all(_finite(value) for value in stop) or not 0 <= stop[0] < stop[1]:
            raise BenchError(f"reference stop {stop!r} must be (start_s, end_s) with start before end")
    return period, edge


def _pwl(name, plus, minus, points):
    pairs = [f"{moment:.12g} {value:.6g}" for moment, value in points]
    lines = [f"{name} {plus} {minus} pwl("]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def reference_source(reference, stop_s, vdd):
    period, edge = _reference_timing(reference)
    points = [(0.0, 0.0)]
    for start in reference_starts(reference, stop_s):
        points += [(start, 0.0), (start + edge, vdd), (start + period / 2, vdd), (start + period / 2 + edge, 0.0)]
    return _pwl("Vref", "ref", "0", points)


def fb_source(shift):
    """The source from ph5 to the detector's input fb: 0 V, or ((time_s, volts), ...) piecewise
    linear. A positive level lowers fb, which delays ph5's rising edge into the detector."""
    if shift is None:
        return "Vfb ph5 fb 0"
    try:
        points = [(float(moment), float(value)) for moment, value in shift]
    except (TypeError, ValueError):
        raise BenchError(f"fb shift {shift!r} must be ((time_s, volts), ...)") from None
    if not points or any(not (_finite(t) and _finite(v)) for t, v in points):
        raise BenchError("every fb shift point must be a finite time and level")
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise BenchError("fb shift times must rise")
    if points[0][0] > 0:
        points.insert(0, (0.0, points[0][1]))
    return _pwl("Vfb", "ph5", "fb", points)


def speed_source(speed):
    if isinstance(speed, (int, float)) and not isinstance(speed, bool):
        if not (_finite(speed) and speed > 0):
            raise BenchError(f"speed {speed!r} must be a positive number")
        return f"Vspeed speed 0 {speed:.10g}"
    try:
        points = [(float(moment), float(value)) for moment, value in speed]
    except (TypeError, ValueError):
        raise BenchError(f"speed {speed!r} must be a number or ((time_s, value), ...)") from None
    if not points or any(not (_finite(t) and _finite(v) and v > 0) for t, v in points):
        raise BenchError("every speed point must be a finite time and a positive value")
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise BenchError("speed times must rise")
    if points[0][0] > 0:
        points.insert(0, (0.0, points[0][1]))
    return _pwl("Vspeed", "speed", "0", points)


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# DIGITAL STIMULUS

def stimulus_file(columns, initial, events):
    """d_source text: a row at time zero, then one row at each event time. events holds
    (time_s, column, level)."""
    state = dict(initial)
    missing = set(columns) - set(state)
    if missing:
        raise BenchError(f"no initial level for {', '.join(sorted(missing))}")
    rows = [(0.0, dict(state))]
    for moment, column, level in sorted(events, key=lambda event: event[0]):
        if column not in state or level not in (0, 1):
            raise BenchError(f"stimulus event {column}={level!r} is not a known column and a logic level")
        if moment < FIRST_EVENT_S:
            raise BenchError(f"stimulus event {column} at {moment:g} s comes before {FIRST_EVENT_S:g} s, which "
                             f"d_source can't follow")
        state[column] = level
        if rows[-1][0] == moment:
            rows[-1] = (moment, dict(state))
        else:
            rows.append((moment, dict(state)))
    lines = ["* " + " ".join(columns)]
    lines += [f"{moment:.12g} " + " ".join(f"{levels[column]}s" for column in columns) for moment, levels in rows]
    return "\n".join(lines) + "\n"


def bus_clock(control, reference, stop_s):
    """Rising and falling edges of clk_bus: free running, or the reference divided from its own
    edges (mid swing), so the coherent bus stops with the reference."""
    if control.coherent_divider:
        divider = control.coherent_divider
        if not isinstance(divider, int) or divider < 2:
            raise BenchError(f"coherent_divider {divider!r} must be a whole number of 2 or more")
        middles = reference_starts(reference, stop_s) + reference.edge_s / 2
        middles = middles[middles >= FIRST_EVENT_S]
        index = np.arange(len(middles))
        return middles[index % divider == 0], middles[index % divider == divider // 2]
    period = control.period_s
    if not (_finite(period) and period > 0):
        raise BenchError(f"bus period {period!r} must be a positive number")
    rises = FIRST_EVENT_S + period / 2 + period * np.arange(int(stop_s / period) + 1)
    return rises, rises + period / 2


def bus_transactions(control, falls):
    """Slots of the bus writes and reads: each starts at the first free falling edge of clk_bus at
    or after its time and lasts one bus cycle, so exactly one rising edge takes it. Returns the
    events and the reads as (capture time, address)."""
    operations = [(float(moment), "write", address, data) for moment, address, data in control.writes]
    operations += [(float(moment), "read", address, None) for moment, address in control.reads]
    operations.sort(key=lambda operation: operation[0])
    events, reads, slot = [], [], 0
    for moment, kind, address, data in operations:
        if not (isinstance(address, int) and 0 <= address < 16):
            raise BenchError(f"bus address {address!r} must be 0 to 15")
        if kind == "write" and not (isinstance(data, int) and 0 <= data < 1 << 16):
            raise BenchError(f"bus data {data!r} must be 0 to 65535")
        slot = max(slot, int(np.searchsorted(falls, moment)))
        if slot + 1 >= len(falls):
            raise BenchError(f"the bus {kind} at {moment:g} s has no whole bus cycle before the run ends")
        start, end = falls[slot], falls[slot + 1]
        events += [(start, f"addr{bit}", (address >> bit) & 1) for bit in range(4)]
        if kind == "write":
            events += [(start, f"wdata{bit}", (data >> bit) & 1) for bit in range(16)]
            events += [(start, "write", 1), (end, "write", 0)]
        else:
            reads.append((end, address))
        slot += 1
    return events, reads


def bus_stimulus(control, reference, stop_s):
    release = control.reset_release_s
    if not (_finite(release) and release >= FIRST_EVENT_S):
        raise BenchError(f"reset_release_s {release!r} must be at least {FIRST_EVENT_S:g} s")
    rises, falls = bus_clock(control, reference, stop_s)
    events = [(moment, "clk_bus", 1) for moment in rises] + [(moment, "clk_bus", 0) for moment in falls]
    events.append((release, "rst_n", 1))
    transactions, reads = bus_transactions(control, falls)
    events += transactions
    initial = {column: 0 for column in BUS_DRIVEN}
    return stimulus_file(BUS_DRIVEN, initial, events), reads


# DECK

def control_lines(control, folder, name):
    """The netlist lines that drive the model's digital controls."""
    if isinstance(control, Fixed):
        for label, value in (("code", control.code), ("icp", control.icp)):
            if not (isinstance(value, int) and 0 <= value < 16):
                raise BenchError(f"fixed {label} {value!r} must be 0 to 15")
        lines = [".model run_high d_pullup(load=0)", ".model run_low d_pulldown(load=0)"]
        for prefix, value in (("c", control.code), ("icp", control.icp)):
            lines += [f"A{prefix}{bit} {prefix}{bit} {'run_high' if (value >> bit) & 1 else 'run_low'}"
                      for bit in range(4)]
        events, initial = [], {}
        for column, moment, rising in (("pfd_en", control.pfd_en_s, True), ("preset", control.preset_until_s, False)):
            if not _finite(moment):
                raise BenchError(f"fixed {column} time {moment!r} is not a number")
            if moment <= 0:
                lines.append(f"A{column} {column} {'run_high' if rising else 'run_low'}")
            else:
                initial[column] = 0 if rising else 1
                events.append((moment, column, 1 if rising else 0))
        if events:
            columns = tuple(initial)
            (Path(folder) / f"{name}_controls.txt").write_text(stimulus_file(columns, initial, events))
            lines += [f'.model run_controls d_source(input_file="{name}_controls.txt")',
                      f"Acontrols [{' '.join(columns)}] run_controls"]
        return lines
    raise BenchError(f"control {control!r} is neither Fixed nor Bus")


def cosim_lines(library, name):
    return [f'.model run_cosim d_cosim(simulation="{library}" delay={COSIM_DELAY})',
            f"Acosim [{' '.join(COSIM_INPUTS)}] [{' '.join(COSIM_OUTPUTS)}] run_cosim",
            f'.model run_bus d_source(input_file="{name}_bus.txt")',
            f"Abus [{' '.join(BUS_DRIVEN)}] run_bus",
            ".model run_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)",
            "Alocked_level [locked] [locked_level] run_level"]


def deck_text(fit, name, reference, stop_s, control_netlist, speed, vctl_start, max_step_s, stop_when_locked,
              recorded, crossing_step=model_deck.CROSSING_STEP, fb_shift=None, reltol=None):
    vdd = model_deck.checked(fit)["vdd"]
    start = 0.0 if vctl_start is None else vctl_start
    if reltol is not None and not (_finite(reltol) and 0 < reltol < 1):
        raise BenchError(f"reltol {reltol!r} must lie between 0 and 1")
    if not _finite(start):
        raise BenchError(f"vctl_start {vctl_start!r} is not a number")
    ports = "ref speed c0 c1 c2 c3 icp0 icp1 icp2 icp3 preset pfd_en ph0 ph1 ph2 ph3 ph4 ph5 fb vctl clk_logic lo hi " \
            "q1 q2 q3 q4 q5 vdd 0"
    control = ["set num_threads=1", "set filetype=binary"]
    if stop_when_locked:
        control.append("stop when v(locked_level) > 0.5")
    control += ["run", f"write {name}.raw {' '.join(f'v({tap})' for tap in TAPS)} v(fb) v(vctl)"]
    if recorded:
        control.append(f"eprvcd {' '.join(recorded)} > {name}.vcd")
    return "\n".join([
        f"titratedtaps model loop {name}",
        model_deck.includes(fit, crossing_step).rstrip(),
        ".option method=trap" + ("" if reltol is None else f" reltol={reltol:.6g}"),
        "",
        "* SUPPLY, REFERENCE AND SPEED",
        f"Vsupply vdd 0 {vdd:.10g}",
        reference_source(reference, stop_s, vdd),
        speed_source(speed),
        fb_source(fb_shift),
        "",
        "* LOOP",
        f"Xloop {ports} dll_model",
        f".ic v(vctl)={start:.10g}",
        "",
        "* CONTROLS",
        *control_netlist,
        "",
        f".tran {max_step_s:.6g} {stop_s:.12g} 0 {max_step_s:.6g}",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


# NGSPICE

def run_deck(text, folder, name, timeout_s, stop_allowed=False):
    """Run a deck in batch mode and return (log, CPU seconds of ngspice alone).

    The checks follow titratedtaps.bench.run_ngspice. A run ended by `stop when` prints no row
    count, so it passes only when stop_allowed and the log shows the condition met.
    """
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    command = ["ngspice", "-b", deck.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]

    # wait4 gives this child's own CPU time, which a pool of runs can't get from RUSAGE_CHILDREN.
    with log.open("w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        deadline = time.monotonic() + timeout_s
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                process.returncode = -9
                raise BenchError(f"ngspice ran over {timeout_s:g} s on {deck}; see {log}")
            time.sleep(0.05)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    text = log.read_text(errors="replace")
    fatal = [line.strip() for line in text.splitlines() if FATAL.search(line) or LOAD_FAILED.search(line)]
    if fatal:
        raise BenchError(f"ngspice failed on {deck}: {fatal[0]}; see {log}")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode} on {deck}; see {log}")
    stopped = stop_allowed and re.search(r"condition met: stop\s+when", text)
    if not (FINISHED.search(text) or stopped):
        raise BenchError(f"ngspice finished no analysis on {deck}; see {log}")
    return text, cpu


def read_raw(path, names):
    """The vectors of an ngspice binary raw file of real data, by name, time first."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    found = {key: re.search(rf"^{key}:\s*(\d+)", header, re.M) for key in ("No. Variables", "No. Points")}
    if not all(found.values()) or "Flags: real" not in header:
        raise BenchError(f"{path}: the raw header lacks its counts or is not real data")
    variables, points = (int(match.group(1)) for match in found.values())
    listed = re.findall(r"^[ \t]+(\d+)[ \t]+(\S+)[ \t]+\S+", header.split("\nVariables:", 1)[-1], re.M)
    columns = [label.lower() for _, label in listed]
    if len(columns) != variables:
        raise BenchError(f"{path}: {len(columns)} variables listed where the header counts {variables}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * variables * points or points < 2:
        raise BenchError(f"{path}: {len(body)} bytes of data, not {points} points of {variables} doubles")
    table = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: data not finite or time not rising")
    vectors = {}
    for name in ("time", *names):
        if name.lower() not in columns:
            raise BenchError(f"{path} holds no vector {name}")
        vectors[name] = table[:, columns.index(name.lower())].copy()
    return vectors


def read_vcd(path):
    """Value changes of one-bit signals from an eprvcd file: {name: [(time_s, level), ...]} with
    level 0, 1 or None for x and z."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}") from None
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s+\$end", text)
    if not scale or "$enddefinitions" not in text:
        raise BenchError(f"{path}: no timescale or definitions in the VCD header")
    multiple, per_second = int(scale.group(1)), {"fs": 1e15, "ps": 1e12, "ns": 1e9, "us": 1e6, "ms": 1e3, "s": 1.0}[scale.group(2)]
    codes = {}
    for width, code, label in re.findall(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", text):
        if width != "1":
            raise BenchError(f"{path}: {label} is {width} bits wide; only single bits are read")
        codes[code] = label
    changes = {label: [] for label in codes.values()}
    moment = 0.0
    for number, line in enumerate(text.split("$enddefinitions", 1)[1].splitlines()[1:], start=1):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                moment = int(line[1:]) * multiple / per_second
            except ValueError:
                raise BenchError(f"{path}: bad time {line!r}") from None
            continue
        level, code = line[0].lower(), line[1:]
        if level not in "01xz" or code not in codes:
            raise BenchError(f"{path}: can't read the change {line!r}")
        changes[codes[code]].append((moment, None if level in "xz" else int(level)))
    return changes


def word_steps(changes, bits):
    """Step function of a word whose bits are listed MSB first, one entry at every change."""
    for bit in bits:
        if bit not in changes or not changes[bit]:
            raise BenchError(f"the record holds no value of {bit}")
    moments = sorted({moment for bit in bits for moment, _ in changes[bit]})
    steps = []
    for moment in moments:
        levels = [value_at(changes[bit], moment) for bit in bits]
        value = None if any(level is None for level in levels) else int("".join(map(str, levels)), 2)
        if not steps or steps[-1][1] != value:
            steps.append((moment, value))
    return tuple(steps)


# SIMULATION

def simulate(fit, folder, name, reference, stop_s, control, speed=1.0, vctl_start=None, stop_when_locked=False,
             build=None, max_step_s=None, timeout_s=None, crossing_step_s=None, fb_shift=None, reltol=None):
    """speed: a number, or ((time_s, value), ...) piecewise linear, scaling every cell's current.
    fb_shift: None, or ((time_s, volts), ...) piecewise linear, lowering ph5 into the detector (fb_source).
    vctl_start: initial vctl in volts (None: 0 V). Runs the model deck in folder and returns Result.
    build: the compiled model and cosim library (Build); by default one is made for the process.
    max_step_s defaults to T/200 but at most 1.25 ps, and crossing_step_s, the step at the ph0 and
    ph5 crossings, to the model's own 0.2 ps. reltol, when given, replaces ngspice's 1e-3. Runs
    sharing a folder must not run at once."""
    # The deck names the cosim library by path, and a relative one fails to load.
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise BenchError(f"run name {name!r} must be letters, digits and underscores")
    period, _ = _reference_timing(reference)
    if not (_finite(stop_s) and stop_s > 0):
        raise BenchError(f"stop_s {stop_s!r} must be a positive number")
    is_bus = isinstance(control, Bus)
    if stop_when_locked and not is_bus:
        raise BenchError("stop_when_locked needs dll_control, a Bus control")
    build = build or shared_build(folder, is_bus)
    if is_bus and build.cosim is None:
        raise BenchError("a Bus run needs a build with the cosim library")
    model_deck.write_spiceinit(folder, build.osdi)

    reads = []
    if is_bus:
        text, reads = bus_stimulus(control, reference, stop_s)
        (folder / f"{name}_bus.txt").write_text(text)
        netlist, recorded = cosim_lines(build.cosim, name), RECORDED
    else:
        netlist, recorded = control_lines(control, folder, name), ()
    step = max_step_s or min(period / STEPS_PER_PERIOD, MAX_STEP_S)
    deck = deck_text(fit, name, reference, stop_s, netlist, speed, vctl_start, step, stop_when_locked, recorded,
                     crossing_step_s or model_deck.CROSSING_STEP, fb_shift, reltol)
    timeout = timeout_s or TIMEOUT_BASE_S + TIMEOUT_PER_NS_S * stop_s * 1e9
    _, cpu = run_deck(deck, folder, name, timeout, stop_allowed=stop_when_locked)

    waves = read_raw(folder / f"{name}.raw", (*(f"v({tap})" for tap in TAPS), "v(fb)", "v(vctl)"))
    time_s = waves["time"]
    vdd = model_deck.checked(fit)["vdd"]
    if is_bus:
        changes = read_vcd(folder / f"{name}.vcd")
        steps = {label: word_steps(changes, bits) for label, bits in
                 (("code", CODE_BITS), ("icp", ICP_BITS), ("preset", ("preset",)), ("pfd_en", ("pfd_en",)),
                  ("locked", ("locked",)))}
        signals = {label: word_steps(changes, bits) for label, bits in
                   (("lo", ("lo",)), ("hi", ("hi",)), ("q", Q_BITS), ("rst_n", ("rst_n",)))}
        data = word_steps(changes, RDATA_BITS)
        captured = tuple((float(moment), address, value_at(data, moment)) for moment, address in reads)
    else:
        steps = {"code": ((0.0, control.code),), "icp": ((0.0, control.icp),),
                 "preset": ((0.0, 1), (control.preset_until_s, 0)) if control.preset_until_s > 0 else ((0.0, 0),),
                 "pfd_en": ((0.0, 0), (control.pfd_en_s, 1)) if control.pfd_en_s > 0 else ((0.0, 1),),
                 "locked": ((0.0, 0),)}
        signals, captured = {}, ()

    # A run stopped early counts only if it stopped at lock.
    ended = float(time_s[-1])
    if ended < stop_s * (1 - 1e-9) and not (stop_when_locked and value_at(steps["locked"], ended) == 1):
        raise BenchError(f"{name} ended at {ended:g} s, before {stop_s:g} s and not at lock")

    # Reads due after a stop at lock never happened.
    captured = tuple(read for read in captured if read[0] <= ended)
    taps = tuple(crossings(time_s, waves[f"v({tap})"], vdd / 2, "rise") for tap in TAPS)
    ph5 = waves["v(ph5)"]
    return Result(ph0_rise_s=taps[0], ph5_rise_s=taps[5], time_s=time_s, vctl=waves["v(vctl)"], reads=captured,
                  cpu_s=cpu, simulated_s=ended, period_s=period, signals=signals, tap_rise_s=taps,
                  fb_rise_s=crossings(time_s, waves["v(fb)"], vdd / 2, "rise"),
                  ph5_fall_s=crossings(time_s, ph5, vdd / 2, "fall"), ph5_slope=edge_slope(time_s, ph5, taps[5]),
                  **steps)


def edge_slope(time_s, wave, edges, span_s=STEP_DELAY_S):
    """Median slope of wave over span_s either side of each edge, nan without an edge inside the
    record."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges - span_s > time_s[0]) & (edges + span_s < time_s[-1])]
    if not edges.size:
        return math.nan
    rise = np.interp(edges + span_s, time_s, wave) - np.interp(edges - span_s, time_s, wave)
    return float(np.median(rise / (2 * span_s)))


# BANDWIDTH BENCH

@dataclasses.dataclass(frozen=True)
class BandRun:
    code: int
    icp: int
    edge: str  # "low" near 25% or the slowest reference, "high" near 75% or the fastest
    frequency_hz: float
    vctl: float
    window_edge: bool  # False where the reference range ends inside the measured window

    @property
    def label(self):
        return f"band{self.code:02d}_{self.edge}"


def band_runs(fit, table, references_hz=REFERENCES_HZ, measured=MEASURED_WINDOW):
    """Both ends of the references each band serves with vctl inside the window, measured at the
    measured window's edges or at the end of the reference range where that reaches past them.
    A band that serves the range only between the two windows is measured once, at the reference
    nearest the measured window."""
    values = model_deck.checked(fit)
    vdd = values["vdd"]
    low, high = values["low"] * vdd, values["high"] * vdd
    inner_low, inner_high = measured[0] * vdd, measured[1] * vdd
    if not low < inner_low < inner_high < high:
        raise BenchError(f"the measured window {measured} must lie inside {values['low']:g} to {values['high']:g}")
    if len(table) != 16:
        raise BenchError(f"the pump table has {len(table)} entries, not 16")
    slowest, fastest = references_hz
    runs = []
    for code in range(16):
        long_delay = model_deck.delay_d5(fit, code, low, values)
        short_delay = model_deck.delay_d5(fit, code, high, values)
        if not long_delay > short_delay > 0:
            raise BenchError(f"code {code}: the delay does not fall across the window "
                             f"({long_delay * 1e12:.1f} ps at {low:.3f} V, {short_delay * 1e12:.1f} ps at {high:.3f} V)")
        if max(slowest, 1 / long_delay) > min(fastest, 1 / short_delay):
            continue

        inner_long = model_deck.delay_d5(fit, code, inner_low, values)
        inner_short = model_deck.delay_d5(fit, code, inner_high, values)
        start, end = max(slowest, 1 / inner_long), min(fastest, 1 / inner_short)
        if start > end:
            edge, frequency = ("low", fastest) if fastest < 1 / inner_long else ("high", slowest)
            runs.append(BandRun(code, table[code], edge, frequency, lock_point(fit, code, 1 / frequency, values), False))
            continue
        for edge, frequency, edge_vctl in (("low", start, inner_low), ("high", end, inner_high)):
            at_edge = math.isclose(frequency, 1 / inner_long if edge == "low" else 1 / inner_short, rel_tol=1e-12)
            vctl = edge_vctl if at_edge else lock_point(fit, code, 1 / frequency, values)
            runs.append(BandRun(code, table[code], edge, frequency, vctl, at_edge))
    if not runs:
        raise BenchError(f"no band serves a reference from {slowest / 1e9:g} to {fastest / 1e9:g} GHz inside its window")
    return runs


def lock_point(fit, code, delay, values=None):
    """vctl at which the fit's five-cell delay equals delay, by bisection inside the window."""
    values = values or model_deck.checked(fit)
    low, high = values["low"] * values["vdd"], values["high"] * values["vdd"]
    if not model_deck.delay_d5(fit, code, high, values) <= delay <= model_deck.delay_d5(fit, code, low, values):
        raise BenchError(f"code {code} can't give {delay * 1e12:.1f} ps inside its window")
    for _ in range(60):
        middle = (low + high) / 2
        if model_deck.delay_d5(fit, code, middle, values) > delay:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def decay_cycles(gain):
    if not (_finite(gain) and gain > 0):
        raise BenchError(f"loop gain {gain!r} per cycle is not positive")
    return int(min(max(math.ceil(DECAY_CONSTANTS / min(gain, 1.0)), DECAY_CYCLES[0]), DECAY_CYCLES[1]))


def probe_start(fit, folder, run, build, start, gain_per_volt):
    """vctl at which the open line is RELEASE_ERROR_S off, found by short runs with the PFD off
    from start. The fit's delay misses the model's own by a few ps, which is most of the release.
    Returns that vctl and the probes' results."""
    values = model_deck.checked(fit)
    floor = values["low"] * values["vdd"]
    reference = Reference(run.frequency_hz)
    stop = PROBE_CYCLES * reference.period_s
    probes = []
    for attempt in range(PROBE_TRIES):
        result = simulate(fit, folder, f"{run.label}_probe{attempt}", reference, stop,
                          Fixed(run.code, run.icp, 2 * stop), vctl_start=start, build=build,
                          max_step_s=FINE_STEP_S, crossing_step_s=FINE_CROSSING_S)
        probes.append(result)
        errors = result.phase_errors(after_s=stop / 2)
        if len(errors) < 2:
            raise BenchError(f"{run.label}: the probe at {start:.4f} V gave {len(errors)} cycles")
        offset = errors[-1] - RELEASE_ERROR_S
        if abs(offset) <= PROBE_TOLERANCE_S:
            break
        start += offset / gain_per_volt

        # Below the window the bias floor holds the delay, so no release from there pulls in.
        if start < floor:
            delay = reference.period_s + errors[-1] - (run.vctl - float(result.vctl[0])) * gain_per_volt
            raise OutsideWindow(f"{run.label}: the model's line is {-errors[-1] * 1e12:.2f} ps short at "
                                f"{result.vctl[0]:.4f} V and needs vctl below the window's {floor:.4f} V to be "
                                f"{-RELEASE_ERROR_S * 1e12:g} ps short, so it can't lock at "
                                f"{run.frequency_hz / 1e9:.4f} GHz", delay)
    return start, probes


class OutsideWindow(BenchError):
    """The model's own line puts a band's lock point outside the window at the run's reference.
    delay is the model line's five-cell delay at the run's vctl, from the probe."""

    def __init__(self, message, delay):
        super().__init__(message)
        self.delay = delay


def retargeted(run, delay, references_hz=REFERENCES_HZ):
    """The run moved to the reference whose period is the model line's own delay at the run's
    vctl, where the fit's delay put it elsewhere; None where that reference lies outside the range."""
    if not (_finite(delay) and delay > 0):
        raise BenchError(f"{run.label}: the probe gave a delay of {delay!r} s")
    frequency = 1 / delay
    if not references_hz[0] <= frequency <= references_hz[1]:
        return None
    return dataclasses.replace(run, frequency_hz=frequency)


@dataclasses.dataclass
class Steps:
    """The detector's errors of one band's run from pfd_en on, split at the changes of the fb level."""

    release: np.ndarray
    late: np.ndarray  # ph5 delayed into the detector
    early: np.ndarray  # and back to its own timing
    level: float  # V on fb
    results: list  # every probe and try, the last try last

    @property
    def late_step_s(self):
        return float(self.late[0] - np.mean(self.release[-5:]))

    @property
    def early_step_s(self):
        return float(self.early[0] - np.mean(self.late[-5:]))


def phase_step(fit, folder, run, build):
    """Lock from a small release error with the line short, then delay ph5 into the detector by
    about STEP_DELAY_S for one record and return it to its own timing for another. The release
    starts where short open runs put the line RELEASE_ERROR_S short, and it is retried from a
    corrected vctl while its first compared error lies outside RELEASE_TOLERANCE_S. Returns Steps.
    """
    period = 1 / run.frequency_hz
    gain_per_volt = model_deck.delay_gain(fit, run.code, run.vctl)
    if gain_per_volt <= 0:
        raise BenchError(f"code {run.code} has no delay gain at {run.vctl:.3f} V")
    cycles = decay_cycles(model_deck.loop_gain(fit, run.code, run.icp, run.vctl))
    reference = Reference(run.frequency_hz)
    enable = (PRESTEP_CYCLES + 0.2) * period

    start, probes = probe_start(fit, folder, run, build, run.vctl - RELEASE_ERROR_S / gain_per_volt, gain_per_volt)
    offset = ph0_offset(probes[-1], reference)
    changes, stop = step_times(reference, offset, cycles)
    level = fb_level(probes[-1].ph5_slope)
    expected = ph0_edges(reference, offset, *changes)
    shift = level_steps(changes, level, detector_points(expected))

    results = []
    for attempt in range(RELEASE_TRIES):
        result = simulate(fit, folder, f"{run.label}_{attempt}", reference, stop, Fixed(run.code, run.icp, enable),
                          vctl_start=start, build=build, max_step_s=FINE_STEP_S, crossing_step_s=FINE_CROSSING_S,
                          fb_shift=shift)
        results.append(result)
        ph0, fb = result.detector_pairs(enable)
        release, late, early = split_records(fb, fb - ph0 - period, changes)
        if RELEASE_TOLERANCE_S[0] <= release[0] <= RELEASE_TOLERANCE_S[1]:
            break
        start += (release[0] - RELEASE_ERROR_S) / gain_per_volt
    else:
        raise BenchError(f"{run.label}: the first compared error stayed at {release[0] * 1e12:.2f} ps after "
                         f"{RELEASE_TRIES} tries, outside {RELEASE_TOLERANCE_S[0] * 1e12:g} to "
                         f"{RELEASE_TOLERANCE_S[1] * 1e12:g} ps")

    check_clear(changes, result.ph5_rise_s, result.ph5_fall_s, period)
    check_detector_window(split_records(fb, fb, changes)[1], expected)
    if abs(np.mean(release[-5:])) > abs(release[0]) / 2:
        raise BenchError(f"{run.label}: the loop did not pull in the release error, which went from "
                         f"{release[0] * 1e12:.2f} ps to {np.mean(release[-5:]) * 1e12:.2f} ps")
    for what, errors in (("release", release), ("late record", late), ("early record", early)):
        check_settled(errors, f"{run.label} {what}")
    steps = Steps(release, late, early, level, [*probes, *results])
    for what, step, sign in (("late", steps.late_step_s, 1), ("early", steps.early_step_s, -1)):
        if not STEP_RANGE_S[0] <= sign * step <= STEP_RANGE_S[1]:
            raise BenchError(f"{run.label}: the {what} step of ph5 into the detector measured {step * 1e12:+.3f} ps "
                             f"at {level * 1e3:.3f} mV on fb, outside {sign * STEP_RANGE_S[0] * 1e12:+g} to "
                             f"{sign * STEP_RANGE_S[1] * 1e12:+g} ps")
    return steps


def ph0_offset(result, reference):
    """ph0's rising edge after the reference's mid swing in lock, from a run with the PFD off: the
    input dummy's delay in its last cycles, scaled by the period over the line's own delay."""
    period, edge = _reference_timing(reference)
    ph0, ph5 = result.pairs()
    if len(ph0) < 3:
        raise BenchError(f"{len(ph0)} traced cycles can't give the input dummy's delay")
    middles = reference_starts(reference, result.simulated_s) + edge / 2
    before = np.searchsorted(middles, ph0[-3:]) - 1
    if np.any(before < 0):
        raise BenchError("a ph0 edge comes before the reference's first edge")
    dummy = float(np.median(ph0[-3:] - middles[before]))
    line = float(np.median(ph5[-3:] - ph0[-3:]))
    offset = dummy * period / line
    if not 0 < offset < period:
        raise BenchError(f"the input dummy's delay of {dummy * 1e12:.1f} ps against {line * 1e12:.1f} ps of line "
                         f"puts ph0 {offset * 1e12:.1f} ps after the reference, outside one period")
    return offset


def step_times(reference, offset, cycles):
    """The two changes of the fb level and the run's end. Each record runs cycles + 2 cycles, and
    each change comes a quarter period before a ph0 edge, which in lock is also a ph5 edge, so
    halfway through ph5's low half. offset is ph0's edge after the reference's mid swing."""
    period, edge = _reference_timing(reference)
    if not (_finite(offset) and 0 < offset < period):
        raise BenchError(f"ph0 offset {offset!r} s must lie within one period")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise BenchError(f"record of {cycles!r} cycles must be a positive whole number")
    record = cycles + 2
    on = (PRESTEP_CYCLES + record + 0.25) * period + edge / 2 + offset
    off = on + record * period
    return (on, off), off + record * period


def ph0_edges(reference, offset, start_s, end_s):
    """ph0's rising edges from start_s to end_s in lock, offset after the reference's mid swing."""
    _, edge = _reference_timing(reference)
    edges = reference_starts(reference, end_s) + edge / 2 + offset
    return edges[(edges > start_s) & (edges < end_s)]


def detector_points(centres, window=DETECTOR_WINDOW_S, spacing=DETECTOR_SPACING_S):
    """Time points spacing apart over window around every centre."""
    grid = np.arange(window[0], window[1] + spacing / 2, spacing)
    return (np.asarray(centres, dtype=float)[:, None] + grid[None, :]).ravel()


def check_detector_window(edges, centres, window=DETECTOR_WINDOW_S):
    """Every detector edge must fall in the fine window around its nearest expected ph0 edge."""
    edges, centres = np.asarray(edges, dtype=float), np.asarray(centres, dtype=float)
    if not centres.size:
        raise BenchError("no ph0 edge is expected in the late record")
    nearest = np.abs(edges[:, None] - centres[None, :]).argmin(axis=1)
    distance = edges - centres[nearest]
    outside = (distance < window[0]) | (distance > window[1])
    if np.any(outside):
        worst = distance[outside][np.abs(distance[outside]).argmax()]
        raise BenchError(f"a detector edge of the late record came {worst * 1e12:+.2f} ps from ph0's expected edge, "
                         f"outside the fine time points from {window[0] * 1e12:+g} to {window[1] * 1e12:+g} ps")


def fb_level(slope, delay=STEP_DELAY_S):
    """The fb level that delays ph5's rising edge into the detector by delay, from ph5's slope at
    mid supply (V/s)."""
    if not (_finite(slope) and slope > 0):
        raise BenchError(f"ph5's slope at mid supply is {slope!r} V/s, so no fb level can be sized")
    return slope * delay


def level_steps(changes, level, held=(), ramp_s=LEVEL_RAMP_S):
    """The fb shift for fb_source: level from the first change to the second, each change a ramp.
    held adds time points at the level while it holds."""
    on, off = changes
    if not off > on + ramp_s:
        raise BenchError(f"the fb level's changes at {on:g} s and {off:g} s overlap their ramps")
    held = np.unique(np.asarray(held, dtype=float))
    held = held[(held > on + ramp_s) & (held < off)]
    return ((on, 0.0), (on + ramp_s, level), *((float(moment), level) for moment in held), (off, level),
            (off + ramp_s, 0.0))


def check_clear(changes, rises, falls, period, ramp_s=LEVEL_RAMP_S, clearance=EDGE_CLEARANCE):
    """Every change of the fb level, ramp included, must come while ph5 is low and at least
    clearance periods from any ph5 edge."""
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    edges = np.concatenate([rises, falls])
    for change in changes:
        before, after = edges[edges < change], edges[edges > change]
        if not before.size or not after.size:
            raise BenchError(f"the fb level's change at {change * 1e9:.4f} ns has no ph5 edge on both sides")
        last = before.max()
        if last not in falls:
            raise BenchError(f"the fb level's change at {change * 1e9:.4f} ns came while ph5 was high")
        gap = min(change - last, after.min() - change - ramp_s)
        if gap < clearance * period:
            raise BenchError(f"the fb level's change at {change * 1e9:.4f} ns came {gap * 1e12:.1f} ps from a ph5 "
                             f"edge, closer than {clearance:g} of a period")


def measured_step(fit, folder, run, build):
    """phase_step at the run's reference, or once more at the reference where the model's own line
    puts the band's lock point at the run's vctl, where the fit's delay put it below the window.
    Returns the run as measured and phase_step's Steps."""
    try:
        return run, phase_step(fit, folder / run.label, run, build)
    except OutsideWindow as error:
        moved = retargeted(run, error.delay)
        if moved is None:
            raise BenchError(f"{error}; the model line's own {error.delay * 1e12:.1f} ps at "
                             f"{run.vctl:.4f} V lies outside the reference range") from None
        print(f"* {run.label}: the model line gives {error.delay * 1e12:.1f} ps at {run.vctl:.4f} V, "
              f"so the band is measured at {moved.frequency_hz / 1e9:.4f} GHz in place of "
              f"{run.frequency_hz / 1e9:.4f} GHz", flush=True)
        return moved, phase_step(fit, folder / f"{run.label}_moved", moved, build)


def split_records(edges, errors, changes):
    """Errors split into the records between the changes, by the time of each cycle's detector
    edge. Every record needs 10 cycles."""
    edges, errors = np.asarray(edges, dtype=float), np.asarray(errors, dtype=float)
    if edges.shape != errors.shape:
        raise BenchError(f"{edges.size} edges for {errors.size} errors")
    bounds = [-math.inf, *changes, math.inf]
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise BenchError("the changes must rise")
    records = [errors[(edges > earlier) & (edges <= later)] for earlier, later in zip(bounds, bounds[1:])]
    counts = [len(record) for record in records]
    if min(counts) < 10:
        raise BenchError(f"the records hold {', '.join(map(str, counts))} cycles, and each needs 10")
    return records


def check_settled(errors, what, limit=SETTLED_S):
    """The mean of the last five errors must lie within limit of the mean of the five before."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 10 or not np.all(np.isfinite(errors)):
        raise BenchError(f"{what}: {len(errors)} cycles can't show settling")
    drift = abs(np.mean(errors[-10:-5]) - np.mean(errors[-5:]))
    if drift > limit:
        raise BenchError(f"{what}: still moving by {drift * 1e12:.3f} ps over the last ten cycles, "
                         f"more than {limit * 1e12:g} ps")


def bandwidth_bench(conditions, workers=None):
    from titratedtaps import fit as fitting
    from titratedtaps.logic_bench import pool_size

    workers = workers or pool_size()

    if not hasattr(fitting, "model_checks"):
        raise BenchError("titratedtaps.fit has no model_checks, so the fit's check figures can't be printed")
    folder = Path(conditions.folder) / "model"
    fitted = fitting.fit_corner(conditions, folder / "fit", workers=workers)
    line, calibration = fitted["measured"]["line"], fitted["measured"]["calibration"]
    state = (f"scale {line['scale']:.3f} and offset {line['offset']:.3f} from code {line['code']}" if line["settled"]
             else f"no scale, code {line['code']} never settled")
    again = f", {len(line['run_again'])} point(s) run again" if line["run_again"] else ""
    print(f"* fit: whole line {state}{again}; the model line's lock delay was {100 * calibration['errors'][0]:+.2f}% "
          f"off the formula's before delay_scale moved by {100 * (calibration['scale'] - 1):+.2f}%; "
          f"{fitted['cpu_s']:.0f} s of CPU")
    pump = fitted["measured"]["pump"]
    nominal = NOMINAL_UNIT_A * (model_deck.PUMP_BASE_UNITS + int(pump["icp"]))
    print(f"* fit: the transistor detector and pump at icp {pump['icp']} give a charge slope over the nominal Icp of "
          f"{pump['near']['up'] / nominal:.3f} (up) and {pump['near']['dn'] / nominal:.3f} (dn) within "
          f"{pump['near']['error'] * 1e12:g} ps of lock, and " +
          " and ".join(f"{slope / nominal:.3f} at {error * 1e12:g} ps" for error, slope in zip(pump["errors"],
                                                                                            pump["slopes"])))
    for name, value in fitting.model_checks(fitted, folder / "fit").items():
        print_figure(name, value)

    bandwidth_runs(fitted, folder, workers)
    print(f"* bench CPU: {bench_cpu_s():.1f} s, the fit included")


def bandwidth_runs(fitted, folder, workers=WORKERS):
    from titratedtaps.loopgain import LoopGainError, peaking_db, step_reference_over_bandwidth

    runs = band_runs(fitted, pump_table())
    made = build(folder / "build", cosim=False)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(measured_step, fitted, folder, run, made) for run in runs]

    # A band that can't be measured is counted and named, and its row fails, so the other bands
    # and the fit's checks still give their figures.
    measured, unmeasured = [], 0
    for run, future in zip(runs, futures):
        try:
            measured.append(future.result())
        except BenchError as error:
            unmeasured += 1
            print(f"* {run.label} not measured: {error}", flush=True)
    if not measured:
        print_figure("unmeasured_bands", unmeasured)
        raise BenchError("no band could be measured")
    runs, records = [item[0] for item in measured], [item[1] for item in measured]

    vdd = model_deck.checked(fitted)["vdd"]
    worst, cpu, simulated = None, 0.0, 0.0
    for run, steps in zip(runs, records):
        cpu += sum(result.cpu_s for result in steps.results)
        simulated += sum(result.simulated_s for result in steps.results)
        try:
            ratios = [step_reference_over_bandwidth(record) for record in (steps.late, steps.early)]
            peakings = [peaking_db(record) for record in (steps.late, steps.early)]
        except LoopGainError as error:
            unmeasured += 1
            print(f"* {run.label} not measured: {error}", flush=True)
            continue
        try:
            released = f"{step_reference_over_bandwidth(steps.release):.2f}"
        except LoopGainError as error:
            released = f"no figure ({error})"
        share = MEASURED_WINDOW[0 if run.edge == "low" else 1]
        where = f"{100 * share:g}% point" if run.window_edge else "reference range end"
        start = float(steps.results[-1].vctl[0])
        print(f"* band {run.code} {run.edge} edge ({where}): {run.frequency_hz / 1e9:.4f} GHz, icp {run.icp}, "
              f"lock point {run.vctl:.4f} V ({100 * run.vctl / vdd:.1f}%); ph5 into the detector "
              f"{steps.late_step_s * 1e12:+.3f} ps late gives {ratios[0]:.2f} and {peakings[0]:.2f} dB, "
              f"{steps.early_step_s * 1e12:+.3f} ps early gives {ratios[1]:.2f} and {peakings[1]:.2f} dB "
              f"({steps.level * 1e3:.3f} mV on fb); the release from {steps.release[0] * 1e12:.2f} ps at "
              f"{start:.4f} V ({100 * start / vdd:.1f}%, {len(steps.results)} runs) alone gives {released}")
        for ratio in ratios:
            print_figure("fref_over_bw", ratio)
        for sign, peaking in zip(("late", "early"), peakings):
            if worst is None or peaking > worst[0]:
                worst = (peaking, run, sign)
    print_figure("unmeasured_bands", unmeasured)
    if worst is None:
        raise BenchError("no band's step response gave a bandwidth")
    peaking, run, sign = worst
    print(f"* worst peaking: band {run.code} {run.edge} edge, {run.frequency_hz / 1e9:.4f} GHz, {sign} step")
    print_figure("peaking_db", peaking)
    print(f"* model: {cpu:.1f} s of CPU for {simulated * 1e9:.1f} ns simulated in "
          f"{sum(len(steps.results) for steps in records)} runs")
    print_figure("model_s_per_ns", cpu / (simulated * 1e9))


def bench_cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# SEARCH BENCH

def search_references(references_hz=REFERENCES_HZ, step_hz=SEARCH_STEP_HZ):
    slowest, fastest = references_hz
    count = int(round((fastest - slowest) / step_hz))
    if count < 0 or not math.isclose(slowest + count * step_hz, fastest, rel_tol=1e-9):
        raise BenchError(f"{step_hz:g} Hz steps do not span {slowest:g} to {fastest:g} Hz")
    return [slowest + index * step_hz for index in range(count + 1)]


def reference_cycles(reference, start_s, end_s):
    """Reference rising edges (mid swing) after start_s and up to end_s."""
    middles = reference_starts(reference, end_s + reference.period_s) + reference.edge_s / 2
    return int(np.sum((middles > start_s) & (middles <= end_s)))


def lock_from_reset(fit, folder, frequency, build, limit_cycles=LOCK_LIMIT_CYCLES):
    reference, control = Reference(frequency), Bus()
    stop = control.reset_release_s + limit_cycles * reference.period_s
    return simulate(fit, folder, "lock", reference, stop, control, stop_when_locked=True, build=build)


def search_bench(conditions, workers=None, limit_cycles=LOCK_LIMIT_CYCLES):
    from titratedtaps import fit as fitting
    from titratedtaps.logic_bench import pool_size

    workers = workers or pool_size()

    folder = Path(conditions.folder) / "search"
    fitted = fitting.fit_corner(conditions, folder / "fit", workers=workers)
    search_runs(fitted, folder, workers, limit_cycles)
    print(f"* bench CPU: {bench_cpu_s():.1f} s, the fit included")


def search_runs(fitted, folder, workers=WORKERS, limit_cycles=LOCK_LIMIT_CYCLES):
    made = build(folder / "build", cosim=True)
    references = search_references()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(lock_from_reset, fitted, folder / f"ref_{round(frequency / 1e6)}", frequency, made,
                               limit_cycles) for frequency in references]
        results = [future.result() for future in futures]

    vdd = model_deck.checked(fitted)["vdd"]
    release = Bus().reset_release_s
    for frequency, result in zip(references, results):
        reference = Reference(frequency)
        lock = result.lock_time_s()
        end = result.simulated_s if lock is None else lock
        cycles = reference_cycles(reference, release, end)
        vctl = float(np.interp(end, result.time_s, result.vctl))
        landing = f"code {value_at(result.code, end)}, icp {value_at(result.icp, end)}, " \
                  f"vctl {vctl:.3f} V ({100 * vctl / vdd:.0f}%)"
        if lock is None:
            print(f"* {frequency / 1e9:.1f} GHz: did not lock within {cycles} reference cycles, so lock_cycles "
                  f"is a lower bound; at the end {landing}")
        else:
            print(f"* {frequency / 1e9:.1f} GHz: locked at {landing}")
        print_figure("lock_cycles", cycles)
    cpu = sum(result.cpu_s for result in results)
    simulated = sum(result.simulated_s for result in results)
    print(f"* model: {cpu:.1f} s of CPU for {simulated * 1e9:.1f} ns simulated, {cpu / (simulated * 1e9):.4f} s a ns")
