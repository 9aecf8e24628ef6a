from skarv import template
from skarv.draw import VIA_ENCLOSURE, VIA_SIZE, Cell, outline, size, unplaced

SITES = 87
PAD = VIA_SIZE / 2 + VIA_ENCLOSURE
WIRE = 0.20
STRIP = 0.26
OVERLAP = 0.05
METAL1_SPACING = 0.18
# Metal1 beside a wide line over a parallel run of more than 1 um (M1.e)
WIDE_SPACING = 0.22
PIN_TOP = 9.50

NMOS_GAP = 0.25
# Activ to Activ, wide enough for via pads on facing strips (M2.b)
PMOS_GAP = 0.48

# XM1, XM2 and XM4 side by side in one row of 24 fingers, eight each, joined by their tail strips
ROW = "nmos_w4_l05_nf24"
SINKS = "nmos_w4_l4_nf3"
UNIT = "nmos_unit"
DIODE = "nmos_w1_l05"
COPY = "pmos_w2_l05_nf4"
MIRROR = "pmos_w2_l05_nf2"
FINGERS = {ROW: 24, SINKS: 3, COPY: 4, MIRROR: 2}

# horizontal Metal2 across the NMOS strips and the PMOS drains
TAIL_Y = 1.50
OUTPUT_Y = 2.60
CASCODE_Y = 8.40

# pin columns, x = k * 0.48
COLUMNS = {"OUT": 4, "IN": 12, "REF": 18, "OUT_N": 27}

cell = Cell("skv_thr", sites=SITES)
cell.frame()


def strips(device):
    return device.strips(FINGERS[device.name] + 1)


def lane(places, y):
    for x in places:
        cell.via1(x, y)
    cell.rect("Metal2", min(places) - PAD, y - PAD, max(places) + PAD, y + PAD)


def riser(x, bottom, top):
    cell.wire("Metal2", [(x, bottom), (x, top)], WIRE)


def gate_bar(device, first, last, right=None):
    """Metal1 across the gate contacts first to last of a device, or on to right; returns its (bottom, top)."""
    left, bottom, _, top = device.terminal(f"G{first}")
    end = device.terminal(f"G{last}")[2] if right is None else right
    cell.rect("Metal1", left, bottom, end, top)
    return bottom, top


# NMOS row: the pair and the cascode, the cascode diode, the stack diode, then the unit sinks
nmos_bottom = template.NMOS_ACTIV_BOTTOM
row = cell.put(ROW, template.SIDE_KEEPOUT, nmos_bottom)
xm9 = cell.put(DIODE, row.outline()[2] + NMOS_GAP, row.outline()[3] - size(DIODE)[1])

# XM10 keeps its lower gate contacts, which run along the VSS rail and must keep the wide spacing from it
below = outline(UNIT)[1] + unplaced(UNIT).terminal("G")[3]
xm10 = cell.put(UNIT, xm9.outline()[2] + NMOS_GAP, template.VSS_TOP + WIDE_SPACING + below)
sinks = cell.put(SINKS, xm10.outline()[2] + NMOS_GAP, nmos_bottom)

# PMOS row: the copy over the cascode diode, then the bias diode
pmos_bottom = template.PMOS_ACTIV_TOP - size(COPY)[1]
copy_offset = unplaced(COPY).centre("D0")[0] - outline(COPY)[0]
xm8 = cell.put(COPY, xm9.centre("D")[0] - copy_offset, pmos_bottom)
xm7 = cell.put(MIRROR, xm8.outline()[2] + PMOS_GAP, pmos_bottom)

# the sinks from left to right: XM3 from foot to VSS, XM6 on to half, XM5 on to bias
row_strips = strips(row)
foot_x, ground_x, _, bias_x = strips(sinks)

# VSS
cell.rect("Metal1", ground_x - STRIP / 2, 0, ground_x + STRIP / 2, sinks.terminal("D0")[1] + OVERLAP)
_, bottom, right, _ = xm10.terminal("S")
cell.rect("Metal1", xm10.terminal("G")[2] + METAL1_SPACING, 0, right, bottom + OVERLAP)

# VDD
vdd_top = template.VDD_BOTTOM + OVERLAP
for device in (xm8, xm7):
    for x in strips(device)[1::2]:
        cell.rect("Metal1", x - STRIP / 2, device.terminal("S1")[3] - OVERLAP, x + STRIP / 2, vdd_top)

# tail: every even strip of the row
lane(row_strips[0::2], TAIL_Y)
cell.label("tail", "Metal2", row_strips[16], TAIL_Y)

# foot: the cascode's sources to the drain of XM3
lane([*row_strips[17:24:2], foot_x], OUTPUT_Y)
cell.label("foot", "Metal2", foot_x, OUTPUT_Y)

# outputs on the odd strips of each half of the pair, and the inputs on its gate bars
for first, output, gate in ((0, "OUT", "IN"), (8, "OUT_N", "REF")):
    lane(row_strips[first + 1:first + 8:2], OUTPUT_Y)
    cell.signal_pin(output, COLUMNS[output], OUTPUT_Y - PAD, PIN_TOP)

    bar_bottom, _ = gate_bar(row, first, first + 7)
    cell.via1(COLUMNS[gate] * template.PIN_PITCH, bar_bottom + PAD)
    cell.signal_pin(gate, COLUMNS[gate], bar_bottom, PIN_TOP)

# cascode: one gate bar over the cascode and XM9, whose drain rises into it, up to the drains of XM8
cascode_bottom, _ = gate_bar(row, 16, 23, right=xm9.terminal("G")[2])
left, _, right, top = xm9.terminal("D")
cell.rect("Metal1", left, top - OVERLAP, right, cascode_bottom + OVERLAP)
cascode_x = xm9.centre("D")[0]
cell.via1(cascode_x, cascode_bottom + PAD)
riser(cascode_x, cascode_bottom + PAD, CASCODE_Y)
lane(strips(xm8)[0::2], CASCODE_Y)
cell.label("cascode", "Metal1", row.centre("G20")[0], row.centre("G20")[1])

# stack: XM9's source across to XM10's drain, which rises onto its own upper gate contacts
left, bottom, _, top = xm9.terminal("S")
cell.rect("Metal1", left, bottom, xm10.terminal("D")[2], top)
left, _, _, top = xm10.terminal("D")
gate = xm10.terminal("G")
cell.rect("Metal1", left, top - OVERLAP, gate[0] + OVERLAP, gate[3])

# VBN: the sinks' gate bar down to the Metal3 line
vbn_bottom, _ = gate_bar(sinks, 0, 2)
vbn_x = sinks.centre("G1")[0]
cell.via1(vbn_x, vbn_bottom + PAD)
riser(vbn_x, template.VBN_CENTRE, vbn_bottom + PAD)
cell.via("Via2", vbn_x, template.VBN_CENTRE, pads=["Metal2"])

# bias: XM5's drain up to the PMOS gate bar, onto which XM7's drains come down
_, bias_top = gate_bar(xm8, 0, 3, right=bias_x + PAD)
for x in strips(xm7)[0::2]:
    cell.rect("Metal1", x - STRIP / 2, bias_top - OVERLAP, x + STRIP / 2, xm7.terminal("D0")[1] + OVERLAP)
strip_top = sinks.terminal("D0")[3]
cell.via1(bias_x, strip_top - PAD)
cell.via1(bias_x, bias_top - PAD)
riser(bias_x, strip_top - PAD, bias_top - PAD)

cell.write()
