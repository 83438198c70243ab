# azohold

azohold is a differential track-and-hold for the input of 10-bit SAR converters in
sensor and imaging chips. It samples at 5 MS/s from a 1.2 V supply on IHP SG13G2 and
holds a 1.2 Vpp differential signal on a 1 pF converter input. Each input switch is a
constant-VGS bootstrapped NMOS, so its on-resistance and channel charge do not follow
the input as those of a transmission gate do. Sampling is bottom-plate, and the held
value is driven by a flip-around, fully differential two-stage Miller OTA.

```
                 p1 (boosted)              Cs 4 pF
  inp --200R--[bootswitch]--+-- botp --||--+-- topp --[ota in-]  [ota out+]--+-- outp --| 1 pF
                            |              |                                 |
                            +--[flip p2]------------------------------------+
                                           +--[p1e]-- vcmi
  the other side alike (inn, botn, topn, outn); [reset p1] joins outp and outn in track
  outp, outn --[cmfb]-- cmc (to the ota's second-stage loads), with vcm as reference
  clk, pd --[clkgen]-- p1 p1b p1e p1eb p2 p2b pdi pdp   iref --[bias]-- vbp vbn vbcm vcmi vcm
```

In track (clk high) each bottom plate follows its input through the bootstrapped switch
while the top plates sit at vcmi. When clk falls, p1e opens the top-plate switches first
and fixes the sample, then p1 opens the input switches, and p2 joins each bottom plate to
its output. The OTA then drives the held difference onto the outputs. The held value is
valid from 60 ns after clk falls until clk rises, and every bench reads it 2 ns before
clk rises.

## Ports

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 85 C |
| inp, inn | input | common mode vdd/2 (within 50 mV), 0.6 V peak differential at full scale, from 200 ohm |
| outp, outn | output | common mode vdd/2, 1 pF load each |
| clk | input | 5 MHz, 50 % duty, high = track |
| iref | input | 10 uA into the pin from a vdd-referred source (the pin sits near 0.65 V) |
| pd | input | power-down, high = powered down, vdd level, taken at rising clk edges |

pd may change at any time. The clock generator takes it at rising clk edges through two
flip-flops, so a pd edge never cuts a phase short. The IP enters power-down at the first
rising edge after pd rises. After pd falls, the bias wakes at the first rising edge and the
first track starts at the next one. In power-down every phase but p1e is low, the bias, OTA
and CMFB carry no current, the outputs and cmc sit at vdd, and the plates at vss, so no
capacitor is left floating. With clk stopped, pd waits for the next rising edge.

## Results

Every figure below comes from `.ci/run` in a fresh clone of commit 8474f0f with an empty
HOME, which ran `make test` and so `signoff run` on `signoff/azohold.toml` at the
four corners (tt 1.2 V 27 C, ss_cold 1.08 V -40 C, ss_hot 1.08 V 85 C, ff_hot 1.32 V 85 C).
All seven blocks are drawn and simulated from their extracted netlists in every row: the two
bootstrapped switches (`bootswitch`), the sampling capacitors (`sampcap`), the OTA (`ota`),
the common-mode feedback (`cmfb`), the flip and output reset switches (`passgate`), the
clock generator (`clkgen`) and the bias (`bias`). The wires between blocks are still
estimated, as capacitors to vss on the nets that join blocks in `circuits/azohold.sp`; they
go when the blocks are assembled into one macro. Rows that the specification states at one
corner or condition were run there only. The comparison with the transmission gate is a
schematic figure, as the specification states it. The last five rows are the project's own,
for settling, the clock phases, the power-down mode and the slowest scaled rate.

