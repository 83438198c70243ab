# bootswitch layout: one device row, Metal2 tracks above and below it, boost capacitor on top.
# Writes the GDS given as -rd gds=... and a small PNG picture of it given as -rd png=...
import os
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
block = layout.create_cell("bootswitch")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
METAL5 = layout.layer(67, 0)
TOPMETAL1 = layout.layer(126, 0)
NWELL = layout.layer(31, 0)
METAL2_TEXT = layout.layer(10, 25)


def rect(layer, x1, y1, x2, y2):
    block.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, x, y=0.0, **params):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    block.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def shapes(cell, layer, x):
    boxes = set()
    for shape in cell.each_shape(layer):
        if not shape.is_text():
            box = shape.dbbox()
            boxes.add((round(box.left + x, 3), round(box.bottom, 3), round(box.right + x, 3), round(box.top, 3)))
    return sorted(boxes)


# Track heights, nearest the row first. The boosted gate takes the tracks next to the
# devices, and the input and plate tracks are kept above the supplies, away from it.
# pg runs between quiet nets only. Beside mid or p1 it was kicked 0.3 V above vdd at
# track start, which put 1.40 V on XMXN and 1.41 V on XMT.
TRACKS_ABOVE = {"gate": 2.75, "mid": 3.75, "vdd": 4.35, "pg": 4.95, "vss": 5.55,
                "out": 6.15, "in": 6.75, "bot": 7.75, "top": 9.25}
TRACKS_BELOW = {"gate": -1.10, "p1b": -2.10, "p1": -2.70, "vdd": -3.30, "pg": -3.90}
TRACK_HALF = 0.15

drops = {"above": {}, "below": {}}
reach = {}


def drop(side, net, x):
    drops[side].setdefault(net, []).append(x)


def stub_up(x, y_start, net):
    y = TRACKS_ABOVE[net]
    rect(METAL1, x - 0.08, y_start, x + 0.08, y)
    drop("above", net, x)


def stub_down(x, y_start, net):
    y = TRACKS_BELOW[net]
    rect(METAL1, x - 0.08, y_start, x + 0.08, y)
    drop("below", net, x)


# Devices, left to right

gates = {}
x_next = 0.0


def transistor(name, pcell, w, l, ng, drain, gate, source, gap=1.0):
    global x_next
    x = x_next
    cell = place(pcell, x, w=w, l=l, ng=str(ng))
    strips = shapes(cell, METAL1, x)
    fingers = shapes(cell, POLY, x)
    for index, (left, bottom, right, top_edge) in enumerate(strips):
        stub_up((left + right) / 2, top_edge, source if index % 2 == 0 else drain)

    # poly strap under the fingers, a contact on each
    centers = [(f[0] + f[2]) / 2 for f in fingers]
    rect(POLY, centers[0] - 0.15, -0.60, centers[-1] + 0.15, -0.18)
    for center in centers:
        rect(CONT, center - 0.08, -0.47, center + 0.08, -0.31)
    rect(METAL1, centers[0] - 0.13, -0.52, centers[-1] + 0.13, -0.26)
    gates[name] = (centers[0] + centers[-1]) / 2
    if gate is not None:
        gate_wire(name, gate)

    active = shapes(cell, layout.layer(1, 0), x)
    x_next = max(a[2] for a in active) + gap
    return x, x_next - gap


def gate_wire(name, net):
    stub_down(gates[name], -0.52, net)


def substrate_tie(gap=1.0):
    global x_next
    x = x_next
    place("ptap1", x, w="1u", l="2u")
    stub_up(x + 0.5, 1.98, "vss")
    x_next = x + 1.0 + gap


def well_tie(net, gap=1.0):
    global x_next
    x = x_next
    place("ntap1", x, w="1u", l="2u")
    stub_up(x + 0.5, 1.98, net)
    x_next = x + 1.0 + gap
    return x, x + 1.0


substrate_tie()
transistor("XMBG", "nmos", "1.5u", "0.13u", 1, "bot", "p1b", "vss")
transistor("XMBN", "nmos", "0.3u", "0.13u", 1, "bot", "p1", "in")
transistor("XMB", "nmos", "1u", "0.13u", 1, "bot", "gate", "in")
transistor("XMS", "nmos", "26u", "0.13u", 13, "in", "gate", "out", gap=2.0)

