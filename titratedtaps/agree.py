import concurrent.futures
import dataclasses
import math
import resource
import sys
from pathlib import Path

import numpy as np

from titratedtaps import model_deck
from titratedtaps.bench import BenchError, print_figure, run_ngspice
from titratedtaps.loopgain import LoopGainError, step_reference_over_bandwidth
from titratedtaps.waveform import WaveformError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

# With 25 cycles the fits at ss still passed their checks, but the model's ragged tail moved its time
# constant from 9.04 to 8.69 cycles and the step error from 19.7 to 23.5%.
CYCLES = 30  # ph5 edges compared after the release; the settled ff loop decays in 10 cycles
SHORT_S = 30e-12  # line shortfall from one period at the release
ENABLE_S = 0.3e-9  # pfd_en rises in the transistor run, vctl still held
# From uic alone the pump's replica, trim and dummy buffer took several ns to settle. Released at
# 1.75 ns (ff), the replica still sat 0.42 V below vctl and the pump gave 26% more charge a
# picosecond of error than when settled, and at ss the replica was still 7.8 mV off vctl at 10 ns.
# The run therefore starts the pump and the line bias at their operating point (loop.settled_start),
# and the hold outlasts the line's own ring after uic, whose held dn pulses were steady from 1.6 ns
# at every corner.
RELEASE_S = 2e-9  # hold opens in the transistor run, pfd_en rises in the model run
PUMP_NODE = "v(xdll.xpump.vrep)"  # the pump replica's output, which settles onto vctl
PUMP_SETTLED_SHARE = 0.015  # of vdd, between the replica and vctl at the release
INSIDE = 0.1  # least distance of the lock point from a window edge, fraction of vdd
WORKERS = 3
TIMEOUT_S = 3600

# DECAY FIT
RATIOS = np.linspace(0.02, 0.995, 196)
LEAST_CYCLES = 10
RESIDUAL_SHARE = 0.05  # rms misfit allowed, as a share of the decay's amplitude
RECORD_OVER_TAU = 2.0
OVERSHOOT_SHARE = 0.1
CLOSED_SHARE = 0.5  # of the first error, closed over the record
STATIC_S = 4e-12  # static phase error that the specification allows

# HELD COMPARISONS
HELD_PULSES = 3  # least dn pulses while vctl is held
HELD_SHARE = 0.005  # of vdd, vctl may move from the preset before the release
PULSE_SLACK_S = 5e-12
PULSE_SHARE = 0.25  # of the shortfall, allowed between the dn pulse's excess and the shortfall

# DELAY GAIN ALONG THE DECAY
GAIN_CYCLES = 4
LATE_SHARE = 0.25  # of the whole vctl move, left to go where the late cycles start

# PHASE STEP
# Capacitance switched onto ph5, for about 0.7 ps of delay in lock: 0.5 fF gave 0.52 ps at tt,
# 0.77 ps at ss and 0.35 ps at ff.
STEP_FARADS = {"tt": 0.7e-15, "ss": 0.5e-15, "ff": 1.0e-15}
STEP_SHORT_S = 3e-12  # line shortfall at the release, by the fit
# The step runs' reference and band at each corner: the band where dll_control's search stops on the
# transistor loop, at 2.0 GHz (2.08 GHz at ff) and at 4.0 GHz. The fit can't choose it: near the
# window's low edge it misses the transistors' lock point by 1.4 to 15% of vdd (tt, code 10 at
# 2.0 GHz: 27.6% fitted, 12.9% on transistors, so the transistors' search goes on to code 11), and at
# ff it gives band 14 no lock point at 2.0 GHz, where the transistors lock at 26%. At 2.08 GHz the fit
# puts band 14 at 27.1%, and the transistors' band 13 can't reach that period.
STEP_POINTS = {
    "tt": ((2.0e9, 11), (4.0e9, 4)),
    "ss": ((2.0e9, 7), (4.0e9, 2)),
    "ff": ((2.08e9, 14), (4.0e9, 8)),
}
SWITCH_EDGE_S = 10e-12
# At ff the operating point of the pump and the bias failed at a preset of 0.22141 V (a singular
# matrix in the bias, and every gmin and source stepping failed) and solved at 0.2205 and 0.2215 V,
# so a failed start moves the preset by these fractions of vdd in turn, under 0.3 ps of the line.
START_NUDGES = (0.0, 5e-4, -5e-4, 1e-3)
# Cycles from the release to the first switch, and of each record. The fitted delay misses the
# transistors' by up to 20 ps at 2 GHz, so the line can start that far from lock: at ff it started
# 18.5 ps long on code 15 and still moved by 0.19 ps between five-cycle means after 36 cycles, at
# ss it settled within 0.05 ps after 34 cycles from 4.7 ps short, and at 4 GHz after 28 to 44
# cycles. The step response is not quite first order, and a record cut short forces its final value
# early and reads a wider bandwidth: at ss and 4 GHz 24, 36 and 48 cycles read f_ref/40.0, 53.4 and
# 58.6, and at 2 GHz 24, 32 and 40 cycles read 34.2, 37.8 and 38.2.
STEP_CYCLES = {"low": (52, 32), "high": (48, 48)}  # below and above 3 GHz
# ph0 follows the reference's rising edge by the reference and phase buffers (35 to 63 ps from ff
# to ss) and the dummy cell (T/5 in lock), ph5 rises with ph0 in lock, and its low half is centred
# a quarter period before. The switch moves there, because at ss and 4 GHz ph5 falls only 15 ps
# before the reference's own edge.
BUFFER_S = 50e-12
SWITCH_CLEARANCE = 0.1  # of a period, least time from a ph5 crossing to a switch's ramp
STEP_JUMP_S = (0.3e-12, 1.2e-12)  # first error jump of each step, magnitude
STEP_SETTLED_S = 0.05e-12  # between the last two five-cycle means of a record
SETTLED_CYCLES = 5
# At a time step of 0.3 ps or more the model's error takes numerical kicks of 0.1 to 0.7 ps, which
# swamp a 0.7 ps step, so the step runs take 0.2 ps.
MODEL_STEP_S = 0.2e-12
# The decay starts some 20 ps out, where such kicks matter less than the run time. At the default
# T/200 (1.25 ps) the ss decay took kicks of up to 1.3 ps and read a time constant of 8.88 cycles
# against 9.16 at 0.1 ps. At 0.5 ps with reltol 1e-4 and no crossing bound it reads within 1.5% of
# the 0.1 ps run at each corner, in about half the CPU time of 0.2 ps.
DECAY_STEP_S = 0.5e-12
DECAY_RELTOL = 1e-4
# On this machine one model deck of about two seconds, run six times, took 2.2 to 3.3 s of CPU,
# and one CI run read the model's speed at 80 where the others read 114 to 131. The decay deck
# therefore runs SPEED_REPEATS times and the speed takes its median CPU time.
SPEED_REPEATS = 5
MODEL_CROSSING_S = 0.01e-12
MODEL_JUMP_SHARE = 0.2  # model's first error jump against the transistors'
# The model's PFD arms on the first fb edge after pfd_en, and a ph0 edge within about 3.5 ps of it
# is missed. Started from the transistors' preset, the model line was 2.4 ps long at ss and 2 GHz
# and 1.6 ps short at 4 GHz, and its first dn pulse lasted a whole period and threw it 18 ps long.
# The model therefore starts where a probe puts its own line MODEL_SHORT_S short.
MODEL_SHORT_S = 5e-12
MODEL_START_S = (-9e-12, -3.5e-12)  # first compared model error
PROBE_CYCLES = 2  # after the release time, PFD off
# The model settles before its first step for this many cycles more than the transistors, since its
# runs are cheap. At tt and 2 GHz its error still moved by 0.073 ps after 36 cycles.
MODEL_EXTRA_CYCLES = 32
SHIFT_LIMIT = 0.05  # fb level searched for the model's step, V either way


