import json
import math
from pathlib import Path

import pytest

from skarv import budget
from skarv.benchtest import BenchError
from skarv.budget import BudgetError
from skarv.kit import header
from skarv.schematic import KIT_DEVICES, read

TYPICAL, SLOW = budget.TYPICAL, budget.SLOW

# spreads of the stand-in run by group, in units; seeds 1 to 3 move each by -1, 0 and +1 of it
SPREADS = {"input": 0.05, "detector": 0.01, "common": 0.01, "standing": 0.01, "copy": 0.01, "converter": 0.01,
           "pairs": 0.01, "every": 0.06}


def standin(shift=0.0, trip=2.49):
    """Figures of one run whose parts add up: M3 0.01 high, the tail 0.02 low, the standing half unit 0.01 over
    and M5's copy 0.05 high, so the converter's input current is 0.07 unit high at 2.3 units, where the tail is
    steered away, and 0.09 unit at 6.3 units; shift moves that current."""
    figures = {}
    for tag, units, tail in (("2p3", 2.3, 0.0), ("6p3", 6.3, 4.0)):
        copy, sunk, stand, back = units + 0.01, max(tail - 0.02, 0.0), 0.48, 0.47
        diode = copy - sunk + stand
        figures.update({f"copy{tag}": copy, f"tail{tag}": sunk, f"stand{tag}": stand, f"back{tag}": back,
                        f"diode{tag}": diode, f"into{tag}": diode - back + 0.05 + shift})
    figures["into2p7"] = 2.7 + 0.07 + shift
    figures["into6p7"] = 2.7 + 0.09 + shift
    figures.update({"trip3_low": trip, "trip3_high": trip, "own3_low": trip - 0.005, "own3_high": trip - 0.005})

    # OUT is 15% of a unit off its level 0.025 unit before trip3, and a third unit off once past it
    for window in ("low", "high"):
        figures[f"below_{window}"], figures[f"above_{window}"] = trip - 0.025, trip + 0.025
    for units, into in budget.INTO.items():
        gap = (trip - figures[into]) * (1 if budget.BELOW[units] else -1)
        off = 0.0 if gap > 0.025 else 15.0 + 35.0 * (0.025 - gap) / 0.025 if gap > 0 else 50.0
        figures[budget.OUT[units]] = budget.LEVEL[units] + (off if budget.BELOW[units] else -off)
    return figures


