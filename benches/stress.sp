stress: peak terminal voltages of every device over two full-scale samples
.include circuits/azohold.sp

* runs at the high supply, input common mode 50 mV high
* 25 lead-in periods settle the common-mode loop, then two samples are scanned. The sine
* peaks at the first sampling instant (5.1 us) and is near its trough at the second.
.param tclk=200n fin={61/128/tclk} phase={90-360*fin*5.1u}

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

* Breakpoints every 2.5 ps from TD hold the time step below 5 ps. The deck runs the whole
* transient three times with TD at the first sampling edge, the next track start and the second
* sampling edge, and keeps 1 ns before to 8 ns after each, so the records stay small. It drives nothing.
* A zero-width pulse sets no breakpoints, hence the 2.5 ps top.
vstep step 0 pulse(0 1 5.1u 2.5p 2.5p 2.5p 10p)

.control
listing expand > listing.txt
set wr_singlescale
set wr_vecnames

tran 0.2n 5.108u 5.099u
wrdata stress_1.dat allv
destroy all
alter @vstep[pulse] = [ 0 1 5.2u 2.5p 2.5p 2.5p 10p ]
tran 0.2n 5.208u 5.199u
wrdata stress_2.dat allv
destroy all
alter @vstep[pulse] = [ 0 1 5.3u 2.5p 2.5p 2.5p 10p ]
tran 0.2n 5.308u 5.299u
wrdata stress_3.dat allv
.endc
.end
