import re
import tomllib
from pathlib import Path

import pytest

from skarv.benchtest import BenchError, measure

BENCH = Path("benches/thr_dc.sp")
UNIT = 10.055e-6
FIGURES = ["on_pct", "off_pct", "span_mv", "on_error_pct", "on_n_pct", "off_n_pct", "on3_pct", "on7_pct",
           "tail_low_mv", "tail_high_mv", "tail_move_pct", "unit_ua", "out_n_mv", "out_mv", "out3_mv", "out7_mv",
           "tail3_mv", "tail7_mv"]
RECEIVERS = {"": 0.81, "_n": 0.82, "3": 0.75, "7": 0.69}

# each receiver node moves 0.1 V per volt of IN - REF, so that an operating point read on the wrong side shows
RECEIVER_SLOPE = 0.1

# OUT rises straight from 0 to 100% of a unit over 320 mV about REF, OUT_N falls the same way
RISE = [(-0.16, 0), (0.16, 100)]
FALL = [(-0.16, 100), (0.16, 0)]
TAIL = [(-0.3, 0.30), (0.3, 0.56)]


def rows():
    return [row for path in ("signoff/skv.toml", "signoff/skv.limits.toml")
            for row in tomllib.loads(Path(path).read_text()).get("spec", [])]


def may_fail():
    entries = tomllib.loads(Path("signoff/skv.toml").read_text())["bench"]
    return next(entry.get("may_fail", []) for entry in entries if entry["name"] == "thr_dc")


def table(points):
    """An ngspice pwl of IN - REF, flat beyond the sweep."""
    points = [(-0.5, points[0][1]), *points, (0.5, points[-1][1])]
    return "pwl(v(in,ref), " + ", ".join(f"{x:.9g}, {y:.9g}" for x, y in points) + ")"


def output(name, share):
    """Receiver node that follows IN - REF, a 0 V source V<name> into the output and a sink of share % of a unit."""
    node = f"out{name}"
    return (f"Breceiver{name} receiver{name} 0 V = {RECEIVERS[name]} + {RECEIVER_SLOPE} * v(in,ref)\n"
            f"Vout{name} receiver{name} {node} 0\n"
            f"Bout{name} {node} 0 I = {UNIT / 100:.9g} * {table(share)}\n")


def circuit(out=RISE, out_n=FALL, out3=RISE, out7=RISE, tail=TAIL, leave_out=""):
    text = ("Vref ref 0 0.57\nVin in ref 0\nVyard yard 0 0\nIyard yard 0 dc {:.9g}\n".format(UNIT)
            + output("", out) + output("_n", out_n) + output("3", out3) + output("7", out7)
            + f".subckt standin_thr in ref\nBtail tail 0 V = {table(tail)}\nRtail tail 0 1e6\n.ends\n"
            + "Xthr in ref standin_thr\nXthr3 in ref standin_thr\nXthr7 in ref standin_thr\n")
    return "\n".join(line for line in text.splitlines() if not (leave_out and line.startswith(leave_out))) + "\n"


def run(folder, **curves):
    return measure(BENCH, circuit(**curves), folder, FIGURES, vdd=1.2, may_fail=may_fail())


