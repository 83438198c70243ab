#!/usr/bin/env python3
"""Own measurement of two kit rules on drawn cells: LU.b and the space beside wide lines.

Run with the kit's Python, which has the klayout module: $PYTHON_EXE layout/check_rules.py GDS...
Exit status 0 when every rule is met, 1 on a violation, 2 when a file cannot be read.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
LU_B_UM = 20.0
CIRCLE_POINTS = 256

# layer name, GDS layer, width the line must exceed, space, run the pair must exceed (um)
WIDE_RULES = [
    ("Metal1", (8, 0), 0.3, 0.22, 1.0),
    ("Metal1", (8, 0), 10.0, 0.6, 10.0),
]
for _name, _layer in (("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
                      ("Metal5", (67, 0))):
    WIDE_RULES += [(_name, _layer, 0.39, 0.24, 1.0), (_name, _layer, 10.0, 0.6, 10.0)]
WIDE_RULES.append(("TopMetal2", (134, 0), 5.0, 5.0, 50.0))


class LayoutError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, one is needed")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius):
    """Polygon inscribed in a circle, so a reach it gives is never longer than the radius."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def uncovered(nplus, ties, reach):
    return nplus - ties.minkowski_sum(circle(reach))


def latchup(layout, top):
    """Farthest distance in um from any part of an N+ area outside a well to a substrate tie.

    Returns None when the cell has no such N+ area and math.inf when it has no tie.
    """
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    # bisection on the reach, to one database unit
    dbu = layout.dbu
    low, high = 0, round(LU_B_UM / dbu)
    while not uncovered(nplus, ties, high).is_empty():
        low, high = high, high * 2
        if high * dbu > 1e4:
            return math.inf
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def wide_spacing(layout, top, layer, width, space, run):
    """Pairs of edges closer than space, over a run above run, beside a line wider than width.

    Returns the list of (distance, box) in um.
    """
    dbu = layout.dbu
    metal = region(layout, top, layer)
    if metal.is_empty():
        return []
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    pairs = metal.space_check(round(space / dbu), False, db.Region.Euclidian, None,
                              round(run / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
            probe = db.Region(db.Box(middle.x - 1, middle.y - 1, middle.x + 1, middle.y + 1))
            if not probe.interacting(wide).is_empty():
                found.append((pair.distance() * dbu, pair.bbox().to_dtype(dbu)))
                break
    return found


def check(path):
    """Lines of the report for one file and whether every rule was met."""
    layout, top = load(path)
    name = Path(path).name
    lines = []
    met = True

    farthest = latchup(layout, top)
    if farthest is None:
        lines.append(f"{name}: LU.b: no N+ area outside a well")
    elif math.isinf(farthest):
        met = False
        lines.append(f"{name}: LU.b: N+ area outside a well with no substrate tie in reach: missed")
    else:
        verdict = "met" if farthest <= LU_B_UM else "missed"
        met &= farthest <= LU_B_UM
        lines.append(f"{name}: LU.b: farthest N+ outside a well {farthest:.3f} um from a "
                     f"substrate tie (at most {LU_B_UM:g} um): {verdict}")

    for layer_name, layer, width, space, run in WIDE_RULES:
        found = wide_spacing(layout, top, layer, width, space, run)
        rule = (f"{layer_name} space beside lines wider than {width:g} um over runs above "
                f"{run:g} um (at least {space:g} um)")
        if not found:
            lines.append(f"{name}: {rule}: met")
            continue
        met = False
        closest, box = min(found, key=lambda item: item[0])
        lines.append(f"{name}: {rule}: missed {len(found)} times, closest {closest:.3f} um "
                     f"at {box}")
    return lines, met


def main(paths):
    if not paths:
        print("usage: check_rules.py GDS...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            lines, met = check(path)
        except LayoutError as error:
            print(f"check_rules: {error}", file=sys.stderr)
            return 2
        print("\n".join(lines))
        if not met:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
