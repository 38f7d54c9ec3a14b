import concurrent.futures
import dataclasses
import gzip
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from titratedtaps.bench import BenchError, run_ngspice
from titratedtaps.line import CELLS, WINDOW, LineError
from titratedtaps.waveform import WaveformError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

DELAY_KNOTS = np.round(np.linspace(0, 1, 21), 6)
PUMP_KNOTS = np.round(np.linspace(0, 1, 11), 6)
MID = 0.5
CODES = tuple(range(16))
MEASURED_CODES = (0, 1, 2, 4, 7, 8, 15)
PROBED_CODES = (0, 15)
LOOP_FARADS = 60e-15
TIMEOUT_S = 1800
STEP_S = 1e-12
OPTIONS = ".option method=trap klu rshunt=1e12 minbreak=1e-15"
# The PFD and pump transient stopped at ff with a time step too small under KLU and runs with
# the default solver, as pump_match does.
PUMP_OPTIONS = ".option method=trap rshunt=1e12 minbreak=1e-15"

# Relative band loads and the c3 step, from the tt fit of the measured codes. They stand in only
# where fewer codes are measured than the linear band model has unknowns.
DEFAULT_BAND_STEPS = {0.25: (0.183, 0.362, 0.737), 0.75: (0.179, 0.347, 0.708)}
DEFAULT_HALF_RATIO = {0.25: 2.30, 0.75: 2.09}

# PUMP
PUMP_ICP = 6  # pump_match's setting
SHIFT_S = 3e-12
PERIOD_S = 250e-12
CHARGE_FROM_S = 2.8e-9
CHARGE_CYCLES = 2
PRESET_S = 1.0e-9
RECOVERY_PULSE_S = 50e-12
RECOVERY_CYCLES = 24

# BIAS STEP
BIAS_STEP = (0.45, 0.55)
BIAS_STEP_AT_S = 200e-12
BIAS_RAMP_S = 5e-12
BIAS_STOP_S = 1.2e-9
LINE_CELLS = 7

# SAMPLER
# The kit folder has no Liberty files; the stock flow carries ASAP7's own.
LIBERTY_FOLDER = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "asap7" / "lib" / "NLDM"
SAMPLER_SLEW_PS = 20.0  # phase buffer output and the local clock buffer's edge
SAMPLER_LOAD_FF = 0.72  # INVx1 input and one wire load on qn
INVERTER_LOAD_FF = 1.44  # q into the logic's synchroniser and its wire


class FitError(ValueError):
    pass


# FITTING MATH

def shape_from_currents(fractions, pull_down, pull_up, knots=DELAY_KNOTS):
    """Delay shape against vctl from the starving currents, taking delay as the mean of 1/I of the
    two legs, normalised to exactly 1.0 at mid supply."""
    fractions, pull_down, pull_up = (_vector(values, name) for values, name in
                                     ((fractions, "fractions"), (pull_down, "pull-down current"),
                                      (pull_up, "pull-up current")))
    if not (fractions.shape == pull_down.shape == pull_up.shape) or len(fractions) < 2:
        raise FitError("sweep points and currents must be equal vectors of two or more")
    if np.any(np.diff(fractions) <= 0):
        raise FitError("the sweep points must rise")
    if fractions[0] > knots[0] + 1e-9 or fractions[-1] < knots[-1] - 1e-9:
        raise FitError("the sweep does not span the knots")
    if np.any(np.abs(pull_down) <= 0) or np.any(np.abs(pull_up) <= 0):
        raise FitError("a starving current is zero")
    slowness = (1 / np.abs(pull_down) + 1 / np.abs(pull_up)) / 2
    shape = np.interp(knots, fractions, slowness)
    return shape / np.interp(MID, knots, shape)


