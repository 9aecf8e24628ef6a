import argparse
import collections
import sys
from pathlib import Path

from skarv.schematic import KIT_DEVICES, SCHEMATICS, Unreadable, read, value

KINDS = {"sg13_lv_pmos": "PMOS", "sg13_lv_nmos": "NMOS", "rppd": "resistor", "cap_cmim": "capacitor"}
COLUMNS = ("PMOS", "NMOS", "NPN", "resistor", "capacitor")
BIAS = "skv_bias"
COMMAND = "python -m skarv.count skv_mod4"

# the 1986 paper's count, Wilson source included (section "Simulation results and comparisons")
PAPER = {"PMOS": 12, "NMOS": 15, "NPN": 12, "resistor": 1}
PAPER_TOTAL = 40


def library(paths):
    """{name: Subcircuit} over every file, each name defined once."""
    found, origin = {}, {}
    for path in paths:
        for name, body in read(path).items():
            if name in found:
                raise Unreadable(f"{path}: .subckt {name} is already defined in {origin[name]}")
            found[name], origin[name] = body, path
    return found


def count(name, subcircuits, inside=()):
    """Counter of device kinds in subcircuit name, through every subcircuit that it instantiates."""
    if name not in subcircuits:
        raise Unreadable(f"no .subckt {name}")
    if name in inside:
        loop = " -> ".join((*inside[inside.index(name):], name))
        raise Unreadable(f".subckt {name} instantiates itself: {loop}")
    found = collections.Counter()
    for one in subcircuits[name].instances:
        copies = value(one.parameters.get("m", "1"), one.name)
        if copies < 1 or copies != int(copies):
            raise Unreadable(f"{name} {one.name} has m={one.parameters['m']}")
        if one.model in KIT_DEVICES:
            found[KINDS[one.model]] += int(copies)
        elif one.model in subcircuits:
            for kind, number in count(one.model, subcircuits, (*inside, name)).items():
                found[kind] += number * int(copies)
        else:
            raise Unreadable(f"{name} {one.name} is an unknown {one.model}")
    return found


def table(cell, subcircuits):
    """The device table of cell, alone and with one skv_bias, beside the paper's, as reStructuredText."""
    alone = count(cell, subcircuits)
    together = alone + count(BIAS, subcircuits)
    rows = [(cell, alone), (f"{cell} and one {BIAS}", together),
            ("the 1986 paper, Wilson source included", collections.Counter(PAPER))]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - design"]
    lines += [f"     - {column}" for column in (*COLUMNS, "total")]
    for label, kinds in rows:
        lines.append(f"   * - {label}")
        lines += [f"     - {kinds[column]}" for column in COLUMNS]
        lines.append(f"     - {sum(kinds.values())}")
    if sum(PAPER.values()) != PAPER_TOTAL:
        raise Unreadable("the paper's kinds do not add up to its total")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skarv.count")
    parser.add_argument("cell")
    parser.add_argument("files", nargs="*", help="default: every cells/*.spice")
    parser.add_argument("--check", metavar="DOCUMENT", help="fail unless the document holds the table as printed")
    args = parser.parse_args(argv)
    files = args.files or sorted(SCHEMATICS.glob("*.spice"))
    try:
        text = table(args.cell, library(files))
    except Unreadable as error:
        print(f"unreadable: {error}")
        return 2
    if not args.check:
        print(text, end="")
        return 0
    try:
        document = Path(args.check).read_text()
    except OSError as error:
        print(f"unreadable: {error}")
        return 2
    if text not in document:
        print(f"{args.check} does not hold the device table that {COMMAND} prints now:\n{text}")
        return 1
    print(f"{args.check} holds the device table of {args.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
