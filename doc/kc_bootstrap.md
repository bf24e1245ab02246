# kc_bootstrap

kc_bootstrap is one clock booster driving the common gate of four NMOS sampling switches from VIN to the input plates OUT1 to OUT4. Sharing one booster between the switches of a phase follows the bootstrap switch for double sampling in "Low-Power Single-Ended SAR ADC Using Symmetrical DAC Switching for Image Sensors With Passive CDS and PGA Technique" (section III.B). The negative substrate bias of that paper is not used, because the hold droop is met without it. The converter has two instances, the RST booster on phir and the SIG booster on phis.

| port | direction | description |
|---|---|---|
| VIN | in | pixel column, 0.2 to 1.6 V |
| TRACK | in | the column line sensed apart from VIN, which the booster capacitor's lower plate returns to while tracking |
| PHI | in | phase from a kit cell on the logic supply, high while tracking |
| OUT1 to OUT4 | out | one 2 pF input plate each |
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |

## Operation

While PHI is low the 1 pF booster capacitor (xcb) is charged to VDDA, with its top plate on VDDA and its lower plate on VSSA, and the switch gates are held at VSSA. When PHI rises, xpass connects the top plate to the gate and xreturn returns the lower plate to TRACK, the column sensed at the same point as VIN, so the gate sits at VIN plus 0.94 VDDA and VGS no longer depends on VIN. Every n-well of the booster is tied to the top plate.

The falling edge is ordered so that the switches open before anything disturbs VIN. The kick capacitor lifts the gate of xpass with phib, which disconnects the top plate from the gate, and the same edge pulls the switch gate to VSSA through xguard and xgateoff. One nor delay later xdischarge takes the lower plate to VSSA, and only after that does the ready inverter enable the charger. A charger that is enabled earlier drains the top plate while the lower plate is still tied to VIN.

## Results

Each figure comes from the schematic, run with `signoff sim signoff/keelcolumn.toml bootstrap --corner tt,ss_cold,ff_hot --samples 0` on benches/bootstrap.sp with the sign-off's simulator options (reltol 1e-4, Gear integration). The bench drives VIN through 2 kohm with 5 ns edges and PHI through 50 ohm and a sky130_fd_sc_hd__dlygate4sd3_1, and loads every output with a 2 pF cap_mim_m3_1 and 20 fF. A second instance with 16 kohm on its first plate gives the on-resistance at 0.1 mA.

| figure | tt | ss_cold | ff_hot | requirement |
|---|---|---|---|---|
| vgs_min_v, vgs_max_v (VIN 0.2, 0.9, 1.6 V) | 1.696, 1.722 | 1.537, 1.560 | 1.842, 1.878 | close to VDDA |
| settle_error_mv (1 V step, 93.75 ns, held plate) | 7.89 | 10.01 | 8.32 | |
| ron_ohm (VIN 1.6 V) | 156 | 180 | 168 | 300 at ss_cold |
| injection_mv (largest step at switch-off) | 4.05 | 3.01 | 6.29 | |
| injection_spread_mv (over VIN 0.2, 0.9, 1.6 V) | 0.60 | 0.76 | 0.66 | |
| droop_mv (0.9 to 1 us, 1.4 V across the switch) | 0.001 | 0.001 | 0.003 | 0.1 at ff_hot |
| stress_steady_v | 1.80 | 1.64 | 1.98 | VDDA + 0.1 |
| stress_v (peak, edges included) | 2.64 | 2.63 | 2.63 | |
| overstress_ns (16 edges, worst pair) | 2.56 | 5.52 | 1.13 | |
| energy_pj (window and following hold) | 0.32 | 0.25 | 0.50 | 1 at 1.8 V |

The settling error includes the switch-off step at 1.6 V, which is the injection_mv row. In the converter the largest gate-to-VIN voltage of the sampling switches while they track is held by the row booster_vgs (2.0 V at most), from the cds bench.

## Terminal stress at the edges

Away from the PHI edges no device sees more than VDDA + 0.1 V. For a few hundred picoseconds after an edge, xpass, xpasshold, xfollow and xguard see up to 2.6 V. On the rising edge the gate of xpass is pulled low while the top plate rises. On the falling edge the gate of xpass is still lifted when the switch gate and the lower plate reach VSSA. stress_steady_v excludes the 3 ns after each PHI step, and overstress_ns records the time spent above the limit. The oxide lifetime under these pulses has not been assessed.

## Layout

layout/kc_bootstrap.tcl draws the block with Magic's device generators (make layout writes build/layout/kc_bootstrap.gds). It is 42.12 x 22.6 um (952 um²). The booster capacitor takes the left 24 um and sets the height. The four switches sit side by side at a 1.8 um pitch along the bottom edge, each with a grounded tap on its output side, so that every output sees the same neighbours (1.055 fF to VIN on three outputs and 1.043 fF on the fourth, 0.097 fF to the gate on each). The pfets whose body is the booster's top plate share one n-well on that net, and the block's own configuration (signoff/kc_bootstrap.toml) checks DRC, LVS and extraction and holds the on-resistance row bootstrap_ron at 300 ohm.

The figures below come from `signoff sim signoff/kc_bootstrap.toml bootstrap --corner tt,ss_cold,ff_hot` on the extracted netlist (capacitance only), run while the block was drawn and before the droop window was shortened to end before the VIN step at 3000 ns.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vgs_min_v, vgs_max_v | 1.664, 1.704 | 1.509, 1.545 | 1.806, 1.858 |
| settle_error_mv | 7.46 | 9.54 | 7.44 |
| ron_ohm | 159.7 | 186.2 | 169.9 |
| injection_mv, injection_spread_mv | 3.56, 0.56 | 2.50, 0.93 | 5.40, 0.14 |
| stress_steady_v, stress_v | 1.806, 2.56 | 1.693, 2.56 | 1.982, 2.54 |
| energy_pj | 0.51 | 0.41 | 0.74 |

The 9.8 fF of wiring on the switch gate lowers VGS by about 30 mV, and the wiring of phib, the gate and pass raises the energy by about 60 %. Each open switch couples its output to VIN by about 1 fF, about 0.5 per mille of a 2 pF plate, which the schematic did not show. At ss_cold, stress_steady_v (across the gate and pass) is 27 mV under its VDDA + 0.1 V limit.

Magic's sky130A rules count the metal4 over metal3 of a MIM capacitor's area as wiring capacitance in parallel with the device (44 fF across xcb). The capm layer screens those metals from each other in silicon, so this is most likely counted twice. The netlist is signed off as extracted.

## Corner crossings

`signoff sim crossings/keelcolumn-crossings.toml bootstrap --corner ss_hot_low,ff_cold_low` ran the bench outside CI on the extracted block: ron_ohm 249.6 at ss, 85 C, 1.62 V with low R and C and 109.0 at ff, −20 C, 1.62 V with high R and C, vgs_min_v 1.479 and 1.507, droop_mv 0.002 and 0.001, energy_pj 0.41 and 0.42. Both meet the 300 ohm row.

## Open points

The bench holds its plates against VSSA, so the whole switch-off step lands on the sampled voltage. In the converter the grounded plates open a gate delay earlier, which was not simulated here. Mismatch of the booster was not simulated.
