import pathlib
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from titratedtaps.bench import BenchError  # noqa: E402
from titratedtaps.model_run import pump_table  # noqa: E402
from titratedtaps.waveform import WaveformError  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
EDGE = 10e-12
STEP = 1e-12
TABLE = tuple(range(15, -1, -1))


# CASES

@pytest.mark.parametrize("reference_hz", list(loop.PRESETS))
def test_every_run_starts_from_the_supply_on_one_code(reference_hz):
    for corner in loop.PRESETS[reference_hz]:
        runs = loop.cases(corner, reference_hz, TABLE)
        assert [case["name"] for case in runs] in (["low", "high"], ["low"])
        assert [case["code"] for case in runs] == sorted({case["code"] for case in runs})
        for case in runs:
            assert case["vctl"] == 1.0
            assert "steps" not in case and "start_code" not in case
            assert case["period_s"] == pytest.approx(1 / reference_hz)
            assert case["cycles"] * case["period_s"] > loop.ENABLE_S + 2 * loop.JUDGED_CYCLES * case["period_s"]


def test_icp_comes_from_the_pump_table():
    low, high = loop.cases("tt", table=TABLE)
    assert (low["icp"], high["icp"]) == (15 - low["code"], 15 - high["code"])
    low, high = loop.cases("tt")
    assert (low["icp"], high["icp"]) == (pump_table()[low["code"]], pump_table()[high["code"]])


def test_short_pump_table_fails():
    with pytest.raises(BenchError, match="16"):
        loop.cases("tt", table=TABLE[:15])


def test_unknown_reference_fails():
    with pytest.raises(BenchError, match="no preset codes at 3 GHz"):
        loop.cases("tt", 3.0e9, TABLE)


def test_every_ci_corner_has_both_runs_at_4_ghz():
    for corner in ("tt", "ss", "ff"):
        assert [case["name"] for case in loop.cases(corner, 4.0e9, TABLE)] == ["low", "high"]


def test_crossings_run_at_4_ghz_alone():
    with pytest.raises(BenchError, match="no preset"):
        loop.cases("ss_cold", 2.0e9, TABLE)
    assert len(loop.cases("ss_cold", 4.0e9, TABLE)) == 2


# MEASUREMENT

def pulses(time, rises, high):
    corners_time, corners_value = [0.0], [0.0]
    for rise in rises:
        corners_time += [rise - EDGE / 2, rise + EDGE / 2, rise + high - EDGE / 2, rise + high + EDGE / 2]
        corners_value += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners_time, corners_value)


def write_run(folder, name="low", offsets=(0, 0, 0, 0), final=0.3e-12, duties=(50, 50, 50, 50, 50, 50), cycles=48,
              drop=(), ripple=0.0):
    """A settled loop's record: ph1 to ph4 at k T/5 plus offsets, ph5 one period and an error that
    decays from -20 ps to final after pfd_en, each phase at its own duty."""
    time = np.arange(0, cycles * PERIOD, STEP)
    ph0 = 30e-12 + PERIOD * np.arange(cycles)
    released = np.clip((ph0 - loop.ENABLE_S) / PERIOD, 0, None)
    errors = final + (-20e-12 - final) * 0.5 ** released + ripple * (-1) ** np.arange(cycles)
    rises = [ph0] + [ph0 + k * PERIOD / 5 + offset for k, offset in zip(range(1, 5), offsets)] + [ph0 + PERIOD + errors]
    columns = {"time": time}
    for index, (edges, duty) in enumerate(zip(rises, duties)):
        edges = np.delete(edges, list(drop)) if index == 3 else edges
        edges = edges[edges + PERIOD < time[-1]]
        columns[f"v(ph{index})"] = pulses(time, edges, duty / 100 * PERIOD)
    for bit, level in zip(loop.SAMPLES, (0, 0, 1, 1, 1)):
        columns[f"v({bit})"] = np.full_like(time, level * VDD)
    columns["v(vctl)"] = np.full_like(time, 0.5 * VDD)
    columns["i(vsupply)"] = np.full_like(time, -1e-3)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / f"{name}.txt", rows, fmt="%.9e", header=" ".join(names), comments="")
    return {"name": name, "code": 4, "icp": 10, "vctl": 1.0, "cycles": cycles, "period_s": PERIOD}


