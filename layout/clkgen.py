# clkgen layout, written to $gds, with a picture to $png when given
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

drawing = Drawing("clkgen")

# Devices stand in columns, a PMOS in the upper row over an NMOS in the lower one. Each
# entry is (name, total width, length, fingers, nets of the strips from the left, gate),
# and the strip nets alternate across the fingers. A column whose two gates differ puts
# them 0.7 um apart so that their Metal1 stubs pass each other.
TAP = "tap"
RESISTORS = "resistors"
COLUMNS = [
    TAP,
    # flip-flop clocks
    (("XMK1P", 1, 0.13, 1, ("vdd", "clk_ff_n"), "clk"), ("XMK1N", 0.5, 0.13, 1, ("vss", "clk_ff_n"), "clk")),
    (("XMK2P", 1, 0.13, 1, ("clk", "clk_ff"), "vss"), ("XMK2N", 0.5, 0.13, 1, ("clk", "clk_ff"), "vdd")),
    # f1
    (("XMF1P", 1, 0.13, 1, ("pd", "master1"), "clk_ff"), ("XMF1N", 0.5, 0.13, 1, ("pd", "master1"), "clk_ff_n")),
    (("XMF3P", 0.15, 0.5, 1, ("master1", "vdd"), "master1_n"), ("XMF3N", 0.15, 0.5, 1, ("master1", "vss"), "master1_n")),
    (("XMF2P", 1, 0.13, 1, ("vdd", "master1_n"), "master1"), ("XMF2N", 0.5, 0.13, 1, ("vss", "master1_n"), "master1")),
    (("XMF4P", 1, 0.13, 1, ("master1_n", "f1_n"), "clk_ff_n"), ("XMF4N", 0.5, 0.13, 1, ("master1_n", "f1_n"), "clk_ff")),
    (("XMF6P", 0.15, 0.5, 1, ("f1_n", "vdd"), "f1"), ("XMF6N", 0.15, 0.5, 1, ("f1_n", "vss"), "f1")),
    (("XMF5P", 1, 0.13, 1, ("vdd", "f1"), "f1_n"), ("XMF5N", 0.5, 0.13, 1, ("vss", "f1"), "f1_n")),
    TAP,
    # f2
    (("XMG1P", 1, 0.13, 1, ("f1", "master2"), "clk_ff"), ("XMG1N", 0.5, 0.13, 1, ("f1", "master2"), "clk_ff_n")),
    (("XMG3P", 0.15, 0.5, 1, ("master2", "vdd"), "master2_n"), ("XMG3N", 0.15, 0.5, 1, ("master2", "vss"), "master2_n")),
    (("XMG2P", 1, 0.13, 1, ("vdd", "master2_n"), "master2"), ("XMG2N", 0.5, 0.13, 1, ("vss", "master2_n"), "master2")),
    (("XMG4P", 1, 0.13, 1, ("master2_n", "f2_n"), "clk_ff_n"), ("XMG4N", 0.5, 0.13, 1, ("master2_n", "f2_n"), "clk_ff")),
    (("XMG6P", 0.15, 0.5, 1, ("f2_n", "vdd"), "f2"), ("XMG6N", 0.15, 0.5, 1, ("f2_n", "vss"), "f2")),
    (("XMG5P", 1, 0.13, 1, ("vdd", "f2"), "f2_n"), ("XMG5N", 0.5, 0.13, 1, ("vss", "f2"), "f2_n")),
    # pdt and its delay to pde
    (("XMP1P", 1, 0.13, 1, ("vdd", "stack_p1"), "f1"), ("XMP1K", 0.3, 0.13, 1, ("vss", "stack_p1"), "f1")),
    (("XMP2P", 1, 0.13, 1, ("stack_p1", "pdt_n"), "f2"), ("XMP2N", 0.5, 0.13, 1, ("vss", "pdt_n"), "f2")),
    (None, ("XMP1N", 0.5, 0.13, 1, ("pdt_n", "vss"), "f1")),
    (("XMP3P", 2, 0.13, 1, ("vdd", "pdt"), "pdt_n"), ("XMP3N", 1, 0.13, 1, ("vss", "pdt"), "pdt_n")),
    TAP,
    (("XMP7P", 1, 0.13, 1, ("vdd", "pdt_d1"), "pdt"), ("XMP7N", 0.5, 0.13, 1, ("vss", "pdt_d1"), "pdt")),
    (("XMP8P", 1, 0.13, 1, ("vdd", "pdt_d2"), "pdt_d1"), ("XMP8N", 0.5, 0.13, 1, ("vss", "pdt_d2"), "pdt_d1")),
    (("XMP9P", 1, 0.13, 1, ("vdd", "pdt_late_n"), "pdt_d2"), ("XMP9N", 0.5, 0.13, 1, ("vss", "pdt_late_n"), "pdt_d2")),
    # power-down outputs
    (("XMO1P", 2, 0.13, 1, ("vdd", "pdib"), "f1"), ("XMO1N", 1, 0.13, 1, ("vss", "pdib"), "f1")),
    (("XMO2P", 2, 0.13, 1, ("vdd", "pdi"), "pdib"), ("XMO2N", 1, 0.13, 1, ("vss", "pdi"), "pdib")),
    (("XMO3P", 2, 0.13, 1, ("vdd", "pdpb"), "pdt"), ("XMO3N", 1, 0.13, 1, ("vss", "pdpb"), "pdt")),
    (("XMO4P", 2, 0.13, 1, ("vdd", "pdp"), "pdpb"), ("XMO4N", 1, 0.13, 1, ("vss", "pdp"), "pdpb")),
    TAP,
    # early track phase
    (("XME1P", 3, 0.13, 2, ("vdd", "early_n"), "clk"), ("XME1N", 2, 0.13, 1, ("early_n", "early_x"), "clk")),
    (("XME2P", 1.5, 0.13, 1, ("early_n", "vdd"), "track_en"), ("XME2N", 2, 0.13, 1, ("early_x", "vss"), "track_en")),
    (("XME6P", 0.3, 0.13, 1, ("vdd", "early_x"), "track_en"), None),
    (("XME9P", 0.3, 0.13, 1, ("vdd", "early_z"), "early_n"), None),
    (("XME3P", 5, 0.13, 2, ("vdd", "p1e"), "early_n"), ("XME3N", 6, 0.13, 2, ("vss", "early_z"), "early_n")),
    (("XME8P", 1, 0.13, 1, ("vdd", "p1e"), "pde_n"), ("XME8N", 6, 0.13, 2, ("early_z", "p1e"), "pde_n")),
    TAP,
    (("XME10P", 2, 0.13, 1, ("p1eb", "early_w"), "pde"), ("XME10N", 0.5, 0.13, 1, ("p1eb", "vss"), "pde")),
    (("XME11P", 0.3, 0.13, 1, ("early_w", "vdd"), "pde_n"), None),
    (("XME4P", 1.5, 0.13, 1, ("early_w", "vdd"), "clk"), ("XME4N", 1, 0.13, 1, ("vss", "early_y"), "clk")),
    (("XME5P", 1, 0.13, 1, ("vdd", "early_w"), "track_en"), ("XME5N", 1, 0.13, 1, ("early_y", "p1eb"), "track_en")),
    (("XME7P", 0.3, 0.13, 1, ("vdd", "early_y"), "clk"), None),
    TAP,
    # clock inverter and non-overlap latch
    (("XMI1P", 1, 0.13, 1, ("vdd", "clk_inv"), "clk"), ("XMI1N", 0.5, 0.13, 1, ("vss", "clk_inv"), "clk")),
    (("XMA1P", 1, 0.13, 1, ("vdd", "track_x"), "clk_inv"), ("XMA1N", 0.5, 0.13, 1, ("vss", "track_en"), "clk_inv")),
    (("XMA2P", 2, 0.13, 1, ("track_x", "track_y"), "hold_fb"), ("XMA2N", 0.5, 0.13, 1, ("track_en", "vss"), "hold_fb")),
    (("XMA3P", 2, 0.13, 1, ("track_y", "track_en"), "pdt"), ("XMA3N", 0.5, 0.13, 1, ("vss", "track_en"), "pdt")),
    (("XMA4P", 0.3, 0.13, 1, ("track_y", "vdd"), "pdt_n"), None),
    TAP,
    (("XMB1P", 2, 0.13, 1, ("vdd", "hold_x"), "clk"), ("XMB1N", 0.5, 0.13, 1, ("vss", "hold_en"), "clk")),
    (("XMB2P", 2, 0.13, 1, ("hold_x", "hold_y"), "track_fb"), ("XMB2N", 0.5, 0.13, 1, ("hold_en", "vss"), "track_fb")),
    (("XMB3P", 2, 0.13, 1, ("hold_y", "hold_en"), "pdt"), ("XMB3N", 0.5, 0.13, 1, ("vss", "hold_en"), "pdt")),
    (("XMB4P", 0.3, 0.13, 1, ("hold_y", "vdd"), "pdt_n"), None),
    TAP,
    # pde, and the receivers of the feedback delays
    (("XMP4P", 1, 0.13, 1, ("vdd", "stack_p2"), "pdt_late_n"), ("XMP2K", 0.3, 0.13, 1, ("vss", "stack_p2"), "pdt_late_n")),
    (("XMP5P", 1, 0.13, 1, ("stack_p2", "pde"), "hold_fb"), ("XMP5N", 0.5, 0.13, 1, ("vss", "pde"), "hold_fb")),
    (None, ("XMP4N", 0.5, 0.13, 1, ("pde", "vss"), "pdt_late_n")),
    (("XMP6P", 4, 0.13, 2, ("vdd", "pde_n"), "pde"), ("XMP6N", 2, 0.13, 1, ("vss", "pde_n"), "pde")),
    (("XMTFP", 1, 0.13, 1, ("vdd", "track_fb"), "track_fr"), ("XMTFN", 0.5, 0.13, 1, ("vss", "track_fb"), "track_fr")),
    (("XMHFP", 1, 0.13, 1, ("vdd", "hold_fb"), "hold_fr"), ("XMHFN", 0.5, 0.13, 1, ("vss", "hold_fb"), "hold_fr")),
    TAP,
    # hold phase and complement, with the track delay's driver
    (("XMT1P", 2, 0.13, 1, ("vdd", "track_d"), "track_en"), ("XMT1N", 1, 0.13, 1, ("vss", "track_d"), "track_en")),
    (("XMH1P", 4, 0.13, 2, ("vdd", "hold_q"), "hold_en"), ("XMH1N", 2, 0.13, 1, ("vss", "hold_q"), "hold_en")),
    (("XMH2P", 3, 0.13, 2, ("hold_q", "hold_t"), "vss"), ("XMH2N", 2, 0.13, 1, ("hold_q", "hold_t"), "vdd")),
    (("XMH4P", 4, 0.13, 2, ("vdd", "hold_i"), "hold_q"), ("XMH4N", 2, 0.13, 1, ("vss", "hold_i"), "hold_q")),
    (("XMH3P", 12, 0.13, 6, ("vdd", "p2"), "hold_t"), ("XMH3N", 6, 0.13, 3, ("vss", "p2"), "hold_t")),
    (("XMH5P", 12, 0.13, 6, ("vdd", "p2b"), "hold_i"), ("XMH5N", 6, 0.13, 3, ("vss", "p2b"), "hold_i")),
    TAP,
    RESISTORS,
    TAP,
    # track phase and complement
    (("XMT7P", 12, 0.13, 6, ("vdd", "p1b"), "track_i"), ("XMT7N", 9, 0.13, 3, ("vss", "p1b"), "track_i")),
    (("XMT5P", 12, 0.13, 6, ("vdd", "p1"), "track_t"), ("XMT5N", 6, 0.13, 3, ("vss", "p1"), "track_t")),
    (("XMT6P", 5, 0.13, 2, ("vdd", "track_i"), "track_q"), ("XMT6N", 2, 0.13, 1, ("vss", "track_i"), "track_q")),
    (("XMT4P", 3, 0.13, 2, ("track_q", "track_t"), "vss"), ("XMT4N", 2, 0.13, 1, ("track_q", "track_t"), "vdd")),
    (("XMT3P", 4, 0.13, 2, ("vdd", "track_q"), "track_s"), ("XMT3N", 2, 0.13, 1, ("vss", "track_q"), "track_s")),
    (("XMT2P", 1, 0.13, 1, ("vdd", "track_s"), "track_r"), ("XMT2N", 0.5, 0.13, 1, ("vss", "track_s"), "track_r")),
    TAP,
]

