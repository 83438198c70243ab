ota_offset: systematic output offset of the OTA at unity gain
.include circuits/bias.sp

* The differential output is fed back to the inputs around vcmi, and an ideal loop
* holds the output common mode at vcm through cmc, as the CMFB does in hold. The
* Miller reset is off (track low), as in hold.

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbn vbcm vcmi vcm 0 vdd bias

xdut vdd 0 inp inn outp outn cmc vbp vbn 0 0 vdd ota
cop outp 0 1p
con outn 0 1p

einp inp 0 vol='v(vcmi) + v(outn) - (v(outp) + v(outn)) / 2'
einn inn 0 vol='v(vcmi) + v(outp) - (v(outp) + v(outn)) / 2'
ecmc cmc 0 vol='v(vbcm) + (v(outp) + v(outn)) / 2 - v(vcm)'

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.d1)=0.45 v(xdut.d2)=0.45

.control
set num_threads=1
op
let offset_signed_mv = 1e3 * (v(outp) - v(outn))
let offset_mv = abs(offset_signed_mv)
let out_cm_v = (v(outp) + v(outn)) / 2
let in_cm_v = (v(inp) + v(inn)) / 2
let d1_v = v(xdut.d1)
let d2_v = v(xdut.d2)
print offset_mv offset_signed_mv out_cm_v in_cm_v d1_v d2_v
.endc

.end
