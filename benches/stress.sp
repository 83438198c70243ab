stress: peak terminal voltages of every device, from power-up and over two full-scale samples
.include circuits/azohold.sp

* runs at the high supply, input common mode 50 mV high
* The sine peaks at the first scanned sampling instant (25.5 periods, 5.1 us at 5 MS/s) and is
* near its trough at the second. Every time below is set in clock periods, so make rates runs
* the same cases at a slower clock with a proportionally smaller iref.
.param tclk=200n iref_dc=10u fin={61/128/tclk} phase={90-360*fin*25.5*tclk}

* supply ramp from 0 V in 10 ns
* Every run starts from this ramp with uic, so no operating point is guessed. The reference,
* the inputs and the clock follow the supply as they would on the chip.
vdd vdd 0 pwl(0 0 10n {vdd})
biref vdd iref i='{iref_dc}*min(1, v(vdd)/0.8)'
riref vdd iref 10meg

binp sinp 0 v='v(vdd)/{vdd}*({vdd/2+0.05}+0.3*sin(2*pi*fin*time+phase*pi/180))'
binn sinn 0 v='v(vdd)/{vdd}*({vdd/2+0.05}-0.3*sin(2*pi*fin*time+phase*pi/180))'
rinp sinp inp 200
rinn sinn inn 200

* clk rises at every multiple of tclk. stop_high holds it high and stop_low holds it low;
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
vstep1 step1 0 pulse(0 1 {25.5*tclk} 2.5p 2.5p 2.5p 10p 800)
vstep2 step2 0 pulse(0 1 {26*tclk} 2.5p 2.5p 2.5p 10p 800)
vstep3 step3 0 pulse(0 1 {26.5*tclk} 2.5p 2.5p 2.5p 10p 800)

* the times of the runs below, in periods (the values at 5 MS/s in the comments)
.csparam t_fine_to={26.5*tclk+8n}
.csparam t2_pd={5*tclk+3.4n} t2_wake={9.75*tclk} t2_from={5*tclk} t2_to={21*tclk}
.csparam t3_pd={5.65*tclk} t3_wake={8*tclk+0.6n} t3_from={5.5*tclk} t3_to={13*tclk}
.csparam t4_high={5.25*tclk} t4_high_end={7.25*tclk} t4_low={8.75*tclk} t4_low_end={10.75*tclk}
.csparam t4_pd={6*tclk} t4_wake={9.5*tclk} t4_from={5*tclk} t4_to={15*tclk}
* each edge of the pd and stop levels lasts 0.2 ns
.csparam t2_pd_e={5*tclk+3.4n+0.2n} t2_wake_e={9.75*tclk+0.2n} t3_pd_e={5.65*tclk+0.2n} t3_wake_e={8*tclk+0.6n+0.2n}
.csparam t4_high_e={5.25*tclk+0.2n} t4_high_end_e={7.25*tclk+0.2n} t4_low_e={8.75*tclk+0.2n} t4_low_end_e={10.75*tclk+0.2n}
.csparam t4_pd_e={6*tclk+0.2n} t4_wake_e={9.5*tclk+0.2n}

.control
listing expand > listing.txt
* Node voltages only, without the devices' internal nodes, in binary: each record is a tenth of
* the room that every vector as wrdata text took (1.6 GB a corner, which filled CI's disk).
save nointernals
set filetype=binary

* power-up, the lead-in periods at the normal step and the three fine windows, in one run
* from 0 to 5.308 us: the fine windows follow the same power-up, so it is run only once
tran 0.2n $&t_fine_to 0 0.2n uic
write stress_1.raw allv
destroy all

* Power-down runs, each from the ramp at the normal step, as they end before the first fine
* window. pd is taken at rising clk edges, so every entry and exit happens at a rise. The
* 0.2 ns sweep outside CI (make pdsweep) moved the worst device by at most 3 mV over where in
* the period pd switches.

* pd rises in a track and falls in a hold: entry at 6 periods (1.2 us), the bias wakes at 10
* (2.0 us) and the first track starts at 11 (2.2 us), near the positive input peak, then ten
* holds. The rise 3.4 ns after a rising clk edge is the worst point of the rising pd sweep at
* ff_hot.
alter @vpdlevel[pwl] = [ 0 0 $&t2_pd 0 $&t2_pd_e 1 $&t2_wake 1 $&t2_wake_e 0 ]
tran 0.2n $&t2_to $&t2_from uic
write stress_2.raw allv
destroy all

* pd rises in a hold and falls in a track, 0.6 ns after a rising clk edge, the worst point
* of the falling pd sweep at ss_cold (pd high from 1.13 to 1.6006 us)
alter @vpdlevel[pwl] = [ 0 0 $&t3_pd 0 $&t3_pd_e 1 $&t3_wake 1 $&t3_wake_e 0 ]
tran 0.2n $&t3_to $&t3_from uic
write stress_3.raw allv
destroy all

* pd rises with clk stopped high and falls with clk stopped low: entry at the first rise after
* the restart (8 periods, 1.6 us), exit at the two rises after the next restart (11 and 12
* periods, 2.2 and 2.4 us)
alter @vstophigh[pwl] = [ 0 0 $&t4_high 0 $&t4_high_e 1 $&t4_high_end 1 $&t4_high_end_e 0 ]
alter @vstoplow[pwl] = [ 0 0 $&t4_low 0 $&t4_low_e 1 $&t4_low_end 1 $&t4_low_end_e 0 ]
alter @vpdlevel[pwl] = [ 0 0 $&t4_pd 0 $&t4_pd_e 1 $&t4_wake 1 $&t4_wake_e 0 ]
tran 0.2n $&t4_to $&t4_from uic
write stress_4.raw allv
.endc
.end
