from pathlib import Path

import pytest

from skarv.schematic import Unreadable, main, violations

CASES = Path("tests/cases")


def case(name):
    return CASES / f"schematic_{name}.spice"


def test_committed_schematics():
    paths = sorted(Path("cells").glob("*.spice"))
    assert Path("cells/skv_bias.spice") in paths
    assert violations(paths) == []


@pytest.mark.parametrize("name", ["legal_ng", "legal_m", "fingers_rounding"])
def test_legal_multiples(name):
    assert violations([case(name)]) == []


@pytest.mark.parametrize("name, instance, finger", [
    ("wide_finger", "XM1", "16 um by 4 um"),
    ("finger_just_wide", "XM1", "4.01 um by 4 um"),
    ("fingers_just_narrow", "XM1", "3.99 um by 4 um"),
    ("other_length", "XM1", "4 um by 2 um"),
    ("length_just_long", "XM1", "4 um by 4.01 um"),
    ("finger_5nm_wide", "XM1", "4.005 um by 4 um"),
    ("fingers_5nm_narrow", "XM1", "3.995 um by 4 um"),
    ("length_5nm_long", "XM1", "4 um by 4.005 um"),
    ("fingers_barely_wide", "XM1", "4.0025 um by 4 um"),
    ("fingers_ppm_wide", "XM1", "4.000005 um by 4 um"),
    ("hierarchy", "XM1", "8 um by 4 um"),
])
def test_wrong_fingers(name, instance, finger):
    found = violations([case(name)])
    assert len(found) == 1
    assert f" {instance} on VBN has fingers of {finger}," in found[0]


def test_findings_of_several_files():
    found = violations([case("legal_ng"), case("wide_finger"), case("other_length")])
    assert len(found) == 2


@pytest.mark.parametrize("name", ["garbled", "unfinished"])
def test_garbled_file_fails(name):
    with pytest.raises(Unreadable):
        violations([case(name)])


@pytest.mark.parametrize("name, message", [
    ("primitive", "SPICE primitive"),
    ("port_count", "has 2 nodes, and sink has 3 ports"),
    ("three_nodes", "XM1 has 3 nodes, and sg13_lv_nmos takes 4"),
    ("twice", "defined twice"),
    ("no_fingers", "ng=0"),
    ("half_finger", "ng=2.5"),
    ("no_devices", "m=0"),
    ("half_device", "m=1.5"),
])
def test_refused_file(name, message):
    with pytest.raises(Unreadable, match=message):
        violations([case(name)])


def test_subcircuit_in_two_files_fails():
    with pytest.raises(Unreadable, match="sink is also in"):
        violations([case("hierarchy"), case("sink_again")])


def test_missing_file_fails(tmp_path):
    with pytest.raises(Unreadable, match="missing"):
        violations([tmp_path / "skv_none.spice"])


def test_no_file_fails():
    with pytest.raises(Unreadable):
        violations([])


def test_size_as_expression_fails(tmp_path):
    path = tmp_path / "expression.spice"
    path.write_text(".subckt expression VDD VSS VBN OUT\nXM1 OUT VBN VSS VSS sg13_lv_nmos w={4*unit} l=4u\n.ends\n")
    with pytest.raises(Unreadable):
        violations([path])


def test_command_exit_codes(capsys):
    assert main([str(case("legal_m"))]) == 0
    assert main([str(case("wide_finger"))]) == 1
    assert main([str(case("garbled"))]) == 2
    assert "unreadable" in capsys.readouterr().out
