keelcolumn ends: dark pixels at every gain, the top of the +6 dB range and an over-range pixel

.option interp
.include ../netlists/kc_logic.spice
.include frame_harness.spice

* +6 dB: dark, 90 % of full scale, DeltaV = 1.0 V; then dark at 0 dB and at -6 dB
vgain2 GAIN2 0 pwl(0 {vddd} 3167.5n {vddd} 3168.5n 0)
vgain1 GAIN1 0 pwl(0 0 3167.5n 0 3168.5n {vddd} 4167.5n {vddd} 4168.5n 0)
vgain0 GAIN0 0 pwl(0 0 4167.5n 0 4168.5n {vddd})
vpix PIXEL 0 pwl(0 1.35
+ 281.25n 1.35 286.25n 1.35 1156.25n 1.35 1161.25n 1.35
+ 1281.25n 1.35 1286.25n 1.125 2156.25n 1.125 2161.25n 1.5
+ 2281.25n 1.5 2286.25n 0.5 3156.25n 0.5 3161.25n 1.35)

.tran 1n 5.2875u 0 {maxstep}
.control
run
wrdata frames.txt v(PIXEL) v(DRDY) v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
.endc
.end
