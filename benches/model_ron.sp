model_ron: on-resistance of the bootstrapped input switch against its input, for the model

* The model bench runs this deck. As in ronsweep, the boosted gate floats at dc, so the
* sweep is a transient: 31 clock periods of 200 ns, the input stepping by 24 mV early in each
* hold from vdd/2 - 0.36 V to vdd/2 + 0.36 V, the output held 10 mV below the input, and
* Ron = 10 mV / current read by the post 5 ns before each track ends.

vdd vdd 0 {vdd}

* clocks, 100 ns hold then 100 ns track, 0.2 ns edges
vp1 p1 0 pulse(0 {vdd} 100n 0.2n 0.2n 99.6n 200n)
vp1b p1b 0 pulse({vdd} 0 100n 0.2n 0.2n 99.6n 200n)

* input staircase, 1 ns risers 10 ns into each hold
.func steps(u) {max(0, min(30, floor(u) + min(1, 200 * (u - floor(u)))))}
bin in 0 v = {vdd/2} - 0.36 + 0.024 * steps((time - 210n) / 200n)

xboot vdd 0 in bo p1 p1b bootswitch
vboot in bo 10m

.control
save v(in) i(vboot)
tran 0.2n 6.2u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata ron.dat v(in) i(vboot)
.endc
.end
