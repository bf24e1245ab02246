# run from the repository root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kc_dac.tcl

# capacitor sides (um), as in cells/kc_dac.spice; the bridge and match capacitors are
# resized from extraction, and their slots take a side at least 20 % larger
set msb_side 11
set lsb_side 4
set bridge_side 12.55
set bridge_length 12.69
set cma_side 12.72
set cmb_side 29.55

# transistor widths (um), as in cells/kc_dac.spice; each ground switch is as wide as
# its reference switch, and every bit has the same inverter
set length 0.15
array set width {
    xref9 4 xref8 2 xref7 1 xref6 0.5 xref5 0.42 xref4 0.42 xref3 0.42 xref2 0.42 xref1 0.42 xref0 0.42
    xinvn 0.42 xinvp 0.84
    xrsttop 1 xrstlow 0.5 xmca 0.5 xmcb 0.5 xfarbase 1 xfarcm 1 xstepinvn 0.42 xstepinvp 0.84
}

# msb core, top row first: bit number, or - for a dummy
set msb_map {
    {7 9 6 9 8 9 8 9}
    {9 8 9 5 9 7 9 8}
    {8 9 7 9 - 9 8 9}
    {9 8 9 8 9 6 9 7}
}

# lsb core, top row first: bit number, or t for the termination unit on BASE
set lsb_map {
    {2 4 1 4 3 4 3 4}
    {4 3 4 0 4 2 4 3}
    {3 4 2 4 t 4 3 4}
    {4 3 4 3 4 1 4 2}
}

# msb block: the core in a ring of dummies
set msb_pitch_x 14.1
set msb_pitch_y 12.6
set msb_x0 6.5
set msb_y0 30.6

# small-unit field: the lsb core and the bridge share one ring of dummies, the match
# capacitors sit above it among dummies; slots are {column row columns rows}
set site_x 7.1
set site_y 5.6
set field_x0 149.9
set field_y0 27.1
set lsb_column0 5
set ring_columns 14
set upper_columns 9
set field_rows 14
set bridge_slot {1 1 3 4}
set cma_slot {0 7 3 3}
set cmb_slot {4 7 5 6}

# channel between the blocks: TOP spine, then the match-capacitor nets
set top_x 140.7
set nb_x 144.2
set na_x 145.4
set far_x 146.6
set channel_via_y 23.0

# bus region: level 0 is VSSA, then the bottom-plate nets
set bus_y0 17.4
set bus_pitch 0.8
array set bus_level {VSSA 0 P9 1 P8 2 P7 3 P6 4 P5 5 P4 1 P3 2 P2 3 P1 4 P0 5 BASE 6}

# switch row: metal2 levels below the nmos row, between the rows and above the pmos row
set l_vcm 1.5
set l_vref 2.2
set l_b3 2.9
set l_b2 3.6
set l_b1 4.3
set nmos_bottom 5.1
set l_m1 10.1
set l_m2 10.8
set l_rst 11.5
set pmos_bottom 12.6
set l_a1 14.2
set msb_slices 100.0
set lsb_slices 184.0
set slice_pitch 6.0
set vssa_risers {95.0 216.0}
array set extra_x {rsttop 131.0 mca 133.0 mcb 135.0 farcm 147.0 farbase 149.0 step 152.0}
set stepb_riser 153.0
set base_riser 150.3

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {device name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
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

proc via4 {x y} {
    rect metal4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc level {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.15}]
}

proc riser {x y1 y2} {
    rect metal3 [expr {$x - 0.165}] [expr {min($y1, $y2) - 0.165}] [expr {$x + 0.165}] [expr {max($y1, $y2) + 0.165}]
    via2 $x $y1
    via2 $x $y2
}

