import argparse
import math
import re
import sys
from pathlib import Path

from skarv.kit import CORNERS

SPEC = Path("doc/spec.rst")
INCLUDE = Path("benches/ref.inc")
HEADER = ["corner", "VDD (V)", "REF (mV)", "REF at 125 C (mV)", "window (mV)", "row"]
COMMAND = "python -m skarv.ref"


class RefError(Exception):
    pass


def rows(text):
    """The body rows of the one list-table in text whose header is HEADER, each a list of its cells."""
    tables = re.split(r"^\.\. list-table::.*$", text, flags=re.M)[1:]
    found = []
    for table in tables:
        body = table.split("\n\n", 2)[1] if "\n\n" in table else ""
        cells = []
        for line in body.splitlines():
            if not line.strip():
                break
            start = re.match(r"^   \* -(?: (.*))?$", line)
            more = re.match(r"^     -(?: (.*))?$", line)
            wrapped = re.match(r"^       (\S.*)$", line)
            if start:
                cells.append([(start[1] or "").strip()])
            elif more and cells:
                cells[-1].append((more[1] or "").strip())
            elif wrapped and cells:
                cells[-1][-1] += " " + wrapped[1].strip()
            else:
                raise RefError(f"a line of a list-table that is no cell: {line.strip()!r}")
        if cells and cells[0] == HEADER:
            found.append(cells[1:])
    if len(found) != 1:
        raise RefError(f"{len(found)} tables of REF by corner, where one is needed")
    return found[0]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RefError(f"{what} is no number: {text!r}") from None
    if not math.isfinite(value):
        raise RefError(f"{what} is not finite")
    return value


def table(text, corners=CORNERS):
    """{corner: (vdd, REF in V, REF at 125 C in V)} of the REF table, one row for every locked corner."""
    found = {}
    for cells in rows(text):
        if len(cells) != len(HEADER):
            raise RefError(f"a row of {len(cells)} cells, where {len(HEADER)} are needed: {cells}")
        corner = cells[0].strip("`")
        if corner not in corners:
            raise RefError(f"no locked corner {corner}")
        if corner in found:
            raise RefError(f"{corner} is given twice")
        vdd = number(cells[1], f"VDD of {corner}")
        if vdd != corners[corner].vdd:
            raise RefError(f"{corner} is given at {vdd:g} V, where the corner has {corners[corner].vdd:g} V")
        found[corner] = (vdd, number(cells[2], f"REF of {corner}") / 1000, number(cells[3], f"REF at 125 C of {corner}") / 1000)
    missing = sorted(set(corners) - set(found))
    if missing:
        raise RefError(f"no REF for {', '.join(missing)}")
    supplies = sorted(vdd for vdd, _, _ in found.values())
    if len(set(supplies)) != len(supplies):
        raise RefError("two corners have one supply, so a deck cannot tell them apart")
    return found


def choice(found, column):
    """A .param expression that picks the value of column (1 or 2) by the supply, switching halfway between corners."""
    ordered = sorted(found.values())
    expression = f"{ordered[-1][column]:g}"
    for lower, upper in reversed(list(zip(ordered, ordered[1:]))):
        expression = f"vdd < {(lower[0] + upper[0]) / 2:g} ? {lower[column]:g} : {expression}"
    return "{" + expression + "}"


def include(found):
    return "\n".join([
        f"* REF of skv_i2v at each locked corner, from the table of the specification (section skv_i2v, REF),",
        f"* written by {COMMAND}; the corners are told apart by their supply",
        f".param ref={choice(found, 1)}",
        "* REF at 125 C at the process and supply of each corner",
        f".param ref_hot={choice(found, 2)}",
    ]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--spec", type=Path, default=SPEC)
    parser.add_argument("--include", type=Path, default=INCLUDE)
    parser.add_argument("--check", action="store_true", help="fail unless the include holds what the table gives")
    args = parser.parse_args(argv)
    try:
        text = include(table(args.spec.read_text()))
    except (OSError, RefError) as error:
        print(f"ref: {error}")
        return 2
    if not args.check:
        args.include.write_text(text)
        print(f"wrote {args.include}")
        return 0
    if not args.include.exists() or args.include.read_text() != text:
        print(f"{args.include} does not hold what {COMMAND} writes from {args.spec}:\n{text}")
        return 1
    print(f"{args.include} holds REF of every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
