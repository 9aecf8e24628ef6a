import subprocess
from pathlib import Path

import pytest

from skarv.benchtest import BenchError, control_block, measure, read_figures

BENCHES = Path("benches")
UNIT = 10.055e-6
BAND = 0.01
KICK = 1e-6

# the test of each miss asserts what the block does now
KNOWN_MISSES = []

LOAD_FIGURES = ["settle_min_ns", "settle_max_ns", "excursion_min_pct", "excursion_max_pct"]
START_FIGURES = ["start_ratio", "start_light_ratio", "unit_dc_ua", "start_ns"]
DC_FIGURES = ["unit_ua", "line_pct", "power_uw", "a_mv", "b_mv", "p_mv", "vbn_mv"]


def drawn(name, points):
    """0 V source V<name> on node <name> and a PWL sink beside it, so that -i(V<name>) follows points."""
    pairs = " ".join(f"{time:.9g} {current:.9g}" for time, current in points)
    return f"V{name} {name} 0 0\nI{name} {name} 0 pwl({pairs})\n"


def held(name, current):
    return f"V{name} {name} 0 0\nI{name} {name} 0 dc {current:.9g}\n"


# bias_load

QUIET = [(0.0, 0.0), (KICK, 0.0)]
SETTLING = [(1.002e-6, 0.05), (1.2e-6, 0.005)]
SETTLED = QUIET + SETTLING + [(3e-6, 0.005)]


def yardstick(name, errors):
    """The unit current drawn as its relative error against the value before the kick."""
    return drawn(name, [(time, UNIT * (1 + error)) for time, error in errors])


def settle_ns(fall, level=BAND):
    """Settling time at which the error, straight between two drawn points of one sign, passes level."""
    (start_time, start_error), (end_time, end_error) = fall
    share = (abs(start_error) - level) / (abs(start_error) - abs(end_error))
    return (start_time + share * (end_time - start_time) - KICK) * 1e9


def run_load(folder, least, greatest):
    circuit = yardstick("drain_min", least) + yardstick("drain_max", greatest)
    return measure(BENCHES / "bias_load.sp", circuit, folder, LOAD_FIGURES)


@pytest.mark.parametrize("ringing", ["min", "max"])
def test_settling_just_inside_and_just_outside(tmp_path, ringing):
    # one yardstick ends at 0.99%, just inside the band
    inside_fall = [(1.002e-6, 0.06), (1.5e-6, 0.0099)]
    inside = QUIET + inside_fall + [(3e-6, 0.0099)]

    # the other rings through the band, then sits at 1.01% until 1.3 us
    ringing_fall = [(1.3e-6, 0.0101), (1.301e-6, 0.005)]
    rings = QUIET + [(1.002e-6, -0.05), (1.1e-6, -0.005), (1.11e-6, 0.0), (1.15e-6, 0.03),
                     (1.2e-6, 0.0101)] + ringing_fall + [(3e-6, 0.005)]

    least, greatest = (rings, inside) if ringing == "min" else (inside, rings)
    figures = run_load(tmp_path, least, greatest)
    calm = "max" if ringing == "min" else "min"
    assert figures[f"settle_{calm}_ns"] == pytest.approx(settle_ns(inside_fall), abs=1)
    assert figures[f"settle_{ringing}_ns"] == pytest.approx(settle_ns(ringing_fall), abs=1)
    assert figures[f"excursion_{calm}_pct"] == pytest.approx(6.0, rel=1e-4)
    assert figures[f"excursion_{ringing}_pct"] == pytest.approx(5.0, rel=1e-4)


@pytest.mark.parametrize("last_error, outside", [(0.0099, False), (0.0101, True)])
@pytest.mark.parametrize("drifting", ["min", "max"])
def test_run_that_ends_outside_reads_whole_window(tmp_path, drifting, last_error, outside):
    drift = QUIET + SETTLING + [(2.5e-6, 0.005), (3e-6, last_error)]
    least, greatest = (drift, SETTLED) if drifting == "min" else (SETTLED, drift)
    figures = run_load(tmp_path, least, greatest)

    steady = "max" if drifting == "min" else "min"
    assert figures[f"settle_{drifting}_ns"] == pytest.approx(2000 if outside else settle_ns(SETTLING), abs=1)
    assert figures[f"settle_{steady}_ns"] == pytest.approx(settle_ns(SETTLING), abs=1)


@pytest.mark.parametrize("first, second", [(0.03, 0.07), (0.07, 0.03), (0.03, -0.07), (-0.07, 0.03)])
def test_excursion_is_the_larger_of_two(tmp_path, first, second):
    least_fall = [(1.002e-6, 0.9), (1.1e-6, 0.0)]
    least = QUIET + least_fall + [(3e-6, 0.0)]
    greatest_fall = [(1.2e-6, second), (1.4e-6, 0.0)]
    greatest = QUIET + [(1.01e-6, first), (1.1e-6, 0.0)] + greatest_fall + [(3e-6, 0.0)]
    figures = run_load(tmp_path, least, greatest)

    assert figures["excursion_max_pct"] == pytest.approx(100 * max(abs(first), abs(second)), rel=1e-4)
    assert figures["excursion_min_pct"] == pytest.approx(90.0, rel=1e-4)
    assert figures["settle_max_ns"] == pytest.approx(settle_ns(greatest_fall), abs=1)
    assert figures["settle_min_ns"] == pytest.approx(settle_ns(least_fall), abs=1)