# metal4 column down to a via3 above the buses, then a metal3 riser to a switch-row level
proc drop_to_row {x width y_top level} {
    rect metal4 [expr {$x - $width / 2.0}] [expr {$::channel_via_y - 0.2}] [expr {$x + $width / 2.0}] $y_top
    via3 $x $::channel_via_y
    rect metal3 [expr {$x - 0.165}] [expr {$level - 0.165}] [expr {$x + 0.165}] $::channel_via_y
    via2 $x $level
}

# cap_mim_m3_1 placed by the centre of its metal3 plate; the generator puts the
# metal3-to-metal4 strap of the lower plate on the right
proc capacitor {name side x y {length ""}} {
    if {$length eq ""} {set length $side}
    place cap_mim_m3_1 $name [expr {$x - ($side + 1.86) / 2.0}] [expr {$y - $length / 2.0 - 0.2}] \
        w $side l $length
}

proc strip_x {side x} {
    return [expr {$x + $side / 2.0 + 0.67}]
}

# lower plate down to a metal1 track, the same on every unit
proc strap {side x y track} {
    set contact [expr {$x + $side / 2.0 - 0.23}]
    via2 $contact $y
    rect metal2 [expr {$track - 0.16}] [expr {$y - 0.15}] [expr {$contact + 0.185}] [expr {$y + 0.15}]
    via1 $track $y
}

# dummy: upper plate tied to the strap of the lower plate
proc tie {side x y} {
    rect metal4 [expr {$x + $side / 2.0 - 1.0}] [expr {$y - 0.5}] [expr {$x + $side / 2.0 + 0.6}] [expr {$y + 0.5}]
}

# upper plate to the line in the gap above or below it
proc stub {side x y line} {
    if {$line > $y} {
        rect metal4 [expr {$x - 1.2}] [expr {$y + $side / 2.0 - 0.5}] [expr {$x - 0.2}] [expr {$line + 0.2}]
    } else {
        rect metal4 [expr {$x - 1.2}] [expr {$line - 0.2}] [expr {$x - 0.2}] [expr {$y - $side / 2.0 + 0.5}]
    }
}

proc line {y x1 x2} {
    rect metal4 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# core rows 1 and 2 share the line between them, as do rows 3 and 4
proc line_gap {row} {
    return [expr {$row - ($row + 1) % 2}]
}

proc nmos {name w x} {
    place nfet_01v8 $name [expr {$x - 0.365}] [expr {$::nmos_bottom - 0.13}] \
        w $w l $::length nf 1 guard 0 topc 1 botc 0
}

proc pmos {name w x} {
    place pfet_01v8 $name [expr {$x - 0.545}] [expr {$::pmos_bottom - 0.5}] \
        w $w l $::length nf 1 guard 0 topc 0 botc 1
}

# nmos terminal down to a level, or to the VSSA rail
proc down {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$::nmos_bottom + 0.1}]
    via1 $x $y
}

proc down_vssa {x} {
    rect metal1 [expr {$x - 0.115}] 0.4 [expr {$x + 0.115}] [expr {$::nmos_bottom + 0.1}]
}

proc gate_up {x w y} {
    rect metal1 [expr {$x - 0.145}] [expr {$::nmos_bottom + $w + 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    via1 $x $y
}

proc up {x w y} {
    rect metal1 [expr {$x - 0.115}] [expr {$::pmos_bottom + $w - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.16}]
    via1 $x $y
}

proc up_vdda {x w} {
    rect metal1 [expr {$x - 0.115}] [expr {$::pmos_bottom + $w - 0.1}] [expr {$x + 0.115}] 15.25
}

proc gate_down {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$::pmos_bottom - 0.205}]
    via1 $x $y
}

# contacted tap strip along the row, psd or nsd
proc tap {kind x1 x2 y} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    rect $kind $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

proc bus_y {net} {
    return [expr {$::bus_y0 + $::bus_pitch * $::bus_level($net)}]
}

# a landing on a bus, kept for the bus extent
proc land {net x} {
    lappend ::bus_extent($net) $x
}

