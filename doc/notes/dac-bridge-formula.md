# Bridge formula left a step at every carry

The first mismatch run of the split DAC with 11 um MSB units (model/kcmodel/mismatch.py) showed a DNL of 0.155 LSB at every 32nd code with every capacitor at its nominal value. The bridge had been sized so that its series with the LSB array and the LSB plate's load equals one MSB unit. On the top plate an MSB unit weighs as the whole LSB node (32 Cl + Cb + Clow) and an LSB unit as the bridge Cb, so 32 Cl Cb = Cm (32 Cl + Cb + Clow) and Cb = Cm (32 Cl + Clow)/(32 Cl − Cm). The old formula was 0.75 % small here, and each percent of bridge moves the carry by about 0.25 LSB. stack.bridge_for now holds the corrected formula, which mismatch.py uses too, and the carry test in tests/test_charge.py checks that a 10 % short bridge shows at every carry and nowhere else.
