import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from titratedtaps import logic_bench as bench
from titratedtaps.bench import BenchError
from titratedtaps.logic_bench import CaseFailure

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
NS = 1e-9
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


def flat(level, end_s=1e-6):
    time_s = np.linspace(0, end_s, 2001)
    return time_s, np.full_like(time_s, level)


# RESET VALUES

def test_reset_counts_are_read():
    assert bench.reset_counts((CASES / "logic_package_counts.sv").read_text()) == (12, 20)


def test_reset_counts_of_the_rtl_package_parse():
    lock_count, watchdog = bench.reset_counts()
    assert 0 <= lock_count <= 255 and 0 < watchdog <= 255


@pytest.mark.parametrize("name", ["logic_package_twice.sv", "logic_package_wide.sv", "logic_package_missing.sv"])
def test_garbled_package_fails(name):
    with pytest.raises(BenchError):
        bench.reset_counts((CASES / name).read_text())


def test_pump_register_puts_the_even_band_low():
    table = tuple(range(16))
    assert bench.pump_register(table, 4) == 0x10
    assert bench.pump_register(table, 11) == 0xFE


# REGISTER DECODE

def test_status_bits():
    assert bench.decode_status(0x4B) == bench.Status(True, True, False, True, 4)
    assert bench.decode_status(0x54) == bench.Status(False, False, True, False, 5)
    assert bench.decode_status(0x02) == bench.Status(False, True, False, False, 0)


def test_code_register_and_pattern():
    assert bench.decode_code(0x184) == (4, 0b11000)
    assert bench.pattern_good(0b11000)
    band, q = bench.decode_code(0x1A7)
    assert band == 7 and not bench.pattern_good(q)  # q2 high: two periods
    assert not bench.pattern_good(0b01001)  # q1 high
    assert bench.pattern_good(0b00100 | 0b01000)  # q3 is not judged


@pytest.mark.parametrize("value", [-1, 0x10000, None, "3", 1.5, True])
def test_garbled_register_value_fails(value):
    with pytest.raises(CaseFailure):
        bench.decode_status(value)


# STEP FUNCTIONS

def test_flag_sequence():
    locked = [(0.0, 0), (100 * NS, 1), (200 * NS, 0), (300 * NS, 1)]
    assert bench.sequence(locked) == [0, 1, 0, 1]
    assert bench.rises(locked) == [100 * NS, 300 * NS]
    assert bench.falls(locked) == [200 * NS]
    assert bench.value_at(locked, 200 * NS) == 0 and bench.value_at(locked, 199 * NS) == 1
    assert bench.sequence(locked, 150 * NS) == [1, 0, 1]
    assert bench.changes(locked, 150 * NS, 250 * NS) == [(200 * NS, 1, 0)]


def test_steps_drop_leading_unknowns():
    result = Result(*flat(0.3), code=((0.0, None), (2 * NS, 0), (50 * NS, 1)))
    assert bench.checked_steps(result, "code") == [(2 * NS, 0), (50 * NS, 1)]


@pytest.mark.parametrize("code", [(), ((0.0, 0), (5 * NS, None)), ((5 * NS, 0), (1 * NS, 1)), ((0.0, -1),),
                                  ((0.0, None),), ((math.nan, 0),), ((0.0, 1.5),), ((0.0,),)])
def test_garbled_steps_fail(code):
    with pytest.raises(CaseFailure):
        bench.checked_steps(Result(*flat(0.3), code=code), "code")


def test_step_spacings_in_reference_cycles():
    code = [(0.0, 0), (100 * NS, 1), (116 * NS, 2), (136 * NS, 3)]
    assert bench.step_spacings(code, 2.0e9) == pytest.approx([32, 40])
    assert bench.step_spacings(code, 2.0e9, end_s=120 * NS) == pytest.approx([32])


@pytest.mark.parametrize("change", [dict(vctl=np.array([0.1, np.nan])), dict(time_s=None),
                                    dict(reads=((NS, 16, 0),)), dict(reads=((NS, 2, None),)), dict(reads=((NS, 2),)),
                                    dict(locked=None), dict(simulated_s=0.0)])
