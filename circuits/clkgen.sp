* clkgen: non-overlapping track and hold phases from the sample clock
.subckt clkgen vdd vss clk pd p1 p1b p1e p1eb p2 p2b pdi pdib pdp pdpb

* clock inverter
* minimum size, it drives one latch input
XMI1N clk_inv clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI1P clk_inv clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* non-overlap latch
* Minimum NMOS. The stacked PMOS are two to four times wider, so the rising
* enables are not much slower than the falling ones.
XMA1N track_en clk_inv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA2N track_en hold_fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA3N track_en pdt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Only 1 um. It turns off on the fast clk_inv edge and its channel charge lifts track_x
* above vdd. At 2 um XMA2P saw more than 1.40 V at ss_cold and 1.32 V.
XMA1P track_x clk_inv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMA2P track_y hold_fb track_x vdd sg13_lv_pmos w=2u l=0.13u ng=1
* The power-down PMOS sits next to the output. Above XMA1P its source node would be lifted
* over vdd by the clk_inv edge while its gate is low.
XMA3P track_en pdt track_y vdd sg13_lv_pmos w=2u l=0.13u ng=1
* stack node keeper in power-down
XMA4P track_y pdt_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* MOS cap on track_en, about 20 fF
* Behind three series PMOS track_en holds its high level less firmly, and the sampling edge on
* early_n and p1eb lifted it 90 mV over vdd through their gate caps (1.41 V on XME2N at 1.32 V).
XMAD vss track_en vss vss sg13_lv_nmos w=2u l=1u
* MOS cap on the stack node, about 20 fF
* It soaks up the charge that XMA1P lets go at the sampling edge. Without it track_x rose
* 70 mV above vdd and XMA2P saw 1.39 V at ss_cold and 1.32 V.
XMAC vss track_x vss vss sg13_lv_nmos w=2u l=1u
XMB1N hold_en clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB2N hold_en track_fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB3N hold_en pdt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB1P hold_x clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMB2P hold_y track_fb hold_x vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMB3P hold_en pdt hold_y vdd sg13_lv_pmos w=2u l=0.13u ng=1
* stack node keeper in power-down
XMB4P hold_y pdt_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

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
* MOS cap on the stack node, about 20 fF
* The sampling edge couples the clk NMOS's channel charge into this node. Once the p1e driver
* grew for its power-down device, the node dipped 90 mV below vss there and XME2N saw 1.41 V
* at 1.32 V.
XMEC vss early_x vss vss sg13_lv_nmos w=2u l=1u
* p1e is held high in power-down through XME8, so the top plates stay clamped
* The sampling edge now pulls down through two NMOS in series, each twice the 3 um that
* took two 10 um top-plate gates and their wire down in under 0.1 ns. The power-down NMOS is
* the upper one. Below, its gate edge on wake-up lifted the stack node to 1.47 V.
XME8N p1e pde_n early_z vss sg13_lv_nmos w=6u l=0.13u ng=2
XME3N early_z early_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* stack node keeper and MOS cap
* On wake-up early_n falls before pde_n rises, so for a moment both NMOS are off, and the 6 um
* gate edge took the node 0.22 V below vss (1.54 V across XME8N at 1.32 V). The keeper holds
* it at vdd whenever early_n is low, which agrees with p1e high.
XME9P early_z early_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEZC vss early_z vss vss sg13_lv_nmos w=2u l=1u
XME3P p1e early_n vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
XME8P p1e pde_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* early complement
* A second NAND instead of an inverter on p1e, so p1e carries no extra load.
* It is sized for the 20 fF wire alone.
* clk is the lower device here. In power-down p1eb is low while track_en is, so a keeper
* on track_en would pull p1eb up through the clk NMOS.
XME5N p1eb track_en early_y vss sg13_lv_nmos w=1u l=0.13u ng=1
XME4N early_y clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XME4P early_w clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XME5P early_w track_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XME10P p1eb pde early_w vdd sg13_lv_pmos w=2u l=0.13u ng=1
XME10N p1eb pde vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* stack node keeper in power-down
XME11P early_w pde_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* stack node pull-up while clk is low
XME7P early_y clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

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
* Sized on the real loads, where p1 carries more gate than its bench estimate did. At
* 3u/6u p1b crossed 40 ps before p1 at the hold edge and 17 ps at the track edge, at
* ss_cold in the whole circuit. 2u/5u brought both within 5 ps there.
XMT6N track_i track_q vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMT6P track_i track_q vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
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

