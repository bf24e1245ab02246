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

R is the reset code of the gain (526, 494 and 375 at −6, 0 and +6 dB) and offset is the column's offset in codes, the same at every gain. With the DAC reset at R, a dark pixel therefore reads about 24 plus the offset at every gain, and the share state lies 256 codes (VREF/2) above the dark code, as doc/design.md (section Range check) describes. Each evaluation can add a noise term that the bench sets for the frame. The comparator holds its decision until the next evaluation, as the output latch does.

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

## Implementation flow

benches/flow.py takes kc_sar from its RTL through the stock OpenROAD flow (OpenROAD-flow-scripts at $FLOW_HOME) on sky130hd, from synthesis with Yosys and its slang front end to detailed routing and the final report. flow/config.mk and flow/constraint.sdc configure the flow, which works in $SIGNOFF_DIR when the sign-off runs the bench and in build/flow for `make flow`, and writes nothing into $FLOW_HOME. The routed design is then timed by flow/sta.tcl in OpenROAD, once with the slow and once with the fast Liberty loaded, on the flow's SPEF and with the SDC's derate. The bench prints three figures, and exits non-zero when a tool fails or a figure is missing.

| figure | source | row |
|---|---|---|
| violations | the detailed router's DRC count plus the nets that check_antennas flags, from the route step's metrics (5_2_route.json) | flow_routing, at most 0 |
| slack_slow_ns | worst setup or hold slack with sky130_fd_sc_hd__ss_100C_1v60 | flow_slack_slow, at least 0 |
| slack_fast_ns | worst setup or hold slack with sky130_fd_sc_hd__ff_n40C_1v95 | flow_slack_fast, at least 0 |

The worst slack covers every check that OpenSTA makes: register setup and hold, recovery and removal, port delays, the bounds on static inputs and the gating check at the CMPCLK gate.

### Constraints

| constraint | value | reason |
|---|---|---|
| CLK | 62.5 ns period (16 MHz), 1 ns input transition | |
| CMPCLK | generated clock on the port CMPCLK, -combinational, master CLK | CMPCLK is CLK gated by cmp_enable |
| gating check at the CMPCLK gate | cmp_enable settles before CLK rises at the gate and changes only after CLK falls there, margin 0 | keeps glitches off CMPCLK |
| CMP | input delay 10 ns (max) and 0.5 ns (min) after CMPCLK rises, driven by sky130_fd_sc_hd__buf_1 | the specification allows the comparator 10 ns to decide at ss_cold, and its output latch holds the decision until the next evaluation |
| RST_N, GAIN, TEST, TCODE | 10 ns max delay, no clock latency, no hold check, driven by sky130_fd_sc_hd__buf_2 | the reset is asynchronous and the other pins are static |
| outputs other than CMPCLK | output delay 26.25 ns (max) and 0 (min) to both edges of CLK | each output settles within 5 ns of the clock edge that moves it |
| load | 10 fF, and 20 fF on D, DRDY and DEC | a switch output drives one or two x2 kit gates (netlists/keelcolumn.spice), D, DRDY and DEC leave the column |
| derate | 0.95 early, 1.05 late, on cells and nets | |

CMP is launched by CMPCLK and captured by falling-edge registers, so it has the half cycle from the rising to the falling edge of CLK, less the 10 ns. Every path between a rising-edge and a falling-edge register is timed over half a period as well, without exceptions. The kit has no falling-edge register with a set input, so synthesis maps those registers to rising-edge ones behind an inverter on the clock, which the reports show as clocked by clk'.

OpenSTA infers a gating check only on a gate whose output clocks a register, and CMPCLK clocks none inside kc_sar. The SDC therefore finds the gate from the port back through the output buffers and sets the check as a pair of data checks, with multicycle paths that place setup at the next rising edge and hold at the falling edge that launches cmp_enable. OpenSTA warns (STA-1551) that the enable pin is no endpoint while it reads them, and the reports show both checks at those edges. The derate is part of the SDC, so the flow repairs against the same figures as the bench.

The flow runs with CORNERS = slow fast and the two Liberty files above, a hold margin of 0.1 ns (HOLD_SLACK_MARGIN) and a core utilisation of 40 %, which gives a die of 96 x 96 um. ABC_CLOCK_PERIOD_IN_PS is set to 62500, since the flow would otherwise take the SDC's period in ns as ps.

### Results

Synthesis gives 359 cells, 73 of them registers. After routing the block holds 543 cells besides the fill: 105 taps, 65 buffers from timing repair and at the ports, and 33 clock buffers and inverters. The figures below come from the run of commit ffd8855 described after the table.

| figure | slow | fast |
|---|---|---|
| worst setup slack | 1.74 ns, PHIR, PHIS and G1N against their 5 ns budget | 3.74 ns, the same outputs |
| worst hold slack | 0.80 ns, a register loop in result | 0.25 ns, the same loop |
| gating check at the CMPCLK gate, setup | 29.85 ns | 30.55 ns |
| gating check at the CMPCLK gate, hold | 0.89 ns | 0.29 ns |
| CMP to a falling-edge register, setup | 16.65 ns | 20.08 ns |
| routing DRC violations, antenna violations | 0, 0 | |

`signoff run signoff/keelcolumn.toml --only spec --items 'flow_*'` ran the bench once on commit ffd8855 and judged the three rows met, in 2 min 2 s of wall time and 2.7 CPU-minutes (150 s user, 10 s system). The flow itself uses two threads (NUM_CORES = 2), and the two timing sessions one each. `--only` takes checks and groups, not rows, and `--items` (the option that narrows a planted fault's run) keeps the run to these rows, so that run also reported the other pending rows as having nothing under them.

### What the flow does not cover

- The GDS is not checked by the kit's DRC deck or by LVS, and the flow's `make lvs` fails as installed. The violations are the detailed router's own and check_antennas'.
- The SPEF is the flow's OpenRCX extraction at nominal RC, used at both corners, so the slow corner is not timed with maximum RC nor the fast one with minimum RC.
- The CMP delays are bounds taken from the comparator's specification, not from a simulation of the comparator and its buffer at each corner. The switch drivers at the logic boundary are simulated only in the converter benches.
- The 10 ns bound on RST_N, GAIN, TEST and TCODE says nothing about when they may change. The reset release is asynchronous to CLK, and the reset test of the logic bench covers it.
- The netlist is not checked for equivalence with the RTL, and it is not simulated at gate level. Power and IR drop, which the flow's final report computes, are not judged.
- The block is implemented on a die of its own, not in the column's floorplan.