class AgreeError(ValueError):
    pass


def _loop_module():
    path = str(ROOT / "benches")
    if path not in sys.path:
        sys.path.insert(0, path)
    import loop
    return loop


# OPERATING POINT

@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    code: int
    icp: int
    lock: float  # vctl at lock, fraction of vdd
    preset: float  # vctl held until the release, fraction of vdd


def control_for(delay, code, target_s, vdd, steps=50):
    """The vctl fraction at which delay(code, v) equals target_s, or None where 0 V to vdd can't reach it."""
    slow, fast = delay(code, 0.0), delay(code, vdd)
    if not (math.isfinite(slow) and math.isfinite(fast)):
        raise AgreeError(f"the delay at code {code} is not finite")
    if fast >= slow:
        raise AgreeError(f"the delay at code {code} does not fall as vctl rises ({slow:g} s at 0 V, {fast:g} s at vdd)")
    if not fast <= target_s <= slow:
        return None
    low, high = 0.0, 1.0
    for _ in range(steps):
        middle = (low + high) / 2
        if delay(code, middle * vdd) > target_s:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def choose_point(delay, pump_table, period_s, vdd, window, short_s=SHORT_S, inside=INSIDE):
    """The code whose lock point lies nearest the window's middle, at least `inside` from its edges,
    with the preset that leaves the line short_s short of one period."""
    if len(pump_table) != 16:
        raise AgreeError(f"the pump table holds {len(pump_table)} entries, not 16")
    low, high = window
    if not 0 < low + inside < high - inside < 1:
        raise AgreeError(f"window {low} to {high} leaves no room {inside} inside its edges")
    middle = (low + high) / 2
    found = []
    for code in range(16):
        lock = control_for(delay, code, period_s, vdd)
        if lock is None or not low + inside <= lock <= high - inside:
            continue
        preset = control_for(delay, code, period_s - short_s, vdd)
        if preset is None:
            continue
        found.append((abs(lock - middle), code, lock, preset))
    if not found:
        raise AgreeError(f"no code locks {inside:.0%} inside the window with a preset {short_s * 1e12:.0f} ps short")
    _, code, lock, preset = min(found)
    return OperatingPoint(code, int(pump_table[code]), lock, preset)


# PHASE ERRORS

def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise AgreeError(f"the {name} edges are not a finite vector")
    if np.any(np.diff(values) <= 0):
        raise AgreeError(f"the {name} edges do not rise in time")
    return values


def paired_edges(ph0_rises, ph5_rises, period_s, release_s, cycles=CYCLES):
    """The first `cycles` ph5 edges after the release, each with the ph0 edge that launched it,
    the one nearest to a period before it."""
    ph0, ph5 = _edges(ph0_rises, "ph0"), _edges(ph5_rises, "ph5")
    after = ph5[ph5 > release_s]
    if len(after) < cycles:
        raise AgreeError(f"{len(after)} ph5 edges after the release, fewer than {cycles}")
    after = after[:cycles]
    if len(ph0) < 2:
        raise AgreeError(f"{len(ph0)} ph0 edges, too few to pair")

    index = np.clip(np.searchsorted(ph0, after - period_s), 1, len(ph0) - 1)
    earlier = (after - period_s) - ph0[index - 1] < ph0[index] - (after - period_s)
    launch = ph0[np.where(earlier, index - 1, index)]
    errors = after - launch - period_s
    if np.any(np.abs(errors) >= period_s / 2):
        raise AgreeError(f"a ph5 edge lies {np.max(np.abs(errors)) * 1e12:.0f} ps from one period after every ph0 edge")

    # A swallowed or extra edge would shift every later cycle, so any gap but one period fails.
    for name, edges in (("ph5", after), ("ph0", launch)):
        gaps = np.diff(edges)
        if np.any(np.abs(gaps - period_s) >= period_s / 2):
            raise AgreeError(f"{name} missed or gained an edge after the release")
    return launch, after


def cycle_errors(ph0_rises, ph5_rises, period_s, release_s, cycles=CYCLES):
    """ph5 - ph0 - T for the first `cycles` ph5 edges after the release."""
    launch, after = paired_edges(ph0_rises, ph5_rises, period_s, release_s, cycles)
    return after - launch - period_s


# HELD COMPARISONS

@dataclasses.dataclass(frozen=True)
class HeldPulse:
    start: float  # dn rise
    end: float  # dn fall
    excess: float  # dn width less the width of the up pulse inside it
    shortfall: float  # ph0 edge less the ph5 edge before the dn rise


def held_pulses(ph0_rises, ph5_rises, up, dn, enable_s, release_s, open_s, least=HELD_PULSES):
    """The dn pulses between pfd_en and the release, checked for a PFD that pairs ph5 edge n
    with ph0 edge n+1 when vctl is let go. up and dn are (rises, falls)."""
    ph0, ph5 = _edges(ph0_rises, "ph0"), _edges(ph5_rises, "ph5")
    (up_rises, up_falls), (dn_rises, dn_falls) = [(_edges(rises, f"{name} rise"), _edges(falls, f"{name} fall"))
                                                  for name, (rises, falls) in (("up", up), ("dn", dn))]

    # Nothing may be high or start while the switch opens.
    for name, rises, falls in (("up", up_rises, up_falls), ("dn", dn_rises, dn_falls)):
        before = rises[rises < release_s]
        if before.size and not np.any((falls > before[-1]) & (falls < release_s)):
            raise AgreeError(f"{name} is still high when the hold opens at {release_s * 1e9:g} ns")
        if np.any((rises >= release_s) & (rises <= open_s)):
            raise AgreeError(f"{name} rises while the hold opens at {release_s * 1e9:g} ns")

    pulses = []
    for start in dn_rises[(dn_rises > enable_s) & (dn_rises < release_s)]:
        end = dn_falls[dn_falls > start][0]
        inside = np.flatnonzero((up_rises >= start) & (up_rises <= end))
        launch = ph5[ph5 <= start]
        if not inside.size or not launch.size:
            excess, shortfall = math.nan, math.nan
        else:
            up_start = up_rises[inside[0]]
            up_end = up_falls[up_falls > up_start][0]
            excess = (end - start) - (up_end - up_start)
            following = ph0[ph0 > launch[-1]]
            shortfall = following[0] - launch[-1] if following.size else math.nan
        pulses.append(HeldPulse(float(start), float(end), float(excess), float(shortfall)))
    if len(pulses) < least:
        raise AgreeError(f"{len(pulses)} dn pulses while vctl is held, fewer than {least}")

    last = pulses[-1]
    ups = up_rises[up_rises < release_s]
    if ups.size and ups[-1] > last.end:
        raise AgreeError("an up pulse follows the last dn pulse before the release, so the line is not short "
                         "while held")
    if not math.isfinite(last.excess):
        raise AgreeError(f"the last dn pulse before the release, at {last.start * 1e9:.3f} ns, has no up pulse "
                         f"inside it")
    if not math.isfinite(last.shortfall):
        raise AgreeError(f"no ph0 edge follows the ph5 edge that started the dn pulse at {last.start * 1e9:.3f} ns")
    if abs(last.excess - last.shortfall) > max(PULSE_SLACK_S, PULSE_SHARE * last.shortfall):
        raise AgreeError(f"the last dn pulse before the release outlasts its up pulse by {last.excess * 1e12:.1f} ps "
                         f"against a shortfall of {last.shortfall * 1e12:.1f} ps, so the PFD is not pairing each ph5 "
                         f"edge with the next ph0 edge")
    return pulses


