import dataclasses
import os
import re
import tomllib
from pathlib import Path

from skarv.benchtest import BenchError, run_deck

MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")
PLUGINS = Path("ihp-sg13g2/libs.tech/ngspice/osdi")
PLUGIN_FILES = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "skv.limits.toml"


@dataclasses.dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temperature: float
    resistor: str
    capacitor: str


def locked_corners(path=LIMITS):
    """{name: Corner} of the [[corner]] entries of the locked limits; res and cap are typ where a corner leaves them out."""
    try:
        entries = tomllib.loads(Path(path).read_text())["corner"]
        return {entry["name"]: Corner(entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      entry.get("res", "typ"), entry.get("cap", "typ")) for entry in entries}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"no corners in {path}: {error!r}") from None


CORNERS = locked_corners()


def root():
    value = os.environ.get("PDK_ROOT")
    if not value or not (Path(value) / MODELS).is_dir():
        raise BenchError(f"no ngspice models under PDK_ROOT ({value or 'not set'})")
    return Path(value)


def header(corner, seed=None):
    """Model, temperature and supply lines of one corner. A seed (1 or more) draws that mismatch sample from the
    kit's mismatch sections, where every device without mm_ok=0 varies."""
    if corner not in CORNERS:
        raise BenchError(f"no corner {corner}")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise BenchError(f"a mismatch seed is a whole number from 1, not {seed!r}")
    values, models = CORNERS[corner], root() / MODELS
    end = "" if seed is None else "_mismatch"
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_{values.process}{end}",
        f".lib {models / 'cornerRES.lib'} res_{values.resistor}{end}",
        f".lib {models / 'cornerCAP.lib'} cap_{values.capacitor}{end}",
        f".temp {values.temperature:g}",
        f".param vdd={values.vdd:g}",
        f".options seed={seed or 1}",
    ])


def beside(line, folder):
    """An .include of a file beside the deck, given its whole path, since the deck runs in another folder."""
    found = re.fullmatch(r"(\s*\.include\s+)(\S+)\s*", line, flags=re.I)
    if not found or Path(found[2]).is_absolute():
        return line
    if not (Path(folder) / found[2]).exists():
        raise BenchError(f"missing {Path(folder) / found[2]}, which {line.strip()!r} names")
    return f"{found[1]}{(Path(folder) / found[2]).resolve()}"


def simulate(deck, corner, cells, folder, names, seconds=120, seed=None):
    """Run a deck of the project's own at one corner on the kit's models, with the given cell files included.

    The deck's first line is its title. The figures that it prints are returned, and every name in names must be one.
    A seed runs that mismatch sample (header).
    """
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    includes = []
    for cell in map(Path, cells):
        if not cell.exists():
            raise BenchError(f"missing {cell}")
        includes.append(f".include {cell.resolve()}")
    run = Path(folder) / f"{deck.stem}_{corner}.sp"
    body = [beside(line, deck.parent) for line in lines[1:]]
    run.write_text("\n".join([lines[0], header(corner, seed), *includes, *body]) + "\n")
    init = [f"osdi '{root() / PLUGINS / name}'" for name in PLUGIN_FILES]
    return run_deck(run, names, init=init, seconds=seconds)
