# First frame two codes high at ff_hot

After the hot-corner fixes the cds bench at ff_hot read 525, 523, 523 and 523: a shift of 2 LSB, exactly the limit. The same four frames in the opposite order of VRST (1.5 down to 1.2 V) read 524, 523, 523 and 523, so the extra code belonged to the first frame after reset, not to VRST.

The first frame starts its sampling from plates that reset left at VSSA, the later frames from the previous frame's equalized level. That start level cancels in DeltaV only if both windows of a side settle alike, and they did not quite: C1's base plate was grounded through a 4 um switch, C2's top plate through a 2 um one. The C2 switch is now 4 um as well. The first frame then read one code above the others at ff_hot (524, 523, 523, 523), and the whole sign-off run gave a shift of 1 LSB at every corner. The remaining code was not traced further.

## Second review (R11)

The review found the first frame after reset 2 to 3 codes away from later frames of the same input at DeltaV 0.45 V. Three attempts were recorded, each with the cds bench's first two frames at that input (first frame, then a later one).

| attempt | change | first, later frame |
|---|---|---|
| 1 | the equalize half drives the input plates to BASE (base2 and mid), so every frame starts from the same plate levels and reset holds them | 906, 904 at tt; 898, 899 at ss_cold; 903, 906 at ff_hot (extracted, CI run on commit 8935cef) |
| 2 | as 1, with mid 4 um wide so that the equalize half settles | 909, 907 at tt (extracted) |
| 3 | as 1, with RST_N released 1 us later, so that the boosters and references settle before frame 0 | 906, 904 at tt (extracted) |

None moved the difference, and its sign changes with the corner, so it is neither the plate levels that the equalize leaves nor the start-up after the supply ramp. The row first_frame stays pending. The fallback that the review allows, holding DRDY low for the first frame after reset, was not taken, because every bench would then need one more frame.
