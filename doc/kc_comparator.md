# kc_comparator

kc_comparator is a four-input double-tail dynamic comparator with low-threshold PMOS input pairs, after the four-input comparator in "Low-Power Single-Ended SAR ADC Using Symmetrical DAC Switching for Image Sensors With Passive CDS and PGA Technique" (section III.C). Pair one compares VPP with VDACP and pair two compares VDACN with VNN. The VPP and VDACN devices drive first_x and the VDACP and VNN devices drive first_y, so the pairs sum their currents and OUT is 1 when (VPP - VNN) > (VDACP - VDACN). The cell is in cells/kc_comparator.spice, its testbench in benches/comparator.sp and the offset search alone in benches/comparator_offset.sp.

## Ports

| port | direction | description |
|---|---|---|
| VPP | in | P side stack, 0 to 0.5 V in the bit cycles, -0.25 to 0.75 V in the range check |
| VDACP | in | P DAC top plate |
| VDACN | in | N DAC top plate |
| VNN | in | N side stack |
| CLK | in | evaluates while high, from a sky130_fd_sc_hd buffer |
| OUT | out | decision, full swing, held through the following reset, drives one sky130_fd_sc_hd__buf_1 |
| VDDA, VSSA | supply | 1.62 to 1.98 V |

## Operation

While CLK is low, clear holds first_x and first_y at VSSA, weak devices precharge the latch nodes to VDDA, a pass pair joins the two latch feet (foot_x and foot_y, the sources of the cross-coupled nmos) and both tails are off. Only leakage flows. The NOR output latch keeps the last decision.

When CLK rises, clear and tail_gate both fall a gate delay later, and each pair's tail starts to charge its first-stage nodes. The node fed by less current lags, because the PMOS inputs with the higher gate voltages conduct less. The leading node turns on its foot first and the latch pulls that side down. A detector whose trip point sits near 0.7 V flags the low side, the output latch takes the decision, and undecided falls. That stops both tails within 0.2 ns, so the inputs never reach full inversion and the first stage draws no more charge in that evaluation. Each tail also has a clamp to VSSA that closes whenever the tail is off. The clamp pulls the input channels away within the evaluation half cycle, so their charge returns to the inputs before CLK falls and before the sampling network moves, and it keeps the inputs off while the comparator rests. A resting tail that floats at 85 C keeps the inputs inverted, and their channels then couple each DAC top plate to its stack node (doc/notes/converter-hot-corner.md).

When CLK falls, clear rises only after tail_gate is high, so the reset switches never carry tail current. The precharge devices are weak because a foot may still be on for a moment after the edge.

A decision leaves the winning foot at VSSA and the losing foot some way below its starting level, and while CLK is low only subthreshold current through the cross-coupled nmos lifts them, so they do not meet. Left apart, the feet began the next evaluation 177 to 228 mV apart in a scratch run on the testbench's sources, and the next threshold moved by 1.4 to 2.5 mV in favour of the last decision. The pass pair joins them for the whole low half, and they rise together to about VDDA less an nmos threshold (0.96, 1.22 and 1.50 V at ss_cold, tt and ff_hot before the next edge). Its gates come from two inverters on CLK, so the nmos and the pmos switch together. The feet are not pulled to VDDA instead. A foot at VDDA leaves its cross-coupled nmos off when CLK rises, so it floats alone, and in a scratch run the gate of its foot device lifted it 0.47 to 0.56 V above VDDA, which forward-biases the drain junction of the pull-up pmos.

## Sizes

| devices | W/L (um) | reason |
|---|---|---|
| four inputs, pfet_01v8_lvt | 20/0.75 | low threshold, so that both pairs start together at ss_cold (see Common mode); 15 um2 for an offset sigma near 5.5 mV with the kit's 13.9 mV um and a reset load near 24 fF |
| two tails | 1/1 | about 17 uA a pair at tt, so the inputs stay in weak inversion |
| two feet | 2/1 | 0.3 mV at the input each, and the gate load that sets the noise |
| two reset switches | 1/0.15 | empty the first-stage nodes early in the low half |
| two precharge devices | 0.42/1 | weak, see above |
| cross-coupled pairs | 1/0.15 | regeneration in about 0.3 ns at tt |
| detectors | n 1/0.15, p 0.42/0.5 | low trip point |
| pass pair between the feet | n 0.42/0.15, p 0.42/0.15 | minimum, the nmos conducts while the winning foot is near VSSA, the pmos once both feet have risen |
| gates, output latch and the pass pair's two inverters | 0.42 to 2 | minimum or near it |

