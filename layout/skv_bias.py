import klayout.db as db

from skarv import template
from skarv.draw import VIA_ENCLOSURE, VIA_SIZE, Cell, outline, unplaced
from skarv.template import nm

SITES = 112
WIRE = 0.20
STRIP = 0.26
OVERLAP = 0.05
METAL1_SPACING = 0.18
METAL2_SPACING = 0.21
PAD = VIA_SIZE / 2 + VIA_ENCLOSURE

# Activ to Activ, wide enough for via pads on facing strips (M2.b)
NMOS_GAP = 0.30
PMOS_GAP = 0.48

RESISTOR = "rppd_w05_l17p5"
RESISTOR_SIDE = 0.18
EXTBLOCK_SPACING = 0.31
PSD_TO_NMOS = 0.18
# The SalBlocks of neighbouring segments touch and merge, because Sal.b allows no gap under 0.42.
RESISTOR_PITCH = 0.90

# A via on the VSS rail keeps its Metal2 pad half the Metal2 spacing above the edge, where the
# flipped row puts the mirror image of it.
RAIL_VIA = METAL2_SPACING / 2 + PAD

# horizontal Metal2 inside the devices
FOLLOWER_DRAIN_Y = 3.80
PMOS_DRAIN_Y = 8.40
VDD_JOG_Y = 7.50

cell = Cell("skv_bias", sites=SITES)
cell.frame()


