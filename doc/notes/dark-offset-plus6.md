# Dark pixel at +6 dB with a three-sigma comparator offset

The error model's row dark_offset converts DeltaV = 0 at each gain with the comparator's threshold three sigmas (16.4 mV) above its nominal value. With the +6 dB reset code at 372 it read codes 7, 7 and 0 at −6, 0 and +6 dB at tt, 8, 7 and 0 at ss_cold and 7, 9 and 3 at ff_hot (`signoff sim signoff/keelcolumn.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3`), so a column with such an offset clips dark pixels at +6 dB.

## Cause

The dark rows' lower bound of 16 codes was set as three column-offset sigmas at 0 dB, on the assumption that an offset at the comparator is the same number of codes at every gain. It is not: at +6 dB both match capacitors load the DAC's top plates, and the DAC's step at the comparator is 0.78 of an unloaded array's against 0.95 at 0 dB. A 16.4 mV offset is therefore about 18 codes at 0 and −6 dB and about 21 codes at +6 dB, where the ends bench's dark codes were 26, 20 and 25.

## Fix

The +6 dB reset code went from 372 to 375 in rtl/kc_sar.sv, and the +6 dB range threshold follows it (reset code plus 282). The first try lowered it to 369, which moved the dark codes the wrong way (23, 17 and 22 at tt, ss_cold and ff_hot in the ends bench). At 375 the ends bench read dark codes of 29, 23 and 28 at +6 dB, top_in_range 923, 929 and 920 and overrange 1023 at the three corners (`signoff sim signoff/keelcolumn.toml ends --corner tt,ss_cold,ff_hot --samples 0 -j 3`). The dark rows' bounds were not changed.
