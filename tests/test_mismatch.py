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
    CHECK_DEVICES, MismatchError, device_sigma, duty_distance, mismatched, spacing_errors, subcircuits,
    threshold_deck, threshold_shifts, worst)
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


def test_point_refuses_a_short_record():
    time = np.arange(0, 3 * T, 0.1e-12)
    waves = Waveforms({"time": time, "v(vctl)": np.zeros(len(time))})
    for tap in range(6):
        waves[f"v(ph{tap})"] = clock(time, np.arange(40e-12, 2 * T, T) + tap * T / 5, T / 2)
    with pytest.raises(bench.BenchError, match="ph0 edges"):
        bench.measure_point(waves, VDD)


# SEARCH

def test_next_control_follows_the_delay_gain():
    slope = -1.1e-12 / 0.01  # s per fraction of vdd, the line shortening as vctl rises
    assert bench.next_control([(4, 0.30, 3.3e-12)], 4, slope) == pytest.approx(0.33)
    assert bench.next_control([(4, 0.30, -2.2e-12)], 4, slope) == pytest.approx(0.28)
    tries = [(4, 0.30, 4e-12), (4, 0.32, 1e-12)]  # secant of -1.5 ps per 1%
    assert bench.next_control(tries, 4, slope) == pytest.approx(0.32 + 1 / 150)
    other = [(5, 0.40, 9e-12), (4, 0.32, 5e-12)]  # no secant across two codes
    assert bench.next_control(other, 4, slope) == pytest.approx(0.32 + 5 / 110)


def test_next_control_keeps_to_the_bracket():
    slope = -1.1e-12 / 0.01
    rising = [(4, 0.30, 4e-12), (4, 0.32, 5e-12)]  # a secant of the wrong sign is not used
    assert bench.next_control(rising, 4, slope) == pytest.approx(0.32 + 5 / 110)
    lost = [(5, 0.50, -21.6e-12), (5, 0.307, None)]
    assert bench.next_control(lost, 5, slope) == pytest.approx((0.307 + 0.50) / 2)
    beyond = [(5, 0.50, -21.6e-12), (5, 0.307, None), (5, 0.40, -20e-12)]  # the gain points past the lost run
    assert bench.next_control(beyond, 5, slope) == pytest.approx((0.307 + 0.40) / 2)
    assert bench.next_control([(5, 0.50, None)], 5, slope) == pytest.approx(0.75)
    assert bench.next_control([(5, 0.60, -1e-12), (5, 0.70, -5e-12)], 5, slope) == pytest.approx(0.60 - 1 / 40)
