import copy
import math
import re

import numpy as np
import pytest

from titratedtaps import model_deck
from titratedtaps.bench import BenchError


def known_fit():
    fractions = [index / 20 for index in range(21)]
    return {
        "corner": "tt", "vdd": 0.7,
        "delay": {
            "fractions": fractions,
            "shape0": [1.5 - fraction for fraction in fractions],
            "shape1": [2.0 - 2 * fraction for fraction in fractions],
            "a": [100e-12 + code * 10e-12 for code in range(16)],
            "b": [50e-12 + code * 1e-12 for code in range(16)],
            "corrections": [[0.0] * 4 for _ in range(16)],
        },
        "swing": {"share": 0.8, "width": 0.6, "skew": 0.02, "delay_scale": 0.85, "edge_loss": 1.3},
        "bias": {"fractions": [index / 10 for index in range(11)], "tau": [70e-12] * 5 + [60e-12] * 6},
        "pump": {"unit": 4.2e-6, "fractions": [index / 10 for index in range(11)],
                 "up": [0.75 + 0.025 * index for index in range(11)], "dn": [1.0] * 11,
                 "switch_tau": 11e-12,
                 "recovery": {"top": 4.0, "knee": 0.8, "width": 0.1, "tau": 2e-9, "rise": 1e-9}},
        "pfd": {"reset_overlap": 11e-12},
        "sampler": {"setup": 10e-12, "hold": 10e-12, "clock_to_q": 30e-12},
        "window": {"low": 0.25, "high": 0.75},
        "loop_capacitor": 60e-15,
    }


def card_values(text, name):
    block = re.search(rf"^\.model {name} \S+\n((?:\+ .*\n)+)", text, re.M)
    assert block, f"no card {name}"
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", block.group(1))}


def parameters(text):
    line = next(line for line in text.splitlines() if line.startswith(".param"))
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}


# CARDS

def test_cell_card_carries_the_fit():
    cell = card_values(model_deck.model_cards(known_fit()), "dll_model_cell")
    assert cell["vdd_fit"] == 0.7
    assert cell["a0"] == pytest.approx(100e-12)
    assert cell["a15"] == pytest.approx(250e-12)
    assert cell["b9"] == pytest.approx(59e-12)
    assert cell["shape0_10"] == pytest.approx(1.0)
    assert cell["shape1_20"] == pytest.approx(0.0, abs=1e-15)
    assert cell["shape1_0"] == pytest.approx(2.0)
    assert cell["swing_share"] == pytest.approx(0.8)
    assert cell["swing_skew"] == pytest.approx(0.02)
    assert cell["delay_scale"] == pytest.approx(0.85)
    assert cell["swing_ramp"] == pytest.approx(model_deck.ramp_time(0.6))
    assert cell["c15_3"] == 0.0
    assert len(cell) == 8 + 16 + 16 + 42 + 64 + 4


def test_timed_cell_differs_only_in_crossing_step():
    text = model_deck.model_cards(known_fit(), crossing_step=0.3e-12)
    plain, timed = card_values(text, "dll_model_cell"), card_values(text, "dll_model_cell_timed")
    assert timed.pop("crossing_step") == pytest.approx(0.3e-12)
    assert timed == plain


def test_pump_lag_and_capacitor_cards():
    text = model_deck.model_cards(known_fit())
    pump = card_values(text, "dll_model_pump")
    assert pump["unit"] == pytest.approx(4.2e-6)
    assert pump["up_0"] == pytest.approx(0.75)
    assert pump["up_10"] == pytest.approx(1.0)
    # a fit with one switch lag gives two alike switches
    assert pump["up_switch_tau"] == pump["dn_switch_tau"] == pytest.approx(11e-12)
    assert pump["up_switch_level"] == pump["dn_switch_level"] == 0.5
    assert pump["recovery_top"] == pytest.approx(4.0)
    assert pump["recovery_knee"] == pytest.approx(0.8)
    assert pump["recovery_tau"] == pytest.approx(2e-9)
    assert pump["recovery_rise"] == pytest.approx(1e-9)
    lag = card_values(text, "dll_model_lag")
    assert lag["tau_0"] == pytest.approx(70e-12)
    assert lag["tau_10"] == pytest.approx(60e-12)
    assert card_values(text, "dll_model_capacitor")["c"] == pytest.approx(60e-15)