# metal1 tracks of one column, each from its highest unit down to its bus
proc tracks {x offsets units} {
    set nets {}
    foreach {net y} $units {
        if {$net ni $nets} {lappend nets $net}
    }
    set nets [lsort $nets]
    foreach net $nets {
        set track($net) [expr {$x + [lindex $offsets [lsearch $nets $net]]}]
        set top($net) 0
    }
    foreach {net y} $units {
        set top($net) [expr {max($top($net), $y)}]
    }
    foreach net $nets {
        set bottom [expr {[bus_y $net] - 0.2}]
        rect metal1 [expr {$track($net) - 0.15}] $bottom [expr {$track($net) + 0.15}] [expr {$top($net) + 0.2}]
        via1 $track($net) [bus_y $net]
        land $net $track($net)
    }
    return [array get track]
}

snap internal
load kc_dac -silent
box 0 0 0 0

# msb block
set msb_columns [expr {[llength [lindex $msb_map 0]] + 2}]
set msb_rows [expr {[llength $msb_map] + 2}]
for {set c 0} {$c < $msb_columns} {incr c} {
    set x [expr {$msb_x0 + $c * $msb_pitch_x}]
    set units {}
    for {set r 0} {$r < $msb_rows} {incr r} {
        set net VSSA
        if {$c > 0 && $c < $msb_columns - 1 && $r > 0 && $r < $msb_rows - 1} {
            set bit [lindex $msb_map [expr {$msb_rows - 2 - $r}] [expr {$c - 1}]]
            if {$bit ne "-"} {set net P$bit}
        }
        lappend units $net [expr {$msb_y0 + $r * $msb_pitch_y}]
    }
    array set track [tracks $x {-5.5 -4.3 -3.1 -1.9} $units]
    set r 0
    foreach {net y} $units {
        capacitor xmsb_${c}_$r $msb_side $x $y
        strap $msb_side $x $y $track($net)
        if {$net eq "VSSA"} {
            tie $msb_side $x $y
        } else {
            stub $msb_side $x $y [expr {$msb_y0 + ([line_gap $r] + 0.5) * $msb_pitch_y}]
        }
        incr r
    }
    array unset track
}

# msb top-plate lines out to the TOP spine
foreach gap {1 3} {
    line [expr {$msb_y0 + ($gap + 0.5) * $msb_pitch_y}] [expr {$msb_x0 + $msb_pitch_x - 1.2}] [expr {$top_x + 0.3}]
}

# field sites: unit net, dummy or slot
proc in_slot {slot c r} {
    lassign $slot c0 r0 w h
    return [expr {$c >= $c0 && $c < $c0 + $w && $r >= $r0 && $r < $r0 + $h}]
}
set lsb_rows [llength $lsb_map]
set lsb_columns [llength [lindex $lsb_map 0]]
for {set r 0} {$r < $field_rows} {incr r} {
    set columns [expr {$r <= $lsb_rows + 1 ? $ring_columns : $upper_columns}]
    for {set c 0} {$c < $columns} {incr c} {
        set kind dummy
        set i [expr {$c - $lsb_column0}]
        if {$i >= 0 && $i < $lsb_columns && $r > 0 && $r <= $lsb_rows} {
            set bit [lindex $lsb_map [expr {$lsb_rows - $r}] $i]
            set kind [expr {$bit eq "t" ? "BASE" : "P$bit"}]
        }
        foreach slot [list $bridge_slot $cma_slot $cmb_slot] {
            if {[in_slot $slot $c $r]} {set kind slot}
        }
        set site($c,$r) $kind
    }
}

proc site_x {c} {return [expr {$::field_x0 + $c * $::site_x}]}
proc site_y {r} {return [expr {$::field_y0 + $r * $::site_y}]}
proc gap_y {r} {return [expr {$::field_y0 + ($r + 0.5) * $::site_y}]}
proc slot_centre {slot} {
    lassign $slot c0 r0 w h
    return [list [expr {$::field_x0 + ($c0 + ($w - 1) / 2.0) * $::site_x}] \
                 [expr {$::field_y0 + ($r0 + ($h - 1) / 2.0) * $::site_y}]]
}

