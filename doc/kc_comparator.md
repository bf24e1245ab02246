# kc_comparator

kc_comparator is a four-input double-tail dynamic comparator with PMOS input pairs, after the four-input comparator in "Low-Power Single-Ended SAR ADC Using Symmetrical DAC Switching for Image Sensors With Passive CDS and PGA Technique" (section III.C). Pair one compares VPP with VDACP and pair two compares VDACN with VNN. The VPP and VDACN devices drive first_x and the VDACP and VNN devices drive first_y, so the pairs sum their currents and OUT is 1 when (VPP - VNN) > (VDACP - VDACN). The cell is in cells/kc_comparator.spice and its testbench in benches/comparator.sp.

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

While CLK is low, clear holds first_x and first_y at VSSA, weak devices precharge the latch nodes to VDDA and both tails are off. Only leakage flows. The NOR output latch keeps the last decision.

When CLK rises, clear and tail_gate both fall a gate delay later, and each pair's tail starts to charge its first-stage nodes. The node fed by less current lags, because the PMOS inputs with the higher gate voltages conduct less. The leading node turns on its foot first and the latch pulls that side down. A detector whose trip point sits near 0.7 V flags the low side, the output latch takes the decision, and undecided falls. That stops both tails within 0.2 ns, so the inputs never reach full inversion and the first stage draws no more charge in that evaluation.

When CLK falls, clear rises only after tail_gate is high, so the reset switches never carry tail current. The precharge devices are weak because a foot may still be on for a moment after the edge.

## Sizes

| devices | W/L (um) | reason |
|---|---|---|
| four inputs, pfet_01v8 | 18/0.5 | 9 um2 for 1.95 mV sigma a device (5.856 mV um), W/L 36 for gm/Id near 16 at tt |
| two tails | 1/1 | about 17 uA a pair at tt, so the inputs stay in weak inversion |
| two feet | 2/1 | 0.3 mV at the input each, and the gate load that sets the noise |
| two reset switches | 1/0.15 | empty the first-stage nodes early in the low half |
| two precharge devices | 0.42/1 | weak, see above |
| cross-coupled pairs | 1/0.15 | regeneration in about 0.3 ns at tt |
| detectors | n 1/0.15, p 0.42/0.5 | low trip point |
| gates and output latch | 0.42 to 2 | minimum or near it |

pfet_01v8 has a high threshold. At tt it needs a source-gate voltage of about 1.16 V to carry 1 uA a square (W/L 6, bulk at the source). A pair whose gates sit at 0.5 V at ss_cold with 1.62 V is therefore close to off. In the bit cycles VPP + VNN and VDACP + VDACN are both VREF, so when pair one is at 0.5 V pair two is at 0 V and carries the decision. The range-check extremes were run in a scratch transient with 1 kohm sources at tt, ss_cold and ff_hot. All seven cases decided correctly, among them VPP = 0.75 V with VNN = -0.25 V against a DAC at mid scale, and VPP = -0.05 V with VNN = 0.55 V.

## Results

Figures come from the schematic with the testbench's floating sources (0.5 pF stacks, 0.65 pF plates), run by `signoff sim signoff/keelcolumn.toml comparator --corner CORNER` from the project root. The offset sigma comes from `--corner tt --samples 20`.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset_mv, nominal | 0.016 | -0.016 | -0.010 |
| offset sigma over 20 samples (mV) | 4.58 | | |
| resolution_mv | 0.049 | 0.048 | 0.048 |
| delay_ns, 0.1 mV either way | 3.30 | 6.00 | 2.30 |
| energy_pj a decision (at the corner supply) | 0.349 | 0.267 | 0.455 |
| cl_reset_ff (largest after an evaluation) | 17.7 | 17.0 | 18.3 |
| cl_0v_ff, cl_250mv_ff, cl_500mv_ff | 15.5, 17.7, 16.2 | 15.7, 17.0, 16.3 | 13.4, 18.3, 16.7 |
| cl_idle_0v_ff, cl_idle_250mv_ff, cl_idle_500mv_ff | 12.8, 13.3, 13.7 | 13.4, 14.0, 14.7 | 12.5, 12.9, 12.9 |
| idle_current_na | 0.84 | 0.04 | 74 |
| out_toggles in the fine ramp | 1 | 1 | 1 |

The 20 offsets run from -7.96 to 7.81 mV with a mean of 0.54 mV. From the kit's coefficient the four inputs give 3.90 mV, and a 10 mV shift placed in series with one foot's gate moved the threshold by 1.35 mV, so the feet add little. The sample sigma of 4.58 mV lies within the spread expected of 20 samples around 3.9 mV. In every sample the delay stayed between 3.24 and 3.33 ns and the energy between 0.340 and 0.350 pJ.

OUT changed exactly once in the fine ramp at every corner (out_toggles). A scratch transient with 1 kohm sources drove inputs that alternated between +0.5 and -0.5 uV, and in a second run between +10 and -10 nV. At tt and ss_cold OUT changed exactly once in each of the 12 evaluations, and the two flags were never high together.

The capacitance is taken with VPP stepped by 10 mV down and back up in two reset halves, with the other inputs within 10 mV of 0.25 V so that every evaluation decides the same way. The charge that VPP's source delivers in each window, less that of the other window, gives the capacitance after the divider by the 0.5 pF stack is taken out. After an evaluation the tails have left charge on the inputs that drains during the low half, so these values are larger than those with the clock held low (the idle figures).

## Noise

ngspice has no periodic noise analysis, so the input-referred noise is an estimate from .noise. A scratch deck holds CLK high and tail_gate low, biases both first-stage nodes at 0.5 V through 1 GH inductors with the inputs at 0.25 V, and reads the noise at v(first_x, first_y) referred to VPP. The first stage integrates its noise current for a time T, so the density is weighted by sinc^2(pi f T) and integrated from 1 kHz to 100 GHz. T is the time from CLK rising to first_x crossing 0.5 V in a transient with a 0.1 mV input. The latch's own noise, divided by the first-stage gain of about 7, is left out.

| corner | white density | T | noise estimate |
|---|---|---|---|
| tt | 20.1 nV/rtHz | 1.76 ns | 0.33 mV rms |
| ss_cold | 22.7 nV/rtHz | 3.17 ns | 0.28 mV rms |
| ff_hot | 19.9 nV/rtHz | 1.24 ns | 0.39 mV rms |

## Kickback

The kickback that each pair's channel charge puts on its sources cancels when both pairs sit at the same common mode. Near the ends of the code range the pairs split, and because the stack and plate capacitances differ a residual remains. With split tails it is almost proportional to the split (10 mV per volt of split at tt with 0.5 pF stacks, 15 mV per volt at ss_cold, and of the other sign with 1 pF stacks). It therefore acts as a gain error of 0.5 to 0.9 percent of the comparator's input that depends on the gain setting, and the error model must include it. comparator-kickback.md has the runs.

## Not covered

The cell is a schematic with no wire loads. Noise is the estimate above and not a transient result. Mismatch was run at tt only. The range-check extremes, the kickback sweeps and the input levels between 0 and 0.5 V other than the capacitance steps were run in scratch decks, not in the testbench. The supply crossings that the specification allows beyond the three corners were not run.
