from skarv import template
from skarv.draw import VIA_ENCLOSURE, VIA_SIZE, Cell, size

CONVERTER = "skv_i2v"
PAIR = "skv_thr"
FRONT_SITES = 283
CONVERTER_SITES = 206
PAIR_SITES = 87
SITES = FRONT_SITES + CONVERTER_SITES + 3 * PAIR_SITES

PAD = VIA_SIZE / 2 + VIA_ENCLOSURE
WIRE = 0.20
STRIP = 0.26
OVERLAP = 0.05
METAL2_SPACING = 0.21
# Metal2 between a gate via and a Via2 above it, long enough for its least area (M2.d)
LANDING = 0.50

# Activ to Activ, wide enough for via pads on facing strips (M2.b)
GAP = 0.30

MIRROR = "pmos_w2_l05_nf48"
CASCODE = "pmos_w2_l05_nf8_gate_above"
DIODE = "pmos_w2_l15"
COMMON_GATE = "pmos_w2_l05_nf16"
COMPENSATION = "pmos_w2_l4_nf8"
LEFT_LOAD = "pmos_w2_l1_nf2"
RIGHT_LOAD = "pmos_w2_l1_nf3"
SINKS = "nmos_w4_l4_nf9"
CASCODE_BIAS = "nmos_w4_l4_nf2"
UNITS = "nmos_w4_l4_nf3"
STEERING = "nmos_w4_l05_nf16"
STACK = "nmos_w4_l1_nf8"
FOOT = "nmos_w4_l2_nf4"
INPUT = "nmos_w4_l1_nf2"
TURN = "nmos_w2_l1_nf2"
FINGERS = {MIRROR: 48, CASCODE: 8, COMMON_GATE: 16, COMPENSATION: 8, LEFT_LOAD: 2, RIGHT_LOAD: 3, SINKS: 9,
           CASCODE_BIAS: 2, UNITS: 3, STEERING: 16, STACK: 8, FOOT: 4, INPUT: 2, TURN: 2}

# horizontal Metal2 over the PMOS strips; nets leave the row downwards from OUTPUT_Y
OUTPUT_Y = 7.21
UPPER_Y = 7.71
DRAIN_Y = {"drain1": 8.71, "drain2": 8.21, "drain3": UPPER_Y}

# horizontal Metal2 over the NMOS strips; nets leave the row upwards from TOP_Y
TOP_Y = 4.35
MIDDLE_Y = 3.85
LOW_Y = 3.35
CHANNEL_Y = 5.40

# A via on a rail keeps its Metal2 pad half the Metal2 spacing from the edge, where the flipped
# row puts the mirror image of it.
VDD_VIA = template.CELL_HEIGHT - METAL2_SPACING / 2 - PAD


def track(k):
    return k * template.TRACK_PITCH


# Metal3 tracks. Tracks 3 to 5 stay free across the whole cell for the router to reach IN and OUT.
# No wire runs on the tracks either side of REF and OUT, to keep their coupling low.
TRACKS = {"REF": track(12), "into": track(14), "t1": track(14), "t2": track(15), "t3": track(17),
          "detect": track(17), "subtract": track(17), "gate": track(18), "OUT": track(20)}
PIN_BOTTOM = track(3) - 0.30
COLUMNS = {"IN": 2, "OUT": FRONT_SITES - 1}

cell = Cell("skv_mod4", sites=SITES)
cell.frame()


def strips(device):
    return device.strips(FINGERS[device.name] + 1)


def lane(places, y, reach=()):
    """Metal2 at y over vias on the strips at places, and on to the x in reach."""
    for x in places:
        cell.via1(x, y)
    ends = [*places, *reach]
    cell.rect("Metal2", min(ends) - PAD, y - PAD, max(ends) + PAD, y + PAD)


def riser(x, bottom, top):
    cell.wire("Metal2", [(x, bottom), (x, top)], WIRE)


