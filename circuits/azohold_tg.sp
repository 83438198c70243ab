* azohold_tg: the same track-and-hold on plain transmission gates, for comparison
.subckt azohold_tg vdd vss inp inn outp outn clk iref pd
xloop vdd vss inp inn outp outn clk iref pd topp topn topp topn cmc cmc azohold_tg_loop
.ends azohold_tg

* the whole circuit with its two loops brought out
* azohold_tg joins topp to gtopp, topn to gtopn and cmc to cmco. A testbench opens them there to
* probe the differential and common-mode loops in hold.
.subckt azohold_tg_loop vdd vss inp inn outp outn clk iref pd topp topn gtopp gtopn cmc cmco

* clocks and bias
xclk vdd vss clk pd p1 p1b p1e p1eb p2 p2b pdi pdib pdp pdpb clkgen
xbias vdd vss iref vbp vbn vbcm vcmi vcm pdi pdib bias

* transmission-gate input switches
* The gates run on p1e, so the gate itself sets the sampling instant, as in the sampler it stands for.
xswp vdd vss inp botp p1e p1eb tgswitch
xswn vdd vss inn botn p1e p1eb tgswitch

* sampling capacitors
xcs topp botp topn botn vss sampcap

* top-plate switches, opened after the input gates
* 10u/0.13u gives about 100 ohm at vcmi, small beside the 4 pF track time constant
xmtp topp p1 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2
xmtn topn p1 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2

* bottom plates to vss in power-down
* Weak on purpose: a bottom plate falls only millivolts in the nanosecond that the boosted
* gate takes to discharge onto it, so the protection device never sees the gate over a
* collapsed plate.
xmbp botp pdp vss vss sg13_lv_nmos w=0.3u l=1u
xmbn botn pdp vss vss sg13_lv_nmos w=0.3u l=1u

* flip switches in hold
xflp vdd vss botp outp p2 p2b passgate
xfln vdd vss botn outn p2 p2b passgate

* output reset in track
xrst vdd vss outp outn p1 p1b passgate

* amplifier and its common-mode loop
* topp feeds back from outp, so it takes the inverting input
xota vdd vss gtopn gtopp outp outn cmco vbp vbn p1 pdi pdpb ota
xcm vdd vss outp outn cmc vcm vbcm p1 p1b p2 p2b pdpb cmfb

* estimated wire loads, 0.2 fF/um on Metal2 to Metal4
XWBP botp vss cparasitic c=20f
XWBN botn vss cparasitic c=20f
XWTP topp vss cparasitic c=8f
XWTN topn vss cparasitic c=8f
XWOP outp vss cparasitic c=30f
XWON outn vss cparasitic c=30f
XWCM cmc vss cparasitic c=10f
XWP1 p1 vss cparasitic c=30f
XWP1B p1b vss cparasitic c=30f
XWP1E p1e vss cparasitic c=20f
XWP1EB p1eb vss cparasitic c=20f
XWP2 p2 vss cparasitic c=30f
XWP2B p2b vss cparasitic c=30f
XWCI vcmi vss cparasitic c=20f
XWPD pdi vss cparasitic c=30f
XWPDB pdib vss cparasitic c=30f
XWPP pdp vss cparasitic c=30f
XWPPB pdpb vss cparasitic c=40f
.ends azohold_tg_loop