| row | limit | result | where | status |
|---|---|---|---|---|
| SFDR, full-scale sine at bin 61 of 128 (function_tt) | at least 66 dB | 93.8 dB | tt | met |
| SFDR at every corner (sfdr) | at least 66 dB | 85.6 dB (ss_hot); 93.8 tt, 93.6 ss_cold, 90.2 ff_hot | every corner | met |
| SFDR gain over the transmission-gate sampler, schematics | at least 10 dB | 42.8 dB (93.8 against 51.0 dB) | tt | met |
| Output noise at 85 C, track plus hold (estimate from .noise) | at most 130 uV | 121.1 uV | ff_hot | met |
| Offset sigma, 30 mismatch samples | at most 3 mV | 1.24 mV | tt | met |
| Phase margin, differential loop in hold | at least 55 deg | 72.4 deg | ff_hot | met |
| Phase margin, common-mode loop in hold | at least 55 deg | 119.9 deg | ff_hot | met |
| Peak VGS, VGD, VDS at 1.32 V, power-up and pd runs included | at most 1.40 V | 1.368 V | ss_cold | met |
| Power, reference current included | at most 1.3 mW | 1.131 mW | tt | met |
| Start-up to 1 mV | at most 5 us | 3.199 us | ss_cold | met |
| SFDR at typical, extracted (stretch) | at least 74 dB | 93.8 dB | tt | met |
| Model SFDR against transistors (model_agreement) | at most 3 dB | 0.63 dB (model 94.4, transistors 93.8 dB) | tt | met |
| Model SNDR over 4096 samples, noise on (stretch) | at least 68 dB | 72.0 dB | tt | met |
| Held value 60 ns into hold against the end of hold (settled_early) | at most 0.3 mV | 0.204 mV | ss_cold | met |
| p1 to p1b crossing skew, whole circuit (clock_p1_skew) | at most 20 ps | 10.6 ps (ff_hot); 8.1 tt, 9.4 ss_cold, 9.7 ss_hot | every corner | met |
| Supply current in power-down, clock running (pd_current) | at most 1 uA | 0.33 uA; 0.17 ss_cold, 0.55 ss_hot, 5.37 ff_hot (printed) | tt | met |
| Wake-up, held difference within 0.3 mV (wakeup) | at most 5 us | 0.75 us | ss_cold | met |
| Phase margin, differential loop, 1.25 MS/s with iref 2.5 uA (pm_dm_1m25) | at least 55 deg | 66.3 deg | ff_hot | met |

The OTA's second stage and its loads were widened before it was drawn, because at 1.08 V
the top and bottom of the output swing pushed them out of saturation and the OTA's static
transfer set the third harmonic. SFDR at ss_hot rose from 76.5 to 85.0 dB, and at the
ff_hot_low crossing (fast, hot, 1.08 V) from 74.0 to 80.5 dB on the schematic. The attempts
are in `doc/failures.md` and the crossings in `doc/corners.md`.

The noise row adds the track-phase noise sampled on the capacitors and the hold-phase
output noise, each integrated from .noise from 1 kHz, with the loops closed at dc only by
the bench. ngspice has no periodic noise analysis, so this is an estimate. The 200 ohm
source resistors are noisy in the track phase, so the track part sits at the 2kT/Cs floor
(51.3 uV at ff_hot). The hold part is 109.7 uV there, from the second stage (71.5 uV), the
input pair (58.0 uV), the first-stage loads (38.6 uV) and the flip switches (13.3 uV). The
OTA's devices are grouped by the nets they touch, so the split holds for the extracted cell.

The stress row scans power-up from a 10 ns supply ramp, the 25 lead-in periods at the
normal step and three fine-step windows after them (one run), and three power-down runs at
the normal step: pd rising in a track and falling in a hold, with the first track after
wake-up near the positive input peak and ten holds after it, pd rising in a hold and falling
in a track, and pd switching while clk is stopped high and then low. The pd edges in a track
sit at the worst points of `make pdsweep` (`doc/corners.md`, run on the schematic clock
generator). At 1.32 V the worst device reads 1.363 V at tt and 1.364 V at ss_hot (the CMFB's
cmc pull-up, as pd falls), 1.368 V at ss_cold (the inverter that makes the flip-flops'
inverted clock, at a rising clk edge) and 1.365 V at ff_hot (an inverter of the pde delay,
in a pd run), all extracted and within the 1.37 V aimed at with the clock generator and
bias drawn. On the schematics the worst was 1.376 to 1.381 V; the first drawings read up to
1.427 V, from wire coupling that the layouts now avoid (`doc/failures.md`).

