import math
import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mismatch as bench  # noqa: E402
from titratedtaps.bench import run_ngspice  # noqa: E402
from titratedtaps.mismatch import (  # noqa: E402
    CHECK_DEVICES, MismatchError, device_sigma, duty_distance, final_state, initial_conditions, mismatched,
    spacing_errors, subcircuits, threshold_deck, threshold_shifts, worst)
from titratedtaps.waveform import Waveforms  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
T = 250e-12
VDD = 0.7


# DELVTRAND WRITER

def netlist():
    return (CASES / "mismatch_netlist.sp").read_text()


def test_every_placement_gets_its_own_offsets():
    result = mismatched(netlist(), "top", seed=7)
    paths = [device.path for device in result.devices]
    assert paths == [f"top.{pair}.{device}" for pair in ("xa", "xb")
                     for device in ("xfirst.np", "xfirst.nn", "xsecond.np", "xsecond.nn", "xkit.nm0")]
    assert len({device.offset for device in result.devices}) == len(paths)

    found = subcircuits(result.text)
    assert sorted(found) == sorted(["wire_rc", "inv_mismatch0", "inv_mismatch1", "inv_mismatch2", "inv_mismatch3",
                                    "kitcell_mismatch0", "kitcell_mismatch1", "pair_mismatch0", "pair_mismatch1",
                                    "top_mismatch0"])
    assert result.top == "top_mismatch0"
    assert found["top_mismatch0"].body == ["Xa in between vdd vss pair_mismatch0",
                                           "Xb between out vdd vss pair_mismatch1"]
    assert "x_wire A Y wire_rc" in found["kitcell_mismatch0"].body
    assert "Cw_mid mid vss {0.15f*wire}" in found["pair_mismatch1"].body
    devices = [line for subcircuit in found.values() for line in subcircuit.body if line[:1] in "Nn"]
    assert len(devices) == 10 and all(" delvtrand=" in line and "$" not in line for line in devices)


def test_offsets_scale_with_the_square_root_of_fins():
    result = mismatched(netlist(), "top", seed=3)
    normals = np.random.default_rng(3).normal(size=len(result.devices))
    fins = [device.fins for device in result.devices]
    assert fins == [4, 1, 4, 1, 2] * 2
    expected = normals * 0.015 / np.sqrt(fins)
    np.testing.assert_allclose([device.offset for device in result.devices], expected, rtol=1e-12)

    lines = [line for line in result.text.splitlines() if line.startswith(("Np", "Nn", "NM0"))]
    written = [float(line.split("delvtrand=")[1]) for line in lines]
    assert sorted(written) == pytest.approx(sorted(expected), rel=1e-6)


def test_offsets_over_many_seeds_have_the_stated_sigma():
    offsets = np.array([[device.offset for device in mismatched(netlist(), "top", seed).devices]
                        for seed in range(400)])
    one_fin, four_fins = offsets[:, [1, 3, 6, 8]].ravel(), offsets[:, [0, 2, 5, 7]].ravel()
    assert np.std(one_fin) == pytest.approx(0.015, rel=0.06)
    assert np.std(four_fins) == pytest.approx(0.0075, rel=0.06)
    assert abs(np.mean(one_fin)) < 0.002


def test_seeds_are_reproducible_and_distinct():
    assert mismatched(netlist(), "top", 5).text == mismatched(netlist(), "top", 5).text
    assert mismatched(netlist(), "top", 5).text != mismatched(netlist(), "top", 6).text


def test_zero_sigma_writes_zero_offsets():
    result = mismatched(netlist(), "top", 5, sigma=0.0)
    assert all(device.offset == 0.0 for device in result.devices)


def test_device_sigma():
    assert device_sigma(1) == pytest.approx(0.015)
    assert device_sigma(4) == pytest.approx(0.0075)
    for fins in (0, 2.0, -1):
        with pytest.raises(MismatchError):
            device_sigma(fins)