def sided_fit():
    fit = known_fit()
    del fit["pump"]["switch_tau"]
    fit["pump"].update(up_switch_tau=9e-12, up_switch_level=0.55, dn_switch_tau=12e-12, dn_switch_level=0.45)
    return fit


def test_pump_card_carries_each_switch():
    pump = card_values(model_deck.model_cards(sided_fit()), "dll_model_pump")
    assert (pump["up_switch_tau"], pump["dn_switch_tau"]) == pytest.approx((9e-12, 12e-12))
    assert (pump["up_switch_level"], pump["dn_switch_level"]) == pytest.approx((0.55, 0.45))
    assert "switch_tau" not in pump


@pytest.mark.parametrize("change", [
    lambda pump: pump.update(dn_switch_level=0.2),
    lambda pump: pump.update(up_switch_level=math.nan),
    lambda pump: pump.update(dn_switch_tau=0.0),
    lambda pump: pump.pop("up_switch_level"),
])
def test_unusable_switch_fails(change):
    fit = sided_fit()
    change(fit["pump"])
    with pytest.raises(BenchError, match="switch"):
        model_deck.model_cards(fit)


def test_xspice_timing():
    values = parameters(model_deck.model_cards(known_fit()))
    assert values["dll_model_reset"] == pytest.approx(11e-12 - model_deck.GATE - model_deck.FLOP_RESET)
    assert values["dll_model_low"] == 0.25 and values["dll_model_high"] == 0.75

    # the two samples sit at ph0 - setup and ph0 + hold
    data, early, late = values["dll_model_data_delay"], values["dll_model_early_clock"], values["dll_model_late_clock"]
    assert early - data == pytest.approx(-10e-12)
    assert late - data == pytest.approx(10e-12)
    total = (model_deck.BRIDGE + late + model_deck.DECIDE_CLOCK + values["dll_model_decide_delay"]
             + model_deck.FLOP_OUTPUT)
    assert total == pytest.approx(30e-12)


def test_negative_hold_keeps_every_delay_positive():
    fit = known_fit()
    fit["sampler"]["hold"] = -4e-12
    values = parameters(model_deck.model_cards(fit))
    assert min(values[f"dll_model_{key}"] for key in ("data_delay", "early_clock", "late_clock")) > 0
    assert values["dll_model_late_clock"] - values["dll_model_data_delay"] == pytest.approx(-4e-12)


# DELAY FORMULA

def test_delay_follows_the_knots():
    fit = known_fit()
    assert model_deck.delay_d5(fit, 3, 0.35) == pytest.approx(130e-12 * 1.0 + 53e-12)
    assert model_deck.delay_d5(fit, 12, 0.175) == pytest.approx(220e-12 * 1.5 + 62e-12)
    # a linear shape stays linear between the knots and beyond the ends
    assert model_deck.delay_d5(fit, 0, 0.7 * 0.333) == pytest.approx(100e-12 * (1.5 - 0.333) + 50e-12)
    assert model_deck.delay_d5(fit, 0, 0.77) == pytest.approx(100e-12 * 0.4 + 50e-12)


def test_correction_moves_the_delay_at_its_knot_only():
    fit = known_fit()
    before = [model_deck.delay_d5(fit, 7, fraction * 0.7) for fraction in (0.25, 0.3, 0.5, 0.75)]
    fit["delay"]["corrections"][7] = [2e-12, 0.0, 0.0, -1e-12]
    after = [model_deck.delay_d5(fit, 7, fraction * 0.7) for fraction in (0.25, 0.3, 0.5, 0.75)]
    assert after[0] - before[0] == pytest.approx(2e-12, abs=1e-18)
    assert after[1] == pytest.approx(before[1], abs=1e-18)
    assert after[2] == pytest.approx(before[2], abs=1e-18)
    assert after[3] - before[3] == pytest.approx(-1e-12, abs=1e-18)
    assert model_deck.delay_d5(fit, 6, 0.25 * 0.7) == pytest.approx(160e-12 * 1.25 + 56e-12)


