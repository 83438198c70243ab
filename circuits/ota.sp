* ota: fully differential two-stage Miller OTA, PMOS input pair
.subckt ota vdd vss inp inn outp outn cmc vbp vbn track pdi pdib

* tail, 180 uA from eighteen times the bias replica
* Wide for a low saturation voltage. At ss_cold a tail near triode lets the input common
* mode steer the tail current, and through the top plates that loop beat the CMFB.
XM0 tail vbp vdd vdd sg13_lv_pmos w=144u l=0.5u ng=36

* input pair
* long channel for headroom at ss_cold and 45 um2 each for offset, gm/id near 15
XM1 d1 inp tail tail sg13_lv_pmos w=91u l=0.5u ng=13
XM2 d2 inn tail tail sg13_lv_pmos w=91u l=0.5u ng=13

* first-stage loads with local common-mode control
* the gates take the average of the first-stage outputs, so the loads need no bias of their own
* Width follows the tail current, so lcm and the second-stage mirror keep their density.
* Twice the width the noise alone needs, so that the mirror into the 112 um second stage
* keeps its density. The cascodes still run in triode at the hot corners, where d1 sits only
* one load VGS above ground.
XM3 s3 lcm vss vss sg13_lv_nmos w=36u l=1u ng=8
XM4 s4 lcm vss vss sg13_lv_nmos w=36u l=1u ng=8
XM3C d1 vbn s3 vss sg13_lv_nmos w=36u l=0.5u ng=8
XM4C d2 vbn s4 vss sg13_lv_nmos w=36u l=0.5u ng=8
* the average resistors must stay well above the 75 kohm at d1, d2
* About 0.46 Mohm each. At twice that, the slow resistive tail of this loop (near 2 us at
* ss_cold) still moved the held output common mode by 0.14 mV over the last holds of startup.
XRL1 d1 lcm vss rhigh w=0.5u l=170u
XRL2 d2 lcm vss rhigh w=0.5u l=170u
* 1 pF across each resistor keeps lcm on the first-stage common mode at high frequency too.
* Against the 0.3 pF of load gates on lcm, smaller caps leave a slow resistive tail that the
* output common mode still shows at the end of hold, more so after a large step.
XCL1 d1 lcm cap_cmim w=25.8u l=25.8u
XCL2 d2 lcm cap_cmim w=25.8u l=25.8u

* Miller reset in track
* Shorting the first-stage outputs in track clears the Miller caps, so every hold starts from the
* same state and the previous sample does not slow the next settling.
XMR d1 track d2 vss sg13_lv_nmos w=2u l=0.13u

* second stage, a little over three times the load width, about 320 uA a side
* It must carry more than the tail current times (1 + CL/Cc), about 300 uA, or a large step
* slews one output on the load current alone. The outputs then slew unevenly, the common mode
* dips by 20 mV and is not back within 0.3 mV at the end of hold.
* 112 um for a low saturation voltage at the bottom of the swing (0.26 V at 1.08 V).
XM6 outp d1 vss vss sg13_lv_nmos w=112u l=1u ng=28
XM5 outn d2 vss vss sg13_lv_nmos w=112u l=1u ng=28
* PMOS loads on cmc
* These loads set much of the hold noise, so they were narrow once (64 um). At 1.08 V the top
* of the swing then drove them into triode and the OTA's static transfer set HD3 near
* -77 dBc. At 128 um they keep 14 mV of saturation at full scale, and the wider M6 lowers
* their noise at the output again. The bias replica scales with them.
XM7 outp cmc vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32
XM8 outn cmc vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32

* Miller compensation, 5.6 pF with nulling resistor near 1.5/gm6
* The first stage's noise goes as kT/Cc, so Cc and the input pair's current grew together.
* Scale the resistor with 1/gm6. At 1.9/gm6 the loop was overdamped at ss_cold (84 degrees)
* and a full-scale step was still 0.3 mV off 60 ns into hold.
XCC1 z1 d1 cap_cmim w=61.1u l=61.1u
XRZ1 outp z1 vss rppd w=1u l=1.5u
XCC2 z2 d2 cap_cmim w=61.1u l=61.1u
XRZ2 outn z2 vss rppd w=1u l=1.5u

* output caps, 2.5 pF
* With the CMFB sense caps they band-limit the second-stage noise. The wider M6 keeps its
* pole, so the differential margin stays near 70 degrees at ff_hot.
XCO1 outp vss cap_cmim w=40.8u l=40.8u
XCO2 outn vss cap_cmim w=40.8u l=40.8u

* power-down
* d1 and d2 low turn the second stage and the first-stage loads off, and the outputs go to
* vdd with cmc, so the CMFB's sense caps keep about their charge. pdib comes one period
* after pdi on wake-up. The first stage then wakes under the Miller caps while the outputs
* are still held, and 4 um keeps that push within 40 mV of vdd.
XMQ1 d1 pdi vss vss sg13_lv_nmos w=0.5u l=0.13u
XMQ2 d2 pdi vss vss sg13_lv_nmos w=0.5u l=0.13u
XMQ3 outp pdib vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMQ4 outn pdib vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

.ends ota
