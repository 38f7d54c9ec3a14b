import copy
import dataclasses
import json
import math
import struct
from pathlib import Path

import numpy as np
import pytest

from titratedtaps import model_deck, model_run
from titratedtaps.bench import BenchError
from titratedtaps.model_run import Bus, Fixed, Reference, Result

CASES = Path(__file__).resolve().parent / "cases"


def tt_fit():
    return json.loads((CASES / "model_fit_tt.json").read_text())


# PUMP TABLE

def test_pump_table_from_a_concatenation_puts_band_zero_last():
    assert model_run.pump_table(CASES / "pump_table_concatenation.sv") == tuple(range(15, -1, -1))


def test_pump_table_from_one_word_puts_band_zero_low():
    assert model_run.pump_table(CASES / "pump_table_word.sv") == tuple(range(15, -1, -1))


def test_pump_table_of_the_logic_parses():
    table = model_run.pump_table()
    assert len(table) == 16 and all(0 <= entry <= 15 for entry in table)


@pytest.mark.parametrize("case", ["pump_table_short.sv", "pump_table_garbled.sv", "pump_table_wide.sv",
                                  "no_such_package.sv", "wire_cell.sp"])
def test_pump_table_refuses_bad_input(case):
    with pytest.raises(BenchError):
        model_run.pump_table(CASES / case)


# EDGES AND CYCLES

def line_taps(count, period, stage, lost=()):
    """Rising edges of ph0 to ph5 for a line of equal stages, with some edges lost at ph3."""
    ph0 = np.arange(count) * period + 60e-12
    taps = [ph0 + tap * stage for tap in range(6)]
    for tap in (3, 4, 5):
        taps[tap] = np.delete(taps[tap], list(lost))
    return taps


def test_edges_trace_through_the_taps():
    ph0, ph5 = model_run.traced_edges(line_taps(10, 300e-12, 59e-12), 300e-12)
    assert len(ph0) == 10
    assert np.allclose(ph5 - ph0, 295e-12)


def test_a_lost_edge_moves_no_pairing():
    taps = line_taps(10, 300e-12, 61e-12, lost=(0, 4))
    ph0, ph5 = model_run.traced_edges(taps, 300e-12)
    assert len(ph0) == 8
    assert np.allclose(ph5 - ph0, 305e-12)
    assert 60e-12 not in ph0 and 1260e-12 not in np.round(ph0, 15)


def test_a_line_longer_than_a_period_pairs_with_its_own_edge():
    ph0, ph5 = model_run.traced_edges(line_taps(12, 250e-12, 70e-12), 250e-12)
    assert np.allclose(ph5 - ph0, 350e-12)


def test_untraceable_taps_fail():
    taps = line_taps(10, 300e-12, 60e-12)
    taps[2] = taps[2][:3]
    with pytest.raises(BenchError):
        model_run.traced_edges(taps, 300e-12)
    with pytest.raises(BenchError):
        model_run.traced_edges(line_taps(10, 300e-12, 60e-12)[:5], 300e-12)
    garbled = line_taps(10, 300e-12, 60e-12)
    garbled[4] = garbled[4][::-1]
    with pytest.raises(BenchError):
        model_run.traced_edges(garbled, 300e-12)


def edge_result(errors, period=300e-12, enable=1.0e-9):
    ph0 = np.arange(len(errors)) * period + 60e-12
    taps = tuple(ph0 + tap * (period + np.asarray(errors)) / 5 for tap in range(6))
    return Result(ph0_rise_s=taps[0], ph5_rise_s=taps[5], time_s=np.array([0.0, taps[5][-1]]), vctl=np.zeros(2),
                  code=((0.0, 3),), icp=((0.0, 9),), preset=((0.0, 0),), pfd_en=((0.0, 0), (enable, 1)),
                  locked=((0.0, 0), (2e-9, 1)), reads=(), cpu_s=1.0, simulated_s=taps[5][-1] + 1e-12,
                  period_s=period, tap_rise_s=taps)


def test_phase_errors_start_at_the_first_ph5_edge_after_pfd_en():
    errors = np.linspace(-5e-12, 1e-12, 12)
    result = edge_result(errors)
    # ph5 edge n lies at 360 ps + 300 ps n + e, so edge 3 is the first after 1 ns
    assert result.phase_errors() == pytest.approx(errors[3:], abs=1e-18)
    assert result.lock_time_s() == 2e-9