The power-down rows come from `benches/powerdown.sp`, which starts in power-down from the
supply ramp with the clock running, reads the supply current over the 0.6 us before pd
falls, and then times the wake-up. The reference current and the inputs come from sources
of their own. In power-down the IP draws 0.33 uA at tt, 0.17 uA at ss_cold,
0.55 uA at ss_hot and 5.37 uA at ff_hot, most of it from the flip-flops that keep
following clk, and leakage at the hot corners. The held difference is within 0.3 mV of its
settled value 0.55 us after pd falls at tt and 0.75 us at ss_cold. The output common
mode takes longer, because the common-mode loop starts from its power-down charge (design
review Q2): each output is within 1 mV after 2.55 us at tt and 3.95 us at ss_cold.
The p1 to p1b skew of the row is read over the 128 measured periods of the full-scale run.
The clock generator's own bench (`signoff/clkgen.toml`), which times the same whole circuit
over 15 periods with the bias as a schematic, reads 9.4, 7.3, 11.0 and 12.8 ps at tt,
ss_cold, ss_hot and ff_hot, within 2.2 ps of the row's figures.

At a slower clock with a proportionally smaller iref, azohold draws less power: 0.65 mW at
2.5 MS/s with 5 uA and 0.39 mW at 1.25 MS/s with 2.5 uA, at tt. `make rates` ran every corner
at both rates on commit 262278e, with the core extracted and the clock generator and bias
as schematics (`doc/corners.md`); it has not been run with them drawn. SFDR, settling, both phase margins, the
clock phases, stress, wake-up and noise are met at every point, with at least 85.4 dB of SFDR
and 66.2 degrees of differential margin (both at ff_hot and 1.25 MS/s), so the OTA keeps its
fixed nulling resistor. CI keeps that margin as the row `pm_dm_1m25`. One figure misses:
start-up takes 5.4 us at 1.25 MS/s, against the 5 us of the start-up row at 5 MS/s, because
the common-mode loop needs six to seven clock periods from the bench's preset.

Each drawn cell signs off on its own in a configuration of kind analog (`signoff/bootswitch.toml`,
`sampcap.toml`, `ota.toml`, `cmfb.toml`, `passgate.toml`, `clkgen.toml`, `bias.toml`): zero
errors in the kit's DRC, an LVS match, extraction, and its rows on the extracted cell. The
clock generator's and the bias's rows run the whole circuit with the other leaves extracted,
so each is loaded by the blocks it drives.

| cell | row | limit | worst | area |
|---|---|---|---|---|
| bootswitch | predicted differential HD3 | at most -85 dBc | -98.7 dBc (ss_cold) | 1,657 um² |
| sampcap | top-plate capacitance mismatch | at most 1 fF | 0.0 fF | 30,695 um² |
| ota | systematic offset at unity gain | at most 0.2 mV | below 1 nV | 22,874 um² |
| cmfb | sense-cap mismatch, outp against outn to cmc | at most 1 fF | below 1 aF | 5,147 um² |
| passgate | largest Ron over 0.2 to 0.9 V | at most 300 ohm | 285.8 ohm (ss_cold) | 179 um² |
| clkgen | p1 to p1b crossing skew, both edges (p1_skew) | at most 20 ps | 12.8 ps (ff_hot) | 5,983 um² |
| clkgen | p1e falls before p1 (clock_early_lead) | at least 0.8 ns | 1.72 ns (ff_hot) | |
| clkgen | p2 rises after p1 falls (clock_flip_wait) | 2 to 5 ns | 2.31 ns (ff_hot) to 4.54 ns (ss_cold) | |
| clkgen | p2 falls before p1 and p1e rise (clock_hold_lead) | at least 0.8 ns | 1.83 ns (ff_hot) | |
| bias | vcm against vdd/2, averaged over six periods (vcm_offset) | at most 15 mV | 10.2 mV (ff_hot) | 3,215 um² |

