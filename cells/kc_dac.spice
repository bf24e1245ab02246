.subckt kc_dac TOP LOW B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 RST MCA MCB STEP VREF VCM BASE VDDA VSSA

* bottom-plate switches
xinv9p P9B B9 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for the ground switch
xinv9n P9B B9 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xref9 P9 B9 VREF VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units settle to 0.1 LSB well inside the 31 ns low half
xgnd9 P9 P9B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the reference switch
xinv8p P8B B8 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for the ground switch
xinv8n P8B B8 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xref8 P8 B8 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 units
xgnd8 P8 P8B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the reference switch
xinv7p P7B B7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for the ground switch
xinv7n P7B B7 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xref7 P7 B7 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgnd7 P7 P7B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the reference switch
xinv6p P6B B6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for the ground switch
xinv6n P6B B6 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xref6 P6 B6 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgnd6 P6 P6B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the reference switch
xinv5p P5B B5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for the ground switch
xinv5n P5B B5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xref5 P5 B5 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgnd5 P5 P5B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the reference switch

xinv4p P4B B4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for the ground switch
xinv4n P4B B4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xref4 P4 B4 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgnd4 P4 P4B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the reference switch
xinv3p P3B B3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for the ground switch
xinv3n P3B B3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xref3 P3 B3 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgnd3 P3 P3B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the reference switch
xinv2p P2B B2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for the ground switch
xinv2n P2B B2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xref2 P2 B2 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgnd2 P2 P2B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the reference switch
xinv1p P1B B1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for the ground switch
xinv1n P1B B1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xref1 P1 B1 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgnd1 P1 P1B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the reference switch
xinv0p P0B B0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for the ground switch
xinv0n P0B B0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xref0 P0 B0 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgnd0 P0 P0B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the reference switch

* msb array, one unit an instance so that each draws its own mismatch
xu9_0 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 4 um square, 34 fF: kT/C and a small comparator load against the array
xu9_1 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu9_2 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu9_3 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu9_4 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu9_5 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu9_6 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu9_7 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu9_8 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu9_9 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu9_10 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu9_11 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu9_12 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu9_13 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu9_14 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu9_15 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu8_0 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu8_1 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu8_2 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu8_3 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu8_4 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu8_5 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu8_6 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu8_7 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu7_0 TOP P7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu7_1 TOP P7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu7_2 TOP P7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu7_3 TOP P7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu6_0 TOP P6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu6_1 TOP P6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu5_0 TOP P5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* lsb array
xu4_0 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4_1 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4_2 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4_3 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4_4 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4_5 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4_6 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4_7 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4_8 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4_9 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4_10 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4_11 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4_12 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4_13 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4_14 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4_15 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu3_0 LOW P3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu3_1 LOW P3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu3_2 LOW P3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu3_3 LOW P3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu3_4 LOW P3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu3_5 LOW P3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu3_6 LOW P3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu3_7 LOW P3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu2_0 LOW P2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu2_1 LOW P2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu2_2 LOW P2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu2_3 LOW P2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu1_0 LOW P1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu1_1 LOW P1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu0_0 LOW P0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xuterm LOW BASE sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ termination, at the complement level on the n side through BASE
xbridge TOP LOW sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07 $ 32/31 unit corrected for 5 fF on the lsb top plate, from model/kcmodel/estimate.py

* top-plate reset
xrsttop TOP RST VCM VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum: a small junction on the comparator input
xrstlow LOW RST VCM VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the top

* gain match
xmca TOP MCA NA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small junction on the top plate
xcma NA FAR sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 23 fF: 0 dB against -6 dB stacking loss, from model/kcmodel/estimate.py
xmcb TOP MCB NB VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the 0 dB switch
xcmb NB FAR sky130_fd_pr__cap_mim_m3_1 w=6.18 l=6.18 $ 80 fF: +6 dB against 0 dB stacking loss, from model/kcmodel/estimate.py
xstepinvp STEPB STEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xstepinvn STEPB STEP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xfarbase FAR STEP BASE VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.1 pF to move in 31 ns
xfarcm FAR STEPB VCM VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the base switch

.ends kc_dac