def jog(points):
    cell.wire("Metal2", points, WIRE)


def gate_bar(device, first=None, last=None, cover=()):
    """Metal1 across the gate contacts first to last of a device, and on over the strips at cover; returns its
    (bottom, top)."""
    names = sorted((name for name in device.terminals if name.startswith("G")), key=lambda name: int(name[1:] or 0))
    names = names[first:None if last is None else last + 1]
    contacts = [device.terminal(name) for name in names]
    bottom, top = contacts[0][1], contacts[0][3]
    left = min([c[0] for c in contacts] + [x - STRIP / 2 for x in cover])
    right = max([c[2] for c in contacts] + [x + STRIP / 2 for x in cover])
    cell.rect("Metal1", left, bottom, right, top)
    return bottom, top


def gate_via(device, x):
    """Via1 on a gate bar at x, its pad on the side away from the channel."""
    _, bottom, _, top = device.terminal("G0" if "G0" in device.terminals else "G")
    y = bottom + PAD if bottom > device.outline()[3] else top - PAD
    cell.via1(x, y)
    return y


def diode(device, x, gate):
    """A strip at x joined on Metal1 to the gate contact beside it."""
    left, bottom, right, top = device.terminal(gate)
    strip_bottom, strip_top = device.drain()[1], device.drain()[3]
    if bottom > strip_top:
        cell.rect("Metal1", x - STRIP / 2, strip_top - OVERLAP, x + STRIP / 2, top)
    else:
        cell.rect("Metal1", x - STRIP / 2, bottom, x + STRIP / 2, strip_bottom + OVERLAP)
    cell.rect("Metal1", min(x, left), bottom, max(x, right), top)


def to_vbn(device, x):
    """A gate bar down to the VBN line at x."""
    y = gate_via(device, x)
    riser(x, template.VBN_CENTRE, y)
    cell.via("Via2", x, template.VBN_CENTRE, pads=["Metal2"])


def via2(x, y):
    cell.via("Via2", x, y, pads=[])


def metal3(y, places, reach=()):
    """Metal3 at y over Via2 at places, and on to the x in reach."""
    for x in places:
        via2(x, y)
    ends = [*places, *reach]
    cell.rect("Metal3", min(ends) - PAD, y - WIRE / 2, max(ends) + PAD, y + WIRE / 2)


def column(placed, net):
    left, _, right, _ = placed.pin(net)
    return (left + right) / 2


def patch(x, y, lane_y):
    """Metal2 from a lane at lane_y to cover a Via2 at y."""
    low, high = sorted((y, lane_y))
    cell.rect("Metal2", x - PAD, low - PAD, x + PAD, high + PAD)


# PMOS row, left to right: the input mirror XM1 to XM3 with their cascodes, the bias diode XM15 and
# XM33, the half unit XM38 and XM39, the common gate XM20, the compensation XM30, then the amplifier
# loads
pmos_bottom = template.PMOS_ACTIV_TOP - size(MIRROR)[1]
in_x = COLUMNS["IN"] * template.PIN_PITCH
mirror = cell.put(MIRROR, in_x + 0.54, pmos_bottom)
x = mirror.outline()[2] + GAP
cascodes = []
for _ in range(3):
    cascodes.append(cell.put(CASCODE, x, pmos_bottom))
    x = cascodes[-1].outline()[2] + GAP
xm11, xm12, xm13 = cascodes
xm15 = cell.put(DIODE, x, pmos_bottom)
xm33 = cell.put(DIODE, xm15.outline()[2] + GAP, pmos_bottom)
xm38 = cell.put(DIODE, xm33.outline()[2] + GAP, pmos_bottom)
xm39 = cell.put(DIODE, xm38.outline()[2] + GAP, pmos_bottom)
xm20 = cell.put(COMMON_GATE, xm39.outline()[2] + GAP, pmos_bottom)
xm30 = cell.put(COMPENSATION, xm20.outline()[2] + GAP, pmos_bottom)
left_load = cell.put(LEFT_LOAD, xm30.outline()[2] + GAP, pmos_bottom)
right_load = cell.put(RIGHT_LOAD, left_load.outline()[2] + GAP, pmos_bottom)

