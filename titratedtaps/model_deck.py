import math
import re
import shutil
import subprocess
from pathlib import Path

from titratedtaps.bench import BenchError

MODEL = Path(__file__).resolve().parent.parent / "model"
SUBCIRCUIT = MODEL / "dll_model.sp"
SOURCES = ("cell", "bias_lag", "charge_pump", "loop_capacitor")

# OpenVAF compiles these but gives wrong results, and the event controls make no sense in an
# event-free model.
FORBIDDEN = re.compile(r"\b(cross|above|timer|transition|slew|idtmod|absdelay|last_crossing|"
                       r"laplace_\w+|zi_\w+|initial_step|final_step)\b|@")

DELAY_KNOTS = 21
PUMP_KNOTS = 11
CODES = 16

# XSPICE TIMING
# Fixed delays in model/dll_model.sp, in seconds. A d_dff output moves after its clock or reset
# delay plus its own rise or fall delay. The PFD's overlap at zero phase error is the reset
# gate's rising delay plus the OR gate and the flop's reset. The sampler's output follows ph0 by
# the bridge, the late clock, the decision buffer and the decision flop.
BRIDGE = 1e-12
GATE = 1e-12
FLOP_RESET = 2e-12
FLOP_OUTPUT = 1e-12
DECIDE_CLOCK = 5e-12
LEAST = 1e-12

# The detector's bridges see ph0 and ph5 one time step late at most, so those two stages bound
# the step near their crossings.
CROSSING_STEP = 0.2e-12


# FIT CHECKS

