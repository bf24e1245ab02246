# In-range pixels forced to full scale at +6 dB

After the match capacitors were resized, the ends bench at tt read 1023 for DeltaV 0.225 V at +6 dB, where the gain bench's slope gave about 914. The range check had flagged it. The thresholds had been moved by 256 codes when the N side's share state changed to (VREF − DeltaV)/2, on the assumption of a DAC step of VREF/512 a code and of a share state that pivots with the stack. In codes the share state at DeltaV = 0 lies VREF/2 above the dark code, and at +6 dB the 1.27 pF match capacitor makes the DAC step about 17 % smaller, so the threshold at 0.29 V needs about 270 codes above the reset code rather than 60, and about 384 rather than 333 at 0 dB. With those distances the same frame read 906.
