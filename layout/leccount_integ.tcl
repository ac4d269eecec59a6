# leccount integrator layout

drc off
snap internal
load leccount_integ
box 0 0 0 0
set risers {}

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

# Place a kit transistor with its left edge at left, or with its gate via at x
# when left is given as {gate x}, and its channel-side edge at edge.
# A pfet (kind p) has its supply rail above it and an nfet below it, reached by a
# metal1 strap from its guard ring; with no edge given, the ring sits on the rail.
# The gate contacts sit on the side away from the rail, joined by a metal1 bar
# that ends beside the last source/drain column.
proc transistor {name model w l nf kind left edge rail} {
    global device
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
    if {[lindex $left 0] eq "gate"} {
        set center_x [expr {[lindex $left 1] - 0.5 - $nf * $pitch / 2.0}]
    } else {
        set center_x [expr {$left + $margin + $ring_x}]
    }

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
    set device($name,left) [expr {$center_x - $ring_x - $margin}]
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

# Note a terminal that joins its net's track, on the side of the channel that
# faces its row unless side names the other.
# Terminal is g for the gate or a source/drain column index.
proc wire {name terminal net {side ""}} {
    global device terminals
    if {$terminal eq "g"} {
        lassign $device($name,gate) x y
    } else {
        set x [lindex $device($name,columns) $terminal]
        set y $device($name,body)
        square via1 $x $y 0.32
    }
    if {$side eq ""} {
        set side $device($name,kind)
    }
    lappend terminals [list $net,$side $x $y]
}

# Pack the tracks of one side, each on the first free level from start, after
# the tracks that row names a level for.
proc pack_tracks {names start step} {
    global track row
    set spans {}
    set taken {}
    foreach name $names {
        lassign $track($name) level low high
        if {[info exists row($name)]} {
            lappend taken [list $row($name) $low $high]
            lset track($name) 0 [expr {$start + $step * $row($name)}]
        } else {
            lappend spans [list $name $low $high]
        }
    }
    foreach span [lsort -real -index 1 $spans] {
        lassign $span name low high
        set level 0
        while {1} {
            set free 1
            foreach other $taken {
                lassign $other level2 low2 high2
                if {$level2 == $level && $low < $high2 + 1.0 && $low2 < $high + 1.0} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
            incr level
        }
        lappend taken [list $level $low $high]
        lset track($name) 0 [expr {$start + $step * $level}]
    }
    set used 0
    foreach other $taken {
        set used [expr {max($used, [lindex $other 0] + 1)}]
    }
    return $used
}

# Give the pfet terminals tracks in the upper half of the channel and the nfet
# terminals tracks in the lower half, so that no metal2 stubs of the two rows
# meet. A net with both gets a metal4 riser between its two tracks.
proc assign_tracks {bottom top pitch} {
    global terminals track risers reach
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
        if {![info exists track($name)]} {
            continue
        }
        lassign $track($name) level low high
        set track($name) [list 0 [expr {min($low, $reach($name))}] [expr {max($high, $reach($name))}]]
    }
    set upper [array names track *,p]
    set lower [array names track *,n]

    foreach name $upper {
        set net [lindex [split $name ,] 0]
        if {![info exists track($net,n)] || [lsearch -index 0 $risers $net] >= 0} {
            continue
        }
        set x [expr {max([lindex $track($net,p) 1], [lindex $track($net,n) 1])}]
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
        foreach side {p n} {
            lassign $track($net,$side) level low high
            set track($net,$side) [list $level [expr {min($low, $x)}] [expr {max($high, $x)}]]
        }
    }

    set used_upper [pack_tracks $upper $top -$pitch]
    set used_lower [pack_tracks $lower $bottom $pitch]
    set placed {}
    foreach riser $risers {
        lassign $riser net x
        if {![info exists track($net,n)] || ![info exists track($net,p)]} {
            continue
        }
        lappend placed [list $net $x [lindex $track($net,n) 0] [lindex $track($net,p) 0]]
    }
    set risers $placed
    return [list $used_upper $used_lower]
}

# Draw the stubs in metal2, the tracks in metal3, or in metal4 for the nets in
# high, and the risers in metal4.
proc draw_wiring {high} {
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
        if {[lsearch $high $name] >= 0} {
            square metal3 $x $level 0.5
            square via3 $x $level 0.32
        }
    }
    foreach name [array names track] {
        lassign $track($name) level low high_x
        set middle [expr {($low + $high_x) / 2.0}]
        set half [expr {max(($high_x - $low) / 2.0 + 0.2, 0.35)}]
        set layer [expr {[lsearch $high $name] >= 0 ? "metal4" : "metal3"}]
        rect $layer [expr {$middle - $half}] [expr {$level - 0.2}] [expr {$middle + $half}] [expr {$level + 0.2}]
    }
    foreach riser $risers {
        lassign $riser net x low high_y
        rect metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high_y + 0.2}]
        if {[lsearch $high $net,n] < 0} {
            square via3 $x $low 0.32
        }
        if {[lsearch $high $net,p] < 0} {
            square via3 $x $high_y 0.32
        }
    }
}

