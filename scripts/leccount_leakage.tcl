# leccount controller leakage

namespace eval ::leccount::leakage {
    variable power_units {pW 1e-12 nW 1e-9 uW 1e-6 mW 1e-3 W 1.0}
}

# Read each cell's leakage, the power unit, voltage and temperature of a Liberty file
proc ::leccount::leakage::read_liberty {path} {
    variable power_units
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set scale ""
    set voltage ""
    set temperature ""
    set cell ""
    set cells [dict create]
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set row 0
    foreach line [split $text "\n"] {
        incr row
        if {[regexp {^\s*leakage_power_unit\s*:} $line]} {
            if {![regexp {:\s*"1([pnum]?W)"\s*;} $line -> unit]} {
                error "$path:$row: unparsed leakage_power_unit: [string trim $line]"
            }
            set scale [dict get $power_units $unit]
        } elseif {[regexp {^\s*nom_voltage\s*:} $line]} {
            if {![regexp "^\\s*nom_voltage\\s*:\\s*($number)\\s*;\\s*\$" $line -> voltage]} {
                error "$path:$row: unparsed nom_voltage: [string trim $line]"
            }
        } elseif {[regexp {^\s*nom_temperature\s*:} $line]} {
            if {![regexp "^\\s*nom_temperature\\s*:\\s*($number)\\s*;\\s*\$" $line -> temperature]} {
                error "$path:$row: unparsed nom_temperature: [string trim $line]"
            }
        } elseif {[regexp {^\s*cell\s*\(} $line]} {
            if {![regexp {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> cell]} {
                error "$path:$row: unparsed cell: [string trim $line]"
            }
        } elseif {[regexp {^\s*cell_leakage_power\s*:} $line]} {
            if {![regexp "^\\s*cell_leakage_power\\s*:\\s*($number)\\s*;\\s*\$" $line -> value]} {
                error "$path:$row: unparsed cell_leakage_power: [string trim $line]"
            }
            if {$cell eq ""} {
                error "$path:$row: cell_leakage_power outside a cell"
            }
            if {[dict exists $cells $cell]} {
                error "$path:$row: second cell_leakage_power for $cell"
            }
            dict set cells $cell $value
        }
    }

    if {$scale eq ""} { error "$path: no leakage_power_unit" }
    if {$voltage eq ""} { error "$path: no nom_voltage" }
    if {$voltage <= 0} { error "$path: nom_voltage $voltage is not positive" }
    if {$temperature eq ""} { error "$path: no nom_temperature" }
    if {![dict size $cells]} { error "$path: no cell_leakage_power" }
    return [dict create scale $scale voltage $voltage temperature $temperature cells $cells]
}

# List the cell of every instance in a flat netlist from write_verilog -noexpr
proc ::leccount::leakage::read_netlist {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set modules [regexp -all -line {^\s*module\s} $text]
    if {$modules != 1} {
        error "$path: $modules modules, expected one flat module"
    }
    if {![regexp -line {^\s*endmodule\s*$} $text]} {
        error "$path: no endmodule"
    }

    set keywords {module endmodule input output inout wire reg assign supply0 supply1}
    set instances {}
    set row 0
    foreach line [split $text "\n"] {
        incr row
        if {![regexp {^\s*([A-Za-z_\\][^\s(]*)\s+([^\s(]+)\s*\(\s*$} $line -> type name]} {
            continue
        }
        if {$type in $keywords} {
            continue
        }
        lappend instances $type
    }
    if {![llength $instances]} {
        error "$path: no cell instances"
    }
    return $instances
}

# Sum the leakage current of the instances, in amperes
proc ::leccount::leakage::current {liberty instances} {
    set cells [dict get $liberty cells]
    set power 0.0
    foreach type $instances {
        if {![dict exists $cells $type]} {
            error "cell $type is not in the Liberty file"
        }
        set power [expr {$power + [dict get $cells $type]}]
    }
    return [expr {$power * [dict get $liberty scale] / [dict get $liberty voltage]}]
}

# Map the RTL to the library's cells with Yosys
proc ::leccount::leakage::synthesise {rtl top liberty netlist log} {
    set dont_use {-dont_use *probe* -dont_use *lpflow*}
    set script [join [list \
        "read_liberty -lib $liberty" \
        "read_slang $rtl --top $top" \
        "synth -top $top -flatten" \
        "dfflibmap -liberty $liberty $dont_use" \
        "abc -liberty $liberty $dont_use" \
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
        "opt_clean -purge" \
        "check -assert" \
        "write_verilog -noexpr -noattr $netlist"] "; "]
    if {[catch {exec yosys -q -l $log -p $script} message]} {
        error "yosys failed (see $log): $message"
    }
}

proc ::leccount::leakage::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh leccount_leakage.tcl RTL LIBERTY WORK_FOLDER"
    }
    lassign $arguments rtl liberty_path work
    foreach path [list $rtl $liberty_path] {
        if {![file readable $path]} {
            error "missing file $path"
        }
    }
    file mkdir $work
    set netlist [file join $work leccount_ctrl_cells.v]
    set log [file join $work leccount_ctrl_yosys.log]

    puts "leakage: synthesising $rtl to [file rootname [file tail $liberty_path]]"
    synthesise $rtl leccount_ctrl $liberty_path $netlist $log

    puts "leakage: reading the Liberty file"
    set liberty [read_liberty $liberty_path]
    set instances [read_netlist $netlist]
    puts "leakage: summing [llength $instances] instances"
    set amperes [current $liberty $instances]

    set volts [dict get $liberty voltage]
    set degrees [dict get $liberty temperature]
    set gap ""
    if {[info exists ::env(SIGNOFF_TEMP)] && [info exists ::env(SIGNOFF_VDD)]} {
        set gap [format ", %g C cooler and %g V lower than the %s corner's %g C and %g V" \
            [expr {$::env(SIGNOFF_TEMP) - $degrees}] [expr {$::env(SIGNOFF_VDD) - $volts}] \
            [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "run"}] \
            $::env(SIGNOFF_TEMP) $::env(SIGNOFF_VDD)]
    }
    puts [format "ilogic_ua = %.4g" [expr {$amperes * 1e6}]]
    puts [format "leakage: %s at %g C and %g V%s, from each cell's cell_leakage_power (the\
        Liberty's average over input states), for the synthesised cells alone without the\
        clock tree and the buffers that the flow adds" \
        [file rootname [file tail $liberty_path]] $degrees $volts $gap]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::leccount::leakage::main $argv} message]} {
        puts stderr "leakage: $message"
        exit 1
    }
}
