# First frame two codes high at ff_hot

After the hot-corner fixes the cds bench at ff_hot read 525, 523, 523 and 523: a shift of 2 LSB, exactly the limit. The same four frames in the opposite order of VRST (1.5 down to 1.2 V) read 524, 523, 523 and 523, so the extra code belonged to the first frame after reset, not to VRST.

The first frame starts its sampling from plates that reset left at VSSA, the later frames from the previous frame's equalized level. That start level cancels in DeltaV only if both windows of a side settle alike, and they did not quite: C1's base plate was grounded through a 4 um switch, C2's top plate through a 2 um one. The C2 switch is now 4 um as well. The first frame then read one code above the others at ff_hot (524, 523, 523, 523), and the whole sign-off run gave a shift of 1 LSB at every corner. The remaining code was not traced further.
