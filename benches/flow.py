#!/usr/bin/env python3
"""dll_control through the stock OpenROAD flow for ASAP7: route violations and slack at the slow and fast corners."""

import json
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from titratedtaps.bench import BenchError, check_header, print_figure  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
CORES = 2
TIMEOUT_S = 2700
DESIGN = "asap7/dll_control/base"
CORNERS = {"slow": "_SS_", "fast": "_FF_"}
DERATES = {"early": 0.95, "late": 1.05}


# ENVIRONMENT
# No simulation corner bears on the flow, but the header must still be this kit's, so a
# bench started outside sign-off or against another kit stops here.

def run_folder(environment):
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_PROCESS") if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this bench through signoff run or signoff sim")
    header = pathlib.Path(environment["SIGNOFF_HEADER"])
    try:
        text = header.read_text()
    except OSError as error:
        raise BenchError(f"can't read the header {header}: {error.strerror}") from None
    check_header(text, environment["SIGNOFF_PROCESS"])

    flow_home = environment.get("FLOW_HOME", "")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise BenchError(f"FLOW_HOME ({flow_home or 'not set'}) holds no OpenROAD flow Makefile")
    return pathlib.Path(environment["SIGNOFF_DIR"]) / "orfs", pathlib.Path(flow_home)


# FLOW