# delay resistors left to right, (name, net at the bottom end, net at the top end), with a
# shorted dummy on either side
RPPD = (0.5, 38.0)
STRIPS = [None, ("XRHF", "p2b", "hold_fr"), ("XRT", "track_d", "track_r"),
          ("XRTF", "p1b", "track_fr"), None]
STRIP_PITCH = 2.0

# MIM caps, top plate (the held node) first in the schematic, bottom plate on vss
CAPS = {"XCAD": ("track_en", 3.6), "XCAC": ("track_x", 3.6), "XCEC": ("early_x", 3.6),
        "XCEZ": ("early_z", 3.6), "XCT": ("track_r", 6.6), "XCTF": ("track_fr", 9.2),
        "XCHF": ("hold_fr", 6.6), "XCF1": ("master1", 2.5), "XCF3": ("master1_n", 3.6),
        "XCF2": ("f1_n", 2.5), "XCF4": ("f1", 2.5), "XCG1": ("master2", 2.5),
        "XCG3": ("master2_n", 3.6), "XCG2": ("f2_n", 2.5), "XCG4": ("f2", 2.5),
        "XCP7": ("pdt_d1", 3.6), "XCP8": ("pdt_d2", 3.6), "XCP9": ("pdt_late_n", 3.6),
        "XCP2": ("stack_p2", 3.6), "XCP6": ("pde_n", 3.6)}