def test_bump_lifts_the_delay_between_its_ends_only():
    fit = known_fit()
    before = [model_deck.delay_d5(fit, 9, fraction * 0.7) for fraction in (0.3, 0.36, 0.45, 0.5, 0.54, 0.6)]
    fit["delay"]["bump"] = {"low": 0.36, "middle": 0.45, "high": 0.54, "height": -0.02}
    after = [model_deck.delay_d5(fit, 9, fraction * 0.7) for fraction in (0.3, 0.36, 0.45, 0.5, 0.54, 0.6)]
    lift = [later - earlier for earlier, later in zip(before, after)]
    assert lift[0] == lift[1] == lift[4] == lift[5] == pytest.approx(0.0, abs=1e-18)
    assert lift[2] == pytest.approx(-0.02 * 190e-12)
    assert lift[3] == pytest.approx(-0.02 * 190e-12 * (1 - (0.05 / 0.09) ** 2) ** 2)
    # flat at both ends and at the top, so the gain stays continuous
    for fraction in (0.36, 0.45, 0.54):
        assert model_deck.bump(fraction + 1e-6, 0.36, 0.45, 0.54, 1.0) == pytest.approx(
            model_deck.bump(fraction - 1e-6, 0.36, 0.45, 0.54, 1.0), abs=1e-9)
    cell = card_values(model_deck.model_cards(fit), "dll_model_cell")
    assert (cell["bump_low"], cell["bump_middle"], cell["bump_high"]) == pytest.approx((0.36, 0.45, 0.54))
    assert cell["bump_height"] == pytest.approx(-0.02)


def test_shape_is_c1_at_a_knot():
    knots = [math.cos(3 * index / 20) for index in range(21)]
    step = 1e-6
    left = (model_deck.shape(knots, 0.25) - model_deck.shape(knots, 0.25 - step)) / step
    right = (model_deck.shape(knots, 0.25 + step) - model_deck.shape(knots, 0.25)) / step
    assert left == pytest.approx(right, rel=1e-3)
    assert model_deck.shape(knots, 0.25) == pytest.approx(knots[5])


def test_loop_gain():
    fit = known_fit()
    kdl = 100e-12 / 0.7
    assert model_deck.lock_gain(fit, 0, 0.35) == pytest.approx(kdl, rel=1e-6)
    sensitivity = model_deck.period_sensitivity(0.8, 0.02, 0.6)
    assert 0.1 < sensitivity < 0.5
    assert model_deck.delay_gain(fit, 0, 0.35) == pytest.approx(kdl * (1 - sensitivity), rel=1e-6)
    # icp 3 on 4 base units is 7 units
    assert model_deck.loop_gain(fit, 0, 3, 0.35) == pytest.approx(
        4.2e-6 * 7 * kdl * (1 - sensitivity) / 60e-15, rel=1e-6)


def test_period_sensitivity_grows_with_the_swing_share():
    # a longer swing leaves the rail further behind at a short period
    assert model_deck.period_sensitivity(0.5, 0.0, 0.6) < model_deck.period_sensitivity(0.9, 0.0, 0.6)


# BAD FITS

@pytest.mark.parametrize("path", [("bias", "tau"), ("pump", "unit"), ("delay", "a"), ("pfd",), ("swing", "share"),
                                  ("pump", "recovery", "rise"), ("delay", "corrections"),
                                  ("sampler", "hold"), ("window", "low"), ("loop_capacitor",)])
def test_missing_key_fails(path):
    fit = known_fit()
    target = fit
    for key in path[:-1]:
        target = target[key]
    del target[path[-1]]
    with pytest.raises(BenchError, match=path[-1]):
        model_deck.model_cards(fit)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "11p"])
def test_non_finite_value_fails(value):
    fit = known_fit()
    fit["pfd"]["reset_overlap"] = value
    with pytest.raises(BenchError, match="reset_overlap"):
        model_deck.model_cards(fit)


def test_non_finite_table_entry_fails():
    fit = known_fit()
    fit["delay"]["shape1"][7] = math.nan
    with pytest.raises(BenchError, match=r"shape1\[7\]"):
        model_deck.model_cards(fit)


