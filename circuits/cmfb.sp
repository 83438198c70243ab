* cmfb: switched-capacitor common-mode feedback
.subckt cmfb vdd vss outp outn cmc vcm vbcm p1 p1b p2 p2b pdib

* sense caps, 0.8 pF from each output to cmc
XCSP outp cmc cap_cmim w=23u l=23u
XCSN outn cmc cap_cmim w=23u l=23u

* refresh caps, twice the sense caps
* With the 0.85 pF of load gates on cmc, equal caps would leave 0.8 of the common-mode error
* each period. Twice as large they leave about 0.45, so 25 lead-in periods are enough.
XCRP rtp rbp cap_cmim w=32.7u l=32.7u
XCRN rtn rbn cap_cmim w=32.7u l=32.7u

* charge to vcm and vbcm in hold
* Mid-rail transmission gates at 0.5 um pass 0.5 to 0.9 V at ss_cold, where minimum-length pairs do not.
XS1N rtp p2 vcm vss sg13_lv_nmos w=2u l=0.5u
XS1P rtp p2b vcm vdd sg13_lv_pmos w=4u l=0.5u
XS2N rbp p2 vbcm vss sg13_lv_nmos w=2u l=0.5u
XS2P rbp p2b vbcm vdd sg13_lv_pmos w=4u l=0.5u
XS3N rtn p2 vcm vss sg13_lv_nmos w=2u l=0.5u
XS3P rtn p2b vcm vdd sg13_lv_pmos w=4u l=0.5u
XS4N rbn p2 vbcm vss sg13_lv_nmos w=2u l=0.5u
XS4P rbn p2b vbcm vdd sg13_lv_pmos w=4u l=0.5u

* join the outputs and cmc in track
XS5N rtp p1 outp vss sg13_lv_nmos w=2u l=0.5u
XS5P rtp p1b outp vdd sg13_lv_pmos w=4u l=0.5u
XS6N rbp p1 cmc vss sg13_lv_nmos w=2u l=0.5u
XS6P rbp p1b cmc vdd sg13_lv_pmos w=4u l=0.5u
XS7N rtn p1 outn vss sg13_lv_nmos w=2u l=0.5u
XS7P rtn p1b outn vdd sg13_lv_pmos w=4u l=0.5u
XS8N rbn p1 cmc vss sg13_lv_nmos w=2u l=0.5u
XS8P rbn p1b cmc vdd sg13_lv_pmos w=4u l=0.5u

* power-down
* cmc and every refresh-cap plate go to vdd with the outputs, so no cap floats
* The cmc-side plates sit at vbcm, above the vcm side, and must rise first. Pulled up as
* fast as the vcm side, they were lifted 80 mV over vdd through the cap at ff_hot.
XSU1 cmc pdib vdd vdd sg13_lv_pmos w=1u l=0.13u
XSU2 rtp pdib vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XSU3 rbp pdib vdd vdd sg13_lv_pmos w=2u l=0.13u
XSU4 rtn pdib vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XSU5 rbn pdib vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends cmfb
