# Tap timing: tune VTUNE to a mean output spacing of 100 ps, then report the spacings

source [file join [file dirname [info script]] measure.tcl]

namespace eval tap_timing {
    variable target 100e-12
    variable tolerance 0.3e-12
    variable iterations 5
    variable period 10e-9
    # VTUNE of the first step, as a share of VDD, and the gap to its partner
    variable start 0.47
    variable step 0.02
    # half the gap of the interpolating pair; the spacing moves about 11 ps
    # for 20 mV at typical
    variable bracket 0.01
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Deck
# One transient tries several VTUNE values. Value i holds for three trigger
# periods from period 3i: the first lets the tuned bias settle after VTUNE
# steps (nothing fires in it), the odd taps fire in the second and the even
# taps in the third, all positive, so neighbouring pulses at the output are
# 200 ps apart and do not merge. Period 0 starts from the operating point.
# With only 7 ns to settle, the first bench read odd and even taps about
# 20 ps apart after each step.

proc tap_timing::deck {header netlist vtunes} {
    variable root
    variable period
    set lines [list "* tap_timing at VTUNE = $vtunes V" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$root/benches/harness.inc\"" \
        ".param tp=$period t0=2n edge=50p"]
    set tune [list 0 [lindex $vtunes 0]]
    set odd [list 0 0]
    set even [list 0 0]
    set index 0
    foreach vtune $vtunes {
        set settle [expr {2e-9 + 3 * $index * $period}]
        if {$index > 0} {
            set step [expr {$settle - 7e-9}]
            lappend tune $step [lindex $vtunes [expr {$index - 1}]] [expr {$step + 50e-12}] $vtune
        }
        foreach {signal offset} {odd 1 even 2} {
            set on [expr {$settle + $offset * $period - 2e-9}]
            lappend $signal $on 0 [expr {$on + 50e-12}] "{vdd}" [expr {$on + $period}] "{vdd}" [expr {$on + $period + 50e-12}] 0
        }
        incr index
    }
    lappend lines "VVTUNE_STEP vtune_step 0 PWL([join $tune { }])" \
        "VODD odd 0 PWL([join $odd { }])" "VEVEN even 0 PWL([join $even { }])" \
        "VHIGH high 0 {vdd}" "VLOW low 0 0"
    for {set tap 1} {$tap <= 10} {incr tap} {
        lappend lines "REN$tap [expr {$tap % 2 ? "odd" : "even"}] en$tap 1k" "RPOL$tap high pol$tap 1k"
    }
    set stop [expr {2e-9 + 3 * [llength $vtunes] * $period}]
    lappend lines \
        "RVTUNE vtune_step vtune 1k" "VVPPM vppm_src 0 {vdd/2}" "RVPPM vppm_src vppm 1k" \
        "VTRIG trig_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {tp/2 - edge} {tp})" \
        "RTRIG trig_src trig 50" "RDATA high data 50" "RGATE high gate 50" "RMODE low mode 1k" "RPD low pd 1k" \
        ".tran 1p $stop 0 10p" \
        ".control" "set num_threads=1" "save v(out) v(vterm) v(trig) v(vdd)" "run" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata taps.txt v(out) v(vterm) v(trig) v(vdd)" ".endc" ".end"
    return [join $lines "\n"]
}

# Tap delays
# The ten delays from TRIG to each pulse's leading half-height crossing, tap 1
# first, for each VTUNE value: the odd taps in periods 3i + 1 and the even taps
# in periods 3i + 2. The leading edge is set by the switch turning on, while
# the peak of a flat-topped pulse wanders with its width, so the edge is the
# better mark.

# The last rise through half the lobe's own height before its peak. The lobe
# lies above 40% of the period's highest pulse from begin to end, and a lower
# lobe crosses its own half height before begin.
proc tap_timing::leading_edge {times values begin end} {
    lassign [measure::extremum $times $values $begin $end 1] height peak_time
    lassign [measure::window $times $values [expr {$begin - 100e-12}] $peak_time] span samples
    set crossing [lindex [measure::crossings $span $samples [expr {$height / 2.0}] rise] end]
    if {$crossing eq ""} {
        error "the pulse at [format %.4g $peak_time] s does not rise through half its height within 100 ps before the 40% level"
    }
    return $crossing
}

proc tap_timing::peaks {times values from to count} {
    lassign [measure::extremum $times $values $from $to 1] highest
    set threshold [expr {0.4 * $highest}]
    lassign [measure::window $times $values $from $to] span samples
    set found {}
    set inside 0
    foreach time $span value $samples {
        if {$value > $threshold && !$inside} {
            set begin $time
            set inside 1
        } elseif {$value <= $threshold && $inside} {
            lappend found [tap_timing::leading_edge $times $values $begin $time]
            set inside 0
        }
    }
    if {[llength $found] != $count} {
        error "found [llength $found] pulses above 40% of the highest between [format %.4g $from] and [format %.4g $to] s, not $count"
    }
    return $found
}

proc tap_timing::delays {table count} {
    variable period
    set times [measure::time_of $table]
    set line [measure::difference [measure::column $table v(out)] [measure::column $table v(vterm)]]
    set half [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]
    set triggers [measure::crossings $times [measure::column $table v(trig)] $half rise]
    if {[llength $triggers] < 3 * $count} {
        error "found [llength $triggers] trigger edges, not [expr {3 * $count}]"
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set merged {}
        set odd_start [lindex $triggers [expr {3 * $index + 1}]]
        set even_start [lindex $triggers [expr {3 * $index + 2}]]
        set odd [tap_timing::peaks $times $line $odd_start [expr {$odd_start + $period}] 5]
        set even [tap_timing::peaks $times $line $even_start [expr {$even_start + $period}] 5]
        foreach first $odd second $even {
            lappend merged [expr {$first - $odd_start}] [expr {$second - $even_start}]
        }
        lappend result $merged
    }
    return $result
}

proc tap_timing::spacings {delays} {
    set result {}
    foreach first [lrange $delays 0 end-1] second [lrange $delays 1 end] {
        lappend result [expr {$second - $first}]
    }
    return $result
}

proc tap_timing::mean_spacing {delays} {
    return [expr {([lindex $delays end] - [lindex $delays 0]) / ([llength $delays] - 1.0)}]
}

# One transient

proc tap_timing::simulate {vtunes} {
    global env
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder taps.sp]
    set handle [open $deck w]
    puts $handle [tap_timing::deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vtunes]
    close $handle
    file delete [file join $folder taps.txt]
    set log [file join $folder taps.log]
    # ngspice writes taps.txt in its working folder
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck < /dev/null > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed at VTUNE = $vtunes V: $message (see $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(Error|ERROR).*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*} $text line]} {
        error "ngspice failed at VTUNE = $vtunes V: $line"
    }
    return [tap_timing::delays [measure::read_table [file join $folder taps.txt] {v(out) v(vterm) v(trig) v(vdd)}] [llength $vtunes]]
}

