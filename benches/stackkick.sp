keelcolumn stackkick: comparator kick on the 0 dB stack, five levels

* DeltaV of each code from the convert bench's 0 dB transfer at tt, dark code 22 and 1982 codes a volt
.param code=512
.param deltav={(code-22)/1982}
.param t0=150n half=31.25n edge=0.1n
.func bit(number, position) {floor(number/pow(2, position)) - 2*floor(number/pow(2, position+1))}
.func word(number, position) {vddd*bit(number, position)}
.csparam frame_start={t0} half_cycle={half} analog_supply={vdd} logic_supply={vddd}

* supplies ramp from zero
vdda vdda_source 0 pwl(0 0 100n {vdd})
rdda vdda_source VDDA 0.5
vddd vddd_source 0 pwl(0 0 100n {vddd})
rddd vddd_source VDDD 0.5

* references through 100 ohm, 10 pF at the pins
vref vref_source 0 pwl(0 0 100n 0.5)
rref vref_source VREF 100
cref VREF 0 10p
vcm vcm_source 0 pwl(0 0 100n 0.25)
rcm vcm_source VCM 100
ccm VCM 0 10p

* pixel column: VRST 1.35 V, VSIG from half cycle 3
vpix PIXEL 0 pwl(0 1.35 {t0+3*half} 1.35 {t0+3*half+5n} {1.35-deltav})
rpix PIXEL VIN 2k

* sequencer outputs at 0 dB, from the half cycle 31 state before t0
vgpr L_GPR 0 pwl(0 {vddd} {t0+3*half} {vddd} {t0+3*half+edge} 0)
vgps L_GPS 0 pwl(0 {vddd} {t0+7*half} {vddd} {t0+7*half+edge} 0)
vg1p L_G1P 0 pwl(0 {vddd} {t0+3*half} {vddd} {t0+3*half+edge} 0 {t0+8*half} 0 {t0+8*half+edge} {vddd}
+ {t0+11*half} {vddd} {t0+11*half+edge} 0)
vg1n L_G1N 0 pwl(0 0 {t0} 0 {t0+edge} {vddd} {t0+7*half} {vddd} {t0+7*half+edge} 0
+ {t0+8*half} 0 {t0+8*half+edge} {vddd} {t0+11*half} {vddd} {t0+11*half+edge} 0)
vtop2 L_TOP2 0 pwl(0 0 {t0+7*half} 0 {t0+7*half+edge} {vddd} {t0+9*half} {vddd} {t0+9*half+edge} 0)
vjoin L_JOIN 0 pwl(0 0 {t0+8*half} 0 {t0+8*half+edge} {vddd} {t0+11*half} {vddd} {t0+11*half+edge} 0)
vbase1 L_BASE1 0 pwl(0 {vddd} {t0} {vddd} {t0+edge} 0 {t0+11*half} 0 {t0+11*half+edge} {vddd})
vbase2 L_BASE2 0 pwl(0 {vddd} {t0} {vddd} {t0+edge} 0 {t0+9*half} 0 {t0+9*half+edge} {vddd}
+ {t0+11*half} {vddd} {t0+11*half+edge} 0)
vmid L_MID 0 pwl(0 {vddd} {t0} {vddd} {t0+edge} 0 {t0+11*half} 0 {t0+11*half+edge} {vddd})
vphir L_PHIR 0 pwl(0 0 {t0} 0 {t0+edge} {vddd} {t0+3*half} {vddd} {t0+3*half+edge} 0)
vphis L_PHIS 0 pwl(0 0 {t0+4*half} 0 {t0+4*half+edge} {vddd} {t0+7*half} {vddd} {t0+7*half+edge} 0)
vdacrst L_DACRST 0 pwl(0 {vddd} {t0+8*half} {vddd} {t0+8*half+edge} 0)
vmcstep L_MCSTEP 0 pwl(0 0 {t0+9*half} 0 {t0+9*half+edge} {vddd})
vcmpclk L_CMPCLK 0 pwl(0 0
+ {t0+10*half} 0 {t0+10*half+edge} {vddd} {t0+11*half} {vddd} {t0+11*half+edge} 0
+ {t0+12*half} 0 {t0+12*half+edge} {vddd} {t0+13*half} {vddd} {t0+13*half+edge} 0
+ {t0+14*half} 0 {t0+14*half+edge} {vddd} {t0+15*half} {vddd} {t0+15*half+edge} 0
+ {t0+16*half} 0 {t0+16*half+edge} {vddd} {t0+17*half} {vddd} {t0+17*half+edge} 0)

