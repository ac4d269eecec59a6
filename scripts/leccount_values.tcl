# leccount run values

package require json
package require csv

source [file join [file dirname [file normalize [info script]]] leccount_files.tcl]

namespace eval ::leccount::values {
    namespace import ::leccount::files::read_text

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable logs {run.log post.log command.log}
}

# Take the verdict and each check's items from a build folder's report.json
proc ::leccount::values::read_report {folder} {
    set path [file join $folder report.json]
    if {[catch {::json::json2dict [read_text $path]} report]} {
        error "$path: $report"
    }
    foreach key {name verdict checks} {
        if {![dict exists $report $key]} {
            error "$path: no $key"
        }
    }
    set rows {}
    lappend rows [list verdict "" "" "" [dict get $report verdict] "" "" ""]
    dict for {check body} [dict get $report checks] {
        if {![dict exists $body status]} {
            error "$path: check $check has no status"
        }
        lappend rows [list check $check "" "" [dict get $body status] "" "" ""]
        if {$check ni {spec faults} || ![dict exists $body items]} {
            continue
        }
        foreach item [dict get $body items] {
            foreach key {name status text} {
                if {![dict exists $item $key]} {
                    error "$path: an item of $check has no $key"
                }
            }
            lappend rows [list $check $check [dict get $item name] "" [dict get $item status] "" "" \
                [dict get $item text]]
        }
    }
    return [list [dict get $report name] $rows]
}

# Read the rows of spec/values.csv: row, where, value, unit, netlist
proc ::leccount::values::read_rows {folder} {
    variable number
    set path [file join $folder spec values.csv]
    set lines [split [string trim [read_text $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: unparsed line '$line'"
        }
        lassign $fields row where value unit netlist
        if {![regexp "^$number\$" $value]} {
            error "$path: value of $row at $where is not a number: '$value'"
        }
        lappend rows [list row spec $row $where $value $unit $netlist ""]
    }
    if {![llength $rows]} {
        error "$path: no rows"
    }
    return $rows
}

# Collect every "name = number" line that a testbench printed, by its run folder
proc ::leccount::values::read_figures {folder} {
    variable number
    variable logs
    set rows {}
    foreach run [lsort [glob -nocomplain -type d -directory [file join $folder spec] */*]] {
        set bench [file tail [file dirname $run]]
        set where [file tail $run]
        foreach log $logs {
            set path [file join $run $log]
            if {![file exists $path]} {
                continue
            }
            foreach line [split [read_text $path] "\n"] {
                if {[regexp "^(\[a-z_\]\[a-z0-9_\]*) = ($number)\\s*\$" $line -> name value]} {
                    lappend rows [list figure $bench $name $where $value "" "" ""]
                }
            }
        }
    }
    return $rows
}

# Write spec/values.csv of a run, with a header that names it
proc ::leccount::values::write {path run folders} {
    foreach key {commit date cores} {
        if {![dict exists $run $key] || [dict get $run $key] eq ""} {
            error "the run's $key is not given"
        }
    }
    if {![regexp {^[0-9a-f]{7,40}$} [dict get $run commit]]} {
        error "commit '[dict get $run commit]' is not a commit id"
    }
    if {![regexp {^[0-9]{4}-[0-9]{2}-[0-9]{2}$} [dict get $run date]]} {
        error "date '[dict get $run date]' is not YYYY-MM-DD"
    }
    if {![string is integer -strict [dict get $run cores]] || [dict get $run cores] < 1} {
        error "cores '[dict get $run cores]' is not a count"
    }
    set lines [list \
        "# run: commit [dict get $run commit], [dict get $run date], [dict get $run cores] cores" \
        "# folders: [join [lmap folder $folders { file tail $folder }] {, }]" \
        "# written by scripts/leccount_values.tcl from each folder's report.json, spec/values.csv and run logs" \
        "config,kind,bench,name,where,value,unit,netlist,text"]
    foreach folder $folders {
        puts "values: reading $folder"
        lassign [read_report $folder] config report_rows
        set rows [concat $report_rows [read_rows $folder] [read_figures $folder]]
        puts "values: $config, [llength $rows] values"
        foreach row $rows {
            lassign $row kind bench name where value unit netlist text
            lappend lines [::csv::join [list $config $kind $bench $name $where $value $unit $netlist $text]]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    puts "values: wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh scripts/leccount_values.tcl --commit ID --date YYYY-MM-DD --cores N\
        --out spec/values.csv BUILD_FOLDER..."
    set run [dict create]
    set out ""
    set folders {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set argument [lindex $argv $index]
        switch -- $argument {
            --commit - --date - --cores {
                dict set run [string range $argument 2 end] [lindex $argv [incr index]]
            }
            --out {
                set out [lindex $argv [incr index]]
            }
            default {
                lappend folders $argument
            }
        }
    }
    if {$out eq "" || ![llength $folders]} {
        puts stderr $usage
        exit 2
    }
    if {[catch {::leccount::values::write $out $run $folders} message]} {
        puts stderr "values: $message"
        exit 1
    }
}
