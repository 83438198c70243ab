sampcap top-plate capacitance, each side alone
* One copy of the array for each side, so each top plate sees a source of its own
* while every other node is at ground. C = -Im(I)/(2 pi f) at 1 MHz.

va ta 0 dc 0 ac 1
xa ta 0 0 0 0 sampcap

vb tb 0 dc 0 ac 1
xb 0 0 tb 0 0 sampcap

.control
ac lin 1 1meg 1meg
let ctop_p_ff = -1e15*imag(i(va))/(2*pi*1e6)
let ctop_n_ff = -1e15*imag(i(vb))/(2*pi*1e6)
let ctop_mismatch_ff = abs(ctop_p_ff - ctop_n_ff)
print ctop_p_ff ctop_n_ff ctop_mismatch_ff
.endc
.end
