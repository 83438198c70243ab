# passgate layout: NMOS and PMOS side by side, a and b on Metal2 tracks across both devices
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

# placement, um
NMOS_BOTTOM = 0.5       # centres the 4 um NMOS fingers on the 5 um PMOS ones
PMOS_BOTTOM = 0.0
DEVICE_GAP = 1.0        # NMOS active to PMOS active, NWell 0.31 from each
WELL_MARGIN = 0.31
TRACK_Y = {"a": 1.5, "b": 3.5}
TRACK_WIDTH = 0.5
SUPPLY_WIDTH = 1.0
SUPPLY_GAP = 0.26       # Metal1 beside the 1 um supply lines needs 0.22

drawing = Drawing("passgate")
box = drawing.box


def sorted_boxes(cell, layer, x, y):
    """Boxes of one layer in a placed device, duplicates dropped, left to right."""
    found = {round(shape.left, 3): shape.moved(x, y) for shape in drawing.shapes(cell, layer)}
    return [found[key] for key in sorted(found)]


# Devices

nmos = drawing.pcell("nmos", w="40u", l="0.4u", ng="10")
pmos = drawing.pcell("pmos", w="100u", l="0.2u", ng="20")
nmos_width = max(shape.right for shape in drawing.shapes(nmos, "Activ"))
pmos_width = max(shape.right for shape in drawing.shapes(pmos, "Activ"))
pmos_left = nmos_width + DEVICE_GAP
cell_right = pmos_left + pmos_width + WELL_MARGIN

drawing.place(nmos, 0, NMOS_BOTTOM)
drawing.place(pmos, pmos_left, PMOS_BOTTOM)

# Source and drain strips alternate a and b, one Via1 each to its own track. Each device
# has one strip more than it has fingers, so the NMOS starts on b and the PMOS on a.
# That gives a and b 16 strips each and nearly the same junction area.
drops = []
for cell, x, y, first, second in ((nmos, 0, NMOS_BOTTOM, "b", "a"),
                                  (pmos, pmos_left, PMOS_BOTTOM, "a", "b")):
    for index, strip in enumerate(sorted_boxes(cell, "Metal1", x, y)):
        drops.append((strip.center().x, first if index % 2 == 0 else second))

for x, net in drops:
    y = TRACK_Y[net]
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

for net, y in TRACK_Y.items():
    box("Metal2", 0, y - TRACK_WIDTH / 2, cell_right, y + TRACK_WIDTH / 2)
    drawing.label("Metal2", net, 0.3, y)

# Gate straps: on below the NMOS, onb above the PMOS, a contact on every finger


def gate_strap(cell, x, y, below):
    poly = sorted_boxes(cell, "GatPoly", x, y)
    first, last = poly[0].center().x, poly[-1].center().x
    left, right = min(poly[0].left, first - 0.15), max(poly[-1].right, last + 0.15)
    edge = poly[0].bottom if below else poly[0].top
    sign = -1 if below else 1
    box("GatPoly", left, edge, right, edge + sign * 0.42)
    for finger in poly:
        center = finger.center().x
        box("Cont", center - 0.08, edge + sign * 0.13, center + 0.08, edge + sign * 0.29)
    return box("Metal1", first - 0.13, edge + sign * 0.08, last + 0.13, edge + sign * 0.34)


on = gate_strap(nmos, 0, NMOS_BOTTOM, below=True)
onb = gate_strap(pmos, pmos_left, PMOS_BOTTOM, below=False)
drawing.label("Metal1", "on", on.center().x, on.center().y)
drawing.label("Metal1", "onb", onb.center().x, onb.center().y)

# Supplies: vss with its substrate tie under the NMOS, vdd with the well tie over the PMOS

vss_top = on.bottom - SUPPLY_GAP
vss_bottom = vss_top - SUPPLY_WIDTH
vdd_bottom = onb.top + SUPPLY_GAP
vdd_top = vdd_bottom + SUPPLY_WIDTH

ptap = drawing.pcell("ptap1", w=f"{nmos_width:.2f}u", l=f"{SUPPLY_WIDTH:.2f}u")
drawing.place(ptap, 0, vss_bottom)
ntap = drawing.pcell("ntap1", w=f"{pmos_width:.2f}u", l=f"{SUPPLY_WIDTH:.2f}u")
drawing.place(ntap, pmos_left, vdd_bottom)
box("NWell", pmos_left - WELL_MARGIN, PMOS_BOTTOM - WELL_MARGIN, cell_right,
    vdd_top + WELL_MARGIN)

box("Metal1", 0, vss_bottom, cell_right, vss_top)
box("Metal1", 0, vdd_bottom, cell_right, vdd_top)
drawing.label("Metal1", "vss", cell_right / 2, (vss_bottom + vss_top) / 2)
drawing.label("Metal1", "vdd", cell_right / 2, (vdd_bottom + vdd_top) / 2)

drawing.write(globals().get("gds", "build/gds/passgate.gds"), globals().get("png"), 640, 480)