def put(device, left, bottom, rotation=0, mirror=False, layer="Activ"):
    """Place a device by the lower left corner of one of its layers."""
    shape = db.Box(*map(nm, outline(device, layer))).transformed(db.Trans(rotation // 90, mirror, 0, 0))
    return cell.place(device, left - shape.left / 1000, bottom - shape.bottom / 1000, rotation, mirror)


def lower_gate(device):
    """The lower gate contact row of a device with contacts at both ends, the mirror image of G about its origin."""
    left, bottom, right, top = device.terminal("G")
    middle = device.instance.trans.disp.y / 1000
    return left, 2 * middle - top, right, 2 * middle - bottom


def riser(x, bottom, top, top_via=True):
    cell.via1(x, bottom)
    if top_via:
        cell.via1(x, top)
    cell.wire("Metal2", [(x, bottom), (x, top)], WIRE)


# resistor, XR1 at the bottom to XR5 at the top, joined at alternate ends
resistor_bottom = template.PTAP_PSD_TOP + EXTBLOCK_SPACING
resistors = [put(RESISTOR, RESISTOR_SIDE, resistor_bottom + k * RESISTOR_PITCH, rotation=90, layer="pSD")
             for k in range(5)]
for index, (lower, upper) in enumerate(zip(resistors, resistors[1:])):
    end = "R1" if index % 2 == 0 else "R2"
    left, bottom, right, _ = lower.terminal(end)
    cell.rect("Metal1", left, bottom, right, upper.terminal(end)[3])

# The segments' own pSD and EXTBlock leave gaps that break pSD.b and EXTB.b, so both cover the stack.
left, bottom, resistor_right, _ = resistors[0].outline("pSD")
top = resistors[-1].outline("pSD")[3]
for layer in ("pSD", "EXTBlock"):
    cell.rect(layer, left, bottom, resistor_right, top)

ground_x, ground_y = resistors[-1].centre("R1")
riser(ground_x, RAIL_VIA, ground_y)

# NMOS row
unit = unplaced("nmos_unit")
unit_gate_below = -unit.centre("G")[1] - outline("nmos_unit")[1]
nmos_bottom = template.NMOS_ACTIV_BOTTOM
activ_right = cell.width - template.SIDE_KEEPOUT

xm2 = put("nmos_w4_l1_nf3", resistor_right + PSD_TO_NMOS, nmos_bottom)
# The unit devices keep their lower gate contacts: XM1 takes a on them over a via that clears the
# VSS rail, and XM6 has them centred on the VBN line.
xm1 = put("nmos_unit", xm2.outline()[2] + NMOS_GAP, template.VSS_TOP + METAL1_SPACING + PAD - unit_gate_below)
xc1 = put("nmos_w4_l4_nf4", xm1.outline()[2] + NMOS_GAP, nmos_bottom)
xm6 = put("nmos_unit", activ_right - (xm1.outline()[2] - xm1.outline()[0]), template.VBN_CENTRE - unit_gate_below)

# PMOS row from the right side
pmos = "pmos_w2_l1_nf8"
pmos_activ = outline(pmos)
pmos_width = pmos_activ[2] - pmos_activ[0]
pmos_bottom = template.PMOS_ACTIV_TOP - (pmos_activ[3] - pmos_activ[1])
xm5 = put(pmos, activ_right - pmos_width, pmos_bottom)
xm4 = put(pmos, xm5.outline()[0] - PMOS_GAP - pmos_width, pmos_bottom)
xm3 = put(pmos, xm4.outline()[0] - PMOS_GAP - pmos_width, pmos_bottom)
# XM8 flipped left to right, so that its drain faces the first drain of XM3
hold = outline("pmos_w015_l2")
xm8 = put("pmos_w015_l2", xm3.outline()[0] - PMOS_GAP - (hold[2] - hold[0]), pmos_bottom, rotation=180, mirror=True)

# VSS
cell.rect("Metal1", xm1.terminal("G")[2] + METAL1_SPACING, 0, xc1.terminal("D0")[2], xm1.terminal("S")[1] + OVERLAP)
bottom = xc1.terminal("D0")[1] + OVERLAP
for x in xc1.strips(5):
    cell.rect("Metal1", x - STRIP / 2, 0, x + STRIP / 2, bottom)
_, bottom, right, _ = xm6.terminal("S")
cell.rect("Metal1", xm6.terminal("G")[2] + METAL1_SPACING, 0, right, bottom + OVERLAP)

# VDD
pmos_strips = {device: device.strips(9) for device in (xm3, xm4, xm5)}
vdd_bottom = xm3.terminal("S1")[3] - OVERLAP
for places in pmos_strips.values():
    for x in places[1::2]:
        cell.rect("Metal1", x - STRIP / 2, vdd_bottom, x + STRIP / 2, template.VDD_BOTTOM + OVERLAP)
left, bottom, right, _ = xm8.terminal("S")
cell.rect("Metal1", left, bottom, right, template.VDD_BOTTOM + OVERLAP)

# a: XR1, the sources of XM2 and the lower gate contacts of XM1
resistor_x, a_y = resistors[0].centre("R2")
left, bottom, right, top = lower_gate(xm1)
gate_x, gate_y = (left + right) / 2, (bottom + top) / 2
follower = xm2.strips(4)
for x in (resistor_x, follower[1], follower[3]):
    cell.via1(x, a_y)
cell.via1(gate_x, gate_y)
cell.wire("Metal2", [(resistor_x, a_y), (gate_x, a_y), (gate_x, gate_y)], WIRE)
cell.label("a", "Metal2", (follower[3] + gate_x) / 2, a_y)

# b: XM1 drain, the gates of XM2, XC1 and XM8, and the drains of XM4
b_y = xm1.terminal("G")[3] + METAL1_SPACING + PAD
hold_gate_x, _ = xm8.centre("G")
b_right = xm6.terminal("G")[0] - METAL1_SPACING
cell.rect("Metal1", hold_gate_x - WIRE / 2, b_y - WIRE / 2, b_right, b_y + WIRE / 2)
cell.rect("Metal1", hold_gate_x - WIRE / 2, b_y, hold_gate_x + WIRE / 2, xm8.terminal("G")[3])
for device, last in ((xm2, "G2"), (xc1, "G3")):
    left, bottom, _, _ = device.terminal("G0")
    cell.rect("Metal1", left, bottom, device.terminal(last)[2], b_y + WIRE / 2)
drain_x, _ = xm1.centre("D")
riser(drain_x, xm1.terminal("D")[3] - PAD, b_y)
cell.label("b", "Metal1", xc1.centre("G1")[0], b_y)

# p: XM3 as a diode, the gates of XM3 to XM5, and the drains of XM2 and XM8
_, p_bottom, _, p_top = xm3.terminal("G0")
p_y = (p_bottom + p_top) / 2
cell.rect("Metal1", xm3.terminal("D0")[0], p_bottom, xm5.terminal("G7")[2], p_top)
for x in pmos_strips[xm3][0::2]:
    cell.rect("Metal1", x - STRIP / 2, p_bottom, x + STRIP / 2, xm3.terminal("D0")[1] + OVERLAP)
left, bottom, _, top = xm8.terminal("D")
cell.rect("Metal1", left, bottom, xm3.terminal("D0")[2], top)

mirror_x = min(pmos_strips[xm3][0::2], key=lambda x: abs(x - follower[2]))
channel_y = (b_y + p_y) / 2
for x in (follower[0], follower[2]):
    cell.via1(x, FOLLOWER_DRAIN_Y)
cell.via1(mirror_x, p_y)
cell.wire("Metal2", [(follower[0], FOLLOWER_DRAIN_Y), (follower[2], FOLLOWER_DRAIN_Y), (follower[2], channel_y),
                     (mirror_x, channel_y), (mirror_x, p_y)], WIRE)
cell.label("p", "Metal1", xm4.centre("G3")[0], p_y)

# drains of XM4 into b and of XM5 into VBN
for device in (xm4, xm5):
    places = pmos_strips[device][0::2]
    for x in places:
        cell.via1(x, PMOS_DRAIN_Y)
    cell.wire("Metal2", [(places[0], PMOS_DRAIN_Y), (places[-1], PMOS_DRAIN_Y)], WIRE)
riser(pmos_strips[xm4][4], b_y, PMOS_DRAIN_Y)

# VBN: XM6 as a diode, onto the Metal3 line through its lower gate contacts
vbn_x, vbn_y = xm6.centre("G")
riser(vbn_x, vbn_y, PMOS_DRAIN_Y, top_via=False)
left, bottom, right, top = lower_gate(xm6)
cell.stack((left + right) / 2, (bottom + top) / 2, "Metal1", "Metal3", top_pad=False)
drain = xm6.terminal("D")
cell.rect("Metal1", drain[0], bottom, left + OVERLAP, drain[1] + OVERLAP)

# start-up: XM7 between XC1 and XM6, drain to a source strip of XM5, source on b, gate on p
start = outline("nmos_w1_l1")
room = xm6.outline()[0] - xc1.outline()[2] - (start[2] - start[0])
xm7 = put("nmos_w1_l1", xc1.outline()[2] + room / 2, nmos_bottom)

drain_x, drain_y = xm7.centre("D")
source_x = max(x for x in pmos_strips[xm5][1::2] if x < drain_x)
cell.via1(drain_x, drain_y)
cell.via1(source_x, VDD_JOG_Y)
cell.wire("Metal2", [(drain_x, drain_y), (drain_x, VDD_JOG_Y)], WIRE)
cell.wire("Metal2", [(drain_x, VDD_JOG_Y), (source_x, VDD_JOG_Y)], 2 * PAD)

seed_x, seed_y = xm7.centre("S")
riser(seed_x, seed_y, b_y)

start_x, start_y = xm7.centre("G")
finger_x = min(x for x in (xm5.centre(f"G{k}")[0] for k in range(8)) if x > start_x)
cell.via1(start_x, start_y)
cell.via1(finger_x, p_y)
cell.wire("Metal2", [(start_x, start_y), (start_x, channel_y), (finger_x, channel_y), (finger_x, p_y)], WIRE)

cell.write()
