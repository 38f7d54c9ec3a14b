import math
import os
import pathlib
import re
import subprocess
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import ripple  # noqa: E402
from titratedtaps.bench import BenchError, Conditions  # noqa: E402
from titratedtaps.waveform import WaveformError  # noqa: E402

VDD = 0.7
PERIOD = ripple.PERIOD_S
EDGE = 10e-12
STEP = 1e-12
SOURCE_DELAY = 37.5e-12
INSERTION = 20e-12
TABLE = tuple(range(15, -1, -1))
CONDITIONS = types.SimpleNamespace(vdd=VDD)


def pulses(time, rises, high):
    corners_time, corners_value = [0.0], [0.0]
    for rise in rises:
        corners_time += [rise - EDGE / 2, rise + EDGE / 2, rise + high - EDGE / 2, rise + high + EDGE / 2]
        corners_value += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners_time, corners_value)


# CASES

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_each_corner_starts_at_the_loop_bench_high_code_inside_the_window(corner):
    run = ripple.case(corner, TABLE)
    assert run["code"] == loop.PRESETS[4.0e9][corner]["high"]["code"]
    assert run["icp"] == 15 - run["code"]
    assert 0.25 < run["vctl"] < 0.75
    assert loop.ENABLE_S < run["enable_s"] < run["hold_s"]
    assert run["ripple_start_s"] >= run["hold_s"] + (ripple.SETTLE_CYCLES + ripple.JUDGED_CYCLES) * PERIOD - STEP
    assert run["stop_s"] - run["ripple_start_s"] == pytest.approx((40 + 1.1) * PERIOD)
    assert run["cycles"] * PERIOD == pytest.approx(run["stop_s"])


def test_five_ripple_periods_at_an_eighth_of_the_reference():
    assert ripple.RIPPLE_CYCLES == 40
    assert ripple.REFERENCE_HZ / ripple.RIPPLE_DIVIDER == pytest.approx(500e6)
    assert ripple.RIPPLE_VOLTS == pytest.approx(20e-3)


@pytest.mark.parametrize("corner", ["sf", "TT", "ss_cold"])
def test_unknown_corner_fails(corner):
    with pytest.raises(BenchError, match="no lock point"):
        ripple.case(corner, TABLE)


def test_code_that_disagrees_with_the_loop_bench_fails(monkeypatch):
    monkeypatch.setitem(ripple.LOCK_POINTS, "tt", {"code": 8, "fraction": 0.69})
    with pytest.raises(BenchError, match="high run"):
        ripple.case("tt", TABLE)


# DECK

def environment(folder):
    (folder / "header.spice").write_text(".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n")
    (folder / "cells.spice").write_text("* cells\n")
    variables = {"HEADER": folder / "header.spice", "NETLIST": folder / "cells.spice", "DIR": folder,
                 "CORNER": "tt", "PROCESS": "tt", "VDD": "0.7", "TEMP": "25"}
    return {f"SIGNOFF_{name}": str(value) for name, value in variables.items()}


def test_deck_puts_the_ripple_on_the_supply_alone(tmp_path):
    conditions = Conditions.from_environment(environment(tmp_path))
    run = ripple.case("tt", TABLE)
    text = ripple.deck(conditions, run)
    start = float(re.search(r"(?m)^Vsupply vdd 0 sin\(0\.7 0\.02 5e\+08 (\S+) 0 0\)$", text)[1])
    assert start == pytest.approx(run["ripple_start_s"], rel=1e-5)
    assert re.search(r"(?m)^Vref source 0 pulse\(0 0\.7 ", text)
    assert len(re.findall(r"(?m)^(\.save|wrdata ripple\.txt) .* v\(source\) v\(vdd\) i\(vsupply\)$", text)) == 2
    assert f"Vhold_level held 0 {0.704 * 0.7:g}" in text
    hold, enable = ripple.HOLD_S, ripple.ENABLE_S
    assert f"Vhold hold 0 pwl(0 1 {hold:g} 1 {hold + loop.EDGE_S:g} 0)" in text.splitlines()
    assert f"Vpfd_en pfd_en_drive 0 pwl(0 0 {enable:g} 0 {enable + loop.LOGIC_EDGE_S:g} 0.7)" in text.splitlines()
    assert text.startswith("titratedtaps ripple tt\n")