# dummies in the lsb ring reach a VSSA track unless a slot lies below them
proc strapped {c r} {
    if {$r > $::lsb_rows + 1} {return 0}
    for {set below 0} {$below < $r} {incr below} {
        if {$::site($c,$below) eq "slot"} {return 0}
    }
    return 1
}

# A capacitor must keep its metal3 1.34 um from the dummies' capm and their metal3
# from its own, which bounds its side in the slot.
proc check_slot {name slot side} {
    lassign $slot c0 r0 w h
    set limit [expr {min(($w + 1) * $::site_x - 10.0, ($h + 1) * $::site_y - 7.08)}]
    if {$side > $limit} {error "$name side $side um is more than its slot takes, $limit um"}
}

# bridge and match capacitors
check_slot xbridge $bridge_slot [expr {max($bridge_side, $bridge_length)}]
check_slot xcma $cma_slot $cma_side
check_slot xcmb $cmb_slot $cmb_side
lassign [slot_centre $bridge_slot] bridge_x bridge_y
lassign [slot_centre $cma_slot] cma_x cma_y
lassign [slot_centre $cmb_slot] cmb_x cmb_y
capacitor xbridge $bridge_side $bridge_x $bridge_y $bridge_length
capacitor xcma $cma_side $cma_x $cma_y
capacitor xcmb $cmb_side $cmb_x $cmb_y

# LOW leaves the bridge strap through the ring gap right of the bridge slot
set low_x [expr {[site_x [expr {[lindex $bridge_slot 0] + [lindex $bridge_slot 2] - 1}]] + $site_x / 2.0 + 0.2}]

# metal4 lines in the field gaps: {gap, x1, x2}
set far_gap [expr {[lindex $cma_slot 1] - 1}]
set na_gap [expr {[lindex $cma_slot 1] + [lindex $cma_slot 3] - 1}]
set nb_gap [expr {[lindex $cmb_slot 1] + [lindex $cmb_slot 3] - 1}]
set bridge_gap [expr {[lindex $bridge_slot 1] + [lindex $bridge_slot 3] / 2 - 1}]
set bridge_strip [strip_x $bridge_side $bridge_x]
set lsb_end [expr {[site_x [expr {$lsb_column0 + $lsb_columns - 1}]] - 0.2}]
set lines [list \
    [list 0 [expr {$bridge_strip - 0.24}] [expr {$low_x + 0.25}]] \
    [list [expr {$lsb_rows / 2}] [expr {$bridge_strip - 0.24}] $lsb_end] \
    [list $far_gap [expr {$far_x - 0.2}] [expr {[strip_x $cmb_side $cmb_x] + 0.24}]] \
    [list $na_gap [expr {$na_x - 0.2}] [expr {$cma_x - 0.2}]] \
    [list $nb_gap [expr {$nb_x - 0.2}] [expr {$cmb_x - 0.2}]]]
foreach entry $lines {
    lassign $entry gap x1 x2
    line [gap_y $gap] $x1 $x2
}

# plate connections of the bridge and match capacitors
rect metal4 [expr {$bridge_strip - 0.24}] [expr {[gap_y 0] - 0.2}] [expr {$bridge_strip + 0.24}] [expr {[gap_y [expr {$lsb_rows / 2}]] + 0.2}]
stub $cma_side $cma_x $cma_y [gap_y $na_gap]
stub $cmb_side $cmb_x $cmb_y [gap_y $nb_gap]
foreach side [list $cma_side $cmb_side] x [list $cma_x $cmb_x] y [list $cma_y $cmb_y] {
    rect metal4 [expr {[strip_x $side $x] - 0.24}] [expr {[gap_y $far_gap] - 0.2}] [expr {[strip_x $side $x] + 0.24}] $y
}

