# Tests of benches/slots.tcl and benches/prbs.tcl

source [file join $root benches slots.tcl]

# A doublet of taps 1 to 3 (+, +, -) at 100 ps spacing, each lobe a Gaussian
# of 45 ps sigma, first lobe peaking at start. program scales each tap, so
# {1 1 0} removes tap 3 and {1 1 1} inverts it.
proc doublet {t start sign height {program {1 1 -1}}} {
    set value 0.0
    foreach tap {0 1 2} polarity $program {
        set centre [expr {$start + $tap * 100e-12}]
        set value [expr {$value + $sign * $polarity * $height * exp(-(($t - $centre) ** 2) / (2 * 45e-12 ** 2))}]
    }
    return $value
}

# One waveform for a list of symbols; each entry is {symbol sign height ?program?}
proc render {symbols {period 5e-9} {delay 0.8e-9} {step 5e-12}} {
    set times {}
    set values {}
    set triggers {}
    set count [llength $symbols]
    for {set index 0} {$index < $count} {incr index} {
        lappend triggers [expr {$index * $period}]
    }
    for {set t 0.0} {$t < $count * $period} {set t [expr {$t + $step}]} {
        set index [expr {int($t / $period)}]
        lassign [lindex $symbols $index] symbol sign height program
        if {$program eq ""} {
            set program {1 1 -1}
        }
        set start [expr {$index * $period + $delay + ($symbol eq "late" ? 300e-12 : 0)}]
        lappend times $t
        if {$symbol eq "none"} {
            lappend values 0.0
        } elseif {$symbol eq "extra"} {
            lappend values [expr {[doublet $t $start 1 $height] + [doublet $t [expr {$start + 2e-9}] 1 $height]}]
        } else {
            lappend values [doublet $t $start $sign $height $program]
        }
    }
    return [list $times $values $triggers]
}

proc errors_of {symbols expected} {
    lassign [render $symbols] times values triggers
    dict get [slots::decode [slots::lobes $times $values $triggers 5e-9] $expected 1] errors
}

set good {{early 1 0.09} {none 1 0} {late 1 0.09} {early 1 0.09} {late 1 0.09}}
set wanted {early none late early late}

check slots_clean [list errors_of $good $wanted] 0
check slots_missing [list errors_of {{early 1 0.09} {none 1 0} {none 1 0} {early 1 0.09} {late 1 0.09}} $wanted] 1
check slots_inverted [list errors_of {{early 1 0.09} {none 1 0} {late -1 0.09} {early 1 0.09} {late 1 0.09}} $wanted] 1
check slots_wrong_slot [list errors_of {{early 1 0.09} {none 1 0} {early 1 0.09} {early 1 0.09} {late 1 0.09}} $wanted] 1
check slots_unwanted_pulse [list errors_of {{early 1 0.09} {early 1 0.09} {late 1 0.09} {early 1 0.09} {late 1 0.09}} $wanted] 1
check slots_extra_edge [list errors_of {{early 1 0.09} {none 1 0} {late 1 0.09} {extra 1 0.09} {late 1 0.09}} $wanted] 1
check slots_small_pulses [list errors_of {{early 1 0.03} {none 1 0} {late 1 0.03} {early 1 0.03} {late 1 0.03}} $wanted] 4
check slots_not_judged [list errors_of {{late -1 0.09} {early 1 0.09}} {x early}] 0
check slots_late_first [list errors_of {{late 1 0.09} {early 1 0.09}} {late early}] 0
check slots_early_first [list errors_of {{early 1 0.09} {late 1 0.09}} {early late}] 0
check slots_all_shifted_late [list errors_of {{late 1 0.09} {late 1 0.09} {late 1 0.09}} {early late early}] 1
check slots_count_mismatch {fails {slots::decode {{} {}} {none} 1} {periods measured}} failed

check slots_delay {
    lassign [render {{early 1 0.09} {late 1 0.09}}] times values triggers
    set result [slots::decode [slots::lobes $times $values $triggers 5e-9] {early late} 1]
    set early [lindex [dict get $result early_delays] 0]
    set late [lindex [dict get $result late_delays] 0]
    # the threshold crossing leads the first peak (0.8 ns) by about 45 ps here
    list [expr {$early > 0.7e-9 && $early < 0.8e-9}] [near [expr {$late - $early}] 300e-12 0.02]
} {1 1}

# Every lobe of the doublet
# Six symbols alternate between the slots. Of the Gaussian doublet, lobe 1
# peaks at 1.114 and lobe 2 at -0.929 of the tap height, and between their
# zero crossings they hold 195.5 ps and -82.7 ps of it.

proc decode_of {symbols expected} {
    lassign [render $symbols] times values triggers
    slots::decode [slots::lobes $times $values $triggers 5e-9] $expected 1
}

