#!/usr/bin/env python3
"""Types out circuits/sampcap.sp: 16 units a side, common centroid, dummy ring."""

ROWS, COLUMNS = 4, 8
UNIT = "w=12.9u l=12.9u"

# Columns alternate P N N P P N N P in every row, and the next row mirrors it,
# so both sides share one centroid.
PATTERN = "PNNPPNNP"


def side(row, column):
    letter = PATTERN[column]
    if row % 2:
        letter = "N" if letter == "P" else "P"
    return letter


def main():
    lines = [
        "* sampcap: 4 pF a side from 16 units of 250 fF, common centroid with a dummy ring",
        "* typed out by circuits/make_sampcap.py, do not edit by hand",
        ".subckt sampcap topp botp topn botn vss",
        "",
        "* array, row by row, top plate on the OTA side",
    ]
    for row in range(ROWS):
        for column in range(COLUMNS):
            letter = side(row, column)
            top, bottom = ("topp", "botp") if letter == "P" else ("topn", "botn")
            lines.append(f"XC{letter}{row}{column} {top} {bottom} cap_cmim {UNIT}")

    lines += ["", "* dummy ring, both plates on vss"]
    ring = [(r, c) for r in range(-1, ROWS + 1) for c in range(-1, COLUMNS + 1)
            if r in (-1, ROWS) or c in (-1, COLUMNS)]
    for index, _ in enumerate(ring):
        lines.append(f"XCD{index} vss vss cap_cmim {UNIT}")

    lines += [
        "",
        "* estimated plate parasitics, lost once the array is drawn",
        "* The kit's MIM model leaves them to extraction. Bottom plate over substrate is about",
        "* 0.01 fF/um2 over the 2700 um2 of each side, the top plate and its strap a third of that.",
        "XWBP botp vss cparasitic c=27f",
        "XWBN botn vss cparasitic c=27f",
        "XWTP topp vss cparasitic c=9f",
        "XWTN topn vss cparasitic c=9f",
        ".ends sampcap",
    ]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