# the bridge reaches the TOP spine in metal5, over the match-capacitor nets
set jumper_y [gap_y $bridge_gap]
set jumper_end [expr {$bridge_x - $bridge_side / 2.0 + 0.5}]
rect metal4 [expr {$top_x - 0.3}] [expr {$jumper_y - 0.59}] [expr {$top_x + 0.88}] [expr {$jumper_y + 0.59}]
via4 [expr {$top_x + 0.29}] $jumper_y
via4 $jumper_end $jumper_y
rect metal5 [expr {$top_x + 0.29}] [expr {$jumper_y - 0.8}] $jumper_end [expr {$jumper_y + 0.8}]

# field units, straps and tracks; dummies out of reach of a track hang on their neighbours
proc line_over {gap x1 x2} {
    foreach entry $::lines {
        lassign $entry g a b
        if {$g == $gap && $a < $x2 + 0.5 && $b > $x1 - 0.5} {return 1}
    }
    return 0
}
set reached {}
for {set c 0} {$c < $ring_columns} {incr c} {
    set x [site_x $c]
    set units {}
    for {set r 0} {$r < $field_rows} {incr r} {
        if {![info exists site($c,$r)] || $site($c,$r) eq "slot"} continue
        set kind $site($c,$r)
        if {$kind ne "dummy"} {
            lappend units $kind [site_y $r]
        } elseif {[strapped $c $r]} {
            lappend units VSSA [site_y $r]
        }
    }
    array set track [tracks $x {-2.4 -1.6 -0.8 0.0} $units]

    for {set r 0} {$r < $field_rows} {incr r} {
        if {![info exists site($c,$r)] || $site($c,$r) eq "slot"} continue
        set y [site_y $r]
        set kind $site($c,$r)
        capacitor xfield_${c}_$r $lsb_side $x $y
        if {$kind ne "dummy"} {
            strap $lsb_side $x $y $track($kind)
            # lsb columns are strapped top to bottom and joined by one line, so LOW
            # carries little wiring; a unit here is one lsb, so unequal edges cost nothing
            if {$r < $lsb_rows} {
                rect metal4 [expr {$x - 1.2}] [expr {$y + $lsb_side / 2.0 - 0.5}] [expr {$x - 0.2}] [expr {$y + $site_y - $lsb_side / 2.0 + 0.5}]
            }
            continue
        }
        tie $lsb_side $x $y
        set here [strapped $c $r]
        if {$here} {
            strap $lsb_side $x $y $track(VSSA)
            lappend reached $c,$r
        }
        set right [expr {$c + 1}],$r
        if {[info exists site($right)] && $site($right) eq "dummy" && !($here && [strapped {*}[split $right ,]])} {
            rect metal4 [expr {$x + 2.5}] [expr {$y - 0.5}] [expr {$x + $site_x - 2.4}] [expr {$y + 0.5}]
            lappend joined($c,$r) $right
            lappend joined($right) $c,$r
        }
        set above $c,[expr {$r + 1}]
        if {[info exists site($above)] && $site($above) eq "dummy" && !($here && [strapped {*}[split $above ,]])} {
            if {[line_over $r [expr {$x - 1.0}] [expr {$x - 0.2}]]} {
                # a line runs in this gap, so the plates are joined in metal3 under it
                rect metal3 [expr {$x - 0.5}] [expr {$y + 2.1}] [expr {$x + 0.5}] [expr {$y + $site_y - 2.1}]
            } else {
                rect metal4 [expr {$x - 1.0}] [expr {$y + 1.7}] [expr {$x - 0.2}] [expr {$y + $site_y - 1.7}]
            }
            lappend joined($c,$r) $above
            lappend joined($above) $c,$r
        }
    }
    array unset track
}

# every dummy of the field must reach one on a VSSA track
for {set index 0} {$index < [llength $reached]} {incr index} {
    foreach next [lindex [array get joined [lindex $reached $index]] 1] {
        if {$next ni $reached} {lappend reached $next}
    }
}
foreach key [array names site] {
    if {$site($key) eq "dummy" && $key ni $reached} {error "dummy $key is not tied to VSSA"}
}

