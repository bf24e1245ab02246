# keelcolumn

keelcolumn is a 10-bit, 1 MS/s column-parallel SAR converter for a CMOS image sensor on SKY130. Passive capacitor stacking performs correlated double sampling, single-ended-to-differential conversion and a −6/0/+6 dB gain with no amplifier. A four-input comparator compares the stacked pair against a split DAC on each side, so the sampling capacitors never switch during the bit cycles. A test mode lets a production tester find each column's comparator threshold. The cells are hand-written SPICE on the kit's devices, the SAR logic is synthesisable SystemVerilog run in ngspice through d_cosim and Verilator, and the whole converter is simulated on transistors.

```
                    +--------------+  input   +----------------+  VPP
 VIN --[2 kohm]---->| kc_bootstrap |--plates->| kc_sampler P   |--------+
                    | RST and SIG  |     +--->| BASE = VSSA    |        |    +---------------+
                    +--------------+     |    +----------------+        +--->|               |
                                         |    +----------------+  VNN   +--->| kc_comparator |---> kc_sar ---> D[9:0], DRDY, DEC
                                         +--->| kc_sampler N   |--------+    | four inputs   |       ^
                                 VREF ------->| BASE = VREF    |        |    +---------------+       |
                                              +----------------+        |              CLK, RST_N, GAIN[2:0], TEST, TCODE[9:0]
 VREF, VCM ----------------------------> kc_dac P (bits B)  --- VDACP --+
                                         kc_dac N (bits ~B) --- VDACN --+
```

## Results

Every figure below comes from one run of `signoff run signoff/keelcolumn.toml` made by `.ci/run` on a fresh clone of commit 436b0be with an empty HOME. A second such run, on commit dc5ca1a after changes to documents and measurement code, gave identical values. All are from the schematic, with the estimated plate and wire loads of netlists/keelcolumn.spice, since no block is drawn yet. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, −20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| strobes (frames of the eight-level run with a strobe) | 8 | 8 | 8 | 8 | met |
| conversion, worst error after a gain and offset fit | 2 LSB | 0.31 | 0.83 | 0.49 | met |
| cds_rejection, VRST 1.2 to 1.5 V at DeltaV 0.25 V | 2 LSB | 1 | 1 | 1 | met |
| gain_plus6, +6 dB against twice 0 dB | 2.5 % | 0.49 | 0.16 | 1.29 | met (schematic, not the extracted network) |
| gain_minus6, −6 dB against half of 0 dB | 2.5 % | 0.98 | 0.98 | 0.32 | met (schematic, not the extracted network) |
| offset, sigma of 20 fixed-seed samples | 4 mV | 1.88 | | | met |
| test_threshold at code 341 | 1 LSB | 0.13 | 0.17 | 0.17 | met |
| power, analog with VREF and VCM | 30 uW | 3.64 | | | met |
| noise at +6 dB | 450 uV | | | | pending: the error model is not built |
| model_agreement | 1 LSB | | | | pending: the error model is not built |
| dnl, inl, sndr (stretch) | 0.7 LSB, 1.5 LSB, 54 dB | | | | pending: the error model is not built |
| logic_bench, logic_coverage, logic_reset | | | | | pending: the logic bench is not built |
| flow_routing, flow_slack_slow, flow_slack_fast | | | | | pending: the flow script is not written |
| comparator_cl, input capacitance in reset (R3) | 25 fF | 13.6 | 14.7 | 12.8 | met |
| comparator_offset, sigma of 20 samples (R3) | 5.9 mV | 3.52 | | | met |
| overrange, +6 dB at DeltaV 1.0 V (R4) | 1023 | 1023 | 1023 | 1023 | met |
| dark_unclipped, +6 dB at DeltaV 0 | 1 to 32 | 22 | 25 | 18 | met |
| top_in_range, +6 dB at DeltaV 0.225 V | 900 to 1022 | 938 | 937 | 932 | met |
| booster_vgs, switch gate above VIN while tracking (R4) | 2.0 V | 1.71 | 1.55 | 1.87 | met |

The same run converted the eight 0 dB levels (1/16 to 15/16 of full scale) at tt to codes 75, 203, 332, 460, 589, 717, 846 and 974. Its verdict was SIGNOFF OPEN: every row that has its bench is met, and the rows above marked pending stand in signoff/pending with the parts of the specification that are not built yet (the error model, the logic bench and flow, the layout and three of the four planted faults). The planted fault of kc_bootstrap was caught.

## Getting started

On a machine with the SKY130 kit at $PDK_ROOT, ngspice 45 with its vlnggen script, Verilator and the sign-off command:

```
make convert    # builds the logic and a Python environment, then converts the eight 0 dB levels at tt and prints the codes
make check      # the tests, signoff run on every configuration in signoff/, and the open items; .ci/run calls this
```

`make check` fails on SIGNOFF FAIL or ERROR. The sign-off command `signoff` is a tool that the project needs and does not contain; its last line is the verdict, and only SIGNOFF PASS is signed off. The Makefile installs numpy and pytest from PyPI into build/venv. `.ci/run` also installs make and python3-venv from Debian.

## Time

One simulated frame of the whole converter costs about 26 s of CPU on one thread at tt: the convert bench, eight frames and the 0.19 us start-up, took 218.7 s of user time in `signoff sim signoff/keelcolumn.toml convert --corner tt` under /usr/bin/time. The first CI run above took 19 min 50 s of wall time and 140 min of CPU on 8 cores, the second 19 min 24 s. The testmode bench searches in rounds of six frames run side by side and starts its test-mode search from the normal-mode transition: 30 frames a corner.

## Clock duty

One run of the cds bench with a 45 % clock duty, `signoff sim signoff/keelcolumn.toml cds --corner tt --at duty=0.45`, converted all four frames to code 528: a shift of 0 LSB (design review R1). It is a record, not a CI row.

## Repository

| path | contents |
|---|---|
| cells/ | kc_sampler, kc_bootstrap, kc_dac and kc_comparator, one subcircuit a file |
| rtl/ | kc_sar.sv and its d_cosim wrapper |
| netlists/ | the top level with the kit cells at the logic boundary and the estimated loads, and the logic's ngspice block |
| benches/ | the benches, their frame harness and the measurement code of their figures |
| model/ | the charge model that sized the DAC's reset code, bridge and gain-match capacitors |
| signoff/ | the sign-off configuration, the locked limits it includes, and the open items |
| doc/ | the datasheet, the design description, the block documents, the design review and the notes on design failures |
| tests/ | the tests of the measurement code and the model, and the planted faults |
