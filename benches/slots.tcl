# Slot and polarity decoding of the PRBS benches

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] prbs.tcl]

namespace eval slots {
    # half the smallest single-tap peak of the specification
    variable threshold 0.040
    # the doublet and its ringing stay inside this span after the first lobe
    variable span 1.0e-9
    variable offset 300e-12
}

# First lobe of each period
# Returns one entry a period: {} where nothing crosses the threshold, else
# {delay sign extra}, extra counting lobes later than the span.

proc slots::lobes {times values triggers period} {
    variable threshold
    variable span
    set result {}
    foreach start $triggers {
        lassign [measure::window $times $values $start [expr {$start + $period}]] span_times samples
        set first {}
        set extra 0
        set previous 0
        foreach time $span_times value $samples {
            set above [expr {abs($value) > $threshold}]
            if {$above && $first eq ""} {
                set first [list [expr {$time - $start}] [expr {$value > 0 ? 1 : -1}]]
                set first_time $time
            } elseif {$above && !$previous && $first ne "" && $time > $first_time + $span} {
                incr extra
            }
            set previous $above
        }
        lappend result [expr {$first eq "" ? {} : [list {*}$first $extra]}]
    }
    return $result
}

# Decoding
# expected holds early, late, none or x (not judged) for each period. The
# early slot is placed at the shortest delay seen, and a pulse later than
# that by more than half the PPM offset is in the late slot.

proc slots::decode {lobes expected polarity} {
    variable offset
    if {[llength $lobes] != [llength $expected]} {
        error "[llength $lobes] periods measured against [llength $expected] expected"
    }
    set delays {}
    foreach lobe $lobes symbol $expected {
        if {$lobe ne "" && $symbol ne "x"} {
            lappend delays [lindex $lobe 0]
        }
    }
    set early [expr {[llength $delays] ? [measure::worst min $delays] : 0}]

    set misses {}
    set early_delays {}
    set late_delays {}
    set index 0
    foreach lobe $lobes symbol $expected {
        if {$symbol eq "x"} {
            incr index
            continue
        }
        if {$lobe eq ""} {
            set found none
        } else {
            lassign $lobe delay sign extra
            set found [expr {$delay < $early + $offset / 2.0 ? "early" : "late"}]
            lappend ${found}_delays $delay
        }
        if {$found ne $symbol || ($lobe ne "" && ($sign != $polarity || $extra > 0))} {
            lappend misses "period $index: expected $symbol, found $found[expr {$lobe eq {} ? {} : " sign $sign extra $extra"}]"
        }
        incr index
    }
    return [dict create errors [llength $misses] misses $misses early_delays $early_delays late_delays $late_delays]
}

proc slots::average {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Trigger edges counted per period at a node such as TOUT

proc slots::edge_errors {times values level triggers period expected} {
    set edges [measure::crossings $times $values $level rise]
    set errors 0
    foreach start $triggers symbol $expected {
        if {$symbol eq "x"} {
            continue
        }
        set count 0
        foreach edge $edges {
            if {$edge >= $start && $edge < $start + $period} {
                incr count
            }
        }
        if {$count != ($symbol eq "none" ? 0 : 1)} {
            incr errors
        }
    }
    return $errors
}

proc slots::main {mode path} {
    set table [measure::read_table $path {v(out) v(vterm) v(trig) tout v(vdd)}]
    set times [measure::time_of $table]
    set line [measure::difference [measure::column $table v(out)] [measure::column $table v(vterm)]]
    set supply [lindex [measure::column $table v(vdd)] 0]
    set half [expr {$supply / 2.0}]

    set triggers [lrange [measure::crossings $times [measure::column $table v(trig)] $half rise] 0 [prbs::periods]-1]
    if {[llength $triggers] != [prbs::periods]} {
        error "found [llength $triggers] trigger edges, not [prbs::periods]"
    }
    set expected [prbs::expected $mode]
    set result [slots::decode [slots::lobes $times $line $triggers $prbs::period] $expected 1]

    foreach miss [dict get $result misses] {
        puts stderr $miss
    }
    measure::report slot_errors [dict get $result errors]
    measure::report tout_edge_errors [slots::edge_errors $times [measure::column $table tout] $half $triggers $prbs::period $expected]
    if {[llength [dict get $result early_delays]]} {
        measure::report early_delay_ps [expr {1e12 * [slots::average [dict get $result early_delays]]}]
    }
    if {$mode eq "ppm" && [llength [dict get $result late_delays]]} {
        measure::report ppm_offset_ps [expr {1e12 * ([slots::average [dict get $result late_delays]] - [slots::average [dict get $result early_delays]])}]
    }
}

# A third word sets the trigger period in seconds (2e-9 for the 500 MHz run)
if {[info script] eq $argv0} {
    if {[llength $argv] == 3} {
        if {[catch {prbs::set_period [lindex $argv 2]} message]} {
            puts stderr "error: $message"
            exit 1
        }
        set argv [lrange $argv 0 1]
    }
    measure::main $argv 2 "tclsh benches/slots.tcl ook|ppm WAVEFORM ?PERIOD?" slots::main
}