def write(path, figures):
    path.mkdir(parents=True, exist_ok=True)
    (path / "figures.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in figures.items()))


@pytest.fixture
def run(tmp_path):
    return folder_with(tmp_path, SPREADS)


def folder_with(folder, spreads, first=1):
    (folder / "run.json").write_text(json.dumps({"command": "python -m skarv.budget run stand-in", "commit": "0000000",
                                                 "first": first, "samples": 3, "uncommitted": [], "files": {}}))
    for name, spread in spreads.items():
        for corner in budget.SAMPLED:
            for seed in range(first, first + 3):
                write(budget.place(folder, name, corner, seed), standin(spread * (seed - first - 1)))
    for corner in budget.NOMINAL:
        write(budget.place(folder, budget.NOMINAL_RUN, corner, None), standin())
    return folder


# kit header with a mismatch seed

def test_header_without_seed_is_the_nominal_corner():
    text = header(TYPICAL)
    assert "mos_tt\n" in text and "res_typ\n" in text and "cap_typ\n" in text and ".options seed=1" in text
    assert "_mismatch" not in text


def test_header_with_seed_draws_that_sample():
    text = header(SLOW, 17)
    assert "mos_ss_mismatch\n" in text and "res_wcs_mismatch\n" in text and "cap_wcs_mismatch\n" in text
    assert text.endswith(".options seed=17")


@pytest.mark.parametrize("seed", [0, -1, 1.5, "3", True])
def test_header_refuses_a_seed_that_is_no_sample(seed):
    with pytest.raises(BenchError, match="mismatch seed"):
        header(TYPICAL, seed)


# groups and copies

def test_groups_hold_every_device_of_the_front_once():
    front = read("cells/skv_mod4.spice")["skv_mod4"]
    devices = {one.name.upper() for one in front.instances if one.model in KIT_DEVICES}
    named = [name for _, keep in budget.GROUPS.values() for name in keep.get("skv_mod4", ())]
    assert len(named) == len(set(named))
    assert set(named) == devices


def test_groups_of_whole_cells():
    whole = {cell for _, keep in budget.GROUPS.values() for cell, names in keep.items() if names is None}
    assert whole == {"skv_i2v", "skv_thr"}
    assert budget.RUNS[budget.EVERY] == {"skv_mod4": None, "skv_i2v": None, "skv_thr": None, "skv_bias": None,
                                         "deck": None}


SMALL = """.subckt two A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM2 B B VSS VSS sg13_lv_nmos w=4u l=4u ng=1 mm_ok=1
XR1 A VSS VSS rppd w=0.5u l=17.5u b=0
Xinner A B VSS skv_thr
.ends two
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0
"""


def test_switched_turns_off_every_device_but_the_kept():
    lines = budget.switched(SMALL, {"XM1"}).splitlines()
    assert lines[1] == "XM1 A B VSS VSS sg13_lv_nmos w=4u l=4u ng=1"
    assert lines[2] == "XM2 B B VSS VSS sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0"
    assert lines[3] == "XR1 A VSS VSS rppd w=0.5u l=17.5u b=0 mm_ok=0"
    assert lines[4] == "Xinner A B VSS skv_thr"
    assert lines[6] == "Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0"


def test_switched_keeps_every_device_as_drawn():
    assert budget.switched(SMALL, None) == SMALL
    assert budget.switched(SMALL, {"xm2", "XR1", "XM1"}).splitlines()[2].endswith("mm_ok=1")


@pytest.mark.parametrize("text, keep, message", [
    (SMALL, {"XM9"}, "no kit device XM9"),
    (SMALL, {"Xinner"}, "no kit device XINNER"),
    ("XQ1 c b e sg13_npn\n", set(), "XQ1 is an unknown sg13_npn"),
    ("XM1 A B VSS VSS sg13_lv_nmos\n+ w=4u l=4u\n", set(), "continuation"),
])
def test_switched_refuses(text, keep, message):
    with pytest.raises(BudgetError, match=message):
        budget.switched(text, keep)


def test_prepare_writes_the_group_alone(tmp_path):
    deck, cells = budget.prepare(tmp_path, "converter")
    texts = {path.stem: path.read_text() for path in cells}
    assert texts["skv_i2v"] == Path("cells/skv_i2v.spice").read_text()
    assert all(line.endswith("mm_ok=0") for line in texts["skv_thr"].splitlines() if "sg13_lv" in line)
    assert "Vinto into vinto_meter 0" in texts["skv_mod4"] and "Vtail subtract vtail_meter 0" in texts["skv_mod4"]
    receiver = [line for line in deck.read_text().splitlines() if line.startswith("XR")]
    assert len(receiver) == 4 and all(line.endswith("mm_ok=0") for line in receiver)


# arithmetic

def test_spread_gives_mean_and_sigma():
    mean, sigma = budget.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5 and sigma == pytest.approx(math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [1.0, math.inf], [1.0, "2"]])
def test_spread_refuses(values):
    with pytest.raises(BudgetError):
        budget.spread(values)


def test_distances_on_either_side_of_trip3():
    found = budget.distances(standin(trip=2.5))
    assert found == pytest.approx({2.3: 0.13, 2.7: 0.27, 6.3: 0.11, 6.7: 0.29})
    found = budget.distances(standin(shift=0.2, trip=2.5))
    assert found == pytest.approx({2.3: -0.07, 2.7: 0.47, 6.3: -0.09, 6.7: 0.49})


