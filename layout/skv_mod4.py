import klayout.db as db

from skarv import template
from skarv.draw import CELLS, VIA_ENCLOSURE, VIA_SIZE, Cell, layer_of, size

CONVERTER = "skv_i2v"
PAIR = "skv_thr"


def sites_of_cell(name):
    """Sites across the boundary of another Skarv cell as built."""
    path = CELLS / f"{name}.gds"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run 'make {path}'")
    layout = db.Layout()
    layout.read(str(path))
    boundary = layout.cell(name).bbox_per_layer(layout.layer(*layer_of(f"{template.BOUNDARY_LAYER}.boundary")))
    return template.sites_of(boundary.width() * layout.dbu)


# The converter and the pairs are placed as built, so their widths come from their GDS.
FRONT_SITES = 570
CONVERTER_SITES = sites_of_cell(CONVERTER)
PAIR_SITES = sites_of_cell(PAIR)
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

MIRROR = "pmos_w2_l1_nf96"
CASCODE = "pmos_w2_l1_nf16_gate_above"
DIODE = "pmos_w2_l15"
COMMON_GATE = "pmos_w2_l05_nf16"
COMPENSATION = "pmos_w2_l4_nf8"
LEFT_LOAD = "pmos_w2_l1_nf2"
RIGHT_LOAD = "pmos_w2_l1_nf3"
SINKS = "nmos_w4_l4_nf9"
UNIT = "nmos_w4_l4"
CASCODE_DIODE = "nmos_w2_l4"
FEED = "nmos_w4_l1"
UNITS = "nmos_w4_l4_nf3"
STEERING = "nmos_w4_l05_nf16"
STACK = "nmos_w4_l2_nf8"
FOOT = "nmos_w4_l4_nf8"
INPUT = "nmos_w4_l1_nf2"
TURN = "nmos_w2_l1_nf2"
FINGERS = {MIRROR: 96, CASCODE: 16, COMMON_GATE: 16, COMPENSATION: 8, LEFT_LOAD: 2, RIGHT_LOAD: 3, SINKS: 9,
           UNITS: 3, STEERING: 16, STACK: 8, FOOT: 8, INPUT: 2, TURN: 2}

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
TRACKS = {"cascode": track(10), "REF": track(12), "into": track(14), "t1": track(14), "remainder": track(15),
          "t2": track(15), "t3": track(17), "subtract": track(17), "gate": track(18), "OUT": track(20)}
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


def join_gates(first, last):
    """Metal1 from the first gate contact of one device to the last of another, across those between."""
    names = [name for name in last.terminals if name.startswith("G")]
    right = last.terminal(max(names, key=lambda name: int(name[1:] or 0)))[2]
    left, bottom, _, top = first.terminal("G0" if "G0" in first.terminals else "G")
    cell.rect("Metal1", left, bottom, right, top)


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


# PMOS row, left to right: the input mirror XM1 to XM3, their cascodes, the bias diode XM15 and
# XM33, the half units XM40, XM38 and XM39, the common gate XM20, the compensation XM30, then the
# amplifier loads
pmos_bottom = template.PMOS_ACTIV_TOP - size(MIRROR)[1]
in_x = COLUMNS["IN"] * template.PIN_PITCH
mirror = cell.put(MIRROR, in_x + 0.54, pmos_bottom)
row = []
x = mirror.outline()[2] + GAP
for name in [CASCODE] * 3 + [DIODE] * 5 + [COMMON_GATE, COMPENSATION, LEFT_LOAD, RIGHT_LOAD]:
    row.append(cell.put(name, x, pmos_bottom))
    x = row[-1].outline()[2] + GAP
xm11, xm12, xm13, xm15, xm33, xm40, xm38, xm39, xm20, xm30, left_load, right_load = row
cascodes = [xm11, xm12, xm13]

# XM36 reaches VDD on a Metal2 riser through the gap between XM13 and XM15, the one place in the
# PMOS row that no lane crosses.
vdd_x = strips(xm13)[-1] + PAD + METAL2_SPACING + WIRE / 2

# NMOS row: M5 and its copy in one device and their cascodes under the mirror, then the sinks and
# the steering pair up to the VDD riser. Past it come XM14, XM34 and XM42 under the bias diode and
# the half units, the amplifier's tail XM23 in one device with XM43 and XM44 (strips feed,
# feed_half, VSS and amp), and the amplifier under its loads.
nmos_bottom = template.NMOS_ACTIV_BOTTOM
nmos_top = nmos_bottom + size(UNIT)[1]
steering = cell.put(STEERING, vdd_x - 0.50 - size(STEERING)[0], nmos_bottom)
sinks = cell.put(SINKS, steering.outline()[0] - 0.50 - size(SINKS)[0], nmos_bottom)
xm32 = cell.put(STACK, sinks.outline()[0] - GAP - size(STACK)[0], nmos_bottom)
xm31 = cell.put(STACK, xm32.outline()[0] - GAP - size(STACK)[0], nmos_bottom)
foot = cell.put(FOOT, xm31.outline()[0] - GAP - size(FOOT)[0], nmos_bottom)
xm14 = cell.put(UNIT, vdd_x + 0.70, nmos_bottom)
xm34 = cell.put(CASCODE_DIODE, xm14.outline()[2] + GAP, nmos_top - size(CASCODE_DIODE)[1])
xm42 = cell.put(FEED, xm34.outline()[2] + GAP, nmos_bottom)
units = cell.put(UNITS, xm42.outline()[2] + GAP, nmos_bottom)

