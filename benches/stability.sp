stability: differential and common-mode loop gain of azohold in hold
.include circuits/azohold.sp

* Both loops are opened by Tian probes: a series source and a shunt current at the OTA
* inputs (differential) and at cmc (common mode). Two .ac runs per loop give the return ratio.

vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}

* clock: the transient runs 16 periods and stops at the end of a hold, op and ac see hold
vclk sclk 0 dc 0 pulse(0 {vdd} 0.5n 0.5n 0.5n 99.5n 200n)
rclk sclk clk 100

xdut vdd 0 inp inn outp outn clk iref topp topn gtopp gtopn cmcs cmco azohold_loop
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

* differential probe
vtp topp gtopp dc 0 ac 0
vtn topn gtopn dc 0 ac 0
itp 0 gtopp dc 0 ac 0
itn 0 gtopn dc 0 ac 0
* common-mode probe
vtc cmcs cmco dc 0 ac 0
itc 0 cmco dc 0 ac 0

* dc closure of the charge-defined nodes
* Each top plate is held at half its output, which is vcmi because vcmi = vcm/2 by the divider,
* and cmc at the output common mode less vcm - vbcm, as the refresh caps leave it. A plain
* 1 Tohm tie loses at dc against the leakage of the open switches on these nodes, so each tie
* is a 1 mS transconductance behind a 1e8 s low-pass: it fixes the operating point, is gone
* below 1 Hz and stays frozen through a microsecond transient. None of it is noisy.
etpe tpe 0 vol='v(outp)/2-v(topp)'
rtpe tpe tpf 1 noisy=0
ctpe tpf 0 1e8
gtp 0 topp tpf 0 1m
etne tne 0 vol='v(outn)/2-v(topn)'
rtne tne tnf 1 noisy=0
ctne tnf 0 1e8
gtn 0 topn tnf 0 1m
ecme cme 0 vol='(v(outp)+v(outn))/2-v(xdut.vcm)+v(xdut.vbcm)-v(cmcs)'
rcme cme cmf 1 noisy=0
ccme cmf 0 1e8
gcm 0 cmcs cmf 0 1m

.control
save v(outp) v(outn) v(cmcs) v(topp) v(topn) i(vtp) i(vtn) i(vtc) v(gtopp) v(gtopn) v(cmco) v(xdut.vcm) v(xdut.vbcm)

* operating point against the transient
tran 0.2n 3.2u
let tran_cm = (v(outp)+v(outn))/2
let tran_dm = v(outp)-v(outn)
meas tran hold_cm find tran_cm at=3.198u
meas tran hold_dm find tran_dm at=3.198u
op
let op_cm_error_mv = 1e3*abs((v(outp)+v(outn))/2-tran1.hold_cm)
let op_dm_error_mv = 1e3*abs(v(outp)-v(outn)-tran1.hold_dm)
print op_cm_error_mv op_dm_error_mv
print op_cm_error_mv op_dm_error_mv > op_check.txt

* differential loop, voltage then current injection
alter vtp ac = 0.5
alter vtn ac = -0.5
ac dec 40 1k 1g
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 1
alter itn ac = -1
ac dec 40 1k 1g
alter itp ac = 0
alter itn ac = 0

* common-mode loop
alter vtc ac = 1
ac dec 40 1k 1g
alter vtc ac = 0
alter itc ac = 1
ac dec 40 1k 1g

* Tian's return ratio, T = 1/(1/(2(BC - AD) - A - D) - 1), positive at dc for negative feedback
* A, B: forward-side voltage and probe current with the voltage injected; C, D: with the current
let a = ac3.v(cmco)
let b = ac3.i(vtc)
let c = ac4.v(cmco)
let d = ac4.i(vtc)
let loop_cm = 1/(1/(2*(b*c-a*d)-a-d)-1)
let a = ac1.v(gtopp)-ac1.v(gtopn)
let b = (ac1.i(vtp)-ac1.i(vtn))/2
let c = ac2.v(gtopp)-ac2.v(gtopn)
let d = (ac2.i(vtp)-ac2.i(vtn))/2
let loop_dm = 1/(1/(2*(b*c-a*d)-a-d)-1)

set wr_singlescale
set wr_vecnames
wrdata loop_dm.dat loop_dm
wrdata loop_cm.dat loop_cm
.endc
.end
