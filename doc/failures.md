# Design failures

Each entry is a failure met while designing, with its cause and the fix. Every figure here
is from the schematic unless the entry names drawn cells. Runs are
`signoff sim signoff/azohold.toml BENCH --corner CORNER` unless named otherwise.

## Cascode bias left open

The first OTA operating point had the input pair in triode and 6 mA in the second stage.
The bias cell's `vbn` pin was not connected to anything inside the cell, so the first-stage
cascodes floated. Fix: `vbn` is the reference diode's node through an rppd filter.

## First-stage cascodes in triode

With the reference diode at 1u/2u, `vbn` was 0.47 V and the load devices sat at 68 mV drain
voltage. At 1u/4u the cascodes went into triode at tt instead. Cause: the first-stage output
sits one load VGS above ground, so the cascode window is narrow. Fix: 1u/3u reference diode
and 0.5 um cascodes, which leave about 0.2 V on each device at tt and ss_cold. At ff_hot
the cascode keeps only 0.11 V against a saturation voltage near 0.2 V, read from the
operating point of the OTA after the noise fix. The rows still hold there, but that is
where the first stage has least margin.

## Common-mode loop split by the Miller caps

The common-mode loop gain had a notch near 3 MHz and only 53 degrees at its first crossing.
The Miller caps carry the output common mode into the first-stage outputs, whose own
common-mode loop (rhigh average to the load gates) is slow. Fix: caps across the averaging
resistors, first 100 fF, later 1 pF (see below). Margin after the fix: 137 degrees at tt.

## Hold noise over budget

With Cc = 3 pF and 100 uA in the input pair the hold-phase noise was 123 uV at tt and
27 C, before the track noise. The first stage dominated (69 % pair, 26 % loads). Fix: Cc
5 pF and 160 uA in the pair, which keeps the bandwidth. The `noise` bench then read
118.7 uV at tt and 85 C, track and hold together.

## Loop ties that lost to leakage

The hold-phase benches first closed the charge-defined nodes with 1 Tohm resistors. The
operating point came out 512 mV off the transient at tt, because the off switches on those
nodes leak far more than 1 pS. Fix: a dc-only tie (a 1 mS transconductance behind a 1e8 s
low-pass), after which the operating point matched within 1 mV.

## Output common mode following the signal

The `fullscale` post failed its drift check at tt (0.45 to 0.58 mV against 0.3 mV) although
the common mode had settled: the held common mode moved with the square of the held
difference. Things tried, with the drift each gave:

| change | cm_drift_mv |
|---|---|
| 200 fF sense caps (bench-only switches) | 1.21 |
| 400 fF sense caps (bench-only switches) | 0.52 |
| 800 fF sense caps, real switches | 0.45 |
| 128u wide second-stage loads | 0.58 |
| 1.6 pF sense caps | 0.51 |

A static sweep of the OTA with a one-to-one common-mode tie showed only 0.1 to 0.25 mV of
shift at full swing, so the cause was dynamic. Reading the common mode through a hold
showed a dip of up to 16 mV while the outputs slew, then a tail of about 37 ns. The tail
came from the first-stage common-mode loop: its 100 fF feed-forward caps against 0.3 pF of
load gates passed only 40 % of a fast change, and the rest settled through the 0.5 Mohm
average. A larger step leaves a larger tail at the end of hold. Fix: 1 pF feed-forward caps.

A longer second stage (4 um) was also tried for its gain. It lowered the differential phase
margin to 38 degrees at tt and 26 degrees at ff_hot, and was taken back.

The tail itself turned out to be the common-mode loop. Above a few megahertz the Miller caps
make the second stage a diode for the common mode, so the loop gain flattens near 1 from 5
to 60 MHz and the common mode settles with a 21 ns tail. The real cause of the dip was the
second stage: at 150 uA it carried less than the tail current times (1 + CL/Cc), so a large
step slewed one output on the load current alone and the other on the NMOS, unevenly. With
the second stage at 300 uA the dip fell from 19 mV to 4 mV and the held common mode moved
by 0.5 mV per V² of held difference instead of 2.6. The remaining drift came from the
common-mode start-up, which refresh caps equal to the sense caps (0.8 of the error left each
period, with the load gates on cmc) did not finish in 25 periods. Refresh caps twice the
sense caps brought the drift to 0.27 mV at tt (`fullscale`, tt).

## Overdamped loop after the second stage doubled

With the second stage at 300 uA the differential phase margin rose to 96 degrees and a slow
doublet left 0.39 mV between 60 ns and the end of hold. Fix: the nulling resistor at about
1.5/gm6 (rppd 1u/2u), 73 degrees at tt, 0.0015 mV early error.

## Operating point lost at ss_cold

