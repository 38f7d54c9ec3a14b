import copy
import math
import re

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
        },
        "bias_tau": 50e-12,
        "pump": {"unit": 4.2e-6, "fractions": [index / 10 for index in range(11)],
                 "up": [0.75 + 0.025 * index for index in range(11)], "dn": [1.0] * 11,
                 "recovery_tau": 5e-9, "recovery_start": 0.3},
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
    assert len(cell) == 1 + 16 + 16 + 42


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
    assert pump["recovery_start"] == pytest.approx(0.3)
    assert pump["recovery_tau"] == pytest.approx(5e-9)
    assert card_values(text, "dll_model_lag")["tau"] == pytest.approx(50e-12)
    assert card_values(text, "dll_model_capacitor")["c"] == pytest.approx(60e-15)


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
    assert model_deck.delay_gain(fit, 0, 0.35) == pytest.approx(kdl, rel=1e-6)
    assert model_deck.loop_gain(fit, 0, 3, 0.35) == pytest.approx(4.2e-6 * 10 * kdl / 60e-15, rel=1e-6)


# BAD FITS

@pytest.mark.parametrize("path", [("bias_tau",), ("pump", "unit"), ("delay", "a"), ("pfd",),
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
