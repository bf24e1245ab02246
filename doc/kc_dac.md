# kc_dac

kc_dac is one side of the split 5+5 binary DAC. The MSB array (31 units of 11 x 11 um cap_mim_m3_1) sits on the top plate TOP, which goes to the comparator. The LSB array (31 switched 4 x 4 um units and one termination unit) sits on LOW, which reaches TOP through the bridge. Each bottom plate is switched to VREF or VSSA by its bit. The converter has two instances: P, driven by the bits as they are, with BASE on VSSA, and N, driven by the inverted bits, with BASE on VREF.

## Ports

| port | direction | description |
|---|---|---|
| TOP | out | MSB top plate, to the comparator |
| LOW | internal, brought out | LSB top plate |
| B9 to B0 | in | bits, high connects the bottom plate to VREF |
| RST | in | top plates to VCM while high |
| MCA, MCB | in | gain-match capacitors onto TOP (0 and +6 dB, +6 dB only) |
| STEP | in | far plate of the match capacitors from VCM to BASE while high |
| VREF, VCM | in | 0.5 V and 0.25 V |
| BASE | in | VSSA on P, VREF on N, for the termination and the match capacitors |
| VDDA, VSSA | supply | 1.62 to 1.98 V |

## Operation

While RST is high the bits hold the reset code of the frame's gain and both top plates sit at VCM. When RST falls the top plate floats, and every later code moves it by the charge that its bottom plates move. The match capacitors stay on TOP for the whole frame at 0 and +6 dB and lower the DAC's step to follow the stacking losses of those gains (doc/design.md, section "Gain match"). Their far plate steps by VCM in half cycle 9, which leaves the DAC's pivot where the reset code puts it.

## Sizes

| devices | size | reason |
|---|---|---|
| MSB units | 11 x 11 um, 249 fF | 0.25 % sigma a unit from the kit's 2.8 %/sqrt(um²), so that every one of 400 fixed-seed columns keeps abs(DNL) below 1 LSB (doc/design.md, section "DAC units") |
| LSB units | 4 x 4 um, 34 fF | the bridge divides their errors by about 7 |
| bridge | 12.55 x 12.69 um, 326 fF | sized from the extracted units and LOW load (doc/design.md, section "Bridge") |
| match capacitors | 12.72 and 29.55 um, 331 fF and 1.77 pF | 0 dB against −6 dB and +6 dB against 0 dB stacking losses, from the gain bench on the extracted network; the +6 dB one centred on the three corners (doc/notes/converter-extracted-gain.md, doc/notes/converter-gain-centring.md) |
| bit 9 switches | 4/0.15 um | 4 pF settle within a few ns of the 31 ns low half |
| bits 8 to 5 | 2, 1, 0.5, 0.42 um | half the width for half the charge |
| LSB bits | 0.42 um | the bridge divides their load |
| reset switches | 1 um on TOP, 0.5 um on LOW | 8 pF to VCM within the 250 ns reset |

## Layout

layout/kc_dac.tcl draws the block with Magic's device generators (make layout writes build/layout/kc_dac.gds). It is 245.06 x 102.10 um (25,021 um²). The MSB array is an 8 x 4 core of units and one dummy inside a ring of dummies, with bits 9 to 6 centred on the array and bit 5 half a pitch off, paired with the dummy. The LSB core and the bridge share a second ring of dummies, and the match capacitors sit above it among dummies. The +6 dB match capacitor's slot is five sites by six, one more each way than the 25 um capacitor needed. Every unit's bottom plate has the same via and strap to its bit track, and the switches run in a row along the bottom edge. The script stops if a dummy is not tied to VSSA, because LVS drops dummies with both plates on one net and would not see one left floating.

The extracted netlist puts 39.0 fF on TOP (34.6 fF of it to VSSA) and 17.7 fF on LOW, besides the units. Magic's sky130A rules also count metal4 over metal3 inside every MIM unit as wiring in parallel with the device, about 4.5 % of each unit. The capm layer screens those metals in silicon, so this is most likely counted twice, but it scales every unit alike and the bridge is sized against the netlist as extracted.

## Results

signoff/kc_dac.toml checks DRC, LVS and extraction and holds the row dac_carry: the step from code 31 to 32, where the LSB array hands over to the MSB array through the bridge, must lie between 0.5 and 1.5 average steps. benches/kc_dac.sp resets the top plate at code 512 with VREF and VCM through 100 ohm and 10 pF, steps through codes of 62.5 ns, and loads TOP with 15 fF. The figures below come from `signoff run signoff/kc_dac.toml` on the extracted block with the bridge drawn at its extracted size; the CI run of commit 8935cef gave the same carry_lsb.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| lsb_mv, average step | 0.4848 | 0.4852 | 0.4844 |
| carry_lsb, code 31 to 32 | 1.016 | 0.829 | 1.219 |
| major_lsb, code 511 to 512 | 0.935 | 0.758 | 1.126 |
| settle_lsb, 31 ns after 0 to 1023 | 0 | 0.002 | 0 |

Before the bridge was resized the extracted block read 1.28, 1.09 and 1.48 (tt, ss_cold, ff_hot). The carry moves with the corner by about 0.4 LSB even on the schematic (0.75 to 1.06).

## Not covered

Mismatch is not simulated in the block bench, since the continuous models carry a smaller MIM mismatch than the kit's model card (the DNL spread comes from model/kcmodel/mismatch.py). Port labels other than TOP and LOW sit on inner metal and are not brought to the block edge, and the level above must keep metal5 clear over the bridge's jumper. The corner spread of the carry was not traced to its cause.
