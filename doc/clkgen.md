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

1. clk rises at 0 ns. p2 falls at 0.36 ns and p2b rises with it.
2. p1e rises at 1.84 ns, 1.49 ns after p2 has fallen. This is p2_lead, the shorter of the two gaps.
3. p1 rises at 3.27 ns. Track runs from here.
4. clk falls at 100 ns. p1e falls at 100.16 ns (clk_to_p1e), which is the sampling instant.
5. p1 falls at 101.90 ns, 1.74 ns after p1e (p1e_lead).
6. p2 rises at 104.87 ns, 2.97 ns after p1 (p2_wait). By then the bootstrapped gates are off, so input and output are never joined. Hold runs until step 1 of the next period.

Every complement crosses mid-rail within 0.03 ns of its phase. The sequence must hold at every corner with p1e_lead ≥ 0.8 ns, 2 ns ≤ p2_wait ≤ 5 ns and p2_lead ≥ 0.8 ns.

## Results

The testbench (benches/clkgen.sp) drives clk from a pulse source with 0.5 ns edges through 100 ohm and loads the outputs with estimated wire and gate loads (p1, p1b, p2, p2b 60 fF each, p1e 40 fF, p1eb 20 fF). It measures the second period at mid-rail crossings and edges from 10 % to 90 %, and it prints no figure at all if any measurement fails. The edge figure is the slowest edge of all six outputs, and the skew figure is the worst complement crossing.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot at 1.08 V | ff at -40 C, 1.32 V |
|---|---|---|---|---|---|---|---|
| p1e_lead_ns | ≥ 0.8 | 1.74 | 2.66 | 2.45 | 1.31 | 1.50 | 1.30 |
| p2_wait_ns | 2 to 5 | 2.97 | 4.21 | 3.91 | 2.33 | 2.52 | 2.30 |
| p2_lead_ns | ≥ 0.8 | 1.49 | 2.19 | 2.02 | 1.14 | 1.28 | 1.13 |
| clk_to_p1e_ns | short | 0.16 | 0.25 | 0.23 | 0.11 | 0.14 | 0.11 |
| complement_skew_ns | about 0.2 | 0.017 | 0.021 | 0.024 | 0.014 | 0.016 | 0.011 |
| edge_ns | 0.3 at tt | 0.18 | 0.24 | 0.25 | 0.15 | 0.18 | 0.14 |
| track_ns (p1 high) | about 97 | 98.6 | 98.0 | 98.2 | 98.9 | 98.8 | 98.9 |
| hold_ns (p2 high) | about 93 | 95.5 | 93.4 | 93.9 | 96.5 | 96.2 | 96.6 |
| clkgen_uw | 25 at tt | 7.2 | 5.9 | 6.0 | 10.0 | 6.0 | 8.8 |

Each column comes from one schematic run of the testbench:

| Column | Run |
|---|---|
| tt | `signoff sim signoff/azohold.toml clkgen --corner tt` |
| ss_cold | `signoff sim signoff/azohold.toml clkgen --corner ss_cold` |
| ss_hot | `signoff sim signoff/azohold.toml clkgen --corner ss_hot` |
| ff_hot | `signoff sim signoff/azohold.toml clkgen --corner ff_hot` |
| ff_hot at 1.08 V | `signoff sim signoff/azohold.toml clkgen --corner ff_hot --at vdd=1.08` |
| ff at -40 C, 1.32 V | `signoff sim signoff/azohold.toml clkgen --corner ff_hot --at temp=-40` |

The fast corner at -40 C gives the shortest p2_wait, because at 1.32 V the gates speed up in the cold. The range over all points is 2.30 to 4.21 ns, which leaves about 15 % on either side of the 2 to 5 ns window.

The estimated loads are lighter than the passgates in the whole circuit. We also ran the testbench by hand in ngspice with two passgate cells on p2 and p2b, one on p1 and p1b (sources at 0.6 V) and the two 10 um top-plate NMOS on p1e. At tt, ss_cold and ff at -40 C this gave p2_wait of 3.00, 4.28 and 2.32 ns, a worst skew of 0.056 ns, edges of at most 0.24 ns and 11.5 uW at tt. Mismatch has not been simulated.

## Sizing

The three delays use the same 20 kohm rppd strip (0.5 by 38 um) so they match in layout. Capacitors of 65 fF set p1e_lead and p2_lead near 0.9 ns of RC each, and 159 fF on the track feedback places p2_wait in the middle of its window. We use rppd and not rhigh. Because rhigh spreads ±25 % and drifts by -2300 ppm/K, its RC with the MIM would change 2.7 times between ss_cold and ff_hot, more than the 2.5 times that the p2_wait window allows. The inverters that drive the resistors are wide enough to be negligible beside 20 kohm, and the receivers that watch the slow ramps are minimum size to limit crowbar current.

Each phase and its complement split from one sharp node. One branch goes through an inverter and the other through an always-on transmission gate of about the same delay, so both drivers switch together. The 6 um NMOS and 12 um PMOS drivers are several times larger than the 60 fF estimate needs. They are sized for the passgates actually on these lines, and they cost little power at 5 MHz. The p1e driver pulls down with 3 um so that the sampling edge stays under 0.1 ns at tt with the real top-plate switches. p1eb comes from its own NAND so that p1e carries no extra gate.
