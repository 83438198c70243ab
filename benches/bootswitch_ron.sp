* bootswitch_ron: Ron of the bootstrapped switch at three input levels, predicted HD3

* Each level gets its own track phase, because the gate pre-charge at track start depends
* on the input at that moment. The first track is a lead-in. The input steps 10 ns into
* the hold, and Ron = 10 mV / current 5 ns before the end of the next track.
* HD3 = 20 log10(w Cs |dR| / 4), w = 2 pi 2.3828 MHz, Cs = 4 pF, with
* dR = (Ron(0.3 V) + Ron(0.9 V)) / 2 - Ron(0.6 V), the even part of Ron on one side.

vdd vdd 0 {vdd}

* clocks, 100 ns hold then 100 ns track, 0.2 ns edges
vp1 p1 0 pulse(0 {vdd} 100n 0.2n 0.2n 99.6n 200n)
vp1b p1b 0 pulse({vdd} 0 100n 0.2n 0.2n 99.6n 200n)

* input: 0.3 V for two tracks, then 0.6 V and 0.9 V
vin in 0 pwl(0 0.3 410n 0.3 411n 0.6 610n 0.6 611n 0.9)

xdut vdd 0 in out p1 p1b bootswitch
vron in out 10m

.control
set num_threads=1
tran 0.2n 800n 0 0.2n

let ron = 0.01 / abs(i(vron))
meas tran ron_low_ohm find ron at=395n
meas tran ron_mid_ohm find ron at=595n
meas tran ron_high_ohm find ron at=795n

let dr_ohm = (ron_low_ohm + ron_high_ohm) / 2 - ron_mid_ohm
* the 1 uohm floor keeps the log finite
let hd3_dbc = 20 * log10(2 * pi * 2.3828e6 * 4e-12 * (abs(dr_ohm) + 1e-6) / 4)
print dr_ohm hd3_dbc
.endc

.end
