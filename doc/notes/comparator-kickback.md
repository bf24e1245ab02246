# Comparator kickback with split common modes

The first cells shared one tail between both input pairs. With the bench's floating sources (0.5 pF stacks on VPP and VNN, 0.65 pF plates on the DAC inputs) the threshold moved when the two pairs sat at different common modes, as they do at the ends of the code range. With pair one at 0.5 V and pair two at 0 V the threshold moved by 6.4 mV, and with stiff sources it did not move at all. The shift was already 2.4 mV at a split of only 31 mV and then saturated, so it would have bent the transfer curve by several LSB around mid scale.

The cause is channel charge. When the tail turns on, the pair with the lower gates takes nearly all of the shared tail current and forms most of the channel charge, and the charge drawn from its gates shows up on the source capacitances. Common-mode kickback cancels between VPP and VNN and between VDACP and VDACN, but this part depends on which pair conducts, and 1/0.5 pF is not 1/0.65 pF.

The fix gives each pair its own tail, so a pair's current, and with it its channel charge, follows its own common mode almost linearly. The remaining shift is close to proportional to the split, which acts as a small gain error rather than a bend. These runs were made in scratch decks built from the block testbench, with the fine ramp only.

| cell | corner | source caps | split 31 mV | split 125 mV | split 250 mV |
|---|---|---|---|---|---|
| shared tail, inputs 15/0.5 | tt | 0.5 / 0.65 pF | 2.42 mV | 5.90 mV | 6.37 mV |
| split tails, inputs 15/0.5 | tt | 0.5 / 0.65 pF | 0.25 mV | 1.06 mV | 2.25 mV |
| split tails, inputs 15/0.5 | ss_cold | 0.5 / 0.65 pF | | 1.72 mV | 3.34 mV |
| split tails, inputs 15/0.5 | ss_cold | 1 / 0.65 pF | | | -4.03 mV |
| final cell, inputs 18/0.5 | tt | 0.5 / 0.65 pF | | 1.24 mV | 2.55 mV |
| final cell, inputs 18/0.5 | tt | 1 / 0.65 pF | | | -3.00 mV |
| final cell, inputs 18/0.5 | ss_cold | 0.5 / 0.65 pF | | 1.94 mV | 3.81 mV |
| final cell, inputs 18/0.5 | ss_cold | 1 / 0.65 pF | | | -4.53 mV |

The split is the amount by which pair one sits above 0.25 V and pair two below it. For the final cell at tt a split of 62.5 mV gave 0.61 mV and a split of -250 mV gave -2.55 mV, so the residual is odd and close to linear. The sign of the residual follows the sign of 1/Cstack - 1/Cplate, so it changes between gain settings whose stack capacitance lies on either side of 0.65 pF, and the error model must take it per gain.
