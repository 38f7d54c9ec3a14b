import concurrent.futures
import dataclasses
import math
import resource
import sys
from pathlib import Path

import numpy as np

from titratedtaps import model_deck
from titratedtaps.bench import BenchError, print_figure, run_ngspice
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


def run_model(conditions, fit, point, stop_s, frequency_hz):
    from titratedtaps.model_run import Fixed, Reference, simulate
    folder = conditions.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    result = simulate(fit, folder, "agree", Reference(frequency_hz), stop_s,
                      Fixed(code=point.code, icp=point.icp, pfd_en_s=RELEASE_S),
                      vctl_start=point.preset * conditions.vdd)
    return {"ph0": result.ph0_rise_s, "ph5": result.ph5_rise_s, "time": result.time_s, "vctl": result.vctl,
            "cpu_s": float(result.cpu_s), "simulated_s": float(result.simulated_s)}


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


def _ps(values):
    return " ".join(f"{value * 1e12:.1f}" for value in values)


# BENCH

def agree_bench(conditions):
    started = _cpu()
    spent = {}
    try:
        run_bench(conditions, spent)
    finally:
        fit_note = f", of which the fit took {spent['fit']:.0f} s" if "fit" in spent else ""
        print(f"* bench CPU {_cpu() - started:.0f} s{fit_note}")


def run_bench(conditions, spent):
    from titratedtaps.fit import fit_corner
    from titratedtaps.model_run import pump_table
    loop = _loop_module()
    period = loop.PERIOD_S
    started = _cpu()
    fit = fit_corner(conditions, conditions.folder / "fit", workers=WORKERS)
    spent["fit"] = _cpu() - started

    window = (fit["window"]["low"], fit["window"]["high"])
    try:
        point = choose_point(lambda code, v: model_deck.delay_d5(fit, code, v), pump_table(), period,
                             conditions.vdd, window, short_s=SHORT_S)
    except AgreeError as error:
        raise BenchError(f"agree at {conditions.corner}: {error}") from None
    cycles = record_cycles(period, RELEASE_S)

    # The transistor run takes minutes, so the model runs beside it.
    with concurrent.futures.ProcessPoolExecutor(max_workers=1) as pool:
        transistor_future = pool.submit(run_transistors, conditions, point, cycles)
        model = run_model(conditions, fit, point, cycles * period, loop.REFERENCE_HZ)
        transistors = transistor_future.result()
    compare(conditions, fit, point, model, transistors)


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
        print(f"* {name}: {run['cpu_s']:.1f} s of CPU for {run['simulated_s'] * 1e9:.2f} ns")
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
