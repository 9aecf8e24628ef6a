import argparse
import dataclasses
import re
import sys
from pathlib import Path

SCHEMATICS = Path("cells")
UNIT_MODEL = "sg13_lv_nmos"
UNIT_FINGER_WIDTH = 4e-6
UNIT_LENGTH = 4e-6
BIAS_NET = "vbn"
TOLERANCE = 1e-6

# node counts of the kit's devices
KIT_DEVICES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}
GATE = 1

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")


class Unreadable(Exception):
    pass


@dataclasses.dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict
    line: int


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = dataclasses.field(default_factory=list)


def value(text, where):
    found = NUMBER.match(text.lower())
    if not found:
        raise Unreadable(f"{where}: '{text}' is no number")
    return float(found[1]) * SCALE.get(found[2], 1.0)


# reading

def logical_lines(path):
    """(line number, words) of each card, with continuations joined and comments dropped."""
    cards = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = raw.split(";", 1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise Unreadable(f"{path}:{number}: a continuation with no card before it")
            cards[-1][1].extend(stripped[1:].split())
            continue
        cards.append((number, stripped.split()))
    return cards


def read(path):
    """{name: Subcircuit} of one SPICE file."""
    path = Path(path)
    if not path.exists():
        raise Unreadable(f"missing {path}")
    subcircuits, current = {}, None
    for number, words in logical_lines(path):
        where = f"{path}:{number}"
        card = words[0].lower()
        if card == ".subckt":
            if current:
                raise Unreadable(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise Unreadable(f"{where}: .subckt without a name")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1].lower(), ports)
            if current.name in subcircuits:
                raise Unreadable(f"{where}: .subckt {current.name} is defined twice in {path}")
            subcircuits[current.name] = current
        elif card == ".ends":
            if not current:
                raise Unreadable(f"{where}: .ends without .subckt")
            current = None
        elif card.startswith("."):
            if card in (".include", ".lib", ".param", ".end", ".global"):
                continue
            raise Unreadable(f"{where}: unexpected card {words[0]}")
        elif card[0] == "x":
            if not current:
                raise Unreadable(f"{where}: instance {words[0]} outside a .subckt")
            current.instances.append(instance(words, where, number))
        elif card[0] in "mrcdq":
            if not current:
                raise Unreadable(f"{where}: element {words[0]} outside a .subckt")
            raise Unreadable(f"{where}: {words[0]} is a SPICE primitive; the kit's devices are subcircuits")
        else:
            raise Unreadable(f"{where}: unreadable card '{' '.join(words)[:60]}'")
    if current:
        raise Unreadable(f"{path}: .subckt {current.name} has no .ends")
    if not subcircuits:
        raise Unreadable(f"{path} holds no .subckt")
    return subcircuits


def instance(words, where, number):
    positional, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            if not key or not text:
                raise Unreadable(f"{where}: parameter '{word}' of {words[0]}")
            parameters[key.lower()] = text
        elif parameters:
            raise Unreadable(f"{where}: node '{word}' after the parameters of {words[0]}")
        else:
            positional.append(word.lower())
    if len(positional) < 2:
        raise Unreadable(f"{where}: {words[0]} has no model")
    model, nodes = positional[-1], positional[:-1]
    if model in KIT_DEVICES and len(nodes) != KIT_DEVICES[model]:
        raise Unreadable(f"{where}: {words[0]} has {len(nodes)} nodes, and {model} takes {KIT_DEVICES[model]}")
    return Instance(words[0], nodes, model, parameters, number)


# nets that carry VBN

def bias_nets(subcircuits):
    """{subcircuit: set of its nets that are VBN}: its own VBN, and every port that a parent ties to VBN."""
    nets = {name: {BIAS_NET} for name in subcircuits}
    changed = True
    while changed:
        changed = False
        for parent, body in subcircuits.items():
            for child in body.instances:
                inner = subcircuits.get(child.model)
                if not inner or len(child.nodes) != len(inner.ports):
                    continue
                for node, port in zip(child.nodes, inner.ports):
                    if node in nets[parent] and port not in nets[child.model]:
                        nets[child.model].add(port)
                        changed = True
    return nets


# the rule

def violations(paths):
    """One line for each unit multiple on VBN whose finger is not the unit's, over all the files."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise Unreadable("no schematic to read")
    subcircuits, origin = {}, {}
    for path in paths:
        for name, body in read(path).items():
            if name in subcircuits:
                raise Unreadable(f"{path}: .subckt {name} is also in {origin[name]}")
            subcircuits[name], origin[name] = body, path
    for name, body in subcircuits.items():
        for one in body.instances:
            inner = subcircuits.get(one.model)
            if not inner and one.model not in KIT_DEVICES:
                raise Unreadable(f"{origin[name]}:{one.line}: {one.name} is an unknown {one.model}")
            if inner and len(one.nodes) != len(inner.ports):
                raise Unreadable(f"{origin[name]}:{one.line}: {one.name} has {len(one.nodes)} nodes, "
                                 f"and {one.model} has {len(inner.ports)} ports")
    nets = bias_nets(subcircuits)
    found = []
    for name, body in subcircuits.items():
        for one in body.instances:
            if one.model != UNIT_MODEL or one.nodes[GATE] not in nets[name]:
                continue
            where = f"{origin[name]}:{one.line}"
            for key in ("w", "l"):
                if key not in one.parameters:
                    raise Unreadable(f"{where}: {one.name} has no {key}")
            width = value(one.parameters["w"], where)
            length = value(one.parameters["l"], where)
            for key in ("ng", "m"):
                count = value(one.parameters.get(key, "1"), where)
                if count < 1 or count != int(count):
                    raise Unreadable(f"{where}: {one.name} has {key}={one.parameters[key]}")
            fingers = value(one.parameters.get("ng", "1"), where)
            finger = width / fingers
            if not (close(finger, UNIT_FINGER_WIDTH) and close(length, UNIT_LENGTH)):
                found.append(f"{where}: {name} {one.name} on VBN has fingers of {finger * 1e6:.7g} um by {length * 1e6:.7g} um, "
                             f"not the unit's {UNIT_FINGER_WIDTH * 1e6:g} um by {UNIT_LENGTH * 1e6:g} um")
    return found


def close(measured, wanted):
    return abs(measured - wanted) <= TOLERANCE * wanted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skarv.schematic")
    parser.add_argument("files", nargs="*", help="default: every cells/*.spice")
    args = parser.parse_args(argv)
    files = args.files or sorted(SCHEMATICS.glob("*.spice"))
    try:
        found = violations(files)
    except Unreadable as error:
        print(f"unreadable: {error}")
        return 2
    print("\n".join(found) or f"{len(files)} schematics: every unit multiple on VBN has the unit's fingers")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
