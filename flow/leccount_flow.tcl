# leccount controller flow

source [file join [file dirname [file normalize [info script]]] .. scripts leccount_files.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts leccount_leakage.tcl]

namespace eval ::leccount::flow {
    namespace import ::leccount::files::read_text

    variable stages {synth floorplan place cts route finish}
    variable corners {slow fast}
}

# Accept a plain decimal number of sensible size
proc ::leccount::flow::number {text what} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        error "$what is not a number: '$text'"
    }
    if {abs($text) >= 1e6} {
        error "$what is $text, so no path was timed"
    }
    return $text
}

# Read one corner's slacks from the timing session's log
proc ::leccount::flow::parse_timing {path} {
    set found [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {![regexp {^leccount_timing\s+(\S+)\s+(.*?)\s*$} $line -> key value]} {
            continue
        }
        if {$key ni {corner setup_slack_ns hold_slack_ns}} {
            error "$path: unknown line '$line'"
        }
        if {[dict exists $found $key]} {
            error "$path: $key given twice"
        }
        if {$key ne "corner"} {
            set value [number $value "$path: $key"]
        }
        dict set found $key $value
    }
    foreach key {corner setup_slack_ns hold_slack_ns} {
        if {![dict exists $found $key]} {
            error "$path: no $key"
        }
    }
    return $found
}

# Take the router's last count and the last antenna check from the route log
proc ::leccount::flow::parse_route {path} {
    set drc ""
    set antenna ""
    foreach line [split [read_text $path] "\n"] {
        if {[string match {*Number of violations*} $line]} {
            if {![regexp {\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.\s*$} $line -> drc]} {
                error "$path: unparsed line '$line'"
            }
        } elseif {[string match {*ANT-0002*} $line]} {
            if {![regexp {\[INFO ANT-0002\] Found ([0-9]+) net violations\.\s*$} $line -> antenna]} {
                error "$path: unparsed line '$line'"
            }
        }
    }
    if {$drc eq ""} {
        error "$path: no count of routing violations"
    }
    if {$antenna eq ""} {
        error "$path: no antenna check"
    }
    return [dict create drc [scan $drc %d] antenna [scan $antenna %d]]
}

proc ::leccount::flow::worst {values} {
    if {![llength $values]} {
        error "no values"
    }
    return [tcl::mathfunc::min {*}$values]
}

# Read the flow's own settings for this design
proc ::leccount::flow::settings {make_args names} {
    set targets [lmap name $names { string cat print- $name }]
    set text [exec make --no-print-directory {*}$make_args {*}$targets 2>@1]
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^([A-Z_]+): (.*)$} $line -> name value] && $name in $names} {
            dict set found $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $found $name] || [dict get $found $name] eq ""} {
            error "the flow gives no $name"
        }
    }
    return $found
}

proc ::leccount::flow::cpu_seconds {} {
    set fields [split [string trim [read_text /proc/[pid]/stat]]]
    set fields [lrange $fields [expr {[lsearch -glob $fields *)] + 1}] end]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}

proc ::leccount::flow::run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set lines [split [string trimright [read_text $log]] "\n"]
        puts stderr [join [lrange $lines end-20 end] "\n"]
        error "failed: [lindex $args 0] (log $log)"
    }
}

proc ::leccount::flow::main {} {
    variable stages
    variable corners
    foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set here [file dirname [file normalize [info script]]]
    set out [file normalize $::env(SIGNOFF_DIR)]
    set work [file join $out orfs]
    set sdc [file join $here leccount_ctrl.sdc]
    set started [clock milliseconds]

    # Start from an empty work folder, so that make reruns every stage
    file delete -force $work
    file mkdir $work
    set make_args [list -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $here config.mk] \
        WORK_HOME=$work NUM_CORES=2]
    set flow [settings $make_args {SLOW_LIB_FILES FAST_LIB_FILES RESULTS_DIR LOG_DIR REPORTS_DIR}]

    # Run the stages
    foreach stage $stages {
        set begun [clock milliseconds]
        puts "flow: $stage"
        flush stdout
        run_logged [file join $out make_$stage.log] make {*}$make_args $stage
        puts [format "flow: %s took %.0f s" $stage [expr {([clock milliseconds] - $begun) / 1000.0}]]
    }
    set results [dict get $flow RESULTS_DIR]
    read_text [file join [dict get $flow REPORTS_DIR] 5_route_drc.rpt]

    # Time the routed design at each corner alone
    set setup {}
    set hold {}
    foreach corner $corners {
        set liberty [dict get $flow [string toupper $corner]_LIB_FILES]
        if {[llength $liberty] != 1} {
            error "$corner corner has [llength $liberty] Liberty files"
        }
        puts "flow: timing at [file rootname [file tail $liberty]]"
        flush stdout
        set log [file join $out timing_$corner.log]
        set ::env(LECCOUNT_CORNER) $corner
        set ::env(LECCOUNT_LIBERTY) $liberty
        set ::env(LECCOUNT_ODB) [file join $results 6_final.odb]
        set ::env(LECCOUNT_SPEF) [file join $results 6_final.spef]
        set ::env(LECCOUNT_SDC) $sdc
        foreach name {LECCOUNT_ODB LECCOUNT_SPEF} {
            read_text $::env($name)
        }
        run_logged $log openroad -no_init -threads 1 -exit [file join $here leccount_timing.tcl]
        set timing [parse_timing $log]
        if {[dict get $timing corner] ne $corner} {
            error "$log: corner [dict get $timing corner], expected $corner"
        }
        lappend setup [dict get $timing setup_slack_ns]
        lappend hold [dict get $timing hold_slack_ns]
        puts "flow: $corner setup slack [dict get $timing setup_slack_ns] ns,\
            hold slack [dict get $timing hold_slack_ns] ns"
    }

    # Count the router's violations after its last iteration and the nets
    # that the final antenna check flags
    set route [parse_route [file join [dict get $flow LOG_DIR] 5_2_route.log]]
    set violations [expr {[dict get $route drc] + [dict get $route antenna]}]
    puts "flow: [dict get $route drc] routing and [dict get $route antenna] antenna violations"
    # Measure the leakage of every routed instance at the fast corner and 125 C
    puts "flow: counting the routed cells"
    flush stdout
    set ::env(LECCOUNT_ODB) [file join $results 6_final.odb]
    set cells_log [file join $out cells.log]
    run_logged $cells_log openroad -no_init -threads 1 -exit [file join $here leccount_cells.tcl]
    ::leccount::leakage::measure $cells_log [file join $out leakage]

    puts [format "flow: %.0f s wall, %.0f s CPU" \
        [expr {([clock milliseconds] - $started) / 1000.0}] [cpu_seconds]]

    puts "setup_slack_ns = [worst $setup]"
    puts "hold_slack_ns = [worst $hold]"
    puts "violations = $violations"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::leccount::flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
