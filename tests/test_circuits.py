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


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
GATE_LENGTH = 20e-9


def spice_number(text):
    """A SPICE number with its scale suffix, or None."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not found:
        return None
    return float(found[1]) * SCALE.get(found[2], 1.0)


def gate_length_problems(path):
    """Every FinFET whose drawn gate is not exactly 20 nm."""
    found = []
    for card in read_cards(path):
        if card.words[0][0] != "n":
            continue
        lengths = [word.split("=", 1)[1] for word in card.words[6:] if word.startswith("l=")]
        value = spice_number(lengths[0]) if len(lengths) == 1 else None
        if value is None or abs(value - GATE_LENGTH) > 1e-12 * GATE_LENGTH:
            given = " ".join(f"l={length}" for length in lengths) or "no l"
            found.append(f"{_shown(path)}:{card.number}: {given}, where every gate is drawn at exactly 20n "
                         f"(a longer device is a stack of 20 nm devices)")
    return found


# FLATTENING

class Circuit:
    """Ports and body cards of one subcircuit file."""

    def __init__(self, path):
        cards = read_cards(path)
        heads = [card for card in cards if card.words[0] == ".subckt"]
        ends = [card for card in cards if card.words[0] == ".ends"]
        if len(heads) != 1 or len(ends) != 1:
            raise ValueError(f"{_shown(path)}: not exactly one subcircuit")
        self.path = path
        self.name = heads[0].words[1]
        self.ports = [word for word in heads[0].words[2:] if "=" not in word and word != "params:"]
        self.body = [card for card in cards if heads[0].number < card.number < ends[0].number]


def flat_wire_loads(top, paths):
    """Wire-load capacitors on every net of top, flattened through the subcircuits in paths.

    Kit standard cells are leaves of the kit and stay whole. Returns (loads, problems), loads
    giving the count for every net by its flat name (xline.p0).
    """
    library = {}
    for path in paths:
        circuit = Circuit(path)
        library[circuit.name] = circuit
    if top not in library:
        return {}, [f"no subcircuit {top} among {', '.join(sorted(library))}"]

    loads, problems = {}, []
    for port in library[top].ports:
        loads.setdefault(port, 0)

    def visit(circuit, nets, prefix, parents):
        def flat(node):
            if node in nets:
                return nets[node]
            return node if node in ("0", "gnd") else prefix + node

        for card in circuit.body:
            kind = card.words[0][0]
            if kind == "x" and card.words[-1] in library:
                child = library[card.words[-1]]
                if child.name in parents:
                    problems.append(f"{_shown(circuit.path)}:{card.number}: {child.name} instantiates itself")
                elif len(card.nodes) != len(child.ports):
                    problems.append(f"{_shown(circuit.path)}:{card.number}: {len(card.nodes)} nodes where "
                                    f"{child.name} has {len(child.ports)} ports")
                else:
                    visit(child, dict(zip(child.ports, map(flat, card.nodes))), f"{prefix}{card.words[0]}.",
                          parents | {child.name})
                continue
            if kind == "x" and not KIT_CELL.fullmatch(card.words[-1]):
                problems.append(f"{_shown(circuit.path)}:{card.number}: {card.words[-1]} is neither a kit cell "
                                f"nor a subcircuit given")
                continue
            nodes = [flat(node) for node in card.nodes]
            for node in nodes:
                loads.setdefault(node, 0)
            if kind == "c" and card.words[3:] == [WIRE_LOAD]:
                for node in nodes:
                    if node not in SUPPLIES:
                        loads[node] += 1

    visit(library[top], {port: port for port in library[top].ports}, "", {top})
    return {net: count for net, count in loads.items() if net not in SUPPLIES}, problems


def wire_load_problems(top, paths):
    """Every net of top that carries no wire load or more than one."""
    loads, problems = flat_wire_loads(top, paths)
    return problems + [f"net {net} of {top} carries {count} {WIRE_LOAD} wire loads, not exactly one"
                       for net, count in sorted(loads.items()) if count != 1]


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


def test_every_gate_is_20nm():
    found = [problem for path in circuit_files() for problem in gate_length_problems(path)]
    assert not found, "\n".join(found)


def test_every_net_of_dll_analog_carries_one_wire_load():
    found = wire_load_problems("dll_analog", circuit_files())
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


def test_gate_length_accepts_20nm():
    assert gate_length_problems(CASES / "leaf_clean.sp") == []
    assert spice_number("20n") == spice_number("0.02u") == spice_number("2e-8") == pytest.approx(20e-9)


def test_gate_length_rejects_a_longer_gate():
    found = gate_length_problems(CASES / "leaf_long_gate.sp")
    assert len(found) == 1 and "leaf_long_gate.sp:3:" in found[0] and "l=40n" in found[0], found


WIRE_CELLS = [CASES / "wire_cell.sp", CASES / "wire_cell_port_loaded.sp"]


def test_flattening_accepts_one_load_a_net():
    loads, problems = flat_wire_loads("wire_parent_clean", [*WIRE_CELLS, CASES / "wire_parent_clean.sp"])
    assert problems == []
    assert loads == {"in": 1, "middle": 1, "out": 1, "xfirst.inner": 1, "xsecond.inner": 1, "kit_out": 1}


def test_flattening_finds_a_port_net_loaded_twice():
    found = wire_load_problems("wire_parent_twice", [*WIRE_CELLS, CASES / "wire_parent_twice.sp"])
    assert found == [f"net out of wire_parent_twice carries 2 {WIRE_LOAD} wire loads, not exactly one"]


def test_flattening_finds_a_net_with_no_load():
    found = wire_load_problems("wire_parent_missing", [*WIRE_CELLS, CASES / "wire_parent_missing.sp"])
    assert found == [f"net middle of wire_parent_missing carries 0 {WIRE_LOAD} wire loads, not exactly one"]
