# Weak delay inverter kicked below ground

A delay inverter of 0.42/0.5 um drove the nor that times the lower-plate discharge, whose 4 um PMOS couples its output swing back into the inverter output. The block bench at tt showed that node at −0.73 V, 2.53 V below VDDA. The inverter is now 0.42/0.15 and 0.84/0.15 um and the nor PMOS 1.68 um, and the node stays within the supplies in steady state.
