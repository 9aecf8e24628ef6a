import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

SECONDS = 60
CONTROL = re.compile(r"^[ \t]*\.control[ \t]*\n(.*?)^[ \t]*\.endc[ \t]*$", re.M | re.S | re.I)
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PROBLEM = re.compile(r"^[ \t]*(?:Error\b.*|.*\bfailed!)[ \t]*$", re.M)
FAILED_MEASURE = re.compile(r"(?:Error: measure\s+(\w+)\s.*|meas\w*\s+\w+\s+(\w+)\s.*\bfailed!)", re.I)


class BenchError(Exception):
    pass


def control_block(bench):
    """The one .control block of a testbench, as it stands in the file."""
    text = Path(bench).read_text()
    blocks = CONTROL.findall(text)
    if len(blocks) != 1:
        raise BenchError(f"{bench} holds {len(blocks)} complete .control blocks, not one")
    return f".control\n{blocks[0]}.endc\n"


def read_figures(output):
    """{name: value} of every 'name = number' line. A name printed twice or a value that is no finite number fails."""
    figures = {}
    for line in output.splitlines():
        found = FIGURE.fullmatch(line)
        if not found:
            continue
        name, text = found[1], found[2]
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise BenchError(f"unparsed figure line: {line.strip()!r}")
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        figures[name] = float(text)
    return figures


def show(figures):
    """Print figures as 'name = value' lines, the form that signoff and read_figures read."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def measure(bench, circuit, folder, names, vdd=1.2, seconds=SECONDS, may_fail=()):
    """Run the .control block of bench on a stand-in circuit and return the figures it prints.

    Any ngspice error, failed measure or missing name in names fails the run, except a failed measure in may_fail.
    """
    block = control_block(bench)
    folder = Path(folder)
    deck = folder / f"{Path(bench).stem}_standin.sp"
    deck.write_text(f"{Path(bench).stem} control block on a stand-in circuit\n"
                    f".param vdd={vdd}\n.options seed=1\n{circuit.strip()}\n\n{block}\n.end\n")
    return run_deck(deck, names, seconds=seconds, may_fail=may_fail)


def run_deck(deck, names, init=(), seconds=SECONDS, may_fail=()):
    """Run one deck in batch in its own folder, on one thread, and return the figures it prints.

    init adds lines to the folder's .spiceinit. Any ngspice error, failed measure or missing name fails the run,
    except a failed measure named in may_fail, as in the bench's entry in signoff/skv.toml.
    """
    deck = Path(deck)
    (deck.parent / ".spiceinit").write_text("\n".join(["set num_threads=1", *init]) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=seconds)
    (deck.parent / f"{deck.stem}.log").write_text(result.stdout + result.stderr)

    problems = [line for line in PROBLEM.findall(result.stdout + "\n" + result.stderr)
                if not _allowed(line, may_fail)]
    if result.returncode != 0 or problems:
        shown = "; ".join(line.strip() for line in problems[:4]) or f"exit code {result.returncode}"
        raise BenchError(f"ngspice run of {deck.name} failed: {shown}")
    figures = read_figures(result.stdout)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{deck.name} does not print {', '.join(missing)}")
    return figures


def agrees(measured, estimate, tolerance=0.10):
    """measured lies within tolerance of estimate, relatively. A tolerance of a third or more is refused, because
    a figure off by a factor of 2 either way could then still agree."""
    if not 0 < tolerance < 1 / 3:
        raise ValueError(f"a tolerance of {tolerance:g} cannot tell a factor of 2")
    return abs(measured / estimate - 1) < tolerance


# output of 'signoff sim'

def read_sim_line(line):
    """(bench, corner, {figure: value}) of one summary line that 'signoff sim' prints.

    A run at other conditions than the corner's own keeps them in its corner, as in 'typ_1p20V_25C temp=-40.0'."""
    found = re.fullmatch(r"(\w+) (\w+(?: \w+=[-+.\deE]+)*): (\w+=[-+.\deE]+(?:, \w+=[-+.\deE]+)*)", line.strip())
    if not found:
        raise ValueError(f"not a signoff sim summary line: {line.strip()[:80]!r}")
    figures = {}
    for pair in found[3].split(", "):
        name, value = pair.split("=")
        if name in figures:
            raise ValueError(f"{name} is printed twice in {line.strip()[:80]!r}")
        figures[name] = float(value)
    return found[1], found[2], figures


def read_sim(text, bench):
    """{corner: {figure: value}} of the summary lines of one bench in 'signoff sim' output.

    Row verdicts and the closing 'Not a sign-off' line are passed over. Any other line, a line of another
    bench, a corner given twice or no summary line at all is an error.
    """
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("row ") or line.startswith("Not a sign-off."):
            continue
        name, corner, figures = read_sim_line(line)
        if name != bench:
            raise ValueError(f"a line of bench {name}, where {bench} was asked for")
        if corner in found:
            raise ValueError(f"corner {corner} of {bench} is given twice")
        found[corner] = figures
    if not found:
        raise ValueError(f"no summary line of {bench}")
    return found


def read_sim_file(path, bench):
    return read_sim(Path(path).read_text(), bench)


# the run folders that 'signoff sim' leaves, for a bench whose summary line it shortens

LOGS = ("run.log", "post.log")


def read_runs(folder, bench):
    """{run: {figure: value}} of every run of one bench under folder/spec/bench, read from its logs in full.

    'signoff sim' shortens a summary line of more than 30 figures, so a bench that prints more is read here."""
    runs = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        raise BenchError(f"no run of {bench} under {folder}")
    found = {}
    for run in runs:
        figures = {}
        for name in LOGS:
            log = run / name
            if name == LOGS[0] and not log.exists():
                raise BenchError(f"missing {log}")
            if log.exists():
                for figure, value in read_figures(log.read_text()).items():
                    if figure in figures:
                        raise BenchError(f"{figure} is printed in more than one log of {run}")
                    figures[figure] = value
        if not figures:
            raise BenchError(f"{run} printed no figure")
        found[run.name] = figures
    return found


def summary(runs, bench):
    """The runs as summary lines in the form that 'signoff sim' prints, every figure kept."""
    return "".join(f"{bench} {run}: " + ", ".join(f"{name}={value:.6g}" for name, value in figures.items()) + "\n"
                   for run, figures in runs.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skarv.benchtest")
    parser.add_argument("folder", help="the --out folder of a signoff sim run")
    parser.add_argument("bench")
    args = parser.parse_args(argv)
    try:
        print(summary(read_runs(args.folder, args.bench), args.bench), end="")
    except BenchError as error:
        print(f"benchtest: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())


def _allowed(problem, may_fail):
    found = FAILED_MEASURE.fullmatch(problem.strip())
    return bool(found) and (found[1] or found[2]) in may_fail
