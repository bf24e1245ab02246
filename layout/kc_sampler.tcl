# run from the repository root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kc_sampler.tcl

# device sizes (um): width and length, as in cells/kc_sampler.spice
array set size {
    gp1 {4 0.15}     gp2 {4 0.15}    base1 {4 0.15}  base2 {2 0.15}
    top2 {8 0.15}    joinn {4 0.15}  joinp {8 0.15}  mid {8 0.15}
    six {4 0.15}
    inv_p {0.84 0.15}  inv_n {0.42 0.15}  on_p {0.42 4}  off_n {1 0.15}
    onb_n {0.42 8}     offb_p {2 0.15}   fast_p {2 1}
}
set unit_side 15.66

# floorplan, bottom up
set rail_vssa {0.6 1.6}
set rail_vdda {10.0 11.0}
set nmos_top 4.0
set pmos_bottom 7.0
set riser_via 11.5
set gate_track_base 12.4
set gate_track_pitch 0.8
set switch_bottom 21.4
set line_pitch 1.3
set array_x 2.0
set pitch_x 26.8
set pitch_y 17.56
set edge_left 0.5
set edge_right 154.5

# The switch row keeps room for widths up to 12 um, half again the widest switch.
set switch_room 12.0

# plate lines, bottom up: each metal3 net lies just above its top-plate net, so the metal4
# strap can pass its own metal3 line and land one line lower.
set lines {T2II S2II VSSA_LOW S1II B1II BASE OUT S2I VDDA S1I B1I VSSA_HIGH}
set line_base [expr {$switch_bottom + $switch_room + 1.6}]
foreach name $lines index [lsearch -all $lines *] {
    set line($name) [expr {$line_base + $index * $line_pitch}]
}
set array_y [expr {$line(VSSA_HIGH) + 2.5}]

# gate tracks, bottom up
set gate_nets {G_TOP2B G_GP1 G_BASE1I G_MID G_BASE2 G_JOIN G_JOINB G_GP2 G_SIX G_BASE1II}
foreach name $gate_nets index [lsearch -all $gate_nets *] {
    set track($name) [expr {$gate_track_base + $index * $gate_track_pitch}]
}

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# vertical metal1 from y1 to a via1 on the metal2 line at y2
proc riser {x y1 y2 {half 0.13}} {
    if {$y2 > $y1} {
        rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y2 + 0.16}]
    } else {
        rect metal1 [expr {$x - $half}] [expr {$y2 - 0.16}] [expr {$x + $half}] $y1
    }
    via1 $x $y2
}

proc hline {layer y x1 x2 half} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# A transistor is placed by the centre x of its gate and the bottom y of its diffusion. The
# gate contact is on the bottom unless top is set, and the guard ring has metal1 on the side
# that ring names.
proc device {kind name key x y {top 0} {ring viagl}} {
    lassign $::size($key) w l
    set half [expr {$l / 2.0 + 0.715}]
    if {$top} {
        set below 0.475
        set contacts [list topc 1 botc 0]
    } elseif {[string match nfet* $kind]} {
        set below 0.785
        set contacts [list topc 0 botc 1]
    } else {
        set below 0.835
        set contacts [list topc 0 botc 1]
    }
    box [um [expr {$x - $half}]] [um [expr {$y - $below}]] \
        [um [expr {$x - $half}]] [um [expr {$y - $below}]]
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1 {*}$contacts $ring 100
}

# terminal strips of a device: x of the source or drain strip centre
proc strip {key x side} {
    lassign $::size($key) w l
    return [expr {$x + $side * ($l / 2.0 + 0.145)}]
}

snap internal
load kc_sampler -silent
box 0 0 0 0

# capacitor array: a ring of dummies around a 4 x 4 core, bottom row first
# Each row and each column holds one unit of each capacitor, and each capacitor's units sit in
# pairs about the centre, so C1 and C2 of each half, and the two halves, share a centroid.
set core {
    c1i  c2i  c1ii c2ii
    c1ii c2ii c1i  c2i
    c2i  c1i  c2ii c1ii
    c2ii c1ii c2i  c1i
}
array set plates {
    c1i  {S1I B1I}
    c2i  {OUT S2I}
    c1ii {S1II B1II}
    c2ii {T2II S2II}
}

proc unit_x {col} {
    return [expr {$::array_x + $col * $::pitch_x}]
}

proc unit_y {row} {
    return [expr {$::array_y + $row * $::pitch_y}]
}