CLOCKS = {"clk", "clk_inv", "clk_ff", "clk_ff_n", "p1", "p1b", "p1e", "p1eb", "p2", "p2b"}
QUIET = {"track_x", "track_y", "hold_x", "hold_y", "early_x", "early_y", "early_z", "early_w",
         "stack_p1", "stack_p2", "master1", "master1_n", "f1_n", "f1", "master2", "master2_n",
         "f2_n", "f2"}
# Pairs whose tracks never run side by side: a fast edge of the first, coupled through the
# wire, kicked the second past the rail before its own driver answered. clk beside clk_ff_n
# gave 4.2 fF and 1.427 V on XMK1N at ss_cold, pde_n beside pdt_n 4.1 fF and 1.424 V on
# XMP2N at ff_hot, both at 1.32 V (stress bench on the first drawing). pde took the place
# beside pdt_n once pde_n left it, and clk_ff, which follows clk through a transmission gate
# while the inverter's clk_ff_n answers later, the place beside clk_ff_n (3.3 fF, 1.390 V
# on XMK1N at ss_cold).
APART = {("clk", "clk_ff_n"), ("clk_ff", "clk_ff_n"), ("pde_n", "pdt_n"), ("pde", "pdt_n")}
INPUTS = ("clk", "pd")
OUTPUTS = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "pdi", "pdib", "pdp", "pdpb")

