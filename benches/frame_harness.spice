.include ../netlists/keelcolumn.spice

* supplies ramp from zero
vdda vdda_source 0 pwl(0 0 100n {vdd})
rdda vdda_source VDDA 0.5
vddd vddd_source 0 pwl(0 0 100n {vddd})
rddd vddd_source VDDD 0.5

* references through 100 ohm, 10 pF at the pins
vref vref_source 0 pwl(0 0 100n 0.5)
rref vref_source VREF 100
cref VREF 0 10p
vcm vcm_source 0 pwl(0 0 100n 0.25)
rcm vcm_source VCM 100
ccm VCM 0 10p

* largest time step of the .tran, which a corner's params can set
* codes move by about one with it, so a one-code row is checked at a finer step
.param maxstep=1n

* clock 16 MHz through 50 ohm, reset released at 150 ns
.param duty=0.5
vclk clk_source 0 pulse(0 {vddd} 0 1n 1n {duty*62.5n-1n} 62.5n)
rclk clk_source CLK 50
vrstn rstn_source 0 pwl(0 0 150n 0 151n {vddd})
rrstn rstn_source RST_N 50

* static pins, tcode as an integer
.param test=0 tcode=0
vtest TEST 0 {test*vddd}
vtcode9 TCODE9 0 {vddd*(floor(tcode/512)-2*floor(tcode/1024))}
vtcode8 TCODE8 0 {vddd*(floor(tcode/256)-2*floor(tcode/512))}
vtcode7 TCODE7 0 {vddd*(floor(tcode/128)-2*floor(tcode/256))}
vtcode6 TCODE6 0 {vddd*(floor(tcode/64)-2*floor(tcode/128))}
vtcode5 TCODE5 0 {vddd*(floor(tcode/32)-2*floor(tcode/64))}
vtcode4 TCODE4 0 {vddd*(floor(tcode/16)-2*floor(tcode/32))}
vtcode3 TCODE3 0 {vddd*(floor(tcode/8)-2*floor(tcode/16))}
vtcode2 TCODE2 0 {vddd*(floor(tcode/4)-2*floor(tcode/8))}
vtcode1 TCODE1 0 {vddd*(floor(tcode/2)-2*floor(tcode/4))}
vtcode0 TCODE0 0 {vddd*(floor(tcode/1)-2*floor(tcode/2))}

* pixel column: source follower of 2 kohm, 5 ns edges
rpix PIXEL VIN 2k

xadc VIN VREF VCM CLK RST_N GAIN2 GAIN1 GAIN0 TEST TCODE9 TCODE8 TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DRDY DEC VDDA 0 VDDD 0 keelcolumn

.save v(PIXEL) v(DRDY) v(DEC) v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
