# leccount two-point fit

source [file join [file dirname [file normalize [info script]]] leccount_files.tcl]

namespace eval ::leccount::fit {
    namespace export read_record solve convert residual
    namespace import ::leccount::files::foreach_record_line
}

# Read a period record: one "role current_a period_s" line per point, role ref or point.
proc ::leccount::fit::read_record {path} {
    set points {}
    foreach_record_line {number line} $path "period record" 3 "'role current_a period_s'" {
        lassign $line role current period
        if {$role ni {ref point}} {
            error "period record $path line $number: role '$role' is neither ref nor point"
        }
        foreach {name value} [list current $current period $period] {
            if {![string is double -strict $value] || $value <= 0 || $value != $value} {
                error "period record $path line $number: $name '$value' is not a positive number"
            }
        }
        lappend points [list $role [expr {double($current)}] [expr {double($period)}]]
    }
    if {[llength $points] == 0} {
        error "period record $path: no points"
    }
    return $points
}

# Solve T = Q / I + td through the two ref points.
proc ::leccount::fit::solve {points} {
    set refs [lsearch -all -inline -index 0 $points ref]
    if {[llength $refs] != 2} {
        error "fit needs exactly two ref points, found [llength $refs]"
    }
    lassign $refs first second
    lassign $first  - current1 period1
    lassign $second - current2 period2
    if {$current1 == $current2} {
        error "fit ref points share the current $current1 A"
    }

    set charge [expr {($period1 - $period2) / (1.0 / $current1 - 1.0 / $current2)}]
    set dead [expr {$period1 - $charge / $current1}]
    if {$charge <= 0} {
        error "fit gives a charge per count of $charge C; the ref periods do not fall with current"
    }
    if {$dead <= 0} {
        error "fit gives a dead time of [format %.4g [expr {$dead * 1e9}]] ns; a reset cannot take\
            no time, so the ref periods are wrong"
    }
    return [list $charge $dead]
}

# Convert a reset period to a current.
proc ::leccount::fit::convert {charge dead period} {
    if {$period <= $dead} {
        error "period $period s is not longer than the dead time $dead s"
    }
    return [expr {$charge / ($period - $dead)}]
}

# Find the worst error of reading, in percent, over points from a lowest current.
proc ::leccount::fit::residual {points charge dead {lowest 0.0}} {
    set worst -1.0
    set worst_current 0.0
    foreach point $points {
        lassign $point role current period
        if {$current < $lowest} {
            continue
        }
        set reading [convert $charge $dead $period]
        set error [expr {abs($reading - $current) / $current * 100.0}]
        if {$error > $worst} {
            set worst $error
            set worst_current $current
        }
    }
    if {$worst < 0} {
        error "no point at or above $lowest A"
    }
    return [list $worst $worst_current]
}

# Print figures for a record: name = value lines.
proc ::leccount::fit::report {path lowest_list} {
    set points [read_record $path]
    lassign [solve $points] charge dead
    puts "q_fc = [format %.4f [expr {$charge * 1e15}]]"
    puts "td_ns = [format %.4f [expr {$dead * 1e9}]]"
    foreach {name lowest} $lowest_list {
        lassign [residual $points $charge $dead $lowest] worst at
        puts "${name} = [format %.4f $worst]"
        puts "# worst at [format %.4g $at] A"
    }
}

# Tabulate each current against its reading through the fit
proc ::leccount::fit::table {path} {
    set points [read_record $path]
    lassign [solve $points] charge dead
    set lines [list [format "fit through the two ref points: Q %.3f fC, td %.3f ns" \
        [expr {$charge * 1e15}] [expr {$dead * 1e9}]]]
    lappend lines [format "%-6s %16s %14s %10s" role pin_current_nA reading_nA error_pct]
    foreach point [lsort -real -index 1 $points] {
        lassign $point role current period
        set reading [convert $charge $dead $period]
        set error [format %.3f [expr {($reading - $current) / $current * 100.0}]]
        if {$error == 0} {
            set error 0.000
        }
        lappend lines [format "%-6s %16.3f %14.3f %10s" $role [expr {$current * 1e9}] \
            [expr {$reading * 1e9}] $error]
    }
    return [join $lines "\n"]
}

# Run as a command: tclsh leccount_fit.tcl RECORD [NAME LOWEST_A ...], or
# tclsh leccount_fit.tcl --table RECORD
if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[lindex $::argv 0] eq "--table" && [llength $::argv] == 2} {
        if {[catch {puts [::leccount::fit::table [lindex $::argv 1]]} message]} {
            puts stderr "leccount_fit: $message"
            exit 1
        }
        exit 0
    }
    if {[llength $::argv] < 1 || [llength $::argv] % 2 != 1} {
        puts stderr "usage: tclsh leccount_fit.tcl RECORD \[NAME LOWEST_A ...\] | --table RECORD"
        exit 2
    }
    set names [lrange $::argv 1 end]
    if {[catch {::leccount::fit::report [lindex $::argv 0] $names} message]} {
        puts stderr "leccount_fit: $message"
        exit 1
    }
}
