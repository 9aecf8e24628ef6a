import re

# rppd as the kit's model states it: sheet resistance by corner, width offset, end resistance
SHEET_OHMS = {"tt": 260.0, "ss": 286.0}
WIDTH_OFFSET = 0.006
END_OHM_METRES = 35e-6
LINEAR_TC = 170e-6
QUADRATIC_TC = 0.4e-6
END_TC = -950e-6
NOMINAL_TEMPERATURE = 25.0

SEGMENTS = 5
SEGMENT_LENGTH = 17.5
SEGMENT_WIDTH = 0.5

CORNERS = {"typ_1p20V_25C": ("tt", 25.0), "slow_1p08V_125C": ("ss", 125.0)}


def rppd_ohms(length, width, process, temperature):
    """Hand value of one straight rppd segment, lengths in um."""
    rise = temperature - NOMINAL_TEMPERATURE
    body = SHEET_OHMS[process] * length / (width + WIDTH_OFFSET)
    body *= 1 + LINEAR_TC * rise + QUADRATIC_TC * rise ** 2
    ends = 2 * END_OHM_METRES / (width * 1e-6) * (1 + END_TC * rise)
    return body + ends


def unit_estimate_ua(a_mv, corner):
    """The loop current V(a) / R, which the output mirror copies one to one into the unit."""
    process, temperature = CORNERS[corner]
    resistance = SEGMENTS * rppd_ohms(SEGMENT_LENGTH, SEGMENT_WIDTH, process, temperature)
    return a_mv * 1e-3 / resistance * 1e6


def read_sim_line(line):
    """(bench, corner, {figure: value}) of one summary line that 'signoff sim' prints."""
    found = re.fullmatch(r"(\w+) (\w+): (\w+=[-+.\deE]+(?:, \w+=[-+.\deE]+)*)", line.strip())
    if not found:
        raise ValueError(f"not a signoff sim summary line: {line.strip()[:80]!r}")
    figures = {}
    for pair in found[3].split(", "):
        name, value = pair.split("=")
        figures[name] = float(value)
    return found[1], found[2], figures


def agrees(measured, estimate, tolerance=0.10):
    return abs(measured / estimate - 1) < tolerance


def read_sim_file(path):
    """{corner: {figure: value}} of a file of 'signoff sim' summary lines; an empty file is an error."""
    lines = [line for line in open(path).read().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} holds no summary line")
    return {corner: values for _, corner, values in map(read_sim_line, lines)}
