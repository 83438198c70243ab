stability: differential and common-mode loop gain of azohold in hold
.include circuits/azohold.sp
.include benches/hold.inc

* Both loops are opened by Tian probes: a series source and a shunt current at the OTA
* inputs (differential) and at cmc (common mode). Two .ac runs per loop give the return ratio.

.control
save v(outp) v(outn) v(cmcs) v(topp) v(topn) i(vtp) i(vtn) i(vtc) v(gtopp) v(gtopn) v(cmco) v(xdut.vcm) v(xdut.vbcm)

* operating point against the transient
tran 0.2n $&hold_end
let tran_cm = (v(outp)+v(outn))/2
let tran_dm = v(outp)-v(outn)
meas tran hold_cm find tran_cm at=$&hold_probe
meas tran hold_dm find tran_dm at=$&hold_probe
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