@pytest.mark.parametrize("name, top, reason", [
    ("mismatch_no_fins.sp", "inv", "Np gives no single nfin"),
    ("mismatch_set_twice.sp", "inv", "Np already sets delvtrand"),
    ("mismatch_unclosed.sp", "inv", "has no .ends"),
    ("mismatch_undefined.sp", "top", "missing_cell is not defined"),
    ("mismatch_netlist.sp", "absent", "no subcircuit absent"),
    ("mismatch_netlist.sp", "wire_rc", "holds no kit device"),
])
def test_writer_refuses_a_garbled_netlist(name, top, reason):
    with pytest.raises(MismatchError, match=reason):
        mismatched((CASES / name).read_text(), top, 1)


def test_writer_refuses_a_subcircuit_defined_twice():
    with pytest.raises(MismatchError, match="defined twice"):
        mismatched(netlist() + netlist(), "top", 1)


def test_writer_refuses_a_bad_fin_count():
    with pytest.raises(MismatchError, match="not a whole number"):
        mismatched(netlist().replace("nfin=4", "nfin=4.5"), "top", 1)


# THRESHOLD CHECK

def test_threshold_shifts_are_read_from_the_log():
    assert threshold_shifts((CASES / "mismatch_threshold.log").read_text()) == [-0.015] * len(CHECK_DEVICES)


@pytest.mark.parametrize("name, reason", [("mismatch_threshold_missing.log", "no shift for nmos_lvt"),
                                          ("mismatch_threshold_garbled.log", "not a number")])
def test_threshold_shifts_refuse_a_broken_log(name, reason):
    with pytest.raises(MismatchError, match=reason):
        threshold_shifts((CASES / name).read_text())


def test_delvtrand_moves_each_kit_threshold_by_its_value(tmp_path, monkeypatch):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {root}/asap7/models/osdi/bsimcmg.osdi\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text(f".include {root}/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n")
    for offset in (0.015, -0.03):
        log = run_ngspice(threshold_deck(header, offset), tmp_path, "check", timeout_s=60)
        assert threshold_shifts(log) == pytest.approx([-offset] * len(CHECK_DEVICES), abs=0.1e-3)


# SPACING AND WORST

def tap_edges(offsets, cycles=4, start=1e-9):
    return [start + T / 5 * (tap + 1) + offset + T * np.arange(cycles) for tap, offset in enumerate(offsets)]


def test_spacing_errors_give_a_known_answer_with_the_wrap_around():
    offsets = [0.0, 1e-12, -0.5e-12, 2e-12, 3e-12]
    errors, starts = spacing_errors(tap_edges(offsets), T, 1e-9, 1e-9 + 3 * T + T / 2)
    expected = {0: 1e-12, 1: -1.5e-12, 2: 2.5e-12, 3: 1e-12, 4: -3e-12}
    assert len(errors) == 16
    for error, start in zip(errors, starts):
        assert error == pytest.approx(expected[start], abs=1e-16)
    assert worst(errors)[1] == pytest.approx(-3e-12)


def test_spacing_errors_catch_a_factor_of_two_and_the_sign():
    errors, _ = spacing_errors(tap_edges([0, 0, 0, 0, 0]), T / 2, 1e-9, 1e-9 + 2 * T)
    assert errors == pytest.approx(np.full(len(errors), T / 10))
    late = tap_edges([0, 0, 0, 0, 4e-12])
    errors, starts = spacing_errors(late, T, 1e-9, 1e-9 + 2 * T)
    assert errors[starts == 3] == pytest.approx(4e-12) and errors[starts == 4] == pytest.approx(-4e-12)


def test_spacing_errors_refuse_swapped_or_missing_taps():
    edges = tap_edges([0, 0, 0, 0, 0])
    with pytest.raises(MismatchError, match="out of turn"):
        spacing_errors([edges[0], edges[2], edges[1], edges[3], edges[4]], T, 1e-9, 1e-9 + 2 * T)
    with pytest.raises(MismatchError, match="not 5"):
        spacing_errors(edges[:4], T, 1e-9, 1e-9 + 2 * T)
    with pytest.raises(MismatchError, match="fewer than one turn"):
        spacing_errors(edges, T, 1e-9, 1e-9 + T / 2)
    with pytest.raises(MismatchError, match="positive"):
        spacing_errors(edges, math.nan, 1e-9, 1e-9 + 2 * T)


