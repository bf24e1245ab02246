kc_comparator block testbench

.param period=62.5n clock_high={vddd}
.param lead=0 start=0 stop=0 finish=0 cycles=1 level=0.25 step=0
.param ramp_begin=130n ramp_end={ramp_begin+cycles*period}
.param stack=0.5p plate=0.65p
.csparam period={period} vdd={vdd} stack={stack} ramp_begin={ramp_begin}

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* clock through the kit buffer
* the pulse is 10 ps short of half a period. With an exact 50% duty ngspice can
* stop at the second rising edge with a time step too small.
Vclock clock_source 0 pulse(0 {clock_high} 20n 1n 1n 30.24n {period})
Rclock clock_source clock_in 50
Xclock clock_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* differential drive
* a quarter of the differential input d goes to each input, up on VPP and VDACN and down on VDACP and VNN.
* d holds lead until ramp_begin, ramps from start to stop over the given cycles, then holds finish.
* VPP alone also takes level and one step down and back up in two reset halves.
Vpp_level pp_level 0 {level}
Vpp_step pp_stepped pp_level pwl(0 0 243.5n 0 263.5n {-step} 306n {-step} 326n 0)
Vpp_ramp vpp_source pp_stepped pwl(0 {lead/4} {ramp_begin} {lead/4} {ramp_begin+1n} {start/4} {ramp_end} {stop/4} {ramp_end+1n} {finish/4})
Vdacp_ramp vdacp_source common pwl(0 {-lead/4} {ramp_begin} {-lead/4} {ramp_begin+1n} {-start/4} {ramp_end} {-stop/4} {ramp_end+1n} {-finish/4})
Vdacn_ramp vdacn_source common pwl(0 {lead/4} {ramp_begin} {lead/4} {ramp_begin+1n} {start/4} {ramp_end} {stop/4} {ramp_end+1n} {finish/4})
Vnn_ramp vnn_source common pwl(0 {-lead/4} {ramp_begin} {-lead/4} {ramp_begin+1n} {-start/4} {ramp_end} {-stop/4} {ramp_end+1n} {-finish/4})
Vcommon common 0 0.25

* floating sources
* sampled stacks drive VPP and VNN, DAC top plates drive VDACP and VDACN. The
* 1 Gohm paths only set the operating point.
Rpp_drive vpp_source pp_drive 100
Rnn_drive vnn_source nn_drive 100
Rdacp_drive vdacp_source dacp_drive 100
Rdacn_drive vdacn_source dacn_drive 100
Cpp pp_drive vpp {stack}
Cnn nn_drive vnn {stack}
Cdacp dacp_drive vdacp {plate}
Cdacn dacn_drive vdacn {plate}
Rpp pp_drive vpp 1g
Rnn nn_drive vnn 1g
Rdacp dacp_drive vdacp 1g
Rdacn dacn_drive vdacn 1g

Xdut vpp vdacp vdacn vnn clk out vdda 0 kc_comparator
Xload out 0 0 vddd vddd out_buffered sky130_fd_sc_hd__buf_1

.control
save v(clk) v(out) v(vpp) v(vnn) v(vdacp) v(vdacn) v(vpp_source) v(vnn_source) v(vdacp_source) v(vdacn_source) i(vdda) i(vpp_step)

* coarse ramp, 2 mV a cycle
alterparam lead=-32m
alterparam start=-32m
alterparam stop=32m
alterparam finish=32m
alterparam cycles=32
reset
tran 50p 2.3u
let half = vdd/2
meas tran t_edge0 when v(clk)=$&half rise=1
meas tran t_flip when v(out)=$&half rise=1 td=120n
let t_hit = t_edge0 + floor((t_flip - t_edge0)/period)*period
let t_miss = t_hit - period
let node = v(vpp) - v(vnn) - v(vdacp) + v(vdacn)
let source = v(vpp_source) - v(vnn_source) - v(vdacp_source) + v(vdacn_source)
meas tran node_hit find node at=$&t_hit
meas tran node_miss find node at=$&t_miss
let centre = (node_hit + node_miss)/2
set centre = $&centre
let t_early = t_edge0 + 2*period - 1n
let t_late = t_early + 28*period
meas tran node_early find node at=$&t_early
meas tran node_late find node at=$&t_late
meas tran source_early find source at=$&t_early
meas tran source_late find source at=$&t_late
let divider = (node_late - node_early)/(source_late - source_early)
set divider = $&divider
let t_energy0 = t_edge0 + 2*period - 15n
let t_energy1 = t_energy0 + 28*period
meas tran charge integ i(vdda) from=$&t_energy0 to=$&t_energy1
let energy_pj = -charge*vdd/28*1e12
set energy_pj = $&energy_pj