def _number(fit, *keys):
    value = fit
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise BenchError(f"fit has no {'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"fit {'.'.join(keys)} = {value!r} is not a finite number")
    return float(value)


def _numbers(fit, length, *keys):
    value = fit
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise BenchError(f"fit has no {'.'.join(keys)}")
        value = value[key]
    if not isinstance(value, (list, tuple)) or len(value) != length:
        raise BenchError(f"fit {'.'.join(keys)} must hold {length} numbers")
    numbers = []
    for index, item in enumerate(value):
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise BenchError(f"fit {'.'.join(keys)}[{index}] = {item!r} is not a finite number")
        numbers.append(float(item))
    return numbers


def _positive(name, value):
    if value <= 0:
        raise BenchError(f"fit {name} = {value!r} must be positive")
    return value


def checked(fit):
    """The fit's numbers, checked for presence, length, finiteness and sign."""
    values = {
        "vdd": _positive("vdd", _number(fit, "vdd")),
        "fractions": _numbers(fit, DELAY_KNOTS, "delay", "fractions"),
        "shape0": _numbers(fit, DELAY_KNOTS, "delay", "shape0"),
        "shape1": _numbers(fit, DELAY_KNOTS, "delay", "shape1"),
        "a": _numbers(fit, CODES, "delay", "a"),
        "b": _numbers(fit, CODES, "delay", "b"),
        "bias_tau": _positive("bias_tau", _number(fit, "bias_tau")),
        "unit": _positive("pump.unit", _number(fit, "pump", "unit")),
        "pump_fractions": _numbers(fit, PUMP_KNOTS, "pump", "fractions"),
        "up": _numbers(fit, PUMP_KNOTS, "pump", "up"),
        "dn": _numbers(fit, PUMP_KNOTS, "pump", "dn"),
        "recovery_tau": _positive("pump.recovery_tau", _number(fit, "pump", "recovery_tau")),
        "recovery_start": _number(fit, "pump", "recovery_start"),
        "reset_overlap": _number(fit, "pfd", "reset_overlap"),
        "setup": _number(fit, "sampler", "setup"),
        "hold": _number(fit, "sampler", "hold"),
        "clock_to_q": _number(fit, "sampler", "clock_to_q"),
        "low": _number(fit, "window", "low"),
        "high": _number(fit, "window", "high"),
        "loop_capacitor": _positive("loop_capacitor", _number(fit, "loop_capacitor")),
    }

    # The knots are fixed, so the Verilog-A can place them without arrays.
    for name, count in (("fractions", DELAY_KNOTS), ("pump_fractions", PUMP_KNOTS)):
        expected = [index / (count - 1) for index in range(count)]
        if any(abs(got - want) > 1e-9 for got, want in zip(values[name], expected)):
            raise BenchError(f"fit {name} must be {count} even knots from 0 to 1")
    if not 0 < values["low"] < values["high"] < 1:
        raise BenchError(f"fit window {values['low']} to {values['high']} is not inside 0 to 1")
    if values["recovery_start"] < 0:
        raise BenchError(f"fit pump.recovery_start = {values['recovery_start']} is negative")
    for code in range(CODES):
        if delay_d5(fit, code, 0.5 * values["vdd"], values) <= 0:
            raise BenchError(f"fit gives no positive delay at code {code}")
    return values


# DELAY

def _kernel(x):
    y = abs(x)
    if y < 1:
        return (1.5 * y - 2.5) * y * y + 1
    if y < 2:
        return ((-0.5 * y + 2.5) * y - 4) * y + 2
    return 0.0


def shape(knots, fraction):
    """The C1 Catmull-Rom curve through 21 even knots, linear beyond the ends, as in cell.va."""
    last = len(knots) - 1
    p = last * fraction
    if p < 0:
        return knots[0] + p * (knots[1] - knots[0])
    if p > last:
        return knots[last] + (p - last) * (knots[last] - knots[last - 1])
    padded = [2 * knots[0] - knots[1], *knots, 2 * knots[last] - knots[last - 1]]
    return sum(value * _kernel(p - index + 1) for index, value in enumerate(padded))


def delay_d5(fit, code, v, values=None):
    """Five-cell delay that the model is built to give at a whole code and a control voltage."""
    values = values or checked(fit)
    knots = values["shape1"] if code >= 8 else values["shape0"]
    return values["a"][code] * shape(knots, v / values["vdd"]) + values["b"][code]


def delay_gain(fit, code, v, step=1e-4):
    """Kdl, the fall of the five-cell delay per volt of vctl, in seconds a volt."""
    values = checked(fit)
    return (delay_d5(fit, code, v - step, values) - delay_d5(fit, code, v + step, values)) / (2 * step)


def loop_gain(fit, code, icp, v):
    """G per reference cycle, the pump unit times 7 + icp times Kdl over the loop capacitor."""
    values = checked(fit)
    return values["unit"] * (7 + icp) * delay_gain(fit, code, v) / values["loop_capacitor"]


# CARDS

def _card(name, module, parameters):
    lines = [f".model {name} {module}"]
    items = [f"{key}={value:.10g}" for key, value in parameters.items()]
    for start in range(0, len(items), 6):
        lines.append("+ " + " ".join(items[start:start + 6]))
    return "\n".join(lines)


def sampler_timing(values):
    """Delays of the tap sampler that place its two samples at ph0 - setup and ph0 + hold."""
    setup, hold, clock_to_q = values["setup"], values["hold"], values["clock_to_q"]
    if setup + hold < 0:
        raise BenchError(f"sampler setup {setup:g} and hold {hold:g} leave no window")
    data = max(setup, -hold, 0.0) + LEAST
    late = data + hold
    decide = clock_to_q - BRIDGE - late - DECIDE_CLOCK - FLOP_OUTPUT
    if decide < LEAST:
        raise BenchError(f"sampler clock_to_q {clock_to_q:g} is too short for hold {hold:g}")
    return {"data_delay": data, "early_clock": data - setup, "late_clock": late, "decide_delay": decide}


def model_cards(fit, crossing_step=CROSSING_STEP):
    """The .param lines and .model cards that model/dll_model.sp needs for one fit."""
    values = checked(fit)
    reset = values["reset_overlap"] - GATE - FLOP_RESET
    if reset < LEAST:
        raise BenchError(f"fit pfd.reset_overlap = {values['reset_overlap']:g} is below the model's "
                         f"least {GATE + FLOP_RESET + LEAST:g}")

    parameters = {"vdd": values["vdd"], "low": values["low"], "high": values["high"], "reset": reset,
                  **sampler_timing(values)}
    lines = [".param " + " ".join(f"dll_model_{key}={value:.10g}" for key, value in parameters.items())]

    cell = {"vdd_fit": values["vdd"]}
    cell.update({f"a{code}": value for code, value in enumerate(values["a"])})
    cell.update({f"b{code}": value for code, value in enumerate(values["b"])})
    for band in (0, 1):
        cell.update({f"shape{band}_{index}": value for index, value in enumerate(values[f"shape{band}"])})
    lines.append(_card("dll_model_cell", "dll_cell", cell))
    if crossing_step <= 0 or not math.isfinite(crossing_step):
        raise BenchError(f"crossing step {crossing_step!r} must be positive")
    lines.append(_card("dll_model_cell_timed", "dll_cell", {**cell, "crossing_step": crossing_step}))

    lines.append(_card("dll_model_lag", "dll_bias_lag", {"tau": values["bias_tau"]}))

    pump = {"vdd_fit": values["vdd"], "unit": values["unit"], "recovery_tau": values["recovery_tau"],
            "recovery_start": values["recovery_start"]}
    pump.update({f"up_{index}": value for index, value in enumerate(values["up"])})
    pump.update({f"dn_{index}": value for index, value in enumerate(values["dn"])})
    lines.append(_card("dll_model_pump", "dll_charge_pump", pump))

    lines.append(_card("dll_model_capacitor", "dll_loop_capacitor", {"c": values["loop_capacitor"]}))
    return "\n".join(lines) + "\n"


def includes(fit, crossing_step=CROSSING_STEP):
    """The cards and the subcircuit, ready to go into a deck."""
    return model_cards(fit, crossing_step) + f'.include "{SUBCIRCUIT}"\n'


# COMPILE

def check_sources():
    """Raise if a Verilog-A source of the model uses an event or delay function."""
    for name in SOURCES:
        path = MODEL / f"{name}.va"
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"can't read {path}: {error.strerror}") from None
        code = "\n".join(line.split("//")[0] for line in text.splitlines())
        found = FORBIDDEN.search(code)
        if found:
            raise BenchError(f"{path} uses {found.group(0)!r}, which OpenVAF does not simulate correctly")


def compile_models(folder, openvaf="openvaf", timeout_s=120):
    """Compile the model's Verilog-A into folder and return the .osdi paths."""
    check_sources()
    tool = shutil.which(openvaf)
    if tool is None:
        raise BenchError(f"{openvaf} not found; the model can't be compiled")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in SOURCES:
        source, target = MODEL / f"{name}.va", folder / f"{name}.osdi"
        try:
            done = subprocess.run([tool, str(source), "-o", str(target)], capture_output=True, text=True,
                                  timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise BenchError(f"openvaf ran over {timeout_s} s on {source}") from None
        if done.returncode != 0 or not target.is_file():
            message = re.sub(r"\x1b\[[0-9;]*m", "", done.stderr + done.stdout).strip()
            raise BenchError(f"openvaf failed on {source}: {message}")
        paths.append(target)
    return paths


def write_spiceinit(folder, osdi_paths, extra=()):
    """Write the run folder's .spiceinit, which loads the compiled models into ngspice -b."""
    lines = ["set num_threads=1", *extra, *(f"osdi {Path(path).resolve()}" for path in osdi_paths)]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path
