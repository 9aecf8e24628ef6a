import dataclasses
import os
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


def header(corner):
    """Model, temperature and supply lines of one corner."""
    if corner not in CORNERS:
        raise BenchError(f"no corner {corner}")
    values, models = CORNERS[corner], root() / MODELS
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_{values.process}",
        f".lib {models / 'cornerRES.lib'} res_{values.resistor}",
        f".lib {models / 'cornerCAP.lib'} cap_{values.capacitor}",
        f".temp {values.temperature:g}",
        f".param vdd={values.vdd:g}",
        ".options seed=1",
    ])


def simulate(deck, corner, cells, folder, names, seconds=120):
    """Run a deck of the project's own at one corner on the kit's models, with the given cell files included.

    The deck's first line is its title. The figures that it prints are returned, and every name in names must be one.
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
    run.write_text("\n".join([lines[0], header(corner), *includes, *lines[1:]]) + "\n")
    init = [f"osdi '{root() / PLUGINS / name}'" for name in PLUGIN_FILES]
    return run_deck(run, names, init=init, seconds=seconds)