def test_deck_without_the_loop_supply_line_fails(tmp_path, monkeypatch):
    conditions = Conditions.from_environment(environment(tmp_path))
    monkeypatch.setattr(loop, "deck", lambda *arguments: "title\nVsupply vdd 0 0.70\n.save v(ph5) i(vsupply)\n")
    with pytest.raises(BenchError, match="supply lines"):
        ripple.deck(conditions, ripple.case("tt", TABLE))


# EDGE OFFSETS

def edges_record(offsets, cycles=24, duty=0.3):
    """A source at SOURCE_DELAY + n T and a last tap at its edges plus the offsets, which differ from the falls."""
    time = np.arange(0, cycles * PERIOD, STEP)
    source_rises = SOURCE_DELAY + PERIOD * np.arange(cycles - 1)
    last_rises = source_rises + INSERTION + np.resize(np.asarray(offsets, dtype=float), len(source_rises))
    return time, pulses(time, source_rises, PERIOD / 2), pulses(time, last_rises[1:], duty * PERIOD), last_rises


def test_tie_reads_a_sine_peak_to_peak_as_twice_its_amplitude():
    amplitude = 3e-12
    time, source, last, rises = edges_record(amplitude * np.sin(2 * np.pi * np.arange(8) / 8))
    edges, offsets = ripple.tie(time, source, last, VDD / 2, PERIOD, 2 * PERIOD, 16)
    np.testing.assert_allclose(edges, rises[2:18], atol=1e-15)
    assert ripple.peak_to_peak(offsets) == pytest.approx(2 * amplitude, abs=1e-15)
    assert np.mean(offsets) == pytest.approx(INSERTION, abs=1e-15)


def test_tie_gives_a_late_edge_a_positive_offset():
    late, early = np.zeros(24), np.zeros(24)
    late[10], early[13] = 4e-12, -1e-12
    time, source, last, _ = edges_record(late + early)
    _, offsets = ripple.tie(time, source, last, VDD / 2, PERIOD, PERIOD, 20)
    assert offsets.max() == pytest.approx(INSERTION + 4e-12, abs=1e-15)
    assert offsets.min() == pytest.approx(INSERTION - 1e-12, abs=1e-15)
    assert np.argmax(offsets) == 10 - 1 and np.argmin(offsets) == 13 - 1


def test_tie_takes_the_edges_before_the_start():
    offsets = np.zeros(24)
    offsets[12:] = 5e-12
    time, source, last, rises = edges_record(offsets)
    start = rises[12] - PERIOD / 2
    edges, before = ripple.tie(time, source, last, VDD / 2, PERIOD, start, 8, before=True)
    np.testing.assert_allclose(edges, rises[4:12], atol=1e-15)
    assert ripple.peak_to_peak(before) == pytest.approx(0, abs=1e-15)
    _, after = ripple.tie(time, source, last, VDD / 2, PERIOD, start, 8)
    assert after == pytest.approx(np.full(8, INSERTION + 5e-12), abs=1e-15)


def test_tie_refuses_a_missing_edge():
    time, source, _, rises = edges_record(np.zeros(24))
    last = pulses(time, np.delete(rises[1:], 9), 0.3 * PERIOD)
    with pytest.raises(WaveformError, match="not a period"):
        ripple.tie(time, source, last, VDD / 2, PERIOD, PERIOD, 16)


def test_tie_refuses_an_extra_edge():
    time, source, _, rises = edges_record(np.zeros(24))
    last = pulses(time, np.sort(np.append(rises[1:], rises[9] + 0.5 * PERIOD)), 0.3 * PERIOD)
    with pytest.raises(WaveformError, match="125.0 ps apart"):
        ripple.tie(time, source, last, VDD / 2, PERIOD, PERIOD, 16)


