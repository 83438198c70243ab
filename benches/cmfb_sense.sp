cmfb sense and refresh capacitance, each output alone
* One copy of the cell for each output and phase, with every other node at ac ground.
* C = Im(I)/(2 pi f) at 1 MHz, from the current that reaches cmc.

* With every switch off the refresh plates hang on leakage alone, and ngspice then reaches
* an operating point only through its transient fallback (.nodeset does not help). A
* 100 Gohm shunt on every node fixes that and moves the readings by about 1 aF.
.option rshunt=1e11

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* every switch off: outp alone, then outn alone
vsa outa 0 dc {vdd/2} ac 1
xa vdd 0 outa mid cmca mid mid 0 vdd 0 vdd vdd cmfb
vca cmca 0 {vdd/2}

vsb outb 0 dc {vdd/2} ac 1
xb vdd 0 mid outb cmcb mid mid 0 vdd 0 vdd vdd cmfb
vcb cmcb 0 {vdd/2}

* track, p1 high: the refresh caps join the outputs and cmc
* The two on switches in series lower the refresh reading by well under 1 fF, alike on both
* sides.
vsc outc 0 dc {vdd/2} ac 1
xc vdd 0 outc mid cmcc mid mid vdd 0 0 vdd vdd cmfb
vcc cmcc 0 {vdd/2}

vsd outd 0 dc {vdd/2} ac 1
xd vdd 0 mid outd cmcd mid mid vdd 0 0 vdd vdd cmfb
vcd cmcd 0 {vdd/2}

.control
set num_threads=1
ac lin 1 1meg 1meg

let scale = 1e15 / (2 * pi * 1e6)
let sense_p_ff = scale * imag(i(vca))
let sense_n_ff = scale * imag(i(vcb))
let sense_mismatch_ff = abs(sense_p_ff - sense_n_ff)
let refresh_p_ff = scale * imag(i(vcc)) - sense_p_ff
let refresh_n_ff = scale * imag(i(vcd)) - sense_n_ff
let refresh_mismatch_ff = abs(refresh_p_ff - refresh_n_ff)
print sense_p_ff sense_n_ff sense_mismatch_ff
print refresh_p_ff refresh_n_ff refresh_mismatch_ff
.endc

.end
