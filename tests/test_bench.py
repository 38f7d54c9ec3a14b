import math
import os

import pytest

from titratedtaps.bench import REQUIRED, BenchError, Conditions, check_header, print_figure, run_ngspice
from titratedtaps.waveform import crossings, read_wrdata

MODELS = "/asap7/models/ngspice/7nm_{}.pm"


def header(process="TT", temp=25, kit="asap7"):
    return f"* tt\n.include /opt/pdk/{kit}/models/ngspice/7nm_{process}.pm\n.option seed=1\n.temp {temp}\n.param vdd=0.7\n"


@pytest.fixture
def environment(tmp_path):
    (tmp_path / "header.spice").write_text(header())
    (tmp_path / "cells.spice").write_text(".subckt phase_buffer in out vdd vss\n.ends\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.665",
            "SIGNOFF_TEMP": "125", "SIGNOFF_SEED": "", "SIGNOFF_RES": "typ", "SIGNOFF_CPAS": "1.15", "SIGNOFF_WIRE": "2.0",
            "PATH": "/usr/bin"}


# CONDITIONS

def test_conditions_from_environment(environment, tmp_path):
    conditions = Conditions.from_environment(environment)
    assert conditions.corner == "ss" and conditions.process == "tt"
    assert conditions.vdd == 0.665 and conditions.temp == 125
    assert conditions.folder == tmp_path
    assert conditions.parameters == {"cpas": 1.15, "wire": 2.0}
    assert conditions.parameter("CPAS") == 1.15
    assert conditions.header == header()
    assert ".subckt phase_buffer" in conditions.netlist
    assert conditions.includes() == f'.include "{tmp_path}/header.spice"\n.include "{tmp_path}/cells.spice"\n'
    with pytest.raises(BenchError, match="SIGNOFF_RPAS"):
        conditions.parameter("rpas")


@pytest.mark.parametrize("key", REQUIRED)
def test_conditions_need_every_variable(environment, key):
    del environment[f"SIGNOFF_{key}"]
    with pytest.raises(BenchError, match=f"SIGNOFF_{key}"):
        Conditions.from_environment(environment)


def test_conditions_need_readable_files(environment, tmp_path):
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(BenchError, match="netlist"):
        Conditions.from_environment(environment)


def test_conditions_reject_a_foreign_header(environment, tmp_path):
    (tmp_path / "header.spice").write_text(header(kit="nokit"))
    with pytest.raises(BenchError, match="7nm_TT.pm"):
        Conditions.from_environment(environment)


def test_conditions_reject_a_bad_number(environment):
    environment["SIGNOFF_VDD"] = "0.7V"
    with pytest.raises(BenchError, match="SIGNOFF_VDD"):
        Conditions.from_environment(environment)


# HEADER

@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_check_header_accepts_its_own_process(process):
    check_header(header(process.upper()), process)


@pytest.mark.parametrize("text, process", [
    (header("TT"), "ss"),
    (header("SS"), "ff"),
    (header(kit="nokit"), "tt"),
    (header().replace(".include", "* .include"), "tt"),
    (header().replace(".temp 25\n", ""), "tt"),
    (header(), "sf"),
])
def test_check_header_rejects(text, process):
    with pytest.raises(BenchError):
        check_header(text, process)


# FIGURES

def test_print_figure(capsys):
    print_figure("phase_error_ps", 3.25)
    print_figure("power_mw", 1 / 3)
    print_figure("locked", 1)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "phase_error_ps = 3.25"
    assert lines[2] == "locked = 1"
    name, value = lines[1].split(" = ")
    assert name == "power_mw" and float(value) == pytest.approx(1 / 3, rel=1e-9)


@pytest.mark.parametrize("name, value", [("duty_pct", math.nan), ("duty_pct", math.inf), ("duty pct", 50.0),
                                         ("loop.duty_pct", 50.0)])
def test_print_figure_refuses(capsys, name, value):
    with pytest.raises(BenchError):
        print_figure(name, value)
    assert capsys.readouterr().out == ""


# NGSPICE

@pytest.fixture
def pdk_root(tmp_path, monkeypatch):
    """A start-up file that loads the FinFET models, as sign-off writes one."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {root}/asap7/models/osdi/bsimcmg.osdi\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return root


def test_run_ngspice_gives_an_rc_time_constant(tmp_path, pdk_root):
    deck = f"""* rc
.include {pdk_root}{MODELS.format("TT")}
.temp 25
.param vdd=0.7
V1 in 0 PWL(0 0 100p 0 100.1p {{vdd}})
R1 in out 1k
C1 out 0 10f
.tran 0.05p 200p
.control
set wr_singlescale
set wr_vecnames
run
wrdata rc.wrdata v(out)
.endc
.end
"""
    check_header(deck, "tt")
    log = run_ngspice(deck, tmp_path, "rc", timeout_s=30)
    assert "No. of Data Rows" in log
    assert (tmp_path / "rc.sp").read_text() == deck
    assert (tmp_path / "rc.log").read_text() == log

    waves = read_wrdata(tmp_path / "rc.wrdata")
    reached = crossings(waves["time"], waves["out"], 0.7 * (1 - math.exp(-1)), "rise")
    assert len(reached) == 1
    assert reached[0] - 100.05e-12 == pytest.approx(10e-12, abs=0.2e-12)


FAILED_RUNS = {
    "diverges": ("B1 out 0 V = v(node) > 0.5 ? 0 : 1\nR1 out node 1\nC1 node 0 1e-13\n.tran 1p 1n\n"
                 ".control\nrun\n.endc\n", "(?i)timestep too small"),
    "missing_vector": ("V1 in 0 1\nR1 in 0 1k\n.tran 1p 10p\n.control\nrun\nwrdata out.wrdata v(absent)\nquit 0\n.endc\n",
                       "no such vector"),
    "unknown_cell": ("V1 in 0 1\nX1 in 0 nosuchcell\n.tran 1p 10p\n.control\nrun\n.endc\n", "unknown subckt"),
    "no_analysis": ("R1 in 0 1k\n.control\necho nothing\nquit 0\n.endc\n", "no analysis"),
}


@pytest.mark.parametrize("name", FAILED_RUNS)
def test_run_ngspice_raises_on_a_failed_run(tmp_path, name):
    body, message = FAILED_RUNS[name]
    with pytest.raises(BenchError, match=message):
        run_ngspice(f"* {name}\n{body}.end\n", tmp_path, name, timeout_s=30)


def test_run_ngspice_times_out(tmp_path):
    body = "V1 in 0 PULSE(0 1 0 1p 1p 1n 2n)\nR1 in out 1k\nC1 out 0 1p\n.tran 1f 100u\n.control\nrun\n.endc\n"
    with pytest.raises(BenchError, match="ran over"):
        run_ngspice(f"* slow\n{body}.end\n", tmp_path, "slow", timeout_s=1)
