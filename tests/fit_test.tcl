# leccount fit tests

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts leccount_fit.tcl]
source [file join $here harness.tcl]

# Write a record of synthetic periods T = Q / I + td.
proc synthetic {path charge dead currents {errors {}}} {
    set channel [open $path w]
    puts $channel "# synthetic periods"
    foreach current $currents {
        set period [expr {$charge / $current + $dead}]
        set role point
        if {$current == 2e-7 || $current == 2e-6} {
            set role ref
        }
        if {[dict exists $errors $current]} {
            # shift the period so the reading is off by the given percent
            set reading [expr {$current * (1.0 + [dict get $errors $current] / 100.0)}]
            set period [expr {$charge / $reading + $dead}]
        }
        puts $channel "$role $current $period"
    }
    close $channel
}

set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] leccount_fit_test_[pid]]
file mkdir $work
set currents {5e-8 1e-7 2e-7 5e-7 1e-6 2e-6}

puts "fit: exact synthetic periods"
set record [file join $work exact.txt]
synthetic $record 100e-15 5e-9 $currents
set points [::leccount::fit::read_record $record]
lassign [::leccount::fit::solve $points] charge dead
check "charge is 100 fC" {[close_to $charge 100e-15 1e-9]}
check "dead time is 5 ns" {[close_to $dead 5e-9 1e-6]}
check "residual is zero" {[lindex [::leccount::fit::residual $points $charge $dead] 0] < 1e-6}
check "1 uA converts back" {[close_to [::leccount::fit::convert $charge $dead [expr {100e-15 / 1e-6 + 5e-9}]] 1e-6 1e-9]}

puts "fit: other charge and dead time"
synthetic $record 123e-15 7.5e-9 $currents
set points [::leccount::fit::read_record $record]
lassign [::leccount::fit::solve $points] charge dead
check "charge is 123 fC" {[close_to $charge 123e-15 1e-9]}
check "dead time is 7.5 ns" {[close_to $dead 7.5e-9 1e-6]}

puts "fit: hand-made reference record"
set points [::leccount::fit::read_record [file join $here cases reference_periods.txt]]
lassign [::leccount::fit::solve $points] charge dead
check "hand record charge is 100 fC" {[close_to $charge 100e-15 1e-9]}
check "hand record dead time is 5 ns, not negative" {[close_to $dead 5e-9 1e-6]}
check "a doubled period reads 49.88 nA" {[close_to [::leccount::fit::convert $charge $dead 2.01e-6] 4.98753e-8 1e-5]}

puts "fit: worst residual picked in both orders"
synthetic $record 100e-15 5e-9 $currents {5e-7 0.5 1e-6 -0.8}
set points [::leccount::fit::read_record $record]
lassign [::leccount::fit::solve $points] charge dead
lassign [::leccount::fit::residual $points $charge $dead] worst at
check "larger error last: 0.8% found" {[close_to $worst 0.8 1e-6]}
check "larger error last: at 1 uA" {$at == 1e-6}
synthetic $record 100e-15 5e-9 $currents {5e-7 -0.8 1e-6 0.5}
set points [::leccount::fit::read_record $record]
lassign [::leccount::fit::residual $points $charge $dead] worst at
check "larger error first: 0.8% found" {[close_to $worst 0.8 1e-6]}
check "larger error first: at 500 nA" {$at == 5e-7}

puts "fit: lowest current bounds the residual"
synthetic $record 100e-15 5e-9 $currents {5e-8 3.0 1e-7 0.4}
set points [::leccount::fit::read_record $record]
lassign [::leccount::fit::solve $points] charge dead
check "from 100 nA the 50 nA point is left out" {[close_to [lindex [::leccount::fit::residual $points $charge $dead 9e-8] 0] 0.4 1e-6]}
check "from 50 nA it counts" {[close_to [lindex [::leccount::fit::residual $points $charge $dead 4.5e-8] 0] 3.0 1e-6]}

puts "fit: broken input fails"
fails_with "missing record" {::leccount::fit::read_record [file join $work none.txt]} "*missing*"
fails_with "record cut off mid-line" {::leccount::fit::read_record [file join $here cases garbled_period.txt]} "*line 5*"
fails_with "two lines run together" {::leccount::fit::read_record [file join $here cases run_together.txt]} "*line 3*"
fails_with "period not a number" {::leccount::fit::read_record [file join $here cases garbled_text.txt]} "*not a positive number*"
fails_with "unknown role" {::leccount::fit::read_record [file join $here cases bad_role.txt]} "*role*"
fails_with "one ref point" {::leccount::fit::solve [::leccount::fit::read_record [file join $here cases one_ref.txt]]} "*two ref points*"
fails_with "negative dead time" {::leccount::fit::solve [::leccount::fit::read_record [file join $here cases negative_dead_time.txt]]} "*dead time of -2 ns*"
fails_with "zero dead time" {::leccount::fit::solve [::leccount::fit::read_record [file join $here cases zero_dead_time.txt]]} "*dead time of*"
fails_with "period inside the dead time" {::leccount::fit::convert 100e-15 5e-9 4e-9} "*dead time*"
set empty [file join $work empty.txt]
close [open $empty w]
fails_with "empty record" {::leccount::fit::read_record $empty} "*no points*"

puts "fit: command line"
set command [list [info nameofexecutable] [file join $here .. scripts leccount_fit.tcl]]
catch {exec {*}$command [file join $here cases reference_periods.txt] residual_pct 9e-8} output
check "command prints q_fc" {[string match "*q_fc = 100.0000*" $output]}
check "command prints residual_pct" {[string match "*residual_pct = 0.0000*" $output]}
catch {exec {*}$command --table [file join $here cases reference_periods.txt]} output
check "table gives Q and td" {[string match "*Q 100.000 fC, td 5.000 ns*" $output]}
check "table reads 100 nA with no error" {[regexp -line {^point +100\.000 +100\.000 +0\.000$} $output]}
check "table lists five points" {[regexp -all -line {^(?:ref|point) } $output] == 5}
set status [catch {exec {*}$command --table [file join $here cases negative_dead_time.txt]} output]
check "table fails on a negative dead time" {$status != 0 && [string match "*dead time*" $output]}
set status [catch {exec {*}$command [file join $here cases garbled_text.txt]} output]
check "command fails on a garbled record" {$status != 0 && [string match "*not a positive number*" $output]}

file delete -force $work

finish "fit tests"
