# leccount controller leakage

source [file join [file dirname [file normalize [info script]]] leccount_files.tcl]

namespace eval ::leccount::leakage {
    namespace import ::leccount::files::read_text

    variable process ff
    variable temperature 125
    variable supply 1.98
    variable step_ns 1000
    variable row_ns 50
    variable edge_ns 0.1
    variable power_ports {VGND VNB VPB VPWR}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Count the instances of each cell from the lines the cell dump prints
proc ::leccount::leakage::read_cells {path} {
    set counts [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {![string match leccount_cells* $line]} {
            continue
        }
        if {![regexp {^leccount_cells ([A-Za-z0-9_]+) ([1-9][0-9]*)$} [string trim $line] -> cell count]} {
            error "$path: unparsed line '$line'"
        }
        if {[dict exists $counts $cell]} {
            error "$path: $cell counted twice"
        }
        dict set counts $cell $count
    }
    if {![dict size $counts]} {
        error "$path: no cell counts"
    }
    return $counts
}

# Read each subcircuit's ports and device count from the kit's cell SPICE
proc ::leccount::leakage::read_subckts {paths} {
    set cells [dict create]
    foreach path $paths {
        set text [regsub -all {\n\+} [read_text $path] " "]
        set cell ""
        foreach line [split $text "\n"] {
            set line [string trim $line]
            if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
                set cell $name
                dict set cells $cell [dict create ports [regexp -all -inline {\S+} $ports] devices 0]
            } elseif {[regexp -nocase {^\.ends} $line]} {
                set cell ""
            } elseif {$cell ne "" && [regexp -nocase {^[xmr]} $line]} {
                dict with cells $cell { incr devices }
            }
        }
    }
    if {![dict size $cells]} {
        error "no subcircuits in $paths"
    }
    return $cells
}

# Read the direction of each cell's pins from the kit's LEF
proc ::leccount::leakage::read_directions {path} {
    set directions [dict create]
    set macro ""
    set pin ""
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} {
            set pin ""
        } elseif {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
        } elseif {$macro ne "" && $pin ne "" && [regexp {^\s*DIRECTION\s+(\S+)\s*;} $line -> direction]} {
            dict set directions $macro $pin $direction
        }
    }
    if {![dict size $directions]} {
        error "$path: no pin directions"
    }
    return $directions
}

# Split a cell's signal ports into inputs and outputs
proc ::leccount::leakage::signal_ports {cell ports directions} {
    variable power_ports
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {$port in $power_ports} {
            continue
        }
        if {![dict exists $directions $cell $port]} {
            error "$cell: no direction for pin $port"
        }
        switch -- [dict get $directions $cell $port] {
            INPUT { lappend inputs $port }
            OUTPUT { lappend outputs $port }
            default { error "$cell: pin $port is [dict get $directions $cell $port]" }
        }
    }
    return [list $inputs $outputs]
}

# Walk every input vector in Gray order twice, so that each flip-flop is
# clocked with either data value before each of its states is sampled
proc ::leccount::leakage::walk {inputs} {
    set vectors {}
    for {set pass 0} {$pass < 2} {incr pass} {
        for {set k 0} {$k < (1 << $inputs)} {incr k} {
            lappend vectors [expr {$k ^ ($k >> 1)}]
        }
    }
    return $vectors
}

