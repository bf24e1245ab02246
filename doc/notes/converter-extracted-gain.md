# Gains and dark codes on the extracted network

With the drawn sampler and DAC in the converter, the gain bench at tt read the +6 dB gain 7.1 % below twice the 0 dB gain (limit 2.5 %) and the −6 dB gain 2.1 % above half of it, and the dark codes rose to 82, 44 and 30 at +6, 0 and −6 dB. The extracted sampler carries 29 to 53 fF on each plate to VSSA and VDDA, against the 2 to 20 fF of the estimate that had sized the match capacitors, and the stack's loss grows with the gain.

The match capacitors were resized from the two measured errors with the extracted DAC's 8.35 pF array and 39 fF top-plate load: 331 fF at 0 and +6 dB (was 164 fF) and 1.27 pF at +6 dB (was 564 fF). The DAC layout's field grew by one row of sites for the larger capacitor. The gain bench then read 0.0 % at both gains at tt, and the reset codes were set again from the ends bench (514, 487 and 409 for −6, 0 and +6 dB).

## Corners

The ends bench at the three corners with the reset code at 409 read the +6 dB dark code at 13, 26 and 36 (ss_cold, tt, ff_hot) and DeltaV 0.225 V at 911, 906 and 899, while the 0 and −6 dB dark codes stayed between 18 and 24. The +6 dB pedestal is some 200 codes before the reset code takes it out, and it scales with the MIM capacitance, which the cap corners move by about 11 % while the extracted wiring stays. A spread of 23 codes does not fit the 12 to 32 window with one reset code, and the converter's gain on the extracted network (about 0.957 of ideal at every gain at tt) leaves DeltaV 0.225 V just below code 900 at ff_hot. The three recorded attempts were the reset code from the schematic (82 at tt, 0.225 V at 884), a reset code of 416 with the thresholds still at their old distances (0.225 V forced to 1023), and 409 with the thresholds of converter-range-threshold-share.md. Both rows stay pending. A pedestal that tracks the MIM corner needs a compensation on the sampling side, such as a small capacitor stepped by VREF onto the N side's floating nodes, which was not tried.
