import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from titratedtaps.bench import BenchError  # noqa: E402
from titratedtaps.noise import (  # noqa: E402
    Device, NoiseError, band_rms, device_noise, flicker_weight, kick_pair, leaf, loop_transfer, phase_noise_dbc,
    kick_response, read_raw, response_shape, subcircuits, thermal_spectrum, thermal_variance, transistors,
    white_and_flicker)

SPEC = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise_bench)

REFERENCE_HZ = 4e9
PERIOD = 1 / REFERENCE_HZ


# LOOP SHAPING AND INTEGRATION

def grid():
    return np.concatenate([[0.0], np.logspace(0, math.log10(REFERENCE_HZ / 2), 200001)])


@pytest.mark.parametrize("gain", [0.05, 0.145, 0.27])
def test_white_jitter_through_the_loop_low_pass(gain):
    # H(z) = G/(z - (1 - G)) has sum |h_n|^2 = G/(2 - G), so white J0 over 0 to f_ref/2 gives
    # J0 f_ref/2 G/(2 - G).
    frequencies = grid()
    white = 1e-30
    psd = white * np.abs(loop_transfer(frequencies, REFERENCE_HZ, gain)) ** 2
    expected = math.sqrt(white * REFERENCE_HZ / 2 * gain / (2 - gain))
    assert band_rms(frequencies, psd, 0.0, REFERENCE_HZ / 2) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("gain", [0.05, 0.27])
def test_white_jitter_through_the_loop_high_pass(gain):
    # 1 - H has h_0 = 1 and h_n = -G (1 - G)^(n-1), so sum |h_n|^2 = 2/(2 - G).
    frequencies = grid()
    white = 1e-30
    psd = white * np.abs(1 - loop_transfer(frequencies, REFERENCE_HZ, gain)) ** 2
    expected = math.sqrt(white * REFERENCE_HZ / 2 * 2 / (2 - gain))
    assert band_rms(frequencies, psd, 0.0, REFERENCE_HZ / 2) == pytest.approx(expected, rel=2e-3)


def test_loop_passes_slow_phase_and_turns_fast_phase_over():
    transfer = loop_transfer([1.0, REFERENCE_HZ / 2], REFERENCE_HZ, 0.2)
    assert transfer[0] == pytest.approx(1, abs=1e-6)
    assert transfer[1] == pytest.approx(0.2 / (-1 - 0.8))


def test_band_rms_of_flicker_between_limits():
    frequencies = np.logspace(6, math.log10(2e9), 4001)
    psd = 1e-20 / frequencies
    assert band_rms(frequencies, psd, 1e6, 2e9) == pytest.approx(math.sqrt(1e-20 * math.log(2000)), rel=1e-5)


def test_band_rms_needs_a_grid_that_spans_the_band():
    frequencies = np.logspace(7, 9, 11)
    with pytest.raises(NoiseError, match="span"):
        band_rms(frequencies, np.ones(11), 1e6, 1e9)


@pytest.mark.parametrize("psd", [[1.0, -1.0, 1.0], [1.0, math.nan, 1.0]])
def test_band_rms_refuses_a_bad_psd(psd):
    with pytest.raises(NoiseError):
        band_rms([1.0, 2.0, 3.0], psd, 1.0, 3.0)


def test_phase_noise_of_a_known_jitter_psd():
    # J = 1e-30 s^2/Hz at 4 GHz: S_phi = (2 pi f)^2 J, L = S_phi / 2.
    expected = 10 * math.log10((2 * math.pi * REFERENCE_HZ) ** 2 * 1e-30 / 2)
    assert phase_noise_dbc([1e-30], REFERENCE_HZ)[0] == pytest.approx(expected)


# SENSITIVITY AND SOURCES

def test_thermal_variance_of_a_flat_sensitivity():
    times = np.linspace(0, 40e-12, 9)
    isf, amplitude = np.full(9, 2e4), np.full(9, 3e-12)
    assert thermal_variance(times, isf, amplitude) == pytest.approx(0.5 * (2e4 * 3e-12) ** 2 * 40e-12)
    assert thermal_variance(times, isf, amplitude, -isf / 2) == pytest.approx(-0.25 * (2e4 * 3e-12) ** 2 * 40e-12)