The inputs were pfet_01v8 of 18/0.5 um until the converter showed the common-mode term below. pfet_01v8 has a high threshold: at tt it needs a source-gate voltage of about 1.16 V to carry 1 uA a square, so a pair whose gates sit at 0.46 V at ss_cold with 1.62 V starts conducting only when its tail has risen 0.4 V further than the tail of a pair at 0.04 V. In the bit cycles VPP + VNN and VDACP + VDACN both lie near VREF, so when pair one is at 0.5 V pair two is near 0 V and carries the decision. The range-check extremes were run with the earlier inputs in a scratch transient with 1 kohm sources at tt, ss_cold and ff_hot. All seven cases decided correctly, among them VPP = 0.75 V with VNN = -0.25 V against a DAC at mid scale, and VPP = -0.05 V with VNN = 0.55 V. With the low-threshold inputs the range check is covered by the converter's ends bench (over-range and top-of-range frames at every corner).

## Common mode

The stacked pair and the DAC pair do not share a common mode. VDACP + VDACN is VREF, since both tops reset to VCM and move in opposite directions, while VPP + VNN exceeded it by 8 to 21 mV at ss_cold in a convert run on the extracted network with the plate nodes saved (doc/notes/converter-threshold-bend.md), because the floating plates' parasitic capacitance carries charge sampled at VRST and VDDA − VSIG onto both sides with the same sign. At the threshold pair one then sees +Δs/2 and pair two −Δs/2, with Δs the difference of the two sums, and the comparator weighs the pairs by their transconductance. With pfet_01v8 inputs the low pair dominated the early integration, so the threshold moved by about −Δs at low codes and +Δs at high codes along a curve, from −18 to +12 mV over the 0 dB range at ss_cold, and the converter's fit error read 2.4 LSB. With the low-threshold inputs the two pairs start together and the error reads 0.81 LSB at ss_cold in the CI run recorded in the README. The kick alone does not cause the bend: halving the area of the earlier inputs halved the kick steps and left the threshold almost where it was.

## Offset measurement

The offset is the differential input at the comparator's own nodes, v(vpp) − v(vnn) − v(vdacp) + v(vdacn), halfway between the last 0 and the first 1 decision of a rising ramp of 0.1 mV a cycle at the sources. The input capacitance makes each step 0.098 mV at the nodes, which is the resolution. The 0.1 mV ramp is placed by coarser ramps in stages. Each stage starts a little below the bracket of the stage before and reaches further above it, because the input keeps rising while the comparator decides, so a bracket read at the clock edges lies low (by about 0.4 mV at 8 mV a cycle).

benches/comparator_offset.sp holds only this search, with stages of 8 mV a cycle from −32 to +32 mV, 1 mV and 0.1 mV, and row comparator_offset takes its 20 fixed-seed samples at tt from it. It prints no offset unless its last stage ends high after exactly one output edge. benches/comparator.sp keeps its coarse ramp of 2 mV a cycle, which also gives the divider and the energy, and follows it with stages of 0.5 and 0.1 mV a cycle. Both decks hold the same instances in the same order and the seed is the sample number, so a sample draws the same mismatch in both.

| sample at tt, earlier 18/0.5 pfet_01v8 inputs | testbench (mV) | comparator_offset.sp (mV) |
|---|---|---|
| 1 | −0.529 | −0.498 |
| 2 | −7.184 | −7.159 |
| 3 | 6.612 | 6.661 |
| 4 | 1.720 | 1.657 |

The two agree within the resolution. The testbench column comes from `signoff sim signoff/keelcolumn.toml comparator --corner tt --samples 4 -j 2` and the other from `signoff sim signoff/keelcolumn.toml comparator_offset --corner tt --samples 20 -j 2`, which read a sigma of 3.44 mV over its 20 samples with those inputs. A run of the search takes about 19 s of CPU at tt on one thread, and one of the testbench about 66 s.

## Memory measurement

