* Body of the clock-phase bench: the whole circuit on the full-scale input. The decks that
* include it give the leaves (benches/clkgen.sp, benches/clkgen_drawn.sp, benches/bias_drawn.sp).

* The clock generator drives both bootswitches, the output reset and flip passgates, the
* CMFB, the OTA's Miller reset and the top-plate switches. Lumped capacitors in their place
* read 2 to 11 ps of p1 to p1b skew where these gates gave up to 41 ps, because the gate
* charge of a passgate depends on where its channel sits. So the phases are timed here in the
* whole circuit, on the full-scale input, over the last six of 15 periods.
* make rates sets a slower clock with a proportionally smaller iref
.param tclk=200n iref_dc=10u fin={61/128/tclk}
.csparam t_stop={15.25*tclk}

vdd vdd 0 pwl(0 0 10n {vdd})
iref vdd iref {iref_dc}
riref vdd iref 10meg

vinp sinp 0 sin({vdd/2} 0.3 {fin})
vinn sinn 0 sin({vdd/2} -0.3 {fin})
rinp sinp inp 200
rinn sinn inn 200

* clock with 0.5 ns edges through 100 ohm, high first (track)
vclk sclk 0 pulse({vdd} 0 {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk sclk clk 100

xdut vdd 0 inp inn outp outn clk iref 0 azohold
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.control
save v(vdd) v(xdut.xloop.vcm) v(xdut.xloop.vcmi) v(clk) v(xdut.xloop.p1) v(xdut.xloop.p1b) v(xdut.xloop.p1e) v(xdut.xloop.p1eb) v(xdut.xloop.p2) v(xdut.xloop.p2b)
tran 0.2n $&t_stop 0 0.2n uic
set wr_singlescale
set wr_vecnames
wrdata clkgen.dat v(clk) v(xdut.xloop.p1) v(xdut.xloop.p1b) v(xdut.xloop.p1e) v(xdut.xloop.p1eb) v(xdut.xloop.p2) v(xdut.xloop.p2b)
wrdata bias.dat v(clk) v(vdd) v(xdut.xloop.vcm) v(xdut.xloop.vcmi)
.endc
