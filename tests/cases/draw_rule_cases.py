#!/usr/bin/env python3
"""Draws the small layouts that test layout/check_rules.py, one GDS a case, into a folder.

Run with the kit's Python: $PYTHON_EXE tests/cases/draw_rule_cases.py FOLDER
"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def pair(gap, width, length, run=None):
    """Two lines side by side, gap apart, the second one shifted so that they share run."""
    run = length if run is None else run
    return [box(0, 0, width, length),
            box(width + gap, length - run, 2 * width + gap, 2 * length - run)]


def latchup(far):
    """A substrate tie and an N+ strip whose far end lies far from it, plus N+ in a well."""
    tie = box(0, 0, 1, 1)
    return {ACTIV: [tie, box(1, 0, 1 + far, 1), box(60, 0, 62, 1)],
            PSD: [tie],
            NWELL: [box(59, -1, 63, 2)]}


CASES = {
    "latchup_met": latchup(19.9),
    "latchup_missed": latchup(20.1),
    "latchup_no_tie": {ACTIV: [box(0, 0, 2, 1)]},
    "metal1_met": {(8, 0): pair(0.22, 0.5, 2.0)},
    "metal1_missed": {(8, 0): pair(0.21, 0.5, 2.0)},
    "metal1_short_run": {(8, 0): pair(0.21, 0.5, 2.0, run=0.8)},
    "metal1_narrow": {(8, 0): pair(0.2, 0.3, 2.0)},
    "metal2_met": {(10, 0): pair(0.24, 0.5, 2.0)},
    "metal2_missed": {(10, 0): pair(0.23, 0.5, 2.0)},
    "metal3_wide_met": {(30, 0): pair(0.6, 10.5, 12.0)},
    "metal3_wide_missed": {(30, 0): pair(0.59, 10.5, 12.0)},
    "metal3_wide_short_run": {(30, 0): pair(0.5, 10.5, 12.0, run=9.0)},
    "topmetal2_met": {(134, 0): pair(5.0, 5.5, 60.0)},
    "topmetal2_missed": {(134, 0): pair(4.9, 5.5, 60.0)},
    "topmetal2_short_run": {(134, 0): pair(4.9, 5.5, 60.0, run=45.0)},
}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for (layer, datatype), boxes in shapes.items():
            index = layout.layer(layer, datatype)
            for shape in boxes:
                top.shapes(index).insert(shape)
        layout.write(str(folder / f"{name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
