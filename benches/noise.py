#!/usr/bin/env python3
"""Random jitter of the last tap at 4 GHz, an estimate from charge kicks and .noise at the cycle's bias points."""

import concurrent.futures
import dataclasses
import json
import math
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from titratedtaps.bench import BenchError, Conditions, print_figure, run_ngspice  # noqa: E402
from titratedtaps.loopgain import LoopGainError, loop_gain, reference_over_bandwidth  # noqa: E402
from titratedtaps.model_run import pump_table  # noqa: E402
from titratedtaps.noise import (  # noqa: E402
    NoiseError, band_rms, device_noise, flicker_weight, kick_pair, kick_response, leaf, loop_transfer, phase_noise_dbc, read_raw,
    response_shape, subcircuits, thermal_spectrum, thermal_variance, transistors, white_and_flicker)
from titratedtaps.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

REFERENCE_HZ = 4.0e9
PERIOD_S = 1 / REFERENCE_HZ
LOW_HZ = 1e6
EDGE_S = 15e-12
SOURCE_OHMS = 50.0
PAD_FARADS = 2e-15
STEP_S = 1e-12
TIMEOUT_S = 1800
WORKERS = 2
PARENTS = [ROOT / "circuits" / "delay_line.sp"]
ANALOG = ROOT / "circuits" / "dll_analog.sp"
OPTIONS = ".option method=trap klu rshunt=1e12 minbreak=1e-15"

# The band whose lock point at 4 GHz sits lowest in the window, where the starving current and
# so the line's noise are worst (the loop bench's low presets).
CODES = {"tt": 4, "ss": 2, "ff": 9}

# LOCK SEARCH
SEARCH_FRACTIONS = (0.25, 0.4, 0.55, 0.7)
FIRST_SETTLE_S = 2.5e-9  # from the operating point, bias included (ss)
LEVEL_SETTLE_S = 0.75e-9  # after a step of vctl, to about 0.2 ps (ss)
MEASURED_CYCLES = 2
LOCK_TOLERANCE_S = 3e-12

# KICKS
# Each kick is a 2 ps triangle of current into one node, placed at an offset from the ph5 rising
# edge that it moves. Every node of a group shares the group's offsets, so that .noise runs once
# for each offset. The offsets span the group's transitions from 20% to 80% with a margin, except
# the cell's. Its nodes never finish a swing at 4 GHz (ss), so a kick moves the next edge too, and
# a kick half a period early still counts. Its offsets cover one whole period, the kicks go on every
# third edge, and the shifts of the kicked edge and the next are both kept.
# The line's open band plates still pump the delay by about 85 fs a cycle after 3 ns (ss), so the
# shifts are taken against the line through the unkicked edges either side.
# For a seeded white current into the n leg of half B, the kicks predicted 0.71 ps from the
# kicked edge alone against its neighbours' mean and 0.98 ps with both shifts, where the
# transient gave 1.13 ps (ss, 48 edges).
KICK_WIDTH_S = 2e-12
SETTLE_S = 2.0e-9
BASELINE_CYCLES = 4
MARGIN_S = 12e-12


@dataclasses.dataclass(frozen=True)
class Group:
    name: str
    nodes: tuple  # kicked nodes
    spans: tuple  # (node, direction) whose transitions set the offsets
    leaves: tuple  # leaf instances whose transistors are budgeted against these nodes
    kicks: int
    charge: float
    whole_period: bool


GROUPS = (
    Group("cell", ("xline.xcell3.xa", "xline.xcell3.xb"),
          (("xline.xcell3.xa", "rise"), ("xline.xcell3.xb", "fall"), ("xline.p3", "rise"), ("xline.n3", "fall")),
          ("xline.xcell3",), 10, 5e-18, True),
    Group("output", ("tap5", "xphase5.mid", "ph5"),
          (("tap5", "rise"), ("xphase5.mid", "fall"), ("ph5", "rise")), ("xline.xcell5", "xphase5"), 3, 20e-18, False),
    Group("reference", ("xref.r", "xref.a", "xref.b", "ref_p", "ref_n"),
          (("xref.r", "fall"), ("xref.a", "rise"), ("ref_p", "rise"), ("ref_n", "fall")), ("xref",), 3, 20e-18, False),
)

# Nodes that are not kicked take the sensitivity of the node that they follow. Kicks on the cell's
# outputs followed those on the inverter outputs behind their transmission gates, and kicks on the
# p leg of half A and the n leg of half B followed xa and xb, with peaks within 20% (ss, 8 offsets
# over 140 ps). A leg passes its charge on through its inverter device, so every leg takes its
# half's sensitivity, which overstates an idle leg's. Any other node, such as a code switch's,
# takes none.
ALIASES = {"xline.p3": "xline.xcell3.xa", "xline.n3": "xline.xcell3.xb", "xline.xcell3.ap": "xline.xcell3.xa",
           "xline.xcell3.an": "xline.xcell3.xa", "xline.xcell3.bp": "xline.xcell3.xb",
           "xline.xcell3.bn": "xline.xcell3.xb"}