* power-down
* pd is taken at rising clk edges, by two flip-flops in series. The first one (f1) powers
* the analog blocks down and up. pdt, the OR of both, holds p1 and p2 low and p1e high. So
* entry comes at the rise after pd rises, before track_en could rise, and no phase is cut
* short. After pd falls the bias wakes at one rise and the first track starts at the next.
* Every flip-flop gate is a NOR2 whose upper PMOS takes the slow input, with a keeper NMOS
* on its stack node.
XMD1N pd_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD1P pd_n pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* f1 master, open while clk is low
XMF1N set_m1 pd_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF2N set_m1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF1P stack_f1 pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF2P set_m1 clk stack_f1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF1K stack_f1 pd_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF3N clear_m1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF4N clear_m1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF3P stack_f2 pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF4P clear_m1 clk stack_f2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF2K stack_f2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF5N master1 clear_m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF6N master1 master1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF5P stack_f3 clear_m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF6P master1 master1_n stack_f3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF3K stack_f3 clear_m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF7N master1_n set_m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF8N master1_n master1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF7P stack_f4 set_m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF8P master1_n master1 stack_f4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF4K stack_f4 set_m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* MOS caps on the master nodes, about 20 fF each
* When clk falls the slave's set and clear gates swing fast, and through the gate caps of
* their inputs they pulled the master nodes 0.2 V below vss while the latch was still turning
* over, which put 1.52 V across the slave's PMOS at 1.32 V.
XMC1 vss master1 vss vss sg13_lv_nmos w=2u l=1u
XMC2 vss master1_n vss vss sg13_lv_nmos w=2u l=1u

* f1 slave, open while clk is high
XMF9N set_s1 master1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF10N set_s1 clk_inv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF9P stack_f5 master1_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF10P set_s1 clk_inv stack_f5 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF5K stack_f5 master1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF11N clear_s1 master1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF12N clear_s1 clk_inv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF11P stack_f6 master1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF12P clear_s1 clk_inv stack_f6 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF6K stack_f6 master1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF13N f1 clear_s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF14N f1 f1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF13P stack_f7 clear_s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF14P f1 f1_n stack_f7 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF7K stack_f7 clear_s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF15N f1_n set_s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF16N f1_n f1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF15P stack_f8 set_s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF16P f1_n f1 stack_f8 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF8K stack_f8 set_s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* MOS caps on the slave nodes
* The gates that f1 and f2 drive switch fast when they change, and their gate caps pulled
* the slave nodes below vss in the same way.
XMC5 vss f1 vss vss sg13_lv_nmos w=2u l=1u
XMC6 vss f1_n vss vss sg13_lv_nmos w=2u l=1u

* f2 master, takes f1
XMG1N set_m2 f1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG2N set_m2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG1P stack_g1 f1_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG2P set_m2 clk stack_g1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG1K stack_g1 f1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMG3N clear_m2 f1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG4N clear_m2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG3P stack_g2 f1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG4P clear_m2 clk stack_g2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG2K stack_g2 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMG5N master2 clear_m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG6N master2 master2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG5P stack_g3 clear_m2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG6P master2 master2_n stack_g3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG3K stack_g3 clear_m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMG7N master2_n set_m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG8N master2_n master2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG7P stack_g4 set_m2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG8P master2_n master2 stack_g4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG4K stack_g4 set_m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* MOS caps, as on the f1 master
XMC3 vss master2 vss vss sg13_lv_nmos w=2u l=1u
XMC4 vss master2_n vss vss sg13_lv_nmos w=2u l=1u

* f2 slave
XMG9N set_s2 master2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG10N set_s2 clk_inv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG9P stack_g5 master2_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG10P set_s2 clk_inv stack_g5 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG5K stack_g5 master2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMG11N clear_s2 master2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG12N clear_s2 clk_inv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG11P stack_g6 master2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG12P clear_s2 clk_inv stack_g6 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG6K stack_g6 master2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMG13N f2 clear_s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG14N f2 f2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG13P stack_g7 clear_s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG14P f2 f2_n stack_g7 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG7K stack_g7 clear_s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMG15N f2_n set_s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG16N f2_n f2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG15P stack_g8 set_s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG16P f2_n f2 stack_g8 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG8K stack_g8 set_s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

XMC7 vss f2 vss vss sg13_lv_nmos w=2u l=1u
XMC8 vss f2_n vss vss sg13_lv_nmos w=2u l=1u

