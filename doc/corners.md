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

## Rate-scaled operation

The OTA and CMFB currents follow iref, so a converter that samples slower can give azohold a
proportionally smaller iref and save power. `make rates` (`runs/rates.toml`) runs every
corner at 2.5 MS/s with iref 5 uA and at 1.25 MS/s with 2.5 uA. The benches take the clock
period `tclk` and the reference current `iref_dc` as parameters, and every time in them is set
in periods, so each point runs the same cases as CI: the full-scale sine at bin 61 of 128, the
early instant at 0.3 of the period (60 ns at 5 MS/s), the loops in hold, the clock phases,
wake-up, start-up and every stress case at 1.32 V. `doc/rates.py` collects the figures into
`doc/rates.csv` and draws the datasheet's curve (`doc/datasheet_rates.png`), with the power,
SFDR and margins at 5 MS/s run beside them. The run was made once, on commit 262278e, with the
core extracted and the clock generator and bias as schematics. The noise bench took the rate
only from commit ee21976, and was run at the eight scaled points on that commit
(`signoff sim runs/rates.toml noise`, the same circuits).

| figure | limit | 2.5 MS/s, worst | where | 1.25 MS/s, worst | where |
|---|---|---|---|---|---|
| SFDR (dB) | at least 66 | 89.8 | ff_hot | 85.4 | ff_hot |
| early error (mV) | at most 0.3 | 0.005 | ss_cold | 0.002 | ss_cold |
| pm_dm (deg) | at least 55 | 68.0 | ff_hot | 66.2 | ff_hot |
| pm_cm (deg) | at least 55 | 119.3 | ff_hot | 119.5 | ff_hot |
| p1 to p1b skew (ps) | at most 20 | 11.0 | ff_hot | 10.7 | ff_hot |
| p1e lead (ns) | at least 0.8 | 1.40 | ff_hot | 1.40 | ff_hot |
| p2 wait (ns) | 2 to 5 | 2.39 to 4.35 | | 2.39 to 4.35 | |
| p2 lead (ns) | at least 0.8 | 1.40 | ff_hot | 1.40 | ff_hot |
| wake-up (us) | at most 5 | 1.15 | every corner | 2.35 | every corner |
| stress at 1.32 V (V) | at most 1.40 | 1.380 | tt | 1.381 | tt |
| output noise at 85 C (uV) | at most 130 | 118.9 | ff_hot | 117.2 | ff_hot |
| start-up (us) | at most 5 | 3.0 | ss_cold, ss_hot | 5.4 | tt, ss_cold, ff_hot |
| power at tt (mW) | | 0.65 | | 0.39 | |
| pd current at tt (uA) | at most 1 | 0.21 | | 0.23 | |

Every row that the architecture applies at the scaled points (SFDR, settling, both phase
margins, stress and wake-up) is met at every corner, and so are the clock phases, the skew
and the noise. The phase margin falls by 6 to 11
degrees from 5 to 1.25 MS/s, to 66.2 degrees at ff_hot, so the fixed nulling resistor stays
(design review P3 expected about 50 degrees, and a resistor that follows 1/gm6 if the scaled
points missed 55). That point is the thinnest margin of the run, and CI keeps it as the row
`pm_dm_1m25` at ff_hot. The SFDR rises at the slow rates except at ff_hot, where it falls to
85.4 dB at 1.25 MS/s. That fall was not traced in this run. The hold lasts four times as long
there, at 85 C with fast devices, so leakage at the hold nodes is the first suspect.

One miss is listed plainly. Start-up from the supply ramp takes 5.4 us at 1.25 MS/s at tt,
ss_cold and ff_hot, above the 5 us of the start-up row. The start-up row is not one of the
rows applied at the scaled points, but a user expects it there too. Start-up is counted in
clock periods: the CMFB removes about 0.6 of its common-mode error each period, so the
bench's 0.3 V preset on cmc takes six to seven periods to come within 1 mV, 1.2 to 3.2 us at
5 MS/s and 5.4 us at 1.25 MS/s. Read from the run's records, the common-mode error falls to
0.38 of itself each period, and the held outputs sit 1.8, 1.2 and 1.4 mV from their settled
values at 4.6 us (tt, ss_cold, ff_hot). By the charge shared each period, refresh caps of
about 2.5 times the sense caps in place of twice would leave about 0.33 a period, enough for
4.6 us. That estimate was not simulated, and the change to the drawn CMFB was not tried. A converter that starts at 1.25 MS/s must allow 5.4 us.
Power falls less than the rate, as part of it does not follow iref (the vcm divider alone
draws 36 uW).
