# Signal path layout: OTA, CMFB and flip switches

The hold amplifier (`ota`), its common-mode feedback (`cmfb`) and the mid-rail switch
(`passgate`, placed three times) are drawn with the kit's PCells, one short KLayout script
each, and extracted into every row of `signoff/azohold.toml` beside the bootstrapped switches
and the sampling capacitors. The shared drawing primitives (a box, a placed PCell, a label,
the output files) are in `layout/draw.py`. Each cell signs off on its own in a configuration
of kind analog (the kit's DRC, LVS against its schematic, extraction, one row), and our own
rule check (`make rules`) measures LU.b and the spacing beside wide lines on it.

The areas and row figures below are from `signoff run` on each cell's configuration in the
CI run named in the README, and the net capacitances from `signoff extract` of the same
layouts, all extracted.

## OTA

The N half is the mirror image of the P half about the cell's vertical axis, Miller caps and
nulling resistors included. The PMOS loads (XM7, XM8) and the second-stage NMOS (XM6, XM5)
stand in the outer columns, the 5.6 pF Miller caps outside them and the 2.5 pF output caps
below. The tail, the input pair, the first-stage loads and cascodes and the lcm averaging
network sit in the middle, so d1 and d2 stay short and away from the outputs.

The input pair is a common centroid of single-finger devices in two rows, ABBA in the upper
row and BAAB in the lower one, with a dummy at each row end, in an n-well of its own tied to
`tail`. With 13 fingers a side the upper row holds one A finger more, so the two centroids
stand 1/13 of the row pitch apart vertically. The first-stage loads and their cascodes are
two-finger units in ABBAABBA order, with the Miller reset switch on the axis. Which output
each pair finger's drain joins is one list in the script (`FINGER_DRAINS`), and the planted
fault `fault-pair-cross` moves one entry of it. LVS then fails in `signoff/ota.toml`.

The rhigh averaging resistors are bent. The kit's LVS counts each bend as 1.179 um of length
and its model as 0.677 um, so no bent resistor can match both within 1 %. The stripe length
splits the difference, and both read 0.9 % from the schematic's 170 um.

Extraction gives 105.6 fF on each of d1 and d2 and 27.3 fF on each input, with 0.08 fF from
`track` to an input. The cell is 249.5 x 91.7 um (22,874 um²). Its row, `offset`, holds the
systematic differential offset of the extracted OTA at unity gain within 0.2 mV, with the
inputs at vcmi and the output common mode held by the testbench (`benches/ota_offset.sp`).
The two halves extract alike, so the figure is below 1 nV at every corner. A pair finger
drawn 6.5 % wider than its twin reads 0.34 mV.

![ota layout, written by layout/ota.py](ota_layout.png)

## CMFB

The refresh caps sit above the sense caps, and the N half mirrors the P half, so outp and
outn see the same wiring. The sense caps' bottom plates (cmc) join across the axis on Metal5.
All sixteen switches stand in one row under the caps, the NMOS outside and the PMOS in one
n-well across the axis. The inner nets rtp, rbp, rtn and rbn are labelled, because the
start-up testbench presets them. The cell is 69.6 x 73.95 um (5,147 um²). Its row,
`sense_match`, holds the extracted capacitance from outp to cmc within 1 fF of that from
outn to cmc with every switch off (`benches/cmfb_sense.sp`). Both read 801.1 fF at tt.

![cmfb layout, written by layout/cmfb.py](cmfb_layout.png)

## Flip and reset switch

The NMOS and the PMOS stand side by side, and a and b each have one Metal2 track across both
devices. Their source and drain strips alternate between the two nets, so each net gets 16
strips and nearly the same junction area. The cell is 21.3 x 8.4 um (179 um²). Its row,
`ron_max`, holds the largest on-resistance of the extracted switch over 0.2 to 0.9 V, swept
in 2 mV steps, at most 300 ohm at every corner (`benches/passgate_ron.sp`). The worst is
285.8 ohm at ss_cold, near 0.6 V, where the two thresholds add up to about 1 V.

![passgate layout, written by layout/passgate.py](passgate_layout.png)

## Extracted wiring in the whole circuit

The wire-load estimates between blocks stay in `circuits/azohold.sp` until the whole IP is
drawn. The extracted resistors leave each resistor body as a node held only by capacitors,
so `signoff/azohold.toml` gives every node 1 Tohm to ground (`rshunt`). Without it the
hold-phase operating point fails at ss_cold.
