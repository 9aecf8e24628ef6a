import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

from skarv.benchtest import show

CURVES = {"i2v_dc": ["i2v_dc.txt"], "i2v_trips": ["i2v_trips_down.txt"], "mod4_dc": ["mod4_dc.txt"],
          "mod4_levels": ["mod4_levels_low_down.txt", "mod4_levels_high_down.txt"]}
OUTPUTS = ("t1", "t2", "t3")
SHARES = ("share1", "share2", "share3")
COLUMNS = ("units", *(f"v({name})" for name in OUTPUTS), "v(ref)", *SHARES)
MOD4_COLUMNS = ("units", "share")
SCALE = "v-sweep"
# mod4_levels sweeps an index and writes the input it maps to as the scale
SCALES = {"mod4_levels": "input"}
AWAY = 0.3
STEP = 0.01
LEVELS = range(8)
MODULUS = 4
LEAST_POINTS = 10
AGREE = 0.1
LEVELS_STEP = 0.1
TRIPS_STEP = 0.02
POINT = 1e-6
WHOLE = ("whole_on_error_pct", "whole_off_pct")
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "skv.limits.toml"


class CurveError(Exception):
    pass


def read_curve(path, columns=COLUMNS, scale_name=SCALE, falling=False):
    """{column: values} of a file that ngspice's wrdata wrote with one scale and vector names.

    Lines that start with # are passed over. The first column must be the scale, every column named must be
    there, every row must hold a finite number in every column, and the scale must rise at every row, or fall at
    every row where falling is set, in which case the rows are returned in rising order.
    """
    path = Path(path)
    if not path.exists():
        raise CurveError(f"missing {path}")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CurveError(f"{path} cannot be read: {error}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise CurveError(f"{path} is empty")
    names = lines[0][1]
    if names[0] != scale_name:
        raise CurveError(f"{path}: the first column is {names[0]!r}, not the scale {scale_name!r}")
    missing = [name for name in columns[1:] if name not in names[1:]]
    if missing:
        raise CurveError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise CurveError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CurveError(f"{path}:{number}: a value that is no number") from None
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}:{number}: a value that is not finite")
        rows.append(values)
    if falling:
        rows.reverse()
    if len(rows) < LEAST_POINTS:
        raise CurveError(f"{path} holds {len(rows)} points, fewer than {LEAST_POINTS}")
    scale = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise CurveError(f"{path}: the scale does not {'fall' if falling else 'rise'} at every row")
    curve = {columns[0]: scale}
    for name in columns[1:]:
        index = names.index(name)
        curve[name] = [row[index] for row in rows]
    return curve


def at(scale, values, where):
    """values at where, read linearly between the two points around it."""
    if not scale[0] <= where <= scale[-1]:
        raise CurveError(f"{where:g} lies outside the sweep, {scale[0]:g} to {scale[-1]:g}")
    for index in range(1, len(scale)):
        if scale[index] >= where:
            low, high = scale[index - 1], scale[index]
            share = (where - low) / (high - low)
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise CurveError(f"{where:g} not found in the sweep")


def trip(scale, output, ref, name="output"):
    """The input at which output rises through ref. It must cross exactly once, from below."""
    above = [high >= low for high, low in zip(output, ref)]
    changes = [index for index in range(1, len(above)) if above[index] != above[index - 1]]
    if above[0]:
        raise CurveError(f"{name} starts at or above REF")
    if not changes:
        raise CurveError(f"{name} never reaches REF")
    if len(changes) > 1:
        raise CurveError(f"{name} crosses REF {len(changes)} times")
    index = changes[0]
    before = output[index - 1] - ref[index - 1]
    after = output[index] - ref[index]
    low, high = scale[index - 1], scale[index]
    return low + (high - low) * before / (before - after)


def distances(scale, output, ref, trip_point, away=AWAY):
    """(least distance of output below REF, least distance above REF) in V, taken where the input
    lies at least away from trip_point, the two edges read between points."""
    below_edge, above_edge = trip_point - away, trip_point + away
    below = [reference - value for point, value, reference in zip(scale, output, ref) if point <= below_edge]
    above = [value - reference for point, value, reference in zip(scale, output, ref) if point >= above_edge]
    below.append(at(scale, ref, below_edge) - at(scale, output, below_edge))
    above.append(at(scale, output, above_edge) - at(scale, ref, above_edge))
    return min(below), min(above)