def run_flow(work, flow_home):
    """Run every stage from synthesis to the final report; return the CPU seconds it took."""
    # make would take the results of an earlier run in this folder as up to date.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    command = ["make", "-C", str(flow_home), f"WORK_HOME={work}", f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={CORES}"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # The flow runs in its own process group, so a time-out stops every tool that make started.
    with log.open("w") as output:
        flow = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = flow.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(flow.pid, signal.SIGKILL)
            flow.wait()
            raise BenchError(f"the flow ran over {TIMEOUT_S} s; see {log}") from None

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if code != 0:
        raise BenchError(f"the flow stopped with exit code {code}; see {log}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# REPORTS

def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError:
        raise BenchError(f"the flow wrote no {path.name}; looked in {path.parent}") from None


ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def route_violations(drc_report, route_log, antenna_report):
    """Violations in the router's final DRC report, checked against its log, plus nets that break the antenna rule."""
    entries = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    if drc_report.strip() and not entries:
        raise BenchError("the router's DRC report is not empty, yet lists no 'violation type:' entry")
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise BenchError("the detailed routing log gives no count of violations")
    if int(counts[-1]) != entries:
        raise BenchError(f"the detailed routing log ends with {counts[-1]} violations, its DRC report lists {entries}")
    antenna = ANTENNA_COUNT.findall(route_log)
    if not antenna:
        raise BenchError("the detailed routing log gives no count of antenna violations")
    if (int(antenna[-1]) == 0) != (not antenna_report.strip()):
        raise BenchError(f"the detailed routing log ends with {antenna[-1]} antenna violations, and its antenna report "
                         + ("is empty" if not antenna_report.strip() else "is not"))
    return entries + int(antenna[-1])


SECTION = re.compile(r"^corner (\w+) (max|min)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


def corner_slack(report):
    """{corner: {'max': worst setup slack, 'min': worst hold slack}} in ps from the corner report."""
    lines = report.splitlines()
    if "end of corner report" not in (line.strip() for line in lines):
        raise BenchError("the corner report is cut short (no 'end of corner report' line)")
    found, section = {}, None
    for line in lines:
        if match := SECTION.match(line.strip()):
            section = match.groups()
            if section in found:
                raise BenchError(f"the corner report has two sections for {' '.join(section)}")
            found[section] = []
        elif line.startswith("Corner:"):
            if section is None or line.split()[1:] != [section[0]]:
                raise BenchError(f"a path of the {section[0] if section else 'no'} corner's section is timed at {line.strip()!r}")
        elif "slack" in line and line.strip() != "end of corner report":
            match = SLACK.match(line)
            if not match or section is None:
                raise BenchError(f"unparsed slack line in the corner report: {line.strip()!r}")
            value = float(match[1])
            if (value < 0) != (match[2] == "VIOLATED"):
                raise BenchError(f"slack {value} is marked {match[2]} in the corner report")
            found[section].append(value)

    slack = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            if not found.get((corner, delay)):
                raise BenchError(f"the corner report has no {delay} path at the {corner} corner")
            slack.setdefault(corner, {})[delay] = min(found[(corner, delay)])
    return slack


def worst_slack(slack):
    """The figures: worst of setup and hold at each corner."""
    return {f"slack_{corner}_ps": min(slack[corner]["max"], slack[corner]["min"]) for corner in CORNERS}


def check_corners(final_log):
    """The final report must read only the slow libraries at the slow corner and the fast ones at the fast."""
    read_in = re.findall(r"(?m)^read_liberty -corner (\w+) (\S+)$", final_log)
    for corner, tag in CORNERS.items():
        files = [path for name, path in read_in if name == corner]
        if not files:
            raise BenchError(f"the final report read no Liberty at the {corner} corner")
        wrong = [path for path in files if tag not in pathlib.Path(path).name]
        if wrong:
            raise BenchError(f"the {corner} corner read {pathlib.Path(wrong[0]).name}, which is not an {tag.strip('_')} library")
    extra = sorted({name for name, _ in read_in} - set(CORNERS))
    if extra:
        raise BenchError(f"the final report has a corner {extra[0]} besides slow and fast")


def check_derates(sdc):
    """The constraints that the final report timed must carry the 5% derates."""
    for kind, factor in DERATES.items():
        found = [float(value) for value in re.findall(rf"(?m)^set_timing_derate -{kind} (\S+)$", sdc)]
        if found != [factor]:
            raise BenchError(f"the final SDC sets the {kind} derate to {found or 'nothing'}, not {factor}")


def logic_power(finish_report):
    """Total power of each corner from the final report_power, in watts."""
    section = finish_report.split("finish report_power", 1)
    if len(section) < 2:
        raise BenchError("the final report has no report_power section")
    power = {}
    for corner, table in re.findall(r"(?ms)^Corner: (\w+)\n(.*?)(?=^Corner: |^=====|\Z)", section[1]):
        total = re.search(r"(?m)^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", table)
        if not total:
            raise BenchError(f"the final report_power has no total at the {corner} corner")
        power[corner] = float(total.group(1))
    missing = sorted(set(CORNERS) - set(power))
    if missing:
        raise BenchError(f"the final report_power has no {missing[0]} corner")
    return power


def cell_area(metrics):
    """Standard-cell area in square micrometres from the final metrics."""
    try:
        return float(json.loads(metrics)["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError) as error:
        raise BenchError(f"the final metrics give no cell area ({error})") from None


def figures(work):
    reports, logs, results = (work / kind / DESIGN for kind in ("reports", "logs", "results"))
    check_corners(read(logs / "6_report.log"))
    check_derates(read(results / "6_final.sdc"))
    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"),
                                  read(reports / "drt_antennas.log"))
    size = cell_area(read(logs / "6_report.json")), logic_power(read(reports / "6_finish.rpt"))
    return violations, corner_slack(read(reports / "6_corner_slack.rpt")), size


def main():
    try:
        work, flow_home = run_folder(os.environ)
        cpu_s = run_flow(work, flow_home)
        violations, slack, (area, power) = figures(work)
    except BenchError as error:
        raise SystemExit(str(error)) from None

    print(f"* dll_control through the stock flow, ASAP7 RVT, {cpu_s:.0f} s of CPU in the flow's processes")
    for corner, worst in slack.items():
        print(f"* {corner} corner: setup {worst['max']:.2f} ps, hold {worst['min']:.2f} ps")
    # OpenSTA's default activity, no simulated switching
    watts = ", ".join(f"{corner} {power[corner] * 1e3:.2f} mW" for corner in CORNERS)
    print(f"* dll_control alone: {area:.0f} um2 of cells, power {watts} (vectorless)")
    print_figure("route_violations", violations)
    for name, value in worst_slack(slack).items():
        print_figure(name, value)


if __name__ == "__main__":
    main()
