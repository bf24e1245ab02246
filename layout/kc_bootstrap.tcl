# device sizes (um)
set length 0.15
array set width {
    xs1 6 xs2 6 xs3 6 xs4 6
    xfollow 0.42 xkickguard 1 xkick 1 xreturn 2 xguard 2 xgateoff 2
    xdischarge 2 xreadyn 0.42 xoffnb 0.42 xoffna 0.42 xdelayn 0.42 xphibn 1
    xpasshold 1 xpass 4 xcharge 1 xchargeenable 1
    xstackhold 1 xreadyp 0.84 xoffpb 1.68 xoffpa 1.68 xdelayp 0.84 xphibp 2
}
set booster_side 22.2
set kick_side 5

# floorplan
# The control block is drawn with nmos column 0 at x = 0, and every shape is shifted right
# of the booster capacitor as it is painted.
set shift 27.12
set pitch 1.2
set switch_pitch 1.8
set switch_bottom 0.8
set nmos_bottom 10.7
set pmos_top 19.3
set right_edge 15.0

# m2 track of each net in the channels below, between and above the transistor rows
array set lower {
    gate 7.55 ready 7.55 off 7.55 delay 7.55 bottom 8.05 phib 8.05
    pass 8.55 stack 9.05 TRACK 9.55 VSSA 10.05
}
array set middle {
    gate 13.35 ready 13.35 delay 13.35 pass 13.85 off 13.85
    VDDA 14.35 phib 14.35 PHI 14.85
}
array set upper {
    pass 19.95 gate 19.95 stack 19.95 ready 19.95 off 19.95 delay 19.95 phib 19.95
    top 20.45 VDDA 20.45
}

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {$x1 + $::shift}]] [um $y1] [um [expr {$x2 + $::shift}]] [um $y2]
    paint $layer
}

proc place {device name x y args} {
    set x [expr {$x + $::shift}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

# x is the gate centre, the other value the diffusion edge away from the gate contact
proc nmos {name x bottom} {
    set w $::width($name)
    place nfet_01v8 $name [expr {$x - 0.365}] [expr {$bottom - 0.13}] \
        w $w l $::length nf 1 guard 0 topc 1 botc 0
}

proc pmos {name x top} {
    set w $::width($name)
    place pfet_01v8 $name [expr {$x - 0.545}] [expr {$top - $w - 0.5}] \
        w $w l $::length nf 1 guard 0 topc 0 botc 1
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# m1 from a terminal edge at y0 to a via1 on the track at y
proc drop {x y0 y {half 0.115}} {
    if {$y < $y0} {
        rect metal1 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] $y0
    } else {
        rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$y + 0.16}]
    }
    via1 $x $y
}

# m3 riser from y1 to y2 with a via2 onto each track it serves
proc riser {x y1 y2 landings} {
    rect metal3 [expr {$x - 0.165}] [expr {$y1 - 0.165}] [expr {$x + 0.165}] [expr {$y2 + 0.165}]
    foreach y $landings {
        via2 $x $y
    }
}

# m1 between the facing terminals of two neighbouring devices
proc bridge {x1 x2 y1 y2} {
    rect metal1 [expr {$x1 - 0.115}] $y1 [expr {$x2 + 0.115}] $y2
}

# contacted tap strip, psd or nsd
proc tap {kind x y1 y2} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    rect $kind [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect metal1 [expr {$x - 0.115}] [expr {$y1 + 0.14}] [expr {$x + 0.115}] [expr {$y2 - 0.14}]
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
}

