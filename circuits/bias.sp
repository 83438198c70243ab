* bias: mirror bias from iref, plus the two reference levels
.subckt bias vdd vss iref vbp vbn vbcm vcmi vcm pdi pdib

* reference diode
* Its node biases the first-stage cascodes directly. At 1.3 um it sits 65 mV lower than at
* 1 um (0.67 V at ss_hot), which gives the cascodes more drain voltage at the hot corners.
XMN0 iref iref vss vss sg13_lv_nmos w=1.3u l=3u ng=2

* mirror gates, cut from the diode in power-down
* The switch carries no dc current, so it adds no mirror error. iref keeps flowing into
* XMN0 and nowhere else.
XMG1N iref pdib ngate vss sg13_lv_nmos w=1u l=0.13u ng=1
XMG1P iref pdi ngate vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG2N ngate pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* NMOS mirrors, 10 uA each
* Two fingers a device, so that the layout can interleave them with the reference's in a
* common centroid. Fingers of 0.65 um move the diode's voltage by 2 mV at tt and 10 mV at
* ss_cold against one 1.3 um finger, alike in all three.
XMN1 pbp ngate vss vss sg13_lv_nmos w=1.3u l=3u ng=2
XMN2 pbcm ngate vss vss sg13_lv_nmos w=1.3u l=3u ng=2

* tail reference, two fingers of the OTA tail at the same density
XMP1 pbp pbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
* second-stage load replica at 1/38 of the load width (128 um)
* The loads then sit about 10 % above the mirrored second-stage current, so the output common
* mode settles a few mV above vcm. Below vcm, the hold benches' operating point can fall into a
* false state with the top plates and vcmi near -0.7 V.
XMP2 pbcm pbcm vdd vdd sg13_lv_pmos w=3.4u l=0.5u
* the PMOS references to vdd in power-down, so the tail and vbcm are off
XMU1 pbp pdib vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMU2 pbcm pdib vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XRBN ngate vbn vss rppd w=0.5u l=4u
XRBP pbp vbp vss rppd w=0.5u l=4u
XRBC pbcm vbcm vss rppd w=0.5u l=4u

* bias decoupling
XCBN vbn vss cap_cmim w=10u l=10u
XCBP vdd vbp cap_cmim w=10u l=10u
XCBC vdd vbcm cap_cmim w=10u l=10u

* vcm = vdd/2, 30 uA divider
* The CMFB's refresh caps, 3.2 pF in all, land on vcm at every hold start. Behind the 6 uA
* divider vcm took about 200 ns to recover, so the caps were charged to the output common mode
* more than to vcm, and the common-mode error fell only to 0.8 of itself each period. Start-up
* at ss_cold took 5.0 us. At 30 uA vcm recovers within the hold.
* 4 um keeps the switch near 500 ohm, about 7 mV of vcm
XMCM vdd pdi cm_top vdd sg13_lv_pmos w=4u l=0.13u ng=1
* MOS cap on the divider top, about 40 fF
* The switch's gate edge couples into this small node before the channel forms. With a 10 um
* switch and no cap it dipped 0.17 V below vss when the bias woke, 1.49 V across the switch
* at 1.32 V, and 0.11 V with a 20 fF cap.
XMCMC vss cm_top vss vss sg13_lv_nmos w=4u l=1u
XRCM1 cm_top vcm vss rhigh w=5u l=68u
XRCM2 vcm vss vss rhigh w=5u l=68u
XCCM vcm vss cap_cmim w=26u l=26u

* vcmi = vdd/5, input common mode of the PMOS pair
* Low, so that the pair and its tail keep their headroom at ss_cold.
XMCI vdd pdi ci_top vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMCIC vss ci_top vss vss sg13_lv_nmos w=4u l=1u
XRCI1 ci_top ci1 vss rhigh w=1u l=34u
XRCI2 ci1 ci2 vss rhigh w=1u l=34u
XRCI3 ci2 ci3 vss rhigh w=1u l=34u
XRCI4 ci3 vcmi vss rhigh w=1u l=34u
XRCI5 vcmi vss vss rhigh w=1u l=34u
* top plates settle on this node every track, so it gets the larger decap
XCCI vcmi vss cap_cmim w=36u l=36u
* vcmi and the top plates to vss in power-down
XMCD vcmi pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bias