@pytest.mark.parametrize("peak, settles", [(0.0099, False), (0.0101, True)])
def test_kick_inside_band_settles_at_once(tmp_path, peak, settles):
    fall = [(1.01e-6, peak), (1.2e-6, 0.0)]
    greatest = QUIET + fall + [(3e-6, 0.0)]
    figures = run_load(tmp_path, SETTLED, greatest)
    assert figures["settle_max_ns"] == (pytest.approx(settle_ns(fall), abs=1) if settles else 0)


def test_never_back_in_band_reads_whole_window(tmp_path):
    least = QUIET + [(1.002e-6, 0.05), (3e-6, 0.02)]
    figures = run_load(tmp_path, least, SETTLED)
    assert figures["settle_min_ns"] == 2000


# bias_start

def start_current(name, final):
    """Rises with the supply and sits 20% high, then reaches final in the last nanosecond before 2 us."""
    return drawn(name, [(0.0, 0.0), (100e-9, 0.5 * UNIT), (1.999e-6, 1.2 * UNIT), (2e-6, final)])


def run_start(folder, heavy, light, reference):
    circuit = start_current("drain", heavy) + start_current("drain_light", light) + held("drain_dc", reference)
    return measure(BENCHES / "bias_start.sp", circuit, folder, START_FIGURES)


@pytest.mark.parametrize("heavy, light", [(0.949, 0.951), (0.951, 0.949)])
def test_start_ratio_at_two_microseconds(tmp_path, heavy, light):
    figures = run_start(tmp_path, heavy * UNIT, light * UNIT, UNIT)

    assert figures["start_ratio"] == pytest.approx(heavy, rel=1e-5)
    assert figures["start_light_ratio"] == pytest.approx(light, rel=1e-5)
    assert figures["unit_dc_ua"] == pytest.approx(UNIT * 1e6, rel=1e-5)

    # 95% lies 0.45 of the way from 0.5 to 1.2 units, which the current crosses between 100 ns and 1.999 us
    reached_ns = 100 + 0.45 / 0.7 * 1899
    assert figures["start_ns"] == (2000 if heavy < 0.95 else pytest.approx(reached_ns, abs=0.5))


def test_start_time_is_the_last_rise(tmp_path):
    dip = [(0.0, 0.0), (100e-9, 0.5 * UNIT), (500e-9, UNIT), (600e-9, 0.9 * UNIT), (800e-9, UNIT), (2e-6, UNIT)]
    circuit = drawn("drain", dip) + start_current("drain_light", UNIT) + held("drain_dc", UNIT)
    figures = measure(BENCHES / "bias_start.sp", circuit, tmp_path, START_FIGURES)
    assert figures["start_ns"] == pytest.approx(700, abs=0.5)


@pytest.mark.parametrize("reference, guarded", [(0.99e-6, True), (1.01e-6, False)])
def test_reference_without_current(tmp_path, reference, guarded):
    heavy, light = 0.97e-6, 1.02e-6
    figures = run_start(tmp_path, heavy, light, reference)

    assert figures["start_ratio"] == (0 if guarded else pytest.approx(heavy / reference, rel=1e-5))
    assert figures["start_light_ratio"] == (0 if guarded else pytest.approx(light / reference, rel=1e-5))
    assert figures["unit_dc_ua"] == pytest.approx(reference * 1e6, rel=1e-5)

    # unguarded, the heavy current passes 95% of the reference on its first rise to 0.5 units
    assert figures["start_ns"] == (2000 if guarded else pytest.approx(100 * 0.95 * reference / (0.5 * UNIT), abs=0.05))


def test_reference_of_exactly_zero_reads_zero(tmp_path):
    figures = run_start(tmp_path, UNIT, UNIT, 0.0)
    assert figures["start_ratio"] == 0
    assert figures["start_light_ratio"] == 0
    assert figures["start_ns"] == 2000


# bias_dc

NODES = {"a": 0.452, "b": 0.8, "p": 0.7, "vbn": 0.61}


def dc_circuit(unit, high, supply_current, nodes=NODES):
    inner = "".join(f"V{node} {node} vss {volts}\n" for node, volts in nodes.items())
    return (f".subckt standin_bias supply vss vbn\n{inner}.ends\n"
            f"Vsupply supply 0 {{vdd}}\nIsupply supply 0 dc {supply_current:.9g}\nXbias supply 0 vbn standin_bias\n"
            + held("drain", unit) + held("drain_high", high))


