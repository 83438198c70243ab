# bias layout, written to $gds, with a picture to $png when given
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

drawing = Drawing("bias")


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(layer, x1, y1, x2, y2):
    drawing.box(layer, snap(x1), snap(y1), snap(x2), snap(y2))


def place(cell, x, y, rotation=0):
    return drawing.place(cell, snap(x), snap(y), rotation=rotation)


def placed(cell, layer, x, y, rotation=0):
    """Boxes of one layer of a cell placed at (x, y), duplicates dropped, in drawing order."""
    turn = pya.DTrans(rotation // 90, False, snap(x), snap(y))
    found = {}
    for shape in drawing.shapes(cell, layer):
        moved = shape.transformed(turn)
        found[(round(moved.left, 3), round(moved.bottom, 3))] = moved
    return [found[key] for key in sorted(found)]


# Device sizes from the schematic (kind, width, length, fingers)
MOS = {
    "XMN0": ("nmos", 0.65, 3, 1), "XMN1": ("nmos", 0.65, 3, 1), "XMN2": ("nmos", 0.65, 3, 1),
    "XMG1N": ("nmos", 1, 0.13, 1), "XMG1P": ("pmos", 1, 0.13, 1), "XMG2N": ("nmos", 0.5, 0.13, 1),
    "XMP1": ("pmos", 8, 0.5, 2), "XMP2": ("pmos", 3.4, 0.5, 1),
    "XMU1": ("pmos", 1, 0.13, 1), "XMU2": ("pmos", 1, 0.13, 1),
    "XMCM": ("pmos", 4, 0.13, 1), "XMCMC": ("nmos", 4, 1, 1),
    "XMCI": ("pmos", 4, 0.13, 1), "XMCIC": ("nmos", 4, 1, 1),
    "XMCD": ("nmos", 1, 0.13, 1), "dummy": ("nmos", 0.65, 3, 1),
}
# The mirror's two fingers a device, common-centroid between dummies, the second half the
# mirror image of the first: (device, drain) left to right
MIRROR = [("XMN1", "pbp"), ("XMN0", "iref"), ("XMN2", "pbcm")]
DIVIDER_CM = (5, 68)        # XRCM1 and XRCM2, width and length
DIVIDER_CI = (1, 34)        # XRCI1 to XRCI5
MIRROR_R = (0.5, 4)         # XRBN, XRBP, XRBC
DECAP = 10                  # XCBN, XCBP, XCBC
CAP_CM = 26                 # XCCM
CAP_CI = 36                 # XCCI

# rules and drawing sizes, um
TRACK = 0.3
PAD = 0.29                  # Metal1 around a Via1
CUT = 0.19
TRACK_END = 0.2
STRIP_GAP = 1.0             # resistor body to body, clear of the SalBlock and EXTBlock rules
NARROW_GAP = 0.36           # the same with their implants and blocks merged
DEVICE_GAP = 0.8
WELL = 0.31
WELL_CLEARANCE = 1.5
PLATE = 0.6                 # Metal5 around a MIM, from the PCell
TOP_PLATE = 0.04            # TopMetal1 around a MIM
TOP_SPACE = 1.64            # TopMetal1 to TopMetal1
STACK_TOP = 0.82            # half the TopMetal1 pad of a via stack

# Heights of the device band. Gates drop to the tracks below the row and sources and
# drains rise to the tracks above it. vcm shares the cm_top height to the right of where
# that ends, and vcmi runs over the NMOS row, which keeps its stack 4 um below vcm's.
# pbcm keeps a track away from cm_top: beside it, 3.8 fF carried the divider top's rise at
# wake-up into pbcm, which only off devices hold then, and put 1.399 V across XMN2 at
# 1.32 V (stress bench at ff_hot on the first drawing). ngate runs between pdi and pdib:
# side by side they had 6.4 fF, and the slow rise of pdib at wake-up lifted pdi 51 mV over
# vdd before its inverter answered (1.371 V on the clock generator's XMO2N at ss_cold).
ROW = 28.0
BELOW = {"pdi": 27.0, "ngate": 26.4, "pdib": 25.8, "ci_top": 25.2, "cm_top": 24.6}
ABOVE = {"vcmi": 31.0, "vss": 33.0, "iref": 33.6, "pbcm": 34.2, "pbp": 34.8, "ngate": 35.4,
         "vcm": 36.0, "cm_top": 36.0, "ci_top": 36.6, "vdd": 37.2}

# Metal2 tracks grow over every point landed on them and are drawn at the end
tracks = {}


def land(net, y, x):
    key = (net, snap(y))
    span = tracks.setdefault(key, [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


def via1(x, y):
    box("Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    box("Via1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def via2(x, y):
    box("Via2", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def stub(x, y_from, y, net):
    """Metal1 from a terminal at y_from to the net's track at y, with its Via1."""
    box("Metal1", x - 0.08, min(y_from, y), x + 0.08, max(y_from, y))
    via1(x, y)
    land(net, y, x)


def riser(net, x, y_from, y_to):
    """Metal3 at x between two tracks of one net, a Via2 on each."""
    box("Metal3", x - 0.18, min(y_from, y_to) - 0.2, x + 0.18, max(y_from, y_to) + 0.2)
    for y in (y_from, y_to):
        via2(x, y)
        land(net, y, x)


def columns(cell, layer, x, y=0):
    return sorted({snap((shape.left + shape.right) / 2) for shape in placed(cell, layer, x, y)})


def width(cell):
    return max(shape.right for shape in drawing.shapes(cell, "Activ"))


def height(cell):
    return max(shape.top for shape in drawing.shapes(cell, "Activ"))


def gate_strap(fingers, length, edge, sign):
    """Poly strap past the finger ends (below for sign -1), one contact; returns its Metal1 pad."""
    half = max(length / 2, 0.15)
    centre = snap((fingers[0] + fingers[-1]) / 2)
    box("GatPoly", fingers[0] - half, edge + sign * 0.18, fingers[-1] + half, edge + sign * 0.6)
    box("Cont", centre - 0.08, edge + sign * 0.31, centre + 0.08, edge + sign * 0.47)
    box("Metal1", centre - 0.13, edge + sign * 0.26, centre + 0.13, edge + sign * 0.52)
    return centre, snap(edge + sign * 0.26)


pcells = {}


def mos_cell(name):
    kind, total, length, fingers = MOS[name]
    key = (kind, total, length, fingers)
    if key not in pcells:
        pcells[key] = drawing.pcell(kind, w=f"{total}u", l=f"{length}u", ng=str(fingers))
    return pcells[key]


def transistor(name, x, strips, gate, tied=None):
    """A device with its bottom on the row; strips lists each strip's net, left to right.

    The gate drops to its track below, or with tied it rises to that strip's stub above the
    row (diodes and dummies)."""
    cell = mos_cell(name)
    place(cell, x, ROW)
    top = ROW + height(cell)
    xs = columns(cell, "Metal1", x)
    for strip, net in zip(xs, strips):
        stub(strip, top, ABOVE[net], net)
    fingers = columns(cell, "GatPoly", x)
    length = MOS[name][2]
    if tied is None:
        centre, pad = gate_strap(fingers, length, ROW, -1)
        stub(centre, pad, BELOW[gate], gate)
    else:
        centre, pad = gate_strap(fingers, length, top, 1)
        target = xs[tied]
        box("Metal1", min(centre, target) - 0.08, pad, max(centre, target) + 0.08, pad + 0.26)
    return x + width(cell) + DEVICE_GAP


tap_cells = {}


def tap(kind, x, net):
    if kind not in tap_cells:
        tap_cells[kind] = drawing.pcell(kind, w="1u", l="2u")
    place(tap_cells[kind], x, ROW)
    stub(x + 0.5, ROW + 1.98, ABOVE[net], net)
    return x + 1.0 + DEVICE_GAP


stacks = {}


def stack(bottom, top, x, y):
    if (bottom, top) not in stacks:
        stacks[(bottom, top)] = drawing.pcell("via_stack", b_layer=bottom, t_layer=top)
    place(stacks[(bottom, top)], x, y)


# vcm divider: four strips across the bottom, dummies at both ends, XRCM2 then XRCM1
# The strips are turned so that they run along x, heads at the left and right.
CM_LEFT = 2.0
cm_width, cm_length = DIVIDER_CM
cm_strip = drawing.pcell("rhigh", w=f"{cm_width}u", l=f"{cm_length}u", b="0")
cm_nets = [("vss", "vss"), ("vss", "vcm"), ("cm_top", "vcm"), ("vss", "vss")]
cm_heads = []
for index, nets in enumerate(cm_nets):
    y = 0.5 + index * (cm_width + STRIP_GAP)
    x = CM_LEFT + cm_length
    place(cm_strip, x, y, rotation=90)
    heads = placed(cm_strip, "Metal1", x, y, rotation=90)
    cm_heads.append((heads[0], heads[-1], nets))

# left ends: vss on a Metal1 bar, cm_top on Metal2 round the bar and up the left edge
X_VSS_LEFT = 1.1
X_CM_TOP = 0.3
for left, _, (net, _) in cm_heads:
    middle = snap(left.center().y)
    if net == "vss":
        box("Metal1", X_VSS_LEFT - 0.15, middle - 0.35, left.right, middle + 0.35)
    else:
        x = snap(left.center().x)
        via1(x, middle)
        box("Metal2", X_CM_TOP - 0.15, middle - 0.15, x + 0.15, middle + 0.15)
        box("Metal2", X_CM_TOP - 0.15, middle - 0.15, X_CM_TOP + 0.15, ABOVE["cm_top"] + 0.15)
        land("cm_top", ABOVE["cm_top"], X_CM_TOP)
box("Metal1", X_VSS_LEFT - 0.15, 0.5, X_VSS_LEFT + 0.15, ABOVE["vss"])
via1(X_VSS_LEFT, ABOVE["vss"])
land("vss", ABOVE["vss"], X_VSS_LEFT)

# right ends: vcm joined between the two strips and up a Metal3 riser, dummies to a vss bar
_, right_low, _ = cm_heads[1]
_, right_high, _ = cm_heads[2]
X_VCM = snap(right_low.center().x)
box("Metal1", right_low.left, right_low.bottom, right_low.right, right_high.top)
Y_VCM_FOOT = snap((right_low.top + right_high.bottom) / 2)
stack("Metal1", "Metal3", X_VCM, Y_VCM_FOOT)
box("Metal3", X_VCM - 0.18, Y_VCM_FOOT, X_VCM + 0.18, ABOVE["vcm"] + 0.2)
via2(X_VCM, ABOVE["vcm"])
land("vcm", ABOVE["vcm"], X_VCM)
X_VSS_RIGHT = snap(right_low.right + 0.8)
for _, right, (_, net) in cm_heads:
    if net == "vss":
        middle = snap(right.center().y)
        box("Metal1", right.left, middle - 0.35, X_VSS_RIGHT + 0.15, middle + 0.35)
# the bar ends below the NMOS row, and vss rises to its track right of the row (below)
box("Metal1", X_VSS_RIGHT - 0.15, 0.3, X_VSS_RIGHT + 0.15, cm_heads[-1][1].top)

# mirror resistors, upright on the row at the left end
# XRBP's vbp end and XRBC's vbcm end each take a via stack up into their decap's bottom
# plate. XRBC's pbcm end and XRBN's vbn end jog right to Metal3 risers.
rb_width, rb_length = MIRROR_R
rb = drawing.pcell("rppd", w=f"{rb_width}u", l=f"{rb_length}u", b="0")
X_RB = {"XRBP": 2.5, "XRBC": 4.5, "XRBN": 6.5}
Y_VBP = 22.6
for name, x in X_RB.items():
    place(rb, x, ROW)
    low, high = placed(rb, "Metal1", x, ROW)
    middle = snap(low.center().x)
    if name == "XRBP":
        stub(middle, high.top, ABOVE["pbp"], "pbp")
        box("Metal1", middle - 0.08, Y_VBP, middle + 0.08, low.top)
        stack("Metal1", "Metal5", middle, Y_VBP)
        drawing.label("Metal1", "vbp", middle, Y_VBP)
    elif name == "XRBC":
        y_vbcm = snap(high.center().y)
        stack("Metal1", "Metal5", middle, y_vbcm)
        drawing.label("Metal2", "vbcm", middle, y_vbcm)
        foot = snap(middle + 1.0)
        box("Metal1", middle, low.bottom, foot, low.top)
        stack("Metal1", "Metal3", foot, snap(low.center().y))
        box("Metal3", foot - 0.18, low.center().y, foot + 0.18, ABOVE["pbcm"] + 0.2)
        via2(foot, ABOVE["pbcm"])
        land("pbcm", ABOVE["pbcm"], foot)
    else:
        stub(middle, high.top, ABOVE["ngate"], "ngate")
        foot = snap(middle + 1.0)
        box("Metal1", middle, low.bottom, foot, low.top)
        stack("Metal1", "Metal3", foot, snap(low.center().y))
X_VBN_FOOT = foot
Y_VBN_FOOT = snap(low.center().y)

# PMOS switches and references in one well, tie at the left
pmos_left = snap(X_VBN_FOOT + 0.6 + WELL + 0.2)
x = tap("ntap1", pmos_left, "vdd")
x = transistor("XMCM", x, ["vdd", "cm_top"], "pdi")
x = transistor("XMU2", x, ["pbcm", "vdd"], "pdib")
x = transistor("XMP2", x, ["vdd", "pbcm"], None, tied=1)
x = transistor("XMP1", x, ["vdd", "pbp", "vdd"], None, tied=1)
x = transistor("XMU1", x, ["pbp", "vdd"], "pdib")
x = transistor("XMG1P", x, ["iref", "ngate"], "pdi")
x = transistor("XMCI", x, ["vdd", "ci_top"], "pdi")
well_right = x - DEVICE_GAP + WELL
box("NWell", pmos_left - WELL, ROW - WELL, well_right, ROW + 4 + WELL)

# NMOS row: the MOS cap on cm_top, the mirror in common centroid (XMN1 XMN0 XMN2 XMN2 XMN0
# XMN1) between dummies, the switches and the MOS cap on ci_top, substrate ties at both ends
# and in the middle
x = tap("ptap1", well_right + WELL_CLEARANCE, "vss")
x = transistor("XMCMC", x, ["vss", "vss"], "cm_top")
x_cm_riser = x - DEVICE_GAP / 2
x = transistor("dummy", x, ["vss", "vss"], None, tied=0)
for half in (MIRROR, MIRROR[::-1]):
    for name, drain in half:
        strips = [drain, "vss"] if half is MIRROR else ["vss", drain]
        if name == "XMN0":
            x = transistor(name, x, strips, None, tied=strips.index("iref"))
        else:
            x = transistor(name, x, strips, "ngate")
x = transistor("dummy", x, ["vss", "vss"], None, tied=0)
x_ngate_riser = x - DEVICE_GAP / 2
x = tap("ptap1", x, "vss")
x = transistor("XMG1N", x, ["iref", "ngate"], "pdib")
x = transistor("XMG2N", x, ["ngate", "vss"], "pdi")
x = transistor("XMCD", x, ["vcmi", "vss"], "pdi")
x = transistor("XMCIC", x, ["vss", "vss"], "ci_top")
x_ci_riser = x - DEVICE_GAP / 2
x = tap("ptap1", x, "vss")
ROW_END = x
riser("cm_top", x_cm_riser, BELOW["cm_top"], ABOVE["cm_top"])
riser("ngate", x_ngate_riser, BELOW["ngate"], ABOVE["ngate"])
riser("ci_top", x_ci_riser, BELOW["ci_top"], ABOVE["ci_top"])

# vcmi divider: seven upright strips right of the vcm divider and the NMOS row, a dummy at
# each end, XRCI1 to XRCI5 in series from left to right with their joints alternating bottom
# and top
ci_width, ci_length = DIVIDER_CI
ci_strip = drawing.pcell("rhigh", w=f"{ci_width}u", l=f"{ci_length}u", b="0")
CI_LEFT = snap(max(X_VSS_RIGHT + 1.4, ROW_END + 1.0))
CI_BOTTOM = 0.6
ci_heads = []
for index in range(7):
    x = CI_LEFT + index * (ci_width + NARROW_GAP)
    place(ci_strip, x, CI_BOTTOM)
    low, high = placed(ci_strip, "Metal1", x, CI_BOTTOM)
    ci_heads.append((low, high))
CI_RIGHT = CI_LEFT + 7 * (ci_width + NARROW_GAP) - NARROW_GAP


def join_heads(first, second):
    box("Metal1", first.left, first.bottom, second.right, first.top)


# bottom joints ci1 (XRCI1, XRCI2) and ci3 (XRCI3, XRCI4); top joints ci2 and vcmi
join_heads(ci_heads[1][0], ci_heads[2][0])
join_heads(ci_heads[3][0], ci_heads[4][0])
join_heads(ci_heads[2][1], ci_heads[3][1])
join_heads(ci_heads[4][1], ci_heads[5][1])

# XRCI5 and the right dummy to vss along the bottom in Metal2, the left dummy to the bar
join_heads(ci_heads[5][0], ci_heads[6][0])
low = ci_heads[0][0]
box("Metal1", X_VSS_RIGHT - 0.15, low.bottom, low.right, low.top)
y = snap(low.center().y)
x = snap(ci_heads[6][0].center().x)
via1(x, y)
via1(X_VSS_RIGHT, y)
box("Metal2", X_VSS_RIGHT - 0.2, y - TRACK / 2, x + 0.2, y + TRACK / 2)
X_VSS_UP = snap(CI_LEFT - 0.9)
via1(X_VSS_UP, y)
stub(X_VSS_UP, y, ABOVE["vss"], "vss")

# top heads up to their tracks
for index, net in ((0, "vss"), (1, "ci_top"), (6, "vss")):
    high = ci_heads[index][1]
    stub(snap(high.center().x), high.top, ABOVE[net], net)
X_VCMI_DIVIDER = snap((ci_heads[4][1].right + ci_heads[5][1].left) / 2)
stub(X_VCMI_DIVIDER, ci_heads[4][1].top, ABOVE["vcmi"], "vcmi")

# Decaps over everything, top plate first in the schematic
# The three 10 um decaps stand in a column at the left: XCBN (vbn over vss) at the bottom,
# XCBP (vdd over vbp) and XCBC (vdd over vbcm) above it with their top plates joined. The
# gap under XCBC takes the vdd stack. XCBN's top plate leaves to the right on a TopMetal1
# strap, which meets its stack beside XCBP.
decap = drawing.pcell("cmim", w=f"{DECAP}u", l=f"{DECAP}u")
DECAP_LEFT = 0.6
DECAP_BOTTOMS = {"XCBN": 0.6, "XCBP": 12.6, "XCBC": 26.6}
for bottom in DECAP_BOTTOMS.values():
    place(decap, DECAP_LEFT, bottom)
decap_right = DECAP_LEFT + DECAP
CAP_TOP = DECAP_BOTTOMS["XCBC"] + DECAP
box("TopMetal1", DECAP_LEFT - TOP_PLATE, DECAP_BOTTOMS["XCBP"] + DECAP,
    decap_right + TOP_PLATE, DECAP_BOTTOMS["XCBC"])

# vdd: stack in the gap between XCBP and XCBC, Metal3 up to the vdd track
X_VDD_STACK = 9.5
Y_VDD_STACK = snap((DECAP_BOTTOMS["XCBP"] + DECAP + DECAP_BOTTOMS["XCBC"]) / 2)
stack("Metal3", "TopMetal1", X_VDD_STACK, Y_VDD_STACK)
box("Metal3", X_VDD_STACK - 0.18, Y_VDD_STACK, X_VDD_STACK + 0.18, ABOVE["vdd"] + 0.2)
via2(X_VDD_STACK, ABOVE["vdd"])
land("vdd", ABOVE["vdd"], X_VDD_STACK)

# vbn: Metal3 from XRBN's foot down and across to the strap, clear of the vdd stack
Y_VBN = snap(Y_VDD_STACK - 1.0)
X_VBN_STRAP = snap(decap_right + TOP_PLATE + TOP_SPACE + 0.12 + STACK_TOP)
strap_right = X_VBN_STRAP + STACK_TOP
box("Metal3", X_VBN_FOOT - 0.18, Y_VBN - 0.18, X_VBN_FOOT + 0.18, Y_VBN_FOOT)
box("Metal3", X_VBN_FOOT - 0.18, Y_VBN - 0.18, X_VBN_STRAP, Y_VBN + 0.18)
stack("Metal3", "TopMetal1", X_VBN_STRAP, Y_VBN)
box("TopMetal1", decap_right, DECAP_BOTTOMS["XCBN"] - TOP_PLATE, strap_right,
    DECAP_BOTTOMS["XCBN"] + DECAP + TOP_PLATE)
box("TopMetal1", X_VBN_STRAP - STACK_TOP, DECAP_BOTTOMS["XCBN"] - TOP_PLATE, strap_right,
    Y_VBN + STACK_TOP)
drawing.label("Metal3", "vbn", X_VBN_STRAP - 2.0, Y_VBN)

# XCBN's bottom plate on the vss bar at the left heads, beside XRCM2
stack("Metal1", "Metal5", X_VSS_LEFT, snap(cm_heads[1][0].center().y))

# XCCM and XCCI, with the stacks of their top plates in the gap between them
cap_cm = drawing.pcell("cmim", w=f"{CAP_CM}u", l=f"{CAP_CM}u")
cap_ci = drawing.pcell("cmim", w=f"{CAP_CI}u", l=f"{CAP_CI}u")
CM_CAP_LEFT = snap(strap_right + TOP_SPACE + TOP_PLATE + 0.12)
cm_cap_right = CM_CAP_LEFT + CAP_CM
place(cap_cm, CM_CAP_LEFT, CAP_TOP - CAP_CM)
CI_CAP_LEFT = snap(CI_RIGHT + 0.2 - PLATE - CAP_CI)
place(cap_ci, CI_CAP_LEFT, CAP_TOP - CAP_CI)

# Each stack keeps 0.21 um of Metal5 from the plates and joins its own top plate, which
# the PCell draws 0.4 um inside the MIM on these sizes. A stack stays low enough for its
# TopMetal1 strap to meet the plate along its whole height, with Metal3 up to its track.
M5_CLEAR = PLATE + 0.21 + 0.35
STACK_HIGHEST = snap(CAP_TOP - 1.2)
for net, x, plate_edge in (("vcm", snap(cm_cap_right + M5_CLEAR), cm_cap_right - 1.0),
                           ("vcmi", snap(CI_CAP_LEFT - M5_CLEAR), CI_CAP_LEFT + 1.0)):
    y = ABOVE[net]
    y_stack = min(y, STACK_HIGHEST)
    stack("Metal3", "TopMetal1", x, y_stack)
    box("Metal3", x - 0.18, y_stack, x + 0.18, y + 0.2)
    via2(x, y)
    land(net, y, x)
    box("TopMetal1", plate_edge, y_stack - STACK_TOP, x, y_stack + STACK_TOP)

# bottom plates of XCCM and XCCI down to the vss track
for x in (CM_CAP_LEFT + 1.2, CI_CAP_LEFT + 20.0):
    stack("Metal2", "Metal5", snap(x), ABOVE["vss"])
    land("vss", ABOVE["vss"], snap(x))

# tracks, then the port labels
for (net, y), (x1, x2) in tracks.items():
    box("Metal2", x1 - TRACK_END, y - TRACK / 2, x2 + TRACK_END, y + TRACK / 2)

for net in ("vdd", "vss", "iref", "vcmi", "vcm"):
    x1, x2 = tracks[(net, ABOVE[net])]
    drawing.label("Metal2", net, snap((x1 + x2) / 2), ABOVE[net])
for net in ("pdi", "pdib"):
    x1, x2 = tracks[(net, BELOW[net])]
    drawing.label("Metal2", net, snap((x1 + x2) / 2), BELOW[net])

drawing.write(globals().get("gds", "build/gds/bias.gds"), globals().get("png"), 640, 320)
