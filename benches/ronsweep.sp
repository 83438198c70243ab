* ronsweep: track resistance of the input and mid-rail switches

* The boosted gate floats at DC, so a .dc sweep cannot be used. We run 36 clock periods of
* 200 ns instead. The input steps up by 20 mV early in each hold, from 0.20 V to 0.90 V,
* and every switch is read 5 ns before the end of the following track. Each output is held
* 10 mV below the input by a source, and Ron = 10 mV / current.
* Note that one ramp through a single track reads 1 to 2 ohm low at 0.9 V. The gate
* pre-charge adds charge at track start that depends on the input at that moment, so every
* level needs its own track phase.

* Predicted differential HD3 of an input switch, from the Ron of one side:
*   dR  = (Ron(0.3 V) + Ron(0.9 V)) / 2 - Ron(0.6 V)
*   HD3 = 20 log10(w Cs |dR| / 4), w = 2 pi 2.3828 MHz, Cs = 4 pF
* With the pair at 0.6 V common mode and +/-0.3 V a side, the odd part of Ron cancels and
* dR is the even part of the change at full swing.

vdd vdd 0 {vdd}

* clocks, 100 ns hold then 100 ns track, 0.2 ns edges
vp1 p1 0 pulse(0 {vdd} 100n 0.2n 0.2n 99.6n 200n)
vp1b p1b 0 pulse({vdd} 0 100n 0.2n 0.2n 99.6n 200n)

* input staircase, 1 ns risers 10 ns into each hold
.func steps(u) {max(0, min(35, floor(u) + min(1, 200 * (u - floor(u)))))}
bin in 0 v = 0.2 + 0.02 * steps((time - 210n) / 200n)

* switches under test
xboot vdd 0 in bo p1 p1b bootswitch
vboot in bo 10m
xtg vdd 0 in to p1 p1b tgswitch
vtg in to 10m
xflip vdd 0 in fo vdd 0 passgate
vflip in fo 10m

.control
tran 0.2n 7.2u 0 0.2n

let boot_ron = 0.01 / abs(i(vboot))
let tg_ron = 0.01 / abs(i(vtg))
let flip_ron = 0.01 / abs(i(vflip))
let boot_vgs = v(xboot.gate) - v(in)

* one reading per level, level k at 0.2 V + k * 20 mV
let boot = vector(36)
let tg = vector(36)
let flip = vector(36)
let vgs = vector(36)
let k = 0
while k < 36
  let t = k * 200e-9 + 195e-9
  meas tran reading find boot_ron at=$&t > /dev/null
  let boot[k] = reading
  meas tran reading find tg_ron at=$&t > /dev/null
  let tg[k] = reading
  meas tran reading find flip_ron at=$&t > /dev/null
  let flip[k] = reading
  meas tran reading find boot_vgs at=$&t > /dev/null
  let vgs[k] = reading
  let k = k + 1
end

* ranges: 0.3-0.9 V is k = 5..35, 0.24-0.84 V is k = 2..32, 0.2-0.9 V is all
let boot_ron_min_ohm = vecmin(boot[5,35])
let boot_ron_max_ohm = vecmax(boot[5,35])
let boot_ron_max_wide_ohm = vecmax(boot[2,32])
let boot_vgs_min_v = vecmin(vgs[2,35])
let tg_ron_min_ohm = vecmin(tg[5,35])
let tg_ron_max_ohm = vecmax(tg[5,35])
let flip_ron_min_ohm = vecmin(flip)
let flip_ron_max_ohm = vecmax(flip)

* even part at 0.3, 0.6 and 0.9 V (k = 5, 20, 35)
let wcs = 2 * pi * 2.3828e6 * 4e-12
let boot_dr_ohm = (boot[5] + boot[35]) / 2 - boot[20]
let tg_dr_ohm = (tg[5] + tg[35]) / 2 - tg[20]
* the 1 uohm floor keeps the log finite
let boot_hd3_dbc = 20 * log10(wcs * (abs(boot_dr_ohm) + 1e-6) / 4)
let tg_hd3_dbc = 20 * log10(wcs * (abs(tg_dr_ohm) + 1e-6) / 4)

print boot_ron_min_ohm boot_ron_max_ohm boot_ron_max_wide_ohm boot_vgs_min_v
print boot_dr_ohm boot_hd3_dbc
print tg_ron_min_ohm tg_ron_max_ohm tg_dr_ohm tg_hd3_dbc
print flip_ron_min_ohm flip_ron_max_ohm

* waveforms for the datasheet's Ron curves
set wr_singlescale
set wr_vecnames
wrdata ronsweep.dat v(in) boot_ron tg_ron
.endc

.end
