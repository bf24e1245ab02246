# Model against transistors at the eight 0 dB levels

Row model_agreement asks the error model to land within 1 LSB of the transistor codes of the convert bench's eight levels, in absolute codes and with no fit. Three versions of the model were compared with the transistor run that the model bench makes at the same corner on the same extracted netlist.

| attempt | model | tt codes (transistors 90 to 957) | worst difference |
|---|---|---|---|
| 1 | charge conservation on the extracted sampler and DAC, the switch sequence of doc/design.md, the comparator's 22 fF on each input | 74 to 968 | 16 LSB at tt |
| 2 | plus each plate's device capacitance from the plate run (switches open, 0.5 V), the channel charge of every closed nfet switch, the settling of both booster windows and the comparator's threshold from its testbench | 88 to 968 | 11 LSB at tt |
| 3 | plus the comparator in reset inside the plate run and the plate capacitance as the mean over 0.1, 0.5 and 0.9 V, the MIM capacitance of the corner from one sampler unit in the same run, and the reset window run (the pixel starts its step to VSIG as the RST window closes) | 87 to 962 | 5, 6 and 6 LSB at tt, ss_cold and ff_hot |

Attempts 1 and 2 were run by a scratch script on the extracted netlists of build/extracted at tt against the convert codes of the CI run of commit 305f19b. Attempt 3 is the model bench itself, `signoff sim signoff/keelcolumn.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3`.

## Cause

A two-frame scratch deck at tt with every plate node saved, at DeltaV 31.25 and 468.75 mV, bracketed the difference to the stack. The DAC pair stepped 0.929 mV a code at the comparator's nodes, within 0.2 % of the equations, while the stacked difference rose by 0.9222 times 2 DeltaV against 0.9513 in attempt 1. Node by node, three terms stood out. The plates carry 6 to 19 fF of switch junction and overlap that extraction does not hold. The channels of the mid and join switches take and return charge as they close and open. And the pixel begins its 5 ns step to VSIG half an edge before the clock edge that ends the RST window, while the boosters open about a gate delay after it, so the plates follow the step for a moment. The window run at tt puts 0.67 % of the step into the held charge of C1 (P) and C2 (N).

In attempt 3 the model's 0 dB code slope lies 0.9 % above the transistors' at tt and ss_cold and 1.0 % below at ff_hot, and its dark code 3 to 5 codes below at tt and ss_cold and 6 above at ff_hot. Node comparisons at tt leave about 4 mV on the P side's joined S1 and T2 in Φ3 at DeltaV 469 mV, as if T2 carried about 9 fF more than the plate run gives it near 0.9 V, and a further 2 mV on the N side's stack step. The comparator's kick on the stack (a gain of 0.5 to 0.9 % in doc/kc_comparator.md) is not in the model. Neither term was separated further.

## State

The row stays missed and listed in signoff/pending with its best figure, 5 LSB at tt. A model within 1 LSB needs every stacking term to about 0.1 %, which the linear capacitances of the plate run cannot give for junctions that change with the plate level.

The transistor codes that the model is held to come from the convert deck at its CI step of 1 ns, whose upper codes rise by about one code at each fourfold refinement of the step (README, section Simulation resolution). That moves the agreement by about one code, less than the miss.
