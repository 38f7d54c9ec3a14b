import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    pass


# CONDITIONS

REQUIRED = ("HEADER", "NETLIST", "DIR", "CORNER", "PROCESS", "VDD", "TEMP")
NOT_PARAMETERS = {*REQUIRED, "SEED", "RES", "CAP", "HBT"}


@dataclasses.dataclass(frozen=True)
class Conditions:
    """The corner, files and parameters that sign-off hands a command bench."""

    header_path: Path
    netlist_path: Path
    folder: Path
    corner: str
    process: str
    vdd: float
    temp: float
    seed: str
    parameters: dict
    header: str
    netlist: str

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        missing = [f"SIGNOFF_{key}" for key in REQUIRED if not environment.get(f"SIGNOFF_{key}")]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; run this bench through signoff run or signoff sim")

        header_path = Path(environment["SIGNOFF_HEADER"])
        netlist_path = Path(environment["SIGNOFF_NETLIST"])
        header, netlist = _read(header_path, "header"), _read(netlist_path, "netlist")
        process = environment["SIGNOFF_PROCESS"].lower()
        check_header(header, process)

        parameters = {key[len("SIGNOFF_"):].lower(): _number_or_text(value) for key, value in environment.items()
                      if key.startswith("SIGNOFF_") and key[len("SIGNOFF_"):] not in NOT_PARAMETERS}
        return cls(header_path, netlist_path, Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_CORNER"], process,
                   _number(environment, "SIGNOFF_VDD"), _number(environment, "SIGNOFF_TEMP"),
                   environment.get("SIGNOFF_SEED", ""), parameters, header, netlist)

    def includes(self):
        """The lines that bring the corner's header and the cells into a deck."""
        return f'.include "{self.header_path}"\n.include "{self.netlist_path}"\n'

    def parameter(self, name):
        """A corner parameter such as cpas or wire, which must have been set."""
        if name.lower() not in self.parameters:
            raise BenchError(f"SIGNOFF_{name.upper()} not set at corner {self.corner}")
        return self.parameters[name.lower()]


def check_header(text, process):
    """The header must load this process's ASAP7 models and set a temperature."""
    if process.lower() not in ("tt", "ss", "ff"):
        raise BenchError(f"process {process!r} has no ASAP7 model file (tt, ss or ff)")
    model = f"/asap7/models/ngspice/7nm_{process.upper()}.pm"
    cards = [line.strip() for line in text.splitlines() if line.strip().startswith(".")]
    if not any(re.match(r"\.(include|inc|lib)\b", card, re.I) and model in card for card in cards):
        raise BenchError(f"the header does not include the ASAP7 model file {model} for process {process}")
    if not any(re.match(r"\.temp\s+\S", card, re.I) for card in cards):
        raise BenchError("the header sets no .temp")


def _read(path, what):
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"can't read the {what} {path}: {error.strerror}") from None


def _number(environment, key):
    try:
        return float(environment[key])
    except ValueError:
        raise BenchError(f"{key} = {environment[key]!r} is not a number") from None


def _number_or_text(value):
    try:
        return float(value)
    except ValueError:
        return value


# NGSPICE

FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|\berror:|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such vector|no such command|Unable to open|is not a valid|"
                   r"^\s*Undefined parameter|^\s*Too (few|many) parameters for subcircuit")
FINISHED = re.compile(r"^No\. of Data Rows : *([1-9]\d*)", re.M)


def run_ngspice(deck_text, folder, name, timeout_s):
    """Run a deck in batch mode in folder and return its log.

    ngspice can abort an ASAP7 transient and still exit with 0, so the log is searched for
    fatal messages and for the row count that every finished analysis prints.
    """
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)

    # Line buffering keeps a message on stderr from landing inside a line of stdout.
    command = ["ngspice", "-b", deck.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    with log.open("w") as output:
        try:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice ran over {timeout_s:g} s on {deck}; see {log}") from None

    text = log.read_text(errors="replace")
    fatal = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if fatal:
        raise BenchError(f"ngspice failed on {deck}: {fatal[0]}; see {log}")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    if not FINISHED.search(text):
        raise BenchError(f"ngspice finished no analysis on {deck}; see {log}")
    return text


# FIGURES

def print_figure(name, value):
    """Print one figure as 'name = value' for sign-off."""
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise BenchError(f"{name!r} can't be a figure name")
    value = float(value)
    if not math.isfinite(value):
        raise BenchError(f"figure {name} is {value}, not a finite number")
    print(f"{name} = {value:.10g}", flush=True)
