# cmfb layout, written to $gds, with a picture to $png when given

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

drawing = Drawing("cmfb")

OWN = {"rtp": "rtn", "rbp": "rbn", "outp": "outn"}
SHARED = ("vdd", "vss", "vcm", "vbcm", "cmc", "p1", "p1b", "p2", "p2b", "pdib")


# The N side is the mirror image of the P side about x = 0, so outp and outn see the same
# wiring. Shapes are given once in P-side coordinates (x < 0) and drawn on both halves.
# Only the shared nets cross the axis.
class Half:
    def __init__(self, mirrored):
        self.mirrored = mirrored

    def net(self, name):
        return OWN.get(name, name) if self.mirrored else name

    def x(self, x):
        return -x if self.mirrored else x

    def box(self, layer, x1, y1, x2, y2):
        drawing.box(layer, self.x(x1), y1, self.x(x2), y2)

    def place(self, cell, x, y):
        if self.mirrored:
            drawing.place(cell, -x, y, rotation=180, mirror=True)
        else:
            drawing.place(cell, x, y)

    def label(self, layer, net, x, y):
        drawing.label(layer, self.net(net), self.x(x), y)


HALVES = (Half(False), Half(True))


def both(method, *arguments):
    for half in HALVES:
        getattr(half, method)(*arguments)


def halves(x):
    """Both halves, or the P half alone for a shape on the axis."""
    return HALVES if round(x, 3) else HALVES[:1]


# track heights (Metal2), diffusion nets above the row and gates below it
# The upper tracks are 0.8 um apart, not 0.6, because a via stack's 0.61 um Metal2 pad
# would come within 0.15 um of the next track.
ABOVE = {"vdd": 5.0, "vss": 5.8, "vcm": 6.6, "vbcm": 7.4, "rtp": 8.2, "rbp": 9.0,
         "outp": 9.8, "cmc": 10.6}
BELOW = {"p2": -1.1, "p2b": -1.7, "p1": -2.3, "p1b": -2.9, "pdib": -3.5}
TRACK_HALF = 0.15
TRACK_END = 0.2

# device row, P side, listed from the axis outward
DEVICE_GAP = 1.0
AXIS_GAP = 1.8          # room for XSU1 on the axis
WELL_EDGE = 0.31
WELL_CLEARANCE = 1.5
PMOS_ROW = [("XS6P", ("rbp", "cmc"), "p1b"), ("XS5P", ("rtp", "outp"), "p1b"),
            ("XS2P", ("rbp", "vbcm"), "p2b"), ("XS1P", ("rtp", "vcm"), "p2b")]
NMOS_ROW = [("XS6N", ("rbp", "cmc"), "p1"), ("XS5N", ("rtp", "outp"), "p1"),
            ("XS2N", ("rbp", "vbcm"), "p2"), ("XS1N", ("rtp", "vcm"), "p2")]
PULL_ROW = [("XSU2", ("vdd", "rtp"), "pdib"), ("XSU3", ("rbp", "vdd"), "pdib")]
PULL_WIDTHS = ("0.3u", "2u")

# Power-down pull-ups sit level with the top of the PMOS row, which keeps their drain
# stubs short. XSU2 and XSU3 get a well of their own outside the NMOS row, so that the
# outp and cmc tracks keep their length. XSU3 is a single 2 um finger, so the row keeps
# its width and the rbp stub stays where it was.
SWITCH_TOP = 4.0

# capacitors: sense pair next to the row, refresh pair above it
AXIS_HALF = 1.5
SENSE = 23.0
REFRESH = 32.7
PLATE = 0.6             # Metal5 around the MIM, from the PCell
SENSE_Y = 12.0
CAP_GAP = 2.0
REFRESH_Y = SENSE_Y + SENSE + CAP_GAP

# plate straps
OUT_X = -6.0
TOP_STRAP = 2.0
BOTTOM_STRAP = 1.0
STRAP_GAP = 1.0
REACH = 1.0
BOTTOM_X = -(AXIS_HALF + SENSE + PLATE + STRAP_GAP + BOTTOM_STRAP / 2)
TOP_X = BOTTOM_X - 2.4