def test_parts_add_up_to_the_remainder():
    found = budget.parts(standin(trip=2.45))
    assert found["M3's copy"] == pytest.approx({2.3: 0.01, 6.3: 0.01})
    assert found["4-unit tail"] == pytest.approx({2.3: 0.0, 6.3: 0.02})
    assert found["standing half unit"] == pytest.approx({2.3: 0.01, 6.3: 0.01})
    assert found["M5's copy"] == pytest.approx({2.3: 0.05, 6.3: 0.05})
    assert found["front in all"] == pytest.approx({2.3: 0.07, 6.3: 0.09})
    assert found["trip3 at OUT"] == pytest.approx({2.3: -0.05, 6.3: -0.05})
    assert found["trip3 of the converter"] == pytest.approx({2.3: -0.055, 6.3: -0.055})
    assert found["trip3 less the row's edge"] == pytest.approx({2.3: 0.025, 6.3: 0.025})
    assert found["distance to trip3"] == pytest.approx({2.3: 0.08, 6.3: 0.06})


@pytest.mark.parametrize("error, fails", [(0.0009, False), (0.0011, True), (-0.0011, True)])
def test_parts_that_do_not_add_up_fail(error, fails):
    figures = standin()
    figures["stand6p3"] += error
    if fails:
        with pytest.raises(BudgetError, match="add up"):
            budget.parts(figures)
    else:
        budget.parts(figures)


def test_sum_of_variances():
    assert budget.variance_sum([0.03, 0.04]) == pytest.approx(0.0025)
    assert budget.variance_sum([]) == 0


def test_distance_over_sigma():
    assert budget.margin(0.2, 0.05) == pytest.approx(4.0)
    assert budget.margin(-0.03, 0.06) == pytest.approx(-0.5)
    for sigma in (0.0, -0.01, math.nan):
        with pytest.raises(BudgetError, match="no margin"):
            budget.margin(0.2, sigma)


@pytest.mark.parametrize("variances, name, share", [({"input": 0.0025, "copy": 0.0001}, "input", 0.0025 / 0.0026),
                                                    ({"copy": 0.0001, "input": 0.0025}, "input", 0.0025 / 0.0026),
                                                    ({"input": 0.0001, "copy": 0.0025}, "copy", 0.0025 / 0.0026),
                                                    ({"copy": 0.0025, "input": 0.0001}, "copy", 0.0025 / 0.0026)])
def test_largest_share_in_both_orders(variances, name, share):
    found = budget.largest(variances)
    assert found[0] == name and found[1] == pytest.approx(share)


def test_largest_share_of_nothing_fails():
    with pytest.raises(BudgetError):
        budget.largest({"input": 0.0, "copy": 0.0})


@pytest.mark.parametrize("margins, key", [({"a": 1.5, "b": 4.0}, "a"), ({"b": 4.0, "a": 1.5}, "a"),
                                          ({"a": 4.0, "b": 1.5}, "b"), ({"b": 1.5, "a": 4.0}, "b")])
def test_least_margin_in_both_orders(margins, key):
    assert budget.least(margins)[0] == key
    with pytest.raises(BudgetError):
        budget.least({})


# a stand-in run

def test_budget_of_a_standin_run(run):
    samples, nominal, record = budget.collect(run)
    assert record["samples"] == 3
    found = budget.budget(samples, 15)
    for name, spread in SPREADS.items():
        for corner in budget.SAMPLED:
            for units in budget.INPUTS:
                into, mean, sigma, past, off = found[name][corner][units]
                assert into == pytest.approx(spread) and sigma == pytest.approx(spread) and past == off == 0
                assert mean == pytest.approx(budget.distances(nominal[corner])[units])


