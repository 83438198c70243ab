* bootswitch: bootstrapped NMOS input switch, gate held near in + vdd in track
.subckt bootswitch vdd vss in out p1 p1b

* Hazard: p1b must switch within about 40 ps of p1 at both edges. A larger skew either
* way pushes some device past 1.4 V at 1.32 V supply.

* main switch
* 26 um at minimum length gives 30 to 38 ohm over 0.3 to 0.9 V at the typical corner
XMS in gate out vss sg13_lv_nmos w=26u l=0.13u ng=13

* boost capacitor
* 0.8 pF, ten times the 70 fF on the gate side, so the boost stays near 0.9 vdd
XCB top bot cap_cmim w=23.1u l=23.1u

* recharge to vdd in hold
* The PMOS gate is the boosted gate itself, so it is off in track with VGS = 0.
* 2 um restores the charge shared with the gate every cycle well inside the 100 ns hold.
XMCH vdd gate top top sg13_lv_pmos w=2u l=0.13u
* 1.5 um wins against XMB and the 200 ohm source, but is no stronger, so the gate
* can follow the falling top plate at the hold edge
XMBG bot p1b vss vss sg13_lv_nmos w=1.5u l=0.13u

* bottom plate to the input in track
* 1 um is enough to carry the gate charge at track start and small enough for XMBG to win at the hold edge
XMB bot gate in vss sg13_lv_nmos w=1u l=0.13u
* Minimum width. It feeds the bottom plate from the first instant of track, before XMB turns on,
* so the plate does not dip below vss while the gate draws its first charge.
XMBN bot p1 in vss sg13_lv_nmos w=0.3u l=0.13u

* top plate to gate in track
* 8 um keeps the gate close to the falling top plate at the hold edge
XMT gate pg top top sg13_lv_pmos w=8u l=0.13u ng=4
* XMT control: low in track (bottom plate), vdd in hold
* The pull-down is weak on purpose. XMT opens slowly and the supply path below lifts
* the gate first, which keeps the cap from dumping charge into an unconnected bottom plate.
XMXN pg p1 bot vss sg13_lv_nmos w=0.3u l=0.6u
* minimum width, the slow rise keeps XMT on while the top plate falls
XMXP pg p1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* gate pre-charge in track and pull-down in hold, through a protection device
* XMPR, gate on vdd, keeps the boosted gate voltage off XMPU and XMPD. Its long channel
* (vth near 0.2 V) lets it pre-charge the gate to about vdd - 0.2 V at track start,
* and 10 um makes that fast.
XMPU mid p1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMPR gate vdd mid vss sg13_lv_nmos w=10u l=0.5u ng=5
* The pull-down ends on the bottom plate, not on vss. The plate falls with the gate at the
* hold edge, so the middle node cannot collapse while the gate is still boosted.
* 2 um brings the gate below threshold within 1 ns at ss_cold.
XMPD mid p1b bot vss sg13_lv_nmos w=2u l=0.13u

.ends bootswitch
