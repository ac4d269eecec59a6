# leccount controller gate-level netlist

set root [file normalize [file dirname [file dirname [info script]]]]

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/leccount_ctrl_synth.tcl OUTPUT_DIR"
    exit 2
}
set out [file normalize [lindex $argv 0]]
file mkdir $out
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Map to sky130_fd_sc_hd cells
# The power-domain and probe cells are left out, as in the stock flow.
puts "synth: yosys on rtl/leccount_ctrl.sv"
flush stdout
set avoid "-dont_use *lpflow* -dont_use *probe*"
write_file [file join $out leccount_ctrl_synth.ys] [join [list \
    "read_slang [file join $root rtl leccount_ctrl.sv] --top leccount_ctrl" \
    "synth -top leccount_ctrl -flatten" \
    "dfflibmap -liberty $liberty $avoid" \
    "abc -liberty $liberty $avoid" \
    "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
    "opt_clean -purge" \
    "select -assert-none t:\$*" \
    "tee -o [file join $out leccount_ctrl_cells.txt] stat -liberty $liberty" \
    "write_verilog -noattr [file join $out leccount_ctrl_gates.v]"] \n]
if {[catch {exec yosys -q -l [file join $out yosys.log] [file join $out leccount_ctrl_synth.ys]} message]} {
    puts stderr "synth: yosys failed, see [file join $out yosys.log]"
    exit 1
}

# Write the cell delays at typical
puts "synth: OpenSTA delays from [file tail $liberty]"
flush stdout
write_file [file join $out leccount_ctrl_sdf.tcl] [join [list \
    "read_liberty $liberty" \
    "read_verilog [file join $out leccount_ctrl_gates.v]" \
    "link_design leccount_ctrl" \
    "write_sdf -include_typ -no_timestamp -divider . [file join $out leccount_ctrl_sta.sdf]"] \n]
if {[catch {exec sta -no_init -no_splash -exit [file join $out leccount_ctrl_sdf.tcl] >& [file join $out sta.log]}]
        || ![file exists [file join $out leccount_ctrl_sta.sdf]]} {
    puts stderr "synth: sta failed, see [file join $out sta.log]"
    exit 1
}

# Keep only the cell paths for Icarus
# Icarus rejects the operating conditions and the empty top-level cell, and
# ignores timing checks. The interconnect delays are all zero without parasitics.
set channel [open [file join $out leccount_ctrl_sta.sdf] r]
set lines [split [read $channel] \n]
close $channel
set kept {}
set cell {}
set depth 0
set skip 0
set paths 0
foreach line $lines {
    set opening [regexp -all {\(} $line]
    set closing [regexp -all {\)} $line]
    if {$depth == 1 && [regexp {^\s*\(CELL\s*$} $line]} {
        set cell [list $line]
        set cell_paths 0
    } elseif {[llength $cell] > 0} {
        if {$skip == 0 && [regexp {^\s*\(TIMINGCHECK} $line]} {
            set skip $depth
        }
        if {$skip == 0 && ![regexp {INTERCONNECT} $line]} {
            lappend cell $line
            if {[regexp {IOPATH} $line]} {
                incr cell_paths
            }
        }
    } elseif {![regexp {^\s*\((VOLTAGE|PROCESS|TEMPERATURE)\s} $line]} {
        lappend kept $line
    }
    incr depth [expr {$opening - $closing}]
    if {$skip > 0 && $depth <= $skip} {
        set skip 0
    }
    if {[llength $cell] > 0 && $depth == 1} {
        if {$cell_paths > 0} {
            lappend kept {*}$cell
            incr paths $cell_paths
        }
        set cell {}
    }
}
write_file [file join $out leccount_ctrl_gates.sdf] [join $kept \n]

set channel [open [file join $out leccount_ctrl_cells.txt] r]
set cells_text [read $channel]
close $channel
regexp {(\d+)\s+[\d.E+]+\s+cells} $cells_text -> cell_count
if {![info exists cell_count]} {
    regexp {(\d+) cells} $cells_text -> cell_count
}
puts "synth: $cell_count cells, $paths cell paths with delays"
