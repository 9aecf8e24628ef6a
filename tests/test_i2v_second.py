import re
import subprocess
from pathlib import Path

import pytest

from skarv import benchtest
from skarv.kit import simulate

TYPICAL = "typ_1p20V_25C"
DECK = Path("benches/second/i2v_gap.sp")
BENCH = Path("benches/i2v_dc.sp")
CELLS = ["cells/skv_bias.spice", "cells/skv_i2v.spice", "cells/skv_thr.spice"]
FIXTURE = "tests/fixtures/i2v_dc_schematic.txt"
AWAY = 0.3

CLOSE = 0.01
SAME = 0.002


def fixed():
    return benchtest.read_sim_file(FIXTURE, "i2v_dc")[TYPICAL]


def distance_mv(folder, units):
    """T3 less REF in mV from an operating point of the deck at the given input."""
    text, count = re.subn(r"^\.param units=.*$", f".param units={units:.6g}", DECK.read_text(), flags=re.M)
    assert count == 1, f"{DECK} sets units {count} times"
    deck = Path(folder) / DECK.name
    deck.write_text(text)
    return simulate(deck, TYPICAL, CELLS, folder, ["distance_mv"])["distance_mv"]


def circuit(path):
    lines = [line.strip() for line in path.read_text().split(".control")[0].splitlines()[1:]]
    return {line for line in lines if line and not line.startswith(("*", ".param", "Vunits"))}


@pytest.fixture(scope="module")
def high_side(tmp_path_factory):
    return distance_mv(tmp_path_factory.mktemp("i2v"), fixed()["trip3_pct"] / 100 + AWAY)


def test_gap_against_second_run(high_side):
    gap = fixed()["gap_mv"]
    assert benchtest.agrees(gap, high_side, CLOSE), f"gap_mv {gap:g} against {high_side:g}"


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_factor_of_two_is_caught(high_side, scale):
    assert not benchtest.agrees(fixed()["gap_mv"] * scale, high_side, CLOSE)


def test_swapped_edge_is_caught(high_side):
    # a gap read on T3's low side instead: REF less T3 at trip3 - 0.3 unit
    swapped = fixed()["ref_mv"] - fixed()["low3_mv"]
    assert swapped == pytest.approx(395.7, abs=0.1)
    assert not benchtest.agrees(swapped, high_side, CLOSE)


@pytest.mark.parametrize("ratio, expected", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_tolerance_edges(ratio, expected):
    assert benchtest.agrees(350.0 * ratio, 350.0, CLOSE) is expected


def test_circuit_matches_bench():
    assert circuit(DECK) == circuit(BENCH)


def test_fixture_is_current():
    command = ["signoff", "sim", "signoff/skv.toml", "i2v_dc", "--corner", TYPICAL, "--schematic"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    assert result.returncode in (0, 1), f"{' '.join(command)} failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    live = benchtest.read_sim(result.stdout, "i2v_dc")[TYPICAL]
    for name in ("trip3_pct", "gap_mv", "ref_mv"):
        assert benchtest.agrees(live[name], fixed()[name], SAME), f"{name}: {live[name]:g} now, {fixed()[name]:g} in {FIXTURE}"
