# Comparator memory

Design review finding R19 was seen in the whole converter. In test mode, within 0.4 mV of the threshold, every frame of ten decisions at one DAC code counted 0 or 9 ones at tt and ss_cold and never 10, because the first decision of each frame differed from the other nine. That decision follows the range check, which decides at about −420 mV. In normal mode the MSB decision follows the range check in the same way.

## Cause

A decision discharges only the winning side's latch foot (foot_x or foot_y, the sources of the cross-coupled nmos). While CLK was low nothing reset the feet, and they recharged only by subthreshold conduction through the cross-coupled nmos from the precharged latch nodes. In the converter runs behind the finding, foot_y was still 163 mV (tt) or 126 mV (ss_cold) above foot_x before the decision after the range check, and that decision's threshold sat 0.9 to 2.0 mV off.

The comparator testbench now measures this as the threshold of a decision after one at +0.4 V against one after −0.4 V, with the inputs on the bench's floating capacitors. On the cell before the fix the next threshold moved towards the last decision at every corner. In a scratch run on the same sources the feet stood 218, 177 and 228 mV apart before the decision at tt, ss_cold and ff_hot.

## Fix

A pass pair (nmos and pmos, both 0.42/0.15) joins foot_x and foot_y for the whole low half. Its gates come from two minimum inverters on CLK, so the nmos and the pmos switch together. The joined feet rise to about VDDA less an nmos threshold, as they did before, but now together, and every other node of the cell was already driven while CLK is low.

Pulling each foot to VDDA with a weak pmos was tried first in scratch runs. It met the memory row (0.014 mV at ss_cold), but a foot at VDDA leaves its cross-coupled nmos off when CLK rises, so it floats alone and the gate of its foot device lifts it. With 0.42/0.15 pull-ups the feet peaked at 2.09, 2.36 and 2.53 V at ss_cold, tt and ff_hot, 0.47 to 0.56 V of forward bias on the pull-up drains, and with 0.42/1 pull-ups the losing foot also stayed at 2.22 V for the rest of the evaluation at tt. Both are over the 0.3 V forward bias and the 1.98 V terminal voltage that the stress rows of R10 allow, wherever the peak falls more than 3 ns after a clock edge, as it does at ss_cold. Pulling the feet to VSSA was not tried, because the cross-coupled nmos are on while the latch nodes are precharged and would carry a DC current for the whole low half.

Note that pmos gates tied straight to CLK on the feet slowed ngspice down at ss_cold. In scratch runs of 175 ns the pull-ups took 140,000 to 152,000 Newton iterations and a pmos-only pass device 1,580,000, against 10,000 for the cell without them. With the sparse solver in place of KLU, the first 60 ns of the pull-up case took 3,600 iterations instead of 50,000. Driven from the inverters, the pass pair takes 9,900.

## Results

The figures come from `signoff sim signoff/keelcolumn.toml comparator --corner tt,ss_cold,ff_hot --samples 0 -j 2`. The figures before the fix came from the same command at tt and ss_cold, and from a scratch configuration holding the earlier cell at ff_hot. The resolution of the threshold search is 0.0076 mV at the comparator's nodes.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| thresholds before, after +0.4 V and after −0.4 V (mV) | −2.147, +2.148 | −1.388, +1.393 | −2.530, +2.497 |
| memory_mv before | 4.29 | 2.78 | 5.03 |
| thresholds after the fix (mV) | 0.0004, −0.0033 | 0.0095, −0.0040 | −0.0003, −0.0004 |
| memory_mv after the fix (row limit 0.1) | 0.0037 | 0.0135 | 0.0001 |
| delay_ns at 0.1 mV, before and after | 4.22, 4.23 | 8.00, 8.00 | 2.82, 2.83 |
| energy_pj a decision, before and after | 0.430, 0.449 | 0.350, 0.364 | 0.537, 0.569 |
| cl_reset_ff after the fix | 13.6 | 14.7 | 12.8 |

Four mismatch samples at tt (`signoff sim signoff/keelcolumn.toml comparator --corner tt --samples 4 -j 2`) read a memory of 0.012, 0.003, 0.014 and 0.0002 mV. The offset search over 20 fixed-seed samples at tt (`signoff sim signoff/keelcolumn.toml comparator_offset --corner tt --samples 20 -j 2`) read a sigma of 3.44 mV against the row's 5.9 mV. At the corner crossings (`signoff sim crossings/keelcolumn-crossings.toml comparator --corner ss_hot_low,ff_cold_low --samples 0 -j 2`) the memory was 0.006 and 0.008 mV. The test-mode frames in which the finding was seen were not rerun here.
