import os
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from titratedtaps.bench import BenchError, Conditions  # noqa: E402

FIGURE = re.compile(r"(?m)^\s*\w+\s*=\s*\S+")


def command_benches():
    found = []
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        for bench in tomllib.loads(config.read_text()).get("bench", []):
            if "command" in bench:
                found.append(pytest.param(bench["command"], id=f"{config.stem}:{bench['name']}"))
    return found


def header(kit="asap7", process="TT"):
    return f".include /opt/pdk/{kit}/models/ngspice/7nm_{process}.pm\n.temp 25\n.param vdd=0.7\n"


def environment(folder, header_text, corner="tt"):
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text("* cells\n")
    variables = {"HEADER": folder / "header.spice", "NETLIST": folder / "cells.spice", "DIR": folder,
                 "CORNER": corner, "PROCESS": corner, "VDD": "0.7", "TEMP": "25",
                 "CPAS": "1.0", "RPAS": "1.0", "WIRE": "1.0"}
    return os.environ | {f"SIGNOFF_{name}": str(value) for name, value in variables.items()}


def test_some_command_bench_is_listed():
    assert command_benches(), "no configuration in signoff/ defines a command bench"


@pytest.mark.parametrize("command", command_benches())
def test_command_bench_refuses_another_kit(command, tmp_path):
    done = subprocess.run(["bash", "-c", command], cwd=ROOT, env=environment(tmp_path, header(kit="nokit")),
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert not FIGURE.search(done.stdout), done.stdout


@pytest.mark.parametrize("command", command_benches())
def test_command_bench_refuses_a_header_of_another_corner(command, tmp_path):
    done = subprocess.run(["bash", "-c", command], cwd=ROOT, env=environment(tmp_path, header(process="FF"), corner="ss"),
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert not FIGURE.search(done.stdout), done.stdout


def test_loop_deck_reads_header_and_netlist(tmp_path):
    conditions = Conditions.from_environment(environment(tmp_path, header()))
    text = loop.deck(conditions, loop.cases("tt")[0], [])
    assert f'.include "{tmp_path / "header.spice"}"' in text
    assert f'.include "{tmp_path / "cells.spice"}"' in text
    assert ".temp" not in text, "the corner's temperature comes from the header alone"


def test_loop_deck_follows_the_corner_supply(tmp_path):
    variables = environment(tmp_path, header(process="SS")) | {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665"}
    conditions = Conditions.from_environment(variables)
    text = loop.deck(conditions, loop.cases("ss")[0], [])
    assert re.search(r"(?m)^Vsupply vdd 0 0\.665$", text)


def probe(**changes):
    return {"name": "probe", "code": 0b1010, "icp": 0b0110, "vctl": 0.5, "cycles": 40} | changes


def test_loop_deck_sets_code_and_pump_levels(tmp_path):
    conditions = Conditions.from_environment(environment(tmp_path, header()))
    text = loop.deck(conditions, probe(), [])
    levels = dict(re.findall(r"(?m)^V(c\d|icp\d) \1_drive 0 (\S+)$", text))
    assert levels == {"c0": "0", "c1": "0.7", "c2": "0", "c3": "0.7", "icp0": "0", "icp1": "0.7", "icp2": "0.7", "icp3": "0"}
    assert re.search(r"(?m)^Rc2 c2_drive c2 1000$", text)
    assert ".ic v(vctl)=0.35" in text
    assert re.search(r"(?m)^\.tran 1e-12 1e-08 0 1e-12 uic$", text)


def test_loop_deck_runs_at_the_case_reference(tmp_path):
    conditions = Conditions.from_environment(environment(tmp_path, header()))
    text = loop.deck(conditions, probe(period_s=500e-12), [])
    assert re.search(r"(?m)^Vref source 0 pulse\(0 0\.7 3e-11 1\.5e-11 1\.5e-11 2\.35e-10 5e-10\)$", text)
    assert re.search(r"(?m)^\.tran 1e-12 2e-08 0 1e-12 uic$", text)


@pytest.mark.parametrize("changes", [{"steps": ((2e-9, 0b1011),)}, {"start_code": 0b1001}])
def test_loop_deck_holds_one_code(tmp_path, changes):
    conditions = Conditions.from_environment(environment(tmp_path, header()))
    with pytest.raises(BenchError, match="one code"):
        loop.deck(conditions, probe(**changes), [])


def test_loop_deck_raises_pfd_en_after_the_hold(tmp_path):
    conditions = Conditions.from_environment(environment(tmp_path, header()))
    text = loop.deck(conditions, probe(), [])
    enable = re.search(r"(?m)^Vpfd_en pfd_en_drive 0 pwl\(0 0 (\S+) 0 (\S+) 0\.7\)$", text)
    release = re.search(r"(?m)^Vhold hold 0 pwl\(0 1 (\S+) 1 (\S+) 0\)$", text)
    assert enable and release
    assert float(enable[1]) > float(release[2])
    assert float(enable[2]) - float(enable[1]) == pytest.approx(20e-12)
    assert re.search(r"(?m)^Rpfd_en pfd_en_drive pfd_en 1000$", text)
    assert re.search(r"(?m)^Vpreset preset_drive 0 0$", text)


@pytest.mark.parametrize("corner", ["sf", "TT", ""])
def test_loop_has_no_preset_for_an_unknown_corner(corner):
    with pytest.raises(BenchError, match="no preset"):
        loop.cases(corner)


def test_loop_refuses_an_unknown_corner(tmp_path):
    variables = environment(tmp_path, header()) | {"SIGNOFF_CORNER": "sf"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], cwd=ROOT, env=variables,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "no preset" in done.stderr
    assert not FIGURE.search(done.stdout)