Planted faults, each a patch in `tests/faults/` applied to a copy, are caught in every run:
`fault-protection` (the bootswitch's protection gate on the boosted gate, schematic and
layout, fails `hd3`), `fault-unit-cap` (one unit capacitor on the other side, fails LVS),
`fault-pair-cross` (one input-pair finger's drain on the other first-stage output, fails
LVS in `signoff/ota.toml`), `fault-miller` and `fault-miller-model` (the Miller caps a
decade small in the OTA's schematic and layout, fail `pm_dm` and `model_agreement`),
`fault-pd-polarity` (the first power-down flip-flop wired with pd inverted, in the clock
generator's schematic and layout, fails `pd_current`), and `fault-keeper-open` (the keeper
of the stack node stack_p1 drawn with its drain on a net of its own, fails LVS in
`signoff/clkgen.toml`).

Our own script measures the kit's latch-up rule LU.b and the space beside wide lines on all
seven cells (`make rules`), and each meets them; the bias's farthest N+ outside a well is
19.56 um from a tie, against 20 um. The kit's antenna rules (its KLayout deck with
`--antenna_only`, one thread) find no violation on any of the seven (`make antenna`). The
layouts are described in `doc/switches.md`, `doc/sampcap.md`, `doc/signal_path.md`,
`doc/clkgen.md` and `doc/bias.md`. Magic lists every finger of a device as a device of its
own, so the OTA's extraction has 219 devices against 15 in the schematic, and a full-scale
run took four times as long. The whole circuit is therefore simulated from the same
extractions with each device's fingers joined (`layout/merge_parallel.py`) for the
bootswitch, the passgate, the OTA and the clock generator, which signoff checks against the
schematic. A `make test` run on the same circuits with the finger-by-finger netlists, stopped
after its full-scale and stability benches, read 92.8 dB SFDR and 77.9 degrees of
differential margin at tt against 93.6 dB and 78.4 degrees from the joined ones (84.5
against 85.0 dB at ss_hot), before the clock generator and bias were drawn.

![OTA layout](doc/ota_layout.png)

![Clock generator layout](doc/clkgen_layout.png)

![Bias layout](doc/bias_layout.png)

`signoff/pending` holds one item of the project's own, start-up at 1.25 MS/s (above), after
three recorded attempts: every row of the specification is met and every part of it is
built. `doc/failures.md` has every design failure met so far, and `doc/corners.md` the corner
crossings and mismatch runs made outside CI. `doc/datasheet.md` is the datasheet, with the
typical performance curves. The spectrum at tt below is from an earlier `make sim`, with the
clock generator and bias as schematics (copied from `build/` into `doc/`).

![Spectrum of the 128 held samples at tt](doc/fullscale_tt.png)

That run passed all 273 pytest cases and ended `SIGNOFF PASS` on all eight configurations
(`azohold`, `bootswitch`, `sampcap`, `ota`, `cmfb`, `passgate`, `clkgen`, `bias`), every
planted fault caught. It took 29 minutes on the 8 cores of this machine. The whole circuit's
rows took 19.7 minutes and its planted faults 9.8 minutes after them, while the drawn blocks'
configurations and the tests ran beside the faults. The longest runs were the model bench
(8.2 minutes), the full-scale run (7.8 to 8.1 minutes a corner), the comparison with the
transmission gate (8.0 minutes) and the stress scan (7.5 to 7.6 minutes a corner). `make
test` prints every bench's run time.

## Model

`model/azohold.sv` is a real-number SystemVerilog model of the whole track-and-hold, run in
Verilator (`model/azohold_tb.sv` drives it with a coherent sine and writes one held value
a period). It has one equation for each block: the bootstrapped switch's on-resistance
against input in track, the sample at p1e, the pedestal against input, the OTA's
closed-loop static transfer with its slew rate and bandwidth up to the read instant, and
seeded Gaussian track and hold noise. The command bench `model` (`benches/model.py`) takes
every parameter from block simulations of the extracted cells that it runs itself at the
same corner, side by side, each ngspice on one thread:

