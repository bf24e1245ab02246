# Booster turn-off dragged VIN

The first cut pulled the switch gate to VSSA while xpass still joined the top plate to the gate. The top plate followed the gate down, the lower plate followed through the booster capacitor, and xreturn, still on, pulled VIN with it. In a tt scratch run with VIN at 0.2 V, VIN fell to 0.12 V during the edge and the held plate stepped by −12.7 mV. Delaying the lower-plate discharge alone did not help (−12.4 mV). The fix is the kick capacitor from phib to the gate of xpass, which opens xpass at the same edge, so the top plate no longer follows the gate down. The final cell steps by −3.7 to −4.6 mV at tt.
