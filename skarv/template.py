
import math

# site
SITE = "skv_cml"
SITE_CLASS = "CORE"
SYMMETRY = ("X", "Y")
SITE_WIDTH = 0.48
CELL_HEIGHT = 10.08

# supply rails on Metal1, centred on the bottom (VSS) and top (VDD) edges
RAIL_WIDTH = 0.48
VSS_BOTTOM, VSS_TOP = -RAIL_WIDTH / 2, RAIL_WIDTH / 2
VDD_BOTTOM, VDD_TOP = CELL_HEIGHT - RAIL_WIDTH / 2, CELL_HEIGHT + RAIL_WIDTH / 2

# bias line on Metal3
VBN_WIDTH = 0.20
VBN_CENTRE = 0.84
VBN_BOTTOM, VBN_TOP = VBN_CENTRE - VBN_WIDTH / 2, VBN_CENTRE + VBN_WIDTH / 2

# routing grid
PIN_PITCH = SITE_WIDTH
TRACK_PITCH = 0.42
TRACK_WIRE_WIDTH = 0.20
METAL3_SPACING = 0.21
FREE_TRACKS_PER_PIN = 3
# least gap from a signal pin's long side to other Metal2, because the detailed router lands a 0.21
# wide Via2 pad on the 0.20 wide pin and finds no access point with Metal2 0.21 away
PIN_SIDE_CLEARANCE = 0.22
PIN_LAYER = "Metal2"
RAIL_LAYER = "Metal1"
VBN_LAYER = "Metal3"

# substrate tap row under VSS
PTAP_ACTIV_BOTTOM, PTAP_ACTIV_TOP = -0.15, 0.15
PTAP_PSD_BOTTOM, PTAP_PSD_TOP = -0.30, 0.30
TAP_CONTACT_SIZE = 0.16
TAP_CONTACT_OFFSET = 0.24
TAP_CONTACT_PITCH = SITE_WIDTH

# well tap row under VDD, 1 um wide for NBL.a
NTAP_ACTIV_BOTTOM, NTAP_ACTIV_TOP = 9.58, 10.58

# wells and implants
NWELL_BOTTOM, NWELL_TOP = 6.30, 10.82
NWELL_OVERHANG = 0.24
PMOS_PSD_BOTTOM, PMOS_PSD_TOP = 6.60, 9.30
PSD_OVERHANG = 0.07

# device regions for Activ outside the tap rows
NMOS_ACTIV_BOTTOM, NMOS_ACTIV_TOP = 0.60, 5.99
PMOS_ACTIV_BOTTOM, PMOS_ACTIV_TOP = 6.90, 9.00
SIDE_KEEPOUT = 0.12

# boundary
BOUNDARY_LAYER = "prBoundary"


def nm(microns):
    return round(microns * 1000)


def width_of(sites):
    return sites * SITE_WIDTH


def sites_of(width):
    sites = width / SITE_WIDTH
    if sites < 1 or not math.isclose(sites, round(sites), abs_tol=1e-6):
        raise ValueError(f"a cell width of {width:g} um is no whole number of {SITE_WIDTH:g} um sites")
    return round(sites)


def pin_columns(width):
    """x of every legal signal pin centre in a cell of this width: k * PIN_PITCH off both sides."""
    return [k * PIN_PITCH for k in range(1, sites_of(width))]


def tracks():
    """y of every Metal3 track that meets the cell, edges included."""
    return [k * TRACK_PITCH for k in range(math.floor(CELL_HEIGHT / TRACK_PITCH + 1e-9) + 1)]


def track_keepout(track):
    """(bottom, top) of the band in which any Metal3 blocks a track wire at y = track."""
    reach = TRACK_WIRE_WIDTH / 2 + METAL3_SPACING
    return track - reach, track + reach


def tap_contacts(width):
    """x of every tap contact centre in a cell of this width."""
    return [TAP_CONTACT_OFFSET + k * TAP_CONTACT_PITCH for k in range(sites_of(width))]
