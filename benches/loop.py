#!/usr/bin/env python3
"""Closed transistor loop at one corner: vctl preset to the supply, release, settle, judge lock."""

import argparse
import concurrent.futures
import math
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from titratedtaps.bench import BenchError, Conditions, print_figure, run_ngspice  # noqa: E402
from titratedtaps.model_run import pump_table  # noqa: E402
from titratedtaps.waveform import (  # noqa: E402
    WaveformError, average_power, crossings, duty_cycle, edge_offsets, judge_lock, levels_at, phase_error,
    read_wrdata, tap_spacings)

REFERENCE_HZ = 4.0e9
PERIOD_S = 1 / REFERENCE_HZ
EDGE_S = 15e-12
SOURCE_OHMS = 50.0
PAD_FARADS = 2e-15
LOGIC_EDGE_S = 20e-12
LOGIC_OHMS = 1e3
LOGIC_LOAD_FARADS = 0.5e-15
STEP_S = 1e-12
HOLD_S = 0.5e-9
ENABLE_S = 0.6e-9
JUDGED_CYCLES = 20
SAMPLE_SHARE = 0.8  # of a period, from a judged ph0 edge to the read of its sampler outputs
SETTLED_S = 0.5e-12
PHASES = ["ph0", "ph1", "ph2", "ph3", "ph4", "ph5"]
SAMPLES = ["q1", "q2", "q3", "q4", "q5"]
JUDGED_SAMPLES = ["q1", "q2", "q4"]

# PRESETS
# Band and record length of both runs, by reference and corner. Each run starts as every release
# of the search does: vctl held at the supply, where every band is short of one period, and the
# PFD enabled after the hold. The low run's band locks nearest 30% inside the window and the high
# run's nearest 70%, from the line bench's window tables and then these runs. A record ends 20
# judged cycles after the cycle from which the error stayed within SETTLED_S of its final value,
# so a slower loop needs longer records. The tt records leave 4 cycles between their settling
# (cycles 52 and 53 on this cell) and their judged cycles. At ff the error still creeps inside
# SETTLED_S for longer: cut to 78 and 81 cycles, the static error rose from 0.73 to 0.81 ps and the
# worst spacing from 1.14 to 1.29 ps, so the ff records keep 12 and 13 cycles.
# icp comes from the logic's pump table.
PRESETS = {
    4.0e9: {
        "tt": {"low": {"code": 4, "cycles": 76}, "high": {"code": 9, "cycles": 77}},
        "ss": {"low": {"code": 2, "cycles": 82}, "high": {"code": 3, "cycles": 69}},
        "ff": {"low": {"code": 9, "cycles": 86}, "high": {"code": 11, "cycles": 90}},
        # crossings, run by make crossings outside CI
        "ss_cold": {"low": {"code": 2, "cycles": 90}, "high": {"code": 4, "cycles": 90}},
        "ff_hot": {"low": {"code": 5, "cycles": 90}, "high": {"code": 7, "cycles": 90}},
    },
    # make loop_2ghz, outside CI. At ff only code 15 reaches 500 ps inside the window.
    2.0e9: {
        "tt": {"low": {"code": 11, "cycles": 100}, "high": {"code": 14, "cycles": 100}},
        "ss": {"low": {"code": 7, "cycles": 100}, "high": {"code": 11, "cycles": 100}},
        "ff": {"low": {"code": 15, "cycles": 100}},
    },
}

PARENTS = [ROOT / "circuits" / "delay_line.sp", ROOT / "circuits" / "dll_analog.sp"]
STANDINS = {path.stem: path for path in sorted((ROOT / "model" / "standins").glob("*.sp"))}