@pytest.mark.parametrize("vdd, high", [(1.2, 10.2e-6), (1.08, 9.85e-6)])
def test_unit_line_and_power(tmp_path, vdd, high):
    supply_current = 28.88e-6
    figures = measure(BENCHES / "bias_dc.sp", dc_circuit(UNIT, high, supply_current), tmp_path, DC_FIGURES, vdd=vdd)

    assert figures["unit_ua"] == pytest.approx(10.055, rel=1e-5)
    assert figures["line_pct"] == pytest.approx(100 * abs(high - UNIT) / UNIT, rel=1e-4)
    assert figures["power_uw"] == pytest.approx(supply_current * vdd * 1e6, rel=1e-5)
    for node, volts in NODES.items():
        assert figures[f"{node}_mv"] == pytest.approx(volts * 1e3, rel=1e-5)


# missing and garbled input

def test_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure(tmp_path / "bias_none.sp", dc_circuit(UNIT, UNIT, 30e-6), tmp_path, DC_FIGURES)


def circuit_for(bench):
    if bench == "bias_load.sp":
        return yardstick("drain_min", SETTLED) + yardstick("drain_max", SETTLED)
    if bench == "bias_start.sp":
        return start_current("drain", UNIT) + start_current("drain_light", UNIT) + held("drain_dc", UNIT)
    return dc_circuit(UNIT, UNIT, 30e-6)


FIGURES = {"bias_load.sp": LOAD_FIGURES, "bias_start.sp": START_FIGURES, "bias_dc.sp": DC_FIGURES}


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_circuits_of_garbled_cases_run(tmp_path, bench):
    figures = measure(BENCHES / bench, circuit_for(bench), tmp_path, FIGURES[bench])
    assert set(FIGURES[bench]) <= set(figures)


@pytest.mark.parametrize("bench, old, new, says", [
    ("bias_load.sp", "find unit_min at=0.99u", "find unit_least at=0.99u", "before_min"),
    ("bias_start.sp", "find unit_light at=2u", "find unit_lite at=2u", "unit_light_2us"),
    ("bias_dc.sp", "v(xbias.p)", "v(xbias.q)", "xbias.q"),
    ("bias_dc.sp", "print unit_ua line_pct power_uw", "print unit_ua power_uw", "line_pct"),
    ("bias_load.sp", ".endc", "", "0 complete"),
    ("bias_start.sp", ".control", "", "0 complete"),
])
def test_garbled_block_fails(tmp_path, bench, old, new, says):
    text = (BENCHES / bench).read_text()
    assert text.count(old) == 1
    garbled = tmp_path / bench
    garbled.write_text(text.replace(old, new))
    with pytest.raises(BenchError, match=says):
        measure(garbled, circuit_for(bench), tmp_path, FIGURES[bench])


def test_source_missing_from_circuit_fails(tmp_path):
    circuit = dc_circuit(UNIT, UNIT, 30e-6).replace(held("drain_high", UNIT), "")
    with pytest.raises(BenchError, match="vdrain_high"):
        measure(BENCHES / "bias_dc.sp", circuit, tmp_path, DC_FIGURES)


@pytest.mark.parametrize("line", ["unit_ua = nan", "unit_ua = 1.2.3", "unit_ua = 10uA", "unit_ua = 1e999"])
def test_garbled_figure_line_fails(line):
    with pytest.raises(BenchError, match="unparsed"):
        read_figures(f"No. of Data Rows : 1\n{line}\n")


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        read_figures("start_ratio = 9.5e-01\nstart_ratio = 0.000000e+00\n")


def test_figure_lines():
    output = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
              "peak_max            =  5.000000e-02 at=  1.001000e-06\n"
              "settle_max_ns = 3.000196e+02\n"
              "the dc reference carries no current\n")
    assert read_figures(output) == {"peak_max": 0.05, "settle_max_ns": 300.0196}


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_block_stands_as_in_file(bench):
    assert control_block(BENCHES / bench) in (BENCHES / bench).read_text()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        measure(BENCHES / "bias_dc.sp", circuit_for("bias_dc.sp"), tmp_path, DC_FIGURES)


def test_time_out_fails(tmp_path):
    with pytest.raises(subprocess.TimeoutExpired):
        measure(BENCHES / "bias_load.sp", circuit_for("bias_load.sp"), tmp_path, LOAD_FIGURES, seconds=0.001)


def refused_misses(misses):
    return [miss for miss in misses
            if not (isinstance(miss, tuple) and len(miss) == 2
                    and str(miss[0]).startswith("test_") and callable(globals().get(miss[0]))
                    and isinstance(miss[1], str) and miss[1].strip())]


def test_known_misses_name_tests():
    assert isinstance(KNOWN_MISSES, list)
    assert refused_misses(KNOWN_MISSES) == []


def test_known_miss_check_refuses():
    misses = [("test_figure_lines", "reason"), ("test_no_such_test", "reason"),
              ("test_figure_lines", " "), ("drawn", "reason"), "test_figure_lines"]
    assert refused_misses(misses) == misses[1:]
