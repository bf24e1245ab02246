keelcolumn model: the reset window's end while the pixel steps to its signal level

* the RST booster with both samplers as plates, the grounding switches and the booster
* released from one logic edge through the converter's kit cells, and the pixel's 5 ns edge
* starting half an edge before the clock's midpoint, as in the frame benches. Half cycle 2
* ends at 190 ns; the held charge of C1 on the p side and C2 on the n side is read 60 ns later.
.param step=0 vrst=1.35 edge=190n

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vref VREF 0 0.5
vpixel pixel 0 pwl(0 {vrst} {edge-0.5n} {vrst} {edge+4.5n} {vrst-step})
rpixel pixel VIN 2k
cvin VIN 0 20f

* logic outputs: 50 ps in the sequencer, 100 ps edges at the bridge
vwindow L_WINDOW 0 pwl(0 0 100n 0 100.1n {vddd} {edge+50p} {vddd} {edge+150p} 0)
vhigh L_HIGH 0 {vddd}
xkphir L_WINDOW 0 0 VDDD VDDD PHIR sky130_fd_sc_hd__dlygate4sd3_1
xkg1p L_WINDOW 0 0 VDDD VDDD G1P sky130_fd_sc_hd__buf_2
xkgpr L_WINDOW 0 0 VDDD VDDD GPR sky130_fd_sc_hd__buf_2
xkgps L_HIGH 0 0 VDDD VDDD GPS sky130_fd_sc_hd__buf_2
xkg1n L_HIGH 0 0 VDDD VDDD G1N sky130_fd_sc_hd__buf_2
voff OFF 0 0

xboostr VIN VIN PHIR S1I_P S1II_P S2I_N S2II_N VDDA 0 kc_bootstrap
xboosts VIN VIN OFF S2I_P S2II_P S1I_N S1II_N VDDA 0 kc_bootstrap
xsamplep S1I_P S2I_P S1II_P S2II_P B1I_P B1II_P T2II_P VPP 0 G1P GPS OFF OFF OFF OFF OFF OFF OFF VDDA 0 kc_sampler
xsamplen S1I_N S2I_N S1II_N S2II_N B1I_N B1II_N T2II_N VNN VREF G1N GPR OFF OFF OFF OFF OFF OFF OFF VDDA 0 kc_sampler
cvpp VPP 0 22f
cvnn VNN 0 22f

.control
save S1I_P B1I_P S2I_N VNN VIN
set steps = ( 0 0.4 )
set index = 0
foreach level $steps
  alterparam step=$level
  reset
  tran 0.05n 250n 0 0.05n
  let c1 = v(S1I_P) - v(B1I_P)
  let c2 = v(S2I_N) - v(VNN)
  meas tran held_p find c1 at=250n > /dev/null
  meas tran held_n find c2 at=250n > /dev/null
  echo "step_$index = $level"
  echo "held_p_$index = $&held_p"
  echo "held_n_$index = $&held_n"
  let index = $index + 1
  set index = $&index
end
.endc
.end
