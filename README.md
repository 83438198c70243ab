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
  clk --[clkgen]-- p1 p1b p1e p1eb p2 p2b          iref --[bias]-- vbp vbn vbcm vcmi vcm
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

## Results

All figures are from the schematic (no layout is drawn yet) and come from one run of
`.ci/run` on commit 4c29e35, which ran `signoff run signoff/azohold.toml` at the four
corners (tt 1.2 V 27 C, ss_cold 1.08 V -40 C, ss_hot 1.08 V 85 C, ff_hot 1.32 V 85 C).
Rows the specification states at one corner or condition were run there only.

| row | limit | result | where | status |
|---|---|---|---|---|
| SFDR, full-scale sine at bin 61 of 128 (function_tt) | at least 66 dB | 91.0 dB | tt | met |
| SFDR at every corner (sfdr) | at least 66 dB | 89.0 dB ff_hot; 91.8 dB ss_cold and 82.2 dB ss_hot printed, records rejected | every corner | open, see below |
| SFDR gain over the transmission-gate sampler | at least 10 dB | 39.3 dB (91.0 against 51.7 dB) | tt | met |
| Output noise at 85 C, track plus hold (estimate from .noise) | at most 130 uV | 126.3 uV | ff_hot | met |
| Offset sigma, 30 mismatch samples | at most 3 mV | 1.23 mV | tt | met |
| Phase margin, differential loop in hold | at least 55 deg | 66.4 deg | ff_hot | met |
| Phase margin, common-mode loop in hold | at least 55 deg | 126.8 deg | ff_hot | met |
| Peak VGS, VGD, VDS at 1.32 V | at most 1.40 V | 1.390 V | ss_cold | met |
| Power, reference current included | at most 1.3 mW | 0.947 mW | tt | met |
| Start-up to 1 mV | at most 5 us | 3.0 us | tt | met |
| Model SFDR against transistors | at most 3 dB | no model yet | tt | open |

The noise row adds the track-phase noise sampled on the capacitors and the hold-phase
output noise, each integrated from .noise from 1 kHz, with the loops closed at dc only by
the bench. ngspice has no periodic noise analysis, so this is an estimate. The 200 ohm
source resistors are the driver's and are noiseless in the bench.

The full-scale records at ss_cold and ss_hot are rejected by the bench's common-mode drift
check (0.306 mV and 0.388 mV against 0.3 mV), because the held common mode still moves with
the square of the held difference there. `signoff/pending` lists this and every part not
built yet, and `doc/failures.md` has the attempts so far. The spectrum at tt below is from
`make sim` on the same commit (copied from `build/` into `doc/`).

![Spectrum of the 128 held samples at tt](doc/fullscale_tt.png)

CI took 12 minutes on this machine's 8 cores, 78 CPU minutes in all. The longest benches
are the comparison with the transmission gate (8.6 min) and the fine-step stress scan
(about 5 min a corner); `.ci/run` prints every bench's run time.

## Set-up and tests

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off
command `signoff`, which runs the benches at every corner and holds each figure to the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

On a fresh machine:

```
make sim     # full-scale run at tt, figures on the terminal, spectrum in build/fullscale_tt.png
make test    # what CI runs: pytest on the measurements, then signoff run on every configuration
```

`.ci/run` installs the pinned Python packages (numpy, pytest, matplotlib) in a venv under
`build/` and calls `make test`. No measurement imports scipy, so it is not installed.

## Repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on sg13_lv devices (`sampcap.sp` is typed out by `make_sampcap.py`) |
| benches/ | ngspice testbenches, and the command benches `noise.py` and `tgcompare.py` |
| measure/ | the measurements: spectrum, waveform reading, stress scan, loop gain, noise |
| tests/ | pytest for the measurements, inputs in `tests/cases/` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, failure notes, block pages |
