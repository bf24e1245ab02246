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

Each half (I, II) of a side holds two 2 pF capacitors, C1 and C2, each made of four 0.5 pF cap_mim_m3_1 units so that the layout can give them common centroids. The plates are named as follows.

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
| S1 = T2 | Φ3 | (VDDA + DeltaV)/2 | (VDDA − DeltaV)/2 |
| S1 = T2 | share | DeltaV/2 | (VREF − DeltaV)/2 |
| S1 = S2, 0 dB | stack | DeltaV/2 | 1.5·VREF − DeltaV/2 |
| output | stack | g·DeltaV | VREF − g·DeltaV |

B1 of both sides is held at VSSA from the join (Φ3) through the range check and moves to BASE with the stack in half cycle 11, so the N side's input plates stack at 1.5·VREF − DeltaV/2, between 0.52 and 0.74 V in the 0 dB range. The N side's share state therefore lies VREF/2 below its final level, and at −6 dB, where the share state is the final one, B1 of the N side still moves to VREF in half cycle 11 before the first bit. Every switching step is ordered so that the plates on the far side of a moving plate's capacitors are held: S2 is held at VDDA by top2 while the tops join, B1 is held while S2 falls to BASE in the share step, and S2 is held by base2 while B1 of the N side rises to VREF. In the equalize half the base plates stay at BASE while mid and base2 take the input plates to BASE, and B1 of the N side is grounded only when the next frame starts.

Every switch that carries stack charge on that side (mid, base1 and, at +6 dB, six) must conduct well there at 1.62 V and −20 C, because the comparator's kick is a charge and the step it leaves on VNN depends on the capacitance that VNN shows within the first nanoseconds of an evaluation. These switches are therefore low-threshold nfets (mid 8/0.15, base1 and six 4/0.15), which a DC run of the kit's models puts at about 0.8 kohm for mid at a source of 0.75 V at ss_cold, and their gates are driven by kc_sampler_gatefast, whose 2/1 pull-up is twenty times the slow drivers' and was sized by hand for a rise of about 2 ns (the old mid gate took 18 to 20 ns to reach 90 %). The other switches keep the slow drivers. The P sampler has the same devices, so both sides show the comparator the same capacitance within an evaluation, independent of the code (row stack_kick, doc/notes/converter-threshold-bend.md). The stacked pair's common mode still lies 8 to 21 mV above the DAC pair's (one convert run at ss_cold on the extracted network with the plate nodes saved, doc/notes/converter-threshold-bend.md), because the plates' parasitic capacitance carries charge sampled at VRST and VDDA − VSIG onto both sides with the same sign, and the comparator's low-threshold inputs keep its threshold from following that difference (doc/kc_comparator.md, section Common mode).

## Control signals

Every control is high while its switch is closed. Half cycle h counts from 0 (CLK high in cycle 0) to 31 (CLK low in cycle 15). A signal listed for half cycles a to b rises at the clock edge that starts a and falls at the edge that ends b.

