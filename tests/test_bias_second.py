import subprocess

import pytest

from skarv import benchtest, bias
from skarv.benchtest import BenchError
from skarv.kit import Corner, locked_corners, simulate

TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
SCHEMATIC = "cells/skv_bias.spice"
FIXTURE = "tests/fixtures/bias_dc_schematic.txt"

# a second simulation of the same quantity, of a quantity read another way, and hand values
SAME = 0.002
CLOSE = 0.05
START = 0.02
HAND = 0.10


class Runs:
    """Each bench once through 'signoff sim' and each second-method deck once, on the current schematic."""

    def __init__(self, folder):
        self.folder = folder
        self.found = {}

    def bench(self, name, corner):
        key = ("bench", name, corner)
        if key not in self.found:
            command = ["signoff", "sim", "signoff/skv.toml", name, "--corner", corner, "--schematic"]
            result = subprocess.run(command, capture_output=True, text=True, timeout=600)

            # exit code 1 is a missed row, whose figures are still compared
            assert result.returncode in (0, 1), f"{' '.join(command)} failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
            found = benchtest.read_sim(result.stdout, name)
            assert corner in found, f"{' '.join(command)} printed no figures at {corner}"
            self.found[key] = found[corner]
        return self.found[key]

    def second(self, name, corner):
        key = ("second", name, corner)
        if key not in self.found:
            self.found[key] = simulate(f"benches/second/{name}.sp", corner, [SCHEMATIC], self.folder, [])
        return self.found[key]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return Runs(tmp_path_factory.mktemp("bias"))


def comparisons(runs):
    """(figure, bench value, second value, tolerance) of every kind of bias figure, each at one corner."""
    small, slow = runs.second("bias_small_signal", TYPICAL), runs.second("bias_small_signal", SLOW)
    ramp = runs.second("bias_ramp", TYPICAL)
    dc, start, load = (runs.bench(name, corner) for name, corner in
                       (("bias_dc", TYPICAL), ("bias_start", TYPICAL), ("bias_load", TYPICAL)))
    excursion = bias.excursion_estimate_pct(small["unit_gm_us"], small["loaded_ua"], small["vbn_c_pf"])
    return [
        ("yardstick against V(a) / R", small["unit_ua"], bias.unit_estimate_ua(small["a_mv"], TYPICAL), HAND),
        ("unit_ua", dc["unit_ua"], small["unit_ua"], SAME),
        ("line_pct", runs.bench("bias_dc", SLOW)["line_pct"], slow["sweep_line_pct"], CLOSE),
        ("power_uw", dc["power_uw"], bias.power_estimate_uw(small["a_mv"], TYPICAL), HAND),
        ("start_ratio", start["start_ratio"], ramp["start_mv"] / small["a_mv"], START),
        ("start_light_ratio", start["start_light_ratio"], ramp["light_mv"] / small["a_mv"], START),
        ("unit_dc_ua", start["unit_dc_ua"], small["loaded_ua"], SAME),
        ("start_ns", start["start_ns"], ramp["start_ns"], CLOSE),
        ("before_max", load["before_max"] * 1e6, small["loaded_ua"], SAME),
        ("excursion_max_pct", load["excursion_max_pct"], excursion, HAND),
        ("settle_max_ns", load["settle_max_ns"], bias.settle_estimate_ns(small["vbn_g_us"], small["vbn_c_pf"], excursion), HAND),
    ]


FIGURES = ["yardstick against V(a) / R", "unit_ua", "line_pct", "power_uw", "start_ratio", "start_light_ratio",
           "unit_dc_ua", "start_ns", "before_max", "excursion_max_pct", "settle_max_ns"]


@pytest.mark.parametrize("figure", FIGURES)
def test_figure_against_second_method(runs, figure):
    (measured, estimate, tolerance), = [row[1:] for row in comparisons(runs) if row[0] == figure]
    assert benchtest.agrees(measured, estimate, tolerance), f"{figure}: {measured:g} against {estimate:g}"


# hand values

def test_hand_resistor_near_nominal():
    # 35 squares of 260 ohm, less the 6 nm width offset, plus two 70 ohm ends
    assert bias.rppd_ohms(17.5, 0.5, "tt", 25) == pytest.approx(9132, rel=0.002)


def test_power_of_three_branches():
    # 432.58 mV over 45.66 kOhm is 9.474 uA, in three branches at 1.2 V
    assert bias.power_estimate_uw(432.58, TYPICAL) == pytest.approx(3 * 1.2 * 9.474, rel=0.002)


def test_excursion_of_kick():
    # 100 fC on 16 pF is 6.25 mV, and 80 uS of 10 uA makes that 5%
    assert bias.excursion_estimate_pct(80, 10, 16) == pytest.approx(5.0)


