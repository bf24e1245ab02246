# Conversion error at ss_cold on the extracted network

The CI run of commit 8935cef, the first with the drawn sampler and DAC in every converter bench, read the convert bench's fit error at 4 LSB at ss_cold (limit 2), with 1.75 at tt and 1.25 at ff_hot. The codes of the eight 0 dB levels were 81, 199, 320, 442, 565, 688, 812 and 937: the steps grow from 118 to 125 codes across the range, a bow rather than a gain error. The same run read gain_plus6 at 3.81 % at ss_cold against 0.17 % at tt.

## Cause

The stack settles. One frame at ss_cold with every plate node saved (DeltaV 0.469 V, 0 dB) put VPP − VNN within 10 uV of its final value before the end of half cycle 11, and the DAC top plates within 10 uV before the end of every odd half cycle.

The comparator's threshold moves with the code. From the same frame and two more (DeltaV 0.016 and 0.234 V), the threshold was bracketed from the ten decisions of each frame against the node voltages at the end of the half cycle before each decision. It read −6.6 mV at code 51, +7.5 mV at code 472 and +10.5 mV at code 936, in terms of (VPP − VNN) − (VDACP − VDACN). The nodes show why. When the tails start, each input device's channel and overlap charge kick its input upwards. The stack nodes carry about 1 pF at 0 dB against some 9 pF on each DAC top plate since the DAC units were enlarged for mismatch, so four nanoseconds into an evaluation a stack node had risen 5 to 16 mV and its DAC plate about 1 mV. Low in the range pair one (VPP and VDACP near 0.04 V) decides and its stack input is kicked up, which lowers the threshold. High in the range pair two (VDACN and VNN near 0.04 V) decides and VNN is kicked up, which raises it. At ss_cold the weak pair is nearly off, so the hand-over between the pairs is steep and the threshold bends. A comparator testbench with 1 pF and 8.7 pF floating sources at ss_cold reproduced it: −7.7 mV with the pairs at 0.04 and 0.46 V, +0.3 mV at 0.25 V and +9.3 mV at 0.46 and 0.04 V, and no shift at all with 1 pF on all four inputs. Inside the converter VNN was kicked about twice as far as VPP in every frame, which the testbench does not show and which accounts for the +7.5 mV at mid scale.

## Attempts

1. A 4 um mid switch, for the stack settling first suspected. The run did not finish within the bench's time-out in the CI-loaded machine, and the settling was later shown to be complete.
2. A dummy PMOS on each DAC input, drain and source on its pair's tail, 90 um by 0.5 um, to give the DAC plate the charge its stack input gets. In the testbench the threshold then read 0.3 to 1.3 mV at all five common-mode splits. In the converter the fit error grew to 2.75 LSB at tt (codes 78 to 954), the range check forced the top level to 1023 at ss_cold, and the comparator's delay at 0.1 mV grew from 8.0 to 21.3 ns at ss_cold and from 4.2 to 11.3 ns at tt because the tail had to charge the dummies. Rejected.
3. A 44 fF MIM capacitor from each tail to its DAC input (the testbench balanced both ends at about 44 fF). In the converter the fit error read 3 LSB at tt, the top level was forced to 1023 at ss_cold, gain_plus6 read 7.0 % at ss_cold and 2.9 % at tt, and the delay grew to 13.8 ns at ss_cold. Rejected.

Both compensations only tilt the threshold, which a gain fit removes, and leave its bend in mid range, which comes from the unequal kicks of VPP and VNN inside the converter. That asymmetry is not explained yet. The rows conversion and gain_plus6 stay pending with these attempts. A fix must reduce the kick itself (an input stage that forms its channels before the sampled nodes are connected, or a preamplifier) or find why VNN is kicked further than VPP.

Runs: scratch decks from the sign-off's ss_cold header with the extracted blocks (one frame each, all plate nodes saved), a scratch comparator testbench with floating sources, and `signoff sim signoff/keelcolumn.toml convert gain comparator --corner ss_cold,tt --samples 0` on a copy of the project with each compensation. None of the compensations was kept.