array set count {c1i 0 c2i 0 c1ii 0 c2ii 0}
for {set row 0} {$row < 6} {incr row} {
    for {set col 0} {$col < 6} {incr col} {
        set x [unit_x $col]
        set y [unit_y $row]
        set inner [expr {$row > 0 && $row < 5 && $col > 0 && $col < 5}]
        if {$inner} {
            set kind [lindex $core [expr {($row - 1) * 4 + $col - 1}]]
            set name x${kind}_$count($kind)
            incr count($kind)
        } else {
            set name xdummy_${row}_$col
        }
        set length $unit_side
        box [um $x] [um $y] [um $x] [um $y]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $unit_side l $length

        # dummies: top plate onto the metal3 plate's contact strip
        if {!$inner} {
            rect metal4 [expr {$x + 15.5}] [expr {$y + 0.4}] [expr {$x + 17.1}] [expr {$y + 15.66}]
        }
    }
}

# dummy ring onto VSSA
foreach col {0 5} {
    set x [unit_x $col]
    for {set row 0} {$row < 5} {incr row} {
        rect metal3 [expr {$x + 2}] [expr {[unit_y $row] + 15}] [expr {$x + 15}] [expr {[unit_y [expr {$row + 1}]] + 1}]
    }
}
set y [unit_y 5]
for {set col 0} {$col < 5} {incr col} {
    rect metal3 [expr {[unit_x $col] + 17}] [expr {$y + 5}] [expr {[unit_x [expr {$col + 1}]] + 1}] [expr {$y + 11}]
}
for {set col 0} {$col < 6} {incr col} {
    set x [expr {[unit_x $col] + 8.5}]
    rect metal3 [expr {$x - 1}] [expr {$line(VSSA_HIGH) - 0.3}] [expr {$x + 1}] [expr {$array_y + 1}]
    via2 $x $line(VSSA_HIGH)
}

# plate straps: in the channel left of each core column, track t serves the unit of core
# row t with its metal3 plate on metal3 and its top plate on metal4 right above. A VSSA
# shield between tracks 1 and 2 parts the pairs of half I and half II.
set track_width 0.6
set track_pitch 1.6
proc track_x {col slot} {
    return [expr {[unit_x $col] - 1.5 - $slot * $::track_pitch}]
}
for {set col 1} {$col < 5} {incr col} {
    set x0 [unit_x $col]
    for {set t 0} {$t < 4} {incr t} {
        set kind [lindex $core [expr {$t * 4 + $col - 1}]]
        lassign $plates($kind) top bottom
        set x [track_x $col [expr {$t < 2 ? $t : $t + 1}]]
        set y [expr {[unit_y [expr {$t + 1}]] + 8.03}]
        set left [expr {$x - $track_width / 2.0}]
        set right [expr {$x + $track_width / 2.0}]

        rect metal3 $left [expr {$y - 0.3}] [expr {$x0 + 0.5}] [expr {$y + 0.3}]
        rect metal4 $left [expr {$y - 0.3}] [expr {$x0 + 0.8}] [expr {$y + 0.3}]
        rect metal3 $left [expr {$line($bottom) - 0.3}] $right [expr {$y + 0.3}]
        rect metal4 $left [expr {$line($top) - 0.3}] $right [expr {$y + 0.3}]
        via2 $x $line($bottom)
        rect metal3 [expr {$x - 0.3}] [expr {$line($top) - 0.3}] [expr {$x + 0.3}] [expr {$line($top) + 0.3}]
        via2 $x $line($top)
        via3 $x $line($top)
    }

    set x [track_x $col 2]
    set y [expr {[unit_y 2] + 8.33}]
    rect metal3 [expr {$x - $track_width / 2.0}] [expr {$line(VSSA_HIGH) - 0.3}] [expr {$x + $track_width / 2.0}] $y
    rect metal4 [expr {$x - $track_width / 2.0}] [expr {$line(VSSA_HIGH) - 0.3}] [expr {$x + $track_width / 2.0}] $y
    via2 $x $line(VSSA_HIGH)
    via3 $x [expr {$line(VSSA_HIGH) + 0.5}]
}

# plate, BASE and supply lines
set plate_left [expr {[track_x 1 4] - 0.6}]
set plate_right [expr {[track_x 4 0] + 0.6}]
foreach name $lines {
    if {[string match VSSA* $name] || $name eq "VDDA"} {
        hline metal2 $line($name) [expr {$edge_left - 0.3}] [expr {$edge_right + 0.3}] 0.25
    } else {
        hline metal2 $line($name) $plate_left $plate_right 0.25
    }
}

