from skarv import template
from skarv.draw import VIA_ENCLOSURE, VIA_SIZE, Cell, outline, size, unplaced

SITES = 321
PAD = VIA_SIZE / 2 + VIA_ENCLOSURE
WIRE = 0.20
STRIP = 0.26
OVERLAP = 0.05
METAL1_SPACING = 0.18

# Activ to Activ, wide enough for via pads on facing strips (M2.b)
NMOS_GAP = 0.30
# the least Activ spacing (Act.b), which still leaves 0.22 between the via pads of facing strips
PMOS_GAP = 0.21

HALF = "pmos_w2_l075_nf12"
# The cascodes have their gates contacted above the channel, so that the IN gate bar of the mirror
# halves can run under them on Metal1.
CASCODE = "pmos_w2_l05_nf8_gate_above"
MIRROR = "pmos_w2_l15"
UPPER = "pmos_w2_l2"
LOWER = "pmos_w2_l2_nf2"
THREE_FINGERS = "nmos_w4_l4_nf3"
FOUR_FINGERS = "nmos_w4_l4_nf4"
FINGERS = {HALF: 12, CASCODE: 8, LOWER: 2, THREE_FINGERS: 3, FOUR_FINGERS: 4}

# horizontal Metal2 over the PMOS strips
OUTPUT_Y = 7.25
DRAIN_Y = 8.00

# Each output's Metal2 over the NMOS strips. T1 is highest and T3 lowest, because the lanes of T2
# and T3 run on under the pins of the outputs before them.
SINK_Y = {"T1": 4.80, "T2": 4.20, "T3": 3.60}
PIN_BOTTOM = SINK_Y["T1"] - PAD

cell = Cell("skv_i2v", sites=SITES)
cell.frame()


def strips(device):
    return device.strips(FINGERS[device.name] + 1)


def column(x):
    """The pin column nearest to x."""
    return round(x / template.PIN_PITCH)


def lane(places, y, reach=()):
    """Metal2 at y over vias on the strips at places, and on to the x in reach."""
    for x in places:
        cell.via1(x, y)
    ends = [*places, *reach]
    cell.rect("Metal2", min(ends) - PAD, y - PAD, max(ends) + PAD, y + PAD)


def gate_bar(devices, cover=()):
    """Metal1 across the gate contacts of devices placed side by side, and on over the strips at cover;
    returns its (bottom, top)."""
    contacts = [device.terminal(name) for device in devices for name in device.terminals if name.startswith("G")]
    bottom, top = contacts[0][1], contacts[0][3]
    left = min([c[0] for c in contacts] + [x - STRIP / 2 for x in cover])
    right = max([c[2] for c in contacts] + [x + STRIP / 2 for x in cover])
    cell.rect("Metal1", left, bottom, right, top)
    return bottom, top


# PMOS row: the two REF diodes and the mirror diode, then one cascode and two mirror halves for IN
# and for each output
NETS = ("IN", "T1", "T2", "T3")
row = [("REF", LOWER), ("REF", UPPER), ("mirror", MIRROR)]
for net in NETS:
    row += [(net, CASCODE), (net, HALF), (net, HALF)]

pmos_bottom = template.PMOS_ACTIV_TOP - size(HALF)[1]
x = template.SIDE_KEEPOUT
placed = []
for net, device in row:
    placed.append((net, cell.put(device, x, pmos_bottom)))
    x += size(device)[0] + PMOS_GAP
xm16, xm15, xm14 = (device for _, device in placed[:3])
cascodes = {net: device for net, device in placed if device.name == CASCODE}
halves = {net: [device for name, device in placed if name == net and device.name == HALF] for net in NETS}

# NMOS row under the left end: the unit sink XM13 under the mirror diode, then the sinks
nmos_bottom = template.NMOS_ACTIV_TOP - size(THREE_FINGERS)[1]
mirror_x = xm14.centre("D")[0]
first = cell.put(THREE_FINGERS, mirror_x - unplaced(THREE_FINGERS).centre("D0")[0] + outline(THREE_FINGERS)[0], nmos_bottom)
second = cell.put(THREE_FINGERS, first.outline()[2] + NMOS_GAP, nmos_bottom)
third = cell.put(FOUR_FINGERS, second.outline()[2] + NMOS_GAP, nmos_bottom)