The stability bench reported positive common-mode feedback at ss_cold (T = -5.8 at 1 kHz).
A run with the top plates held at ac ground gave a normal loop, so for a while the input
pair's common mode was suspected, and the tail was widened and vcmi lowered to vdd/5 on
that account. The real cause was the operating point: gmin and source stepping failed at
ss_cold, ngspice fell back to a transient operating point, and in that the 1e8 s low-pass of
each dc tie stays at zero, so the ties did nothing (the operating-point check then read
97 mV against the transient). Fix: `.nodeset` hints for the clock phases, outputs, top
plates, cmc and first-stage outputs in `benches/hold.inc`. At ss_cold the margins are then
81 degrees (differential) and 130 degrees (common mode), with the operating point 0.23 mV
from the transient. The wider tail and the lower vcmi were kept for their headroom.

## Common-mode drift at the slow corners

The drift check rejected the records at ss_cold (0.306 mV) and ss_hot (0.389 mV). It
compared the mean common mode of the first and last 8 held samples, and those samples hold
different differences, so it read how the held common mode follows the square of the held
difference (3.2 mV per V² at ss_hot). Sense caps of 1.2 pF with 2.4 pF refresh caps made
ss_hot worse (2.96 mV) and were taken back. The fault was in the check. At bin 61 of 128,
sample k + 64 holds exactly minus the difference of sample k, so any even function of the
difference repeats between the two halves of the record. The drift is now twice the change
between the halves' mean common modes, with the same 0.3 mV limit. It reads 0.117 mV at
ss_hot and 0.034 mV at ss_cold (`signoff sim signoff/azohold.toml fullscale --corner
ss_hot,ss_cold`, schematic), and those records give 82.2 dB and 91.8 dB.

## Repeated time points in wrdata

A tt run failed in the reader with "time does not increase": ngspice wrote two points at a
breakpoint that print the same to eleven digits. The reader now keeps the later of two
equal time points and still fails on time that goes back.

## Track noise with a pumped boosted gate

The track-phase noise deck at tt and ff_hot read a boosted VGS of 8 V. Its transient carried
the dc tie of the boosted gate, and such a tie keeps through a transient the current it had at
the operating point. At that point the clock was in hold, the bootstrap pulled the gate to
ground and the tie held it at the input, so milliamps flowed and kept pumping the gate during
the transient. The noise run's operating point agreed with that transient within 20 mV, so the
comparison alone did not catch it. Fix: the gate ties are only in the noise deck, the
transient starts in hold, and the bench fails if the transient's boosted VGS lies outside 0.5
to 1.1 times vdd. The boosted VGS then reads 1.10 V at tt and 1.19 V at ff_hot, both at 85 C.

## Stress limit missed in the clock generator and at the top plates

The first whole stress runs read 1.46 to 1.53 V, all in the clock generator: the stack nodes
under the clk-driven NMOS of the p1e and p1eb gates floated about 0.2 V below vss when both
inputs were low. Minimum PMOS pull-ups on those nodes, and a narrower latch PMOS whose channel
charge lifted its drain above vdd, brought the clock generator to 1.38 V at ff_hot and 1.39 V
at ss_cold.

At ss_hot the top-plate switch then read 1.43 V gate to drain when p1e rose. The stress bench
started its two and a half periods from the operating point, where the common-mode loop is
nowhere near settled. In the first hold the outputs fell to about 0.1 V and pulled the top
plates to -0.5 V through the sampling caps. Fix: the bench runs 25 lead-in periods before its
fine-step scan, as the full-scale bench does.

## Power-up outputs near ground, a bench artefact

The first hold after power-up looked dangerous: outputs near ground, top plates below ground
and 1.43 V across the top-plate switch when p1e rose. That picture came from benches that
started from ngspice's operating point, which at these corners converged only through the
transient fallback and left the common-mode loop in an arbitrary state. Started from a real
supply ramp, with the clock, inputs and reference following the supply, the outputs sit
between 0.34 and 0.78 V from the first hold on and the top plates stay above ground. These
runs were made once outside CI at 1.32 V: a 10 ns ramp at tt, ss_cold, ss_hot and ff_hot, a
1 us ramp with the clock held in track for 2 us, and a 1 us ramp with the clock held in hold
for 2 us (both at ss_hot). The worst device in all of them was in the clock generator,
1.38 V. Fix: the `stress` bench starts every run from a 10 ns supply ramp with `uic` and
scans power-up and the first ten holds besides its three fine-step windows. No circuit change
was needed.

## Clock generator at 1.39 V

With the power-up scan in place the largest terminal voltage was still 1.390 V, gate to
source of XMA2P in the clock generator at every sampling edge at ss_cold and 1.32 V. XMA1P
turns off on the fast clk_inv edge and its channel charge lifts the stack node track_x about
70 mV above vdd. Halving XMA1P gave 1.375 V, and swapping the two PMOS of the stack gave
1.55 V. Fix: a 2u/1u NMOS gate capacitor (about 20 fF) on track_x, which gave 1.359 V for
that device in a fine-step run of the first sampling edge at ss_cold. The clock rows moved by
less than 0.1 ns.

## bootswitch layout

