# leccount period spread and release level

source [file join [file dirname [file normalize [info script]]] leccount_files.tcl]

namespace eval ::leccount::periods {
    namespace export read_resets trend_spread runs report compare
    namespace import ::leccount::files::foreach_record_line
}

# Read a reset record: one "current_a period_s release_v swing_v" line per period.
# Consecutive lines with the same current form one run of periods.
proc ::leccount::periods::read_resets {path} {
    set runs {}
    set periods {}
    set current ""
    foreach_record_line {number line} $path "reset record" 4 "'current_a period_s release_v swing_v'" {
        foreach name {current period release swing} value $line {
            if {![string is double -strict $value] || $value != $value} {
                error "reset record $path line $number: $name '$value' is not a number"
            }
        }
        lassign $line this period release swing
        if {$this <= 0 || $period <= 0 || $swing <= 0} {
            error "reset record $path line $number: current, period and swing must be positive"
        }
        if {$current ne "" && $this != $current} {
            lappend runs [list $current $periods]
            set periods {}
        }
        set current [expr {double($this)}]
        lappend periods [list [expr {double($period)}] [expr {double($release)}] [expr {double($swing)}]]
    }
    if {$current eq ""} {
        error "reset record $path: no periods"
    }
    lappend runs [list $current $periods]
    return $runs
}

# Spread of the periods about their least-squares line against index, in percent of the mean
proc ::leccount::periods::trend_spread {periods} {
    set count [llength $periods]
    if {$count < 3} {
        error "a trend needs three or more periods, found $count"
    }
    set mean_index [expr {($count - 1) / 2.0}]
    set mean 0.0
    foreach period $periods {
        set mean [expr {$mean + $period / $count}]
    }
    set covariance 0.0
    set variance 0.0
    set index 0
    foreach period $periods {
        set covariance [expr {$covariance + ($index - $mean_index) * ($period - $mean)}]
        set variance [expr {$variance + ($index - $mean_index) ** 2}]
        incr index
    }
    set slope [expr {$covariance / $variance}]

    set lowest Inf
    set highest -Inf
    set index 0
    foreach period $periods {
        set residual [expr {$period - $mean - $slope * ($index - $mean_index)}]
        set lowest [expr {min($lowest, $residual)}]
        set highest [expr {max($highest, $residual)}]
        incr index
    }
    return [expr {($highest - $lowest) / $mean * 100.0}]
}

# Figures of each run: current, count, mean period, spread, largest release offset, release spread
proc ::leccount::periods::runs {path} {
    set figures {}
    foreach run [read_resets $path] {
        lassign $run current rows
        set periods [lmap row $rows {lindex $row 0}]
        set spread [trend_spread $periods]

        set offset 0.0
        set lowest Inf
        set highest -Inf
        set swing 0.0
        foreach row $rows {
            lassign $row - release height
            if {abs($release) > abs($offset)} {
                set offset $release
            }
            set lowest [expr {min($lowest, $release)}]
            set highest [expr {max($highest, $release)}]
            set swing [expr {$swing + $height / [llength $rows]}]
        }
        set mean [expr {[tcl::mathop::+ {*}$periods] / [llength $periods]}]
        lappend figures [dict create current $current count [llength $periods] mean $mean \
            spread $spread offset $offset swing $swing \
            release_spread [expr {($highest - $lowest) / $swing * 100.0}]]
    }
    return $figures
}

# Print the worst figures of a record, each run's as a comment line
proc ::leccount::periods::report {path} {
    set spread -1.0
    set offset 0.0
    set release_spread -1.0
    foreach run [runs $path] {
        puts [format "# %.4g A: %d periods of %.6g s, spread %.4f%% about the trend, x %.2f mV below vdda at release, release spread %.4f%% of the %.3f V swing" \
            [dict get $run current] [dict get $run count] [dict get $run mean] [dict get $run spread] \
            [expr {[dict get $run offset] * 1e3}] [dict get $run release_spread] [dict get $run swing]]
        set spread [expr {max($spread, [dict get $run spread])}]
        if {abs([dict get $run offset]) > abs($offset)} {
            set offset [dict get $run offset]
        }
        set release_spread [expr {max($release_spread, [dict get $run release_spread])}]
    }
    puts "period_spread_pct = [format %.4f $spread]"
    puts "x_release_mv = [format %.3f [expr {$offset * 1e3}]]"
    puts "release_spread_pct = [format %.4f $release_spread]"
}

# Largest change of any period between two records of the same runs, in percent
proc ::leccount::periods::compare {base other} {
    set first [read_resets $base]
    set second [read_resets $other]
    if {[llength $first] != [llength $second]} {
        error "$base holds [llength $first] runs and $other [llength $second]"
    }
    set worst -1.0
    set where ""
    foreach run $first match $second {
        lassign $run current rows
        lassign $match - others
        if {[llength $rows] != [llength $others]} {
            error "the run at $current A holds [llength $rows] periods in $base and [llength $others] in $other"
        }
        set index 0
        foreach row $rows row_other $others {
            set change [expr {abs([lindex $row_other 0] / [lindex $row 0] - 1.0) * 100.0}]
            if {$change > $worst} {
                set worst $change
                set where [format "period %d at %.4g A" [expr {$index + 1}] $current]
            }
            incr index
        }
    }
    return [list $worst $where]
}

# Run as a command: tclsh leccount_periods.tcl RECORD, or compare BASE OTHER [MAX_PCT]
if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    set status 0
    if {[catch {
        if {[llength $::argv] == 1} {
            ::leccount::periods::report [lindex $::argv 0]
        } elseif {[llength $::argv] in {3 4} && [lindex $::argv 0] eq "compare"} {
            lassign $::argv - base other limit
            lassign [::leccount::periods::compare $base $other] worst where
            puts "period_change_pct = [format %.5f $worst]"
            puts "# largest at $where"
            if {$limit ne "" && $worst > $limit} {
                puts "# over the $limit% allowed"
                set status 1
            }
        } else {
            puts stderr "usage: tclsh leccount_periods.tcl RECORD | compare BASE OTHER \[MAX_PCT\]"
            exit 2
        }
    } message]} {
        puts stderr "leccount_periods: $message"
        exit 1
    }
    exit $status
}
