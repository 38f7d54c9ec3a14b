import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402
from titratedtaps.bench import BenchError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# CORNER SLACK

def test_corner_slack_reads_every_section():
    slack = flow.corner_slack(case("flow_corner_slack.rpt"))
    assert slack == {"slow": {"max": 58.28, "min": -3.25}, "fast": {"max": 7.50, "min": 16.10}}


def test_worst_slack_takes_setup_or_hold():
    slack = {"slow": {"max": 58.28, "min": -3.25}, "fast": {"max": 7.50, "min": 16.10}}
    assert flow.worst_slack(slack) == {"slack_slow_ps": -3.25, "slack_fast_ps": 7.50}


@pytest.mark.parametrize("old, new, message", [
    ("end of corner report", "", "cut short"),
    ("         54.60   slack (MET)", "         54.6O   slack (MET)", "unparsed slack"),
    ("         58.28   slack (MET)", "         58.28   slack", "unparsed slack"),
    ("         18.75   slack (MET)", "         18.75   slack (VIOLATED)", "marked VIOLATED"),
    ("Corner: fast\n\n         16.10", "Corner: slow\n\n         16.10", "timed at"),
    ("corner fast max", "corner fast min", "two sections"),
])
def test_corner_slack_refuses_a_garbled_report(old, new, message):
    text = case("flow_corner_slack.rpt")
    assert old in text
    with pytest.raises(BenchError, match=message):
        flow.corner_slack(text.replace(old, new, 1))


def test_corner_slack_needs_a_path_in_every_section():
    text = case("flow_corner_slack.rpt")
    start, end = text.index("corner fast max"), text.index("corner fast min")
    with pytest.raises(BenchError, match="no max path at the fast corner"):
        flow.corner_slack(text[:start] + "corner fast max\nNo paths found.\n\n" + text[end:])


# ROUTE VIOLATIONS

def test_route_violations_add_drc_entries_and_antenna_nets():
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.log"), case("flow_antennas.log")) == 3


def test_route_violations_clean():
    log = case("flow_route.log").replace("violations = 2.", "violations = 0.").replace("Found 1 net", "Found 0 net")
    assert flow.route_violations("", log, "") == 0


@pytest.mark.parametrize("drc, log, antenna, message", [
    ("", None, None, "ends with 2 violations, its DRC report lists 0"),
    ("garbled\n", None, None, "lists no 'violation type:'"),
    (None, "Design area 380 um^2 47% utilization.\n", None, "no count of violations"),
    (None, None, "", "antenna report is empty"),
])
def test_route_violations_refuse_reports_that_disagree(drc, log, antenna, message):
    drc = case("flow_route_drc.rpt") if drc is None else drc
    antenna = case("flow_antennas.log") if antenna is None else antenna
    log = case("flow_route.log") if log is None else log
    with pytest.raises(BenchError, match=message):
        flow.route_violations(drc, log, antenna)


def test_route_violations_need_the_antenna_count():
    log = "\n".join(line for line in case("flow_route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(BenchError, match="antenna violations"):
        flow.route_violations(case("flow_route_drc.rpt"), log, "")


# CORNERS AND DERATES

def test_corners_of_the_final_report():
    flow.check_corners(case("flow_report.log"))


@pytest.mark.parametrize("old, new, message", [
    ("-corner slow /opt/orfs/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_SS",
     "-corner slow /opt/orfs/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT", "not an SS library"),
    ("_FF_", "_SS_", "not an FF library"),
    ("-corner fast", "-corner typical", "no Liberty at the fast corner"),
])
def test_corners_refuse_the_wrong_library(old, new, message):
    with pytest.raises(BenchError, match=message):
        flow.check_corners(case("flow_report.log").replace(old, new))


def test_derates_of_the_final_sdc():
    flow.check_derates(case("flow_final.sdc"))


@pytest.mark.parametrize("old, new", [("-late 1.0500", "-late 1.0200"), ("set_timing_derate -early 0.9500\n", "")])
def test_derates_refuse_a_weaker_derate(old, new):
    with pytest.raises(BenchError, match="derate"):
        flow.check_derates(case("flow_final.sdc").replace(old, new))


# RUN FOLDER

def test_figures_fail_on_a_missing_report(tmp_path):
    reports, logs, results = (tmp_path / kind / flow.DESIGN for kind in ("reports", "logs", "results"))
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "flow_report.log", logs / "6_report.log")
    shutil.copy(CASES / "flow_final.sdc", results / "6_final.sdc")
    with pytest.raises(BenchError, match="no 5_route_drc.rpt"):
        flow.figures(tmp_path)


def test_bench_stops_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert " = " not in done.stdout


def test_bench_stops_without_the_flow(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n")
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_PROCESS": "tt",
                                "FLOW_HOME": str(tmp_path)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no OpenROAD flow Makefile" in done.stderr


# AREA AND POWER

def test_logic_power_reads_both_corners():
    power = flow.logic_power(case("flow_finish_power.rpt"))
    assert power == {"slow": pytest.approx(9.02e-4), "fast": pytest.approx(1.44e-3)}


def test_logic_power_without_a_corner_fails():
    text = case("flow_finish_power.rpt")
    with pytest.raises(BenchError, match="no fast corner"):
        flow.logic_power(text[:text.index("Corner: fast")])


def test_logic_power_without_its_section_fails():
    with pytest.raises(BenchError, match="no report_power"):
        flow.logic_power("finish report_checks\n")


def test_cell_area():
    assert flow.cell_area('{"finish__design__instance__area__stdcell": 385.189}') == 385.189
    with pytest.raises(BenchError, match="no cell area"):
        flow.cell_area('{"finish__design__die__area": 1381.01}')
