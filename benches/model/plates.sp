keelcolumn model: small-signal capacitance of every sampler plate with its switches open

* both samplers and both boosters as in the converter with the comparator in reset on their
* outputs, every switch open, every plate held at one level; one plate at a time carries 1 V of
* ac and its source current gives the capacitance from that plate to every other net. The
* levels span the plates' swing, and the mean of the three stands for the charge over a frame's steps.
.param plate_level=0.5 pixel=1.35

vdda VDDA 0 {vdd}
vref VREF 0 0.5
vpixel VIN 0 {pixel}
voff OFF 0 0

xboostr VIN VIN OFF S1I_P S1II_P S2I_N S2II_N VDDA 0 kc_bootstrap
xbooste VIN VIN OFF S2I_P S2II_P S1I_N S1II_N VDDA 0 kc_bootstrap
xsamplep S1I_P S2I_P S1II_P S2II_P B1I_P B1II_P T2II_P OUT_P 0 OFF OFF OFF OFF OFF OFF OFF OFF OFF VDDA 0 kc_sampler
xsamplen S1I_N S2I_N S1II_N S2II_N B1I_N B1II_N T2II_N OUT_N VREF OFF OFF OFF OFF OFF OFF OFF OFF OFF VDDA 0 kc_sampler

vdacp VDACP 0 0.25
vdacn VDACN 0 0.25
xcomp OUT_P VDACP VDACN OUT_N OFF COUT VDDA 0 kc_comparator

vs1i_p S1I_P 0 {plate_level}
vs2i_p S2I_P 0 {plate_level}
vs1ii_p S1II_P 0 {plate_level}
vs2ii_p S2II_P 0 {plate_level}
vb1i_p B1I_P 0 {plate_level}
vb1ii_p B1II_P 0 {plate_level}
vt2ii_p T2II_P 0 {plate_level}
vout_p OUT_P 0 {plate_level}
vs1i_n S1I_N 0 {plate_level}
vs2i_n S2I_N 0 {plate_level}
vs1ii_n S1II_N 0 {plate_level}
vs2ii_n S2II_N 0 {plate_level}
vb1i_n B1I_N 0 {plate_level}
vb1ii_n B1II_N 0 {plate_level}
vt2ii_n T2II_N 0 {plate_level}
vout_n OUT_N 0 {plate_level}

* one unit of the sampler's capacitors, for the MIM capacitance at the corner
xmim_probe mim_top 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
vmim_probe mim_top 0 0.5

* one switch of each kind, closed, with both terminals at the plate level
xprobe_nfet probe_d GATE probe_s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprobe_lvt probe_d GATE probe_s 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
vgate GATE 0 {vdd}
vprobe_d probe_d 0 {plate_level}
vprobe_s probe_s 0 {plate_level}

* the grounding switch at 10 mV, for its on-resistance
xground_switch ground_d GATE 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vground_d ground_d 0 10m

.control
op
let vth_nfet = @m.xprobe_nfet.msky130_fd_pr__nfet_01v8[vth]
let vth_lvt = @m.xprobe_lvt.msky130_fd_pr__nfet_01v8_lvt[vth]
let cox_nfet = @m.xprobe_nfet.msky130_fd_pr__nfet_01v8[cgg]/(4*0.15)
let cox_lvt = @m.xprobe_lvt.msky130_fd_pr__nfet_01v8_lvt[cgg]/(8*0.15)
let ground_ohm = 10m/abs(i(vground_d))
echo "vth_nfet = $&vth_nfet"
echo "vth_lvt = $&vth_lvt"
echo "cox_nfet = $&cox_nfet"
echo "cox_lvt = $&cox_lvt"
echo "ground_ohm = $&ground_ohm"

alter vmim_probe acmag=1
ac lin 1 1meg 1meg
let farads = abs(imag(i(vmim_probe)))/(2*pi*1meg)
echo "mim_unit = $&farads"
alter vmim_probe acmag=0

set plates = ( s1i_p s2i_p s1ii_p s2ii_p b1i_p b1ii_p t2ii_p out_p s1i_n s2i_n s1ii_n s2ii_n b1i_n b1ii_n t2ii_n out_n )
set levels = ( 0.1 0.5 0.9 )
foreach level $levels
  alterparam plate_level=$level
  reset
  foreach plate $plates
    alter v$plate acmag=1
    ac lin 1 1meg 1meg
    let farads = abs(imag(i(v$plate)))/(2*pi*1meg)
    echo "plate_$plate = $&farads"
    alter v$plate acmag=0
  end
end
.endc
.end
