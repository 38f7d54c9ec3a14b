import dataclasses
import math
import re

import numpy as np

from titratedtaps.waveform import WaveformError, crossings, tap_spacings


class MismatchError(ValueError):
    pass


SIGMA_V = 0.015  # threshold sigma of a single-fin device


def device_sigma(fins, sigma=SIGMA_V):
    if not (isinstance(fins, int) and fins >= 1):
        raise MismatchError(f"{fins!r} is not a fin count")
    return sigma / math.sqrt(fins)


# NETLIST

@dataclasses.dataclass
class Subcircuit:
    name: str
    header: str
    body: list  # logical lines, continuations joined


@dataclasses.dataclass(frozen=True)
class Device:
    path: str  # hierarchical instance name, top first
    model: str
    fins: int
    offset: float  # delvtrand, V


@dataclasses.dataclass(frozen=True)
class Mismatched:
    text: str
    top: str  # name of the top subcircuit's own copy
    devices: tuple


def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise MismatchError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuits(text):
    """Every .subckt definition by its lower-case name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError(f".subckt {words[1]} opens inside .subckt {current.name}")
            if len(words) < 2:
                raise MismatchError(".subckt without a name")
            current = Subcircuit(words[1], line, [])
        elif keyword == ".ends":
            if current is None:
                raise MismatchError(".ends outside a subcircuit")
            key = current.name.lower()
            if key in found:
                raise MismatchError(f"subcircuit {current.name} is defined twice")
            found[key] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise MismatchError(f".subckt {current.name} has no .ends")
    return found


def _code(line):
    """A line without its trailing $ comment."""
    return line.split("$", 1)[0].strip()


def _instance_target(line):
    words = [word for word in _code(line).split() if "=" not in word]
    if len(words) < 2:
        raise MismatchError(f"no subcircuit named on {line.strip()!r}")
    return words[-1]


def _device(line):
    """Model and fin count of a kit device line."""
    words = _code(line).split()
    if any(word.lower().startswith("delvtrand") for word in words):
        raise MismatchError(f"{words[0]} already sets delvtrand")
    if len(words) < 6:
        raise MismatchError(f"{words[0]} has {len(words) - 1} fields, too few for four terminals and a model")
    fins = [word.split("=", 1)[1] for word in words[6:] if word.lower().startswith("nfin=")]
    if len(fins) != 1:
        raise MismatchError(f"{words[0]} gives no single nfin")
    if not re.fullmatch(r"[1-9]\d*", fins[0]):
        raise MismatchError(f"{words[0]} has nfin={fins[0]}, not a whole number of fins")
    return words[5], int(fins[0])


def mismatched(text, top, seed, sigma=SIGMA_V):
    """A copy of the netlist in which every kit device (N) below top has its own delvtrand.

    Each placement of a subcircuit that holds devices becomes its own copy, so that two cells of
    the line never share an offset. Offsets are drawn in the order of the hierarchy, depth first,
    from a normal distribution with sigma over the square root of the device's fins.
    """
    found = subcircuits(text)
    if top.lower() not in found:
        raise MismatchError(f"no subcircuit {top} in the netlist")
    generator = np.random.default_rng(seed)
    holds = {}

    def has_devices(name, trail=()):
        key = name.lower()
        if key in trail:
            raise MismatchError(f"subcircuit {name} instantiates itself")
        if key not in holds:
            if key not in found:
                raise MismatchError(f"subcircuit {name} is not defined")
            body = found[key].body
            holds[key] = any(line[:1] in ("N", "n") for line in body) or any(
                has_devices(_instance_target(line), trail + (key,)) for line in body if line[:1] in ("X", "x"))
        return holds[key]

    copies, devices, count = [], [], {}

    def copy(name, path):
        subcircuit = found[name.lower()]
        number = count.get(subcircuit.name, 0)
        count[subcircuit.name] = number + 1
        own = f"{subcircuit.name}_mismatch{number}"
        body = []
        for line in subcircuit.body:
            first = line[:1]
            if first in ("N", "n"):
                model, fins = _device(line)
                offset = float(generator.normal(0.0, device_sigma(fins, sigma)))
                devices.append(Device(f"{path}.{line.split()[0]}".lower(), model, fins, offset))
                body.append(f"{_code(line)} delvtrand={offset:.6e}")
            elif first in ("X", "x"):
                target = _instance_target(line)
                if has_devices(target):
                    child = copy(target, f"{path}.{line.split()[0]}")
                    words = _code(line).split()
                    index = max(number for number, word in enumerate(words) if "=" not in word)
                    words[index] = child
                    body.append(" ".join(words))
                else:
                    body.append(line)
            else:
                body.append(line)
        header = subcircuit.header.split()
        header[1] = own
        copies.append("\n".join([" ".join(header), *body, f".ends {own}", ""]))
        return own

    if not has_devices(top):
        raise MismatchError(f"subcircuit {top} holds no kit device")
    own = copy(top, top.lower())
    shared = [subcircuit for key, subcircuit in found.items() if not holds.get(key, True)]
    kept = ["\n".join([subcircuit.header, *subcircuit.body, f".ends {subcircuit.name}", ""]) for subcircuit in shared]
    return Mismatched("\n".join([f"* {top} with threshold mismatch, seed {seed}", *kept, *copies]), own,
                      tuple(devices))


# THRESHOLD CHECK

CHECK_CURRENT_A = 1e-6  # per fin, where the gate voltage is read
CHECK_DEVICES = (("nmos_lvt", 1, 1), ("pmos_lvt", 1, -1), ("nmos_lvt", 4, 1), ("pmos_rvt", 2, -1))


def threshold_deck(header_path, offset, step=0.2e-3):
    """One .dc sweep of pairs of kit devices, each pair with and without delvtrand, that reads the
    gate voltage at a fixed current a fin."""
    lines = [f"delvtrand check at {offset * 1e3:g} mV", f'.include "{header_path}"', "Vg g 0 0", "Egn gn 0 g 0 -1"]
    measures = []
    for index, (model, fins, polarity) in enumerate(CHECK_DEVICES):
        gate = "g" if polarity > 0 else "gn"
        for variant, extra in (("plain", ""), ("shifted", f" delvtrand={offset:g}")):
            name = f"{variant}{index}"
            lines += [f"Vd_{name} d_{name} 0 {0.7 * polarity:g}",
                      f"N{name} d_{name} {gate} 0 0 {model} l=20n nfin={fins}{extra}"]
            sign = "-" if polarity > 0 else ""
            measures += [f"let i_{name} = {sign}i(vd_{name}) / {fins}",
                         f"meas dc g_{name} when i_{name}={CHECK_CURRENT_A:g}"]
    lines += [f".dc Vg 0 0.7 {step:g}", ".control", "run", *measures,
              *(f"print g_shifted{index}-g_plain{index}" for index in range(len(CHECK_DEVICES))), ".endc", ".end", ""]
    return "\n".join(lines)


def threshold_shifts(log):
    """Gate-voltage shifts of the check's device pairs, in the order of CHECK_DEVICES."""
    shifts = []
    for index in range(len(CHECK_DEVICES)):
        match = re.findall(rf"(?m)^g_shifted{index}-g_plain{index}\s*=\s*(\S+)\s*$", log)
        if len(match) != 1:
            raise MismatchError(f"the threshold check printed no shift for {CHECK_DEVICES[index][0]}")
        try:
            shifts.append(float(match[0]))
        except ValueError:
            raise MismatchError(f"the threshold check's shift {match[0]!r} is not a number") from None
    return shifts


