# sampcap layout: writes the GDS to $gds and, when $png is given, a small picture of it
#
# The array is drawn so that a half turn about its centre maps every P unit, strap
# and spine onto an N one, which keeps the two top plates' parasitics alike. Every
# unit straps to a line of its own net in the channel beside it, so no strap crosses
# another net on its own layer.

import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits"))
from make_sampcap import COLUMNS, ROWS, side  # noqa: E402

# unit sides, one entry a unit
SIDES = {(row, column): side(row, column) for row in range(ROWS) for column in range(COLUMNS)}

NETS = {"P": ("topp", "botp"), "N": ("topn", "botn")}

# strap directions of the P units, by row (up +1) and by column (right +1); N units go
# the other way. With these only the middle channel of each kind holds both nets.
TOP_TOWARD = (1, -1, -1, 1)
BOTTOM_TOWARD = (-1, 1, -1, 1, 1, -1, 1, -1)

# grid, um
UNIT = 12.9
PITCH_X = 20.0
PITCH_Y = 21.7
PLATE = 0.6             # Metal5 around the MIM, from the PCell

# top-plate lines in the row channels (TopMetal1)
TOP_GAP = 1.55          # TM1.b from the PCell's plate, which stops 0.15 short of the MIM edge
TOP_WIDTH = 2.0
TOP_STUB = 3.0

# bottom-plate lines in the column channels (Metal5)
BOTTOM_GAP = 0.8
BOTTOM_WIDTH = 1.5
BOTTOM_STUB = 4.0

# dummy ties, spines and the substrate ring
TAB = 2.1               # the pad of a 2 x 2 TopVia1 stack
TAB_REACH = 2.8
SPINE_GAP = 2.0
SPINE_WIDTH = 3.0
TIE_GAP = 2.0
TIE_WIDTH = 1.0
JOIN = 3.0

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("sampcap")

LAYERS = {"Metal1": (8, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}
TEXT = {"Metal1": (8, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, name, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(name, pya.DTrans(x, y)))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def pcell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


# unit grid: row 0 on top, the dummy ring on rows -1 and ROWS, columns -1 and COLUMNS
def left(column):
    return column * PITCH_X


def bottom(row):
    return -row * PITCH_Y


def centre(row, column):
    return left(column) + UNIT / 2, bottom(row) + UNIT / 2


unit = pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
tab_via = pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1",
                vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)
tie_via = pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=4)

cells = [(row, column) for row in range(-1, ROWS + 1) for column in range(-1, COLUMNS + 1)]
for row, column in cells:
    place(unit, left(column), bottom(row))

# unit straps: each unit reaches the channel line of its own net above or below
# (top plate) and left or right (bottom plate)
top_lines = {}       # (channel above row, net): {"span": [x1, x2], "from below": bool}
bottom_lines = {}    # (channel left of column, net): {"span": [y1, y2], "from left": bool}
straps = []
for (row, column), letter in SIDES.items():
    top_net, bottom_net = NETS[letter]
    sign = 1 if letter == "P" else -1
    up = TOP_TOWARD[row] * sign > 0
    rightward = BOTTOM_TOWARD[column] * sign > 0
    top_channel = row if up else row + 1
    bottom_channel = column + 1 if rightward else column
    straps.append((row, column, top_channel, top_net, up, bottom_channel, bottom_net, rightward))

    x, y = centre(row, column)
    line = top_lines.setdefault((top_channel, top_net), {"span": [x, x], "from below": up})
    line["span"] = [min(line["span"][0], x - TOP_STUB / 2), max(line["span"][1], x + TOP_STUB / 2)]
    line = bottom_lines.setdefault((bottom_channel, bottom_net), {"span": [y, y], "from left": rightward})
    line["span"] = [min(line["span"][0], y - BOTTOM_STUB / 2), max(line["span"][1], y + BOTTOM_STUB / 2)]


def top_line(channel, net):
    """Lower edge of a top-plate line: mid-channel, or beside the row that feeds it."""
    low, high = bottom(channel) + UNIT, bottom(channel - 1)
    if sum(1 for key in top_lines if key[0] == channel) == 1:
        return (low + high - TOP_WIDTH) / 2
    if top_lines[channel, net]["from below"]:
        return low + TOP_GAP
    return high - TOP_GAP - TOP_WIDTH


def bottom_line(channel, net):
    """Left edge of a bottom-plate line: mid-channel, or beside the column that feeds it."""
    low, high = left(channel - 1) + UNIT + PLATE, left(channel) - PLATE
    if sum(1 for key in bottom_lines if key[0] == channel) == 1:
        return (low + high - BOTTOM_WIDTH) / 2
    if bottom_lines[channel, net]["from left"]:
        return low + BOTTOM_GAP
    return high - BOTTOM_GAP - BOTTOM_WIDTH


for row, column, top_channel, top_net, up, bottom_channel, bottom_net, rightward in straps:
    x, y = centre(row, column)
    line = top_line(top_channel, top_net)
    if up:
        box("TopMetal1", x - TOP_STUB / 2, bottom(row) + UNIT - 1.0, x + TOP_STUB / 2, line + TOP_WIDTH)
    else:
        box("TopMetal1", x - TOP_STUB / 2, bottom(row) + 1.0, x + TOP_STUB / 2, line)
    line = bottom_line(bottom_channel, bottom_net)
    if rightward:
        box("Metal5", left(column) + UNIT, y - BOTTOM_STUB / 2, line + BOTTOM_WIDTH, y + BOTTOM_STUB / 2)
    else:
        box("Metal5", line, y - BOTTOM_STUB / 2, left(column), y + BOTTOM_STUB / 2)