def test_flicker_weight_follows_the_current_direction():
    times = np.linspace(0, 40e-12, 9)
    isf, amplitude = np.full(9, 2e4), np.full(9, 1e-9)
    assert flicker_weight(times, isf, amplitude, np.ones(9)) == pytest.approx(2e4 * 1e-9 * 40e-12)
    assert flicker_weight(times, isf, amplitude, -np.ones(9)) == pytest.approx(-2e4 * 1e-9 * 40e-12)
    halves = np.where(times < 20e-12, 1.0, -1.0)
    halves[4] = 0.0
    assert flicker_weight(times, isf, amplitude, halves) == pytest.approx(0, abs=1e-30)


def test_white_and_flicker_from_two_points():
    frequencies = (1e6, 1e9)
    white, flicker = 2e-24, 3e-18
    psd = [white + flicker / frequency for frequency in frequencies]
    assert white_and_flicker(frequencies, psd) == pytest.approx((white, flicker))


def drifting_edges(count=12, drift=85e-15, kicks=()):
    edges = 1e-9 + np.arange(count) * PERIOD + drift * np.arange(count) ** 2 / 2
    for index, shift in kicks:
        edges[index] += shift
    return edges


@pytest.mark.parametrize("shift", [0.4e-12, -0.7e-12])
def test_kick_pair_cancels_a_steady_drift(shift):
    edges = 1e-9 + np.arange(12) * (PERIOD - 85e-15)
    edges[5] += shift
    edges[6] += shift / 3
    edges[8] -= 2 * shift
    assert kick_pair(edges, edges[5] - 10e-12, PERIOD) == pytest.approx([shift, shift / 3], abs=1e-18)
    assert kick_pair(edges, edges[8] + 10e-12, PERIOD) == pytest.approx([-2 * shift, 0], abs=1e-18)


def test_kick_response_sums_a_slow_response():
    response = [0.3e-12, -0.2e-12, 0.1e-12, 0.05e-12]
    edges = 1e-9 + np.arange(12) * (PERIOD + 40e-15)
    edges[4:8] += response
    assert kick_response(edges, edges[4], PERIOD, 4) == pytest.approx(response, abs=1e-18)


def test_kick_pair_needs_both_neighbours():
    edges = 1e-9 + np.arange(6) * PERIOD
    with pytest.raises(NoiseError, match="neighbour"):
        kick_pair(edges, edges[-2], PERIOD)
    with pytest.raises(NoiseError, match="neighbour"):
        kick_pair(edges, edges[0], PERIOD)
    gap = np.delete(edges, 3)
    with pytest.raises(NoiseError, match="missing"):
        kick_pair(gap, gap[2], PERIOD)
    with pytest.raises(NoiseError, match="quarter"):
        kick_pair(edges, edges[2] + PERIOD / 2, PERIOD)


def test_thermal_spectrum_of_two_edges():
    # Shifts a and b on two edges: x_n = a w_n + b w_(n-1), so var = a^2 + b^2, and the PSD
    # swings with 2ab cos(theta).
    frequencies = np.linspace(0, REFERENCE_HZ / 2, 20001)
    psd = thermal_spectrum(frequencies, REFERENCE_HZ, 4.0, 1.0, -2.0)
    assert psd[0] == pytest.approx(2 / REFERENCE_HZ * 1.0)
    assert psd[-1] == pytest.approx(2 / REFERENCE_HZ * 9.0)
    assert np.trapezoid(psd, frequencies) == pytest.approx(5.0, rel=1e-6)


# NETLIST AND NGSPICE OUTPUT

def test_leaf_maps_every_node_to_the_top():
    subckts = subcircuits((CASES / "noise_cells.sp").read_text())
    instances = [("Xchain", ["din", "dout", "bias", "vdd", "0"], "chain")]
    subckt, mapping = leaf(subckts, instances, "xchain.xsecond")
    assert subckt == "stage"
    assert mapping == {"in": "xchain.mid", "out": "dout", "vb": "bias", "vdd": "vdd", "vss": "0",
                       "src": "xchain.xsecond.src"}
    devices = transistors(subckts, "stage")
    assert devices[0] == Device("nleg", "src", "vb", "vss")
    assert devices[2] == Device("npd", "out", "in", "src")


