import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from skarv.benchtest import read_figures
from skarv.measure import MOD4_COLUMNS, CurveError, main, mod4, read_curve

CASES = Path("tests/cases")
CURVE = Path("tests/fixtures/mod4_dc_typ_curve.txt")
EXACT = 1e-6
FAILING = [
    ("coarse", "coarser than 0.01"),
    ("short_sweep", "7.3 units lies on no piece of the sweep"),
    ("garbled", ":42: a value that is no number"),
    ("no_share", "has no column share"),
]


def case(name):
    return CASES / f"mod4_{name}.txt"


def measured(name):
    return mod4(read_curve(case(name), MOD4_COLUMNS))


def locked(name):
    rows = tomllib.loads(Path("signoff/skv.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


def test_cases_are_current(tmp_path):
    subprocess.run([sys.executable, "tests/cases/make_mod4_curves.py", str(tmp_path)], check=True)
    for made in sorted(tmp_path.glob("mod4_*.txt")):
        assert made.read_text() == (CASES / made.name).read_text(), f"{made.name} differs from its generator"


def test_nominal_curve():
    figures = measured("nominal")
    assert figures["err_max_pct"] == pytest.approx(1.5, abs=EXACT)
    assert figures["off_err_max_pct"] == pytest.approx(1.5, abs=EXACT)
    assert [figures[f"level{level}_pct"] for level in range(8)] == pytest.approx(
        [0.2, 101.5, 201.5, 301.5, 0.2, 101.5, 201.5, 301.5], abs=EXACT)


# the worst centre lies on level 2, on level 7 and on level 0, above and below its ideal
@pytest.mark.parametrize("name, worst", [("centre_worst_low", 6.0), ("centre_worst_high", 7.0),
                                         ("centre_worst_zero", 8.0)])
def test_worst_centre(name, worst):
    assert measured(name)["err_max_pct"] == pytest.approx(worst, abs=EXACT)


# 0.3 unit below level 3 against 0.3 unit above level 5, each the worse in one case
@pytest.mark.parametrize("name", ["off_worst_below", "off_worst_above"])
def test_worst_off_level(name):
    figures = measured(name)
    assert figures["off_err_max_pct"] == pytest.approx(9.0, abs=EXACT)
    assert figures["err_max_pct"] == pytest.approx(1.5, abs=EXACT)


def test_last_reading_at_7_3_units():
    figures = measured("off_worst_last")
    assert figures["off_err_max_pct"] == pytest.approx(9.0, abs=EXACT)
    assert figures["err_max_pct"] == pytest.approx(1.5, abs=EXACT)


def test_zero_is_read_above_only():
    assert measured("off_above_zero")["off_err_max_pct"] == pytest.approx(8.0, abs=EXACT)


@pytest.mark.parametrize("name, figure, row, value, inside", [
    ("centre_past", "err_max_pct", "mod4_level_error", 10.01, False),
    ("centre_within", "err_max_pct", "mod4_level_error", 9.99, True),
    ("off_past", "off_err_max_pct", "mod4_off_level", 10.01, False),
    ("off_within", "off_err_max_pct", "mod4_off_level", 9.99, True),
])
def test_either_side_of_the_limit(name, figure, row, value, inside):
    found = measured(name)[figure]
    assert found == pytest.approx(value, abs=1e-9)
    assert (found <= locked(row)["max"]) is inside


def test_step_either_side_of_the_limit():
    assert measured("nominal")["err_max_pct"] == pytest.approx(1.5, abs=EXACT)
    with pytest.raises(CurveError, match="steps by up to 0.0100001 unit, coarser than 0.01"):
        measured("step_just_coarse")


@pytest.mark.parametrize("name, message", FAILING)
def test_unreadable_curves_fail(name, message):
    with pytest.raises(CurveError, match=message):
        measured(name)


def test_main_prints_the_figures(tmp_path, capsys):
    shutil.copy(case("nominal"), tmp_path / "mod4_dc.txt")
    assert main(["mod4_dc", str(tmp_path)]) == 0
    figures = read_figures(capsys.readouterr().out)
    assert figures["err_max_pct"] == pytest.approx(1.5, abs=EXACT)
    assert figures["off_err_max_pct"] == pytest.approx(1.5, abs=EXACT)
    assert figures["level3_pct"] == pytest.approx(301.5, abs=EXACT)


@pytest.mark.parametrize("name", [name for name, _ in FAILING] + ["missing"])
def test_main_fails_without_figures(tmp_path, capsys, name):
    if name != "missing":
        shutil.copy(case(name), tmp_path / "mod4_dc.txt")
    assert main(["mod4_dc", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("measure: ") and "err_max_pct" not in out


def test_hand_reading_of_the_typical_curve():
    # row 702 of the curve reads '7.0000000000e+00  3.0092980361e+02', the worst centre at the typical corner
    figures = mod4(read_curve(CURVE, MOD4_COLUMNS))
    assert figures["level7_pct"] == pytest.approx(300.92980361, abs=1e-6)
    assert figures["err_max_pct"] == pytest.approx(0.92980361, abs=1e-6)
