* tgswitch: plain transmission gate, the reference that bootswitch replaces
.subckt tgswitch vdd vss in out p1 p1b

* NMOS of the bootstrapped main device's size
XMN in p1 out vss sg13_lv_nmos w=26u l=0.13u ng=13
* PMOS twice as wide for its lower mobility
XMP in p1b out vdd sg13_lv_pmos w=52u l=0.13u ng=26

.ends tgswitch
