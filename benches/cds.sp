keelcolumn cds: VRST swept at a fixed DeltaV, after a first frame near the top of the range

.option interp
.include ../netlists/kc_logic.spice
.include frame_harness.spice

* its figures at 0.125 ns equal those at 0.0625 ns at tt and ss_cold; at 0.5 ns first_frame read a code less at tt
.param maxstep=0.125n

* 0 dB: DeltaV = 0.45 V twice at VRST = 1.35 V, then DeltaV = 0.25 V at VRST 1.2 to 1.5 V
vgain2 GAIN2 0 0
vgain1 GAIN1 0 {vddd}
vgain0 GAIN0 0 0
vpix PIXEL 0 pwl(0 1.35
+ 281.25n 1.35 286.25n 0.9 1156.25n 0.9 1161.25n 1.35
+ 1281.25n 1.35 1286.25n 0.9 2156.25n 0.9 2161.25n 1.2
+ 2281.25n 1.2 2286.25n 0.95 3156.25n 0.95 3161.25n 1.3
+ 3281.25n 1.3 3286.25n 1.05 4156.25n 1.05 4161.25n 1.4
+ 4281.25n 1.4 4286.25n 1.15 5156.25n 1.15 5161.25n 1.5
+ 5281.25n 1.5 5286.25n 1.25 6156.25n 1.25 6161.25n 1.5)

.tran 1n 6.2875u 0 {maxstep}
.control
run
wrdata frames.txt v(PIXEL) v(DRDY) v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
.endc
.end
