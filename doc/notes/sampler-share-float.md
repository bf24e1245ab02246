# Floating plates at the share and equalize edges

Five attempts were run with the stress bench (benches/stress.py, schematic, 0.2 ns output for attempts 1 to 4 and 1 ns for attempt 5) after the join fix of sampler-join-overstress.md.

| attempt | change | corner | device_stress_v | junction_forward_v | worst case |
|---|---|---|---|---|---|
| 1 | B1 held at VSSA through phase 3 (g1p, g1n), B1 of the N side to VREF in the share step | ss_cold | 2.48 V | 0.86 V | S2 of the N side floated at the share edge while B1 rose to VREF |
| 2 | as 1, with top2 8/0.15 um, a 4/8 um join and base1 turned on 4 ns late | ss_cold | 1.96 V | 0.81 V | both B1 floated while S2 fell to BASE, and followed the tops to −0.81 V |
| 3 | B1 held at VSSA through the range check and moved to BASE with the stack, base1 at normal speed | ss_cold, tt, ff_hot | 1.88, 2.13, 2.28 V | 0.45, 0.39, 0.33 V | B1 floated at the equalize edge while mid pulled S1 down; T2 of the N side below VSSA after the reset window |
| 4 | as 3, with mid turned on 4 ns late | ss_cold | 2.10 V | 0.48 V | B1 of the N side stepped from VREF to VSSA at the equalize edge while S1 floated |
| 5 | as 3, with base1 kept on through the equalize half cycle and g1n off in it | ss_cold, tt, ff_hot | 1.93, 2.13, 2.30 V | 0.33, 0.35, 0.34 V | the booster's turn-off at the end of the reset window |

Each edge at which a plate moves must find the plates on the other side of its capacitors held, so the order of the switches within an edge was chosen plate by plate. Attempt 3 moved B1 of the N side to the stack step, where S2 is already held by base2. The share state of the N side is then (VREF − DeltaV)/2 instead of VREF − DeltaV/2, so the range thresholds moved up by 256 codes. Attempt 5 keeps the base plates at BASE through the equalize half, where mid joins the input plates, and grounds B1 of the N side only at the start of the next frame, when its input plates float. Attempt 4 was dropped.

What remains in attempt 5 is the sampling instant itself. The grounding switch of a sampled capacitor opens first, so the sample is taken on the bottom plate, and the booster's switches open a gate delay later. Their gate falls by VIN plus about 0.94 VDDA, and the charge they return lands on a capacitor that now floats on both plates, so the whole capacitor drops by about 0.3 V against its plate parasitics (T2 of the N side and B1 of the P side after the reset window). The sampled charge is not changed, but those plates sit up to 0.35 V below VSSA for a half cycle or more, which forward-biases their nmos junctions and puts VDDA plus 0.33 V across the join pmos from its n-well. At ff_hot, where VDDA is 1.98 V, any excursion of such a node below VSSA exceeds the limit. The rows device_stress_v and junction_forward_v stay pending with these figures. On the extracted network the CI run of commit 8935cef read 2.10, 1.93 and 2.24 V and 0.30, 0.31 and 0.26 V (tt, ss_cold, ff_hot), and every worst case sat 3.5 ns after a clock edge, just past the 3 ns that the limit excludes: a comparator latch node lifted above VDDA as the decision regenerates (tt), the mid switch's driver at the stack edge (ss_cold), and the N side's join pmos in the over-range frame at the stack edge (ff_hot). The switch edges follow the clock by one to two nanoseconds of logic and drivers, so their transients reach past the excluded window. The fixes left are a plate re-grounded within 3 ns after the booster opens (a delayed switch that the logic's clock edges cannot give) or top-plate sampling with the booster opening first; neither has been tried.