def cases(corner, reference_hz=REFERENCE_HZ, table=None):
    """The runs at one corner and reference, with icp from the pump table (the logic's own when None)."""
    references = PRESETS.get(reference_hz)
    if references is None:
        known = ", ".join(f"{frequency / 1e9:g}" for frequency in PRESETS)
        raise BenchError(f"loop: no preset codes at {reference_hz / 1e9:g} GHz (known: {known} GHz)")
    presets = references.get(corner)
    if presets is None:
        raise BenchError(f"loop: no preset codes for corner {corner!r} at {reference_hz / 1e9:g} GHz "
                         f"(known: {', '.join(references)})")
    table = pump_table() if table is None else table
    if len(table) != 16:
        raise BenchError(f"loop: the pump table holds {len(table)} entries, not 16")
    return [{"name": name, "code": presets[name]["code"], "icp": int(table[presets[name]["code"]]), "vctl": 1.0,
             "cycles": presets[name]["cycles"], "period_s": 1 / reference_hz} for name in ("low", "high")
            if name in presets]


def bits(value, width=4):
    return [(value >> bit) & 1 for bit in range(width)]


def logic_input(name, start, steps, vdd):
    """A logic input driven through its source resistance, from start through (time, level) steps."""
    points, level = [(0.0, start)], start
    for at, after in steps:
        if after != level:
            points += [(at, level), (at + LOGIC_EDGE_S, after)]
            level = after
    if len(points) == 1:
        source = f"V{name} {name}_drive 0 {start * vdd:g}"
    else:
        source = f"V{name} {name}_drive 0 pwl(" + " ".join(f"{at:g} {value * vdd:g}" for at, value in points) + ")"
    return [source, f"R{name} {name}_drive {name} {LOGIC_OHMS:g}"]


def deck(conditions, case, standins):
    vdd = conditions.vdd
    period = case.get("period_s", PERIOD_S)
    half_period = period / 2
    if case.get("steps") or case.get("start_code", case["code"]) != case["code"]:
        raise BenchError(f"loop: run {case['name']} steps its code, and the deck holds one code for the whole run")
    inputs = []
    for bit, level in enumerate(bits(case["code"])):
        inputs += logic_input(f"c{bit}", level, [], vdd)
    for bit, level in enumerate(bits(case["icp"])):
        inputs += logic_input(f"icp{bit}", level, [], vdd)
    inputs += logic_input("preset", 0, [], vdd)
    inputs += logic_input("pfd_en", 0, [(case.get("enable_s", ENABLE_S), 1)], vdd)

    # Stand-ins come first, because ngspice keeps the first definition of a subcircuit.
    includes = [f'.include "{STANDINS[name]}"' for name in standins]
    includes.append(conditions.includes())
    includes += [f'.include "{path}"' for path in PARENTS]
    outputs = " ".join(f"v({name})" for name in PHASES + SAMPLES + ["vctl"]) + " i(vsupply)"
    stop = case["cycles"] * period
    held = case["vctl"] * vdd
    hold_s = case.get("hold_s", HOLD_S)
    return "\n".join([
        f"titratedtaps loop {conditions.corner} {case['name']}",
        *includes,
        # rshunt keeps the cross-coupled line halves and dynamic nodes from leaving the
        # operating point singular; 1 Tohm adds under 1 pA a node.
        ".option method=trap klu rshunt=1e12 itl1=1000",
        f"Vsupply vdd 0 {vdd:g}",
        f"Vref source 0 pulse(0 {vdd:g} {2 * EDGE_S:g} {EDGE_S:g} {EDGE_S:g} {half_period - EDGE_S:g} {period:g})",
        f"Rref source ref {SOURCE_OHMS:g}",
        f"Cpad ref 0 {PAD_FARADS:g}",
        *inputs,
        "Xdll ref c0 c1 c2 c3 icp0 icp1 icp2 icp3 preset pfd_en ph0 ph1 ph2 ph3 ph4 ph5 vctl clk_logic lo hi "
        "q1 q2 q3 q4 q5 vdd 0 dll_analog",
        *(f"Cl{name} {name} 0 {LOGIC_LOAD_FARADS:g}" for name in ["clk_logic", "lo", "hi", *SAMPLES]),
        # The blocks power up from uic and kick vctl while they do, so the bench holds vctl at
        # its preset through a low-resistance switch until HOLD_S, with the PFD disabled.
        f"Vhold_level held 0 {held:g}",
        f"Vhold hold 0 pwl(0 1 {hold_s:g} 1 {hold_s + EDGE_S:g} 0)",
        "Shold vctl held hold 0 bench_hold",
        ".model bench_hold sw(vt=0.5 vh=0 ron=10 roff=1e15)",
        f".ic v(vctl)={held:g}",
        f".save {outputs}",
        f".tran {STEP_S:g} {stop:g} 0 {STEP_S:g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage all",
        f"wrdata {case['name']}.txt {outputs}",
        ".endc",
        ".end",
        "",
    ])