The testbench also reads the threshold of a decision that follows one at +0.4 V and of one that follows one at −0.4 V (differential, at the sources). Each run holds the preset through the first two clock edges and a trial level from the third, and the trial level is bisected over 8 mV in ten runs for each preset. The floating sources keep about 2 % of the preset step from the nodes, so the trial drive is offset to centre the window on the nodes' offset. Both thresholds are node inputs, as the offset is, halfway between the highest trial that gave 0 and the lowest that gave 1. The resolution is the width of that bracket, 0.0076 mV at the nodes, and is printed as memory_resolution_mv. memory_mv is the difference of the two thresholds. The bench prints no memory_mv unless both presets decided correctly and both ends of each bracket were seen.

## Results

The figures come from the schematic with the testbench's floating sources (0.5 pF stacks, 0.65 pF plates) and the sign-off's simulator options (reltol 1e-4, Gear integration), run by `signoff sim signoff/keelcolumn.toml comparator --corner tt,ss_cold,ff_hot --samples 0 -j 3` on the cell with the low-threshold inputs and the pass pair. The offset sigma comes from `signoff sim signoff/keelcolumn.toml comparator_offset --corner tt --samples 20 -j 3`.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset_mv, nominal | −0.033 | −0.020 | 0.040 |
| offset sigma over 20 samples (mV, row limit 5.9) | 5.46 | | |
| resolution_mv | 0.096 | 0.096 | 0.097 |
| threshold_after_positive_mv | 0.0008 | 0.0037 | −0.0050 |
| threshold_after_negative_mv | −0.0003 | 0.0012 | −0.0002 |
| memory_mv (row limit 0.1) | 0.0011 | 0.0024 | 0.0048 |
| memory_resolution_mv | 0.0076 | 0.0075 | 0.0075 |
| delay_ns, 0.1 mV either way | 3.07 | 5.32 | 2.42 |
| energy_pj a decision (at the corner supply) | 0.398 | 0.321 | 0.543 |
| cl_reset_ff (largest of the three levels, row limit 25) | 22.2 | 24.1 | 20.7 |
| cl_0v_ff, cl_250mv_ff, cl_500mv_ff | 20.2, 21.1, 22.2 | 21.5, 22.7, 24.1 | 19.1, 19.8, 20.7 |
| idle_current_na | 0.78 | 0.05 | 111 |
| out_toggles in the last fine stage | 1 | 1 | 1 |

With the earlier 18/0.5 pfet_01v8 inputs and the pass pair the same command read an offset sigma of 3.44 mV, a delay of 4.23, 8.00 and 2.83 ns, 0.449, 0.364 and 0.569 pJ a decision and a reset load of 13.6, 14.7 and 12.8 fF. The low-threshold inputs trade offset and load for a threshold that no longer follows the common mode of the stack (section Common mode), and the offset stays within its row.

The same testbench on the cell without the pass pair (earlier inputs) read a memory of 4.29 mV at tt and 2.78 mV at ss_cold (`signoff sim signoff/keelcolumn.toml comparator --corner tt,ss_cold --samples 0 -j 2`), with thresholds of −2.15 and +2.15 mV and of −1.39 and +1.39 mV, and 5.03 mV at ff_hot from a scratch configuration that held that cell. The pass pair added 4 to 6 % to the energy (0.430, 0.350 and 0.537 pJ without it), moved the delay by less than 0.02 ns and left the input capacitance unchanged. Four mismatch samples at tt with the earlier inputs (`signoff sim signoff/keelcolumn.toml comparator --corner tt --samples 4 -j 2`) read a memory of 0.012, 0.003, 0.014 and 0.0002 mV. With the clamps the capacitance after an evaluation equals the capacitance with the clock held low. The idle current at ff_hot is the leakage of the clamped tails and the latch at 85 C.

## Noise

ngspice has no periodic noise analysis, so the input-referred noise is an estimate from .noise, made by benches/post/comparator_noise.py at one corner. Its first deck is a transient with the testbench's clock buffer, floating sources and output load, all inputs at 0.25 V and a differential input of −0.1, +0.1 and −0.1 mV in three evaluations. In the second and third evaluations it measures how long the mean of first_x and first_y takes to rise from VSSA to the trip level, the threshold voltage that the kit's model gives a copy of the 2/1 foot device at that corner, because the latch starts to regenerate once the feet conduct. The integration time T is that of a ramp at the rate seen between 10 % and 100 % of the trip level, and the shorter of the two evaluations is kept. It does not count the first nanosecond after the clock edge, in which the tails lift the pairs' sources from the clamp level and no input current flows, because counting it would read the noise low.

