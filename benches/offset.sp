keelcolumn offset: a mid-scale frame at 0 dB, for the mismatch run and the booster check

.option interp
.include ../netlists/kc_logic.spice
.include frame_harness.spice

* 0 dB at DeltaV = 0.25 V
vgain2 GAIN2 0 0
vgain1 GAIN1 0 {vddd}
vgain0 GAIN0 0 0
vpix PIXEL 0 pwl(0 1.35
+ 281.25n 1.35 286.25n 1.1 1156.25n 1.1 1161.25n 1.35)

.save v(xadc.xboostr.gate) v(xadc.xboosts.gate) v(VIN)
.tran 1n 1.2875u 0 {maxstep}
.control
run
wrdata frames.txt v(xadc.xboostr.gate) v(xadc.xboosts.gate) v(VIN) v(PIXEL) v(DRDY) v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
.endc
.end
