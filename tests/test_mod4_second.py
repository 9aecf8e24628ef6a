import pytest

from skarv import benchtest, meter
from skarv.meter import MeterError, metered

TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
FIXTURE = "tests/fixtures/mod4_dc_schematic.txt"

# the curve's points and an operating point of the same schematic agree to this, in % of a unit
CLOSE = 0.05


def fixed(corner):
    return benchtest.read_sim_file(FIXTURE, "mod4_dc")[corner]


@pytest.fixture(scope="module")
def fronts(tmp_path_factory):
    found = {}
    for corner, units in ((TYPICAL, 7.0), (SLOW, 7.0), (TYPICAL, 4.3)):
        folder = tmp_path_factory.mktemp(f"front_{corner}_{units:g}")
        found[corner, units] = meter.front(corner, {"units": units, "shift": 0.0}, folder)
    return found


# the level at 7 units, the worst centre at both corners, read by an operating point with the sink metered
@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_level_seven_by_operating_point(fronts, corner):
    figures = fixed(corner)
    assert fronts[corner, 7.0]["out_pct"] == pytest.approx(figures["level7_pct"], abs=CLOSE)
    assert figures["err_max_pct"] == pytest.approx(abs(figures["level7_pct"] - 300), abs=CLOSE)


def test_sink_replica_against_the_sink_itself(fronts):
    # the bench reads the 4-unit sink from a copy without mismatch held at its drain; here the sink's own current
    assert 25 * fronts[TYPICAL, 4.3]["sink_units"] == pytest.approx(fixed(TYPICAL)["sink4p3_pct"], abs=0.1)


def test_subtraction_node_by_operating_point(fronts):
    assert fronts[TYPICAL, 4.3]["subtract_mv"] == pytest.approx(fixed(TYPICAL)["subtract4p3_mv"], abs=0.5)


def test_common_gate_carries_the_remainder_and_the_standing_half_unit(fronts):
    front = fronts[TYPICAL, 4.3]
    assert front["common_units"] - (front["copy_units"] - front["sink_units"]) == pytest.approx(0.5, abs=0.05)


SMALL = """.subckt two A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM2 B B VSS VSS sg13_lv_nmos w=4u l=4u ng=1
.ends two
"""


def test_meter_moves_one_terminal():
    text = metered(SMALL, {"XM1": (0, "Vdrain", "0"), "XM2": (1, "Vgate", "{-shift}")})
    assert "XM1 vdrain_meter B VSS VSS sg13_lv_nmos w=4u l=4u ng=1\nVdrain A vdrain_meter 0\n" in text
    assert "XM2 B vgate_meter VSS VSS sg13_lv_nmos w=4u l=4u ng=1\nVgate B vgate_meter {-shift}\n" in text


@pytest.mark.parametrize("meters, message", [({"XM9": (0, "V9", "0")}, "no instance XM9"),
                                             ({"XM1": (4, "V1", "0")}, "has no terminal 4")])
def test_meter_refuses(meters, message):
    with pytest.raises(MeterError, match=message):
        metered(SMALL, meters)


def test_front_refuses_other_parameters(tmp_path):
    with pytest.raises(MeterError, match="must set exactly"):
        meter.front(TYPICAL, {"units": 7.0}, tmp_path)


def test_loop_gain_by_moving_the_amplifier_input(tmp_path):
    # moving the amplifier's REF input by a small shift moves the node by T / (1 + T) of it
    for name in ("low", "high", "loop"):
        (tmp_path / name).mkdir()
    low = meter.front(SLOW, {"units": 0.3, "shift": -0.005}, tmp_path / "low")
    high = meter.front(SLOW, {"units": 0.3, "shift": 0.005}, tmp_path / "high")
    gain = 10 ** (meter.loop(SLOW, {"units": 0.3}, tmp_path / "loop")["low_db"] / 20)
    follows = (high["subtract_mv"] - low["subtract_mv"]) / 10
    assert follows == pytest.approx(gain / (1 + gain), rel=0.01)
