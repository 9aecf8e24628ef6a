import argparse
import re
import sys
import tempfile
from pathlib import Path

from skarv.benchtest import BenchError, show
from skarv.kit import simulate

SCHEMATIC = Path("cells/skv_mod4.spice")
OTHERS = ["cells/skv_bias.spice", "cells/skv_i2v.spice", "cells/skv_thr.spice"]
FRONT = Path("benches/second/mod4_front.sp")

# the replica into the subtraction node, the 4-unit sink, the common gate and the copy into the converter,
# and a source in the amplifier's REF input that moves the subtraction node by shift
FRONT_METERS = {"XM13": (0, "Vcopy", "0"), "XM19": (0, "Vsink", "0"), "XM20": (0, "Vcommon", "0"),
                "XM32": (0, "Vinto", "0"), "XM22": (1, "Vshift", "{-shift}")}
LOOP = Path("benches/second/mod4_loop.sp")
LOOP_METERS = {"XM21": (1, "Vloop", "dc 0 ac 1")}
LOOP_FIGURES = ["low_db", "unity_hz", "margin_deg"]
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


def run(deck, meters, figures, corner, values, folder, schematic=SCHEMATIC):
    """The figures of a deck at one corner on a metered copy of the schematic, its .param line set to values."""
    folder = Path(folder)
    cell = folder / schematic.name
    cell.write_text(metered(schematic.read_text(), meters))
    written = folder / deck.name
    written.write_text(set_values(deck.read_text(), values, deck))
    return simulate(written, corner, [*OTHERS, cell], folder, figures)


def set_values(text, values, deck):
    """The deck text with its one .param line set to values, each to 6 significant digits."""
    lines = re.findall(r"^\.param (.*)$", text, flags=re.M)
    if len(lines) != 1 or [pair.split("=")[0] for pair in lines[0].split()] != list(values):
        raise MeterError(f"{deck} must set exactly {' '.join(values)} on one .param line")
    line = ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())
    return re.sub(r"^\.param .*$", line, text, flags=re.M)


def front(corner, values, folder, schematic=SCHEMATIC):
    return run(FRONT, FRONT_METERS, FRONT_FIGURES, corner, values, folder, schematic)


def loop(corner, values, folder, schematic=SCHEMATIC):
    return run(LOOP, LOOP_METERS, LOOP_FIGURES, corner, values, folder, schematic)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skarv.meter")
    parser.add_argument("deck", choices=["front", "loop"])
    parser.add_argument("corner")
    parser.add_argument("units", type=float)
    parser.add_argument("--shift", type=float, default=0.0, help="V that the subtraction node is moved off REF (front)")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as folder:
            if args.deck == "front":
                figures = front(args.corner, {"units": args.units, "shift": args.shift}, folder, args.schematic)
            else:
                figures = loop(args.corner, {"units": args.units}, folder, args.schematic)
    except (MeterError, BenchError) as error:
        print(f"meter: {error}")
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