| deck | parameters |
|---|---|
| `model_ron.sp` | switch on-resistance against input, a 4th-order polynomial (fit within 0.002 ohm rms) |
| `model_ron_start.sp` | how the on-resistance follows the input's move since the track began (below) |
| `model_cs.sp` | capacitance charged in track (4.13 pF at tt) |
| `model_transfer.sp` | a dc staircase through the whole circuit: pedestal (5th order), static transfer (7th order, fit within 0.09 uV rms), slew rate, sample and hold instants |
| `powerdown.sp` | the wake-up time after pd falls, and vdd for the outputs in power-down |
| `stability.sp` | unity-gain frequency of the hold loop (30.5 MHz at tt) |
| `noise.py` | track and hold noise from .noise |
| `fullscale.sp` | the transistors on the bin-61 record, for the comparison |

It then builds the model, runs it on 128 samples with the noise off and on 4096 samples with
the noise on (seed 1), and once with each nonlinear term alone. At tt the model's SFDR is
94.4 dB against 93.8 dB on the transistors (0.63 dB apart). Alone, the OTA's static transfer
gives a third harmonic of -99.1 dBc, the pedestal -103.7 dBc, the switch's static
on-resistance -115.0 dBc and its start-of-track term -117.7 dBc. These figures are from the
model bench in the CI run of commit 8474f0f, with every block extracted, whose log
(`build/signoff/azohold/spec/model/tt/command.log`) lists every parameter.

The boosted gate's charge is set as the track begins, so the switch's gate-source voltage,
and with it Ron, also depends on how far the input has moved since then (m). The model
takes Ron(v, m) = ron(v) + g(v) m + h(v) m^2, with g and h measured by `model_ron_start.sp`
(two switches that start each track 0.1 V below or above the level and step to it 10 ns in).
At tt g is -1.34 ohm/V and h -0.33 ohm/V^2 at mid-rail. Without the term the model lost
0.09 dB of SFDR from bin 5 to bin 61 where the transistors lose 1.25 dB, and sat 1.20 dB
above them at tt (design review E3). With it the model is 0.53 dB from the transistors at
ss_hot and 0.18 dB at 1.25 MS/s (tt_1m25), where the bench runs every block deck and the
model at the corner's clock period and iref. The attempts that led to the term are in
`doc/failures.md`. `tests/test_model.py` runs the model on cases with known answers (a
cubic transfer, an even Ron term, a start-of-track term against its closed-form third
harmonic, slew and bandwidth limits, the noise rms of a long run, and missing or garbled
parameter files).

