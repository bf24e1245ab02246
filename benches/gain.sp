keelcolumn gain: code differences at the three gains

.option interp
.include ../netlists/kc_logic.spice
.include frame_harness.spice

* DeltaV 0.05 and 0.2 V at 0 dB, +6 dB and -6 dB, in that order
vgain2 GAIN2 0 pwl(0 0 2167.5n 0 2168.5n {vddd} 4167.5n {vddd} 4168.5n 0)
vgain1 GAIN1 0 pwl(0 {vddd} 2167.5n {vddd} 2168.5n 0)
vgain0 GAIN0 0 pwl(0 0 4167.5n 0 4168.5n {vddd})
vpix PIXEL 0 pwl(0 1.35
+ 281.25n 1.35 286.25n 1.3 1156.25n 1.3 1161.25n 1.35
+ 1281.25n 1.35 1286.25n 1.15 2156.25n 1.15 2161.25n 1.35
+ 2281.25n 1.35 2286.25n 1.3 3156.25n 1.3 3161.25n 1.35
+ 3281.25n 1.35 3286.25n 1.15 4156.25n 1.15 4161.25n 1.35
+ 4281.25n 1.35 4286.25n 1.3 5156.25n 1.3 5161.25n 1.35
+ 5281.25n 1.35 5286.25n 1.15 6156.25n 1.15 6161.25n 1.35)

.tran 1n 6.2875u 0 {maxstep}
.control
run
wrdata frames.txt v(PIXEL) v(DRDY) v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
.endc
.end