proc alternating {{change {}}} {
    set symbols {}
    foreach slot {early late early late early late} {
        lappend symbols [list $slot 1 0.09]
    }
    foreach {index entry} $change {
        lset symbols $index $entry
    }
    return $symbols
}

set six {early late early late early late}

check lobes_reference {
    set result [decode_of [alternating] $six]
    lassign [dict get $result references early] first second
    lassign [dict get $result references late] late_first late_second
    lassign [dict get $result area_references early] first_area second_area
    lassign [dict get $result area_references late] late_first_area late_second_area
    list [near $first 0.10023 0.01] [near $second -0.08361 0.01] \
         [near $first_area 17.594e-12 0.01] [near $second_area -7.442e-12 0.01] \
         [near $late_first $first 0.001] [near $late_second $second 0.001] \
         [near $late_first_area $first_area 0.001] [near $late_second_area $second_area 0.001]
} {1 1 1 1 1 1 1 1}
check lobes_clean {dict get [decode_of [alternating] $six] errors} 0
check lobes_third_removed {dict get [decode_of [alternating {2 {early 1 0.09 {1 1 0}}}] $six] errors} 1
check lobes_third_inverted {dict get [decode_of [alternating {3 {late 1 0.09 {1 1 1}}}] $six] errors} 1
# the same tap weights in every symbol of the slots given
proc every_symbol {slots weights} {
    lmap slot $slots {list $slot 1 0.09 $weights}
}
check lobes_third_removed_everywhere {dict get [decode_of [every_symbol $six {1 1 0}] $six] errors} 6
check lobes_third_inverted_everywhere {dict get [decode_of [every_symbol $six {1 1 1}] $six] errors} 6
check lobes_third_weak {
    # tap 3 at 0.7 still crosses the threshold, so its height must catch it
    set result [decode_of [alternating {4 {early 1 0.09 {1 1 -0.7}}}] $six]
    list [dict get $result errors] [string match "*lobe 2 height*" [dict get $result misses]]
} {1 1}
check lobes_first_tap_dead {
    # lobe 1 falls by 17% with tap 2 alone
    dict get [decode_of [alternating {1 {late 1 0.09 {0 1 -1}}}] $six] errors
} 1
check lobes_first_tap_dead_second_strong {
    # a taller tap 2 keeps lobe 1's height within 4% and halves its area
    set result [decode_of [alternating {2 {early 1 0.09 {0 1.15 -1}}}] $six]
    list [dict get $result errors] [string match "*lobe 1 area*" [dict get $result misses]] [string match "*lobe 1 height*" [dict get $result misses]]
} {1 1 0}
check lobes_whole_symbol_low [list dict get [decode_of [alternating {0 {early 1 0.0765}}] $six] errors] 1
check lobes_whole_symbol_high [list dict get [decode_of [alternating {0 {early 1 0.1035}}] $six] errors] 1
check lobes_within_tolerance [list dict get [decode_of [alternating {0 {early 1 0.0855} 3 {late 1 0.0945}}] $six] errors] 0

check lobes_worst_deviation {
    # one symbol 6% high and one 4% low, in both orders, against a median of 0.09
    set expected {early early early early early}
    set high {early 1 0.0954}
    set low {early 1 0.0864}
    set normal {early 1 0.09}
    set first [dict get [decode_of [list $high $normal $low $normal $normal] $expected] deviation]
    set second [dict get [decode_of [list $low $normal $normal $high $normal] $expected] deviation]
    list [near $first 0.06 0.02] [near $second 0.06 0.02]
} {1 1}

check lobes_worst_area_deviation {
    # tap 3 of one symbol 8% strong and of another 5% weak, in both orders
    set expected {early early early early early}
    set strong {early 1 0.09 {1 1 -1.08}}
    set weak {early 1 0.09 {1 1 -0.95}}
    set normal {early 1 0.09}
    set first [decode_of [list $strong $normal $weak $normal $normal] $expected]
    set second [decode_of [list $weak $normal $normal $strong $normal] $expected]
    # lobe 2's area grows by 9.5% and falls by 5.9%, since its zero crossing moves too
    list [dict get $first errors] [near [dict get $first area_deviation] 0.0949 0.02] \
         [near [dict get $second area_deviation] 0.0949 0.02]
} {0 1 1}

check lobes_median {list [slots::median {0.3 0.1 0.2}] [slots::median {0.4 0.1 0.3 0.2}] [near [slots::median {-0.08 -0.09}] -0.085 1e-9]} {0.2 0.25 1}
check lobes_median_empty {fails {slots::median {}} {no values}} failed

proc difference_of {early late} {
    set symbols {}
    foreach slot {early late early late early late} {
        lappend symbols [expr {$slot eq "early" ? $early : $late}]
    }
    slots::slot_difference [dict get [decode_of $symbols {early late early late early late}] references]
}

