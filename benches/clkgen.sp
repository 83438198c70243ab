clkgen testbench

* supply and clock
Vdd vdd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 50n 0.5n 0.5n 99.5n 200n)
Rclk clk_source clk 100

Xdut vdd 0 clk p1 p1b p1e p1eb p2 p2b clkgen

* The clock starts low, so we seed the operating point in hold. Gmin
* stepping alone does not find it through the latch and its feedback delays.
.nodeset v(p1)=0 v(p1b)={vdd} v(p1e)=0 v(p1eb)={vdd} v(p2)={vdd} v(p2b)=0

* estimated loads
* Each gate load is the charge that one edge of an ideal phase draws from the real cells
* at tt, divided by vdd. That is well below the on-state cgg, because most of these gates
* invert only near the end of the swing. The wire is the top-level estimate.
*   p1    bootswitches 3 + output reset 73 + Miller reset 3 + CMFB 21 + wire 30 = 130 fF
*   p1b   bootswitches 30 + output reset 114 + CMFB 36 + wire 30 = 210 fF
*   p1e   top-plate switches 27 + wire 20 = 47 fF
*   p1eb  wire 20 fF, no gate in the top level
*   p2    flip passgates 147 + CMFB 20 + wire 30 = 197 fF
*   p2b   flip passgates 228 + CMFB 37 + wire 30 = 295 fF
XLP1 p1 0 cparasitic c=130f
XLP1B p1b 0 cparasitic c=210f
XLP1E p1e 0 cparasitic c=47f
XLP1EB p1eb 0 cparasitic c=20f
XLP2 p2 0 cparasitic c=197f
XLP2B p2b 0 cparasitic c=295f

.control
tran 10p 470n

* second period: clk rises at 250 ns and falls at 350 ns
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let failed = 0

* crossings and edges
foreach net clk p1 p1b p1e p1eb p2 p2b
  let up_$net = -1
  let down_$net = -1
  let rise_$net = -1
  let fall_$net = -1
  meas tran up_$net when v($net)=$&half rise=1 td=200n > /dev/null
  meas tran down_$net when v($net)=$&half fall=1 td=200n > /dev/null
  meas tran rise_$net trig v($net) val=$&low rise=1 td=200n targ v($net) val=$&high rise=1 td=200n > /dev/null
  meas tran fall_$net trig v($net) val=$&high fall=1 td=200n targ v($net) val=$&low fall=1 td=200n > /dev/null
  if up_$net < 0 | down_$net < 0 | rise_$net < 0 | fall_$net < 0
    let failed = failed + 1
  end
end

* end of hold in the third period
let hold_end = -1
meas tran hold_end when v(p2)=$&half fall=1 td=400n > /dev/null
if hold_end < 0
  let failed = failed + 1
end

* supply power
let supply = 1
meas tran supply avg i(Vdd) from=200n to=400n > /dev/null
if supply > 0
  let failed = failed + 1
end

if failed = 0
  let p1e_lead_ns = 1e9*(down_p1 - down_p1e)
  let p2_wait_ns = 1e9*(up_p2 - down_p1)
  let p2_lead_ns = 1e9*(min(up_p1, up_p1e) - down_p2)
  let p1e_early_rise_ns = 1e9*(up_p1 - up_p1e)
  let clk_to_p1e_ns = 1e9*(down_p1e - down_clk)
  let skew_p1 = max(abs(up_p1 - down_p1b), abs(down_p1 - up_p1b))
  let skew_p1e = max(abs(up_p1e - down_p1eb), abs(down_p1e - up_p1eb))
  let skew_p2 = max(abs(up_p2 - down_p2b), abs(down_p2 - up_p2b))
  let p1_skew_ps = 1e12*skew_p1
  let complement_skew_ns = 1e9*max(skew_p1, max(skew_p1e, skew_p2))
  let edge_p1 = max(max(rise_p1, fall_p1), max(rise_p1b, fall_p1b))
  let edge_p1e = max(max(rise_p1e, fall_p1e), max(rise_p1eb, fall_p1eb))
  let edge_p2 = max(max(rise_p2, fall_p2), max(rise_p2b, fall_p2b))
  let edge_ns = 1e9*max(edge_p1, max(edge_p1e, edge_p2))
  let track_ns = 1e9*(down_p1 - up_p1)
  let hold_ns = 1e9*(hold_end - up_p2)
  let clkgen_uw = -1e6*supply*v(vdd)[0]
  print p1e_lead_ns p2_wait_ns p2_lead_ns p1e_early_rise_ns clk_to_p1e_ns p1_skew_ps complement_skew_ns edge_ns track_ns hold_ns clkgen_uw
else
  echo "error: $&failed measure group(s) failed, no figures printed"
end
.endc

.end
