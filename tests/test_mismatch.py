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
    measured = 0.2e-12 * np.arange(last - bench.MEASURED_CYCLES + 1, last + 1)
    assert point.error == pytest.approx(np.mean(measured), abs=0.01e-12)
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


def test_placed_needs_the_tolerance_and_a_settled_line():
    assert bench.placed(point(1.5e-12)) and bench.placed(point(-1.5e-12))
    assert not bench.placed(point(1.7e-12)) and not bench.placed(point(-1.7e-12))
    assert bench.placed(point(0.0, 0.45e-12)) and not bench.placed(point(0.0, 0.55e-12))


SLOPE = -1.12e-12 / 0.01


@pytest.mark.parametrize("errors, runs, controls, placed, reason", [
    ([0.4e-12], 1, [0.297], True, ""),
    ([3.36e-12, 0.2e-12], 2, [0.297, 0.327], True, ""),
    ([3.36e-12, 2.0e-12], 2, [0.297, 0.327], False, "not within 1.6 ps"),
    ([-10e-12], 1, [0.297], False, "outside the window"),
    ([None], 1, [0.297], False, "lost its edges"),
    ([3.36e-12, None], 2, [0.297, 0.327], False, "lost its edges"),
])
def test_place_runs_at_most_twice(tmp_path, monkeypatch, errors, runs, controls, placed, reason):
    ran = []

    def simulate(conditions, run, folder, netlist_path, top):
        ran.append(run)
        return len(ran) - 1, 50.0

    def measure(index, vdd):
        if errors[index] is None:
            raise bench.BenchError("0 paired ph5 edges")
        return point(errors[index])

    top = type("Mismatched", (), {"top": "dll_analog_mismatch0"})()
    monkeypatch.setattr(bench, "netlist", lambda conditions, seed, folder: (folder / "netlist.sp", top))
    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench, "measure_point", measure)
    conditions = type("Conditions", (), {"vdd": VDD})()
    case = {"code": 4, "icp": 15}
    outcome = bench.place(conditions, case, 7, 0.297, SLOPE, tmp_path / "seed7", tmp_path / "state.ic")
    assert len(ran) == runs and outcome.cpu_s == 50.0 * runs
    assert [run.levels[0] for run in ran] == pytest.approx(controls, abs=1e-3)
    assert all(run.state == str(tmp_path / "state.ic") and not run.keep_state for run in ran)
    assert all(run.cycles == (bench.WARM_SETTLE_CYCLES + bench.MEASURED_CYCLES + 1,) for run in ran)
    assert (outcome.point is not None) == placed
    assert reason in outcome.failure


@pytest.mark.parametrize("errors, placed", [([0.4e-12], True), ([3.36e-12, 0.2e-12], True),
                                             ([3.36e-12, 2.0e-12], False)])
def test_nominal_keeps_the_state_of_its_placed_run(tmp_path, monkeypatch, errors, placed):
    ran = []

    def simulate(conditions, run, folder, netlist_path, top):
        ran.append(run)
        (folder / f"{run.name}.raw").write_bytes((CASES / "mismatch_state.raw").read_bytes())
        return len(ran) - 1, 60.0

    top = type("Mismatched", (), {"top": "dll_analog_mismatch0"})()
    monkeypatch.setattr(bench, "netlist", lambda conditions, seed, folder: (folder / "netlist.sp", top))
    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench, "measure_point", lambda index, vdd: point(errors[index]))
    conditions = type("Conditions", (), {"vdd": VDD})()
    outcome, path = bench.nominal_point(conditions, {"code": 4, "icp": 15}, 0.297, SLOPE, tmp_path)
    assert len(ran) == len(errors) and all(run.keep_state and not run.state for run in ran)
    assert [run.levels[0] for run in ran] == pytest.approx([0.297, 0.327][:len(errors)], abs=1e-3)
    assert all(run.cycles == (bench.COLD_SETTLE_CYCLES + bench.MEASURED_CYCLES + 1,) for run in ran)
    assert not list(tmp_path.glob("*.raw"))
    if placed:
        assert path.read_text() == ".ic v(ph0)=0.7\n.ic v(xdll.vbn)=0.4125\n"
    else:
        assert path is None and outcome.point is None and "+2.00 ps" in outcome.failure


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
