pdsweep: peak device voltages around one pd edge, for the sweep of its timing
.include circuits/azohold.sp

* input as in the stress bench, common mode 50 mV high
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

* one pd edge at tpd, rising when rise = 1 and falling otherwise
.param tpd=1.0u rise=1
vpdlevel pdlevel 0 pwl(0 {1-rise} {tpd} {1-rise} {tpd+0.2n} {rise})

* Entry and exit happen at rising clk edges: a rising pd is kept to just past the first rise
* after it, a falling pd to just past the first hold after the track that it lets start.
.csparam rising={rise}
.csparam scan_from={tpd-1n}
.csparam scan_rise_to={tpd+212n}
.csparam scan_fall_to={tpd+512n}
bpd spd 0 v='v(vdd)*v(pdlevel)'
rpd spd pd 100

xdut vdd 0 inp inn outp outn clk iref pd azohold
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u


.control
listing expand > listing.txt
* node voltages only, in binary, as in the stress bench
save nointernals
set filetype=binary

if rising = 1
  tran 0.2n $&scan_rise_to $&scan_from uic
else
  tran 0.2n $&scan_fall_to $&scan_from uic
end
write stress_pd.raw allv
.endc
.end
