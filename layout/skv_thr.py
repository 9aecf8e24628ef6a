from skarv import template
from skarv.draw import VIA_ENCLOSURE, VIA_SIZE, Cell, outline, unplaced

SITES = 45
PAD = VIA_SIZE / 2 + VIA_ENCLOSURE
BUS = 2 * PAD
METAL1_SPACING = 0.18
OVERLAP = 0.05
MARGIN = 0.48
GAP = 0.60

PAIR = "nmos_w4_l05_nf8"
TAIL = "nmos_unit"
STRIPS = 9

# horizontal Metal2 across the devices
TAIL_Y = 1.50
OUTPUT_Y = 2.60
PIN_TOP = 9.50

# pin columns, x = k * 0.48
COLUMNS = {"OUT": 4, "IN": 12, "REF": 32, "OUT_N": 40}

cell = Cell("skv_thr", sites=SITES)
cell.frame()

pair = outline(PAIR)
pair_width = pair[2] - pair[0]
tail_shape = outline(TAIL)
tail_width = tail_shape[2] - tail_shape[0]
pair_y = template.NMOS_ACTIV_BOTTOM - pair[1]

# the unit tail keeps its lower gate contacts, centred on the VBN line
unit = unplaced(TAIL)
tail_y = template.VBN_CENTRE + unit.centre("G")[1]

xm1 = cell.place(PAIR, MARGIN - pair[0], pair_y)
xm3 = cell.place(TAIL, MARGIN + pair_width + GAP - tail_shape[0], tail_y)
xm2 = cell.place(PAIR, MARGIN + pair_width + GAP + tail_width + GAP - pair[0], pair_y)


def strips(device):
    first = device.centre("D0")[0]
    pitch = device.centre("S1")[0] - first
    return [first + k * pitch for k in range(STRIPS)]


def via1(x, y):
    cell.via("Via1", x, y)


def bus(net, places, y):
    for x in places:
        via1(x, y)
    cell.rect("Metal2", places[0] - PAD, y - PAD, places[-1] + PAD, y + PAD)


def gate_bar(device):
    left, bottom, _, top = device.terminal("G0")
    cell.rect("Metal1", left, bottom, device.terminal("G7")[2], top)
    return bottom


# tail: outer strips of both pairs and the drain of the unit tail
tail_strips = strips(xm1)[0::2] + [xm3.centre("D")[0]] + strips(xm2)[0::2]
bus("tail", tail_strips, TAIL_Y)
cell.label("tail", "Metal2", xm3.centre("D")[0], TAIL_Y)

# unit tail: source to VSS, gate onto VBN
_, bottom, right, _ = xm3.terminal("S")
cell.rect("Metal1", xm3.terminal("G")[2] + METAL1_SPACING, 0, right, bottom + OVERLAP)
cell.stack(xm3.centre("G")[0], template.VBN_CENTRE, "Metal1", "Metal3", top_pad=False)

# outputs on the inner strips, and the inputs on the gate contacts
for device, output, gate in ((xm1, "OUT", "IN"), (xm2, "OUT_N", "REF")):
    bus(output, strips(device)[1::2], OUTPUT_Y)
    cell.signal_pin(output, COLUMNS[output], OUTPUT_Y - PAD, PIN_TOP)

    bar = gate_bar(device)
    x = COLUMNS[gate] * template.PIN_PITCH
    via1(x, bar + PAD)
    cell.signal_pin(gate, COLUMNS[gate], bar, PIN_TOP)

cell.write()