| signal | switch | half cycles |
|---|---|---|
| gpr | C2 T2 of N to VSSA | 31, 0 to 2 |
| gps | C2 T2 of P to VSSA | 31, 0 to 6 |
| g1p | C1 B1 of P to VSSA | 31, 0 to 2, 8 to 10 |
| g1n | C1 B1 of N to VSSA | 0 to 6, 8 to 10 |
| top2 | S2 to VDDA | 7 to 8 |
| join | S1 to T2 in each half | 8 to 10; 8 to 30 at −6 dB or over range |
| base1i | B1 of half I to BASE | 11 to 31; 31 alone at +6 dB in range |
| base1ii | B1 of half II to BASE | 11 to 31 |
| base2 | S2 to BASE | 9 to 10 and 31; 9 to 31 at −6 dB or over range |
| mid | S2 to S1 in each half (stack, equalize) | 11 to 30 at 0 and +6 dB in range; 31 in every frame |
| six | B1 of half I to T2 of half II | 11 to 30 at +6 dB in range |
| phir | RST booster tracks (four plates: S1 of P, S2 of N) | 0 to 2 |
| phis | SIG booster tracks (four plates: S2 of P, S1 of N) | 4 to 6 |
| b[9:0] | DAC bits, P as is, N inverted | the reset code of the frame's gain in 31 to 8; range threshold in 9 to 10; 512, or TCODE in test mode, from 11; SAR updates from 13 |
| dacrst | DAC top plates to VCM | 0 to 7 |
| mca | first gain-match capacitor onto the DAC top plate | the whole frame at 0 and +6 dB |
| mcb | second gain-match capacitor onto the DAC top plate | the whole frame at +6 dB |
| mcstep | far plate of the gain-match capacitors from VCM to BASE | 9 to 30 at 0 and +6 dB |
| cmpclk | comparator evaluates while high | 10 at 0 and +6 dB; 12, 14, ... 30 in range |

Several switches change on the same edge, and some pairs must never be closed together: top2 and base2 (VDDA to BASE), g1n and base1 on the N side (VSSA to VREF), base2 or join and mid (the share charge), base1i and six. The sampler's drivers therefore turn switches off fast and on slowly, so that each change breaks before it makes. The boosters turn on and off a gate delay after the plate switches: the boundary drives phir and phis through a kit delay cell. At the end of each window the grounded plates therefore open first and the input switches a gate delay later. Each output that is a gate of two registers (g1p, g1n, base1i, base1ii, base2, mid, phir, phis, join) joins a rising-edge and a falling-edge register, so only one of its inputs moves at a clock edge.

GAIN, TEST and TCODE are sampled at the rising edge that starts a frame and held for the frame. The first rising edge of CLK that sees RST_N high starts frame 0. While RST_N is low every output stays in its half cycle 31 state, with the DAC at the 0 dB reset code and dacrst high.

## Range check

In the share state VPP − VNN = DeltaV − VREF/2, because B1 of the N side still sits at VSSA. At 0 and +6 dB the DAC is set to a threshold code in half cycle 9 and the comparator decides once in half cycle 10. A 1 means that the pixel is above the selected range: the frame then stays in the share state, D is forced to 1023 and, in test mode, ten 1 decisions are reported. At −6 dB there is no check. The thresholds sit at DeltaV of about 0.565 V at 0 dB and 0.29 V at +6 dB, more than three comparator offset sigmas above full scale, since the offset refers undivided to DeltaV in the share state. In DAC codes the share state at DeltaV = 0 lies VREF/2 above the dark code, and the DAC's step at the threshold includes the gain's match capacitors, so the threshold code is the dark code plus (VREF/2 + k·DeltaV)/step with k the share state's gain (0.96 on the extracted network at tt). kc_sar sets each threshold at a fixed distance from the reset code of its gain (384 codes above it at 0 dB and 282 at +6 dB, from the steps and dark codes of the gain and ends benches on the extracted network at tt; the +6 dB distance grew with its match capacitor), so the thresholds move with the reset codes. The DeltaV at which each threshold lies was found with the earlier pfet_01v8 comparator inputs and was not searched again with the low-threshold ones; the ends bench still converts DeltaV 0.225 V at +6 dB (918 to 926) and forces 1.0 V to 1023 at every corner.

## Gain match

