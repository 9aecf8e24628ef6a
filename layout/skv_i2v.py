from skarv import template
from skarv.draw import VIA_ENCLOSURE, VIA_SIZE, Cell, outline

SITES = 148
PAD = VIA_SIZE / 2 + VIA_ENCLOSURE
WIRE = 0.20
STRIP = 0.26
OVERLAP = 0.05
METAL1_SPACING = 0.18
PIN_TOP = 9.50

# Activ to Activ, wide enough for via pads on facing strips (M2.b)
NMOS_GAP = 0.30
PMOS_GAP = 0.48

REPLICA = "pmos_w2_l05_nf8"
MIRROR = "pmos_w2_l05_nf4"
THREE_FINGERS = "nmos_w4_l4_nf3"
FOUR_FINGERS = "nmos_w4_l4_nf4"
STACK = "nmos_w4_l2_nf4"
FINGERS = {REPLICA: 8, MIRROR: 4, THREE_FINGERS: 3, FOUR_FINGERS: 4, STACK: 4}

# horizontal Metal2 across the NMOS strips and the PMOS drains
MIRROR_Y = 5.40
REF_Y = 4.40
STACK_Y = 3.40
SINK_Y = 2.90
PMOS_DRAIN_Y = 8.40

cell = Cell("skv_i2v", sites=SITES)
cell.frame()


def put(device, left, bottom):
    """Place a device by the lower left corner of its Activ."""
    shape = outline(device)
    return cell.place(device, left - shape[0], bottom - shape[1])


def width(device):
    shape = outline(device)
    return shape[2] - shape[0]


def strips(device):
    """x of the source and drain strips of a multi-finger device, left to right."""
    first = device.centre("D0")[0]
    pitch = device.centre("S1")[0] - first
    return [first + k * pitch for k in range(FINGERS[device.name] + 1)]


def via1(x, y):
    cell.via("Via1", x, y)


def column(x):
    """The pin column nearest to x."""
    return round(x / template.PIN_PITCH)


def lane(places, y, reach=()):
    """Metal2 at y over vias on the strips at places, and on to the x in reach."""
    for x in places:
        via1(x, y)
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


def down(x, device, bottom):
    """A strip of device carried on Metal1 down to bottom."""
    cell.rect("Metal1", x - STRIP / 2, bottom, x + STRIP / 2, device.terminal("D0")[1] + OVERLAP)


def up(x, device, top):
    cell.rect("Metal1", x - STRIP / 2, device.terminal("D0")[3] - OVERLAP, x + STRIP / 2, top)


# PMOS row: REF copy, mirror diode, input diode and the three replicas, each replica in two halves
row = [("REF", MIRROR), ("mirror", MIRROR)] + [(net, REPLICA) for net in ("IN", "T1", "T2", "T3") for _ in range(2)]
lefts, x = [], template.SIDE_KEEPOUT
for _, device in row:
    lefts.append(x)
    x += width(device) + PMOS_GAP
pmos_bottom = template.PMOS_ACTIV_TOP - (outline(REPLICA)[3] - outline(REPLICA)[1])
pmos = [(net, put(device, left, pmos_bottom)) for (net, device), left in zip(row, lefts)]


def pmos_of(net):
    return [device for name, device in pmos if name == net]


# NMOS row: the REF stack, then the sinks on VBN
nmos_bottom = template.NMOS_ACTIV_TOP - (outline(STACK)[3] - outline(STACK)[1])
xm17 = put(STACK, template.SIDE_KEEPOUT, nmos_bottom)
xm16 = put(STACK, xm17.outline()[2] + NMOS_GAP, nmos_bottom)
first = put(THREE_FINGERS, xm16.outline()[2] + NMOS_GAP, nmos_bottom)
second = put(THREE_FINGERS, first.outline()[2] + NMOS_GAP, nmos_bottom)
third = put(FOUR_FINGERS, second.outline()[2] + NMOS_GAP, nmos_bottom)

# strips of the sinks; a half unit is two fingers in series about one strip
mirror_strip, first_ground, _, t1_strip = strips(first)
second_grounds = strips(second)[0::3]
t2_strip = strips(second)[2]
t3_strips = strips(third)[0:3:2]
third_grounds = strips(third)[1::3]

