# leccount drain clamp layout

drc off
snap internal
load leccount_clamp
box 0 0 0 0
set risers {}
set band 0

# geometry helpers
proc snapped {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format %.3fum [snapped $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place a kit transistor with its left edge at left and its channel-side edge at edge.
# A pfet (kind p) has its supply rail above it and an nfet below it, reached by a
# metal1 strap from its guard ring; with no edge given, the ring sits on the rail.
# The gate contacts sit on the side away from the rail, joined by a metal1 bar
# that ends beside the last source/drain column.
proc transistor {name model w l nf kind left edge rail} {
    global device band
    set thick [string match *g5v0* $model]
    set gate_to_poly [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set effective [expr {$thick ? 0.0 : 0.185}]
    set tap_space [expr {$thick ? 0.38 : 0.28}]
    set gate_space [expr {$thick ? 0.38 : 0.20}]

    # Follow the kit generator's finger pitch and core offsets.
    set half_gate [expr {$l / 2.0}]
    if {$nf > 1 && $half_gate < $effective / 2.0} {
        set half_gate [expr {ceil($effective / 2.0 / 0.005 - 1e-6) * 0.005}]
    }
    set finger [expr {2.0 * $half_gate + 0.58}]
    set pitch [expr {$finger - 0.29}]
    set core_x [expr {($nf - 1) * $pitch + $finger}]
    set contacted [expr {$w / 2.0 + $gate_to_poly + 0.165}]
    set bare [expr {$w / 2.0 + 0.13}]
    set ring_x [expr {$core_x / 2.0 + $tap_space + 0.145}]
    set ring_y [expr {$bare / 2.0 + $contacted / 2.0 + $gate_space + 0.145}]
    set margin [expr {$thick ? 0.35 : 0.265}]

    if {$kind eq "p"} {
        set options [list topc 0 botc 1 viagt 100]
        set shift [expr {($contacted - $bare) / 2.0}]
        set center_y [expr {$edge eq "" ? $rail - $ring_y : $edge + $margin + $ring_y}]
        set ring_rail [expr {$center_y + $ring_y}]
        set gate_side -1
    } else {
        set options [list topc 1 botc 0 viagb 100]
        set shift [expr {($bare - $contacted) / 2.0}]
        set center_y [expr {$edge eq "" ? $rail + $ring_y : $edge - $margin - $ring_y}]
        set ring_rail [expr {$center_y - $ring_y}]
        set gate_side 1
    }
    set center_x [expr {$left + $margin + $ring_x}]

    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf {*}$options]
    box [um $center_x] [um $center_y] [um $center_x] [um $center_y]
    getcell $cell child 0 0 parent [um $center_x] [um $center_y]
    identify $name

    set body_y [expr {$center_y + $shift}]
    set columns {}
    for {set column 0} {$column <= $nf} {incr column} {
        lappend columns [expr {$center_x + ($column - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set index 0} {$index < $nf} {incr index} {
        lappend fingers [expr {$center_x + ($index - ($nf - 1) / 2.0) * $pitch}]
    }
    set gate_y [expr {$body_y + $gate_side * ($w / 2.0 + $gate_to_poly)}]
    set gate_x [expr {[lindex $columns end] + 0.5}]
    set pad [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    rect metal1 [expr {[lindex $fingers 0] - $pad}] [expr {$gate_y - 0.12}] \
        [expr {$gate_x + 0.16}] [expr {$gate_y + 0.12}]
    square via1 $gate_x $gate_y 0.32
    rect metal1 [expr {$center_x - 0.3}] $ring_rail [expr {$center_x + 0.3}] $rail

    set device($name,columns) $columns
    set device($name,body) $body_y
    set device($name,gate) [list $gate_x $gate_y]
    set device($name,rail) $ring_rail
    set device($name,kind) $kind
    set device($name,band) $band
    set device($name,bottom) [expr {$center_y - $ring_y - $margin}]
    set device($name,top) [expr {$center_y + $ring_y + $margin}]
    return [expr {$center_x + $ring_x + $margin}]
}

# Tie a source/drain column straight to its rail in metal1.
proc tie {name column} {
    global device
    set x [lindex $device($name,columns) $column]
    rect metal1 [expr {$x - 0.115}] $device($name,body) [expr {$x + 0.115}] $device($name,rail)
}

# Note a terminal that joins its net's track.
# Terminal is g for the gate or a source/drain column index.
proc wire {name terminal net} {
    global device terminals
    if {$terminal eq "g"} {
        lassign $device($name,gate) x y
    } else {
        set x [lindex $device($name,columns) $terminal]
        set y $device($name,body)
        square via1 $x $y 0.32
    }
    lappend terminals [list $net,$device($name,band),$device($name,kind) $x $y]
}

# Pack the tracks of one side, each on the first free level from start.
proc pack_tracks {names start step} {
    global track
    set spans {}
    foreach name $names {
        lappend spans [list $name {*}[lrange $track($name) 1 2]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span name low high
        set row 0
        while {$row < [llength $ends] && [lindex $ends $row] > $low - 1.0} {
            incr row
        }
        if {$row == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $row $high
        }
        lset track($name) 0 [expr {$start + $step * $row}]
    }
    return [llength $ends]
}

# Give the pfet terminals of each band tracks in the upper half of its channel
# and the nfet terminals tracks in the lower half, so that no metal2 stubs of
# two rows meet. A net with more than one track gets a metal4 riser through them.
proc assign_tracks {pitch} {
    global terminals track risers reach channel
    foreach item $terminals {
        lassign $item name x
        if {[info exists track($name)]} {
            lassign $track($name) level low high
            set track($name) [list 0 [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            set track($name) [list 0 $x $x]
        }
    }
    foreach name [array names reach] {
        if {[info exists track($name)]} {
            lassign $track($name) level low high
            set track($name) [list 0 [expr {min($low, $reach($name))}] [expr {max($high, $reach($name))}]]
        } else {
            set track($name) [list 0 $reach($name) $reach($name)]
        }
    }

    foreach name [array names track] {
        lappend pieces([lindex [split $name ,] 0]) $name
    }
    foreach net [lsort [array names pieces]] {
        if {[llength $pieces($net)] < 2} {
            continue
        }
        set seeded [lsearch -index 0 $risers $net]
        if {$seeded >= 0} {
            set x [lindex $risers $seeded 1]
            foreach name $pieces($net) {
                lassign $track($name) level low high
                set track($name) [list $level [expr {min($low, $x)}] [expr {max($high, $x)}]]
            }
            continue
        }
        set x -1e9
        foreach name $pieces($net) {
            set x [expr {max($x, [lindex $track($name) 1])}]
        }
        while {1} {
            set free 1
            foreach riser $risers {
                if {abs([lindex $riser 1] - $x) < 0.7} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
            set x [expr {$x + 0.1}]
        }
        lappend risers [list $net $x]
        foreach name $pieces($net) {
            lassign $track($name) level low high
            set track($name) [list $level [expr {min($low, $x)}] [expr {max($high, $x)}]]
        }
    }

    set used {}
    foreach key [lsort [array names channel]] {
        lassign $channel($key) bottom top
        set upper [array names track *,$key,p]
        set lower [array names track *,$key,n]
        lappend used $key [pack_tracks $upper $top -$pitch] [pack_tracks $lower $bottom $pitch]
    }
    set placed {}
    foreach riser $risers {
        lassign $riser net x
        if {![info exists pieces($net)] || [llength $pieces($net)] < 2} {
            continue
        }
        set levels {}
        foreach name $pieces($net) {
            lappend levels [lindex $track($name) 0]
        }
        lappend placed [list $net $x $levels]
    }
    set risers $placed
    return $used
}

# Draw the stubs in metal2, the tracks in metal3 and the risers in metal4.
proc draw_wiring {} {
    global terminals track risers
    foreach item $terminals {
        lassign $item name x y
        set level [lindex $track($name) 0]
        # Widen a short stub to the via2 pad, so that its two pads leave no notch.
        set half [expr {abs($y - $level) < 0.8 ? 0.185 : 0.1}]
        rect metal2 [expr {$x - $half}] [expr {min($y, $level) - 0.16}] \
            [expr {$x + $half}] [expr {max($y, $level) + 0.16}]
        square metal2 $x $level 0.37
        square via2 $x $level 0.28
    }
    foreach name [array names track] {
        lassign $track($name) level low high
        set middle [expr {($low + $high) / 2.0}]
        set half [expr {max(($high - $low) / 2.0 + 0.2, 0.35)}]
        rect metal3 [expr {$middle - $half}] [expr {$level - 0.2}] [expr {$middle + $half}] [expr {$level + 0.2}]
    }
    foreach riser $risers {
        lassign $riser net x levels
        set levels [lsort -real $levels]
        rect metal4 [expr {$x - 0.2}] [expr {[lindex $levels 0] - 0.2}] \
            [expr {$x + 0.2}] [expr {[lindex $levels end] + 0.2}]
        foreach level $levels {
            square via3 $x $level 0.32
        }
    }
}

# Wire a transistor with one source/drain column each way, tying supply
# terminals to the rail.
proc mos {name drain gate source} {
    global device
    set supply [expr {$device($name,kind) eq "p" ? "vdda" : "vssa"}]
    foreach column {0 1} net [list $drain $source] {
        if {$net eq $supply} {
            tie $name $column
        } else {
            wire $name $column $net
        }
    }
    wire $name g $gate
}

# Tie a dummy's gate and both columns to its rail.
proc dummy {name} {
    global device
    tie $name 0
    tie $name 1
    lassign $device($name,gate) x y
    rect metal2 [expr {$x - 0.16}] [expr {min($y, $device($name,rail)) - 0.16}] \
        [expr {$x + 0.16}] [expr {max($y, $device($name,rail)) + 0.16}]
    square via1 $x $device($name,rail) 0.32
}

# Place a chain of high-resistance poly units in series, standing on the rail
# like an nfet, with metal1 links between their ends in turn, and note where
# the chain's two ends join their nets.
proc chain {name count l left edge rail first last} {
    global device band terminals
    set ring_x 0.74
    set ring_y [expr {$l / 2.0 + 2.645}]
    set margin 0.265
    set center_y [expr {$edge - $margin - $ring_y}]
    set ring_rail [expr {$center_y - $ring_y}]
    set end [expr {$l / 2.0 + 1.0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $l viagb 100]
    set xs {}
    for {set unit 0} {$unit < $count} {incr unit} {
        set center_x [expr {$left + $margin + $ring_x}]
        box [um $center_x] [um $center_y] [um $center_x] [um $center_y]
        getcell $cell child 0 0 parent [um $center_x] [um $center_y]
        identify ${name}_$unit
        rect metal1 [expr {$center_x - 0.3}] $ring_rail [expr {$center_x + 0.3}] $rail
        lappend xs $center_x
        set left [expr {$center_x + $ring_x + $margin + 0.2}]
    }
    for {set unit 1} {$unit < $count} {incr unit} {
        set side [expr {$unit % 2 ? -1 : 1}]
        set y [expr {$center_y + $side * $end}]
        rect metal1 [expr {[lindex $xs [expr {$unit - 1}]] - 0.125}] [expr {$y - 0.125}] \
            [expr {[lindex $xs $unit] + 0.125}] [expr {$y + 0.125}]
    }
    set top_y [expr {$center_y + $end}]
    set last_y [expr {$count % 2 ? $center_y - $end : $top_y}]
    square via1 [lindex $xs 0] $top_y 0.32
    lappend terminals [list $first,$band,n [lindex $xs 0] $top_y]
    if {$last ne "vssa"} {
        square via1 [lindex $xs end] $last_y 0.32
        lappend terminals [list $last,$band,n [lindex $xs end] $last_y]
    } else {
        rect metal1 [expr {[lindex $xs end] - 0.125}] $ring_rail [expr {[lindex $xs end] + 0.125}] $last_y
    }
    return [expr {$left - 0.2}]
}

# Stack vias from metal1 up to metal3 at one point.
proc stack13 {x y} {
    square via1 $x $y 0.32
    square metal2 $x $y 0.4
    square via2 $x $y 0.28
    square metal3 $x $y 0.5
}

# Put a port label on a metal square.
proc pin {name layer x y number} {
    square $layer $x $y 0.4
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name FreeSans 0 0 0 0 center $layer
    port make $number
}

# set the sizes, with widths per finger
set size(Ipdn) {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
set size(Ipdp) {sky130_fd_pr__pfet_01v8 0.84 0.15 1}
set size(Iseln) {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
set size(Iselp) {sky130_fd_pr__pfet_01v8 0.84 0.15 1}
set size(MBp1) {sky130_fd_pr__pfet_01v8 4 2 1}
set size(MBp2) {sky130_fd_pr__pfet_01v8 4 2 1}
set size(MBn1) {sky130_fd_pr__nfet_01v8 1 4 1}
set size(MBn2) {sky130_fd_pr__nfet_01v8 1 4 1}
set size(MBn3) {sky130_fd_pr__nfet_01v8 1 4 1}
set size(MBn4) {sky130_fd_pr__nfet_01v8 1 4 1}
set size(MBn5) {sky130_fd_pr__nfet_01v8 1 4 1}
set size(MKp) {sky130_fd_pr__pfet_01v8 0.42 0.5 1}
set size(MKc) {sky130_fd_pr__nfet_01v8 1 1 1}
set size(MKi) {sky130_fd_pr__nfet_01v8 0.42 4 1}
set size(MKe) {sky130_fd_pr__nfet_01v8 0.42 0.5 1}
set size(MSp) {sky130_fd_pr__pfet_01v8 4 7 1}
set size(MSd1) {sky130_fd_pr__nfet_01v8 0.5 20 1}
set size(MSd2) {sky130_fd_pr__nfet_01v8 0.5 20 1}
set size(MCp) {sky130_fd_pr__pfet_01v8 4 10 1}
set size(MCd1) {sky130_fd_pr__nfet_01v8 0.5 20 1}
set size(MCd2) {sky130_fd_pr__nfet_01v8 0.5 20 1}
set size(MCd3) {sky130_fd_pr__nfet_01v8 0.5 20 1}
set size(MDbp) {sky130_fd_pr__pfet_01v8 0.42 0.5 1}
set size(MDbn) {sky130_fd_pr__nfet_01v8 0.42 0.5 1}
set size(MDsn) {sky130_fd_pr__nfet_01v8 0.42 0.5 1}
set size(MDcn) {sky130_fd_pr__nfet_01v8 0.42 0.5 1}
set size(MDg) {sky130_fd_pr__nfet_01v8 0.42 1 1}
set size(MDs) {sky130_fd_pr__nfet_01v8 0.42 1 1}
set size(MDt) {sky130_fd_pr__nfet_01v8 0.42 1 1}
set size(MT) {sky130_fd_pr__pfet_01v8 4 10 1}
foreach name {MIr1 MIr2 MIr3 MIr4 MIs1 MIs2 MIs3 MIs4 DIa DIb} {
    set size($name) {sky130_fd_pr__pfet_01v8_lvt 8 2 1}
}
foreach name {MFm1 MFm2 MFo1 MFo2 DFa DFb} {
    set size($name) {sky130_fd_pr__nfet_01v8 0.5 20 1}
}
set size(MNm) {sky130_fd_pr__nfet_01v8 2 1 1}
set size(MNo) {sky130_fd_pr__nfet_01v8 2 1 1}
foreach name {MLm1 MLm2 MLo1 MLo2 DLa DLb} {
    set size($name) {sky130_fd_pr__pfet_01v8_lvt 1 20 1}
}
foreach name {DTa DTb} {
    set size($name) {sky130_fd_pr__pfet_01v8 4 10 1}
}
set size(MRgn) {sky130_fd_pr__nfet_01v8_lvt 2 0.25 1}
set size(MRgp) {sky130_fd_pr__pfet_01v8_lvt 4 0.35 1}
set size(MRhn) {sky130_fd_pr__nfet_01v8_lvt 0.42 0.5 1}
set size(MRhp) {sky130_fd_pr__pfet_01v8_lvt 0.42 0.5 1}
set size(MHt) {sky130_fd_pr__nfet_01v8 1 8 1}
set size(MHa) {sky130_fd_pr__nfet_01v8_lvt 4 4 1}
set size(MHb) {sky130_fd_pr__nfet_01v8_lvt 4 4 1}
set size(MHl1) {sky130_fd_pr__pfet_01v8_lvt 2 8 1}
set size(MHl2) {sky130_fd_pr__pfet_01v8_lvt 2 8 1}
set size(MGt1) {sky130_fd_pr__nfet_01v8 1 4 1}
set size(MGt2) {sky130_fd_pr__nfet_01v8 1 4 1}
set size(MGa) {sky130_fd_pr__nfet_01v8_lvt 4 1 1}
set size(MGb) {sky130_fd_pr__nfet_01v8_lvt 4 1 1}
set size(MGl1) {sky130_fd_pr__pfet_01v8_lvt 2 2 1}
set size(MGl2) {sky130_fd_pr__pfet_01v8_lvt 2 2 1}
set size(MGs) {sky130_fd_pr__nfet_01v8 1 4 1}
foreach name {Mcas1 Mcas2 Mcas3 Mcas4 Msh} {
    set size($name) {sky130_fd_pr__nfet_01v8_lvt 8 0.5 1}
}
# Each resistor is a series chain of equal units: count and unit length.
array set ends {Rb1 {rtop rmid} Rb2 {rmid vssa} Rs {vshift shifted}}
set size(Rb1) {4 10}
set size(Rb2) {5 8}
set size(Rs) {25 10}
set size(Ck) {10 10}
set size(Cc) {13 13}
set size(Cr) {38 38}
set size(Cs) {22 22}

# set the rows
# The input pair, its fold sinks with the sink diode, the tail with its two
# sister sources and the load mirror each stand in common centroid between
# dummies. The shield cascode stands apart at the end of its row, so that x
# keeps clear of the force and sense lines.
set rows(0,n) {Ipdn Iseln MDbn MDsn MDcn MDg MDs MDt MKe MKi MKc MBn2 MBn3 MBn1 MBn4 MBn5 Rb1 Rb2 MGt1 MGs MGt2 MHt MCd1 MCd2 MCd3}
set rows(0,p) {Ipdp Iselp MDbp MKp MBp1 MBp2 MRgp MRhp MHl1 MHl2 MGl1 MGl2}
set rows(1,n) {DFa MFm1 MFo1 MSd1 MSd2 MFo2 MFm2 DFb MNm MNo}
set rows(1,p) {DIa MIr1 MIs1 MIs2 MIr2 MIr3 MIs3 MIs4 MIr4 DIb DTa MSp MT MCp DTb}
set rows(2,n) {MRgn MRhn MHa MHb MGa MGb Rs Mcas1 Mcas2 Mcas3 Mcas4 Msh}
set rows(2,p) {DLa MLm1 MLo1 MLo2 MLm2 DLb}
set bands {0 1 2}
set pitch 0.8
array set upper_rows {0 6 1 5 2 4}
array set lower_rows {0 8 1 7 2 9}
set gap 0.2
set shield_gap 4.0

# size a row by its tallest member
proc row_height {names} {
    global size
    set height 0.0
    foreach name $names {
        if {[string match R* $name]} {
            lassign $size($name) count l
            set height [expr {max($height, $l + 5.29 + 0.9)}]
        } else {
            lassign $size($name) model w l nf
            set height [expr {max($height, $w + 2.2)}]
        }
    }
    return $height
}

# place the bands
set floor 0.0
foreach band $bands {
    set nrail($band) $floor
    set channel_bottom [expr {$floor + [row_height $rows($band,n)] + 0.5}]
    set channel_top [expr {$channel_bottom + $pitch * ($lower_rows($band) + $upper_rows($band) - 1) + 0.5}]
    set channel($band) [list $channel_bottom [expr {$channel_top - 0.5}]]
    set prail($band) [expr {$channel_top + [row_height $rows($band,p)]}]

    set left 0.0
    foreach name $rows($band,n) {
        if {$name eq "Msh"} {
            set left [expr {$left + $shield_gap}]
        }
        if {[string match R* $name]} {
            lassign $size($name) count l
            set right [chain $name $count $l $left [expr {$channel_bottom - 0.5}] $floor {*}$ends($name)]
        } else {
            set right [transistor $name {*}$size($name) n $left [expr {$channel_bottom - 0.5}] $floor]
        }
        set left [expr {$right + $gap}]
    }
    set row_end($band,n) [expr {$left - $gap}]

    set left 0.0
    foreach name $rows($band,p) {
        set right [transistor $name {*}$size($name) p $left $channel_top $prail($band)]
        set left [expr {$right + $gap}]
    }
    set row_end($band,p) [expr {$left - $gap}]
    set well($band) [list [expr {$channel_top - 0.1}] $row_end($band,p) [expr {$prail($band) + 0.4}]]
    set floor [expr {$prail($band) + 1.5}]
}

# wire the inverters and the power-down switches
set band 0
mos Ipdn pdb pd vssa
mos Ipdp pdb pd vdda
mos Iseln selb sel_ref vssa
mos Iselp selb sel_ref vdda
mos MDbp vbp pdb vdda
mos MDbn nref pd vssa
mos MDsn vsn pd vssa
mos MDcn vbcn pd vssa
mos MDg gate pd vssa
mos MDs vshift pd vssa
mos MDt tail pd vssa

# wire the reference and its kick
mos MBp1 nref vbp vdda
mos MBp2 vbp vbp vdda
mos MBn1 nref nref vssa
foreach name {MBn2 MBn3 MBn4 MBn5} {
    mos $name vbp nref rtop
}
mos MKp kick pdb vdda
mos MKc kick nref vssa
mos MKi vbp kick kmid
mos MKe kmid pdb vssa

# wire the cascode bias
mos MCd1 vbcn vbcn vcd1
mos MCd2 vcd1 vbcn vcd2
mos MCd3 vcd2 vbcn vssa
mos MCp vbcn vbp vdda

# wire the amplifier
foreach name {DIa DIb DFa DFb DLa DLb DTa DTb} {
    dummy $name
}
mos MT tail vbp vdda
mos MSp vsn vbp vdda
mos MSd1 vsn vsn vsd
mos MSd2 vsd vsn vssa
foreach name {MIr1 MIr2 MIr3 MIr4} {
    mos $name foldm vd tail
}
foreach name {MIs1 MIs2 MIs3 MIs4} {
    mos $name foldo sense tail
}
mos MFm1 foldm vsn fm
mos MFm2 fm vsn vssa
mos MFo1 foldo vsn fo
mos MFo2 fo vsn vssa
mos MNm mirror vbcn foldm
mos MNo gate vbcn foldo
mos MLm1 lm1 mirror vdda
mos MLm2 mirror mirror lm1
mos MLo1 lo1 mirror vdda
mos MLo2 gate mirror lo1

# wire the reference-path hold
mos MRgn hold sel_ref gate
mos MRgp hold selb gate
mos MRhn hold selb copy
mos MRhp hold sel_ref copy
mos MHt htail nref vssa
mos MHa hm gate htail
mos MHb copy copy htail
mos MHl1 hm hm vdda
mos MHl2 copy hm vdda

# wire the shield bias
mos MGt1 gtail nref vssa
mos MGt2 gtail nref vssa
mos MGa gm gate gtail
mos MGb vshift shifted gtail
mos MGl1 gm gm vdda
mos MGl2 vshift gm vdda
mos MGs shifted nref vssa

# wire the cascodes
foreach name {Mcas1 Mcas2 Mcas3 Mcas4} {
    mos $name mid gate force
}
wire Msh 0 mid
wire Msh g vshift
lassign $device(Msh,columns) - x_column
square via1 $x_column $device(Msh,body) 0.32
rect metal2 [expr {$x_column - 0.2}] [expr {$device(Msh,body) - 0.5}] \
    [expr {$x_column + 0.2}] [expr {$device(Msh,body) + 0.5}]

# place the capacitors above the top band
# Their bottom plates keep 1.2 um clear of any unrelated metal3 below.
set top_band [lindex $bands end]
set cap_bottom [expr {$prail($top_band) + 2.0}]
set left 0.0
foreach {name top bottom} {Cr hold vssa Cs vshift vssa Cc gate vssa Ck vdda kick} {
    lassign $size($name) cap_w cap_l
    set plate_half [expr {($cap_w + 1.86) / 2.0}]
    set cap_x [expr {$left + $plate_half}]
    set cap_y [expr {$cap_bottom + ($cap_l + 0.4) / 2.0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]
    box [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
    getcell $cell child 0 0 parent [um $cap_x] [um $cap_y]
    identify $name
    set plate($name) [list [expr {$cap_x - 0.73}] [expr {$cap_x + $plate_half - 0.25}] $cap_y $top $bottom]
    set left [expr {$cap_x + $plate_half + 3.0}]
}
set cap_right [expr {$left - 3.0}]

# drop the plates in metal4
# A drop to a supply rail crosses the top band, so it is kept as clear of the
# risers as they are of each other.
foreach name {Cr Cs Cc Ck} {
    lassign $plate($name) top_x bottom_x cap_y top bottom
    foreach x [list $top_x $bottom_x] net [list $top $bottom] {
        if {$net eq "vssa" || $net eq "vdda"} {
            lappend risers [list ${net}_$name $x]
        } else {
            set reach($net,$top_band,p) $x
            lappend risers [list $net $x]
        }
    }
}

# assign the tracks
set used [assign_tracks $pitch]
puts "tracks used (band, above, below): $used"
foreach {key above below} $used {
    if {$above > $upper_rows($key) || $below > $lower_rows($key)} {
        error "band $key needs $above tracks above and $below below"
    }
}

# finish the drops
foreach name {Cr Cs Cc Ck} {
    lassign $plate($name) top_x bottom_x cap_y top bottom
    foreach x [list $top_x $bottom_x] net [list $top $bottom] {
        if {$net eq "vssa"} {
            set level $nrail($top_band)
            stack13 $x $level
        } elseif {$net eq "vdda"} {
            set level $prail($top_band)
            stack13 $x $level
        } else {
            set level [lindex $track($net,$top_band,p) 0]
        }
        rect metal4 [expr {$x - 0.2}] [expr {$level - 0.2}] [expr {$x + 0.2}] $cap_y
        square via3 $x $level 0.32
    }
}

# draw the rails, the supply straps and the wells
set block_right $cap_right
foreach key [array names row_end] {
    set block_right [expr {max($block_right, $row_end($key))}]
}
set vdda_strap -1.2
set vssa_strap -2.6
foreach band $bands {
    rect metal1 [expr {$vssa_strap - 0.3}] [expr {$nrail($band) - 0.2}] $block_right [expr {$nrail($band) + 0.2}]
    rect metal1 [expr {$vdda_strap - 0.3}] [expr {$prail($band) - 0.2}] $block_right [expr {$prail($band) + 0.2}]
    square via1 $vssa_strap $nrail($band) 0.32
    square via1 $vdda_strap $prail($band) 0.32
    lassign $well($band) bottom right top
    rect nwell 0.0 $bottom $right $top
}
rect metal2 [expr {$vssa_strap - 0.2}] [expr {$nrail(0) - 0.2}] [expr {$vssa_strap + 0.2}] [expr {$nrail($top_band) + 0.2}]
rect metal2 [expr {$vdda_strap - 0.2}] [expr {$prail(0) - 0.2}] [expr {$vdda_strap + 0.2}] [expr {$prail($top_band) + 0.2}]

draw_wiring

# label the ports
pin vdda metal1 0.5 $prail(0) 1
pin vssa metal1 0.5 $nrail(0) 2
foreach {net key number} {vd 1,p 3 sense 1,p 4 force 2,n 5} {
    lassign $track($net,$key) level low high
    pin $net metal3 [expr {$low + 0.1}] $level $number
}
pin x metal2 $x_column $device(Msh,body) 6
foreach {net key number} {sel_ref 0,n 7 pd 0,n 8} {
    lassign $track($net,$key) level low high
    pin $net metal3 [expr {$low + 0.1}] $level $number
}

# write the layout
file mkdir build/layout
select clear
gds write build/layout/leccount_clamp.gds
puts "wrote build/layout/leccount_clamp.gds"
quit -noprompt
