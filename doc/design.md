# keelcolumn design description

keelcolumn converts one pixel column. The reset level VRST and the signal level VSIG of the pixel are sampled on two halves of C1 and C2 on each side, P and N. Charge sharing and series stacking of those capacitors give the comparator the differential input 2·g·DeltaV − VREF, with g = 1/2, 1 or 2 for −6, 0 and +6 dB. A four-input comparator compares that pair against a separate split DAC on each side, so the sampling capacitors never switch during the bit cycles. A 16 MHz clock gives 16 cycles, or 32 half cycles of 31.25 ns, to each frame.

## Blocks

| cell | file | contents |
|---|---|---|
| kc_sampler | cells/kc_sampler.spice | one side: C1 and C2 in halves I and II, plate switches and their drivers on VDDA |
| kc_bootstrap | cells/kc_bootstrap.spice | one clock booster and four constant-VGS NMOS switches from VIN to four input plates |
| kc_dac | cells/kc_dac.spice | one side: split 5+5 binary DAC, bottom-plate drivers, top-plate reset, gain-match capacitor |
| kc_comparator | cells/kc_comparator.spice | four-input double-tail dynamic comparator with output latch |
| kc_sar | rtl/kc_sar.sv | sequencer, gain decode, range check, SAR register, test mode, outputs |
| kc_logic | netlists/kc_logic.spice | kc_sar in ngspice: bridges and the d_cosim instance |
| keelcolumn | netlists/keelcolumn.spice | top level: the instances, the kit cells at the logic boundary, estimated loads |

The P sampler has BASE = VSSA and the N sampler BASE = VREF. The same cell serves both, so the P side's switches to BASE are the dummies of the N side's reference switches. The P and N DACs are also the same cell; the N DAC receives the inverted bits and BASE = VREF.

## Sampling network

Each half (I, II) of a side holds two 2 pF cap_mim_m3_1 capacitors. The plates are named as follows.

| plate | capacitor | MIM plate | role |
|---|---|---|---|
| S1 | C1 | top | input plate of C1 |
| B1 | C1 | metal3 | base plate of C1 |
| S2 | C2 | metal3 | input plate of C2 |
| T2 | C2 | top | top plate of C2; T2 of half I is the side's output (VPP or VNN) |

The P side samples VRST on C1 and VSIG on C2; the N side samples VSIG on C1 and VRST on C2. In the stack, C1 sits on BASE, C2 on C1, and at +6 dB half I sits on half II. The output of a side is T2 of half I at every gain.

| node | after | P side | N side |
|---|---|---|---|
| T2 | Φ2 | VDDA − VSIG | VDDA − VRST |
| S1 = T2 | Φ3 | (VDDA + DeltaV)/2 | (VDDA + VREF − DeltaV)/2 |
| S1 = T2 | share | DeltaV/2 | VREF − DeltaV/2 |
| S1 = S2, 0 dB | stack | DeltaV/2 | VREF − DeltaV/2 |
| output | stack | g·DeltaV | VREF − g·DeltaV |

B1 of the N side moves to VREF at Φ2, before the tops are joined, so its Φ3 level is VREF/2 above the P side's. Both settle at the same share level.

## Control signals

Every control is high while its switch is closed. Half cycle h counts from 0 (CLK high in cycle 0) to 31 (CLK low in cycle 15). A signal listed for half cycles a to b rises at the clock edge that starts a and falls at the edge that ends b.