# XM36 reaches VDD on a Metal2 riser through the gap between XM13 and XM15, the one place in the
# PMOS row that no lane crosses.
vdd_x = strips(xm13)[-1] + PAD + METAL2_SPACING + WIRE / 2

# NMOS row: the sinks and the steering pair under the mirror and its cascodes, XM14 and XM34 under
# XM15 to XM39, the stack under XM20, then the amplifier under its loads. The amplifier's tail XM23
# shares one device with XM40 and XM41, whose strips are remainder, back, VSS and amp.
nmos_bottom = template.NMOS_ACTIV_BOTTOM
steering = cell.put(STEERING, vdd_x - 0.50 - size(STEERING)[0], nmos_bottom)
sinks = cell.put(SINKS, steering.outline()[0] - 0.50 - size(SINKS)[0], nmos_bottom)
cascode_bias = cell.put(CASCODE_BIAS, vdd_x + 0.70, nmos_bottom)
xm32 = cell.put(STACK, cascode_bias.outline()[2] + GAP, nmos_bottom)
xm31 = cell.put(STACK, xm32.outline()[2] + GAP, nmos_bottom)
foot = cell.put(FOOT, xm31.outline()[2] + GAP, nmos_bottom)

# the amplifier ends short of the drain of XM37, which runs down to VSS on Metal1 past the NMOS row
ground_x = strips(right_load)[3]
turn = cell.put(TURN, ground_x - 0.80 - size(TURN)[0], nmos_bottom + size(SINKS)[1] - size(TURN)[1])
xm22 = cell.put(INPUT, turn.outline()[0] - GAP - size(INPUT)[0], nmos_bottom)
xm21 = cell.put(INPUT, xm22.outline()[0] - GAP - size(INPUT)[0], nmos_bottom)
units = cell.put(UNITS, xm21.outline()[0] - GAP - size(UNITS)[0], nmos_bottom)

# the converter and the three pairs beside the front
front = template.width_of(FRONT_SITES)
converter = cell.instance(CONVERTER, front)
pairs = [cell.instance(PAIR, front + template.width_of(CONVERTER_SITES + k * PAIR_SITES)) for k in range(3)]

# VDD: mirror sources and the sources of the loads, XM15, XM33 and XM38, and all of XM30
vdd_top = template.VDD_BOTTOM + OVERLAP
for x in strips(mirror)[0::2]:
    cell.up(mirror, x, vdd_top)
for device in (xm15, xm33):
    cell.up(device, device.centre("S")[0], vdd_top)
cell.up(xm38, xm38.centre("D")[0], vdd_top)
for x in strips(xm30):
    cell.up(xm30, x, vdd_top)
cell.up(left_load, strips(left_load)[1], vdd_top)
cell.up(right_load, strips(right_load)[1], vdd_top)

# VSS: sources of the NMOS sinks, the stack and the amplifier
vss_top = template.VSS_TOP - OVERLAP
sink_strips = strips(sinks)
for x in sink_strips[0:3:2] + sink_strips[5::2]:
    cell.down(sinks, x, vss_top)
cell.down(cascode_bias, strips(cascode_bias)[1], vss_top)
for x in strips(foot)[0::2]:
    cell.down(foot, x, vss_top)
units_strips = strips(units)
cell.down(units, units_strips[2], vss_top)
cell.down(turn, strips(turn)[1], vss_top)

# XM37: gate and drain onto VSS, down past the end of the NMOS row
diode(right_load, ground_x, "G2")
_, _, _, g2_top = right_load.terminal("G2")
cell.rect("Metal1", ground_x - STRIP / 2, vss_top, ground_x + STRIP / 2, g2_top)

