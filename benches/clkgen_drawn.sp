clkgen drawn: phase skew of the extracted clock generator on the blocks it drives
* signoff gives the clock generator from its extraction; every other leaf is drawn and
* extracted too, and the bias is taken from its own extraction
.include circuits/azohold.sp
.include benches/drawn_leaves.inc
.include build/extracted/bias.spice
.include benches/clkgen.inc
.end