The first layout left the boost capacitor's top plate open in LVS, because the TopMetal1 via
stack stood past the right edge of the MIM. The capacitor is now placed from the stack's
position. Via1 and Metal1 pads under the two capacitor stacks, which start on Metal2, left
isolated Metal1 squares under the minimum area (M1.d); the tracks now reach the stacks on
Metal2 alone.

With that layout extracted, the stress bench read 1.401 V drain to source on XMXN at ff_hot
and 1.415 V gate to drain on XMT at ss_cold. The XMT control net (pg) ran beside `mid`
(4.9 fF) and `p1` (1.8 fF) for more than 20 um, and both rise at track start, which kicked
pg to 1.60 V. XMXN now sits next to XMT and pg runs only between the vdd and vss tracks
(0.13 fF to `mid`, 0.43 fF to `p1`). Stress then read 1.378 V at ff_hot and 1.390 V at
ss_cold, both in the clock generator, and XMT's own worst fell to 1.358 V (`stress` with the
bootswitch extracted, before the clock generator's stack-node capacitor).

## sampcap layout

The kit's cmim cell stops its TopMetal1 plate 0.15 um inside the MIM edge, so top-plate lines
spaced from the MIM edge by rule MIM.e sat 0.85 um from the neighbouring plates (92 TM1.b
markers). The lines now stand 1.55 um off the MIM edge and the row pitch grew from 20.4 to
21.7 um. A Metal5 strap that did not cover the whole pad of a Metal1-to-Metal5 stack on a
substrate tie left a 0.045 um notch (M5.b); it now covers the pad.

The first routing ran lines of both sides next to each other in every inner channel, with
61 fF between the top plates and 40 fF between the bottom plates. With the strap directions
alternated row by row and column by column only the middle channel of each kind holds both
nets, which gave 31 fF and 14 fF, and each top plate's own parasitic fell from 162 fF to
117 fF. The array is drawn so that a half turn about its centre maps every P unit and strap
onto an N one, and the two top plates extract to exactly the same capacitance.

## Noise over the limit with a noisy source

With the 200 ohm source resistors noisy in the track-phase .noise, the sampled track noise
rose to the 2kT/Cs floor (51.8 uV at ff_hot and 85 C) and the row read 132.7 uV at ff_hot.
The hold noise (122.2 uV) was led by the second stage (86.9 uV), and within it by the PMOS
loads, whose noise current is about 1.5 gm against 0.85 gm for the NMOS at ff_hot and 85 C.
Fix: loads of half the width (64 um), so their gm/id is lower, 56 um second-stage NMOS, 2.5 pF
output caps, 5.6 pF Miller caps and 180 uA in the tail. The row then read 119.7 uV at ff_hot
(hold 107.9 uV: input pair 58.6, loads 35.0, second stage 71.1, flip switch 13.3) and power
1.067 mW at tt (`noise` with `--at temp=85` and `fullscale`, schematic).

Three failures came up on the way. With the second-stage load replica in the bias cell at
1/32 of the new loads, the loads made too little current for the mirrored second stage and
the output common mode sat 31 mV below vcm. The hold benches then found an operating point
with the top plates and vcmi at -0.68 V, and the transient inherited it, so the
operating-point check still passed. A replica at 1/38 of the load width puts the output
common mode a few mV above vcm at every corner (at 1/40 the operating point failed at
ss_cold). Start-up at ss_cold then left 0.14 mV of drift over its last holds, from the slow
tail of the first-stage common-mode average (0.9 Mohm with 2 pF, about 2 us at ss_cold),
which the smaller loads pass on more strongly. Halving the averaging resistors removed it
(ready in 3.8 us). Finally the larger gm6 put the nulling resistor near 1.9/gm6 and the loop
was overdamped at ss_cold, 0.298 mV off 60 ns into hold. An rppd of 1u/1.5u (about 1.5/gm6)
brought that to 0.027 mV, with 64.8 degrees left at ff_hot.

## Sample instant of the model moving by one step

The first model kept its time as a real number, adding DT at every step, and took the sample
when the time since clk fell reached t_sample. Rounding moved the sample by one 25 ps step
from period to period, and a cubic OTA transfer of known size gave a third harmonic 0.18 dB
below its prediction. Fix: the model counts whole steps since clk fell, and the sample falls
on the same step in every period. The case is `test_cubic_transfer_gives_its_third_harmonic`
in `tests/test_model.py`, which now agrees within 0.02 dB.

## Model bench without the hold-phase ties

The first model bench run stopped in its stability deck, because the bench dropped every
`.include` line of the decks that it reuses, `benches/hold.inc` among them. Fix:
`bench_deck` in `measure/ngspice.py` drops only the deck's own circuits and makes the other
includes absolute, and `tests/test_ngspice.py` holds it to that.

## OTA static transfer at low supply