# VBN: the sink gate bars down to the Metal3 line
gate_bar(sinks)
to_vbn(sinks, (sink_strips[4] + sink_strips[5]) / 2)
gate_bar(cascode_bias, 0, 0)
to_vbn(cascode_bias, sum(strips(cascode_bias)[0:2]) / 2)
gate_bar(units)
to_vbn(units, units.centre("G1")[0])

# IN: the pin, the mirror gate bar and the drains of XM11
cell.signal_pin("IN", COLUMNS["IN"], PIN_BOTTOM, OUTPUT_Y + PAD)
gate_bar(mirror, cover=[in_x])
cell.rect("Metal2", in_x - PAD, gate_via(mirror, in_x) - PAD, in_x + PAD, OUTPUT_Y)
xm11_strips = strips(xm11)
lane(xm11_strips[1::2], OUTPUT_Y, [in_x])

# drain1 to drain3: mirror drains and cascode sources
mirror_strips = strips(mirror)
for index, device in enumerate(cascodes):
    net = f"drain{index + 1}"
    places = mirror_strips[16 * index + 1:16 * index + 16:2] + strips(device)[0::2]
    lane(places, DRAIN_Y[net])
    cell.label(net, "Metal2", places[4], DRAIN_Y[net])

# bias: the cascode gates on top, across to the drain of XM15, which is also its own gate and those
# of XM33, XM38 and XM39
_, bias_bottom, _, bias_top = xm11.terminal("G0")
cell.rect("Metal1", xm11.terminal("G0")[0], bias_bottom, xm15.terminal("D")[2], bias_top)
bias_strip = xm15.centre("D")[0]
cell.up(xm15, bias_strip, bias_top)
diode(xm15, bias_strip, "G")
cell.rect("Metal1", xm15.terminal("G")[0], xm15.terminal("G")[1], xm39.terminal("G")[2], xm15.terminal("G")[3])
bias_x = strips(cascode_bias)[0]
bias_y = gate_via(xm15, bias_x)
riser(bias_x, TOP_Y, bias_y)
cell.via1(bias_x, TOP_Y)

# stand: XM38 into XM39 on Metal1 across the gap
stand_left, stand_bottom, _, stand_top = xm38.terminal("S")
stand_y = (stand_bottom + stand_top) / 2
cell.rect("Metal1", stand_left, stand_y - STRIP / 2, xm39.terminal("D")[2], stand_y + STRIP / 2)

# cascode: XM33's drain into the gate bar of XM34, XM32 and XM31, which XM34 takes as a diode
cascode_strip = xm33.centre("D")[0]
cascode_bottom, _ = gate_bar(cascode_bias, 1, 1)
cell.rect("Metal1", cascode_bias.terminal("G1")[0], cascode_bottom, xm31.terminal("G7")[2],
          cascode_bias.terminal("G1")[3])
diode(cascode_bias, strips(cascode_bias)[2], "G1")
cell.via1(cascode_strip, OUTPUT_Y)
landing_x = cascode_bias.centre("G1")[0] - 1.0
landing_y = gate_via(cascode_bias, landing_x)
jog([(cascode_strip, OUTPUT_Y), (cascode_strip, CHANNEL_Y), (landing_x, CHANNEL_Y), (landing_x, landing_y)])

# detect: XM12's drains, the gates of XM18, and XM4 and XM16 in the sinks
xm12_strips = strips(xm12)
lane(xm12_strips[1::2], OUTPUT_Y)
steering_strips = strips(steering)
gate_bar(steering, 0, 7)
detect_x = xm12_strips[5]
riser(detect_x, gate_via(steering, detect_x), OUTPUT_Y)
lane(sink_strips[1:4:2], LOW_Y)
detect_drop = sink_strips[3]
cell.via("Via2", detect_drop, LOW_Y, pads=["Metal3"])
cell.wire("Metal3", [(detect_drop, LOW_Y), (detect_drop, TRACKS["detect"])], WIRE)
patch(xm12_strips[1], TRACKS["detect"], OUTPUT_Y)
metal3(TRACKS["detect"], [xm12_strips[1]], [detect_drop])
cell.label("detect", "Metal2", xm12_strips[3], OUTPUT_Y)

