kc_comparator offset search

.param period=62.5n
.param start=0 stop=0 cycles=1
.param ramp_begin=130n ramp_end={ramp_begin+cycles*period}
.param stack=0.5p plate=0.65p
.csparam period={period} vdd={vdd} ramp_begin={ramp_begin}

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* clock through the kit buffer
* the pulse is 10 ps short of half a period. With an exact 50% duty ngspice can
* stop at the second rising edge with a time step too small.
Vclock clock_source 0 pulse(0 {vddd} 20n 1n 1n 30.24n {period})
Rclock clock_source clock_in 50
Xclock clock_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* differential drive
* a quarter of the differential input d goes to each input, up on VPP and VDACN
* and down on VDACP and VNN. d holds start until ramp_begin and ramps to stop.
Vpp_ramp vpp_source common pwl(0 {start/4} {ramp_begin+1n} {start/4} {ramp_end} {stop/4})
Vdacp_ramp vdacp_source common pwl(0 {-start/4} {ramp_begin+1n} {-start/4} {ramp_end} {-stop/4})
Vdacn_ramp vdacn_source common pwl(0 {start/4} {ramp_begin+1n} {start/4} {ramp_end} {stop/4})
Vnn_ramp vnn_source common pwl(0 {-start/4} {ramp_begin+1n} {-start/4} {ramp_end} {-stop/4})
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
save v(clk) v(out) v(vpp) v(vnn) v(vdacp) v(vdacn)

* staged search, 8, 1 and 0.1 mV a cycle
* each stage starts below the bracket of the stage before and reaches further
* above it, because the ramp keeps rising while the comparator decides and a
* bracket read at the clock edges lies low.
set start_below = ( 32m 5m 0.7m )
set rate = ( 8m 1m 0.1m )
set counts = ( 9 12 16 )
set centre = 0
set stage = 1
while $stage < 4
  let start_level = $centre - $start_below[$stage]
  let stop_level = start_level + $rate[$stage]*$counts[$stage]
  let stop_time = ramp_begin + $counts[$stage]*period
  set start_level = $&start_level
  set stop_level = $&stop_level
  set stop_time = $&stop_time
  alterparam start=$start_level
  alterparam stop=$stop_level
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
* it is printed only when the last stage ends high after exactly one output
* edge, because any other bracket is not a clean threshold.
let high = v(out) gt half
let late = time gt 120n
let count = length(high)
let change = high[1,count-1] - high[0,count-2]
let out_toggles = mean(abs(change)*late[1,count-1])*(count-1)
let ends_high = high[count-1]
if abs(out_toggles - 1) lt 0.5 and ends_high
  let offset_mv = (node_hit + node_miss)/2*1e3
  let resolution_mv = (node_hit - node_miss)*1e3
  echo "offset_mv = $&offset_mv"
  echo "resolution_mv = $&resolution_mv"
else
  echo "offset search failed with $&out_toggles output edges in the last stage"
end
.endc

.end
