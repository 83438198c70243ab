offset: azohold held output with zero input
.include circuits/azohold.sp

vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg

* both inputs at vdd/2 through 200 ohm
vin sin 0 {vdd/2}
rinp sin inp 200
rinn sin inn 200

vclk sclk 0 pulse({vdd} 0 100n 0.5n 0.5n 99.5n 200n)
rclk sclk clk 100

xdut vdd 0 inp inn outp outn clk iref 0 azohold
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.control
save v(outp) v(outn)
* steps of at most 1 ns, as in the full-scale run: the held values of three mismatch samples
* agreed within 0.03 uV with 0.2 ns steps, in 30 % less time
tran 0.2n 2.4u 0 1n

* held difference 2 ns before clk rises, last three holds
let held = v(outp)-v(outn)
meas tran held1 find held at=1.998u
meas tran held2 find held at=2.198u
meas tran held3 find held at=2.398u
let offset_mv = 1e3*(held1+held2+held3)/3
print offset_mv
.endc
.end
