# Test runner for the measurement scripts: tclsh tests/run.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0

proc check {name script expected} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {$result eq $expected} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: got {$result}, expected {$expected}"
    }
}

# A measured value within tolerance (relative) of the answer
proc near {value answer tolerance} {
    if {$answer == 0} {
        return [expr {abs($value) <= $tolerance}]
    }
    return [expr {abs($value - $answer) <= $tolerance * abs($answer)}]
}

# An error whose message holds the given words
proc fails {script words} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return [expr {[string match -nocase *$words* $message] ? "failed" : "other error: $message"}]
}

foreach file [lsort [glob -directory $here test_*.tcl]] {
    source $file
}

puts "[file tail [info script]]: $passed passed, $failed failed"
exit [expr {$failed > 0}]