# Write the deck: each cell type on its own supply source, inputs walked
proc ::leccount::leakage::write_deck {path cells counts directions subckt_files samples_path} {
    variable process
    variable temperature
    variable supply
    variable step_ns
    variable edge_ns
    variable row_ns
    set lines [list "* leccount controller cell leakage" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process"]
    foreach file $subckt_files {
        lappend lines ".include $file"
    }
    lappend lines ".temp $temperature"

    # Use gear, because trapezoidal integration leaves the supply currents
    # ringing from step to step long after the nodes have settled
    lappend lines ".option method=gear"

    set steps 1
    set simulated {}
    foreach cell [lsort [dict keys $counts]] {
        if {[dict get $cells $cell devices] == 0} {
            continue
        }
        lassign [signal_ports $cell [dict get $cells $cell ports] $directions] inputs outputs
        set steps [expr {max($steps, 2 << [llength $inputs])}]
        lappend simulated [list $cell $inputs $outputs]
    }
    if {![llength $simulated]} {
        error "no cell with devices to simulate"
    }

    set index 0
    set sources {}
    foreach entry $simulated {
        lassign $entry cell inputs outputs
        set vectors [walk [llength $inputs]]
        set nodes {}
        foreach port [dict get $cells $cell ports] {
            switch -- $port {
                VGND - VNB { lappend nodes 0 }
                VPB - VPWR { lappend nodes supply$index }
                default { lappend nodes ${port}_$index }
            }
        }
        lappend lines "" "* $cell" "vsupply$index supply$index 0 $supply" \
            "x$index [join $nodes] $cell"
        for {set bit 0} {$bit < [llength $inputs]} {incr bit} {
            set points {}
            set level 0
            for {set step 0} {$step < $steps} {incr step} {
                set vector [lindex $vectors [expr {$step % [llength $vectors]}]]
                set next [expr {(($vector >> $bit) & 1) ? $supply : 0}]
                set start [expr {$step * $step_ns}]
                if {$step == 0} {
                    lappend points 0 $next
                } elseif {$next != $level} {
                    lappend points ${start}n $level [expr {$start + $edge_ns}]n $next
                }
                set level $next
            }
            lappend points [expr {$steps * $step_ns}]n $level
            lappend lines "v${index}_[lindex $inputs $bit] [lindex $inputs $bit]_$index 0 pwl([join $points])"
        }
        lappend sources vsupply$index
        incr index
    }

    # Take the currents at a fixed step, so that each step's end is a row
    lappend lines "" ".control" "set num_threads=1" "tran ${row_ns}n [expr {$steps * $step_ns}]n" "linearize" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $samples_path [join [lmap source $sources { string cat "i($source)" }]]" \
        "quit" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return [list $steps [lmap entry $simulated { lindex $entry 0 }]]
}

# Average each source's current over the step ends, and over the rows four
# row steps earlier
proc ::leccount::leakage::average {path cells steps} {
    variable number
    variable step_ns
    variable row_ns
    set rows [lmap line [split [string trim [read_text $path]] "\n"] { string trim $line }]
    set header [regexp -all -inline {\S+} [lindex $rows 0]]
    if {[llength $header] != [llength $cells] + 1} {
        error "$path: [expr {[llength $header] - 1}] columns, expected [llength $cells]"
    }
    set times {}
    set values {}
    foreach row [lrange $rows 1 end] {
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != [llength $header]} {
            error "$path: unparsed row '$row'"
        }
        foreach field $fields {
            if {![regexp "^$number\$" $field]} {
                error "$path: not a number: '$field'"
            }
        }
        lappend times [lindex $fields 0]
        lappend values [lrange $fields 1 end]
    }

    # Find the rows one and five row steps before each step's end
    set rows_at [dict create]
    for {set row 0} {$row < [llength $times]} {incr row} {
        dict set rows_at [expr {round([lindex $times $row] * 1e12)}] $row
    }
    set late {}
    set early {}
    for {set step 1} {$step <= $steps} {incr step} {
        foreach {offset list} [list $row_ns late [expr {5 * $row_ns}] early] {
            set picoseconds [expr {round(($step * $step_ns - $offset) * 1e3)}]
            if {![dict exists $rows_at $picoseconds]} {
                error "$path: no row at [expr {$picoseconds / 1e3}] ns"
            }
            lappend $list [dict get $rows_at $picoseconds]
        }
    }

    # Supply sources deliver current, which ngspice gives as negative
    set means [dict create]
    set column 0
    foreach cell $cells {
        set late_sum 0.0
        set early_sum 0.0
        foreach row $late other $early {
            set late_sum [expr {$late_sum - [lindex $values $row $column]}]
            set early_sum [expr {$early_sum - [lindex $values $other $column]}]
        }
        incr column
        if {$late_sum < 0} {
            error "$cell: negative mean supply current [format %.4g [expr {$late_sum / $steps}]] A"
        }
        dict set means $cell [list [expr {$late_sum / $steps}] [expr {$early_sum / $steps}]]
    }
    return $means
}

