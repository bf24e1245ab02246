keelcolumn cds_sweep: VRST swept at a fixed DeltaV after a leading frame, for the mismatch run

.option interp
.include ../netlists/kc_logic.spice
.include frame_harness.spice

* 0 dB, DeltaV = 0.25 V: VRST 1.35 V, then VRST 1.2, 1.35 and 1.5 V
* the first frame after reset reads up to a code apart from later ones, so it leads and is not judged
vgain2 GAIN2 0 0
vgain1 GAIN1 0 {vddd}
vgain0 GAIN0 0 0
vpix PIXEL 0 pwl(0 1.35
+ 281.25n 1.35 286.25n 1.1 1156.25n 1.1 1161.25n 1.2
+ 1281.25n 1.2 1286.25n 0.95 2156.25n 0.95 2161.25n 1.35
+ 2281.25n 1.35 2286.25n 1.1 3156.25n 1.1 3161.25n 1.5
+ 3281.25n 1.5 3286.25n 1.25 4156.25n 1.25 4161.25n 1.5)

.tran 1n 4.2875u 0 {maxstep}
.control
run
wrdata frames.txt v(PIXEL) v(DRDY) v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
.endc
.end