# rules and drawing sizes, um
COLUMN_GAP = 0.7        # keeps the pSD of neighbouring PMOS 0.34 um apart
GATE_OFFSET = 0.35
PITCH = 0.6
TRACK = 0.3
TRACK_END = 0.2
TRACK_MIN = 0.6         # M2.d asks 0.144 um2
RISER = 0.28
RISER_SPACE = 0.55      # centre to centre of two Metal3 verticals
STACK_SPACE = 0.75      # centre of a Metal3 vertical to a via stack's
CUT = 0.19
PAD = 0.29
STUB = 0.16
TAP_SIZE = 1.0
WELL = 0.31
PLATE = 0.6             # Metal5 around a MIM, from the PCell
CAP_GAP = 1.7           # MIM to MIM, for the TopMetal1 space
STACK_TOP = 0.82        # half the TopMetal1 pad of a via stack
TOP_BASE_GAP = 0.5
GATE_BASE = -1.1
EDGE = 1.0

TOP, GATE, BOTTOM = "top", "gate", "bottom"
CHANNELS = (TOP, GATE, BOTTOM)


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(layer, x1, y1, x2, y2):
    drawing.box(layer, snap(x1), snap(y1), snap(x2), snap(y2))


def place(cell, x, y):
    drawing.place(cell, snap(x), snap(y))