def test_table_of_a_standin_run(run):
    text = budget.report(run)
    assert text.startswith(".. python -m skarv.budget run stand-in, at commit 0000000 (uncommitted: none), "
                           "seeds 1 to 3")
    # input 0.05 and six groups at 0.01 against 0.06 with every device
    assert "     - 0.86\n" in text and "     - 0.056\n" in text
    row = "   * - typ 2.3\n     - 0.120\n     - 0.060\n     - 2.0\n     - input diode and replicas, 81%\n     - 1.6\n"
    assert row in text
    assert "   * - standing half unit\n     - +0.010\n     - +0.010\n" in text
    # the least margin is at 6.3 units, 0.1 unit from trip3 against 0.12 at 2.3
    assert text.endswith("The least distance over sigma is 1.7, at 6.3 units at corner typ_1p20V_25C. There 81% of "
                         "the groups' variances comes from the input diode and replicas.\n")


def test_table_names_the_other_group_when_it_spreads_more(tmp_path):
    text = budget.report(folder_with(tmp_path, {**SPREADS, "input": 0.01, "converter": 0.05}))
    assert "converter, 81%" in text and "input diode and replicas, " not in text


@pytest.mark.parametrize("spread, past", [(0.095, [0, 0, 0, 0]), (0.105, [0, 0, 1, 0]), (0.125, [1, 0, 1, 0]),
                                          (0.305, [1, 1, 1, 1])])
def test_sample_past_trip3_is_counted(tmp_path, spread, past):
    # without mismatch the distances are 0.12, 0.28, 0.1 and 0.3 unit
    folder = folder_with(tmp_path, {**SPREADS, "every": spread})
    found = budget.budget(budget.collect(folder)[0], 15)
    assert [found["every"][TYPICAL][units][3] for units in budget.INPUTS] == past


@pytest.mark.parametrize("spread, off", [(0.074, [0, 0, 0, 0]), (0.076, [0, 0, 1, 0]), (0.096, [1, 0, 1, 0]),
                                         (0.276, [1, 1, 1, 1])])
def test_sample_off_its_level_is_counted(tmp_path, spread, off):
    # OUT is 15% off its level 0.025 unit before trip3, so at 0.095, 0.255, 0.075 and 0.275 unit of shift
    folder = folder_with(tmp_path, {**SPREADS, "every": spread})
    found = budget.budget(budget.collect(folder)[0], 15)
    assert [found["every"][TYPICAL][units][4] for units in budget.INPUTS] == off


@pytest.mark.parametrize("out, off", [(214.99, False), (215.01, True), (185.01, False), (184.99, True)])
def test_off_level_just_past_the_limit(out, off):
    figures = {**standin(), "out2p3": out}
    assert budget.off_level(figures, 15)[2.3] is off


def test_edges_of_the_row():
    assert budget.edges(standin(trip=2.5)) == pytest.approx({2.3: 0.105, 2.7: 0.245, 6.3: 0.085, 6.7: 0.265})


@pytest.mark.parametrize("limits, message", [
    (None, "no row mod4_off_level_mismatch"),
    ('[[spec]]\nname = "mod4_off_level"\nmax = 10\n', "holds 0 rows"),
    ('[[spec]]\nname = "mod4_off_level_mismatch"\nmax = 10\n', "allows 10% but"),
    ('[[spec]]\nname = "mod4_off_level_mismatch"\nmax = 15\n' * 2, "holds 2 rows"),
    ('[[spec]]\nname = "mod4_off_level_mismatch"\nmax = "x"\n', "no row"),
    ("[[spec]\n", "no row"),
])
def test_row_limit_must_be_the_decks(tmp_path, limits, message):
    path = tmp_path / "limits.toml"
    if limits is not None:
        path.write_text(limits)
    with pytest.raises(BudgetError, match=message):
        budget.row_limit(path)


def test_row_limit_of_the_locked_limits():
    assert budget.row_limit() == 15