SFDR was lowest at ss_hot (76.5 dB) and at the ff_hot_low crossing (74.0 dB), with the
third harmonic from the OTA's static transfer. We swept the OTA alone in its hold loop
(feedback and cmc from controlled sources, a dc sweep of the held difference over
+/-0.64 V) and read the gain error against the output. At ss_hot the loop gain fell from
57 dB at mid-scale to 50 dB at full scale, because each output swings 0.26 to 0.86 V on
1.08 V and both second-stage devices reach the edge of saturation there: the PMOS load
32 mV into triode (gm/gds 6) at the top, the NMOS 32 mV from it at the bottom. The
first-stage cascodes are in triode at the hot corners as well (18 mV at ss_hot, 95 mV at
ff_hot_low), because the first-stage output sits one load VGS above ground. That window
cannot open at ff, so the attempts below work on the second stage. The sweep's third
harmonic read 2.9 to 3.4 dB better than the full-scale run at those two corners.
Three attempts were allowed, aiming at 80 dB at both.

1. Second-stage loads twice as wide (128 um, with the bias replica at 3.4 um so the load
   current ratio holds) and the input pair at 1 um for more first-stage gain. SFDR rose to
   81.8 dB at ss_hot and 78.2 dB at ff_hot_low, but `settled_early` read 0.77 mV at ss_hot
   against 0.3 mV. The longer pair has a lower gm/id and twice the gate capacitance on the
   top plates, so the hold loop's unity-gain frequency fell to 16.6 MHz at ss_hot. The
   pair went back to 0.5 um.
2. Loads at 128 um as in the first attempt, the first-stage loads and cascodes at 36 um
   and the second-stage NMOS at 112 um, so the mirror between them keeps its density and
   the currents stay. The reference diode and its two mirrors went to 1.3 um, which takes
   vbn from 0.73 to 0.67 V at ss_hot and puts the cascodes nearer saturation. On the
   schematic SFDR read 84.5 dB at ss_hot, 80.5 dB at ff_hot_low and 92.7 dB at tt,
   `settled_early` 0.015 mV at ss_hot, `pm_dm` 72.4 degrees at ff_hot (the worst of four
   corners), noise 121.0 uV at ff_hot and 85 C, start-up 4.2 us at ss_cold and power
   1.104 mW at tt. This circuit was kept, and the third attempt was not needed.

The `model` bench, run once at ss_hot on the second attempt, split the third harmonic as
-86.6 dBc from the OTA's static transfer, -103.2 dBc from the track phase and -102.5 dBc
from the pedestal. The OTA still leads, about 9 dB cleaner than before (-77.1 dBc), and
the model read 85.4 dB against 84.4 dB on the transistors.

Runs: `signoff sim signoff/azohold.toml fullscale --corner ss_hot` and `--corner tt`,
`signoff sim runs/crossings.toml fullscale --corner ff_hot_low`, and `stability`,
`startup` and `noise --at temp=85` at their corners, all with the OTA, CMFB and flip
switches still schematics; the `model` run had the CMFB and flip switches extracted.

## passgate layout

The PMOS gate strap first ended at the outer edges of the 0.2 um end fingers, which left
0.02 um of poly beside the end contacts against the 0.07 um that Cnt.d asks (two DRC
errors). The strap now runs at least 0.15 um past the first and last finger centres.

## cmfb sense bench without an operating point

With every switch off the refresh plates hang on leakage alone, and ngspice reached an
operating point only through its transient fallback at tt and ss_cold, with or without
`.nodeset`. `benches/cmfb_sense.sp` gives every node 100 Gohm to ground (`rshunt`), which
moves the readings by about 1 aF.

## ota layout

The first script placed tracks at fractions of a finger, and the kit's DRC reported 596
shapes off the 5 nm grid. A rhigh stripe length of 170/7 um made the PCell draw off-grid
poly and contacts too. Every coordinate and the stripe length are now snapped.

LVS read the bent averaging resistors at 177.07 um against 170 um. The kit's LVS counts
1.179 um for each bend and its model 0.677 um, so no bent resistor can match both within
1 %. The stripes now split the difference, and both views read 0.9 % from 170 um.

Four drawing slips came up in DRC and LVS. Via pads of 0.29 um on a 0.26 um gate bar left a
0.015 um Metal1 notch (M1.b), so the bar is 0.29 um tall. A TopMetal1 tab from the outp via
stack overhung an output cap's plate by 0.72 um (TM1.a), so the cap moved under it. XRL1's
lcm via landed on a Metal2 piece of its own half instead of the shared lcm track. And after
the middle rows moved down, XCL1 was still placed from XM6 while its via stack followed the
middle column, so lcm landed on an output cap's vss plate. XCL1 is now placed from the lcm
track.

The first extraction gave 22.07 fF on inp against 23.79 fF on inn, and 0.50 fF from the
Miller reset clock `track` to inp alone. The two pair rows now swap their inner and outer
tracks, the input tracks span the block symmetrically and `track` stands 2.5 um from the
outer input track. The inputs then read 27.26 and 27.36 fF, and `track` 0.075 fF.

## Resistor bodies left floating by the extraction

