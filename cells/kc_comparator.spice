.subckt kc_comparator VPP VDACP VDACN VNN CLK OUT VDDA VSSA

* tail timing
* the tails run only while CLK is high and no decision is out. Once the latch
* has resolved, the first stage stops charging its nodes and the input channels.
Xundecidedp1 undecided_series flag_x VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pmos at twice the nmos width
Xundecidedp2 undecided flag_y undecided_series VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pmos at twice the nmos width
Xundecidedn1 undecided flag_x VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xundecidedn2 undecided flag_y VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xgatep1 tail_gate CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns both tails (2 um2 of gate) off within 0.2 ns
Xgatep2 tail_gate undecided VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns both tails off within 0.2 ns of a decision
Xgaten1 tail_gate CLK gate_series VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, starts the tails within 0.1 ns of CLK
Xgaten2 gate_series undecided VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, starts the tails within 0.1 ns of CLK
Xrunningp tail_running tail_gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
Xrunningn tail_running tail_gate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* first-stage clear
* clear rises only after CLK is low and the tails are off, so the reset
* switches never conduct tail current.
Xclearp1 clear_series CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair driving two 1 um gates
Xclearp2 clear tail_running clear_series VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair driving two 1 um gates
Xclearn1 clear CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ releases the reset switches ahead of the tails
Xclearn2 clear tail_running VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ releases the reset switches ahead of the tails

* first stage
* each pair has its own tail. With a shared tail the lower pair took the whole
* current when the common modes split, and the kickback grew nonlinearly with the code.
Xtailone tail_one tail_gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 17 uA a pair at tt, keeps the inputs in weak inversion
Xtailtwo tail_two tail_gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 17 uA a pair at tt, keeps the inputs in weak inversion
Xclampone tail_one tail_gate VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail at vssa whenever it is off, so the input channels cannot couple the dac to the stack
Xclamptwo tail_two tail_gate VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the first clamp
Xinpp first_x VPP tail_one VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.75 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low vt, so the pair at 0.46 V starts as early as the pair at 0.04 V at ss_cold; 15 um2 keeps the offset sigma near 5.3 mV and the reset load near 24 fF
Xindacp first_y VDACP tail_one VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.75 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the VPP device
Xindacn first_x VDACN tail_two VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.75 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the VPP device
Xinnn first_y VNN tail_two VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.75 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the VPP device
Xresetx first_x clear VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the first-stage node well inside the low half
Xresety first_y clear VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the first-stage node well inside the low half

* regenerative latch
Xprechargex latch_x CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so it cannot fight a foot that is still on after CLK falls
Xprechargey latch_y CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so it cannot fight a foot that is still on after CLK falls
Xcrosspx latch_x latch_y VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerates in about 0.3 ns at tt
Xcrosspy latch_y latch_x VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerates in about 0.3 ns at tt
Xcrossnx latch_x latch_y foot_x VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerates in about 0.3 ns at tt
Xcrossny latch_y latch_x foot_y VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerates in about 0.3 ns at tt
Xfootx foot_x first_x VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2 puts 0.3 mV at the input, and its gate is half the load that sets the noise
Xfooty foot_y first_y VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2 puts 0.3 mV at the input, and its gate is half the load that sets the noise

* foot equalizer
* the feet are joined while CLK is low, so the next decision starts from equal
* feet whichever side won the last one. They are not pulled to vdda, because a
* foot at vdda leaves its cross-coupled nmos off when CLK rises, and the gate of
* its foot device then lifts it about 0.5 V above vdda.
Xequalizep1 equalize CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
Xequalizen1 equalize CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xequalizep2 equalize_bar equalize VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, so both gates of the pass pair switch together
Xequalizen2 equalize_bar equalize VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, so both gates of the pass pair switch together
Xjoinn foot_x equalize foot_y VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, conducts while the winning foot is still near vssa
Xjoinp foot_x equalize_bar foot_y VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, conducts once both feet have risen toward vdda

* detectors
* a weak pmos moves the trip point down to about 0.7 V, so a latch that hangs
* near mid supply does not reach the output latch.
Xdetectpx flag_x latch_x VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow for a low trip point
Xdetectnx flag_x latch_x VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against the weak pmos
Xdetectpy flag_y latch_y VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow for a low trip point
Xdetectny flag_y latch_y VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against the weak pmos

* output latch
Xholdp1 hold_series flag_x VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pmos at twice the nmos width
Xholdp2 hold hold_bar hold_series VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pmos at twice the nmos width
Xholdn1 hold flag_x VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xholdn2 hold hold_bar VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xholdbarp1 hold_bar_series flag_y VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pmos at twice the nmos width
Xholdbarp2 hold_bar hold hold_bar_series VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pmos at twice the nmos width
Xholdbarn1 hold_bar flag_y VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xholdbarn2 hold_bar hold VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xoutp OUT hold_bar VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one buf_1 input with sub-ns edges
Xoutn OUT hold_bar VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one buf_1 input with sub-ns edges

.ends kc_comparator
