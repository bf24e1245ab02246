# Comparator decisions at ngspice's default tolerance

After the comparator's first stage was made to stop once the latch had decided, the convert run at tt still missed its row with a fit error of 4 LSB, and the code steps scattered by several codes. Saving the four comparator inputs at every decision showed 11 wrong decisions out of 88, with inputs up to 4 mV on the wrong side. A slow ramp on the comparator alone, with ideal sources, then flipped the output to 1 at -2.7 mV when ramped up and to 0 at +2.5 mV when ramped down, and in between the decisions went back and forth with no pattern.

The cause was the simulator, not the circuit. At ngspice's default reltol of 1e-3 the latch's 1.8 V nodes are solved only to about a millivolt, and that decides a regeneration that starts from a few millivolts. With reltol=1e-4 and Gear integration, or with reltol=3e-5, both ramps flip within 8 uV of zero. Every sign-off run now uses reltol=1e-4 with Gear integration, which costs about 1.65 times the simulated time of the default and less than the 2.3 times of reltol=3e-5.

With the tolerance tightened the comparator alone still shows a real effect of the two pairs' common modes. When the sum of the sampled pair lies 8 mV below the sum of the DAC pair, as it does inside the converter, the threshold moves by +2.4 mV with the pairs at 0.03 and 0.47 V and by -2.3 mV with them at 0.47 and 0.03 V, and by nothing at mid scale. That part is nearly linear in the code and acts as a gain error.

## Time-step control with the logic in the circuit

ngspice lowers trtol from its default of 7 to 1 for the whole circuit as soon as it holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices"), and every converter bench holds the d_cosim logic and its bridges. The frames were therefore solved with a time-step control seven times tighter than the comparator testbench, which has no XSPICE device. One frame of the offset bench at tt took 7,092 accepted time points at trtol 1 and 4,201 with `set xtrtol=7`, which keeps the default, and the analysis time fell by 45 %. The sign-off now sets xtrtol=7 in its initialisation, with reltol 1e-4 and Gear integration unchanged. With it the convert bench at tt read 81, 203, 325, 447, 570, 694, 817 and 941 against 81, 203, 325, 448, 570, 694, 817 and 942 at trtol 1 (CI run of commit 8935cef), and the ends bench read the same codes within one (dark 25 against 26, top 906, over range 1023, 0 dB and −6 dB dark 20 and 20). Runs: `signoff sim signoff/keelcolumn.toml convert --corner tt` and `... ends --corner tt`, and the single offset frame run by hand with the sign-off's initialisation.
