# keelcolumn

keelcolumn is a 10-bit, 1 MS/s column-parallel SAR converter for a CMOS image sensor on SKY130. Passive capacitor stacking performs correlated double sampling, single-ended-to-differential conversion and a −6/0/+6 dB gain with no amplifier. A four-input comparator compares the stacked pair against a split DAC on each side, so the sampling capacitors never switch during the bit cycles. A test mode lets a production tester find each column's comparator threshold. The cells are hand-written SPICE on the kit's devices, the SAR logic is synthesisable SystemVerilog run in ngspice through d_cosim and Verilator, and the whole converter is simulated on transistors, with the sampler, the boosters and the DAC from their extracted layouts.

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

Every figure below comes from one run of `.ci/run` (which runs `signoff run` on every configuration in signoff/) on a fresh clone of commit 181e0af with an empty HOME (40 min 18 s of wall time, 288 CPU-minutes; section Time). The sampler, bootstrap and DAC were simulated from their extracted layouts (capacitance only) in every converter bench, and the comparator and the kit cells at the logic boundary from their SPICE netlists. The source column says which. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, −20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). After that run only the documents changed. The run of commit bc60158 gave the same figures.

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| strobes (frames of the eight-level run with a strobe) | 8 | 8 | 8 | 8 | extracted | met |
| conversion, worst error after a gain and offset fit | 2 LSB | 1.32 | 3.5 | 1.25 | extracted | missed at ss_cold, pending |
| cds_rejection, VRST 1.2 to 1.5 V at DeltaV 0.25 V | 2 LSB | 0 | 0 | 0 | extracted | met |
| cds_columns, the same over 5 fixed-seed samples | 2 LSB | 0 | | | extracted | met |
| first_frame, first frame against a later one at DeltaV 0.45 V (R11) | 1 LSB | 1 | 1 | 0 | extracted | met |
| gain_plus6, +6 dB against twice 0 dB | 2.5 % | 0.17 | 3.81 | 1.71 | extracted | missed at ss_cold, pending |
| gain_minus6, −6 dB against half of 0 dB | 2.5 % | 0.34 | 0.35 | 1.02 | extracted | met |
| offset, sigma of 20 fixed-seed samples | 4 mV | 2.11 | | | extracted | met |
| test_threshold at code 341 | 1 LSB | 0 | 0.005 | 0 | extracted | met |
| power, analog with VREF and VCM | 30 uW | 7.44 | | | extracted | met |
| noise at +6 dB | 450 uV | | | | | pending: the error model is not built |
| model_agreement | 1 LSB | | | | | pending: the error model is not built |
| dnl, inl, sndr (stretch) | 0.7 LSB, 1.5 LSB, 54 dB | | | | | pending: the error model is not built |
| logic_bench, logic_coverage, logic_reset | | | | | | pending: the logic bench is not built |
| flow_routing, flow_slack_slow, flow_slack_fast | | | | | | pending: the flow script is not written |
| comparator_cl, input capacitance in reset (R3) | 25 fF | 13.6 | 14.7 | 12.8 | schematic | met |
| comparator_offset, sigma of 20 samples (R3) | 5.9 mV | 3.51 | | | schematic | met |
| overrange, +6 dB at DeltaV 1.0 V (R4) | 1023 | 1023 | 1023 | 1023 | extracted | met |
| dark_unclipped, +6 dB at DeltaV 0 (R15) | 14 to 32 | 25 | 13 | 36 | extracted | missed, pending |
| dark_0db, 0 dB at DeltaV 0 (R15) | 14 to 32 | 20 | 22 | 21 | extracted | met |
| dark_minus6, −6 dB at DeltaV 0 (R15) | 14 to 32 | 20 | 24 | 18 | extracted | met |
| dark_minus6_columns, −6 dB dark code over 20 samples (R15) | 1 or more | 14 to 26 | | | extracted | met |
| top_in_range, +6 dB at DeltaV 0.225 V | 900 to 1022 | 906 | 912 | 899 | extracted | missed at ff_hot, pending |
| booster_vgs, switch gate above VIN while tracking (R4) | 2.0 V | 1.69 | 1.53 | 1.84 | extracted | met |
| device_stress_v, largest terminal pair (R10) | 1.98 V | 2.10 | 1.92 | 2.23 | extracted | missed, pending |
| junction_forward_v, largest forward bias (R10) | 0.3 V | 0.298 | 0.304 | 0.254 | extracted | missed at ss_cold, pending |
| bootstrap_ron, kc_bootstrap alone | 300 ohm | 159.7 | 186.2 | 169.8 | extracted | met |
| dac_carry, kc_dac alone, code 31 to 32 | 0.5 to 1.5 LSB | 1.02 | 0.83 | 1.22 | extracted | met |
| sampler_k0, kc_sampler alone, stacked slope at 0 dB | 0.9 to 1.0 | 0.918 | 0.944 | 0.910 | extracted | met |