def window_coefficients(shape, low_delay, high_delay, knots=DELAY_KNOTS, window=WINDOW):
    """a and b of D = a shape + b through the delays at the two window edges."""
    shape = _vector(shape, "shape")
    for value in (low_delay, high_delay):
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"window delay {value!r} must be a positive number")
    low_shape, high_shape = np.interp(window, knots, shape)
    if abs(low_shape - high_shape) < 1e-9:
        raise FitError("the shape is flat across the window")
    a = (low_delay - high_delay) / (low_shape - high_shape)
    return float(a), float(low_delay - a * low_shape)


def _bits(code):
    return np.array([(code >> bit) & 1 for bit in range(4)], dtype=float)


def band_model(delays, default_steps, default_ratio):
    """Delays of all 16 codes from some, taking each c3 half as Q (1 + r0 c0 + r1 c1 + r2 c2)
    with the same r in both halves. Unknowns that the measured codes can't fix come from the
    defaults. Returns the 16 delays and the fitted steps and half ratio."""
    if not delays:
        raise FitError("no measured code")
    for code, value in delays.items():
        if code not in CODES or not (math.isfinite(value) and value > 0):
            raise FitError(f"code {code!r} with delay {value!r} is not a code and a positive delay")
    codes = sorted(delays)
    lower = [code for code in codes if code < 8]
    upper = [code for code in codes if code >= 8]
    distinct = {code & 7 for code in codes}
    free_steps = len(distinct) >= 4 and len(codes) >= 5 and lower and upper

    def residuals(parameters):
        low, high, *steps = parameters
        return [(_model(code, low, high, steps) - delays[code]) / delays[code] for code in codes]

    if free_steps:
        from scipy.optimize import least_squares
        start = [delays[lower[0]], delays[upper[0]], *default_steps]
        found = least_squares(residuals, start, x_scale="jac")
        low, high, *steps = found.x
    else:
        steps = list(default_steps)
        halves = {}
        for half, members in ((0, lower), (1, upper)):
            if members:
                halves[half] = float(np.mean([delays[code] / (1 + np.dot(steps, _bits(code)[:3])) for code in members]))
        low = halves.get(0, halves.get(1, 0) / default_ratio)
        high = halves.get(1, low * default_ratio)
    predicted = [float(_model(code, low, high, steps)) for code in CODES]
    return predicted, [float(step) for step in steps], float(high / low)


def _model(code, low, high, steps):
    bits = _bits(code)
    return (high if bits[3] else low) * (1 + np.dot(steps, bits[:3]))


def charge_slope(charge_late, charge_early, shift, cycles):
    """Pump charge per second of phase error from the charge over cycles with feedback late and
    early by shift. Positive when a late feedback (ph0 leading) raises vctl."""
    for value in (charge_late, charge_early):
        if not math.isfinite(value):
            raise FitError(f"charge {value!r} is not a number")
    if not (shift > 0 and cycles > 0):
        raise FitError("the shift and the cycle count must be positive")
    return (charge_late - charge_early) / cycles / (2 * shift)


def first_order_lag(time, response, start):
    """Time from start to 63.2% of the way from the response's first value to its last."""
    time, response = _vector(time, "time"), _vector(response, "response")
    if time.shape != response.shape or len(time) < 3:
        raise FitError("time and response must be equal vectors of three or more")
    before = float(np.interp(start, time, response))
    final = float(response[-1])
    if abs(final - before) <= 1e-6 * max(abs(final), abs(before), 1e-30):
        raise FitError("the response does not move")
    progress = (response - before) / (final - before)
    after = np.flatnonzero((time >= start) & (progress >= 1 - math.exp(-1)))
    if not len(after):
        raise FitError("the response never reaches 63% of its step")
    index = after[0]
    if index == 0:
        return 0.0
    share = (1 - math.exp(-1) - progress[index - 1]) / (progress[index] - progress[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]) - start)


