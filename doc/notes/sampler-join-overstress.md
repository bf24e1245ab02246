# C2's input plates above VDDA during the join

A run at ss_cold with VRST 1.5 V and DeltaV 0.05 V showed C2's input plate S2 of the N side at 2.35 V in phase 3, 0.73 V above VDDA for 28 ns, and S1 of the N side at 1.94 V from phase 2. Two causes were found. B1 of the N side moved to VREF in phase 2, which lifted S1 to VSIG + VREF before the join. The join then moved about 1.3 pC from C1 to C2, and top2 (pfet_01v8_hvt 1/0.5 um) could not hold S2 at VDDA against it, so S2 followed the joined tops upward.

The base plates of C1 are now held at VSSA from the join to the range check by the grounding switch gp1, driven by new logic outputs g1p and g1n. They move to BASE only with the stack in half cycle 11. top2 is now 8/0.15 um, still high Vt for its leakage, and the join is a 4 um nmos with an 8 um pmos, because the tops meet near VDDA/2, where a 1 um transmission gate barely conducts at ss_cold. S2 then stayed within 0.1 V of VDDA at ss_cold (attempt 2 in doc/notes/sampler-share-float.md).