With the OTA extracted, `stability` at ss_cold lost its operating point, fell back to a
transient one and read the common-mode loop as positive feedback. Magic leaves the body of
each drawn rhigh and rppd as a node of its own, held only by capacitors (12.5 fF to vss on
each averaging resistor), so the dc matrix has four floating nodes. `signoff/azohold.toml`
now gives every node 1 Tohm to ground (`rshunt=1e12`). That is 4 s of time constant on a
4 pF plate, far beyond a hold.

## Whole-circuit runs four times slower with the OTA extracted

With ota, cmfb and passgate extracted, one full-scale run took 20 minutes against 4.8
before, and a `make test` would have run near an hour. Magic lists every finger as a device
of its own, so the OTA went from 15 devices to 219 and each flip switch from 2 to 30.
`layout/merge_parallel.py` joins the fingers of each device again (same nets, model and
length), adding up widths and junction areas, and keeps every wiring capacitance. The
whole circuit is simulated from those netlists, which signoff checks against the schematic
like its own extraction. A full-scale run now takes 5.3 minutes a corner in CI, and a 3 us
piece of it took 49 s against 140 s on a loaded machine. `pm_dm` at tt read 78.4 degrees
against 77.9 degrees from the finger-by-finger netlist. The analog configurations of the
cells keep Magic's netlist as it is.

## p1 and p1b apart on their real loads

In the whole circuit p1b rose 39 ps before p1 fell and fell 14 ps before p1 rose at ss_cold,
while the clock generator's bench with lumped loads read 2 to 11 ps. The clkgen bench now
times the phases in the whole circuit (`signoff sim signoff/azohold.toml clkgen`, with the
ota and cmfb extracted). Tried at ss_cold, with the skew as p1b's crossing less p1's:

| change | track edge (ps) | hold edge (ps) |
|---|---|---|
| none | -16.6 | -42.8 |
| p1 NMOS 8 um (was 6) | -21.4 | -26.1 |
| p1 NMOS 10 um | -29.4 | -20.3 |
| p1 NMOS 12 um | -37.0 | -17.8 |
| p1b PMOS 10 um (was 12) | -23.9 | -30.4 |
| p1b PMOS 10 um and NMOS 8 um (was 9) | -18.1 | -36.0 |
| p1b inverter 2u/5u (was 3u/6u) | -4.1 | +3.5 |
| p1b inverter 1.5u/4.4u | +6.5 | +40.1 |

A wider p1 NMOS loads the node before it and slows p1's rise, and a weaker p1b driver
speeds the inverter before it, so both traded one edge for the other. A slower inverter in
front of the p1b driver delays p1b at both edges. With 2u/5u the bench reads 9.1 ps at tt,
11.0 ps at ss_hot, 13.2 ps at ff_hot and 3.6 ps at ss_cold and 1.32 V.

## p1eb pulled up in power-down

The first gating held p1eb low in power-down with a pull-down on pde, but the keeper on the
stack node of the p1eb NAND (a PMOS on track_en) then pulled p1eb up through the clk NMOS
whenever clk was high, about 0.1 V and a static current. The two NMOS of that NAND were
swapped, so clk is the lower one, and the keeper now pulls the node up while clk is low.

## p1e dip at the first track

Leaving power-down, pde (which holds p1e high) let go two gates before track_en had taken
p1e over, and p1e dipped to about 0.6 V for a few tens of ps at tt. pde now takes pdt through
three more inverters. The dip is 57 mV (cg bench at tt, schematic).

## Flip-flop nodes below vss

The first pd flip-flops, built from minimum NOR2 gates, put 1.52 V across a slave PMOS at
ss_cold and 1.32 V (stress bench, pd runs). When clk fell, the slave's set and clear gates
swung within 60 ps and their input gate caps pulled the master nodes 0.2 V below vss while
the latch was still turning over. A 20 fF MOS cap on each master node brought that down,
and the next worst (1.475 V) was the same effect on the slave nodes from the gates that f1
and f2 drive, so they got the same caps.

## Divider switches coupled below vss

Waking from power-down, the 10 um PMOS switches at the top of the vcm and vcmi dividers
coupled their gate edge into the divider's top node before their channels formed, and the
node dipped 0.17 V below vss (1.49 V across the switch at ss_cold and 1.32 V). A 20 fF MOS
cap left 0.11 V. The switches are now 4 um, about 500 ohm and 1.5 mV of vcm, with a 40 fF
cap on each node.

## Outputs lifted over vdd at wake-up

When the bias and the OTA woke together with the outputs released, the first stage charged
d1 and d2 from vss to about 0.37 V under the 5.6 pF Miller caps while the outputs floated,
and lifted both outputs to 1.48 V at ss_cold and 1.32 V (1.485 V across the second-stage
NMOS). The outputs, cmc, the refresh caps and the bottom plates are now released one period
after the bias (pdp from pdt), and the output pull-ups are 4 um, so the first stage wakes
while the outputs are held.

## Refresh plate lifted over vdd at entry

Entering power-down at ff_hot, the vcm-side plate of each refresh cap rose as fast as the
vbcm side, which sits about 90 mV higher, and the cap lifted the vbcm side to 1.40 V. The
vbcm-side pull-ups are now 2 um and the vcm-side ones 0.3 um, so the higher plate reaches vdd
first.

