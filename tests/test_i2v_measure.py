import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from skarv import benchtest
from skarv.measure import CurveError, distances, i2v, main, read_curve, trip

CASES = Path("tests/cases")
FIXTURE = "tests/fixtures/i2v_dc_schematic.txt"
TYPICAL = "typ_1p20V_25C"
TAKEN = "# rows "
FAILING = [
    ("t2_twice", "T2 crosses REF 2 times"),
    ("trip3_late", "3.6 lies outside the sweep"),
    ("garbled", ":15: a value that is no number"),
    ("short_row", ":15: 7 values under 8 names"),
    ("t1_starts_high", "T1 starts at or above REF"),
    ("nan", ":15: a value that is not finite"),
    ("inf", ":15: a value that is not finite"),
    ("scale_falls", "the scale does not rise at every row"),
    ("scale_repeats", "the scale does not rise at every row"),
    ("no_share2", "has no column share2"),
    ("scale_name", "the first column is 'v\\(units\\)', not the scale 'v-sweep'"),
    ("empty", "is empty"),
    ("comments_only", "is empty"),
]
NOMINAL = {"trip1_pct": 47.3, "trip2_pct": 152.7, "trip3_pct": 244.4, "gap_mv": 350, "window_low_mv": 500,
           "window_high_mv": 650, "chain_on_error_pct": 1.5, "chain_off_pct": 0.02,
           **{f"low{number}_mv": 200 for number in (1, 2, 3)}, **{f"high{number}_mv": 950 for number in (1, 2, 3)},
           **{f"chain_on{number}_pct": 101.5 for number in (1, 2, 3)},
           **{f"chain_off{number}_pct": 0.02 for number in (1, 2, 3)}, "whole_on_error_pct": 4.0,
           "whole_off_pct": 0.02}
EXACT = 1e-6


def case(name):
    return CASES / f"i2v_{name}.txt"