# SETTLED START
# From uic the pump's trim amplifier slews its 120 fF and the dummy buffer its 40 fF for several ns
# before the replica meets vctl, and the operating point of the whole block fails. The pump and the
# line bias alone do solve at the held vctl, so a run that holds vctl can start them there. The
# line itself still rings for 1.5 to 3 ns after uic, by its code, and each bench holds vctl past that.
START_TIMEOUT_S = 120
START_BLOCKS = {
    "xpump": "Xpump up dn icp0 icp1 icp2 icp3 preset vctl vdd vss charge_pump",
    "xbias": "Xbias vctl vbn vbp vdd vss line_bias",
}
START_NETS = ("vbn", "vbp")  # nets of dll_analog that only these blocks drive


def start_deck(conditions, case, name):
    """Operating point of the pump and the line bias with vctl held at the case's preset and up and dn low."""
    text = PARENTS[1].read_text()
    for line in START_BLOCKS.values():
        if text.splitlines().count(line) != 1:
            raise BenchError(f"loop: dll_analog no longer places {line.split()[-1]} as {line.split()[0]} on the "
                             f"nets the settled start expects")
    vdd = conditions.vdd
    sources = [f"Vsupply vdd 0 {vdd:g}", f"Vctl vctl 0 {case['vctl'] * vdd:g}", "Vup up 0 0", "Vdn dn 0 0",
               "Vpreset preset 0 0"]
    sources += [f"Vicp{bit} icp{bit} 0 {level * vdd:g}" for bit, level in enumerate(bits(case["icp"]))]
    return "\n".join([
        f"titratedtaps loop start {conditions.corner} {case['name']}",
        conditions.includes(),
        ".option klu rshunt=1e12 itl1=1000",
        *sources,
        *(line.replace(" vss ", " 0 ") for line in START_BLOCKS.values()),
        ".control",
        "op",
        "set filetype=binary",
        f"write {name}.raw all",
        ".endc",
        ".end",
        "",
    ])


def nudged_start(conditions, case, folder, name, nudges):
    """start_state at the case's preset, or at the first preset moved by one of nudges (fractions
    of vdd) that solves, since the pump and bias's operating point fails at some presets; returns
    the state and the case at the preset that solved."""
    failed = []
    for nudge in nudges:
        candidate = dict(case, vctl=case["vctl"] + nudge)
        try:
            return start_state(conditions, candidate, folder, name), candidate
        except BenchError as error:
            failed.append(f"{candidate['vctl']:.4f} vdd: {error}")
    raise BenchError("loop: no start at any preset, " + "; ".join(failed))


def start_state(conditions, case, folder, name):
    """Node voltages of the pump and the line bias at the preset, named as in the loop deck."""
    from titratedtaps.mismatch import MismatchError, final_state
    run_ngspice(start_deck(conditions, case, name), folder, name, timeout_s=START_TIMEOUT_S)
    try:
        state = final_state(pathlib.Path(folder) / f"{name}.raw")
    except MismatchError as error:
        raise BenchError(f"loop: settled start: {error}") from None
    kept = {f"xdll.{node}": value for node, value in state.items()
            if node in START_NETS or node.split(".", 1)[0] in START_BLOCKS}
    missing = [f"xdll.{node}" for node in (*START_NETS, "xpump.vrep", "xpump.vtrim", "xpump.vdum")
               if f"xdll.{node}" not in kept]
    if missing:
        raise BenchError(f"loop: the settled start gives no voltage for {', '.join(missing)}")
    return kept


