import pytest

from skarv.kit import Corner
from skarv.ref import RefError, choice, include, main, table

HEADER = """.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - REF (mV)
     - REF at 125 C (mV)
     - window (mV)
     - row
"""
CORNERS = {"low": Corner("ss", 1.08, 125, "wcs", "wcs"), "high": Corner("ff", 1.32, -40, "bcs", "bcs")}


def row(corner, vdd, ref, hot):
    return f"   * - ``{corner}``\n     - {vdd}\n     - {ref}\n     - {hot}\n     - 1 to 2\n     - none\n"


def test_spec_and_include_agree(capsys):
    assert main(["--check"]) == 0, capsys.readouterr().out


@pytest.mark.parametrize("order", [["low", "high"], ["high", "low"]])
def test_choice_by_supply_in_either_order(order):
    rows = {"low": row("low", "1.08", "579", "579"), "high": row("high", "1.32", "583", "541")}
    found = table(HEADER + "".join(rows[name] for name in order), CORNERS)
    assert choice(found, 1) == "{vdd < 1.2 ? 0.579 : 0.583}"
    assert choice(found, 2) == "{vdd < 1.2 ? 0.579 : 0.541}"
    assert ".param ref={vdd < 1.2 ? 0.579 : 0.583}" in include(found)


@pytest.mark.parametrize("rows, message", [
    (row("low", "1.08", "579", "579"), "no REF for high"),
    (row("low", "1.08", "579", "579") + row("low", "1.08", "579", "579"), "low is given twice"),
    (row("low", "1.08", "579", "579") + row("high", "1.2", "583", "541"), "given at 1.2 V"),
    (row("low", "1.08", "579", "579") + row("high", "1.32", "5x3", "541"), "REF of high is no number"),
    (row("low", "1.08", "579", "579") + row("nokit", "1.32", "583", "541"), "no locked corner nokit"),
])
def test_broken_tables_fail(rows, message):
    with pytest.raises(RefError, match=message):
        table(HEADER + rows, CORNERS)


def test_equal_supplies_fail():
    corners = {"low": CORNERS["low"], "high": Corner("ff", 1.08, -40, "bcs", "bcs")}
    with pytest.raises(RefError, match="cannot tell them apart"):
        table(HEADER + row("low", "1.08", "579", "579") + row("high", "1.08", "583", "541"), corners)


def test_no_table_fails():
    with pytest.raises(RefError, match="0 tables"):
        table("no table here\n", CORNERS)


def test_stale_include_fails(tmp_path, capsys):
    stale = tmp_path / "ref.inc"
    stale.write_text(".param ref=0.6\n")
    assert main(["--check", "--include", str(stale)]) == 1
    assert main(["--check", "--include", str(tmp_path / "none.inc")]) == 1
    assert main(["--spec", str(tmp_path / "none.rst")]) == 2


def test_include_beside_the_deck(tmp_path):
    from skarv.benchtest import BenchError
    from skarv.kit import beside
    (tmp_path / "ref.inc").write_text("* ref\n")
    assert beside(".include ref.inc", tmp_path) == f".include {(tmp_path / 'ref.inc').resolve()}"
    assert beside(".include /abs/cells.spice", tmp_path) == ".include /abs/cells.spice"
    assert beside("Vref ref 0 {ref}", tmp_path) == "Vref ref 0 {ref}"
    with pytest.raises(BenchError, match="missing"):
        beside(".include none.inc", tmp_path)