def test_garbled_result_fails(change):
    fields = dict(time_s=np.array([0.0, NS]), vctl=np.array([0.1, 0.2]))
    fields.update(change)
    with pytest.raises(CaseFailure):
        bench.checked_result(Result(**fields))


def test_cut_hides_what_came_later():
    result = Result(*flat(0.3), locked=((0.0, 0), (100 * NS, 1), (300 * NS, 0)),
                    reads=((50 * NS, 2, 0), (400 * NS, 2, 2)))
    cut = bench.Cut(result, 200 * NS)
    assert bench.sequence(bench.checked_steps(cut, "locked")) == [0, 1]
    assert bench.reads_of(cut, bench.STATUS) == [(50 * NS, 0)]
    assert cut.simulated_s == 200 * NS


# SEARCH SPACING

def search(spacings, low_after, frequency_hz=2.0e9):
    """Steps up after each of spacings (reference cycles), with vctl preset to the supply for 16
    cycles after each step, then in the window until low_after cycles and below it after."""
    period = 1 / frequency_hz
    starts = list(100 * NS + np.cumsum([0, *spacings]) * period)
    time_s = np.arange(0, starts[-1] + 200 * period, period / 4)
    vctl = np.full_like(time_s, 0.1 * VDD)
    for start, low in zip(starts, low_after):
        after = time_s - start
        vctl[(after >= 0) & (after < 16 * period)] = VDD
        vctl[(after >= 16 * period) & (after < low * period)] = 0.4 * VDD
    code = [(0.0, 0)] + [(start, index + 1) for index, start in enumerate(starts)]
    return Result(time_s, vctl, code=tuple(code), simulated_s=float(time_s[-1]))


def test_steps_32_cycles_apart_pass():
    assert bench.check_spacing(search([32, 32, 32], [20] * 4), 2.0e9, VDD) == []


def test_steps_one_logic_cycle_late_fail():
    failures = bench.check_spacing(search([40, 40, 40], [20] * 4), 2.0e9, VDD)
    assert failures and "40.00" in failures[0]


def test_step_early_fails():
    assert bench.check_spacing(search([24, 32, 32], [20] * 4), 2.0e9, VDD)


def test_step_waiting_for_the_window_edge():
    # vctl still in the window at the samples 24 and 32 cycles after the step, below at 40
    assert bench.check_spacing(search([32, 48, 32], [20, 36, 20, 20]), 2.0e9, VDD) == []
    assert bench.check_spacing(search([32, 56, 32], [20, 36, 20, 20]), 2.0e9, VDD)
    assert bench.check_spacing(search([48, 48], [36, 36, 36]), 2.0e9, VDD)  # none 32 apart


def test_too_few_steps_fail():
    with pytest.raises(CaseFailure):
        bench.check_spacing(search([], [20]), 2.0e9, VDD)


# LOCK FROM RESET

def locked_result(**change):
    time_s, vctl = flat(0.3)
    fields = dict(time_s=time_s, vctl=vctl,
                  code=((0.0, 0), (100 * NS, 1), (116 * NS, 2)), icp=((0.0, 15), (100 * NS, 14), (116 * NS, 13)),
                  pfd_en=((0.0, 0), (30 * NS, 1)), locked=((0.0, 0), (200 * NS, 1)),
                  reads=((50 * NS, 2, 0x20), (400 * NS, 2, 0x41), (410 * NS, 3, 0x182)))
    fields.update(change)
    return Result(**fields)


def check_lock(result):
    return bench.check_lock(result, TABLE, VDD, 2.0e9, bench.TYPICAL_BUS_S)


def test_lock_passes():
    assert check_lock(locked_result()) == []


@pytest.mark.parametrize("change, seen", [
    (dict(icp=((0.0, 15), (100 * NS, 14), (116 * NS, 14))), "icp 14"),
    (dict(reads=((50 * NS, 2, 0x24), (400 * NS, 2, 0x41), (410 * NS, 3, 0x182))), "calibration failed"),
    (dict(reads=((400 * NS, 2, 0x43), (410 * NS, 3, 0x182))), "status read 0x0043"),
    (dict(reads=((400 * NS, 2, 0x41), (410 * NS, 3, 0x183))), "code register"),
    (dict(reads=((400 * NS, 2, 0x41), (410 * NS, 3, 0x1A2))), "code register"),
    (dict(vctl=flat(0.6)[1]), "outside the window"),
    (dict(locked=((0.0, 0), (200 * NS, 1), (500 * NS, 0))), "locked fell"),
    (dict(locked=((0.0, 0),)), "never rose"),
])
def test_lock_fails(change, seen):
    failures = check_lock(locked_result(**change))
    assert any(seen in failure for failure in failures), failures


