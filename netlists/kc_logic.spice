.subckt kc_logic CLK RST_N GAIN2 GAIN1 GAIN0 TEST TCODE9 TCODE8 TCODE7 TCODE6 TCODE5
+ TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 CMP GPR GPS G1P G1N TOP2 JOIN BASE1I BASE1II BASE2 MID SIX
+ PHIR PHIS DACRST MCA MCB MCSTEP CMPCLK B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 D9 D8 D7 D6 D5 D4 D3
+ D2 D1 D0 DRDY DEC

* inputs
ain [ CLK RST_N GAIN2 GAIN1 GAIN0 TEST TCODE9 TCODE8 TCODE7 TCODE6 TCODE5 TCODE4 TCODE3
+ TCODE2 TCODE1 TCODE0 CMP ] [ clk_d rst_n_d gain2_d gain1_d gain0_d test_d tcode9_d
+ tcode8_d tcode7_d tcode6_d tcode5_d tcode4_d tcode3_d tcode2_d tcode1_d tcode0_d cmp_d
+ ] kc_logic_in
.model kc_logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=50p fall_delay=50p

* sequencer
* build the library with Verilator's --x-initial-edge, because a two-state model
* that starts with RST_N low sees no reset edge and holds every output at 0
* until the first clock edge
asar [ clk_d rst_n_d gain2_d gain1_d gain0_d test_d tcode9_d tcode8_d tcode7_d tcode6_d
+ tcode5_d tcode4_d tcode3_d tcode2_d tcode1_d tcode0_d cmp_d ] [ gpr_d gps_d g1p_d g1n_d
+ top2_d join_d base1i_d base1ii_d base2_d mid_d six_d phir_d phis_d dacrst_d mca_d mcb_d mcstep_d
+ cmpclk_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d d9_d d8_d d7_d d6_d d5_d
+ d4_d d3_d d2_d d1_d d0_d drdy_d dec_d ] kc_logic_sar
.model kc_logic_sar d_cosim simulation="$ROOT/build/kc_sar_cosim.so" delay=50p

* outputs
aout [ gpr_d gps_d g1p_d g1n_d top2_d join_d base1i_d base1ii_d base2_d mid_d six_d phir_d phis_d
+ dacrst_d mca_d mcb_d mcstep_d cmpclk_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d drdy_d dec_d ] [ GPR GPS G1P G1N TOP2 JOIN
+ BASE1I BASE1II BASE2 MID SIX PHIR PHIS DACRST MCA MCB MCSTEP CMPCLK B9 B8 B7 B6 B5 B4 B3
+ B2 B1 B0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DRDY DEC ] kc_logic_out
.model kc_logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=100p t_fall=100p
.ends kc_logic