def locked(name):
    rows = tomllib.loads(Path("signoff/skv.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


def project(name):
    rows = tomllib.loads(Path("signoff/skv.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


def run_main(folder, name):
    shutil.copy(case(name), Path(folder) / "i2v_dc.txt")
    return main(["i2v_dc", str(folder)])


def rewritten(folder, name, change):
    """A copy of a case whose data rows pass through change, a function of the row's words."""
    lines = case(name).read_text().splitlines()
    data = [index for index, line in enumerate(lines) if line and not line.startswith("#")][1:]
    kept = [change(lines[index].split()) if index in data else lines[index].split() for index in range(len(lines))]
    path = Path(folder) / "i2v_dc.txt"
    path.write_text("\n".join(" ".join(words) for words in kept if words is not None) + "\n")
    return path


def test_nominal_curve():
    figures = i2v(read_curve(case("nominal")))
    assert figures.keys() == NOMINAL.keys()
    for name, value in NOMINAL.items():
        assert figures[name] == pytest.approx(value, abs=EXACT), name


# the least gap, window edges and chain figures lie on T1 in one case and on T3 in the other; within T1 the
# low side is the nearer and within T3 the high side, and the levels keep moving away beyond 0.3 unit
@pytest.mark.parametrize("name, expected", [
    ("worst_on_t1", {"gap_mv": 320, "window_low_mv": 580, "window_high_mv": 640, "low1_mv": 280, "high1_mv": 940,
                     "chain_on_error_pct": 4, "chain_on1_pct": 96, "chain_off_pct": 0.8}),
    ("worst_on_t3", {"gap_mv": 320, "window_low_mv": 560, "window_high_mv": 620, "low3_mv": 260, "high3_mv": 920,
                     "chain_on_error_pct": 4, "chain_on3_pct": 104, "chain_off_pct": 0.8}),
    ("bump_below_t1", {"gap_mv": 250, "window_low_mv": 650, "window_high_mv": 650, "low1_mv": 350,
                       "high1_mv": 950}),
    ("dip_above_t3", {"gap_mv": 330, "window_low_mv": 500, "window_high_mv": 630, "low3_mv": 200,
                      "high3_mv": 930}),
])
def test_worst_of_unequal_figures(name, expected):
    figures = i2v(read_curve(case(name)))
    for figure, value in expected.items():
        assert figures[figure] == pytest.approx(value, abs=EXACT), figure


# a pair pulled far from its trip shows in the whole figures only; the worst lies on T1 in one case and on T3
# in the other, once as a dip and once as a rise
@pytest.mark.parametrize("name, on, off", [("whole_worst_t1", 7, 0.7), ("whole_worst_t3", 8, 0.9)])
def test_whole_sweep_takes_the_worst_pair(name, on, off):
    figures = i2v(read_curve(case(name)))
    assert figures["whole_on_error_pct"] == pytest.approx(on, abs=EXACT)
    assert figures["whole_off_pct"] == pytest.approx(off, abs=EXACT)
    assert figures["chain_on_error_pct"] == pytest.approx(1.5, abs=EXACT)
    assert figures["chain_off_pct"] == pytest.approx(0.02, abs=EXACT)


# T2 trips at 1.527: the points 1.82 and 1.23 lie just outside its ranges and enter only through the edges
# read between points, while 1.81 and 1.24 lie further out and do not enter at all
@pytest.mark.parametrize("name, on, off", [("whole_edges_t2", 7.0605, 2.105895), ("whole_inside_t2", 4, 0.02)])
def test_whole_sweep_ranges(name, on, off):
    figures = i2v(read_curve(case(name)))
    assert figures["whole_on_error_pct"] == pytest.approx(on, abs=1e-6)
    assert figures["whole_off_pct"] == pytest.approx(off, abs=1e-6)


@pytest.mark.parametrize("name, figure, value, row, inside", [
    ("whole_on_past", "whole_on_error_pct", 3.01, "i2v_chain_on_whole", False),
    ("whole_on_within", "whole_on_error_pct", 2.99, "i2v_chain_on_whole", True),
    ("whole_off_past", "whole_off_pct", 1.01, "i2v_chain_off_whole", False),
    ("whole_off_within", "whole_off_pct", 0.99, "i2v_chain_off_whole", True),
])
def test_whole_sweep_either_side_of_its_limit(name, figure, value, row, inside):
    measured = i2v(read_curve(case(name)))[figure]
    assert measured == pytest.approx(value, abs=1e-9)
    assert (measured <= project(row)["max"]) is inside


def test_distances_either_side():
    curve = read_curve(case("nominal"))
    point = trip(curve["units"], curve["v(t2)"], curve["v(ref)"])
    assert point == pytest.approx(1.527, abs=1e-12)
    assert distances(curve["units"], curve["v(t2)"], curve["v(ref)"], point) == pytest.approx((0.4, 0.35), abs=1e-9)


@pytest.mark.parametrize("away, below, above", [(0.29, 0.3992, 0.3492), (0.31, 0.4008, 0.3508)])
def test_distances_follow_the_tilt(away, below, above):
    # beyond its knee a level moves 0.08 V a unit, so 0.01 unit more or less shows as 0.8 mV
    curve = read_curve(case("nominal"))
    point = trip(curve["units"], curve["v(t2)"], curve["v(ref)"])
    assert distances(curve["units"], curve["v(t2)"], curve["v(ref)"], point, away) == pytest.approx((below, above), abs=1e-9)


def test_main_prints_every_figure(tmp_path, capsys):
    assert run_main(tmp_path, "nominal") == 0
    printed = benchtest.read_figures(capsys.readouterr().out)
    assert printed.keys() == NOMINAL.keys()
    for name, value in NOMINAL.items():
        assert printed[name] == pytest.approx(value, rel=1e-5, abs=EXACT), name


@pytest.mark.parametrize("side, trip_pct, inside", [("inside", 41, True), ("outside", 39, False)])
def test_trip1_a_step_either_side_of_its_limit(side, trip_pct, inside):
    figure = i2v(read_curve(case(f"trip1_{side}")))["trip1_pct"]
    row = locked("i2v_trip1")
    assert figure == pytest.approx(trip_pct, abs=1e-9)
    assert (row["min"] <= figure <= row["max"]) is inside


@pytest.mark.parametrize("name, says", FAILING)
def test_failing_curve_raises(name, says):
    with pytest.raises(CurveError, match=says):
        i2v(read_curve(case(name)))


@pytest.mark.parametrize("name, says", FAILING)
def test_failing_curve_exits_1(tmp_path, capsys, name, says):
    assert run_main(tmp_path, name) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("measure: ") and re.search(says, lines[0])


def test_missing_curve(tmp_path, capsys):
    with pytest.raises(CurveError, match="missing"):
        read_curve(tmp_path / "i2v_dc.txt")
    assert main(["i2v_dc", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("measure: missing ")


def test_unreadable_curve(tmp_path, capsys):
    (tmp_path / "i2v_dc.txt").mkdir()
    assert main(["i2v_dc", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("measure: ")


def test_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["i2v_dc"]) == 1
    assert capsys.readouterr().out.startswith("measure: ")


@pytest.mark.parametrize("stretch, fails", [(1.001, True), (0.999, False)])
def test_step_either_side_of_its_limit(tmp_path, stretch, fails):
    path = rewritten(tmp_path, "nominal", lambda words: [f"{float(words[0]) * stretch:.9g}", *words[1:]])
    if fails:
        with pytest.raises(CurveError, match=r"steps by up to 0\.01001\d* unit, coarser than 0\.01$"):
            i2v(read_curve(path))
    else:
        assert i2v(read_curve(path))["gap_mv"] > 300


def test_sweep_of_the_bench():
    sweeps = re.findall(r"^dc\s+(.*)$", Path("benches/i2v_dc.sp").read_text(), re.M)
    assert [sweep.split() for sweep in sweeps] == [["Vunits", "0", "7.3", "0.01"]]


def test_one_coarse_step_fails(tmp_path):
    # one row missing in the middle of the sweep leaves a single step of 0.02
    path = rewritten(tmp_path, "nominal", lambda words: None if words[0] == "1.5" else words)
    with pytest.raises(CurveError, match="steps by up to 0.02 unit"):
        i2v(read_curve(path))


def test_off_share_counts_by_size():
    curve = read_curve(case("nominal"))
    curve["share2"] = [-2.0 if abs(value) < 1 else value for value in curve["share2"]]
    assert i2v(curve)["chain_off_pct"] == pytest.approx(2.0)
    assert i2v(curve)["whole_off_pct"] == pytest.approx(2.0)


def test_trip3_read_by_hand():
    below = 6.0540145181e-01 - 6.1035021114e-01
    above = 6.3102510078e-01 - 6.1035021489e-01
    crossing = 2.49 + 0.01 * below / (below - above)

    curve = read_curve(case("dc_typ_trip3"))
    assert trip(curve["units"], curve["v(t3)"], curve["v(ref)"]) == pytest.approx(crossing, abs=1e-4)
    fixed = benchtest.read_sim_file(FIXTURE, "i2v_dc")[TYPICAL]["trip3_pct"]
    assert 100 * crossing == pytest.approx(fixed, abs=0.01)


def test_cases_are_generated_as_committed(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_i2v_curves.py"), str(tmp_path)], check=True)
    made = sorted(path.name for path in tmp_path.glob("i2v_*.txt"))
    committed = sorted(path.name for path in CASES.glob("i2v_*.txt") if not path.read_text().startswith(TAKEN))
    assert made == committed
    for name in made:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


@pytest.mark.parametrize("kept, fails", [(9, True), (10, False)])
def test_least_number_of_points(tmp_path, kept, fails):
    lines = [line for line in case("nominal").read_text().splitlines() if not line.startswith("#")]
    short = tmp_path / "i2v_dc.txt"
    short.write_text("\n".join(lines[:kept + 1]) + "\n")
    if fails:
        with pytest.raises(CurveError, match="9 points, fewer than 10"):
            read_curve(short)
    else:
        assert len(read_curve(short)["units"]) == 10
