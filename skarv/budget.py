import argparse
import concurrent.futures
import hashlib
import json
import math
import shlex
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from skarv.benchtest import BenchError, read_figures
from skarv.kit import LIMITS, simulate
from skarv.meter import FRONT_METERS, MeterError, metered
from skarv.schematic import KIT_DEVICES

DECK = Path("benches/second/mod4_budget.sp")
SCHEMATICS = {name: Path(f"cells/{name}.spice") for name in ("skv_mod4", "skv_i2v", "skv_thr", "skv_bias")}
SOURCES = [*map(str, SCHEMATICS.values()), str(DECK), "skarv/budget.py", "skarv/kit.py", "skarv/meter.py"]

TYPICAL, SLOW, FAST = "typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"
SAMPLED = (TYPICAL, SLOW, FAST)
NOMINAL = (TYPICAL, SLOW, FAST)
SHORT = {TYPICAL: "typ", SLOW: "slow", FAST: "fast"}
SAMPLES = 30
PROCESSES = 3
SECONDS = 120

INPUTS = (2.3, 2.7, 6.3, 6.7)
LOW, HIGH = (2.3, 6.3)
INTO = {2.3: "into2p3", 2.7: "into2p7", 6.3: "into6p3", 6.7: "into6p7"}
TRIP = {2.3: "trip3_low", 2.7: "trip3_low", 6.3: "trip3_high", 6.7: "trip3_high"}
OWN = {2.3: "own3_low", 6.3: "own3_high"}
OUT = {2.3: "out2p3", 2.7: "out2p7", 6.3: "out6p3", 6.7: "out6p7"}
EDGE = {2.3: "below_low", 2.7: "above_low", 6.3: "below_high", 6.7: "above_high"}
LEVEL = {2.3: 200.0, 2.7: 300.0, 6.3: 200.0, 6.7: 300.0}
BELOW = {2.3: True, 2.7: False, 6.3: True, 6.7: False}
TAIL_UNITS = {2.3: 0.0, 6.3: 4.0}

# the deck reads the edges at 215% and 285%, this row's limit off levels 2 and 3
ROW = "mod4_off_level_mismatch"
ROW_PCT = 15.0
PART_FIGURES = [f"{name}{tag}" for tag in ("2p3", "6p3") for name in ("copy", "tail", "stand", "back", "diode")]
FIGURES = [*INTO.values(), *OUT.values(), "trip3_low", "trip3_high", *EDGE.values(), *OWN.values(), *PART_FIGURES]

# the parts must add up to the remainder's error within this, in units; more is a garbled run
CLOSURE = 1e-3

# drains metered for the parts, besides XM32 (into) and XM20 (the common gate) as in skarv.meter
METERS = {"XM13": FRONT_METERS["XM13"], "XM18": (0, "Vtail", "0"), "XM20": FRONT_METERS["XM20"],
          "XM31": (0, "Vdiode", "0"), "XM32": FRONT_METERS["XM32"], "XM39": (0, "Vstand", "0"),
          "XM40": (0, "Vback", "0")}

# device groups: instances of skv_mod4, or None for every device of a cell
GROUPS = {
    "input": ("input diode and replicas", {"skv_mod4": {"XM1", "XM11", "XM2", "XM12", "XM3", "XM13", "XM14", "XM15"}}),
    "detector": ("detector, pair and tail", {"skv_mod4": {"XM4", "XM16", "XM17", "XM18", "XM36", "XM19"}}),
    "common": ("common gate and amplifier",
               {"skv_mod4": {"XM20", *(f"XM{number}" for number in range(21, 30)), "XM30", "XM37"}}),
    "standing": ("standing half unit", {"skv_mod4": {"XM38", "XM39", "XM40", "XM42", "XM43", "XM44"}}),
    "copy": ("M5 and its copy", {"skv_mod4": {"XM5", "XM31", "XM6", "XM32", "XM33", "XM34"}}),
    "converter": ("converter", {"skv_i2v": None}),
    "pairs": ("pairs", {"skv_thr": None}),
}
EVERY = "every"
EVERY_LABEL = "every device"
NOMINAL_RUN = "nominal"
RUNS = {**{name: keep for name, (_, keep) in GROUPS.items()}, EVERY: {name: None for name in [*SCHEMATICS, "deck"]}}


