import dataclasses
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from titratedtaps import logic_bench as bench
from titratedtaps.bench import BenchError
from titratedtaps.logic_bench import CaseFailure

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)


def test_count_is_read():
    assert model_bench.count_unknown("clocks on\nunknown_outputs = 12\ndone\n", "log") == 12
    assert model_bench.count_unknown("unknown_outputs = 0\n", "log") == 0


@pytest.mark.parametrize("output", ["", "unknown_outputs = 1\nunknown_outputs = 0\n", "unknown_outputs = x\n",
                                    "unknown_outputs=3\n"])
def test_missing_repeated_or_garbled_count_fails(output):
    with pytest.raises(BenchError):
        model_bench.count_unknown(output, "log")


def test_every_rtl_file_is_compiled_package_first():
    names = [path.name for path in model_bench.SOURCES]
    assert names[0] == "dll_control_pkg.sv"
    assert set(names) == {path.name for path in (ROOT / "logic" / "dll_control").glob("*.sv")}


def test_start_after_a_reference_loss_releases_on_the_first_high(tmp_path):
    binary = model_bench.icarus_binary(ROOT / "tests" / "cases" / "logic_restart.sv", tmp_path)

    # edges from the sequencer's release from reset, or from the restart's preset, to pfd_en
    for options, log in (([], "logic_restart.log"), (["+late_hold"], "logic_restart_late_hold.log")):
        output = model_bench.run([model_bench.tool("vvp"), "-n", str(binary), *options], tmp_path, log)
        counts = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
        assert counts == {"reset": "4", "restart": "4", "loss": "1", "loss_late_hi": "3",
                          "declared_running": "1", "loss_declared_late": "1"}, options


# LOGIC BENCH CASES

NS = 1e-9
VDD = 0.7
TABLE = tuple(range(15, -1, -1))


@dataclasses.dataclass
class Result:
    time_s: np.ndarray
    vctl: np.ndarray
    code: tuple = ((0.0, 0),)
    icp: tuple = ((0.0, 15),)
    preset: tuple = ((0.0, 0),)
    pfd_en: tuple = ((0.0, 0),)
    locked: tuple = ((0.0, 0),)
    reads: tuple = ()
    simulated_s: float = 1e-6
    cpu_s: float = 1.0
    signals: dict = dataclasses.field(default_factory=dict)


def flat(level, end_s=1e-6):
    time_s = np.linspace(0, end_s, 4001)
    return time_s, np.full_like(time_s, level * VDD)


def climb(spacings, low_after, frequency_hz=2.0e9, lock_cycles=100):
    """A search from code 0 stepping up after each of spacings (reference cycles), each step with
    a preset to the supply for 16 cycles, vctl in the window until low_after cycles, below it
    after, and lock lock_cycles after the last step."""
    period = 1 / frequency_hz
    starts = list(100 * NS + np.cumsum([0, *spacings]) * period)
    lock_s = starts[-1] + lock_cycles * period
    time_s = np.arange(0, lock_s + 50 * period, period / 4)
    vctl = np.full_like(time_s, 0.1 * VDD)
    for start, low in zip(starts, low_after):
        after = time_s - start
        vctl[(after >= 0) & (after < 16 * period)] = VDD
        vctl[(after >= 16 * period) & (after < low * period)] = 0.4 * VDD
    vctl[time_s >= lock_s - 20 * period] = 0.4 * VDD
    code = ((0.0, 0), *((start, band + 1) for band, start in enumerate(starts)))
    icp = tuple((when, TABLE[band]) for when, band in code)
    preset = ((0.0, 1), (50 * NS, 0), *(item for start in starts for item in ((start, 1), (start + 16 * period, 0))))
    enabled = ((0.0, 0), (50 * NS, 1), *(item for start in starts for item in ((start, 0), (start + 16 * period, 1))))
    return Result(time_s, vctl, code=code, icp=icp, preset=preset, pfd_en=enabled,
                  locked=((0.0, 0), (lock_s, 1)), simulated_s=float(time_s[-1]))


def test_pool_size_from_the_environment():
    assert bench.pool_size({}) == bench.WORKERS
    assert bench.pool_size({bench.WORKERS_VARIABLE: "1"}) == 1
    for garbled in ("0", "-2", "two", "", "1.5"):
        with pytest.raises(BenchError):
            bench.pool_size({bench.WORKERS_VARIABLE: garbled})


