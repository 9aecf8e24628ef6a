import subprocess

import pytest

from skarv import benchtest
from skarv.kit import CORNERS
from skarv.measure import AGREE, MOD4_COLUMNS, CurveError, disagreements, judged, levels, main, mod4, read_curve

FIXTURE = "tests/fixtures/mod4_dc_schematic.txt"
JUDGED = [name for name, _, _ in judged()]


def piece(path, start, stop, step=0.01, falling=False, level=lambda units: 100 * (int(units + 0.5) % 4),
          scale="v-sweep"):
    """A stand-in curve file of OUT against IN from start to stop, written in the sweep's own direction."""
    count = round((stop - start) / step)
    points = [round(start + index * step, 9) for index in range(count + 1)]
    if falling:
        points.reverse()
    path.write_text(f"{scale} share\n" + "".join(f"{units:.9f} {level(units):.6f}\n" for units in points))
    return path


def pieces(tmp_path, high_step=0.1, **options):
    """The two windows of mod4_levels as the bench writes them, both coming down."""
    low = piece(tmp_path / "mod4_levels_low_down.txt", 0, 3.4, step=0.1, falling=True, scale="input", **options)
    high = piece(tmp_path / "mod4_levels_high_down.txt", 3.6, 7.3, step=high_step, falling=True, scale="input",
                 **options)
    return (read_curve(low, MOD4_COLUMNS, "input", falling=True),
            read_curve(high, MOD4_COLUMNS, "input", falling=True))


def test_judged_inputs():
    inputs = [where for _, where, _ in judged()]
    assert len(inputs) == 23 and min(inputs) == 0 and max(inputs) == pytest.approx(7.3)
    assert not any(3.4 < where < 3.6 for where in inputs)


def test_pieces_read_each_input(tmp_path):
    figures = levels(*pieces(tmp_path))
    assert figures["err_max_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["level7_pct"] == pytest.approx(300) and figures["below4_pct"] == pytest.approx(0)


def test_levels_step_just_past_fails(tmp_path):
    assert levels(*pieces(tmp_path, high_step=0.1))["err_max_pct"] == pytest.approx(0, abs=1e-9)
    with pytest.raises(CurveError, match="coarser than 0.1"):
        levels(*pieces(tmp_path, high_step=0.1025))


def test_end_point_a_hair_off_reads_as_the_input(tmp_path):
    low, high = pieces(tmp_path)
    low["units"][0] = 5.8e-12
    assert levels(low, high)["level0_pct"] == pytest.approx(0)
    low["units"][0] = 2e-6
    with pytest.raises(CurveError, match="0 units lies on no piece"):
        levels(low, high)


def test_levels_scale_must_be_the_input(tmp_path):
    piece(tmp_path / "mod4_levels_low_down.txt", 0, 3.4, step=0.1, falling=True)
    piece(tmp_path / "mod4_levels_high_down.txt", 3.6, 7.3, step=0.1, falling=True, scale="input")
    assert main(["mod4_levels", str(tmp_path)]) == 1


def test_judged_input_between_points_fails(tmp_path):
    up = read_curve(piece(tmp_path / "up.txt", 0, 3.4), MOD4_COLUMNS)
    down = read_curve(piece(tmp_path / "down.txt", 3.61, 7.31, step=0.02, falling=True), MOD4_COLUMNS, falling=True)
    with pytest.raises(CurveError, match="is no point of the sweep"):
        levels(up, down)
    assert mod4(up, read_curve(piece(tmp_path / "fine.txt", 3.61, 7.31, falling=True), MOD4_COLUMNS, falling=True))


def test_reading_in_the_gap_fails(tmp_path):
    up = read_curve(piece(tmp_path / "up.txt", 0, 3.2), MOD4_COLUMNS)
    down = read_curve(piece(tmp_path / "down.txt", 3.6, 7.3, falling=True), MOD4_COLUMNS, falling=True)
    with pytest.raises(CurveError, match="3.3 units lies on no piece"):
        mod4(up, down)


def test_falling_piece_read_as_rising_fails(tmp_path):
    with pytest.raises(CurveError, match="does not rise"):
        read_curve(piece(tmp_path / "down.txt", 3.6, 7.3, falling=True), MOD4_COLUMNS)


def test_main_reads_every_piece(tmp_path, capsys):
    pieces(tmp_path, level=lambda units: 100 * (int(units + 0.5) % 4) + (5 if units > 6.9 else 0))
    assert main(["mod4_levels", str(tmp_path)]) == 0
    figures = benchtest.read_figures(capsys.readouterr().out)
    assert figures["above7_pct"] == pytest.approx(305) and figures["off_err_max_pct"] == pytest.approx(5)
    (tmp_path / "mod4_levels_high_down.txt").unlink()
    assert main(["mod4_levels", str(tmp_path)]) == 1


def test_agreement_just_inside_and_past():
    full = {name: 100.0 for name in JUDGED}
    assert disagreements(full, dict(full), JUDGED) == []
    assert disagreements(full, {**full, "above6_pct": 100.09}, JUDGED) == []
    for light in ({**full, "above6_pct": 100.2}, {**full, "above6_pct": 99.8}):
        assert disagreements(full, light, JUDGED) == [f"above6_pct: 100 against {light['above6_pct']:g}, more than {AGREE:g} apart"]
        assert len(disagreements(light, full, JUDGED)) == 1


def test_missing_reading_disagrees():
    full = {name: 100.0 for name in JUDGED}
    light = {name: value for name, value in full.items() if name != "level0_pct"}
    assert disagreements(full, light, JUDGED) == ["level0_pct is missing from the light bench"]
    assert disagreements(light, full, JUDGED) == ["level0_pct is missing from the full bench"]


@pytest.fixture(scope="module")
def light(tmp_path_factory):
    """{corner: figures} of mod4_levels at each corner's own conditions. Its rows run only over samples and at
    -40 and 125 C, so each corner is asked for at its own temperature."""
    found = {}
    for corner, values in CORNERS.items():
        folder = tmp_path_factory.mktemp(corner)
        command = ["signoff", "sim", "signoff/skv.toml", "mod4_levels", "--schematic", "--samples", "0",
                   "--corner", corner, "--at", f"temp={values.temperature:g}", "--out", str(folder)]
        result = subprocess.run(command, capture_output=True, text=True, timeout=900)
        assert result.returncode in (0, 1), f"{' '.join(command)} failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
        runs = benchtest.read_runs(folder, "mod4_levels")
        assert len(runs) == 1, f"{' '.join(command)} made the runs {sorted(runs)}"
        found[corner] = next(iter(runs.values()))
    return found


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_light_bench_agrees_with_mod4_dc(light, corner):
    full = benchtest.read_sim_file(FIXTURE, "mod4_dc")[corner]
    assert disagreements(full, light[corner], JUDGED) == []
