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

RESULTS_TABLE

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
