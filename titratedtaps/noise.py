import dataclasses
import math
import re
from pathlib import Path

import numpy as np


class NoiseError(ValueError):
    pass


GROUND = {"0", "gnd", "vss!"}


# NETLIST

def subcircuits(text):
    """Every .subckt of a SPICE text as {name: (ports, body lines)}, names in lower case, with
    continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NoiseError(f"continuation line with nothing to continue: {raw.strip()!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    found, current = {}, None
    for line in lines:
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if current is not None:
                raise NoiseError(f".subckt {fields[1]} opens inside .subckt {current[0]}")
            ports = [field for field in fields[2:] if "=" not in field]
            current = (fields[1], ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise NoiseError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(fields)
    if current is not None:
        raise NoiseError(f".subckt {current[0]} has no .ends")
    return found


@dataclasses.dataclass(frozen=True)
class Device:
    name: str  # the transistor's own name in its subcircuit
    drain: str  # the subcircuit's node names
    gate: str
    source: str


def transistors(subckts, subckt):
    """The transistors of a leaf subcircuit."""
    if subckt not in subckts:
        raise NoiseError(f"no subcircuit {subckt} in the netlist")
    found = []
    for fields in subckts[subckt][1]:
        if fields[0].startswith("x"):
            raise NoiseError(f"{subckt} is no leaf: it instantiates {fields[0]}")
        if fields[0].startswith("n"):
            if len(fields) < 6:
                raise NoiseError(f"transistor line {' '.join(fields)!r} in {subckt} has too few fields")
            found.append(Device(fields[0], *(_ground(node) for node in fields[1:4])))
    if not found:
        raise NoiseError(f"{subckt} holds no transistor")
    return found


def leaf(subckts, instances, path):
    """The subcircuit of the leaf instance at path (such as xline.xcell3) under the top-level
    instances, each (name, nodes, subcircuit), and the top-level node that each of its nodes is."""
    names = path.lower().split(".")
    connections = {name.lower(): ([node.lower() for node in nodes], subckt.lower()) for name, nodes, subckt in instances}
    if names[0] not in connections:
        raise NoiseError(f"no top-level instance {names[0]}")
    nodes, subckt = connections[names[0]]
    prefix = names[0]
    for name in names[1:] + [None]:
        if subckt not in subckts:
            raise NoiseError(f"no subcircuit {subckt} in the netlist")
        ports, body = subckts[subckt]
        if len(ports) != len(nodes):
            raise NoiseError(f"{prefix} connects {len(nodes)} nodes to {subckt}, which has {len(ports)} ports")
        local = {port: _ground(node) for port, node in zip(ports, nodes)}

        def resolve(node):
            node = _ground(node)
            return node if node == "0" else local.get(node, f"{prefix}.{node}")

        if name is None:
            mapping = {}
            for fields in body:
                count = 4 if fields[0].startswith("n") else 2
                for node in fields[1:1 + count]:
                    mapping[_ground(node)] = resolve(node)
            mapping.update(local)
            return subckt, mapping
        line = next((fields for fields in body if fields[0] == name), None)
        if line is None:
            raise NoiseError(f"{subckt} has no instance {name}")
        connected = [field for field in line[1:] if "=" not in field]
        nodes, subckt, prefix = [resolve(node) for node in connected[:-1]], connected[-1], f"{prefix}.{name}"


def _ground(node):
    return "0" if node in GROUND else node


# NGSPICE OUTPUT

def read_raw(path):
    """An ASCII raw file of one real plot as (names, array with a column a vector). Repeated
    names are kept, since ngspice repeats some noise generators' names."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ASCII raw file with variables and values") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = []
    for line in lines[values:]:
        fields = line.split()
        if fields:
            numbers.append(fields[-1])
    if len(numbers) != count * points or points < 1:
        raise NoiseError(f"{path}: {len(numbers)} values where {count} vectors of {points} points need "
                         f"{count * points}")
    try:
        data = np.array([float(number.split(",")[0]) for number in numbers]).reshape(points, count)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: NaN or infinite value")
    return names, data


def device_noise(names, data, devices, weights):
    """Each device's drain current noise, split into thermal and flicker amplitude densities
    (A/sqrt(Hz)) at each frequency, from a noise run whose output sums the held nodes' currents
    with the given weights. A device between nodes of weights w_d and w_s contributes
    |w_d - w_s| times its own noise. Returns {name: (thermal, flicker)}, arrays over frequency."""
    index = {}
    for column, name in enumerate(names):
        index.setdefault(name.lower(), column)
    found = {}
    for device in devices:
        spread = abs(weights.get(device.drain, 0.0) - weights.get(device.source, 0.0))
        if device.drain == device.source:
            continue
        if spread == 0:
            raise NoiseError(f"{device.name} sits between two nodes of equal weight, so its noise can't be told apart")
        total, flicker = f"onoise_{device.name}", f"onoise_{device.name}_1overf"
        if total not in index or flicker not in index:
            raise NoiseError(f"the noise run gives no {total} or {flicker}")
        whole, slow = data[:, index[total]] / spread, data[:, index[flicker]] / spread
        found[device.name] = (np.sqrt(np.maximum(whole ** 2 - slow ** 2, 0.0)), slow)
    return found


def white_and_flicker(frequencies, psd):
    """S_w and K of S(f) = S_w + K/f through two points."""
    (low, high), (at_low, at_high) = frequencies, psd
    if not 0 < low < high:
        raise NoiseError(f"frequencies {low!r} and {high!r} must rise from above 0")
    flicker = (at_low - at_high) / (1 / low - 1 / high)
    return max(at_high - flicker / high, 0.0), max(flicker, 0.0)


