* passgate_ron: on-resistance of the mid-rail switch over the signal range

* Both devices are on, and b is held 10 mV below a, so Ron = 10 mV / current.
* The worst point moves with the corner and lies near 0.6 V at ss_cold. The peak is narrow
* there, so the sweep steps by 2 mV. A 20 mV grid read 1.4 ohm low.

vdd vdd 0 {vdd}
vin a 0 dc 0.6
vron a b 10m
xdut vdd 0 a b vdd 0 passgate

.control
set num_threads=1
dc vin 0.2 0.9 0.002

let ron = 0.01 / abs(i(vron))
let half = v(vdd)[0] / 2
let ron_max_ohm = vecmax(ron)
meas dc ron_mid_ohm find ron at=$&half
print ron_max_ohm
.endc

.end
