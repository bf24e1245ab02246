# keelcolumn error model

The error model (model/kcmodel/) converts a pixel the way the column does, by charge conservation half cycle by half cycle, on the capacitances of the extracted sampler and DAC and on parameters from block runs at the same corner. It gives the figures that a transistor run cannot give in CI time: DNL and INL over the whole range, SNDR, the noise estimate, the DNL of mismatched columns and the codes of columns with a three-sigma comparator offset. The model bench (benches/model.py, a command bench of signoff/keelcolumn.toml) runs the block decks, builds the model from the netlist that the sign-off gives it, converts the convert bench's eight 0 dB levels on transistors in the same run and prints the model's codes beside them.

## Stack

Each side is the extracted kc_sampler as a network of every wiring and MIM capacitance between its nets (model/kcmodel/extracted.py), with the corner's MIM capacitance scaled from one sampler unit of the plate run. Each plate also carries its device capacitance to VSSA: the plate run's capacitance of that plate (every switch open, the comparator in reset on the output, mean over plate levels of 0.1, 0.5 and 0.9 V) less the extracted capacitances on it. model/kcmodel/frame.py steps through the 32 half cycles of a frame with the switch states of doc/design.md (section Control signals). In each half cycle the driven plates take their levels, closed switches join their plates, and every floating group keeps its charge (model/kcmodel/charge.py). The gate nets of the switch drivers follow their switches, so the extracted gate-to-plate wiring carries its feedthrough. The model runs two equal frames and reads the second.

| term | how the model holds it | parameter and its source |
|---|---|---|
| tracking of a booster window | the plate ends the window short of the pixel by exp(−T/tau), tau = (4 Rs + Ron + Rgnd) C_plate, T = 93.75 ns | Ron from the bootstrap testbench, Rgnd of a 4/0.15 nfet at 10 mV from the plate run, C_plate from the plate run, Rs = 2 kohm |
| pixel edge at the end of the RST window | the RST plates hold VRST − s (VRST − VSIG) | s from the reset window run: the held charge of C1 (P) and C2 (N) for pixel steps of 0 and 0.4 V that start half an edge before the clock edge |
| switch channels | each closed nfet switch adds Cch/2 from each terminal to a node at VDDA − Vth, empty when it forms; when it opens each half leaves its charge on its terminal | Cch = cgg/(W L) times W L and Vth of nfet_01v8 (4/0.15) and nfet_01v8_lvt (8/0.15) at 0.5 V from the plate run |
| junctions, overlaps and the comparator's input | linear capacitance from each plate to VSSA | plate run |
| stacking losses | the network itself | extracted netlist |

## DAC and comparator

model/kcmodel/converter.py holds each side's split DAC as its extracted units, bridge (device and wiring), plate loads and match capacitors, with the comparator's input in reset on the top plate. The DAC is reset at the gain's reset code with both tops and the match capacitors' far plates at VCM, and the far plates then step to BASE (at 0 and +6 dB). Every node is linear in the bits and in DeltaV, so the top plates are solved once for each bit and the stack once at two levels. The comparator decides 1 when (VPP − VNN) − (VDACP − VDACN) exceeds its threshold, which is the offset of its testbench without mismatch. kc_sar's sequence follows: at 0 and +6 dB the share state is compared with the range threshold code (forced to 1023 above it), then ten bits from 512.

## Figures

| figure | row | how |
|---|---|---|
| agreement_lsb | model_agreement | largest absolute difference of the model's codes from the transistor codes at the eight levels, no fit |
| noise_uv | noise | comparator noise plus sampling and DAC kT/C at the comparator's input, referred to DeltaV at +6 dB through 2 g k (an estimate) |
| dnl_lsb, inl_lsb | dnl, inl (stretch), model_dnl | ramp histogram at 0 dB from −5 to 105 % of full scale, 32 hits a code, noise-free (IEEE Std 1241, histogram test; end-point INL) |
| sndr_db | sndr (stretch) | 4096 samples of a 127-cycle sine at 99 % of the 0 dB full scale, with the 0 dB input noise drawn from seed 1, three-parameter sine fit |
| columns_dnl_within_1lsb_pct | dnl_columns | 1000 columns from seed 1, each MSB and LSB unit, bridge and match capacitor of both sides drawn with sigma 2.8 %/sqrt(area in um²) (the kit's MIM matching coefficient), and a comparator offset of sigma 5.46 mV; ramp with 16 hits a code |
| near_scale_code | near_scale | +6 dB, DeltaV = 0.225 V, threshold three sigmas (16.4 mV) below its nominal value |
| dark_offset_code | dark_offset | DeltaV = 0 at each gain, threshold three sigmas above its nominal value, lowest of the three |

The comparator's noise comes from benches/post/comparator_noise.py (doc/kc_comparator.md, section Noise): the larger of its integrated figure and its white-density figure is used. Sampling kT/C counts the four capacitors of each side, each over its plate's whole capacitance, entering the +6 dB stack in series with the stack gain k. DAC kT/C counts each top plate's reset over its whole capacitance. The charge steps after sampling add none. The bench also prints the block figures, the device capacitance of each plate, the stack gain of each gain and the median and 99th percentile of the columns' worst DNL and INL.

The sigma of the comparator offset is the value of row comparator_offset (20 samples at tt in the CI run of commit 305f19b), held as a constant in model/kcmodel/column.py, because the model bench runs no mismatch samples.

## Block runs

The model bench repeats three simulations that other benches also make: the comparator testbench (bench comparator), the bootstrap testbench (kc_bootstrap's configuration) and the convert deck (bench convert). The sign-off shares no result between benches, and the model must take its parameters and its reference codes at the same corner and on the same netlist, so it runs them itself. That costs about 4 CPU-minutes a corner, and the planted bridge fault runs the bench once more at every corner. The times below are those of the model bench at tt in the CI run of the README (from the files' times in its run folder).

| deck | what it gives | time at tt |
|---|---|---|
| benches/model/plates.sp | plate capacitances, one MIM unit, channel capacitance and threshold of the stack switches, the grounding switch's resistance | a few seconds |
| benches/model/window.sp | the held charge after the RST window for two pixel steps | about 9 s |
| benches/bootstrap.sp | Ron | about 4 s |
| benches/comparator.sp | input capacitance in reset, offset | about 60 s |
| comparator noise decks | noise over the integration time | about 3 s |
| benches/convert.sp | the eight transistor codes | about 165 s |

## Planted fault

tests/faults/kc_dac_bridge_31_33.patch draws the bridge at 31/33 of the area that extraction asks for (a 32/33 ratio in place of 32/31) in the layout script and the schematic. The model reads the extracted netlist of that layout, and each 32nd code widens by about 2 LSB, so row model_dnl (at most 1 LSB) fails. A scratch run of the model at tt with the extracted bridge scaled by 31/33 gave a DNL of +1.42 LSB against 0.018 LSB, and the fault check of the CI run in the README read 1.41 to 1.50 LSB over the three corners.

## Limits

The model does not meet its agreement row: it lands 5 to 6 codes from the transistors (doc/notes/model-agreement.md). Its capacitances are linear, so junctions that change with the plate level enter as one mean value, and the comparator's kick on the stack is not held. The DNL, INL and SNDR figures are therefore those of the model's own transfer; they show the DAC's static linearity and the noise, and no error that the stack adds as a smooth curve. The mismatch run draws only the DAC's capacitors and the comparator's offset, not the sampler's. stack.py and estimate.py hold the first, hand-estimated version of the stack and are kept for the plan's estimates only.
