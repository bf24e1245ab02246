# kc_sar

kc_sar (rtl/kc_sar.sv) is the converter's sequencer, gain decode, range check, SAR register and test mode. It drives every switch of the samplers, the DAC bits and the comparator clock, and it runs in ngspice through d_cosim in netlists/kc_logic.spice. The switch phases are given in doc/design.md, section Control signals. The ports that face the column bus and the comparator are listed below.

| port | direction | description |
|---|---|---|
| clk | in | 16 MHz, a frame is 16 cycles |
| rst_n | in | asynchronous reset, low active; the first rising edge that sees it high starts frame 0 |
| gain[2:0], test, tcode[9:0] | in | taken at the rising edge that starts each frame and held for the frame |
| cmp | in | comparator decision, read at the falling edge that ends each evaluation |
| b[9:0] | out | DAC code |
| d[9:0] | out | code of the last completed frame, or in test mode its count of 1 decisions; 0 after reset |
| drdy | out | high for the first cycle of every frame that follows a completed one |
| dec | out | the last decision, updated at each of the ten bit edges |

## Logic bench

The logic bench (benches/logic/kc_sar_tb.sv) drives kc_sar with a behavioural converter (benches/logic/kc_column.sv) and compares every completed frame with a reference computed in the bench. benches/logic.py compiles it and the reset test with Icarus (`iverilog -g2012`), runs both in the run's folder ($SIGNOFF_DIR, or build/logic when it is run by hand) and prints the figures of the command bench logic. The bench has no corners, because no transistor, supply or temperature is in it.

| figure | row | limit |
|---|---|---|
| logic.failures | logic_bench | 0 |
| logic.checked | logic_coverage | at least 1000 conversions |
| logic.reset_unknowns | logic_reset | 0 |

The script exits non-zero when a compilation or simulation fails, runs past 5 minutes, or leaves any of the three lines missing, repeated or unreadable. The bench uses seed 1, so every run draws the same frames. `python3 benches/logic.py` took 1.2 s of wall time for both simulations, and `signoff sim signoff/keelcolumn.toml logic --corner tt` 1.6 s.

### Behavioural converter

The converter samples VIN when phir falls (VRST) and when phis falls (VSIG), and takes the DAC code at the fall of dacrst as its zero. The comparator decides 2 ns after cmpclk rises. It reads the stack from kc_sar's switch outputs and the gain from the match capacitors (mca alone for 0 dB, mca and mcb for +6 dB, neither for −6 dB), and compares the input below, in codes from the DAC's zero, with b less that zero.

| switches at the decision | state | input in codes |
|---|---|---|
| join, with base1i, base1ii, mid and six open | share | 24 − R + offset + 256 + 1024·DeltaV/1.0 V |
| join, base1i and base1ii, with mid and six open, at −6 dB | −6 dB | 24 − R + offset + 1024·DeltaV/1.0 V |
| mid, base1i and base1ii, with join and six open, at 0 dB | 0 dB | 24 − R + offset + 1024·DeltaV/0.5 V |
| mid, six and base1ii, with join and base1i open, at +6 dB | +6 dB | 24 − R + offset + 1024·DeltaV/0.25 V |

R is the reset code of the gain (526, 494 and 372 at −6, 0 and +6 dB) and offset is the column's offset in codes, the same at every gain. With the DAC reset at R, a dark pixel therefore reads about 24 plus the offset at every gain, and the share state lies 256 codes (VREF/2) above the dark code, as doc/design.md (section Range check) describes. Each evaluation can add a noise term that the bench sets for the frame. The comparator holds its decision until the next evaluation, as the output latch does.

The comparator counts a failure and gives an unknown decision when it is clocked in any other switch state, with an unknown switch or code, with mcb but not mca, or more than ten times after the range check. It also counts one when b or a stack switch moves while cmpclk is high.

### Reference and checks

The expected result of each frame comes from an ideal search on the same inputs and noise terms. At 0 and +6 dB a frame is over range when the share input plus its noise term reaches the threshold (R + 384 at 0 dB, R + 282 at +6 dB). Its code is then 1023, or 10 in test mode, every decision is 1 and the stack stays open. Otherwise a normal frame takes the ten bits MSB first, and a test-mode frame counts the 1 decisions of ten comparisons at TCODE.

A frame is compared 2 ns into half 0 of the next frame and counts as one checked conversion. It fails when drdy is not high there or d, the ten values of dec (sampled after each bit edge) or the stack differs from the reference. The expected stack is mid through halves 11 to 30 at 0 dB, mid and six at +6 dB, and join with neither at −6 dB or over range. The bench also samples kc_sar 2 ns after every clock edge and counts one failure for each of the following.

| check | when |
|---|---|
| drdy high | outside the first cycle after a completed frame, and after a frame cut short by rst_n |
| d different from its value at the last strobe | between strobes |
| an output unknown | after the first reset |
| top2 with base2, g1n with base1i or base1ii, base1i with six, join with mid | every half |
| base2 with mid | every half but 31, the equalize half |
| an output not in its half 31 state (gpr, gps, g1p, base1i, base1ii, base2, mid and dacrst high, g1n, top2, join, six, phir, phis, mcstep, cmpclk and drdy low, b at 494) | in reset |

### Cases