def test_detector_errors_follow_the_shifted_edges():
    errors = np.linspace(-2e-12, 1e-12, 12)
    result = edge_result(errors)
    shift = np.where(np.arange(12) >= 6, 0.7e-12, 0.0)
    result.fb_rise_s = result.tap_rise_s[5] + shift
    assert result.detector_errors(1.0e-9) == pytest.approx(errors[3:] + shift[3:], abs=1e-18)
    ph0, fb = result.detector_pairs(1.0e-9)
    assert np.allclose(ph0, result.tap_rise_s[0][3:]) and np.allclose(fb, result.fb_rise_s[3:])
    result.fb_rise_s = result.tap_rise_s[5] + 100e-12
    with pytest.raises(BenchError):
        result.detector_errors(1.0e-9)
    result.fb_rise_s = np.empty(0)
    with pytest.raises(BenchError):
        result.detector_errors(1.0e-9)


def test_edge_slope_is_taken_across_each_edge():
    time_s = np.linspace(0, 400e-12, 40001)
    wave = np.clip((time_s - 20e-12) * 2.5e9, 0, 0.7)
    edge = 20e-12 + 0.35 / 2.5e9
    assert model_run.edge_slope(time_s, wave, [edge]) == pytest.approx(2.5e9, rel=1e-6)
    assert model_run.edge_slope(time_s, wave, [edge, 0.1e-12]) == pytest.approx(2.5e9, rel=1e-6)
    assert math.isnan(model_run.edge_slope(time_s, wave, [0.1e-12]))


def test_fb_source_steps_the_detector_input():
    assert model_run.fb_source(None) == "Vfb ph5 fb 0"
    text = model_run.fb_source(((1e-9, 0.0), (1.001e-9, 2e-3)))
    assert text.startswith("Vfb ph5 fb pwl(") and "0 0 1e-09 0 1.001e-09 0.002" in text
    for bad in (((1e-9, 0.0), (1e-9, 1e-3)), ((1e-9, math.nan),), "level"):
        with pytest.raises(BenchError):
            model_run.fb_source(bad)


def test_lock_cycles_count_reference_edges_after_the_release():
    reference = Reference(2e9)
    # edges cross mid swing at 257.5 ps + 500 ps n
    assert model_run.reference_cycles(reference, 2e-9, 2e-9 + 100 * 500e-12) == 100
    assert model_run.reference_cycles(reference, 2e-9, 2.2575e-9) == 1
    assert model_run.reference_cycles(reference, 2e-9, 2.2574e-9) == 0


def test_a_stop_leaves_whole_pulses_out():
    reference = Reference(1e9, stops=((10.2e-9, 20e-9),))
    starts = model_run.reference_starts(reference, 30e-9)
    assert not np.any((starts > 9.6e-9) & (starts < 20e-9))
    kept = set(np.round(starts * 1e10).astype(int))
    assert 95 in kept and 105 not in kept and 195 not in kept and 205 in kept
    assert model_run.reference_cycles(reference, 0.0, 30e-9) == 20


def test_search_references_span_the_range_in_even_steps():
    references = model_run.search_references()
    assert len(references) == 11
    assert references[0] == 2.0e9 and references[-1] == pytest.approx(4.0e9)
    assert references[6] == pytest.approx(3.2e9)
    assert len(model_run.search_references(step_hz=0.1e9)) == 21
    with pytest.raises(BenchError):
        model_run.search_references(step_hz=0.3e9)


# BANDS

def test_bands_pair_with_the_ends_of_what_they_serve():
    fit = tt_fit()
    values = model_deck.checked(fit)
    low, high = 0.25 * values["vdd"], 0.75 * values["vdd"]
    inner_low, inner_high = (share * values["vdd"] for share in model_run.MEASURED_WINDOW)
    runs = model_run.band_runs(fit, tuple(range(16)))
    codes = sorted({run.code for run in runs})
    assert all(sorted(run.edge for run in runs if run.code == code) == ["high", "low"] for code in codes)
    for run in runs:
        assert run.icp == run.code
        assert 2e9 - 1 <= run.frequency_hz <= 4e9 + 1
        assert inner_low - 1e-9 <= run.vctl <= inner_high + 1e-9
        assert model_deck.delay_d5(fit, run.code, run.vctl) == pytest.approx(1 / run.frequency_hz, rel=1e-6)
        if run.window_edge:
            assert run.vctl == pytest.approx(inner_low if run.edge == "low" else inner_high)
        else:
            assert run.frequency_hz == pytest.approx(2e9 if run.edge == "low" else 4e9)
    for code in range(16):
        serves = (model_deck.delay_d5(fit, code, high) <= 500e-12 and model_deck.delay_d5(fit, code, low) >= 250e-12)
        assert serves == (code in codes)


