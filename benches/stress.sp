stress: peak terminal voltages of every device over two full-scale samples
.include circuits/azohold.sp

* runs at the high supply, input common mode 50 mV high
* The sine peaks at the first sampling instant and is near its trough at the second.
.param tclk=200n fin={61/128/tclk} phase={90-360*fin*tclk/2}

vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg

vinp sinp 0 sin({vdd/2+0.05} 0.3 {fin} 0 0 {phase})
vinn sinn 0 sin({vdd/2+0.05} -0.3 {fin} 0 0 {phase})
rinp sinp inp 200
rinn sinn inn 200

vclk sclk 0 pulse({vdd} 0 {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk sclk clk 100

xdut vdd 0 inp inn outp outn clk iref azohold
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.control
listing expand > listing.txt

* a 5 ps step throughout, so both gate-discharge edges are resolved
tran 5p 500n 0 5p
set wr_singlescale
set wr_vecnames
wrdata stress.dat allv
.endc
.end
