# Kick device overstressed by the lifted pass node

Once the kick capacitor lifted the gate of xpass, xkick had PHI at 0 V on its gate and the lifted node on its drain. The block bench at tt gave 3.14 V between PHI and that node. xkickguard, with its gate at VDDA, now sits between the node and xkick, and the largest voltage across xkick fell to 2.0 V at the edge and below VDDA + 0.1 V in steady state.