nmos = drawing.pcell("nmos", w="2u", l="0.5u", ng="1")
pmos = drawing.pcell("pmos", w="4u", l="0.5u", ng="1")
pulls = [drawing.pcell("pmos", w=width, l="0.13u", ng="1") for width in PULL_WIDTHS]
# XSU1 in two fingers, so that its cmc drain lies on the axis
pull_axis = drawing.pcell("pmos", w="1u", l="0.13u", ng="2")
ntap = drawing.pcell("ntap1", w="1u", l="2u")
ptap = drawing.pcell("ptap1", w="1u", l="2u")
sense = drawing.pcell("cmim", w=f"{SENSE}u", l=f"{SENSE}u")
refresh = drawing.pcell("cmim", w=f"{REFRESH}u", l=f"{REFRESH}u")
to_metal5 = drawing.pcell("via_stack", b_layer="Metal2", t_layer="Metal5")
to_top = drawing.pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1")

# P-side x of every stub on a track, and of every via stack, by net
drops = {}
stacks = {}


def drop(net, x):
    drops.setdefault(net, []).append(x)


def stub(x, y_from, net):
    """Metal1 from a device terminal to its net's track."""
    y = ABOVE.get(net, BELOW.get(net))
    for half in halves(x):
        half.box("Metal1", x - 0.08, y_from, x + 0.08, y)
    drop(net, x)


def unique(boxes):
    return sorted({(box.left, box.bottom, box.right, box.top) for box in boxes})


def gate_contact(left, right, y, net):
    """Poly strap under the fingers from left to right, its contact and the gate stub."""
    centre = (left + right) / 2
    for half in halves(centre):
        half.box("GatPoly", left - 0.15, y - 0.60, right + 0.15, y - 0.18)
        half.box("Cont", centre - 0.08, y - 0.47, centre + 0.08, y - 0.31)
        half.box("Metal1", centre - 0.13, y - 0.52, centre + 0.13, y - 0.26)
    stub(centre, y - 0.52, net)


def transistor(cell, x, nets, gate, y=0):
    both("place", cell, x, y)
    for (left, _, right, top), net in zip(unique(drawing.shapes(cell, "Metal1")), nets):
        stub(x + (left + right) / 2, y + top, net)
    left, _, right, _ = unique(drawing.shapes(cell, "GatPoly"))[0]
    centre = x + (left + right) / 2
    gate_contact(centre, centre, y, gate)


def active_width(cell):
    return max(box.right for box in drawing.shapes(cell, "Activ"))


def level_y(cell):
    """Height that puts the top of the cell's diffusion at SWITCH_TOP."""
    return SWITCH_TOP - max(box.top for box in drawing.shapes(cell, "Activ"))


def switch_row(cell, devices, right, y=0):
    """Switches placed right to left from right; returns the left end with its gap."""
    for _, nets, gate in devices:
        x = right - active_width(cell)
        transistor(cell, x, nets, gate, y)
        right = x - DEVICE_GAP
    return right


# PMOS switches and the well tie, in one n-well across the axis
well_tie = switch_row(pmos, PMOS_ROW, -AXIS_GAP / 2) - 1.0
both("place", ntap, well_tie, 0)
stub(well_tie + 0.5, 1.98, "vdd")
well_left = well_tie - WELL_EDGE
well_top = max(box.top for box in drawing.shapes(pmos, "Activ")) + WELL_EDGE
drawing.box("NWell", well_left, -WELL_EDGE, -well_left, well_top)

# XSU1 on the axis, cmc in the middle and vdd on both sides
# The pSD gaps to XS6P and XS6N are filled, because they fall under the 0.31 um of pSD.b.
axis_x = -active_width(pull_axis) / 2
pull_y = level_y(pull_axis)
drawing.place(pull_axis, axis_x, pull_y)
drawing.box("pSD", -AXIS_GAP / 2 - 0.2, pull_y - 0.3, AXIS_GAP / 2 + 0.2, SWITCH_TOP + 0.3)
# the N-side vdd strip gets its stub as the twin of the P-side one
strips = unique(drawing.shapes(pull_axis, "Metal1"))
for (left, _, right, top), net in zip(strips[:2], ("vdd", "cmc")):
    stub(axis_x + (left + right) / 2, pull_y + top, net)
