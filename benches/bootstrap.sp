kc_bootstrap block bench

* supplies
vdda vdda 0 pwl 0 0 50n {vdd}
vddr vddr 0 pwl 0 0 50n {vdd}
vddd vddd 0 pwl 0 0 50n {vddd}

* pixel column, 2 kohm source follower with 5 ns edges
* levels: 0.2 V in w1 and w2, 1.6 V in w3 and w4, 0.9 V in w5 and w6, 0.6 V in w7,
* then a 1 V step at the start of w8
vsource source 0 pwl 0 0.2 512.5n 0.2 517.5n 1.6 2012.5n 1.6 2017.5n 0.2
+ 3000n 0.2 3005n 0.9 3512.5n 0.9 3517.5n 0.6 3762.5n 0.6 3767.5n 1.6
rsource source vin 2k

* phase clock through 50 ohm and a kit delay cell, windows w1 to w8 of 93.75 ns
vclock clock 0 pwl 0 0
+ 200n 0 201n {vddd} 293.75n {vddd} 294.75n 0
+ 387.5n 0 388.5n {vddd} 481.25n {vddd} 482.25n 0
+ 1700n 0 1701n {vddd} 1793.75n {vddd} 1794.75n 0
+ 1887.5n 0 1888.5n {vddd} 1981.25n {vddd} 1982.25n 0
+ 3200n 0 3201n {vddd} 3293.75n {vddd} 3294.75n 0
+ 3387.5n 0 3388.5n {vddd} 3481.25n {vddd} 3482.25n 0
+ 3575n 0 3576n {vddd} 3668.75n {vddd} 3669.75n 0
+ 3762.5n 0 3763.5n {vddd} 3856.25n {vddd} 3857.25n 0
rclock clock clockin 50
xdelay clockin 0 0 vddd vddd phi sky130_fd_sc_hd__dlygate4sd3_1

* block under test with its four input plates
xdut vin vin phi out1 out2 out3 out4 vdda 0 kc_bootstrap
xplate1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xplate2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xplate3 out3 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xplate4 out4 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
cwire1 out1 0 20f
cwire2 out2 0 20f
cwire3 out3 0 20f
cwire4 out4 0 20f

* on-resistance copy: 16 kohm on its first plate draws 0.1 mA, so its input sits near 1.6 V
vsourcer sourcer 0 1.8
rsourcer sourcer vinr 2k
xdelayr clockin 0 0 vddd vddd phir sky130_fd_sc_hd__dlygate4sd3_1
xron vinr vinr phir outr1 outr2 outr3 outr4 vddr 0 kc_bootstrap
xplater1 outr1 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xplater2 outr2 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xplater3 outr3 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xplater4 outr4 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
cwirer1 outr1 0 20f
cwirer2 outr2 0 20f
cwirer3 outr3 0 20f
cwirer4 outr4 0 20f
rload outr1 0 16k

.control
save vin out1 out2 out3 out4 vinr outr1 vdda vdda#branch phi xdut.bottom xdut.delay
+ xdut.gate xdut.kick xdut.off xdut.offmid xdut.pass xdut.phib xdut.ready xdut.stack
+ xdut.supply xdut.top
tran 0.1n 3950n 0 0.5n

* gate drive over the three steady levels
let vgs = v(xdut.gate) - v(vin)
meas tran vgs_min_low min vgs from=397.5n to=481.25n > /dev/null
meas tran vgs_max_low max vgs from=397.5n to=481.25n > /dev/null
meas tran vgs_min_high min vgs from=1897.5n to=1981.25n > /dev/null
meas tran vgs_max_high max vgs from=1897.5n to=1981.25n > /dev/null
meas tran vgs_min_mid min vgs from=3397.5n to=3481.25n > /dev/null
meas tran vgs_max_mid max vgs from=3397.5n to=3481.25n > /dev/null
let vgs_min = min(vgs_min_low, min(vgs_min_high, vgs_min_mid))
let vgs_max = max(vgs_max_low, max(vgs_max_high, vgs_max_mid))

* step of the held plate at switch-off
meas tran track_low find v(out1) at=481.25n > /dev/null
meas tran held_low find v(out1) at=501.25n > /dev/null
meas tran track_high find v(out1) at=1981.25n > /dev/null
meas tran held_high find v(out1) at=2001.25n > /dev/null
meas tran track_mid find v(out1) at=3481.25n > /dev/null
meas tran held_mid find v(out1) at=3501.25n > /dev/null
let step_low = held_low - track_low
let step_high = held_high - track_high
let step_mid = held_mid - track_mid
let step_top = max(step_low, max(step_high, step_mid))
let step_bottom = min(step_low, min(step_high, step_mid))
let injection_spread = 1e3 * (step_top - step_bottom)
let injection = 1e3 * max(abs(step_top), abs(step_bottom))

* hold droop with 1.4 V across the open switches, both directions
meas tran droop_low_start find v(out1) at=600n > /dev/null
meas tran droop_low_end find v(out1) at=1600n > /dev/null
meas tran droop_high_start find v(out1) at=2100n > /dev/null
meas tran droop_high_end find v(out1) at=2990n > /dev/null
let droop = 1e3 * max(abs(droop_low_end - droop_low_start), abs(droop_high_end - droop_high_start))