def test_icp_leaves_the_search_setting_on_the_lock_edge():
    geared = ((0.0, 15), (200 * NS, 13))
    assert check_lock(locked_result(icp=geared)) == []
    late = ((0.0, 15), (200 * NS, 15), (201 * NS, 13))
    assert any("icp 15" in failure for failure in check_lock(locked_result(icp=late)))
    moved = ((0.0, 15), (200 * NS, 13), (300 * NS, 12))
    assert any("icp moved to 12" in failure for failure in check_lock(locked_result(icp=moved)))


def test_lock_without_a_late_read_fails():
    with pytest.raises(CaseFailure):
        check_lock(locked_result(reads=((250 * NS, 2, 0x41), (260 * NS, 3, 0x182))))


def test_judge_reports_a_failed_or_missing_run():
    case = bench.Case("lock", "run", check_lock)
    assert bench.judge(case, {"run": locked_result()}) == ([], None)
    assert "run run failed: boom" in bench.judge(case, {"run": BenchError("boom")})[0][0]
    assert bench.judge(case, {})[0] == ["no result"]
    assert bench.judge(case, {"run": locked_result(vctl=np.full(2001, np.nan))})[0]


# OTHER CHECKS

def test_refused_reference():
    reads = ((300 * NS, 14, 0x0907), (500 * NS, 2, 0x54))
    assert bench.check_refused(Result(*flat(0.7), reads=reads), 0x0907) == []
    assert bench.check_refused(Result(*flat(0.7), reads=reads, locked=((0.0, 0), (400 * NS, 1))), 0x0907)
    assert bench.check_refused(Result(*flat(0.7), reads=((300 * NS, 14, 0x0907), (500 * NS, 2, 0x20))), 0x0907)
    assert bench.check_refused(Result(*flat(0.7), reads=reads), 0x0908)


def test_reference_stop():
    stop = (300 * NS, 350 * NS)
    locked = ((0.0, 0), (100 * NS, 1), (310 * NS, 0), (450 * NS, 1))
    reads = ((345 * NS, 2, 0x0A), (900 * NS, 2, 0x43))
    result = Result(*flat(0.3), locked=locked, reads=reads)
    assert bench.check_stop(result, stop, 4.0e9, 1e-9, 16) == []
    held = Result(*flat(0.3), locked=((0.0, 0), (100 * NS, 1)), reads=reads)
    assert any("did not clear" in failure for failure in bench.check_stop(held, stop, 4.0e9, 1e-9, 16))
    unread = Result(*flat(0.3), locked=locked, reads=((345 * NS, 2, 0x02), (900 * NS, 2, 0x43)))
    assert bench.check_stop(unread, stop, 4.0e9, 1e-9, 16)


def test_lost_is_due_after_the_watchdog_count():
    assert bench.lost_after_s(100 * NS, 4.0e9, 1e-9, 16) == pytest.approx(128 * NS)


def test_landing_on_a_band():
    code = tuple([(0.0, 0)] + [((100 + 16 * band) * NS, band) for band in range(1, 10)])
    icp = tuple((when, TABLE[band]) for when, band in code)
    result = Result(*flat(0.3), code=code, icp=icp, locked=((0.0, 0), (400 * NS, 1)))
    assert bench.check_landing(result, TABLE, VDD, 9) == []
    assert bench.check_landing(result, TABLE, VDD, 10)
    back = code[:-1] + ((240 * NS, 7), (260 * NS, 9))
    icp = tuple((when, TABLE[band]) for when, band in back)
    assert any("search went" in failure for failure in
               bench.check_landing(Result(*flat(0.3), code=back, icp=icp, locked=((0.0, 0), (400 * NS, 1))),
                                   TABLE, VDD, 9))