# the amplifier ends short of the drain of XM37, which runs down to VSS on Metal1 past the NMOS row
ground_x = strips(right_load)[3]
turn = cell.put(TURN, ground_x - 0.80 - size(TURN)[0], nmos_top - size(TURN)[1])
xm22 = cell.put(INPUT, turn.outline()[0] - GAP - size(INPUT)[0], nmos_bottom)
xm21 = cell.put(INPUT, xm22.outline()[0] - GAP - size(INPUT)[0], nmos_bottom)
if units.outline()[2] + GAP > xm21.outline()[0] or right_load.outline()[2] + GAP > template.width_of(FRONT_SITES):
    raise SystemExit(f"the front needs more than {FRONT_SITES} sites")

# the converter and the three pairs beside the front
front = template.width_of(FRONT_SITES)
converter = cell.instance(CONVERTER, front)
pairs = [cell.instance(PAIR, front + template.width_of(CONVERTER_SITES + k * PAIR_SITES)) for k in range(3)]

# VDD: mirror sources, the sources of the loads, XM15, XM33 and the half units, and all of XM30
vdd_top = template.VDD_BOTTOM + OVERLAP
mirror_strips = strips(mirror)
for x in mirror_strips[0::2]:
    cell.up(mirror, x, vdd_top)
for device in (xm15, xm33, xm40, xm38):
    cell.up(device, device.centre("S")[0], vdd_top)
cell.up(xm39, xm39.centre("D")[0], vdd_top)
for x in strips(xm30):
    cell.up(xm30, x, vdd_top)
cell.up(left_load, strips(left_load)[1], vdd_top)
cell.up(right_load, strips(right_load)[1], vdd_top)

# VSS: sources of the NMOS sinks, M5 and its copy, XM14, XM34 and the amplifier
vss_top = template.VSS_TOP - OVERLAP
sink_strips = strips(sinks)
for x in sink_strips[0:3:2] + sink_strips[5::2]:
    cell.down(sinks, x, vss_top)
foot_strips = strips(foot)
for x in foot_strips[0::2]:
    cell.down(foot, x, vss_top)
for device in (xm14, xm34):
    cell.down(device, device.centre("S")[0], vss_top)
units_strips = strips(units)
cell.down(units, units_strips[2], vss_top)
cell.down(turn, strips(turn)[1], vss_top)

# XM37: gate and drain onto VSS, down past the end of the NMOS row
diode(right_load, ground_x, "G2")
_, _, _, g2_top = right_load.terminal("G2")
cell.rect("Metal1", ground_x - STRIP / 2, vss_top, ground_x + STRIP / 2, g2_top)

# VBN: the gates of the sinks, XM14 and the units down to the Metal3 line
gate_bar(sinks)
to_vbn(sinks, (sink_strips[4] + sink_strips[5]) / 2)
to_vbn(xm14, xm14.centre("G")[0] + 1.0)
gate_bar(units)
to_vbn(units, units.centre("G1")[0])

# IN: the pin, the mirror gate bar and the drains of XM11
cell.signal_pin("IN", COLUMNS["IN"], PIN_BOTTOM, OUTPUT_Y + PAD)
gate_bar(mirror, cover=[in_x])
cell.rect("Metal2", in_x - PAD, gate_via(mirror, in_x) - PAD, in_x + PAD, OUTPUT_Y)
lane(strips(xm11)[1::2], OUTPUT_Y, [in_x])

# drain1 to drain3: mirror drains by groups of 32 fingers and cascode sources
for index, device in enumerate(cascodes):
    net = f"drain{index + 1}"
    places = mirror_strips[32 * index + 1:32 * index + 32:2] + strips(device)[0::2]
    lane(places, DRAIN_Y[net])
    cell.label(net, "Metal2", places[4], DRAIN_Y[net])

# bias: the cascode gates on top, across to the drain of XM15, which is also its own gate and that
# of XM33, and down to the drain of XM14
_, bias_bottom, _, bias_top = xm11.terminal("G0")
cell.rect("Metal1", xm11.terminal("G0")[0], bias_bottom, xm15.terminal("D")[2], bias_top)
bias_strip = xm15.centre("D")[0]
cell.up(xm15, bias_strip, bias_top)
diode(xm15, bias_strip, "G")
join_gates(xm15, xm33)
bias_x = xm14.centre("D")[0]
riser(bias_x, TOP_Y, gate_via(xm15, bias_x))
cell.via1(bias_x, TOP_Y)

