# leccount period spread tests

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts leccount_periods.tcl]
source [file join $here harness.tcl]

puts "periods: trend spread"
check "a straight line has no spread" {[::leccount::periods::trend_spread {1.0 1.1 1.2 1.3}] < 1e-9}
check "one period 1% short in six spreads 1.059%" {[close_to [::leccount::periods::trend_spread {1.0 1.0 0.99 1.0 1.0 1.0}] 1.0589077 1e-6]}
fails_with "two periods make no trend" {::leccount::periods::trend_spread {1.0 1.1}} "*three or more periods*"

puts "periods: reset records"
set runs [::leccount::periods::runs [file join $cases resets_trend.txt]]
check "two runs read" {[llength $runs] == 2}
check "five periods at 50 nA" {[dict get [lindex $runs 0] count] == 5}
check "the drift at 50 nA is no spread" {[dict get [lindex $runs 0] spread] < 1e-9}
check "x at release at 50 nA is -1.8 mV" {[close_to [dict get [lindex $runs 0] offset] -0.0018 1e-9]}
check "release spread at 2 uA is 0.9 mV of 0.88 V" {[close_to [dict get [lindex $runs 1] release_spread] [expr {0.09 / 0.88}] 1e-6]}
check "largest release offset at 2 uA is 44.9 mV" {[close_to [dict get [lindex $runs 1] offset] 0.0449 1e-9]}
set short [lindex [::leccount::periods::runs [file join $cases resets_one_short.txt]] 0]
check "a short period is seen" {[close_to [dict get $short spread] 1.0589077 1e-6]}
fails_with "too few periods" {::leccount::periods::runs [file join $cases resets_two_periods.txt]} "*three or more periods*"
fails_with "garbled period" {::leccount::periods::read_resets [file join $cases resets_garbled.txt]} "*line 3: period 'nan' is not a number*"
fails_with "missing record" {::leccount::periods::read_resets [file join $cases no_such_resets.txt]} "*missing or unreadable*"

puts "periods: comparison of two records"
lassign [::leccount::periods::compare [file join $cases resets_trend.txt] [file join $cases resets_moved.txt]] worst where
check "a period 0.02% long is found" {[close_to $worst 0.02 1e-6]}
check "it is the second at 2 uA" {$where eq "period 2 at 2e-06 A"}
lassign [::leccount::periods::compare [file join $cases resets_trend.txt] [file join $cases resets_trend.txt]] same
check "a record against itself moves nothing" {$same == 0.0}
fails_with "runs of different lengths" {::leccount::periods::compare [file join $cases resets_trend.txt] [file join $cases resets_one_short.txt]} "*holds 2 runs*"

finish periods
