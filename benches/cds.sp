keelcolumn cds: VRST swept at a fixed DeltaV

.option interp
.include ../netlists/kc_logic.spice
.include frame_harness.spice

* 0 dB, DeltaV = 0.25 V, VRST 1.2 to 1.5 V
vgain2 GAIN2 0 0
vgain1 GAIN1 0 {vddd}
vgain0 GAIN0 0 0
vpix PIXEL 0 pwl(0 1.2
+ 281.25n 1.2 286.25n 0.95 1156.25n 0.95 1161.25n 1.3
+ 1281.25n 1.3 1286.25n 1.05 2156.25n 1.05 2161.25n 1.4
+ 2281.25n 1.4 2286.25n 1.15 3156.25n 1.15 3161.25n 1.5
+ 3281.25n 1.5 3286.25n 1.25 4156.25n 1.25 4161.25n 1.5)

.save v(xadc.xboostr.gate) v(xadc.xboosts.gate) v(VIN)
.tran 1n 4.2875u
.control
run
wrdata frames.txt v(xadc.xboostr.gate) v(xadc.xboosts.gate) v(VIN) v(PIXEL) v(DRDY) v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
.endc
.end