def test_a_table_of_the_wrong_length_fails():
    with pytest.raises(BenchError):
        model_run.band_runs(tt_fit(), (8,) * 15)


def test_a_band_serving_only_near_the_window_edge_runs_once():
    fit = tt_fit()
    vdd = model_deck.checked(fit)["vdd"]
    code = max(run.code for run in model_run.band_runs(fit, tuple(range(16))))
    share = model_run.lock_point(fit, code, 500e-12) / vdd
    # the slowest band meets 2.0 GHz just above a measured window that ends a point lower
    runs = [run for run in model_run.band_runs(fit, tuple(range(16)), measured=(0.27, share - 0.01))
            if run.code == code]
    assert len(runs) == 1
    assert runs[0].edge == "high" and runs[0].frequency_hz == 2e9 and not runs[0].window_edge
    assert runs[0].vctl == pytest.approx(share * vdd, abs=1e-6)
    with pytest.raises(BenchError):
        model_run.band_runs(fit, tuple(range(16)), measured=(0.20, 0.72))


def test_settling_is_checked():
    cycles = np.arange(40)
    ripple = 0.03e-12 * np.where(cycles % 2, 1, -1)
    model_run.check_settled(-0.5e-12 * 0.6 ** cycles + ripple, "settled")
    model_run.check_settled(0.5e-12 * 0.6 ** cycles - ripple, "settled")
    with pytest.raises(BenchError):
        model_run.check_settled(-5e-12 * 0.9 ** cycles[:30] + ripple[:30], "slow")
    with pytest.raises(BenchError):
        model_run.check_settled(0.5e-12 * 0.7 ** cycles[:12], "short")
    with pytest.raises(BenchError):
        model_run.check_settled(-0.5e-12 * 0.7 ** cycles[:12], "short")
    with pytest.raises(BenchError):
        model_run.check_settled(np.full(9, 1e-13), "short")


# DETECTOR STEP

def test_step_times_fall_between_ph5_edges():
    reference = Reference(4e9)
    period, offset = 250e-12, 55e-12
    (on, off), stop = model_run.step_times(reference, offset, 60)
    record = 62
    edges = model_run.reference_starts(reference, stop + period) + reference.edge_s / 2 + offset
    for change in (on, off):
        following = edges[edges > change][0]
        assert following - change == pytest.approx(period / 4)
    assert off - on == pytest.approx(record * period)
    assert stop - off == pytest.approx(record * period)
    assert on > (model_run.PRESTEP_CYCLES + record) * period
    for bad in ((-1e-12, 60), (300e-12, 60), (55e-12, 0), (55e-12, 2.5), (55e-12, True)):
        with pytest.raises(BenchError):
            model_run.step_times(reference, *bad)


def test_records_split_at_both_changes():
    period = 500e-12
    edges = np.arange(60) * period + 100e-12
    errors = np.arange(60) * 1e-15
    release, late, early = model_run.split_records(edges, errors, (20 * period - 125e-12, 40 * period - 125e-12))
    assert len(release) == len(late) == len(early) == 20
    assert late[0] == errors[20] and early[0] == errors[40]
    with pytest.raises(BenchError):
        model_run.split_records(edges, errors, (5 * period, 40 * period))
    with pytest.raises(BenchError):
        model_run.split_records(edges, errors, (40 * period, 20 * period))
    with pytest.raises(BenchError):
        model_run.split_records(edges, errors[:-1], (20 * period, 40 * period))


def test_fb_level_is_sized_from_the_slope():
    assert model_run.fb_level(2.6e9) == pytest.approx(2.6e9 * model_run.STEP_DELAY_S)
    assert model_run.fb_level(2.6e9, 1e-12) == pytest.approx(2.6e-3)
    for slope in (0.0, -1e9, math.nan, math.inf):
        with pytest.raises(BenchError):
            model_run.fb_level(slope)