# strips of the sinks; a half unit is two fingers in series about one strip
_, first_ground, _, t1_strip = strips(first)
second_grounds = strips(second)[0::3]
t2_strip = strips(second)[2]
t3_strips = strips(third)[0:3:2]
third_grounds = strips(third)[1::3]

# VSS: sources of the sinks
for device, places in ((first, [first_ground]), (second, second_grounds), (third, third_grounds)):
    for x in places:
        cell.down(device, x, template.VSS_TOP - OVERLAP)

# VDD: sources of the mirror halves and of XM14, XM15
for device in [half for net in NETS for half in halves[net]]:
    for x in strips(device)[1::2]:
        cell.up(device, x, template.VDD_BOTTOM + OVERLAP)
for device in (xm14, xm15):
    cell.up(device, device.centre("S")[0], template.VDD_BOTTOM + OVERLAP)

# VBN: the sinks' gate bar down on Metal1 beside the last sink, onto the Metal3 line
vbn_bottom, vbn_top = gate_bar([first, second, third])
vbn_x = third.outline()[2] + METAL1_SPACING + PAD
cell.rect("Metal1", vbn_x - PAD, template.VBN_CENTRE, vbn_x + PAD, vbn_top)
cell.rect("Metal1", third.terminal("G3")[2] - OVERLAP, vbn_bottom, vbn_x, vbn_top)
cell.stack(vbn_x, template.VBN_CENTRE, "Metal1", "Metal3", top_pad=False)

# IN: the gate bar of the mirror halves, with the drains of the input cascode down onto it
in_strips = strips(cascodes["IN"])[1::2]
in_bottom, in_top = gate_bar([half for net in NETS for half in halves[net]], in_strips)
for x in in_strips:
    cell.down(cascodes["IN"], x, in_top - OVERLAP)

# mirror: XM14 as a diode, the drain of XM13 and the cascode gates
_, mirror_top = gate_bar([xm14], [mirror_x])
cell.down(xm14, mirror_x, mirror_top - OVERLAP)
for device in cascodes.values():
    gate_bar([device])
mirror_y = cascodes["IN"].centre("G0")[1]
gates = [cascodes[net].centre("G3")[0] for net in NETS]
lane(gates, mirror_y, [mirror_x])
cell.via1(mirror_x, DRAIN_Y)
cell.via1(mirror_x, SINK_Y["T1"])
cell.rect("Metal2", mirror_x - WIRE / 2, SINK_Y["T1"], mirror_x + WIRE / 2, mirror_y)
cell.label("mirror", "Metal2", mirror_x, DRAIN_Y)

# drain0 to drain3: mirror half drains and cascode sources
for index, net in enumerate(NETS):
    places = [x for device in [cascodes[net], *halves[net]] for x in strips(device)[0::2]]
    lane(places, DRAIN_Y)
    cell.label(f"drain{index}", "Metal2", strips(halves[net][0])[4], DRAIN_Y)

# IN and T1 to T3: cascode drains, a pin in the middle of each cascode, and the sinks
sinks = {"T1": [t1_strip], "T2": [t2_strip], "T3": t3_strips}
for net in NETS:
    device = cascodes[net]
    pin = column(strips(device)[4])
    lane(strips(device)[1::2], OUTPUT_Y)
    if net in sinks:
        lane(sinks[net], SINK_Y[net], [pin * template.PIN_PITCH])
        cell.signal_pin(net, pin, SINK_Y[net] - PAD, OUTPUT_Y + PAD)
    else:
        cell.signal_pin(net, pin, PIN_BOTTOM, OUTPUT_Y + PAD)

# REF: the sources of XM16 and XM15 as a diode, with the pin over XM16
ref_x = xm15.centre("D")[0]
_, ref_top = gate_bar([xm15], [ref_x])
cell.down(xm15, ref_x, ref_top - OVERLAP)
lane([*strips(xm16)[1::2], ref_x], OUTPUT_Y)
cell.signal_pin("REF", column(strips(xm16)[2]), PIN_BOTTOM, OUTPUT_Y + PAD)

# XM16: gate and drains onto VSS, down past the end of the NMOS row
ground_strips = strips(xm16)[0::2]
ground_bottom, _ = gate_bar([xm16], ground_strips)
for x in ground_strips:
    cell.down(xm16, x, ground_bottom + OVERLAP)
x = ground_strips[0]
cell.rect("Metal1", x - STRIP / 2, template.VSS_TOP - OVERLAP, x + STRIP / 2, ground_bottom + OVERLAP)

cell.write()
