# kc_sar

kc_sar is the converter's SAR logic (rtl/kc_sar.sv). It runs the 16 cycles of a frame from CLK, drives the sampling, stacking and DAC switches, makes the range check and the ten bit decisions from CMP, and loads D and DRDY at the start of the next frame. Rising-edge registers hold the cycle count and the frame's settings, and falling-edge registers hold the switch states, the DAC code and the decisions. CMPCLK, the comparator's clock, is CLK through an AND gate with cmp_enable, a falling-edge register.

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