def test_level_steps_ramp_and_hold():
    points = model_run.level_steps((10e-9, 20e-9), 2e-3, held=(5e-9, 12e-9, 12e-9, 11e-9, 25e-9))
    assert points == ((10e-9, 0.0), (10e-9 + model_run.LEVEL_RAMP_S, 2e-3), (11e-9, 2e-3), (12e-9, 2e-3),
                      (20e-9, 2e-3), (20e-9 + model_run.LEVEL_RAMP_S, 0.0))
    model_run.fb_source(points)
    with pytest.raises(BenchError):
        model_run.level_steps((10e-9, 10e-9 + 0.5e-12), 2e-3)


def test_detector_points_cover_the_window():
    points = model_run.detector_points([1e-9, 2e-9], window=(-1e-12, 2e-12), spacing=0.5e-12)
    assert len(points) == 14
    assert points[0] == pytest.approx(1e-9 - 1e-12) and points[-1] == pytest.approx(2e-9 + 2e-12)
    centres = np.array([1e-9, 1.5e-9, 2e-9])
    model_run.check_detector_window(centres + 0.7e-12, centres)
    with pytest.raises(BenchError):
        model_run.check_detector_window(centres + np.array([0, 0, 2.5e-12]), centres)
    with pytest.raises(BenchError):
        model_run.check_detector_window(centres - 1.6e-12, centres)


def test_changes_must_clear_ph5_edges():
    period = 500e-12
    rises = np.arange(10) * period + 100e-12
    falls = rises + period / 2
    changes = (3 * period + 100e-12 - period / 4, 6 * period + 100e-12 - period / 4)
    model_run.check_clear(changes, rises, falls, period)
    with pytest.raises(BenchError):
        model_run.check_clear((changes[0], 6 * period + 100e-12 - 50e-12), rises, falls, period)
    with pytest.raises(BenchError):
        model_run.check_clear((changes[0], 6 * period + 100e-12 + period / 4), rises, falls, period)
    with pytest.raises(BenchError):
        model_run.check_clear((changes[0], 20 * period), rises, falls, period)


def test_ph0_offset_scales_the_dummy_to_lock():
    reference = Reference(2e9)
    period, dummy, stage = 500e-12, 110e-12, 99e-12
    middles = model_run.reference_starts(reference, 5e-9) + reference.edge_s / 2
    ph0 = middles[:8] + dummy
    taps = tuple(ph0 + tap * stage for tap in range(6))
    result = Result(ph0_rise_s=taps[0], ph5_rise_s=taps[5], time_s=np.array([0.0, 5e-9]), vctl=np.zeros(2),
                    code=((0.0, 7),), icp=((0.0, 10),), preset=((0.0, 0),), pfd_en=((0.0, 0),), locked=((0.0, 0),),
                    reads=(), cpu_s=1.0, simulated_s=5e-9, period_s=period, tap_rise_s=taps)
    assert model_run.ph0_offset(result, reference) == pytest.approx(dummy * period / (5 * stage))
    short = dataclasses.replace(result, tap_rise_s=tuple(edges[:2] for edges in taps))
    with pytest.raises(BenchError):
        model_run.ph0_offset(short, reference)


# STIMULUS

def test_a_write_spans_exactly_one_rising_edge():
    control = Bus(period_s=10e-9, writes=((20e-9, 12, 0x0140),), reads=((20e-9, 12),))
    rises, falls = model_run.bus_clock(control, Reference(3e9), 100e-9)
    events, reads = model_run.bus_transactions(control, falls)
    strobe = sorted(moment for moment, column, _ in events if column == "write")
    assert len(strobe) == 2
    assert np.sum((rises > strobe[0]) & (rises < strobe[1])) == 1
    # the read waits for the next free slot and captures one bus cycle later
    (capture, address), = reads
    assert address == 12 and capture == pytest.approx(strobe[1] + 10e-9)
    data = {column: level for moment, column, level in events if moment == strobe[0] and column.startswith("wdata")}
    assert sum(level << int(column[5:]) for column, level in data.items()) == 0x0140


def test_a_coherent_bus_follows_the_reference():
    reference = Reference(3.2e9)
    rises, falls = model_run.bus_clock(Bus(coherent_divider=32), reference, 200e-9)
    assert np.allclose(np.diff(rises), 32 / 3.2e9)
    assert np.allclose(falls - rises[:len(falls)], 16 / 3.2e9)


