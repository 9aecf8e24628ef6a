import re
from pathlib import Path

import pytest

from skarv import benchtest
from skarv.kit import simulate

TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
POINT = Path("benches/second/i2v_point.sp")
CHAIN = Path("benches/second/i2v_chain.sp")
INPUT = Path("benches/second/i2v_input.sp")
BENCH = Path("benches/i2v_dc.sp")
CELLS = ["cells/skv_bias.spice", "cells/skv_i2v.spice", "cells/skv_thr.spice"]
FIXTURE = "tests/fixtures/i2v_dc_schematic.txt"
BIAS_FIXTURE = "tests/fixtures/bias_dc_schematic.txt"
OUTPUTS = (1, 2, 3)
AWAY = 0.3

CLOSE = 0.01

# a trip must lie within 2% of the bench's: T below REF at trip x 0.98, above it at trip x 1.02
BRACKET = 0.02


def fixed(corner=TYPICAL):
    return benchtest.read_sim_file(FIXTURE, "i2v_dc")[corner]


def unit_ua(corner):
    return benchtest.read_sim_file(BIAS_FIXTURE, "bias_dc")[corner]["unit_ua"]


def run(deck, corner, folder, values, names):
    """Figures of a second deck at one corner, with its one .param line set to values."""
    text = deck.read_text()
    lines = re.findall(r"^\.param (.*)$", text, flags=re.M)
    assert len(lines) == 1, f"{deck} holds {len(lines)} .param lines"
    assert [pair.split("=")[0] for pair in lines[0].split()] == list(values), f"{deck} sets {lines[0]}"
    line = ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())
    path = Path(folder) / deck.name
    path.write_text(re.sub(r"^\.param .*$", line, text, flags=re.M))
    return simulate(path, corner, CELLS, folder, names)


def share_pct(current_ua, unit):
    return 100 * current_ua / unit


def bracket(trip_pct, away=BRACKET):
    """The inputs in units just below and just above a trip."""
    return trip_pct / 100 * (1 - away), trip_pct / 100 * (1 + away)


def rises_through(below_mv, above_mv):
    """Whether an output less REF is negative below the trip and positive above it."""
    return below_mv < 0 < above_mv


def circuit(path):
    lines = [line.strip() for line in path.read_text().split(".control")[0].splitlines()[1:]]
    return {line for line in lines if line and not line.startswith(("*", ".param", "Vunits"))}


@pytest.fixture(scope="module")
def low_side(tmp_path_factory):
    """REF less T3 at trip3 - 0.3 unit at the slow corner, where the least distance lies and the two sides of
    trip3 differ most."""
    units = fixed(SLOW)["trip3_pct"] / 100 - AWAY
    return -run(POINT, SLOW, tmp_path_factory.mktemp("gap"), {"units": units}, ["t3_mv"])["t3_mv"]


def chain(folder, corner, side):
    """Each pair's OUT current in % of the bias bench's unit, IN held at the fixture's level on one side."""
    figures = fixed(corner)
    levels = {"ref": figures["ref_mv"] / 1000}
    levels.update({f"level{k}": figures[f"{side}{k}_mv"] / 1000 for k in OUTPUTS})
    found = run(CHAIN, corner, folder, levels, [f"out{k}_ua" for k in OUTPUTS])
    return {k: share_pct(found[f"out{k}_ua"], unit_ua(corner)) for k in OUTPUTS}


@pytest.fixture(scope="module")
def chain_on(tmp_path_factory):
    shares = chain(tmp_path_factory.mktemp("chain_on"), TYPICAL, "high")
    estimates = {f"chain_on{k}_pct": shares[k] for k in OUTPUTS}
    estimates["chain_on_error_pct"] = max(abs(share - 100) for share in shares.values())
    return estimates


@pytest.fixture(scope="module")
def chain_off(tmp_path_factory):
    shares = chain(tmp_path_factory.mktemp("chain_off"), SLOW, "low")
    estimates = {f"chain_off{k}_pct": shares[k] for k in OUTPUTS}
    estimates["chain_off_pct"] = max(abs(share) for share in shares.values())
    return estimates


