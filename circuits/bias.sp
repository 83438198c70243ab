* bias: mirror bias from iref, plus the two reference levels
.subckt bias vdd vss iref vbp vbn vbcm vcmi vcm

* reference diode
* Its node biases the first-stage cascodes directly. At 1.3 um it sits 65 mV lower than at
* 1 um (0.67 V at ss_hot), which gives the cascodes more drain voltage at the hot corners.
XMN0 iref iref vss vss sg13_lv_nmos w=1.3u l=3u

* NMOS mirrors, 10 uA each
XMN1 pbp iref vss vss sg13_lv_nmos w=1.3u l=3u
XMN2 pbcm iref vss vss sg13_lv_nmos w=1.3u l=3u

* tail reference, two fingers of the OTA tail at the same density
XMP1 pbp pbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
* second-stage load replica at 1/38 of the load width (128 um)
* The loads then sit about 10 % above the mirrored second-stage current, so the output common
* mode settles a few mV above vcm. Below vcm, the hold benches' operating point can fall into a
* false state with the top plates and vcmi near -0.7 V.
XMP2 pbcm pbcm vdd vdd sg13_lv_pmos w=3.4u l=0.5u
XRBN iref vbn vss rppd w=0.5u l=4u
XRBP pbp vbp vss rppd w=0.5u l=4u
XRBC pbcm vbcm vss rppd w=0.5u l=4u

* bias decoupling
XCBN vbn vss cap_cmim w=10u l=10u
XCBP vdd vbp cap_cmim w=10u l=10u
XCBC vdd vbcm cap_cmim w=10u l=10u

* vcm = vdd/2, 6 uA divider
XRCM1 vdd vcm vss rhigh w=1u l=68u
XRCM2 vcm vss vss rhigh w=1u l=68u
XCCM vcm vss cap_cmim w=26u l=26u

* vcmi = vdd/5, input common mode of the PMOS pair
* Low, so that the pair and its tail keep their headroom at ss_cold.
XRCI1 vdd ci1 vss rhigh w=1u l=34u
XRCI2 ci1 ci2 vss rhigh w=1u l=34u
XRCI3 ci2 ci3 vss rhigh w=1u l=34u
XRCI4 ci3 vcmi vss rhigh w=1u l=34u
XRCI5 vcmi vss vss rhigh w=1u l=34u
* top plates settle on this node every track, so it gets the larger decap
XCCI vcmi vss cap_cmim w=36u l=36u
.ends bias