def test_tie_refuses_a_record_that_stops_early():
    time, source, last, _ = edges_record(np.zeros(24))
    with pytest.raises(WaveformError, match="fewer than 40"):
        ripple.tie(time, source, last, VDD / 2, PERIOD, PERIOD, 40)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan]])
def test_peak_to_peak_refuses_too_few_or_unfinite_values(values):
    with pytest.raises(WaveformError):
        ripple.peak_to_peak(values)


# MEASUREMENT

def write_run(folder, ph5_amplitude=3e-12, ph0_amplitude=1e-12, supply_volts=20e-3, wobble=0.0, dropped=None,
              lost_pattern=False, stop_early=0.0):
    """A run settled before the ripple, then ph0 and ph5 moved by sines over the reference cycles,
    so the last tap's peak to peak is twice ph5_amplitude against the source and twice the
    difference against ph0."""
    run = ripple.case("tt", TABLE)
    start, stop = run["ripple_start_s"], run["stop_s"] - stop_early
    time = np.arange(0, stop + STEP / 2, STEP)
    cycles = int(stop / PERIOD) + 1
    source_rises = SOURCE_DELAY + PERIOD * np.arange(cycles)
    first = int(np.argmax(source_rises > start))
    moved = np.where(np.arange(cycles) >= first, np.sin(2 * np.pi * (np.arange(cycles) - first) / 8), 0.0)

    ph0 = source_rises + INSERTION + ph0_amplitude * moved
    released = np.clip((ph0 - max(run["hold_s"], run["enable_s"])) / PERIOD, 0, None)
    errors = 0.3e-12 + (-5e-12 - 0.3e-12) * 0.25 ** released
    errors += np.where(np.arange(cycles) < first, wobble * (-1) ** np.arange(cycles), 0.0)
    ph5 = source_rises + INSERTION + errors + ph5_amplitude * moved
    rises = [ph0] + [ph0 + k * PERIOD / 5 for k in range(1, 5)] + [ph5[1:]]
    if dropped is not None:
        rises[5] = np.delete(rises[5], first + dropped - 1)

    columns = {"time": time}
    for index, edges in enumerate(rises):
        columns[f"v(ph{index})"] = pulses(time, edges[edges + EDGE < stop], PERIOD / 2)
    for bit, level in zip(ripple.SAMPLES, (0, 0, 1, 1, 1)):
        columns[f"v({bit})"] = np.full_like(time, level * VDD)
    if lost_pattern:
        columns["v(q4)"] = np.where(time > start + 10 * PERIOD, 0.0, VDD)
    columns["v(vctl)"] = np.full_like(time, 0.69 * VDD)
    columns["v(source)"] = pulses(time, source_rises, PERIOD / 2)
    columns["v(vdd)"] = VDD + supply_volts * np.where(time > start, np.sin(2 * np.pi * 500e6 * (time - start)), 0.0)
    columns["i(vsupply)"] = np.full_like(time, -0.7e-3)
    names = list(columns)
    np.savetxt(folder / "ripple.txt", np.column_stack([columns[name] for name in names]), fmt="%.12e",
               header=" ".join(names), comments="")
    return run


def test_measure_gives_the_last_tap_against_the_source_and_against_ph0(tmp_path):
    result = ripple.measure(CONDITIONS, write_run(tmp_path), tmp_path)
    assert result["pp_jitter_ps"] == pytest.approx(6.0, abs=1e-3)
    assert result["pp_error_ps"] == pytest.approx(4.0, abs=1e-3)
    assert result["clean_pp_jitter_ps"] < 0.1
    assert result["clean_spread_ps"] < 0.1
    assert result["phase_error_ps"] == pytest.approx(0.3, abs=0.02)
    assert result["insertion_ps"] == pytest.approx(20.3, abs=0.02)
    assert result["ripple_mv"] == pytest.approx(20.0, abs=0.01)
    assert result["control_pct"] == pytest.approx(69.0)
    np.testing.assert_allclose(result["tap_pp_ps"], [2, 2, 2, 2, 2, 6], atol=1e-3)
    release = max(ripple.HOLD_S, ripple.ENABLE_S) / PERIOD
    assert release + 1 < result["settled_cycle"] < release + 3
    assert result["last_period_pp_ps"] == pytest.approx(6.0, abs=1e-3)