@pytest.mark.parametrize("change", [
    lambda fit: fit["delay"]["a"].pop(),
    lambda fit: fit["pump"]["fractions"].reverse(),
    lambda fit: fit.update(loop_capacitor=-60e-15),
    lambda fit: fit["window"].update(low=0.8),
    lambda fit: fit["pfd"].update(reset_overlap=2e-12),
    lambda fit: fit["sampler"].update(clock_to_q=12e-12),
    lambda fit: fit["swing"].update(share=1.2),
    lambda fit: fit["swing"].update(skew=-0.6),
    lambda fit: fit["pump"]["recovery"].update(top=0.5),
    lambda fit: fit["bias"]["tau"].__setitem__(3, 0.0),
    lambda fit: fit["delay"]["corrections"][4].pop(),
    lambda fit: fit["delay"].update(bump={"low": 0.5, "middle": 0.45, "high": 0.54, "height": 0.0}),
    lambda fit: fit["delay"].update(bump={"low": 0.36, "middle": 0.45, "high": 0.54}),
])
def test_unusable_fit_fails(change):
    fit = copy.deepcopy(known_fit())
    change(fit)
    with pytest.raises(BenchError):
        model_deck.model_cards(fit)


# SOURCES

def test_sources_use_no_event_functions():
    model_deck.check_sources()
    for name in model_deck.SOURCES:
        text = (model_deck.MODEL / f"{name}.va").read_text()
        code = "\n".join(line.split("//")[0] for line in text.splitlines())
        assert not model_deck.FORBIDDEN.search(code)


# CELL MIRROR

def test_mirror_stages_are_symmetric_without_skew_and_split_with_it():
    time, waves = model_deck.chain(3, [6.0, 6.0], 0.8, [0.0, 0.04], 0.6, 6)
    rise, fall = model_deck.stage_delays(time, waves, 0, 2, 3, 3 * 6.0)
    assert rise == pytest.approx(fall, rel=1e-3)
    rise, fall = model_deck.stage_delays(time, waves, 1, 2, 3, 3 * 6.0)
    assert rise > fall * 1.005


def test_mirror_delay_shortens_with_the_period():
    rise, _ = model_deck.period_table([0.8], [4.0, 5.0, 8.0], width=0.6)
    assert rise[0][0] < rise[0][1] < rise[0][2]
    assert 0.8 < rise[0][0] / rise[0][2] < 0.95


def test_lock_delay_meets_five_stages_a_period():
    assert model_deck.lock_delay([4.0, 5.0, 6.0], [0.9, 1.0, 1.1]) == pytest.approx(1.0)
    assert model_deck.lock_delay([4.0, 6.0], [0.9, 0.9]) == pytest.approx(0.9)
    with pytest.raises(BenchError):
        model_deck.lock_delay([4.0, 5.0], [2.0, 2.0])


def test_mirror_line_loses_edges_sooner_with_more_skew():
    lengths = [1.2, 1.4, 1.6, 1.8, 2.0]
    periods = [3.5, 4.0, 4.5, 5.0, 5.5]
    lock = model_deck.lock_delay(periods, model_deck.period_table([0.8], periods, width=0.6)[0][0])
    more = model_deck.edge_loss(0.8, 0.06, 0.6, lock, lengths)
    less = model_deck.edge_loss(0.8, 0.02, 0.6, lock, lengths)
    assert more is not None and (less is None or less > more)


def test_switch_charge_widens_short_pulses():
    short, wide = model_deck.switch_charge([10e-12, 40e-12], 10e-12)
    assert short < 10e-12 < wide < 41e-12
    slow = model_deck.switch_charge([10e-12, 40e-12], [5e-12, 10e-12])
    assert slow.shape == (2, 2) and slow[1, 0] == pytest.approx(short)
    with pytest.raises(BenchError):
        model_deck.switch_charge([10e-12], -1e-12)


