import subprocess

import pytest

from skarv import benchtest
from skarv.kit import CORNERS
from skarv.measure import WHOLE, disagreements, i2v_trips, read_curve

# figures that the sample rows of each light bench judge, and how far from the full bench each may lie
I2V_PERCENT = ["trip1_pct", "trip2_pct", "trip3_pct", "chain_on_error_pct", "chain_off_pct"]
I2V_MV = ["gap_mv"]
THR_PERCENT = ["on_pct", "off_pct"]
PERCENT, MILLIVOLTS = 0.1, 0.5


def sim(bench, folder):
    command = ["signoff", "sim", "signoff/skv.toml", bench, "--schematic", "--samples", "0", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    assert result.returncode in (0, 1), f"{' '.join(command)} failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    return benchtest.read_runs(folder, bench)


@pytest.fixture(scope="module")
def light(tmp_path_factory):
    return {bench: sim(bench, tmp_path_factory.mktemp(bench)) for bench in ("i2v_trips", "thr_steer")}


def test_trips_leave_out_the_whole_sweep(tmp_path):
    figures = i2v_trips(read_curve("tests/cases/i2v_nominal.txt"))
    assert not set(WHOLE) & set(figures) and {*I2V_PERCENT, *I2V_MV} <= set(figures)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_i2v_trips_agrees_with_i2v_dc(light, corner):
    full = benchtest.read_sim_file("tests/fixtures/i2v_dc_schematic.txt", "i2v_dc")[corner]
    found = light["i2v_trips"][corner]
    assert disagreements(full, found, I2V_PERCENT, PERCENT) + disagreements(full, found, I2V_MV, MILLIVOLTS) == []


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_thr_steer_agrees_with_thr_dc(light, corner):
    full = benchtest.read_sim_file("tests/fixtures/thr_dc_schematic.txt", "thr_dc")[corner]
    assert disagreements(full, light["thr_steer"][corner], THR_PERCENT, PERCENT) == []


def test_trips_read_from_a_falling_sweep(tmp_path, capsys):
    from skarv.measure import main
    lines = open("tests/cases/i2v_nominal.txt").read().splitlines()
    header = [line for line in lines if line.startswith("#") or line.split()[0] == "v-sweep"]
    rows = [line for line in lines if line not in header]
    (tmp_path / "i2v_trips_down.txt").write_text("\n".join(header + rows[::-1]) + "\n")
    assert main(["i2v_trips", str(tmp_path)]) == 0
    falling = benchtest.read_figures(capsys.readouterr().out)
    assert falling == pytest.approx(i2v_trips(read_curve("tests/cases/i2v_nominal.txt")))
    (tmp_path / "i2v_trips_down.txt").write_text("\n".join(header + rows) + "\n")
    assert main(["i2v_trips", str(tmp_path)]) == 1


def test_trips_step_just_past_fails(tmp_path):
    from skarv.measure import CurveError, TRIPS_STEP
    curve = read_curve("tests/cases/i2v_nominal.txt")
    coarse = {name: values[::2] for name, values in curve.items()}
    assert max(b - a for a, b in zip(coarse["units"], coarse["units"][1:])) == pytest.approx(TRIPS_STEP)
    assert i2v_trips(coarse)["trip3_pct"] == pytest.approx(i2v_trips(curve)["trip3_pct"], abs=0.1)
    coarser = {name: values[::3] for name, values in curve.items()}
    with pytest.raises(CurveError, match="coarser than 0.02"):
        i2v_trips(coarser)
