# leccount controller cell count

# Count every instance of the routed design by its cell
if {![info exists ::env(LECCOUNT_ODB)] || $::env(LECCOUNT_ODB) eq ""} {
    puts "cells: LECCOUNT_ODB is not set"
    exit 1
}
read_db $::env(LECCOUNT_ODB)
set counts [dict create]
foreach instance [[ord::get_db_block] getInsts] {
    dict incr counts [[$instance getMaster] getName]
}
dict for {cell count} $counts {
    puts "leccount_cells $cell $count"
}