def test_switch_charge_falls_as_the_turn_on_level_rises():
    early, middle, late = (model_deck.switch_charge([12e-12], 10e-12, level)[0] for level in (0.4, 0.5, 0.6))
    assert early > middle > late > 0
    states = model_deck.switch_states([12e-12, 30e-12], [8e-12, 10e-12])
    both = model_deck.states_charge(states, [0.45, 0.6])
    assert both[1, 0] == pytest.approx(late)
    assert both[0, 1] == pytest.approx(model_deck.switch_charge([30e-12], 8e-12, 0.45)[0])
    # an open switch's leakage is left out, so the charge does not move with the run's length
    assert model_deck.switch_charge([12e-12, 60e-12], [8e-12, 10e-12], 0.3)[0, 0] == pytest.approx(
        model_deck.switch_charge([12e-12], 8e-12, 0.3)[0], rel=1e-9)


# EDGE LOSS OF THE COMPILED MODEL

def test_model_line_loses_edges_at_the_fitted_point(tmp_path):
    from titratedtaps.fit import check_edge_loss
    fit = known_fit()
    periods = [3.5, 4.0, 4.5, 5.0, 5.5, 6.0]
    rise, _ = model_deck.period_table([0.8], periods, width=0.6)
    fit["swing"]["delay_scale"] = lock = model_deck.lock_delay(periods, rise[0])
    fit["swing"]["skew"] = 0.05
    fit["swing"]["edge_loss"] = model_deck.edge_loss(0.8, 0.05, 0.6, lock, [1.0 + 0.02 * step for step in range(51)])
    assert fit["swing"]["edge_loss"] is not None
    assert check_edge_loss(fit, tmp_path) < 5


def test_model_pump_carries_the_near_lock_slope_of_each_sign(tmp_path):
    from titratedtaps import fit as fitting
    fit = sided_fit()
    count = model_deck.PUMP_BASE_UNITS + 9
    near, large = (52e-6, 58e-6), 42e-6
    found = fitting.fit_switch(*near, large, 1e-12, 20e-12, fit["pfd"]["reset_overlap"], count)
    fit["pump"].update(found, up=[1.0] * 11, recovery={"top": 1.0, "knee": 0.9, "width": 0.03, "tau": 2e-9,
                                                     "rise": 1e-9})
    widths = fit["pfd"]["reset_overlap"] + np.array([0.0, 3e-12, 20e-12])
    # the symmetric slope at an error counts the extra charge of both switches
    charge = sum(model_deck.switch_charge(widths, found[f"{side}_switch_tau"], found[f"{side}_switch_level"])
                 for side in ("up", "dn"))
    slopes = [found["unit"] * count * (charge[index] - charge[0]) / 2 / size
              for index, size in ((1, 3e-12), (2, 20e-12))]
    fit["measured"] = {"pump": {"icp": 9, "errors": [3e-12, 20e-12], "slopes": slopes,
                                "near": {"error": 1e-12, "up": near[0], "dn": near[1]}}}
    errors, charges = fitting.model_pump_charges(fit, tmp_path)
    _, model = fitting.schedule_figures(errors, charges)
    assert model == pytest.approx(near, rel=0.02)
    assert fitting.check_pump(fit, tmp_path) < 2


def test_lasting_loss_skips_a_loss_that_longer_lines_recover_from():
    lengths = [1.6, 1.7, 1.8, 1.9, 2.0]
    losing = [False, True, False, True, True]
    assert model_deck.lasting_loss(lengths, losing, 1) == 1.7
    assert model_deck.lasting_loss(lengths, losing, 2) == 1.9
    assert model_deck.lasting_loss(lengths, losing, 5) == 1.9
    assert model_deck.lasting_loss(lengths, [False] * 5, 2) is None
    with pytest.raises(BenchError):
        model_deck.lasting_loss(lengths, losing[:4], 2)


def test_model_line_follows_the_bump(tmp_path):
    from titratedtaps.fit import lock_error
    fit = known_fit()
    periods = [3.5, 4.0, 4.5, 5.0, 5.5, 6.0]
    rise, _ = model_deck.period_table([0.8], periods, width=0.6)
    fit["swing"]["delay_scale"] = model_deck.lock_delay(periods, rise[0])
    plain = lock_error(fit, tmp_path, "plain", 5, 0.45)
    fit["delay"]["bump"] = {"low": 0.36, "middle": 0.45, "high": 0.54, "height": -0.05}
    bumped = lock_error(fit, tmp_path, "bumped", 5, 0.45)
    # the formula's own lock period moves with the bump, so the line's error against it stays put
    assert abs(bumped - plain) < 2e-3