def test_worst_is_picked_in_either_order():
    assert worst([1.0, -3.0, 2.0]) == (1, -3.0)
    assert worst([2.0, -3.0, 1.0]) == (1, -3.0)
    assert worst([-3.0, 1.0]) == (0, -3.0)
    assert worst([1.0, -3.0]) == (1, -3.0)
    assert worst([47.5, 51.0], key=duty_distance) == (0, 47.5)
    assert worst([51.0, 47.5], key=duty_distance) == (1, 47.5)
    with pytest.raises(MismatchError):
        worst([])
    with pytest.raises(MismatchError):
        worst([1.0, math.nan])


# MEASURED POINT

def clock(time, rises, high):
    corners_time, corners_value = [0.0], [0.0]
    for rise in rises:
        corners_time += [rise - 5e-12, rise + 5e-12, rise + high - 5e-12, rise + high + 5e-12]
        corners_value += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners_time, corners_value)


def test_point_reads_spacing_duty_and_error_from_known_phases():
    time = np.arange(0, 12 * T, 0.1e-12)
    delays = [0.0, 52e-12, 99e-12, 152e-12, 199e-12, 251e-12]  # ph5 one period and 1 ps after ph0
    duties = [0.50, 0.49, 0.51, 0.50, 0.48, 0.52]
    cycles = np.arange(40e-12, 11 * T, T)
    waves = Waveforms({"time": time, "v(vctl)": np.full(len(time), 0.3 * VDD)})
    for tap, (delay, duty) in enumerate(zip(delays, duties)):
        waves[f"v(ph{tap})"] = clock(time, cycles + delay, duty * T)
    point = bench.measure_point(waves, VDD)
    assert point.error == pytest.approx(1e-12, abs=0.01e-12)
    assert point.drift == pytest.approx(0, abs=0.01e-12)
    assert point.first_spacing == pytest.approx(2e-12, abs=0.01e-12)
    assert point.control == pytest.approx(0.3)
    expected = {0: -3e-12, 1: 3e-12, 2: -3e-12, 3: 2e-12, 4: 1e-12}  # ph5 to the next ph1 is 250 - 251 + 52 ps
    for error, start in zip(point.spacings, point.starts):
        assert error == pytest.approx(expected[start], abs=0.01e-12)
    assert set(point.starts) == set(expected)
    assert point.duties == pytest.approx([100 * duty for duty in duties], abs=0.01)


def test_point_measures_the_cycles_before_the_last_reference_edge():
    time = np.arange(0, 12 * T, 0.1e-12)
    cycles = np.arange(40e-12, 11 * T, T)
    waves = Waveforms({"time": time, "v(vctl)": np.full(len(time), 0.3 * VDD)})
    for tap in range(5):
        waves[f"v(ph{tap})"] = clock(time, cycles + tap * T / 5, T / 2)
    waves["v(ph5)"] = clock(time, cycles + T + 0.2e-12 * np.arange(len(cycles)), T / 2)  # ph5 drifts late
    point = bench.measure_point(waves, VDD)
    last = len(cycles) - 2
    measured = 0.2e-12 * np.arange(last - bench.MEASURED_CYCLES, last + 1)  # and the cycle before
    assert point.error == pytest.approx(np.mean(measured[1:]), abs=0.01e-12)
    assert point.drift == pytest.approx(np.ptp(measured), abs=0.01e-12)


def test_point_refuses_a_short_record():
    time = np.arange(0, 3 * T, 0.1e-12)
    waves = Waveforms({"time": time, "v(vctl)": np.zeros(len(time))})
    for tap in range(6):
        waves[f"v(ph{tap})"] = clock(time, np.arange(40e-12, 2 * T, T) + tap * T / 5, T / 2)
    with pytest.raises(bench.BenchError, match="ph0 edges"):
        bench.measure_point(waves, VDD)


# SEARCH

def test_crossing_interpolates_the_lock_point_and_gain():
    control, slope = bench.crossing((0.35, 0.25), [-5.95e-12, 5.27e-12])
    assert control == pytest.approx(0.35 - 0.10 * 5.95 / 11.22)
    assert slope == pytest.approx(-11.22e-12 / 0.10)
    assert bench.crossing((0.75, 0.65, 0.55), [-9e-12, -4e-12, 2e-12])[0] == pytest.approx(0.65 - 0.10 * 4 / 6)
    assert bench.crossing((0.35, 0.25), [-5e-12, -1e-12]) == (None, None)
    assert bench.crossing((0.35, 0.25), [5e-12, -1e-12]) == (None, None)


