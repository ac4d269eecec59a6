# leccount channel model bench

set root [file normalize [file dirname [file dirname [info script]]]]
source [file join $root scripts leccount_files.tcl]
source [file join $root scripts leccount_fit.tcl]
source [file join $root scripts leccount_periods.tcl]

namespace eval ::leccount::model {
    namespace import ::leccount::files::read_text ::leccount::files::foreach_record_line
}

# Levels between which the ramp of x is timed, below vdda
set ::leccount::model::ramp_span 0.3

# Currents near 1 uA are kept out of the parameters and compared with the model
set ::leccount::model::agreement_current 1e-6

proc ::leccount::model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Solver settings of the period testbenches that a run's parameters may tighten
set ::leccount::model::solver_settings {solver_reltol step_scale}

# Write a deck with the corner's models and cells ahead of a bench's body
proc ::leccount::model::compose {bench deck replacements} {
    set lines [split [read_text [file join $::root $bench]] \n]

    set out [list [lindex $lines 0]]
    lappend out ".include [environment SIGNOFF_HEADER]"
    lappend out ".include [environment SIGNOFF_NETLIST]"
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $::root $path]"
        }
        foreach {from to} $replacements {
            set line [string map [list $from $to] $line]
        }
        if {[string tolower [string trim $line]] eq ".end"} {
            break
        }
        lappend out $line
    }

    # Take the solver settings from the run where it sets them, as signoff does for a deck
    variable solver_settings
    foreach name $solver_settings {
        set key SIGNOFF_[string toupper $name]
        if {[info exists ::env($key)] && $::env($key) ne ""} {
            lappend out ".param $name=$::env($key)"
        }
    }
    lappend out .end
    set channel [open $deck w]
    puts $channel [join $out \n]
    close $channel
}

# Run ngspice on one deck and return its figures
proc ::leccount::model::simulate {name bench {replacements {}}} {
    set dir [environment SIGNOFF_DIR]
    set deck [file join $dir $name.spice]
    set log [file join $dir $name.log]
    compose $bench $deck $replacements

    puts "model: running $name ($bench)"
    flush stdout
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $name, see $log: $message"
    }
    puts "model: $name took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"

    set text [read_text $log]
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|singular matrix|measure.*fail|fail.*measure|out of interval} $line]} {
            error "ngspice reported on $name: [string trim $line] (see $log)"
        }
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc ::leccount::model::figure {figures key where} {
    if {![dict exists $figures $key]} {
        error "$where printed no $key"
    }
    set value [dict get $figures $key]
    if {![string is double -strict $value] || $value != $value} {
        error "$where printed $key = '$value', not a number"
    }
    return $value
}

# Read the ramp record of the transfer testbench
proc ::leccount::model::read_ramps {path} {
    set rows {}
    foreach_record_line {number line} $path "ramp record" 5 "five numbers" {
        foreach value $line {
            if {![string is double -strict $value] || $value != $value} {
                error "ramp record $path line $number: '$value' is not a number"
            }
        }
        lassign $line current period ramp drain pulse
        if {$current <= 0 || $period <= 0 || $ramp <= 0 || $pulse <= 0} {
            error "ramp record $path line $number: current, period, ramp and pulse must be positive"
        }
        lappend rows [list [expr {double($current)}] [expr {double($period)}] \
                           [expr {double($ramp)}] [expr {double($drain)}] [expr {double($pulse)}]]
    }
    return [lsort -real -index 0 $rows]
}

# Split the rows into the model's points and the one compared with it
proc ::leccount::model::split_rows {rows} {
    variable agreement_current
    set points {}
    set compared {}
    foreach row $rows {
        if {abs([lindex $row 0] / $agreement_current - 1.0) < 0.02} {
            lappend compared $row
        } else {
            lappend points $row
        }
    }
    if {[llength $compared] != 1} {
        error "expected one period near $agreement_current A, found [llength $compared]"
    }
    if {[llength $points] < 4} {
        error "the model needs four or more currents, found [llength $points]"
    }
    return [list $points [lindex $compared 0]]
}

