# leccount controller routed timing

# Load the routed design at one corner
foreach name {LECCOUNT_CORNER LECCOUNT_LIBERTY LECCOUNT_ODB LECCOUNT_SPEF LECCOUNT_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "timing: $name is not set"
        exit 1
    }
}
read_liberty $::env(LECCOUNT_LIBERTY)
read_db $::env(LECCOUNT_ODB)

# Read the constraints on the built tree
# Read the parasitics after the SDC, because a load set after them is timed
# wrongly until they are read again.
set ::clock_tree_built 1
read_sdc $::env(LECCOUNT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(LECCOUNT_SPEF)

# Report the worst paths and slacks
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "leccount_timing corner $::env(LECCOUNT_CORNER)"
puts "leccount_timing setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "leccount_timing hold_slack_ns [format %.4f [sta::worst_slack -min]]"
