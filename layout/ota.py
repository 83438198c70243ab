# ota layout, written to $gds, with a picture to $png when given
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

# device sizes from the schematic (kind, total width, length and fingers, in um)
# The twin of each device (XM2, XM4, XM4C, XM5, XM8, XMQ2, XMQ4) takes the same entry.
MOS = {
    "XM0": ("pmos", 144, 0.5, 36),
    "XM1": ("pmos", 91, 0.5, 13),
    "XM3": ("nmos", 36, 1.0, 8),
    "XM3C": ("nmos", 36, 0.5, 8),
    "XMR": ("nmos", 2, 0.13, 1),
    "XM6": ("nmos", 112, 1.0, 28),
    "XM7": ("pmos", 128, 0.5, 32),
    "XMQ1": ("nmos", 0.5, 0.13, 1),
    "XMQ3": ("pmos", 4, 0.13, 2),
}
RHIGH = (0.5, 170.0)        # XRL1 and XRL2, width and length
RPPD = (1.0, 1.5)           # XRZ1 and XRZ2
CAPS = {"XCL1": 25.8, "XCC1": 61.1, "XCO1": 40.8}

# input pair in two rows of fingers, A for XM1 (inp) and B for XM2 (inn)
# Row b is row a with the sides swapped, so both devices share one centroid. With an odd
# count (13 a side) row a holds one A more, which leaves the centroids 1/13 of the row
# pitch apart vertically. A dummy closes each row at either end.
PAIR_FINGERS = MOS["XM1"][3]
PAIR_ROWS = [("ABBA" * PAIR_FINGERS)[:PAIR_FINGERS], ("BAAB" * PAIR_FINGERS)[:PAIR_FINGERS]]
PAIR_GATE = {"A": "inp", "B": "inn"}

# first-stage output that each finger's drain joins, row by row
FINGER_DRAINS = [[{"A": "d1", "B": "d2"}[side] for side in row] for row in PAIR_ROWS]

# nets of the P half and their twins on the N half, which is its mirror image about x = 0
OWN = {"d1": "d2", "outp": "outn", "z1": "z2", "s3": "s4", "inp": "inn"}
OWN.update({value: key for key, value in list(OWN.items())})

# rules and drawing sizes, um
TRACK = 0.36            # Metal2 tracks, narrow enough for the plain 0.21 um space
RISER = 0.36            # Metal3 joins between tracks
PAD = 0.29              # Metal1 around a Via1
CUT = 0.19
TRACK_END = 0.3
PAIR_PITCH = 1.76       # single-finger pair devices, one Activ each
UNIT_GAP = 0.7          # Activ to Activ between load and cascode units
DEVICE_GAP = 2.0
TAP = 1.0               # width of every tap strip
TAP_GAP = 0.6           # device Activ to tap Activ
WELL = 0.31             # NWell beyond P+ Activ
WELL_SPACE = 2.0        # vdd well to tail well, NW.b1 asks 1.8
PLATE = 0.6             # Metal5 around a MIM, from the PCell
STACK_TOP = 0.82        # half the TopMetal1 pad of a via stack
# Each bend of a rhigh counts 1.179 um in the kit's LVS and 2 weff / kappa + ps = 0.677 um
# in its model. The stripes split the difference, so both land 0.9 % from the schematic.
BEND = (1.179 + 0.677) / 2

drawing = Drawing("ota")


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(layer, x1, y1, x2, y2):
    drawing.box(layer, snap(x1), snap(y1), snap(x2), snap(y2))


def place(cell, x, y, **turn):
    drawing.place(cell, snap(x), snap(y), **turn)


def twin(net):
    return OWN.get(net, net)


