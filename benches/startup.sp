startup: azohold from a supply ramp with the CMFB caps preset off
.include circuits/azohold.sp

* supply ramps over 1 us, the clock runs from the start, for 45 periods after the ramp (10 us
* at 5 MS/s); make rates sets a slower clock with a proportionally smaller iref
.param tclk=200n iref_dc=10u
.csparam t_stop={1u+45*tclk}
vdd vdd 0 pwl(0 0 1u {vdd})
biref vdd iref i='{iref_dc}*min(1, v(vdd)/0.8)'
riref vdd iref 10meg

* half-scale differential input, 0.3 V
* Inputs, clock and reference follow the supply as they would on the chip.
binp sinp 0 v='v(vdd)/2+0.15*v(vdd)/{vdd}'
binn sinn 0 v='v(vdd)/2-0.15*v(vdd)/{vdd}'
rinp sinp inp 200
rinn sinn inn 200

vphase phase 0 pulse(0 1 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
bclk sclk 0 v='v(vdd)*v(phase)'
rclk sclk clk 100

xdut vdd 0 inp inn outp outn clk iref 0 azohold
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

* cmc and the refresh caps start 0.3 V below the outputs, against about 0.07 V above when settled
.ic v(xdut.cmc)=-0.3 v(xdut.xloop.xcm.rbp)=-0.3 v(xdut.xloop.xcm.rbn)=-0.3

.control
save v(vdd) v(clk) v(outp) v(outn)
* steps of at most 1 ns, as in the full-scale run: at ss_cold the start-up time and the held
* values read the same as with 0.5 ns steps, in 15 % less time
tran 0.5n $&t_stop 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(clk) v(outp) v(outn)
.endc
.end
