.subckt kc_dac TOP LOW B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 RST MCA MCB STEP VREF VCM BASE VDDA VSSA

* bottom-plate switches
xinv9p P9B B9 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement for the ground switch
xinv9n P9B B9 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xref9 P9 B9 VREF VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 units, 4 pF: 2.5 ns with the reference source, 0.1 LSB well inside the 31 ns low half
xgnd9 P9 P9B VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the reference switch
xinv8p P8B B8 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv8n P8B B8 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref8 P8 B8 VREF VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units, half of bit 9
xgnd8 P8 P8B VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv7p P7B B7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv7n P7B B7 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref7 P7 B7 VREF VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units
xgnd7 P7 P7B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv6p P6B B6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv6n P6B B6 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref6 P6 B6 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 units
xgnd6 P6 P6B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv5p P5B B5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv5n P5B B5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref5 P5 B5 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgnd5 P5 P5B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xinv4p P4B B4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement for the ground switch
xinv4n P4B B4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xref4 P4 B4 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the bridge divides the lsb array's load
xgnd4 P4 P4B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the reference switch
xinv3p P3B B3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3n P3B B3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref3 P3 B3 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd3 P3 P3B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p P2B B2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n P2B B2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref2 P2 B2 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd2 P2 P2B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p P1B B1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1n P1B B1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref1 P1 B1 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd1 P1 P1B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0p P0B B0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv0n P0B B0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref0 P0 B0 VREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd0 P0 P0B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* msb array, one unit an instance so that each draws its own mismatch
xu9_0 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 124 um2, 249 fF: 0.25 % sigma a unit keeps |DNL| below 1 LSB in every one of 400 fixed-seed columns
xu9_1 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu9_2 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu9_3 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu9_4 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu9_5 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu9_6 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu9_7 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu9_8 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu9_9 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu9_10 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu9_11 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu9_12 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu9_13 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu9_14 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu9_15 TOP P9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu8_0 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu8_1 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu8_2 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu8_3 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu8_4 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu8_5 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu8_6 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu8_7 TOP P8 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu7_0 TOP P7 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu7_1 TOP P7 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu7_2 TOP P7 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu7_3 TOP P7 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu6_0 TOP P6 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu6_1 TOP P6 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xu5_0 TOP P5 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* lsb array
xu4_0 LOW P4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF: the bridge divides its mismatch by 7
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
xbridge TOP LOW sky130_fd_pr__cap_mim_m3_1 w=12.55 l=12.69 $ 326 fF: through it 32 lsb units weigh one msb unit, sized by model/kcmodel/extracted.py from the extracted units and the 18 fF on LOW

* top-plate reset
xrsttop TOP RST VCM VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 pF to VCM within the 250 ns reset, small junction on the comparator input
xrstlow LOW RST VCM VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1.1 pF, as the top

* gain match
xmca TOP MCA NA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small junction on the top plate
xcma NA FAR sky130_fd_pr__cap_mim_m3_1 w=12.72 l=12.72 $ 331 fF: 0 dB against -6 dB stacking loss, from the gain bench on the extracted network
xmcb TOP MCB NB VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the 0 dB switch
xcmb NB FAR sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55 $ 1.77 pF: +6 dB against 0 dB stacking loss, centred on the gain bench at the three corners on the extracted network
xstepinvp STEPB STEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xstepinvn STEPB STEP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xfarbase FAR STEP BASE VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.6 pF to move within a few ns of the 31 ns half cycle
xfarcm FAR STEPB VCM VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the base switch

.ends kc_dac