* MOS caps on the flip-flop gates that clk and pd drive
* With only latch gates to drive, these outputs kicked 70 to 90 mV past the rails on the fast
* clk and pd edges (1.394 V on XMF11N and 1.406 V on XMF7N at ss_cold and 1.32 V). The set
* gates follow clk in power-down, so theirs are 4 fF: at 20 fF the toggling caps of the
* flip-flops drew 1 uA from the supply in power-down.
XMC21 vss set_m1 vss vss sg13_lv_nmos w=1u l=0.5u
XMC22 vss clear_m1 vss vss sg13_lv_nmos w=2u l=1u
XMC23 vss set_s1 vss vss sg13_lv_nmos w=1u l=0.5u
XMC24 vss clear_s1 vss vss sg13_lv_nmos w=2u l=1u
XMC25 vss set_m2 vss vss sg13_lv_nmos w=1u l=0.5u
XMC26 vss clear_m2 vss vss sg13_lv_nmos w=2u l=1u
XMC27 vss set_s2 vss vss sg13_lv_nmos w=1u l=0.5u
XMC28 vss clear_s2 vss vss sg13_lv_nmos w=2u l=1u
XMC29 vss pd_n vss vss sg13_lv_nmos w=2u l=1u

* MOS caps on the stack nodes that float while the gate above them toggles
* In operation one input of each of these NOR2 sits high while the other follows clk, and the
* toggling gate coupled the stack node up to 90 mV below vss as the PMOS turned on (1.41 V on
* XMF13P at ss_cold and 1.32 V). About 20 fF each, and 4 fF on the four that follow clk in
* power-down.
XMC9 vss stack_f1 vss vss sg13_lv_nmos w=2u l=1u
XMC10 vss stack_f3 vss vss sg13_lv_nmos w=2u l=1u
XMC11 vss stack_f4 vss vss sg13_lv_nmos w=1u l=0.5u
XMC12 vss stack_f5 vss vss sg13_lv_nmos w=2u l=1u
XMC13 vss stack_f7 vss vss sg13_lv_nmos w=2u l=1u
XMC14 vss stack_f8 vss vss sg13_lv_nmos w=1u l=0.5u
XMC15 vss stack_g1 vss vss sg13_lv_nmos w=2u l=1u
XMC16 vss stack_g3 vss vss sg13_lv_nmos w=2u l=1u
XMC17 vss stack_g4 vss vss sg13_lv_nmos w=1u l=0.5u
XMC18 vss stack_g5 vss vss sg13_lv_nmos w=2u l=1u
XMC19 vss stack_g7 vss vss sg13_lv_nmos w=2u l=1u
XMC20 vss stack_g8 vss vss sg13_lv_nmos w=1u l=0.5u

* pdt = f1 or f2
XMP1N pdt_n f1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP2N pdt_n f2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1P stack_p1 f1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP2P pdt_n f2 stack_p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP1K stack_p1 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP3N pdt pdt_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP3P pdt pdt_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* pde = pdt and hold_fb low, holds p1e high once p2 is down
* pde takes pdt through three more inverters, each loaded with a MOS cap. Leaving
* power-down, track_en must take p1e over before pde lets go, or p1e dips at the first track
* start. Three bare minimum inverters left a dip to 0.1 V at tt. Long-channel inverters
* instead had gate caps large beside their drive, and pdt's edge lifted their outputs to
* 1.64 V.
XMP7N pdt_d1 pdt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP7P pdt_d1 pdt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP7C vss pdt_d1 vss vss sg13_lv_nmos w=2u l=1u
XMP8N pdt_d2 pdt_d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP8P pdt_d2 pdt_d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP8C vss pdt_d2 vss vss sg13_lv_nmos w=2u l=1u
XMP9N pdt_late_n pdt_d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP9P pdt_late_n pdt_d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP9C vss pdt_late_n vss vss sg13_lv_nmos w=2u l=1u
XMP4N pde pdt_late_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP5N pde hold_fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP4P stack_p2 pdt_late_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP5P pde hold_fb stack_p2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP2K stack_p2 pdt_late_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP2C vss stack_p2 vss vss sg13_lv_nmos w=2u l=1u
* pde_n is the gate of XME8N, whose drain is p1e. A strong driver and a MOS cap keep the
* p1e edges from lifting it over vdd, as they did by 0.12 V behind a 1u/2u inverter.
XMP6N pde_n pde vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP6P pde_n pde vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMP6C vss pde_n vss vss sg13_lv_nmos w=2u l=1u

* power-down outputs for the analog blocks
* pdi, from f1, turns the bias and the OTA's first stage on one period before the phases
* resume. pdp, from pdt, holds the outputs, cmc and the bottom plates until the first track.
* Released with the bias, the outputs were lifted 0.16 V over vdd by the first stage waking
* under the Miller caps.
XMO1N pdib f1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMO1P pdib f1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMO2N pdi pdib vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMO2P pdi pdib vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMO3N pdpb pdt vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMO3P pdpb pdt vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMO4N pdp pdpb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMO4P pdp pdpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends clkgen