def test_measure_follows_the_larger_sine_in_both_orders(tmp_path):
    result = ripple.measure(CONDITIONS, write_run(tmp_path, ph5_amplitude=1e-12, ph0_amplitude=3e-12), tmp_path)
    assert result["pp_jitter_ps"] == pytest.approx(2.0, abs=1e-3)
    assert result["pp_error_ps"] == pytest.approx(4.0, abs=1e-3)
    np.testing.assert_allclose(result["tap_pp_ps"], [6, 6, 6, 6, 6, 2], atol=1e-3)


def test_measure_refuses_a_run_that_stops_early(tmp_path):
    with pytest.raises(WaveformError, match="before the planned"):
        ripple.measure(CONDITIONS, write_run(tmp_path, stop_early=3 * PERIOD), tmp_path)


def test_measure_refuses_a_missing_edge_under_the_ripple(tmp_path):
    run = write_run(tmp_path, dropped=10)
    with pytest.raises(WaveformError, match="fewer than the 40|not a period"):
        ripple.measure(CONDITIONS, run, tmp_path)


@pytest.mark.parametrize("volts", [0.0, 10e-3, 40e-3])
def test_measure_refuses_a_supply_without_the_planned_ripple(tmp_path, volts):
    with pytest.raises(WaveformError, match="supply swings"):
        ripple.measure(CONDITIONS, write_run(tmp_path, supply_volts=volts), tmp_path)


def test_measure_refuses_a_loop_that_has_not_settled(tmp_path):
    with pytest.raises(WaveformError, match="not settled"):
        ripple.measure(CONDITIONS, write_run(tmp_path, wobble=0.8e-12), tmp_path)


def test_measure_refuses_a_lost_count_under_the_ripple(tmp_path):
    with pytest.raises(WaveformError, match="lost its count"):
        ripple.measure(CONDITIONS, write_run(tmp_path, lost_pattern=True), tmp_path)


def test_measure_refuses_a_garbled_record(tmp_path):
    run = write_run(tmp_path)
    path = tmp_path / "ripple.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="not a number"):
        ripple.measure(CONDITIONS, run, tmp_path)


def test_bench_refuses_to_run_outside_sign_off(tmp_path):
    variables = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "ripple.py")], cwd=tmp_path, env=variables,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr
    assert "=" not in done.stdout


def test_a_failed_start_moves_the_preset_to_the_next_nudge(monkeypatch):
    seen = []

    def start_state(conditions, run, folder, name):
        seen.append(run["vctl"])
        if len(seen) < 3:
            raise BenchError("timestep too small")
        return {"vctl": run["vctl"]}

    monkeypatch.setattr(ripple.loop, "start_state", start_state)
    conditions = types.SimpleNamespace(folder=pathlib.Path("."))
    state, run = ripple.settled_state(conditions, {"name": "ripple", "vctl": 0.659})
    assert seen == pytest.approx([0.659, 0.6595, 0.6585])
    assert run["vctl"] == pytest.approx(0.6585) and state == {"vctl": run["vctl"]}


def test_no_start_at_any_nudge_fails_with_every_reason(monkeypatch):
    def start_state(conditions, run, folder, name):
        raise BenchError(f"singular at {run['vctl']:.4f}")

    monkeypatch.setattr(ripple.loop, "start_state", start_state)
    with pytest.raises(BenchError, match="singular at 0.6590.*singular at 0.6580"):
        ripple.settled_state(types.SimpleNamespace(folder=pathlib.Path(".")), {"name": "ripple", "vctl": 0.659})