# Search
# Each step simulates two VTUNE values a little apart and moves to where the
# straight line through their mean spacings meets the target. The step's
# first value is the candidate, so its spacing is always a measured one.

proc tap_timing::search {evaluate start} {
    variable target
    variable tolerance
    variable iterations
    variable step
    set vtunes [list $start [expr {$start + $step}]]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        lassign [{*}$evaluate $vtunes] delays_a delays_b
        lassign $vtunes a b
        set error_a [expr {[tap_timing::mean_spacing $delays_a] - $target}]
        set error_b [expr {[tap_timing::mean_spacing $delays_b] - $target}]
        if {abs($error_a) <= $tolerance} {
            return [list $a $delays_a]
        }
        if {$error_b == $error_a} {
            error "the spacing does not move with VTUNE between $a and $b V"
        }
        set next [expr {$a - $error_a * ($b - $a) / ($error_b - $error_a)}]
        set vtunes [list $next [expr {$next + $step}]]
    }
    error "no VTUNE within [expr {$tolerance * 1e12}] ps of the target after $iterations steps (last $a V, [format %.2f [expr {$error_a * 1e12}]] ps off)"
}

# Interpolation
# For a mismatch sample, the spacings at the target are interpolated between
# two VTUNE values that bracket it, which saves a confirming run. A pair that
# does not bracket the target is moved to the extrapolated point and run again.

proc tap_timing::interpolate {evaluate start} {
    variable target
    variable iterations
    variable bracket
    set vtunes [list [expr {$start - $bracket}] [expr {$start + $bracket}]]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        lassign [{*}$evaluate $vtunes] delays_a delays_b
        lassign $vtunes a b
        set error_a [expr {[tap_timing::mean_spacing $delays_a] - $target}]
        set error_b [expr {[tap_timing::mean_spacing $delays_b] - $target}]
        if {$error_b == $error_a} {
            error "the spacing does not move with VTUNE between $a and $b V"
        }
        set fraction [expr {$error_a / ($error_a - $error_b)}]
        set vtune [expr {$a + $fraction * ($b - $a)}]
        if {$fraction >= 0 && $fraction <= 1} {
            set spacings {}
            foreach first [tap_timing::spacings $delays_a] second [tap_timing::spacings $delays_b] {
                lappend spacings [expr {$first + $fraction * ($second - $first)}]
            }
            return [list $vtune $spacings]
        }
        set vtunes [list [expr {$vtune - $bracket}] [expr {$vtune + $bracket}]]
    }
    error "no pair of VTUNE values brackets the target after $iterations steps (last $a to $b V)"
}

proc tap_timing::odd_even_skew {spacings} {
    set odd {}
    set even {}
    foreach spacing $spacings index {1 2 3 4 5 6 7 8 9} {
        lappend [expr {$index % 2 ? "odd" : "even"}] $spacing
    }
    return [expr {[tcl::mathop::+ {*}$odd] / double([llength $odd]) - [tcl::mathop::+ {*}$even] / double([llength $even])}]
}

# Entry
# timing: tune to the target and report the measured spacings there;
# mismatch: report the spacing sigma interpolated at the target.

proc tap_timing::main {mode} {
    global env
    variable start
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set; this bench runs under signoff"
        }
    }
    set supply $env(SIGNOFF_VDD)
    switch -- $mode {
        timing {
            lassign [tap_timing::search tap_timing::simulate [expr {$start * $supply}]] vtune delays
            set spacings [tap_timing::spacings $delays]
            measure::report mean_tap_ps [expr {1e12 * [tap_timing::mean_spacing $delays]}]
            measure::report first_tap_delay_ps [expr {1e12 * [lindex $delays 0]}]
        }
        mismatch {
            lassign [tap_timing::interpolate tap_timing::simulate [expr {$start * $supply}]] vtune spacings
        }
        default {
            error "mode must be timing or mismatch, not $mode"
        }
    }
    measure::report vtune_v $vtune
    measure::report tune_margin_v [expr {min($vtune, $supply - $vtune)}]
    measure::report spacing_sigma_ps [expr {1e12 * [measure::sigma $spacings]}]
    measure::report odd_even_skew_ps [expr {1e12 * [tap_timing::odd_even_skew $spacings]}]
}

if {[info script] eq $argv0} {
    measure::main $argv 1 "tclsh benches/tap_timing.tcl timing|mismatch" tap_timing::main
}