class BudgetError(Exception):
    pass


# copies with mismatch by group

def switched(text, keep):
    """The netlist text with mm_ok=0 on every kit device whose instance is not in keep. None keeps every device as
    it stands, so a device drawn with mm_ok=0 (the yardstick) stays without mismatch."""
    if keep is None:
        return text
    wanted = {name.upper() for name in keep}
    found, lines = set(), []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("+"):
            raise BudgetError(f"a continuation line cannot be switched: {line.strip()!r}")
        if not words or words[0][0] not in "xX":
            lines.append(line)
            continue
        model = [word for word in words[1:] if "=" not in word][-1]
        if model not in KIT_DEVICES:
            if not model.startswith("skv_"):
                raise BudgetError(f"{words[0]} is an unknown {model}")
            lines.append(line)
            continue
        if words[0].upper() in wanted:
            found.add(words[0].upper())
            lines.append(line)
            continue
        words = [word for word in words if not word.lower().startswith("mm_ok=")]
        lines.append(" ".join([*words, "mm_ok=0"]))
    missing = sorted(wanted - found)
    if missing:
        raise BudgetError(f"no kit device {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def prepare(folder, run):
    """Write the deck and the cells of one run, metered and with mm_ok=0 by group, into folder/run/cells."""
    keep = RUNS.get(run, RUNS[EVERY])
    cells = Path(folder) / run / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    written = []
    for name, path in SCHEMATICS.items():
        text = path.read_text()
        if name == "skv_mod4":
            try:
                text = metered(text, METERS)
            except MeterError as error:
                raise BudgetError(str(error)) from None
        copy = cells / path.name
        copy.write_text(switched(text, keep.get(name, set())))
        written.append(copy)
    deck = cells / DECK.name
    deck.write_text(switched(DECK.read_text(), keep.get("deck", set())))
    return deck, written


def place(folder, run, corner, seed):
    return Path(folder) / run / corner / (f"{seed:02d}" if seed else NOMINAL_RUN)


def sample(folder, run, corner, seed):
    """Run one sample (seed None: no mismatch) and keep its figures beside its log in figures.txt."""
    copies = Path(folder) / run / "cells"
    deck, cells = copies / DECK.name, sorted(copies.glob("*.spice"))
    where = place(folder, run, corner, seed)
    where.mkdir(parents=True, exist_ok=True)
    figures = simulate(deck, corner, cells, where, FIGURES, seconds=SECONDS, seed=seed)
    (where / "figures.txt").write_text("".join(f"{name} = {figures[name]:.9g}\n" for name in FIGURES))
    return figures


def seeds(record):
    return range(record["first"], record["first"] + record["samples"])


def plan(record):
    jobs = [(NOMINAL_RUN, corner, None) for corner in NOMINAL]
    jobs += [(run, corner, seed) for run in RUNS for corner in SAMPLED for seed in seeds(record)]
    return jobs


# the run's record

def fingerprint():
    return {path: hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16] for path in SOURCES}


def git(*words):
    try:
        return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise BudgetError(f"git {' '.join(words)} failed: {error}") from None