The stacking losses grow with the gain, because the stack's output capacitance falls from 4 pF at −6 dB to 1 pF at 0 dB and 0.5 pF at +6 dB while the loads on its nodes stay. The first charge estimate (model/kcmodel/estimate.py) gave a 0 dB gain about 2 % below the −6 dB one and a +6 dB gain about 6.5 % below the 0 dB one. The extracted sampler carries 29 to 53 fF on each plate against 2 to 20 fF in that estimate, and the gain bench on the extracted network read the −6 dB gain 2.1 % above half the 0 dB one and the +6 dB gain 7.1 % below twice it (tt). Two match capacitors on each DAC top plate lower the DAC step by the same ratios: the first (331 fF) at 0 and +6 dB, the second (1.27 pF) at +6 dB only. They were resized from those two errors with the extracted DAC's array of 8.35 pF and top-plate load of 39 fF, and the gain bench then read 0.0 % at both gains (tt). The stack switches of R18 and the comparator's low-threshold inputs (22 fF of reset load at tt against 14 fF) took the +6 dB gain a further 4.6 % down, and the second capacitor grew to 1.77 pF, sized so that the gain bench's three corners lie within the row (+0.34, +2.37 and −1.82 % at tt, ss_cold and ff_hot in the CI run recorded in the README; doc/notes/converter-gain-centring.md). The corners spread by about 4.5 % because the MIM capacitors move by ±11 % while the plates' wiring does not, so a MIM match capacitor corrects the loss exactly at one corner only. The comparator's threshold adds to that spread, because it follows the split between the stacked and the DAC common modes by a factor that changes sign between cold and hot corners, and at ff, 85 C and 1.62 V both gains miss their rows (doc/notes/converter-gain-low-supply.md).

The stacking equations of model/kcmodel/extracted.py hold every extracted wiring and MIM capacitance between plate nets and the comparator's reset load. The gain bench differs from them by 1.2 % at −6 dB and settles 3.3 % below them at +6 dB at tt (README, section Gain on the extracted network). The equations leave out the junction capacitance of the switches on the floating plates (largest for the 8 um top2 and mid devices on S2 and S1, and voltage-dependent), the channel charge that the stack switches take from the plates as they close, the comparator's kick, part of which each evaluation leaves on the stack, and the tracking loss of the sampling windows. These terms were not separated by simulation; the error model is to hold them.

During the DAC reset their far plate sits at VCM. In half cycle 9 it steps to BASE (VSSA on P, VREF on N). A capacitor that steps by VCM leaves the DAC's pivot where the reset code puts it.

## Dark level

At DeltaV = 0 every P node of the stack sits at VSSA, but the N side's plates step to VREF onto floating nodes that also carry their parasitic capacitance Cp, so the stacked difference misses −VREF by about VREF·Cp/(2C + Cp), and the stack multiplies that by the gain. The dark code is therefore a pedestal that grows with the gain and with every femtofarad on the floating nodes, and one reset code cannot put it at the same place at every gain. kc_sar holds one DAC reset code per gain, set from the ends bench on the extracted network at tt, so that a dark pixel reads between 16 and 32 at every gain and corner (rows dark_unclipped, dark_0db and dark_minus6). Sixteen codes are three column-offset sigmas at 0 dB: the offset row's sigma of 2.54 mV is 5.2 codes there. The bound was 14 codes until the low-threshold comparator inputs raised the column offset from 2.13 mV. A comparator offset is not the same number of codes at every gain, because the match capacitors make the DAC's step at +6 dB about 17 % smaller than at 0 dB: three sigmas of the comparator's 5.46 mV are about 18 codes at 0 and −6 dB and 21 at +6 dB. The error model converts a dark pixel with that offset at each gain (row dark_offset), and with a +6 dB reset code of 372 it read code 0 at tt and ss_cold, so the +6 dB reset code was raised to 375, which lifts the +6 dB dark code by about 3 codes (doc/notes/dark-offset-plus6.md). The reset code is the same in normal and test mode, and TCODE is loaded only after the reset has opened, so the test threshold still lies where the normal-mode transition into TCODE does.

| gain | reset code |
|---|---|
| −6 dB | 526 |
| 0 dB | 494 |
| +6 dB | 375 |

## DAC units

