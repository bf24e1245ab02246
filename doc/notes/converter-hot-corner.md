# Dark codes and gain at ff_hot

The first corner runs at ff_hot (ff, 1.98 V, 85 C) gave a +6 dB dark code of 63 against 8 at tt, a +6 dB gain 7.1 % high against twice the 0 dB gain, and a 0 dB fit error of 1.9 LSB. Two causes were found in turn.

The top2 switch, which lifts C2's input plate to VDDA in phase 2, is off for the rest of the frame with up to 1.9 V across it. As a minimum-length pfet_01v8 it leaked enough at ff_hot to lift the stack's mid nodes during the bit cycles. It is now a pfet_01v8_hvt of 1/0.5 um, which still lifts a plate whose far side floats. With it the dark code fell to 0, which exposed the second cause.

A run that saved the stack and DAC nodes of the dark +6 dB frame showed VPP jumping by 20 mV and more whenever the DAC switched or the comparator evaluated, although no switch joins those nodes. While the comparator rested, its tails floated, and at 85 C they settled high enough to keep the input pmos inverted. Each pair's channels then coupled its DAC top plate to its stack node. Each tail now has a clamp to VSSA that closes whenever the tail is off, after a decision as well as in reset, so the inputs are off and the tail is a quiet node. At ff_hot the dark code became 18, the +6 and -6 dB gain errors 0.81 and 1.30 %, and the 0 dB fit error 0.46 LSB.
