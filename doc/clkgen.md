# Clock-phase generator (clkgen)

The clkgen turns the 5 MHz sample clock into the track phase p1, the early track phase p1e and the hold phase p2, each with its complement. Track follows clk high and hold follows clk low. A cross-coupled NOR latch keeps p1 and p2 from ever overlapping, and each half of the latch waits for the other phase's output, fed back through an RC delay, before it lets its own phase rise. The delays are rppd resistors and MIM capacitors, so the gaps between phases move much less over the corners than chains of inverters would.

p1e is made apart from the latch. It is a NAND of clk and the track enable, followed by one driver. Its falling edge is the sampling instant, and it passes through only two transistors (the NAND's clk PMOS and the driver NMOS), so it is set by clk alone.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 5 MHz, 50 % duty, CMOS levels, high = track |
| pd | input | power-down, high = powered down, taken at rising clk edges |
| p1, p1b | output | track: bootstrapped input switches, output reset, OTA and CMFB track switches |
| p1e, p1eb | output | early track: top-plate switches. The falling edge of p1e samples. |
| p2, p2b | output | hold: flip switches and CMFB hold switches |
| pdi, pdib | output | power-down of the bias and the OTA's first stage |
| pdp, pdpb | output | power-down of the outputs, cmc, the refresh caps and the bottom plates |

## Timing

Here is one period at the typical corner, with clk crossing mid-rail at t = 0 on its rising edge, as the schematic gave it before the block was drawn; the table under "Testbench and loads" gives the drawn block's figures.

1. clk rises at 0 ns. p2 falls at 0.40 ns and p2b rises with it.
2. p1e rises at 1.97 ns, 1.57 ns after p2 has fallen. This is p2_lead, the shorter of the two gaps.
3. p1 rises at 3.42 ns, 1.45 ns after p1e (p1e_early_rise). Track runs from here.
4. clk falls at 100 ns. p1e falls at 100.16 ns (clk_to_p1e), which is the sampling instant.
5. p1 falls at 101.92 ns, 1.75 ns after p1e (p1e_lead).
6. p2 rises at 104.93 ns, 3.02 ns after p1 (p2_wait). By then the bootstrapped gates are off, so input and output are never joined. Hold runs until step 1 of the next period.

The sequence must hold at every corner with p1e_lead ≥ 0.8 ns, 2 ns ≤ p2_wait ≤ 5 ns, p2_lead ≥ 0.8 ns and p1e_early_rise ≥ 0.3 ns. The last one keeps the top plates clamped to vcmi before the bootswitches move the bottom plates from the held output to the input. p1e is the undelayed AND of clk and the track enable, and p1 comes after the track delay, so p1e rises first by about the same margin by which it falls first. p1b must cross mid-rail within 40 ps of p1 at both edges, because a larger skew either way puts more than 1.4 V across a device in the bootstrapped switch at 1.32 V. The other complements only need to stay within about 0.2 ns.

## Testbench and loads

The phases drive the gates of both bootswitches, the output reset and flip passgates, the
CMFB's switches, the OTA's Miller reset and the top-plate switches. The gate charge of a
passgate depends on where its channel sits, and the drawn cells add their own wiring, so a
bench with lumped capacitors in their place read 2 to 11 ps of p1 to p1b skew where the
whole circuit gave up to 41 ps (design review G1). The testbench (`benches/clkgen_drawn.sp`,
in `signoff/clkgen.toml`) therefore runs the whole circuit on the full-scale input, with every
leaf extracted, and its post (`measure/clkgen.py`) times the last six of 15 periods at
mid-rail crossings. p1_skew_ps is the larger of the two edges' p1 to p1b skew, and each other
figure is the worst of the six periods. The rows p1_skew, clock_early_lead, clock_flip_wait
and clock_hold_lead of `signoff/clkgen.toml` hold them at every corner, and the row
clock_p1_skew of `signoff/azohold.toml` takes the same skew from the 128 measured periods of
the full-scale run. `benches/clkgen.sp` is the same circuit with the leaves that the
configuration gives, for the runs outside CI (`runs/clock.toml`).

The p1b inverter (XMT6) was resized on these loads from 3u/6u to 2u/5u
(`doc/failures.md`). Before, p1b crossed 43 ps before p1 at the hold edge and 17 ps at the
track edge at ss_cold.

The figures below are from the clock generator's bench in `signoff/clkgen.toml`, in the CI
run named in the README (every leaf extracted but the bias, whose schematic sets no clock
edge), one column a corner. p1b crosses after p1 where a skew is positive.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| p1e_lead_ns | at least 0.8 | 2.30 | 3.57 | 3.33 | 1.72 |
| p2_wait_ns | 2 to 5 | 3.03 | 4.54 | 4.17 | 2.31 |
| p2_lead_ns | at least 0.8 | 2.55 | 4.04 | 3.75 | 1.83 |
| p1e_early_rise_ns |  | 1.60 | 2.41 | 2.19 | 1.23 |
| clk_to_p1e_ns |  | 0.211 | 0.318 | 0.303 | 0.145 |
| p1_skew_ps | at most 20 | 9.42 | 7.30 | 11.0 | 12.8 |
| p1_skew_track_ps |  | -3.59 | -7.30 | -6.13 | -0.21 |
| p1_skew_hold_ps |  | 9.42 | 2.66 | 11.0 | 12.8 |
| p1e_skew_ps |  | 198 | 337 | 341 | 118 |
| p2_skew_ps |  | 32.5 | 48.5 | 51.0 | 25.9 |
| track_ns |  | 97.9 | 96.8 | 97.0 | 98.4 |
| p1_skew_ps in the full-scale run (clock_p1_skew) | at most 20 | 8.12 | 9.42 | 9.68 | 10.6 |

The drawn block's wiring lengthened every delay: on the schematic p1e_lead read 1.87 ns at tt
and p2_lead 1.91 ns.

## Power-down

pd goes through two positive-edge flip-flops (f1 and f2), each a master and a slave latch.
A latch is a transmission gate into an inverter, with a weak inverter back as its keeper, so
every node is driven in both clock phases and none is a stack node. The flip-flops take their
two clock phases from clk through one stage each, an inverter and an always-on gate of the
same delay. pdt, the OR of both, holds track_en and hold_en low, so p1 and p2 stay
low, and through pde it holds p1e high once hold_fb has fallen, so the top plates stay
clamped. f1 alone gives pdi and pdib for the bias and the OTA's first stage, and pdt gives
pdp and pdpb for the outputs, cmc, the refresh caps and the bottom plates.

1. pd rises at any time. At the next rising clk edge f1 sets, 0.3 ns after the edge. The
   hold ends there as usual, track_en stays low, and p1e rises once hold_fb has fallen.
   A rising clk edge is the one moment at which no phase is starting, so no phase is cut.
2. In power-down the flip-flops keep toggling their transmission gates with clk, which is
   most of the current that the IP draws at tt (the README gives the CI figure).
3. pd falls. At the next rising edge f1 clears and the bias wakes. At the rising edge after
   that f2 clears, pdt falls, track_en rises with clk high and the first track starts.
   pde lets go of p1e three loaded inverters after pdt, once track_en has taken p1e over.

Every new stack node has a keeper. The latch nodes carry 10 fF MIM caps (20 fF on master1_n
and master2_n, whose overshoot set the IP's worst device once the block was drawn), and early_x,
early_z, track_en, track_x, pde_n and the pde delay nodes 20 fF ones, because fast
neighbouring edges pulled them beyond the rails through gate caps and put up to 1.52 V
across a device at 1.32 V (`doc/failures.md`). The first flip-flops were built from NOR2
latches with a keeper on every stack node and MOS caps, 80 devices and 28 caps in all. A
3 us whole-circuit run at tt took 56.5 s with them and takes about 41 s with the 24 devices
of the transmission-gate latches.

## Sizing

The three delays use the same 20 kohm rppd strip (0.5 by 38 um) so they match in layout. Capacitors of 65 fF set p1e_lead and p2_lead near 0.9 ns of RC each, and 127 fF on the track feedback places p2_wait in the middle of its window in the drawn block (159 fF did on the schematic, and the drawn block's wiring then gave 5.25 ns at ss_cold). We use rppd and not rhigh. Because rhigh spreads ±25 % and drifts by -2300 ppm/K, its RC with the MIM would change 2.7 times between ss_cold and ff_hot, more than the 2.5 times that the p2_wait window allows. The inverters that drive the resistors are wide enough to be negligible beside 20 kohm, and the receivers that watch the slow ramps are minimum size to limit crowbar current.

Each phase and its complement split from one sharp node. One branch goes through an inverter and the other through an always-on transmission gate of about the same delay, so both drivers switch together. The p1, p2 and p2b drivers use a 12 um PMOS and a 6 um NMOS. p1b carries 210 fF against 130 fF on p1, and most of that is PMOS gate that loads its falling edge, so the p1b NMOS is 9 um. The inverter in front of it is 2u/5u, sized on the real loads. With the p1b driver equal to the p1 driver, p1b fell up to 52 ps after p1 rose at ss_hot. The p1e driver pulls down with 3 um so that the sampling edge stays under 0.1 ns at tt with the real top-plate switches. p1eb comes from its own NAND so that p1e carries no extra gate.

Two details keep the device voltages under 1.4 V. In each NAND, the node between the clk and track_en NMOS is pulled to vdd by a minimum PMOS while track_en is low. Without it, the node floats after clk falls and the falling track_en couples it to about -0.2 V, so the clk NMOS above it saw 1.52 V at ss_cold and 1.32 V. The latch PMOS on clk_inv is 1 um rather than 2 um, because its channel charge lifts track_x above vdd when the fast clk_inv edge turns it off. A 20 fF MIM capacitor on track_x (XCAC) takes up the rest of that charge, which brought XMA2P from 1.390 V to 1.359 V at ss_cold.

## Layout

`layout/clkgen.py` draws the block with the kit's PCells and the shared primitives of
`layout/draw.py`, and places and wires it from two lists: the device columns and the MIM caps.

- Devices stand in one row of columns, each a PMOS over an NMOS, in signal order from left
  to right: the flip-flop clocks, f1, f2, pdt and its delay, the power-down outputs, the early
  track phase, the non-overlap latch, pde and the feedback receivers, the hold drivers, the
  delay resistors and the track drivers. A substrate tie with an n-well tie over it stands
  every few columns, so the farthest N+ outside a well is 9.03 um from a tie against the
  20 um of LU.b (`make rules`).
- Metal2 tracks run in three channels: sources and drains above the PMOS row and below the
  NMOS row, gates between the rows. A net that reaches more than one channel is joined by a
  Metal3 riser where it adds the least track.
- The packing of each channel puts the quiet nets (the latch and stack nodes) nearest the
  devices, keeps clocks off the levels next to them where their spans come within 1 um, and
  keeps four pairs off neighbouring levels (APART): clk and clk_ff_n, clk_ff and clk_ff_n,
  pde_n and pdt_n, pde and pdt_n. On the first drawing those pairs ran side by side and the
  stress bench read up to 1.427 V at 1.32 V (`doc/failures.md`).
- The stack nodes stack_p1 and stack_p2 have their keepers (XMP1K, XMP2K) in the same column
  as their pull-ups, and like the latch nodes they count as quiet, so no clock wire runs
  beside them (P5).
- The p1 and p1b drivers (XMT5, XMT7) stand side by side, as do the p2 and p2b drivers
  (XMH3, XMH5). p1b's track also reaches its feedback resistor,
  so p1's track is drawn as long as p1b's. Every output leaves on a Metal3 riser to the
  bottom edge, where it is labelled; clk and pd enter on Metal2 at the left edge.
- The three delay resistors (XRHF, XRT, XRTF) are equal 0.5 by 38 um rppd strips at a 2 um
  pitch, between shorted dummy strips of the same size.
- The MIM caps stand over the wiring, their bottom plates on a Metal5 sheet tied to vss at
  every substrate tie, each top plate on its own via stack. The caps of the three delay nodes
  reach only gates and a resistor, so their plates are joined in TopMetal2, the last layer
  made, which keeps the kit's antenna ratio (`make antenna` finds no violation).

Every net is labelled. The cell is 151.44 by 39.51 um (5,983 um²), 141 devices. Its rows in
`signoff/clkgen.toml` hold the p1 to p1b crossing skew of the extracted block within 20 ps at
both edges and every corner (`p1_skew`, design review E1 and G1), and p1e_lead, p2_wait and
p2_lead within their limits, with the extracted signal path of the whole circuit as its load
(`benches/clkgen_drawn.sp`). The table above and the README give the figures of the CI run. The planted fault `fault-keeper-open` gives XMP1K's drain strip a
net of its own in the script, so the keeper holds nothing; LVS fails in
`signoff/clkgen.toml`.

![clkgen layout, written by layout/clkgen.py](clkgen_layout.png)