* fine stages, 0.5 and 0.1 mV a cycle
* each stage starts below the bracket of the stage before and reaches further
* above it, because the ramp keeps rising while the comparator decides and a
* bracket read at the clock edges lies low.
set start_below = ( 1.4m 0.5m )
set rate = ( 0.5m 0.1m )
set counts = ( 7 12 )
set stage = 1
while $stage < 3
  let start_level = $centre - $start_below[$stage]
  let stop_level = start_level + $rate[$stage]*$counts[$stage]
  let stop_time = ramp_begin + $counts[$stage]*period
  set start_level = $&start_level
  set stop_level = $&stop_level
  set stop_time = $&stop_time
  alterparam lead=$start_level
  alterparam start=$start_level
  alterparam stop=$stop_level
  alterparam finish=$stop_level
  alterparam cycles=$counts[$stage]
  reset
  tran 50p $stop_time

  let half = vdd/2
  let node = v(vpp) - v(vnn) - v(vdacp) + v(vdacn)
  meas tran t_edge0 when v(clk)=$&half rise=1
  meas tran t_flip when v(out)=$&half rise=1 td=120n
  let t_hit = t_edge0 + floor((t_flip - t_edge0)/period)*period
  let t_miss = t_hit - period
  meas tran node_hit find node at=$&t_hit
  meas tran node_miss find node at=$&t_miss
  let centre = (node_hit + node_miss)/2
  set centre = $&centre

  let stage = $stage + 1
  set stage = $&stage
end

* the offset is the node input halfway between the last 0 and the first 1
let source = v(vpp_source) - v(vnn_source) - v(vdacp_source) + v(vdacn_source)
meas tran source_hit find source at=$&t_hit
meas tran source_miss find source at=$&t_miss
let offset_mv = (node_hit + node_miss)/2*1e3
let resolution_mv = (node_hit - node_miss)*1e3
set offset_mv = $&offset_mv
set resolution_mv = $&resolution_mv
let high = v(out) gt half
let late = time gt 120n
let count = length(high)
let change = high[1,count-1] - high[0,count-2]
let out_toggles = mean(abs(change)*late[1,count-1])*(count-1)
set out_toggles = $&out_toggles
let threshold = (source_hit + source_miss)/2
let low = threshold - 1m/$divider
let above = threshold + 0.1m/$divider
let below = threshold - 0.1m/$divider
set low = $&low
set above = $&above
set below = $&below

* delay at 0.1 mV either side of the threshold
* the input capacitance attenuates the step from lead to the test level, so a
* first pass reads the nodes and trims the drive.
alterparam lead=$low
alterparam start=$above
alterparam stop=$above
alterparam finish=$below
alterparam cycles=1
reset
tran 50p 260n
let half = vdd/2
let node = v(vpp) - v(vnn) - v(vdacp) + v(vdacn)
meas tran t_edge2 when v(clk)=$&half rise=3
let t_before2 = t_edge2 - 0.5n
let t_before3 = t_edge2 + period - 0.5n
meas tran node_above find node at=$&t_before2
meas tran node_below find node at=$&t_before3
let above = $above + ($offset_mv*1m + 0.1m - node_above)/$divider
let below = $below + ($offset_mv*1m - 0.1m - node_below)/$divider
set above = $&above
set below = $&below