## p1e driver stack node

Once the p1e driver pulled down through two 6 um NMOS (the second one for power-down), its
wider gate slowed early_n at the sampling edge, and the clk NMOS's channel charge took the
stack node early_x 90 mV below vss. XME2N saw 1.41 V at 1.32 V at tt and ss_hot. A 20 fF MOS
cap on early_x, as on track_x, holds it.

## Flip-flop gates kicking past the rails

With the first set of MOS caps in, the stress bench at 1.32 V still read 1.412 V at ss_cold
in plain operation. Each NOR2 of the flip-flops whose one input sits high while the other
follows clk has a floating stack node, and the toggling gate coupled it up to 90 mV below vss
as its PMOS turned on (XMF13P). Once those nodes had caps, the outputs of the gates that clk
and pd drive, which load only latch gates, kicked 70 to 90 mV past the rails on each edge
(1.394 V on XMF11N, and 1.406 V on XMF7N when pd rose in a hold). Caps on both sets of
nodes, 21 in the flip-flops in all, brought the worst to 1.391 V at ss_cold (full stress
bench, ota and cmfb extracted). The clock generator thus stays the IP's worst block, and the
1.34 V aim for it before it is drawn is not met.

## Operating points with the flip-flops

With the flip-flops in, the hold benches' operating point came up with f2 set at ff_hot, so
the whole circuit sat in power-down, the loop gain was 6.5e-10 and `stability` failed; the
track-phase noise deck failed to converge at three corners. At dc one latch of each
flip-flop is closed and can settle either way, and gmin stepping dropped the `.nodeset`
hints. Each master and slave output now gets a dc-only tie to vss in those decks, like the
ties of the charge-defined nodes, and `stability` reads 72.4 degrees at ff_hot as before.

## Start-up margin

The start-up figure at ss_cold rose from 4.2 us to 4.999 us against the 5 us limit. The
project's CI run of commit d1e1933 then failed in its signoff step, and the part of its output
that we can read does not name the failing row. This row, met with no margin, and the stress
run of 20 minutes against signoff's 30-minute limit for a run are the two likely causes, and
both were mended. In the record the output common mode first holds 0.27 V below its final
value, where the previous commit's run held it 0.12 V above, and it then settles at the same
rate in both, about 0.79 of the error a period. The larger start came from power-down: the
NOR2-latch flip-flops powered up set, so the IP first woke as from pd, and in the period where the bias is already on and the outputs are still pulled up, the
second stage drags the outputs down to about 0.55 V while cmc stays at vdd (finding Q2).

The slow rate was older. Recording vcm in a wake-up run showed it falling from 0.52 V to
0.37 V at every hold start and creeping back, because the CMFB's 3.2 pF of refresh caps land
on vcm and the 6 uA divider behind 1 pF took about 200 ns to restore it. The caps were
therefore charged nearer the output common mode than vcm. The divider now carries 30 uA
(5 um wide rhigh, about 30 uW), vcm stays within a few mV through each hold, the error falls
to about 0.65 of itself a period, and start-up at ss_cold reads 3.2 us
(`signoff sim signoff/azohold.toml startup --corner ss_cold` with the new bias). Joining cmc
to outp in power-down, instead of pulling it to vdd, cut the first error by 2.5 times more in
a trial run, but it changes the drawn CMFB, so it is left for the CMFB's next layout change.

## Power-down current from the flip-flop caps

With 20 fF on every flip-flop node, the CI run of commit 8bf8d5b read 1.41 uA in power-down at
tt against the 1 uA row, where the flip-flops without caps had read 0.44 uA. In power-down
the set gates of both flip-flops and the stack nodes below them keep following clk, and eight
20 fF caps switched at 5 MHz draw about 1 uA. Those eight caps are now 4 fF, which reads
0.69 uA (`signoff sim signoff/azohold.toml powerdown --corner tt`), and the stress runs in
power-down stayed within 1.39 V at every corner on the schematic cells. Those flip-flops were
later rebuilt from transmission-gate latches (below).

## Track-phase noise transient at the slow corners

In the same run the track-phase noise deck failed at ss_cold and ss_hot at 85 C: its
transient started from an operating point, and gmin and source stepping both failed with
the flip-flops in. The transient now ramps the supply from 0 V with uic, and the operating
point of the noise run takes the source's dc value. It reads 112.1 uV at both corners.

## Flip-flops too costly to simulate

The NOR2-latch flip-flops with their keepers and 28 MOS caps took the clock generator from
57 to 216 devices, and every whole-circuit run about 2.5 times as long as before power-down
went in. CI took 49 minutes. A 3 us run of the full-scale bench at tt took 56.5 s, 44.4 s
with the MOS caps removed and 33.6 s with the flip-flops removed as well, so the time goes
into evaluating devices. The flip-flops are now transmission-gate latches of six devices
each, with a weak inverter back as keeper, and every remaining cap is a MIM. The block has
141 devices and the same run takes about 41 s (both timed side by side on an otherwise idle
machine).

