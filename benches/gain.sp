keelcolumn gain: code differences at the three gains

.option interp
.include ../netlists/kc_logic.spice
.include frame_harness.spice

* DeltaV 0.05 and 0.2 V at 0 dB, +6 dB and -6 dB, in that order
vgain2 GAIN2 0 pwl(0 0 2167.5n 0 2168.5n {vddd} 4167.5n {vddd} 4168.5n 0)
vgain1 GAIN1 0 pwl(0 {vddd} 2167.5n {vddd} 2168.5n 0)
vgain0 GAIN0 0 pwl(0 0 4167.5n 0 4168.5n {vddd})
* reset level, which a row's at can move over the pixel's 1.2 to 1.5 V
.param vrst=1.35
vpix PIXEL 0 pwl(0 {vrst}
+ 281.25n {vrst} 286.25n {vrst-0.05} 1156.25n {vrst-0.05} 1161.25n {vrst}
+ 1281.25n {vrst} 1286.25n {vrst-0.2} 2156.25n {vrst-0.2} 2161.25n {vrst}
+ 2281.25n {vrst} 2286.25n {vrst-0.05} 3156.25n {vrst-0.05} 3161.25n {vrst}
+ 3281.25n {vrst} 3286.25n {vrst-0.2} 4156.25n {vrst-0.2} 4161.25n {vrst}
+ 4281.25n {vrst} 4286.25n {vrst-0.05} 5156.25n {vrst-0.05} 5161.25n {vrst}
+ 5281.25n {vrst} 5286.25n {vrst-0.2} 6156.25n {vrst-0.2} 6161.25n {vrst})

.tran 1n 6.2875u 0 {maxstep}
.control
run
wrdata frames.txt v(PIXEL) v(DRDY) v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
.endc
.end