* dac bits: reset code 487 to half cycle 8, range threshold 871 in 9 and 10, the level's code from 11
vb9 L_B9 0 pwl(0 {word(487,9)} {t0+9*half} {word(487,9)} {t0+9*half+edge} {word(871,9)}
+ {t0+11*half} {word(871,9)} {t0+11*half+edge} {word(code,9)})
vb8 L_B8 0 pwl(0 {word(487,8)} {t0+9*half} {word(487,8)} {t0+9*half+edge} {word(871,8)}
+ {t0+11*half} {word(871,8)} {t0+11*half+edge} {word(code,8)})
vb7 L_B7 0 pwl(0 {word(487,7)} {t0+9*half} {word(487,7)} {t0+9*half+edge} {word(871,7)}
+ {t0+11*half} {word(871,7)} {t0+11*half+edge} {word(code,7)})
vb6 L_B6 0 pwl(0 {word(487,6)} {t0+9*half} {word(487,6)} {t0+9*half+edge} {word(871,6)}
+ {t0+11*half} {word(871,6)} {t0+11*half+edge} {word(code,6)})
vb5 L_B5 0 pwl(0 {word(487,5)} {t0+9*half} {word(487,5)} {t0+9*half+edge} {word(871,5)}
+ {t0+11*half} {word(871,5)} {t0+11*half+edge} {word(code,5)})
vb4 L_B4 0 pwl(0 {word(487,4)} {t0+9*half} {word(487,4)} {t0+9*half+edge} {word(871,4)}
+ {t0+11*half} {word(871,4)} {t0+11*half+edge} {word(code,4)})
vb3 L_B3 0 pwl(0 {word(487,3)} {t0+9*half} {word(487,3)} {t0+9*half+edge} {word(871,3)}
+ {t0+11*half} {word(871,3)} {t0+11*half+edge} {word(code,3)})
vb2 L_B2 0 pwl(0 {word(487,2)} {t0+9*half} {word(487,2)} {t0+9*half+edge} {word(871,2)}
+ {t0+11*half} {word(871,2)} {t0+11*half+edge} {word(code,2)})
vb1 L_B1 0 pwl(0 {word(487,1)} {t0+9*half} {word(487,1)} {t0+9*half+edge} {word(871,1)}
+ {t0+11*half} {word(871,1)} {t0+11*half+edge} {word(code,1)})
vb0 L_B0 0 pwl(0 {word(487,0)} {t0+9*half} {word(487,0)} {t0+9*half+edge} {word(871,0)}
+ {t0+11*half} {word(871,0)} {t0+11*half+edge} {word(code,0)})

