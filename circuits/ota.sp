* ota: fully differential two-stage Miller OTA, PMOS input pair
.subckt ota vdd vss inp inn outp outn cmc vbp vbn track

* tail, 100 uA from ten fingers of the bias replica
XM0 tail vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10

* input pair
* long channel for headroom at ss_cold and 28 um2 each for offset, gm/id near 15
XM1 d1 inp tail tail sg13_lv_pmos w=56u l=0.5u ng=8
XM2 d2 inn tail tail sg13_lv_pmos w=56u l=0.5u ng=8

* first-stage loads with local common-mode control
* the gates take the average of the first-stage outputs, so the loads need no bias of their own
XM3 s3 lcm vss vss sg13_lv_nmos w=10u l=1u ng=2
XM4 s4 lcm vss vss sg13_lv_nmos w=10u l=1u ng=2
XM3C d1 vbn s3 vss sg13_lv_nmos w=10u l=0.5u ng=2
XM4C d2 vbn s4 vss sg13_lv_nmos w=10u l=0.5u ng=2
* the average resistors must stay well above the 75 kohm at d1, d2
XRL1 d1 lcm vss rhigh w=0.5u l=340u
XRL2 d2 lcm vss rhigh w=0.5u l=340u
* 100 fF across each resistor keeps lcm on the first-stage common mode above 1 MHz as well,
* otherwise the Miller caps carry the output common mode into d1, d2 and split the CM loop's pole
XCL1 d1 lcm cap_cmim w=8.2u l=8.2u
XCL2 d2 lcm cap_cmim w=8.2u l=8.2u

* Miller reset in track
* Shorting the first-stage outputs in track clears the Miller caps, so every hold starts from the
* same state and the previous sample does not slow the next settling.
XMR d1 track d2 vss sg13_lv_nmos w=2u l=0.13u

* second stage, 3.2 times the load density, about 160 uA a side
XM6 outp d1 vss vss sg13_lv_nmos w=24u l=1u ng=3
XM5 outn d2 vss vss sg13_lv_nmos w=24u l=1u ng=3
* PMOS loads on cmc, sixteen fingers of the bias replica
XM7 outp cmc vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16
XM8 outn cmc vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16

* Miller compensation, 3 pF with nulling resistor near 2/gm6
XCC1 z1 d1 cap_cmim w=44.5u l=44.5u
XRZ1 outp z1 vss rppd w=1u l=4u
XCC2 z2 d2 cap_cmim w=44.5u l=44.5u
XRZ2 outn z2 vss rppd w=1u l=4u

* output caps, 1 pF each, band-limit the second-stage noise
XCO1 outp vss cap_cmim w=14u l=14u
XCO2 outn vss cap_cmim w=14u l=14u
.ends ota