check lobes_slot_difference_orders {
    list [near [difference_of {early 1 0.09} {late 1 0.0945}] 0.05 0.02] \
         [near [difference_of {early 1 0.0945} {late 1 0.09}] [expr {0.0045 / 0.0945}] 0.02]
} {1 1}
check lobes_slot_difference_either_lobe {
    # lobe 2 differs in the first case and lobe 1 in the second
    list [near [difference_of {early 1 0.09} {late 1 0.09 {1 1 -1.04}}] 0.0426 0.02] \
         [near [difference_of {early 1 0.09} {late 1 0.09 {1.03 1.03 -1}}] 0.03 0.02]
} {1 1}
check lobes_slot_difference_no_late {
    fails {slots::slot_difference [dict create early {0.1 -0.08}]} {no late symbol}
} failed
check lobes_pattern_garbled {fails {slots::set_pattern +x} {lobe signs}} failed
check lobes_pattern_single {
    # every tap positive: one lobe a period
    slots::set_pattern +
    set result [dict get [decode_of {{early 1 0.09 {1 1 1}} {late 1 0.09 {1 1 1}} {early 1 0.09 {1 1 -1}}} {early late early}] errors]
    slots::set_pattern +-
    set result
} 1

# TOUT edges per period

check edges_per_period {
    # periods of 5 ns: one edge, none, two edges
    set times {0 0.5e-9 0.6e-9 5e-9 10e-9 10.5e-9 10.6e-9 11e-9 11.1e-9 14e-9}
    set values {0 0 1 0 0 0 1 0 1 0}
    list [slots::edge_errors $times $values 0.5 {0 5e-9 10e-9} 5e-9 {early none late}] \
         [slots::edge_errors $times $values 0.5 {0 5e-9 10e-9} 5e-9 {early none x}]
} {1 0}

# PRBS

check prbs_first_bits {prbs::sequence 8} {0 1 0 1 0 0 0 1}
check prbs_period {
    set long [prbs::sequence 254]
    expr {[lrange $long 0 126] eq [lrange $long 127 end] && [lrange $long 0 62] ne [lrange $long 1 63]}
} 1
check prbs_expected_ook {lrange [prbs::expected ook] 0 6} {x none none none early none early}
check prbs_expected_ppm {lrange [prbs::expected ppm] 0 6} {x none none early late early late}
check prbs_expected_length {llength [prbs::expected ppm]} [prbs::periods]
check prbs_bad_mode {fails {prbs::expected nokit} {ook or ppm}} failed

# The 500 MHz run: the same decoding and schedule at a 2 ns period

check slots_2ns_clean {
    lassign [render {{early 1 0.09} {late 1 0.09} {none 1 0} {late 1 0.09}} 2e-9 0.8e-9] times values triggers
    dict get [slots::decode [slots::lobes $times $values $triggers 2e-9] {early late none late} 1] errors
} 0
check slots_2ns_wrong_slot {
    lassign [render {{early 1 0.09} {early 1 0.09} {none 1 0} {late 1 0.09}} 2e-9 0.8e-9] times values triggers
    dict get [slots::decode [slots::lobes $times $values $triggers 2e-9] {early late none late} 1] errors
} 1
check prbs_period_garbled {fails {prbs::set_period 2ns} {from 1 ns to 100 ns}} failed
check prbs_period_negative {fails {prbs::set_period -2e-9} {from 1 ns to 100 ns}} failed
# A committed stimulus equals the generator's output at its period and high time
proc stimulus_matches {name period {high {}}} {
    global root
    set handle [open [file join $root benches $name]]
    set committed [string trim [read $handle]]
    close $handle
    set saved $prbs::period
    prbs::set_period $period
    if {$high ne {}} {
        prbs::set_high_time $high
    }
    set generated [string trim [prbs::stimulus]]
    set prbs::period $saved
    set prbs::high_time {}
    expr {$committed eq $generated}
}
check prbs_stimulus_committed {stimulus_matches prbs_stimulus.inc 5e-9 1e-9} 1
check prbs_stimulus_500mhz_committed {stimulus_matches prbs_stimulus_500mhz.inc 2e-9} 1
check prbs_stimulus_250mhz_committed {stimulus_matches prbs_stimulus_250mhz.inc 4e-9} 1
check prbs_stimulus_2ns_schedule {
    set saved $prbs::period
    prbs::set_period 2e-9
    set lines [split [prbs::stimulus] "\n"]
    set prbs::period $saved
    # TRIG high for half of 2 ns less one edge, GATE opening 0.4 ns into period 2
    list [regexp {PULSE\(0 \{vdd\} 2e-09 5e-11 5e-11 9.5e-10 2e-09\)} [lindex $lines 1]] \
         [regexp {6.4e-09 0 6.45e-09} [lindex $lines 3]]
} {1 1}
check prbs_stimulus_1ns_high {
    prbs::set_high_time 1e-9
    set lines [split [prbs::stimulus] "\n"]
    set prbs::high_time {}
    # TRIG high for 1 ns less one edge, GATE opening 0.4 ns into period 2
    list [regexp {PULSE\(0 \{vdd\} 2e-09 5e-11 5e-11 9.5e-10 5e-09\)} [lindex $lines 1]] \
         [regexp {1.24e-08 0 1.245e-08} [lindex $lines 3]]
} {1 1}
check prbs_high_time_garbled {fails {prbs::set_high_time 1ns} {from 0.5 ns}} failed
check prbs_high_time_too_long {fails {prbs::set_high_time 4.5e-9} {from 0.5 ns}} failed
check slots_script_bad_period {
    catch {exec tclsh [file join $root benches slots.tcl] ppm /nonexistent 2ns 2>@1} output
    regexp {from 1 ns to 100 ns} $output
} 1

