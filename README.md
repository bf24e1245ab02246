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

Every figure below comes from one run of `.ci/run` (which runs `signoff run` on every configuration in signoff/) on a fresh clone of commit fa8f19d with an empty HOME and CI=true (21 min 54 s of wall time, 109 CPU-minutes; section Time). The sampler, bootstrap and DAC were simulated from their extracted layouts (capacitance only) in every converter bench, and the comparator and the kit cells at the logic boundary from their SPICE netlists. The model rows come from the error model (doc/model.md) on the same extracted netlists with block runs at each corner. The source column says which. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, −20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). After that run the documents and the README changed, the command benches' block decks got one shared ngspice runner (benches/post/runs.py) and the model came to read kc_sar's reset codes from the RTL; `.ci/run` on a fresh clone of the resulting commit 31ed646 (empty HOME, CI=true) gave the same figure for every row, in 24 min 36 s and 123 CPU-minutes. The two gain rows of the crossing ff, 85 C, 1.62 V (gain_plus6_low_supply and gain_minus6_low_supply) were added after that, and `.ci/run` on a fresh clone of commit f0cb03e (empty HOME, CI=true) gave them 2.82 and 4.32 %, with every other row figure of the table equal to the 31ed646 run; only documents changed after f0cb03e, and the run of commit 1ff86dc (fresh clone, empty HOME, CI=true) gave every row the figures of the table at every corner (its spec values.csv read row by row and corner by corner against the table).

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| strobes (frames of the eight-level run with a strobe) | 8 | 8 | 8 | 8 | extracted | met |
| conversion, worst error after a gain and offset fit | 2 LSB | 0.46 | 0.81 | 0.83 | extracted | met |
| cds_rejection, VRST 1.2 to 1.5 V at DeltaV 0.25 V | 2 LSB | 0 | 0 | 0 | extracted | met |
| cds_columns, the same over 5 fixed-seed samples | 2 LSB | 0 to 1 | | | extracted | met |
| first_frame, first frame against a later one at DeltaV 0.45 V (R11) | 1 LSB | 1 | 0 | 0 | extracted | met |
| gain_plus6, +6 dB against twice 0 dB | 2.5 % | 0.34 | 2.37 | 1.82 | extracted | met |
| gain_minus6, −6 dB against half of 0 dB | 2.5 % | 1.01 | 0.34 | 0.99 | extracted | met |
| gain_plus6_low_supply, +6 dB at ff, 85 C, 1.62 V, VRST 1.2 V, 0.25 ns step | 2.5 % | | | 2.82 | extracted | missed, pending |
| gain_minus6_low_supply, −6 dB at the same crossing and step | 2.5 % | | | 4.32 | extracted | missed, pending |
| offset, sigma of 20 fixed-seed samples | 4 mV | 2.54 | | | extracted | met |
| test_threshold at code 341 | 1 LSB | 0 | 0 | 0.17 | extracted | met |
| power, analog with VREF and VCM | 30 uW | 9.69 | | | extracted | met |
| noise at +6 dB, estimate | 450 uV | 165 | 121 | 222 | model | met |
| model_agreement, absolute codes at the eight 0 dB levels | 1 LSB | 5 | 6 | 6 | model and extracted | missed, pending |
| dnl (stretch) | 0.7 LSB | 0.02 | 0.06 | 0.04 | model | met |
| inl (stretch) | 1.5 LSB | 0.04 | 0.07 | 0.04 | model | met |
| sndr at 0 dB (stretch) | 54 dB | 55.0 | 56.7 | 52.9 | model | missed at ff_hot (stretch, gates nothing) |
| logic_bench, failures of the self-checking bench | 0 | 0 | | | RTL | met |
| logic_coverage, conversions checked | 1000 | 1364 | | | RTL | met |
| logic_reset, outputs unknown through reset and frame 0 | 0 | 0 | | | RTL, Icarus | met |
| flow_routing, routing DRC and antenna violations | 0 | 0 | | | stock flow | met |
| flow_slack_slow, worst setup or hold slack, 5 % derate | 0 ns | 0.81 | | | stock flow | met |
| flow_slack_fast, worst setup or hold slack, 5 % derate | 0 ns | 0.25 | | | stock flow | met |
| model_dnl, the model's DNL both signs (R14) | 1 LSB | 0.02 | 0.06 | 0.04 | model | met |
| dnl_columns, 1000 model columns with MIM mismatch within 1 LSB (R17) | 99 % | 99.9 | 99.9 | 99.7 | model | met |
| near_scale, +6 dB at 0.225 V with a three-sigma offset | 1022 | 948 | 955 | 940 | model | met |
| dark_offset, dark code with a three-sigma offset, lowest gain | 1 | 0 | 0 | 6 | model | missed, pending |
| comparator_cl, input capacitance in reset (R3) | 25 fF | 22.2 | 24.1 | 20.7 | schematic | met |
| comparator_offset, sigma of 20 samples (R3) | 5.9 mV | 5.46 | | | schematic | met |
| comparator_memory, threshold after +0.4 V against after −0.4 V (R19) | 0.1 mV | 0.001 | 0.002 | 0.005 | schematic | met |
| stack_kick, mirrored kick steps on the 0 dB stack (R18) | 0.49 mV | 0.38 | 0.37 | 0.07 | extracted | met |
| overrange, +6 dB at DeltaV 1.0 V (R4) | 1023 | 1023 | 1023 | 1023 | extracted | met |
| dark_unclipped, +6 dB at DeltaV 0 (R15) | 16 to 32 | 29 | 23 | 28 | extracted | met |
| dark_0db, 0 dB at DeltaV 0 (R15) | 16 to 32 | 28 | 31 | 17 | extracted | met |
| dark_minus6, −6 dB at DeltaV 0 (R15) | 16 to 32 | 26 | 29 | 17 | extracted | met |
| top_in_range, +6 dB at DeltaV 0.225 V | 900 to 1022 | 923 | 929 | 920 | extracted | met |
| booster_vgs, switch gate above VIN while tracking (R4) | 2.0 V | 1.69 | 1.53 | 1.84 | extracted | met |
| device_stress_v, largest terminal pair (R10) | 1.98 V | 2.03 | 1.88 | 2.22 | extracted | missed, pending |
| junction_forward_v, largest forward bias (R10) | 0.3 V | 0.232 | 0.261 | 0.241 | extracted | met |
| bootstrap_ron, kc_bootstrap alone | 300 ohm | 159.7 | 186.2 | 169.8 | extracted | met |
| dac_carry, kc_dac alone, code 31 to 32 | 0.5 to 1.5 LSB | 1.02 | 0.83 | 1.22 | extracted | met |
| sampler_k0, kc_sampler alone, stacked slope at 0 dB | 0.9 to 1.0 | 0.914 | 0.940 | 0.906 | extracted | met |