def settled_start(text, state, conditions, case):
    """The loop deck with the supply, the logic inputs, the pump and the line bias started at their
    operating point rather than at 0 V.

    The supply is started too, because from 0 V its step would throw vtrim up through the trim
    capacitor.
    """
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.startswith(".ic v(vctl)=")]
    runs = [line for line in lines if line.startswith(".tran ")]
    if len(found) != 1 or len(runs) != 1 or not runs[0].endswith(" uic"):
        raise BenchError(f"loop: the deck holds {len(found)} .ic lines for vctl and {len(runs)} transients, not "
                         f"one of each from uic")
    vdd = conditions.vdd
    levels = [("vdd", vdd)]
    for prefix, value in (("c", case["code"]), ("icp", case["icp"])):
        for bit, level in enumerate(bits(value)):
            levels += [(f"{prefix}{bit}", level * vdd), (f"{prefix}{bit}_drive", level * vdd)]
    lines[found[0] + 1:found[0] + 1] = ([f".ic v({node})={value:g}" for node, value in levels] +
                                        [f".ic v({node})={value:.9g}" for node, value in state.items()])
    return "\n".join(lines)


def judged_lock(waves, level, period, vdd, end, cycles):
    """Lock judgement over the last cycles ph0 edges whose sampler outputs, read later in the same
    period, fall by end: (lock, judged ph0 edges, ph5 edges, their errors, sampler patterns)."""
    time = waves["time"]
    sample_delay = SAMPLE_SHARE * period
    ph0_rises = crossings(time, waves["ph0"], level, "rise")
    judged = ph0_rises[ph0_rises + sample_delay <= end][-cycles:]
    if len(judged) < cycles:
        raise WaveformError(f"{len(judged)} ph0 edges with their samples by {end:g} s, fewer than {cycles}")
    first, last = judged[0] - period / 2, judged[-1] + period / 2

    edges, errors = phase_error(time, waves["ph0"], waves["ph5"], level, period)
    spacing_edges, spacings = edge_offsets(time, waves["ph0"], waves["ph1"], level)
    patterns = np.column_stack([levels_at(time, waves[name], judged + sample_delay, level) for name in SAMPLES])
    judged_columns = [SAMPLES.index(name) for name in JUDGED_SAMPLES]
    lock = judge_lock(errors[(edges > first) & (edges < last)],
                      spacings[(spacing_edges > first) & (spacing_edges < last)],
                      patterns[:, judged_columns], np.interp(judged, time, waves["vctl"]),
                      period, vdd, cycles=cycles)
    return lock, judged, edges, errors, patterns


def measure(conditions, case, folder):
    waves = read_wrdata(folder / f"{case['name']}.txt")
    time, vdd, level = waves["time"], conditions.vdd, conditions.vdd / 2
    period = case.get("period_s", PERIOD_S)
    enable_s = case.get("enable_s", ENABLE_S)

    # JUDGED CYCLES
    lock, judged, edges, errors, patterns = judged_lock(waves, level, period, vdd, time[-1], JUDGED_CYCLES)

    # SETTLING
    released = edges[edges > enable_s]
    away = np.flatnonzero(np.abs(errors[edges > enable_s] - lock.error) > SETTLED_S)
    settled = away[-1] + 1 if away.size else 0
    settled_cycle = released[settled] / period if settled < released.size else math.inf

    # SPACING AND DUTY
    rises = [crossings(time, waves[name], level, "rise") for name in PHASES[1:]]
    gaps, starts = tap_spacings(rises, judged[0], min(judged[-1] + period, time[-1]))
    spacing_errors = np.abs(gaps - period / 5)
    worst = int(np.argmax(spacing_errors))
    inside = time >= judged[0]
    duties = [duty_cycle(time[inside], waves[name][inside], level) for name in PHASES]
    return {
        "locked": lock.locked,
        "spacing_ok": lock.spacing_ok,
        "pattern_ok": lock.pattern_ok,
        "phase_error_ps": abs(lock.error) * 1e12,
        "spread_ps": lock.spread * 1e12,
        "start_error_ps": errors[edges > enable_s + period][0] * 1e12,
        "control_pct": 100 * waves["vctl"][-1] / vdd,
        "power_mw": average_power(time, waves["i(vsupply)"], vdd, judged[0], judged[-1]) * 1e3,
        "duty_pct": duties,
        "spacing_error_ps": float(spacing_errors[worst]) * 1e12,
        "worst_spacing": f"{PHASES[1 + starts[worst]]} to {PHASES[1 + (starts[worst] + 1) % len(rises)]}",
        "settled_cycle": settled_cycle,
        "judged_cycle": judged[0] / period,
        "pattern": "".join(str(bit) for bit in patterns[-1]),
    }


