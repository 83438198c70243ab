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
* MIM cap on track_en, about 20 fF
* Behind three series PMOS track_en holds its high level less firmly, and the sampling edge on
* early_n and p1eb lifted it 90 mV over vdd through their gate caps (1.41 V on XME2N at 1.32 V).
XCAD track_en vss cap_cmim w=3.6u l=3.6u
* MIM cap on the stack node, about 20 fF
* It soaks up the charge that XMA1P lets go at the sampling edge. Without it track_x rose
* 70 mV above vdd and XMA2P saw 1.39 V at ss_cold and 1.32 V.
XCAC track_x vss cap_cmim w=3.6u l=3.6u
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
* MIM cap on the stack node, about 20 fF
* The sampling edge couples the clk NMOS's channel charge into this node. Once the p1e driver
* grew for its power-down device, the node dipped 90 mV below vss there and XME2N saw 1.41 V
* at 1.32 V.
XCEC early_x vss cap_cmim w=3.6u l=3.6u
* p1e is held high in power-down through XME8, so the top plates stay clamped
* The sampling edge now pulls down through two NMOS in series, each twice the 3 um that
* took two 10 um top-plate gates and their wire down in under 0.1 ns. The power-down NMOS is
* the upper one. Below, its gate edge on wake-up lifted the stack node to 1.47 V.
XME8N p1e pde_n early_z vss sg13_lv_nmos w=6u l=0.13u ng=2
XME3N early_z early_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* stack node keeper and MIM cap
* On wake-up early_n falls before pde_n rises, so for a moment both NMOS are off, and the 6 um
* gate edge took the node 0.22 V below vss (1.54 V across XME8N at 1.32 V). The keeper holds
* it at vdd whenever early_n is low, which agrees with p1e high.
XME9P early_z early_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCEZ early_z vss cap_cmim w=3.6u l=3.6u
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
* 20 kohm with 127 fF, about 1.8 ns, centres p2_wait between 2 and 5 ns in the drawn block,
* whose wiring adds to the node. With the 159 fF that centred it on the schematic, the
* extracted block read 5.25 ns at ss_cold.
XRTF p1b track_fr vss rppd w=0.5u l=38u
XCTF track_fr vss cap_cmim w=9.2u l=9.2u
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
* Each latch is a transmission gate into an inverter, with a weak inverter back as keeper.
* Every node is held in both clock phases, and none is a stack node. pd feeds the f1 master's
* transmission gate directly, so no input inverter is needed.

* flip-flop clocks
* Both phases come from clk through one stage each, an inverter and an always-on gate of
* matched delay, so they cross together and the couplings of the N and P gates cancel. With
* clk_ff taken from clk_ff_n by a second inverter, the 50 ps skew at ss_cold left the
* transmission-gate nodes undriven, and the clk_ff_n edge lifted them to 1.46 V at 1.32 V.
* clk_inv is not used here, so the track_en latch keeps its load.
XMK1N clk_ff_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMK1P clk_ff_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMK2N clk_ff vdd clk vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMK2P clk_ff vss clk vdd sg13_lv_pmos w=1u l=0.13u ng=1

* f1 master, open while clk is low
XMF1N master1 clk_ff_n pd vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF1P master1 clk_ff pd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF2N master1_n master1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF2P master1_n master1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* keeper, weak so the transmission gate overrides it
XMF3N master1 master1_n vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMF3P master1 master1_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
* MIM caps of about 10 fF on every latch node, 20 fF on master1_n
* They damp the clock and gate-drain couplings into these small nodes. Bare, master1_n was
* lifted 60 mV over vdd as master1 switched (1.383 V on XMF2N at ss_cold and 1.32 V). With
* 10 fF and the clock generator drawn it still gave the IP's worst device, 1.370 V.
XCF1 master1 vss cap_cmim w=2.5u l=2.5u
XCF3 master1_n vss cap_cmim w=3.6u l=3.6u

* f1 slave, open while clk is high
XMF4N f1_n clk_ff master1_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF4P f1_n clk_ff_n master1_n vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF5N f1 f1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF5P f1 f1_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* keeper and MIM caps, as in the master
XMF6N f1_n f1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMF6P f1_n f1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XCF2 f1_n vss cap_cmim w=2.5u l=2.5u
XCF4 f1 vss cap_cmim w=2.5u l=2.5u

* f2 master, takes f1
XMG1N master2 clk_ff_n f1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG1P master2 clk_ff f1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG2N master2_n master2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG2P master2_n master2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* keeper and MIM caps, as in the f1 master
XMG3N master2 master2_n vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMG3P master2 master2_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XCG1 master2 vss cap_cmim w=2.5u l=2.5u
XCG3 master2_n vss cap_cmim w=3.6u l=3.6u

* f2 slave
XMG4N f2_n clk_ff master2_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG4P f2_n clk_ff_n master2_n vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG5N f2 f2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG5P f2 f2_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* keeper and MIM caps
XMG6N f2_n f2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMG6P f2_n f2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XCG2 f2_n vss cap_cmim w=2.5u l=2.5u
XCG4 f2 vss cap_cmim w=2.5u l=2.5u

* pdt = f1 or f2
XMP1N pdt_n f1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP2N pdt_n f2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1P stack_p1 f1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP2P pdt_n f2 stack_p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP1K stack_p1 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP3N pdt pdt_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP3P pdt pdt_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* pde = pdt and hold_fb low, holds p1e high once p2 is down
* pde takes pdt through three more inverters, each loaded with a MIM cap. Leaving
* power-down, track_en must take p1e over before pde lets go, or p1e dips at the first track
* start. Three bare minimum inverters left a dip to 0.1 V at tt. Long-channel inverters
* instead had gate caps large beside their drive, and pdt's edge lifted their outputs to
* 1.64 V.
XMP7N pdt_d1 pdt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP7P pdt_d1 pdt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCP7 pdt_d1 vss cap_cmim w=3.6u l=3.6u
XMP8N pdt_d2 pdt_d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP8P pdt_d2 pdt_d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCP8 pdt_d2 vss cap_cmim w=3.6u l=3.6u
XMP9N pdt_late_n pdt_d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP9P pdt_late_n pdt_d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCP9 pdt_late_n vss cap_cmim w=3.6u l=3.6u
XMP4N pde pdt_late_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP5N pde hold_fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP4P stack_p2 pdt_late_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP5P pde hold_fb stack_p2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP2K stack_p2 pdt_late_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XCP2 stack_p2 vss cap_cmim w=3.6u l=3.6u
* pde_n is the gate of XME8N, whose drain is p1e. A strong driver and a MIM cap keep the
* p1e edges from lifting it over vdd, as they did by 0.12 V behind a 1u/2u inverter.
XMP6N pde_n pde vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP6P pde_n pde vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XCP6 pde_n vss cap_cmim w=3.6u l=3.6u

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
