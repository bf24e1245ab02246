.subckt keelcolumn VIN VREF VCM CLK RST_N GAIN2 GAIN1 GAIN0 TEST TCODE9 TCODE8 TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DRDY DEC VDDA VSSA VDDD VSSD

* logic
xlogic CLK RST_N GAIN2 GAIN1 GAIN0 TEST TCODE9 TCODE8 TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 CMP L_GPR L_GPS L_G1P L_G1N L_TOP2 L_JOIN L_BASE1I L_BASE1II L_BASE2 L_MID L_SIX L_PHIR L_PHIS L_DACRST L_MCA L_MCB L_MCSTEP L_CMPCLK L_B9 L_B8 L_B7 L_B6 L_B5 L_B4 L_B3 L_B2 L_B1 L_B0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DRDY DEC kc_logic

* kit cells at the logic boundary
xkgpr L_GPR VSSD VSSD VDDD VDDD GPR sky130_fd_sc_hd__buf_2
xkgps L_GPS VSSD VSSD VDDD VDDD GPS sky130_fd_sc_hd__buf_2
xkg1p L_G1P VSSD VSSD VDDD VDDD G1P sky130_fd_sc_hd__buf_2
xkg1n L_G1N VSSD VSSD VDDD VDDD G1N sky130_fd_sc_hd__buf_2
xktop2 L_TOP2 VSSD VSSD VDDD VDDD TOP2 sky130_fd_sc_hd__buf_2
xkjoin L_JOIN VSSD VSSD VDDD VDDD JOIN sky130_fd_sc_hd__buf_2
xkbase1i L_BASE1I VSSD VSSD VDDD VDDD BASE1I sky130_fd_sc_hd__buf_2
xkbase1ii L_BASE1II VSSD VSSD VDDD VDDD BASE1II sky130_fd_sc_hd__buf_2
xkbase2 L_BASE2 VSSD VSSD VDDD VDDD BASE2 sky130_fd_sc_hd__buf_2
xkmid L_MID VSSD VSSD VDDD VDDD MID sky130_fd_sc_hd__buf_2
xksix L_SIX VSSD VSSD VDDD VDDD SIX sky130_fd_sc_hd__buf_2
xkphir L_PHIR VSSD VSSD VDDD VDDD PHIR sky130_fd_sc_hd__dlygate4sd3_1
xkphis L_PHIS VSSD VSSD VDDD VDDD PHIS sky130_fd_sc_hd__dlygate4sd3_1
xkdacrst L_DACRST VSSD VSSD VDDD VDDD DACRST sky130_fd_sc_hd__buf_2
xkmca L_MCA VSSD VSSD VDDD VDDD MCA sky130_fd_sc_hd__buf_2
xkmcb L_MCB VSSD VSSD VDDD VDDD MCB sky130_fd_sc_hd__buf_2
xkmcstep L_MCSTEP VSSD VSSD VDDD VDDD MCSTEP sky130_fd_sc_hd__buf_2
xkcmpclk L_CMPCLK VSSD VSSD VDDD VDDD CMPCLK sky130_fd_sc_hd__buf_2
xkbp9 L_B9 VSSD VSSD VDDD VDDD BP9 sky130_fd_sc_hd__buf_2
xkbp8 L_B8 VSSD VSSD VDDD VDDD BP8 sky130_fd_sc_hd__buf_2
xkbp7 L_B7 VSSD VSSD VDDD VDDD BP7 sky130_fd_sc_hd__buf_2
xkbp6 L_B6 VSSD VSSD VDDD VDDD BP6 sky130_fd_sc_hd__buf_2
xkbp5 L_B5 VSSD VSSD VDDD VDDD BP5 sky130_fd_sc_hd__buf_2
xkbp4 L_B4 VSSD VSSD VDDD VDDD BP4 sky130_fd_sc_hd__buf_2
xkbp3 L_B3 VSSD VSSD VDDD VDDD BP3 sky130_fd_sc_hd__buf_2
xkbp2 L_B2 VSSD VSSD VDDD VDDD BP2 sky130_fd_sc_hd__buf_2
xkbp1 L_B1 VSSD VSSD VDDD VDDD BP1 sky130_fd_sc_hd__buf_2
xkbp0 L_B0 VSSD VSSD VDDD VDDD BP0 sky130_fd_sc_hd__buf_2
xkbn9 L_B9 VSSD VSSD VDDD VDDD BN9 sky130_fd_sc_hd__inv_2
xkbn8 L_B8 VSSD VSSD VDDD VDDD BN8 sky130_fd_sc_hd__inv_2
xkbn7 L_B7 VSSD VSSD VDDD VDDD BN7 sky130_fd_sc_hd__inv_2
xkbn6 L_B6 VSSD VSSD VDDD VDDD BN6 sky130_fd_sc_hd__inv_2
xkbn5 L_B5 VSSD VSSD VDDD VDDD BN5 sky130_fd_sc_hd__inv_2
xkbn4 L_B4 VSSD VSSD VDDD VDDD BN4 sky130_fd_sc_hd__inv_2
xkbn3 L_B3 VSSD VSSD VDDD VDDD BN3 sky130_fd_sc_hd__inv_2
xkbn2 L_B2 VSSD VSSD VDDD VDDD BN2 sky130_fd_sc_hd__inv_2
xkbn1 L_B1 VSSD VSSD VDDD VDDD BN1 sky130_fd_sc_hd__inv_2
xkbn0 L_B0 VSSD VSSD VDDD VDDD BN0 sky130_fd_sc_hd__inv_2
xkcmp COUT VSSD VSSD VDDD VDDD CMP sky130_fd_sc_hd__buf_1