def test_secant_steps_along_the_delay_gain():
    slope = -1.1e-12 / 0.01  # s per fraction of vdd, the line shortening as vctl rises
    assert bench.secant(0.30, 3.3e-12, slope) == pytest.approx(0.33)
    assert bench.secant(0.30, -2.2e-12, slope) == pytest.approx(0.28)
    for wrong in (1.1e-10, 0.0, math.nan):
        with pytest.raises(bench.BenchError, match="does not shorten"):
            bench.secant(0.30, 1e-12, wrong)


def point(error, drift=0.1e-12):
    return bench.Point(0.3, error, drift, np.zeros(5), np.arange(5), 0.0, (50.0,) * 6)


def level(control, error, code=4, drift=0.1e-12):
    return bench.Level(code, control, None if error is None else point(error, drift))


SLOPE = -1.25e-12 / 0.01


def test_placed_needs_the_tolerance_a_settled_line_and_the_window():
    assert bench.placed(level(0.36, 1.85e-12), 1.6e-12) and bench.placed(level(0.36, 1.35e-12), 1.6e-12)
    assert not bench.placed(level(0.36, 1.95e-12), 1.6e-12) and not bench.placed(level(0.36, 1.6e-12), -1.6e-12)
    assert bench.placed(level(0.36, -1.6e-12, drift=0.2e-12), -1.6e-12)
    assert not bench.placed(level(0.36, -1.6e-12, drift=0.3e-12), -1.6e-12)
    assert not bench.placed(level(0.24, 1.6e-12), 1.6e-12) and not bench.placed(level(0.36, None), 1.6e-12)
    unread = bench.Level(4, 0.36, bench.Point(0.36, 1.6e-12, 0.0, problem="out of turn"))
    assert not bench.placed(unread, 1.6e-12)


def test_aim_interpolates_between_the_nearest_levels():
    levels = [level(0.30, 9.0e-12), level(0.50, -16.0e-12), level(0.45, -10.0e-12)]
    assert bench.aim(levels, 1.6e-12, SLOPE) == pytest.approx(0.30 + 0.15 * 7.4 / 19.0)
    assert bench.aim(levels, -1.6e-12, SLOPE) == pytest.approx(0.30 + 0.15 * 10.6 / 19.0)
    assert bench.aim([level(0.30, 9.0e-12), level(0.50, None)], 1.6e-12, SLOPE) == pytest.approx(0.30 + 0.074 / 1.25)
    with pytest.raises(bench.BenchError, match="does not shorten"):
        bench.aim([level(0.30, 9.0e-12), level(0.50, 10.0e-12)], 1.6e-12, SLOPE)
    with pytest.raises(bench.BenchError, match="no level"):
        bench.aim([level(0.30, None)], 1.6e-12, SLOPE)
    moving = [level(0.40, 1.55e-12, drift=0.6e-12), level(0.3951, 2.30e-12)]  # the settled level is taken first
    assert bench.aim(moving, 1.6e-12, SLOPE) == pytest.approx(0.3951 + 0.0049 * 0.70 / 0.75)
    assert bench.aim(moving[:1] + [level(0.3951, 2.30e-12, drift=0.6e-12)], 1.6e-12, SLOPE) == \
        pytest.approx(0.40 - 0.0049 * 0.05 / 0.75)


def test_decide_stops_where_its_aim_makes_no_progress():
    unread = bench.Level(4, 0.3592, bench.Point(0.3592, 1.6e-12, 0.1e-12, problem="tap 2 follows tap 0"))
    with pytest.raises(bench.BenchError, match="aims at 35.92% again"):
        bench.decide(4, [level(0.30, 9e-12), unread], SLOPE, [4])