# The shared bias responds over several cycles, so its kicks are spaced and their edges summed.
BIAS_NODES = ("vbn", "vbp")
BIAS_OFFSETS = (-5 / 6, -1 / 2, -1 / 6)  # of a period before the edge, since the response follows the phase
BIAS_CYCLES = 6
BIAS_SPACING = 8  # cycles, so that two unkicked edges lead each bias kick
BIAS_CHARGE = 60e-18  # a few millivolts on the bias, so that the tail stands clear of the drift
NOISE_HZ = (1e6, 1e9)


# DECKS

def pwl(points):
    pairs = [f"{time:.9e} {value:.6g}" for time, value in points]
    return "pwl(" + "\n+ ".join(" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)) + ")"


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def line_instances():
    return [("Xref", ["ref", "ref_p", "ref_n", "ref_clk", "vdd", "0"], "ref_buffer"),
            ("Xline", ["ref_p", "ref_n", *(f"tap{tap}" for tap in range(6)), "vbn", "vbp", "c0", "c1", "c2", "c3",
                       "vdd", "0"], "delay_line"),
            ("Xbias", ["vctl", "vbn", "vbp", "vdd", "0"], "line_bias"),
            *((f"Xphase{tap}", [f"tap{tap}", f"ph{tap}", "vdd", "0"], "phase_buffer") for tap in range(6))]


def line_deck(conditions, name, code, control, stop, kicks=(), saved=("ph0", "ph5"), start=0.0):
    """The reference buffer, the whole line with its bias and the six phase buffers into their
    loads. control is vctl as (time, volts) points; kicks are (node, [(time, charge), ...])."""
    vdd = conditions.vdd
    lines = [f"titratedtaps noise {name} at {conditions.corner}", conditions.includes(),
             *(f'.include "{path}"' for path in PARENTS), OPTIONS, "",
             "* SUPPLY, REFERENCE, CODE AND CONTROL",
             f"Vsupply vdd 0 {vdd:g}",
             f"Vref source 0 pulse(0 {vdd:g} {2 * EDGE_S:g} {EDGE_S:g} {EDGE_S:g} {PERIOD_S / 2 - EDGE_S:g} "
             f"{PERIOD_S:g})",
             f"Rref source ref {SOURCE_OHMS:g}",
             f"Cpad ref 0 {PAD_FARADS:g}",
             *(f"Vc{bit} c{bit} 0 {level * vdd:g}" for bit, level in enumerate(code_bits(code))),
             f"Vctl vctl 0 {pwl(control)}", "",
             "* LINE, BIAS AND BUFFERS"]
    lines += [f"{instance} {' '.join(nodes)} {subckt}" for instance, nodes, subckt in line_instances()]
    lines += [f"Cload{tap} ph{tap} 0 {{10f*cpas}}" for tap in range(6)]
    lines += ["", "* WIRE"]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire}}" for net in
              ["ref", "ref_p", "ref_n", "ref_clk", *(f"tap{tap}" for tap in range(6)),
               *(f"ph{tap}" for tap in range(6)), "vbn", "vbp", "vctl"]]
    if kicks:
        lines += ["", "* KICKS"]
        for number, (node, pulses) in enumerate(kicks):
            points = [(0.0, 0.0)]
            for time, charge in sorted(pulses):
                peak = 2 * charge / KICK_WIDTH_S
                points += [(time - KICK_WIDTH_S / 2, 0.0), (time, peak), (time + KICK_WIDTH_S / 2, 0.0)]
            lines.append(f"Ikick{number} 0 {node} {pwl(points)}")
    outputs = " ".join(f"v({node})" for node in saved)
    lines += ["", f".save {outputs}",
              f".tran {STEP_S:g} {stop:.9e} {start:.9e} {STEP_S:g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {name}.txt {outputs}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(conditions, name, text, stop):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(text, conditions.folder, name, timeout_s=TIMEOUT_S)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    waves = read_wrdata(conditions.folder / f"{name}.txt")
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: the transient stopped at {waves['time'][-1] * 1e9:.4f} ns of "
                         f"{stop * 1e9:.4f} ns")
    return waves, seconds


def run_all(tasks):
    """Run (function, arguments) pairs on the workers and return their results in order."""
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(WORKERS, len(tasks))) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        return [future.result() for future in futures]


# LOCK POINT

def search_nodes():
    return sorted({"ph0", "ph5", *(node for group in GROUPS for node, _ in group.spans)})