@pytest.fixture(scope="module")
def diode_mv(tmp_path_factory):
    """Source-gate voltage of the input diode alone at 7 and at 3 units of the bias bench."""
    unit = unit_ua(TYPICAL)
    return {units: run(INPUT, TYPICAL, tmp_path_factory.mktemp("input"), {"input_ua": units * unit, "mirror_ua": unit},
                       ["input_mv"])["input_mv"] for units in (7, 3)}


@pytest.fixture(scope="module")
def distances(tmp_path_factory):
    """{(trip number, input): {"t1_mv": ..., "t2_mv": ...}} at the bracket of trip1 and of trip2."""
    found = {}
    for number in (1, 2):
        for units in bracket(fixed()[f"trip{number}_pct"]):
            folder = tmp_path_factory.mktemp(f"trip{number}")
            found[number, units] = run(POINT, TYPICAL, folder, {"units": units}, ["t1_mv", "t2_mv"])
    return found


def around(distances, number, output):
    """T less REF just below and just above trip number, for one output."""
    return [distances[number, units][f"t{output}_mv"] for units in bracket(fixed()[f"trip{number}_pct"])]


# gap

def test_gap_against_second_run(low_side):
    gap = fixed(SLOW)["gap_mv"]
    assert benchtest.agrees(gap, low_side, CLOSE), f"gap_mv {gap:g} against {low_side:g}"


def test_swapped_edge_is_caught(low_side):
    # a gap read on T3's high side instead: T3 less REF at trip3 + 0.3 unit
    swapped = fixed(SLOW)["high3_mv"] - fixed(SLOW)["ref_mv"]
    assert swapped == pytest.approx(356.1, abs=0.1)
    assert not benchtest.agrees(swapped, low_side, CLOSE)


# chain

@pytest.mark.parametrize("figure", ["chain_on1_pct", "chain_on2_pct", "chain_on3_pct", "chain_on_error_pct"])
def test_chain_on_against_held_levels(chain_on, figure):
    measured = fixed()[figure]
    assert benchtest.agrees(measured, chain_on[figure], CLOSE), f"{figure} {measured:g} against {chain_on[figure]:g}"


@pytest.mark.parametrize("output", OUTPUTS)
def test_chain_on_read_below_trip_is_caught(chain_on, output):
    assert not benchtest.agrees(fixed()[f"chain_off{output}_pct"], chain_on[f"chain_on{output}_pct"], CLOSE)


@pytest.mark.parametrize("figure", ["chain_off1_pct", "chain_off2_pct", "chain_off3_pct", "chain_off_pct"])
def test_chain_off_against_held_levels(chain_off, figure):
    measured = fixed(SLOW)[figure]
    assert benchtest.agrees(measured, chain_off[figure], CLOSE), f"{figure} {measured:g} against {chain_off[figure]:g}"


@pytest.mark.parametrize("output", OUTPUTS)
def test_chain_off_read_above_trip_is_caught(chain_off, output):
    assert not benchtest.agrees(fixed(SLOW)[f"chain_on{output}_pct"], chain_off[f"chain_off{output}_pct"], CLOSE)


def test_chain_off_of_another_output_is_caught(chain_off):
    assert not benchtest.agrees(fixed(SLOW)["chain_off2_pct"], chain_off["chain_off_pct"], CLOSE)


# whole sweep: each pair's OUT at the edge of its range and at the far end of the sweep, where the stand-in
# curves of test_i2v_measure.py show that the whole figures reach beyond the edge

@pytest.fixture(scope="module")
def whole(tmp_path_factory):
    """{corner: (greatest distance from one unit on the on sides, greatest current on the off sides)} in %."""
    found = {}
    names = [f"out{k}_ua" for k in OUTPUTS]
    for corner in (TYPICAL, SLOW):
        unit, trips = unit_ua(corner), [fixed(corner)[f"trip{k}_pct"] / 100 for k in OUTPUTS]
        ons, offs = [], []
        for place, side in [(7.3, "on"), (0.0, "off"), *((trip + AWAY, "on") for trip in trips),
                            *((trip - AWAY, "off") for trip in trips)]:
            figures = run(POINT, corner, tmp_path_factory.mktemp("whole"), {"units": place}, names)
            shares = [share_pct(figures[name], unit) for name in names]
            if side == "on":
                ons += [abs(share - 100) for number, share in enumerate(shares, 1) if place >= trips[number - 1] + AWAY - 1e-9]
            else:
                offs += [abs(share) for number, share in enumerate(shares, 1) if place <= trips[number - 1] - AWAY + 1e-9]
        found[corner] = max(ons), max(offs)
    return found


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_whole_on_against_points(whole, corner):
    measured = fixed(corner)["whole_on_error_pct"]
    assert benchtest.agrees(measured, whole[corner][0], CLOSE), f"whole_on_error_pct {measured:g} against {whole[corner][0]:g}"


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_whole_off_against_points(whole, corner):
    measured = fixed(corner)["whole_off_pct"]
    assert benchtest.agrees(measured, whole[corner][1], CLOSE), f"whole_off_pct {measured:g} against {whole[corner][1]:g}"