CONDITIONS = types.SimpleNamespace(vdd=VDD)


def test_measure_finds_the_worst_spacing_inside_the_line(tmp_path):
    # Spacings 50.4, 49.1, 50.5, 50.3 and 49.7 ps: the worst is ph2 to ph3.
    case = write_run(tmp_path, offsets=(0, 0.4e-12, -0.5e-12, 0))
    result = loop.measure(CONDITIONS, case, tmp_path)
    assert result["locked"] == 1
    assert result["spacing_error_ps"] == pytest.approx(0.9, abs=1e-3)
    assert result["worst_spacing"] == "ph2 to ph3"
    assert result["phase_error_ps"] == pytest.approx(0.3, abs=1e-3)


def test_measure_finds_the_worst_spacing_at_the_wrap_around(tmp_path):
    # ph1 0.6 ps late and ph5 0.6 ps early: the wrap from ph5 to the next ph1 is 1.2 ps long.
    case = write_run(tmp_path, offsets=(0.6e-12, 0, 0, 0), final=-0.6e-12)
    result = loop.measure(CONDITIONS, case, tmp_path)
    assert result["spacing_error_ps"] == pytest.approx(1.2, abs=1e-3)
    assert result["worst_spacing"] == "ph5 to ph1"


def test_measure_gives_every_phase_duty_in_order(tmp_path):
    duties = (50.0, 49.0, 48.5, 51.0, 47.5, 52.5)
    result = loop.measure(CONDITIONS, write_run(tmp_path, duties=duties), tmp_path)
    np.testing.assert_allclose(result["duty_pct"], duties, atol=1e-3)
    assert result["power_mw"] == pytest.approx(0.7, rel=1e-9)
    assert result["control_pct"] == pytest.approx(50.0)


def test_measure_reads_the_settling_cycle(tmp_path):
    # 20.3 ps at the release halves every cycle and is within 0.5 ps after 5.3 cycles, at the ph5
    # edge a period after the next ph0 edge.
    result = loop.measure(CONDITIONS, write_run(tmp_path), tmp_path)
    release_cycle = loop.ENABLE_S / PERIOD
    assert release_cycle + 6 < result["settled_cycle"] < release_cycle + 8
    assert result["judged_cycle"] == pytest.approx(48 - 1 - loop.JUDGED_CYCLES, abs=1)
    assert result["start_error_ps"] < -10


def test_measure_reports_a_loop_that_never_settles(tmp_path):
    result = loop.measure(CONDITIONS, write_run(tmp_path, ripple=0.8e-12), tmp_path)
    assert result["locked"] == 0
    assert result["spread_ps"] == pytest.approx(1.6, abs=1e-3)
    assert result["settled_cycle"] == float("inf")


def test_measure_refuses_a_missing_tap_edge(tmp_path):
    case = write_run(tmp_path, drop=(40,))
    with pytest.raises(WaveformError):
        loop.measure(CONDITIONS, case, tmp_path)


def test_measure_refuses_a_missing_record(tmp_path):
    with pytest.raises(WaveformError):
        loop.measure(CONDITIONS, {"name": "low", "cycles": 48, "period_s": PERIOD}, tmp_path)


def test_measure_refuses_a_record_too_short_to_judge(tmp_path):
    case = write_run(tmp_path, cycles=18)
    with pytest.raises(WaveformError):
        loop.measure(CONDITIONS, case, tmp_path)


# SETTLED START

START_CONDITIONS = types.SimpleNamespace(vdd=VDD, corner="tt", includes=lambda: "* corner\n")
START_CASE = {"name": "agree", "code": 5, "icp": 12, "vctl": 0.6, "cycles": 20, "hold_s": 1e-9}