def test_search_without_restart():
    result = climb([32, 32], [20] * 3)
    assert bench.check_no_restart(result, 1e-6) == []
    restarted = dataclasses.replace(result, preset=result.preset + ((190 * NS, 1), (195 * NS, 0)))
    assert any("without a step up" in failure for failure in bench.check_no_restart(restarted, 1e-6))
    back = dataclasses.replace(result, code=result.code + ((200 * NS, 0),))
    assert any("search went" in failure for failure in bench.check_no_restart(back, 1e-6))
    assert bench.check_no_restart(dataclasses.replace(result, pfd_en=((0.0, 0),)), 1e-6)


def dropped(preset=True, cleared_s=420 * NS, relock_s=600 * NS):
    """Locked on band 6 at 3.2 GHz, a dropout from 300 to 400 ns, then a step up at 420 ns with its
    preset and a release 16 reference cycles later."""
    step_s, release_s = 420 * NS, 425 * NS
    presets = ((0.0, 0), (step_s, 1), (release_s, 0)) if preset else ((0.0, 0),)
    return Result(*flat(0.3), code=((0.0, 6), (step_s, 7)), preset=presets,
                  pfd_en=((0.0, 1), (step_s, 0), (release_s, 1)),
                  locked=((0.0, 0), (100 * NS, 1), (cleared_s, 0), (relock_s, 1)))


def test_dropout_step_clears_locked_and_presets():
    stop = (300 * NS, 400 * NS)
    assert bench.check_dropout(dropped(), stop, 8, 3.2e9) == []
    assert any("did not preset" in failure for failure in bench.check_dropout(dropped(preset=False), stop))
    assert any("locked held" in failure for failure in bench.check_dropout(dropped(cleared_s=450 * NS), stop))
    # 8 logic cycles at 3.2 GHz are 20 ns after the release at 425 ns
    assert bench.check_dropout(dropped(relock_s=446 * NS), stop, 8, 3.2e9) == []
    assert any("lock count" in failure for failure in bench.check_dropout(dropped(relock_s=444 * NS), stop, 8, 3.2e9))


def test_watchdog_premise_of_the_drift_case():
    result = Result(*flat(0.3), pfd_en=((0.0, 0), (100 * NS, 1)), simulated_s=1000 * NS,
                    locked=((0.0, 0), (300 * NS, 1), (400 * NS, 0), (500 * NS, 1)))
    assert bench.check_outlasts_watchdog(result, 2.0e9, 74) == []  # 75 logic cycles out of lock
    assert bench.check_outlasts_watchdog(result, 2.0e9, 76)


def test_speed_step_follows_the_step_into_the_band():
    result = climb([32] * 8, [20] * 9)
    into = result.code[8][0]
    step = bench.SpeedStep(8, 1.2, 2.0e9)
    profile = step(result)
    assert profile[-1][1] == 1.2 and profile[1] == (step.start_s, 1.0)
    assert into + 0.5 * NS < step.start_s < into + 1.5 * NS
    assert step.start_s < step.end_s < into + 4.5 * NS  # within the logic cycle after the step
    with pytest.raises(CaseFailure):
        bench.SpeedStep(12, 1.2, 2.0e9)(result)


def test_faster_band_held_one_step():
    result = climb([32] * 8, [20] * 9)
    step = bench.SpeedStep(8, 1.2, 2.0e9)
    step(result)
    assert bench.check_faster_band(result, TABLE, VDD, 2.0e9, step, 9) == []
    assert any("locked on band 9, not 10" in failure
               for failure in bench.check_faster_band(result, TABLE, VDD, 2.0e9, step, 10))
    late = climb([32] * 7 + [40], [20] * 9)
    assert any("band 8 held for 40.00" in failure
               for failure in bench.check_faster_band(late, TABLE, VDD, 2.0e9, step, 9))
    early = bench.SpeedStep(8, 1.2, 2.0e9)
    early.start_s, early.end_s = result.code[8][0] - NS, result.code[8][0] + NS
    with pytest.raises(CaseFailure):
        bench.check_faster_band(result, TABLE, VDD, 2.0e9, early, 9)
    slow = bench.SpeedStep(8, 1.2, 2.0e9)
    slow.start_s, slow.end_s = result.code[8][0] + NS, result.code[8][0] + 10 * NS  # past the release at 8 ns
    with pytest.raises(CaseFailure):
        bench.check_faster_band(result, TABLE, VDD, 2.0e9, slow, 9)


