keelcolumn convert: eight levels across the 0 dB range

.option interp
.include ../netlists/kc_logic.spice
.include frame_harness.spice

* 0 dB, levels 1/16 to 15/16 of full scale at VRST = 1.35 V
vgain2 GAIN2 0 0
vgain1 GAIN1 0 {vddd}
vgain0 GAIN0 0 0
vpix PIXEL 0 pwl(0 1.35
+ 281.25n 1.35 286.25n 1.31875 1156.25n 1.31875 1161.25n 1.35
+ 1281.25n 1.35 1286.25n 1.25625 2156.25n 1.25625 2161.25n 1.35
+ 2281.25n 1.35 2286.25n 1.19375 3156.25n 1.19375 3161.25n 1.35
+ 3281.25n 1.35 3286.25n 1.13125 4156.25n 1.13125 4161.25n 1.35
+ 4281.25n 1.35 4286.25n 1.06875 5156.25n 1.06875 5161.25n 1.35
+ 5281.25n 1.35 5286.25n 1.00625 6156.25n 1.00625 6161.25n 1.35
+ 6281.25n 1.35 6286.25n 0.94375 7156.25n 0.94375 7161.25n 1.35
+ 7281.25n 1.35 7286.25n 0.88125 8156.25n 0.88125 8161.25n 1.35)

.tran 1n 8.2875u 0 {maxstep}
.control
run
wrdata frames.txt v(PIXEL) v(DRDY) v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
.endc
.end
