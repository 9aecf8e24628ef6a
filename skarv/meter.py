import argparse
import re
import sys
import tempfile
from pathlib import Path

from skarv.benchtest import BenchError
from skarv.kit import simulate

SCHEMATIC = Path("cells/skv_mod4.spice")
OTHERS = ["cells/skv_bias.spice", "cells/skv_i2v.spice", "cells/skv_thr.spice"]
FRONT = Path("benches/second/mod4_front.sp")

# the replica into the subtraction node, the 4-unit sink, the common gate and the copy into the converter,
# and a source in the amplifier's REF input that moves the subtraction node by shift
FRONT_METERS = {"XM13": (0, "Vcopy", "0"), "XM19": (0, "Vsink", "0"), "XM20": (0, "Vcommon", "0"),
                "XM32": (0, "Vinto", "0"), "XM22": (1, "Vshift", "{-shift}")}
FRONT_FIGURES = ["unit_ua", "out_pct", "copy_units", "sink_units", "common_units", "into_units", "subtract_mv"]


class MeterError(Exception):
    pass


def metered(text, meters):
    """The schematic text with a voltage source in series with one terminal of each named instance.

    meters maps an instance name to (terminal index, source name, value). The terminal is moved to a new net, and
    the source runs from the old net into it, so its current is the current that enters the device there, and
    the new net lies value below the old one."""
    lines = text.splitlines()
    found = set()
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0] not in meters:
            continue
        terminal, source, value = meters[words[0]]
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        if not 0 <= terminal < len(nodes):
            raise MeterError(f"{words[0]} has no terminal {terminal}")
        net = words[1 + terminal]
        inner = f"{source.lower()}_meter"
        words[1 + terminal] = inner
        lines[index] = f"{' '.join(words)}\n{source} {net} {inner} {value}"
        found.add(words[0])
    missing = sorted(set(meters) - found)
    if missing:
        raise MeterError(f"no instance {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def front(corner, values, folder, schematic=SCHEMATIC):
    """The figures of mod4_front.sp at one corner on a metered copy of the schematic, its .param line set to values."""
    folder = Path(folder)
    cell = folder / schematic.name
    cell.write_text(metered(schematic.read_text(), FRONT_METERS))
    text = FRONT.read_text()
    lines = re.findall(r"^\.param (.*)$", text, flags=re.M)
    if len(lines) != 1 or [pair.split("=")[0] for pair in lines[0].split()] != list(values):
        raise MeterError(f"{FRONT} must set exactly {' '.join(values)} on one .param line")
    line = ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())
    deck = folder / FRONT.name
    deck.write_text(re.sub(r"^\.param .*$", line, text, flags=re.M))
    return simulate(deck, corner, [*OTHERS, cell], folder, FRONT_FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skarv.meter")
    parser.add_argument("corner")
    parser.add_argument("units", type=float)
    parser.add_argument("--shift", type=float, default=0.0, help="V that the subtraction node is moved off REF")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as folder:
            figures = front(args.corner, {"units": args.units, "shift": args.shift}, folder)
    except (MeterError, BenchError) as error:
        print(f"meter: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