def test_high_read_after_a_release():
    result = climb([32], [20] * 2)
    release = result.pfd_en[-1][0]  # 16 cycles after the step at 116 ns
    held = dataclasses.replace(result, signals={"hi": ((0.0, 0), (release - NS, 1), (release + 7 * NS, 0))})
    assert bench.check_high_ignored(held, 2.0e9) == []
    short = dataclasses.replace(result, signals={"hi": ((0.0, 0), (release - NS, 1), (release + 5 * NS, 0))})
    assert bench.check_high_ignored(short, 2.0e9)
    with pytest.raises(CaseFailure):
        bench.check_high_ignored(result, 2.0e9)


def test_follower_runs_with_the_speed_from_its_leader(monkeypatch, tmp_path):
    started = []

    def fake_run(fit, folder, run):
        started.append(run.name)
        if run.name == "broken":
            raise BenchError("no deck")
        return {"name": run.name, "speed": run.speed}

    monkeypatch.setattr(bench, "run_one", fake_run)
    runs = [bench.Run("first", 2e9, 1e-7, None), bench.Run("broken", 2e9, 2e-7, None),
            bench.Run("second", 2e9, 1e-7, None, follows="first", speed_after=lambda result: 1.5),
            bench.Run("orphan", 2e9, 1e-7, None, follows="broken", speed_after=lambda result: 1.5),
            bench.Run("stray", 2e9, 1e-7, None, follows="missing", speed_after=lambda result: 1.5)]
    results = bench.run_all({}, tmp_path, runs, workers=2)
    assert results["second"] == {"name": "second", "speed": 1.5}
    assert started.index("second") > started.index("first")
    for name in ("broken", "orphan", "stray"):
        assert isinstance(results[name], BenchError)
    assert "orphan" not in started and "stray" not in started


def test_relock_stop_holds_a_whole_meter_window():
    assert bench.RELOCK_STOP_CYCLES >= 2 * bench.METER_CYCLES + 2
    assert bench.RELOCK_STOP_CYCLES > bench.RELOCK_WATCHDOG + 6


def test_code8_runs_from_the_typical_fit():
    fit = json.loads((ROOT / "tests" / "cases" / "model_fit_tt.json").read_text())
    setting = bench.Setting(fit, fit["vdd"], TABLE, 8, 16)
    runs, cases = bench._code8_cases(setting)
    assert [run.name for run in runs] == ["code8_reach", "code8_faster"]
    assert runs[1].follows == "code8_reach" and runs[1].speed_after.band == 8
    factor, low = runs[1].speed_after.factor, 0.25 * fit["vdd"]
    reach = {code: bench.model_deck.delay_d5(fit, code, low) for code in (7, 8, 9)}
    period = 1 / runs[0].frequency_hz
    assert reach[7] < period < reach[9] / factor
    assert reach[8] / factor < reach[7] / 1.03
    assert [case.name for case in cases] == ["code8_reach", "code8_faster"]


def test_slow_descent_dips_band_1_short_of_the_period():
    fit = json.loads((ROOT / "tests" / "cases" / "model_fit_tt.json").read_text())
    setting = bench.Setting(fit, fit["vdd"], TABLE, 8, 16)
    runs, cases = bench._search_cases(setting)
    assert [run.name for run in runs] == ["slow_cells", "slow_descent"]
    dip = runs[1].speed_after
    assert runs[1].follows == "slow_cells" and dip.band == 1 and dip.speed == bench.SLOW_SPEED
    supply = bench.model_deck.delay_d5(fit, 1, fit["vdd"]) / (dip.speed * dip.factor)
    assert supply * runs[1].frequency_hz == pytest.approx(bench.DIP_DELAY)
    assert [case.name for case in cases] == ["slow_cells", "slow_descent"]


def test_top_band_cases_hold_the_fast_run_to_the_budget():
    fit = json.loads((ROOT / "tests" / "cases" / "model_fit_tt.json").read_text())
    setting = bench.Setting(fit, fit["vdd"], TABLE, 8, 16)
    runs, cases = bench._top_band_cases(setting)
    assert [(case.name, case.run) for case in cases] == [
        ("fast_cells", "fast_cells"), ("code15_edge", "code15_edge"), ("search_budget", "fast_cells"),
        ("search_gear", "fast_cells")]
    fast = runs[0]
    band = bench.landing_code(fit, 2.0e9, bench.FAST_SPEED)
    budget_s = bench.RESET_RELEASE_S + bench.lock_budget_cycles(band, 8) / 2.0e9
    assert fast.stop_s > budget_s