* kit cells at the logic boundary
xkgpr L_GPR 0 0 VDDD VDDD GPR sky130_fd_sc_hd__buf_2
xkgps L_GPS 0 0 VDDD VDDD GPS sky130_fd_sc_hd__buf_2
xkg1p L_G1P 0 0 VDDD VDDD G1P sky130_fd_sc_hd__buf_2
xkg1n L_G1N 0 0 VDDD VDDD G1N sky130_fd_sc_hd__buf_2
xktop2 L_TOP2 0 0 VDDD VDDD TOP2 sky130_fd_sc_hd__buf_2
xkjoin L_JOIN 0 0 VDDD VDDD JOIN sky130_fd_sc_hd__buf_2
xkbase1i L_BASE1 0 0 VDDD VDDD BASE1I sky130_fd_sc_hd__buf_2
xkbase1ii L_BASE1 0 0 VDDD VDDD BASE1II sky130_fd_sc_hd__buf_2
xkbase2 L_BASE2 0 0 VDDD VDDD BASE2 sky130_fd_sc_hd__buf_2
xkmid L_MID 0 0 VDDD VDDD MID sky130_fd_sc_hd__buf_2
xksix 0 0 0 VDDD VDDD SIX sky130_fd_sc_hd__buf_2
xkphir L_PHIR 0 0 VDDD VDDD PHIR sky130_fd_sc_hd__dlygate4sd3_1
xkphis L_PHIS 0 0 VDDD VDDD PHIS sky130_fd_sc_hd__dlygate4sd3_1
xkdacrst L_DACRST 0 0 VDDD VDDD DACRST sky130_fd_sc_hd__buf_2
xkmca VDDD 0 0 VDDD VDDD MCA sky130_fd_sc_hd__buf_2
xkmcb 0 0 0 VDDD VDDD MCB sky130_fd_sc_hd__buf_2
xkmcstep L_MCSTEP 0 0 VDDD VDDD MCSTEP sky130_fd_sc_hd__buf_2
xkcmpclk L_CMPCLK 0 0 VDDD VDDD CMPCLK sky130_fd_sc_hd__buf_2
xkbp9 L_B9 0 0 VDDD VDDD BP9 sky130_fd_sc_hd__buf_2
xkbp8 L_B8 0 0 VDDD VDDD BP8 sky130_fd_sc_hd__buf_2
xkbp7 L_B7 0 0 VDDD VDDD BP7 sky130_fd_sc_hd__buf_2
xkbp6 L_B6 0 0 VDDD VDDD BP6 sky130_fd_sc_hd__buf_2
xkbp5 L_B5 0 0 VDDD VDDD BP5 sky130_fd_sc_hd__buf_2
xkbp4 L_B4 0 0 VDDD VDDD BP4 sky130_fd_sc_hd__buf_2
xkbp3 L_B3 0 0 VDDD VDDD BP3 sky130_fd_sc_hd__buf_2
xkbp2 L_B2 0 0 VDDD VDDD BP2 sky130_fd_sc_hd__buf_2
xkbp1 L_B1 0 0 VDDD VDDD BP1 sky130_fd_sc_hd__buf_2
xkbp0 L_B0 0 0 VDDD VDDD BP0 sky130_fd_sc_hd__buf_2
xkbn9 L_B9 0 0 VDDD VDDD BN9 sky130_fd_sc_hd__inv_2
xkbn8 L_B8 0 0 VDDD VDDD BN8 sky130_fd_sc_hd__inv_2
xkbn7 L_B7 0 0 VDDD VDDD BN7 sky130_fd_sc_hd__inv_2
xkbn6 L_B6 0 0 VDDD VDDD BN6 sky130_fd_sc_hd__inv_2
xkbn5 L_B5 0 0 VDDD VDDD BN5 sky130_fd_sc_hd__inv_2
xkbn4 L_B4 0 0 VDDD VDDD BN4 sky130_fd_sc_hd__inv_2
xkbn3 L_B3 0 0 VDDD VDDD BN3 sky130_fd_sc_hd__inv_2
xkbn2 L_B2 0 0 VDDD VDDD BN2 sky130_fd_sc_hd__inv_2
xkbn1 L_B1 0 0 VDDD VDDD BN1 sky130_fd_sc_hd__inv_2
xkbn0 L_B0 0 0 VDDD VDDD BN0 sky130_fd_sc_hd__inv_2
xkcmp COUT 0 0 VDDD VDDD CMP sky130_fd_sc_hd__buf_1

* sampling
xboostr VIN VIN PHIR S1I_P S1II_P S2I_N S2II_N VDDA 0 kc_bootstrap
xboosts VIN VIN PHIS S2I_P S2II_P S1I_N S1II_N VDDA 0 kc_bootstrap
xsamplep S1I_P S2I_P S1II_P S2II_P B1I_P B1II_P T2II_P VPP 0 G1P GPS TOP2 JOIN BASE1I BASE1II BASE2 MID SIX VDDA 0 kc_sampler
xsamplen S1I_N S2I_N S1II_N S2II_N B1I_N B1II_N T2II_N VNN VREF G1N GPR TOP2 JOIN BASE1I BASE1II BASE2 MID SIX VDDA 0 kc_sampler