def begin(folder, first, samples, command):
    """Write folder/run.json, or check that an earlier start of the same folder ran the same files and seeds."""
    record = Path(folder) / "run.json"
    files = fingerprint()
    if record.exists():
        earlier = load(folder)
        if earlier["files"] != files or (earlier["first"], earlier["samples"]) != (first, samples):
            raise BudgetError(f"{folder} was run on other files or seeds; start a new folder")
        return earlier
    whole = all(isinstance(number, int) and not isinstance(number, bool) for number in (first, samples))
    if not whole or first < 1 or samples < 2:
        raise BudgetError(f"seeds from {first!r} in {samples!r} samples: the first must be 1 or more, with two samples "
                          "or more")
    Path(folder).mkdir(parents=True, exist_ok=True)
    found = {"command": command, "commit": git("rev-parse", "--short", "HEAD").strip(), "first": first,
             "samples": samples, "uncommitted": git("status", "--porcelain", "--", *SOURCES).splitlines(),
             "files": files}
    record.write_text(json.dumps(found, indent=1) + "\n")
    return found


def load(folder):
    try:
        found = json.loads((Path(folder) / "run.json").read_text())
        missing = {"command", "commit", "first", "samples", "uncommitted", "files"} - set(found)
        if missing:
            raise KeyError(", ".join(sorted(missing)))
        if not isinstance(found["first"], int) or found["first"] < 1:
            raise ValueError(f"first seed {found['first']!r}")
        if not isinstance(found["samples"], int) or found["samples"] < 2:
            raise ValueError(f"samples {found['samples']!r}")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BudgetError(f"no readable run record in {folder}: {error!r}") from None
    return found


