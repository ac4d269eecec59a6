# leccount file readers

namespace eval ::leccount::files {
    namespace export read_text foreach_record_line
}

# Read a whole file
proc ::leccount::files::read_text {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run a script in the caller on each line of a record that holds more than
# white space or a comment, with the line's number and trimmed text in the
# two named variables; a line of other than COUNT words is an error
proc ::leccount::files::foreach_record_line {names path kind count expected script} {
    if {![file readable $path]} {
        error "$kind $path: file missing or unreadable"
    }
    upvar 1 [lindex $names 0] number [lindex $names 1] line
    set number 0
    foreach text [split [read_text $path] \n] {
        incr number
        set line [string trim $text]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != $count} {
            error "$kind $path line $number: expected $expected, got '$line'"
        }
        uplevel 1 $script
    }
}