# switches along the bottom edge of the array, half I on the left and half II mirrored
set x_mid [expr {([unit_x 0] + [unit_x 5] + 17.52) / 2.0}]
set ring_pitch 2.2
set switches {
    xtop2i   pfet_01v8_hvt top2   -8  VDDA  S2I   G_TOP2B
    xjoinpi  pfet_01v8     joinp  -7  S1I   OUT   G_JOINB
    xgp1i    nfet_01v8     gp1    -6  VSSA  B1I   G_GP1
    xbase1i  nfet_01v8_lvt base1  -5  BASE  B1I   G_BASE1I
    xmidi    nfet_01v8_lvt mid    -4  S1I   S2I   G_MID
    xbase2i  nfet_01v8     base2  -3  BASE  S2I   G_BASE2
    xjoinni  nfet_01v8     joinn  -2  S1I   OUT   G_JOIN
    xgp2i    nfet_01v8     gp2    -1  VSSA  OUT   G_GP2
    xsix     nfet_01v8_lvt six     0  B1I   T2II  G_SIX
    xgp2ii   nfet_01v8     gp2     1  T2II  VSSA  G_GP2
    xjoinnii nfet_01v8     joinn   2  T2II  S1II  G_JOIN
    xbase2ii nfet_01v8     base2   3  S2II  BASE  G_BASE2
    xmidii   nfet_01v8_lvt mid     4  S2II  S1II  G_MID
    xbase1ii nfet_01v8_lvt base1   5  B1II  BASE  G_BASE1II
    xgp1ii   nfet_01v8     gp1     6  B1II  VSSA  G_GP1
    xjoinpii pfet_01v8     joinp   7  T2II  S1II  G_JOINB
    xtop2ii  pfet_01v8_hvt top2    8  S2II  VDDA  G_TOP2B
}

# The pmos pairs sit 2 um beyond the nmos rings, so the wells keep their spacing.
set pmos_shift [expr {0.875 + 2.0 + 1.055 - $ring_pitch}]
set gate_x {}
foreach {name kind key slot left right gate} $switches {
    set x [expr {$x_mid + $slot * $ring_pitch}]
    if {abs($slot) > 6} {
        set x [expr {$x + ($slot > 0 ? 1 : -1) * $pmos_shift}]
    }
    set w [lindex $size($key) 0]
    device $kind $name $key $x $switch_bottom
    set top [expr {$switch_bottom + $w}]
    if {[string match pfet* $kind]} {
        set half [expr {$ring_pitch / 2.0}]
        rect nwell [expr {$x - $half}] [expr {$switch_bottom - 1.1}] [expr {$x + $half}] [expr {$top + 0.74}]
    }

    # gate down to its track, terminals and ring up to their lines
    set pad [expr {[string match nfet* $kind] ? 0.16 : 0.205}]
    riser $x [expr {$switch_bottom - $pad}] $track($gate)
    lappend gate_x $gate $x
    # The right terminal steps aside above the device, to keep the two plates of a
    # switch apart along their risers.
    foreach net [list $left $right] side {-1 1} {
        if {$net eq "VSSA"} {
            set net VSSA_LOW
        }
        set xs [strip $key $x $side]
        set ys [expr {$top - 0.1}]
        if {$side > 0} {
            rect metal1 [expr {$xs - 0.13}] $ys [expr {$xs + 0.13}] [expr {$top + 0.76}]
            rect metal1 [expr {$xs - 0.13}] [expr {$top + 0.5}] [expr {$x + 1.08}] [expr {$top + 0.76}]
            set xs [expr {$x + 0.95}]
            set ys [expr {$top + 0.5}]
        }
        riser $xs $ys $line($net)
    }
    set ring [expr {[string match nfet* $kind] ? "VSSA_LOW" : "VDDA"}]
    riser [expr {$x - [lindex $size($key) 1] / 2.0 - 0.715}] [expr {$top + 0.35}] $line($ring) 0.115
}

