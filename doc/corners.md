# Corner crossings and mismatch

CI runs every row at the four corners of the specification (tt, ss_cold, ss_hot, ff_hot).
The ranges also allow other crossings of process, supply, temperature and passives, so each
block's shortest bench and the full-scale run were run once at those, outside CI, with
`make crossings` (`runs/crossings.toml`). The bootswitch, sampcap, OTA, CMFB and flip switches
were extracted and the clock generator and bias were schematics, as in CI. The figures below
are from that run, made on commit 8606ee6, after the OTA was widened and drawn.

| corner | process | vdd | temp | R and C |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |
| ff_cold_low | ff | 1.08 V | -40 C | bcs |

## Results

| figure | limit | ss_cold_high | ff_hot_low | ss_cold_bcs | ff_hot_wcs | ff_cold_low |
|---|---|---|---|---|---|---|
| SFDR (dB) | at least 66 | 98.6 | 81.0 | 91.3 | 90.8 | 91.2 |
| early error (mV) | at most 0.3 | 0.068 | 0.004 | 0.010 | 0.024 | 0.003 |
| power (mW) | | 1.28 | 0.97 | 0.96 | 1.28 | 1.00 |
| pm_dm (deg) | at least 55 | 87.8 | 71.3 | 78.2 | 77.6 | 81.2 |
| pm_cm (deg) | at least 55 | 122.8 | 119.2 | 118.9 | 122.6 | 119.2 |
| differential unity gain (MHz) | | 34.9 | 28.6 | 37.0 | 25.8 | 39.4 |
| start-up (us) | at most 5 | 4.4 | 2.6 | 3.0 | 4.0 | 3.0 |
| p1e lead (ns) | at least 0.8 | 2.07 | 1.58 | 2.18 | 1.81 | 1.63 |
| p2 wait (ns) | 2 to 5 | 3.51 | 2.56 | 3.17 | 3.35 | 2.59 |
| p2 lead (ns) | at least 0.8 | 1.78 | 1.34 | 1.77 | 1.62 | 1.37 |
| bootswitch HD3, predicted (dBc) | at most -85 | -119.9 | -111.5 | -99.5 | -135.5 | -106.8 |
| bootswitch Ron, largest (ohm) | | 28.9 | 44.8 | 53.4 | 31.3 | 41.2 |
| flip switch Ron, largest (ohm) | at most 300 | 86 | 88 | 284 | 59 | 88 |
| transmission gate HD3, predicted (dBc) | | -54.0 | -59.9 | -33.4 | -72.6 | -53.2 |

Every block kept working and every row held at these crossings. The lowest SFDR is still at
ff_hot_low (fast devices, hot, low supply), 81.0 dB against 85.0 dB at ss_hot in CI. Before
the OTA's second stage was widened it read 74.0 dB there (on commit 69708c0, with only the
core extracted), and the change aimed at 80 dB at ss_hot and ff_hot_low (`doc/failures.md`).
The third harmonic is the largest spur at every crossing. The worst flip-switch resistance is
at ss_cold_bcs, 284 ohm against the 300 ohm it was sized for. That is the ss_cold figure,
since no passive enters the switch. The common-mode loop was negative at dc at every crossing.

The `model` bench was run once at ss_hot on the widened OTA (schematic, with the CMFB and flip
switches extracted), to read how the third harmonic splits there: -86.6 dBc from the OTA's
static transfer, -103.2 dBc from the track phase and -102.5 dBc from the pedestal, with the
model at 85.4 dB against 84.4 dB on the transistors (`signoff sim signoff/azohold.toml model
--corner ss_hot`). Before the change the OTA's part was -77.1 dBc.

## Power-up

Power-up was scanned once outside CI at ss_hot and 1.32 V with the supply ramped over 1 us,
once with the clock held in track and once held in hold for the first 2 us. These runs were
made on the schematic before the clock generator got its stack-node capacitor and before the
OTA's noise change. The worst terminal
voltage was 1.375 V and 1.374 V, both in the clock generator, against 1.40 V. The 10 ns ramp
with the clock running is part of the `stress` bench in CI.

## Mismatch

The differential SFDR relies on the two halves matching, so `make mismatch`
(`runs/mismatch.toml`) runs the full-scale bench with ten fixed-seed mismatch samples at tt
and at ss_hot, the CI corner with the lowest SFDR. It was run once on commit 8606ee6, with
the bootswitch, sampcap, OTA, CMFB and flip switches extracted. The harmonic of each record
is read by the `fullscale` post of that run.

| corner | nominal SFDR (dB) | worst of 10 samples (dB) | best (dB) | sigma (dB) | largest spur |
|---|---|---|---|---|---|
| tt | 93.6 | 93.2 (sample 7) | 93.6 | 0.12 | HD3 in every sample |
| ss_hot | 85.0 | 84.5 (sample 7) | 85.2 | 0.21 | HD3 in every sample |

Mismatch moves the SFDR by less than 1 dB, and no even harmonic rises above the third in any
sample, so the differential cancellation of HD2 holds. Every sample meets the 66 dB row.
Before the OTA was widened and drawn (commit 69708c0, core extracted) the same run read
87.2 dB worst at tt and 76.0 dB at ss_hot.

## Power-down edge sweep

pd is taken at rising clk edges, so where in the period pd switches should not change what
the circuit does, except close to a rising edge where the first flip-flop's master closes.
`make pdsweep` (`runs/pdsweep.toml`, `benches/pdsweep.sp`) checks that outside CI. It runs the
stress scan of `stress` around one pd edge at 1.32 V, at ss_cold and ff_hot, with the input
as in the stress bench, after 1 us of operation (clk rising at 1.0 us and falling at 1.1 us).
A rising pd is placed in 0.2 ns steps over the 9 ns after each clk edge, which holds the
5 ns after the p1 edge that follows it, and the scan runs to just past the next rising edge,
where power-down begins. A falling pd is placed over the 5 ns after each clk edge, from a run
that starts in power-down, and the scan runs to the end of the first hold after wake-up.
Each point is one run of the post `measure.stress`.

`make pdsweep PDSWEEP_JOBS=5` was run once in full on commit 260ad79 (the transmission-gate
flip-flops and the 30 uA vcm divider), 288 runs. It prints each point's figure to
build/pdsweep_rising.txt and build/pdsweep_falling.txt, which are not committed.

| corner | pd edge | runs | worst (V) | best (V) | worst device | at pd time |
|---|---|---|---|---|---|---|
| ss_cold_1v32 | rising | 92 | 1.3674 | 1.3654 | xclk.xme4n, drain-source | 1004.8 ns |
| ff_hot | rising | 92 | 1.3706 | 1.3678 | xclk.xmf5n, gate-source | 1003.4 ns |
| ss_cold_1v32 | falling | 52 | 1.3766 | 1.3764 | xclk.xmf4n, gate-drain | 1000.6 ns |
| ff_hot | falling | 52 | 1.3786 | 1.3781 | xclk.xmf5n, gate-source | 1000.4 ns |

Over each half the worst device voltage moves by at most 3 mV, and the worst device is
always in the clock generator, so where in the period pd switches hardly matters, as the
flip-flops intend. The falling half reads up to 8 mV more than the rising half. Its worst
is on the f1 slave at 1.3 us, the first falling clk edge after f1 clears. The CI stress runs
keep one rising and one falling pd in each clock phase and both stopped-clock cases, and
their rising pd in a track and falling pd in a track sit at the worst points of the ff_hot
rising half and the ss_cold falling half (3.4 ns and 0.6 ns after a rising clk edge).
