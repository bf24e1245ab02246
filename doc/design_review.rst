Design review
=============

The plan was reviewed before design work by reading the specification and the plan and working concrete cases through them. Findings R1 to R9 came from the first review, S1 and S2 from a second reading of the plan. No circuit was simulated in either review. Findings R10 to R17 came from a review of the landed converter, which ran it on the schematic and ran the DAC's capacitor arrays alone over mismatch. Findings R18 to R23 came from a review of the converter with the drawn sampler, boosters and DAC, which ran it on the extracted network with one-frame decks and a switched comparator testbench. Status gives what has been run so far, and the sign-off run recorded in the README gives every figure at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Equalize held into half cycle 1 while the reset window opened earlier: C2P and C1N start partly charged toward VRST, and the sampled DeltaV moves by 6 to 9 LSB as VRST goes from 1.2 to 1.5 V.
     - misses cds_rejection
     - Equalize is the last half cycle of the frame. Both windows last three half cycles, open on a rising edge and close on a falling edge.
     - cds bench at every corner; one cds run with a 45 % clock duty, recorded in the README
     - cds bench met at every corner; the 45 % run is in the README
   * - R2
     - The metal3 plates and the loads on the stack take the +6 dB code difference 4 to 8 % below twice the 0 dB one. The plan had budgeted 0.8 %.
     - misses gain_plus6
     - Metal3 on C1's base plate and C2's input plate. Match capacitors on the DAC top plates, sized by the charge estimate from the kit's metal3 coefficients: one at 0 and +6 dB for the 2 % that −6 dB loses less than 0 dB, one at +6 dB for the 6.5 % that +6 dB loses more.
     - gain bench at every corner; the model's predicted gain error against the bench
     - on the extracted network with match capacitors resized from it: gain_minus6 and gain_plus6 met at every corner (R20); the stacking equations miss the bench by 3.3 % at +6 dB at tt (README); the error model is not built yet (pending)
   * - R3
     - A 6 fF comparator load cannot coexist with the offset row: the input pairs need W·L of 3.9 um² or more, which loads VPP and VNN with 13 to 25 fF.
     - misses gain_plus6 or offset
     - Comparator sized for offset first (9 um² a device); its input capacitance in reset taken from its block bench into the charge estimate.
     - comparator bench rows comparator_cl and comparator_offset; offset bench with 20 samples
     - comparator_cl met at every corner (24.1 fF at most, with the low-threshold inputs of R18); comparator_offset and offset met at tt (README)
   * - R4
     - An over-range pixel at +6 dB stacks to VPP = 2.0 V and VNN = −1.5 V, overstressing gate oxide and injecting charge into the substrate every frame.
     - blocks the function (reliability)
     - Share first, one range check against the selected full scale, stack only in range, code 1023 otherwise.
     - own row overrange (DeltaV = 1.0 V at +6 dB must give 1023); a device-voltage check at ff_hot; logic bench cases for the forced code
     - overrange met at every corner; the device-voltage check (stress bench) is built and its rows are pending (R10); the logic bench is not built yet (pending)
   * - R5
     - A strobe only when D changes misses repeated codes, dark frames and test counts of 0 or 10.
     - blocks the function
     - DRDY for one cycle after every completed frame, not after one cut short by RST_N.
     - strobes rows; logic bench cases for equal frames, a dark first frame and test-mode entry
     - strobes met at every corner (the cds bench's equal codes strobe too); logic bench not built yet (pending)
   * - R6
     - Test mode reset the DAC with TCODE on its bottom plates, so every test threshold fell at mid scale: 171 LSB off at 341.
     - misses test_threshold
     - The DAC resets only at its fixed reset code in both modes; TCODE is loaded after the reset opens and only decisions made at TCODE are counted.
     - testmode bench at 341 on every corner; logic bench at 64 and 960
     - testmode bench met; logic bench not built yet (pending)
   * - R7
     - A comparator noise of 1 mV rms gives about 1 LSB rms at 0 dB and an SNR near 50.5 dB.
     - misses the SNDR stretch row
     - Comparator noise budget 0.6 mV rms at its input.
     - comparator .noise block run; the model's noise and SNDR figures
     - a .noise estimate of the first stage gave 0.33 mV rms at tt (doc/kc_comparator.md); the model is not built yet (pending)
   * - R8
     - A serial test-mode bisection needs about 18 frames in a row at each corner, which would set the CI time alone.
     - degrades margin (CI time)
     - Searches run in rounds of six parallel frames, and the test-mode search starts from the normal-mode transition.
     - CI wall time and the CPU time of a frame, recorded in the README
     - recorded in the README
   * - R9
     - The reference paper's stacking equations take C1's sampled plate as the output; here it is C2's top, and they misstate the 0 dB gain by about 0.25 %.
     - misses model_agreement
     - The charge model is written from charge conservation of this stacking order with every plate node's load (model/kcmodel).
     - model agreement at every corner
     - the model bench compares the frame model (model/kcmodel/frame.py) with the transistors at the eight levels: 5, 6 and 6 LSB at tt, ss_cold and ff_hot after three recorded attempts (doc/notes/model-agreement.md), missed and pending
   * - S1
     - The +6 dB match capacitors shrink the DAC about code 512 while the stacked signal pivots at DeltaV = 0, so dark pixels below about 7 mV read 0 and full scale reads about 997.
     - misses dark range and full scale at +6 dB
     - The match capacitors' far plates step by VCM after the reset, which leaves the pivot unmoved. The DAC is reset at a fixed code above 512 (527) that moves the pivot to code 0 despite the comparator's load, at every gain.
     - own rows dark_unclipped (DeltaV = 0 at +6 dB reads 1 to 32) and top_in_range (0.225 V at +6 dB converts, 900 to 1022)
     - both met at every corner
   * - S2
     - The +6 dB range check at code 264 sits 8 mV above full scale in DeltaV, where the comparator offset counts undivided, so columns with more than about +10 mV offset force in-range pixels to 1023.
     - misses top codes in about 4 % of columns
     - Thresholds set with the match capacitors connected: DeltaV = 0.565 V at 0 dB (code 604) and 0.29 V at +6 dB (code 331), more than three offset sigmas above full scale while the stack stays above −0.1 V.
     - own rows top_in_range and overrange; a near-full-scale +6 dB case with a three-sigma comparator offset
     - top_in_range and overrange met at every corner; the model's row near_scale converts the +6 dB case at 0.225 V with the threshold three sigmas low to codes 940 to 955, not forced (met)
   * - R10
     - At ss_cold, 0 dB, VRST 1.5 V and DeltaV 0.05 V, C2's input plates reach 2.35 V in phase 3 and S1 of the N side 1.94 V from phase 2: top2 cannot hold S2 at VDDA against the join's charge, and B1 of the N side moves to VREF before the join.
     - blocks the function (reliability)
     - B1 held at VSSA from the join to the range check and moved to BASE with the stack, a wide high-Vt top2 and a wider join, base plates kept at BASE through the equalize half. The range thresholds follow the new share state of the N side.
     - own rows device_stress_v (1.98 V) and junction_forward_v (0.3 V) from the stress bench, over in-range frames at VRST 1.5 V at each gain and an over-range frame, at every corner
     - junction_forward_v met at every corner on the repaired converter (0.23, 0.26 and 0.24 V at tt, ss_cold and ff_hot); device_stress_v pending after five recorded attempts (doc/notes/sampler-share-float.md, R22): 2.03, 1.88 and 2.22 V (README)
   * - R11
     - The first frame after reset reads 2 to 3 codes below later frames of the same input near the top of the 0 dB range, and the cds bench measured that first frame.
     - misses cds_rejection margin; a false datasheet claim
     - The equalize half now drives the input plates to BASE through base2 and mid, so every frame, the first one included, starts from the same plate levels, and reset holds that state.
     - own row first_frame (1 code) from the cds bench, whose VRST sweep now follows two frames at DeltaV 0.45 V
     - met on the extracted network at every corner once the sign-off kept ngspice's default time-step control (doc/notes/converter-simulation-tolerance.md): 1, 1 and 0 codes at tt, ss_cold and ff_hot in the CI run of commit bc60158, after 2, 1 and 3 codes in that of 8935cef (doc/notes/converter-first-frame.md)
   * - R12
     - The planned error model leaves out the tracking factor of the sampling windows and the comparator's kickback gain, which put the transistor codes 3 to 10 LSB from the model at full scale.
     - misses model_agreement
     - Every term of 0.1 LSB or more at full scale goes into the model with its parameter from a block run at the same corner.
     - model_agreement at every corner
     - the model holds the windows' settling (with the bootstrap's Ron), the pixel edge at the end of the RST window, the switch channels, each plate's device capacitance and the comparator's threshold and input, each from a block run at the corner; the comparator's kick on the stack is not held, and agreement is 5 to 6 LSB (doc/notes/model-agreement.md, pending)
   * - R13
     - The comparator has no operating point with gain for .noise, and KLU breaks .noise.
     - misses the noise row
     - A noise deck that freezes the first stage in mid-integration, with KLU off.
     - noise row
     - built: benches/post/comparator_noise.py (doc/kc_comparator.md, section Noise) with a test of the arithmetic with a known white density; noise row met, 121 to 222 uV at +6 dB (README)
   * - R14
     - A bridge of 32/33 unit makes every 32nd code about 3 LSB wide without a missing code, so no missing-code row catches it, and an undrawn kc_dac would never have its bridge sized from extraction.
     - the planted bridge fault passes
     - kc_dac is drawn, and its bridge is sized by model/kcmodel/extracted.py from the extracted units and LOW load. An own binding row holds the model's DNL within 1 LSB.
     - kc_dac's configuration (row dac_carry, the step at the bridge's carry); the model's DNL row
     - kc_dac drawn and signed off, bridge from extraction (dac_carry 0.83 to 1.22 LSB); own row model_dnl met (0.02 to 0.06 LSB), and the planted bridge of 31/33 of its area (tests/faults/kc_dac_bridge_31_33.patch) fails it
   * - R15
     - The dark code grows with the gain (about 10 at 0 dB, 18 to 25 at +6 dB) and lies within one or two offset sigmas of code 0 at −6 dB.
     - misses dark_unclipped after extraction; dark clipping in many columns at −6 dB
     - kc_sar holds one DAC reset code per gain, set from simulation of the extracted network, and each range threshold keeps its distance from the reset code of its gain.
     - own rows dark_unclipped, dark_0db and dark_minus6 (16 to 32 at every corner, three sigmas of the offset row's 2.54 mV; 14 when it read 2.13 mV); the 20-sample row dark_minus6_columns left CI with the offset bench's second frame, and the model's row dark_offset takes its place
     - all three dark rows met at every corner on the extracted network with the reset codes of the repaired converter (README); dark_minus6_columns read 14 to 26 in the CI run of commit 181e0af before it was removed. The model's row dark_offset (a three-sigma comparator offset at each gain) led the +6 dB reset code from 372 to 375 and still misses at +6 dB, where the model's dark code lies 6 to 8 codes below the ends bench (doc/notes/dark-offset-plus6.md, pending)
   * - R16
     - A behavioural comparator that compares the DAC code with the code of the selected gain decides the range check wrongly, and a reset test that counts unknowns only after frame 0 passes a missing reset of D.
     - logic_bench fails on correct logic or misses range-path bugs
     - The behavioural comparator follows the switch outputs, and the reset test counts from just after RST_N falls.
     - logic_bench, logic_reset
     - built (benches/logic/, doc/kc_sar.md): logic_bench 0 failures over 1364 checked conversions, logic_reset 0 unknown outputs; the planted faults (SAR register skips bit 4, D left out of reset) are caught
   * - R17
     - With 4 x 4 um units (0.7 % sigma each) |DNL| reaches 1 LSB somewhere in 39 % of fixed-seed columns.
     - misses the DNL row over mismatch in most columns
     - MSB units of 11 x 11 um (124 um², 0.25 % sigma), LSB units kept at 4 x 4 um, bridge, switches and gain-match capacitors resized with them (doc/design.md, section "DAC units").
     - model/kcmodel/mismatch.py over 400 fixed-seed columns; the model's 1000-column row
     - every one of 400 fixed-seed columns within 1 LSB; the model's own row dnl_columns reads 99.7 to 99.9 % of 1000 fixed-seed columns within 1 LSB (met)
   * - R18
     - The 0 dB transfer bows at ss_cold on the extracted network (3.5 LSB). The N side's input plates stack at 0.52 to 0.74 V, where the 1/0.15 mid nfet is near threshold, so VNN shows the comparator far less capacitance than VPP within an evaluation and the kick leaves a code-dependent step on it.
     - misses conversion at ss_cold
     - Stack switches of low threshold (mid 8/0.15, base1 and six 4/0.15) with a fast gate driver, the same on both sides. A second term was found on the way: the stacked pair's common mode lies 8 to 21 mV above the DAC pair's, and with pfet_01v8 inputs the pair at the lower common mode dominated the decision, so the threshold followed that difference along a curve. The comparator's inputs are now pfet_01v8_lvt 20/0.75 (doc/notes/converter-threshold-bend.md).
     - conversion at every corner on the extracted network; own row stack_kick (benches/stackkick.sp: spread of the VNN step at one code less the VPP step at the mirrored code, over five levels, limit 0.49 mV for a 0.5 LSB bend)
     - conversion met at every corner (0.46, 0.81 and 0.83 LSB at tt, ss_cold and ff_hot in the CI run recorded in the README); stack_kick met (0.38, 0.37 and 0.07 mV), against 2.84, 17.90 and 1.65 mV on the earlier sampler in `signoff sim` runs; at the crossing ss_hot_low stack_kick reads 2.40 mV (pending) while conversion reads 1.08 LSB
   * - R19
     - The range check at about −420 mV discharges only the winning latch foot, and the feet stay apart while CLK is low, so the next decision's threshold moves 0.9 to 2.0 mV towards the last one. Test-mode frames near the threshold counted 0 or 9.
     - a tester reads 1 to 2 LSB high; a code-dependent error at the MSB
     - A pass pair joins the two feet for the whole low half (doc/notes/comparator-memory.md).
     - own row comparator_memory: threshold after a decision at +0.4 V against one after −0.4 V, comparator testbench, limit 0.1 mV; test-mode counts above the threshold in the testmode bench
     - comparator_memory met at every corner (0.001 to 0.005 mV, against 2.78 to 5.03 mV before); test-mode counts are recorded in the README from the CI run
   * - R20
     - +6 dB gain error of +3.81 % at ss_cold, with a spread of 5.5 % over the corners, more than the 2.5 % row allows by centring. The comparator's threshold followed the frame's levels at +6 dB.
     - misses gain_plus6 at the worst corner
     - The repairs of R18, then the +6 dB match capacitor resized to 1.77 pF (29.55 um square, in a larger slot of kc_dac) so that the three corners lie within the row. The stacking equations miss the switch junctions, the comparator's load and kick and the tracking loss (doc/design.md, section Gain match).
     - gain_plus6 at every corner
     - met at every corner: +0.34, +2.37 and −1.82 % at tt, ss_cold and ff_hot (signed, CI run recorded in the README); the spread over the corners is still 4.2 %, because the match capacitor is MIM and the stack's parasitics are mostly wiring, so the margin at ss_cold and ff_hot is small (doc/notes/converter-gain-centring.md); missed at ff, 85 C, 1.62 V and VRST 1.2 V: −2.82 % at +6 dB and +4.32 % at −6 dB at a 0.25 ns step, rows gain_plus6_low_supply and gain_minus6_low_supply pending (doc/notes/converter-gain-low-supply.md)
   * - R21
     - Codes move by about one code with the time-step control, and first_frame went from missed to met on that setting alone.
     - a one-code row judged by a bench whose resolution is about one code
     - The frame benches take their largest step as a parameter, and a configuration outside signoff/ (records/resolution.toml, `make resolution`) runs convert and cds at tt and ss_cold at the CI step and four times finer.
     - the record in the README
     - recorded in the README (section Simulation resolution)
   * - R22
     - At ff_hot the device-stress misses are levels held for tens of nanoseconds, not edge transients: the over-range share level below VSSA, driver gates past the rails, a plate below VSSA after the booster opens.
     - reliability
     - For after the specification stands: over-range share levels above VSSA, driver keepers, booster plates re-grounded.
     - device_stress_v, junction_forward_v
     - pending with their attempts; not addressed in this step, and the stress bench was rerun on the repaired converter (README)
   * - R23
     - CI of one commit took 40 min and 288 CPU-minutes on one machine and 13 min and 88 CPU-minutes on another; a 2-core machine of the slower kind would need about 144 minutes.
     - a landing can be refused on a smaller machine
     - Fewer frames where the project's own rows allow: a one-frame offset bench, a three-level CDS mismatch bench, a test-mode search without side-by-side frames.
     - wall and CPU time of the final CI run, recorded in the README
     - recorded in the README (section Time)
