# Range-check kick left on the stack

The first convert run at tt (comparator with one shared tail, no delay at the boundary) bowed by 12 LSB: the code steps across the 0 dB range were 117, 129, 143, 141, 139, 137 and 120 against 128. A run that saved the four comparator inputs showed the cause. During the range check in half cycle 10 the comparator's first stage drew about 30 fC of gate charge onto each input, lifting VPP by 7.5 mV and the DAC tops by 21 mV. The comparator reset on the falling edge that also starts the stack, so the charge returned after the join switch had split the share node: T2 gave back the whole kick but had kept only half of it, and both outputs ended 10 to 13 mV low. That common-mode error, through the different gain of the comparator's two pairs at the ends of the range, set the bow.

Delaying the sampling network's controls by four kit delay cells (about 1.8 ns) after the edge removed the bow, but more than doubled the simulated time of a frame. The fix kept is in the comparator: its first stage turns off as soon as the latch has decided, so the kick returns within the evaluation half cycle, long before the falling edge. With it the convert run at tt gave a fit error of 4 LSB, and the remaining scatter was traced to the simulator (converter-simulation-tolerance.md).
