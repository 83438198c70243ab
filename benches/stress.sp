stress: peak terminal voltages of every device, from power-up and over two full-scale samples
.include circuits/azohold.sp

* runs at the high supply, input common mode 50 mV high
* The sine peaks at the first scanned sampling instant (5.1 us) and is near its trough at the second.
.param tclk=200n fin={61/128/tclk} phase={90-360*fin*5.1u}

* supply ramp from 0 V in 10 ns
* Every run starts from this ramp with uic, so no operating point is guessed. The reference,
* the inputs and the clock follow the supply as they would on the chip.
vdd vdd 0 pwl(0 0 10n {vdd})
biref vdd iref i='10u*min(1, v(vdd)/0.8)'
riref vdd iref 10meg

binp sinp 0 v='v(vdd)/{vdd}*({vdd/2+0.05}+0.3*sin(2*pi*fin*time+phase*pi/180))'
binn sinn 0 v='v(vdd)/{vdd}*({vdd/2+0.05}-0.3*sin(2*pi*fin*time+phase*pi/180))'
rinp sinp inp 200
rinn sinn inn 200

vphase phase 0 pulse(1 0 {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
bclk sclk 0 v='v(vdd)*v(phase)'
rclk sclk clk 100

xdut vdd 0 inp inn outp outn clk iref azohold
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

* Breakpoints every 2.5 ps from TD hold the time step below 5 ps in the steady windows. The
* first run scans power-up and the first ten holds at the normal step. The next three run the
* whole transient again with TD at the first sampling edge after 25 lead-in periods, the next
* track start and the second sampling edge, and keep 1 ns before to 8 ns after each, so the
* records stay small. The source drives nothing. A zero-width pulse sets no breakpoints, hence
* the 2.5 ps top.
vstep step 0 pulse(0 1 5.1u 2.5p 2.5p 2.5p 10p)

.control
listing expand > listing.txt
set wr_singlescale
set wr_vecnames

tran 0.2n 2.1u 0 0.2n uic
wrdata stress_0.dat allv
destroy all
tran 0.2n 5.108u 5.099u uic
wrdata stress_1.dat allv
destroy all
alter @vstep[pulse] = [ 0 1 5.2u 2.5p 2.5p 2.5p 10p ]
tran 0.2n 5.208u 5.199u uic
wrdata stress_2.dat allv
destroy all
alter @vstep[pulse] = [ 0 1 5.3u 2.5p 2.5p 2.5p 10p ]
tran 0.2n 5.308u 5.299u uic
wrdata stress_3.dat allv
.endc
.end
