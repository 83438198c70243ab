# Design failures

Each entry is a failure met while designing, with its cause and the fix. Runs are
`signoff sim signoff/azohold.toml BENCH --corner CORNER` unless named otherwise.

## Cascode bias left open

The first OTA operating point had the input pair in triode and 6 mA in the second stage.
The bias cell's `vbn` pin was not connected to anything inside the cell, so the first-stage
cascodes floated. Fix: `vbn` is the reference diode's node through an rppd filter.

## First-stage cascodes in triode

With the reference diode at 1u/2u, `vbn` was 0.47 V and the load devices sat at 68 mV drain
voltage. At 1u/4u the cascodes went into triode at tt instead. Cause: the first-stage output
sits one load VGS above ground, so the cascode window is narrow. Fix: 1u/3u reference diode
and 0.5 um cascodes, which leave about 0.2 V on each device at tt, ss_cold and ff_hot.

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