@pytest.mark.parametrize("excursion, expected", [(1.0, 0.0), (0.5, 0.0), (100 * 2.718281828 / 100, 205.0)])
def test_settling_of_kick(excursion, expected):
    # 16 pF on 80 uS is 200 ns
    assert bias.settle_estimate_ns(80, 16, excursion) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("ratio, expected", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_limit(ratio, expected):
    assert benchtest.agrees(10 * ratio, 10, 0.10) is expected


@pytest.mark.parametrize("tolerance, refused", [(0.3333, False), (1 / 3, True), (0.0, True)])
def test_loose_tolerance_is_refused(tolerance, refused):
    if refused:
        with pytest.raises(ValueError, match="cannot tell a factor of 2"):
            benchtest.agrees(20, 10, tolerance)
    else:
        assert not benchtest.agrees(20, 10, tolerance)
        assert not benchtest.agrees(5, 10, tolerance)


# reading signoff sim output

def test_verdicts_are_passed_over():
    text = ("bias_dc typ_1p20V_25C: unit_ua=10.055, line_pct=0.0011508\n"
            "row bias_unit, met on the schematic: 10.055 uA (at least 7, at most 13) at typ_1p20V_25C\n"
            "Not a sign-off. Schematic of skv_bias; runs in build/signoff/skv.sim.bias_dc/spec\n")
    assert benchtest.read_sim(text, "bias_dc") == {TYPICAL: {"unit_ua": 10.055, "line_pct": 0.0011508}}


def test_repeated_corner_fails(tmp_path):
    lines = open(FIXTURE).read().splitlines()
    path = tmp_path / "repeated.txt"
    path.write_text("\n".join([lines[0], lines[0].replace("10.055", "12.5")]) + "\n")
    with pytest.raises(ValueError, match="given twice"):
        benchtest.read_sim_file(path, "bias_dc")


def test_other_bench_fails():
    with pytest.raises(ValueError, match="bench bias_dc, where bias_load"):
        benchtest.read_sim_file(FIXTURE, "bias_load")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        benchtest.read_sim_file(tmp_path / "bias_dc_schematic.txt", "bias_dc")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(ValueError):
        benchtest.read_sim_file(tmp_path / "empty.txt", "bias_dc")


def test_run_at_other_conditions_keeps_them():
    text = ("i2v_dc typ_1p20V_25C: trip1_pct=48.891\n"
            "i2v_dc typ_1p20V_25C temp=-40: trip1_pct=48.78\n"
            "i2v_dc typ_1p20V_25C temp=125 vdd=1.32: trip1_pct=48.111\n")
    assert benchtest.read_sim(text, "i2v_dc") == {TYPICAL: {"trip1_pct": 48.891},
                                                  f"{TYPICAL} temp=-40": {"trip1_pct": 48.78},
                                                  f"{TYPICAL} temp=125 vdd=1.32": {"trip1_pct": 48.111}}


@pytest.mark.parametrize("line", ["bias_dc typ_1p20V_25C unit_ua=10", "bias_dc typ: unit_ua=ten",
                                  "bias_dc typ: unit_ua=1, unit_ua=2", "note: the bench took 3 s",
                                  "bias_dc typ_1p20V_25C temp: unit_ua=10",
                                  "bias_dc slow_1p08V_125C mismatch: unit_ua=9.39..9.40(sigma 0.002)"])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        benchtest.read_sim(line, "bias_dc")


# running the second method

def test_unknown_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="no corner nokit"):
        simulate("benches/second/bias_ramp.sp", "nokit", [SCHEMATIC], tmp_path, [])


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        simulate("benches/second/bias_ramp.sp", TYPICAL, [tmp_path / "skv_none.spice"], tmp_path, [])


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="no ngspice models"):
        simulate("benches/second/bias_ramp.sp", TYPICAL, [SCHEMATIC], tmp_path, [])


def test_failed_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nVsupply supply 0 {vdd}\nXbias supply 0 vbn skv_bias\n"
                    ".control\nop\nlet unit_ua = -i(Vnone)\nprint unit_ua\n.endc\n.end\n")
    with pytest.raises(BenchError, match="failed"):
        simulate(deck, TYPICAL, [SCHEMATIC], tmp_path, ["unit_ua"])


def test_locked_corners():
    assert locked_corners() == {TYPICAL: Corner("tt", 1.2, 25.0, "typ", "typ"),
                                SLOW: Corner("ss", 1.08, 125.0, "wcs", "wcs"),
                                "fast_1p32V_m40C": Corner("ff", 1.32, -40.0, "bcs", "bcs")}


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = \"typ\"\n", "[[corner]\n"])
def test_unreadable_corners_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(BenchError, match="no corners"):
        locked_corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(BenchError, match="no corners"):
        locked_corners(tmp_path / "limits.toml")


def test_figure_not_printed_fails(tmp_path):
    with pytest.raises(BenchError, match="does not print a_mv"):
        simulate("benches/second/bias_ramp.sp", TYPICAL, [SCHEMATIC], tmp_path, ["a_mv"])
