# Comparator threshold bent with the code at ss_cold (R18)

On the extracted network the convert bench read 3.5 LSB at ss_cold (limit 2) in the CI run of commit 181e0af, with the codes of the eight 0 dB levels at 80, 199, 320, 442, 565, 688, 813 and 937: the steps grow across the range. One-frame brackets of the comparator threshold read −5.5 mV at the lowest level and +10.5 mV at the highest, bent upward in the middle.

## First cause: the N side's stack switches

In the stack state the N side's input plates sit at 1.5·VREF − DeltaV/2, 0.52 to 0.74 V. The 1/0.15 mid nfet (gate at VDDA, bulk at VSSA) is near threshold there at ss_cold: a DC run of the kit's models gave 58 kohm for it at a source of 0.75 V and 1.5 kohm for a 4 um low-threshold nfet. VNN therefore showed the comparator a capacitance that depended on the code within the first nanoseconds of an evaluation, and the kick left a code-dependent step on it.

Fix, kept (attempt 1): mid is an 8/0.15 nfet_01v8_lvt, base1 and six 4/0.15 nfet_01v8_lvt, and their gates are driven by a driver with a 2/1 pull-up (kc_sampler_gatefast), sized by hand for a rise of about 2 ns where the old mid gate took 18 to 20 ns to reach 90 %; the new rise was not simulated on its own. The P and N sides use the same cell. In the convert bench at ss_cold the kick steps four nanoseconds into an evaluation became 4.4 to 5.4 mV on VPP and 4.6 to 5.5 mV on VNN, mirror-symmetric across the range, where they had been about 6 mV and 10 to 24 mV. The error fell to 2.42 LSB at ss_cold but rose to 1.67 LSB at tt (1.32 before), and the threshold still spanned −18.0 to +11.8 mV over the eight levels at ss_cold. The row stack_kick, from benches/stackkick.sp, read 2.84, 17.90 and 1.65 mV at tt, ss_cold and ff_hot on the old sampler and 0.59, 0.71 and 0.06 mV with this fix and the old comparator inputs.

## Second cause: the common mode of the stack against that of the DAC

With every plate node saved, the sum VPP + VNN before each decision read 0.509 to 0.521 V at ss_cold while VDACP + VDACN read 0.500 V, so the two pairs of the comparator see differential inputs of +Δs/2 and −Δs/2 at the threshold, with Δs = 8.4 to 20.6 mV falling with the code. Δs comes from the parasitic capacitance of the floating plates, which holds charge sampled at VRST and at VDDA − VSIG and adds the same sign to both sides. It cancels in VPP − VNN but not in their sum. The comparator weighs each pair by its transconductance, and with pfet_01v8 inputs at 1.62 V and −20 C the pair whose inputs sit at 0.46 V starts conducting well after the pair at 0.04 V, because its tail has to rise 0.4 V further. The threshold therefore moves by about −Δs at low codes and +Δs at high codes, along a curve and not a line. The old design had the same term (Δs of −0.5 to +10.3 mV), which accounts for part of the bend that R18 ascribed to VNN alone.

Attempt 2, rejected: input devices of half the area (9/0.5, pfet_01v8) halved the kick steps, but the threshold still spanned −16.5 to +10.3 mV and the error read 2.25 LSB at ss_cold. The kick is not the cause.

Attempt 3, kept: low-threshold inputs, so that both pairs start together. In the convert bench at ss_cold the error read 0.63 LSB with 18/0.5 nfet_01v8_lvt inputs, 0.82 LSB with 22/0.7, 1.12 LSB with 16/1 and 0.82 LSB with 20/0.75. The kit's pfet_01v8_lvt matches worse than pfet_01v8 (13.9 mV·um in the wide bins against 5.86), so the size was chosen for the two comparator rows: 20/0.75 gave an offset sigma of 5.28 mV over the 20 fixed-seed samples (limit 5.9) and 24.08 fF of reset load at ss_cold (limit 25), where 22/0.7 gave 5.23 mV and 24.82 fF and 16/1 gave 5.03 mV and 25.3 fF. With 20/0.75 the convert bench read 0.83 LSB at tt, 0.82 at ss_cold and 1.17 at ff_hot, and the comparator's delay at 0.1 mV fell to about 5.3 ns at ss_cold. With the comparator's foot pass pair of R19 added, the CI run recorded in the README read 0.46, 0.81 and 0.83 LSB, and stack_kick 0.38, 0.37 and 0.07 mV.

Runs: `signoff sim signoff/keelcolumn.toml convert --corner ss_cold` (and tt, ff_hot) on scratch copies of the project with the convert deck also writing VPP, VNN, VDACP, VDACN, CMPCLK and the comparator output, read by a short script that brackets the threshold from the ten decisions of each frame; `signoff sim signoff/keelcolumn.toml comparator --corner tt,ss_cold,ff_hot` and `comparator_offset --corner tt --samples 20` for each input size. The scratch copies were not kept.
