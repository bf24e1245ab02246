# Reset state at time zero under Verilator

The Verilated model is two-state and starts every signal at 0. A bench that holds RST_N low from time zero therefore gives the model no falling reset edge, and the asynchronous reset does not act until the first clock edge. In a plain ngspice run of kc_logic, every output (gpr, gps, mid and dacrst included) and b stayed at 0 until the first clock edge at 31 ns.

The library is built with Verilator's `--x-initial-edge`, which treats the initial values as edges. The same run then showed the reset state (gpr, gps, mid and dacrst high, b at the reset code) from the first time step. The operating point itself still has every kc_logic output at 0 V, because d_cosim starts its outputs at zero.

Under `--x-initial-edge` the clock's initial 0 also counts as a falling edge. RST_N must therefore be low at time zero.
