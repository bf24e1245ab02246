# Series discharge pair left a floating node

The lower-plate discharge was first two NMOS devices in series, one on phib and one on a delayed phase. While tracking, both were off and the node between them floated. The block bench at ss_cold showed 1.76 V across the upper device for 153 ns of the run, above VDDA + 0.1 V = 1.72 V. The two phases are now combined in a nor gate that drives a single xdischarge.
