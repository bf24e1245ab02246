# Conversion error at ss_cold on the extracted network

The CI run of commit 8935cef, the first with the drawn sampler and DAC in every converter bench, read the convert bench's fit error at 4 LSB at ss_cold (limit 2), with 1.75 at tt and 1.25 at ff_hot. The codes of the eight 0 dB levels were 81, 199, 320, 442, 565, 688, 812 and 937: the steps grow from 118 to 125 codes across the range, an expansive bow rather than a gain error. The same run read gain_plus6 at 3.81 % at ss_cold against 0.17 % at tt.

The likely cause is the stack's settling in half cycle 11 at ss_cold. Since the level-plan changes (doc/notes/sampler-share-float.md), B1 of the N side moves from VSSA to VREF in that half cycle while mid joins the input plates, so the N side's stack step is (VREF + DeltaV)/2 plus the base-plate step, where it was DeltaV/2 before, and the 1 um mid switch conducts weakly at those levels with a 1.62 V supply at −20 C. The error grows with DeltaV and with the gain. A run with a 4 um mid switch on the extracted layout was started, but it did not finish within the bench's 30-minute time-out on the loaded machine, so the fix is not proven. The rows conversion and gain_plus6 stand in signoff/pending until it is.