# metal4 columns down to the switch row
drop_to_row $top_x 0.6 [expr {$msb_y0 + 3.5 * $msb_pitch_y + 0.2}] $l_b1
drop_to_row $nb_x 0.4 [expr {[gap_y $nb_gap] + 0.2}] $l_b3
drop_to_row $na_x 0.4 [expr {[gap_y $na_gap] + 0.2}] $l_b2
drop_to_row $far_x 0.4 [expr {[gap_y $far_gap] + 0.2}] $l_b1
drop_to_row $low_x 0.4 [expr {[gap_y 0] + 0.2}] $l_b1

# bit slices: inverter, ground switch and reference switch
proc slice {bit x} {
    set w $::width(xref$bit)
    nmos xinv${bit}n $::width(xinvn) $x
    nmos xgnd$bit $w [expr {$x + 2.0}]
    nmos xref$bit $w [expr {$x + 4.0}]
    pmos xinv${bit}p $::width(xinvp) $x

    down_vssa [expr {$x - 0.22}]
    down [expr {$x + 0.22}] $::l_b2
    down_vssa [expr {$x + 1.78}]
    down [expr {$x + 2.22}] $::l_b1
    down [expr {$x + 3.78}] $::l_b1
    down [expr {$x + 4.22}] $::l_vref

    gate_up $x $::width(xinvn) $::l_m1
    gate_up [expr {$x + 2.0}] $w $::l_m2
    gate_up [expr {$x + 4.0}] $w $::l_m1
    gate_down $x $::l_m1
    up_vdda [expr {$x - 0.22}] $::width(xinvp)
    up [expr {$x + 0.22}] $::width(xinvp) $::l_a1

    level $::l_b1 [expr {$x + 2.22}] [expr {$x + 3.78}]
    level $::l_b2 [expr {$x + 0.22}] [expr {$x + 1.0}]
    level $::l_m1 $x [expr {$x + 4.0}]
    level $::l_m2 [expr {$x + 1.0}] [expr {$x + 2.0}]
    level $::l_a1 [expr {$x + 0.22}] [expr {$x + 1.0}]
    riser [expr {$x + 1.0}] $::l_b2 $::l_a1
    via2 [expr {$x + 1.0}] $::l_m2
    riser [expr {$x + 3.0}] $::l_b1 [bus_y P$bit]
    land P$bit [expr {$x + 3.0}]
    pin B$bit metal2 [expr {$x + 2.0}] $::l_m1
}
foreach bit {9 8 7 6 5} index {0 1 2 3 4} {
    slice $bit [expr {$msb_slices + $index * $slice_pitch}]
}
foreach bit {4 3 2 1 0} index {0 1 2 3 4} {
    slice $bit [expr {$lsb_slices + $index * $slice_pitch}]
}

# reset, match and far-plate switches: name, gate x, left, right and gate levels
set x_rstlow [expr {$low_x - 1.45}]
foreach {name x left right gate} [list \
    xrsttop $extra_x(rsttop) $l_b1 $l_vcm $l_rst \
    xmca $extra_x(mca) $l_b1 $l_b2 $l_m1 \
    xmcb $extra_x(mcb) $l_b1 $l_b3 $l_m1 \
    xfarcm $extra_x(farcm) $l_b1 $l_vcm $l_m2 \
    xfarbase $extra_x(farbase) $l_b1 $l_b2 $l_m1 \
    xrstlow $x_rstlow $l_b1 $l_vcm $l_rst] {
    nmos $name $width($name) $x
    down [expr {$x - 0.22}] $left
    down [expr {$x + 0.22}] $right
    gate_up $x $width($name) $gate
}