# gate drivers in a row below the gate tracks: nmos on VSSA, pmos above on VDDA
proc supplies {key x bottom kind} {
    lassign $::size($key) w l
    set half [expr {$l / 2.0 + 0.69}]
    set source [strip $key $x -1]
    if {$kind eq "p"} {
        set ring [expr {$bottom + $w + 0.36}]
        rect metal1 [expr {$source - 0.115}] [expr {$bottom + $w - 0.1}] [expr {$source + 0.115}] [expr {$ring + 0.1}]
        rect metal1 [expr {$x - $half}] $ring [expr {$x + $half}] [lindex $::rail_vdda 0]
    } else {
        set ring [expr {$bottom - 0.36}]
        rect metal1 [expr {$source - 0.115}] [expr {$ring - 0.1}] [expr {$source + 0.115}] [expr {$bottom + 0.1}]
        rect metal1 [expr {$x - $half}] [lindex $::rail_vssa 1] [expr {$x + $half}] $ring
    }
}

# input from the bottom edge onto the gate strap between the rows
proc input {x} {
    set y [expr {$::nmos_top + 1.0}]
    via1 $x $y
    rect metal2 [expr {$x - 0.73}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.73}] 0 [expr {$x - 0.47}] [expr {$y + 0.13}]
    return [expr {$x - 0.6}]
}

proc gate_strap {x} {
    rect metal1 [expr {$x - 0.145}] [expr {$::nmos_top + 0.16}] [expr {$x + 0.145}] [expr {$::pmos_bottom - 0.205}]
}

# output from the nmos drain at y1 and the pmos drain at y2 on metal2, then up to its track
proc output {x y1 y2 gate} {
    via1 $x $y1
    via1 $x $y2
    rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $::riser_via
    via1 $x $::riser_via
    riser $x $::riser_via $::track($gate)
    lappend ::gate_x $gate $x
}

# kc_sampler_gate: inverter, slow pull-up, fast pull-down
proc gate_driver {prefix left gate {pull_up on_p}} {
    set ynt $::nmos_top
    set ypb $::pmos_bottom
    set xa [expr {$left + 1.6}]
    set xb [expr {$xa + 4.1}]
    set wip [lindex $::size(inv_p) 0]
    set win [lindex $::size(inv_n) 0]
    set won [lindex $::size($pull_up) 0]
    set woff [lindex $::size(off_n) 0]

    device pfet_01v8 ${prefix}_inv_p inv_p $xa $ypb 0 viagt
    device nfet_01v8 ${prefix}_inv_n inv_n $xa [expr {$ynt - $win}] 1 viagb
    device pfet_01v8 ${prefix}_on $pull_up $xb $ypb 0 viagt
    device nfet_01v8 ${prefix}_off off_n $xb [expr {$ynt - $woff}] 1 viagb
    gate_strap $xa
    gate_strap $xb
    set pin [input $xa]

    # inverter output onto the second gate strap
    set xi [expr {$xa + 0.5}]
    set y1 [expr {$ynt - $win / 2.0}]
    set y2 [expr {$ypb + $wip / 2.0}]
    rect metal1 [expr {$xa + 0.105}] [expr {$y1 - 0.16}] [expr {$xi + 0.13}] [expr {$y1 + 0.16}]
    rect metal1 [expr {$xa + 0.105}] [expr {$y2 - 0.16}] [expr {$xi + 0.13}] [expr {$y2 + 0.16}]
    via1 $xi $y1
    via1 $xi $y2
    rect metal2 [expr {$xi - 0.13}] $y1 [expr {$xi + 0.13}] $y2
    rect metal2 [expr {$xi - 0.13}] [expr {$ynt + 1.87}] [expr {$xb + 0.16}] [expr {$ynt + 2.13}]
    via1 $xb [expr {$ynt + 2.0}]

    # off drain across to the on drain
    set xo [strip $pull_up $xb 1]
    set y1 [expr {$ynt - $woff / 2.0}]
    rect metal1 [expr {$xb + 0.105}] [expr {$y1 - 0.16}] [expr {$xo + 0.13}] [expr {$y1 + 0.16}]
    output $xo $y1 [expr {$ypb + $won / 2.0}] $gate

    supplies inv_p $xa $ypb p
    supplies $pull_up $xb $ypb p
    supplies inv_n $xa [expr {$ynt - $win}] n
    supplies off_n $xb [expr {$ynt - $woff}] n
    return $pin
}

# kc_sampler_gatefast: the same with a strong pull-up, for the stack switches
proc gatefast_driver {prefix left gate} {
    return [gate_driver $prefix $left $gate fast_p]
}

