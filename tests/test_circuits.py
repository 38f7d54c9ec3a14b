import os
import re
import tomllib
from functools import cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PARENTS = {"delay_line", "dll_analog"}
SUPPLIES = {"vdd", "vss", "0", "gnd"}
WIRE_LOAD = "{0.15f*wire}"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*"
FINFET_MODEL = re.compile(r"[np]mos_(lvt|rvt|slvt|sram)")
KIT_CELL = re.compile(r"\w+_asap7_75t_(r|l|sl)")
WORD = re.compile(r"(?:[^\s{}']|\{[^}]*\}|'[^']*')+")
FORBIDDEN = {"v": "voltage source", "i": "current source", "e": "controlled source", "f": "controlled source",
             "g": "controlled source", "h": "controlled source", "b": "behavioural source", "a": "XSPICE model",
             "s": "switch", "w": "switch", "l": "inductor", "d": "diode", "m": "MOSFET outside the FinFET models",
             "k": "coupling", "t": "transmission line", "o": "transmission line", "u": "RC line", "y": "transmission line",
             "q": "bipolar transistor", "j": "JFET", "z": "MESFET", "p": "coupled line"}


# NETLIST READING

class Card:
    """One logical SPICE line, continuations joined and comments removed."""

    def __init__(self, number, text):
        self.number = number
        text = re.sub(r"\{[^}]*\}", lambda braces: re.sub(r"\s+", "", braces[0]), text)
        self.text = re.sub(r"\s*=\s*", "=", re.sub(r"\s+", " ", text.strip()))
        self.words = WORD.findall(self.text.lower())

    @property
    def nodes(self):
        kind = self.words[0][0]
        if kind == "n":
            return self.words[1:5]
        if kind == "x":
            return [word for word in self.words[1:] if "=" not in word][:-1]
        return self.words[1:3]


def read_cards(path):
    cards = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = re.split(r"\s(?:\$|;|//)", " " + line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] = Card(cards[-1].number, f"{cards[-1].text} {line[1:]}")
        else:
            cards.append(Card(number, line))
    return cards