# n-well on the top plate
well_left, _ = transistor("XMCH", "pmos", "2u", "0.13u", 1, "vdd", "gate", "top")
transistor("XMT", "pmos", "8u", "0.13u", 4, "gate", "pg", "top")
_, well_right = well_tie("top", gap=2.0)
rect(NWELL, well_left - 0.31, -0.31, well_right + 0.31, 2.31)

transistor("XMXN", "nmos", "0.3u", "0.6u", 1, "pg", "p1", "bot")
transistor("XMPR", "nmos", "10u", "0.5u", 5, "gate", None, "mid")

# protection gate on vdd, a wire of its own
gate_wire("XMPR", "vdd")

transistor("XMPD", "nmos", "2u", "0.13u", 1, "mid", "p1b", "bot")
substrate_tie(gap=2.0)

# n-well on vdd
well_left, _ = transistor("XMPU", "pmos", "4u", "0.13u", 2, "mid", "p1b", "vdd")
transistor("XMXP", "pmos", "0.3u", "0.13u", 1, "pg", "p1", "vdd")
_, well_right = well_tie("vdd")
rect(NWELL, well_left - 0.31, -0.31, well_right + 0.31, 2.31)

# Boost capacitor, top plate first in the schematic

CAP_SIDE = 23.1
CAP_BOTTOM = 11.0
top_x = max(drops["above"]["top"]) + 1.6
cap_left = top_x + 1.5 - CAP_SIDE
bot_x = cap_left + 1.0
place("cmim", cap_left, CAP_BOTTOM, w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")

place("via_stack", bot_x, TRACKS_ABOVE["bot"], b_layer="Metal2", t_layer="Metal5")
rect(METAL5, bot_x - 0.75, TRACKS_ABOVE["bot"] - 0.3, bot_x + 0.75, CAP_BOTTOM)
reach["bot"] = bot_x

place("via_stack", top_x, TRACKS_ABOVE["top"], b_layer="Metal2", t_layer="TopMetal1",
      vt1_columns=2, vt1_rows=2)
rect(TOPMETAL1, top_x - 1.05, TRACKS_ABOVE["top"], top_x + 1.05, CAP_BOTTOM + 1.0)
reach["top"] = top_x

# Tracks, and Metal3 joins where a net runs on both sides


def via(x, y, layer):
    rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


for side, heights in (("above", TRACKS_ABOVE), ("below", TRACKS_BELOW)):
    for net, xs in drops[side].items():
        y = heights[net]
        for x in xs:
            via(x, y, VIA1)
            rect(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        both = net in drops["above"] and net in drops["below"]
        if both and side == "below":
            below = drops["below"][net]
            join_x = min(drops["above"][net], key=lambda x: min(abs(x - b) for b in below))
            xs = xs + [join_x]
            via(join_x, y, VIA2)
            via(join_x, TRACKS_ABOVE[net], VIA2)
            rect(METAL3, join_x - 0.145, y - 0.145, join_x + 0.145, TRACKS_ABOVE[net] + 0.145)
        if side == "above" and net in reach:
            xs = xs + [reach[net]]
        rect(METAL2, min(xs) - 0.2, y - TRACK_HALF, max(xs) + 0.2, y + TRACK_HALF)

# Port labels, and the inner nets that benches probe

for net in ("vdd", "vss", "in", "out", "p1", "p1b", "gate", "top", "bot"):
    side = "above" if net in TRACKS_ABOVE else "below"
    heights = TRACKS_ABOVE if side == "above" else TRACKS_BELOW
    x = min(drops[side][net]) + 0.3
    block.shapes(METAL2_TEXT).insert(pya.DText(net, pya.DTrans(x, heights[net])))

# Output files

gds_path = globals().get("gds", "build/gds/bootswitch.gds")
os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
layout.write(gds_path)

png_path = globals().get("png")
if png_path:
    view = pya.LayoutView()
    view.load_layout(gds_path, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, 640, 560)