| signal | switch | half cycles |
|---|---|---|
| gpr | C1 B1 of P and C2 T2 of N to VSSA | 31, 0 to 2 |
| gps | C2 T2 of P and C1 B1 of N to VSSA | 31, 0 to 6 |
| top2 | S2 to VDDA | 7 to 8 |
| join | S1 to T2 in each half | 8 to 10; 8 to 30 at −6 dB or over range |
| base1i | B1 of half I to BASE | 7 to 30; 7 to 10 at +6 dB in range |
| base1ii | B1 of half II to BASE | 7 to 30 |
| base2 | S2 to BASE | 9 to 10; 9 to 30 at −6 dB or over range |
| mid | S2 to S1 in each half (stack, equalize) | 11 to 30 at 0 and +6 dB in range; 31 in every frame |
| six | B1 of half I to T2 of half II | 11 to 30 at +6 dB in range |
| phir | RST booster tracks (four plates: S1 of P, S2 of N) | 0 to 2 |
| phis | SIG booster tracks (four plates: S2 of P, S1 of N) | 4 to 6 |
| b[9:0] | DAC bits, P as is, N inverted | the reset code R in 31 to 8; range threshold in 9 to 10; 512, or TCODE in test mode, from 11; SAR updates from 13 |
| dacrst | DAC top plates to VCM | 0 to 7 |
| mca | first gain-match capacitor onto the DAC top plate | the whole frame at 0 and +6 dB |
| mcb | second gain-match capacitor onto the DAC top plate | the whole frame at +6 dB |
| mcstep | far plate of the gain-match capacitors from VCM to BASE | 9 to 30 at 0 and +6 dB |
| cmpclk | comparator evaluates while high | 10 at 0 and +6 dB; 12, 14, ... 30 in range |

Several switches change on the same edge, and some pairs must never be closed together: top2 and base2 (VDDA to BASE), gps or gpr and base1 on the N side (VSSA to VREF), base2 or join and mid (the share charge), base1i and six. The sampler's drivers therefore turn switches off fast and on slowly, so that each change breaks before it makes. The boosters turn on and off a gate delay after the plate switches: the boundary drives phir and phis through a kit delay cell. At the end of each window the grounded plates therefore open first and the input switches a gate delay later.

GAIN, TEST and TCODE are sampled at the rising edge that starts a frame and held for the frame. The first rising edge of CLK that sees RST_N high starts frame 0. While RST_N is low every output stays in its half cycle 31 state, with the DAC at R and dacrst high.

## Range check

In the share state VPP − VNN = DeltaV − VREF, so the DAC code D compares against DeltaV = D·VREF/512 there. At 0 and +6 dB the DAC is set to a threshold code in half cycle 9 and the comparator decides once in half cycle 10. A 1 means that the pixel is above the selected range: the frame then stays in the share state, D is forced to 1023 and, in test mode, ten 1 decisions are reported. At −6 dB the share state is the final state and there is no check. Each threshold lies above full scale by more than three times the comparator offset sigma, which refers undivided to DeltaV in the share state, and low enough that the stacked nodes stay above −0.1 V.

## Gain match

The stacking losses grow with the gain, because the stack's output capacitance falls from 4 pF at −6 dB to 1 pF at 0 dB and 0.5 pF at +6 dB while the loads on its nodes stay. The first charge estimate (model/kcmodel/estimate.py) gives a 0 dB gain about 2 % below the −6 dB one and a +6 dB gain about 6.5 % below the 0 dB one. Two match capacitors on each DAC top plate lower the DAC step by the same ratios: the first at 0 and +6 dB, the second at +6 dB only. During the DAC reset their far plate sits at VCM. In half cycle 9 it steps to BASE (VSSA on P, VREF on N). A capacitor that steps by VCM leaves the DAC's pivot where the reset code puts it.

## DAC pivot

The sampled pair has its pivot at DeltaV = 0, where every P node sits at VSSA and every N node at VREF whatever the losses. The comparator's input capacitance and the wiring on each DAC top plate shrink the DAC step about the code that the top plate was reset at. With a reset at 512, code 0 would lie some 30 codes above DeltaV = 0 and dark pixels would clip. The DAC is therefore reset with its bottom plates at a fixed code R = 512·(Cd + Cp)/Cd, where Cd is the switched array and Cp the fixed load on the top plate. Code 0 then lies at DeltaV = 0 at every gain. R is the same in normal and test mode, and TCODE is loaded only after the reset has opened, so the test threshold still lies where the normal-mode transition into TCODE does. 
