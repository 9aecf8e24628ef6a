import subprocess
from pathlib import Path

import pytest

from skarv import benchtest
from skarv.kit import CORNERS

BENCHES = ["bias_dc", "thr_dc", "i2v_dc", "mod4_dc"]

# benches that print more than the 30 figures of a summary line, whose fixtures are read from the run logs
FROM_LOGS = ["mod4_dc"]

# signoff sim prints five significant figures, and a re-run on the same schematic prints the same digits
SAME = 2e-4


def fixture(bench):
    return Path(f"tests/fixtures/{bench}_schematic.txt")


@pytest.fixture(scope="module")
def live(tmp_path_factory):
    found = {}
    for bench in BENCHES:
        folder = tmp_path_factory.mktemp(bench)
        command = ["signoff", "sim", "signoff/skv.toml", bench, "--schematic", "--samples", "0", "--out", str(folder)]
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)

        # exit code 1 is a missed row, whose figures are still compared
        assert result.returncode in (0, 1), f"{' '.join(command)} failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
        if bench in FROM_LOGS:
            found[bench] = benchtest.read_runs(folder, bench)
        else:
            found[bench] = benchtest.read_sim(result.stdout, bench)
    return found


@pytest.mark.parametrize("bench", BENCHES)
def test_fixture_holds_every_locked_corner(bench):
    assert set(CORNERS) <= set(benchtest.read_sim_file(fixture(bench), bench))


@pytest.mark.parametrize("bench", BENCHES)
def test_fixture_holds_every_run(live, bench):
    assert set(live[bench]) == set(benchtest.read_sim_file(fixture(bench), bench))


@pytest.mark.parametrize("bench", BENCHES)
def test_fixture_is_current(live, bench):
    changed = []
    for run, fixed in benchtest.read_sim_file(fixture(bench), bench).items():
        now = live[bench].get(run, {})
        assert now.keys() == fixed.keys(), f"{bench} at {run} prints {sorted(now.keys() ^ fixed.keys())} differently"
        changed += [f"{run} {name}: {now[name]:g} now, {fixed[name]:g} in {fixture(bench)}" for name in fixed
                    if now[name] != pytest.approx(fixed[name], rel=SAME)]
    assert not changed, f"{bench}: " + "; ".join(changed)