# stand: XM38 as a diode, the gates of XM40 and XM39, and the drain of XM42
join_gates(xm40, xm39)
diode(xm38, xm38.centre("D")[0], "G")
stand_x = xm42.centre("D")[0]
riser(stand_x, TOP_Y, gate_via(xm39, stand_x))
cell.via1(stand_x, TOP_Y)
cell.label("stand", "Metal2", stand_x, CHANNEL_Y)

# feed: the source of XM42 into the drain of XM43
lane([xm42.centre("S")[0], units_strips[0]], LOW_Y)
cell.label("feed", "Metal2", units_strips[0], LOW_Y)

# cascode: XM33's drain down to the Metal3 line, which joins the gates of XM31 and XM32 to XM34,
# a diode that shares its gate bar with XM42
cascode_strip = xm33.centre("D")[0]
cell.via1(cascode_strip, OUTPUT_Y)
riser(cascode_strip, TRACKS["cascode"] - PAD, OUTPUT_Y)
xm34_strip = xm34.centre("D")[0]
diode(xm34, xm34_strip, "G")
join_gates(xm34, xm42)
cell.stack(xm34_strip, TRACKS["cascode"], "Metal1", "Metal3", top_pad=False)
xm32_strips = strips(xm32)
join_gates(xm31, xm32)
cascode_x = xm32_strips[0] + 1.0
riser(cascode_x, TRACKS["cascode"] - PAD, gate_via(xm32, cascode_x))
metal3(TRACKS["cascode"], [cascode_x, cascode_strip], [xm34_strip])
cell.label("cascode", "Metal3", cascode_strip, TRACKS["cascode"])

# detect: XM12's drains, the gates of XM18, and XM4 and XM16 in the sinks
steering_strips = strips(steering)
detect_x = sink_strips[3]
lane(strips(xm12)[1::2], OUTPUT_Y, [detect_x])
lane(sink_strips[1:4:2], LOW_Y)
riser(detect_x, LOW_Y, OUTPUT_Y)
gate_bar(steering, 0, 7)
detect_gate = steering.centre("G0")[0]
jog([(detect_x, CHANNEL_Y), (detect_gate, CHANNEL_Y), (detect_gate, gate_via(steering, detect_gate))])
cell.label("detect", "Metal2", detect_x, CHANNEL_Y)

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
subtract_x = next(x for x in xm13_strips[1::2] if x > steering_strips[1])
lane(steering_strips[1:8:2], TOP_Y, [subtract_x])
riser(subtract_x, TOP_Y, OUTPUT_Y)
xm20_strips = strips(xm20)
lane([xm39.centre("S")[0]] + xm20_strips[0::2], OUTPUT_Y)
xm21_strips = strips(xm21)
gate_bar(xm21)
subtract_drop = xm21.centre("G0")[0]
subtract_y = gate_via(xm21, subtract_drop)
riser(subtract_drop, subtract_y, TRACKS["subtract"] + PAD)
patch(xm13_strips[15], TRACKS["subtract"], OUTPUT_Y)
patch(xm20_strips[0], TRACKS["subtract"], OUTPUT_Y)
metal3(TRACKS["subtract"], [xm13_strips[15], xm20_strips[0], subtract_drop])
cell.label("subtract", "Metal2", xm13_strips[3], OUTPUT_Y)

# remainder: XM20's drains over XM30 and down to the Metal3 line, which crosses to the gates of XM5
# and XM6 and the drains of XM31
remainder_x = xm30.outline()[0] + 1.0
lane(xm20_strips[1::2], UPPER_Y, [remainder_x])
riser(remainder_x, TRACKS["remainder"] - PAD, UPPER_Y)
gate_bar(foot)
entry_x = foot.centre("G7")[0]
gate_via(foot, entry_x)
lane(strips(xm31)[1::2], TOP_Y, [entry_x])
riser(entry_x, TOP_Y, TRACKS["remainder"] + PAD)
metal3(TRACKS["remainder"], [entry_x, remainder_x])
cell.label("remainder", "Metal2", remainder_x, UPPER_Y)

# foot and copy: the sources of XM31 and XM32 to the drains of XM5 and XM6, which take the outer
# and the inner strips of their device
lane(strips(xm31)[0::2] + foot_strips[1::6], MIDDLE_Y)
cell.label("foot", "Metal2", foot_strips[1], MIDDLE_Y)
lane(xm32_strips[0::2] + foot_strips[3:6:2], LOW_Y)
cell.label("copy", "Metal2", foot_strips[3], LOW_Y)

# into: XM32's drains and XM40's drain on the track, over to the converter's IN
into_x = xm32_strips[-2]
lane(xm32_strips[1::2], TOP_Y)
riser(into_x, TOP_Y, TRACKS["into"] + PAD)
into_strip = xm40.centre("D")[0]
cell.via1(into_strip, OUTPUT_Y)
riser(into_strip, TRACKS["into"] - PAD, OUTPUT_Y)
metal3(TRACKS["into"], [into_x, into_strip, column(converter, "IN")])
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