def test_decide_aims_at_the_nearer_target_and_then_stops():
    probe = [level(0.30, 9.0e-12), level(0.50, -16.0e-12)]
    code, control = bench.decide(4, probe, SLOPE, [4])[:2]
    assert code == 4 and control == pytest.approx(0.30 + 0.2 * 10.6 / 25.0)  # -1.6 ps lies nearer 50%

    one = probe + [level(control, -2.3e-12)]
    code, again = bench.decide(4, one, SLOPE, [4])[:2]
    assert code == 4 and again == pytest.approx(control - 0.7e-12 / SLOPE * -1, rel=0.05)

    both = one + [level(again, -1.5e-12), level(0.36, 1.7e-12)]
    assert bench.decide(4, both, SLOPE, [4]) == (4, None, "")
    assert [chosen.point.error for chosen in bench.picks(4, both)] == [1.7e-12, -1.5e-12]

    single = [level(0.30, 9.0e-12)]  # the gain without mismatch
    assert bench.decide(4, single, SLOPE, [4])[1] == pytest.approx(0.30 + 7.4e-12 / 1.25e-12 / 100)


def test_decide_steps_the_code_as_the_search_would():
    short = [level(0.30, -31.0e-12), level(0.50, -56.0e-12)]  # below the window for T + 1.6 ps
    assert bench.decide(4, short, SLOPE, [4]) == (5, 0.40, "code 4 needs vctl at 3.9%, below the window")
    long = [level(0.30, 60.0e-12, code=3), level(0.50, 35.0e-12, code=3)]  # above it for T - 1.6 ps
    assert bench.decide(3, long, SLOPE, [4, 3])[:2] == (2, 0.40)
    with pytest.raises(bench.BenchError, match="code 4 was already tried"):
        bench.decide(5, [level(0.30, 60.0e-12, code=5), level(0.50, 35.0e-12, code=5)], SLOPE, [4, 5])
    with pytest.raises(bench.BenchError, match="code 16 was not there"):
        bench.decide(15, [level(0.30, -31.0e-12, code=15), level(0.50, -56.0e-12, code=15)], SLOPE, [15])
    wrong = [level(0.50, -3.5e-12), level(0.46, -9.7e-12), level(0.30, None)]  # short, and shorter as vctl falls
    assert bench.decide(4, wrong, SLOPE, [4])[:2] == (5, 0.40)
    assert bench.decide(4, [level(0.30, 9e-12), level(0.50, 12e-12)], SLOPE, [4])[:2] == (3, 0.40)
    with pytest.raises(bench.BenchError, match="code 4: a delay gain"):
        bench.decide(4, [level(0.30, -9e-12), level(0.50, 12e-12)], SLOPE, [4])
    assert bench.decide(4, [level(0.40, None)] + long, SLOPE, [3, 4])[:2] == (4, bench.RETRY)
    stops = [level(0.40, -17e-12), level(0.279, None)]  # loses its edges on the way to T + 1.6 ps
    assert bench.decide(4, stops, SLOPE, [4]) == (5, 0.40, "code 4 loses its edges at 27.9% before ph5 reaches "
                                                      "T + 1.6 ps")
    with pytest.raises(bench.BenchError, match="where the line lost its edges"):
        bench.decide(4, [level(0.30, 9e-12), level(0.40, 6e-12), level(0.65, None)], SLOPE, [4])
    with pytest.raises(bench.BenchError, match="lost its edges at every level of code 4"):
        bench.decide(4, [level(0.40, None), level(0.60, None)] + long, SLOPE, [3, 4])


class FakeSession:
    """Stands in for ngspice: records what a seed sends it."""

    def __init__(self):
        self.sent, self.closed = [], False

    def alter(self, source, value):
        self.sent.append((source, value))

    def close(self):
        self.closed = True


def fake_line(monkeypatch, errors_by_code, cycles=4, drift=0.1e-12):
    """A seed whose settled error at each code follows errors_by_code."""
    session = FakeSession()

    def hold(session, code, control, start_s, vdd):
        error = errors_by_code[code](control)
        found = bench.Level(code, control, failure="lost", cycles=cycles) if error is None else \
            bench.Level(code, control, point(error, drift), cycles=cycles)
        return found, start_s + cycles * T

    top = type("Mismatched", (), {"top": "dll_analog_mismatch0"})()
    monkeypatch.setattr(bench, "netlist", lambda conditions, seed, folder: (folder / "netlist.sp", top))
    monkeypatch.setattr(bench, "open_session", lambda conditions, run, folder, netlist_path, top: session)
    monkeypatch.setattr(bench, "hold", hold)
    return session