# DECAY

@dataclasses.dataclass(frozen=True)
class Decay:
    ratio: float
    tau: float  # cycles
    final: float
    amplitude: float
    residual: float  # rms misfit


def _solve(errors, ratio):
    basis = np.column_stack([np.ones(errors.size), ratio ** np.arange(errors.size)])
    coefficients = np.linalg.lstsq(basis, errors, rcond=None)[0]
    misfit = errors - basis @ coefficients
    return coefficients, float(misfit @ misfit)


def fit_decay(errors, least_cycles=LEAST_CYCLES):
    """Fit e[n] = final + amplitude r^n by least squares over the whole record, final included.

    The record ends three to five time constants after the release, before the error has quite
    settled, so the final value is fitted rather than taken from the last cycles.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < least_cycles:
        raise AgreeError(f"{errors.size} cycles are too few to fit a decay (at least {least_cycles})")
    if not np.all(np.isfinite(errors)):
        raise AgreeError("an error sample is not finite")
    if np.ptp(errors) == 0:
        raise AgreeError("the errors do not move")

    costs = [_solve(errors, ratio)[1] for ratio in RATIOS]
    best = int(np.argmin(costs))
    if best == 0:
        raise AgreeError("the error settles within a cycle, too fast to fit")
    if best == len(RATIOS) - 1:
        raise AgreeError("the error does not decay within the record")
    from scipy.optimize import minimize_scalar
    found = minimize_scalar(lambda ratio: _solve(errors, ratio)[1], bounds=(RATIOS[best - 1], RATIOS[best + 1]),
                            method="bounded", options={"xatol": 1e-7})
    ratio = float(found.x)
    (final, amplitude), cost = _solve(errors, ratio)
    residual = math.sqrt(cost / errors.size)
    tau = -1 / math.log(ratio)

    if residual >= RESIDUAL_SHARE * abs(amplitude):
        raise AgreeError(f"the errors miss a first-order decay by {residual * 1e12:.2f} ps rms against "
                         f"{abs(amplitude) * 1e12:.2f} ps of step")
    if errors.size < RECORD_OVER_TAU * tau:
        raise AgreeError(f"{errors.size} cycles hold under {RECORD_OVER_TAU:g} time constants of {tau:.1f} cycles")
    return Decay(ratio, tau, float(final), float(amplitude), residual)


def check_start(errors, share=OVERSHOOT_SHARE):
    """The line must start short, the error must close at least half of its start, and it must not
    swing past zero by more than a share of the start or the static error allowed, which no
    first-order decay does."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise AgreeError("the error record is too short or not finite")
    if errors[0] >= 0:
        raise AgreeError(f"the line is {errors[0] * 1e12:.1f} ps long at the release, not short")
    closed = errors[-1] - errors[0]
    if closed < CLOSED_SHARE * abs(errors[0]):
        raise AgreeError(f"the error closes {closed * 1e12:.2f} ps of its {errors[0] * 1e12:.1f} ps start in "
                         f"{errors.size} cycles, so the loop is not pulling")
    peak = int(np.argmax(errors))
    if errors[peak] > max(share * abs(errors[0]), STATIC_S):
        raise AgreeError(f"the error swings from {errors[0] * 1e12:.1f} ps to {errors[peak] * 1e12:+.1f} ps in "
                         f"{peak} cycles, further past zero than a first-order decay goes")


def step_error_pct(model, transistors):
    """Time constant error of the model, in percent of the transistors' one."""
    return 100 * abs(model.tau - transistors.tau) / transistors.tau


# DELAY GAIN ALONG THE DECAY

def lagged(time, values, lag):
    """values through a first-order lag, starting settled. lag is in seconds, or a function that
    gives it from the input, as the model's bias lag follows vctl."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    middle = (values[1:] + values[:-1]) / 2
    taus = np.broadcast_to(np.asarray(lag(middle) if callable(lag) else lag, dtype=float), middle.shape)
    if not np.all(taus > 0):
        return values
    kept = 1 - np.exp(-np.diff(time) / taus)
    result = np.empty_like(values)
    result[0] = values[0]
    for index in range(1, values.size):
        result[index] = result[index - 1] + kept[index - 1] * (middle[index - 1] - result[index - 1])
    return result


def bias_lag(fit):
    """The fitted line_bias lag as a function of vctl in volts."""
    values = model_deck.checked(fit)
    return lambda v: np.interp(np.asarray(v) / values["vdd"], values["bias_fractions"], values["bias_tau"])


def delays_along(ph0_rises, ph5_rises, time, vctl, period_s, release_s, cycles=CYCLES, lag=0.0, samples=50):
    """Each cycle's line delay (ph5 less its launching ph0 edge) and vctl averaged while the edge ran.

    The cells see vctl through line_bias, so vctl is taken through its first-order lag. Read
    without it, a model decay of two cycles at tt showed a delay gain 40% above the fitted one.
    """
    launch, after = paired_edges(ph0_rises, ph5_rises, period_s, release_s, cycles)
    time, vctl = np.asarray(time, dtype=float), np.asarray(vctl, dtype=float)
    if time.shape != vctl.shape or time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise AgreeError("the vctl record is not a rising time vector with one value a sample")
    if launch[0] < time[0] or after[-1] > time[-1]:
        raise AgreeError("the vctl record does not cover the compared cycles")
    seen = lagged(time, vctl, lag)
    controls = np.array([np.interp(np.linspace(start, end, samples), time, seen).mean()
                         for start, end in zip(launch, after)])
    return after - launch, controls


def gain_along(delays, controls, vdd):
    """Fall of the delay per unit of vctl as a fraction of vdd, by a straight line through the cycles given."""
    delays, controls = np.asarray(delays, dtype=float), np.asarray(controls, dtype=float) / vdd
    if delays.size < 2 or delays.shape != controls.shape:
        raise AgreeError("a delay gain needs at least two cycles with one vctl each")
    if np.ptp(controls) < 1e-4:
        raise AgreeError(f"vctl moves {100 * np.ptp(controls):.3f}% over these cycles, too little for a gain")
    return -float(np.polyfit(controls, delays, 1)[0])


def late_cycles(controls, share=LATE_SHARE, count=GAIN_CYCLES):
    """The `count` cycles from the first one whose vctl has less than `share` of its whole move left."""
    controls = np.asarray(controls, dtype=float)
    left = np.abs(controls - controls[-1])
    start = int(np.argmax(left < share * left[0])) if left[0] > 0 else 0
    start = min(start, controls.size - count)
    return slice(max(start, 0), max(start, 0) + count)


def implied_gain(decay):
    """Loop gain per cycle of a first-order loop with this decay."""
    return 1 - decay.ratio


# PHASE STEP

def search_point(delay, pump_table, period_s, vdd, window, short_s=STEP_SHORT_S, inside=0.0):
    """The band where dll_control's search stops, the first from code 0 up whose lock point lies
    `inside` within the window, with the preset that leaves the line short_s short of one period."""
    if len(pump_table) != 16:
        raise AgreeError(f"the pump table holds {len(pump_table)} entries, not 16")
    low, high = window
    for code in range(16):
        lock = control_for(delay, code, period_s, vdd)
        if lock is None or not low + inside <= lock <= high - inside:
            continue
        preset = control_for(delay, code, period_s - short_s, vdd)
        if preset is None:
            raise AgreeError(f"code {code} locks at {100 * lock:.1f}%, and no vctl leaves it {short_s * 1e12:g} ps "
                             f"short")
        return OperatingPoint(code, int(pump_table[code]), lock, preset)
    raise AgreeError(f"no code locks inside the window at {1e-9 / period_s:g} GHz")


@dataclasses.dataclass(frozen=True)
class StepTiming:
    period_s: float
    close_s: float  # switch starts to close
    open_s: float  # switch starts to open
    stop_s: float
    record: int  # cycles a record


def switch_moment(period_s, after_s, edge_s, buffer_s=BUFFER_S):
    """The first moment after after_s at which a locked ph5 is expected in the middle of its low
    half: the reference's rising edge (mid swing, 2.5 edge_s + n T in the loop deck) plus the
    buffers and one cell delay, less a quarter period."""
    offset = 2.5 * edge_s + buffer_s + period_s / 5 - period_s / 4
    return offset + math.ceil(round((after_s - offset) / period_s, 6)) * period_s


def step_timing(period_s, settle, record, edge_s, release_s=RELEASE_S):
    """Capacitor on after settle cycles for one record, off for another, and the run's end."""
    if min(settle, record) < 2 * SETTLED_CYCLES:
        raise AgreeError(f"{settle} cycles of settling and records of {record} can't show settling")
    close = switch_moment(period_s, release_s + settle * period_s, edge_s)
    opened = close + record * period_s
    return StepTiming(period_s, close, opened, opened + (record + 1) * period_s, record)