# Fit T = Q / (I + leakage) + td by least squares, and give each point its own dead time
proc ::leccount::model::parameters {points leakage vdd} {
    variable ramp_span
    set count [llength $points]
    set sum_x 0.0
    set sum_y 0.0
    set sum_capacitance 0.0
    foreach point $points {
        lassign $point current period ramp
        set sum_x [expr {$sum_x + 1.0 / ($current + $leakage)}]
        set sum_y [expr {$sum_y + $period}]
        set sum_capacitance [expr {$sum_capacitance + ($current + $leakage) * $ramp / $ramp_span}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set covariance 0.0
    set variance 0.0
    foreach point $points {
        lassign $point current period
        set x [expr {1.0 / ($current + $leakage) - $mean_x}]
        set covariance [expr {$covariance + $x * ($period - $mean_y)}]
        set variance [expr {$variance + $x * $x}]
    }
    set charge [expr {$covariance / $variance}]
    set capacitance [expr {$sum_capacitance / $count}]
    if {$charge <= 0 || $capacitance <= 0} {
        error "the periods give a charge of $charge C and a capacitance of $capacitance F"
    }

    set dead {}
    set errors {}
    set pulse 0.0
    foreach point $points {
        lassign $point current period ramp drain width
        set rate [expr {($current + $leakage) / $capacitance}]
        set time [expr {$period - $charge / ($current + $leakage)}]
        if {$time <= 0} {
            error "the period at $current A leaves a dead time of $time s, not a positive one"
        }
        lappend dead [list $rate $time]
        lappend errors [list $current $drain]
        set pulse [expr {$pulse + $width / $count}]
    }
    return [dict create vdd $vdd charge $charge capacitance $capacitance leakage $leakage \
                dead $dead errors $errors pulse $pulse]
}

proc ::leccount::model::write_parameters {path model wake settle_ref} {
    set channel [open $path w]
    puts $channel "# channel model parameters from the block runs of this corner"
    puts $channel "vdda_v [dict get $model vdd]"
    puts $channel "charge_fc [format %.6f [expr {[dict get $model charge] * 1e15}]]"
    puts $channel "capacitance_ff [format %.6f [expr {[dict get $model capacitance] * 1e15}]]"
    puts $channel "leakage_pa [format %.6f [expr {[dict get $model leakage] * 1e12}]]"
    puts $channel "wake_us $wake"
    puts $channel "settle_ref_us $settle_ref"
    puts $channel "pulse_ns [format %.6f [expr {[dict get $model pulse] * 1e9}]]"
    foreach entry [dict get $model dead] {
        lassign $entry rate dead
        puts $channel "dead_time [format %.6f [expr {$rate * 1e-6}]] [format %.6f [expr {$dead * 1e9}]]"
    }
    foreach entry [dict get $model errors] {
        lassign $entry current drain
        puts $channel "drain_error [format %.6e $current] [format %.6f [expr {$drain * 1e3}]]"
    }
    close $channel
}

# Run the model with the controller in Icarus at 5 kHz frames, then time its period at each compared current
proc ::leccount::model::run_frames {parameters periods currents} {
    set dir [environment SIGNOFF_DIR]
    set image [file join $dir model.vvp]
    set log [file join $dir frames.log]
    set compare [file join $dir compare.txt]
    set channel [open $compare w]
    puts $channel [join $currents \n]
    close $channel

    puts "model: running the model with the controller in Icarus"
    flush stdout
    if {[catch {exec iverilog -g2012 -Wall -o $image \
                    [file join $::root model leccount_channel.sv] \
                    [file join $::root rtl leccount_ctrl.sv] \
                    [file join $::root bench leccount_model_frames.sv] >& [file join $dir build.log]} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image +parameters=$parameters +periods=$periods \
                    +compare=$compare >& $log} message]} {
        error "the model run failed, see $log: $message"
    }
    set text [read_text $log]
    if {[regexp -nocase {fatal|error} $text]} {
        error "the model run reported a failure, see $log"
    }
    puts -nonewline $text

    set timed {}
    foreach {- current period} [regexp -all -inline -line {^model_period (\S+) (\S+)$} $text] {
        if {![string is double -strict $period] || $period <= 0} {
            error "the model run printed a period of '$period' s"
        }
        lappend timed $period
    }
    if {[llength $timed] != [llength $currents]} {
        error "the model run timed [llength $timed] of [llength $currents] currents"
    }
    return $timed
}

proc ::leccount::model::main {} {
    set dir [environment SIGNOFF_DIR]
    set vdd [environment SIGNOFF_VDD]
    puts "model: corner [environment SIGNOFF_CORNER] in $dir"

    # Run ngspice as signoff runs the testbenches
    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"
        "set ngbehavior=hsa" "set xtrtol=7"} \n]
    close $channel
    cd $dir

    # Simulate the blocks at the corner
    simulate transfer bench/transfer.spice
    set leakage_figures [simulate leakage bench/leccount_leakage.spice]
    set wake_figures [simulate wakeup bench/wakeup.spice {{.param iin=1u } {.param iin=1e-7 }}]
    set wake_ref_figures [simulate wakeup_ref bench/wakeup_ref.spice {{.param iin=1u } {.param iin=1e-7 }}]

    set leakage [expr {[figure $leakage_figures leakage_pa leakage] * 1e-12}]
    if {abs([figure $leakage_figures pin_error_mv leakage]) > 10.0} {
        error "the leakage run does not hold the reference pin at 0.5 V"
    }
    if {[figure $leakage_figures stack_off_mv leakage] < -100.0} {
        error "the leakage run does not hold the reset stack off"
    }
    set wake [figure $wake_figures t_settle_us wakeup]
    set settle_ref [figure $wake_ref_figures t_settle_ref_us wakeup_ref]

    # Report every period of the block runs, and x at each release
    ::leccount::periods::report [file join $dir resets.txt]
    set rows [read_ramps [file join $dir ramps.txt]]
    lassign [split_rows $rows] points compared

    # Derive the parameters
    set model [parameters $points $leakage $vdd]
    set parameter_file [file join $dir parameters.txt]
    write_parameters $parameter_file $model $wake $settle_ref
    puts "charge_fc = [format %.4f [expr {[dict get $model charge] * 1e15}]]"
    puts "capacitance_ff = [format %.4f [expr {[dict get $model capacitance] * 1e15}]]"
    puts "leakage_pa = [format %.4f [expr {$leakage * 1e12}]]"
    puts "wake_us = $wake"
    puts "settle_ref_us = $settle_ref"
    foreach entry [dict get $model dead] {
        lassign $entry rate dead
        puts "# dead time [format %.3f [expr {$dead * 1e9}]] ns at [format %.3f [expr {$rate * 1e-6}]] V/us"
    }

    # Calibrate and read through the model
    set periods [file join $dir model_periods.txt]
    set model_periods [run_frames $parameter_file $periods [lmap row $rows {lindex $row 0}]]
    set record [::leccount::fit::read_record $periods]
    lassign [::leccount::fit::solve $record] charge dead
    foreach point $record {
        lassign $point role current period
        if {$role eq "point"} {
            set reading [::leccount::fit::convert $charge $dead $period]
            puts "# reading at [format %.4g $current] A: [format %+.3f [expr {($reading / $current - 1.0) * 100.0}]]%"
        }
    }
    lassign [::leccount::fit::residual $record $charge $dead] worst at

    # Count a device that gave no reset in its frame as read wholly wrong
    foreach {- current} [regexp -all -inline -line {^zero_count (\S+)$} [read_text [file join $dir frames.log]]] {
        puts "# reading at [format %.4g $current] A: no count"
        set worst 100.0
        set at $current
    }
    puts "model_q_fc = [format %.4f [expr {$charge * 1e15}]]"
    puts "model_td_ns = [format %.4f [expr {$dead * 1e9}]]"
    puts "error_pct = [format %.4f $worst]"
    puts "# worst at [format %.4g $at] A"

    # Compare the reset periods, the one near 1 uA being kept out of the parameters
    foreach row $rows model_period $model_periods {
        lassign $row current period
        set difference [expr {($model_period / $period - 1.0) * 100.0}]
        puts "# period at [format %.4g $current] A: model [format %.6g $model_period] s, transistors [format %.6g $period] s, [format %+.3f $difference]%"
        if {$row eq $compared} {
            puts "period_error_pct = [format %.4f [expr {abs($difference)}]]"
        }
    }
}

if {[catch {::leccount::model::main} message]} {
    puts stderr "leccount_model: $message"
    exit 1
}