Two tries on the way failed. With clk_ff taken from clk_ff_n by a second inverter, the two
latch clocks were 50 ps apart at ss_cold, the transmission-gate nodes were left undriven in
that gap, and the clk_ff_n edge lifted them to 1.46 V at 1.32 V (XMF6N). Both phases now come
one stage from clk, an inverter and an always-on gate of the same delay. Bare latch nodes
then still overshot, master1_n by 60 mV over vdd through its own gate-drain capacitance as
master1 switched (1.383 V on XMF2N at ss_cold). A 10 fF MIM on every latch node brought the
worst device to 1.377 V (full stress bench at ss_cold and 1.32 V).

## The stress records filled CI's disk

The project's CI failed on the power-down work with "No space left on device" in the
sign-off of `signoff/azohold.toml`, 20 minutes in. The stress bench wrote every vector of its
five runs as wrdata text: 914 vectors a point, 680 of them the models' internal nodes
(gate resistance, noise and source nodes), 1.6 GB a corner and 6.1 GB for the four corners
that run side by side. The three pd runs added with power-down wrote 0.68 GB of that at each corner.
The bench now saves node voltages only (`save nointernals`, 234 vectors) and writes them as
a binary raw file: 185 MB a corner, with the same worst device (1.3806 V at tt,
`signoff sim signoff/azohold.toml stress --corner tt`). The pd sweep writes its records the
same way. The small records that the measurement tests read are now written by ngspice in
a temporary folder at each test run, not kept in the project.

## Hold benches powered down by the operating point

The stability bench failed at ss_cold and 2.5 MS/s: its operating point differed from the
transient by 383 mV of common mode, and the loop gain at 1 kHz was nil. gmin and source
stepping had failed, and ngspice's transient fallback had found the clock generator's
flip-flops set, so the whole circuit sat in power-down. The flip-flop ties acted at dc alone,
behind a 1e8 s low-pass, and a transient does not see them. Moving the cmc hint by 3 mV
fixed that point and broke ss_cold at 5 MS/s, where each .ac analysis solved its own
operating point and landed in another state. Each tied node now also has 1 kohm to vss,
which holds it in the fallback as well and draws nothing while pd is low. All twelve points
of 5, 2.5 and 1.25 MS/s then gave a margin (`signoff sim runs/rates.toml stability`).

## The model's frequency term (E3)