def test_straight_curves(tmp_path):
    figures = run(tmp_path)
    assert figures["on_pct"] == pytest.approx(100, abs=1e-6)
    assert figures["off_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["span_mv"] == pytest.approx(0.9 * 320, abs=0.01)
    assert figures["on_n_pct"] == pytest.approx(100, abs=1e-6)
    assert figures["off_n_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["tail_low_mv"] == pytest.approx(300, abs=0.01)
    assert figures["tail_high_mv"] == pytest.approx(560, abs=0.01)
    assert figures["tail_move_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["unit_ua"] == pytest.approx(10.055, rel=1e-6)


@pytest.mark.parametrize("span", [299.0, 301.0])
def test_span_either_side_of_its_limit(tmp_path, span):
    half = span / 0.9 / 2000
    figures = run(tmp_path, out=[(-half + 0.02, 0), (half + 0.02, 100)])
    assert figures["span_mv"] == pytest.approx(span, abs=0.01)


@pytest.mark.parametrize("level", [94.9, 95.1, 104.9, 105.1])
def test_on_either_side_of_its_limits(tmp_path, level):
    rise = [(-0.16, 0), (0.16, level)]
    figures = run(tmp_path, out=rise, out3=rise, out7=rise)
    assert figures["on_pct"] == pytest.approx(level, abs=1e-6)
    assert figures["on3_pct"] == pytest.approx(level, abs=1e-6)
    assert figures["on7_pct"] == pytest.approx(level, abs=1e-6)
    assert figures["on_error_pct"] == pytest.approx(abs(level - 100), abs=1e-6)


@pytest.mark.parametrize("leak", [0.99, 1.01])
def test_off_either_side_of_its_limit(tmp_path, leak):
    figures = run(tmp_path, out=[(-0.16, leak), (0.16, 100)], out_n=[(-0.16, 100), (0.16, leak)])
    assert figures["off_pct"] == pytest.approx(leak, abs=1e-6)
    assert figures["off_n_pct"] == pytest.approx(leak, abs=1e-6)


@pytest.mark.parametrize("low_side", ["below", "above"])
def test_tail_move_is_greatest_less_least(tmp_path, low_side):
    # the sum is 94 on one side and 99 on the other, with a spike outside the window that must not count
    small, large = (94, 99) if low_side == "below" else (99, 94)
    out = [(-0.16, 0), (0.16, large), (0.35, large), (0.4, 120), (0.45, large)]
    out_n = [(-0.45, small), (-0.4, 60), (-0.35, small), (-0.16, small), (0.16, 0)]
    figures = run(tmp_path, out=out, out_n=out_n)
    assert figures["tail_move_pct"] == pytest.approx(5, abs=1e-6)
    assert figures["on_pct"] == pytest.approx(large, abs=1e-6)
    assert figures["on_n_pct"] == pytest.approx(small, abs=1e-6)


def test_budget_voltages(tmp_path):
    # OUT_N is read with IN 300 mV below REF, the other outputs 300 mV above it
    figures = run(tmp_path)
    for name, figure, side in (("", "out_mv", 1), ("_n", "out_n_mv", -1), ("3", "out3_mv", 1), ("7", "out7_mv", 1)):
        expected = 1000 * (RECEIVERS[name] + RECEIVER_SLOPE * 0.3 * side)
        assert figures[figure] == pytest.approx(expected, abs=1e-3), figure
    assert figures["tail3_mv"] == pytest.approx(560, abs=0.01)
    assert figures["tail7_mv"] == pytest.approx(560, abs=0.01)


def test_output_never_on_reads_wide_span(tmp_path):
    figures = run(tmp_path, out=[(-0.16, 0), (0.16, 94)])
    assert figures["span_mv"] >= 450


def test_output_never_off_reads_wide_span(tmp_path):
    figures = run(tmp_path, out=[(-0.16, 6), (0.16, 100)])
    assert figures["span_mv"] >= 450


def test_failed_crossing_outside_may_fail_fails(tmp_path):
    with pytest.raises(BenchError, match="failed"):
        measure(BENCH, circuit(out=[(-0.16, 0), (0.16, 94)]), tmp_path, FIGURES)


def test_source_missing_from_circuit_fails(tmp_path):
    with pytest.raises(BenchError, match="failed"):
        measure(BENCH, circuit(leave_out="Vout7"), tmp_path, FIGURES, may_fail=may_fail())


def test_inner_node_missing_fails(tmp_path):
    with pytest.raises(BenchError):
        measure(BENCH, circuit(leave_out="Xthr7"), tmp_path, FIGURES, may_fail=may_fail())


@pytest.mark.parametrize("old, new, says", [
    ("meas dc on_pct find share at=0.3", "meas dc on_pct find shares at=0.3", "shares"),
    ("print tail_move_pct", "", "does not print tail_move_pct"),
    (".endc", "", "0 complete"),
])
def test_garbled_block_fails(tmp_path, old, new, says):
    text = BENCH.read_text()
    assert text.count(old) == 1
    garbled = tmp_path / BENCH.name
    garbled.write_text(text.replace(old, new))
    with pytest.raises(BenchError, match=says):
        measure(garbled, circuit(), tmp_path, FIGURES, may_fail=may_fail())


def test_sweep_of_the_bench():
    sweeps = re.findall(r"^dc\s+(.*)$", BENCH.read_text(), re.M)
    assert [sweep.split() for sweep in sweeps] == [["Vin", "-0.45", "0.45", "0.001"]]


def test_every_printed_figure_is_held():
    # figures that no row holds: steps of a held figure, or values that the tests above read
    held = {row["figure"].split(".")[1] for row in rows() if row["figure"].startswith("thr_dc.")}
    read_only = {"low", "high", "least", "most", "tail_low_mv", "tail_high_mv", "unit_ua", "out_n_mv", "out_mv",
                 "out3_mv", "out7_mv", "tail3_mv", "tail7_mv"}
    assert set(FIGURES) <= held | read_only
    assert not held & read_only


def test_bench_lets_only_the_crossings_fail():
    assert sorted(may_fail()) == ["high", "low"]
