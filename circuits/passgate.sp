* passgate: mid-rail transmission gate for the flip and output reset switches
.subckt passgate vdd vss a b on onb

* At ss_cold the two thresholds add up to about 1 V near mid-rail, so both devices are
* sized for the worst point (0.6 V) and not for the rails.
* The NMOS threshold falls with length down to 0.4 um, which beats the loss in W/L.
XMN a on b vss sg13_lv_nmos w=40u l=0.4u ng=10
* The PMOS threshold hardly moves with length, so it stays short.
XMP a onb b vdd sg13_lv_pmos w=100u l=0.2u ng=20

.ends passgate