The kit's reference model card gives the MIM capacitor a matching coefficient of 2.8 %/sqrt(area in um²), so the 4 x 4 um units of the first DAC had 0.7 % sigma and the 31 MSB-array units, which weigh 32 LSB each, put |DNL| at 1 LSB or more somewhere in about 40 % of columns. The MSB array now uses 11 x 11 um units (124 um², 0.25 % sigma). The LSB array keeps 4 x 4 um units, whose errors the bridge divides by about 7. model/kcmodel/mismatch.py draws every capacitor of both sides from that coefficient and converts a ramp with 32 hits a code through a SAR search. Over 400 fixed-seed columns it gave the following (seed 1).

| MSB unit | sigma a unit | median worst abs(DNL) | columns with abs(DNL) < 1 LSB |
|---|---|---|---|
| 4 x 4 um | 0.70 % | 0.81 LSB | 63 % |
| 10 x 10 um | 0.28 % | 0.38 LSB | 98.5 % |
| 11 x 11 um | 0.25 % | 0.28 LSB | 100 % |

The 10 and 4 um figures were taken before the bridge formula was corrected (it had left a systematic 0.15 LSB at every carry), so they are slightly pessimistic. The continuous models that the simulations use carry a smaller MIM mismatch (0.47 %/sqrt(area in um²)), so the fixed-seed converter runs do not show this spread; the model's figure is the one to use.

The larger units make each side's DAC 7.7 pF against 1.1 pF before. The bit switches grew with them (4 um for bit 9 down to the minimum for bit 5), so bit 9 still settles within a few ns of its half cycle. The gain-match capacitors and the bridge scale with the array, and the comparator's load becomes a small part of the top plate, so the DAC's own pivot shift nearly vanishes. The drawn block is 245 x 99 um (24,334 um²) a side. In the power bench of the CI run of commit 8935cef, VREF delivered 3.03 pJ a frame (mostly the two DACs' switching, with the N side's stacking charge) and VDDA 4.48 pJ, for 7.51 uW at 1 MS/s against 3.64 uW before the larger units, the wider sampler switches and the equalize to BASE, well within the 30 uW row. The split between those three was not measured.

## Bridge

The bridge must let 32 LSB units weigh one MSB unit on the top plate, which with a load Clow on the LSB top plate needs Cb = Cm (32 Cl + Clow)/(32 Cl − Cm). model/kcmodel/extracted.py reads the extracted kc_dac netlist, sums every device and wiring capacitor between each pair of nets, and sizes the bridge from the extracted units (MSB 260.9 fF, LSB 36.6 fF, each with the metal4-to-metal3 wiring that extraction adds inside the unit) and the extracted 17.7 fF on LOW. It asks for a square of 12.62 um. The MIM generator's top-plate contact breaks Magic's via3 width rule for squares between 12.6 and 12.7 um, so the bridge is drawn 12.55 x 12.69 um, the same area. The block row dac_carry then reads 0.83 to 1.22 LSB at the carry from code 31 to 32 over the three corners, where the first sizing (before extraction) read 1.09 to 1.48.

## Device voltages

Every node of the sampler, DAC and comparator must keep each terminal pair of a 1.8 V device within 1.98 V and every junction within 0.3 V of forward bias, outside the 3 ns after a clock edge. benches/stress.py takes every MOS device of the three cells from their files, follows the instance hierarchy to simulator node names (the flattened names when a block is simulated from its extracted layout), and reports the largest terminal-pair voltage and the largest forward bias over four frames: DeltaV 0.05 V at VRST 1.5 V at 0, +6 and −6 dB, and an over-range frame at +6 dB. The switch ordering described under Sampling network brought C2's input plates from 2.35 V to within 0.1 V of VDDA. The remaining excursion is at the sampling instant: the booster's switches open a gate delay after the grounding switch, and the charge they return drops the now floating capacitor by about 0.3 V against its plate parasitics, which puts T2 of the N side and B1 of the P side about 0.33 V below VSSA for a half cycle. doc/notes/sampler-share-float.md keeps the attempts and the figures.
