import sys
from pathlib import Path

STEP = 0.01
POINTS = 351
SHORT = 20
REF = 0.6
AWAY = 0.3
NAMES = ["v-sweep", "v(t1)", "v(t2)", "v(t3)", "v(ref)", "share1", "share2", "share3"]

# each level crosses REF at SLOPE and turns to TILT at a knee, placed so that it lies exactly its low
# below REF at trip - 0.3 unit and its high above REF at trip + 0.3. Every point near trip +- 0.3 sits
# on a straight piece, so the figures read between points are exact although the trips lie between them.
SLOPE = 2.5
TILT = 0.08
RAMP = 0.1
ON_CREEP = 5.0
ON_REACH = 0.5
OFF_CREEP = 0.05

NOMINAL = {
    "trips": (0.473, 1.527, 2.444),
    "lows": (0.4, 0.4, 0.4),
    "highs": (0.35, 0.35, 0.35),
    "ons": (101.5, 101.5, 101.5),
    "offs": (0.02, 0.02, 0.02),
    "falls": (None, None, None),
    "bumps": (),
    "pulls": (),
    "points": POINTS,
    "spoil": None,
}

# a bump is (output, first, last, distance): between first and last the level is pulled to that
# distance from REF, on the side where it lies. A pull is (pair, first, last, share): between first
# and last that pair's OUT current is set to share.
CASES = {
    "nominal": {},
    "trip1_inside": {"trips": (0.41, 1.527, 2.444)},
    "trip1_outside": {"trips": (0.39, 1.527, 2.444)},
    "t2_twice": {"falls": (None, 2.0, None)},
    "worst_on_t1": {"lows": (0.32, 0.38, 0.4), "highs": (0.34, 0.37, 0.39),
                    "ons": (96, 101, 102.5), "offs": (0.8, 0.1, 0.3)},
    "worst_on_t3": {"lows": (0.4, 0.38, 0.34), "highs": (0.39, 0.37, 0.32),
                    "ons": (99, 101, 104), "offs": (0.3, 0.1, 0.8)},
    "bump_below_t1": {"bumps": ((1, 0.04, 0.08, 0.25),)},
    "dip_above_t3": {"bumps": ((3, 3.2, 3.25, 0.33),)},
    "whole_worst_t1": {"pulls": ((1, 2.0, 2.05, 93.0), (3, 3.2, 3.25, 105.0), (1, 0.05, 0.08, 0.7),
                                 (3, 1.0, 1.02, 0.4))},
    "whole_worst_t3": {"pulls": ((1, 2.0, 2.05, 95.0), (3, 3.2, 3.25, 108.0), (1, 0.05, 0.08, 0.3),
                                 (3, 1.0, 1.02, 0.9))},
    "whole_edges_t2": {"pulls": ((2, 1.82, 1.82, 120.0), (2, 1.23, 1.23, 3.0))},
    "whole_inside_t2": {"pulls": ((2, 1.81, 1.81, 120.0), (2, 1.24, 1.24, 3.0))},
    "whole_on_past": {"ons": (98, 98, 98), "pulls": ((2, 3.0, 3.0, 96.99),)},
    "whole_on_within": {"ons": (98, 98, 98), "pulls": ((2, 3.0, 3.0, 97.01),)},
    "whole_off_past": {"pulls": ((2, 0.5, 0.5, 1.01),)},
    "whole_off_within": {"pulls": ((2, 0.5, 0.5, 0.99),)},
    "trip3_late": {"trips": (0.473, 1.527, 3.3)},
    "garbled": {"spoil": "garbled"},
    "short_row": {"spoil": "short_row"},
    "t1_starts_high": {"trips": (-0.5, 1.527, 2.444), "falls": (0.1, None, None), "points": SHORT},
    "nan": {"spoil": "nan", "points": SHORT},
    "inf": {"spoil": "inf", "points": SHORT},
    "scale_falls": {"spoil": "scale_falls", "points": SHORT},
    "scale_repeats": {"spoil": "scale_repeats", "points": SHORT},
    "no_share2": {"spoil": "no_share2", "points": SHORT},
    "scale_name": {"spoil": "scale_name", "points": SHORT},
    "empty": {"spoil": "empty"},
    "comments_only": {"spoil": "comments_only"},
}
SPOILED_ROW = 12