def drifting(**change):
    fields = dict(time_s=flat(0.3)[0], vctl=flat(0.3)[1],
                  code=((0.0, 0), (100 * NS, 11), (500 * NS, 10), (700 * NS, 9)),
                  preset=((0.0, 1), (90 * NS, 0)), locked=((0.0, 0), (200 * NS, 1), (500 * NS, 0), (600 * NS, 1),
                                                           (700 * NS, 0), (800 * NS, 1)),
                  reads=((950 * NS, 2, 0x41),))
    fields.update(change)
    return Result(**fields)


def test_drift_steps():
    assert bench.check_drift(drifting(), 2.0e9, 10e-9, 400 * NS) == []
    restarted = drifting(preset=((0.0, 1), (90 * NS, 0), (650 * NS, 1), (660 * NS, 0)))
    assert any("preset rose" in failure for failure in bench.check_drift(restarted, 2.0e9, 10e-9, 400 * NS))
    sticky = drifting(reads=((950 * NS, 2, 0x43),))
    assert any("sticky" in failure for failure in bench.check_drift(sticky, 2.0e9, 10e-9, 400 * NS))
    once = drifting(code=((0.0, 0), (100 * NS, 11), (500 * NS, 10)))
    assert bench.check_drift(once, 2.0e9, 10e-9, 400 * NS)


def test_out_of_lock_cycles():
    result = drifting(pfd_en=((0.0, 0), (100 * NS, 1)), simulated_s=1000 * NS,
                      locked=((0.0, 0), (300 * NS, 1), (400 * NS, 0), (500 * NS, 1)))
    assert bench.unlocked_logic_cycles(result, 2.0e9) == pytest.approx(75)


def test_lock_count_is_held():
    code = ((0.0, 0), (100 * NS, 1))
    result = Result(*flat(0.3), code=code, locked=((0.0, 0), (100 * NS + 100 * 4 * NS, 1)))
    assert bench.check_lock_count(result, 2.0e9, 100) == []
    assert bench.check_lock_count(result, 2.0e9, 101)


def test_dropout():
    stop = (300 * NS, 400 * NS)
    assert bench.check_dropout(Result(*flat(0.3), locked=((0.0, 0), (100 * NS, 1), (420 * NS, 0),
                                                          (600 * NS, 1))), stop) == []
    assert bench.check_dropout(Result(*flat(0.3), locked=((0.0, 0), (100 * NS, 1))), stop)
    assert bench.check_dropout(Result(*flat(0.3), locked=((0.0, 0), (100 * NS, 1), (420 * NS, 0))), stop)


# SEARCH BUDGET AND GEAR

def test_lock_budget_counts_the_plan():
    assert bench.lock_budget_cycles(15, 8) == 672
    assert bench.lock_budget_cycles(10, 8) == 512
    assert bench.lock_budget_cycles(0, 0) == 56 + 72 + 8


def budget_result(lock_cycles, icp=None):
    lock_s = bench.RESET_RELEASE_S + lock_cycles / 2.0e9
    code = tuple([(0.0, 0)] + [((50 + 16 * band) * NS, band) for band in range(1, 16)])
    return Result(*flat(0.3), code=code, icp=icp or ((0.0, 0), (1.5 * NS, 15), (lock_s, TABLE[15])),
                  locked=((0.0, 0), (lock_s, 1)))


def test_search_budget():
    assert bench.check_search_budget(budget_result(640), 2.0e9, 15, 8) == []
    assert bench.check_search_budget(budget_result(672), 2.0e9, 15, 8) == []
    failures = bench.check_search_budget(budget_result(680), 2.0e9, 15, 8)
    assert failures and "over the budget of 672" in failures[0]
    assert bench.check_search_budget(budget_result(640), 2.0e9, 14, 8) == []
    assert bench.check_search_budget(budget_result(640), 2.0e9, 13, 8)
    assert bench.check_search_budget(budget_result(640), 4.0e9, 15, 8)  # 640 cycles at 2 GHz are 1280 at 4 GHz
    unlocked = dataclasses.replace(budget_result(640), locked=((0.0, 0),))
    assert "never rose" in bench.check_search_budget(unlocked, 2.0e9, 15, 8)[0]


