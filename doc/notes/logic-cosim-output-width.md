# Wide d_cosim output vector

The first wrapper had one 37-bit output vector, as the sequencer has 37 outputs. In a plain ngspice run of kc_logic for three frames, the six controls at the top of that vector (gpr, gps, top2, join, base1i and base1ii) were wrong. base1ii stayed high and gpr followed a bit of D, while b, D, drdy, dec and the lower controls were right.

The Verilator shim that vlnggen compiles into the library reads each output bit as `value & (1 << i)` with an int constant. Verilator stores a 37-bit port in 64 bits, so from bit 31 upward the test reads the wrong bits.

The wrapper therefore has two output vectors of 15 and 22 bits. Verilator lists ports by width and d_cosim joins the vectors in that order, so the narrower vector must come first. With this split the XSPICE node order of kc_logic is unchanged, and the same three-frame run put every probed control edge on its half cycle.
