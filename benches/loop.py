#!/usr/bin/env python3
"""Closed transistor loop at one corner: preset code and vctl, settle, judge lock."""

import argparse
import concurrent.futures
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from titratedtaps.bench import Conditions, print_figure, run_ngspice  # noqa: E402
from titratedtaps.waveform import (  # noqa: E402
    average_power, duty_cycle, judge_lock, period, phase_error, read_wrdata)

REFERENCE_HZ = 4.0e9
EDGE_S = 15e-12
SOURCE_OHMS = 50.0
PAD_FARADS = 2e-15
LOGIC_LOAD_FARADS = 0.5e-15
STEP_S = 1e-12
CYCLES = 90
JUDGED_CYCLES = 20
HOLD_S = 1.0e-9
START_S = 1.1e-9
PHASES = ["ph0", "ph1", "ph2", "ph3", "ph4", "ph5"]

# Preset code and pump setting for a lock point near 30% and near 70% of the
# supply, with vctl started about 25 ps of line delay away from it. Taken from
# open-loop line runs at 4 GHz; lock itself is judged from the waveform. The
# upper band has the smaller delay gain, so it gets more pump current.
CASES = {
    "tt": [
        {"name": "low", "code": 1, "icp": 6, "vctl": 0.60},
        {"name": "high", "code": 3, "icp": 12, "vctl": 0.32},
    ],
}
CASES["ss"] = CASES["tt"]
CASES["ff"] = CASES["tt"]

PARENTS = [ROOT / "circuits" / "delay_line.sp", ROOT / "circuits" / "dll_analog.sp"]
STANDINS = {path.stem: path for path in sorted((ROOT / "model" / "standins").glob("*.sp"))}


def bits(value, width=4):
    return [(value >> bit) & 1 for bit in range(width)]


def deck(conditions, case, standins):
    vdd = conditions.vdd
    half_period = 0.5 / REFERENCE_HZ
    levels = {f"c{bit}": level for bit, level in enumerate(bits(case["code"]))}
    levels |= {f"icp{bit}": level for bit, level in enumerate(bits(case["icp"]))}
    levels |= {"preset": 0, "pfd_en": 1}
    statics = [f"V{name} {name} 0 {level * vdd:g}" for name, level in levels.items()]
    # Stand-ins come first, because ngspice keeps the first definition of a subcircuit.
    includes = [f'.include "{STANDINS[name]}"' for name in standins]
    includes.append(conditions.includes())
    includes += [f'.include "{path}"' for path in PARENTS]
    outputs = " ".join(f"v({name})" for name in PHASES + ["vctl"]) + " i(vsupply)"
    stop = CYCLES / REFERENCE_HZ
    return "\n".join([
        f"titratedtaps loop {conditions.corner} {case['name']}",
        *includes,
        # rshunt keeps the cross-coupled line halves and dynamic nodes from leaving the
        # operating point singular; 1 Tohm adds under 1 pA a node.
        ".option method=trap klu rshunt=1e12 itl1=1000",
        f"Vsupply vdd 0 {vdd:g}",
        f"Vref source 0 pulse(0 {vdd:g} {2 * EDGE_S:g} {EDGE_S:g} {EDGE_S:g} {half_period - EDGE_S:g} {2 * half_period:g})",
        f"Rref source ref {SOURCE_OHMS:g}",
        f"Cpad ref 0 {PAD_FARADS:g}",
        *statics,
        "Xdll ref c0 c1 c2 c3 icp0 icp1 icp2 icp3 preset pfd_en ph0 ph1 ph2 ph3 ph4 ph5 vctl clk_logic lo hi q1 q2 q3 q4 vdd 0 dll_analog",
        *(f"Cl{name} {name} 0 {LOGIC_LOAD_FARADS:g}" for name in ["clk_logic", "lo", "hi", "q1", "q2", "q3", "q4"]),
        # The blocks power up from uic and kick vctl while they do, so the bench holds vctl at
        # its preset through a low-resistance switch until HOLD_S and then lets go.
        f"Vhold_level held 0 {case['vctl'] * vdd:g}",
        f"Vhold hold 0 pwl(0 1 {HOLD_S:g} 1 {HOLD_S + EDGE_S:g} 0)",
        f"Shold vctl held hold 0 bench_hold",
        ".model bench_hold sw(vt=0.5 vh=0 ron=10 roff=1e15)",
        f".ic v(vctl)={case['vctl'] * vdd:g}",
        f".tran {STEP_S:g} {stop:g} 0 {STEP_S:g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {case['name']}.txt {outputs}",
        ".endc",
        ".end",
        "",
    ])


def measure(conditions, case, folder):
    waves = read_wrdata(folder / f"{case['name']}.txt")
    time, vdd, level = waves["time"], conditions.vdd, conditions.vdd / 2
    reference_period = period(time, waves["ph0"], level)
    edges, errors = phase_error(time, waves["ph0"], waves["ph5"], level, reference_period)
    locked, worst = judge_lock(edges, errors, waves["vctl"][-1], vdd, cycles=JUDGED_CYCLES)
    start = time[-1] - JUDGED_CYCLES * reference_period
    duties = [duty_cycle(time[time >= start], waves[name][time >= start], level) for name in PHASES[1:]]
    return {
        "locked": locked,
        "phase_error_ps": abs(errors[-1]) * 1e12,
        "settled_error_ps": worst * 1e12,
        "start_error_ps": errors[edges > START_S][0] * 1e12,
        "duty_pct": duties,
        "control_pct": 100 * waves["vctl"][-1] / vdd,
        "power_mw": average_power(time, waves["i(vsupply)"], vdd, start, time[-1]) * 1e3,
    }


def run_case(conditions, case, standins):
    folder = conditions.folder
    started = time.monotonic()
    run_ngspice(deck(conditions, case, standins), folder, case["name"], timeout_s=3600)
    result = measure(conditions, case, folder)
    result["seconds_per_ns"] = (time.monotonic() - started) / (CYCLES / REFERENCE_HZ * 1e9)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standin", action="append", default=[], choices=sorted(STANDINS),
                        help="replace one block with its behavioural stand-in")
    arguments = parser.parse_args()

    conditions = Conditions.from_environment()
    cases = CASES.get(conditions.corner)
    if cases is None:
        raise SystemExit(f"loop: no preset for corner {conditions.corner}")

    with concurrent.futures.ProcessPoolExecutor(max_workers=len(cases)) as pool:
        results = list(pool.map(run_case, [conditions] * len(cases), cases, [arguments.standin] * len(cases)))

    for case, result in zip(cases, results):
        print(f"* case {case['name']}: code {case['code']}, icp {case['icp']}, start at {case['vctl']:.2f} vdd, "
              f"{result['seconds_per_ns']:.1f} s per simulated ns")
        for name in ["locked", "phase_error_ps", "settled_error_ps", "start_error_ps", "control_pct", "power_mw"]:
            print_figure(name, result[name])
        for value in result["duty_pct"]:
            print_figure("duty_pct", value)


if __name__ == "__main__":
    main()