Every frame's gain, test and tcode are driven at a random half (1 to 31) of the frame before, so every frame also checks that kc_sar takes its settings at the edge that starts it. VRST is drawn from 1.2 to 1.5 V and VIN moves to VSIG 10 ns into half 3. The column offset is drawn uniformly within ±15.6 codes, three sigmas of the 5.2 codes that the offset row gives at 0 dB. The counts are those of `python3 benches/logic.py`, which depend on the seed alone.

| case | checked | frames |
|---|---|---|
| dark first frame after power-up | 1 | 0 dB at DeltaV = 0, the first frame after the power-up reset |
| codes 0 and 1023 | 24 | at each gain, DeltaV of −0.1 V, inputs at 0.5, 1.5, 511.5, 512.5, 1022.5 and 1023.5 codes, and full scale |
| over range and the range threshold | 16 | at 0 and +6 dB, DeltaV of 1.0 V, 1.1 to 2 times full scale, and half a code above and below the threshold, the last three also in test mode; at −6 dB, 1.0 V in both modes |
| repeated codes | 58 | seven more dark frames after the first, eight equal frames at each gain, and test-mode counts of 10, 0 and 5 three times each at each gain |
| test mode | 33 | at each gain, tcode 64, 341 and 960 with counts 0, 5 and 10, entered from a normal frame and left to one |
| random level at −6, 0 and +6 dB | 353, 330, 359 | DeltaV from −5 % to 105 % of full scale, or in 15 % of the frames from −0.1 to 1.0 V, with a new offset every 25 frames |
| random level, gain not one-hot | 62 | gain 000, 011, 101, 110 and 111, which kc_sar converts at 0 dB |
| gain, test and tcode changed within the frame before | 80 | every frame takes a new gain (any of the eight codes), test (one frame in three) and tcode |
| first frame after rst_n mid-frame | 48 | rst_n falls 5 to 25 ns into half 0, 1, 2 and so on to 31 of a frame in turn, is held for 2 to 9 halves and rises 5 to 25 ns into a high half (24 frames) or a low half (24 frames) |

A count of 10 puts the level half a code above tcode and a count of 0 half a code below. A count of 5 puts it on tcode and gives the ten evaluations noise terms of +0.25 and −0.25 codes in turn. A quarter of the random frames have a noise term drawn uniformly within ±2 codes for each evaluation, which makes the search follow decisions that a noiseless comparator would not give. The 48 frames cut short by rst_n are not counted.

## Reset test

The reset test (benches/logic/kc_sar_reset_tb.sv) holds two instances of kc_sar in one Icarus run. Every register starts unknown, as Icarus leaves it, while clk, gain (+6 dB), test (low), tcode (341) and cmp are driven. cmp comes from an 8-bit LFSR stepped 2 ns after each rise of cmpclk. rst_n falls at 100 ns, 6.25 ns into a high half. From 1 ps later every change of the 40 output bits is watched. After three more rising edges, rst_n rises 10 ns into the next high half in one instance and 10 ns into the next low half in the other. The watch ends 1 ns after the first strobe, or after the rising edge that ends frame 0 if none comes.

The figure reset_unknowns is the number of output bits seen unknown (x or z) within the watch, summed over the two instances, so it can reach 80. The log also gives the number of outputs unknown before rst_n fell, which is 40 in each instance.

## Planted faults

Each fault is a patch in tests/faults that the sign-off applies to a copy of the project. The figures are those of `python3 benches/logic.py` on a copy with the patch applied.

| fault | change | row that catches it | figure |
|---|---|---|---|
| sar_skips_bit4 | after the bit 5 decision the register raises bit 3 in place of bit 4 | logic_bench | failures = 260 (all in failed conversions) |
| sar_d_unreset | d is left out of the reset branch | logic_reset | reset_unknowns = 20, d[9:0] in both instances |

The bit 4 fault passes the end, over-range and repeated cases and fails 260 frames of the random, test-mode (its normal frames), changing and after-reset cases. The missing reset of d also fails logic_bench (32 failures, an unknown d in every half of frame 0), but only logic_reset is run for it.

## Not covered

- Timing. The simulation has no delays. Inputs and rst_n never move within 5 ns of a clock edge, and the switch pairs are sampled 2 ns after each edge, so a glitch within a time step and a reset released near an edge are not seen. Timing is the flow's (rows flow_slack_slow and flow_slack_fast).
- The converter's analog errors. The model has no match-capacitor step in the share state, no share-state gain (0.96 on the extracted network), no kick, settling or metastability. Its range thresholds therefore lie at DeltaV of 0.584 V (0 dB) and 0.365 V (+6 dB) with no offset, against about 0.565 and 0.29 V in the converter (doc/design.md, section Range check). The transistor benches hold those (rows overrange and top_in_range).
- The values of the reset codes and thresholds. The bench holds kc_sar's codes (kc_column.sv) and threshold distances (kc_sar_tb.sv), and checks that kc_sar uses the code and threshold of the frame's gain. A retuned code must be changed in both.
- A kc_sar that reads cmp in an over-range frame without clocking the comparator would pass, since the held decision of the range check is 1 there.
- mcstep, gpr, gps and g1p are checked only in reset and in the switch pairs above, not against their half cycles in doc/design.md. phir and phis are checked only through the levels that the converter samples.
- Line and branch coverage of kc_sar are not measured. The row logic_coverage counts checked conversions.