def test_leaf_refuses_a_parent_or_a_missing_instance():
    subckts = subcircuits((CASES / "noise_cells.sp").read_text())
    instances = [("Xchain", ["din", "dout", "bias", "vdd", "0"], "chain")]
    with pytest.raises(NoiseError, match="no instance"):
        leaf(subckts, instances, "xchain.xthird")
    with pytest.raises(NoiseError, match="no leaf"):
        transistors(subckts, "chain")
    with pytest.raises(NoiseError, match="connects"):
        leaf(subckts, [("Xchain", ["din", "dout"], "chain")], "xchain.xfirst")


def test_device_noise_divides_out_the_weights():
    names, data = read_raw(CASES / "noise_devices.raw")
    device = Device("n.xc.nleg", "xc.src", "vb", "0")
    found = device_noise(names, data, [device], {"xc.src": 3.0})
    thermal, flicker = found["n.xc.nleg"]
    assert thermal == pytest.approx([3e-12, 3e-12], rel=1e-6)
    assert flicker == pytest.approx([4e-12, 4e-12 / math.sqrt(1000)], rel=1e-6)


def test_device_noise_needs_the_device_and_distinct_weights():
    names, data = read_raw(CASES / "noise_devices.raw")
    with pytest.raises(NoiseError, match="gives no"):
        device_noise(names, data, [Device("n.xc.nother", "xc.src", "vb", "0")], {"xc.src": 3.0})
    with pytest.raises(NoiseError, match="equal weight"):
        device_noise(names, data, [Device("n.xc.nleg", "xc.src", "vb", "xc.out")], {"xc.src": 2.0, "xc.out": 2.0})


@pytest.mark.parametrize("case, message", [("noise_garbled.raw", "not a number"), ("noise_short.raw", "values where"),
                                           ("noise_missing.raw", "no such")])
def test_read_raw_refuses_a_bad_file(case, message):
    with pytest.raises(NoiseError, match=message):
        read_raw(CASES / case)


# BENCH

def test_a_transient_that_stops_early_fails(tmp_path, monkeypatch):
    (tmp_path / "early.txt").write_text((CASES / "noise_truncated.wrdata").read_text())
    monkeypatch.setattr(noise_bench, "run_ngspice", lambda *arguments, **options: "")

    class Conditions:
        folder = tmp_path

    with pytest.raises(BenchError, match="stopped at 1.0000 ns of 2.0000 ns"):
        noise_bench.simulate(Conditions, "early", "", 2e-9)
    waves, _ = noise_bench.simulate(Conditions, "early", "", 1e-9)
    assert waves["time"][-1] == pytest.approx(1e-9)


def test_lock_point_interpolates_and_refuses_no_crossing():
    fractions = (0.25, 0.4, 0.55)
    delays = np.array([265e-12, 252e-12, 233e-12])
    voltage, gain, index = noise_bench.lock_point(fractions, delays, 0.7)
    assert index == 1
    assert voltage == pytest.approx((0.4 + 0.15 * 2 / 19) * 0.7)
    assert gain == pytest.approx(19e-12 / (0.15 * 0.7))
    with pytest.raises(BenchError, match="does not cross"):
        noise_bench.lock_point(fractions, delays - 20e-12, 0.7)


def test_response_shape_of_a_spread_kick():
    frequencies = [0.0, REFERENCE_HZ / 4, REFERENCE_HZ / 2]
    assert response_shape([[2.0, 0.0, 0.0]], frequencies, REFERENCE_HZ) == pytest.approx([1, 1, 1])
    # Equal shifts on two edges cancel at f_ref/2 and fall to a half at f_ref/4.
    assert response_shape([[1.0, 1.0], [3.0, 3.0]], frequencies, REFERENCE_HZ) == pytest.approx([1, 0.5, 0],
                                                                                                abs=1e-12)
    with pytest.raises(NoiseError, match="no edge"):
        response_shape([[1.0, -1.0]], frequencies, REFERENCE_HZ)
