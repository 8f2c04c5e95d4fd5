# Slot and polarity decoding of the PRBS benches

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] prbs.tcl]

namespace eval slots {
    # half the smallest single-tap peak of the specification
    variable threshold 0.040
    # the doublet and its ringing stay inside this span after the first lobe
    variable span 1.0e-9
    variable offset 300e-12
    # lobe signs at positive polarity: taps 1 and 2, then tap 3
    variable pattern {1 -1}
    # A lobe more than 10% off its slot's reference is a slot error. Judged
    # symbols of one slot spread by under 3% at typical, and a dead tap 1 or 2
    # costs the positive lobe 16% or more (its share over the single-tap peak).
    variable tolerance 0.10
}

# Lobe signs written as a word such as +- (the doublet) or + (every tap positive)
proc slots::set_pattern {word} {
    variable pattern
    if {![regexp {^[+-]+$} $word]} {
        error "lobe signs must be a word of + and -, such as +-, not '$word'"
    }
    set pattern [lmap character [split $word {}] {expr {$character eq "+" ? 1 : -1}}]
}

# Lobes of each period
# One entry a period: {} where nothing crosses the threshold, else
# {delay signs peaks extra}. delay is the first threshold crossing after the
# trigger. signs and peaks belong to every lobe that starts within the span
# of the first, in order, and extra counts lobes that start later.

proc slots::lobes {times values triggers period} {
    variable threshold
    variable span
    set result {}
    foreach start $triggers {
        lassign [measure::window $times $values $start [expr {$start + $period}]] span_times samples
        set first {}
        set signs {}
        set peaks {}
        set extra 0
        set current 0
        set counted 0
        set index 0
        foreach time $span_times value $samples {
            set sign [expr {abs($value) <= $threshold ? 0 : ($value > 0 ? 1 : -1)}]
            if {$sign != 0 && $sign != $current} {
                if {$first eq ""} {
                    set first $time
                }
                set counted [expr {$time <= $first + $span}]
                if {$counted} {
                    lappend signs $sign
                    lappend peaks $index
                } else {
                    incr extra
                }
            } elseif {$sign != 0 && $counted && abs($value) > abs([lindex $samples [lindex $peaks end]])} {
                lset peaks end $index
            }
            set current $sign
            incr index
        }
        if {$first eq ""} {
            lappend result {}
            continue
        }
        set heights {}
        foreach best $peaks sign $signs {
            lappend heights [slots::refine $span_times $samples $best $sign]
        }
        lappend result [list [expr {$first - $start}] $signs $heights $extra]
    }
    return $result
}

# Peak height through a parabola on the largest sample and its neighbours
proc slots::refine {times values best sign} {
    if {$best == 0 || $best == [llength $values] - 1} {
        return [lindex $values $best]
    }
    set from [lindex $times [expr {$best - 1}]]
    set to [lindex $times [expr {$best + 1}]]
    return [lindex [measure::extremum $times $values $from $to $sign] 0]
}

proc slots::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "no values to take the median of"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Decoding
# expected holds early, late, none or x (not judged) for each period. The
# early slot is placed at the shortest delay seen, and a pulse later than
# that by more than half the PPM offset is in the late slot. A pulse must
# show the pattern's lobes in order, each within the tolerance of its slot's
# reference.
#
# The reference of each lobe is its median over the judged symbols of the
# same slot in the same run. A median stays put when a minority of symbols
# lose or weaken a lobe, and it follows the corner without a stored figure.
# A fault on every symbol alike leaves the median with the fault, so the
# pattern and the threshold are what catch a lobe missing everywhere.