* dac and comparator
* the 0 V sources carry the charge that the comparator's inputs push into the stacks
xdacp VDACP LOW_P BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 DACRST MCA MCB MCSTEP VREF VCM 0 VDDA 0 kc_dac
xdacn VDACN LOW_N BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 DACRST MCA MCB MCSTEP VREF VCM VREF VDDA 0 kc_dac
vkickp VPP_INPUT VPP 0
vkickn VNN_INPUT VNN 0
xcomp VPP_INPUT VDACP VDACN VNN_INPUT CMPCLK COUT VDDA 0 kc_comparator

* estimated wire loads of the top netlist
cvin VIN 0 20f
cvpp VPP 0 5f
cvnn VNN 0 5f
cwgpr GPR 0 5f
cwgps GPS 0 5f
cwg1p G1P 0 5f
cwg1n G1N 0 5f
cwtop2 TOP2 0 5f
cwjoin JOIN 0 5f
cwbase1i BASE1I 0 5f
cwbase1ii BASE1II 0 5f
cwbase2 BASE2 0 5f
cwmid MID 0 5f
cwsix SIX 0 5f
cwphir PHIR 0 5f
cwphis PHIS 0 5f
cwdacrst DACRST 0 5f
cwmca MCA 0 5f
cwmcb MCB 0 5f
cwmcstep MCSTEP 0 5f
cwcmpclk CMPCLK 0 5f
cwcmp CMP 0 5f
cwbp9 BP9 0 5f
cwbn9 BN9 0 5f
cwbp8 BP8 0 5f
cwbn8 BN8 0 5f
cwbp7 BP7 0 5f
cwbn7 BN7 0 5f
cwbp6 BP6 0 5f
cwbn6 BN6 0 5f
cwbp5 BP5 0 5f
cwbn5 BN5 0 5f
cwbp4 BP4 0 5f
cwbn4 BN4 0 5f
cwbp3 BP3 0 5f
cwbn3 BN3 0 5f
cwbp2 BP2 0 5f
cwbn2 BN2 0 5f
cwbp1 BP1 0 5f
cwbn1 BN1 0 5f
cwbp0 BP0 0 5f
cwbn0 BN0 0 5f

.control
save v(VPP) v(VNN) v(VDACP) v(VDACN) v(CMPCLK) v(COUT) v(xcomp.tail_gate) i(vkickp) i(vkickn)

* codes mirrored about mid scale, so that level n on the N side meets level 6 - n on the P side
set codes = ( 52 282 512 742 972 )
set sides = ( vpp vnn )
set nodes = ( VPP VNN )
set meters = ( vkickp vkickn )
set afters = ( 1 2 4 )

* every measure starts from a value that no result can take, because a failed
* meas keeps the value that it had
let missing = -1e3
let vpp_steps = vector(15)*0 + missing
let vnn_steps = vector(15)*0 + missing
let decided = vector(5)*0 + missing
let t_end = frame_start + 17*half_cycle
set t_end = $&t_end
set level = 1