The planted fault `fault-miller-model` applies the same patch as `fault-miller` (the Miller
caps a decade small, in the schematic and in the OTA's layout script) to the model bench.
In the CI run of commit 0dba0ac the hold loop then rang, with f_unity 90.6 MHz and 12.8
degrees of margin, and the held outputs still moved by 0.45 mV at the read instant. The first-order model settles, so
`model_agreement` fails (22.8 dB apart in the CI run of commit 0dba0ac).

`make sweep` runs the model over input frequency (bins 1 to 63 of 128 at full scale) and
amplitude (-40 to 0 dBFS at bin 61) at tt, with transistor points at bins 5 and 31 and at
-6 and -20 dBFS, and writes `doc/sweep.csv`. Its transistor points were run on commit
9093b8c, and the model was then swept by `model/sweep.py` with the parameters of the model
bench in the CI run of commit cd23186 (the circuits are the same). The model's SFDR stays
between 94.4 and 95.5 dB over frequency at full scale (apart from bin 32, whose third
harmonic folds onto the signal), and its SNDR over 4096 samples is 72.0 dB. Against the
transistor points it is 0.04 dB apart at bin 5, 0.32 dB at bin 31, 0.65 dB at bin 61 and
1.07 dB at -6 dBFS. At -20 dBFS the transistors read 127.2 dB, near the numerical floor of
a 128-sample transient, against 135.6 dB. No point misses the 66 dB SFDR limit.

The model has a pd input and a valid output. pd is taken at rising clk edges by two
flip-flops, as in the clock generator. In power-down both outputs sit at vdd, the bottom
plates at vss, and valid is low. After pd falls, valid stays low until the wake-up time
that the model bench measures with the `powerdown` deck at the same corner has passed and a
held value is out. `tests/test_model.py` checks the entry and exit periods, the outputs in
power-down and the first valid held value against known answers.

azohold has no synthesised logic: the clock generator is transistors, so there is no logic
testbench, no Icarus reset test and no OpenROAD flow to run.

## Set-up and tests

The project needs ngspice 45, Verilator 5 with a C++ compiler, KLayout with the kit's
Python (`$PYTHON_EXE`, which has the klayout module), the IHP SG13G2 kit under `$PDK_ROOT`,
and the sign-off command `signoff`,
which runs the benches at every corner and holds each figure to the specification. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

On a fresh machine:

```
make sim     # full-scale run at tt, figures on the terminal, spectrum in build/fullscale_tt.png
make test    # what CI runs: pytest, the drawn cells, our rule checks and the kit's antenna rules, then signoff run on every configuration
```

Both build a venv under `build/` with the pinned Python packages (numpy, pytest, matplotlib),
draw the seven cells into `build/gds/` and write the extracted netlists with joined fingers
into `build/merged/` first. `make test` starts the drawn blocks' configurations and the
tests once the whole circuit's rows are done, beside its planted faults. `.ci/run` checks the machine's tools and
calls `make test`. No measurement imports scipy, so it is not installed.

Runs outside CI, whose results are recorded in `doc/corners.md`, `doc/sweep.csv` and `doc/datasheet.md`:

| target | what it runs |
|---|---|
| `make mismatch` | `fullscale` with ten fixed-seed mismatch samples at tt and ss_hot (`runs/mismatch.toml`) |
| `make crossings` | each block's shortest bench at the corner crossings (`runs/crossings.toml`) |
| `make layout-png` | the layout pictures in `doc/` |
| `make sweep` | the model over input frequency and amplitude at tt beside four transistor points (`runs/sweep.toml`), into `doc/sweep.csv` |
| `make datasheet` | runs at tt for the datasheet, then `doc/plots.py` writes its curves into `doc/` (needs `make signoff` and `make sweep` first) |
| `make pdsweep` | the stress scan around one pd edge, swept in 0.2 ns steps over each clk edge and the p1 edge after it, at 1.32 V at ss_cold and ff_hot (`runs/pdsweep.toml`) |
| `make rates` | every bench whose rows apply at a slower clock, at every corner at 2.5 and 1.25 MS/s with iref 5 and 2.5 uA (`runs/rates.toml`), then `doc/rates.py` writes `doc/rates.csv` and the datasheet's rate curve |

## Repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on sg13_lv devices (`sampcap.sp` is typed out by `make_sampcap.py`) |
| layout/ | one KLayout script a drawn cell (`bootswitch`, `sampcap`, `ota`, `cmfb`, `passgate`, `clkgen`, `bias`) with the kit's PCells, their shared primitives (`draw.py`), `merge_parallel.py`, which joins the fingers of an extracted netlist, and `check_rules.py`, our own LU.b and wide-line spacing check |
| benches/ | ngspice testbenches, and the command benches `noise.py`, `tgcompare.py`, `model.py` and `sweep_points.py` |
| model/ | the SystemVerilog model and its testbench, the Python that builds and runs them (`driver.py`) and the sweep (`sweep.py`) |
| measure/ | the measurements: spectrum, waveform reading, stress scan, loop gain, noise, the model's parameters |
| tests/ | pytest for the measurements, the rule check and the finger merge, the decks whose ngspice records they read in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| runs/ | configurations for the runs outside CI, and `clock.toml`, the whole circuit's clock bench and rows that they include |
| doc/ | datasheet, design review, failure notes, corner runs, block pages, plots, `plots.py` that writes the datasheet's curves and `rates.py` that writes the rate table and curve |
