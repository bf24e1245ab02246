kc_dac block bench

* supplies
vdda vdda 0 pwl 0 0 50n {vdd}
vddd vddd 0 pwl 0 0 50n {vddd}

* references through 100 ohm, 10 pF at the pins
vrefsource refsource 0 0.5
rref refsource vref 100
cref vref 0 10p
vcmsource cmsource 0 0.25
rcm cmsource vcm 100
ccm vcm 0 10p

* reset at code 512 until 250 ns, then codes of 62.5 ns each:
* 512, 511, 512, 31, 32, 0, 1023
vrst rstin 0 pwl 0 0 50n {vddd} 250n {vddd} 251n 0
vb9 b9in 0 pwl 0 0 50n {vddd} 312.5n {vddd} 313.5n 0 375n 0 376n {vddd} 437.5n {vddd} 438.5n 0
+ 625n 0 626n {vddd}
vb8 b8in 0 pwl 0 0 312.5n 0 313.5n {vddd} 375n {vddd} 376n 0 625n 0 626n {vddd}
vb5 b5in 0 pwl 0 0 312.5n 0 313.5n {vddd} 375n {vddd} 376n 0 500n 0 501n {vddd} 562.5n {vddd}
+ 563.5n 0 625n 0 626n {vddd}
vb4 b4in 0 pwl 0 0 312.5n 0 313.5n {vddd} 375n {vddd} 376n 0 437.5n 0 438.5n {vddd} 500n {vddd}
+ 501n 0 625n 0 626n {vddd}

* bit, reset and gain-match drivers
xbuf9 b9in 0 0 vddd vddd b9 sky130_fd_sc_hd__buf_2
xbuf8 b8in 0 0 vddd vddd b8 sky130_fd_sc_hd__buf_2
xbuf7 b8in 0 0 vddd vddd b7 sky130_fd_sc_hd__buf_2
xbuf6 b8in 0 0 vddd vddd b6 sky130_fd_sc_hd__buf_2
xbuf5 b5in 0 0 vddd vddd b5 sky130_fd_sc_hd__buf_2
xbuf4 b4in 0 0 vddd vddd b4 sky130_fd_sc_hd__buf_2
xbuf3 b4in 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
xbuf2 b4in 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
xbuf1 b4in 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
xbuf0 b4in 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
xbufrst rstin 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
xbufmca 0 0 0 vddd vddd mca sky130_fd_sc_hd__buf_2
xbufmcb 0 0 0 vddd vddd mcb sky130_fd_sc_hd__buf_2
xbufstep 0 0 0 vddd vddd step sky130_fd_sc_hd__buf_2

* p-side dac with BASE on VSSA, comparator input on the top plate
xdut top low b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 rst mca mcb step vref vcm 0 vdda 0 kc_dac
ctop top 0 15f

.control
save top low vref
tran 0.1n 690n 0 0.5n

* settled levels near the end of each slot
meas tran v511 find v(top) at=374n > /dev/null
meas tran v512 find v(top) at=436.5n > /dev/null
meas tran v31 find v(top) at=499n > /dev/null
meas tran v32 find v(top) at=561.5n > /dev/null
meas tran v0 find v(top) at=624n > /dev/null
meas tran v1023 find v(top) at=686.5n > /dev/null
meas tran early find v(top) at=656n > /dev/null

let lsb = (v1023 - v0) / 1023
let lsb_mv = 1e3 * lsb
let carry = (v32 - v31) / lsb
let major = (v512 - v511) / lsb
let settle = abs(early - v1023) / lsb

echo "lsb_mv = $&lsb_mv"
echo "carry_lsb = $&carry"
echo "major_lsb = $&major"
echo "settle_lsb = $&settle"
.endc

.end