* a 0.125 ns largest step moved mirror_spread_mv by less than 0.05 mV at tt and ss_cold (README)
foreach code $codes
  alterparam code=$code
  reset
  tran 0.5n $t_end
  echo "code_level{$level} = $code"
  let index = $level - 1
  set index = $&index

  * first evaluation, half cycle 12
  let start = frame_start + 11.5*half_cycle
  let threshold = logic_supply/2
  let t_clock = missing
  meas tran t_clock when v(CMPCLK)=$&threshold rise=1 td=$&start
  if t_clock > missing
    let t_before = t_clock - 0.25n
    let before = vector(2)*0 + missing
    let dacp_before = missing
    let dacn_before = missing
    let value = missing
    meas tran value find v(VPP) at=$&t_before
    let before[0] = value
    let value = missing
    meas tran value find v(VNN) at=$&t_before
    let before[1] = value
    meas tran dacp_before find v(VDACP) at=$&t_before
    meas tran dacn_before find v(VDACN) at=$&t_before
    if (before[0] > missing) & (before[1] > missing) & (dacp_before > missing) & (dacn_before > missing)
      let input_mv = ((before[0] - before[1]) - (dacp_before - dacn_before))*1e3
      echo "input_mv_level{$level} = $&input_mv"
    end

    * decision time, where the tails stop
    let t_stopped = missing
    let analog_threshold = analog_supply/2
    meas tran t_stopped when v(xcomp.tail_gate)=$&analog_threshold rise=1 td=$&t_clock
    if t_stopped > missing
      let decided[$index] = (t_stopped - t_clock)*1e9
      let decided_ns = decided[$index]
      echo "decided_ns_level{$level} = $&decided_ns"
    end
    let t_decided = t_clock + 30n
    let value = missing
    meas tran value find v(COUT) at=$&t_decided
    if value > missing
      let decision = value gt analog_supply/2
      echo "decision_level{$level} = $&decision"
    end

    * steps and charges of VPP and VNN
    foreach side 1 2
      let side_index = $side - 1
      set side_index = $&side_index
      foreach slot 1 2 3
        set after = $afters[$slot]
        let position = ($slot - 1)*5 + $index
        set position = $&position
        let t_after = t_clock + $after*1n
        let value = missing
        let charge = missing
        meas tran value find v($nodes[$side]) at=$&t_after
        meas tran charge integ i($meters[$side]) from=$&t_before to=$&t_after
        if (before[$side_index] > missing) & (value > missing)
          let step = value - before[$side_index]
          if $side = 1
            let vpp_steps[$position] = step*1e3
          else
            let vnn_steps[$position] = step*1e3
          end
          let step_mv = step*1e3
          echo "{$sides[$side]}_step_{$after}ns_mv_level{$level} = $&step_mv"
          if charge > missing
            let charge_fc = charge*1e15
            let capacitance_ff = charge/step*1e15
            echo "{$sides[$side]}_charge_{$after}ns_fc_level{$level} = $&charge_fc"
            echo "{$sides[$side]}_cap_{$after}ns_ff_level{$level} = $&capacitance_ff"
          end
        end
      end
    end
  end

  let level = $level + 1
  set level = $&level
end

* mirrored difference
* the VNN step at one level against the VPP step at the mirrored level. The
* figure takes only the times that come at least 0.5 ns before the tails stop
* at any level, because the latch is already regenerating then and moves both inputs.
let first_decision = vecmin(decided)
let worst = 0
let counted = 0
let broken = 0
let window = 0
foreach slot 1 2 3
  set after = $afters[$slot]
  let mirrored = vector(5)*0
  let found = 0
  set level = 1
  foreach mirror 4 3 2 1 0
    let index = $level - 1
    let position = ($slot - 1)*5 + index
    let mirror_position = ($slot - 1)*5 + $mirror
    set index = $&index
    set position = $&position
    set mirror_position = $&mirror_position
    if (vnn_steps[$position] > missing) & (vpp_steps[$mirror_position] > missing)
      let mirrored[$index] = vnn_steps[$position] - vpp_steps[$mirror_position]
      let value = mirrored[$index]
      echo "mirror_{$after}ns_mv_level{$level} = $&value"
      let found = found + 1
    end
    let level = $level + 1
    set level = $&level
  end
  let eligible = (first_decision gt missing) & ($after le first_decision - 0.5)
  if found = 5
    let spread = vecmax(mirrored) - vecmin(mirrored)
    echo "mirror_spread_{$after}ns_mv = $&spread"
    if eligible
      let worst = (worst + spread + abs(worst - spread))/2
      let counted = counted + 1
      let window = $after
    end
  else
    if eligible
      let broken = 1
    end
  end
end
if (counted > 0) & (broken = 0)
  echo "window_ns = $&window"
  echo "mirror_spread_mv = $&worst"
end
.endc

.end