proc pin {name layer x y} {
    set x [expr {$x + $::shift}]
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc terminal {x side} {
    return [expr {$side eq "left" ? $x - 0.22 : $x + 0.22}]
}

snap internal
load kc_bootstrap -silent
box 0 0 0 0

# booster capacitor, mirrored so that its top plate faces the control block
place cap_mim_m3_1 xcb [expr {-$shift}] 0 w $booster_side l $booster_side
select cell xcb
sideways
select clear

# kick capacitor beside the switches
place cap_mim_m3_1 xkickcap 7.0 0.8 w $kick_side l $kick_side

# sampling switches, VIN on the left terminal
# A grounded tap sits on the OUT side of every switch, so that each OUT has the same
# neighbours and none couples to the VIN terminal of the next switch.
set switch_top [expr {$switch_bottom + $width(xs1)}]
foreach name {xs1 xs2 xs3 xs4} index {1 2 3 4} {
    set x [expr {($index - 1) * $switch_pitch}]
    nmos $name $x $switch_bottom
    rect metal1 [expr {$x + 0.105}] 0 [expr {$x + 0.335}] $switch_bottom
    pin OUT$index metal1 [expr {$x + 0.22}] 0.2
    via1 [expr {$x - 0.22}] 3.8
    drop $x [expr {$switch_top + 0.16}] $lower(gate) 0.13
    tap psd [expr {$x + 0.9}] $switch_bottom $switch_top
    via1 [expr {$x + 0.9}] 1.5
}
track 3.8 -0.6 6.46
track 1.5 -1.36 6.46
pin VIN metal2 -0.4 3.8

# nmos row, gate contacts up
set column 0
foreach {name gate} {
    xfollow gate  xkickguard VDDA  xkick PHI  xreturn gate  xguard VDDA  xgateoff phib
    xdischarge off  xreadyn off  xoffnb delay  xoffna PHI  xdelayn phib  xphibn PHI
} {
    set x [expr {$column * $pitch}]
    nmos $name $x $nmos_bottom
    drop $x [expr {$nmos_bottom + $width($name) + 0.16}] $middle($gate) 0.13
    incr column
}

# nmos bridges: pass, kick, bottom, stack, VSSA, VSSA, off, VSSA
foreach column {0 1 2 4 5 7 8 9} {
    set x [expr {$column * $pitch}]
    bridge [terminal $x right] [terminal [expr {$x + $pitch}] left] \
        [expr {$nmos_bottom - 0.26}] $nmos_bottom
}

foreach {column side net} {
    0 left bottom   1 left pass     2 right bottom  3 right TRACK
    4 left gate     4 right stack   5 right VSSA    6 right bottom
    7 left ready    7 right VSSA    8 right off     9 right VSSA
    10 right delay  11 left phib    11 right VSSA
} {
    drop [terminal [expr {$column * $pitch}] $side] $nmos_bottom $lower($net)
}

# pmos row, gate contacts down, column 4 left empty between the two wells
set column 0
foreach {name gate} {
    xpasshold gate  xpass pass  xcharge gate  xchargeenable ready  {} {}
    xstackhold phib  xreadyp off  xoffpb delay  xoffpa PHI  xdelayp phib  xphibp PHI
} {
    set x [expr {($column + 0.5) * $pitch}]
    if {$name ne ""} {
        pmos $name $x $pmos_top
        drop $x [expr {$pmos_top - $width($name) - 0.205}] $middle($gate) 0.13
    }
    incr column
}

# pmos bridges: top, supply, VDDA, offmid, VDDA
foreach column {0 2 5 7 8} {
    set x [expr {($column + 0.5) * $pitch}]
    bridge [terminal $x right] [terminal [expr {$x + $pitch}] left] \
        $pmos_top [expr {$pmos_top + 0.26}]
}

foreach {column side net} {
    0 left pass     0 right top     1 right gate    2 left top
    3 right VDDA    5 left stack    5 right VDDA    6 right ready
    7 left off      8 right VDDA    9 right delay   10 left phib
    10 right VDDA
} {
    drop [terminal [expr {($column + 0.5) * $pitch}] $side] $pmos_top $upper($net)
}

# wells and taps
rect nwell -0.8 14.8 4.745 19.61
rect nwell 6.055 16.8 13.95 19.61
tap nsd -0.35 15.3 19.3
drop -0.35 19.16 $upper(top)
tap nsd 13.5 17.3 19.3
drop 13.5 19.16 $upper(VDDA)
tap psd -1.2 0.8 12.7
via1 -1.2 1.5
via1 -1.2 $lower(VSSA)
tap psd 14.4 10.7 12.7
drop 14.4 10.84 $lower(VSSA)

# lower channel
track $lower(gate) -0.16 6.46
track $lower(ready) 7.215 8.34
track $lower(off) 8.915 9.98
track $lower(delay) 10.815 12.38
track $lower(bottom) -2.635 7.58
track $lower(phib) 12.515 13.14
track $lower(pass) -0.185 8.435
track $lower(stack) 4.86 6.185
track $lower(TRACK) 3.66 $right_edge
track $lower(VSSA) -1.36 $right_edge

# middle channel
track $middle(gate) -0.16 3.76
track $middle(ready) 4.04 7.585
track $middle(delay) 8.84 11.185
track $middle(pass) -0.185 1.96
track $middle(off) 7.04 9.285
track $middle(VDDA) 1.04 5.435
track $middle(phib) 5.84 12.885
track $middle(PHI) 2.24 $right_edge

# upper channel
track $upper(pass) -0.185 0.54
track $upper(gate) 1.015 2.18
track $upper(stack) 5.815 6.54
track $upper(ready) 7.215 8.18
track $upper(off) 8.62 9.285
track $upper(delay) 10.815 11.78
track $upper(phib) 12.22 12.885
track $upper(top) -1.035 2.94
track $upper(VDDA) 4.26 $right_edge

# risers between the channels
foreach {x net} {0.0 pass 1.2 gate 7.4 ready 9.1 off 11.0 delay} {
    riser $x $lower($net) $upper($net) [list $lower($net) $middle($net) $upper($net)]
}
riser 5.25 $middle(VDDA) $upper(VDDA) [list $middle(VDDA) $upper(VDDA)]
riser 6.0 $lower(stack) $upper(stack) [list $lower(stack) $upper(stack)]
riser 12.7 6.0 $upper(phib) [list $lower(phib) $middle(phib) $upper(phib)]

# kick capacitor top plate up to the pass track
rect metal4 8.05 5.5 8.45 9.1
rect metal3 8.05 8.36 8.45 9.09
via2 8.25 $lower(pass)
via3 8.25 8.9

# booster plates
# Other metal3 must stay 1.2 um from the lower plate and 1.34 um from the MIM layer, so the
# top plate comes out on metal4 and drops to the rail clear of the capacitor.
rect metal3 -3.22 7.75 -2.15 8.35
via2 -2.45 $lower(bottom)
rect metal4 -4.12 20.2 -1.15 20.7
rect metal3 -1.6 20.25 -0.6 20.65
via3 -1.35 $upper(top)
via2 -0.85 $upper(top)

# ports on the right edge
pin TRACK metal2 14.8 $lower(TRACK)
pin VSSA metal2 14.8 $lower(VSSA)
pin PHI metal2 14.8 $middle(PHI)
pin VDDA metal2 14.8 $upper(VDDA)

select top cell
file mkdir build/layout
gds write build/layout/kc_bootstrap.gds
quit -noprompt