@cache
def kit_ports():
    """Port lists of the kit's standard cells, by lower-case name."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/netlist")
    ports = {}
    for library in ("R", "L", "SL"):
        for line in (folder / f"asap7sc7p5t_28_{library}.sp").read_text().splitlines():
            if line.lower().startswith(".subckt"):
                name, *pins = line.lower().split()[1:]
                ports[name] = pins
    return ports


def subcircuit_names(paths):
    names = set()
    for path in paths:
        names |= {card.words[1] for card in read_cards(path) if card.words[0] == ".subckt" and len(card.words) > 1}
    return names


# RULES

def problems(path, own, parent=None):
    """Every break of the circuit rules in one file, each naming file and line."""
    place = _shown(path)
    cards = read_cards(path)
    heads = [card for card in cards if card.words[0] == ".subckt"]
    ends = [card for card in cards if card.words[0] == ".ends"]
    if len(heads) != 1 or len(ends) != 1 or ends[0].number < heads[0].number or len(heads[0].words) < 2:
        return [f"{place}: holds {len(heads)} .subckt and {len(ends)} .ends cards, not exactly one subcircuit"]

    head = heads[0]
    name = head.words[1]
    parent = name in PARENTS if parent is None else parent
    ports = [word for word in head.words[2:] if "=" not in word and word != "params:"]
    found = [f"{place}:{card.number}: outside the subcircuit: {card.text}"
             for card in cards if card.number < head.number or card.number > ends[0].number]

    body = [card for card in cards if head.number < card.number < ends[0].number]
    for card in body:
        found += [f"{place}:{card.number}: {reason}: {card.text}" for reason in _card_problems(card, own, parent)]

    if not parent:
        loaded = {node for card in body if card.words[0][0] == "c" and card.words[3:] == [WIRE_LOAD] for node in card.nodes}
        nets = {}
        for card in body:
            if card.words[0][0] in "nxcr":
                for node in card.nodes:
                    nets.setdefault(node, card.number)
        for net, number in nets.items():
            if net not in ports and net not in SUPPLIES and net not in loaded:
                found.append(f"{place}:{number}: internal net {net} carries no {WIRE_LOAD} wire load")
    return found


def _card_problems(card, own, parent):
    kind = card.words[0][0]
    if kind == ".":
        return [f"{card.words[0]} is not allowed inside a circuit"]
    if kind == "n":
        return _finfet_problems(card.words)
    if kind == "x":
        return _instance_problems(card, own, parent)
    if kind == "c":
        if len(card.words) == 4 and (card.words[3] == WIRE_LOAD or re.fullmatch(rf"\{{{NUMBER}\*cpas\}}", card.words[3])):
            return []
        return ["a capacitor must be {C*cpas} or {0.15f*wire}, with nothing else on the line"]
    if kind == "r":
        if len(card.words) == 4 and re.fullmatch(rf"\{{{NUMBER}\*rpas\}}", card.words[3]):
            return []
        return ["a resistor must be {R*rpas}, with nothing else on the line"]
    return [f"{FORBIDDEN.get(kind, 'element')} is not allowed"]


def _finfet_problems(words):
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        return ["a FinFET needs drain, gate, source, bulk and a model"]
    if not FINFET_MODEL.fullmatch(words[5]):
        return [f"{words[5]} is not an ASAP7 FinFET model"]
    found = []
    parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    if len(parameters) != len(words) - 6:
        found.append("a FinFET takes only name=value parameters after its model")
    if "w" in parameters:
        found.append("a FinFET is sized by nfin, never by w")
    if not re.fullmatch(r"[1-9]\d*", parameters.get("nfin", "")):
        found.append("a FinFET needs nfin as a whole number")
    if "l" not in parameters:
        found.append("a FinFET needs l")
    found += [f"{key}={value} is not a plain number" for key, value in parameters.items() if not re.fullmatch(NUMBER, value)]
    return found


def _instance_problems(card, own, parent):
    parameters = [word for word in card.words[1:] if "=" in word]
    if any(word.startswith("m=") for word in parameters):
        return ["m= on a subcircuit instance can be dropped silently; repeat the instance"]
    if parameters:
        return [f"a subcircuit instance takes no parameters ({' '.join(parameters)})"]
    model, nodes = card.words[-1], card.nodes
    if KIT_CELL.fullmatch(model):
        return _kit_cell_problems(model, nodes)
    if model in own:
        return [] if parent else [f"a leaf holds only kit devices, but instantiates the project's own {model}"]
    return [f"{model} is neither a kit standard cell nor a subcircuit in circuits/"]


def _kit_cell_problems(model, nodes):
    pins = kit_ports().get(model)
    if pins is None:
        return [f"{model} is not in the kit's standard-cell netlists"]
    if len(nodes) != len(pins):
        return [f"{len(nodes)} nodes where {model} has {len(pins)} ports ({' '.join(pins)})"]
    wiring = dict(zip(pins, nodes))
    found = []
    if not wiring.get("vdd", "vdd").startswith("vdd"):
        found.append(f"port VDD of {model} is on {wiring['vdd']} (the kit's port order is {' '.join(pins)})")
    if not wiring.get("vss", "vss").startswith(("vss", "gnd", "0")):
        found.append(f"port VSS of {model} is on {wiring['vss']} (the kit's port order is {' '.join(pins)})")
    return found


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# FILES IN THE PROJECT

def listed_cells():
    """(configuration, name, schematic path) of every [[cell]] with a schematic."""
    found = []
    for configuration in sorted((ROOT / "signoff").glob("*.toml")):
        for cell in tomllib.loads(configuration.read_text()).get("cell", []):
            schematics = cell.get("schematic", [])
            for schematic in [schematics] if isinstance(schematics, str) else schematics:
                found.append((configuration.name, cell.get("name", "?"), ROOT / os.path.expandvars(schematic)))
    return found


def circuit_files():
    files = {path.resolve() for path in (ROOT / "circuits").glob("*") if path.is_file() and not path.name.startswith(".")}
    files |= {path.resolve() for _, _, path in listed_cells() if path.is_file()}
    return sorted(files)


def own_names():
    return subcircuit_names(circuit_files()) | {name for _, name, _ in listed_cells()}


def test_circuits_exist():
    assert circuit_files(), "circuits/ holds no netlist"


def test_listed_schematics_exist():
    found = []
    for configuration, name, path in listed_cells():
        if not path.is_file():
            found.append(f"{configuration}: cell {name} names the schematic {path.relative_to(ROOT)}, which does not exist")
        elif subcircuit_names([path]) & PARENTS:
            found.append(f"{configuration}: cell {name} is a parent, which hides its children; list the leaves")
    assert not found, "\n".join(found)


@pytest.mark.parametrize("path", circuit_files(), ids=_shown)
def test_circuit_rules(path):
    found = problems(path, own_names())
    assert not found, "\n".join(found)


# THE CHECKER ITSELF

OWN = {"phase_buffer", "delay_cell", "delay_line"}


def test_checker_accepts_a_clean_leaf():
    assert problems(CASES / "leaf_clean.sp", OWN) == []


def test_checker_accepts_own_instances_in_a_parent():
    assert problems(CASES / "parent_clean.sp", OWN, parent=True) == []


@pytest.mark.parametrize("case, line, message", [
    ("leaf_voltage_source", 8, "voltage source"),
    ("leaf_behavioural_source", 7, "behavioural source"),
    ("leaf_multiplier", 6, "m="),
    ("leaf_unloaded_net", 3, "internal net mid"),
    ("leaf_own_instance", 3, "own phase_buffer"),
    ("leaf_finfet_width", 2, "never by w"),
    ("leaf_model_card", 7, ".model"),
    ("leaf_kit_supply_swapped", 3, "port VDD"),
    ("leaf_cap_expression", 6, "capacitor"),
])
def test_checker_rejects(case, line, message):
    found = problems(CASES / f"{case}.sp", OWN)
    assert any(f"{case}.sp:{line}:" in problem and message in problem for problem in found), found


def test_checker_rejects_two_subcircuits():
    found = problems(CASES / "two_subcircuits.sp", OWN)
    assert len(found) == 1 and "not exactly one subcircuit" in found[0]
