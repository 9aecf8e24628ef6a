import math
import sys
from pathlib import Path

STEP = 0.01
POINTS = 731
NAMES = ["v-sweep", "share"]

# OUT steps from one level to the next over RAMP either side of each threshold, k + 0.5 units
RAMP = 0.05

NOMINAL = {
    "offsets": {0: 0.2, 1: 1.5, 2: 1.5, 3: 1.5, 4: 0.2, 5: 1.5, 6: 1.5, 7: 1.5},
    "pulls": (),
    "step": STEP,
    "points": POINTS,
    "spoil": None,
}

# an offset moves one level's whole plateau; a pull is (first, last, share) and sets OUT there
CASES = {
    "nominal": {},
    "centre_worst_low": {"offsets": {**NOMINAL["offsets"], 2: 6.0, 7: -4.0}},
    "centre_worst_high": {"offsets": {**NOMINAL["offsets"], 2: 4.0, 7: -7.0}},
    "centre_worst_zero": {"offsets": {**NOMINAL["offsets"], 0: 8.0, 7: -5.0}},
    "off_worst_below": {"pulls": ((2.65, 2.75, 291.0), (5.25, 5.35, 104.0))},
    "off_worst_above": {"pulls": ((2.65, 2.75, 296.0), (5.25, 5.35, 109.0))},
    "off_above_zero": {"pulls": ((0.25, 0.35, 8.0),)},
    "off_worst_last": {"pulls": ((7.3, 7.3, 309.0), (6.7, 6.7, 305.0))},
    "centre_past": {"offsets": {**NOMINAL["offsets"], 5: 10.01}},
    "centre_within": {"offsets": {**NOMINAL["offsets"], 5: 9.99}},
    "off_past": {"pulls": ((6.3, 6.3, 210.01),)},
    "off_within": {"pulls": ((6.3, 6.3, 209.99),)},
    "coarse": {"step": 0.02, "points": 366},
    "step_just_coarse": {"step": STEP * (1 + 1e-5)},
    "short_sweep": {"points": 721},
    "garbled": {"spoil": "garbled"},
    "no_share": {"spoil": "no_share"},
}
SPOILED_ROW = 40


def plateau(x):
    """The level whose plateau holds x, and how far into the ramp after it x lies (0 to 1)."""
    level = min(math.floor(x + 0.5), 7)
    ramp = (x - (level + 0.5 - RAMP)) / (2 * RAMP)
    return level, min(max(ramp, 0.0), 1.0) if level < 7 else 0.0


def share(x, offsets):
    level, ramp = plateau(x)
    here = 100 * (level % 4) + offsets[level]
    if ramp == 0.0:
        return here
    following = 100 * ((level + 1) % 4) + offsets[min(level + 1, 7)]
    return here + (following - here) * ramp


def rows(values):
    table = [list(NAMES)]
    for index in range(values["points"]):
        x = round(index * values["step"], 9)
        value = share(x, values["offsets"])
        for first, last, pulled in values["pulls"]:
            if first - 1e-9 <= x <= last + 1e-9:
                value = pulled
        table.append([f"{x:.9g}", f"{value:.9g}"])
    return table


def spoiled(table, spoil):
    if spoil == "garbled":
        table[1 + SPOILED_ROW][1] = "1.5x"
    elif spoil == "no_share":
        table[0][1] = "share2"
    return table


def write(folder):
    for name, change in CASES.items():
        values = {**NOMINAL, **change}
        table = spoiled(rows(values), values["spoil"])
        text = "".join(" ".join(words) + "\n" for words in table)
        (Path(folder) / f"mod4_{name}.txt").write_text(text)


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