def recovery(times, charges):
    """Start (relative to recovered) and time constant of the charge per pulse after release,
    from a fit of q = q_final (1 + (start - 1) exp(-t / tau))."""
    times, charges = _vector(times, "pulse times"), _vector(charges, "pulse charges")
    if times.shape != charges.shape or len(times) < 6:
        raise FitError("recovery needs six pulses or more")
    final = float(np.mean(charges[-3:]))
    if final <= 0:
        raise FitError("the recovered up charge is not positive")
    relative = charges / final
    if np.max(np.abs(relative - 1)) < 0.01:
        return 1.0, 0.0
    from scipy.optimize import curve_fit

    def decay(time, level, start, tau):
        return level * (1 + (start - 1) * np.exp(-time / tau))

    span = float(times[-1] - times[0])
    try:
        (level, start, tau), _ = curve_fit(decay, times - times[0], relative, p0=(1.0, relative[0], span / 4),
                                           bounds=([0.5, -10, span / 1e3], [2.0, 100, 10 * span]))
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the up charge after release does not fit a decay: {error}") from None
    return float(start), float(tau)


def worst(values, name):
    """The largest of values, which must all be finite."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise FitError(f"{name}: a value is missing or not finite")
    return max(values)


def relative_to_mid(knots, values):
    knots, values = _vector(knots, "knots"), _vector(values, "values")
    middle = float(np.interp(MID, knots, values))
    if middle == 0:
        raise FitError("the value at mid supply is zero")
    return values / middle


def _vector(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a list of numbers") from None
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise FitError(f"{name} must be a finite vector")
    return values


# LIBERTY

def liberty_cell(text, cell):
    """The text of one cell group of a Liberty file."""
    start = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text)
    if not start:
        raise FitError(f"no cell {cell} in the Liberty file")
    return _group(text, start.end() - 1)


def _group(text, brace):
    depth = 0
    for index in range(brace, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[brace + 1:index]
    raise FitError("an unclosed group in the Liberty file")


def liberty_tables(cell_text, pin, related, timing_type, kind):
    """The (index_1, index_2, values) tables of one timing arc's kind, such as cell_rise."""
    found = []
    for pin_match in re.finditer(rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)\s*\{{", cell_text):
        pin_text = _group(cell_text, pin_match.end() - 1)
        for timing in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pin_text):
            arc = _group(pin_text, timing.end() - 1)
            if not re.search(rf'related_pin\s*:\s*"?{re.escape(related)}"?\s*;', arc):
                continue
            if not re.search(rf"timing_type\s*:\s*{re.escape(timing_type)}\s*;", arc):
                continue
            table = re.search(rf"\b{re.escape(kind)}\s*\([^)]*\)\s*\{{", arc)
            if table:
                found.append(_table(_group(arc, table.end() - 1)))
    if not found:
        raise FitError(f"no {kind} table for {related} to {pin}, {timing_type}")
    return found


def _table(text):
    def numbers(key):
        match = re.search(rf"{key}\s*\(([^)]*)\)", text)
        if not match:
            raise FitError(f"a Liberty table has no {key}")
        rows = re.findall(r'"([^"]*)"', match.group(1))
        return [[float(value) for value in row.split(",")] for row in rows]
    first = numbers("index_1")[0]
    second = numbers("index_2")[0]
    rows = numbers("values")
    if any(len(row) != len(second) for row in rows):
        raise FitError("a Liberty table's rows are not all as long as index_2")
    values = np.array(rows)
    if values.shape != (len(first), len(second)):
        raise FitError(f"a Liberty table's values are {values.shape}, not {len(first)} by {len(second)}")
    return first, second, values


def nearest_entry(table, first, second):
    """The table value at the index points nearest to first and second."""
    index_1, index_2, values = table
    row = int(np.argmin(np.abs(np.asarray(index_1) - first)))
    column = int(np.argmin(np.abs(np.asarray(index_2) - second)))
    return float(values[row, column]), index_1[row], index_2[column]


def liberty_text(kind, process):
    pattern = {"seq": "asap7sc7p5t_SEQ_RVT_{}_nldm_*.lib", "buffer": "asap7sc7p5t_INVBUF_RVT_{}_nldm_*.lib*"}[kind]
    paths = sorted(LIBERTY_FOLDER.glob(pattern.format(process.upper())))
    if not paths:
        raise BenchError(f"no {kind} Liberty file for {process} in {LIBERTY_FOLDER}")
    path = paths[-1]
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as handle:
        return handle.read(), path


def sampler_timing(process):
    """Setup, hold and clock-to-q at the sampler's clock input (ph0), in seconds, through the
    local BUFx2 and the output INVx1, from the kit's Liberty tables at the process corner."""
    sequential, _ = liberty_text("seq", process)
    buffers, _ = liberty_text("buffer", process)
    flop = liberty_cell(sequential, "DFFHQNx1_ASAP7_75t_R")
    buffer = liberty_cell(buffers, "BUFx2_ASAP7_75t_R")
    inverter = liberty_cell(buffers, "INVx1_ASAP7_75t_R")

    def entry(cell, pin, related, timing_type, kind, second):
        return nearest_entry(liberty_tables(cell, pin, related, timing_type, kind)[0], SAMPLER_SLEW_PS, second)[0]

    buffer_delay = worst([entry(buffer, "Y", "A", "combinational", kind, SAMPLER_LOAD_FF * 5)
                          for kind in ("cell_rise", "cell_fall")], "clock buffer")
    setup = worst([entry(flop, "D", "CLK", "setup_rising", kind, SAMPLER_SLEW_PS)
                   for kind in ("rise_constraint", "fall_constraint")], "setup")
    hold = worst([entry(flop, "D", "CLK", "hold_rising", kind, SAMPLER_SLEW_PS)
                  for kind in ("rise_constraint", "fall_constraint")], "hold")
    flop_delay = worst([entry(flop, "QN", "CLK", "rising_edge", kind, SAMPLER_LOAD_FF)
                        for kind in ("cell_rise", "cell_fall")], "clock to qn")
    inverter_delay = worst([entry(inverter, "Y", "A", "combinational", kind, INVERTER_LOAD_FF)
                            for kind in ("cell_rise", "cell_fall")], "output inverter")
    scale = 1e-12
    return {"setup": (setup - buffer_delay) * scale, "hold": (hold + buffer_delay) * scale,
            "clock_to_q": (buffer_delay + flop_delay + inverter_delay) * scale}


# DECKS

def _deck(conditions, title, body, analysis, outputs, name, options=OPTIONS):
    return "\n".join([
        f"titratedtaps fit {title} at {conditions.corner}",
        conditions.includes(),
        options,
        "",
        *body,
        "",
        analysis,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt {' '.join(outputs)}",
        ".endc",
        ".end",
        "",
    ])


def _legs(vdd):
    """Copies of a cell's starving legs, drains held at mid supply, for both c3 settings."""
    return [
        f"Vdn0 dn0 0 {vdd / 2:g}",
        "Nn0a dn0 vbn 0 0 nmos_lvt l=20n nfin=3",
        "Nn0b dn0 vbn ns0 0 nmos_lvt l=20n nfin=5",
        "Nn0s ns0 vdd 0 0 nmos_lvt l=20n nfin=10",
        f"Vup0 vdd up0 {vdd / 2:g}",
        "Np0a up0 vbp vdd vdd pmos_lvt l=20n nfin=3",
        "Np0b up0 vbp ps0 vdd pmos_lvt l=20n nfin=5",
        "Np0s ps0 0 vdd vdd pmos_lvt l=20n nfin=10",
        f"Vdn1 dn1 0 {vdd / 2:g}",
        "Nn1a dn1 vbn 0 0 nmos_lvt l=20n nfin=3",
        f"Vup1 vdd up1 {vdd / 2:g}",
        "Np1a up1 vbp vdd vdd pmos_lvt l=20n nfin=3",
    ]


def _wire(nets):
    return [f"Cw_{net} {net} 0 {{0.15f*wire}}" for net in nets]


def shape_deck(conditions, name):
    vdd = conditions.vdd
    body = [f"Vsupply vdd 0 {vdd:g}", "Vctl vctl 0 0", "Xbias vctl vbn vbp vdd 0 line_bias", *_legs(vdd)]
    outputs = ["i(vdn0)", "i(vup0)", "i(vdn1)", "i(vup1)"]
    return _deck(conditions, "starving current", body, f".dc Vctl 0 {vdd:g} {vdd / 100:g}", outputs, name)


def bias_deck(conditions, name):
    vdd = conditions.vdd
    low, high = (fraction * vdd for fraction in BIAS_STEP)
    start, end = BIAS_STEP_AT_S, BIAS_STEP_AT_S + BIAS_RAMP_S
    cells = [f"Xcell{index} hi lo p{index} n{index} tap{index} vbn vbp 0 0 0 0 vdd 0 delay_cell"
             for index in range(LINE_CELLS)]
    body = [f"Vsupply vdd 0 {vdd:g}", f"Vhi hi 0 {vdd:g}", "Vlo lo 0 0",
            f"Vctl vctl 0 pwl(0 {low:g} {start:g} {low:g} {end:g} {high:g})",
            "Xbias vctl vbn vbp vdd 0 line_bias", *cells, *_legs(vdd)[:8], *_wire(["vctl", "vbn", "vbp"])]
    return _deck(conditions, "bias step", body, f".tran {STEP_S:g} {BIAS_STOP_S:g} 0 {STEP_S:g}",
                 ["i(vdn0)", "i(vup0)"], name)


def _icp_nets(icp):
    return " ".join("code_hi" if (icp >> bit) & 1 else "code_lo" for bit in range(4))


def pump_dc_deck(conditions, name):
    vdd = conditions.vdd
    nets = _icp_nets(PUMP_ICP)
    # Both pumps sweep together through their own meters, so one .dc gives up and dn against vctl.
    body = [f"vdd vdd 0 {vdd:g}", f"vcode_hi code_hi 0 {vdd:g}", "vcode_lo code_lo 0 0",
            f"vup_on up_on 0 {vdd:g}", "vdn_off dn_off 0 0", "vup_off up_off 0 0", f"vdn_on dn_on 0 {vdd:g}",
            f"xup up_on dn_off {nets} code_lo up_meter vdd 0 charge_pump",
            f"xdn up_off dn_on {nets} code_lo dn_meter vdd 0 charge_pump",
            "vsw_up up_meter vsw 0", "vsw_dn dn_meter vsw 0", "vsw vsw 0 0",
            # the error amplifier's operating point at -40 C needs pump_match's iteration limits
            ".option gmin=1e-15 itl1=1000 itl2=1000"]
    return _deck(conditions, "pump currents", body, f".dc vsw 0 {vdd:g} {vdd / 50:g}",
                 ["i(vsw_up)", "i(vsw_dn)"], name)


def pump_gain_deck(conditions, name):
    vdd = conditions.vdd
    clock = f"pulse(0 {vdd:g} {{start}} 15p 15p {PERIOD_S / 2 - 15e-12:g} {PERIOD_S:g})"
    body = [f"vdd vdd 0 {vdd:g}", f"vddp vddp 0 pwl(0 0 20p 0 50p {vdd:g})",
            f"ven en_src 0 pwl(0 0 0.2n 0 0.215n {vdd:g})", "ren en_src pfd_en 100",
            f"vcode_hi code_hi 0 {vdd:g}", "vcode_lo code_lo 0 0",
            "vclk clk 0 " + clock.format(start="50p"),
            "vlate late 0 " + clock.format(start=f"{50 + SHIFT_S * 1e12:g}p"),
            "vearly early 0 " + clock.format(start=f"{50 - SHIFT_S * 1e12:g}p")]
    cases = [(f"{shift}{round(100 * fraction)}_{icp}", shift, fraction, icp)
             for icp, fractions in ((PUMP_ICP, (0.25, 0.5, 0.75)),)
             for fraction in fractions for shift in ("late", "early")]
    cases.append(("zero50", "clk", 0.5, PUMP_ICP))
    body.append(".option gmin=1e-15 itl1=1000 itl2=1000")
    outputs = []
    for label, shift, fraction, icp in cases:
        body += [f"rr_{label} clk r_{label} 100", f"rf_{label} {shift} f_{label} 100",
                 f"cr_{label} r_{label} 0 {{10f*cpas}}", f"cf_{label} f_{label} 0 {{10f*cpas}}",
                 f"xpfd_{label} r_{label} f_{label} pfd_en u_{label} d_{label} vddp 0 pfd",
                 f"xcp_{label} u_{label} d_{label} {_icp_nets(icp)} code_lo v_{label} vdd 0 charge_pump",
                 f"vc_{label} v_{label} 0 {fraction * vdd:g}",
                 *_wire([f"u_{label}", f"d_{label}"])]
        outputs.append(f"i(vc_{label})")
    outputs += ["v(u_zero50)", "v(d_zero50)"]
    stop = CHARGE_FROM_S + (CHARGE_CYCLES + 0.2) * PERIOD_S
    return _deck(conditions, "pump gain", body, f".tran {STEP_S:g} {stop:g} 0 {STEP_S:g}", outputs, name,
                 options=PUMP_OPTIONS), cases


def recovery_deck(conditions, name):
    vdd = conditions.vdd
    release = PRESET_S
    stop = release + RECOVERY_CYCLES * PERIOD_S + 20e-12
    first = release + PERIOD_S / 2
    body = [f"vdd vdd 0 {vdd:g}", f"vcode_hi code_hi 0 {vdd:g}", "vcode_lo code_lo 0 0",
            f"vpre preset 0 pwl(0 {vdd:g} {release:g} {vdd:g} {release + 15e-12:g} 0)",
            f"vup up 0 pulse(0 {vdd:g} {first:g} 15p 15p {RECOVERY_PULSE_S - 15e-12:g} {PERIOD_S:g})",
            "vdnoff dn 0 0",
            # vctl sits at the supply while the preset holds it, then is moved to mid window, so the
            # run shows the up source's own recovery from the preset state.
            f"vctl vctl 0 pwl(0 {vdd:g} {release:g} {vdd:g} {release + 20e-12:g} {vdd / 2:g})",
            f"xcp up dn {_icp_nets(PUMP_ICP)} preset vctl vdd 0 charge_pump",
            ".option gmin=1e-15 itl1=1000 itl2=1000",
            *_wire(["up", "dn", "preset", "vctl"])]
    return _deck(conditions, "pump recovery", body, f".tran {STEP_S:g} {stop:g} 0 {STEP_S:g}", ["i(vctl)"], name)


# MEASUREMENTS

def _run(conditions, folder, name, text, sweep=False):
    folder.mkdir(parents=True, exist_ok=True)
    run_ngspice(text, folder, name, TIMEOUT_S)
    if sweep:
        return read_sweep(folder / f"{name}.txt")
    try:
        return read_wrdata(folder / f"{name}.txt")
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def read_sweep(path):
    """A .dc wrdata file, its first column the swept source, as vectors by name with the sweep as
    sweep."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two rows of data")
    names = lines[0]
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a field is not a number") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: ragged, not finite or not rising in its sweep")
    return {"sweep": data[:, 0], **{name.lower(): data[:, column] for column, name in enumerate(names) if column}}


def measure_shapes(conditions, folder):
    waves = _run(conditions, folder / "shape", "shape", shape_deck(conditions, "shape"), sweep=True)
    sweep = waves["sweep"] / conditions.vdd
    return [shape_from_currents(sweep, waves[f"i(vdn{half})"], waves[f"i(vup{half})"]) for half in (0, 1)]


def measure_bias_lag(conditions, folder):
    waves = _run(conditions, folder / "bias", "bias", bias_deck(conditions, "bias"))
    start = BIAS_STEP_AT_S + BIAS_RAMP_S / 2
    return worst([first_order_lag(waves["time"], np.abs(waves[leg]), start) for leg in ("i(vdn0)", "i(vup0)")],
                 "bias lag")


def measure_pump_currents(conditions, folder):
    waves = _run(conditions, folder / "pump_dc", "pump_dc", pump_dc_deck(conditions, "pump_dc"), sweep=True)
    sweep = waves["sweep"] / conditions.vdd
    up = np.abs(np.interp(PUMP_KNOTS, sweep, waves["i(vsw_up)"]))
    down = np.abs(np.interp(PUMP_KNOTS, sweep, waves["i(vsw_dn)"]))
    return relative_to_mid(PUMP_KNOTS, up), relative_to_mid(PUMP_KNOTS, down), up, down


def _charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(current[inside], time[inside]))


def measure_pump_gain(conditions, folder):
    text, cases = pump_gain_deck(conditions, "pump_gain")
    waves = _run(conditions, folder / "pump_gain", "pump_gain", text)
    time = waves["time"]
    stop = CHARGE_FROM_S + CHARGE_CYCLES * PERIOD_S
    if time[-1] < stop:
        raise BenchError("pump_gain: the transient stopped early")
    charges = {label: _charge(time, waves[f"i(vc_{label})"], CHARGE_FROM_S, stop) for label, *_ in cases}
    slopes = {}
    for label, shift, fraction, icp in cases:
        if shift == "late":
            slopes[(icp, fraction)] = charge_slope(charges[label], charges[label.replace("late", "early", 1)],
                                                   SHIFT_S, CHARGE_CYCLES)
    level = conditions.vdd / 2
    widths = []
    for net in ("u_zero50", "d_zero50"):
        rises = crossings(time, waves[f"v({net})"], level, "rise")
        falls = crossings(time, waves[f"v({net})"], level, "fall")
        rises = rises[rises > CHARGE_FROM_S]
        if not len(rises):
            raise BenchError(f"pump_gain: no {net} pulse at zero phase error")
        after = falls[falls > rises[0]]
        if not len(after):
            raise BenchError(f"pump_gain: the {net} pulse does not end")
        widths.append(after[0] - rises[0])
    return slopes, worst(widths, "reset overlap")


def measure_recovery(conditions, folder):
    waves = _run(conditions, folder / "recovery", "recovery", recovery_deck(conditions, "recovery"))
    time, current = waves["time"], waves["i(vctl)"]
    starts = PRESET_S + np.arange(RECOVERY_CYCLES) * PERIOD_S
    if time[-1] < starts[-1] + PERIOD_S:
        raise BenchError("recovery: the transient stopped early")
    # Only the pulse itself counts, so the standing current between pulses is taken out.
    charges, centres = [], []
    for start in starts:
        pulse = start + PERIOD_S / 2
        quiet = float(np.interp(start + PERIOD_S / 4, time, current))
        charges.append(_charge(time, current, start + PERIOD_S / 4, start + PERIOD_S) - quiet * 0.75 * PERIOD_S)
        centres.append(pulse)
    return recovery(np.array(centres) - centres[0], np.array(charges))


def _line_module():
    path = str(ROOT / "benches")
    if path not in sys.path:
        sys.path.insert(0, path)
    import line
    return line


def measure_window_delays(conditions, folder, codes, workers):
    """Five-cell rising delays at both window edges for the given codes, from the line bench's
    one-cell deck and settling schedule."""
    line = _line_module()
    line.WORKERS = max(1, workers)
    here = dataclasses.replace(conditions, folder=folder / "line")
    here.folder.mkdir(parents=True, exist_ok=True)
    points = [(code, fraction) for code in PROBED_CODES for fraction in WINDOW]
    probed = line.probe(here, points, "probe")

    jobs = []
    for fraction in WINDOW:
        # Periods follow the default band model through the probed codes, because a period well
        # above 5.25 delays reads a shorter delay.
        steps_default = DEFAULT_BAND_STEPS[fraction]
        scale = {half: probed[(probe, fraction)] / _model(probe, 1.0, DEFAULT_HALF_RATIO[fraction], steps_default)
                 for half, probe in enumerate(PROBED_CODES)}
        steps, previous = [], None
        for code in codes:
            expected = scale[code >> 3] * _model(code, 1.0, DEFAULT_HALF_RATIO[fraction], steps_default)
            period = line.PERIOD_OVER_DELAY * expected
            if previous is None:
                settle = max(line.JUMP_SETTLE_S, line.START_SETTLE_PERIODS * period)
            else:
                periods = line.OPEN_SETTLE_PERIODS if line.opens(previous, code) else line.CODE_SETTLE_PERIODS
                settle = period * periods
            steps.append(line.Step(code, fraction, period, settle, expected))
            previous = code
        jobs.append(line.Job(here, f"table_{line.label(fraction)}", tuple(steps), whole=False))

    delays = {fraction: {} for fraction in WINDOW}
    for fraction, results in zip(WINDOW, line.run_checked(jobs)):
        for result in results:
            rise, _ = line.settled(result, "fit")
            delays[fraction][result.step.code] = CELLS * rise
    return delays


# FIT

def fit_corner(conditions, folder, codes=None, workers=1):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = tuple(sorted(set(MEASURED_CODES if codes is None else codes)))
    if not codes or any(code not in CODES for code in codes):
        raise BenchError(f"codes {codes!r} must be some of 0 to 15")
    vdd, cpas = conditions.vdd, conditions.parameter("cpas")

    try:
        tasks = {"shapes": measure_shapes, "bias_tau": measure_bias_lag, "pump_dc": measure_pump_currents,
                 "pump_gain": measure_pump_gain, "recovery": measure_recovery}
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            futures = {key: pool.submit(task, conditions, folder) for key, task in tasks.items()}
            found = {key: future.result() for key, future in futures.items()}
        window = measure_window_delays(conditions, folder, codes, workers)
        sampler = sampler_timing(conditions.process)

        shapes = found["shapes"]
        edges = {}
        for fraction in WINDOW:
            edges[fraction], _, _ = band_model(window[fraction], DEFAULT_BAND_STEPS[fraction],
                                               DEFAULT_HALF_RATIO[fraction])
            for code, value in window[fraction].items():
                edges[fraction][code] = value
        a, b = [], []
        for code in CODES:
            coefficient, offset = window_coefficients(shapes[code >> 3], edges[WINDOW[0]][code], edges[WINDOW[1]][code])
            a.append(coefficient)
            b.append(offset)

        slopes, overlap = found["pump_gain"]
        up, down, _, _ = found["pump_dc"]
        start, tau = found["recovery"]
    except (FitError, LineError, WaveformError) as error:
        raise BenchError(f"fit at {conditions.corner}: {error}") from None

    # MEASURED POINTS, kept beside the runs for the record
    units = {f"icp{icp}_v{round(100 * fraction)}": slope / (7 + icp) for (icp, fraction), slope in slopes.items()}
    measured = {"codes": list(codes), "pump_units": units,
                "window_delays": {f"v{round(100 * fraction)}": {str(code): value for code, value in window[fraction].items()}
                                  for fraction in WINDOW}}
    (folder / "measured.json").write_text(json.dumps(measured, indent=1))

    return {
        "corner": conditions.corner, "vdd": vdd,
        "delay": {"fractions": [float(value) for value in DELAY_KNOTS],
                  "shape0": [float(value) for value in shapes[0]], "shape1": [float(value) for value in shapes[1]],
                  "a": a, "b": b},
        "bias_tau": found["bias_tau"],
        "pump": {"unit": units[f"icp{PUMP_ICP}_v50"],
                 "fractions": [float(value) for value in PUMP_KNOTS],
                 "up": [float(value) for value in up], "dn": [float(value) for value in down],
                 "recovery_tau": tau, "recovery_start": start},
        "pfd": {"reset_overlap": overlap},
        "sampler": sampler,
        "window": {"low": WINDOW[0], "high": WINDOW[1]},
        "loop_capacitor": LOOP_FARADS * cpas,
    }