# Stop on any metal4 track that crosses a riser of another net or runs beside
# another metal4 track.
proc check_high {high drops} {
    global track risers
    foreach name $high {
        lassign $track($name) level low high_x
        set net [lindex [split $name ,] 0]
        foreach riser [concat $risers $drops] {
            lassign $riser other x bottom top
            if {$other ne $net && $x > $low - 0.7 && $x < $high_x + 0.7 \
                    && $level > $bottom - 0.7 && $level < $top + 0.7} {
                error "$name crosses the riser of $other"
            }
        }
        foreach second $high {
            lassign $track($second) level2 low2 high2
            if {$second ne $name && abs($level2 - $level) < 0.9 && $low2 < $high_x + 1.0 && $low < $high2 + 1.0} {
                error "$name runs beside $second in metal4"
            }
        }
    }
}

# Stop on any two stubs of different nets that come too close.
proc check_stubs {} {
    global terminals track
    foreach first $terminals {
        foreach second $terminals {
            lassign $first name1 x1 y1
            lassign $second name2 x2 y2
            set net1 [lindex [split $name1 ,] 0]
            set net2 [lindex [split $name2 ,] 0]
            if {$net1 eq $net2 || $x1 > $x2 || $x2 - $x1 >= 0.42} {
                continue
            }
            set level1 [lindex $track($name1) 0]
            set level2 [lindex $track($name2) 0]
            if {min($y1, $level1) < max($y2, $level2) + 0.46 && min($y2, $level2) < max($y1, $level1) + 0.46} {
                error "stubs of $net1 and $net2 meet near x = $x1"
            }
        }
    }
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
set size(N0) {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
set size(P0) {sky130_fd_pr__pfet_01v8 0.84 0.25 1}
set size(N1) {sky130_fd_pr__nfet_g5v0d10v5 10 0.5 1}
set size(P1) {sky130_fd_pr__pfet_01v8_lvt 4 0.5 1}
set size(P14) {sky130_fd_pr__pfet_01v8 4 0.25 1}
set size(P16) {sky130_fd_pr__pfet_01v8_lvt 2 0.35 1}
set size(N16) {sky130_fd_pr__nfet_g5v0d10v5 0.42 2 1}
set size(N17) {sky130_fd_pr__nfet_01v8 1 0.25 1}
set size(N18) {sky130_fd_pr__nfet_01v8 1 0.15 1}
set size(P17) {sky130_fd_pr__pfet_01v8 0.42 0.25 1}
set size(N21) {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
set size(P21) {sky130_fd_pr__pfet_01v8 0.42 0.25 1}
set size(N24) {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
set size(P24) {sky130_fd_pr__pfet_01v8 0.84 0.25 1}
set size(N10) {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
set size(P10) {sky130_fd_pr__pfet_01v8 2 0.25 1}
set size(N11) {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
set size(N12) {sky130_fd_pr__nfet_01v8 0.42 2 1}
set size(P12) {sky130_fd_pr__pfet_01v8 0.42 1 1}
set size(N13) {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
set size(P13) {sky130_fd_pr__pfet_01v8 0.84 0.25 1}
set size(N2) {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
set size(P2) {sky130_fd_pr__pfet_01v8_lvt 0.42 1.5 1}
set size(C2) {sky130_fd_pr__pfet_01v8 1 0.5 1}
set size(N3) {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
set size(P3) {sky130_fd_pr__pfet_01v8 0.84 0.25 1}
set size(N4) {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
set size(P4) {sky130_fd_pr__pfet_01v8 0.84 0.25 1}
set size(N7) {sky130_fd_pr__nfet_01v8 1.68 0.25 1}
set size(N8) {sky130_fd_pr__nfet_01v8 1.68 0.15 1}
set size(P7) {sky130_fd_pr__pfet_01v8 1.68 0.25 1}
set size(P8) {sky130_fd_pr__pfet_01v8 1.68 0.25 1}
set size(N5) {sky130_fd_pr__nfet_01v8 3 0.15 1}
set size(P5) {sky130_fd_pr__pfet_01v8 3 0.25 1}
set size(P22) {sky130_fd_pr__pfet_01v8 2.5 0.5 2}
set size(P23) {sky130_fd_pr__pfet_01v8 2.5 0.5 2}
set size(N6) {sky130_fd_pr__nfet_01v8 1 0.15 1}
set size(N9) {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
set size(P6) {sky130_fd_pr__pfet_01v8 2 0.25 1}
set size(P9) {sky130_fd_pr__pfet_01v8 2 0.25 1}
set size(P15) {sky130_fd_pr__pfet_01v8 1.6 1.25 1}
set size(N19) {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
set size(P19) {sky130_fd_pr__pfet_01v8 0.84 0.25 1}
set size(N20) {sky130_fd_pr__nfet_01v8 1 0.15 1}
set size(P20) {sky130_fd_pr__pfet_01v8 2 0.25 1}
set size(C1) {3.8 3.8}

# set the channel
set pitch 0.8
set upper_rows 7
set lower_rows 3

# set the rows
# The two thick-oxide devices on x stand between the pfets on either side, and
# each nfet sits under the pfet it pairs with, to keep both short. Where an nfet
# has no partner of its own gate, it takes a space left after a pfet.
set gap 0.2
set well_gap 1.5
set before {P22 P23 P15 P14 P1 P16}
set detectors {N1 N16}
set after {P17 P21 P24 P10 P12 P13 P0 P2 C2 P3 P4 P7 P8 P5 P6 P9 P19 P20}
set pfets [concat $before $after]
set nfets {N18 N17 N21 N24 N10 N11 N12 N13 N0 N2 N3 N4 N7 N8 N5 N9 N6 N19 N20}
array set partner {N18 {P17 0} N17 {P17 2.5} N21 {P21 0} N24 {P24 0} N10 {P10 0}
    N11 {P10 2.4} N12 {P12 0} N13 {P13 0} N0 {P0 0} N2 {P2 0} N3 {P3 0} N4 {P4 0}
    N7 {P7 0} N8 {P8 0} N5 {P5 0} N9 {P6 0} N6 {P9 0} N19 {P19 0} N20 {P20 0}}
array set space {P17 2.5 P10 3.4}

# place the channel
set nfet_top 0.0
foreach name $nfets {
    lassign $size($name) model w l nf
    set nfet_top [expr {max($nfet_top, $w + 2.0)}]
}
set channel [expr {$nfet_top + 0.5}]
set channel_top [expr {$channel + $pitch * ($lower_rows + $upper_rows - 1) + 0.5}]

# place the pfets and the detector devices
set tallest 0.0
foreach name $pfets {
    lassign $size($name) model w l nf
    set tallest [expr {max($tallest, $w + 2.2)}]
}
set prail [expr {$channel_top + $tallest}]
set left 0.0
foreach name $before {
    set device($name,left) $left
    set left [expr {[transistor $name {*}$size($name) p $left $channel_top $prail] + $gap}]
}
set well_left_end [expr {$left - $gap}]
set left [expr {$left - $gap + $well_gap}]
set detector_left $left
# Take the detector devices' terminals to the upper tracks, with the pfets they
# meet, which saves x a second track.
foreach name $detectors {
    set left [expr {[transistor $name {*}$size($name) n $left "" 0.0] + 0.5}]
    set device($name,kind) p
}
set left [expr {$left - 0.5 + $well_gap}]
set detector_right [expr {$left - $well_gap}]
set well_right_start $left
foreach name $after {
    set device($name,left) $left
    set left [expr {[transistor $name {*}$size($name) p $left $channel_top $prail] + $gap}]
    if {[info exists space($name)]} {
        set left [expr {$left + $space($name)}]
    }
}
set pfet_right [expr {$left - $gap}]

# place the nfet row
# Each nfet's gate via sits under its partner's, so that a gate, and a drain
# that the pair shares, run straight up to the partner's tracks.
set left $detector_right
foreach name $nfets {
    lassign $partner($name) above offset
    set gate_x [expr {[lindex $device($above,gate) 0] + $offset}]
    set right [transistor $name {*}$size($name) n [list gate $gate_x] [expr {$channel - 0.5}] 0.0]
    if {$device($name,left) < $left} {
        error "$name overlaps its left neighbour by [expr {$left - $device($name,left)}] um"
    }
    set left [expr {$right + $gap}]
}
set nfet_right [expr {$left - $gap}]

# wire the power-down complement
tie N0 0
wire N0 1 pdb p
wire N0 g pd p
tie P0 0
wire P0 1 pdb
wire P0 g pd

# wire the detector
tie N1 0
wire N1 1 n1
wire N1 g x
tie P14 0
wire P14 1 v1
wire P14 g pd
wire P1 0 v1
wire P1 1 n1
wire P1 g x

# wire the restore detector
tie P16 0
wire P16 1 r
wire P16 g x
wire N16 0 r1
wire N16 1 r
wire N16 g x
wire N17 0 r1
wire N17 1 r2
wire N17 g q
tie N18 0
wire N18 1 r2
wire N18 g pdb p
tie P17 0
wire P17 1 r
wire P17 g pdb

# wire the restore edge
tie N21 0
wire N21 1 rn p
wire N21 g r p
tie P21 0
wire P21 1 rn
wire P21 g r
tie N24 0
wire N24 1 rs p
wire N24 g rn p
tie P24 0
wire P24 1 rs
wire P24 g rn

# wire the latch
tie N10 0
wire N10 1 qb
wire N10 g n1
tie P10 0
wire P10 1 qb
wire P10 g rs
tie N11 0
wire N11 1 qb
wire N11 g pd
tie N12 0
wire N12 1 qb p
wire N12 g q p
tie P12 0
wire P12 1 qb
wire P12 g q
tie N13 0
wire N13 1 q p
wire N13 g qb p
tie P13 0
wire P13 1 q
wire P13 g qb

# wire the release timer
tie N2 0
wire N2 1 h p
wire N2 g q p
tie P2 0
wire P2 1 h
wire P2 g q
tie C2 0
tie C2 1
wire C2 g h
tie N3 0
wire N3 1 hb p
wire N3 g h p
tie P3 0
wire P3 1 hb
wire P3 g h
tie N4 0
wire N4 1 ha p
wire N4 g hb p
tie P4 0
wire P4 1 ha
wire P4 g hb

# wire the stack gate
wire N7 0 gb p
wire N7 1 gn
wire N7 g qb p
wire N8 0 gn
tie N8 1
wire N8 g ha p
tie P7 0
wire P7 1 gb
wire P7 g qb
tie P8 0
wire P8 1 gb
wire P8 g ha
tie N5 0
wire N5 1 g p
wire N5 g gb p
tie P5 0
wire P5 1 g
wire P5 g gb

# wire the reset stack
tie P22 0
tie P22 2
wire P22 1 s1
wire P22 g g
wire P23 0 s1
wire P23 2 s1
wire P23 1 x
wire P23 g g

# wire the pulse gate
tie N9 0
wire N9 1 p0
wire N9 g pd p
tie P6 0
wire P6 1 p2
wire P6 g pd
tie N6 0
wire N6 1 p0 p
wire N6 g g p
wire P9 0 p2
wire P9 1 p0
wire P9 g g

# wire the charge cancel and output buffer
wire P15 0 x
wire P15 1 x
wire P15 g p0
tie N19 0
wire N19 1 p1 p
wire N19 g p0 p
tie P19 0
wire P19 1 p1
wire P19 g p0
tie N20 0
wire N20 1 pulse p
wire N20 g p1 p
tie P20 0
wire P20 1 pulse
wire P20 g p1

# place the capacitor over the reset stack
# Its bottom plate keeps 1.2 um above the top track, as the MIM rules ask of
# unrelated metal3.
lassign $size(C1) cap_w cap_l
set plate_half [expr {($cap_w + 1.86) / 2.0}]
set cap_x [expr {$device(P22,left) + $plate_half}]
set cap_y [expr {$channel_top + 1.2 + ($cap_l + 0.4) / 2.0}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]
box [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
getcell $cell child 0 0 parent [um $cap_x] [um $cap_y]
identify C1
# Flipped, it takes its bottom plate's contacts on the left, clear of the
# metal4 track of g.
select cell C1
sideways
select clear

# drop the top plate to x and the bottom plate to vssa in metal4
# The vssa drop crosses the channel, so it is kept as clear of the risers as they
# are of each other.
set drop_x [expr {$cap_x + 0.73}]
set reach(x,p) $drop_x
set reach(x,n) $drop_x
set ground_x [expr {$cap_x - $plate_half + 0.25}]
lappend risers [list x $drop_x] [list vssa $ground_x]

# assign the tracks
# The top track takes x, so that its drop to the capacitor crosses no other, and
# the metal4 tracks keep a track between them.
array set row {x,p 0 g,p 1 h,p 3 n1,p 5}
lassign [assign_tracks $channel [expr {$channel_top - 0.5}] $pitch] used_upper used_lower
puts "tracks used: $used_upper of $upper_rows above, $used_lower of $lower_rows below"
if {$used_upper > $upper_rows || $used_lower > $lower_rows} {
    error "the channel needs $used_upper tracks above and $used_lower below"
}
rect metal4 [expr {$drop_x - 0.2}] [expr {[lindex $track(x,p) 0] - 0.2}] [expr {$drop_x + 0.2}] $cap_y
square via3 $drop_x [lindex $track(x,p) 0] 0.32
rect metal4 [expr {$ground_x - 0.2}] -0.2 [expr {$ground_x + 0.2}] $cap_y
square via3 $ground_x 0.0 0.32
stack13 $ground_x 0.0

# draw the rails and the wells
set block_right [expr {max($nfet_right, $pfet_right, $ground_x + 0.2)}]
rect metal1 0.0 -0.2 $block_right 0.2
rect metal1 0.0 [expr {$prail - 0.2}] $block_right [expr {$prail + 0.2}]
set well_bottom $prail
foreach name $pfets {
    set well_bottom [expr {min($well_bottom, $device($name,bottom))}]
}
rect nwell 0.0 $well_bottom $well_left_end [expr {$prail + 0.4}]
rect nwell $well_right_start $well_bottom $pfet_right [expr {$prail + 0.4}]

# lift the timing nets to metal4
set high {g,p n1,p h,p}
check_stubs
check_high $high [list [list x $drop_x [lindex $track(x,p) 0] $cap_y] [list vssa $ground_x 0.0 $cap_y]]
draw_wiring $high

# label the ports
pin vdda metal1 0.5 $prail 1
pin vssa metal1 0.5 0.0 2
lassign $track(x,p) level low high
pin x metal3 [expr {$high - 0.1}] $level 3
lassign $track(pd,p) level low high
pin pd metal3 [expr {$low + 0.1}] $level 4
lassign $track(pulse,p) level low high
pin pulse metal3 [expr {$high - 0.1}] $level 5

# write the layout
file mkdir build/layout
select clear
gds write build/layout/leccount_integ.gds
puts "wrote build/layout/leccount_integ.gds"
quit -noprompt
