#!/usr/bin/env python3
"""Closed transistor loop at one corner: preset code and vctl, release, settle, judge lock."""

import argparse
import concurrent.futures
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from titratedtaps.bench import BenchError, Conditions, print_figure, run_ngspice  # noqa: E402
from titratedtaps.waveform import (  # noqa: E402
    WaveformError, average_power, crossings, duty_cycle, edge_offsets, judge_lock, levels_at, phase_error,
    read_wrdata)

REFERENCE_HZ = 4.0e9
PERIOD_S = 1 / REFERENCE_HZ
EDGE_S = 15e-12
SOURCE_OHMS = 50.0
PAD_FARADS = 2e-15
LOGIC_EDGE_S = 20e-12
LOGIC_OHMS = 1e3
LOGIC_LOAD_FARADS = 0.5e-15
STEP_S = 1e-12
HOLD_S = 1.0e-9
ENABLE_S = 1.1e-9
CODE_STEP_CYCLES = 4
JUDGED_CYCLES = 20
SAMPLE_DELAY_S = 0.8 * PERIOD_S
PHASES = ["ph0", "ph1", "ph2", "ph3", "ph4", "ph5"]
SAMPLES = ["q1", "q2", "q3", "q4", "q5"]
JUDGED_SAMPLES = ["q1", "q2", "q4"]

# PRESETS
# Lock code, pump setting and record length of both runs at each corner. The high run holds
# vctl at `vctl` (a fraction of vdd above the lock point, so the line starts short) and locks
# near 70%. The low run holds vctl at 0 V on the next faster code, where the line is short,
# and steps up to `code` once the PFD runs. The line is then long with vctl at 0 V, and the
# pump's fixed up current lifts vctl until the loop locks near 30%. Where that band's lock point
# sits at the window's lower edge, `search` makes the step that the search makes from there, one
# code up, `search_cycles` reference cycles after the first. Codes come from open-loop runs of
# the line at 4 GHz with its buffers; icp puts the loop gain per cycle near 0.2 from the delay
# gain at the lock point, the corner's loop capacitor and 1.3 times the nominal pump current.
PRESETS = {
    "tt": {
        "high": {"code": 7, "icp": 8, "vctl": 1.0, "cycles": 60},
        "low": {"code": 4, "icp": 13, "cycles": 110},
    },
    "ss": {
        "high": {"code": 3, "icp": 12, "vctl": 1.0, "cycles": 60},
        "low": {"code": 2, "icp": 15, "cycles": 110},
    },
    "ff": {
        "high": {"code": 10, "icp": 2, "vctl": 1.0, "cycles": 60},
        "low": {"code": 8, "icp": 7, "cycles": 150, "search": 9, "search_cycles": 40},
    },
    # crossings, run by make crossings outside CI
    "ss_cold": {
        "high": {"code": 4, "icp": 12, "vctl": 1.0, "cycles": 60},
        "low": {"code": 2, "icp": 15, "cycles": 110},
    },
    "ff_hot": {
        "high": {"code": 6, "icp": 6, "vctl": 1.0, "cycles": 60},
        "low": {"code": 5, "icp": 10, "cycles": 110},
    },
}

PARENTS = [ROOT / "circuits" / "delay_line.sp", ROOT / "circuits" / "dll_analog.sp"]
STANDINS = {path.stem: path for path in sorted((ROOT / "model" / "standins").glob("*.sp"))}


