import pytest

from skarv.benchtest import BenchError, main, read_runs, read_sim, summary


def make(folder, run, logs):
    path = folder / "spec" / "mod4_dc" / run
    path.mkdir(parents=True)
    for name, text in logs.items():
        (path / name).write_text(text)


def test_runs_read_in_full(tmp_path):
    make(tmp_path, "typ_1p20V_25C", {"run.log": "power_uw = 4.415e+02\nnoise\n", "post.log": "err_max_pct = 0.93\n"})
    make(tmp_path, "slow_1p08V_125C", {"run.log": "power_uw = 3.646e+02 at= 7.3\n"})
    runs = read_runs(tmp_path, "mod4_dc")
    assert runs == {"slow_1p08V_125C": {"power_uw": 364.6}, "typ_1p20V_25C": {"power_uw": 441.5, "err_max_pct": 0.93}}
    assert read_sim(summary(runs, "mod4_dc"), "mod4_dc") == runs


@pytest.mark.parametrize("logs, message", [
    ({"post.log": "err_max_pct = 1\n"}, "missing"),
    ({"run.log": "x = 1\n", "post.log": "x = 2\n"}, "printed in more than one log"),
    ({"run.log": "nothing here\n"}, "printed no figure"),
    ({"run.log": "x = nan\n"}, "unparsed figure line"),
])
def test_broken_runs_fail(tmp_path, logs, message):
    make(tmp_path, "typ_1p20V_25C", logs)
    with pytest.raises(BenchError, match=message):
        read_runs(tmp_path, "mod4_dc")


def test_no_runs_fail(tmp_path):
    with pytest.raises(BenchError, match="no run of mod4_dc"):
        read_runs(tmp_path, "mod4_dc")


def test_plain_files_are_no_runs(tmp_path):
    make(tmp_path, "typ_1p20V_25C", {"run.log": "power_uw = 4.415e+02\n"})
    (tmp_path / "spec" / "mod4_dc" / "notes.txt").write_text("power_uw = 1\n")
    assert read_runs(tmp_path, "mod4_dc") == {"typ_1p20V_25C": {"power_uw": 441.5}}


def test_plain_file_alone_fails(tmp_path):
    folder = tmp_path / "spec" / "mod4_dc"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("power_uw = 1\n")
    with pytest.raises(BenchError, match="no run of mod4_dc"):
        read_runs(tmp_path, "mod4_dc")


def test_summary_keeps_six_digits():
    runs = {"typ_1p20V_25C": {"level3_pct": 1.234567, "power_uw": 0.000123456789}}
    back = read_sim(summary(runs, "mod4_dc"), "mod4_dc")["typ_1p20V_25C"]
    assert back == {"level3_pct": 1.23457, "power_uw": 0.000123457}
    assert back["level3_pct"] == pytest.approx(1.234567, rel=5e-6)


def test_main(tmp_path, capsys):
    assert main([str(tmp_path), "mod4_dc"]) == 1
    assert capsys.readouterr().out == f"benchtest: no run of mod4_dc under {tmp_path}\n"
    make(tmp_path, "typ_1p20V_25C", {"run.log": "power_uw = 4.415e+02\n"})
    assert main([str(tmp_path), "mod4_dc"]) == 0
    assert capsys.readouterr().out == "mod4_dc typ_1p20V_25C: power_uw=441.5\n"
