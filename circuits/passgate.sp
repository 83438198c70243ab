* passgate: mid-rail transmission gate for the flip and output reset switches
.subckt passgate vdd vss a b on onb

* At ss_cold the two thresholds add up to about 1 V near mid-rail, so the worst point is
* near 0.6 V. Both devices are sized for 300 ohm there (284 ohm at ss_cold).
* 0.4 um gives the NMOS the most conductance per gate area, its lower threshold
* outweighing the longer channel.
XMN a on b vss sg13_lv_nmos w=40u l=0.4u ng=10
* The PMOS threshold hardly moves with length, so it stays short.
XMP a onb b vdd sg13_lv_pmos w=100u l=0.2u ng=20

.ends passgate
