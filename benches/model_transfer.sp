model_transfer: azohold's held output against a dc input, for the model's hold-phase terms
.include circuits/azohold.sp

* The model bench runs this deck. Each period samples one dc level of a staircase of 41
* differential inputs from -0.64 V to +0.64 V, 32 mV apart, after 10 lead-in periods.
* The staircase period is 1.5 times the product's clock period tclk (300 ns at 5 MS/s), so
* each hold lasts about 143 ns there and its end is the settled output (the static
* transfer). tclk/2 - 2 ns after clk falls is the product's read instant, which the hold's
* start from the reset output makes the same instant here. The bench sets tclk and iref_dc
* to the corner's rate.
* The post reads, in each measured period:
*   the sampled value, (botp - topp) - (botn - topn), once p1 has fallen through vdd/2
*     (p1e has opened the top plates by then, and their charge is fixed)
*   the held output at the end of the hold and at the product's read instant
*   the timing of p1e and p2 after clk falls, and the slew of the largest steps
.param tclk=200n iref_dc=10u levels=41 vfirst=-0.64 vstep=0.032 lead=10
.param period={1.5*tclk}
.csparam t_stop={51*period}

* supply from a 10 ns ramp, reference current from a 10 Mohm source
vdd vdd 0 pwl(0 0 10n {vdd})
iref vdd iref {iref_dc}
riref vdd iref 10meg

* dc staircase: level k during period lead + k, changed 20 ns into the hold before it
* over 1 ns, each side through 200 ohm
.func step(u) {max(0, min(levels - 1, floor(u) + min(1, period / 1n * (u - floor(u)))))}
bvd vd 0 v = vfirst + vstep * step((time - (lead + 0.5) * period - 20n) / period)
binp sinp 0 v = {vdd/2} + v(vd) / 2
binn sinn 0 v = {vdd/2} - v(vd) / 2
rinp sinp inp 200
rinn sinn inn 200

* clock with 0.5 ns edges through 100 ohm, high first (track)
vclk sclk 0 pulse({vdd} 0 {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rclk sclk clk 100

xdut vdd 0 inp inn outp outn clk iref 0 topp topn topp topn cmc cmc azohold_loop

* converter input, 1 pF each
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.control
save v(vd) v(clk) v(outp) v(outn) v(topp) v(topn) v(xdut.botp) v(xdut.botn) v(xdut.p1) v(xdut.p1e) v(xdut.p2)
* 51 periods
tran 0.2n $&t_stop 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(vd) v(clk) v(outp) v(outn) v(topp) v(topn) v(xdut.botp) v(xdut.botn) v(xdut.p1) v(xdut.p1e) v(xdut.p2)
.endc
.end