def switch_source(timing, edge_s=SWITCH_EDGE_S):
    return (f"Vstep_control step_control 0 pwl(0 0 {timing.close_s:.12g} 0 {timing.close_s + edge_s:.12g} 1 "
            f"{timing.open_s:.12g} 1 {timing.open_s + edge_s:.12g} 0)")


def check_switch_clear(rises, falls, moments, period_s, width_s=SWITCH_EDGE_S, clearance=SWITCH_CLEARANCE):
    """Every switch ramp must lie at least clearance of a period from every ph5 crossing, so no edge
    is caught half delayed and the capacitor meets ph5 low."""
    edges = np.sort(np.concatenate([np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)]))
    if edges.size == 0:
        raise AgreeError("no ph5 edges to place the switch against")
    for moment in moments:
        before, after = edges[edges <= moment], edges[edges >= moment + width_s]
        if edges[(edges > moment) & (edges < moment + width_s)].size or not before.size or not after.size:
            raise AgreeError(f"a ph5 edge falls inside the switch's ramp at {moment * 1e9:.4f} ns, or none lies "
                             f"either side of it")
        gap = min(moment - before[-1], after[0] - moment - width_s)
        if gap < clearance * period_s:
            raise AgreeError(f"the switch at {moment * 1e9:.4f} ns lies {gap * 1e12:.1f} ps from a ph5 edge, less "
                             f"than {clearance * period_s * 1e12:.1f} ps")


def split_records(errors, first_on, first_off, record):
    """The errors before the step, with the capacitor on and with it off, from the index of the
    first cycle of each step. The record with the capacitor on must be whole."""
    errors = np.asarray(errors, dtype=float)
    if not 0 < first_on <= first_off <= errors.size:
        raise AgreeError(f"steps at cycles {first_on} and {first_off} of {errors.size} do not split the record")
    before, on, off = errors[:first_on], errors[first_on:first_off], errors[first_off:first_off + record]
    if on.size != record or off.size != record:
        raise AgreeError(f"{on.size} cycles with the capacitor on and {off.size} after it, not {record} each")
    return before, on, off


def settled_drift(errors, cycles=SETTLED_CYCLES):
    """Distance between the mean of the last `cycles` errors and the mean of those before them."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * cycles or not np.all(np.isfinite(errors)):
        raise AgreeError(f"{errors.size} cycles can't show settling")
    return abs(float(np.mean(errors[-cycles:]) - np.mean(errors[-2 * cycles:-cycles])))


def check_records(before, on, off, jump=STEP_JUMP_S, settled_s=STEP_SETTLED_S, cycles=SETTLED_CYCLES,
                  static_s=STATIC_S, closed=CLOSED_SHARE):
    """Locked and settled before the steps, settled at the end of each record, a first jump of the
    right sign and size at each step, and at least `closed` of each jump pulled back over its record.
    Returns the two jumps; every failure is named in one AgreeError."""
    failures = []
    if len(before) >= cycles and abs(np.mean(np.asarray(before, dtype=float)[-cycles:])) > static_s:
        failures.append(f"the loop is not locked before the steps, its error is "
                        f"{np.mean(np.asarray(before, dtype=float)[-cycles:]) * 1e12:+.2f} ps")
    for name, errors in (("before the up step", before), ("at the end of the up record", on),
                         ("at the end of the dn record", off)):
        try:
            drift = settled_drift(errors, cycles)
        except AgreeError as error:
            failures.append(f"{name}: {error}")
            continue
        if drift > settled_s:
            failures.append(f"the error {name} still moves {drift * 1e12:.3f} ps between its last two {cycles}-cycle "
                            f"means, more than {settled_s * 1e12:g} ps")
    try:
        jumps = step_jumps(before, on, off, cycles)
    except AgreeError as error:
        failures.append(str(error))
        jumps = ()
    for name, sign, step, errors in zip(("up", "dn"), (1, -1), jumps, (on, off)):
        if not jump[0] <= sign * step <= jump[1]:
            failures.append(f"the {name} step's first error jumps {step * 1e12:+.3f} ps, not {'+' if sign > 0 else '-'}"
                            f"{jump[0] * 1e12:g} to {jump[1] * 1e12:g} ps")
        pulled = float(errors[0] - np.mean(np.asarray(errors, dtype=float)[-cycles:]))
        if sign * pulled < closed * abs(step):
            failures.append(f"the loop pulls {pulled * 1e12:+.3f} ps of the {name} step's {step * 1e12:+.3f} ps back "
                            f"over its record")
    if failures:
        raise AgreeError("; ".join(failures))
    return jumps


def step_jumps(before, on, off, cycles=SETTLED_CYCLES):
    """First error of each record less the mean of the last cycles before it: the up and the dn step."""
    jumps = []
    for name, errors, last in (("up", on, before), ("dn", off, on)):
        if len(errors) < 1 or len(last) < cycles:
            raise AgreeError(f"too few cycles around the {name} step to read it")
        jumps.append(float(errors[0] - np.mean(np.asarray(last, dtype=float)[-cycles:])))
    return tuple(jumps)


def step_bandwidths(on, off):
    """f_ref/BW from the up and the dn record."""
    try:
        return tuple(step_reference_over_bandwidth(errors, SETTLED_CYCLES) for errors in (on, off))
    except LoopGainError as error:
        raise AgreeError(f"no bandwidth: {error}") from None


def threshold_delay(time, values, level, shift, edges, span_s):
    """Mean time from each rising edge's crossing of level to its crossing of level + shift, read on
    the samples within span_s of the edge."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    delays = []
    for edge in edges:
        inside = (time > edge - span_s) & (time < edge + span_s)
        found = crossings(time[inside], values[inside], level + shift, "rise")
        if found.size != 1:
            raise AgreeError(f"the ph5 edge at {edge * 1e9:.4f} ns crosses {level + shift:.4f} V {found.size} times "
                             f"within {span_s * 1e12:.0f} ps")
        delays.append(found[0] - edge)
    return float(np.mean(delays))