# spines outside the ring: topp left, topn right, botp above, botn below
ring_left, ring_right = left(-1), left(COLUMNS) + UNIT
ring_bottom, ring_top = bottom(ROWS), bottom(-1) + UNIT
spine_x = {"topp": ring_left - TAB_REACH - SPINE_GAP - SPINE_WIDTH,
           "topn": ring_right + TAB_REACH + SPINE_GAP}
spine_y = {"botp": ring_top + TAB_REACH + SPINE_GAP,
           "botn": ring_bottom - TAB_REACH - SPINE_GAP - SPINE_WIDTH}

for (channel, net), line in top_lines.items():
    x1, x2 = line["span"]
    if net == "topp":
        x1 = spine_x[net]
    else:
        x2 = spine_x[net] + SPINE_WIDTH
    y = top_line(channel, net)
    box("TopMetal1", x1, y, x2, y + TOP_WIDTH)

for (channel, net), line in bottom_lines.items():
    y1, y2 = line["span"]
    if net == "botp":
        y2 = spine_y[net] + SPINE_WIDTH
    else:
        y1 = spine_y[net]
    x = bottom_line(channel, net)
    box("Metal5", x, y1, x + BOTTOM_WIDTH, y2)

for net in ("topp", "topn"):
    heights = [top_line(channel, name) for channel, name in top_lines if name == net]
    x, y1, y2 = spine_x[net], min(heights), max(heights) + TOP_WIDTH
    box("TopMetal1", x, y1, x + SPINE_WIDTH, y2)
    label("TopMetal1", net, x + SPINE_WIDTH / 2, (y1 + y2) / 2)

for net in ("botp", "botn"):
    places = [bottom_line(channel, name) for channel, name in bottom_lines if name == net]
    y, x1, x2 = spine_y[net], min(places), max(places) + BOTTOM_WIDTH
    box("Metal5", x1, y, x2, y + SPINE_WIDTH)
    label("Metal5", net, (x1 + x2) / 2, y + SPINE_WIDTH / 2)

# dummy ring: each unit's plates joined by a TopVia1 tab pointing out of the array,
# the side columns chained on Metal5 and the end rows on TopMetal1
for row, column in cells:
    if (row, column) in SIDES:
        continue
    x, y = centre(row, column)
    if column in (-1, COLUMNS):
        outward = -1 if column == -1 else 1
        edge = x + outward * UNIT / 2
        place(tab_via, edge + outward * (TAB_REACH - TAB / 2), y)
        tab = (edge - outward, y - TAB / 2, edge + outward * TAB_REACH, y + TAB / 2)
    else:
        outward = 1 if row == -1 else -1
        edge = y + outward * UNIT / 2
        place(tab_via, x, edge + outward * (TAB_REACH - TAB / 2))
        tab = (x - TAB / 2, edge - outward, x + TAB / 2, edge + outward * TAB_REACH)
    box("TopMetal1", *tab)
    box("Metal5", *tab)
    if column in (-1, COLUMNS) and row < ROWS:
        box("Metal5", x - JOIN / 2, y, x + JOIN / 2, y - PITCH_Y)
    if row in (-1, ROWS) and column < COLUMNS:
        box("TopMetal1", x, y - JOIN / 2, x + PITCH_X, y + JOIN / 2)

# substrate ring of four ptap1 bars, joined on Metal1 at the corners and tied to the
# side columns of the dummy ring by Metal5 straps under the top-plate spines
outer_left = spine_x["topp"] - TIE_GAP - TIE_WIDTH
outer_right = spine_x["topn"] + SPINE_WIDTH + TIE_GAP + TIE_WIDTH
outer_bottom = spine_y["botn"] - TIE_GAP - TIE_WIDTH
outer_top = spine_y["botp"] + SPINE_WIDTH + TIE_GAP + TIE_WIDTH
width, height = outer_right - outer_left, outer_top - outer_bottom
side_bar = pcell("ptap1", w=f"{TIE_WIDTH}u", l=f"{height - 2 * (TIE_WIDTH + 0.5):.3f}u")
end_bar = pcell("ptap1", w=f"{width:.3f}u", l=f"{TIE_WIDTH}u")
place(end_bar, outer_left, outer_bottom)
place(end_bar, outer_left, outer_top - TIE_WIDTH)
place(side_bar, outer_left, outer_bottom + TIE_WIDTH + 0.5)
place(side_bar, outer_right - TIE_WIDTH, outer_bottom + TIE_WIDTH + 0.5)
for x in (outer_left, outer_right - TIE_WIDTH):
    box("Metal1", x + 0.08, outer_bottom + 0.5, x + TIE_WIDTH - 0.08, outer_bottom + TIE_WIDTH + 1.0)
    box("Metal1", x + 0.08, outer_top - 0.5, x + TIE_WIDTH - 0.08, outer_top - TIE_WIDTH - 1.0)
label("Metal1", "vss", outer_left + TIE_WIDTH / 2, (outer_bottom + outer_top) / 2)

for row in range(-1, ROWS + 1):
    _, y = centre(row, 0)
    for x, edge, outward in ((outer_left + TIE_WIDTH / 2, ring_left, -1),
                             (outer_right - TIE_WIDTH / 2, ring_right, 1)):
        place(tie_via, x, y)
        box("Metal5", x + outward * 0.4, y - TAB / 2, edge, y + TAB / 2)

layout.write(gds)

# picture: substrate ring, bottom plates and top plates, each in one flat colour
if "png" in globals():
    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for source, colour in (("1/0", 0x808080), ("67/0", 0x3060d0), ("126/0", 0xd04020)):
        node = pya.LayerPropertiesNode()
        node.source = source
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 620)
