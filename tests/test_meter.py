import pytest

from skarv import meter
from skarv.meter import FRONT, FRONT_FIGURES, FRONT_METERS, MeterError, run, set_values

VALUES = {"units": 4.325, "shift": 0.012345}
LINE = ".param units=4.325 shift=0.012345"


def test_values_written_exactly():
    text = FRONT.read_text()
    written = set_values(text, VALUES, FRONT)
    assert LINE in written.splitlines()
    assert [line for line in written.splitlines() if line != LINE] == \
        [line for line in text.splitlines() if not line.startswith(".param ")]


def test_six_digits_kept():
    written = set_values(".param units=1 shift=0\n", {"units": 1.234567, "shift": -0.00123456789}, "deck")
    assert written == ".param units=1.23457 shift=-0.00123457\n"


@pytest.mark.parametrize("text, values", [
    (".param units=1 shift=0\n", {"shift": 0.0, "units": 1.0}),
    (".param units=1 shift=0\n", {"units": 1.0}),
    (".param units=1\n.param shift=0\n", {"units": 1.0, "shift": 0.0}),
    ("* no parameters\n", {"units": 1.0}),
])
def test_other_param_lines_fail(text, values):
    with pytest.raises(MeterError, match="must set exactly"):
        set_values(text, values, "deck")


def test_run_writes_the_values(tmp_path, monkeypatch):
    calls = []

    def simulate(deck, corner, cells, folder, names):
        calls.append((deck.read_text(), corner, list(cells), names))
        return {name: 1.0 for name in names}

    monkeypatch.setattr(meter, "simulate", simulate)
    figures = run(FRONT, FRONT_METERS, FRONT_FIGURES, "typ_1p20V_25C", VALUES, tmp_path)
    assert figures == dict.fromkeys(FRONT_FIGURES, 1.0)
    text, corner, cells, names = calls[0]
    assert LINE in text.splitlines() and corner == "typ_1p20V_25C" and names == FRONT_FIGURES
    assert cells[-1] == tmp_path / "skv_mod4.spice"
    assert "Vsink sink vsink_meter 0" in cells[-1].read_text().splitlines()