def lock_search(conditions, code):
    """Five-cell delay (ph0 to ph5) at each search level of vctl, and the waveforms."""
    vdd = conditions.vdd
    points, ends, time = [], [], 0.0
    for number, fraction in enumerate(SEARCH_FRACTIONS):
        if number:
            points += [(time, SEARCH_FRACTIONS[number - 1] * vdd), (time + 10e-12, fraction * vdd)]
        time += (FIRST_SETTLE_S if number == 0 else LEVEL_SETTLE_S) + MEASURED_CYCLES * PERIOD_S
        ends.append(time)
    points = [(0.0, SEARCH_FRACTIONS[0] * vdd)] + points + [(time, SEARCH_FRACTIONS[-1] * vdd)]
    stop = time + 0.5 * PERIOD_S
    waves, seconds = simulate(conditions, "search", line_deck(conditions, "search", code, points, stop,
                                                              saved=search_nodes()), stop)
    level = vdd / 2
    ph0 = crossings(waves["time"], waves["ph0"], level, "rise")
    ph5 = crossings(waves["time"], waves["ph5"], level, "rise")
    delays = []
    for end in ends:
        launched = ph0[(ph0 > end - MEASURED_CYCLES * PERIOD_S - PERIOD_S / 2) & (ph0 < end - PERIOD_S / 2)]
        found = []
        for edge in launched[-MEASURED_CYCLES:]:
            arrived = ph5[(ph5 > edge + 0.6 * PERIOD_S) & (ph5 < edge + 1.6 * PERIOD_S)]
            if arrived.size:
                found.append(arrived[0] - edge)
        if len(found) < MEASURED_CYCLES:
            raise BenchError(f"search: no ph5 edge 0.6 to 1.6 periods after ph0 near {end * 1e9:.2f} ns")
        delays.append(float(np.mean(found)))
    return np.array(delays), np.array(ends), waves, seconds


def lock_point(fractions, delays, vdd):
    """vctl (V) where the delay is one period, and the delay gain (s/V) between the bracketing levels."""
    for number in range(len(fractions) - 1):
        high, low = delays[number], delays[number + 1]
        if high >= PERIOD_S >= low and high > low:
            share = (high - PERIOD_S) / (high - low)
            voltage = (fractions[number] + share * (fractions[number + 1] - fractions[number])) * vdd
            gain = (high - low) / ((fractions[number + 1] - fractions[number]) * vdd)
            return voltage, gain, number
    listed = ", ".join(f"{delay * 1e12:.1f}" for delay in delays)
    raise BenchError(f"the five-cell delay ({listed} ps at {', '.join(f'{100 * f:g}' for f in fractions)}% of vdd) "
                     f"does not cross one period")


def spans(waves, ends, index, share, vdd):
    """Each group's offsets from the ph5 rising edge, from the two search levels around the lock
    point, interpolated to it."""
    time, level = waves["time"], vdd / 2
    found = []
    for end in (ends[index], ends[index + 1]):
        ph5 = crossings(time, waves["ph5"], level, "rise")
        edge = ph5[ph5 < end][-1]
        windows = {}
        for group in GROUPS:
            starts, stops = [], []
            for node, direction in group.spans:
                low, high = (0.2, 0.8) if direction == "rise" else (0.8, 0.2)
                # The reference buffer's edge that ph5 carries left it more than a period earlier.
                reach = 2 * PERIOD_S if group.name == "reference" else PERIOD_S
                before = []
                for fraction in (low, high):
                    edges = crossings(time, waves[node], fraction * vdd, direction)
                    edges = edges[(edges < edge) & (edges > edge - reach)]
                    if not edges.size:
                        raise BenchError(f"search: no {direction} of {node} within {reach * 1e12:.0f} ps before ph5")
                    before.append(edges[0] if group.name == "reference" else edges[-1])
                starts.append(before[0] - edge)
                stops.append(before[1] - edge)
            if group.whole_period:
                windows[group.name] = (max(stops) + MARGIN_S - PERIOD_S * (1 - 1 / group.kicks), max(stops) + MARGIN_S)
            else:
                windows[group.name] = (min(starts) - MARGIN_S, max(stops) + MARGIN_S)
        found.append(windows)
    return {name: tuple((1 - share) * a + share * b for a, b in zip(found[0][name], found[1][name]))
            for name in found[0]}


# KICK RUNS

def kick_plan(windows, first_edge):
    """Two runs, each a list of (node, offset, target edge number, charge), a kick on every
    third edge, and one bias node's kicks BIAS_SPACING edges apart after them."""
    plans = [[], []]
    cell = next(group for group in GROUPS if group.name == "cell")
    others = [group for group in GROUPS if group.name != "cell"]
    for run, groups in ((0, [cell]), (1, others)):
        edge = first_edge
        for group in groups:
            offsets = np.linspace(*windows[group.name], group.kicks)
            for node in group.nodes:
                for offset in offsets:
                    plans[run].append((node, float(offset), edge, group.charge))
                    edge += 3
    for plan, node in zip(plans, BIAS_NODES):
        edge = max(target for _, _, target, _ in plan) + 4
        for offset in BIAS_OFFSETS:
            plan.append((node, offset * PERIOD_S, edge, BIAS_CHARGE))
            edge += BIAS_SPACING
    return plans