proc slots::decode {lobes expected polarity} {
    variable offset
    variable pattern
    variable tolerance
    if {[llength $lobes] != [llength $expected]} {
        error "[llength $lobes] periods measured against [llength $expected] expected"
    }
    set wanted [lmap sign $pattern {expr {$sign * $polarity}}]
    set delays {}
    foreach lobe $lobes symbol $expected {
        if {$lobe ne "" && $symbol ne "x"} {
            lappend delays [lindex $lobe 0]
        }
    }
    set early [expr {[llength $delays] ? [measure::worst min $delays] : 0}]

    # slot of each judged period
    set found_slots {}
    set heights [dict create]
    set early_delays {}
    set late_delays {}
    foreach lobe $lobes symbol $expected {
        if {$symbol eq "x" || $lobe eq ""} {
            lappend found_slots [expr {$symbol eq "x" ? "x" : "none"}]
            continue
        }
        lassign $lobe delay signs peaks
        set found [expr {$delay < $early + $offset / 2.0 ? "early" : "late"}]
        lappend found_slots $found
        lappend ${found}_delays $delay
        if {$signs eq $wanted} {
            dict lappend heights $found $peaks
        }
    }

    # references
    set references [dict create]
    dict for {slot rows} $heights {
        set medians {}
        for {set position 0} {$position < [llength $wanted]} {incr position} {
            lappend medians [slots::median [lmap row $rows {lindex $row $position}]]
        }
        dict set references $slot $medians
    }

    set misses {}
    set deviations {}
    set index 0
    foreach lobe $lobes symbol $expected found $found_slots {
        if {$symbol eq "x"} {
            incr index
            continue
        }
        set reasons {}
        if {$found ne $symbol} {
            lappend reasons "found $found"
        }
        if {$lobe ne ""} {
            lassign $lobe delay signs peaks extra
            if {$signs ne $wanted} {
                lappend reasons "lobe signs $signs"
            } elseif {[dict exists $references $found]} {
                set position 0
                foreach peak $peaks reference [dict get $references $found] {
                    incr position
                    set deviation [expr {($peak - $reference) / double($reference)}]
                    lappend deviations [expr {abs($deviation)}]
                    if {abs($deviation) > $tolerance} {
                        lappend reasons [format "lobe %d at %.1f mV against %.1f mV" $position [expr {1e3 * $peak}] [expr {1e3 * $reference}]]
                    }
                }
            }
            if {$extra > 0} {
                lappend reasons "$extra lobes after the doublet"
            }
        }
        if {[llength $reasons]} {
            lappend misses "period $index: expected $symbol, [join $reasons {, }]"
        }
        incr index
    }
    return [dict create errors [llength $misses] misses $misses early_delays $early_delays late_delays $late_delays \
        references $references deviation [expr {[llength $deviations] ? [measure::worst max $deviations] : {}}]]
}

# Largest relative difference of a lobe between the slots, over the early slot's
proc slots::slot_difference {references} {
    foreach slot {early late} {
        if {![dict exists $references $slot]} {
            error "no $slot symbol has its whole doublet, so the slots can't be compared"
        }
    }
    set differences {}
    foreach early [dict get $references early] late [dict get $references late] {
        lappend differences [expr {abs($late - $early) / abs($early)}]
    }
    return [measure::worst max $differences]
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

    # lobe references and spread
    set references [dict get $result references]
    if {[dict size $references] == 0} {
        error "no symbol has its whole doublet, so the lobes have no reference"
    }
    foreach slot {early late} {
        if {[dict exists $references $slot]} {
            set position 0
            foreach height [dict get $references $slot] {
                incr position
                measure::report ${slot}_lobe${position}_mv [expr {1e3 * $height}]
            }
        }
    }
    measure::report lobe_deviation_pct [expr {100 * [dict get $result deviation]}]
    if {$mode eq "ppm"} {
        measure::report slot_lobe_difference_pct [expr {100 * [slots::slot_difference $references]}]
    }
}

# A third word sets the trigger period in seconds (2e-9 for the 500 MHz run)
# and a fourth the lobe signs of the tap program (+ with every tap positive)
if {[info script] eq $argv0} {
    if {[llength $argv] in {3 4}} {
        if {[catch {
            prbs::set_period [lindex $argv 2]
            if {[llength $argv] == 4} {
                slots::set_pattern [lindex $argv 3]
            }
        } message]} {
            puts stderr "error: $message"
            exit 1
        }
        set argv [lrange $argv 0 1]
    }
    measure::main $argv 2 "tclsh benches/slots.tcl ook|ppm WAVEFORM ?PERIOD? ?SIGNS?" slots::main
}