def cases(corner):
    """Both runs at one corner, with the start code, the code step and the start of vctl filled in."""
    presets = PRESETS.get(corner)
    if presets is None:
        raise BenchError(f"loop: no preset codes for corner {corner!r} (known: {', '.join(PRESETS)})")
    high, low = presets["high"], presets["low"]
    if low["code"] < 1:
        raise BenchError(f"loop: the low run at {corner} needs a faster code below {low['code']} to start from")
    step_s = ENABLE_S + CODE_STEP_CYCLES * PERIOD_S
    steps = [(step_s, low["code"])]
    if "search" in low:
        if low["search"] != low["code"] + 1:
            raise BenchError(f"loop: the search step at {corner} must go one code up from {low['code']}")
        steps.append((step_s + low["search_cycles"] * PERIOD_S, low["search"]))
    return [
        {"name": "high", "start_code": high["code"], "code": high["code"], "steps": (),
         "icp": high["icp"], "vctl": high["vctl"], "cycles": high["cycles"]},
        {"name": "low", "start_code": low["code"] - 1, "code": steps[-1][1], "steps": tuple(steps),
         "icp": low["icp"], "vctl": 0.0, "cycles": low["cycles"]},
    ]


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
    half_period = PERIOD_S / 2
    inputs = []
    for bit, start in enumerate(bits(case["start_code"])):
        inputs += logic_input(f"c{bit}", start, [(at, bits(code)[bit]) for at, code in case["steps"]], vdd)
    for bit, level in enumerate(bits(case["icp"])):
        inputs += logic_input(f"icp{bit}", level, [], vdd)
    inputs += logic_input("preset", 0, [], vdd)
    inputs += logic_input("pfd_en", 0, [(case.get("enable_s", ENABLE_S), 1)], vdd)

    # Stand-ins come first, because ngspice keeps the first definition of a subcircuit.
    includes = [f'.include "{STANDINS[name]}"' for name in standins]
    includes.append(conditions.includes())
    includes += [f'.include "{path}"' for path in PARENTS]
    outputs = " ".join(f"v({name})" for name in PHASES + SAMPLES + ["vctl"]) + " i(vsupply)"
    stop = case["cycles"] * PERIOD_S
    held = case["vctl"] * vdd
    hold_s = case.get("hold_s", HOLD_S)
    return "\n".join([
        f"titratedtaps loop {conditions.corner} {case['name']}",
        *includes,
        # rshunt keeps the cross-coupled line halves and dynamic nodes from leaving the
        # operating point singular; 1 Tohm adds under 1 pA a node.
        ".option method=trap klu rshunt=1e12 itl1=1000",
        f"Vsupply vdd 0 {vdd:g}",
        f"Vref source 0 pulse(0 {vdd:g} {2 * EDGE_S:g} {EDGE_S:g} {EDGE_S:g} {half_period - EDGE_S:g} {PERIOD_S:g})",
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


def measure(conditions, case, folder):
    waves = read_wrdata(folder / f"{case['name']}.txt")
    time, vdd, level = waves["time"], conditions.vdd, conditions.vdd / 2

    # JUDGED CYCLES
    # Each judged ph0 edge has its sampler outputs read SAMPLE_DELAY_S later, inside the record.
    ph0_rises = crossings(time, waves["ph0"], level, "rise")
    judged = ph0_rises[ph0_rises + SAMPLE_DELAY_S <= time[-1]][-JUDGED_CYCLES:]
    first, last = judged[0] - PERIOD_S / 2, judged[-1] + PERIOD_S / 2

    edges, errors = phase_error(time, waves["ph0"], waves["ph5"], level, PERIOD_S)
    spacing_edges, spacings = edge_offsets(time, waves["ph0"], waves["ph1"], level)
    patterns = np.column_stack([levels_at(time, waves[name], judged + SAMPLE_DELAY_S, level) for name in SAMPLES])
    judged_columns = [SAMPLES.index(name) for name in JUDGED_SAMPLES]
    lock = judge_lock(errors[(edges > first) & (edges < last)],
                      spacings[(spacing_edges > first) & (spacing_edges < last)],
                      patterns[:, judged_columns], np.interp(judged, time, waves["vctl"]),
                      PERIOD_S, vdd, cycles=JUDGED_CYCLES)

    start = judged[0]
    inside = time >= start
    duties = [duty_cycle(time[inside], waves[name][inside], level) for name in PHASES[1:]]
    released = case["steps"][0][0] if case["steps"] else ENABLE_S
    return {
        "locked": lock.locked,
        "spacing_ok": lock.spacing_ok,
        "pattern_ok": lock.pattern_ok,
        "phase_error_ps": abs(lock.error) * 1e12,
        "spread_ps": lock.spread * 1e12,
        "start_error_ps": errors[edges > released + PERIOD_S][0] * 1e12,
        "control_pct": 100 * waves["vctl"][-1] / vdd,
        "power_mw": average_power(time, waves["i(vsupply)"], vdd, start, judged[-1]) * 1e3,
        "duty_pct": duties,
        "pattern": "".join(str(bit) for bit in patterns[-1]),
    }


def run_case(conditions, case, standins):
    folder = conditions.folder
    started, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(deck(conditions, case, standins), folder, case["name"], timeout_s=3600)
    finished, spent = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    result = measure(conditions, case, folder)
    simulated_ns = case["cycles"] * PERIOD_S * 1e9
    result["seconds_per_ns"] = (finished - started) / simulated_ns
    result["cpu_s"] = (spent.ru_utime - used.ru_utime) + (spent.ru_stime - used.ru_stime)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standin", action="append", default=[], choices=sorted(STANDINS),
                        help="replace one block with its behavioural stand-in")
    arguments = parser.parse_args()

    try:
        conditions = Conditions.from_environment()
        runs = cases(conditions.corner)
    except BenchError as error:
        raise SystemExit(str(error)) from None

    with concurrent.futures.ProcessPoolExecutor(max_workers=len(runs)) as pool:
        futures = [pool.submit(run_case, conditions, case, arguments.standin) for case in runs]

    failed = []
    for case, future in zip(runs, futures):
        start = " stepped to ".join(f"code {code}" for code in [case["start_code"], *(code for _, code in case["steps"])])
        print(f"* run {case['name']}: {start}, icp {case['icp']}, vctl held at {case['vctl']:.2f} vdd, "
              f"{case['cycles']} cycles")
        try:
            result = future.result()
        except (BenchError, WaveformError) as error:
            print(f"* run {case['name']} failed: {error}")
            failed.append(case["name"])
            continue
        print(f"* {result['seconds_per_ns']:.1f} s per simulated ns, {result['cpu_s']:.0f} s of CPU, "
              f"q1 to q5 read {result['pattern']} at the end")
        for name in ["locked", "spacing_ok", "pattern_ok", "phase_error_ps", "spread_ps", "start_error_ps",
                     "control_pct", "power_mw"]:
            print_figure(name, result[name])
        for value in result["duty_pct"]:
            print_figure("duty_pct", value)
    spent = sum(future.result()["cpu_s"] for future in futures if future.exception() is None)
    print(f"* {spent / 60:.1f} core-minutes in the runs that finished")
    if failed:
        raise SystemExit(f"loop: run {', '.join(failed)} at {conditions.corner} gave no figures")


if __name__ == "__main__":
    main()
