from pathlib import Path

import pytest

from skarv.bias import CORNERS, agrees, read_sim_file, read_sim_line, rppd_ohms, unit_estimate_ua

FIXTURE = Path("tests/cases/bias_dc_schematic.txt")
TOLERANCE = 0.10


def figures():
    return read_sim_file(FIXTURE)


def test_fixture_holds_both_corners():
    assert set(figures()) == set(CORNERS)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_unit_near_hand_value(corner):
    values = figures()[corner]
    assert agrees(values["unit_ua"], unit_estimate_ua(values["a_mv"], corner), TOLERANCE)


def test_hand_resistor_near_nominal():
    # 35 squares of 260 ohm, less the 6 nm width offset, plus two 70 ohm ends
    assert rppd_ohms(17.5, 0.5, "tt", 25) == pytest.approx(9132, rel=0.002)


@pytest.mark.parametrize("ratio, expected", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_limit(ratio, expected):
    assert agrees(10 * ratio, 10, TOLERANCE) is expected


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_factor_of_two_is_caught(scale):
    values = figures()["typ_1p20V_25C"]
    estimate = unit_estimate_ua(values["a_mv"], "typ_1p20V_25C")
    assert not agrees(values["unit_ua"] * scale, estimate, TOLERANCE)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_sim_file(tmp_path / "bias_dc_schematic.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(ValueError):
        read_sim_file(tmp_path / "empty.txt")


@pytest.mark.parametrize("line", ["", "bias_dc typ_1p20V_25C unit_ua=10", "bias_dc typ: unit_ua=ten",
                                  "row bias_unit, met on the schematic: 10.05 uA"])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        read_sim_line(line)