def test_whole_sides_swapped_are_caught(whole):
    assert not benchtest.agrees(fixed()["whole_on_error_pct"], whole[TYPICAL][1], CLOSE)
    assert not benchtest.agrees(fixed(SLOW)["whole_off_pct"], whole[SLOW][0], CLOSE)


def test_hand_share():
    # 10.338 uA at OUT on a 10.055 uA unit
    assert share_pct(10.338, 10.055) == pytest.approx(102.815, abs=0.001)


# input diode

def test_input_against_diode_alone(diode_mv):
    measured = fixed()["input7_mv"]
    assert benchtest.agrees(measured, diode_mv[7], CLOSE), f"input7_mv {measured:g} against {diode_mv[7]:g}"


def test_input_at_three_units_is_caught(diode_mv):
    # a bench that read input_mv at 3 units printed 442.38 mV
    assert diode_mv[3] == pytest.approx(442.38, abs=0.5)
    assert not benchtest.agrees(diode_mv[3], diode_mv[7], CLOSE)


# trips

@pytest.mark.parametrize("number", [1, 2])
def test_trip_against_operating_points(distances, number):
    below, above = around(distances, number, number)
    assert rises_through(below, above), f"T{number} less REF {below:g} mV below trip{number}_pct, {above:g} mV above"


@pytest.mark.parametrize("number, output", [(2, 1), (1, 2)])
def test_trip_of_other_output_is_caught(distances, number, output):
    assert not rises_through(*around(distances, number, output))


def test_hand_bracket():
    assert bracket(50) == pytest.approx((0.49, 0.51))
    assert bracket(145.41) == pytest.approx((1.425018, 1.483182))


@pytest.mark.parametrize("below, above, expected", [(-95.2, 92.9, True), (92.9, -95.2, False),
                                                    (-95.2, -3.0, False), (3.0, 92.9, False), (0.0, 92.9, False)])
def test_rising_crossing(below, above, expected):
    assert rises_through(below, above) is expected


# tolerances and decks

@pytest.mark.parametrize("ratio, expected", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_tolerance_edges(ratio, expected):
    assert benchtest.agrees(350.0 * ratio, 350.0, CLOSE) is expected


def test_circuit_matches_bench():
    assert circuit(POINT) == circuit(BENCH)


def test_chain_pairs_match_bench():
    # the pairs and receivers as the bench has them, with IN on a held level in place of Tk
    lines = {re.sub(r"^(Xthr\d) t(\d) ref", r"\1 in\2 ref", line) for line in circuit(BENCH)}
    assert {line for line in lines if line.startswith(("Xthr", "Vout", "Xreceiver"))} <= circuit(CHAIN)


@pytest.mark.parametrize("device, cell, deck", [
    ("diode", r"XM1 drain0 IN VDD VDD", "Xdiode drain in supply supply"),
    ("cascode", r"XM17 IN mirror drain0 VDD", "Xcascode in mirror drain supply"),
    ("mirror", r"XM14 mirror mirror VDD VDD", "Xmirror mirror mirror supply supply"),
])
def test_input_diode_matches_cell(device, cell, deck):
    found = re.search(rf"^{cell} (.*)$", Path("cells/skv_i2v.spice").read_text(), flags=re.M)
    assert found, f"no {device} in cells/skv_i2v.spice"
    assert f"{deck} {found[1].strip()}" in circuit(INPUT)


def test_other_parameter_fails(tmp_path):
    with pytest.raises(AssertionError, match="sets input_ua"):
        run(INPUT, TYPICAL, tmp_path, {"units": 7}, ["input_mv"])
