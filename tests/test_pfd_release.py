import re
from pathlib import Path

import pytest

from titratedtaps.bench import BenchError, run_ngspice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "pfd_release.sp"
SUPPLY = 0.7
EDGE_PS = 10.0
DN_AFTER_RELEASE_PS = 200.0
OVERLAP_PS = 12.0


# SYNTHETIC WAVEFORMS UNDER THE BENCH'S OWN MEASUREMENT

def releases():
    """(case, release time in ps, T - D in ps) for every release, as the bench lists them."""
    text = BENCH.read_text()
    cases = [int(word) for word in re.search(r"set cases = \(([^)]*)\)", text)[1].split()]
    starts = [float(word) * 1e12 for word in re.search(r"compose release_s values (.*)", text)[1].split()]
    shorts = [float(word) for word in re.search(r"compose short_ps values (.*)", text)[1].split()]
    assert len(cases) == len(starts) == len(shorts) == 14
    return list(zip(cases, starts, shorts))


def pulse(points, rise_ps, fall_ps):
    points += [(rise_ps, 0.0), (rise_ps + EDGE_PS, SUPPLY), (fall_ps, SUPPLY), (fall_ps + EDGE_PS, 0.0)]


def source(name, points):
    text = " ".join(f"{time:.3f}p {value:g}" for time, value in [(0.0, 0.0), *points])
    return f"v{name} {name} 0 pwl({text})\n"


def run(tmp_path, changes=None):
    """Run the bench's control section on ideal up and dn pulses and return its figures.

    changes maps a release index to keyword overrides: extra_ps delays up, up_first_ps
    raises up that long before dn, no_dn drops the dn pulse, and runt ends dn before up.
    """
    changes = changes or {}
    waves = {}
    for index, (case, start, short) in enumerate(releases()):
        change = changes.get(index, {})
        dn_rise = start + DN_AFTER_RELEASE_PS
        if "up_first_ps" in change:
            up_rise = dn_rise - change["up_first_ps"]
        else:
            up_rise = dn_rise + short + change.get("extra_ps", 0.0)
        end = max(dn_rise, up_rise) + OVERLAP_PS
        dn_points, up_points = waves.setdefault(case, ([], []))
        if not change.get("no_dn"):
            pulse(dn_points, dn_rise, up_rise - 2 * EDGE_PS if change.get("runt") else end)
        pulse(up_points, up_rise, end)

    deck = "* pfd_release measurement on ideal pulses\n" + f"vdd vdd 0 {SUPPLY}\n"
    for case, (dn_points, up_points) in sorted(waves.items()):
        deck += source(f"dn{case}", dn_points) + source(f"up{case}", up_points)
        deck += f"rdn{case} dn{case} 0 1k\nrup{case} up{case} 0 1k\n"
    text = BENCH.read_text()
    deck += text[text.index(".control"):text.index(".endc") + len(".endc")] + "\n.end\n"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    log = run_ngspice(deck, tmp_path, "pfd_release_ideal", timeout_s=60)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


@pytest.fixture(autouse=True)
def own_start_up_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))


# TESTS

def test_exact_pairing_gives_t_minus_d(tmp_path):
    figures = run(tmp_path)
    assert figures["dn_alone_ps_2g15a"] == pytest.approx(15.0, abs=0.05)
    assert figures["dn_alone_ps_4g60b"] == pytest.approx(60.0, abs=0.05)
    assert figures["dn_alone_ps_2g400b"] == pytest.approx(400.0, abs=0.05)
    assert figures["first_dn_error_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["release_lengthens"] == 1


@pytest.mark.parametrize("first, last", [(1.5, -2.5), (-2.5, 1.5)])
def test_worst_error_in_either_order(tmp_path, first, last):
    figures = run(tmp_path, {2: {"extra_ps": first}, 11: {"extra_ps": last}})
    assert figures["first_dn_error_ps"] == pytest.approx(2.5, abs=0.05)
    assert figures["release_lengthens"] == 1


def test_a_lost_ref_edge_costs_a_period(tmp_path):
    figures = run(tmp_path, {0: {"extra_ps": 500.0}})
    assert figures["dn_alone_ps_2g15a"] == pytest.approx(515.0, abs=0.05)
    assert figures["first_dn_error_ps"] == pytest.approx(500.0, abs=0.05)
    assert figures["release_lengthens"] == 1


def test_up_first_fails(tmp_path):
    figures = run(tmp_path, {7: {"up_first_ps": 20.0}})
    assert figures["dn_alone_ps_4g15b"] == pytest.approx(-20.0, abs=0.05)
    assert figures["first_dn_error_ps"] == pytest.approx(35.0, abs=0.05)
    assert figures["release_lengthens"] == 0


def test_a_dn_pulse_that_ends_before_up_fails(tmp_path):
    assert run(tmp_path, {4: {"runt": True}})["release_lengthens"] == 0


def test_a_missing_dn_pulse_fails(tmp_path):
    with pytest.raises(BenchError, match="measure"):
        run(tmp_path, {13: {"no_dn": True}})