The transistors lose 1.25 dB of SFDR from bin 5 to bin 61 at tt and the model 0.09 dB, so the
model sits 1.20 dB above them at bin 61 (model bench at tt on commit 98f9225's decks). The
third harmonic that the model misses is about -2.7e-6 of the fundamental, in phase with a
static cubic. Block simulations ruled out the nonlinear capacitance charged through the
source (the source cut to 1 ohm leaves the harmonic unchanged, and the charged capacitance
varies by 0.1 % over the input range), the input-dependent turn-off instant, memory between
samples and the simulator's tolerance.

The first attempt gave the switch resistance a term in the input's slope, because the boosted
gate leads a moving input by about 1.1 ns. Measured with ramps, the part of it that survives
the differential output has the opposite sign to a regression over the sine runs, and the
model moved to 1.43 dB from the transistors. It was taken out.

The second attempt traced the gap to the bootstrap network. Two bootswitches alone at bin 61
give a third harmonic of -1.25e-6 -0.63e-6j against -0.11e-6 -1.78e-6j from the model's track
equation, while the same switch with an ideal gate drive follows a static resistance. The
charge on the boosted gate is set when the track begins, so its gate-source voltage depends
on how far the input has moved since then. A term linear in that move did not help in a
standalone integration, and no term went into the model in that attempt.

The third attempt measured that dependence directly and put it in the model as
Ron(v, m) = ron(v) + g(v) m + h(v) m^2, with m the input's change since the track began.
`benches/model_ron_start.sp` starts two switches each track 0.1 V below or above the level
and steps them to it 10 ns in; g is -1.34 ohm/V and h -0.33 ohm/V^2 at mid-rail at tt. The
squared part is what closes the in-phase gap. The model is now 0.65 dB from the transistors
at tt, 0.53 dB at ss_hot and 0.18 dB at 1.25 MS/s (model bench on commit 459dfb5).

## Start-up at 1.25 MS/s

`make rates` (commit 262278e) read 5.4 us of start-up at 1.25 MS/s at tt, ss_cold and ff_hot,
against 5 us. The common-mode loop removes a fixed share of its error each clock period, so
start-up is counted in periods (six to seven from the bench's 0.3 V preset on cmc), and a
period four times as long makes it four times as slow.

Read hold by hold (`signoff sim runs/rates.toml startup --corner tt_1m25`, all seven leaves
extracted), the held common mode starts 241 mV from its final value and keeps 0.378 of its
error each period, so the fifth hold, 4.6 us after the ramp, is still 1.79 mV out and the
sixth (5.4 us) is the first within 1 mV. Meeting 5 us needs the fifth hold within 1 mV, so
a ratio of at most 0.33 from the same start. Three attempts, each with the same bench and
corner, did not reach it:

1. Refresh caps of 2.5 times the sense caps (36.5 um MIMs in the schematic and the drawn
   CMFB, which signed off): the ratio fell to 0.356, the fifth hold read 1.32 mV, and
   start-up stayed 5.399 us.
2. Three times the sense caps (40 um): 0.352, 1.22 mV, 5.399 us. The ratio went from 0.378
   to 0.356 to 0.352 as the refresh caps grew from 2 to 2.5 to 3 times the sense caps, so it
   levels off above 0.33, and larger refresh caps alone cannot meet the row.
3. vbcm, on which the refresh caps' cmc side is charged in each hold, behind four times
   the decap (XCBC 20 um, the bias as a schematic): 0.381 against 0.378 for the same
   schematic without it, 5.399 us.

No attempt went in, and the row stays in `signoff/pending` with its best figure, 5.4 us.

## Parallel layout builds sharing a file

`make netlists -j 4` failed now and then in the KLayout run of a block. The kit's PCell
library writes a helper module into the temporary folder under a fixed name
(via_stack_code_pre.py), and two scripts running at once overwrote each other's. Each
KLayout run of make now gets a temporary folder of its own (TMPDIR).

## Clock and pd wires coupling on the first drawings

With the clock generator and the bias first drawn and extracted, the stress bench at 1.32 V
read 1.427 V at ss_cold and 1.424 V at ff_hot, over the 1.40 V row, where the schematics had
read 1.3785 V at worst. Each worst device sat on a net that a neighbouring track kicked past
the rail before the net's own driver answered:

- clk_ff_n, the flip-flops' inverted clock, ran beside clk in the gate channel (4.2 fF):
  clk's edge lifted it over vdd, 1.427 V across XMK1N at ss_cold.
- pdt_n, which two stacked PMOS hold high, ran beside pde_n (4.1 fF): 1.424 V across XMP2N
  at ff_hot, in the pd runs.

The track packing of `layout/clkgen.py` now keeps named pairs off neighbouring levels
(APART). With those two pairs apart, the worst was 1.399 V at ff_hot, now in the bias:
pbcm ran beside cm_top (3.8 fF), the divider top that rises from 0 to vdd at wake-up while
only off devices hold pbcm, and XMN2 saw 1.399 V. pbcm moved to a track between iref and pbp.
Next came XMK1N again at 1.390 V (ss_cold), from clk_ff, which follows clk through a
transmission gate while the inverter's clk_ff_n answers later (3.3 fF, added to APART with
pde and pdt_n), and XMO2N in the clock generator at 1.371 V (ss_cold): in the bias, pdi ran
beside pdib (6.4 fF), whose slow rise at wake-up lifted pdi 51 mV over vdd. ngate now runs
between them. The last worst device, XMF2N at 1.370 V (ss_cold), is the latch node
master1_n lifted by its own gate-drain capacitance, and master1_n and master2_n now carry
20 fF MIM caps instead of 10 fF. The full stress bench at each corner, with all seven leaves
extracted, reads the figures given in the README.


## p2_wait over its window with the clock generator drawn

The CI run of commit 0077d75, the first with the clock generator extracted in every row, read
5.25 ns of p2_wait at ss_cold against the 2 to 5 ns of `clock_flip_wait`, where the schematic
had read 4.35 ns. The wiring of the drawn block adds to every delay node, and p1e_lead and
p2_lead grew by a fifth as well. The track feedback cap XCTF went from 159 to 127 fF, which
reads 2.29 ns at ff_hot and 4.51 ns at ss_cold (`signoff sim signoff/azohold.toml clkgen`).

## The pd polarity fault on a drawn clock generator

In the same run the planted fault `fault-pd-polarity` was not caught: its patch changed only
`circuits/clkgen.sp`, and signoff refused the unchanged extraction as not being one of the
patched cell. The patch now adds the same inverter to `layout/clkgen.py`, and its build
remakes the clock generator's GDS and netlists, so the powerdown bench runs the patched
layout.

## CI over 30 minutes with every leaf drawn

That run took 39 minutes and the next (commit bc89103) 32, against the 30 minutes allowed.
The two new configurations each run the whole circuit at four corners, and the whole
circuit's own rows already kept every core busy for 23 minutes before its planted faults
ran for 8.6 minutes on two or three cores. Full-scale runs that take 6.9 minutes with three
beside them took 10.2 to 10.6 minutes with every core loaded. Four changes went in: the
drawn blocks' configurations and the tests wait for the whole circuit's rows and run in the
time its faults leave idle; the clock-phase rows moved to `signoff/clkgen.toml`, whose bench
runs the same circuit as the whole circuit's clkgen bench did, so it runs once; the stress
bench's power-up run and its fine-window run, which began with the same power-up, became one
run; and the offset, start-up and power-down decks take steps of at most 1 ns, as the
full-scale deck does, after their figures read the same at their worst corner.
