# Sampling capacitors

Each side of azohold samples onto 4 pF made of 16 unit cap_cmim capacitors of 12.9 um square
(about 250 fF each). The 32 units stand in a 4 x 8 array whose columns run P N N P P N N P,
and each row mirrors the one above, so the two sides share one centroid. A ring of 28
dummy units with both plates on vss surrounds the array, so every active unit sees the same
neighbours. The top plates (TopMetal1) go to the OTA and the bottom plates (Metal5) to the
bootstrapped switches and the flip switches. `circuits/sampcap.sp` is typed out by
`circuits/make_sampcap.py`, and `layout/sampcap.py` takes the same pattern from it.

| Port | Direction | Function |
|---|---|---|
| topp, topn | inout | top plates, OTA inputs |
| botp, botn | inout | bottom plates, switch side |
| vss | supply | dummies and substrate ring |

## Layout

Each unit straps to a line of its own net in the channel beside it, the top plate up or down
on TopMetal1 and the bottom plate left or right on Metal5. The strap directions alternate row
by row and column by column, so only the middle channel of each kind carries both nets. A
half turn about the centre maps every P unit, strap and spine onto an N one, so the two top
plates extract to the same capacitance. The array is 30,695 um² on a 20.0 x 21.7 um pitch.

![sampcap layout, written by layout/sampcap.py](sampcap_layout.png)

Extracted wiring adds about 117 fF to each top plate (31 fF of it to the other top plate,
52 fF to vss) and about 119 fF to each bottom plate, about 3 % of Cs. The row
`top_plate_match` of `signoff/sampcap.toml` holds the two top plates' total capacitance
within 1 fF of each other, from a 1 MHz .ac run of the extracted array
(`benches/sampcap_topmatch.sp`).

| corner | topp (fF) | topn (fF) |
|---|---|---|
| tt | 4144.04 | 4144.04 |
| ss_cold | 4542.40 | 4542.40 |
| ss_hot | 4544.38 | 4544.38 |
| ff_hot | 3745.44 | 3745.44 |

These figures are from `signoff run signoff/sampcap.toml` on the extracted array.
