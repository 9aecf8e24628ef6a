import collections
import re
from pathlib import Path

import pytest

from skarv.count import count, library, main
from skarv.schematic import Unreadable

CASES = Path("tests/cases")
SPEC = "doc/spec.rst"
OTHERS = ["cells/skv_bias.spice", "cells/skv_i2v.spice", "cells/skv_thr.spice"]


def test_spec_holds_the_table_of_the_schematic(capsys):
    assert main(["skv_mod4", "--check", SPEC]) == 0, capsys.readouterr().out


def test_one_more_device_case_is_the_schematic_and_one_line():
    schematic = Path("cells/skv_mod4.spice").read_text().splitlines()
    case = (CASES / "count_one_more.spice").read_text().splitlines()
    added = [line for line in case if line not in schematic]
    assert len(case) == len(schematic) + 1 and len(added) == 1, "refresh tests/cases/count_one_more.spice"


def test_one_more_device_fails_the_table(capsys):
    assert main(["skv_mod4", str(CASES / "count_one_more.spice"), *OTHERS, "--check", SPEC]) == 1
    assert "does not hold the device table" in capsys.readouterr().out
    found = count("skv_mod4", library([CASES / "count_one_more.spice", *OTHERS]))
    assert sum(found.values()) == sum(count("skv_mod4", library(["cells/skv_mod4.spice", *OTHERS])).values()) + 1


def test_multiplier_and_repeated_subcircuits():
    found = count("top", library([CASES / "count_twice.spice"]))
    assert found == collections.Counter({"NMOS": 4, "PMOS": 2, "resistor": 1})


def test_multiplier_on_a_subcircuit():
    found = count("top", library([CASES / "count_multiplied.spice"]))
    assert found == collections.Counter({"NMOS": 6, "PMOS": 3, "resistor": 1})


@pytest.mark.parametrize("name, message", [("count_unknown", "unknown nokit_nmos"),
                                           ("count_itself", "instantiates itself: top -> top"),
                                           ("count_loop", "instantiates itself: first -> second -> first"),
                                           ("count_m_zero", "X1 has m=0"),
                                           ("count_m_fraction", "XM1 has m=1.5")])
def test_unreadable_schematics_fail(name, message):
    with pytest.raises(Unreadable, match=message):
        count("top", library([CASES / f"{name}.spice"]))


def test_subcircuit_defined_twice_fails():
    with pytest.raises(Unreadable, match="defined twice"):
        library([CASES / "count_pair_twice.spice"])
    first, second = CASES / "count_twice.spice", CASES / "count_other_pair.spice"
    for paths in ([first, second], [second, first]):
        with pytest.raises(Unreadable, match=re.escape(f"{paths[1]}: .subckt pair is already defined in {paths[0]}")):
            library(paths)


def test_missing_file_and_cell_fail(capsys):
    assert main(["skv_mod4", "cells/nothing.spice"]) == 2
    assert main(["skv_nothing"]) == 2
    assert main(["skv_mod4", "--check", "doc/nothing.rst"]) == 2
