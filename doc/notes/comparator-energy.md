# Comparator energy

The first cell drew 0.62 pJ a decision at tt in a scratch transient with alternating 0.1 mV inputs, and 126 fC of it flowed in the first nanosecond after CLK fell. Its reset switches and tail were driven by one inverter, so for a moment the reset switches pulled the first-stage nodes down while the tail still conducted. The reset switches are now driven by clear, a NOR of CLK and tail_running, which rises only after the tail gate has gone high.

That alone did not help (0.67 pJ), because a second path then showed up at the same edge. The latch precharge devices (1 um wide, minimum length) pulled the low latch node up while its foot, still driven by a high first-stage node, held it down. The precharge devices were made weak (0.42/1), since they have the whole low half to restore the latch, and the reset switches were widened to 1 um to empty the first-stage nodes faster. The scratch figure fell to 0.56 pJ.

With split tails and 15 um inputs the block testbench then gave 0.61 pJ at tt. Most of what was left was channel charge. The tails kept running until both first-stage nodes reached VDDA, which drove all four input devices into full inversion once a cycle, and that charge went to ground at the next reset. The tails now stop as soon as either detector flags a decision (tail_gate is a NAND of CLK and undecided). The testbench figure fell to 0.335 pJ with the same inputs, and the final cell with 18 um inputs takes 0.349 pJ at tt.
