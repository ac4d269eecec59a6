# leccount datasheet tables

package require csv

source [file join [file dirname [file normalize [info script]]] leccount_files.tcl]

namespace eval ::leccount::datasheet {
    namespace import ::leccount::files::read_text

    variable corners {tt ss_cold ff_hot}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Characteristics: label, config, kind (row or figure), bench, name, where,
    # limit, unit, source and, for a figure taken at its worst case, max
    variable characteristics {
        {"Drain error, abs(mean) + 3 sigma, 100 nA to 2 uA, reference path" leccount row spec drain_error {} 15 mV
            "clamp, 30 samples, every corner, extracted"}
        {"Residual after the two-point fit, 100 nA to 2 uA" leccount row spec residual {} 1 %
            "transfer, every corner, extracted"}
        {"Residual after the fit, 50 nA to 2 uA, at -40 and 85 C" leccount row spec residual_50n {} "1 (stretch)" %
            "transfer at temp -40 and 85, every corner, extracted"}
        {"Charge per count Q" leccount figure transfer q_fc {^(tt|ss_cold|ff_hot)$} "" fC
            "transfer, every corner, extracted"}
        {"Charge per count, sigma/mean" leccount row spec charge_spread {} 2 ""
            "charge, 30 samples at tt, integrator extracted with the cascode stood in"}
        {"Dead time td" leccount figure transfer td_ns {^(tt|ss_cold|ff_hot)$} "" ns
            "transfer, every corner, extracted"}
        {"Lowest x above the force line" leccount figure transfer x_margin_mv {^(tt|ss_cold|ff_hot)$} "" mV
            "transfer, every corner, extracted"}
        {"Wake-up, pd falling to drain within 5 mV, device path, 100 nA and 2 uA" leccount row spec wakeup {} 10 us
            "wakeup, every corner, extracted"}
        {"Settling of the reference path after pd falls, 100 nA and 2 uA, 2 pF on iref, sel_ref held high through power-down" leccount figure wakeup_ref t_settle_ref_us {} "" us
            "wakeup_ref, every corner, extracted"}
        {"Drain ripple, 100 nA and 2 uA, device path" leccount figure wakeup ripple_mv {} "" mV
            "wakeup, every corner, extracted"}
        {"Phase margin of the clamp loop, both paths, 100 nA and 2 uA, 2 pF on iref" leccount row spec clamp_stability {} "45 min" deg
            "loop, every corner, extracted"}
        {"Amplifier headroom at 2 uA" leccount figure loop headroom_mv {_iin_2e-06$} "" mV
            "loop, every corner, extracted"}
        {"Start-up from an all-zero state to drain within 5 mV" leccount row spec amp_startup {} 10 us
            "startup, every corner, extracted"}
        {"Active supply current, less the measured current, 100 nA and 2 uA" leccount row spec active_current {} 80 uA
            "supply, tt, extracted"}
        {"Power-down current of the analog macro" leccount row spec powerdown_current {} 1 uA
            "powerdown, ff_hot, extracted"}
        {"Leakage of the controller, every routed instance, ff, 125 C, 1.98 V" leccount figure flow ilogic_ua {} "" uA
            "flow, from the kit's cell SPICE in ngspice, averaged over input states" max}
        {"Input-referred current noise at 1 kHz and 1 uA, reference path, 2 pF on iref" leccount row spec input_noise {} "0.5 (stretch)" pA/rtHz
            "noise, every corner, extracted, estimated from .noise"}
        {"Reading error of a device near 1 uA after calibration, whole channel" leccount row spec function_typical {} 2 %
            "channel_cal, tt, extracted, with the controller"}
        {"Count against the resets on x, 20 us frame at 1 uA" leccount row spec function {} 1 counts
            "channel, every corner, extracted, with the controller"}
        {"Reading error after calibration, 5 kHz frames, 100 nA to 2 uA" leccount row spec model_accuracy {} 2 %
            "model, every corner, model"}
        {"Reset period of the model against the transistors at 1 uA" leccount figure model period_error_pct {} "2 (tt)" %
            "model, every corner, model against extracted"}
        {"Worst setup and hold slack of the controller, slow and fast Liberty" leccount row spec flow_setup|flow_hold {} "0 min" ns
            "flow, routed controller"}
        {"Drain error of the clamp alone, 100 nA and 2 uA, without mismatch" leccount_clamp row spec clamp_drain_error {} 15 mV
            "clamp_alone, every corner, extracted"}
        {"Residual of the integrator alone" leccount_integ row spec integ_residual {} 1 %
            "integ_alone, every corner, extracted"}
    }
}

