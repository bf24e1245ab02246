# kc_sampler

kc_sampler is one side of the sampling network: C1 and C2 in halves I and II, each 2 pF made of four 0.5 pF cap_mim_m3_1 units, the plate switches that sample, join, share and stack them, and the switches' gate drivers on VDDA. The converter has two instances, P with BASE on VSSA and N with BASE on VREF, so the P side's switches to BASE are the dummies of the N side's reference switches. doc/design.md gives the plate levels and the switch timing.

## Ports

| port | description |
|---|---|
| S1I, S1II | C1's input plates (MIM top plate), driven by a booster while sampling |
| S2I, S2II | C2's input plates (MIM metal3 plate), driven by a booster while sampling |
| B1I, B1II | C1's base plates (metal3) |
| T2II | C2's top plate of half II |
| OUT | C2's top plate of half I, the side's output to the comparator |
| BASE | VSSA on P, VREF on N |
| GP1, GP2 | B1 and T2 to VSSA |
| TOP2, JOIN, BASE1I, BASE1II, BASE2, MID, SIX | the switches of doc/design.md, section "Control signals" |
| VDDA, VSSA | supply, 1.62 to 1.98 V |

## Sizes

| devices | W/L (um) | reason |
|---|---|---|
| gp1, gp2 | 4/0.15 | in series with the input while sampling, about 250 ohm, equal so that both windows settle alike |
| top2 | 8/0.15, high Vt | holds S2 within 0.1 V of VDDA while the join moves 1.3 pC through it, and leaks little with 1.9 V across it for the rest of the frame |
| join | n 4/0.15, p 8/0.15 | the tops meet near VDDA/2 in phase 3, where a 1 um gate barely conducts at ss_cold |
| base2 | 2/0.15 | carries the share charge |
| mid | 8/0.15, low Vt | on the N side it stacks at 0.52 to 0.74 V, where a 1/0.15 nfet gave 58 kohm at ss_cold; about 0.8 kohm here, so VNN shows the whole stack within an evaluation |
| base1, six | 4/0.15, low Vt | in the stack path with mid, base1 from VREF on the N side |
| gate drivers | on device l = 4 (nmos l = 8 for the pmos switches) | slow turn-on and fast turn-off, so every switch breaks before the next makes |
| drivers of mid, base1 and six (kc_sampler_gatefast) | pull-up 2/1 | twenty times the slow pull-up, for a rise of about 2 ns into the stack switches' gates at ss_cold (hand estimate, not simulated on its own), still well after the switches that the same edge opens have let go |

## Layout

layout/kc_sampler.tcl draws the block with Magic's device generators (make layout writes build/layout/kc_sampler.gds). It is 154.60 x 155.66 um (24,065 um²). The sixteen units form a 4 x 4 Latin square inside a ring of 20 dummy units: each row and each column holds one unit of each capacitor, and each capacitor's units pair about the centre, so C1 and C2 of each half, and half I and half II, share a centroid. Every plate net has four branches of one unit each, and a VSSA shield track runs between the plate tracks of each channel. The switches sit in guard rings along the bottom edge, with the drivers in two groups beside them. The stack switches' fast drivers use the same tile as the others with a 2/1 pull-up in place of the 0.42/4 one; a 1/0.5 pull-up was tried first and put its drain strip 0.1 um from the inverter's metal2 output, which broke the metal2 spacing rule.

The extracted netlist puts about 29 fF on each S1 to VSSA and VDDA, 51 fF on B1, 53 fF on S2, 29 fF on OUT and 34 fF on T2II, against 2 to 20 fF in the first estimate. The largest couplings (about 15 fF) join the same plate of the two halves, so they carry no charge at 0 dB and act only at +6 dB. As in the other blocks, Magic counts metal4 over metal3 inside each unit as about 24 fF of wiring in parallel with the device, equal on the four capacitors.

signoff/kc_sampler.toml checks DRC, LVS and extraction, holds the planted layout fault (one unit of C1 in half I drawn 10 % short, which LVS reports as a 2.5 % smaller C1), and the row sampler_k0: the P side's stacked output against DeltaV at 0 dB, taken as a slope between DeltaV 0.1 and 0.25 V at VRST 1.35 V, must lie between 0.9 and 1.0. benches/kc_sampler.sp stands in for the boosters with transmission gates of about 200 ohm and loads the output with 15 fF. The slope is taken because the charge that the input plates' parasitics hold at VRST adds a term in VRST to a single-level ratio (1.07 on the extracted block).

The figures below come from `signoff run signoff/kc_sampler.toml --only spec` on the extracted block with the earlier 1/0.15 and 2/0.15 stack switches; the CI run recorded in the README gives k0 with the present ones.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| k0, stacked slope at 0 dB | 0.918 | 0.944 | 0.910 |
| k_share, share-state slope over DeltaV/2 | 0.960 | 0.983 | 0.956 |

## Not covered

The bench's transmission gates carry several times a booster switch's junctions, so k0 is a block figure and not the converter's gain, which the gain bench measures. Mismatch was not simulated in the block bench.
