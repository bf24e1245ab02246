.subckt kc_bootstrap VIN TRACK PHI OUT1 OUT2 OUT3 OUT4 VDDA VSSA

* clock phases
xphibn phib PHI VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the kick capacitor and the gate pulldown
xphibp phib PHI VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos for equal edges
xdelayn delay phib VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only delays the discharge
xdelayp delay phib VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos
xoffna off PHI VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives xdischarge and the ready inverter
xoffnb off delay VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives xdischarge and the ready inverter
xoffpa offmid PHI VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair, four times the nmos
xoffpb off delay offmid VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair, four times the nmos
xreadyn ready off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one 1 um gate
xreadyp ready off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos

* booster capacitor
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF against about 65 fF on gate and top keeps vgs near 0.94 vdda, metal3 plate on the driven side

* hold
* At the falling edge the kick lifts pass so that xpass opens before the gate falls. The lower
* plate is discharged one nor delay later, once the switches are off, and the charger waits for
* ready so that it cannot drain top while the lower plate still sees VIN.
xcharge top gate supply top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills the gate charge within the first 10 ns of hold
xchargeenable supply ready VDDA top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xcharge, in the same well on top
xdischarge bottom off VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower plate to vssa within 0.2 ns
xguard gate VDDA stack VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xgateoff, takes the boosted gate
xstackhold stack phib VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds stack at vdda while tracking, so xguard sees at most vin
xgateoff stack phib VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with xguard, the four gates to vssa within 0.2 ns
xpasshold pass gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps pass at top, so xpass off, once the gate is low
xkickcap pass phib sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, lifts pass by about 0.7 vdda against xfollow

* track
xreturn bottom gate TRACK VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower-plate return to the sensed column while tracking, 2 um charges it within 0.5 ns
xpass gate pass top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges the gate node within 0.3 ns
xkickguard pass VDDA kick VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xkick, keeps it within vdda while pass is lifted
xkick kick PHI bottom VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pass down at the rising edge to start xpass
xfollow pass gate bottom VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, carries pass up to a VIN above vdda - vth and loses to the kick

* switches
xs1 VIN gate OUT1 VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 185 ohm at VIN 1.6 V in ss_cold, no wider to keep injection down
xs2 VIN gate OUT2 VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xs1
xs3 VIN gate OUT3 VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xs1
xs4 VIN gate OUT4 VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xs1

.ends kc_bootstrap