alterparam start=$above
alterparam stop=$above
alterparam finish=$below
reset
tran 50p 260n
let half = vdd/2
let node = v(vpp) - v(vnn) - v(vdacp) + v(vdacn)
meas tran t_edge2 when v(clk)=$&half rise=3
meas tran t_edge3 when v(clk)=$&half rise=4
let t_before2 = t_edge2 - 0.5n
let t_before3 = t_edge3 - 0.5n
meas tran node_above find node at=$&t_before2
meas tran node_below find node at=$&t_before3
meas tran t_rise when v(out)=$&half rise=1 td=$&t_edge2
meas tran t_fall when v(out)=$&half fall=1 td=$&t_edge3
let overdrive_rise_mv = node_above*1e3 - $offset_mv
let overdrive_fall_mv = $offset_mv - node_below*1e3
set overdrive_rise_mv = $&overdrive_rise_mv
set overdrive_fall_mv = $&overdrive_fall_mv
let delay_rise_ns = (t_rise - t_edge2)*1e9
let delay_fall_ns = (t_fall - t_edge3)*1e9
let delay_ns = (delay_rise_ns + delay_fall_ns + abs(delay_rise_ns - delay_fall_ns))/2
set delay_ns = $&delay_ns
set delay_rise_ns = $&delay_rise_ns
set delay_fall_ns = $&delay_fall_ns

* memory, threshold after a decision at +0.4 V and after one at -0.4 V
* the first two decisions take the preset and the third a trial level, bisected
* over 8 mV in ten runs. The input capacitance keeps about 2% of the preset step
* from the nodes, so the trial drive is offset to centre the window on the
* offset at the nodes, where the thresholds are read.
set memory_failed = 0
foreach preset 400m -400m
  let centre = $preset + ($offset_mv*1m - $preset)/$divider
  let low_trial = centre - 4m
  let high_trial = centre + 4m
  set low_trial = $&low_trial
  set high_trial = $&high_trial
  set low_seen = 0
  set high_seen = 0
  set node_low = 0
  set node_high = 0
  set preset_wrong = 0
  set iteration = 0
  while $iteration < 10
    let trial = ($low_trial + $high_trial)/2
    set trial = $&trial
    alterparam lead=$preset
    alterparam start=$trial
    alterparam stop=$trial
    alterparam finish=$trial
    alterparam cycles=1
    reset
    tran 50p 175n

    let half = vdd/2
    let node = v(vpp) - v(vnn) - v(vdacp) + v(vdacn)
    meas tran t_trial when v(clk)=$&half rise=3
    let t_before = t_trial - 0.5n
    let t_after = t_trial + 25n
    meas tran node_trial find node at=$&t_before
    meas tran out_preset find v(out) at=$&t_before
    meas tran out_trial find v(out) at=$&t_after
    if (out_preset gt half) ne ($preset gt 0)
      set preset_wrong = 1
    end
    if out_trial gt half
      set high_trial = $trial
      set node_high = $&node_trial
      set high_seen = 1
    else
      set low_trial = $trial
      set node_low = $&node_trial
      set low_seen = 1
    end

    let iteration = $iteration + 1
    set iteration = $&iteration
  end

  if $low_seen eq 0 or $high_seen eq 0 or $preset_wrong eq 1
    set memory_failed = 1
    echo "memory search after $preset failed: low end seen $low_seen, high end seen $high_seen, preset decided wrongly $preset_wrong"
  end
  let threshold = ($node_low + $node_high)/2*1e3
  let width = ($node_high - $node_low)*1e3
  if $preset gt 0
    set threshold_after_positive_mv = $&threshold
    set width_after_positive = $&width
  else
    set threshold_after_negative_mv = $&threshold
    set width_after_negative = $&width
  end
end
let memory_mv = abs($threshold_after_positive_mv - $threshold_after_negative_mv)
let width_positive = $width_after_positive
let width_negative = $width_after_negative
let memory_resolution_mv = (width_positive + width_negative + abs(width_positive - width_negative))/2
set memory_mv = $&memory_mv
set memory_resolution_mv = $&memory_resolution_mv