def level(x, trip, low, high, fall):
    """REF plus a rise that turns from SLOPE to TILT at a knee on either side of the trip."""
    distance = x - trip
    below_knee = (low - TILT * AWAY) / (1 - TILT / SLOPE)
    above_knee = (high - TILT * AWAY) / (1 - TILT / SLOPE)
    if SLOPE * distance < -below_knee:
        rise = -below_knee + TILT * (distance + below_knee / SLOPE)
    elif SLOPE * distance > above_knee:
        rise = above_knee + TILT * (distance - above_knee / SLOPE)
    else:
        rise = SLOPE * distance
    if fall is not None and x > fall:
        rise = min(rise, SLOPE * (fall - x))
    return REF + rise


def share(x, trip, on, off):
    distance = x - trip

    def off_side(place):
        return max(off + OFF_CREEP * (place + AWAY), 0.0)

    def on_side(place):
        return on + ON_CREEP * min(place - AWAY, ON_REACH)

    if distance <= -RAMP:
        return off_side(distance)
    if distance >= RAMP:
        return on_side(distance)
    start, end = off_side(-RAMP), on_side(RAMP)
    return start + (end - start) * (distance + RAMP) / (2 * RAMP)


def bumped(x, value, number, bumps):
    for output, first, last, distance in bumps:
        if output == number and first <= x <= last:
            value = REF - distance if value < REF else REF + distance
    return value


def pulled(x, value, number, pulls):
    for pair, first, last, share in pulls:
        if pair == number and first <= x <= last:
            value = share
    return value


def rows(values):
    outputs = list(zip(values["trips"], values["lows"], values["highs"], values["falls"]))
    chain = list(zip(values["trips"], values["ons"], values["offs"]))
    table = []
    for index in range(values["points"]):
        x = round(index * STEP, 2)
        levels = [bumped(x, level(x, *output), number, values["bumps"]) for number, output in enumerate(outputs, 1)]
        shares = [pulled(x, share(x, *pair), number, values["pulls"]) for number, pair in enumerate(chain, 1)]
        row = [x, *levels, REF, *shares]
        table.append([f"{value:.9g}" for value in row])
    return table


def spoiled(table, spoil):
    names, body = table[0], table[1:]
    if spoil == "garbled":
        body[SPOILED_ROW][4] = "0.6x"
    elif spoil == "short_row":
        body[SPOILED_ROW].pop()
    elif spoil in ("nan", "inf"):
        body[SPOILED_ROW][2] = spoil
    elif spoil == "scale_falls":
        body[SPOILED_ROW][0] = f"{float(body[SPOILED_ROW - 1][0]) - STEP / 2:.9g}"
    elif spoil == "scale_repeats":
        body[SPOILED_ROW][0] = body[SPOILED_ROW - 1][0]
    elif spoil == "no_share2":
        index = names.index("share2")
        for row in table:
            del row[index]
    elif spoil == "scale_name":
        names[0] = "v(units)"
    return table


def text(name):
    values = {**NOMINAL, **CASES[name]}
    title = f"# generated by tests/cases/make_i2v_curves.py, case {name}"
    if values["spoil"] == "empty":
        return ""
    if values["spoil"] == "comments_only":
        return title + "\n"
    table = spoiled([NAMES.copy(), *rows(values)], values["spoil"])
    lines = [" ".join(f"{word:>11}" for word in row) for row in table]
    return "\n".join([title, *lines]) + "\n"


def main(folder):
    for name in CASES:
        (Path(folder) / f"i2v_{name}.txt").write_text(text(name))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
