# Timestep collapse at a clock edge

The first whole-converter run of the convert bench at tt stopped at 8.251 us, at the end of a clock rising edge in the ninth frame, with "Timestep too small ... trouble with node vddd#branch". The stop was exact and repeatable: it stayed at 8.251 us with another stop time and without interpolated output, and moved to 8.2511 us when the clock was delayed by 0.1 ns.

The cause is two breakpoints closer than the simulator's smallest step: the clock source's corner and the edges that the logic bridges schedule a few tens of picoseconds after it. Every run now sets the ngspice option minbreak=10p, which merges breakpoints closer than 10 ps. With it the same deck ran to its end.