def shift_for(delay_of, target_s, limit=SHIFT_LIMIT, steps=50):
    """The fb level whose threshold delay equals target_s, by bisection; delay_of must rise with the level."""
    low, high = -limit, limit
    if not delay_of(low) <= target_s <= delay_of(high):
        raise AgreeError(f"no fb level within {limit * 1e3:g} mV delays ph5 by {target_s * 1e12:.3f} ps")
    for _ in range(steps):
        middle = (low + high) / 2
        if delay_of(middle) < target_s:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def shift_points(close_s, open_s, up, down, edge_s=SWITCH_EDGE_S):
    """fb levels for model_run.fb_source: 0 V, up from close_s, down from open_s."""
    return ((0.0, 0.0), (close_s, 0.0), (close_s + edge_s, up), (open_s, up), (open_s + edge_s, down))


def jump_error_pct(model, transistors):
    return 100 * abs(model - transistors) / abs(transistors)


# RUNS

def record_cycles(period_s, release_s, cycles=CYCLES):
    """Reference cycles of a record that holds `cycles` ph5 edges after the release."""
    return math.ceil(round((release_s + (cycles + 1) * period_s) / period_s, 6))


def with_pfd_outputs(text):
    """The loop deck with the PFD's up and dn outputs and the pump's replica recorded beside its
    own outputs."""
    marker = " i(vsupply)\n"
    if text.count(marker) != 2:
        raise BenchError(f"agree: the loop deck names i(vsupply) at the end of {text.count(marker)} lines, "
                         f"not its .save and wrdata lines")
    return text.replace(marker, f" i(vsupply) v(xdll.up) v(xdll.dn) {PUMP_NODE}\n")


def transistor_case(point, cycles):
    # The PFD is enabled while vctl is still held, because the start-up hold can miss the first ph0
    # edge of a line released just short of one period, and its long first dn pulse must not reach vctl.
    return {"name": "agree", "start_code": point.code, "code": point.code, "steps": (), "icp": point.icp,
            "vctl": point.preset, "cycles": cycles, "enable_s": ENABLE_S, "hold_s": RELEASE_S}


def run_transistors(conditions, point, cycles):
    """The corner's whole transistor loop from the preset; returns its edges, vctl and CPU."""
    loop = _loop_module()
    folder = conditions.folder / "transistors"
    folder.mkdir(parents=True, exist_ok=True)
    case = transistor_case(point, cycles)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    state = loop.start_state(conditions, case, folder, "agree_start")
    text = loop.settled_start(with_pfd_outputs(loop.deck(conditions, case, ())), state, conditions, case)
    run_ngspice(text, folder, "agree", TIMEOUT_S)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        waves = read_wrdata(folder / "agree.txt")
        level = conditions.vdd / 2
        edges = {name: (crossings(waves["time"], waves[f"v(xdll.{name})"], level, "rise"),
                        crossings(waves["time"], waves[f"v(xdll.{name})"], level, "fall")) for name in ("up", "dn")}
        for name in ("ph0", "ph5"):
            edges[name] = crossings(waves["time"], waves[name], level, "rise")
    except (WaveformError, KeyError) as error:
        raise BenchError(f"agree: {error}") from None
    return {**edges, "time": waves["time"], "vctl": waves["vctl"], "replica": waves[PUMP_NODE],
            "cpu_s": (spent.ru_utime - used.ru_utime) + (spent.ru_stime - used.ru_stime),
            "simulated_s": float(waves["time"][-1]), "open_s": RELEASE_S + loop.EDGE_S}


def run_model(conditions, fit, point, stop_s, frequency_hz, repeats=SPEED_REPEATS):
    """The model's decay run, repeated; returns the first run's edges and vctl with the median CPU."""
    from titratedtaps.model_run import Fixed, Reference, simulate
    folder = conditions.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    results = [simulate(fit, folder, "agree", Reference(frequency_hz), stop_s,
                        Fixed(code=point.code, icp=point.icp, pfd_en_s=RELEASE_S),
                        vctl_start=point.preset * conditions.vdd, max_step_s=DECAY_STEP_S,
                        crossing_step_s=DECAY_STEP_S, reltol=DECAY_RELTOL)
               for _ in range(repeats)]
    result = results[0]
    for other in results[1:]:
        if other.time_s.size != result.time_s.size or not np.array_equal(other.ph5_rise_s, result.ph5_rise_s):
            raise BenchError("agree: the model's repeated decay runs differ, so their CPU times do not time one deck")
    spent = [float(other.cpu_s) for other in results]
    return {"ph0": result.ph0_rise_s, "ph5": result.ph5_rise_s, "time": result.time_s, "vctl": result.vctl,
            "cpu_s": float(np.median(spent)), "cpu_runs_s": spent, "simulated_s": float(result.simulated_s)}


def step_case(point, timing, label):
    return {"name": label, "start_code": point.code, "code": point.code, "steps": (), "icp": point.icp,
            "vctl": point.preset, "cycles": math.ceil(round(timing.stop_s / timing.period_s, 6)),
            "enable_s": ENABLE_S, "hold_s": RELEASE_S, "period_s": timing.period_s}


def step_farads(corner):
    if corner not in STEP_FARADS:
        raise AgreeError(f"no step capacitance for corner {corner!r} (known: {', '.join(STEP_FARADS)})")
    return STEP_FARADS[corner]


def with_step_switch(text, timing, farads):
    """The loop deck with a capacitor switched onto ph5 through a testbench switch."""
    marker = "\n.ic v(vctl)="
    if text.count(marker) != 1:
        raise BenchError(f"agree: the loop deck sets vctl's initial value {text.count(marker)} times, not once")
    lines = [f"Cstep step 0 {farads:g}", "Sstep ph5 step step_control 0 bench_step",
             ".model bench_step sw(vt=0.5 vh=0 ron=100 roff=1e15)", switch_source(timing)]
    return text.replace(marker, "\n" + "\n".join(lines) + marker)


