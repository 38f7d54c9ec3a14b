#!/usr/bin/env python3
"""Benches of the behavioural model and the logic: model, search, agree and logic."""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from titratedtaps.bench import BenchError, Conditions, print_figure  # noqa: E402

LOGIC = ROOT / "logic" / "dll_control"
RESET_TEST = ROOT / "logic" / "tests" / "reset_test.sv"
TIMEOUT_S = 600

# The package must come first, because the other files import it.
SOURCES = [LOGIC / "dll_control_pkg.sv", *sorted(path for path in LOGIC.glob("*.sv")
                                                   if path.name != "dll_control_pkg.sv")]
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.M)


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise BenchError(f"{name} is not on the path")
    return found


def run(command, folder, log_name):
    log = folder / log_name
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over {TIMEOUT_S} s; see {log}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {done.returncode}; see {log}")
    return done.stdout


# RESET TEST

def icarus_binary(testbench, folder):
    """Compile the RTL with one testbench under Icarus; return the binary for vvp."""
    binary = folder / f"{testbench.stem}.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(binary), *map(str, SOURCES), str(testbench)], folder, "compile.log")
    return binary


def unknown_outputs(folder):
    """Compile and run the Icarus reset test; return the count of unknown output bits it found."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = icarus_binary(RESET_TEST, folder)
    output = run([tool("vvp"), "-n", str(binary)], folder, "reset_test.log")
    return count_unknown(output, folder / "reset_test.log")


def count_unknown(output, log):
    found = UNKNOWN.findall(output)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} unknown_outputs lines, not one; see {log}")
    return int(found[0])


def logic(conditions):
    from titratedtaps.logic_bench import logic_cases
    count = unknown_outputs(conditions.folder / "reset_test")
    print("* Icarus reset test: 400 MHz logic clock with 100 MHz and 1.25 GHz bus clocks")
    print_figure("unknown_outputs", count)
    print_figure("failures", logic_cases(conditions))


# BENCHES
# Each bench fits the model at its own corner; none reads another's results.

def model(conditions):
    from titratedtaps.model_run import bandwidth_bench
    bandwidth_bench(conditions)


def search(conditions):
    from titratedtaps.model_run import search_bench
    search_bench(conditions)


def agree(conditions):
    from titratedtaps.agree import agree_bench
    agree_bench(conditions)


BENCHES = {"model": model, "search": search, "agree": agree, "logic": logic}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args()
    try:
        conditions = Conditions.from_environment()
        BENCHES[arguments.bench](conditions)
    except BenchError as error:
        raise SystemExit(str(error)) from None


if __name__ == "__main__":
    main()