def both_box(layer, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    box(layer, -x1, y1, -x2, y2)


def both_place(cell, x, y, rotation=0):
    place(cell, x, y, rotation=rotation)
    place(cell, -x, y, rotation=(180 - rotation) % 360, mirror=True)


# Metal2 tracks grow over every point landed on them and are drawn at the end. A shared
# net landed from both halves at one height (cmc under XM7 and XM8) stays two tracks.
tracks = {}


def land(net, y, x, side=None):
    key = (net, snap(y), None if net in OWN else side)
    span = tracks.setdefault(key, [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


def via1(x, y):
    box("Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    box("Via1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def via2(x, y):
    box("Via2", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def drop(net, x, y, sided=True):
    """Via1 from Metal1 at (x, y) to the net's track at y, on both halves when sided."""
    via1(x, y)
    if not sided:
        land(net, y, x)
        return
    land(net, y, x, "P")
    via1(-x, y)
    land(twin(net), y, -x, "N")


def riser(net, x, ys, sided=True, join=False, reach=None):
    """Metal3 at x across the net's tracks at ys, with a Via2 on each.

    join lands both halves on one shared track, and reach runs on to a via stack."""
    ends = list(ys) + ([reach] if reach is not None else [])
    for sign, side in (((1, "P"), (-1, "N")) if sided else ((1, None),)):
        name = net if sign == 1 else twin(net)
        box("Metal3", sign * x - RISER / 2, min(ends) - 0.2, sign * x + RISER / 2, max(ends) + 0.2)
        for y in ys:
            via2(sign * x, y)
            land(name, y, sign * x, None if join else side)


def columns(cell, layer, x):
    """Centres of a placed device's Metal1 strips or poly fingers, left to right."""
    return sorted({snap(x + (shape.left + shape.right) / 2)
                   for shape in drawing.shapes(cell, layer)})


def width(cell):
    return max(shape.right for shape in drawing.shapes(cell, "Activ"))


def gate_strap(fingers, length, edge, sign, sided=True):
    """Poly strap past the finger ends, below for sign -1, and the height of its Metal1 bar."""
    half = max(length / 2, 0.15)
    draw = both_box if sided else box
    draw("GatPoly", fingers[0] - half, edge, fingers[-1] + half, edge + sign * 0.42)
    for x in fingers:
        draw("Cont", x - 0.08, edge + sign * 0.13, x + 0.08, edge + sign * 0.29)
    draw("Metal1", fingers[0] - 0.16, edge + sign * 0.065, fingers[-1] + 0.16, edge + sign * 0.355)
    return edge + sign * 0.21


def mos(name):
    """Kind, finger width, length and finger count."""
    kind, total, length, fingers = MOS[name]
    return kind, total / fingers, length, fingers


def device(name, fingers=None):
    kind, finger, length, count = mos(name)
    count = fingers or count
    return drawing.pcell(kind, w=f"{finger * count:.3f}u", l=f"{length}u", ng=str(count))


def units(name):
    """Two-finger units where the count allows, and their order for a matched pair."""
    fingers = 2 if mos(name)[3] % 2 == 0 else 1
    count = mos(name)[3] // fingers
    return device(name, fingers), ("ABBA" * count)[:2 * count]


def tap(kind, x1, y1, x2, y2):
    """A tap strip filling the box, with its Metal1."""
    cell = drawing.pcell(kind, w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")
    place(cell, x1, y1)
    return cell


# Row 1 in the vdd well, XM7 and XM8 outside and the tail XM0 between them

_, finger7, length7, _ = mos("XM7")
_, finger0, length0, _ = mos("XM0")
load = device("XM7")
tail = device("XM0")
centre_half = snap(width(tail) / 2)
load_right = snap(-centre_half - DEVICE_GAP)
load_left = load_right - width(load)
both_place(load, load_left, 0)
place(tail, -centre_half, 0)

ntap_bottom = max(finger7, finger0) + TAP_GAP
Y_OUT1 = snap(finger7 / 2)
Y_TAIL1 = snap(finger0 / 2)

for index, x in enumerate(columns(load, "Metal1", load_left)):
    if index % 2 == 0:
        both_box("Metal1", x - 0.08, finger7, x + 0.08, ntap_bottom + 0.5)
    else:
        drop("outp", x, Y_OUT1)
for index, x in enumerate(columns(tail, "Metal1", -centre_half)):
    if index % 2 == 0:
        box("Metal1", x - 0.08, finger0, x + 0.08, ntap_bottom + 0.5)
    else:
        drop("tail", x, Y_TAIL1, sided=False)

fingers = columns(load, "GatPoly", load_left)
Y_GATE1 = gate_strap(fingers, length7, -0.18, -1)
for x in columns(load, "Metal1", load_left)[1:-1]:
    drop("cmc", x, Y_GATE1)
fingers = columns(tail, "GatPoly", -centre_half)
gate_strap(fingers, length0, -0.18, -1, sided=False)
for x in columns(tail, "Metal1", -centre_half)[1:-1]:
    drop("vbp", x, Y_GATE1, sided=False)

tap("ntap1", load_left - 1.0, ntap_bottom, -load_left + 1.0, ntap_bottom + TAP)
Y_VDD = ntap_bottom + TAP / 2
vdd_well_bottom = -WELL
box("NWell", load_left - 1.0 - WELL, vdd_well_bottom, -load_left + 1.0 + WELL,
    ntap_bottom + TAP + WELL)
Y_CMC = ntap_bottom + TAP + 0.8

# Row 2, outer columns: second stage XM6 and XM5, sources up into a ptap strip

_, finger6, length6, _ = mos("XM6")
stage = device("XM6")
stage_right = load_right
stage_left = stage_right - width(stage)
ptap_top = Y_GATE1 - 1.2
ptap_bottom = ptap_top - TAP
row2_top = ptap_bottom - TAP_GAP
row2_bottom = row2_top - finger6
both_place(stage, stage_left, row2_bottom)
tap_cell = drawing.pcell("ptap1", w=f"{width(stage):.2f}u", l=f"{TAP}u")
both_place(tap_cell, stage_left, ptap_bottom)
Y_VSS2 = ptap_bottom + TAP / 2
Y_DRAIN2 = snap(row2_bottom + finger6 / 2)

for index, x in enumerate(columns(stage, "Metal1", stage_left)):
    if index % 2 == 0:
        both_box("Metal1", x - 0.08, row2_top - 0.1, x + 0.08, ptap_bottom + 0.5)
    else:
        drop("outp", x, Y_DRAIN2)
fingers = columns(stage, "GatPoly", stage_left)
Y_GATE2 = gate_strap(fingers, length6, row2_bottom - 0.18, -1)
for x in columns(stage, "Metal1", stage_left)[1:-1]:
    drop("d1", x, Y_GATE2)

# Row 2, middle: input pair in its own well on tail

_, pair_finger, pair_length, _ = mos("XM1")
single = drawing.pcell("pmos", w=f"{pair_finger:.3f}u", l=f"{pair_length}u", ng="1")
slots = PAIR_FINGERS + 2
pair_left = snap(-(slots * PAIR_PITCH - (PAIR_PITCH - width(single))) / 2)
pair_right = -pair_left
# Track heights from each row's gate end, over the fingers in shares of their width and
# past the gate heads in um. The rows swap the inner and outer tracks of d1 and d2, and of
# inp and inn, so that each net of a pair sees the neighbours of its twin.
PAIR_TRACKS = [{"d2": 1 / 6, "d1": 3 / 6, "tail": 5 / 6},
               {"d1": 1 / 6, "d2": 3 / 6, "tail": 5 / 6}]
GATE_TRACKS = [{"inp": 1.1, "inn": 1.8}, {"inn": 1.1, "inp": 1.8}]
GATE_REACH = max(GATE_TRACKS[0].values())
row_a_top = vdd_well_bottom - WELL_SPACE - GATE_REACH - 0.6
row_a_bottom = row_a_top - pair_finger
row_b_top = row_a_bottom - 1.2
row_b_bottom = row_b_top - pair_finger
pair_tracks = {}


def gate_head(x, edge, sign):
    """Poly, contact and Metal1 pad past the end of one finger; returns the pad centre."""
    y = edge + sign * 0.39
    box("GatPoly", x - 0.25, edge + sign * 0.18, x + 0.25, edge + sign * 0.6)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    return y


for row, (top, bottom, sign) in enumerate(((row_a_top, row_a_bottom, 1),
                                          (row_b_top, row_b_bottom, -1))):
    edge = top if sign > 0 else bottom
    levels = {net: snap(edge - sign * share * pair_finger)
              for net, share in PAIR_TRACKS[row].items()}
    gate_levels = {net: snap(edge + sign * up) for net, up in GATE_TRACKS[row].items()}
    pair_tracks[row] = dict(levels, **gate_levels)
    sides = "D" + PAIR_ROWS[row] + "D"
    drains = [None] + FINGER_DRAINS[row] + [None]
    for slot, side in enumerate(sides):
        x = snap(pair_left + slot * PAIR_PITCH)
        place(single, x, bottom)
        source, drain = columns(single, "Metal1", x)
        gate = columns(single, "GatPoly", x)[0]
        pad = gate_head(gate, edge, sign)
        drop("tail", source, levels["tail"], sided=False)
        if side == "D":
            # dummy, gate and drain on tail
            drop("tail", drain, levels["tail"], sided=False)
            box("Metal1", source - 0.08, edge, source + 0.08, pad + sign * 0.145)
            box("Metal1", source - 0.08, pad - 0.145, gate, pad + 0.145)
            continue
        drop(drains[slot], drain, levels[drains[slot]], sided=False)
        net = PAIR_GATE[side]
        y = gate_levels[net]
        box("Metal1", gate - 0.08, min(pad, y), gate + 0.08, max(pad, y))
        drop(net, gate, y, sided=False)

box("pSD", pair_left - 0.18, row_b_bottom - 0.3, pair_right + 0.18, row_a_top + 0.3)

# tail well ties at both ends, on the tail tracks
tie_height = row_a_top - row_b_bottom
ntap = drawing.pcell("ntap1", w=f"{TAP}u", l=f"{tie_height:.2f}u")
tie_x = pair_left - 1.0 - TAP
both_place(ntap, tie_x, row_b_bottom)
for row in (0, 1):
    drop("tail", tie_x + TAP / 2, pair_tracks[row]["tail"])
box("NWell", tie_x - WELL, row_b_bottom - WELL, -tie_x + WELL, row_a_top + WELL)

# Row 3, middle: cascodes over the first-stage loads, a ptap strip between them

_, finger3, length3, _ = mos("XM3")
_, finger3c, length3c, _ = mos("XM3C")
unit_load, load_order = units("XM3")
unit_cascode, cascode_order = units("XM3C")
_, switch_finger, _, _ = mos("XMR")
switch = device("XMR")
# the reset clock keeps as far from the outer input track as vbp does above the pair
Y_TRACK = row_b_bottom - GATE_REACH - (Y_GATE1 - row_a_top - GATE_REACH)
Y_VBN = Y_TRACK - 0.7
row3_top = Y_VBN - 0.39
row3_bottom = row3_top - finger3c
CASCODE_TRACKS = {"d1": 0.15, "d2": 0.4, "s3": 0.65, "s4": 0.9}
cascode_levels = {net: snap(row3_top - share * finger3c) for net, share in CASCODE_TRACKS.items()}
load_ptap_top = row3_bottom - TAP_GAP
load_ptap_bottom = load_ptap_top - TAP
row4_top = load_ptap_bottom - TAP_GAP
row4_bottom = row4_top - finger3
LOAD_TRACKS = {"s3": 1 / 3, "s4": 2 / 3}
load_levels = {net: snap(row4_top - share * finger3) for net, share in LOAD_TRACKS.items()}


def unit_row(cell, order, y, middle):
    """Units side by side about x = 0, leaving `middle` free on the axis; returns their x."""
    pitch = width(cell) + UNIT_GAP
    half = len(order) // 2
    left = [snap(-middle / 2 - (half - index) * pitch + UNIT_GAP / 2) for index in range(half)]
    xs = left + [-x - width(cell) for x in reversed(left)]
    for x in xs:
        place(cell, x, y)
    return xs


cascode_xs = unit_row(unit_cascode, cascode_order, row3_bottom, width(switch) + 2 * UNIT_GAP)
load_xs = unit_row(unit_load, load_order, row4_bottom, UNIT_GAP)
for side, x in zip(cascode_order, cascode_xs):
    drain, source = ("d1", "s3") if side == "A" else ("d2", "s4")
    strips = columns(unit_cascode, "Metal1", x)
    for index, strip in enumerate(strips):
        net = drain if index % 2 else source
        drop(net, strip, cascode_levels[net], sided=False)
    fingers = columns(unit_cascode, "GatPoly", x)
    bar = gate_strap(fingers, length3c, row3_top + 0.18, 1, sided=False)
    drop("vbn", (fingers[0] + fingers[-1]) / 2, bar, sided=False)
for side, x in zip(load_order, load_xs):
    strips = columns(unit_load, "Metal1", x)
    for index, strip in enumerate(strips):
        if index % 2:
            net = "s3" if side == "A" else "s4"
            drop(net, strip, load_levels[net], sided=False)
        else:
            box("Metal1", strip - 0.08, row4_top - 0.1, strip + 0.08, load_ptap_bottom + 0.5)
    fingers = columns(unit_load, "GatPoly", x)
    bar = gate_strap(fingers, length3, row4_bottom - 0.18, -1, sided=False)
    drop("lcm", (fingers[0] + fingers[-1]) / 2, bar, sided=False)
Y_LCM = row4_bottom - 0.39


def gate_top(x, head, y):
    """Poly head from `head` up over a finger end at x, with Metal1 on to y."""
    box("GatPoly", x - 0.15, head, x + 0.15, head + 0.42)
    box("Cont", x - 0.08, head + 0.13, x + 0.08, head + 0.29)
    box("Metal1", x - 0.145, head + 0.065, x + 0.145, head + 0.355)
    box("Metal1", x - 0.08, head + 0.2, x + 0.08, y)


# Miller reset on the axis, between the d1 and d2 tracks
switch_x = snap(-width(switch) / 2)
switch_bottom = cascode_levels["d2"] - 0.5
place(switch, switch_x, switch_bottom)
left_strip, right_strip = columns(switch, "Metal1", switch_x)
drop("d1", left_strip, cascode_levels["d1"], sided=False)
drop("d2", right_strip, cascode_levels["d2"], sided=False)
gate = columns(switch, "GatPoly", switch_x)[0]
gate_top(gate, switch_bottom + switch_finger + 0.18, Y_TRACK)
drop("track", gate, Y_TRACK, sided=False)
land("track", Y_TRACK, gate - 1.5)
land("track", Y_TRACK, gate + 1.5)

row_width = max(cascode_xs[-1] + width(unit_cascode), load_xs[-1] + width(unit_load))
tap("ptap1", -row_width, load_ptap_bottom, row_width, load_ptap_top)
Y_VSS3 = load_ptap_bottom + TAP / 2

# Metal3 joins beside the pair and the first-stage rows. The pair rows are no mirror
# image of each other, so d1 and d2 each get their own list of tracks.
X_TAIL = tie_x - 0.9
X_D1 = tie_x - 1.7
X_INP = tie_x - 2.5
riser("tail", X_TAIL, [Y_TAIL1, pair_tracks[0]["tail"], pair_tracks[1]["tail"]], join=True)
for row in (0, 1):
    for net, x in (("d1", pair_right), ("d2", pair_left), ("inp", -X_INP), ("inn", X_INP)):
        land(net, pair_tracks[row][net], x)
Y_CL_STACK = snap((pair_tracks[1]["d1"] + cascode_levels["d1"]) / 2) - 2.0
for sign, net in ((1, "d1"), (-1, "d2")):
    levels = [Y_GATE2, pair_tracks[0][net], pair_tracks[1][net], cascode_levels[net]]
    riser(net, sign * X_D1, levels, sided=False, reach=Y_CL_STACK)
for sign, net in ((1, "inp"), (-1, "inn")):
    riser(net, sign * X_INP, [pair_tracks[0][net], pair_tracks[1][net]], sided=False)
for sign, net in ((1, "s3"), (-1, "s4")):
    riser(net, sign * X_TAIL, [cascode_levels[net], load_levels[net]], sided=False)

# Metal3 joins on the outer side of the second stage
X_OUTP = stage_left - 0.8
X_CMC = stage_left - 1.6
X_VSS = stage_left - 2.4
riser("cmc", X_CMC, [Y_GATE1, Y_CMC])
land("cmc", Y_CMC, X_CMC)
land("cmc", Y_CMC, -X_CMC)

both_box("Metal1", X_VSS - 0.145, Y_VSS2 - 0.2, stage_left + 0.2, Y_VSS2 + 0.2)
via1(X_VSS, Y_VSS2)
via1(-X_VSS, Y_VSS2)

# Capacitors and resistors, top plate first in the schematic

caps = {name: drawing.pcell("cmim", w=f"{side}u", l=f"{side}u") for name, side in CAPS.items()}
to_metal5 = drawing.pcell("via_stack", b_layer="Metal2", t_layer="Metal5")
metal3_to_top = drawing.pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1")
metal1_to_top = drawing.pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1")


def cap(name, left, top):
    """A MIM by its left and top edges, P half; returns (left, bottom, right, top)."""
    side = CAPS[name]
    both_place(caps[name], left, top - side)
    return left, top - side, left + side, top


# XCL1 from d1 (top plate) to lcm, beside XRL1, under the second stage
cl_right = X_INP - 1.1
cl_left, cl_bottom, _, _ = cap("XCL1", cl_right - CAPS["XCL1"], Y_LCM + 0.3 + CAPS["XCL1"])
both_place(metal3_to_top, X_D1, Y_CL_STACK)
both_box("TopMetal1", cl_right - 1.0, Y_CL_STACK - STACK_TOP, X_D1, Y_CL_STACK + STACK_TOP)
lcm_x = cl_right - 2.0
both_place(to_metal5, lcm_x, Y_LCM)
both_box("Metal5", lcm_x - 0.35, Y_LCM - 0.31, lcm_x + 0.35, cl_bottom)
land("lcm", Y_LCM, lcm_x)
land("lcm", Y_LCM, -lcm_x)

width_rl, length_rl = RHIGH
bends = 6
stripe = snap((length_rl - bends * BEND) / (bends + 1))
resistor = drawing.pcell("rhigh", w=f"{width_rl}u", l=f"{stripe}u",
                         b=str(bends), ps="0.18u")
rl_x = snap(cl_left - PLATE - 1.5 - resistor.dbbox().right)
rl_y = snap(Y_LCM + 0.8)
both_place(resistor, rl_x, rl_y)
low, high = sorted(drawing.shapes(resistor, "Metal1"), key=lambda shape: shape.bottom)
x = snap(rl_x + low.center().x)
both_box("Metal1", x - 0.08, Y_LCM, x + 0.08, rl_y + low.top)
via1(x, Y_LCM)
via1(-x, Y_LCM)
land("lcm", Y_LCM, x)
land("lcm", Y_LCM, -x)
x = snap(rl_x + high.center().x)
both_box("Metal1", x - 0.08, rl_y + high.bottom, x + 0.08, Y_GATE2)

# XCO1 from outp to vss, under XCL1 and the second stage
co_top = snap(cl_bottom - PLATE - 2.4)
co_left, co_bottom, _, _ = cap("XCO1", X_OUTP - 1.2, co_top)
y_outp_stack = co_top + 1.4
riser("outp", X_OUTP, [Y_OUT1, Y_DRAIN2], reach=y_outp_stack)
both_place(metal3_to_top, X_OUTP, y_outp_stack)
both_box("TopMetal1", X_OUTP - STACK_TOP, co_top - 1.0, X_OUTP + STACK_TOP, y_outp_stack)

Y_RAIL = snap(co_bottom - PLATE - 0.8)
riser("vss", X_VSS, [Y_VSS2, Y_RAIL])
riser("vss", 0, [Y_VSS3, Y_RAIL], sided=False)
via1(0, Y_VSS3)
land("vss", Y_RAIL, X_VSS)
land("vss", Y_RAIL, -X_VSS)
for x in (co_left + 2.0, co_left + CAPS["XCO1"] - 2.0):
    both_place(to_metal5, x, Y_RAIL)
    both_box("Metal5", x - 0.35, Y_RAIL, x + 0.35, co_bottom)
    land("vss", Y_RAIL, x)

# XRZ1 from outp to z1 and XCC1 from z1 (top plate) to d1, outside the second stage
nulling = drawing.pcell("rppd", w=f"{RPPD[0]}u", l=f"{RPPD[1]}u", b="0")
low, high = sorted(drawing.shapes(nulling, "Metal1"), key=lambda shape: shape.bottom)
X_RZ = X_VSS - 1.6
rz_x = snap(X_RZ - low.center().x)
rz_y = snap(Y_DRAIN2 - low.center().y)
both_place(nulling, rz_x, rz_y)
drop("outp", X_RZ, Y_DRAIN2)
y_z1 = snap(rz_y + high.center().y)
both_place(metal1_to_top, X_RZ, y_z1)

x_cc_stack = X_RZ - 1.5
cc_right = x_cc_stack - PLATE
cap("XCC1", cc_right - CAPS["XCC1"], Y_CMC + 0.6)
both_box("TopMetal1", cc_right - 1.0, y_z1 - STACK_TOP, X_RZ, y_z1 + STACK_TOP)
both_place(to_metal5, x_cc_stack, Y_GATE2)
land("d1", Y_GATE2, x_cc_stack)
land("d2", Y_GATE2, -x_cc_stack)

# Power-down pull-downs beside the cascode row, each across its own first-stage track
# XMQ2 sits lower than the mirror image of XMQ1 because the d2 track is below the d1
# track. pdi runs in Metal3 over vbn, which screens it from d1.
_, pull_finger, _, _ = mos("XMQ1")
pull_down = device("XMQ1")
pull_x = snap(cascode_xs[0] - UNIT_GAP - width(pull_down))
for sign, net in ((1, "d1"), (-1, "d2")):
    bottom = snap(cascode_levels[net] - pull_finger / 2)
    if sign > 0:
        place(pull_down, pull_x, bottom)
    else:
        place(pull_down, -pull_x, bottom, rotation=180, mirror=True)
    source, drain = (sign * x for x in columns(pull_down, "Metal1", pull_x))
    drop(net, drain, cascode_levels[net], sided=False)
    box("Metal1", source - 0.08, bottom + 0.1, source + 0.08, load_ptap_top - 0.5)
    gate = sign * columns(pull_down, "GatPoly", pull_x)[0]
    head = bottom + pull_finger + 0.18
    gate_top(gate, head, Y_VBN)
    # full pad width up to the via, or the gap above XMQ1's head is an M1.b notch
    box("Metal1", gate - 0.145, head + 0.065, gate + 0.145, Y_VBN)
    via1(gate, Y_VBN)
    via2(gate, Y_VBN)
    box("Metal2", gate - 0.18, Y_VBN - 0.25, gate + 0.18, Y_VBN + 0.25)
X_PDI = abs(gate)
box("Metal3", -X_PDI - 0.2, Y_VBN - TRACK / 2, X_PDI + 0.2, Y_VBN + TRACK / 2)

# Output pull-ups left of XM7 in the vdd well, turned so that the fingers lie along the
# outp track
# The drain is the middle strip, right under the track, and both sources join XM7's outer
# strip (vdd). That keeps outp to one 2 um strip and one via.
pull_up = device("XMQ3")
_, up_finger, _, _ = mos("XMQ3")
up_length = width(pull_up)
up_right = snap(load_left - UNIT_GAP)
up_left = up_right - up_finger
up_bottom = snap(Y_OUT1 - columns(pull_up, "Metal1", 0)[1])
both_place(pull_up, up_right, up_bottom, rotation=90)
# pSD filled across to XM7, whose implant would otherwise be too close (pSD.b)
both_box("pSD", up_right, up_bottom - 0.18, load_left, up_bottom + up_length + 0.18)
both_box("NWell", up_left - 0.6 - WELL, vdd_well_bottom, load_left - 1.0,
         ntap_bottom + TAP + WELL)
low_source, up_drain, high_source = columns(pull_up, "Metal1", up_bottom)
drop("outp", up_left + up_finger / 2, up_drain)
load_source = columns(load, "Metal1", load_left)[0]
for y in (low_source, high_source):
    both_box("Metal1", up_right - 0.16, y - 0.08, load_source + 0.08, y + 0.08)

# pdib from a head on the outer side to its own track above cmc
# The contact sits level with the upper source, so that pdib's Metal1 never passes the
# drain or runs under the outp track. The track keeps 3 um from cmc. At 2 um it took
# 2.6 fF of cmc's capacitance in extraction, against 1.6 fF here.
up_gates = columns(pull_up, "GatPoly", up_bottom)
X_PDIB = snap(up_left - 0.39)
Y_PDIB = Y_CMC + 3.0
both_box("GatPoly", up_left - 0.6, up_gates[0] - 0.065, up_left - 0.18, high_source + 0.21)
both_box("Cont", X_PDIB - 0.08, high_source - 0.08, X_PDIB + 0.08, high_source + 0.08)
both_box("Metal1", X_PDIB - 0.145, high_source - 0.145, X_PDIB + 0.145, high_source + 0.145)
both_box("Metal1", X_PDIB - 0.08, high_source, X_PDIB + 0.08, Y_PDIB)
via1(X_PDIB, Y_PDIB)
via1(-X_PDIB, Y_PDIB)
land("pdib", Y_PDIB, X_PDIB)
land("pdib", Y_PDIB, -X_PDIB)

# tracks, then port and inner-net labels
for (net, y, _), (x1, x2) in tracks.items():
    box("Metal2", x1 - TRACK_END, y - TRACK / 2, x2 + TRACK_END, y + TRACK / 2)

LABELS = [("Metal1", "vdd", 0, Y_VDD), ("Metal2", "vss", 0, Y_RAIL),
          ("Metal2", "cmc", 0, Y_CMC), ("Metal2", "vbp", 0, Y_GATE1),
          ("Metal2", "vbn", 0, Y_VBN), ("Metal2", "track", 0, Y_TRACK),
          ("Metal2", "lcm", 0, Y_LCM), ("Metal2", "tail", 0, Y_TAIL1),
          ("Metal3", "pdi", 0, Y_VBN), ("Metal2", "pdib", 0, Y_PDIB),
          ("Metal2", "inp", X_INP, pair_tracks[0]["inp"]),
          ("Metal2", "inn", -X_INP, pair_tracks[0]["inn"]),
          ("Metal2", "outp", X_OUTP, Y_DRAIN2), ("Metal2", "outn", -X_OUTP, Y_DRAIN2),
          ("Metal2", "d1", X_D1, Y_GATE2), ("Metal2", "d2", -X_D1, Y_GATE2),
          ("TopMetal1", "z1", X_RZ, y_z1), ("TopMetal1", "z2", -X_RZ, y_z1)]
for layer, net, x, y in LABELS:
    drawing.label(layer, net, snap(x), snap(y))

drawing.write(globals().get("gds", "build/gds/ota.gds"), globals().get("png"))