def kick_run(conditions, name, code, voltage, plan, lag, saved):
    """One kick transient at the lock point; returns the ph5 shift of each kick's edges (s) and the
    waveforms. lag is ph5's rising edge from the source's rising edge in the search."""
    last = max(edge + (BIAS_CYCLES if node in BIAS_NODES else 1) for node, _, edge, _ in plan)
    stop = (last + 1) * PERIOD_S + lag + PERIOD_S / 2
    kicks = {}
    for node, offset, edge, charge in plan:
        kicks.setdefault(node, []).append((edge * PERIOD_S + lag + offset, charge))
    start = SETTLE_S - 2 * PERIOD_S
    text = line_deck(conditions, name, code, [(0.0, voltage), (stop, voltage)], stop, list(kicks.items()),
                     saved=saved, start=start)
    waves, seconds = simulate(conditions, name, text, stop)
    ph5 = crossings(waves["time"], waves["ph5"], conditions.vdd / 2, "rise")
    first = min(edge for _, _, edge, _ in plan)
    baseline = ph5[(ph5 > SETTLE_S) & (ph5 < first * PERIOD_S + lag - PERIOD_S / 2)]
    if baseline.size < BASELINE_CYCLES:
        raise BenchError(f"{name}: {baseline.size} ph5 edges before the first kick, fewer than {BASELINE_CYCLES}")
    shifts, responses = [], {}
    for node, offset, edge, charge in plan:
        if node in BIAS_NODES:
            response = kick_response(ph5, edge * PERIOD_S + lag, PERIOD_S, BIAS_CYCLES) / charge
            responses.setdefault(node, []).append(response)
            shifts.append(float(np.sum(response)))
        else:
            shifts.append(kick_pair(ph5, edge * PERIOD_S + lag, PERIOD_S) / charge)
    return shifts, responses, waves, baseline, seconds


# NOISE DECKS

