keelcolumn power: analog supply, VREF and VCM over two frames at 1 MS/s

.include ../netlists/kc_logic.spice
.include frame_harness.spice

* 0 dB, DeltaV = 0.25 V, frames 1 and 2 measured
vgain2 GAIN2 0 0
vgain1 GAIN1 0 {vddd}
vgain0 GAIN0 0 0
vpix PIXEL 0 pwl(0 1.35
+ 281.25n 1.35 286.25n 1.1 1156.25n 1.1 1161.25n 1.35
+ 1281.25n 1.35 1286.25n 1.1 2156.25n 1.1 2161.25n 1.35
+ 2281.25n 1.35 2286.25n 1.1 3156.25n 1.1 3161.25n 1.35)

.tran 1n 3.2875u 0 {maxstep}
.save i(vdda) i(vref) i(vcm) v(vdda_source) v(vref_source) v(vcm_source)
.control
run
let vdda_watts = -v(vdda_source)*i(vdda)
let vref_watts = -v(vref_source)*i(vref)
let vcm_watts = -v(vcm_source)*i(vcm)
meas tran vdda_joules integ vdda_watts from=1.1875u to=3.1875u
meas tran vref_joules integ vref_watts from=1.1875u to=3.1875u
meas tran vcm_joules integ vcm_watts from=1.1875u to=3.1875u
let analog_uw = (vdda_joules + vref_joules + vcm_joules) / 2e-6 * 1e6
print analog_uw
.endc
.end
