model_ron_start: on-resistance of the bootstrapped input switch after the input moves in track, for the model

* The model bench runs this deck. The boosted gate's charge is set as the track begins, so
* Ron also depends on how far the input has moved since then. Two switches follow the
* staircase of model_ron, one starting each track delta below its level and one delta above,
* and both inputs step to the level 10 ns into the track. Each output is held 10 mV below its
* input, and the post reads Ron = 10 mV / current 5 ns before each track ends, where both
* switches sit at the level. The bench sets tclk to the corner's rate.
.param tclk=200n delta=0.1
.csparam t_stop={31*tclk}

vdd vdd 0 {vdd}

* clocks, hold then track, 0.2 ns edges
vp1 p1 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.4n} {tclk})
vp1b p1b 0 pulse({vdd} 0 {tclk/2} 0.2n 0.2n {tclk/2-0.4n} {tclk})

* staircase of model_ron, and the start offset, gone over 1 ns from 10 ns into each track
.func steps(u) {max(0, min(30, floor(u) + min(1, tclk / 1n * (u - floor(u)))))}
.func early(t) {1 - max(0, min(1, (t - floor(t / tclk) * tclk - tclk / 2 - 10n) / 1n))}
blevel level 0 v = {vdd/2} - 0.36 + 0.024 * steps((time - tclk - 10n) / tclk)
brise rise 0 v = v(level) - delta * early(time)
bfall fall 0 v = v(level) + delta * early(time)

xrise vdd 0 rise ro p1 p1b bootswitch
vrise rise ro 10m
xfall vdd 0 fall fo p1 p1b bootswitch
vfall fall fo 10m

.control
save v(rise) v(fall) i(vrise) i(vfall)
tran 0.2n $&t_stop 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata ron_start.dat v(rise) v(fall) i(vrise) i(vfall)
.endc
.end
