# leccount test harness

set passed 0
set failed 0
set misses {}

proc check {name condition} {
    global passed failed misses
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        lappend misses $name
        puts "FAIL  $name"
    }
}

proc fails_with {name script pattern} {
    global passed failed misses
    if {[catch {uplevel 1 $script} message]} {
        if {[string match -nocase $pattern $message]} {
            incr passed
            puts "pass  $name ($message)"
            return
        }
        puts "FAIL  $name: wrong message '$message'"
    } else {
        puts "FAIL  $name: no error"
    }
    incr failed
    lappend misses $name
}

proc close_to {value target relative} {
    return [expr {abs($value - $target) <= abs($target) * $relative}]
}

# Print the tally and exit non-zero on any failure
proc finish {what} {
    global passed failed misses
    if {[llength $misses] > 0} {
        puts "misses: [join $misses {, }]"
    }
    puts "$what: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