def test_search_gear():
    assert bench.check_search_gear(budget_result(640), TABLE, VDD) == []
    lock_s = bench.RESET_RELEASE_S + 640 / 2.0e9
    tabled = ((0.0, 15), (100 * NS, 14), (116 * NS, 13), (lock_s, TABLE[15]))
    assert "icp went [15, 14, 13]" in bench.check_search_gear(budget_result(640, tabled), TABLE, VDD)[0]
    stuck = ((0.0, 15),)
    assert any("pump table gives" in failure for failure in
               bench.check_search_gear(budget_result(640, stuck), TABLE, VDD))
    unlocked = dataclasses.replace(budget_result(640), locked=((0.0, 0),))
    assert bench.check_search_gear(unlocked, TABLE, VDD)


def test_speed_dip_spans_the_first_sample_after_the_release():
    result = Result(*flat(0.3), code=((0.0, 0), (100 * NS, 1), (140 * NS, 2)),
                    pfd_en=((0.0, 0), (50 * NS, 1), (100 * NS, 0), (104 * NS, 1)))
    dip = bench.SpeedDip(1, 0.8, 0.5, 4.0e9)
    profile = dip(result)
    assert [value for _, value in profile] == pytest.approx([0.8, 0.8, 0.4, 0.4, 0.8])
    times = [when for when, _ in profile]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert 100 * NS < dip.start_s < 101 * NS
    assert 106 * NS < dip.end_s < 107 * NS  # past the sample 8 cycles after the release
    with pytest.raises(CaseFailure):
        bench.SpeedDip(3, 0.8, 0.5, 4.0e9)(result)
    with pytest.raises(CaseFailure):
        bench.SpeedDip(2, 0.8, 0.5, 4.0e9)(result)  # band 2 never released


# STIMULUS

def test_meter_counts_and_range_register():
    assert bench.meter_counts(1e-9, 4.0e9) == (7, 9)
    assert bench.meter_counts(1e-9, 3.3e9) == (6, 7)
    assert bench.range_register(1e-9) == 9 << 8 | 3
    assert bench.range_refuses(bench.range_register(1e-9), 1e-9, 5.5e9)
    assert not bench.range_refuses(bench.range_register(1e-9), 1e-9, 4.0e9)


@pytest.mark.parametrize("bus_period_s, refused, accepted", [
    (bench.BELOW_BUS_S, 1.5e9, 2.0e9), (bench.ABOVE_BUS_S, 5.5e9, 4.0e9), (bench.RELOCK_BUS_S, None, 4.0e9)])
def test_range_settings_part_the_references(bus_period_s, refused, accepted):
    value = bench.range_register(bus_period_s)
    assert not bench.range_refuses(value, bus_period_s, accepted)
    if refused:
        assert bench.range_refuses(value, bus_period_s, refused)


def test_timeline_keeps_every_operation_in_its_own_cycle():
    timeline = bench.Timeline(10e-9)
    first = timeline.write(0.0, bench.LOCK_COUNT, 32)
    second = timeline.read(0.0, bench.LOCK_COUNT)
    assert second - first == pytest.approx(10e-9)
    timeline.poll(500e-9, 20e-9)
    slots = sorted(timeline.taken)
    assert len(slots) == len(set(slots))
    assert slots[-1] * 10e-9 + timeline.first <= 500e-9 - 3 * 10e-9 + 1e-15
    last_two = {timeline.taken[slot][1] for slot in slots[-2:]}
    assert last_two == {bench.STATUS, bench.CODE_REGISTER}


def test_band_stepped_through_costs_one_step():
    assert bench.check_step_through(search([32, 32, 32], [20] * 4), 2.0e9, VDD, 2) == []
    assert bench.check_step_through(search([32, 40, 32], [20] * 4), 2.0e9, VDD, 2)
    assert bench.check_step_through(search([32, 32, 32], [20] * 4), 2.0e9, VDD, 7)


def test_breakpoints_stay_off_the_reference_edges():
    assert bench.between_edges(100.1e-9, 4.0e9) == pytest.approx(100.0625e-9)
    assert bench.between_edges(100.0e-9, 4.0e9) == pytest.approx(100.0625e-9)