# SPACING AND DUTY

def spacing_errors(rises, period, start, stop, taps=5):
    """Each adjacent spacing of the taps' rising edges less period / taps, wrap-around included.

    rises holds each tap's rising edges in line order. Returns the errors and the index of the
    tap that starts each spacing.
    """
    if not (math.isfinite(period) and period > 0):
        raise MismatchError(f"period {period!r} must be a positive number")
    if len(rises) != taps:
        raise MismatchError(f"{len(rises)} taps given, not {taps}")
    try:
        gaps, starts = tap_spacings(rises, start, stop)
    except WaveformError as error:
        raise MismatchError(str(error)) from None
    if len(gaps) < taps:
        raise MismatchError(f"{len(gaps)} spacings between {start:g} and {stop:g} s, fewer than one turn of {taps}")
    return gaps - period / taps, starts


def worst(values, key=abs):
    """Index and value of the entry whose key is largest, the first on a tie."""
    values = [float(value) for value in values]
    if not values:
        raise MismatchError("nothing to pick the worst of")
    if not all(math.isfinite(value) for value in values):
        raise MismatchError("a value to pick the worst of is not finite")
    index = max(range(len(values)), key=lambda number: (key(values[number]), -number))
    return index, values[index]


def duty_distance(duty):
    return abs(duty - 50.0)


def rising_edges(time, waves, names, level):
    return [crossings(time, waves[name], level, "rise") for name in names]


# SAVED STATE

def final_state(path):
    """Node voltages at the last point of an ngspice binary raw file, by node name.

    Device-internal nodes (named with #) and branch currents are left out, since .ic can't set them.
    """
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MismatchError(f"no saved state: {error}") from None
    head, found, body = data.partition(b"Binary:\n")
    if not found:
        raise MismatchError(f"{path} holds no binary data")
    text = head.decode(errors="replace")
    if not re.search(r"(?m)^Flags: real\s*$", text):
        raise MismatchError(f"{path} is not a real-valued raw file")
    counts = [re.findall(rf"(?m)^No\. {what}:\s*(\d+)\s*$", text) for what in ("Variables", "Points")]
    if any(len(count) != 1 for count in counts):
        raise MismatchError(f"{path} gives no single count of variables and points")
    variables, points = (int(count[0]) for count in counts)
    names = re.findall(r"(?m)^\t(\d+)\t(\S+)\t(\S+)\s*$", text.split("\nVariables:", 1)[-1])
    if [int(index) for index, _, _ in names] != list(range(variables)) or variables < 2 or points < 1:
        raise MismatchError(f"{path} lists {len(names)} variables against a count of {variables}")
    if len(body) != 8 * variables * points:
        raise MismatchError(f"{path} holds {len(body)} bytes of data, not {variables} variables at {points} points")
    last = np.frombuffer(body, dtype="<f8")[-variables:]
    state = {}
    for (_, name, kind), value in zip(names, last):
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and match and "#" not in name:
            state[match.group(1)] = float(value)
    if not state or not all(math.isfinite(value) for value in state.values()):
        raise MismatchError(f"{path} gives no finite node voltages")
    return state


def initial_conditions(state, driven=()):
    """.ic lines for every node of state except the driven ones."""
    skipped = {name.lower() for name in driven}
    return "\n".join(f".ic v({name})={value:.9g}" for name, value in state.items()
                     if name.lower() not in skipped) + "\n"
