fullscale: azohold sampling a full-scale sine at bin 61 of 128
.include circuits/azohold.sp

* 5 MS/s at iref 10 uA, bin 61 of 128, 25 lead-in periods and 128 held samples; make rates
* sets a slower clock with a proportionally smaller iref
.param tclk=200n iref_dc=10u fin={61/128/tclk}
.csparam t_stop={154*tclk} t_record={26*tclk}

* supply and reference current
* The supply ramps up in 10 ns and the run starts with uic, so no operating point is solved
* for a circuit whose hold nodes are charge-defined. iref comes from a cascoded source with
* 10 Mohm of output impedance.
vdd vdd 0 pwl(0 0 10n {vdd})
iref vdd iref {iref_dc}
riref vdd iref 10meg

* full-scale input, 0.6 V peak differential, 200 ohm per side
vinp sinp 0 sin({vdd/2} 0.3 {fin})
vinn sinn 0 sin({vdd/2} -0.3 {fin})
rinp sinp inp 200
rinn sinn inn 200

* clock with 0.5 ns edges through 100 ohm, high first (track)
vclk sclk 0 pulse({vdd} 0 {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk sclk clk 100

xdut vdd 0 inp inn outp outn clk iref 0 azohold

* converter input, 1 pF each
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.control
save v(clk) v(outp) v(outn) v(vdd) i(vdd) v(xdut.xloop.p1) v(xdut.xloop.p1b)
* 154 periods (30.8 us at 5 MS/s)
tran 0.2n $&t_stop 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata fullscale.dat v(clk) v(outp) v(outn) v(xdut.xloop.p1) v(xdut.xloop.p1b)

* supply power over the 128 held periods, reference current included
let supply_power = -v(vdd)*i(vdd)
meas tran supply_w avg supply_power from=$&t_record to=$&t_stop
let power_mw = supply_w*1e3
print power_mw
.endc
.end
