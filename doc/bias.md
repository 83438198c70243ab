# Bias (bias)

The bias turns the 10 uA of iref into the gate voltages of the OTA (vbp for its tail, vbn for
its first-stage cascodes, vbcm for its second-stage loads through the CMFB), and makes the
two reference levels of the track-and-hold: vcm at vdd/2, on which the outputs settle, and
vcmi at vdd/5, the input common mode of the OTA's PMOS pair and the level of the top plates
in track.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 10 uA into the pin; the pin sits at the reference diode's voltage, near 0.6 V |
| vbp | output | OTA tail gate, through a 0.5 by 4 um rppd strip, with a 150 fF decap to vdd |
| vbn | output | OTA cascode gates, from the mirror gates through the same strip, 150 fF to vss |
| vbcm | output | CMFB refresh level for the second-stage loads, through the same strip, 150 fF to vdd |
| vcm | output | vdd/2 from a 30 uA rhigh divider, 1 pF decap |
| vcmi | output | vdd/5 from a five-unit rhigh divider, 1.9 pF decap |
| pdi, pdib | input | power-down from the clock generator's first flip-flop, high = powered down |

## Circuit

iref flows into a diode-connected NMOS (XMN0, 1.3/3 um, two fingers). Its node, passed to
the mirror gates, biases the OTA's cascodes directly, and two mirror NMOS of the same size (XMN1, XMN2) copy 10 uA into
the PMOS references: XMP1 for the tail (two fingers of the OTA's tail at the same density)
and XMP2, a replica of the second-stage loads at 1/38 of their width. Each bias line leaves
through a 0.5 by 4 um rppd strip into a 10 um MIM decap, which keeps the clock edges that couple
into the OTA's gates off the reference devices. `circuits/bias.sp` gives the reason for each
size beside its device.

In power-down a transmission gate cuts the mirror gates (ngate) from the diode and an NMOS
pulls them to vss, two PMOS pull the PMOS references to vdd, the divider tops open, and vcmi
and the top plates go to vss. iref keeps flowing into the diode and nowhere else, so the chip
may leave it on. The switch above the vcm divider carries 30 uA and drops about 8 mV, which
is part of the row below.

## Layout

`layout/bias.py` draws the cell with the kit's PCells and the shared primitives of
`layout/draw.py`. From left to right:

- The three 10 um decaps in a column at the left edge, over the mirror resistors XRBP, XRBC
  and XRBN, which stand upright at the left end of the device row.
- The PMOS row in one n-well with its tie: the divider-top switch XMCM, XMU2, XMP2, XMP1,
  XMU1, XMG1P and the vcmi top switch XMCI.
- The NMOS row beside it: the MOS cap on cm_top, then the mirror in common centroid, each
  device as two 0.65 um fingers in the order XMN1 XMN0 XMN2 XMN2 XMN0 XMN1, the second half
  the mirror image of the first, with a dummy at each end. Substrate ties stand at both ends
  and between the mirror and the switches.
- The vcm divider along the bottom: XRCM2 and XRCM1 as two equal 5 by 68 um rhigh strips
  between two shorted dummy strips of the same size, turned so that they run along x.
- The vcmi divider at the right: five equal 1 by 34 um rhigh strips in series, their joints
  alternating bottom and top, between two dummies, with their implants and blocks merged.
- The vcm (26 um) and vcmi (36 um) decaps over the dividers and the devices, each top plate
  on its own via stack.

The gates drop to Metal2 tracks below the device row and the sources and drains rise to
tracks above it. pbcm keeps a track away from cm_top, and ngate runs between pdi and pdib:
on the first drawing both pairs ran side by side, and the stress bench read 1.399 V and
1.371 V at 1.32 V (`doc/failures.md`). Every port is labelled on Metal2 (vbp on Metal1, vbn
on Metal3). The cell is 85.95 by 37.41 um (3,215 um²). Its farthest N+ outside a well is
19.56 um from a substrate tie against the 20 um of LU.b (`make rules`), and the kit's
antenna rules find no violation (`make antenna`).

Its row, `vcm_offset` in `signoff/bias.toml`, holds vcm of the extracted bias within 15 mV of
vdd/2, averaged over six periods of the whole circuit (`benches/bias_drawn.sp`), where the
CMFB's refresh caps draw on it at every hold start. The README gives the figure of the CI run.

![bias layout, written by layout/bias.py](bias_layout.png)
