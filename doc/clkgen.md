# Clock-phase generator (clkgen)

The clkgen turns the 5 MHz sample clock into the track phase p1, the early track phase p1e and the hold phase p2, each with its complement. Track follows clk high and hold follows clk low. A cross-coupled NOR latch keeps p1 and p2 from ever overlapping, and each half of the latch waits for the other phase's output, fed back through an RC delay, before it lets its own phase rise. The delays are rppd resistors and MIM capacitors, so the gaps between phases move much less over the corners than chains of inverters would.

p1e is made apart from the latch. It is a NAND of clk and the track enable, followed by one driver. Its falling edge is the sampling instant, and it passes through only two transistors (the NAND's clk PMOS and the driver NMOS), so it is set by clk alone.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 5 MHz, 50 % duty, CMOS levels, high = track |
| p1, p1b | output | track: bootstrapped input switches, output reset, OTA and CMFB track switches |
| p1e, p1eb | output | early track: top-plate switches. The falling edge of p1e samples. |
| p2, p2b | output | hold: flip switches and CMFB hold switches |

## Timing

Here is one period at the typical corner, with clk crossing mid-rail at t = 0 on its rising edge.

1. clk rises at 0 ns. p2 falls at 0.40 ns and p2b rises with it.
2. p1e rises at 1.97 ns, 1.57 ns after p2 has fallen. This is p2_lead, the shorter of the two gaps.
3. p1 rises at 3.42 ns, 1.45 ns after p1e (p1e_early_rise). Track runs from here.
4. clk falls at 100 ns. p1e falls at 100.16 ns (clk_to_p1e), which is the sampling instant.
5. p1 falls at 101.92 ns, 1.75 ns after p1e (p1e_lead).
6. p2 rises at 104.93 ns, 3.02 ns after p1 (p2_wait). By then the bootstrapped gates are off, so input and output are never joined. Hold runs until step 1 of the next period.

The sequence must hold at every corner with p1e_lead ≥ 0.8 ns, 2 ns ≤ p2_wait ≤ 5 ns, p2_lead ≥ 0.8 ns and p1e_early_rise ≥ 0.3 ns. The last one keeps the top plates clamped to vcmi before the bootswitches move the bottom plates from the held output to the input. p1e is the undelayed AND of clk and the track enable, and p1 comes after the track delay, so p1e rises first by about the same margin by which it falls first. p1b must cross mid-rail within 40 ps of p1 at both edges, because a larger skew either way puts more than 1.4 V across a device in the bootstrapped switch at 1.32 V. The other complements only need to stay within about 0.2 ns.

## Loads

Every phase drives the gates of the passgates and switches listed below, plus the wire estimate of the top level. We took each gate load as the charge that one edge of an ideal phase draws from the real cells, divided by vdd. The cells sat at their track and hold bias (signal nodes at 0.6 V, top plates at vcmi) and the edge took 0.1 ns. This charge is well below the on-state gate capacitance, because a passgate with its channel at mid-rail inverts only in the last part of the swing. For the output reset passgate, for example, p1 draws 73 fF and p1b 114 fF, against 143 fF and 129 fF of cgg in the on state.

| Phase | Gates on it | Gate load (fF) | Wire (fF) | Bench load (fF) |
|---|---|---|---|---|
| p1 | bootswitches 3, output reset 73, Miller reset 3, CMFB 21 | 100 | 30 | 130 |
| p1b | bootswitches 30, output reset 114, CMFB 36 | 180 | 30 | 210 |
| p1e | top-plate switches 27 | 27 | 20 | 47 |
| p1eb | none in the top level | 0 | 20 | 20 |
| p2 | flip passgates 147, CMFB 20 | 167 | 30 | 197 |
| p2b | flip passgates 228, CMFB 37 | 265 | 30 | 295 |

The figures are from the typical corner, and the testbench uses them at every corner. At ss_cold the same cells draw 6 to 27 % less and at ff_hot 6 to 28 % more. The hand runs with the real cells, described under Results, show what this changes.

## Results

The testbench (benches/clkgen.sp) drives clk from a pulse source with 0.5 ns edges through 100 ohm and loads the outputs with the bench loads above as cparasitic capacitors. It measures the second period at mid-rail crossings and edges from 10 % to 90 %, and it prints no figure at all if any measurement fails. p1_skew_ps is the larger p1 to p1b crossing skew of the two edges, complement_skew_ns is the worst crossing skew of all three pairs, and edge_ns is the slowest edge of all six outputs. p1e_early_rise_ns is the time from the rise of p1e to the rise of p1. It was added after the other columns and has been run only at the four main corners, where it was rerun with the other figures unchanged.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot at 1.08 V | ff at -40 C | ss_cold at 1.32 V |
|---|---|---|---|---|---|---|---|---|
| p1e_lead_ns | ≥ 0.8 | 1.75 | 2.68 | 2.47 | 1.31 | 1.52 | 1.30 | 2.01 |
| p2_wait_ns | 2 to 5 | 3.02 | 4.29 | 4.00 | 2.37 | 2.56 | 2.33 | 3.51 |
| p2_lead_ns | ≥ 0.8 | 1.57 | 2.32 | 2.16 | 1.20 | 1.35 | 1.18 | 1.79 |
| p1e_early_rise_ns | ≥ 0.3 | 1.45 | 2.21 | 2.02 | 1.09 | | | |
| clk_to_p1e_ns | short | 0.16 | 0.25 | 0.24 | 0.11 | 0.15 | 0.11 | 0.17 |
| p1_skew_ps | ≤ 40 | 2.2 | 11.2 | 4.0 | 3.0 | 1.3 | 1.3 | 5.1 |
| complement_skew_ns | ≤ 0.2 | 0.036 | 0.058 | 0.060 | 0.027 | 0.034 | 0.023 | 0.041 |
| edge_ns | 0.3 at tt | 0.19 | 0.29 | 0.31 | 0.15 | 0.17 | 0.14 | 0.19 |
| track_ns (p1 high) | about 97 | 98.5 | 97.8 | 98.0 | 98.8 | 98.7 | 98.9 | 98.3 |
| hold_ns (p2 high) | about 93 | 95.5 | 93.4 | 93.9 | 96.5 | 96.2 | 96.5 | 94.7 |
| clkgen_uw | 25 at tt | 11.8 | 9.9 | 10.0 | 14.9 | 9.3 | 13.7 | 15.0 |

Each column comes from one schematic run of the testbench:

| Column | Run |
|---|---|
| tt | `signoff sim signoff/azohold.toml clkgen --corner tt` |
| ss_cold | `signoff sim signoff/azohold.toml clkgen --corner ss_cold` |
| ss_hot | `signoff sim signoff/azohold.toml clkgen --corner ss_hot` |
| ff_hot | `signoff sim signoff/azohold.toml clkgen --corner ff_hot` |
| ff_hot at 1.08 V | `signoff sim signoff/azohold.toml clkgen --corner ff_hot --at vdd=1.08` |
| ff at -40 C | `signoff sim signoff/azohold.toml clkgen --corner ff_hot --at temp=-40` |
| ss_cold at 1.32 V | `signoff sim signoff/azohold.toml clkgen --corner ss_cold --at vdd=1.32` |

The fast corner at -40 C gives the shortest p2_wait, because at 1.32 V the gates speed up in the cold. The range over all points is 2.33 to 4.29 ns, which leaves about 15 % on either side of the 2 to 5 ns window. The slowest edge is the rise of p2b at ss_hot, which carries the largest load. Its crossing stays within 60 ps of p2, so we left its driver alone.

Because the capacitors are linear and the real gates are not, we also ran the testbench by hand in ngspice with the cells themselves on the phases (two bootswitches, the output reset and two flip passgates, the Miller reset switch, the CMFB and the two top-plate switches, biased as above) plus the wire estimates. At tt, ss_cold, ss_hot, ff_hot and ff_hot at 1.08 V the p1 skew was at most 9.9 ps at either edge, the p1e skew at most 29 ps and the p2 skew at most 66 ps. p2_wait ran from 2.35 to 4.27 ns. Mismatch has not been simulated.

The stress testbench runs the whole circuit at 1.32 V with 0.2 ns clock edges. It scans power-up from a 10 ns supply ramp and the first ten holds, then, after 25 lead-in periods, three windows around two sampling edges and one track start. In the `make test` run of commit 69708c0 (drawn core extracted) the worst device voltage was 1.377 V at ss_cold (XME2N drain to source, at track start) and 1.368 to 1.375 V at the other corners, all in this cell. The margin to 1.4 V is small, and it is set by the overshoot of fast internal nodes beyond the rails when clk switches.

An earlier version of that testbench scanned the first two and a half periods with no lead-in and failed at ss_hot with 1.433 V on the top-plate switch xmtp. It was not a clock-order problem: p1e already rose 1.6 ns before p1. The common-mode loop had not settled, so the outputs fell to about 0.1 V in the first hold and pulled the top plates below ground (doc/failures.md).

## Sizing

The three delays use the same 20 kohm rppd strip (0.5 by 38 um) so they match in layout. Capacitors of 65 fF set p1e_lead and p2_lead near 0.9 ns of RC each, and 159 fF on the track feedback places p2_wait in the middle of its window. We use rppd and not rhigh. Because rhigh spreads ±25 % and drifts by -2300 ppm/K, its RC with the MIM would change 2.7 times between ss_cold and ff_hot, more than the 2.5 times that the p2_wait window allows. The inverters that drive the resistors are wide enough to be negligible beside 20 kohm, and the receivers that watch the slow ramps are minimum size to limit crowbar current.

Each phase and its complement split from one sharp node. One branch goes through an inverter and the other through an always-on transmission gate of about the same delay, so both drivers switch together. The p1, p2 and p2b drivers use a 12 um PMOS and a 6 um NMOS. p1b carries 210 fF against 130 fF on p1, and most of that is PMOS gate that loads its falling edge, so the p1b NMOS is 9 um and the inverter in front of it is 3 um and 6 um. With the p1b driver equal to the p1 driver, p1b fell up to 52 ps after p1 rose at ss_hot. The p1e driver pulls down with 3 um so that the sampling edge stays under 0.1 ns at tt with the real top-plate switches. p1eb comes from its own NAND so that p1e carries no extra gate.

Two details keep the device voltages under 1.4 V. In each NAND, the node between the clk and track_en NMOS is pulled to vdd by a minimum PMOS while track_en is low. Without it, the node floats after clk falls and the falling track_en couples it to about -0.2 V, so the clk NMOS above it saw 1.52 V at ss_cold and 1.32 V. The latch PMOS on clk_inv is 1 um rather than 2 um, because its channel charge lifts track_x above vdd when the fast clk_inv edge turns it off. A 2u/1u NMOS gate capacitor (XMAC, about 20 fF) on track_x takes up the rest of that charge, which brought XMA2P from 1.390 V to 1.359 V at ss_cold.
