kc_sampler block bench: P side, one frame at 0 dB at two signal levels

* supplies
vdda vdda 0 pwl 0 0 100n {vdd}
vddd vddd 0 pwl 0 0 100n {vddd}

* pixel column: VRST 1.35 V, then VSIG from half cycle 3, 2 kohm with 5 ns edges
.param vsig=1.1
vpixel pixel 0 pwl 0 1.35 293.75n 1.35 298.75n {vsig}
rpixel pixel vin 2k

* frame from 200 ns in half cycles of 31.25 ns, controls through kit buffers with 1 ns edges
vgp1 l_gp1 0 pwl 0 {vddd} 293.75n {vddd} 294.75n 0 450n 0 451n {vddd} 543.75n {vddd} 544.75n 0
vgp2 l_gp2 0 pwl 0 {vddd} 418.75n {vddd} 419.75n 0
vtop2 l_top2 0 pwl 0 0 418.75n 0 419.75n {vddd} 481.25n {vddd} 482.25n 0
vjoin l_join 0 pwl 0 0 450n 0 451n {vddd} 543.75n {vddd} 544.75n 0
vbase1 l_base1 0 pwl 0 0 543.75n 0 544.75n {vddd}
vbase2 l_base2 0 pwl 0 {vddd} 200n {vddd} 201n 0 481.25n 0 482.25n {vddd} 543.75n {vddd} 544.75n 0
vmid l_mid 0 pwl 0 {vddd} 200n {vddd} 201n 0 543.75n 0 544.75n {vddd}
xbgp1 l_gp1 0 0 vddd vddd gp1 sky130_fd_sc_hd__buf_2
xbgp2 l_gp2 0 0 vddd vddd gp2 sky130_fd_sc_hd__buf_2
xbtop2 l_top2 0 0 vddd vddd top2 sky130_fd_sc_hd__buf_2
xbjoin l_join 0 0 vddd vddd join sky130_fd_sc_hd__buf_2
xbbase1i l_base1 0 0 vddd vddd base1i sky130_fd_sc_hd__buf_2
xbbase1ii l_base1 0 0 vddd vddd base1ii sky130_fd_sc_hd__buf_2
xbbase2 l_base2 0 0 vddd vddd base2 sky130_fd_sc_hd__buf_2
xbmid l_mid 0 0 vddd vddd mid sky130_fd_sc_hd__buf_2
xbsix 0 0 0 vddd vddd six sky130_fd_sc_hd__buf_2

* booster stand-ins: transmission gates of about 200 ohm at VRST, opened 0.3 ns after the
* grounded plates. Their junctions are several times a booster switch's, and the charge that
* they and the plate wiring hold at VRST adds a term in VRST to the output, so the gain
* is taken as a slope between two signal levels at the same VRST.
vphir l_phir 0 pwl 0 0 200.3n 0 201.3n {vddd} 294.05n {vddd} 295.05n 0
vphis l_phis 0 pwl 0 0 325.3n 0 326.3n {vddd} 419.05n {vddd} 420.05n 0
xbphir l_phir 0 0 vddd vddd phir sky130_fd_sc_hd__buf_2
xiphir l_phir 0 0 vddd vddd phirb sky130_fd_sc_hd__inv_2
xbphis l_phis 0 0 vddd vddd phis sky130_fd_sc_hd__buf_2
xiphis l_phis 0 0 vddd vddd phisb sky130_fd_sc_hd__inv_2
xrn1i s1i phir vin 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrp1i s1i phirb vin vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1ii s1ii phir vin 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrp1ii s1ii phirb vin vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsn2i s2i phis vin 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsp2i s2i phisb vin vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsn2ii s2ii phis vin 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsp2ii s2ii phisb vin vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* block under test, BASE on VSSA, comparator input on the output
xdut s1i s2i s1ii s2ii b1i b1ii t2ii out 0 gp1 gp2 top2 join base1i base1ii base2 mid six vdda 0 kc_sampler
cload out 0 15f

.control
save out vin s1i s2i b1i t2ii
tran 20p 610n

* share state at the end of half cycle 10, stack at the end of half cycle 12
meas tran share_low find v(out) at=542.75n > /dev/null
meas tran stack_low find v(out) at=605.25n > /dev/null
set share_low = $&share_low
set stack_low = $&stack_low
alterparam vsig=1.25
reset
tran 20p 610n
meas tran share_high find v(out) at=542.75n > /dev/null
meas tran stack_high find v(out) at=605.25n > /dev/null
let k0 = ($stack_low - stack_high) / 0.15
let k_share = ($share_low - share_high) / 0.075
echo "k0 = $&k0"
echo "k_share = $&k_share"
.endc

.end
