# Second transient in one ngspice session

A deck that runs kc_logic, issues `reset` and runs the same transient again gets wrong logic in the second run. In a plain ngspice run of three frames, the first transient gave codes 300, 1023 and 10 with mid rising in half cycle 11. The second transient gave 1023, 1023 and 10, held b at 0 V at half cycle 11, and raised mid only in half cycle 31.

The Verilator shim keeps the last value of each output in a static table, which survives the reset while the analog nodes start again from zero. Outputs whose value matches that stale table are never sent, so their bridges stay at 0 V. No change to the wrapper can fix this. Every transient with kc_logic must run in its own ngspice process. A search that uses alterparam or reset between runs must not include the logic. The table is static in the library, so two kc_logic instances in one deck would share it. A deck should hold one instance only (two instances were not tried).