* input capacitance of VPP in reset, after an evaluation
* VDACP and VNN sit 10 mV above 0.25 V and VDACN 10 mV below, so every evaluation
* decides the same way and the charge returned in both windows is the same.
alterparam lead=-40m
alterparam start=-40m
alterparam stop=-40m
alterparam finish=-40m
alterparam step=10m
alterparam level=15m
reset
tran 50p 340n
let half = vdd/2
meas tran t_fall3 when v(clk)=$&half fall=4
let a0 = t_fall3 + 1n
let a1 = t_fall3 + 29n
let b0 = a0 + period
let b1 = a1 + period
set a0 = $&a0
set a1 = $&a1
set b0 = $&b0
set b1 = $&b1
meas tran charge_a integ i(vpp_step) from=$a0 to=$a1
meas tran charge_b integ i(vpp_step) from=$b0 to=$b1
let q = (charge_a - charge_b)/2
let cl = q/(10m - q/stack)*1e15
set cl_0v_ff = $&cl

alterparam level=265m
reset
tran 50p 340n
meas tran charge_a integ i(vpp_step) from=$a0 to=$a1
meas tran charge_b integ i(vpp_step) from=$b0 to=$b1
let q = (charge_a - charge_b)/2
let cl = q/(10m - q/stack)*1e15
set cl_250mv_ff = $&cl

alterparam level=515m
reset
tran 50p 340n
meas tran charge_a integ i(vpp_step) from=$a0 to=$a1
meas tran charge_b integ i(vpp_step) from=$b0 to=$b1
let q = (charge_a - charge_b)/2
let cl = q/(10m - q/stack)*1e15
set cl_500mv_ff = $&cl

* the same with the clock held low
alterparam clock_high=0
alterparam level=15m
reset
tran 50p 340n
meas tran charge_a integ i(vpp_step) from=$a0 to=$a1
meas tran charge_b integ i(vpp_step) from=$b0 to=$b1
meas tran charge_idle integ i(vdda) from=$a0 to=$b1
let q = (charge_a - charge_b)/2
let cl = q/(10m - q/stack)*1e15
set cl_idle_0v_ff = $&cl
let idle_current_na = -charge_idle/($b1 - $a0)*1e9
set idle_current_na = $&idle_current_na

alterparam level=265m
reset
tran 50p 340n
meas tran charge_a integ i(vpp_step) from=$a0 to=$a1
meas tran charge_b integ i(vpp_step) from=$b0 to=$b1
let q = (charge_a - charge_b)/2
let cl = q/(10m - q/stack)*1e15
set cl_idle_250mv_ff = $&cl

alterparam level=515m
reset
tran 50p 340n
meas tran charge_a integ i(vpp_step) from=$a0 to=$a1
meas tran charge_b integ i(vpp_step) from=$b0 to=$b1
let q = (charge_a - charge_b)/2
let cl = q/(10m - q/stack)*1e15
set cl_idle_500mv_ff = $&cl

* figures
let cl_0v_ff = $cl_0v_ff
let cl_250mv_ff = $cl_250mv_ff
let cl_500mv_ff = $cl_500mv_ff
let cl_upper = (cl_0v_ff + cl_250mv_ff + abs(cl_0v_ff - cl_250mv_ff))/2
let cl_reset_ff = (cl_upper + cl_500mv_ff + abs(cl_upper - cl_500mv_ff))/2
echo "offset_mv = $offset_mv"
echo "resolution_mv = $resolution_mv"
echo "out_toggles = $out_toggles"
echo "delay_ns = $delay_ns"
echo "delay_rise_ns = $delay_rise_ns"
echo "delay_fall_ns = $delay_fall_ns"
echo "overdrive_rise_mv = $overdrive_rise_mv"
echo "overdrive_fall_mv = $overdrive_fall_mv"
echo "energy_pj = $energy_pj"
if $memory_failed eq 0
  echo "threshold_after_positive_mv = $threshold_after_positive_mv"
  echo "threshold_after_negative_mv = $threshold_after_negative_mv"
  echo "memory_mv = $memory_mv"
  echo "memory_resolution_mv = $memory_resolution_mv"
end
print cl_reset_ff
echo "cl_0v_ff = $cl_0v_ff"
echo "cl_250mv_ff = $cl_250mv_ff"
echo "cl_500mv_ff = $cl_500mv_ff"
echo "cl_idle_0v_ff = $cl_idle_0v_ff"
echo "cl_idle_250mv_ff = $cl_idle_250mv_ff"
echo "cl_idle_500mv_ff = $cl_idle_500mv_ff"
echo "idle_current_na = $idle_current_na"
.endc

.end
