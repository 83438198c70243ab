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

* clk rises at every multiple of 200 ns. stop_high holds it high and stop_low holds it low;
* each switches only while clk already sits at that level, so a stop adds no edge.
vphase phase 0 pulse(1 0 {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vstophigh stop_high 0 pwl(0 0 1 0 2 0 3 0 4 0)
vstoplow stop_low 0 pwl(0 0 1 0 2 0 3 0 4 0)
bclk sclk 0 v='v(vdd)*min(max(v(phase), v(stop_high)), 1-v(stop_low))'
rclk sclk clk 100

* power-down, low unless a run sets its edges
vpdlevel pdlevel 0 pwl(0 0 1 0 2 0 3 0 4 0)
bpd spd 0 v='v(vdd)*v(pdlevel)'
rpd spd pd 100

xdut vdd 0 inp inn outp outn clk iref pd azohold
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

* Breakpoints every 2.5 ps hold the time step below 5 ps for 8 ns after the first sampling
* edge after 25 lead-in periods, the next track start and the second sampling edge. Each source
* stops after 800 pulses, so one run covers the three windows and the steps between them stay
* normal. The sources drive nothing. A zero-width pulse sets no breakpoints, hence the 2.5 ps
* top.
vstep1 step1 0 pulse(0 1 5.1u 2.5p 2.5p 2.5p 10p 800)
vstep2 step2 0 pulse(0 1 5.2u 2.5p 2.5p 2.5p 10p 800)
vstep3 step3 0 pulse(0 1 5.3u 2.5p 2.5p 2.5p 10p 800)

.control
listing expand > listing.txt
* Node voltages only, without the devices' internal nodes, in binary: each record is a tenth of
* the room that every vector as wrdata text took (1.6 GB a corner, which filled CI's disk).
save nointernals
set filetype=binary

* power-up and the first ten holds at the normal step
tran 0.2n 2.1u 0 0.2n uic
write stress_0.raw allv
destroy all

* the three fine windows, kept from 1 ns before the first
tran 0.2n 5.308u 5.099u uic
write stress_1.raw allv
destroy all

* Power-down runs, each from the ramp at the normal step, as they end before the first fine
* window. pd is taken at rising clk edges, so every entry and exit happens at a rise. The
* 0.2 ns sweep outside CI (make pdsweep) moved the worst device by at most 3 mV over where in
* the period pd switches.

* pd rises in a track and falls in a hold: entry at 1.2 us, the bias wakes at 2.0 us and
* the first track starts at 2.2 us, near the positive input peak, then ten holds. The rise
* 3.4 ns after a rising clk edge is the worst point of the rising pd sweep at ff_hot.
alter @vpdlevel[pwl] = [ 0 0 1.0034u 0 1.0036u 1 1.95u 1 1.9502u 0 ]
tran 0.2n 4.2u 1.0u uic
write stress_2.raw allv
destroy all

* pd rises in a hold and falls in a track, 0.6 ns after a rising clk edge, the worst point
* of the falling pd sweep at ss_cold
alter @vpdlevel[pwl] = [ 0 0 1.13u 0 1.1302u 1 1.6006u 1 1.6008u 0 ]
tran 0.2n 2.6u 1.1u uic
write stress_3.raw allv
destroy all

* pd rises with clk stopped high and falls with clk stopped low: entry at the first rise after
* the restart (1.6 us), exit at the two rises after the next restart (2.2 and 2.4 us)
alter @vstophigh[pwl] = [ 0 0 1.05u 0 1.0502u 1 1.45u 1 1.4502u 0 ]
alter @vstoplow[pwl] = [ 0 0 1.75u 0 1.7502u 1 2.15u 1 2.1502u 0 ]
alter @vpdlevel[pwl] = [ 0 0 1.2u 0 1.2002u 1 1.9u 1 1.9002u 0 ]
tran 0.2n 3.0u 1.0u uic
write stress_4.raw allv
.endc
.end