def run_case(conditions, case, standins):
    folder = conditions.folder
    started, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(deck(conditions, case, standins), folder, case["name"], timeout_s=3600)
    finished, spent = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    result = measure(conditions, case, folder)
    simulated_ns = case["cycles"] * case["period_s"] * 1e9
    result["seconds_per_ns"] = (finished - started) / simulated_ns
    result["cpu_s"] = (spent.ru_utime - used.ru_utime) + (spent.ru_stime - used.ru_stime)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reference-ghz", type=float, default=REFERENCE_HZ / 1e9,
                        choices=[frequency / 1e9 for frequency in PRESETS], help="reference frequency")
    parser.add_argument("--standin", action="append", default=[], choices=sorted(STANDINS),
                        help="replace one block with its behavioural stand-in")
    arguments = parser.parse_args()

    try:
        conditions = Conditions.from_environment()
        runs = cases(conditions.corner, arguments.reference_ghz * 1e9)
    except BenchError as error:
        raise SystemExit(str(error)) from None

    with concurrent.futures.ProcessPoolExecutor(max_workers=len(runs)) as pool:
        futures = [pool.submit(run_case, conditions, case, arguments.standin) for case in runs]

    failed, spacing_errors = [], []
    for case, future in zip(runs, futures):
        print(f"* run {case['name']}: code {case['code']}, icp {case['icp']} from the pump table, vctl held at "
              f"{case['vctl']:.2f} vdd until {HOLD_S * 1e9:g} ns, pfd_en at {ENABLE_S * 1e9:g} ns, "
              f"{case['cycles']} cycles at {arguments.reference_ghz:g} GHz")
        try:
            result = future.result()
        except (BenchError, WaveformError) as error:
            print(f"* run {case['name']} failed: {error}")
            failed.append(case["name"])
            continue
        print(f"* {result['seconds_per_ns']:.1f} s per simulated ns, {result['cpu_s']:.0f} s of CPU, "
              f"q1 to q5 read {result['pattern']} at the end")
        settled = result["settled_cycle"]
        settled = f"from cycle {settled:.0f}" if math.isfinite(settled) else "at no cycle"
        print(f"* error within {SETTLED_S * 1e12:g} ps of its judged mean {settled}, judged from cycle "
              f"{result['judged_cycle']:.0f}; worst spacing error {result['spacing_error_ps']:.2f} ps, "
              f"{result['worst_spacing']}")
        for name in ["locked", "spacing_ok", "pattern_ok", "phase_error_ps", "spread_ps", "start_error_ps",
                     "control_pct", "power_mw"]:
            print_figure(name, result[name])
        for value in result["duty_pct"]:
            print_figure("duty_pct", value)
        spacing_errors.append(result["spacing_error_ps"])
    spent = sum(future.result()["cpu_s"] for future in futures if future.exception() is None)
    print(f"* {spent / 60:.1f} core-minutes in the runs that finished")
    if failed:
        raise SystemExit(f"loop: run {', '.join(failed)} at {conditions.corner} gave no figures")
    print_figure("spacing_nominal_ps", max(spacing_errors))


if __name__ == "__main__":
    main()
