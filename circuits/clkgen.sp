* clkgen: non-overlapping track and hold phases from the sample clock
.subckt clkgen vdd vss clk p1 p1b p1e p1eb p2 p2b

* clock inverter
* minimum size, it drives one latch input
XMI1N clk_inv clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI1P clk_inv clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* non-overlap latch
* Minimum NMOS. The stacked PMOS are two to four times wider, so the rising
* enables are not much slower than the falling ones.
XMA1N track_en clk_inv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA2N track_en hold_fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Only 1 um. It turns off on the fast clk_inv edge and its channel charge lifts track_x
* above vdd. At 2 um XMA2P saw more than 1.40 V at ss_cold and 1.32 V.
XMA1P track_x clk_inv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMA2P track_en hold_fb track_x vdd sg13_lv_pmos w=2u l=0.13u ng=1
* MOS cap on the stack node, about 20 fF
* It soaks up the charge that XMA1P lets go at the sampling edge. Without it track_x rose
* 70 mV above vdd and XMA2P saw 1.39 V at ss_cold and 1.32 V.
XMAC vss track_x vss vss sg13_lv_nmos w=2u l=1u
XMB1N hold_en clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB2N hold_en track_fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB1P hold_x clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMB2P hold_en track_fb hold_x vdd sg13_lv_pmos w=2u l=0.13u ng=1

* early track phase
* The sampling edge passes only XME1P and XME3N, so its time is set by clk
* alone. Keep this path free of added stages.
* 3 um for a fast edge into the 8 um driver gate
XME1P early_n clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* the stack only sets the start of track, which is not critical
XME1N early_n clk early_x vss sg13_lv_nmos w=2u l=0.13u ng=1
XME2N early_x track_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XME2P early_n track_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
* Stack node pull-up. Once clk and track_en are both low, early_x would float and the
* falling track_en would couple it below vss, putting 1.52 V across XME1N at 1.32 V.
* Minimum size, it only holds the node. It pulls up from vdd and not from early_n, so the
* sampling edge does not couple into track_en through it.
XME6P early_x track_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* 3 um pulls two 10 um top-plate gates and their wire down in under 0.1 ns
XME3N p1e early_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XME3P p1e early_n vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2

* early complement
* A second NAND instead of an inverter on p1e, so p1e carries no extra load.
* It is sized for the 20 fF wire alone.
XME4N p1eb clk early_y vss sg13_lv_nmos w=1u l=0.13u ng=1
XME5N early_y track_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XME4P p1eb clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XME5P p1eb track_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* stack node pull-up, as XME6P
XME7P early_y track_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* track delay
* The delays are rppd and MIM, which spread 10 % each and hardly drift with
* temperature, so the non-overlap times move far less than gate delays would.
* 1 um keeps the driver resistance small beside the 20 kohm
XMT1N track_d track_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMT1P track_d track_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 20 kohm with 65 fF, about 0.9 ns, sets p1e_lead
* The same delay makes p1e rise before p1 at the start of track. The top plates must be
* clamped to vcmi before the bootswitches move the bottom plates, so p1e must never be
* taken from the delayed side.
XRT track_d track_r vss rppd w=0.5u l=38u
XCT track_r vss cap_cmim w=6.6u l=6.6u
* minimum size to limit the crowbar current on the slow ramp
XMT2N track_s track_r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT2P track_s track_r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* restores a sharp edge before the phase and its complement split
XMT3N track_q track_s vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMT3P track_q track_s vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* track phase and complement
* The always-on gate XMT4 matches the delay of the inverter XMT6, so p1 and
* p1b switch from the same edge and cross together.
XMT4N track_t vdd track_q vss sg13_lv_nmos w=2u l=0.13u ng=1
XMT4P track_t vss track_q vdd sg13_lv_pmos w=3u l=0.13u ng=2
* 3 um, wider than the pass gate beside it, because it drives the 9 um p1b NMOS
XMT6N track_i track_q vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMT6P track_i track_q vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
* 6 um drivers keep the edges near 0.2 ns on about 130 fF
XMT5N p1 track_t vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XMT5P p1 track_t vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
* The bootswitch overstresses a device if p1b crosses more than 40 ps away from p1.
* p1b carries about 210 fF, mostly PMOS gates that load its falling edge, so only
* its NMOS is made wider to keep the crossings together.
XMT7N p1b track_i vss vss sg13_lv_nmos w=9u l=0.13u ng=3
XMT7P p1b track_i vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

* track feedback delay
* 20 kohm with 159 fF, about 2.3 ns, centres p2_wait between 2 and 5 ns
XRTF p1b track_fr vss rppd w=0.5u l=38u
XCTF track_fr vss cap_cmim w=10.3u l=10.3u
* minimum size to limit the crowbar current on the slow ramp
XMTFN track_fb track_fr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTFP track_fb track_fr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* hold phase and complement
* same split as the track phase
XMH1N hold_q hold_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMH1P hold_q hold_en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMH2N hold_t vdd hold_q vss sg13_lv_nmos w=2u l=0.13u ng=1
XMH2P hold_t vss hold_q vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMH4N hold_i hold_q vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMH4P hold_i hold_q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* 6 um drivers for the two flip passgates
XMH3N p2 hold_t vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XMH3P p2 hold_t vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
XMH5N p2b hold_i vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XMH5P p2b hold_i vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

* hold feedback delay
* 20 kohm with 65 fF, about 0.9 ns, sets p2_lead
XRHF p2b hold_fr vss rppd w=0.5u l=38u
XCHF hold_fr vss cap_cmim w=6.6u l=6.6u
* minimum size to limit the crowbar current on the slow ramp
XMHFN hold_fb hold_fr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHFP hold_fb hold_fr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends clkgen
