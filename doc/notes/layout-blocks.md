# Layout failures of the drawn blocks

Each of these was found by the sign-off's DRC or LVS, or by reading the extracted netlist, while the three blocks were drawn.

| block | failure | cause | fix |
|---|---|---|---|
| kc_bootstrap | capm.2b_a and capm.11 | the top plate's via stack put metal3 0.5 um from the booster capacitor's lower plate | the top plate leaves on metal4 and drops to metal3 clear of the capacitor |
| kc_bootstrap | diff/tap.10 | 0.13 um of n-well around the n-taps | well edges moved out to 0.18 um |
| kc_bootstrap | unequal OUT to VIN coupling (1.62 against 1.00 fF) | at a 1.2 um pitch each output faced the next switch's VIN terminal | 1.8 um pitch, a grounded tap beside every output, equal to 1 % |
| kc_dac | LOW load of 41.7 fF, carry 1.91 LSB at tt | LOW ran 130 um along rows of dummies | bridge next to the LSB core, one LOW line; 17.7 fF |
| kc_dac | three floating groups of dummies | lines crossing gaps cut them from VSSA, which LVS cannot see because it drops shorted dummies | joined with metal3; the script stops on an untied dummy |
| kc_dac | port labels on contact layers | Magic moved label points onto vias | labels placed on plain metal |
| kc_dac | via3 width rule (MiM cap contact width) | the generator's top-plate contact for bridge squares between 12.6 and 12.7 um | bridge drawn 12.55 x 12.69 um, the same area as the 12.62 um square that extraction asked for |
| kc_sampler | LVS: inverter output shorted to its gate in every driver | Tcl integer division ($w / 2 with W = 1 gave 0) | halves taken with 2.0 |
| kc_sampler | licon.2, 52 errors | abutted guard rings of unequal switches with contacts out of step | separate rings at a 2.2 um pitch |
| kc_sampler | met1.1 slivers | a 0.26 um strap on a 0.29 um gate pad | strap as wide as the pad |
| kc_sampler | met3.6 | lone metal3 pads under the via stacks | 0.6 um square landings |
| kc_sampler | two gate nets shorted | a driver's output riser landed on a switch's gate drop | drivers in two groups beside the switch row |
| kc_sampler | met2.2 (m2.2), four places | the stack switches' fast driver with a 1/0.5 pull-up put the output riser 0.1 um from the inverter's metal2 output | 2/1 pull-up, the same strength with its drain strip 0.25 um further out |
| kc_dac | the 1.77 pF +6 dB match capacitor (29.55 um) did not fit its 25.5 um slot | the slot of four sites by five bounds the side | a slot of five sites by six and one more row in the small-unit field |

Magic's sky130A rules count metal4 over metal3 inside every MIM capacitor as wiring in parallel with the device (about 4.5 % of each unit). The capm layer screens those metals in silicon, so this is most likely counted twice. It is left as extracted, since it scales every unit alike.