# SENSITIVITY

def nearest_edge(edges, target, period):
    """Index of the edge nearest target, which must lie within a quarter period of it."""
    index = int(np.argmin(np.abs(edges - target)))
    if abs(edges[index] - target) > period / 4:
        raise NoiseError(f"no edge within a quarter period of {target * 1e9:.4f} ns")
    return index


def kick_pair(edges, target, period):
    """Shifts (s) that a kick gave the edge nearest target and the edge after it, against the line
    through the unkicked edges either side of the pair, which cancels a steady drift of the period."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or np.any(np.diff(edges) <= 0):
        raise NoiseError("the edges must be four or more increasing times")
    index = nearest_edge(edges, target, period)
    if not 0 < index < edges.size - 2:
        raise NoiseError(f"the edge at {edges[index] * 1e9:.4f} ns lacks a neighbour on one side")
    span = edges[index - 1:index + 3]
    if np.any(np.abs(np.diff(span) - period) > period / 4):
        raise NoiseError(f"an edge next to {edges[index] * 1e9:.4f} ns is missing")
    line = span[0] + (span[3] - span[0]) * np.array([1, 2]) / 3
    return span[1:3] - line


def kick_response(edges, target, period, count):
    """Shift (s) of each of count edges from the one nearest target, against the line through the
    two edges before it."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise NoiseError("the edges must be three or more increasing times")
    index = nearest_edge(edges, target, period)
    if index < 2 or index + count > edges.size:
        raise NoiseError(f"the edges around {edges[index] * 1e9:.4f} ns don't reach two before and {count} from it")
    before, last = edges[index - 2], edges[index - 1]
    span = edges[index - 2:index + count]
    if np.any(np.abs(np.diff(span) - period) > period / 4):
        raise NoiseError(f"an edge near {edges[index] * 1e9:.4f} ns is missing")
    steps = np.arange(1, count + 1)
    return edges[index:index + count] - (last + steps * (last - before))


def response_shape(responses, frequencies, reference_hz):
    """|W(f)|^2 / |W(0)|^2 of the edge responses w_k to a kick, W(f) = sum w_k exp(-j 2 pi f k / f_ref),
    each response a row, their transforms averaged before the magnitude is taken."""
    responses = np.atleast_2d(np.asarray(responses, dtype=float))
    phases = np.exp(-2j * np.pi * np.outer(np.asarray(frequencies, dtype=float) / reference_hz,
                                           np.arange(responses.shape[1])))
    transform = phases @ responses.mean(axis=0)
    total = responses.mean(axis=0).sum()
    if total == 0:
        raise NoiseError("the kick moved no edge")
    return np.abs(transform) ** 2 / total ** 2


def thermal_variance(times, isf, amplitude, other=None):
    """Variance of an edge (s^2) from white current noise of one-sided amplitude density
    amplitude(t) (A/sqrt(Hz)) acting through the impulse sensitivity isf(t) (s/C), or with other,
    the covariance of the two edges whose sensitivities are isf and other."""
    other = isf if other is None else other
    times, isf, other, amplitude = (np.asarray(values, dtype=float) for values in (times, isf, other, amplitude))
    return 0.5 * float(np.trapezoid(isf * other * amplitude ** 2, times))


def thermal_spectrum(frequencies, reference_hz, first, second, cross):
    """One-sided jitter PSD (s^2/Hz) of white noise that moves an edge and the next, from the
    variances of the two shifts and their covariance."""
    theta = 2 * np.pi * np.asarray(frequencies, dtype=float) / reference_hz
    return 2 / reference_hz * (first + second + 2 * cross * np.cos(theta))


def flicker_weight(times, isf, amplitude, sign):
    """Timing error (s) per unit of a slow noise whose current is sign(t) amplitude(t) times it:
    the sensitivity integrated over the cycle with the current's own direction."""
    times, isf, amplitude, sign = (np.asarray(values, dtype=float) for values in (times, isf, amplitude, sign))
    return float(np.trapezoid(isf * amplitude * sign, times))


# LOOP SHAPING

def loop_transfer(frequencies, reference_hz, gain):
    """H of the sampled first-order loop, G / (z - (1 - G)), from a phase at the detector to the
    line's delay, at z = exp(j 2 pi f / f_ref)."""
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) / reference_hz)
    return gain / (z - (1 - gain))


def band_rms(frequencies, psd, low, high):
    """rms (s) of a one-sided jitter PSD (s^2/Hz) from low to high, trapezoidal on the given grid."""
    frequencies, psd = np.asarray(frequencies, dtype=float), np.asarray(psd, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != psd.shape or frequencies.size < 2:
        raise NoiseError("frequencies and PSD must be equal vectors of two points or more")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise NoiseError("the PSD must be finite and not negative")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the grid {frequencies[0]:g} to {frequencies[-1]:g} Hz does not span {low:g} to {high:g} Hz")
    inside = (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))
    return math.sqrt(float(np.trapezoid(psd[inside], frequencies[inside])))


def phase_noise_dbc(jitter_psd, reference_hz):
    """L(f) in dBc/Hz from a one-sided jitter PSD in s^2/Hz."""
    phase = (2 * math.pi * reference_hz) ** 2 * np.asarray(jitter_psd, dtype=float)
    return 10 * np.log10(np.maximum(phase / 2, 1e-300))
