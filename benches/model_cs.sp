model_cs: capacitance that each input switch charges in track, for the model

* The model bench runs this deck. The top plates sit at ac ground, as the top-plate switches
* hold them in track, and each bottom plate is driven at 1 MHz: C = Im(I) / (2 pi f V).
xcs topp botp topn botn 0 sampcap
vtp topp 0 {vdd/5}
vtn topn 0 {vdd/5}
vbp botp 0 dc {vdd/2} ac 1
vbn botn 0 dc {vdd/2} ac 1

.control
ac lin 1 1meg 1meg
let c_p_f = abs(imag(i(vbp)))/(2*pi*1e6)
let c_n_f = abs(imag(i(vbn)))/(2*pi*1e6)
print c_p_f c_n_f > cs.txt
.endc
.end
