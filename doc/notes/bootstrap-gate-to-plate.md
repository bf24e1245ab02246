# Pulling the gate to the lower plate

An NMOS from the switch gate to the lower plate, gated by the lifted pass node, was tried in place of xguard and xgateoff, so that the gate could never fall below the lower plate. The gate charge lifted the floating booster instead, and in a tt scratch run the lower plate rose from 1.6 V to 2.09 V. At VIN 0.2 V the kick lifted the pass node only to 1.19 V with the top plate at 1.98 V, so xpass stayed on and the switch gate was still at 1.76 V 8 ns into the hold. The block bench gave a 115 mV step at tt and 833 mV at ff_hot. The device was removed and the pulldown to VSSA kept.