def test_stimulus_refuses_an_early_event_and_a_bad_level():
    with pytest.raises(BenchError):
        model_run.stimulus_file(("a",), {"a": 0}, [(0.1e-9, "a", 1)])
    with pytest.raises(BenchError):
        model_run.stimulus_file(("a",), {"a": 0}, [(1e-9, "a", 2)])
    text = model_run.stimulus_file(("a", "b"), {"a": 0, "b": 1}, [(1e-9, "a", 1), (1e-9, "b", 0)])
    assert text.splitlines()[1:] == ["0 0s 1s", "1e-09 1s 0s"]


def test_bus_refuses_an_early_release_and_a_wide_write():
    with pytest.raises(BenchError):
        model_run.bus_stimulus(Bus(reset_release_s=0.1e-9), Reference(3e9), 50e-9)
    with pytest.raises(BenchError):
        model_run.bus_stimulus(Bus(writes=((10e-9, 4, 1 << 16),)), Reference(3e9), 50e-9)


# RECORDS

def test_vcd_steps_and_unknown_bits():
    changes = model_run.read_vcd(CASES / "vcd_steps.vcd")
    code = model_run.word_steps(changes, ("c1", "c0"))
    assert code == ((0.0, None), (1e-9, 0), (2e-9, 1), (3.5e-9, 2))
    locked = model_run.word_steps(changes, ("locked",))
    assert model_run.first_rise(locked) == 3.5e-9
    assert model_run.value_at(code, 2.5e-9) == 1


def test_garbled_or_missing_vcd_fails(tmp_path):
    with pytest.raises(BenchError):
        model_run.read_vcd(CASES / "vcd_garbled.vcd")
    with pytest.raises(BenchError):
        model_run.read_vcd(tmp_path / "none.vcd")
    with pytest.raises(BenchError):
        model_run.word_steps(model_run.read_vcd(CASES / "vcd_steps.vcd"), ("c2",))


