clkgen: phase timing in the whole circuit, every phase loaded by the blocks it drives
* signoff gives every leaf, drawn ones from their extraction
.include circuits/azohold.sp
.include benches/clkgen.inc
.end
