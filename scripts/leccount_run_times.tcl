# leccount run-time table

# Usage: tclsh leccount_run_times.tcl FOLDER [FOLDER ...]
# Each run folder holds run.log.cmd, written as the run starts, and run.log,
# written until it ends, so the span of their times is the run's wall time.
# With one ngspice thread a run, that is close to its CPU time. A command bench
# (model, ctrl, flow) writes command.log.cmd and command.log in the same way.

proc collect {folder} {
    set runs {}
    foreach command [exec find $folder ( -name run.log.cmd -o -name command.log.cmd )] {
        set run [file dirname $command]
        set log [file rootname $command]
        if {![file exists $log]} {
            error "run $run has no [file tail $log]"
        }
        set seconds [expr {[file mtime $log] - [file mtime $command]}]
        set bench [file tail [file dirname $run]]
        regsub {_(iin|sample|temp|vdd)_.*$} [file tail $run] {} corner
        lappend runs [list $bench $corner $seconds]
    }
    return $runs
}

# Sum the runs of each bench at each corner
if {[llength $argv] < 1} {
    puts stderr "usage: tclsh leccount_run_times.tcl FOLDER \[FOLDER ...\]"
    exit 2
}
array set total {}
array set count {}
set grand 0
set longest 0
foreach folder $argv {
    if {![file isdirectory $folder]} {
        puts stderr "leccount_run_times: $folder is not a folder"
        exit 1
    }
    foreach run [collect $folder] {
        lassign $run bench corner seconds
        set key [list $bench $corner]
        if {![info exists total($key)]} {
            set total($key) 0
            set count($key) 0
        }
        incr total($key) $seconds
        incr count($key)
        incr grand $seconds
        if {$seconds > $longest} {
            set longest $seconds
        }
    }
}
if {$grand == 0} {
    puts stderr "leccount_run_times: no runs found"
    exit 1
}

# Print the table
puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - Testbench"
puts "     - Corner"
puts "     - Runs"
puts "     - Seconds"
foreach key [lsort [array names total]] {
    lassign $key bench corner
    puts "   * - $bench"
    puts "     - $corner"
    puts "     - $count($key)"
    puts "     - $total($key)"
}
puts ""
puts "total_seconds = $grand"
puts "longest_run_seconds = $longest"