def noise_deck(conditions, name, cards, held, weights, input_source):
    """Held nodes (name, volts) and a noiseless output that sums their currents with the weights."""
    lines = [f"titratedtaps noise {name} at {conditions.corner}", conditions.includes(), "",
             *cards, "", "* HELD NODES"]
    sources = {}
    for number, (node, volts) in enumerate(held):
        source = f"Vh{number}"
        sources[node] = source
        lines.append(f"{source} {node} 0 dc {volts:.9g}" + (" ac 1" if node == input_source else ""))
    terms = [f"{weights[node]:.9g}*i({sources[node]})" for node in sources if weights.get(node, 0.0) != 0]
    lines += ["", "* WEIGHTED CURRENT"]
    parts = []
    for number in range(0, len(terms), 40):
        parts.append(f"part{number // 40}")
        lines.append(f"Bpart{number // 40} part{number // 40} 0 v = " + "\n+ + ".join(terms[number:number + 40]))
    lines.append("Bout out 0 v = " + " + ".join(f"v({part})" for part in parts))
    lines += [f".noise v(out) {sources[input_source]} lin 2 {NOISE_HZ[0]:g} {NOISE_HZ[1]:g} 1",
              ".control", "run", "setplot noise1", "set filetype=ascii", f"write {name}.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def run_noise(conditions, name, text):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(text, conditions.folder, name, timeout_s=TIMEOUT_S)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    names, data = read_raw(conditions.folder / f"{name}.raw")
    return names, data, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def value_at(waves, node, time):
    return float(np.interp(time, waves["time"], waves[node]))


def device_deck(conditions, code, subckts, windows, waves, moment):
    """One copy of every budgeted leaf for each kick offset of its group, every node held at its
    value at that offset from a baseline ph5 edge. Returns the deck and, for each copy, its group,
    offset, leaf path, node names and transistors."""
    vdd = conditions.vdd
    instances = line_instances()
    cards, held, copies = [], {}, []
    global_nodes = {"vdd", "c0", "c1", "c2", "c3"}
    cards += [f"Vsupply vdd 0 {vdd:g}"]
    cards += [f"Vc{bit} c{bit} 0 {level * vdd:g}" for bit, level in enumerate(code_bits(code))]
    for group in GROUPS:
        for number, offset in enumerate(np.linspace(*windows[group.name], group.kicks)):
            for path in group.leaves:
                subckt, mapping = leaf(subckts, instances, path)
                tag = f"x{group.name}{number}_{path.replace('.', '_')}"
                ports = subckts[subckt][0]

                def deck_node(local, tag=tag, ports=ports, mapping=mapping):
                    top = mapping[local]
                    if top == "0" or top in global_nodes:
                        return top
                    return f"{tag}_{local}" if local in ports else f"{tag}.{local}"

                cards.append(f"{tag} {' '.join(deck_node(port) for port in ports)} {subckt}")
                names = {}
                for local, top in mapping.items():
                    node = deck_node(local)
                    names[local] = node
                    if node != "0" and node not in global_nodes:
                        held[node] = value_at(waves, top, moment + offset)
                copies.append((group.name, float(offset), path, tag, mapping, names,
                               transistors(subckts, subckt)))
    weights = {node: float(number + 1) for number, node in enumerate(held)}
    return cards, list(held.items()), weights, copies


# PUMP AND DETECTOR

def pump_deck(conditions, name, icp, voltage, errors, cycles):
    """The PFD and pump with vctl held, their inputs from sources with real edges; fb lags ref by
    each error in turn for the given cycles."""
    vdd = conditions.vdd
    ref_points, fb_points, level, time = [(0.0, 0.0)], [(0.0, 0.0)], 0.0, 100e-12
    for error, count in zip(errors, cycles):
        for _ in range(2 * count):
            after = vdd - level
            ref_points += [(time - EDGE_S / 2, level), (time + EDGE_S / 2, after)]
            fb_points += [(time + error - EDGE_S / 2, level), (time + error + EDGE_S / 2, after)]
            level, time = after, time + PERIOD_S / 2
    stop = time
    lines = [f"titratedtaps noise {name} at {conditions.corner}", conditions.includes(),
             ".option method=trap klu rshunt=1e12 minbreak=1e-15",
             f"Vsupply vdd 0 {vdd:g}",
             f"Vrs rs 0 {pwl(ref_points)}", f"Rr rs ref {SOURCE_OHMS:g}",
             f"Vfs fs 0 {pwl(fb_points)}", f"Rf fs fb {SOURCE_OHMS:g}",
             f"Ven en 0 pwl(0 0 {60e-12:g} 0 {75e-12:g} {vdd:g})",
             *(f"Vicp{bit} icp{bit} 0 {level * vdd:g}" for bit, level in enumerate(code_bits(icp))),
             "Vpreset preset 0 0",
             f"Vctl vctl 0 {voltage:.9g}",
             "Xpfd ref fb en up dn vdd 0 pfd",
             "Xpump up dn icp0 icp1 icp2 icp3 preset vctl vdd 0 charge_pump",
             *(f"Cw_{net} {net} 0 {{0.15f*wire}}" for net in ("ref", "fb", "up", "dn", "vctl")),
             ".save v(ref) v(up) v(dn) i(vctl)",
             f".tran {STEP_S:g} {stop:.9e} 0 {STEP_S:g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {name}.txt v(ref) v(up) v(dn) i(vctl)", ".endc", ".end", ""]
    return "\n".join(lines), stop


PUMP_ERRORS = (0.0, 3e-12, -3e-12)
PUMP_CYCLES = (12, 6, 6)
PUMP_MEASURED = 4


def pump_gain(conditions, icp, voltage):
    """Charge per second of error (A) near zero error and the up and dn pulses' mean width at
    zero error (s), from the transistor PFD and pump."""
    text, stop = pump_deck(conditions, "pump", icp, voltage, PUMP_ERRORS, PUMP_CYCLES)
    waves, seconds = simulate(conditions, "pump", text, stop)
    time, vdd = waves["time"], conditions.vdd
    current = waves["i(vctl)"]
    charges, start = [], 100e-12 - PERIOD_S / 2
    for count in PUMP_CYCLES:
        per_cycle = []
        for cycle in range(count - PUMP_MEASURED, count):
            low = start + cycle * PERIOD_S
            inside = (time >= low) & (time <= low + PERIOD_S)
            per_cycle.append(float(np.trapezoid(current[inside], time[inside])))
        charges.append(float(np.mean(per_cycle)))
        start += count * PERIOD_S
    slope = (charges[1] - charges[2]) / (PUMP_ERRORS[1] - PUMP_ERRORS[2])
    settled = time < PUMP_CYCLES[0] * PERIOD_S
    widths = []
    for pulse in ("up", "dn"):
        rises = crossings(time[settled], waves[pulse][settled], vdd / 2, "rise")
        falls = crossings(time[settled], waves[pulse][settled], vdd / 2, "fall")
        found = [falls[falls > rise][0] - rise for rise in rises[-PUMP_MEASURED:] if np.any(falls > rise)]
        if len(found) < PUMP_MEASURED:
            raise BenchError(f"pump: fewer than {PUMP_MEASURED} {pulse} pulses at zero error")
        widths.append(float(np.mean(found)))
    return slope, float(np.mean(widths)), charges, seconds


# REPORT

def loop_capacitance(conditions):
    text = ANALOG.read_text()
    found = re.findall(r"^Cloop\s+vctl\s+vss\s+\{([0-9.]+)f\*cpas\}", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{ANALOG} holds no single Cloop vctl vss {{C*cpas}}")
    return float(found[0]) * 1e-15 * conditions.parameter("cpas")


def main():
    try:
        conditions = Conditions.from_environment()
        corner = conditions.corner
        if corner not in CODES:
            raise BenchError(f"no band for corner {corner!r} (known: {', '.join(CODES)})")
        code = CODES[corner]
        table = pump_table()
        icp = int(table[code])
        vdd = conditions.vdd
        subckts = subcircuits(conditions.netlist + "\n" + "\n".join(path.read_text() for path in PARENTS))
        capacitance = loop_capacitance(conditions)
        cpu = 0.0
        print(f"* {corner}, {vdd:g} V, {conditions.temp:g} C, code {code}, icp {icp} from the pump table, "
              f"{REFERENCE_HZ / 1e9:g} GHz")

        # Lock point
        delays, ends, waves, seconds = lock_search(conditions, code)
        cpu += seconds
        for fraction, delay in zip(SEARCH_FRACTIONS, delays):
            print(f"* search: {100 * fraction:g}% of vdd gives {delay * 1e12:.2f} ps from ph0 to ph5")
        voltage, delay_gain, index = lock_point(SEARCH_FRACTIONS, delays, vdd)
        share = (voltage / vdd - SEARCH_FRACTIONS[index]) / (SEARCH_FRACTIONS[index + 1] - SEARCH_FRACTIONS[index])
        windows = spans(waves, ends, index, share, vdd)
        ph5 = crossings(waves["time"], waves["ph5"], vdd / 2, "rise")
        lags = [ph5[ph5 < end][-1] % PERIOD_S for end in (ends[index], ends[index + 1])]
        lags[1] += PERIOD_S * round((lags[0] - lags[1]) / PERIOD_S)
        lag = (1 - share) * lags[0] + share * lags[1]
        print_figure("lock_control_pct", 100 * voltage / vdd)
        print_figure("delay_gain_ps_per_v", delay_gain * 1e12)
        for name, (low, high) in windows.items():
            print(f"* {name} kicks from {low * 1e12:.1f} to {high * 1e12:.1f} ps of the ph5 edge they move")

        # Kicks, and the pump's gain alongside
        first_edge = math.ceil((SETTLE_S + BASELINE_CYCLES * PERIOD_S) / PERIOD_S) + 1
        plans = kick_plan(windows, first_edge)
        held_nodes = sorted({mapping_node for group in GROUPS for path in group.leaves
                             for mapping_node in leaf(subckts, line_instances(), path)[1].values()}
                            - {"0", "vdd", "c0", "c1", "c2", "c3"} | {"ph0", "ph5", "vbn", "vbp"})
        results = run_all([(kick_run, (conditions, "kicks_cell", code, voltage, plans[0], lag, held_nodes)),
                           (kick_run, (conditions, "kicks_other", code, voltage, plans[1], lag, ("ph0", "ph5"))),
                           (pump_gain, (conditions, icp, voltage))])
        (cell_shifts, responses, cell_waves, baseline, cell_cpu), (other_shifts, more, _, _, other_cpu) = results[0:2]
        responses.update(more)
        slope, pulse_width, charges, pump_cpu = results[2]
        cpu += cell_cpu + other_cpu + pump_cpu
        print(f"* CPU: search {seconds:.0f} s, kicks_cell {cell_cpu:.0f} s, kicks_other {other_cpu:.0f} s, "
              f"pump {pump_cpu:.0f} s")
        print("* pump charge a cycle at " + ", ".join(f"{error * 1e12:+g} ps: {charge * 1e18:+.1f} aC"
                                                       for error, charge in zip(PUMP_ERRORS, charges)))
        locked_error = float(np.mean(np.diff(baseline))) - PERIOD_S
        ph0 = crossings(cell_waves["time"], cell_waves["ph0"], vdd / 2, "rise")
        pairs = []
        for edge in baseline:
            launched = ph0[(ph0 > edge - 1.5 * PERIOD_S) & (ph0 < edge - 0.5 * PERIOD_S)]
            if launched.size:
                pairs.append(edge - launched[-1] - PERIOD_S)
        if not pairs:
            raise BenchError("kicks_cell: no ph0 edge one period before a baseline ph5 edge")
        static = float(np.mean(pairs))
        print(f"* ph5 period before the kicks {locked_error * 1e15:+.1f} fs from one reference period")
        print_figure("lock_error_ps", static * 1e12)
        if abs(static) > LOCK_TOLERANCE_S:
            raise BenchError(f"ph5 sits {static * 1e12:.2f} ps from one period after ph0 at the interpolated "
                             f"lock point, over {LOCK_TOLERANCE_S * 1e12:g} ps")

        # Sensitivities by node
        isf = {}
        for plan, shifts in zip(plans, (cell_shifts, other_shifts)):
            for (node, offset, _, _), value in zip(plan, shifts):
                isf.setdefault(node, []).append((offset, value))
        for node, points in isf.items():
            if node not in BIAS_NODES:
                for edge in range(2):
                    print(f"* ISF {node}, edge +{edge}: "
                          + " ".join(f"{value[edge] * 1e-6:+.4f}" for _, value in points) + " ps/aC")
        bias_weights = {node: float(np.mean([value for _, value in isf[node]])) for node in BIAS_NODES}
        for node, value in bias_weights.items():
            print(f"* {node}: {value * 1e-6:+.4f} ps/aC summed over {BIAS_CYCLES} edges")

        # Device noise at the bias points
        moment = baseline[-1]
        cards, held, weights, copies = device_deck(conditions, code, subckts, windows, cell_waves, moment)
        input_source = held[0][0]
        noise_text = noise_deck(conditions, "devices", cards, held, weights, input_source)
        bias_cards = [f"Vsupply vdd 0 {vdd:g}", f"Vctl vctl 0 {voltage:.9g}", "Xbias vctl vbn vbp vdd 0 line_bias"]
        bias_held = [(node, float(np.mean(cell_waves[node][cell_waves["time"] > moment - PERIOD_S])))
                     for node in BIAS_NODES]
        bias_text = noise_deck(conditions, "bias", bias_cards, bias_held, bias_weights, "vbn")
        pump_cards = [f"Vsupply vdd 0 {vdd:g}", f"Vup up 0 {vdd:g}", f"Vdn dn 0 {vdd:g}", "Vpreset preset 0 0",
                      *(f"Vicp{bit} icp{bit} 0 {level * vdd:g}" for bit, level in enumerate(code_bits(icp))),
                      "Xpump up dn icp0 icp1 icp2 icp3 preset vctl vdd 0 charge_pump"]
        pump_text = noise_deck(conditions, "pump_noise", pump_cards, [("vctl", voltage)], {"vctl": 1.0}, "vctl")
        found = run_all([(run_noise, (conditions, "devices", noise_text)),
                         (run_noise, (conditions, "bias", bias_text)),
                         (run_noise, (conditions, "pump_noise", pump_text))])
        cpu += sum(result[2] for result in found)
        print(f"* CPU: .noise runs {sum(result[2] for result in found):.0f} s")
        (names, data, _), (bias_names, bias_data, _), (pump_names, pump_data, _) = found

        figures, spectra = budget(conditions, names, data, weights, copies, isf, responses, cell_waves, moment,
                                  bias_names, bias_data, pump_names, pump_data, slope, pulse_width,
                                  delay_gain, capacitance)
    except (BenchError, NoiseError, WaveformError, LoopGainError, OSError) as error:
        raise SystemExit(f"noise: {error}") from None

    print("* every figure below is an estimate from charge kicks and .noise, not a noise simulation")
    for name, value in figures.items():
        print_figure(name, value)
    print(f"* {cpu / 60:.2f} core-minutes in ngspice")
    (conditions.folder / "noise_psd.json").write_text(json.dumps(spectra))


def budget(conditions, names, data, weights, copies, isf, responses, waves, moment, bias_names, bias_data, pump_names,
           pump_data, slope, pulse_width, delay_gain, capacitance):
    """Per-edge thermal variance and flicker weights for each group, then the jitter PSD through the
    loop and its rms from 1 MHz to f_ref/2."""
    fixed = {"0": 0.0, "vdd": conditions.vdd,
             **{f"c{bit}": level * conditions.vdd for bit, level in enumerate(code_bits(CODES[conditions.corner]))}}
    by_copy = {}
    for group, offset, path, tag, mapping, node_names, devices in copies:
        deck_devices = []
        for device in devices:
            deck_devices.append(dataclasses.replace(device, name=f"n.{tag}.{device.name}",
                                                    drain=node_names[device.drain],
                                                    source=node_names[device.source]))
        noise = device_noise(names, data, deck_devices, weights)
        by_copy[(group, offset, path)] = (mapping, devices, deck_devices, noise)

    def sensitivity(top, offset):
        """Shifts of the kicked edge and the next, per charge, at top."""
        top = ALIASES.get(top, top)
        if top not in isf or top in BIAS_NODES:
            return np.zeros(2)
        points = sorted(isf[top], key=lambda point: point[0])
        return np.array([np.interp(offset, [point[0] for point in points], [point[1][edge] for point in points],
                                   left=0.0, right=0.0) for edge in range(2)])

    # Per device over its group's offsets
    thermal, flicker = {}, {}
    for group in GROUPS:
        offsets = np.linspace(*_window(copies, group.name), group.kicks)
        for path in group.leaves:
            mapping, devices, _, _ = by_copy[(group.name, float(offsets[0]), path)]
            for number, device in enumerate(devices):
                if device.drain == device.source:
                    continue
                gammas, thermals, flickers, signs = [], [], [], []
                for offset in offsets:
                    _, _, deck_devices, noise = by_copy[(group.name, float(offset), path)]
                    drain, source = mapping[device.drain], mapping[device.source]
                    gammas.append(sensitivity(drain, offset) - sensitivity(source, offset))
                    white, slow = noise[deck_devices[number].name]
                    thermals.append(white[-1])
                    flickers.append(slow[0] * math.sqrt(NOISE_HZ[0]))
                    volts = [fixed[node] if node in fixed else value_at(waves, node, moment + offset)
                             for node in (drain, source)]
                    signs.append(1.0 if volts[0] >= volts[1] else -1.0)
                key = ("line" if group.name == "cell" else group.name, f"{path}.{device.name}")
                times = offsets
                if group.whole_period:
                    # Close the period, so that every offset weighs one spacing.
                    times = np.append(offsets, offsets[0] + PERIOD_S)
                    gammas, thermals, flickers, signs = (values + values[:1] for values in
                                                         (gammas, thermals, flickers, signs))
                first, second = [[gamma[edge] for gamma in gammas] for edge in range(2)]
                thermal[key] = (thermal_variance(times, first, thermals), thermal_variance(times, second, thermals),
                                thermal_variance(times, first, thermals, second))
                # A slow current moves both edges alike.
                flicker[key] = flicker_weight(times, np.add(first, second), flickers, signs)

    # Loop
    gain = loop_gain(slope, delay_gain, capacitance)
    ratio = reference_over_bandwidth(gain)
    frequencies = np.logspace(math.log10(LOW_HZ), math.log10(REFERENCE_HZ / 2), 2000)
    transfer = loop_transfer(frequencies, REFERENCE_HZ, gain)
    low_pass, high_pass = np.abs(transfer) ** 2, np.abs(1 - transfer) ** 2
    print(f"* loop: pump {slope * 1e6:.1f} uA per second of error (charge a cycle over error), Kdl {delay_gain * 1e12:.1f} ps/V, "
          f"C {capacitance * 1e15:.1f} fF, so G {gain:.4f} and f_ref/BW {ratio:.1f} (first-order formula)")

    # Cells: five high-passed by the loop, and the input dummy's, which ph0 and ph5 share
    cell_shape = 5 * high_pass + 1
    # Output path: ph5's buffer high-passed, its twin on ph0 low-passed
    output_shape = high_pass + low_pass
    shapes = {"line": cell_shape, "output": output_shape, "reference": np.ones_like(frequencies)}
    psd = {}
    for category, shape in shapes.items():
        terms = np.sum([value for (kind, _), value in thermal.items() if kind == category], axis=0)
        slow = sum(value ** 2 for (kind, _), value in flicker.items() if kind == category)
        psd[(category, "thermal")] = thermal_spectrum(frequencies, REFERENCE_HZ, *terms) * shape
        psd[(category, "flicker")] = slow / frequencies * shape

    # Bias: its noise enters after the loop capacitor, so the loop removes it at low frequencies
    bias_total = _spectrum(bias_names, bias_data)
    bias_white, bias_flicker = white_and_flicker(NOISE_HZ, bias_total)
    # The bias node spreads a kick over several edges, which turns its noise down towards f_ref/2.
    spread = sum(response_shape(responses[node], frequencies, REFERENCE_HZ) * bias_weights_squared(responses, node)
                 for node in BIAS_NODES) / sum(bias_weights_squared(responses, node) for node in BIAS_NODES)
    bias_psd = PERIOD_S ** 2 * (bias_white + bias_flicker / frequencies) * high_pass * spread
    print(f"* bias: kick response at f_ref/2 {10 * math.log10(spread[-1]):.1f} dB from its sum, edge by edge "
          + "; ".join(f"{node} " + " ".join(f"{value * 1e-6:+.4f}" for value in np.mean(responses[node], axis=0))
                      for node in BIAS_NODES) + " ps/aC")
    print(f"* bias: weighted current {math.sqrt(bias_white):.3e} /sqrt(Hz) white, flicker corner "
          f"{bias_flicker / max(bias_white, 1e-300) / 1e6:.2f} MHz")
    # Pump: its current reaches vctl only while up and dn overlap, and enters as a phase error
    pump_total = _spectrum(pump_names, pump_data)
    pump_white, pump_flicker = white_and_flicker(NOISE_HZ, pump_total)
    pump_psd = (pump_white * pulse_width * PERIOD_S + pump_flicker / frequencies * pulse_width ** 2) \
        / slope ** 2 * low_pass
    print(f"* pump: {math.sqrt(pump_white) * 1e12:.3f} pA/sqrt(Hz) white into vctl with up and dn on, flicker "
          f"corner {pump_flicker / max(pump_white, 1e-300) / 1e6:.2f} MHz, on for {pulse_width * 1e12:.1f} ps a cycle")
    ranked = sorted(thermal.items(), key=lambda item: -item[1][0] - item[1][1])[:4]
    print("* largest thermal terms (fs rms over both edges, before the loop): "
          + ", ".join(f"{name} {math.sqrt(value[0] + value[1]) * 1e15:.0f}" for (_, name), value in ranked))
    ranked = sorted(flicker.items(), key=lambda item: -abs(item[1]))[:4]
    print("* largest flicker weights (fs at 1 Hz): "
          + ", ".join(f"{name} {abs(value) * 1e15:.2f}" for (_, name), value in ranked))

    groups = {
        "line_thermal": psd[("line", "thermal")],
        "line_flicker": psd[("line", "flicker")],
        "pump_bias": bias_psd + pump_psd,
        "buffers": psd[("output", "thermal")] + psd[("output", "flicker")] + psd[("reference", "thermal")]
        + psd[("reference", "flicker")],
    }
    figures = {}
    for name, values in groups.items():
        figures[f"{name}_ps"] = band_rms(frequencies, values, LOW_HZ, REFERENCE_HZ / 2) * 1e12
    figures["bias_ps"] = band_rms(frequencies, bias_psd, LOW_HZ, REFERENCE_HZ / 2) * 1e12
    figures["pump_ps"] = band_rms(frequencies, pump_psd, LOW_HZ, REFERENCE_HZ / 2) * 1e12
    figures["random_jitter_ps"] = math.sqrt(sum(figures[f"{name}_ps"] ** 2 for name in groups))
    figures["loop_gain"] = gain
    figures["reference_over_bandwidth"] = ratio
    figures["pump_slope_ua"] = slope * 1e6
    figures["pulse_width_ps"] = pulse_width * 1e12
    spectra = {"corner": conditions.corner, "reference_hz": REFERENCE_HZ, "frequency_hz": frequencies.tolist(),
               "estimate": "charge kicks and .noise at the cycle's bias points",
               "phase_noise_dbc": {name: phase_noise_dbc(values, REFERENCE_HZ).tolist()
                                   for name, values in groups.items()}}
    return figures, spectra


def bias_weights_squared(responses, node):
    return float(np.sum(np.mean(responses[node], axis=0))) ** 2


def _window(copies, group):
    offsets = sorted({offset for name, offset, *_ in copies if name == group})
    return offsets[0], offsets[-1]


def _spectrum(names, data):
    lowered = [name.lower() for name in names]
    if "onoise_spectrum" not in lowered:
        raise NoiseError("the noise run gives no onoise_spectrum")
    return data[:, lowered.index("onoise_spectrum")] ** 2


if __name__ == "__main__":
    main()
