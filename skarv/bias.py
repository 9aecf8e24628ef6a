import math

from skarv.kit import CORNERS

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

# XM3, XM4 and the output device XM5 each carry the loop current from VDD
BRANCHES = 3

# the kick of bias_load: 10 uA for 10 ns, judged against a 1% band
KICK_CHARGE = 10e-6 * 10e-9
KICK_LENGTH_NS = 10.0
BAND_PCT = 1.0


def rppd_ohms(length, width, process, temperature):
    """Hand value of one straight rppd segment, lengths in um."""
    rise = temperature - NOMINAL_TEMPERATURE
    body = SHEET_OHMS[process] * length / (width + WIDTH_OFFSET)
    body *= 1 + LINEAR_TC * rise + QUADRATIC_TC * rise ** 2
    ends = 2 * END_OHM_METRES / (width * 1e-6) * (1 + END_TC * rise)
    return body + ends


def loop_ohms(corner):
    values = CORNERS[corner]
    return SEGMENTS * rppd_ohms(SEGMENT_LENGTH, SEGMENT_WIDTH, values.process, values.temperature)


def unit_estimate_ua(a_mv, corner):
    """The loop current V(a) / R, which the output mirror copies one to one into the unit."""
    return a_mv * 1e-3 / loop_ohms(corner) * 1e6


def power_estimate_uw(a_mv, corner):
    return BRANCHES * CORNERS[corner].vdd * unit_estimate_ua(a_mv, corner)


def excursion_estimate_pct(gm_us, unit_ua, capacitance_pf):
    """Peak unit error after the kick. The charge lands on VBN faster than VBN's time constant, so VBN
    steps by Q / C and the unit by gm Q / C."""
    return 100 * gm_us * KICK_CHARGE / (capacitance_pf * 1e-12 * unit_ua)


def settle_estimate_ns(conductance_us, capacitance_pf, excursion_pct):
    """Time from the start of the kick until the error decays into the band with VBN's time constant C / g,
    counted from the middle of the kick."""
    if excursion_pct <= BAND_PCT:
        return 0.0
    tau_ns = capacitance_pf / conductance_us * 1e3
    return KICK_LENGTH_NS / 2 + tau_ns * math.log(excursion_pct / BAND_PCT)