# sink: the steering pair's tail strips and XM19 in the sinks
lane(steering_strips[0::2], LOW_Y, [sink_strips[6]])
cell.via1(sink_strips[6], LOW_Y)
cell.via1(sink_strips[8], LOW_Y)
cell.label("sink", "Metal2", steering_strips[8], LOW_Y)

# XM36: drains up to VDD, gates on REF
lane(steering_strips[9:16:2], MIDDLE_Y, [vdd_x])
riser(vdd_x, MIDDLE_Y, VDD_VIA)
cell.via1(vdd_x, VDD_VIA)
gate_bar(steering, 8, 15)

# subtract: XM13's drains, XM18's drains, XM39's drain, the sources of XM20 and the gates of XM21
xm13_strips = strips(xm13)
lane(xm13_strips[1::2], OUTPUT_Y)
lane(steering_strips[1:8:2], TOP_Y, [xm13_strips[1]])
riser(xm13_strips[1], TOP_Y, OUTPUT_Y)
xm20_strips = strips(xm20)
lane([xm39.centre("S")[0]] + xm20_strips[0::2], OUTPUT_Y)
xm21_strips = strips(xm21)
gate_bar(xm21)
subtract_drop = xm21.centre("G0")[0]
subtract_y = gate_via(xm21, subtract_drop)
riser(subtract_drop, subtract_y, TRACKS["subtract"] + PAD)
patch(xm13_strips[7], TRACKS["subtract"], OUTPUT_Y)
patch(xm20_strips[0], TRACKS["subtract"], OUTPUT_Y)
metal3(TRACKS["subtract"], [xm13_strips[7], xm20_strips[0], subtract_drop])
cell.label("subtract", "Metal2", xm13_strips[3], OUTPUT_Y)

# remainder: XM20's drains over XM30 and down to the gates of XM5 and XM6, and the drains of XM31
# and XM40
foot_strips = strips(foot)
gate_bar(foot)
remainder_x = foot.centre("G2")[0]
lane(xm20_strips[1::2], UPPER_Y, [remainder_x])
riser(remainder_x, gate_via(foot, remainder_x), UPPER_Y)
xm31_strips = strips(xm31)
entry_x = foot.centre("G0")[0]
lane(xm31_strips[1::2] + units_strips[:1], TOP_Y)
riser(entry_x, TOP_Y, gate_via(foot, entry_x))
cell.label("remainder", "Metal2", remainder_x, UPPER_Y)

# foot and copy: the sources of XM31 and XM32 to the drains of XM5 and XM6
lane(xm31_strips[0::2] + foot_strips[1:2], MIDDLE_Y)
cell.label("foot", "Metal2", xm31_strips[2], MIDDLE_Y)
lane(strips(xm32)[0::2] + foot_strips[3:4], LOW_Y)
cell.label("copy", "Metal2", foot_strips[3], LOW_Y)

# into: XM32's drains up to the track, over to the converter's IN
xm32_strips = strips(xm32)
into_x = xm32_strips[4]
lane(xm32_strips[1::2], TOP_Y, [into_x])
riser(into_x, TOP_Y, TRACKS["into"] + PAD)
metal3(TRACKS["into"], [into_x, column(converter, "IN")])
cell.label("into", "Metal3", into_x, TRACKS["into"])