def cut(layer, x, y, pad=None):
    box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    if pad:
        box(pad, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def extent(cell, layer="Activ"):
    shapes = drawing.shapes(cell, layer)
    return (min(s.left for s in shapes), min(s.bottom for s in shapes),
            max(s.right for s in shapes), max(s.top for s in shapes))


def device(kind, spec):
    name, width, length, count, nets, gate = spec
    cell = drawing.pcell(kind, w=f"{width}u", l=f"{length}u", ng=str(count))
    fingers = sorted({round((s.left + s.right) / 2, 3) for s in drawing.shapes(cell, "GatPoly")})
    strips = sorted({(round((s.left + s.right) / 2, 3), s.bottom, s.top)
                     for s in drawing.shapes(cell, "Metal1")})
    return {"name": name, "kind": kind, "cell": cell, "nets": nets, "gate": gate,
            "length": length, "fingers": fingers, "strips": strips,
            "gate_x": (fingers[0] + fingers[-1]) / 2, "activ": extent(cell),
            "poly": extent(cell, "GatPoly")}


# x of every net's points in each channel; a channel's track spans its net's points
points = {channel: {} for channel in CHANNELS}


def land(channel, net, x):
    points[channel].setdefault(net, []).append(snap(x))


# Columns, left to right

parts = []
tap_xs = []
x_cursor = 0.0
resistor_left = None
for column in COLUMNS:
    if column == TAP:
        tap_xs.append(x_cursor)
        x_cursor += TAP_SIZE + COLUMN_GAP
        continue
    if column == RESISTORS:
        resistor_left = x_cursor + 1.5
        x_cursor = resistor_left + (len(STRIPS) - 1) * STRIP_PITCH + RPPD[0] + 2.2
        continue
    members = [(row, device(kind, spec)) for row, kind, spec in
               (("P", "pmos", column[0]), ("N", "nmos", column[1])) if spec]
    same_gate = len({part["gate"] for _, part in members}) == 1
    for row, part in members:
        offset = 0.0 if same_gate else (-GATE_OFFSET if row == "P" else GATE_OFFSET)
        part["x"] = offset - part["gate_x"]
        part["row"] = row
    left = min(part["x"] + part["activ"][0] for _, part in members)
    right = max(part["x"] + part["activ"][2] for _, part in members)
    for _, part in members:
        part["x"] += x_cursor - left
        parts.append(part)
    x_cursor += right - left + COLUMN_GAP
cell_right = x_cursor - COLUMN_GAP
cell_left = 0.0

P_TOP = max(part["activ"][3] for part in parts if part["row"] == "P")
N_HEIGHT = max(part["activ"][3] for part in parts if part["row"] == "N")

for part in parts:
    channel = TOP if part["row"] == "P" else BOTTOM
    for index, (centre, _, _) in enumerate(part["strips"]):
        land(channel, part["nets"][index % 2], part["x"] + centre)
    land(GATE, part["gate"], part["x"] + part["gate_x"])
for x in tap_xs:
    land(TOP, "vdd", x + TAP_SIZE / 2)
    land(BOTTOM, "vss", x + TAP_SIZE / 2)

# resistor ends: each meets its net's track at a Metal1 vertical beside the strip
resistor_joins = []     # (x, strip left, end, net, channel)
for index, strip in enumerate(STRIPS):
    left = resistor_left + index * STRIP_PITCH
    if strip is None:
        x = left - 0.6 if index == 0 else left + RPPD[0] + 0.6
        resistor_joins.append((x, left, "dummy", "vss", BOTTOM))
        continue
    _, low, high = strip
    resistor_joins.append((left + RPPD[0] + 0.4, left, "bottom", low, BOTTOM))
    resistor_joins.append((left - 0.4, left, "top", high, GATE))
for x, _, _, net, channel in resistor_joins:
    land(channel, net, x)

# p1 gets as long a track as p1b, which also reaches its resistor
join = next(x for x, _, _, net, _ in resistor_joins if net == "p1b")
drivers = [x for x in points[BOTTOM]["p1b"] if x != join]
reach = min(abs(join - x) for x in drivers)
land(BOTTOM, "p1", max(points[BOTTOM]["p1"]) + reach if join < min(drivers) else min(points[BOTTOM]["p1"]) - reach)

# input pins on the left edge
land(GATE, "clk", cell_left - EDGE)
land(TOP, "pd", cell_left - EDGE)

# Metal3 verticals (cap feeds and risers) keep clear of each other, and a clock's keeps
# clear of a quiet net's strips and verticals, and the other way round. Side by side over
# the rows, a clk_ff riser next to the f1_n one gave 1.7 fF between them.
verticals = []          # (x, space it needs, net)
strip_xs = {net: [x for channel in CHANNELS for x in points[channel].get(net, [])]
            for channel in CHANNELS for net in points[channel]}
CLEAR_STRIP = 0.9
CLEAR_VERTICAL = 1.6


def opposite(net):
    return QUIET if net in CLOCKS else CLOCKS if net in QUIET else set()


def free(x, space, net):
    if not all(abs(x - other) >= max(space, need) for other, need, _ in verticals):
        return False
    against = opposite(net)
    return (all(abs(x - other) >= CLEAR_VERTICAL for other, _, owner in verticals if owner in against)
            and all(abs(x - other) >= CLEAR_STRIP for owner in against
                    for other in strip_xs.get(owner, [])))


def cap_channel(net):
    return TOP if net in points[TOP] else GATE


def middle(xs):
    return sorted(xs)[len(xs) // 2]


cap_places = {}
cap_right = -1e9
for name, (net, side) in sorted(CAPS.items(), key=lambda item: middle(points[cap_channel(item[1][0])][item[1][0]])):
    left = max(middle(points[cap_channel(net)][net]) - side / 2, cap_right + CAP_GAP)
    while not free(snap(left + side / 2), STACK_SPACE, net):
        left += 0.05
    centre = snap(left + side / 2)
    cap_places[name] = (snap(left), centre)
    cap_right = left + side
    verticals.append((centre, STACK_SPACE, net))
    land(cap_channel(net), net, centre)

# substrate ties carry a stack up to the Metal5 under the caps
for x in tap_xs:
    verticals.append((x + TAP_SIZE / 2, STACK_SPACE, "vss"))


def extension(net, channels, x):
    """Track added to the net's channels by a riser at x."""
    return sum(max(0.0, min(points[channel][net]) - x) + max(0.0, x - max(points[channel][net]))
               for channel in channels)


# Metal3 risers join a net's tracks where it lies in more than one channel. Each goes where
# it adds the least track, quiet nets first, then clocks, then the rest.
risers = {}
nets = {net for channel in CHANNELS for net in points[channel]}
for net in sorted(nets, key=lambda net: (net not in QUIET, net not in CLOCKS, net)):
    channels = [channel for channel in CHANNELS if net in points[channel]]
    if len(channels) < 2 and net not in OUTPUTS:
        continue
    centre = middle([x for channel in channels for x in points[channel][net]])
    candidates = [snap(cell_left + 0.05 * step) for step in range(int((cell_right - cell_left) / 0.05))]
    x = min((candidate for candidate in candidates if free(candidate, RISER_SPACE, net)),
            key=lambda candidate: (round(extension(net, channels, candidate), 2), abs(candidate - centre)))
    risers[net] = (x, channels)
    verticals.append((x, RISER_SPACE, net))
    for channel in channels:
        land(channel, net, x)


# Track levels

def pack(channel, fixed):
    """Level of every net in the channel, 0 next to the devices.

    Quiet nets take the levels nearest the devices, and no clock runs on a level next to a
    quiet net, nor a net next to its pair in APART, where their spans come within 1 um."""
    levels = dict(fixed)
    spans = {net: (min(xs) - TRACK_END, max(xs) + TRACK_END) for net, xs in points[channel].items()}

    def near(a, b, margin):
        return spans[a][0] < spans[b][1] + margin and spans[b][0] < spans[a][1] + margin

    order = sorted((net for net in spans if net not in levels),
                   key=lambda net: (net not in QUIET, spans[net][0]))
    for net in order:
        level = 0
        while True:
            clash = any(levels[other] == level and near(net, other, 0.5) for other in levels)
            for other in levels:
                if abs(levels[other] - level) == 1 and near(net, other, 1.0) and (
                        (net in QUIET and other in CLOCKS) or (net in CLOCKS and other in QUIET)
                        or (net, other) in APART or (other, net) in APART):
                    clash = True
            if not clash:
                break
            level += 1
        levels[net] = level
    return levels


levels = {TOP: pack(TOP, {"vdd": 0}), GATE: pack(GATE, {}), BOTTOM: pack(BOTTOM, {"vss": 0})}
N_TOP = snap(GATE_BASE - max(levels[GATE].values()) * PITCH - 0.85)
N_BOTTOM = N_TOP - N_HEIGHT
BOTTOM_BASE = snap(N_BOTTOM - 0.5)
TOP_BASE = snap(P_TOP + TOP_BASE_GAP)


def track_y(channel, net):
    level = levels[channel][net]
    if channel == TOP:
        return snap(TOP_BASE + level * PITCH)
    if channel == GATE:
        return snap(GATE_BASE - level * PITCH)
    return snap(BOTTOM_BASE - level * PITCH)


TOP_TRACK = max(track_y(TOP, net) for net in levels[TOP])
BOTTOM_TRACK = min(track_y(BOTTOM, net) for net in levels[BOTTOM])
STACK_Y = snap(TOP_TRACK + 1.2)
MIM_TOP = snap(STACK_Y - 1.6)
SHEET_TOP = snap(STACK_Y - 0.31 - 0.65)
BOTTOM_EDGE = snap(BOTTOM_TRACK - 1.5)


# Devices, gate straps and stubs

def via1(x, y):
    cut("Via1", x, y, "Metal1")


for part in parts:
    x, row, cell = part["x"], part["row"], part["cell"]
    y = P_TOP - part["activ"][3] if row == "P" else N_BOTTOM - part["activ"][1]
    place(cell, x, y)
    channel = TOP if row == "P" else BOTTOM
    for index, (centre, bottom, top) in enumerate(part["strips"]):
        net = part["nets"][index % 2]
        level = track_y(channel, net)
        if row == "P":
            box("Metal1", x + centre - STUB / 2, y + top - 0.1, x + centre + STUB / 2, level)
        else:
            box("Metal1", x + centre - STUB / 2, level, x + centre + STUB / 2, y + bottom + 0.1)
        via1(x + centre, level)

    # poly strap past the finger ends on the gate channel's side, one contact, the stub
    half = max(part["length"] / 2, 0.15)
    first, last = x + part["fingers"][0], x + part["fingers"][-1]
    gate_x = x + part["gate_x"]
    sign = -1 if row == "P" else 1
    edge = y + (part["activ"][1] if row == "P" else part["activ"][3])
    poly_end = y + (part["poly"][1] if row == "P" else part["poly"][3])
    box("GatPoly", first - half, poly_end, last + half, edge + sign * 0.60)
    box("Cont", gate_x - 0.08, edge + sign * 0.31, gate_x + 0.08, edge + sign * 0.47)
    box("Metal1", first - 0.13, edge + sign * 0.26, last + 0.13, edge + sign * 0.52)
    level = track_y(GATE, part["gate"])
    box("Metal1", gate_x - STUB / 2, edge + sign * 0.39, gate_x + STUB / 2, level)
    via1(gate_x, level)

# Taps: an n-well strip tie over each substrate tie, and a stack from the substrate tie
# to the Metal5 sheet under the caps
ntap = drawing.pcell("ntap1", w=f"{TAP_SIZE}u", l=f"{2 * TAP_SIZE}u")
ptap = drawing.pcell("ptap1", w=f"{TAP_SIZE}u", l=f"{TAP_SIZE}u")
to_metal5 = drawing.pcell("via_stack", b_layer="Metal1", t_layer="Metal5")
for x in tap_xs:
    centre = x + TAP_SIZE / 2
    place(ntap, x, P_TOP - 2 * TAP_SIZE)
    box("Metal1", centre - STUB / 2, P_TOP - 0.1, centre + STUB / 2, track_y(TOP, "vdd"))
    via1(centre, track_y(TOP, "vdd"))
    place(ptap, x, N_BOTTOM)
    box("Metal1", centre - STUB / 2, track_y(BOTTOM, "vss"), centre + STUB / 2, N_BOTTOM + 0.1)
    via1(centre, track_y(BOTTOM, "vss"))
    place(to_metal5, centre, N_BOTTOM + TAP_SIZE / 2)

# n-wells, one on either side of the resistors
for inside in (lambda x: x < resistor_left, lambda x: x > resistor_left):
    lefts = [part["x"] + part["activ"][0] for part in parts if part["row"] == "P" and inside(part["x"])]
    rights = [part["x"] + part["activ"][2] for part in parts if part["row"] == "P" and inside(part["x"])]
    lefts += [x for x in tap_xs if inside(x)]
    rights += [x + TAP_SIZE for x in tap_xs if inside(x)]
    box("NWell", min(lefts) - WELL, -WELL, max(rights) + WELL, P_TOP + WELL)

# Resistors, each end on a Metal1 vertical to its net's track

rppd = drawing.pcell("rppd", w=f"{RPPD[0]}u", l=f"{RPPD[1]}u", b="0")
resistor_bottom = snap(BOTTOM_TRACK - 0.6)
low_end = resistor_bottom - 0.28
high_end = resistor_bottom + RPPD[1] + 0.28
for index in range(len(STRIPS)):
    place(rppd, resistor_left + index * STRIP_PITCH, resistor_bottom)
for x, left, end, net, channel in resistor_joins:
    level = track_y(channel, net)
    if end == "dummy":
        box("Metal1", x - STUB / 2, low_end - 0.15, x + STUB / 2, high_end + 0.15)
        for y in (low_end, high_end):
            box("Metal1", min(x, left + 0.02), y - 0.15, max(x, left + RPPD[0] - 0.02), y + 0.15)
    else:
        y = low_end if end == "bottom" else high_end
        box("Metal1", x - STUB / 2, min(y, level), x + STUB / 2, max(y, level))
        box("Metal1", min(x, left + 0.02), y - 0.15, max(x, left + RPPD[0] - 0.02), y + 0.15)
    via1(x, level)

# Caps and their stacks

# The delay nodes reach only gates and a resistor, with no diffusion to drain the charge
# that the large top plate collects. Their plates are joined in TopMetal2, the last layer
# made, which keeps the kit's antenna ratio.
BRIDGED = ("XCT", "XCTF", "XCHF")
BRIDGE_DROP = 2.7
to_top = drawing.pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1")
to_top2 = drawing.pcell("via_stack", b_layer="TopMetal1", t_layer="TopMetal2")
for name, (left, centre) in cap_places.items():
    net, side = CAPS[name]
    mim_top = MIM_TOP - (BRIDGE_DROP if name in BRIDGED else 0.0)
    place(drawing.pcell("cmim", w=f"{side}u", l=f"{side}u"), left, mim_top - side)
    place(to_top, centre, STACK_Y)
    if name in BRIDGED:
        place(to_top2, centre, STACK_Y)
        place(to_top2, centre, mim_top - 1.2)
        box("TopMetal2", centre - 1.0, mim_top - 1.2, centre + 1.0, STACK_Y)
    else:
        box("TopMetal1", centre - STACK_TOP, mim_top - 1.0, centre + STACK_TOP, STACK_Y)
    level = track_y(cap_channel(net), net)
    box("Metal3", centre - RISER / 2, level - 0.2, centre + RISER / 2, STACK_Y)
    cut("Via2", centre, level)

sheet_left = min(cell_left, min(left for left, _ in cap_places.values()) - PLATE)
sheet_right = max(cell_right, max(left + CAPS[name][1] for name, (left, _) in cap_places.items()) + PLATE)
box("Metal5", sheet_left, N_BOTTOM - 0.2, sheet_right, SHEET_TOP)

# Risers, the output ones on to the bottom edge

for net, (x, channels) in risers.items():
    ys = [track_y(channel, net) for channel in channels]
    low = BOTTOM_EDGE if net in OUTPUTS else min(ys) - 0.2
    box("Metal3", x - RISER / 2, low, x + RISER / 2, max(ys) + 0.2)
    for y in ys:
        cut("Via2", x, y)

# Tracks and labels

for channel in CHANNELS:
    for net, xs in points[channel].items():
        y = track_y(channel, net)
        end = max(TRACK_END, (TRACK_MIN - max(xs) + min(xs)) / 2)
        box("Metal2", min(xs) - end, y - TRACK / 2, max(xs) + end, y + TRACK / 2)

labelled = set()
for net in INPUTS:
    channel = GATE if net == "clk" else TOP
    drawing.label("Metal2", net, snap(cell_left - EDGE), track_y(channel, net))
    labelled.add(net)
for net in OUTPUTS:
    drawing.label("Metal3", net, risers[net][0], snap(BOTTOM_EDGE + 0.2))
    labelled.add(net)
for channel in CHANNELS:
    for net, xs in points[channel].items():
        if net not in labelled:
            drawing.label("Metal2", net, snap(min(xs)), track_y(channel, net))
            labelled.add(net)

drawing.write(globals().get("gds", "build/gds/clkgen.gds"), globals().get("png"), 900, 260)
