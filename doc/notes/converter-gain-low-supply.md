# +6 dB gain at fast transistors, 85 C and 1.62 V (R20)

At ff, 85 C, low R and C with both supplies at 1.62 V and VRST 1.2 V, the gain bench reads the +6 dB code difference 3.15 % below twice the 0 dB one (row gain_plus6_low_supply, limit 2.5 %; `signoff sim signoff/keelcolumn.toml gain --corner ff_hot --at vdd=1.62 --at vddd=1.62 --at vrst=1.2`). At a largest step of 0.25 ns, a quarter of the frame benches' step, the same case reads −2.82 % at +6 dB and +4.32 % at −6 dB against +1.99 % at 1 ns, because the −6 dB codes move by up to 3 (66 and 223 against 67 and 221), so both rows of this crossing run at 0.25 ns and both are listed. A finer step was not run. The sign-off corners hold the row only because the +6 dB match capacitor was centred on them (doc/notes/converter-gain-centring.md). The row stays missed and is listed in signoff/pending.

## Cause

A scratch copy of the gain bench saved the comparator's four inputs and ran at VRST 1.2 V at five corners of crossings/keelcolumn-crossings.toml, with one thread and no samples. The stack's own ratio, (VPP − VNN) at the last evaluation of the +6 dB frames against twice that of the 0 dB frames, spreads over 2.5 % of the corners, while the codes spread over 6.0 %.

| corner | +6 dB codes against twice 0 dB | stack ratio against 2 | comparator's share, from the residuals |
|---|---|---|---|
| tt | +0.17 % | −17.39 % | +0.3 % |
| ss_cold | +2.88 % | −16.20 % | +1.7 % |
| ss, −20 C, 1.98 V | +2.19 % | −16.21 % | +0.8 % |
| ff_hot | −2.15 % | −18.67 % | −1.0 % |
| ff, 85 C, 1.62 V | −3.15 % | −18.73 % | −1.9 % |

The comparator's share is the change of (VPP − VNN) − (VDACP − VDACN) at the last evaluation between the two levels of a gain, against the change of VPP − VNN. Each residual holds the threshold to within one code, so the share is good to about 0.4 %. The stacked pair's sum VPP + VNN lies 8 to 14 mV above the DAC pair's at 0 dB and 9 to 23 mV below it at +6 dB. Pair one of the comparator compares VPP with VDACP and pair two VDACN with VNN, so that split puts +Δs/2 on one pair and −Δs/2 on the other, and the threshold moves by the split times the difference of the pairs' transconductances, which changes sign between the levels.

A scratch copy of benches/comparator_offset.sp held VPP at a level L, VNN at 0.5 V − L, the DAC pair at the same difference and the stacked pair's sum raised by 0 or 20 mV. At L = 0.1 V the threshold moved by −0.135 times the split at ss_cold and by +0.169 times it at ff, 85 C, 1.62 V, and with no split it moved by 2.3 mV between L = 0.1 and 0.4 V at ff_hot. Two waveform runs of that deck at L = 0.1 V with no split, at ff_hot and ss_cold, show the mechanisms. At ff_hot the first-stage nodes rise to 0.8 to 0.97 V before the latch resolves, past the 0.73 to 0.77 V of the tail of the pair at 0.1 V, which stops conducting, so the pair at the higher common mode decides alone. At ss_cold the tails run in triode, and while the first stage integrates, the tail source of the pair at 0.1 V has 0.69 V across it against 0.45 V for the pair at 0.4 V, so the pair at the lower common mode carries more current.

## Attempts

Every converter figure below comes from the scratch gain bench on the extracted sampler, bootstrap and DAC at VRST 1.2 V unless stated, with `signoff sim` at one corner a run. The comparator figures come from the comparator testbench and benches/comparator_offset.sp (20 fixed-seed samples at tt) on scratch copies of the cell.

| attempt | change | split factor over 13 crossings | +6 dB gain error | comparator_offset sigma |
|---|---|---|---|---|
| 0 | design as landed | −0.135 to +0.169 | −3.15 to +2.88 %, spread 6.0 % | 5.46 mV |
| 1 | latch feet nfet_01v8_lvt 2/1 | −0.159 to −0.010 | −1.52 to +3.40 % over eight corners, spread 4.9 % | 5.23 mV |
| 2 | as 1, with tails of 8/1 pfet_01v8 sources from a 2/1 diode and a 1.5 uA reference, behind 4/0.15 switches | −0.188 to −0.126 | −0.68 to +3.22 % over five corners at 1.2 and 1.5 V, spread 3.9 % | 5.98 mV |
| 3 | as 2 with a 3 uA reference and the standard 2/1 feet, +6 dB match capacitor 1.67 pF | −0.15 to +0.087 over four corners | −3.82 to +1.86 %, and −6 dB +4.98 % at ff, 85 C, 1.62 V and 1.5 V | 5.88 mV |

Attempt 1 keeps both pairs conducting until the latch starts at hot corners, but leaves the triode tails' term at cold ones. Centring the match capacitor would leave ±2.46 % at the corners run. Attempt 2 gives both pairs the same current whatever their common modes, and the split factor no longer changes sign over the crossings, so centring would leave ±1.95 % at VRST 1.2 and 1.5 V. Its offset sigma misses the comparator_offset row (limit 5.9 mV), with 4/1 feet too (5.92 mV) and with twice the reference (5.99 mV), and its delay grows to 5.7, 11.2 and 3.9 ns at tt, ss_cold and ff_hot. Attempt 3 brings back the hot corners' term. The eight corners of attempt 1 held ss at 85 C, 1.62 V and ff at −20 C, 1.62 V with their own R and C (ss_hot_low_own_rc and ff_cold_low_own_rc in the crossings file now). None of them was kept, so the converter and its documents are those of the landed design.

## Next

The current-source tails of attempt 2 fix the cause, and what blocks them is the offset row. Larger input devices are not free, because comparator_cl reads 24.1 of its 25 fF at ss_cold. Why the current-source tails raise the offset sigma by about 0.5 mV was not bracketed. Lowering the split between the stacked and the DAC common modes at each gain would shrink the comparator's share whatever the tails, and was not tried. Each step needs the gain bench at the crossings of crossings/keelcolumn-crossings.toml at VRST 1.2 and 1.5 V.