# Whole script on a written waveform
# Period 0 is a lead-in with TRIG already high, so the rising edges that the
# script finds start at 5 ns, one a judged period.

proc write_wave {path symbols} {
    lassign [render $symbols] times values triggers
    set handle [open $path w]
    puts $handle " time v(out) v(vterm) v(trig) tout v(vdd)"
    foreach t $times value $values {
        set phase [expr {fmod($t, 5e-9)}]
        set symbol [lindex [lindex $symbols [expr {int($t / 5e-9)}]] 0]
        set trig [expr {$phase < 2.5e-9 ? 1.2 : 0.0}]
        set tout [expr {$symbol ne "none" && $phase > 0.1e-9 && $phase < 1.5e-9 ? 1.2 : 0.0}]
        puts $handle [format "%.6e %.6e 0.6 %g %g 1.2" $t [expr {0.6 + $value}] $trig $tout]
    }
    close $handle
}

proc run_script {mode symbols} {
    global root
    set path [file join [file normalize /tmp] artpulse_test_[pid]_$mode.txt]
    write_wave $path [list {none 1 0} {*}$symbols]
    catch {exec tclsh [file join $root benches slots.tcl] $mode $path 2>@1} output
    file delete $path
    return $output
}

proc symbols_of {mode {change {}}} {
    set result {}
    foreach symbol [prbs::expected $mode] {
        lappend result [list [expr {$symbol eq "x" ? "none" : $symbol}] 1 0.09]
    }
    foreach {index entry} $change {
        lset result $index $entry
    }
    return $result
}

check slots_script_ook {
    set output [run_script ook [symbols_of ook]]
    list [regexp -line {^slot_errors = 0$} $output] [regexp -line {^tout_edge_errors = 0$} $output]
} {1 1}
check slots_script_ppm_lobes {
    set output [run_script ppm [symbols_of ppm]]
    regexp -line {^early_lobe1_mv = (\S+)$} $output -> early
    regexp -line {^late_lobe2_mv = (\S+)$} $output -> late
    regexp -line {^slot_lobe_difference_pct = (\S+)$} $output -> difference
    list [regexp -line {^slot_errors = 0$} $output] [near $early 100.2 0.01] [near $late -83.6 0.01] [near $difference 0 0.1]
} {1 1 1 1}
check slots_script_ppm_late_tap3_dead {
    # every late symbol loses tap 3, so the slots can't be compared
    set change {}
    set index 0
    foreach symbol [prbs::expected ppm] {
        if {$symbol eq "late"} {
            lappend change $index {late 1 0.09 {1 1 0}}
        }
        incr index
    }
    set output [run_script ppm [symbols_of ppm $change]]
    list [regexp -line {^slot_errors = 15$} $output] [regexp {slot_lobe_difference_pct} $output] [regexp {can't be compared} $output]
} {1 0 1}
check slots_script_bad_signs {
    catch {exec tclsh [file join $root benches slots.tcl] ppm /nonexistent 5e-9 +0 2>@1} output
    regexp {lobe signs must be} $output
} 1
check slots_script_ppm_error {
    # period 5 sends a late pulse where PPM wants an early one
    set output [run_script ppm [symbols_of ppm {5 {late 1 0.09}}]]
    regexp -line {^ppm_offset_ps = (\S+)$} $output -> offset
    list [regexp -line {^slot_errors = 1$} $output] [near $offset 300 0.02]
} {1 1}
check slots_script_missing {
    list [catch {exec tclsh [file join $root benches slots.tcl] ook [file join $cases no_such_file.txt]} output] \
         [string match *missing* $output] [regexp {slot_errors} $output]
} {1 1 0}
check slots_script_garbled {
    list [catch {exec tclsh [file join $root benches slots.tcl] ook [file join $cases wave_garbled.txt]} output] \
         [regexp {slot_errors} $output]
} {1 0}