def straight(lock, gain=SLOPE):
    return lambda control: gain * (control - lock)


TABLE = list(range(4, 20))
CASE = {"code": 4, "icp": 8}


def test_place_walks_to_both_targets_in_one_session(tmp_path, monkeypatch):
    session = fake_line(monkeypatch, {4: straight(0.43, SLOPE * 0.9)})
    outcome = bench.place(Header(), CASE, TABLE, 7, SLOPE, tmp_path / "seed7", tmp_path / "state.ic")
    assert outcome.failure == "" and outcome.code == 4 and session.closed
    assert [level.control for level in outcome.levels][0] == 0.40 and len(outcome.levels) <= 4
    assert [chosen.point.error for chosen in outcome.points] == pytest.approx([1.6e-12, -1.6e-12], abs=0.3e-12)
    assert not any(source.startswith("vc") for source, _ in session.sent)


def test_place_takes_the_next_code_where_the_line_is_short(tmp_path, monkeypatch):
    session = fake_line(monkeypatch, {4: straight(0.05), 5: straight(0.33, SLOPE * 1.2)})
    outcome = bench.place(Header(), CASE, TABLE, 2, SLOPE, tmp_path / "seed2", tmp_path / "state.ic")
    assert outcome.failure == "" and outcome.code == 5 and all(chosen.code == 5 for chosen in outcome.points)
    assert [level.code for level in outcome.levels][:2] == [4, 5] and outcome.steps[0][0] == 5
    assert ("vc0", VDD) in session.sent and ("vc2", VDD) in session.sent and ("vicp0", VDD) in session.sent
    assert ("vc1", 0.0) in session.sent and ("vicp1", 0.0) in session.sent and ("vicp3", VDD) in session.sent


def test_a_seed_that_no_code_places_fails(tmp_path, monkeypatch):
    session = fake_line(monkeypatch, {4: straight(0.05), 5: straight(0.95)})
    outcome = bench.place(Header(), CASE, TABLE, 3, SLOPE, tmp_path / "seed3", tmp_path / "state.ic")
    assert not outcome.points and "code 4 was already tried" in outcome.failure and session.closed

    fake_line(monkeypatch, {4: lambda control: None})
    outcome = bench.place(Header(), CASE, TABLE, 3, SLOPE, tmp_path / "seed3", tmp_path / "state.ic")
    assert not outcome.points and "lost its edges" in outcome.failure
    assert [level.control for level in outcome.levels] == [0.40, bench.RETRY]


def test_a_seed_stops_after_its_levels(tmp_path, monkeypatch):
    fake_line(monkeypatch, {4: straight(0.43)}, drift=0.6e-12)  # never settles
    outcome = bench.place(Header(), CASE, TABLE, 9, SLOPE, tmp_path / "seed9", tmp_path / "state.ic")
    assert not outcome.points and len(outcome.levels) == bench.LEVELS_A_SEED
    assert f"within {bench.LEVELS_A_SEED} levels" in outcome.failure


class SteppedSession(FakeSession):
    def advance(self, stop_s):
        self.sent.append(("advance", stop_s))
        return stop_s


@pytest.mark.parametrize("drifts, cycles, found", [
    ([0.1e-12], 3, True),
    ([1.0e-12, 0.4e-12, 0.2e-12], 5, True),
    ([1.0e-12] * 6, 6, True),
    ([None, None], 4, False),
])
def test_a_level_is_held_until_it_settles(monkeypatch, drifts, cycles, found):
    session = SteppedSession()
    readings = iter(drifts + drifts[-1:] * 8)

    def measure(waves, vdd, begin, end):
        drift = next(readings)
        if drift is None:
            raise bench.BenchError("0 ph5 edges paired")
        return point(1.6e-12, drift)

    monkeypatch.setattr(bench, "measure_point", measure)
    level, end = bench.hold(session, 4, 0.36, 2e-9, VDD)
    assert session.sent[0] == ("vctl", pytest.approx(0.36 * VDD))
    assert level.cycles == cycles and end == pytest.approx(2e-9 + cycles * T)
    assert (level.point is not None) == found and level.failure == ("" if found else "0 ph5 edges paired")
    assert [stop for name, stop in session.sent[1:]] == pytest.approx(2e-9 + T * np.arange(3, cycles + 1))


