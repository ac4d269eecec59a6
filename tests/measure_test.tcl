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

puts "leakage: cell counts, subcircuits and pin directions"
set counts [::leccount::leakage::read_cells [file join $cases leakage_cells.log]]
check "three cell types counted" {[dict size $counts] == 3}
check "three inverters" {[dict get $counts test_inv] == 3}
set cells [::leccount::leakage::read_subckts [list [file join $cases leakage_cells.spice]]]
check "flip-flop ports read across a continuation line" {[dict get $cells test_dff ports] eq {CLK D VGND VNB VPB VPWR Q}}
check "flip-flop has three devices" {[dict get $cells test_dff devices] == 3}
check "filler has no devices" {[dict get $cells test_fill devices] == 0}
set directions [::leccount::leakage::read_directions [file join $cases leakage_cells.lef]]
lassign [::leccount::leakage::signal_ports test_dff [dict get $cells test_dff ports] $directions] inputs outputs
check "flip-flop inputs CLK and D" {$inputs eq {CLK D}}
check "flip-flop output Q" {$outputs eq {Q}}
fails_with "garbled cell count" {::leccount::leakage::read_cells [file join $cases leakage_cells_garbled.log]} "*unparsed line*"
fails_with "missing cell counts" {::leccount::leakage::read_cells [file join $cases no_such_cells.log]} "missing file*"
fails_with "pin of no direction" {::leccount::leakage::signal_ports test_inv {A B VPWR Y} $directions} "*no direction for pin B*"
fails_with "bidirectional signal pin" {::leccount::leakage::signal_ports test_tri {A VPWR} $directions} "*pin A is INOUT*"

puts "leakage: input walk and deck"
set walk [::leccount::leakage::walk 2]
check "two inputs walk eight steps" {[llength $walk] == 8}
check "every vector twice" {[lsort -integer $walk] eq {0 0 1 1 2 2 3 3}}
set single 1
foreach this $walk next [concat [lrange $walk 1 end] [lindex $walk 0]] {
    if {[::tcl::mathop::^ $this $next] ni {1 2}} { set single 0 }
}
check "one input changes at each step" {$single}
set deck [file join [pwd] build leakage_test.spice]
file mkdir [file dirname $deck]
lassign [::leccount::leakage::write_deck $deck $cells $counts $directions {} samples.txt] steps simulated
check "deck walks the flip-flop's eight steps" {$steps == 8}
check "filler is not simulated" {$simulated eq {test_dff test_inv}}
set text [::leccount::leakage::read_text $deck]
check "each cell type on its own supply" {[regexp {vsupply1 supply1 0 1.98} $text]}
check "deck at 125 C" {[regexp -line {^\.temp 125$} $text]}

puts "leakage: supply currents"
# Inverter 1 and 3 nA at the two step ends, flip-flop 4 nA: 3 x 2 + 2 x 4 = 14 nA.
set means [::leccount::leakage::average [file join $cases leakage_samples.txt] {test_inv test_dff} 2]
check "inverter mean is 2 nA" {[close_to [lindex [dict get $means test_inv] 0] 2e-9 1e-6]}
set amperes [::leccount::leakage::total $counts $means $cells]
check "leakage current is 14 nA" {[close_to $amperes 14e-9 1e-6]}
set means [::leccount::leakage::average [file join $cases leakage_samples.txt] {test_dff test_inv} 2]
check "columns in the other order give 16 nA" {[close_to [::leccount::leakage::total $counts $means $cells] 16e-9 1e-6]}
fails_with "current of the wrong sign" {
    ::leccount::leakage::average [file join $cases leakage_samples_reversed.txt] {test_inv test_dff} 2
} "*negative mean supply current*"
fails_with "unsettled current" {
    ::leccount::leakage::total $counts [::leccount::leakage::average \
        [file join $cases leakage_samples_unsettled.txt] {test_inv test_dff} 2] $cells
} "*not settled*"
fails_with "garbled current" {
    ::leccount::leakage::average [file join $cases leakage_samples_garbled.txt] {test_inv test_dff} 2
} "*not a number*"
fails_with "step end missing" {
    ::leccount::leakage::average [file join $cases leakage_samples.txt] {test_inv test_dff} 3
} "*no row at 2950*"
fails_with "column missing" {
    ::leccount::leakage::average [file join $cases leakage_samples.txt] {test_inv} 2
} "*2 columns, expected 1*"
fails_with "cell not in the kit's SPICE" {
    ::leccount::leakage::total [dict create test_nor 1] $means $cells
} "*test_nor is not in the kit's cell SPICE*"
fails_with "missing samples" {
    ::leccount::leakage::average [file join $cases no_such_samples.txt] {test_inv} 2
} "missing file*"

finish "measure tests"