def test_start_deck_solves_the_pump_and_bias_at_the_preset():
    text = loop.start_deck(START_CONDITIONS, START_CASE, "agree_start")
    lines = text.splitlines()
    assert lines[0] == "titratedtaps loop start tt agree"
    assert f"Vctl vctl 0 {0.6 * VDD:g}" in lines
    assert {"Vup up 0 0", "Vdn dn 0 0", "Vpreset preset 0 0"} <= set(lines)
    assert [line for line in lines if line.startswith("Vicp")] == [
        "Vicp0 icp0 0 0", "Vicp1 icp1 0 0", f"Vicp2 icp2 0 {VDD:g}", f"Vicp3 icp3 0 {VDD:g}"]
    assert "Xpump up dn icp0 icp1 icp2 icp3 preset vctl vdd 0 charge_pump" in lines
    assert "Xbias vctl vbn vbp vdd 0 line_bias" in lines
    assert "op" in lines and "write agree_start.raw all" in lines
    assert ".tran" not in text


def test_start_deck_refuses_a_changed_placement(monkeypatch, tmp_path):
    changed = tmp_path / "dll_analog.sp"
    changed.write_text(loop.PARENTS[1].read_text().replace("Xbias vctl vbn vbp", "Xbias vctl vbn2 vbp"))
    monkeypatch.setattr(loop, "PARENTS", [loop.PARENTS[0], changed])
    with pytest.raises(BenchError, match="line_bias"):
        loop.start_deck(START_CONDITIONS, START_CASE, "agree_start")


def test_start_state_keeps_the_pump_and_bias_nodes(monkeypatch, tmp_path):
    import titratedtaps.mismatch
    monkeypatch.setattr(loop, "run_ngspice", lambda *arguments, **options: "")
    solved = {"vctl": 0.42, "vdd": 0.7, "up": 0.0, "icp2": 0.7, "vbn": 0.37, "vbp": 0.29, "xpump.vrep": 0.425,
              "xpump.vtrim": 0.4, "xpump.vdum": 0.42, "xbias.high_tap": 0.57}
    monkeypatch.setattr(titratedtaps.mismatch, "final_state", lambda path: solved)
    state = loop.start_state(START_CONDITIONS, START_CASE, tmp_path, "agree_start")
    assert state == {"xdll.vbn": 0.37, "xdll.vbp": 0.29, "xdll.xpump.vrep": 0.425, "xdll.xpump.vtrim": 0.4,
                     "xdll.xpump.vdum": 0.42, "xdll.xbias.high_tap": 0.57}


def test_start_state_without_the_replica_fails(monkeypatch, tmp_path):
    import titratedtaps.mismatch
    monkeypatch.setattr(loop, "run_ngspice", lambda *arguments, **options: "")
    monkeypatch.setattr(titratedtaps.mismatch, "final_state", lambda path: {"vbn": 0.37, "vbp": 0.29})
    with pytest.raises(BenchError, match="xdll.xpump.vrep"):
        loop.start_state(START_CONDITIONS, START_CASE, tmp_path, "agree_start")


def test_settled_start_adds_the_state_after_the_held_vctl():
    text = loop.deck(START_CONDITIONS, START_CASE, [])
    state = {"xdll.xpump.vtrim": 0.398, "xdll.vbn": 0.3725}
    lines = loop.settled_start(text, state, START_CONDITIONS, START_CASE).splitlines()
    start = lines.index(f".ic v(vctl)={0.6 * VDD:g}")
    added = lines[start + 1:lines.index(next(line for line in lines if line.startswith(".save")))]
    assert added[0] == f".ic v(vdd)={VDD:g}"
    assert f".ic v(c0)={VDD:g}" in added and f".ic v(c0_drive)={VDD:g}" in added and ".ic v(c1)=0" in added
    assert f".ic v(icp2)={VDD:g}" in added and ".ic v(icp0_drive)=0" in added
    assert added[-2:] == [".ic v(xdll.xpump.vtrim)=0.398", ".ic v(xdll.vbn)=0.3725"]
    assert len(lines) == len(text.splitlines()) + len(added)
    assert any(line.startswith(".tran ") and line.endswith(" uic") for line in lines)


def test_settled_start_needs_one_uic_transient():
    text = loop.deck(START_CONDITIONS, START_CASE, [])
    with pytest.raises(BenchError, match="uic"):
        loop.settled_start(text.replace(" uic\n", "\n"), {}, START_CONDITIONS, START_CASE)
    with pytest.raises(BenchError, match="uic"):
        loop.settled_start(text.replace(".ic v(vctl)", "* v(vctl)"), {}, START_CONDITIONS, START_CASE)