* settling after a 1 V step
meas tran settled find v(out1) at=3876.25n > /dev/null
let settle_error = 1e3 * abs(settled - 1.6)

* on-resistance at the end of w4
meas tran ron_in find v(vinr) at=1980n > /dev/null
meas tran ron_out find v(outr1) at=1980n > /dev/null
let ron = (ron_in - ron_out) * 16e3 / ron_out

* booster energy over one window and the hold that follows
let power = -v(vdda) * i(vdda)
meas tran energy_low integ power from=387.5n to=575n > /dev/null
meas tran energy_high integ power from=1887.5n to=2075n > /dev/null
meas tran energy_mid integ power from=3387.5n to=3575n > /dev/null
let energy = 1e12 * max(energy_low, max(energy_high, energy_mid))

* largest voltage between two terminals of any device once the supplies are up, the same
* outside the 3 ns that follow each PHI step, and the longest time one pair spends above
* vdda + 0.1 V, summed over the 16 steps
* The pairs are the gate, drain and source pairs of every device in the cell, so the list
* must follow any change of its internal nodes.
let steady = time gt 150e-9
foreach edge 200 293.75 387.5 481.25 1700 1793.75 1887.5 1981.25 3200 3293.75 3387.5 3481.25
+ 3575 3668.75 3762.5 3856.25
  let steady = steady * ((time lt $edge * 1e-9) + (time gt ($edge + 3) * 1e-9))
end
let stress = 0
let stress_steady = 0
let over_longest = 0
foreach pair v(out1)-v(vin) v(out1)-v(xdut.gate) v(out2)-v(vin) v(out2)-v(xdut.gate)
+ v(out3)-v(vin) v(out3)-v(xdut.gate) v(out4)-v(vin) v(out4)-v(xdut.gate) v(phi)-v(vdda)
+ v(phi) v(phi)-v(xdut.bottom) v(phi)-v(xdut.kick) v(phi)-v(xdut.off) v(phi)-v(xdut.offmid)
+ v(phi)-v(xdut.phib) v(vdda)-v(xdut.delay) v(vdda)-v(xdut.gate) v(vdda)-v(xdut.kick)
+ v(vdda)-v(xdut.off) v(vdda)-v(xdut.offmid) v(vdda)-v(xdut.pass) v(vdda)-v(xdut.phib)
+ v(vdda)-v(xdut.ready) v(vdda)-v(xdut.stack) v(vdda)-v(xdut.supply) v(vin)-v(xdut.bottom)
+ v(vin)-v(xdut.gate) v(xdut.bottom) v(xdut.delay) v(xdut.off) v(xdut.phib) v(xdut.ready)
+ v(xdut.stack) v(xdut.bottom)-v(xdut.gate) v(xdut.bottom)-v(xdut.kick)
+ v(xdut.bottom)-v(xdut.off) v(xdut.bottom)-v(xdut.pass) v(xdut.bottom)-v(xdut.top)
+ v(xdut.delay)-v(xdut.off) v(xdut.delay)-v(xdut.offmid) v(xdut.delay)-v(xdut.phib)
+ v(xdut.gate)-v(xdut.pass) v(xdut.gate)-v(xdut.stack) v(xdut.gate)-v(xdut.supply)
+ v(xdut.gate)-v(xdut.top) v(xdut.kick)-v(xdut.pass) v(xdut.off)-v(xdut.offmid)
+ v(xdut.off)-v(xdut.ready) v(xdut.pass)-v(xdut.phib) v(xdut.pass)-v(xdut.top)
+ v(xdut.phib)-v(xdut.stack) v(xdut.ready)-v(xdut.supply) v(xdut.supply)-v(xdut.top)
  let across = vecmax(abs($pair) * (time gt 150e-9))
  let across_steady = vecmax(abs($pair) * steady)
  let over = (abs($pair) gt (v(vdda) + 0.1)) * (time gt 150e-9)
  meas tran over_time integ over from=150n to=3950n > /dev/null
  if over_time > over_longest
    let over_longest = over_time
  end
  if across > stress
    let stress = across
    set stress_pair = "$pair"
  end
  if across_steady > stress_steady
    let stress_steady = across_steady
    set steady_pair = "$pair"
  end
end
let over_ns = 1e9 * over_longest
echo "largest terminal voltage across $stress_pair, away from the edges across $steady_pair"

echo "vgs_min_v = $&vgs_min"
echo "vgs_max_v = $&vgs_max"
echo "settle_error_mv = $&settle_error"
echo "ron_ohm = $&ron"
echo "ron_vin_v = $&ron_in"
echo "injection_mv = $&injection"
echo "injection_spread_mv = $&injection_spread"
echo "droop_mv = $&droop"
echo "stress_v = $&stress"
echo "stress_steady_v = $&stress_steady"
echo "overstress_ns = $&over_ns"
echo "energy_pj = $&energy"
.endc

.end
