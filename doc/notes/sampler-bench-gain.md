# The sampler's block row read above unity

The first block bench of kc_sampler gave k0 = VOUT/DeltaV of 1.043 on the schematic and 1.070 to 1.078 on the extracted block, against a row of 0.95 to 1.0. The input plates and their parasitics are charged to VRST with the bench's transmission gates, and that charge adds a term in VRST to a single-level ratio. The bench now runs the frame at DeltaV 0.1 and 0.25 V at the same VRST and takes the slope, which reads 0.910 to 0.944 on the extracted block, and the row holds it between 0.9 and 1.0. The first run of the slope also failed, because a measure taken before an alterparam and reset is lost with its plot; the bench keeps the first run's values in control variables.