The gain rows print absolute values; the signed errors are in section Gain on the extracted network. The same run converted the eight 0 dB levels (1/16 to 15/16 of full scale) at tt to codes 90, 214, 338, 462, 586, 709, 833 and 957 (92 to 954 at ss_cold, 83 to 965 at ff_hot), and the model bench's own transistor run of the same levels gave the same codes, against 87, 212, 337, 462, 587, 712, 837 and 962 from the model at tt. The three drawn blocks passed DRC (KLayout and Magic, zero errors) and LVS, and the four planted faults of keelcolumn and the one of kc_sampler were caught: the SIG booster returned to VDDA (row booster_vgs, 2.41 to 2.96 V), the DAC's bridge drawn at 31/33 of its area (row model_dnl, 1.41 to 1.50 LSB), the SAR register skipping bit 4 (logic_bench, 260 failures), D left out of the reset (logic_reset, 20 unknown outputs) and one unit of C1 drawn 10 % short (LVS of kc_sampler). The verdict of keelcolumn was SIGNOFF OPEN, every unmet row standing in signoff/pending, and the three block configurations gave SIGNOFF PASS.

The +6 dB reset code went from 372 to 375 in this run, after the model's dark_offset row showed that three sigmas of the comparator's offset are about 21 codes at +6 dB (doc/notes/dark-offset-plus6.md); the +6 dB dark codes and top_in_range rose by 3 codes, and no other row moved. The model misses model_agreement by 5 to 6 codes after three recorded attempts (doc/notes/model-agreement.md), and dark_offset at +6 dB, where its dark code lies 6 to 8 codes below the ends bench at tt and ss_cold. The margin of gain_plus6 is small at ss_cold (2.37 % against 2.5 %), the 0 dB dark code keeps one code of margin at ss_cold, and comparator_cl (24.1 fF against 25) and comparator_offset (5.46 mV against 5.9) are close to their limits with the low-threshold inputs. The other row figures equal those of the CI run of commit 305f19b, before the error model, the logic bench and the flow were added.

## Drawn blocks

