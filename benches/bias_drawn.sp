bias drawn: vcm of the extracted bias in the whole circuit, loaded by the blocks it feeds
* signoff gives the bias from its extraction; every other leaf is drawn and extracted too, and
* the clock generator is taken with its fingers joined, as the whole circuit's rows take it
.include circuits/azohold.sp
.include benches/drawn_leaves.inc
.include build/merged/clkgen.spice
.include benches/clkgen.inc
.end
