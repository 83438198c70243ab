clkgen drawn: phase skew of the extracted clock generator on the blocks it drives
* signoff gives the clock generator from its extraction, and the leaves of the signal path
* come from theirs. The bias sets no clock edge, so its schematic serves here.
.include circuits/azohold.sp
.include benches/drawn_leaves.inc
.include circuits/bias.sp
.include benches/clkgen.inc
.end
