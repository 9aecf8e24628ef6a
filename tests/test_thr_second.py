import pytest

from skarv import benchtest
from skarv.kit import simulate

TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
CELLS = ["cells/skv_bias.spice", "cells/skv_thr.spice"]
THR_FIXTURE = "tests/fixtures/thr_dc_schematic.txt"
BIAS_FIXTURE = "tests/fixtures/bias_dc_schematic.txt"

# the tail current also holds the leak into OUT_N, 0.12% of a unit at the slow corner
CLOSE = 0.02


@pytest.fixture(scope="module")
def tails(tmp_path_factory):
    folder = tmp_path_factory.mktemp("thr")
    return {corner: simulate("benches/second/thr_tail.sp", corner, CELLS, folder, ["tail_ua"])["tail_ua"]
            for corner in (TYPICAL, SLOW)}


def on_estimate_pct(tail_ua, unit_ua):
    """OUT's share with IN above REF: the whole tail current, in the units of the bias bench."""
    return 100 * tail_ua / unit_ua


def estimate(tails, corner):
    unit = benchtest.read_sim_file(BIAS_FIXTURE, "bias_dc")[corner]["unit_ua"]
    return on_estimate_pct(tails[corner], unit)


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_on_against_tail_current(tails, corner):
    on = benchtest.read_sim_file(THR_FIXTURE, "thr_dc")[corner]["on_pct"]
    assert benchtest.agrees(on, estimate(tails, corner), CLOSE), f"on_pct {on:g} against {estimate(tails, corner):g}"


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_swapped_outputs_are_caught(tails, corner):
    # with OUT and OUT_N swapped the bench would read OUT_N's share as on_pct: its leak with IN above REF
    swapped = benchtest.read_sim_file(THR_FIXTURE, "thr_dc")[corner]["off_n_pct"]
    assert not benchtest.agrees(swapped, estimate(tails, corner), CLOSE)


def test_hand_share():
    # 9.98 uA of tail on a 10.055 uA unit
    assert on_estimate_pct(9.98, 10.055) == pytest.approx(99.254, abs=0.001)


@pytest.mark.parametrize("ratio, expected", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_tolerance_edges(ratio, expected):
    assert benchtest.agrees(99.0 * ratio, 99.0, CLOSE) is expected


def test_truncated_summary_line_fails():
    # signoff sim shortens a line of more than 30 figures, which would hide some of them
    line = open(THR_FIXTURE).readline().strip() + " and 1 more"
    with pytest.raises(ValueError, match="not a signoff sim summary line"):
        benchtest.read_sim(line, "thr_dc")


def test_tail_not_printed_fails(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("quiet deck\nVsupply supply 0 {vdd}\nXbias supply 0 vbn skv_bias\n.control\nop\n.endc\n.end\n")
    with pytest.raises(benchtest.BenchError, match="does not print tail_ua"):
        simulate(deck, TYPICAL, CELLS, tmp_path, ["tail_ua"])
