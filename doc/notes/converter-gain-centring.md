# +6 dB gain centred on the three corners (R20)

The gain bench on the extracted network read the +6 dB code difference +0.17 %, +3.81 % and −1.71 % from twice the 0 dB one at tt, ss_cold and ff_hot in the CI run of commit 181e0af (limit 2.5 %). The match capacitors had been sized at tt alone, and the comparator's threshold followed the frame's levels at ss_cold (R18). Every attempt below was run with `signoff sim signoff/keelcolumn.toml gain --corner tt,ss_cold,ff_hot` on the extracted sampler, bootstrap and DAC, and the signed errors are computed from the codes that the bench prints.

| attempt | change | tt | ss_cold | ff_hot | spread |
|---|---|---|---|---|---|
| 1 | low-threshold stack switches and fast drivers (R18), match capacitor 1.27 pF | −3.11 % | −0.53 % | −5.17 % | 4.6 % |
| 2 | as 1, with low-threshold comparator inputs (20/0.75) | −4.55 % | −2.54 % | −6.77 % | 4.2 % |
| 3 | as 2, +6 dB match capacitor 1.73 pF (29.2 um square) | −0.17 % | +2.03 % | −2.80 % | 4.8 % |
| 4 | as 2, +6 dB match capacitor 1.77 pF (29.55 um square) | +0.34 % | +2.37 % | −2.14 % | 4.5 % |

Attempt 4 is kept: the row is met at every corner. The CI run recorded in the README, with the comparator's foot pass pair of R19 added, read +0.34, +2.37 and −1.82 %. The bigger switches and the comparator's larger reset load (22 fF at tt against 14 fF) take the +6 dB stack about 4.6 % further below twice the 0 dB one, which the larger match capacitor returns. The +6 dB match capacitor no longer fits the 25.5 um slot of kc_dac, so its slot grew by one column and one row of the small-unit field (the block is 5.6 um taller). DRC and LVS of kc_dac pass.

The spread over the corners stays near 4.5 %, so the margin is 0.13 % at ss_cold and 0.68 % at ff_hot in that run, one to four codes of the gain bench. The MIM capacitors move by ±11 % between the capacitor corners while the wiring on the plates does not, and the +6 dB stack settles about 14 % below twice the 0 dB one in the stacking equations at tt, a loss to the wiring, the switches and the comparator that a MIM match capacitor has to return. The stacking equations on the extracted capacitances (python3 -m kcmodel.extracted on the extracted kc_dac and kc_sampler of this design, with the comparator's 22 fF) give a spread of 2.9 %; the rest is in the terms that they do not hold (doc/design.md, section Gain match). A match capacitor that tracks the wiring, or less wiring on the +6 dB plates, would widen the margin; neither was tried.
