powerdown: current in power-down and wake-up to a settled held value
.include circuits/azohold.sp

* pd is high from the supply ramp, so the run starts in power-down. The current is read over
* the last 0.6 us before pd falls at 1.65 us, with the clock running. The reference current
* and every input come from sources of their own, so the vdd source carries only what the IP
* draws for itself. The run ends 40 periods after pd falls (9.65 us at 5 MS/s); make rates sets
* a slower clock with a proportionally smaller iref.
.param tclk=200n iref_dc=10u
.csparam t_stop={1.65u+40*tclk}

vdd vdd 0 pwl(0 0 10n {vdd})
vref vref 0 pwl(0 0 10n {vdd})
biref vref iref i='{iref_dc}*min(1, v(vref)/0.8)'
riref vref iref 10meg

* half-scale differential input, 0.3 V
binp sinp 0 v='v(vref)/2+0.15*v(vref)/{vdd}'
binn sinn 0 v='v(vref)/2-0.15*v(vref)/{vdd}'
rinp sinp inp 200
rinn sinn inn 200

* clock high first, 0.5 ns edges
vphase phase 0 pulse(0 1 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
bclk sclk 0 v='v(vref)*v(phase)'
rclk sclk clk 100

* pd falls 50 ns into a track (clk high) at 5 MS/s, 0.2 ns edge
vpdlevel pdlevel 0 pwl(0 1 1.65u 1 1.6502u 0)
bpd spd 0 v='v(vref)*v(pdlevel)'
rpd spd pd 100

xdut vdd 0 inp inn outp outn clk iref pd azohold
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.control
save v(vdd) v(clk) v(pd) v(outp) v(outn) i(vdd)
* steps of at most 1 ns, as in the full-scale run: at ss_cold the wake-up times read the same
* as with 0.5 ns steps, and the power-down current 0.15 % lower, in 15 % less time
tran 0.5n $&t_stop 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat v(vdd) v(clk) v(pd) v(outp) v(outn) i(vdd)
.endc
.end
