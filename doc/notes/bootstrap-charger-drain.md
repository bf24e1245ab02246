# Charger drained the top plate at turn-off

With the gate of xcharge on the switch gate, xcharge turned on as soon as the switch gate fell and drained the top plate into VDDA before the lower plate was discharged. The lower plate followed the top plate down while xreturn was still on. A tt scratch run at VIN 1.6 V showed VIN falling to 1.36 V at the edge. A weak xcharge of 0.42/1 um refilled the booster by only 1.3 mV/ns at ss_cold, and 0.42/0.5 um raised the injection spread at ff_hot from 0.48 to 4.2 mV. The fix is xchargeenable in series, driven by the ready inverter after the lower-plate discharge, which lets xcharge be 1/0.15 um.