# gate: XM20 and XM30 on one gate bar, XM27's drain, XM37's source and XM29's drain
left, gate_bottom, _, gate_top = xm20.terminal("G0")
cell.rect("Metal1", left, gate_bottom, xm30.terminal("G7")[2], gate_top)
right_strips = strips(right_load)
gate_x = xm30.outline()[2] - 0.80
gate_y = gate_via(xm30, gate_x)
riser(gate_x, gate_y, TRACKS["gate"] + PAD)
gate_strip = right_strips[2]
turn_strips = strips(turn)
cell.via1(gate_strip, UPPER_Y)
cell.via1(turn_strips[2], TOP_Y)
cell.rect("Metal2", gate_strip - PAD, TRACKS["gate"] - PAD, turn_strips[2] + WIRE / 2, UPPER_Y + PAD)
jog([(turn_strips[2], TOP_Y), (turn_strips[2], UPPER_Y), (gate_strip, UPPER_Y)])
metal3(TRACKS["gate"], [gate_x, gate_strip])
cell.label("gate", "Metal2", gate_x, gate_y)

# left: XM21's drains up to XM24, a diode, and the gate of XM26
left_strips = strips(left_load)
_, left_top = gate_bar(left_load)
diode(left_load, left_strips[0], "G0")
lane(xm21_strips[0::2], TOP_Y)
left_y = left_top - PAD
cell.via1(left_strips[0], left_y)
jog([(xm21_strips[2], TOP_Y), (xm21_strips[2], CHANNEL_Y), (left_strips[0], CHANNEL_Y), (left_strips[0], left_y)])

# right: XM22's drains up to XM25, a diode, and the gate of XM27
gate_bar(right_load, 0, 1)
diode(right_load, right_strips[0], "G0")
xm22_strips = strips(xm22)
lane(xm22_strips[0::2], TOP_Y)
right_y = left_y
cell.via1(right_strips[0], right_y)
jog([(xm22_strips[2], TOP_Y), (xm22_strips[2], CHANNEL_Y), (right_strips[0], CHANNEL_Y), (right_strips[0], right_y)])

# turn: XM26's drain down to XM28, a diode, and the gate of XM29
gate_bar(turn)
diode(turn, turn_strips[0], "G0")
turn_x = turn.centre("G0")[0]
turn_y = gate_via(turn, turn_x)
cell.via1(left_strips[2], OUTPUT_Y)
jog([(left_strips[2], OUTPUT_Y), (turn_x, OUTPUT_Y), (turn_x, turn_y)])

# amp: the sources of XM21 and XM22 and the drain of XM23
lane([units_strips[3], xm21_strips[1], xm22_strips[1]], MIDDLE_Y)
cell.label("amp", "Metal2", xm21_strips[1], MIDDLE_Y)

# REF: the gates of XM36 and XM22, the converter's REF and the pairs' REF
gate_bar(xm22)
ref_places = [steering.centre("G12")[0], xm22.centre("G1")[0]]
for x in ref_places:
    y = gate_via(steering if x < vdd_x else xm22, x)
    cell.rect("Metal2", x - PAD, y - PAD, x + PAD, y - PAD + LANDING)
metal3(TRACKS["REF"], ref_places + [column(converter, "REF")] + [column(pair, "REF") for pair in pairs])

# t1 to t3: the converter's outputs into the pairs
for pair, output in zip(pairs, ("T1", "T2", "T3")):
    metal3(TRACKS[output.lower()], [column(converter, output), column(pair, "IN")])

# OUT: the pairs' outputs and the cell's pin; OUT_N of each pair onto VDD
out_x = COLUMNS["OUT"] * template.PIN_PITCH
cell.signal_pin("OUT", COLUMNS["OUT"], PIN_BOTTOM, TRACKS["OUT"] + PAD)
metal3(TRACKS["OUT"], [out_x] + [column(pair, "OUT") for pair in pairs])
for pair in pairs:
    x, top = column(pair, "OUT_N"), pair.pin("OUT_N")[3]
    riser(x, top - WIRE, VDD_VIA + PAD - WIRE / 2)
    cell.via1(x, VDD_VIA)

cell.write()