* sampling
xboostr VIN VIN PHIR S1I_P S1II_P S2I_N S2II_N VDDA VSSA kc_bootstrap
xboosts VIN VIN PHIS S2I_P S2II_P S1I_N S1II_N VDDA VSSA kc_bootstrap
xsamplep S1I_P S2I_P S1II_P S2II_P B1I_P B1II_P T2II_P VPP VSSA G1P GPS TOP2 JOIN BASE1I BASE1II BASE2 MID SIX VDDA VSSA kc_sampler
xsamplen S1I_N S2I_N S1II_N S2II_N B1I_N B1II_N T2II_N VNN VREF G1N GPR TOP2 JOIN BASE1I BASE1II BASE2 MID SIX VDDA VSSA kc_sampler

* dac and comparator
xdacp VDACP LOW_P BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 DACRST MCA MCB MCSTEP VREF VCM VSSA VDDA VSSA kc_dac
xdacn VDACN LOW_N BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 DACRST MCA MCB MCSTEP VREF VCM VREF VDDA VSSA kc_dac
xcomp VPP VDACP VDACN VNN CMPCLK COUT VDDA VSSA kc_comparator

* estimated wire loads between the blocks and at the logic boundary
cvin VIN VSSA 20f
cvpp VPP VSSA 5f
cvnn VNN VSSA 5f
cwgpr GPR VSSD 5f
cwgps GPS VSSD 5f
cwg1p G1P VSSD 5f
cwg1n G1N VSSD 5f
cwtop2 TOP2 VSSD 5f
cwjoin JOIN VSSD 5f
cwbase1i BASE1I VSSD 5f
cwbase1ii BASE1II VSSD 5f
cwbase2 BASE2 VSSD 5f
cwmid MID VSSD 5f
cwsix SIX VSSD 5f
cwphir PHIR VSSD 5f
cwphis PHIS VSSD 5f
cwdacrst DACRST VSSD 5f
cwmca MCA VSSD 5f
cwmcb MCB VSSD 5f
cwmcstep MCSTEP VSSD 5f
cwcmpclk CMPCLK VSSD 5f
cwcmp CMP VSSD 5f
cwbp9 BP9 VSSD 5f
cwbn9 BN9 VSSD 5f
cwbp8 BP8 VSSD 5f
cwbn8 BN8 VSSD 5f
cwbp7 BP7 VSSD 5f
cwbn7 BN7 VSSD 5f
cwbp6 BP6 VSSD 5f
cwbn6 BN6 VSSD 5f
cwbp5 BP5 VSSD 5f
cwbn5 BN5 VSSD 5f
cwbp4 BP4 VSSD 5f
cwbn4 BN4 VSSD 5f
cwbp3 BP3 VSSD 5f
cwbn3 BN3 VSSD 5f
cwbp2 BP2 VSSD 5f
cwbn2 BN2 VSSD 5f
cwbp1 BP1 VSSD 5f
cwbn1 BN1 VSSD 5f
cwbp0 BP0 VSSD 5f
cwbn0 BN0 VSSD 5f

.ends keelcolumn
