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
    # A lobe whose height or area is more than 10% off its slot's reference
    # is a slot error. At the PRBS decks' solver settings a sound lobe's
    # height strays up to 7.8% from its slot's median (fast_hot) and its area
    # up to 5.1% (slow_hot). Taps 1 and 2 peak apart, so a dead tap 1 takes
    # only 8 to 16% off the positive lobe's height, but 56% off its area.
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
# {delay signs heights areas extra}. delay is the first threshold crossing
# after the trigger. signs, heights and areas belong to every lobe that
# starts within the span of the first, in order, and extra counts lobes that
# start later. A lobe's area runs between the zero crossings around it.

proc slots::lobes {times values triggers period} {
    variable threshold
    variable span
    set result {}
    foreach start $triggers {
        lassign [measure::window $times $values $start [expr {$start + $period}]] span_times samples
        set first {}
        set signs {}
        set peaks {}
        set ends {}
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
                    lappend ends $index
                } else {
                    incr extra
                }
            } elseif {$sign != 0 && $counted} {
                lset ends end $index
                if {abs($value) > abs([lindex $samples [lindex $peaks end]])} {
                    lset peaks end $index
                }
            }
            set current $sign
            incr index
        }
        if {$first eq ""} {
            lappend result {}
            continue
        }
        set heights {}
        set areas {}
        foreach best $peaks last $ends sign $signs {
            lappend heights [slots::refine $span_times $samples $best $sign]
            lappend areas [slots::area $span_times $samples $best $last $sign]
        }
        lappend result [list [expr {$first - $start}] $signs $heights $areas $extra]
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

# Integral of a lobe from the zero crossing before its peak to the one after
# its last sample above the threshold, or to the window's end without one
proc slots::area {times values best last sign} {
    set left $best
    while {$left > 0 && $sign * [lindex $values $left-1] > 0} {
        incr left -1
    }
    set right $last
    while {$right < [llength $values] - 1 && $sign * [lindex $values $right+1] > 0} {
        incr right
    }
    set from [slots::zero $times $values [expr {$left - 1}] $left]
    set to [slots::zero $times $values $right [expr {$right + 1}]]
    return [measure::integral $times $values $from $to]
}

proc slots::zero {times values before after} {
    if {$before < 0} {
        return [lindex $times 0]
    }
    if {$after >= [llength $times]} {
        return [lindex $times end]
    }
    set v0 [lindex $values $before]
    set v1 [lindex $values $after]
    set t0 [lindex $times $before]
    set t1 [lindex $times $after]
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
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
# show the pattern's lobes in order, each with its height and area within
# the tolerance of its slot's reference.
#
# The reference of each lobe is its median over the judged symbols of the
# same slot in the same run. A median stays put when a minority of symbols
# lose or weaken a lobe, and it follows the corner without a stored figure.
# A fault on every symbol alike moves the median with it, so a lobe missing
# or inverted everywhere is caught by the signs, and a lobe weak everywhere
# only once it falls under the threshold.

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
    set rows [dict create height {} area {}]
    set early_delays {}
    set late_delays {}
    foreach lobe $lobes symbol $expected {
        if {$symbol eq "x" || $lobe eq ""} {
            lappend found_slots [expr {$symbol eq "x" ? "x" : "none"}]
            continue
        }
        lassign $lobe delay signs heights areas
        set found [expr {$delay < $early + $offset / 2.0 ? "early" : "late"}]
        lappend found_slots $found
        lappend ${found}_delays $delay
        if {$signs eq $wanted} {
            dict with rows {
                dict lappend height $found $heights
                dict lappend area $found $areas
            }
        }
    }

    # references
    set references [dict create height {} area {}]
    foreach measure {height area} {
        dict for {slot values} [dict get $rows $measure] {
            set medians {}
            for {set position 0} {$position < [llength $wanted]} {incr position} {
                lappend medians [slots::median [lmap row $values {lindex $row $position}]]
            }
            dict set references $measure $slot $medians
        }
    }

    set misses {}
    set deviations [dict create height {} area {}]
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
            lassign $lobe delay signs heights areas extra
            if {$signs ne $wanted} {
                lappend reasons "lobe signs $signs"
            } elseif {[dict exists $references height $found]} {
                foreach measure {height area} values [list $heights $areas] scale {1e3 1e12} unit {mV {mV ns}} {
                    set position 0
                    foreach value $values reference [dict get $references $measure $found] {
                        incr position
                        set deviation [expr {abs(($value - $reference) / double($reference))}]
                        dict lappend deviations $measure $deviation
                        if {$deviation > $tolerance} {
                            lappend reasons [format "lobe %d %s %.2f %s against %.2f" $position $measure \
                                [expr {$scale * $value}] $unit [expr {$scale * $reference}]]
                        }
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

    set result [dict create errors [llength $misses] misses $misses early_delays $early_delays late_delays $late_delays]
    foreach measure {height area} key {references area_references} worst {deviation area_deviation} {
        set values [dict get $deviations $measure]
        dict set result $key [dict get $references $measure]
        dict set result $worst [expr {[llength $values] ? [measure::worst max $values] : {}}]
    }
    return $result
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
    set areas [dict get $result area_references]
    if {[dict size $references] == 0} {
        error "no symbol has its whole doublet, so the lobes have no reference"
    }
    foreach slot {early late} {
        if {[dict exists $references $slot]} {
            set position 0
            foreach height [dict get $references $slot] area [dict get $areas $slot] {
                incr position
                measure::report ${slot}_lobe${position}_mv [expr {1e3 * $height}]
                measure::report ${slot}_lobe${position}_area_mv_ns [expr {1e12 * $area}]
            }
        }
    }
    measure::report lobe_deviation_pct [expr {100 * [dict get $result deviation]}]
    measure::report lobe_area_deviation_pct [expr {100 * [dict get $result area_deviation]}]
    if {$mode eq "ppm"} {
        measure::report slot_lobe_difference_pct [expr {100 * [slots::slot_difference $references]}]
        measure::report slot_area_difference_pct [expr {100 * [slots::slot_difference $areas]}]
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
