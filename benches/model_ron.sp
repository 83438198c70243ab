model_ron: on-resistance of the bootstrapped input switch against its input, for the model

* The model bench runs this deck. As in ronsweep, the boosted gate floats at dc, so the
* sweep is a transient: 31 clock periods, the input stepping by 24 mV early in each hold
* from vdd/2 - 0.36 V to vdd/2 + 0.36 V, the output held 10 mV below the input, and
* Ron = 10 mV / current read by the post 5 ns before each track ends. The bench sets tclk
* to the corner's rate, so the boost has drooped over a track as long as the product's.
.param tclk=200n
.csparam t_stop={31*tclk}

vdd vdd 0 {vdd}

* clocks, hold then track, 0.2 ns edges
vp1 p1 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.4n} {tclk})
vp1b p1b 0 pulse({vdd} 0 {tclk/2} 0.2n 0.2n {tclk/2-0.4n} {tclk})

* input staircase, 1 ns risers 10 ns into each hold
.func steps(u) {max(0, min(30, floor(u) + min(1, tclk / 1n * (u - floor(u)))))}
bin in 0 v = {vdd/2} - 0.36 + 0.024 * steps((time - tclk - 10n) / tclk)

xboot vdd 0 in bo p1 p1b bootswitch
vboot in bo 10m

.control
save v(in) i(vboot)
tran 0.2n $&t_stop 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata ron.dat v(in) i(vboot)
.endc
.end