@pytest.mark.parametrize("damage, message", [
    (lambda text: None, "missing"),
    (lambda text: text.replace("into6p3 = ", "into6p3 = x"), "unparsed figure line"),
    (lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("trip3_high")),
     "has no trip3_high"),
    (lambda text: text + "into2p3 = 2.4\n", "printed twice"),
])
def test_missing_or_garbled_sample_fails(run, damage, message, capsys):
    path = budget.place(run, "standing", SLOW, 2) / "figures.txt"
    text = damage(path.read_text())
    path.unlink()
    if text is not None:
        path.write_text(text)
    with pytest.raises(BudgetError, match=message):
        budget.collect(run)
    assert budget.main(["table", str(run)]) == 1
    assert capsys.readouterr().out.startswith("budget: ")


def test_missing_nominal_run_fails(run):
    (budget.place(run, budget.NOMINAL_RUN, budget.FAST, None) / "figures.txt").unlink()
    with pytest.raises(BudgetError, match="missing"):
        budget.collect(run)


@pytest.mark.parametrize("record", [
    None, "{", "[3]",
    '{"first": 1, "samples": 1, "commit": "0", "command": "c", "uncommitted": [], "files": {}}',
    '{"first": 0, "samples": 3, "commit": "0", "command": "c", "uncommitted": [], "files": {}}',
    '{"first": 1, "samples": 3, "command": "c", "commit": "0", "files": {}}',
    '{"samples": 3, "command": "c", "commit": "0", "uncommitted": [], "files": {}}',
])
def test_missing_or_garbled_record_fails(run, record):
    (run / "run.json").unlink()
    if record is not None:
        (run / "run.json").write_text(record)
    with pytest.raises(BudgetError, match="no readable run record"):
        budget.collect(run)


def test_a_folder_run_on_other_files_is_not_resumed(run):
    with pytest.raises(BudgetError, match="other files"):
        budget.begin(run, 1, 3, "python -m skarv.budget run again")


@pytest.mark.parametrize("first, samples", [(0, 30), (1, 1), (True, 30), (1.0, 30)])
def test_seeds_that_are_no_run_fail(tmp_path, first, samples):
    with pytest.raises(BudgetError, match="seeds from"):
        budget.begin(tmp_path / "new", first, samples, "python -m skarv.budget run new")


def test_later_seeds(tmp_path):
    samples, _, record = budget.collect(folder_with(tmp_path, SPREADS, first=31))
    assert list(budget.seeds(record)) == [31, 32, 33]
    assert budget.budget(samples, 15)["input"][SLOW][6.3][2] == pytest.approx(0.05)
    assert budget.report(tmp_path).startswith(".. python -m skarv.budget run stand-in, at commit 0000000 "
                                              "(uncommitted: none), seeds 31 to 33")
    assert budget.place(tmp_path, "input", SLOW, 31) == tmp_path / "input" / SLOW / "31"


# one sample on the kit

def test_one_sample_on_the_kit(tmp_path):
    budget.prepare(tmp_path, "copy")
    budget.prepare(tmp_path, budget.NOMINAL_RUN)
    nominal = budget.sample(tmp_path, budget.NOMINAL_RUN, TYPICAL, None)
    drawn = budget.sample(tmp_path, "copy", TYPICAL, 1)
    assert nominal["trip3_low"] == pytest.approx(2.5, abs=0.05)
    assert nominal["into2p3"] == pytest.approx(2.3, abs=0.1)
    assert budget.parts(nominal)["front in all"][6.3] == pytest.approx(nominal["into6p3"] - 2.3)
    # the copy's mismatch moves the current into the converter but not the converter's trip
    assert abs(drawn["into2p3"] - nominal["into2p3"]) > 1e-4
    assert drawn["trip3_low"] == pytest.approx(nominal["trip3_low"], abs=2e-3)
    assert budget.read_sample(budget.place(tmp_path, "copy", TYPICAL, 1) / "figures.txt") == pytest.approx(drawn)