fingers = unique(drawing.shapes(pull_axis, "GatPoly"))
gate_contact(axis_x + (fingers[0][0] + fingers[0][2]) / 2,
             axis_x + (fingers[-1][0] + fingers[-1][2]) / 2, pull_y, "pdib")

# NMOS switches and the substrate tie
substrate_tie = switch_row(nmos, NMOS_ROW, well_left - WELL_CLEARANCE) - 1.0
both("place", ptap, substrate_tie, 0)
stub(substrate_tie + 0.5, 1.98, "vss")

# XSU2 and XSU3 with their own well tie
pull_well_right = substrate_tie - WELL_CLEARANCE
pull_right = pull_well_right - WELL_EDGE
for cell, device in zip(pulls, PULL_ROW):
    pull_right = switch_row(cell, [device], pull_right, level_y(cell))
pull_tie = pull_right - 1.0
both("place", ntap, pull_tie, 0)
stub(pull_tie + 0.5, 1.98, "vdd")
both("box", "NWell", pull_tie - WELL_EDGE, -WELL_EDGE, pull_well_right, well_top)

# capacitors, top plate first in the schematic
both("place", sense, -AXIS_HALF - SENSE, SENSE_Y)
both("place", refresh, -AXIS_HALF - REFRESH, REFRESH_Y)

# cmc: the sense caps' bottom plates join across the axis and drop to their track there
drawing.box("Metal5", -AXIS_HALF - PLATE, SENSE_Y - PLATE, AXIS_HALF + PLATE, SENSE_Y + SENSE + PLATE)
drawing.place(to_metal5, 0, ABOVE["cmc"])
drawing.box("Metal5", -0.5, ABOVE["cmc"] - 0.3, 0.5, SENSE_Y - PLATE)
stacks["cmc"] = 0

# outp: sense top plate straight down to its track
both("place", to_top, OUT_X, ABOVE["outp"])
both("box", "TopMetal1", OUT_X - TOP_STRAP / 2, ABOVE["outp"] - 0.82,
     OUT_X + TOP_STRAP / 2, SENSE_Y + REACH)
stacks["outp"] = OUT_X

# rtp and rbp: refresh plates down past the outer side of the sense cap
both("place", to_metal5, BOTTOM_X, ABOVE["rbp"])
both("box", "Metal5", BOTTOM_X - BOTTOM_STRAP / 2, ABOVE["rbp"] - 0.3,
     BOTTOM_X + BOTTOM_STRAP / 2, REFRESH_Y - PLATE + REACH)
stacks["rbp"] = BOTTOM_X
both("place", to_top, TOP_X, ABOVE["rtp"])
both("box", "TopMetal1", TOP_X - TOP_STRAP / 2, ABOVE["rtp"] - 0.82,
     TOP_X + TOP_STRAP / 2, REFRESH_Y + REACH)
stacks["rtp"] = TOP_X

# tracks, with Via1 where a stub lands
for net, xs in drops.items():
    y = ABOVE.get(net, BELOW.get(net))
    for x in xs:
        for half in halves(x):
            half.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            half.box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    if net in stacks:
        xs = xs + [stacks[net]]
    left = min(xs) - TRACK_END
    if net in SHARED:
        drawing.box("Metal2", left, y - TRACK_HALF, -left, y + TRACK_HALF)
        drawing.label("Metal2", net, left + 0.3, y)
    else:
        both("box", "Metal2", left, y - TRACK_HALF, max(xs) + TRACK_END, y + TRACK_HALF)
        both("label", "Metal2", net, left + 0.3, y)

drawing.write(globals().get("gds", "build/gds/cmfb.gds"), globals().get("png"), 640, 480)
