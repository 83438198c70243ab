* azohold held in hold with both loops open for probes, shared by the stability and noise benches
* 5 MS/s at 10 uA; make rates sets a slower clock with a proportionally smaller iref
.param tclk=200n iref_dc=10u
.csparam hold_end={16*tclk} hold_probe={16*tclk-2n}
vdd vdd 0 {vdd}
iref vdd iref {iref_dc}
riref vdd iref 10meg
vinp sinp 0 {vdd/2}
vinn sinn 0 {vdd/2}
rinp sinp inp 200
rinn sinn inn 200

* clock: the transient runs 16 periods and stops at the end of a hold, op and ac see hold
vclk sclk 0 dc 0 pulse(0 {vdd} 0.5n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk sclk clk 100

xdut vdd 0 inp inn outp outn clk iref 0 topp topn gtopp gtopn cmcs cmco azohold_loop
* hints for the operating point, which gmin and source stepping miss at ss_cold
.nodeset v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p1e)=0 v(xdut.p1eb)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(topp)={vdd/5} v(topn)={vdd/5} v(gtopp)={vdd/5} v(gtopn)={vdd/5}
.nodeset v(cmcs)={vdd-0.55} v(cmco)={vdd-0.55} v(xdut.xota.d1)=0.45 v(xdut.xota.d2)=0.45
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
* Each top plate is held at its output less vcm - vcmi, and cmc at the output common mode
* less vcm - vbcm, as the sampling and refresh caps leave them. A plain
* 1 Tohm tie loses at dc against the leakage of the open switches on these nodes, so each tie
* is a 1 mS transconductance behind a 1e8 s low-pass: it fixes the operating point, is gone
* below 1 Hz and stays frozen through a microsecond transient. None of it is noisy.
etpe tpe 0 vol='v(outp)-v(xdut.vcm)+v(xdut.vcmi)-v(topp)'
rtpe tpe tpf 1 noisy=0
ctpe tpf 0 1e8
gtp 0 topp tpf 0 1m
etne tne 0 vol='v(outn)-v(xdut.vcm)+v(xdut.vcmi)-v(topn)'
rtne tne tnf 1 noisy=0
ctne tnf 0 1e8
gtn 0 topn tnf 0 1m
ecme cme 0 vol='(v(outp)+v(outn))/2-v(xdut.vcm)+v(xdut.vbcm)-v(cmcs)'
rcme cme cmf 1 noisy=0
ccme cmf 0 1e8
gcm 0 cmcs cmf 0 1m

.include pdties.inc