The same run converted the eight 0 dB levels (1/16 to 15/16 of full scale) at tt to codes 81, 203, 325, 447, 570, 694, 817 and 941. The three drawn blocks passed DRC (KLayout and Magic, zero errors) and LVS, and the planted faults were caught: the SIG booster returned to VDDA (row booster_vgs) and one unit of C1 drawn 10 % short (LVS of kc_sampler). The verdict of keelcolumn was SIGNOFF OPEN, every unmet row standing in signoff/pending, and the three block configurations gave SIGNOFF PASS.

## Drawn blocks

| block | width | height | area | configuration |
|---|---|---|---|---|
| kc_sampler | 154.60 um | 155.66 um | 24,065 um² | signoff/kc_sampler.toml |
| kc_bootstrap | 42.12 um | 22.60 um | 952 um² | signoff/kc_bootstrap.toml |
| kc_dac | 245.06 um | 99.30 um | 24,334 um² | signoff/kc_dac.toml |

The areas are the sign-off's figures of the same CI run. The converter holds two samplers, two boosters and two DACs. Each block is drawn by its own script in layout/ with Magic's device generators (make layout), and doc/figures holds a picture of each.

## Gain on the extracted network

model/kcmodel/extracted.py reads the extracted DAC and sampler netlists and runs the charge model of the stacking order on them: every wiring and device capacitance between plate nets, the comparator's 14 fF on the output, the MIM devices scaled to each corner's area capacitance (the kit's 2.23, 2.00 and 1.78 fF/um² at high, typical and low capacitance) while the extracted wiring stays fixed, and no transistor junctions, switch charge or comparator kick. Before the match capacitors were resized it gave +1.46 % at −6 dB and −8.09 % at +6 dB at tt, where the gain bench on the same extracted network read +2.08 % and −7.12 %. The match capacitors were then resized from the bench's errors at tt.

Signed gain errors with the drawn match capacitors, the model from `python3 -m kcmodel.extracted ../build/extracted/kc_dac.spice ../build/extracted/kc_sampler.spice` in model/ (netlists from `signoff extract` of commit 14bb8c6's layouts), the bench from the codes of the CI run of commit bc60158 (the gain row prints their absolute values):

| gain | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| −6 dB | stacking equations, extracted capacitances | −0.57 % | −0.89 % | −0.19 % |
| −6 dB | gain bench, extracted network | +0.34 % | +0.35 % | +1.02 % |
| +6 dB | stacking equations, extracted capacitances | −1.01 % | +0.24 % | −2.42 % |
| +6 dB | gain bench, extracted network | +0.17 % | +3.81 % | −1.71 % |

The model puts 2.7 % of spread into the +6 dB error across the corners, because the MIM devices move by ±11 % and the wiring on the plates does not; the bench spreads 5.5 %, more than the 5 % that any centring could fit within ±2.5 %. The rest lies in the terms the model does not hold yet (the comparator's kick, which doc/notes/converter-ss-cold-linearity.md finds largest at ss_cold, junctions and switch charge). The model's own sizes for zero error at tt are 301 fF and 1417 fF of extracted total against the drawn 351 fF and 1322 fF; the drawn ones, from the bench, stay, since the model misses the bench at tt by 0.9 % and 1.2 %. Sizing from the model waits for the error model of issue 7 (signoff/pending, model-extracted).

## Records outside CI

- Comparator offset, 20 fixed-seed samples at the other corners, `signoff sim signoff/keelcolumn.toml comparator --corner ss_cold,ff_hot --samples 20 -j 2` (before the comparator bench's ramps were shortened): sigma 3.51 mV at ss_cold and 3.55 mV at ff_hot (row limit 5.9 mV at tt).
- Column offset at the other corners, `signoff sim signoff/keelcolumn.toml offset --corner ss_cold,ff_hot --samples 20 -j 7` on commit 6144c6f (extracted sampler, bootstrap and DAC): sigma 2.04 mV at ss_cold and 2.09 mV at ff_hot (row limit 4 mV at tt, where the CI run read 2.13 mV). The −6 dB dark code of the same samples ranged from 15 to 33 at ss_cold and from 12 to 25 at ff_hot, with no sample at code 0.
- DAC capacitor arrays over mismatch, `python3 -m kcmodel.mismatch 4 10 11` from model/ (400 fixed-seed columns, the kit model card's 2.8 %/sqrt(um²)): 63 %, 98.5 % and, with the corrected bridge, 100 % of columns keep abs(DNL) below 1 LSB with 4, 10 and 11 um MSB units.
- Corner crossings, from crossings/keelcolumn-crossings.toml (outside signoff/, not run by CI): the bootstrap bench on the extracted block at ss, 85 C, 1.62 V with low R and C and at ff, −20 C, 1.62 V with high R and C gave ron_ohm 249.6 and 109.0 (row limit 300) and vgs_min_v 1.479 and 1.507. The comparator bench (schematic) at the same crossings decided in 6.51 and 5.93 ns with cl_reset_ff 14.0 and 14.6 fF. The offset bench on the extracted sampler, bootstrap and DAC converted DeltaV 0.25 V at 0 dB to codes 505 and 507 (503 to 510 at the three corners in the CI run) and read the −6 dB dark code at 23 and 22, with the booster's gate 1.51 and 1.53 V above VIN. Each block works at both crossings and meets the rows that its bench gives there.

## Getting started

On a machine with the SKY130 kit at $PDK_ROOT, ngspice 45 with its vlnggen script, Verilator, Magic, KLayout's Python module and the sign-off command:

```
make convert    # builds the logic, the layouts and a Python environment, then converts the eight 0 dB levels at tt and prints the codes
make check      # the tests, signoff run on every configuration in signoff/, and the open items; .ci/run calls this
```

`make check` fails on SIGNOFF FAIL or ERROR. The sign-off command `signoff` is a tool that the project needs and does not contain; its last line is the verdict, and only SIGNOFF PASS is signed off. The Makefile installs numpy and pytest from PyPI into build/venv. `.ci/run` also installs make and python3-venv from Debian.

## Time

The CI run of the results table (commit 181e0af, fresh clone, empty HOME, nothing else running) took 40 min 18 s of wall time and 288 CPU-minutes on 8 cores (17,180 s of user and 98 s of system time under /usr/bin/time). That is still over the 30 minutes and 180 CPU-minutes that CI is meant to fit, and a 2-core machine would need about 2 h 25 min, over CI's 120 minutes: this is unmet. The converter frames cost it: about 190 frames of 1 us, each 50 s of CPU at tt on an idle machine and up to 90 s with every core busy. The run holds the testmode bench's 10 or 11 frames a corner (rounds of three side by side), the cds bench's 6 frames at three corners and five samples, the offset bench's 2 frames at three corners and twenty samples, the convert, gain, ends, stress and power benches, and the comparator's twenty-sample staged offset search. Earlier runs: 78 min 28 s and 544 CPU-minutes for commit 8935cef, before the comparator's mismatch run moved to a staged search, the testmode search was cut from 19 frames a corner, and the sign-off set `xtrtol=7` (doc/notes/converter-simulation-tolerance.md); 41 min 25 s and 294 CPU-minutes for commit bc60158. A larger largest time step was tried on the offset bench at tt, outside CI: 2 ns and 5 ns in place of 1 ns saved 3 % and 10 % of the time but moved the bench's input figure to −364 mV and, at 5 ns, the booster's gate figure to 2.55 V, so the step stays at 1 ns.

## Test mode near the threshold

In the testmode runs of the CI run of commit 181e0af, every test-mode frame lies within 0.4 mV of the threshold at code 341. At tt and at ss_cold each counted either 0 or 9 ones, never 10 (counts 0, 9, 0, 0, 9 at tt and 9, 0, 0 at ss_cold); at ff_hot they counted 0 or 10. So at two corners one decision of the ten differs from the others. Which one, and why, was not simulated. The test_threshold row takes the transition at a count of 5 and is met; a tester that expects a count of 10 just above the threshold has not been checked against the transistor converter.

## Clock duty

On the schematic design of commit 2115a1f, one run of the cds bench with a 45 % clock duty, `signoff sim signoff/keelcolumn.toml cds --corner tt --at duty=0.45`, converted all four frames to code 528: a shift of 0 LSB (design review R1). It is a record, not a CI row.

## Repository

| path | contents |
|---|---|
| cells/ | kc_sampler, kc_bootstrap, kc_dac and kc_comparator, one subcircuit a file |
| rtl/ | kc_sar.sv and its d_cosim wrapper |
| netlists/ | the top level with the kit cells at the logic boundary and the estimated loads, and the logic's ngspice block |
| benches/ | the benches, their frame harness and the measurement code of their figures |
| layout/ | the layout scripts of kc_sampler, kc_bootstrap and kc_dac |
| model/ | the charge model, the DAC mismatch run and the reader of extracted capacitances |
| signoff/ | the sign-off configurations (the converter and each drawn block), the locked limits, and the open items |
| crossings/ | a configuration of the corner crossings, run outside CI |
| doc/ | the datasheet, the design description, the block documents, the design review and the notes on design failures |
| tests/ | the tests of the measurement code and the model, and the planted faults |