def write_raw(path, rows, names=("time", "v(a)"), points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    return path


def test_raw_vectors_are_read(tmp_path):
    raw = write_raw(tmp_path / "good.raw", [(0.0, 0.1), (1e-12, 0.2), (3e-12, 0.4)])
    vectors = model_run.read_raw(raw, ("v(a)",))
    assert vectors["time"].tolist() == [0.0, 1e-12, 3e-12]
    assert vectors["v(a)"].tolist() == [0.1, 0.2, 0.4]


def test_short_or_garbled_raw_fails(tmp_path):
    with pytest.raises(BenchError):
        model_run.read_raw(write_raw(tmp_path / "short.raw", [(0.0, 0.1), (1e-12, 0.2)], points=3), ("v(a)",))
    with pytest.raises(BenchError):
        model_run.read_raw(write_raw(tmp_path / "back.raw", [(0.0, 0.1), (2e-12, 0.2), (1e-12, 0.2)]), ("v(a)",))
    with pytest.raises(BenchError):
        model_run.read_raw(write_raw(tmp_path / "other.raw", [(0.0, 0.1), (1e-12, 0.2)]), ("v(b)",))
    with pytest.raises(BenchError):
        model_run.read_raw(tmp_path / "none.raw", ("v(a)",))


# SIMULATION

def test_fixed_run_gives_the_fit_delay_and_pulls_in(tmp_path):
    fit = tt_fit()
    code, frequency = 7, 3.4e9
    vctl = model_run.lock_point(fit, code, 1 / frequency)
    start = vctl + 15e-12 / model_deck.delay_gain(fit, code, vctl)
    enable = 6.2 / frequency
    result = model_run.simulate(fit, tmp_path, "fixed", Reference(frequency), enable + 40 / frequency,
                                Fixed(code, 8, enable), vctl_start=start)
    errors = result.phase_errors()
    assert -25e-12 < errors[0] < -5e-12
    assert abs(np.mean(errors[-5:])) < 0.5e-12
    assert len(errors) >= 38
    assert result.cpu_s > 0 and result.simulated_s == pytest.approx(enable + 40 / frequency)
    assert result.pfd_en == ((0.0, 0), (enable, 1))


def test_bus_run_stops_at_lock_and_reads_registers(tmp_path):
    fit = tt_fit()
    frequency = 4e9
    control = Bus(reads=((30e-9, 13),))
    result = model_run.simulate(fit, tmp_path, "bus", Reference(frequency), 2e-9 + 1000 / frequency, control,
                                stop_when_locked=True)
    lock = result.lock_time_s()
    assert lock is not None and result.simulated_s == pytest.approx(lock, abs=50e-12)
    assert result.reads == ((pytest.approx(40.5e-9), 13, 16),)
    assert model_run.value_at(result.preset, 2e-9) == 1
    assert model_run.value_at(result.pfd_en, lock) == 1
    assert model_run.value_at(result.icp, lock) == model_run.pump_table()[model_run.value_at(result.code, lock)]


def test_bad_controls_fail(tmp_path):
    fit = tt_fit()
    with pytest.raises(BenchError):
        model_run.simulate(fit, tmp_path, "bad", Reference(3e9), 5e-9, Fixed(16, 0, 1e-9))
    with pytest.raises(BenchError):
        model_run.simulate(fit, tmp_path, "bad", Reference(3e9), 5e-9, Fixed(3, 0, 0.1e-9))
    with pytest.raises(BenchError):
        model_run.simulate(fit, tmp_path, "bad", Reference(3e9), 5e-9, Fixed(3, 0, 1e-9), stop_when_locked=True)
    broken = copy.deepcopy(fit)
    del broken["pump"]
    with pytest.raises(BenchError):
        model_run.simulate(broken, tmp_path, "bad", Reference(3e9), 5e-9, Fixed(3, 0, 1e-9))
    with pytest.raises(BenchError):
        model_run.simulate(fit, tmp_path, "bad", Reference(-3e9), 5e-9, Fixed(3, 0, 1e-9))
    with pytest.raises(BenchError):
        model_run.simulate(fit, tmp_path, "bad", Reference(3e9), 5e-9, Fixed(3, 0, 1e-9), speed=math.nan)


def test_detector_step_of_one_band(tmp_path):
    from titratedtaps.loopgain import step_reference_over_bandwidth

    fit = tt_fit()
    run = next(run for run in model_run.band_runs(fit, model_run.pump_table()) if run.edge == "high")
    steps = model_run.phase_step(fit, tmp_path, run, None)
    assert steps.late_step_s == pytest.approx(model_run.STEP_DELAY_S, rel=0.15)
    assert steps.early_step_s == pytest.approx(-steps.late_step_s, rel=0.05)
    assert model_run.RELEASE_TOLERANCE_S[0] <= steps.release[0] <= model_run.RELEASE_TOLERANCE_S[1]
    assert abs(np.mean(steps.early[-5:]) - np.mean(steps.release[-5:])) < 0.05e-12
    late, early = (step_reference_over_bandwidth(record) for record in (steps.late, steps.early))
    assert late == pytest.approx(early, rel=0.1)
    assert all(result.cpu_s > 0 for result in steps.results)


def test_a_library_that_fails_to_load_fails_the_run(tmp_path):
    deck = "\n".join(["load check", "V1 a 0 1", "R1 a 0 1k", ".tran 1n 10n", ".control", "run",
                      "echo Cannot open shared library dll_control_cosim.so", ".endc", ".end", ""])
    with pytest.raises(BenchError, match="Cannot open shared library"):
        model_run.run_deck(deck, tmp_path, "load", 60)
    model_run.run_deck(deck.replace("echo Cannot open shared library dll_control_cosim.so", "echo done"),
                       tmp_path, "clean", 60)


def test_retargeted_run_takes_the_model_lines_own_period():
    run = model_run.BandRun(8, 2, "low", 3.75e9, 0.2, True)
    moved = model_run.retargeted(run, 1 / 3.2e9)
    assert moved.frequency_hz == pytest.approx(3.2e9)
    assert (moved.code, moved.icp, moved.edge, moved.vctl) == (8, 2, "low", 0.2)
    assert model_run.retargeted(run, 1 / 4.5e9) is None
    assert model_run.retargeted(run, 1 / 1.5e9) is None
    for delay in (0.0, -1e-12, float("nan")):
        with pytest.raises(BenchError):
            model_run.retargeted(run, delay)


def test_reltol_goes_into_the_deck_and_is_checked():
    fit = tt_fit()
    arguments = (fit, "run", Reference(4e9), 2e-9, [], 1.0, 0.3, 0.5e-12, False, ())
    assert ".option method=trap\n" in model_run.deck_text(*arguments)
    assert ".option method=trap reltol=0.0001\n" in model_run.deck_text(*arguments, reltol=1e-4)
    for bad in (0.0, 1.5, float("nan")):
        with pytest.raises(BenchError, match="reltol"):
            model_run.deck_text(*arguments, reltol=bad)