# Sum each cell type's mean current times its instance count, and check
# that the sum read a little earlier in each step is within 1%
proc ::leccount::leakage::total {counts means cells} {
    set amperes 0.0
    set earlier 0.0
    dict for {cell count} $counts {
        if {![dict exists $cells $cell]} {
            error "cell $cell is not in the kit's cell SPICE"
        }
        if {[dict get $cells $cell devices] == 0} {
            continue
        }
        if {![dict exists $means $cell]} {
            error "cell $cell was not simulated"
        }
        lassign [dict get $means $cell] late early
        set amperes [expr {$amperes + $count * $late}]
        set earlier [expr {$earlier + $count * $early}]
    }
    if {abs($amperes - $earlier) > 0.01 * $amperes} {
        error "leakage not settled: [format %.4g $earlier] A, then [format %.4g $amperes] A"
    }
    return $amperes
}

# Measure the leakage of every cell in a cell-count log into WORK
proc ::leccount::leakage::measure {cells_log work} {
    variable process
    variable temperature
    variable supply
    variable step_ns
    variable row_ns
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    set subckt_files [lsort [glob -directory [file join $library spice] *.spice]]
    set work [file normalize $work]
    file mkdir $work

    puts "leakage: reading the cell counts, the kit's cell SPICE and LEF"
    flush stdout
    set counts [read_cells $cells_log]
    set cells [read_subckts $subckt_files]
    set directions [read_directions [file join $library lef sky130_fd_sc_hd.lef]]
    dict for {cell count} $counts {
        if {![dict exists $cells $cell]} {
            error "cell $cell is not in the kit's cell SPICE"
        }
    }

    set deck [file join $work leccount_leakage.spice]
    set samples [file join $work leccount_leakage.txt]
    file delete $samples
    lassign [write_deck $deck $cells $counts $directions $subckt_files $samples] steps simulated
    puts "leakage: simulating [llength $simulated] cell types over $steps input steps\
        at $process, $temperature C, $supply V"
    flush stdout
    # Run in the work folder under the kit's own start-up settings, because
    # without its compatibility mode the cells' devices are binned differently
    set log [file join $work leccount_leakage.log]
    set channel [open [file join $work .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    set caller [pwd]
    cd $work
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $caller
    if {$failed && ![file exists $samples]} {
        error "ngspice failed (see $log): $message"
    }
    set means [average $samples $simulated $steps]
    set amperes [total $counts $means $cells]

    # Write each cell type's share
    set instances 0
    set empty 0
    set table [list [format "%-36s %6s %12s %12s" cell count mean_na total_na]]
    dict for {cell count} $counts {
        incr instances $count
        if {[dict exists $means $cell]} {
            set mean [lindex [dict get $means $cell] 0]
            lappend table [format "%-36s %6d %12.4f %12.3f" $cell $count [expr {$mean * 1e9}] \
                [expr {$count * $mean * 1e9}]]
        } else {
            incr empty $count
            lappend table [format "%-36s %6d %12s %12s" $cell $count "no devices" 0]
        }
    }
    set channel [open [file join $work leccount_leakage_cells.txt] w]
    puts $channel [join $table "\n"]
    close $channel

    puts "leakage: $instances instances of [dict size $counts] cell types, $empty of them fill\
        and tap cells without devices; table in [file join $work leccount_leakage_cells.txt]"
    puts [format "ilogic_ua = %.4g" [expr {$amperes * 1e6}]]
    puts "# ilogic_method = every instance of the routed controller (clock tree, fill and tap\
        cells included), each cell type's supply current from the kit's cell SPICE in ngspice at\
        $process, $temperature C and $supply V, averaged over a Gray-code walk through every\
        input vector done twice (flip-flops clocked with either data value) and read $row_ns ns\
        before the end of each $step_ns ns step, times its instance count; junction leakage is\
        not included, because the kit's cell netlists carry no junction areas"
    return $amperes
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/leccount_leakage.tcl CELL_COUNT_LOG WORK_FOLDER"
        exit 2
    }
    if {[catch {::leccount::leakage::measure {*}$argv} message]} {
        puts stderr "leakage: $message"
        exit 1
    }
}