# far-plate inverter
set x $extra_x(step)
nmos xstepinvn $width(xstepinvn) $x
pmos xstepinvp $width(xstepinvp) $x
down_vssa [expr {$x - 0.22}]
down [expr {$x + 0.22}] $l_b3
gate_up $x $width(xstepinvn) $l_m1
gate_down $x $l_m1
up_vdda [expr {$x - 0.22}] $width(xstepinvp)
up [expr {$x + 0.22}] $width(xstepinvp) $l_a1

# their metal2: TOP, NA, NB, FAR, BASE, LOW, then STEP, STEPB, MCA and MCB
level $l_b1 [expr {$extra_x(rsttop) - 0.22}] $top_x
level $l_b2 [expr {$extra_x(mca) + 0.22}] $na_x
level $l_b3 [expr {$extra_x(mcb) + 0.22}] $nb_x
level $l_b1 $far_x [expr {$extra_x(farbase) - 0.22}]
level $l_b2 [expr {$extra_x(farbase) + 0.22}] $base_riser
level $l_b1 [expr {$x_rstlow - 0.22}] $low_x
level $l_b3 [expr {$extra_x(step) + 0.22}] $stepb_riser
level $l_m1 $extra_x(farbase) $extra_x(step)
level $l_m2 $extra_x(farcm) $stepb_riser
level $l_a1 [expr {$extra_x(step) + 0.22}] $stepb_riser
riser $stepb_riser $l_b3 $l_a1
via2 $stepb_riser $l_m2
riser $base_riser $l_b2 [bus_y BASE]
land BASE $base_riser
foreach name {mca mcb} {
    level $l_m1 [expr {$extra_x($name) - 0.3}] [expr {$extra_x($name) + 0.3}]
}

# rails
set row_left [expr {$msb_slices - 6.0}]
set row_right [expr {$lsb_slices + 4 * $slice_pitch + 10.0}]
set well_left [expr {$msb_slices - 1.5}]
set well_right [expr {$lsb_slices + 4 * $slice_pitch + 1.5}]
level $l_vref [expr {$msb_slices + 4.22}] [expr {$lsb_slices + 4 * $slice_pitch + 4.22}]
level $l_vcm [expr {$extra_x(rsttop) + 0.22}] [expr {$x_rstlow + 0.22}]
level $l_rst $extra_x(rsttop) $x_rstlow
tap psd $row_left $row_right 0.4
rect metal1 $row_left 0.0 $row_right 0.8
rect nwell $well_left 11.6 $well_right 15.9
tap nsd [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] 15.25
rect metal1 [expr {$well_left + 0.3}] 14.85 [expr {$well_right - 0.3}] 15.65

# VSSA bus down to the rail
foreach x $vssa_risers {
    riser $x 0.4 [bus_y VSSA]
    via1 $x 0.4
    land VSSA $x
}

# buses
foreach net [array names bus_extent] {
    set xs [lsort -real $bus_extent($net)]
    set y [bus_y $net]
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
}

# ports
pin TOP metal4 $top_x [expr {$msb_y0 + 2.5 * $msb_pitch_y}]
pin LOW metal4 $low_x [expr {$field_y0 - 1.0}]
pin RST metal2 [expr {$extra_x(rsttop) + 5.0}] $l_rst
pin VREF metal2 [expr {$msb_slices + 5.0}] $l_vref
pin VCM metal2 [expr {$extra_x(rsttop) + 5.0}] $l_vcm
pin BASE metal2 [expr {$base_riser + 2.0}] [bus_y BASE]
pin MCA metal2 [expr {$extra_x(mca) + 0.3}] $l_m1
pin MCB metal2 [expr {$extra_x(mcb) + 0.3}] $l_m1
pin STEP metal2 [expr {$extra_x(step) - 1.5}] $l_m1
pin VDDA metal1 [expr {$msb_slices + 5.0}] 15.55
pin VSSA metal1 [expr {$msb_slices + 5.0}] 0.7

select top cell
file mkdir build/layout
gds write build/layout/kc_dac.gds
quit -noprompt