def least_gap(path=LIMITS):
    """The locked least gap of i2v_gap, in V."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
        return [row["min"] for row in rows if row["name"] == "i2v_gap"][0] / 1000
    except (OSError, KeyError, IndexError, TypeError, tomllib.TOMLDecodeError) as error:
        raise CurveError(f"no i2v_gap row in {path}: {error!r}") from None


def i2v(curve, away=AWAY, gap=None, step=STEP):
    """The figures of i2v_dc from its curves: trips in % of a unit, levels and gap in mV, and the chain.

    away is in units of the input and gap in V. The window is where REF keeps that gap from every level. The chain
    is read at away from each trip, and its whole figures over every input at least away from it."""
    gap = least_gap() if gap is None else gap
    scale, ref = curve["units"], curve["v(ref)"]
    check_step(scale, step)
    figures, lows, highs, distance, ons, offs, whole_ons, whole_offs = {}, [], [], [], [], [], [], []
    for number, (name, share) in enumerate(zip(OUTPUTS, SHARES), 1):
        output = curve[f"v({name})"]
        point = trip(scale, output, ref, name.upper())
        figures[f"trip{number}_pct"] = 100 * point
        distance.extend(distances(scale, output, ref, point, away))

        # greatest level below the trip and least above it
        below = [value for place, value in zip(scale, output) if place <= point - away]
        above = [value for place, value in zip(scale, output) if place >= point + away]
        lows.append(max(below + [at(scale, output, point - away)]))
        highs.append(min(above + [at(scale, output, point + away)]))
        figures[f"low{number}_mv"] = 1000 * lows[-1]
        figures[f"high{number}_mv"] = 1000 * highs[-1]

        # the pair that this output drives
        ons.append(at(scale, curve[share], point + away))
        offs.append(at(scale, curve[share], point - away))
        figures[f"chain_on{number}_pct"] = ons[-1]
        figures[f"chain_off{number}_pct"] = offs[-1]

        # the same pair over the whole sweep on either side
        on_side = [value for place, value in zip(scale, curve[share]) if place >= point + away]
        off_side = [value for place, value in zip(scale, curve[share]) if place <= point - away]
        whole_ons.append(max(abs(value - 100) for value in on_side + [ons[-1]]))
        whole_offs.append(max(abs(value) for value in off_side + [offs[-1]]))
    figures["gap_mv"] = 1000 * min(distance)
    figures["window_low_mv"] = 1000 * (max(lows) + gap)
    figures["window_high_mv"] = 1000 * (min(highs) - gap)
    figures["chain_on_error_pct"] = max(abs(on - 100) for on in ons)
    figures["chain_off_pct"] = max(abs(off) for off in offs)
    figures["whole_on_error_pct"] = max(whole_ons)
    figures["whole_off_pct"] = max(whole_offs)
    return figures


def i2v_trips(curve, away=AWAY, gap=None):
    """The figures of i2v_trips, the sweep up to about 0.5 unit past trip3 in steps of up to TRIPS_STEP: those of
    i2v_dc less the whole-sweep ones."""
    figures = i2v(curve, away, gap, TRIPS_STEP)
    for name in WHOLE:
        del figures[name]
    return figures


def check_step(scale, step=STEP):
    coarsest = max(later - earlier for earlier, later in zip(scale, scale[1:]))
    if coarsest > step * (1 + 1e-6):
        raise CurveError(f"the sweep steps by up to {coarsest:g} unit, coarser than {step:g}")


def judged(away=AWAY):
    """(name, input, ideal) of every input that the level and off-level rows read: each centre, and away below and
    above it, above only at 0."""
    points = []
    for level in LEVELS:
        ideal = 100 * (level % MODULUS)
        points.append((f"level{level}_pct", level, ideal))
        if level - away >= 0:
            points.append((f"below{level}_pct", level - away, ideal))
        points.append((f"above{level}_pct", level + away, ideal))
    return points


def mod4(*curves, away=AWAY, step=STEP, on_points=False):
    """The figures of mod4_dc and mod4_levels from a transfer curve, OUT in % of a unit against IN in units.

    A level's error is OUT's distance from 100 x (IN mod 4) at the centre; the off-level error is the same distance
    with the input away above and below the centre, above only at 0. OUT is printed at each of these inputs. The
    curve may come in pieces that leave a gap between them, and each input is read on the piece that holds it. With
    on_points, every judged input must be a point of the sweep, so that no reading is interpolated."""
    for curve in curves:
        check_step(curve["units"], step)
    figures, centres, offs = {}, [], []
    for name, where, ideal in judged(away):
        holding = [curve for curve in curves if curve["units"][0] - POINT <= where <= curve["units"][-1] + POINT]
        if not holding:
            raise CurveError(f"{name}: {where:g} units lies on no piece of the sweep")
        if on_points:
            points = [index for index, point in enumerate(holding[0]["units"]) if abs(point - where) < POINT]
            if not points:
                raise CurveError(f"{name}: {where:g} units is no point of the sweep")
            found = holding[0]["share"][points[0]]
        else:
            found = at(holding[0]["units"], holding[0]["share"], where)
        figures[name] = found
        (centres if name.startswith("level") else offs).append(abs(found - ideal))
    figures["err_max_pct"] = max(centres)
    figures["off_err_max_pct"] = max(offs)
    return figures


def disagreements(full, light, names, tolerance=AGREE):
    """Figures of two benches that differ by more than tolerance, as lines of text.

    full and light are {figure: value}; a name missing from either is a disagreement too."""
    found = []
    for name in names:
        if name not in full or name not in light:
            found.append(f"{name} is missing from {'the full' if name not in full else 'the light'} bench")
        elif not abs(full[name] - light[name]) <= tolerance:
            found.append(f"{name}: {full[name]:.6g} against {light[name]:.6g}, more than {tolerance:g} apart")
    return found


def levels(*curves):
    """The figures of mod4_levels, whose pieces may step by LEVELS_STEP and hold every judged input as a point."""
    return mod4(*curves, step=LEVELS_STEP, on_points=True)


MEASURES = {"i2v_dc": (i2v, COLUMNS), "i2v_trips": (i2v_trips, COLUMNS), "mod4_dc": (mod4, MOD4_COLUMNS), "mod4_levels": (levels, MOD4_COLUMNS)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skarv.measure")
    parser.add_argument("bench", choices=sorted(CURVES))
    parser.add_argument("folder", nargs="?", help="default: $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: no folder given and SIGNOFF_DIR is not set")
        return 1
    try:
        measure, columns = MEASURES[args.bench]
        scale = SCALES.get(args.bench, SCALE)
        curves = [read_curve(Path(folder) / name, columns, scale, falling=name.endswith("_down.txt"))
                  for name in CURVES[args.bench]]
        figures = measure(*curves)
    except CurveError as error:
        print(f"measure: {error}")
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