def test_a_session_alters_a_source_between_stops(tmp_path):
    deck = "\n".join(["session check", "Vctl vctl_drive 0 dc 0.2", "R1 vctl_drive vctl 1k", "C1 vctl 0 120f",
                      ".tran 1e-12 2e-9 0 1e-12", ".end", ""])
    session = bench.Session(deck, tmp_path, "check", ["v(vctl)"], timeout_s=60)
    try:
        waves = session.advance(0.5e-9)
        assert waves["time"][-1] == pytest.approx(0.5e-9, abs=2e-12)
        assert waves["vctl"][-1] == pytest.approx(0.2, abs=1e-6)
        session.alter("vctl", 0.5)
        waves = session.advance(1.5e-9)
        assert waves["vctl"][-1] == pytest.approx(0.5, abs=1e-4)
        one_tau = np.searchsorted(waves["time"], 0.5e-9 + 120e-12)  # 1 kohm into 120 fF
        assert waves["vctl"][one_tau] == pytest.approx(0.2 + 0.3 * 0.632, abs=0.03)
        with pytest.raises(bench.BenchError, match="failed"):
            session.command("alter vnothing dc = 1")
    finally:
        session.close()
    assert session.process.returncode is not None and "session check" in (tmp_path / "check.log").read_text()


def test_nominal_keeps_its_final_state_without_the_driven_nodes(tmp_path, monkeypatch):
    ran = []

    def simulate(conditions, run, folder, netlist_path, top):
        ran.append(run)
        (folder / f"{run.name}.raw").write_bytes((CASES / "mismatch_state.raw").read_bytes())
        return run, 60.0

    top = type("Mismatched", (), {"top": "dll_analog_mismatch0"})()
    monkeypatch.setattr(bench, "netlist", lambda conditions, seed, folder: (folder / "netlist.sp", top))
    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench, "measure_levels", lambda run, _, vdd: [level(0.30, 9e-12), level(0.40, -3.5e-12)])
    slope, cpu, path = bench.nominal(Header(), CASE, tmp_path / "seed0")
    assert ran[0].keep_state and not ran[0].state and ran[0].levels == (0.30, 0.40)
    assert ran[0].cycles == (bench.COLD_SETTLE_CYCLES, bench.NOMINAL_CYCLES)
    assert slope == pytest.approx(-12.5e-12 / 0.1) and cpu == 60.0
    assert path.read_text() == ".ic v(ph0)=0.7\n.ic v(xdll.vbn)=0.4125\n"
    assert not list((tmp_path / "seed0").glob("*.raw"))

    monkeypatch.setattr(bench, "measure_levels", lambda run, _, vdd: [level(0.30, 9e-12), level(0.40, 3e-12)])
    with pytest.raises(bench.BenchError, match="does not reach one period"):
        bench.nominal(Header(), CASE, tmp_path / "seed0")


def test_the_saved_state_leaves_out_the_code_and_vctl():
    state = {"vctl": 0.2, "vctl_drive": 0.2, "c2": 0.7, "c2_drive": 0.7, "icp3": 0.0, "xdll.vbn": 0.41}
    assert initial_conditions(state, bench.DRIVEN) == ".ic v(xdll.vbn)=0.41\n"


def staircase_waves(delays_by_level, cycles, duty=0.5):
    """Six phases over levels of whole periods, ph5 at delays_by_level[level][cycle] after ph0 + T."""
    time = np.arange(0, sum(cycles) * T, 0.1e-12)
    references = 100e-12 + T * np.arange(sum(cycles))
    ends = np.cumsum(cycles) * T
    waves = Waveforms({"time": time, "v(vctl)": np.full(len(time), 0.3 * VDD)})
    fifth = [delays_by_level[min(int(np.searchsorted(ends, edge + T, side="right")), len(cycles) - 1)]
             for edge in references]
    for tap in range(5):
        waves[f"v(ph{tap})"] = clock(time, references + tap * T / 5, duty * T)
    waves["v(ph5)"] = clock(time, references + T + np.array(fifth), duty * T)
    return waves


