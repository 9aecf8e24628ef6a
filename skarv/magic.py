import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

from skarv import template

RC_FILE = Path("ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
DEVICE_FOLDER = Path("build/devices")
GDS_FOLDER = Path("build/gds")
LEF_FOLDER = Path("build/lef")
SCHEMATICS = Path("cells")
FINISHED = "SKARV FINISHED"
MINUTES = 10


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    generator: str
    parameters: dict


# Guard rings are off because the template's tap rows tie the wells. Vias are off so that a device
# brings only Metal1, and Metal2 stays free for pins and the cell's own wiring.
MOS = {"guard": 0, "viasrc": 0, "viadrn": 0, "viagate": 0}
# Gate contacts on one side only, so that sources reach their rail on Metal1: NMOS gates are
# contacted above the channel and PMOS gates below it.
GATE_ABOVE = {"topc": 1, "botc": 0}
GATE_BELOW = {"topc": 0, "botc": 1}
RESISTOR = {"guard": 0, "bar": 0, "vias": 0}

DEVICES = [
    Device("nmos_unit", "sg13_lv_nmos", {"w": 4, "l": 4, "nf": 1} | MOS),
    Device("pmos_w2_l1", "sg13_lv_pmos", {"w": 2, "l": 1, "nf": 1} | MOS),
    Device("rppd_w05_l4", "rppd", {"w": 0.5, "l": 4} | RESISTOR),

    # skv_bias
    Device("nmos_w4_l1_nf3", "sg13_lv_nmos", {"w": 4, "l": 1, "nf": 3} | MOS | GATE_ABOVE),
    Device("nmos_w4_l4_nf4", "sg13_lv_nmos", {"w": 4, "l": 4, "nf": 4} | MOS | GATE_ABOVE),
    Device("nmos_w1_l1", "sg13_lv_nmos", {"w": 1, "l": 1, "nf": 1} | MOS | GATE_ABOVE),
    Device("pmos_w2_l1_nf8", "sg13_lv_pmos", {"w": 2, "l": 1, "nf": 8} | MOS | GATE_BELOW),
    Device("pmos_w015_l2", "sg13_lv_pmos", {"w": 0.15, "l": 2, "nf": 1} | MOS | GATE_BELOW),
    Device("rppd_w05_l17p5", "rppd", {"w": 0.5, "l": 17.5} | RESISTOR),

    # skv_thr
    Device("nmos_w1_l05", "sg13_lv_nmos", {"w": 1, "l": 0.5, "nf": 1} | MOS | GATE_ABOVE),
    Device("pmos_w2_l05_nf2", "sg13_lv_pmos", {"w": 2, "l": 0.5, "nf": 2} | MOS | GATE_BELOW),
    Device("nmos_w4_l05_nf24", "sg13_lv_nmos", {"w": 4, "l": 0.5, "nf": 24} | MOS | GATE_ABOVE),

    # skv_i2v
    Device("nmos_w4_l4_nf3", "sg13_lv_nmos", {"w": 4, "l": 4, "nf": 3} | MOS | GATE_ABOVE),
    Device("pmos_w2_l05_nf8", "sg13_lv_pmos", {"w": 2, "l": 0.5, "nf": 8} | MOS | GATE_BELOW),
    Device("pmos_w2_l05_nf8_gate_above", "sg13_lv_pmos", {"w": 2, "l": 0.5, "nf": 8} | MOS | GATE_ABOVE),
    Device("pmos_w2_l05_nf4", "sg13_lv_pmos", {"w": 2, "l": 0.5, "nf": 4} | MOS | GATE_BELOW),
    Device("pmos_w2_l15", "sg13_lv_pmos", {"w": 2, "l": 1.5, "nf": 1} | MOS | GATE_BELOW),
    Device("pmos_w2_l06_nf3", "sg13_lv_pmos", {"w": 2, "l": 0.6, "nf": 3} | MOS | GATE_BELOW),
    Device("pmos_w2_l075_nf12", "sg13_lv_pmos", {"w": 2, "l": 0.75, "nf": 12} | MOS | GATE_BELOW),
    Device("pmos_w2_l2", "sg13_lv_pmos", {"w": 2, "l": 2, "nf": 1} | MOS | GATE_BELOW),
    Device("pmos_w2_l2_nf2", "sg13_lv_pmos", {"w": 2, "l": 2, "nf": 2} | MOS | GATE_BELOW),

    # skv_mod4
    Device("pmos_w2_l05_nf48", "sg13_lv_pmos", {"w": 2, "l": 0.5, "nf": 48} | MOS | GATE_BELOW),
    Device("pmos_w2_l05_nf16", "sg13_lv_pmos", {"w": 2, "l": 0.5, "nf": 16} | MOS | GATE_BELOW),
    Device("pmos_w2_l4_nf8", "sg13_lv_pmos", {"w": 2, "l": 4, "nf": 8} | MOS | GATE_BELOW),
    Device("pmos_w2_l1_nf2", "sg13_lv_pmos", {"w": 2, "l": 1, "nf": 2} | MOS | GATE_BELOW),
    Device("pmos_w2_l1_nf3", "sg13_lv_pmos", {"w": 2, "l": 1, "nf": 3} | MOS | GATE_BELOW),
    Device("nmos_w4_l4_nf9", "sg13_lv_nmos", {"w": 4, "l": 4, "nf": 9} | MOS | GATE_ABOVE),
    Device("nmos_w4_l4_nf2", "sg13_lv_nmos", {"w": 4, "l": 4, "nf": 2} | MOS | GATE_ABOVE),
    Device("nmos_w4_l05_nf16", "sg13_lv_nmos", {"w": 4, "l": 0.5, "nf": 16} | MOS | GATE_ABOVE),
    Device("nmos_w4_l1_nf8", "sg13_lv_nmos", {"w": 4, "l": 1, "nf": 8} | MOS | GATE_ABOVE),
    Device("nmos_w4_l2_nf4", "sg13_lv_nmos", {"w": 4, "l": 2, "nf": 4} | MOS | GATE_ABOVE),
    Device("nmos_w4_l1_nf2", "sg13_lv_nmos", {"w": 4, "l": 1, "nf": 2} | MOS | GATE_ABOVE),
    Device("nmos_w2_l1_nf2", "sg13_lv_nmos", {"w": 2, "l": 1, "nf": 2} | MOS | GATE_ABOVE),
    Device("pmos_w2_l1_nf96", "sg13_lv_pmos", {"w": 2, "l": 1, "nf": 96} | MOS | GATE_BELOW),
    Device("pmos_w2_l1_nf16_gate_above", "sg13_lv_pmos", {"w": 2, "l": 1, "nf": 16} | MOS | GATE_ABOVE),
    Device("nmos_w4_l4_nf8", "sg13_lv_nmos", {"w": 4, "l": 4, "nf": 8} | MOS | GATE_ABOVE),
    Device("nmos_w4_l2_nf8", "sg13_lv_nmos", {"w": 4, "l": 2, "nf": 8} | MOS | GATE_ABOVE),
    Device("nmos_w2_l4", "sg13_lv_nmos", {"w": 2, "l": 4, "nf": 1} | MOS | GATE_ABOVE),
    Device("nmos_w4_l1", "sg13_lv_nmos", {"w": 4, "l": 1, "nf": 1} | MOS | GATE_ABOVE),
    Device("nmos_w4_l4", "sg13_lv_nmos", {"w": 4, "l": 4, "nf": 1} | MOS | GATE_ABOVE),
]

USES = {"VDD": "power", "VSS": "ground"}
CLASSES = {"I": "input", "O": "output", "B": "inout"}
DEFAULT_CLASSES = {"VDD": "inout", "VSS": "inout", "VBN": "input"}


def tcl_list(words):
    return " ".join("{" + str(word) + "}" for word in words)


def tcl_dict(values):
    return " ".join(f"{key} {value}" for key, value in values.items())


def run(script, log):
    """Run Tcl in Magic with the kit's technology; fail unless the script reaches its end."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    rc_file = Path(root) / RC_FILE
    if not rc_file.exists():
        raise SystemExit(f"missing {rc_file}")
    log.parent.mkdir(parents=True, exist_ok=True)
    wrapped = log.with_suffix(".tcl")
    wrapped.write_text("if {[catch {\n" + script + "\n} problem]} {\n    puts \"SKARV ERROR: $problem\"\n} else {\n"
                       f"    puts \"{FINISHED}\"\n}}\nquit -noprompt\n")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file), str(wrapped)],
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"magic ran over {MINUTES} minutes; see {wrapped}") from None
    except FileNotFoundError:
        raise SystemExit("magic is not on PATH") from None
    log.write_text(result.stdout + result.stderr)
    if not re.search(rf"^{FINISHED}$", result.stdout, re.M):
        problem = re.search(r"^SKARV ERROR: (.*)$", result.stdout, re.M)
        raise SystemExit(f"magic stopped early: {problem[1] if problem else 'no end'}; see {log}")
    return result.stdout


def devices(table=DEVICES):
    """Write build/devices/NAME.gds for every device of the table."""
    DEVICE_FOLDER.mkdir(parents=True, exist_ok=True)
    for device in table:
        (DEVICE_FOLDER / f"{device.name}.gds").unlink(missing_ok=True)
    rows = "\n".join(f"    {device.name} {device.generator} {{{tcl_dict(device.parameters)}}}" for device in table)
    run(f"source magic/devices.tcl\nskarv::devices {{{DEVICE_FOLDER}}} {{\n{rows}\n}}", DEVICE_FOLDER / "devices.log")
    missing = [device.name for device in table if not (DEVICE_FOLDER / f"{device.name}.gds").exists()]
    if missing:
        raise SystemExit(f"magic wrote no GDS for {', '.join(missing)}")
    for device in table:
        undated(DEVICE_FOLDER / f"{device.name}.gds")


def undated(path):
    """Zero the dates of the library and structure records. Magic stamps the time of access even with 'gds datestamp 0'."""
    data, at = bytearray(path.read_bytes()), 0
    while at + 4 <= len(data):
        length, kind = int.from_bytes(data[at:at + 2], "big"), data[at + 2]
        if length < 4:
            raise SystemExit(f"{path} has a GDS record of length {length} at byte {at}")
        if kind in (0x01, 0x05) and length == 28:  # BGNLIB, BGNSTR
            data[at + 4:at + 28] = bytes(24)
        at += length
    path.write_bytes(bytes(data))


def ports(cell, path=None):
    """[(name, LEF class, use)] from the .subckt line of cells/CELL.spice, with *.PININFO directions where given."""
    path = Path(path) if path else SCHEMATICS / f"{cell}.spice"
    if not path.exists():
        raise SystemExit(f"missing {path}")
    text = re.sub(r"\n\s*\+", " ", path.read_text())
    line = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not line:
        raise SystemExit(f"{path} has no .subckt {cell}")
    names = [word for word in line[1].split() if "=" not in word]
    given = {}
    for info in re.findall(r"^\*\.PININFO\s+(.*)$", text, re.M | re.I):
        for word in info.split():
            name, _, kind = word.partition(":")
            if kind.upper() not in CLASSES:
                raise SystemExit(f"{path}: unknown direction in *.PININFO {word}")
            given[name] = CLASSES[kind.upper()]
    return [(name, given.get(name, DEFAULT_CLASSES.get(name, "")), USES.get(name, "signal")) for name in names]


def lef(cell, gds=None, target=None, schematic=None):
    """Write build/lef/CELL.lef from build/gds/CELL.gds."""
    gds = Path(gds) if gds else GDS_FOLDER / f"{cell}.gds"
    target = Path(target) if target else LEF_FOLDER / f"{cell}.lef"
    if not gds.exists():
        raise SystemExit(f"missing {gds}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    rows = " ".join(tcl_list(entry) for entry in ports(cell, schematic))
    symmetry = " ".join(template.SYMMETRY)
    run(f"source magic/lef.tcl\nskarv::abstract {cell} {{{gds}}} {{{target}}} "
        f"{template.SITE_CLASS} {template.SITE} {{{symmetry}}} {{{rows}}}",
        target.with_suffix(".log"))
    if not target.exists():
        raise SystemExit(f"magic wrote no {target}")
    target.write_text(f"# generated by python -m skarv.magic lef {cell}, from the layout of layout/{cell}.py\n"
                      + target.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skarv.magic")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("devices", help="write build/devices/NAME.gds for every device of the table")
    one = commands.add_parser("lef", help="write build/lef/CELL.lef from build/gds/CELL.gds")
    one.add_argument("cell")
    one.add_argument("--gds", help="read this GDS in place of build/gds/CELL.gds")
    one.add_argument("--to", help="write this LEF in place of build/lef/CELL.lef")
    one.add_argument("--schematic", help="take the ports from this file in place of cells/CELL.spice")
    args = parser.parse_args(argv)
    if args.command == "devices":
        devices()
    else:
        lef(args.cell, args.gds, args.to, args.schematic)


if __name__ == "__main__":
    sys.exit(main())
