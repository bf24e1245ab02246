# Guard node floating while tracking

With xguard and xgateoff alone, the node between them floated at about VDDA − Vth while tracking. In a tt scratch run at VIN 1.6 V the gate was at 3.27 V and that node at 1.36 V, so xguard saw 1.91 V, above VDDA + 0.1 V. xstackhold now holds the node at VDDA while PHI is high, which limits xguard to VIN.