def test_each_level_is_measured_on_its_own_last_cycle():
    run = bench.Run("seed1_run0", 1, 4, 8, (0.30, 0.50), (5, 4), state="state.ic")
    waves = staircase_waves([2e-12, -1.5e-12], run.cycles)
    first, second = bench.measure_levels(waves, run, VDD)
    assert (first.code, first.control, second.control) == (4, 0.30, 0.50)
    assert first.point.error == pytest.approx(2e-12, abs=0.01e-12)
    assert second.point.error == pytest.approx(-1.5e-12, abs=0.01e-12)
    assert second.point.drift == pytest.approx(0, abs=0.01e-12)
    assert len(second.point.spacings) == 5 and sorted(second.point.starts) == [0, 1, 2, 3, 4]
    assert second.point.spacings[second.point.starts == 4] == pytest.approx(1.5e-12, abs=0.01e-12)

    short = bench.Run("seed1_run0", 1, 4, 8, (0.30, 0.50), (5, 1), state="state.ic")
    first, second = bench.measure_levels(staircase_waves([2e-12, -1.5e-12], short.cycles), short, VDD)
    assert first.point is not None and second.point is None and "too few" in second.failure


# DECK

class Header:
    header_path = "header.spice"
    netlist = ""
    vdd = VDD
    corner = "tt"


def test_a_warm_deck_starts_from_the_state_and_a_cold_one_from_uic():
    warm = bench.Run("seed3_run0", 3, 4, 15, (0.3,), (7,), state="/run/state.ic")
    text = bench.deck(Header(), warm, "netlist.sp", "dll_analog_mismatch0")
    assert '.include "/run/state.ic"' in text and " uic" not in text and ".save all" not in text
    assert ".tran 1e-12 1.750000e-09 0 1e-12\n" in text
    assert ".ic v(vctl)=0.21\n" in text

    cold = bench.Run("nominal", 0, 4, 15, (0.3,), (13,), keep_state=True)
    text = bench.deck(Header(), cold, "netlist.sp", "dll_analog_mismatch0")
    assert "state.ic" not in text and ".tran 1e-12 3.250000e-09 0 1e-12 uic\n" in text
    assert ".save all v(ph0)" in text and "write nominal.raw" in text

    session = bench.deck(Header(), warm, "netlist.sp", "dll_analog_mismatch0", control_block=False)
    assert ".control" not in session and "wrdata" not in session and "Vctl vctl_drive 0 dc 0.21\n" in session
    stepped = bench.Run("nominal", 0, 4, 15, (0.5, 0.3), (10, 5), keep_state=True)
    text = bench.deck(Header(), stepped, "netlist.sp", "dll_analog_mismatch0")
    assert "Vctl vctl_drive 0 pwl(0.000000e+00 0.35 2.500000e-09 0.35 2.515000e-09 0.21)\n" in text


# SAVED STATE

def test_final_state_reads_the_last_point():
    state = final_state(CASES / "mismatch_state.raw")
    assert state == {"ph0": 0.7, "xdll.vbn": 0.4125, "vctl": 0.208}
    text = initial_conditions(state, ("VCTL",))
    assert text == ".ic v(ph0)=0.7\n.ic v(xdll.vbn)=0.4125\n"


def test_final_state_refuses_a_broken_file(tmp_path):
    good = (CASES / "mismatch_state.raw").read_bytes()
    cases = {"short.raw": good[:-8], "text.raw": good.replace(b"Binary:", b"Values:"),
             "complex.raw": good.replace(b"Flags: real", b"Flags: complex"),
             "count.raw": good.replace(b"No. Variables: 6", b"No. Variables: 7")}
    for name, data in cases.items():
        (tmp_path / name).write_bytes(data)
        with pytest.raises(MismatchError):
            final_state(tmp_path / name)
    with pytest.raises(MismatchError, match="no saved state"):
        final_state(tmp_path / "absent.raw")
