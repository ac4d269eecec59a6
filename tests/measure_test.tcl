# leccount flow and leakage tests

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. flow leccount_flow.tcl]
source [file join $here .. scripts leccount_leakage.tcl]
source [file join $here harness.tcl]

puts "flow: timing logs"
set slow [::leccount::flow::parse_timing [file join $cases timing_slow.log]]
set fast [::leccount::flow::parse_timing [file join $cases timing_fast.log]]
check "slow corner is named" {[dict get $slow corner] eq "slow"}
check "slow setup slack is 12.5 ns" {[dict get $slow setup_slack_ns] == 12.5}
check "fast hold slack is -0.12 ns" {[dict get $fast hold_slack_ns] == -0.12}
set setup [list [dict get $slow setup_slack_ns] [dict get $fast setup_slack_ns]]
set hold [list [dict get $slow hold_slack_ns] [dict get $fast hold_slack_ns]]
check "worst setup is the slow corner's" {[::leccount::flow::worst $setup] == 12.5}
check "worst setup in the other order" {[::leccount::flow::worst [lreverse $setup]] == 12.5}
check "worst hold is the fast corner's" {[::leccount::flow::worst $hold] == -0.12}
check "worst hold in the other order" {[::leccount::flow::worst [lreverse $hold]] == -0.12}
fails_with "no hold slack" {::leccount::flow::parse_timing [file join $cases timing_no_hold.log]} "*no hold_slack_ns*"
fails_with "garbled setup slack" {::leccount::flow::parse_timing [file join $cases timing_garbled.log]} "*not a number*"
fails_with "missing timing log" {::leccount::flow::parse_timing [file join $cases no_such_timing.log]} "missing file*"
fails_with "unbounded slack" {::leccount::flow::number 1e30 slack} "*no path was timed*"
fails_with "no values" {::leccount::flow::worst {}} "no values"

puts "flow: route log"
set route [::leccount::flow::parse_route [file join $cases route.log]]
check "last routing count is 3" {[dict get $route drc] == 3}
check "last antenna check is 2 nets" {[dict get $route antenna] == 2}
fails_with "garbled routing count" {::leccount::flow::parse_route [file join $cases route_garbled.log]} "*unparsed line*"
fails_with "no antenna check" {::leccount::flow::parse_route [file join $cases route_no_antenna.log]} "*no antenna check*"
fails_with "missing route log" {::leccount::flow::parse_route [file join $cases no_such_route.log]} "missing file*"

puts "leakage: Liberty and netlist"
set liberty [::leccount::leakage::read_liberty [file join $cases leakage_cells.lib]]
check "three cells read" {[dict size [dict get $liberty cells]] == 3}
check "voltage is 2 V" {[dict get $liberty voltage] == 2.0}
check "unit is nW" {[dict get $liberty scale] == 1e-9}
set instances [::leccount::leakage::read_netlist [file join $cases leakage_netlist.v]]
check "four instances read" {[llength $instances] == 4}
# Two inverters, a NAND and a flip-flop: 10 + 10 + 30 + 50 nW at 2 V.
set amperes [::leccount::leakage::current $liberty $instances]
check "leakage current is 50 nA" {[close_to $amperes 50e-9 1e-9]}
fails_with "cell not in the Liberty" {
    ::leccount::leakage::current $liberty [::leccount::leakage::read_netlist [file join $cases leakage_unknown_cell.v]]
} "*test_nor2_1 is not in the Liberty*"
fails_with "garbled leakage value" {::leccount::leakage::read_liberty [file join $cases leakage_garbled.lib]} "*unparsed cell_leakage_power*"
fails_with "missing Liberty" {::leccount::leakage::read_liberty [file join $cases no_such.lib]} "*no_such.lib*"
fails_with "missing netlist" {::leccount::leakage::read_netlist [file join $cases no_such.v]} "*no_such.v*"

finish "measure tests"
