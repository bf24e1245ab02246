# Stack kick missed at the ss, 85 C, 1.62 V crossing

Outside CI, `signoff sim crossings/keelcolumn-crossings.toml stackkick --corner ss_hot_low,ff_cold_low` on the repaired converter read stack_kick 2.40 mV at ss, 85 C, 1.62 V with low R and C, against the row's 0.49 mV, and 0.17 mV at ff, −20 C, 1.62 V with high R and C. The convert bench at the same crossings read 1.08 and 0.46 LSB (limit 2), so the converter's linearity holds there.

## What the run shows

The spread of the mirrored steps (VNN at one code less VPP at the mirrored code) was 0.11 mV at 1 ns and 0.48 mV at 2 ns into the evaluation, and 2.40 mV at 4 ns, the bench's window at that crossing because the tails stopped 4.6 to 5.0 ns after the clock. At 4 ns the VNN step grew from 2.8 to 10.2 mV across the five codes while the VPP step fell from 7.9 to 2.6 mV. Every level decided 1, because the bench takes each code's DeltaV from the tt transfer and the comparator's input sat 4.3 to 6.9 mV above its threshold at that crossing. The mirrored pairs therefore do not decide mirrored ways, and by 4 ns the latch has begun to regenerate, which moves the inputs by the decision. At tt and ss_cold in CI the levels straddle the threshold and the row is met (0.38 and 0.37 mV).

## Cause and fix

Not bracketed further: the 4 ns figure mixes the stack's capacitance with the latch's regeneration, and neither a bench whose DeltaV follows each corner's transfer nor a change of the stack was tried. The case stays listed in signoff/pending (stackkick-crossing).
