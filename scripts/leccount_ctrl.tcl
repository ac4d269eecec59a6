# leccount controller testbench

set root [file normalize [file dirname [file dirname [info script]]]]

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    puts stderr "ctrl: SIGNOFF_DIR is not set; run this bench through signoff or make ctrl-check"
    exit 2
}
set dir [file normalize $::env(SIGNOFF_DIR)]
file mkdir $dir
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set parameters [file join $root bench leccount_ctrl_channel.txt]
set sources [list [file join $root bench leccount_ctrl_check.sv] [file join $root model leccount_channel.sv]]

proc stop {message} {
    puts stderr "ctrl: $message"
    exit 1
}

proc compile {name log arguments} {
    puts "ctrl: compiling the $name testbench"
    flush stdout
    if {[catch {exec iverilog {*}$arguments >& $log}]} {
        stop "iverilog failed on the $name testbench, see $log"
    }
}

# Run one testbench, echo its progress and return its two figures
proc simulate {name image arguments} {
    set log [file join $::dir $name.log]
    puts "ctrl: running the $name testbench"
    flush stdout
    set start [clock milliseconds]
    set output [open $log w]
    set pipe [open "|vvp -n $image $arguments 2>@1" r]
    set figures [dict create]
    while {[gets $pipe line] >= 0} {
        puts $output $line
        if {[regexp {^(failures|unknown_outputs) = (\d+)$} $line -> key value]} {
            dict set figures $key $value
        } elseif {[regexp {^(case |  )} $line]} {
            puts "$name: $line"
            flush stdout
        }
    }
    close $output
    if {[catch {close $pipe}]} {
        stop "vvp failed on the $name testbench, see $log"
    }
    foreach key {failures unknown_outputs} {
        if {![dict exists $figures $key]} {
            stop "the $name testbench printed no $key line, see $log"
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "ctrl: %s done in %.1f s with %d failures and %d unknown outputs" \
              $name $seconds [dict get $figures failures] [dict get $figures unknown_outputs]]
    flush stdout
    return $figures
}

# Synthesize the gate-level netlist with its delays
puts "ctrl: synthesizing into $dir"
flush stdout
if {[catch {exec tclsh [file join $root scripts leccount_ctrl_synth.tcl] $dir 2>@1} message]} {
    puts $message
    stop "synthesis failed"
}
puts $message

# Build both testbenches
compile rtl [file join $dir rtl_compile.log] [list -g2012 -Wall -s leccount_ctrl_check \
    -o [file join $dir rtl.vvp] {*}$sources [file join $root rtl leccount_ctrl.sv]]
compile gates [file join $dir gates_compile.log] [list -g2012 -gspecify -s leccount_ctrl_check \
    -o [file join $dir gates.vvp] {*}$sources [file join $dir leccount_ctrl_gates.v] \
    [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]]

# Run the RTL, then the gates with their typical delays
set rtl [simulate rtl [file join $dir rtl.vvp] [list +parameters=$parameters]]
set gates [simulate gates [file join $dir gates.vvp] \
    [list +parameters=$parameters +sdf=[file join $dir leccount_ctrl_gates.sdf]]]

puts "failures = [expr {[dict get $rtl failures] + [dict get $gates failures]}]"
puts "unknown_outputs = [expr {[dict get $rtl unknown_outputs] + [dict get $gates unknown_outputs]}]"