# VSS: sources of the sinks and of XM17
ground_bottom = template.VSS_TOP - OVERLAP
for device, places in ((first, [first_ground]), (second, second_grounds), (third, third_grounds),
                       (xm17, strips(xm17)[1::2])):
    for x in places:
        down(x, device, ground_bottom)

# VDD: sources of every PMOS
for _, device in pmos:
    for x in strips(device)[1::2]:
        up(x, device, template.VDD_BOTTOM + OVERLAP)

# gate bars: VBN across the sinks, the two diodes of the stack, IN and mirror across the PMOS
vbn_bottom, vbn_top = gate_bar([first, second, third])
stack_bottom, _ = gate_bar([xm17], strips(xm17)[0::4])
ref_bottom, _ = gate_bar([xm16], strips(xm16)[0::4])
in_bottom, in_top = gate_bar(pmos_of("IN") + pmos_of("T1") + pmos_of("T2") + pmos_of("T3"),
                             strips(pmos_of("IN")[0])[:1])
mirror_bottom, mirror_top = gate_bar(pmos_of("REF") + pmos_of("mirror"), strips(pmos_of("mirror")[0])[-1:])

# diodes: drains onto their own gate bars
for device, bar in ((xm17, stack_bottom), (xm16, ref_bottom)):
    for x in strips(device)[0::2]:
        up(x, device, bar + OVERLAP)
for net, top in (("IN", in_top), ("mirror", mirror_top)):
    for device in pmos_of(net):
        for x in strips(device)[0::2]:
            down(x, device, top - OVERLAP)

# VBN: the sinks' gate bar down on Metal1 beside the last sink, onto the Metal3 line
vbn_x = third.outline()[2] + METAL1_SPACING + PAD
cell.rect("Metal1", vbn_x - PAD, template.VBN_CENTRE, vbn_x + PAD, vbn_top)
cell.rect("Metal1", third.terminal("G3")[2] - OVERLAP, vbn_bottom, vbn_x, vbn_top)
cell.stack(vbn_x, template.VBN_CENTRE, "Metal1", "Metal3", top_pad=False)

# drains of the replicas and of the REF copy on Metal2
for net in ("REF", "T1", "T2", "T3"):
    lane([x for device in pmos_of(net) for x in strips(device)[0::2]], PMOS_DRAIN_Y)

# stack: XM17's drains through its bar, XM16's sources
lane([strips(xm17)[-1], *strips(xm16)[1::2]], STACK_Y)
cell.label("stack", "Metal2", strips(xm16)[1], STACK_Y)

# REF: XM16's drains through its bar, the drains of the REF copy, the pin
ref_column = column(strips(pmos_of("REF")[0])[2])
lane([strips(xm16)[0]], REF_Y, [ref_column * template.PIN_PITCH])
cell.signal_pin("REF", ref_column, REF_Y - PAD, PIN_TOP)

# mirror: the unit sink's drain up to the mirror diode's bar
mirror_x = strips(pmos_of("mirror")[0])[-1]
lane([mirror_strip], MIRROR_Y, [mirror_x])
via1(mirror_x, (mirror_bottom + mirror_top) / 2)
cell.rect("Metal2", mirror_x - WIRE / 2, MIRROR_Y, mirror_x + WIRE / 2, (mirror_bottom + mirror_top) / 2)
cell.label("mirror", "Metal2", mirror_x, MIRROR_Y)

# T1 to T3: sink drains to the replica drains through the pins
for net, places in (("T1", [t1_strip]), ("T2", [t2_strip]), ("T3", t3_strips)):
    pin = column(places[-1])
    lane(places, SINK_Y, [pin * template.PIN_PITCH])
    cell.signal_pin(net, pin, SINK_Y - PAD, PIN_TOP)

# IN: the pin on a drain of the input diode, where the drains meet the gate bar
in_x = min(strips(pmos_of("IN")[-1])[0::2],
           key=lambda x: abs(x - column(x) * template.PIN_PITCH))
via1(in_x, (in_bottom + in_top) / 2)
cell.signal_pin("IN", column(in_x), in_bottom, PIN_TOP)

cell.write()
