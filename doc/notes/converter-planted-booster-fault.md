# The SIG booster fault and cds_rejection

The plan expected cds_rejection to catch its planted kc_bootstrap fault, the SIG booster capacitor returned to VDDA instead of the column. The fault was applied to a copy of the project and the cds bench run at each corner: the code moved by 1, 2 and 2 LSB over VRST = 1.2 to 1.5 V at tt, ss_cold and ff_hot, against 1 LSB without the fault. The row's limit is 2 LSB, so it does not catch the fault. The bottom-plate sampling and the matched P and N sides leave too little of the SIG switches' VSIG-dependent charge in the sampled difference.

What the fault does break is the switches' oxide: with the capacitor on VDDA the SIG switch gate rides near twice VDDA, and the cds run at tt put it 2.79 V above VIN while tracking, against 1.71 V without the fault. The cds bench now prints that largest gate-to-VIN voltage of both boosters' switches while they track, and the row booster_vgs holds it to 2.0 V at every corner. The planted fault is entered against that row.