def execute(folder, first, samples, command, processes=PROCESSES):
    """Run every sample that has no figures yet, at most processes at once. Every failure is listed, then raised."""
    row_limit()
    record = begin(folder, first, samples, command)
    for run in [*RUNS, NOMINAL_RUN]:
        prepare(folder, run)
    jobs = [job for job in plan(record) if not (place(folder, *job) / "figures.txt").exists()]
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as pool:
        futures = {pool.submit(sample, folder, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                future.result()
            except (BenchError, BudgetError, OSError, subprocess.TimeoutExpired) as error:
                run, corner, seed = futures[future]
                failed.append(f"{run} {corner} seed {seed}: {error}")
    if failed:
        raise BudgetError(f"{len(failed)} samples failed: " + "; ".join(sorted(failed)[:6]))


# reading a run

def read_sample(path):
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"missing {path}")
    try:
        figures = read_figures(path.read_text())
    except BenchError as error:
        raise BudgetError(f"{path}: {error}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BudgetError(f"{path} has no {', '.join(missing)}")
    return figures


def collect(folder):
    """({run: {corner: [figures of every seed]}}, {corner: nominal figures}, record) of a finished run."""
    record = load(folder)
    samples = {run: {corner: [read_sample(place(folder, run, corner, seed) / "figures.txt")
                              for seed in seeds(record)] for corner in SAMPLED} for run in RUNS}
    nominal = {corner: read_sample(place(folder, NOMINAL_RUN, corner, None) / "figures.txt") for corner in NOMINAL}
    return samples, nominal, record


# arithmetic

def spread(values):
    """(mean, sigma) with n - 1 in the sigma; fewer than two values or one that is no finite number fails."""
    values = list(values)
    if len(values) < 2:
        raise BudgetError(f"{len(values)} values give no sigma")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise BudgetError("a value is no finite number")
    return statistics.fmean(values), statistics.stdev(values)


def distances(figures):
    """{input: distance from the converter's input current to trip3, positive on the side of its own level}."""
    return {units: (figures[TRIP[units]] - figures[INTO[units]]) * (1 if BELOW[units] else -1) for units in INPUTS}


def edges(figures):
    """{input: distance from the converter's input current to where OUT is the row's limit off its level}."""
    return {units: (figures[EDGE[units]] - figures[INTO[units]]) * (1 if BELOW[units] else -1) for units in INPUTS}


def off_level(figures, limit):
    """{input: OUT lies more than limit (% of a unit) off its level}."""
    return {units: abs(figures[OUT[units]] - LEVEL[units]) > limit for units in INPUTS}


def row_limit(path=LIMITS):
    """The limit of the off-level mismatch row, which must be the one that the deck's edges stand for."""
    try:
        rows = [entry for entry in tomllib.loads(Path(path).read_text())["spec"] if entry.get("name") == ROW]
        limit = float(rows[0]["max"]) if len(rows) == 1 else None
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"no row {ROW} in {path}: {error!r}") from None
    if limit is None:
        raise BudgetError(f"{path} holds {len(rows)} rows {ROW}, not one")
    if limit != ROW_PCT:
        raise BudgetError(f"{ROW} allows {limit:g}% but {DECK} reads its edges at {ROW_PCT:g}%")
    return limit


def parts(figures):
    """{part: {input: error in units}} at 2.3 and 6.3 units, each as the shift that it gives the converter's input
    current. The four parts of the front must add up to that current's own error."""
    found = {name: {} for name in ("M3's copy", "4-unit tail", "standing half unit", "M5's copy", "front in all",
                                   "trip3 of the converter", "trip3 at OUT", "trip3 less the row's edge",
                                   "distance to trip3")}
    for units in (LOW, HIGH):
        tag = INTO[units][4:]
        copy, tail = figures[f"copy{tag}"], figures[f"tail{tag}"]
        stand, back, diode = figures[f"stand{tag}"], figures[f"back{tag}"], figures[f"diode{tag}"]
        into = figures[INTO[units]]
        shifts = {"M3's copy": copy - units, "4-unit tail": TAIL_UNITS[units] - tail,
                  "standing half unit": stand - back, "M5's copy": into + back - diode}
        error = into - (units - TAIL_UNITS[units])
        if abs(sum(shifts.values()) - error) > CLOSURE:
            raise BudgetError(f"the parts at {units:g} units add up to {sum(shifts.values()):.4f}, not {error:.4f}")
        for name, value in shifts.items():
            found[name][units] = value
        found["front in all"][units] = error
        found["trip3 of the converter"][units] = figures[OWN[units]] - 2.5
        found["trip3 at OUT"][units] = figures[TRIP[units]] - 2.5
        found["trip3 less the row's edge"][units] = figures[TRIP[units]] - figures[EDGE[units]]
        found["distance to trip3"][units] = distances(figures)[units]
    return found


def variance_sum(sigmas):
    return sum(sigma ** 2 for sigma in sigmas)


def margin(distance, sigma):
    if not sigma > 0:
        raise BudgetError(f"a sigma of {sigma} gives no margin")
    return distance / sigma


def largest(variances):
    """(name, share of the sum) of the greatest variance."""
    total = sum(variances.values())
    if not total > 0:
        raise BudgetError("no variance to share")
    name = max(variances, key=variances.get)
    return name, variances[name] / total


def least(margins):
    """(key, value) of the least margin."""
    if not margins:
        raise BudgetError("no margin")
    key = min(margins, key=margins.get)
    return key, margins[key]


def budget(samples, limit):
    """{run: {corner: {input: (sigma of into, mean distance, sigma of distance, samples past trip3,
    samples with OUT more than limit off its level)}}}."""
    found = {}
    for run, corners in samples.items():
        found[run] = {}
        for corner, figures in corners.items():
            found[run][corner] = {}
            for units in INPUTS:
                _, into = spread(one[INTO[units]] for one in figures)
                gaps = [distances(one)[units] for one in figures]
                mean, sigma = spread(gaps)
                off = sum(off_level(one, limit)[units] for one in figures)
                found[run][corner][units] = (into, mean, sigma, sum(gap < 0 for gap in gaps), off)
    return found


# tables

def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def columns(corners, inputs):
    return [f"{SHORT[corner]} {units:g}" for corner in corners for units in inputs]


def row_of(figures, run, index, form):
    return [format(figures[run][corner][units][index], form) for corner in SAMPLED for units in INPUTS]


def sigma_table(title, figures, index):
    rows = [[GROUPS[run][0], *row_of(figures, run, index, ".3f")] for run in GROUPS]
    rows.append([EVERY_LABEL, *row_of(figures, EVERY, index, ".3f")])
    total, ratio = [], []
    for corner in SAMPLED:
        for units in INPUTS:
            summed = variance_sum(figures[run][corner][units][index] for run in GROUPS)
            total.append(f"{math.sqrt(summed):.3f}")
            ratio.append(f"{summed / figures[EVERY][corner][units][index] ** 2:.2f}")
    rows += [["root of the sum of the groups' variances", *total],
             ["sum of the groups' variances over the variance with every device", *ratio]]
    return list_table(title, ["group", *columns(SAMPLED, INPUTS)], rows)


def mean_table(figures):
    rows = [[GROUPS[run][0], *row_of(figures, run, 1, ".3f")] for run in GROUPS]
    rows.append([EVERY_LABEL, *row_of(figures, EVERY, 1, ".3f")])
    return list_table("Mean distance to trip3 (unit)", ["group", *columns(SAMPLED, INPUTS)], rows)


def parts_table(nominal):
    found = {corner: parts(nominal[corner]) for corner in NOMINAL}
    rows = [[name, *(f"{found[corner][name][units]:+.3f}" for corner in NOMINAL for units in (LOW, HIGH))]
            for name in found[NOMINAL[0]]]
    return list_table("Parts without mismatch (unit)", ["part", *columns(NOMINAL, (LOW, HIGH))], rows)


def margin_table(figures, nominal, limit):
    rows = []
    for corner in SAMPLED:
        for units in INPUTS:
            distance, edge = distances(nominal[corner])[units], edges(nominal[corner])[units]
            _, _, sigma, past, off = figures[EVERY][corner][units]
            group, share = largest({run: figures[run][corner][units][2] ** 2 for run in GROUPS})
            rows.append([f"{SHORT[corner]} {units:g}", f"{distance:.3f}", f"{sigma:.3f}",
                         f"{margin(distance, sigma):.1f}", f"{GROUPS[group][0]}, {100 * share:.0f}%",
                         f"{margin(edge, sigma):.1f}", f"{past}", f"{off}"])
    header = ["corner and input (units)", "distance without mismatch", "sigma with every device",
              "distance over sigma", "largest share of the groups' variances", "distance to the row's edge over sigma",
              "samples past trip3", f"samples with OUT more than {limit:g}% off"]
    return list_table("Distance over sigma", header, rows)


def report(folder):
    limit = row_limit()
    samples, nominal, record = collect(folder)
    figures = budget(samples, limit)
    uncommitted = ", ".join(line[3:] for line in record["uncommitted"]) or "none"
    return "\n".join([
        f".. {record['command']}, at commit {record['commit']} (uncommitted: {uncommitted}), "
        f"seeds {seeds(record)[0]} to {seeds(record)[-1]}", "",
        sigma_table("Sigma of the converter's input current (unit)", figures, 0),
        sigma_table("Sigma of the distance to trip3 (unit)", figures, 2),
        mean_table(figures), parts_table(nominal), margin_table(figures, nominal, limit), closing(figures, nominal)])


def closing(figures, nominal):
    margins = {(corner, units): margin(distances(nominal[corner])[units], figures[EVERY][corner][units][2])
               for corner in SAMPLED for units in INPUTS}
    (corner, units), value = least(margins)
    group, share = largest({run: figures[run][corner][units][2] ** 2 for run in GROUPS})
    return (f"The least distance over sigma is {value:.1f}, at {units:g} units at corner {corner}. There "
            f"{100 * share:.0f}% of the groups' variances comes from the {GROUPS[group][0]}.\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skarv.budget")
    parser.add_argument("action", choices=["run", "table"], help="run the samples that are missing, or only print")
    parser.add_argument("folder", type=Path, help="a folder under build/budget")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--first", type=int, default=1, help="the first seed")
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "skarv.budget", *(argv if argv is not None else sys.argv[1:])])
    try:
        if args.action == "run":
            execute(args.folder, args.first, args.samples, command)
        print(report(args.folder), end="")
    except BudgetError as error:
        print(f"budget: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