The second deck holds CLK high, both latch nodes at VDDA and both first-stage nodes at the trip level through 1 GH inductors, so the tails are on and an operating point exists. It reads v(first_x, first_y) referred to the differential input, driven a quarter on each input. The density is weighted by sinc^2(pi f T) and integrated from 1 Hz to 100 GHz, which is S/(2T) for a white density S. The latch's own noise, divided by the first-stage gain, is left out.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip level (V) | 0.606 | 0.662 | 0.540 |
| integration time T (ns) | 0.672 | 1.34 | 0.404 |
| clock edge to trip level (ns) | 1.77 | 3.31 | 1.17 |
| density at 1 kHz (nV/rtHz) | 163 | 164 | 164 |
| density at 1 MHz (nV/rtHz) | 19.9 | 20.6 | 20.5 |
| density at 100 MHz (nV/rtHz) | 18.3 | 19.1 | 19.0 |
| density at 1 GHz (nV/rtHz) | 17.0 | 18.0 | 17.1 |
| noise over T (uV rms) | 476 | 362 | 601 |
| density at 100 MHz alone, S/(2T) (uV rms) | 500 | 368 | 667 |
| noise over the time from the clock edge (uV rms) | 304 | 234 | 380 |

The figures come from benches/post/comparator_noise.py run alone as a command bench with `signoff sim` at each corner, on the cell with the low-threshold inputs, the tail clamps and the pass pair. That bench was folded into the model bench, which calls the same function at every corner and takes the larger of the two estimates (block_comparator_noise_uv of the CI run in the README: 500.5, 368.5 and 667.1 uV at tt, ss_cold and ff_hot). A run takes about 4 s of CPU. At ff_hot the estimate reaches the comparator's share of the noise budget (0.6 mV rms at its input). Above about 1 GHz the gate-drain capacitance of the input devices feeds the input through to the first-stage nodes, and .noise counts that as gain, so the density falls there. The density at 100 MHz taken as white gives the higher figures of the table. Flicker noise adds about 27 uV rms in quadrature at every corner. The earlier estimate with the 18/0.5 pfet_01v8 inputs, timed from the clock edge to first_x at 0.5 V and integrated from 1 kHz, read 0.33, 0.28 and 0.39 mV.

## Kickback

These runs were made with the earlier pfet_01v8 inputs. The kickback that each pair's channel charge puts on its sources cancels when both pairs sit at the same common mode. Near the ends of the code range the pairs split, and because the stack and plate capacitances differ a residual remains. With split tails it is almost proportional to the split (10 mV per volt of split at tt with 0.5 pF stacks, 15 mV per volt at ss_cold, and of the other sign with 1 pF stacks). It therefore acts as a gain error of 0.5 to 0.9 percent of the comparator's input that depends on the gain setting, and the error model must include it. comparator-kickback.md has the runs.

## Not covered

The cell is a schematic with no wire loads. Noise is the estimate above, not a transient result, and was taken with all inputs at 0.25 V only. The feet's highest voltages with the pass pair (1.47, 1.89 and 2.31 V at ss_cold, tt and ff_hot, against 1.58, 2.02 and 2.46 V without it) come from a scratch transient of decisions at ±0.4 V with the earlier inputs, not from the stress bench. The offset over 20 fixed-seed samples was run at ss_cold and ff_hot outside CI (`signoff sim signoff/keelcolumn.toml comparator_offset --corner ss_cold,ff_hot --samples 20 -j 3`): sigma 5.37 and 6.24 mV, so at ff_hot it lies above the 5.9 mV that the row holds at tt. The range-check extremes, the kickback sweeps and the input levels between 0 and 0.5 V other than the capacitance steps were run in scratch decks with the earlier inputs, not in the testbench. The testbench was run outside CI at the corner crossings (`signoff sim crossings/keelcolumn-crossings.toml comparator --corner ss_hot_low,ff_cold_low -j 2`). At ss, 85 C, 1.62 V with low R and C the delay was 4.94 ns, cl_reset_ff 23.0 fF, the energy 0.34 pJ a decision and the memory 0.0025 mV. At ff, −20 C, 1.62 V with high R and C they were 3.77 ns, 23.1 fF, 0.30 pJ and 0.0062 mV. In the converter the test-mode frames nearest above the threshold counted 10 at every corner with the pass pair (README, Test mode near the threshold).