| block | width | height | area | configuration |
|---|---|---|---|---|
| kc_sampler | 154.60 um | 155.66 um | 24,065 um² | signoff/kc_sampler.toml |
| kc_bootstrap | 42.12 um | 22.60 um | 952 um² | signoff/kc_bootstrap.toml |
| kc_dac | 245.06 um | 102.10 um | 25,021 um² | signoff/kc_dac.toml |

The areas are the sign-off's figures of the same CI run. The converter holds two samplers, two boosters and two DACs. Each block is drawn by its own script in layout/ with Magic's device generators (make layout), and doc/figures holds a picture of each (scripts/plot_layout.py, make plots), drawn from the layouts of the results table.

## Gain on the extracted network

model/kcmodel/extracted.py reads the extracted DAC and sampler netlists and runs the charge model of the stacking order on them: every wiring and device capacitance between plate nets, the comparator's 22 fF reset load on the output, the MIM devices scaled to each corner's area capacitance (the kit's 2.23, 2.00 and 1.78 fF/um² at high, typical and low capacitance) while the extracted wiring stays fixed, and no transistor junctions, switch charge, comparator kick or tracking loss.

Signed gain errors with the drawn match capacitors, the equations from `python3 -m kcmodel.extracted ../build/extracted/kc_dac.spice ../build/extracted/kc_sampler.spice` in model/ (netlists from `signoff extract signoff/keelcolumn.toml kc_dac kc_sampler` of the layouts of the results table), the bench from the codes of the CI run of the results table:

| gain | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| −6 dB | stacking equations, extracted capacitances | −0.23 % | −0.59 % | +0.18 % |
| −6 dB | gain bench, extracted network | +1.01 % | +0.34 % | +0.99 % |
| +6 dB | stacking equations, extracted capacitances | +3.61 % | +4.95 % | +2.10 % |
| +6 dB | gain bench, extracted network | +0.34 % | +2.37 % | −1.82 % |

The bench's +6 dB stack settles 3.3 % (tt), 2.6 % (ss_cold) and 3.9 % (ff_hot) below the equations. doc/design.md (section Gain match) names the terms that they leave out: the switches' junctions on the floating plates, the stack switches' channel charge, the comparator's kick and the tracking loss. The error model (doc/model.md) now holds all of them but the comparator's kick, each from a block run at the corner, and still lands 5 to 6 codes from the transistors at the eight 0 dB levels (doc/notes/model-agreement.md). The equations spread the +6 dB error by 2.9 % over the corners and the bench by 4.2 %, so the +6 dB match capacitor (1.77 pF) was centred on the bench's three corners. The equations' own sizes for zero error at tt are 330 fF and 1470 fF of extracted total against the drawn 351 fF and 1842 fF. The match capacitors therefore stay sized from the gain bench, not from the model.

## Simulation resolution

Codes of a frame bench move with ngspice's time-step control, so the convert and cds benches were run at tt and ss_cold at several largest time steps, each corner of records/resolution.toml being a sign-off corner with the frame benches' maxstep parameter set (`make resolution` runs each bench at its CI step and four times finer; the other steps were run with `signoff sim records/resolution.toml BENCH --corner CORNER_stepNNNp`). The runs were made outside CI on commit 5067f7f, whose reset codes at 0 dB (492) lay two codes below the present ones, so each 0 dB code below reads about two codes lower than it would now. Other simulations ran beside them, so the CPU seconds are only a guide.

Codes of the convert bench, eight 0 dB levels:

| largest step | tt | ss_cold | CPU s (tt, ss_cold) |
|---|---|---|---|
| 1 ns (CI) | 88, 212, 336, 460, 584, 707, 831, 955 | 90, 213, 335, 458, 582, 705, 828, 952 | 198, 187 |
| 0.25 ns | 89, 213, 337, 460, 584, 708, 832, 957 | 90, 213, 336, 459, 582, 706, 829, 953 | 262, 262 |
| 0.0625 ns | 89, 213, 337, 461, 585, 709, 833, 958 | 90, 213, 336, 460, 583, 707, 830, 954 | 497, 481 |
| error_lsb at 1, 0.25 and 0.0625 ns | 0.46, 0.83, 0.58 | 0.81, 0.63, 0.46 | |

Codes of the cds bench (first frame, a later frame at DeltaV 0.45 V, then VRST 1.2 to 1.5 V at DeltaV 0.25 V):

| largest step | tt | ss_cold | first_frame_lsb, shift_lsb (tt; ss_cold) | CPU s (tt, ss_cold) |
|---|---|---|---|---|
| 0.5 ns | 918, 918, 521 × 4 | 915, 915, 520 × 4 | 0, 0; 0, 0 | 136, 136 |
| 0.25 ns | 920, 920, 522 × 4 | 916, 916, 521 × 4 | 0, 0; 0, 0 | 181, 180 |
| 0.125 ns (CI) | 919, 920, 523 × 4 | 917, 917, 521 × 4 | 1, 0; 0, 0 | 227, 218 |
| 0.0625 ns | 920, 921, 523 × 4 | 917, 917, 521 × 4 | 1, 0; 0, 0 | 375, 386 |
| 0.03125 ns | 921, 921, 523 × 4 | 917, 917, 521 × 4 | 0, 0; 0, 0 | 658, 647 |

Neither bench's codes settle to a single value. Each fourfold refinement of the convert bench moves the upper codes up by about one code, a gain of about 0.1 %, and leaves the fit error between 0.46 and 0.83 LSB, so the conversion rows (2 LSB after a gain and offset fit) do not depend on the step and the convert bench stays at 1 ns. The cds bench's codes at ss_cold stop moving from 0.125 ns down, so at ss_cold its CI step equals the step four times finer. At tt they do not settle: the first frame reads 0, 0, 1, 1 and 0 codes from the later frame at 0.5, 0.25, 0.125, 0.0625 and 0.03125 ns, and the later codes move by up to 2 between the steps. first_frame (at most 1 code) and cds_rejection (at most 2) are met at every step tried, and the cds bench runs at 0.125 ns in CI, where first_frame reads the larger of the two values that the finer steps give. The codes themselves therefore carry about one code of simulation uncertainty at every step tried, which signoff/pending lists (resolution-codes).

The other rows of one code or a fraction of a millivolt were checked the same way on commit aac5e54. The testmode bench at a 0.25 ns largest step (`signoff sim records/resolution.toml testmode --corner tt_step250p`, and ss_cold, ff_hot), four times finer than its CI step, read test_threshold 0, 0 and 0.37 LSB at tt, ss_cold and ff_hot against 0, 0 and 0.17 LSB in CI, one step of its 0.2 LSB search apart at ff_hot, with counts of 10 above and 0 below the threshold at every corner. The stackkick bench at a 0.125 ns largest step (a scratch copy of the deck, which runs at 0.5 ns) read stack_kick 0.42 and 0.40 mV at tt and ss_cold against 0.38 and 0.37 mV in CI. The gain bench at ff, 85 C, 1.62 V and VRST 1.2 V (`signoff sim signoff/keelcolumn.toml gain --corner ff_hot --at vdd=1.62 --at vddd=1.62 --at vrst=1.2`, with and without `--at maxstep=0.25n`) read codes 122, 424, 230, 815, 67 and 221 at 1 ns and 124, 425, 231, 816, 66 and 223 at 0.25 ns, so its −6 dB error went from +1.99 to +4.32 %; the two rows of that crossing therefore run at 0.25 ns. The gain, ends and offset benches were not run at a finer step at the sign-off corners.

## Start-up and stability

The converter holds no feedback amplifier and no self-biased block: every bias is a switch, a clocked comparator tail or an external reference, so no stability or start-up row applies. Every frame bench ramps the supplies and references from zero over 100 ns and releases RST_N at 150 ns, so its first frame is also the first after power-up. The offset bench has one frame, and its row booster_vgs (the sampling switches' gates above VIN while tracking, at every corner) shows that both boosters charge and track from that first frame; first_frame shows that the first frame after reset converts like a later one.

## Records outside CI

- Comparator offset, 20 fixed-seed samples at the other corners, `signoff sim signoff/keelcolumn.toml comparator_offset --corner ss_cold,ff_hot --samples 20 -j 3` with the low-threshold inputs: sigma 5.37 mV at ss_cold and 6.24 mV at ff_hot. The row comparator_offset holds 5.9 mV at tt only (5.46 mV there), so at ff_hot the comparator's offset lies above the figure that the column-offset budget gives it. With the earlier pfet_01v8 inputs the same run read 3.51 and 3.55 mV.
- Comparator bench at the corner crossings, `signoff sim crossings/keelcolumn-crossings.toml comparator --corner ss_hot_low,ff_cold_low -j 2` (ss, 85 C, 1.62 V with low R and C; ff, −20 C, 1.62 V with high R and C), low-threshold inputs: delay 4.94 and 3.77 ns at 0.1 mV, cl_reset_ff 23.0 and 23.1 fF, memory 0.0025 and 0.0062 mV, energy 0.34 and 0.30 pJ a decision. The stack-kick and convert benches of the repaired converter at the same crossings (`signoff sim crossings/keelcolumn-crossings.toml stackkick` and `convert`, commit 706b5f2 but for the crossings file): conversion 1.08 LSB at ss_hot_low and 0.46 LSB at ff_cold_low (limit 2), and stack_kick 2.40 mV at ss_hot_low and 0.17 mV at ff_cold_low (limit 0.49). At ss_hot_low the spread is 0.48 mV at 2 ns and reaches 2.40 mV only at 4 ns, the bench's window there, where every level decided 1 and the latch had begun to regenerate, so the mirrored steps no longer match. The row is missed at that crossing and listed in signoff/pending (stackkick-crossing). The offset and bootstrap crossing runs below are of commit 6144c6f.
- Column offset at the other corners, `signoff sim signoff/keelcolumn.toml offset --corner ss_cold,ff_hot --samples 20 -j 7` on commit 6144c6f (earlier comparator inputs): sigma 2.04 mV at ss_cold and 2.09 mV at ff_hot. It was not repeated with the low-threshold inputs.
- DAC capacitor arrays over mismatch, `python3 -m kcmodel.mismatch 4 10 11` from model/ (400 fixed-seed columns, the kit model card's 2.8 %/sqrt(um²)): 63 %, 98.5 % and, with the corrected bridge, 100 % of columns keep abs(DNL) below 1 LSB with 4, 10 and 11 um MSB units.
- Gain at the crossings, commit 95cb1ba with the gain bench's reset level as a parameter, `signoff sim` of a scratch copy of the gain bench that also saved the comparator's inputs, on the corners of crossings/keelcolumn-crossings.toml at VRST 1.2 V and a 1 ns largest step. Signed +6 dB errors: +0.17 % at tt, +2.88 % at ss_cold, +2.19 % at ss, −20 C, 1.98 V, −2.15 % at ff_hot and −3.15 % at ff, 85 C, 1.62 V, and −6 dB errors from −0.34 to +1.99 %. The other crossings were not run on the landed design. The three attempts at the comparator that followed, and their runs, are in doc/notes/converter-gain-low-supply.md.
- Corner crossings of commit 6144c6f, from crossings/keelcolumn-crossings.toml: the bootstrap bench on the extracted block gave ron_ohm 249.6 and 109.0 (row limit 300) and vgs_min_v 1.479 and 1.507; the offset bench on the extracted sampler, bootstrap and DAC converted DeltaV 0.25 V at 0 dB to codes 505 and 507, with the booster's gate 1.51 and 1.53 V above VIN.

## Getting started

On a machine with the SKY130 kit at $PDK_ROOT, ngspice 45 with its vlnggen script, Verilator, Magic, KLayout and its Python module, OpenROAD, Yosys, OpenROAD-flow-scripts at $FLOW_HOME and the sign-off command:

```
make convert    # builds the logic, the layouts and a Python environment, then converts the eight 0 dB levels at tt and prints the codes
make check      # the tests, signoff run on every configuration in signoff/, and the open items; .ci/run calls this
```

`make check` fails on SIGNOFF FAIL or ERROR. The sign-off command `signoff` is a tool that the project needs and does not contain; its last line is the verdict, and only SIGNOFF PASS is signed off. The Makefile installs numpy and pytest from PyPI into build/venv. `.ci/run` also installs make, python3-venv, time and python3-yaml from Debian (the last two for the flow's Makefile). `make flow` takes kc_sar through the stock OpenROAD flow in build/flow and prints the figures of the flow rows (doc/kc_sar.md, section Implementation flow).

`make resolution` runs the time-step record of section Simulation resolution (about 40 CPU-minutes), and `signoff sim crossings/keelcolumn-crossings.toml BENCH --corner ss_hot_low,ff_cold_low` a bench at the corner crossings; neither is part of CI.

## Time

The CI run of the results table (commit fa8f19d, fresh clone, empty HOME, `bash .ci/run` with CI=true under /usr/bin/time, nothing else running) took 21 min 54 s of wall time and 109 CPU-minutes on 8 cores (6,472 s of user and 71 s of system time). The run of commit 31ed646, with the same benches and the same figures, took 24 min 36 s and 123 CPU-minutes (7,315 s of user and 76 s of system time) on the same idle machine, and its faults check 588 s; the difference was not traced. Both are within the 30 minutes and 180 CPU-minutes that CI is meant to fit; a 2-core machine of this kind should need somewhat over an hour. The run of commit f0cb03e, which adds the gain bench at ff, 85 C, 1.62 V and a 0.25 ns largest step, took longer: it took 1 h 29 min of wall time and 421 CPU-minutes (25,089 s of user and 173 s of system time), with a spec check of 3,300 s and a faults check of 1,787 s against 588 s. The run of commit 1ff86dc, which changed only the datasheet after f0cb03e and gave every row the same figures, took 26 min 41 s of wall time and 128 CPU-minutes (7,571 s of user and 82 s of system time), with a spec check of 932 s and a faults check of 581 s, so the f0cb03e run's length was the machine's speed on that day and the gain bench at the crossing keeps CI within its 30 minutes and 180 CPU-minutes. The run of commit 1201638 (README changes only) gave the same values.csv and took 31 min 11 s and 155 CPU-minutes (9,177 s of user and 90 s of system time), with a spec check of 1,156 s and a faults check of 613 s. The run of commit 305f19b before the error model took 12 min 36 s and 86 CPU-minutes. The model bench takes about 4.5 minutes of wall time and of CPU at each corner (its transistor run of the eight levels about 2.7 minutes of that), and its planted fault runs it again at every corner with the rebuilt DAC layout, so the faults check took 525 s. The flow bench takes about 2 minutes, and the logic bench and its two faults a few seconds.

The earlier run of commit 181e0af took 40 min 18 s and 288 CPU-minutes. The frames cut since then are the project's own: the offset bench has one frame (its −6 dB dark frame left CI, and the model's dark_offset row now judges a three-sigma column), the mismatch run of the CDS sweep has its own four-frame bench (cds_sweep) in place of the six-frame cds bench, and the test-mode search runs one frame at a time (7 or 8 frames a corner), so the sign-off's own side-by-side runs no longer oversubscribe the cores. A frame costs about 25 s of CPU at tt on an idle core and 30 to 50 % more with every core busy. The cds bench runs at a 0.125 ns largest step, which costs about 1.7 times its 0.5 ns run (section Simulation resolution).

## Test mode near the threshold

In the CI run of the results table the testmode bench found the test-mode threshold at code 341 equal to the normal-mode transition at tt and ss_cold and 0.17 LSB from it at ff_hot, within its 0.2 LSB search. At every corner the test frame nearest above the threshold counted 10 ones and the one nearest below it 0, so every decision of the ten agrees, where the run of commit 181e0af counted 9 at tt and ss_cold (design review R19). The bench prints these counts as count_above and count_below. In the run of commit 5067f7f the frame 0.032 mV (0.07 LSB) above the threshold at ff_hot counted 7, so near the threshold the ten decisions of one frame can still spread over a few hundredths of a millivolt at ff_hot; that was not traced further.

## Clock duty

On the schematic design of commit 2115a1f, one run of the cds bench with a 45 % clock duty, `signoff sim signoff/keelcolumn.toml cds --corner tt --at duty=0.45`, converted all four frames to code 528: a shift of 0 LSB (design review R1). It is a record, not a CI row.

## Repository

| path | contents |
|---|---|
| cells/ | kc_sampler, kc_bootstrap, kc_dac and kc_comparator, one subcircuit a file |
| rtl/ | kc_sar.sv and its d_cosim wrapper |
| flow/ | the stock flow's configuration and constraints for kc_sar, and the timing script of the flow bench |
| netlists/ | the top level with the kit cells at the logic boundary and the estimated loads, and the logic's ngspice block |
| benches/ | the benches, their frame harness, the block decks of the model bench, the logic testbenches and the measurement code of their figures |
| layout/ | the layout scripts of kc_sampler, kc_bootstrap and kc_dac |
| model/ | the error model: charge conservation, the frame model of a column on the extracted sampler and DAC, its linearity, noise and mismatch runs, the reader of extracted capacitances (doc/model.md) |
| signoff/ | the sign-off configurations (the converter and each drawn block), the locked limits, and the open items |
| crossings/ | a configuration of the corner crossings, run outside CI |
| records/ | the configuration of the time-step record (make resolution), run outside CI |
| doc/ | the datasheet, the design description, the block documents, the design review and the notes on design failures |
| tests/ | the tests of the measurement code and the model, and the planted faults |