def run_step_transistors(conditions, point, timing, label):
    """The transistor loop from the preset with the step capacitor; returns its edges, vctl and CPU."""
    loop = _loop_module()
    folder = conditions.folder / "step" / label
    folder.mkdir(parents=True, exist_ok=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    state, case = loop.nudged_start(conditions, step_case(point, timing, label), folder, f"{label}_start",
                                    START_NUDGES)
    deck = with_step_switch(with_pfd_outputs(loop.deck(conditions, case, ())), timing, step_farads(conditions.corner))
    run_ngspice(loop.settled_start(deck, state, conditions, case), folder, label, TIMEOUT_S)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        waves = read_wrdata(folder / f"{label}.txt")
        level = conditions.vdd / 2
        edges = {name: crossings(waves["time"], waves[name], level, "rise") for name in ("ph0", "ph5")}
        edges["ph5_falls"] = crossings(waves["time"], waves["ph5"], level, "fall")
    except (WaveformError, KeyError) as error:
        raise BenchError(f"agree: {error}") from None
    return {**edges, "time": waves["time"], "vctl": waves["vctl"], "preset": case["vctl"],
            "cpu_s": (spent.ru_utime - used.ru_utime) + (spent.ru_stime - used.ru_stime),
            "simulated_s": float(waves["time"][-1])}


def run_step_model(conditions, fit, point, timing, frequency_hz, label, start, shift=None, name="plain"):
    """The model loop from vctl start (V), with ph5's threshold into the detector shifted as given.
    The model's own switch moments come MODEL_EXTRA_CYCLES and up to three quarters of a period after
    the transistors', so it runs that much and two periods longer."""
    from titratedtaps.model_run import Fixed, Reference, read_raw, simulate
    folder = conditions.folder / "model" / label
    stop = timing.stop_s + (MODEL_EXTRA_CYCLES + 2) * timing.period_s
    result = simulate(fit, folder, name, Reference(frequency_hz), stop,
                      Fixed(code=point.code, icp=point.icp, pfd_en_s=RELEASE_S), vctl_start=start,
                      max_step_s=MODEL_STEP_S, crossing_step_s=MODEL_CROSSING_S, fb_shift=shift)
    first = float(result.detector_errors(RELEASE_S)[0])
    if not MODEL_START_S[0] <= first <= MODEL_START_S[1]:
        raise AgreeError(f"the model's first compared error is {first * 1e12:+.2f} ps, outside "
                         f"{MODEL_START_S[0] * 1e12:g} to {MODEL_START_S[1] * 1e12:g} ps")
    return result, read_raw(Path(folder).resolve() / f"{name}.raw", ("v(ph5)",))


def model_start(conditions, fit, point, frequency_hz, label, short_s=MODEL_SHORT_S):
    """vctl (V) at which the model's own line is short_s short at the release: an open run from the
    preset, moved by the fitted delay gain. Returns it and the line's error at the preset.

    The model line is still settling from its start at the release (by 3.9 ps over the next three
    cycles at ss and 2 GHz), so the probe reads the same edge that the PFD compares first."""
    from titratedtaps.model_run import Fixed, Reference, simulate
    period, preset = 1 / frequency_hz, point.preset * conditions.vdd
    stop = RELEASE_S + PROBE_CYCLES * period
    result = simulate(fit, conditions.folder / "model" / label, "probe", Reference(frequency_hz), stop,
                      Fixed(code=point.code, icp=point.icp, pfd_en_s=2 * stop), vctl_start=preset,
                      max_step_s=MODEL_STEP_S, crossing_step_s=MODEL_CROSSING_S)
    errors = result.phase_errors(after_s=RELEASE_S)
    if not errors.size:
        raise AgreeError(f"the model's probe gave no cycle after {RELEASE_S * 1e9:g} ns")
    gain = model_deck.delay_gain(fit, point.code, preset)
    if not gain > 0:
        raise AgreeError(f"the fit gives code {point.code} no delay gain at {preset:.4f} V")
    return preset + (float(errors[0]) + short_s) / gain, float(errors[0])


def model_records(result, close_s, open_s, record):
    """The model's detector errors before, with and after the fb shift, split by the fb edge's time."""
    errors = result.detector_errors(RELEASE_S)
    on, off = len(result.detector_errors(close_s)), len(result.detector_errors(open_s))
    return split_records(errors, errors.size - on, errors.size - off, record)


def model_moments(result, timing, extra=MODEL_EXTRA_CYCLES):
    """Switch moments in the model's middle of ph5's low half: a quarter period before its first
    rising edge after the transistors' switch moment and `extra` cycles, and a record later."""
    rises = np.asarray(result.ph5_rise_s, dtype=float)
    after = timing.close_s + extra * timing.period_s
    later = rises[rises > after]
    if not later.size:
        raise AgreeError(f"the model's ph5 has no edge after {after * 1e9:.3f} ns")
    close = float(later[0]) - timing.period_s / 4
    return close, close + timing.record * timing.period_s


def check_released_at(run, preset, vdd, share=HELD_SHARE):
    """vctl must still sit at the preset when the loop is let go."""
    start = float(np.interp(RELEASE_S, run["time"], run["vctl"])) / vdd
    if abs(start - preset) > share:
        raise AgreeError(f"vctl is at {100 * start:.2f}% at the release, not at the preset {100 * preset:.2f}%")
    return start


def check_pump_settled(run, vdd, share=PUMP_SETTLED_SHARE):
    """The pump's replica must have settled onto vctl by the release, or the transistor run's pump
    gives a charge that the settled pump never does."""
    time = np.asarray(run["time"], dtype=float)
    if time.size < 2 or time[0] > RELEASE_S or time[-1] < RELEASE_S:
        raise AgreeError(f"the record does not reach the release at {RELEASE_S * 1e9:g} ns")
    offset = float(np.interp(RELEASE_S, time, run["replica"]) - np.interp(RELEASE_S, time, run["vctl"]))
    if not math.isfinite(offset) or abs(offset) > share * vdd:
        raise AgreeError(f"the pump's replica is {offset * 1e3:+.1f} mV from vctl at the release, more than "
                         f"{share * vdd * 1e3:.1f} mV, so the pump has not settled")
    return offset


def _cpu():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _ps(values, digits=1):
    return " ".join(f"{value * 1e12:.{digits}f}" for value in values)


# BENCH

def agree_bench(conditions):
    started = _cpu()
    spent = {}
    try:
        run_bench(conditions, spent)
    finally:
        fit_note = f", of which the fit took {spent['fit']:.0f} s" if "fit" in spent else ""
        print(f"* bench CPU {_cpu() - started:.0f} s{fit_note}")


@dataclasses.dataclass(frozen=True)
class StepPoint:
    frequency_hz: float
    point: OperatingPoint
    timing: StepTiming

    @property
    def label(self):
        return f"step_{round(self.frequency_hz / 1e8)}"


def fixed_point(delay, pump_table, period_s, vdd, code, short_s=STEP_SHORT_S):
    """The given code with its table icp, its fitted lock point and the preset that leaves the line
    short_s short of one period by the fit."""
    if len(pump_table) != 16:
        raise AgreeError(f"the pump table holds {len(pump_table)} entries, not 16")
    lock = control_for(delay, code, period_s, vdd)
    preset = control_for(delay, code, period_s - short_s, vdd)
    if lock is None or preset is None:
        raise AgreeError(f"the fit gives code {code} no lock point or no preset {short_s * 1e12:g} ps short at "
                         f"{1e-9 / period_s:g} GHz")
    return OperatingPoint(code, int(pump_table[code]), lock, preset)


def step_points(delay, table, vdd, corner, edge_s, points=STEP_POINTS):
    if corner not in points:
        raise AgreeError(f"no step points for corner {corner!r} (known: {', '.join(points)})")
    found = []
    for frequency, code in points[corner]:
        period = 1 / frequency
        found.append(StepPoint(frequency, fixed_point(delay, table, period, vdd, code),
                               step_timing(period, *STEP_CYCLES["low" if frequency < 3e9 else "high"], edge_s)))
    return found


def fitted_landing(delay, table, frequency_hz, vdd, window):
    """The band where the search would stop on the fitted line, for the log."""
    try:
        point = search_point(delay, table, 1 / frequency_hz, vdd, window)
        return f"code {point.code} at {100 * point.lock:.1f}%"
    except AgreeError as error:
        return str(error)


def _outcome(future):
    try:
        return future.result(), None
    except (BenchError, AgreeError, WaveformError) as error:
        return None, str(error)


def run_bench(conditions, spent):
    from titratedtaps.fit import fit_corner
    from titratedtaps.model_run import pump_table
    loop = _loop_module()
    period = loop.PERIOD_S
    started = _cpu()
    fit = fit_corner(conditions, conditions.folder / "fit", workers=WORKERS)
    spent["fit"] = _cpu() - started

    window = (fit["window"]["low"], fit["window"]["high"])
    table = pump_table()
    delay = lambda code, v: model_deck.delay_d5(fit, code, v)  # noqa: E731
    try:
        point = choose_point(delay, table, period, conditions.vdd, window, short_s=SHORT_S)
        steps = step_points(delay, table, conditions.vdd, conditions.corner, loop.EDGE_S)
    except AgreeError as error:
        raise BenchError(f"agree at {conditions.corner}: {error}") from None
    cycles = record_cycles(period, RELEASE_S)

    # The transistor runs take minutes, so the model runs beside the step runs, and the decay run
    # starts once the model is done, which keeps to WORKERS ngspice processes.
    failures, plains = [], []
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        step_futures = [pool.submit(run_step_transistors, conditions, step.point, step.timing, step.label)
                        for step in steps]
        model = run_model(conditions, fit, point, cycles * period, loop.REFERENCE_HZ)
        for step in steps:
            try:
                start, probed = model_start(conditions, fit, step.point, step.frequency_hz, step.label)
                plains.append((*run_step_model(conditions, fit, step.point, step.timing, step.frequency_hz,
                                               step.label, start), start, probed))
            except (AgreeError, BenchError) as error:
                plains.append(None)
                failures.append(f"model at {step.frequency_hz / 1e9:g} GHz: {error}")
        transistors = pool.submit(run_transistors, conditions, point, cycles).result()
        step_runs = [_outcome(future) for future in step_futures]

    try:
        compare(conditions, fit, point, model, transistors)
    except BenchError as error:
        failures.append(str(error))

    # PHASE STEP
    pairs = []
    for step, (run, error), plain in zip(steps, step_runs, plains):
        if error is not None:
            failures.append(f"transistors at {step.frequency_hz / 1e9:g} GHz: {error}")
            continue
        found, missed = compare_step(conditions, fit, step, run, plain)
        pairs += found
        failures += [f"{step.frequency_hz / 1e9:g} GHz, {message}" for message in missed]
    if len(pairs) == 2 * len(steps):
        print_figure("step_model_error_pct", max(jump_error_pct(model_bw, transistor_bw)
                                                 for transistor_bw, model_bw in pairs))
    else:
        failures.append(f"{len(pairs)} of {2 * len(steps)} step bandwidths compared")
    if failures:
        raise BenchError(f"agree at {conditions.corner}: " + "; ".join(failures))


def step_errors(run, timing):
    """The transistor run's errors before, with and after the capacitor, split by the ph5 edge's time."""
    check_switch_clear(run["ph5"], run["ph5_falls"], (timing.close_s, timing.open_s), timing.period_s)
    count = int(np.sum(np.asarray(run["ph5"]) > RELEASE_S))
    launch, after = paired_edges(run["ph0"], run["ph5"], timing.period_s, RELEASE_S, count)
    errors = after - launch - timing.period_s
    return split_records(errors, int(np.searchsorted(after, timing.close_s)),
                         int(np.searchsorted(after, timing.open_s)), timing.record)


def compare_step(conditions, fit, step, transistors, plain):
    """Print one point's step figures; returns its (transistor, model) bandwidth pairs and its failures."""
    point, timing, vdd = step.point, step.timing, conditions.vdd
    failures, bandwidths = [], {}
    landing = fitted_landing(lambda code, v: model_deck.delay_d5(fit, code, v), [point.icp] * 16, step.frequency_hz,
                             vdd, (fit["window"]["low"], fit["window"]["high"]))
    print(f"* step at {step.frequency_hz / 1e9:g} GHz: code {point.code} (where the transistors' search stops; on the "
          f"fitted line the search stops on {landing}), icp "
          f"{point.icp}, fitted lock point {100 * point.lock:.1f}%, vctl held at {100 * point.preset:.1f}% until "
          f"{RELEASE_S * 1e9:g} ns; {step_farads(conditions.corner) * 1e15:g} fF on ph5 from {timing.close_s * 1e9:.4f} ns and off from "
          f"{timing.open_s * 1e9:.4f} ns, {timing.record} cycles each")
    moved = ""
    if not math.isclose(transistors["preset"], point.preset, abs_tol=1e-9):
        moved = f", held at {100 * transistors['preset']:.2f}% where the start's operating point solved"
    print(f"* transistors: {transistors['cpu_s']:.0f} s of CPU for {transistors['simulated_s'] * 1e9:.2f} ns{moved}")

    records = {}
    try:
        records["transistors"] = step_errors(transistors, timing)
    except AgreeError as error:
        failures.append(f"transistors: {error}")
    if plain is not None:
        try:
            records["model"] = model_step(conditions, fit, step, plain, records.get("transistors"))
        except (AgreeError, BenchError) as error:
            failures.append(f"model: {error}")

    window = (fit["window"]["low"], fit["window"]["high"])
    for name in ("transistors", "model"):
        if name not in records:
            continue
        before, on, off = records[name]
        try:
            up, down = step_jumps(before, on, off)
        except AgreeError as error:
            failures.append(f"{name}: {error}")
            continue
        control, held = None, ""
        if name == "transistors":
            control = float(np.interp(timing.close_s, transistors["time"], transistors["vctl"])) / vdd
            held = f", vctl {100 * control:.2f}% at the up step"
        print(f"* {name}: errors {_ps(before[:4], 2)} ... {_ps(before[-5:], 2)} ps before the steps{held}; up step "
              f"{up * 1e12:+.3f} ps, errors {_ps(on[:6], 2)} ... {_ps(on[-3:], 2)}; dn step {down * 1e12:+.3f} ps, "
              f"errors {_ps(off[:6], 2)} ... {_ps(off[-3:], 2)}")
        matched = step_jumps(*records["transistors"]) if name == "model" else None
        problems = step_problems(before, on, off, control, window, matched)
        if problems:
            failures.append(f"{name}: " + "; ".join(problems))
        try:
            values = step_bandwidths(on, off)
        except AgreeError as error:
            failures.append(f"{name}: {error}")
            continue
        figure = "step_fref_over_bw" if name == "transistors" else "step_model_bw"
        for sign, value in zip(("up", "dn"), values):
            if problems:
                print(f"* {name}, {sign} step: f_ref/BW {value:.2f}, no figure, as the records failed their checks")
            else:
                print_figure(figure, value)
        if not problems:
            bandwidths[name] = values
    pairs = list(zip(bandwidths["transistors"], bandwidths["model"])) if len(bandwidths) == 2 else []
    return pairs, failures


def model_step(conditions, fit, step, plain, transistor_records):
    """The model's records with ph5's threshold into the detector stepped by the transistors' own steps."""
    if transistor_records is None:
        raise AgreeError("no transistor step to match")
    timing, vdd = step.timing, conditions.vdd
    wanted = step_jumps(*transistor_records)
    result, waves, start, probed = plain
    print(f"* model: its line is {probed * 1e12:+.2f} ps off one period at the preset, so it starts from "
          f"{100 * start / vdd:.2f}%")
    close, opened = model_moments(result, timing)
    rises = np.asarray(result.ph5_rise_s, dtype=float)
    edges = rises[rises < close][-SETTLED_CYCLES:]
    if edges.size < SETTLED_CYCLES:
        raise AgreeError(f"{edges.size} ph5 edges before the model's step")

    def delay_of(shift):
        return threshold_delay(waves["time"], waves["v(ph5)"], vdd / 2, shift, edges, timing.period_s / 4)

    up = shift_for(delay_of, wanted[0])
    down = shift_for(delay_of, wanted[0] + wanted[1])
    print(f"* model: ph5 rises {1e-9 * up / wanted[0]:.2f} mV/ps at mid supply, so fb steps {up * 1e3:+.3f} mV at "
          f"{close * 1e9:.4f} ns and to {down * 1e3:+.3f} mV at {opened * 1e9:.4f} ns")
    shifted, _ = run_step_model(conditions, fit, step.point, timing, step.frequency_hz, step.label, start,
                                shift_points(close, opened, up, down), "shifted")
    print(f"* model: {result.cpu_s + shifted.cpu_s:.1f} s of CPU for two runs of {shifted.simulated_s * 1e9:.2f} ns")

    # The detector sees only fb's rising edges, so a level change may meet a falling one.
    check_switch_clear(shifted.fb_rise_s, np.empty(0), (close, opened), timing.period_s)
    return model_records(shifted, close, opened, timing.record)


def step_problems(before, on, off, control=None, window=None, matched=None):
    """Every failed check of one run's records: vctl (fraction of vdd) inside the window at the up
    step where given, check_records, and the steps against the matched ones where given."""
    problems = []
    if control is not None and not window[0] <= control <= window[1]:
        problems.append(f"vctl is {100 * control:.2f}% at the up step, outside the window")
    try:
        check_records(before, on, off)
    except AgreeError as error:
        problems.append(str(error))
    if matched is not None:
        try:
            check_matched(step_jumps(before, on, off), matched)
        except AgreeError as error:
            problems.append(str(error))
    return problems


def check_matched(model, transistors, share=MODEL_JUMP_SHARE):
    """The model's up and dn steps must land within share of the transistors'."""
    for name, found, wanted in zip(("up", "dn"), model, transistors):
        if jump_error_pct(found, wanted) > 100 * share:
            raise AgreeError(f"the {name} step of {found * 1e12:+.3f} ps misses the transistors' "
                             f"{wanted * 1e12:+.3f} ps by more than {share:.0%}")


def compare(conditions, fit, point, model, transistors):
    loop = _loop_module()
    period, vdd = loop.PERIOD_S, conditions.vdd
    print(f"* {conditions.corner} at {loop.REFERENCE_HZ / 1e9:g} GHz: code {point.code}, icp {point.icp}, vctl held at "
          f"{100 * point.preset:.1f}% until the release at {RELEASE_S * 1e9:g} ns, fitted lock point "
          f"{100 * point.lock:.1f}%; the transistor PFD is enabled at {ENABLE_S * 1e9:g} ns, the model's at the "
          f"release")
    decays, failed = {}, []
    try:
        pulses = held_pulses(transistors["ph0"], transistors["ph5"], transistors["up"], transistors["dn"], ENABLE_S,
                             RELEASE_S, transistors["open_s"])
        print("* transistors, held: dn pulses at " + " ".join(f"{pulse.start * 1e9:.3f}" for pulse in pulses) +
              " ns outlast their up pulses by " + _ps(pulse.excess for pulse in pulses) +
              " ps against shortfalls of " + _ps(pulse.shortfall for pulse in pulses) + " ps")
    except AgreeError as error:
        failed.append(f"transistors: {error}")
    try:
        offset = check_pump_settled(transistors, vdd)
        print(f"* transistors: the pump's replica is {offset * 1e3:+.1f} mV from vctl at the release")
    except AgreeError as error:
        failed.append(f"transistors: {error}")
    for name, run in (("model", model), ("transistors", transistors)):
        try:
            check_released_at(run, point.preset, vdd)
            errors = cycle_errors(run["ph0"], run["ph5"], period, RELEASE_S)
            print(f"* {name}: errors " + _ps(errors) + " ps")
            check_start(errors)
            decays[name] = (errors, fit_decay(errors))
        except (AgreeError, WaveformError) as error:
            failed.append(f"{name}: {error}")

    # SPEED
    rates = {}
    for name, run in (("model", model), ("transistors", transistors)):
        rates[name] = run["cpu_s"] / (run["simulated_s"] * 1e9)
        runs = run.get("cpu_runs_s", ())
        each = f" (median of {len(runs)} runs of one deck: {' '.join(f'{x:.2f}' for x in runs)} s)" if runs else ""
        print(f"* {name}: {run['cpu_s']:.1f} s of CPU for {run['simulated_s'] * 1e9:.2f} ns{each}")
    print_figure("transistor_s_per_ns", rates["transistors"])
    print_figure("model_s_per_ns", rates["model"])
    print_figure("model_speedup", rates["transistors"] / rates["model"])

    # DELAY AND LOOP GAIN
    lock_v = point.lock * vdd
    per_pct = vdd / 100 * 1e12
    print(f"* model as fitted: delay gain {model_deck.delay_gain(fit, point.code, point.preset * vdd) * per_pct:.2f} "
          f"ps/% at the preset and {model_deck.delay_gain(fit, point.code, lock_v) * per_pct:.2f} ps/% at the lock "
          f"point, loop gain {model_deck.loop_gain(fit, point.code, point.icp, point.preset * vdd):.3f} and "
          f"{model_deck.loop_gain(fit, point.code, point.icp, lock_v):.3f} per cycle")
    # Both runs go through the same reading, so the model run's own gain checks it.
    for name, run in (("model", model), ("transistors", transistors)):
        try:
            delays, controls = delays_along(run["ph0"], run["ph5"], run["time"], run["vctl"], period, RELEASE_S,
                                            lag=bias_lag(fit))
        except AgreeError as error:
            print(f"* {name} run: no delay gain along the decay, {error}")
            continue
        parts = []
        for part in (slice(0, GAIN_CYCLES), late_cycles(controls)):
            span = f"vctl {100 * controls[part][0] / vdd:.1f} to {100 * controls[part][-1] / vdd:.1f}%"
            try:
                parts.append(f"{gain_along(delays[part], controls[part], vdd) * 1e12 / 100:.2f} ps/% from {span}")
            except AgreeError as error:
                parts.append(f"none from {span} ({error})")
        if name in decays:
            parts.append(f"loop gain {implied_gain(decays[name][1]):.3f} per cycle from its decay")
        print(f"* {name} run: delay {delays[0] * 1e12:.1f} ps at vctl {100 * controls[0] / vdd:.1f}% and "
              f"{delays[-1] * 1e12:.1f} ps at {100 * controls[-1] / vdd:.1f}%, delay gain " + ", ".join(parts))
    end_v = float(transistors["vctl"][-1])
    print(f"* model as fitted at the transistors' final vctl {100 * end_v / vdd:.1f}%: delay "
          f"{model_deck.delay_d5(fit, point.code, end_v) * 1e12:.1f} ps, delay gain "
          f"{model_deck.delay_gain(fit, point.code, end_v) * per_pct:.2f} ps/%")

    if failed:
        raise BenchError(f"agree at {conditions.corner}: " + "; ".join(failed))

    # AGREEMENT
    for name, run in (("model", model), ("transistors", transistors)):
        errors, decay = decays[name]
        print(f"* {name}: first error {errors[0] * 1e12:.2f} ps, time constant {decay.tau:.2f} cycles, "
              f"settling to {decay.final * 1e12:.2f} ps with {decay.residual * 1e12:.2f} ps rms misfit over "
              f"{errors.size} cycles, vctl {100 * run['vctl'][-1] / vdd:.1f}% at the end")
    print_figure("step_error_pct", step_error_pct(decays["model"][1], decays["transistors"][1]))
