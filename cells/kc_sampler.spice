.subckt kc_sampler_gate IN G VDDA VSSA
* switch gate driver: rises slowly and falls fast, so a plate breaks before it makes
xinv_p INB IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter, loads the kit cell lightly
xinv_n INB IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xon G INB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel: about 1 ns turn-on into a few fF of gate
xoff G INB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast turn-off, tens of ps
.ends kc_sampler_gate

.subckt kc_sampler_gatefast IN G VDDA VSSA
* driver of the stack switches: rises within about 1 ns at ss_cold, still well after every
* switch that the same edge opens has let go, so the stack settles early in its half cycle
xinv_p INB IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xinv_n INB IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xon G INB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twenty times the slow driver: about 2 ns into two 8 um gates and their track at ss_cold by hand estimate
xoff G INB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast turn-off, tens of ps
.ends kc_sampler_gatefast

.subckt kc_sampler_gateb IN GB VDDA VSSA
* gate driver of a pmos switch: falls slowly and rises fast
xon GB IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel: nmos is about four times stronger than pmos at equal size
xoff GB IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast turn-off
.ends kc_sampler_gateb

.subckt kc_sampler S1I S2I S1II S2II B1I B1II T2II OUT BASE GP1 GP2 TOP2 JOIN BASE1I BASE1II BASE2 MID SIX VDDA VSSA

* switch drivers
xdgp1 GP1 G_GP1 VDDA VSSA kc_sampler_gate
xdgp2 GP2 G_GP2 VDDA VSSA kc_sampler_gate
xdtop2 TOP2 G_TOP2B VDDA VSSA kc_sampler_gateb
xdjoin JOIN G_JOIN VDDA VSSA kc_sampler_gate
xdjoinb JOIN G_JOINB VDDA VSSA kc_sampler_gateb
xdbase1i BASE1I G_BASE1I VDDA VSSA kc_sampler_gatefast
xdbase1ii BASE1II G_BASE1II VDDA VSSA kc_sampler_gatefast
xdbase2 BASE2 G_BASE2 VDDA VSSA kc_sampler_gate
xdmid MID G_MID VDDA VSSA kc_sampler_gatefast
xdsix SIX G_SIX VDDA VSSA kc_sampler_gatefast

* half I
xc1i_0 S1I B1I sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four 0.5 pF units make 2 pF: kT/C of the stack and settling in 94 ns from 2 kohm; metal3 on the base plate; units for a common centroid
xc1i_1 S1I B1I sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc1i_2 S1I B1I sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc1i_3 S1I B1I sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc2i_0 OUT S2I sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 2 pF as c1, metal3 on the input plate, so the output sees only the top plate
xc2i_1 OUT S2I sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc2i_2 OUT S2I sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc2i_3 OUT S2I sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xgp1i B1I G_GP1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the input during tracking: about 250 ohm
xgp2i OUT G_GP2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the input like gp1 and the same size, so both windows of a side settle alike
xbase1i B1I G_BASE1I BASE VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack return current; low vt and 4 um, since on the n side it works from VREF at ss_cold
xtop2i S2I G_TOP2B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so S2 stays within 0.1 V of VDDA while the join moves 1.3 pC through it; high vt, since it is off with 1.9 V across it for the rest of the frame
xbase2i S2I G_BASE2 BASE VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ moves about 1 pC in the share step
xjoinni S1I G_JOIN OUT VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with the pmos, joins the tops near VDDA/2 in phase 3, where both devices are weak at ss_cold
xjoinpi S1I G_JOINB OUT VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nmos, conducts at the phase 3 levels up to 1.5 V
xmidi S2I G_MID S1I VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the n side stacks at 0.5 to 0.75 V, where a 1 um nfet gave 58 kohm at ss_cold; low vt and 8 um give 0.8 kohm, so vnn shows the whole stack within an evaluation

* half II
xc1ii_0 S1II B1II sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as half I
xc1ii_1 S1II B1II sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc1ii_2 S1II B1II sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc1ii_3 S1II B1II sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc2ii_0 T2II S2II sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as half I
xc2ii_1 T2II S2II sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc2ii_2 T2II S2II sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc2ii_3 T2II S2II sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xgp1ii B1II G_GP1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as half I
xgp2ii T2II G_GP2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as half I
xbase1ii B1II G_BASE1II BASE VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as half I
xtop2ii S2II G_TOP2B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as half I
xbase2ii S2II G_BASE2 BASE VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as half I
xjoinnii S1II G_JOIN T2II VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as half I
xjoinpii S1II G_JOINB T2II VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as half I
xmidii S2II G_MID S1II VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as half I

* half I on half II at +6 dB
xsix B1I G_SIX T2II VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in the +6 dB stack path, as mid

.ends kc_sampler