# kc_sampler_gateb: slow pull-down, fast pull-up
proc gateb_driver {prefix left gate} {
    set ynt $::nmos_top
    set ypb $::pmos_bottom
    set xc [expr {$left + 5.1}]
    set woff [lindex $::size(offb_p) 0]
    set won [lindex $::size(onb_n) 0]

    device pfet_01v8 ${prefix}_off offb_p $xc $ypb 0 viagt
    device nfet_01v8 ${prefix}_on onb_n $xc [expr {$ynt - $won}] 1 viagb
    gate_strap $xc
    set pin [input $xc]

    # pmos drain across to the nmos drain
    set xo [strip onb_n $xc 1]
    set y2 [expr {$ypb + $woff / 2.0}]
    rect metal1 [expr {$xc + 0.105}] [expr {$y2 - 0.16}] [expr {$xo + 0.13}] [expr {$y2 + 0.16}]
    output $xo [expr {$ynt - $won / 2.0}] $y2 $gate

    supplies offb_p $xc $ypb p
    supplies onb_n $xc [expr {$ynt - $won}] n
    return $pin
}

# two groups beside the switches, so no driver riser meets a switch's gate drop
set drivers(left) {
    xdtop2    gateb TOP2    G_TOP2B
    xdgp1     gate  GP1     G_GP1
    xdbase1i  gatefast BASE1I  G_BASE1I
    xdmid     gatefast MID     G_MID
    xdbase2   gate  BASE2   G_BASE2
}
set drivers(right) {
    xdjoin    gate  JOIN    G_JOIN
    xdjoinb   gateb JOIN    G_JOINB
    xdgp2     gate  GP2     G_GP2
    xdsix     gatefast SIX     G_SIX
    xdbase1ii gatefast BASE1II G_BASE1II
}
set tile(gate) 9.0
set tile(gatefast) 9.0
set tile(gateb) 10.5
set width 0
foreach {name kind port gate} $drivers(left) {
    set width [expr {$width + $tile($kind)}]
}
set driver_gap 21.0
set group(left) [expr {$x_mid - $driver_gap - $width}]
set group(right) [expr {$x_mid + $driver_gap}]
foreach side {left right} {
    set x $group($side)
    foreach {name kind port gate} $drivers($side) {
        set pin_x($name) [${kind}_driver $name $x $gate]
        set x [expr {$x + $tile($kind)}]
        if {$name ne "xdjoinb"} {
            pin $port metal2 $pin_x($name) 0.2
        }
    }
    rect nwell $group($side) [expr {$pmos_bottom - 1.1}] $x [lindex $rail_vdda 1]
}
set driver_left $group(left)
set driver_right $x
rect metal2 [expr {$pin_x(xdjoin) - 0.13}] 0 [expr {$pin_x(xdjoinb) + 0.13}] 0.4

# rails, and the edge straps that carry them up to the lines
lassign $rail_vssa vssa_low vssa_high
lassign $rail_vdda vdda_low vdda_high
rect metal1 [expr {$edge_left - 0.3}] $vssa_low $driver_right $vssa_high
rect metal1 $driver_left $vdda_low [expr {$edge_right + 0.3}] $vdda_high
rect metal1 [expr {$edge_left - 0.3}] $vssa_low [expr {$edge_left + 0.3}] [expr {$line(VSSA_HIGH) + 0.16}]
via1 $edge_left $line(VSSA_LOW)
via1 $edge_left $line(VSSA_HIGH)
rect metal1 [expr {$edge_right - 0.3}] $vdda_low [expr {$edge_right + 0.3}] [expr {$line(VDDA) + 0.16}]
via1 $edge_right $line(VDDA)
pin VSSA metal1 [expr {$edge_left + 2}] [expr {$vssa_low + 0.5}]
pin VDDA metal1 [expr {$edge_right - 2}] [expr {$vdda_low + 0.5}]

# gate tracks, from the driver to the farthest switch
foreach gate $gate_nets {
    set xs {}
    foreach {net x} $gate_x {
        if {$net eq $gate} {
            lappend xs $x
        }
    }
    set xs [lsort -real $xs]
    hline metal2 $track($gate) [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.2
}

# plate and BASE ports on their lines
foreach name {T2II S2II S1II B1II BASE OUT S2I S1I B1I} {
    pin $name metal2 [expr {$plate_left + 1}] $line($name)
}

select top cell
file mkdir build/layout
gds write build/layout/kc_sampler.gds
quit -noprompt