# Read a run's values and the line that names the run
proc ::leccount::datasheet::read_values {path} {
    set run ""
    set header ""
    set rows {}
    foreach line [split [string trim [read_text $path]] "\n"] {
        if {[regexp {^# run: (commit [0-9a-f]+, [0-9-]+, [0-9]+ cores)$} $line -> found]} {
            set run $found
            continue
        }
        if {[string index $line 0] eq "#"} {
            continue
        }
        set fields [::csv::split $line]
        if {$header eq ""} {
            set header $fields
            if {$header ne {config kind bench name where value unit netlist text}} {
                error "$path: unexpected header '$line'"
            }
            continue
        }
        if {[llength $fields] != 9} {
            error "$path: unparsed line '$line'"
        }
        lappend rows $fields
    }
    if {$run eq ""} {
        error "$path: no line naming the run"
    }
    if {![llength $rows]} {
        error "$path: no values"
    }
    return [list $run $rows]
}

proc ::leccount::datasheet::show {value} {
    set text [format %.3g $value]
    if {[string match *e* $text]} {
        set text [format %.2e $value]
    }
    return $text
}

# Give min, typ and max of one characteristic over the corners
proc ::leccount::datasheet::span {rows config kind bench names pattern} {
    variable corners
    variable number
    set found {}
    foreach row $rows {
        lassign $row row_config row_kind row_bench row_name where value
        if {$row_config ne $config || $row_kind ne $kind || $row_bench ne $bench
                || $row_name ni [split $names |]} {
            continue
        }
        if {$pattern ne "" && ![regexp $pattern $where]} {
            continue
        }
        if {![regexp "^$number\$" $value]} {
            error "$config $bench $row_name at $where: value '$value' is not a number"
        }
        if {![regexp {^(tt|ss_cold|ff_hot)} $where corner]} {
            error "$config $bench $row_name: '$where' names no corner"
        }
        lappend found [list $corner $value]
    }
    if {![llength $found]} {
        error "no value of $config $bench $names in the run"
    }
    set typical [lmap entry $found { if {[lindex $entry 0] ne "tt"} continue; show [lindex $entry 1] }]
    set typical [join [lsort -unique -dictionary $typical] ", "]
    set low [lindex [lsort -real -index 1 $found] 0]
    set high [lindex [lsort -real -index 1 $found] end]
    if {[llength [lsort -unique [lmap entry $found { lindex $entry 0 }]]] == 1} {
        if {[lindex $low 0] eq "tt"} {
            return [list "" $typical ""]
        }
        return [list "" "" "[show [lindex $high 1]] ([lindex $high 0])"]
    }
    return [list "[show [lindex $low 1]] ([lindex $low 0])" $typical "[show [lindex $high 1]] ([lindex $high 0])"]
}

# Write the characteristics table in reStructuredText
proc ::leccount::datasheet::characteristics_table {run rows {entries ""}} {
    variable characteristics
    if {$entries eq ""} {
        set entries $characteristics
    }
    set lines [list \
        ".. Generated by scripts/leccount_datasheet.tcl from spec/values.csv; edit the generator, not this table." \
        "" \
        "The table below was generated from the sign-off run of $run." \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "   :widths: 26 12 12 12 12 8 18" \
        "" \
        "   * - Parameter" "     - Min" "     - Typ" "     - Max" "     - Limit" "     - Unit" "     - Source"]
    foreach entry $entries {
        lassign $entry label config kind bench name pattern limit unit source column
        lassign [span $rows $config $kind $bench $name $pattern] low typical high

        # Show a figure of a testbench without corners, taken at its own worst case, as a max
        if {$column eq "max"} {
            lassign [list "" "" $typical] low typical high
        }
        lappend lines "   * - $label"
        foreach cell [list $low $typical $high $limit $unit $source] {
            lappend lines [string trimright "     - $cell"]
        }
    }
    return [join $lines "\n"]
}

# Write the results table of the README in Markdown, from each row's verdict
proc ::leccount::datasheet::results_table {run rows} {
    set lines [list \
        "<!-- Generated by scripts/leccount_datasheet.tcl from spec/values.csv; edit the generator, not this table. -->" \
        "" \
        "Generated from the sign-off run of $run." \
        "" \
        "| Configuration | Row | Worst figure | Status |" \
        "|---|---|---|---|"]
    set verdicts {}
    foreach row $rows {
        lassign $row config kind bench name where value unit netlist text
        if {$kind eq "verdict"} {
            lappend verdicts "$config $value"
        } elseif {$kind eq "spec" && $name ni {corners}} {
            set status [dict get {pass met fail missed} $value]
            lappend lines "| $config | $name | [string map {| /} $text] | $status |"
        }
    }
    if {[llength $lines] == 6} {
        error "no row verdicts in the run"
    }
    lappend lines "" "Verdicts: [join $verdicts {, }]."
    return [join $lines "\n"]
}

# Write the open items from the pending list
proc ::leccount::datasheet::open_items {path} {
    set lines [list ".. Generated by scripts/leccount_datasheet.tcl from signoff/pending." ""]
    foreach line [split [read_text $path] "\n"] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            error "$path: unparsed line '$line'"
        }
        lappend lines "- $key: $reason"
    }
    if {[llength $lines] == 2} {
        lappend lines "No item is open."
    }
    return [join $lines "\n"]
}

# Put a generated part between its begin and end markers
proc ::leccount::datasheet::splice {path marker part} {
    set text [read_text $path]
    set begin [string first "$marker: begin" $text]
    set end [string first "$marker: end" $text]
    if {$begin < 0 || $end < $begin} {
        error "$path: no '$marker: begin' and '$marker: end' markers"
    }
    set begin [expr {[string first "\n" $text $begin] + 1}]
    set end [string last "\n" $text $end]
    set text "[string range $text 0 [expr {$begin - 1}]]\n$part\n\n[string range $text $end end]"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "datasheet: wrote $marker in $path"
}

proc ::leccount::datasheet::main {values datasheet readme pending} {
    lassign [read_values $values] run rows
    puts "datasheet: [llength $rows] values of the run of $run"
    set characteristics [characteristics_table $run $rows]
    set results [results_table $run $rows]
    set items [open_items $pending]
    splice $datasheet "characteristics" $characteristics
    splice $datasheet "open items" $items
    splice $readme "results" $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/leccount_datasheet.tcl VALUES_CSV DATASHEET README PENDING"
        exit 2
    }
    if {[catch {::leccount::datasheet::main {*}$argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
