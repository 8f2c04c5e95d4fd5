# Tests of the bench scripts: impulse, supply, ppm_range and tap_timing

source [file join $root benches impulse.tcl]
source [file join $root benches supply.tcl]
source [file join $root benches ppm_range.tcl]
source [file join $root benches tap_timing.tcl]

# the search's progress lines belong to a command's log, not to the test output
proc tap_timing::progress {vtune error} {}

proc table_of {names columns} {
    set table [dict create names $names]
    foreach name $names column $columns {
        dict set table column $name $column
    }
    return $table
}

proc gaussian {t centre sigma} {
    return [expr {exp(-(($t - $centre) ** 2) / (2 * $sigma ** 2))}]
}

# TRIG rising at 2.5 ns + k * period, high for the given time (half the
# period unless given), with 20 ps ramps centred on the edges so that the
# 0.6 V crossing is exact
proc trigger {t period {high {}}} {
    if {$high eq ""} {
        set high [expr {$period / 2}]
    }
    set phase [expr {fmod($t - 2.5e-9 + 100 * $period, $period)}]
    if {$phase < 10e-12} {
        return [expr {0.6 + 0.6 * $phase / 10e-12}]
    } elseif {$phase > $period - 10e-12} {
        return [expr {0.6 - 0.6 * ($period - $phase) / 10e-12}]
    } elseif {abs($phase - $high) < 10e-12} {
        return [expr {0.6 - 0.6 * ($phase - $high) / 10e-12}]
    }
    return [expr {$phase < $high ? 1.2 : 0.0}]
}

# A logic pulse: high from begin for width, with 20 ps ramps centred on its
# edges so that the mid-supply crossings are exact
proc logic_pulse {t begin width} {
    set rise [expr {min(1.0, max(0.0, ($t - $begin + 10e-12) / 20e-12))}]
    set fall [expr {min(1.0, max(0.0, ($begin + $width - $t + 10e-12) / 20e-12))}]
    return [expr {1.2 * min($rise, $fall)}]
}

# A single-tap waveform: TRIG rising at 2.5 ns + k * period and high for the
# given time; firings is a list of period index and {sign height sigma delay
# gate width}, each a Gaussian pulse at OUT that many seconds after its
# edge, with its switch gate (PG low, NG high, none if empty) driven from
# 100 ps before that delay for the given width
proc firing_table {period high firings {iref 0.7}} {
    array set firing $firings
    set end [expr {2.5e-9 + ([lindex [lsort -integer [array names firing]] end] + 1) * $period}]
    set times {}
    set out {}
    set trig {}
    set nodes {pg1 ng1 pg10 ng10}
    foreach node $nodes {
        set gate($node) {}
    }
    for {set t 0.0} {$t < $end} {set t [expr {$t + 2e-12}]} {
        set index [expr {int(($t - 2.5e-9 + $period) / $period) - 1}]
        set value 0.0
        foreach node $nodes {
            set level($node) [expr {[string match pg* $node] ? 1.2 : 0.0}]
        }
        if {[info exists firing($index)]} {
            lassign $firing($index) sign height sigma delay node width
            set start [expr {2.5e-9 + $index * $period}]
            set value [expr {$sign * $height * [gaussian $t [expr {$start + $delay}] $sigma]}]
            if {$node ne ""} {
                set drive [logic_pulse $t [expr {$start + $delay - 100e-12}] $width]
                set level($node) [expr {$sign > 0 ? 1.2 - $drive : $drive}]
            }
        }
        lappend times $t
        lappend out [expr {0.6 + $value}]
        lappend trig [trigger $t $period $high]
        foreach node $nodes {
            lappend gate($node) $level($node)
        }
    }
    set count [llength $times]
    return [table_of {time v(out) v(vterm) v(trig) v(vdd) v(iref) pg1 ng1 pg10 ng10} \
        [list $times $out [lrepeat $count 0.6] $trig [lrepeat $count 1.2] [lrepeat $count $iref] \
             $gate(pg1) $gate(ng1) $gate(pg10) $gate(ng10)]]
}

# Impulse: the taps program of 20 periods of 4 ns (TRIG high for 1 ns), tap
# k in periods 2k-1 and 2k. Taps 1 and 10 take the given heights (V), sigmas
# (s), delays from the TRIG edge (s) and switch-gate widths, in the order
# tap 1 +, tap 1 -, tap 10 +, tap 10 -. Taps 2 to 9 are 0.11 V high with a
# 50 ps sigma unless others (a dict of "tap sign" to height) says otherwise,
# and their delays lie on the line between tap 1's and tap 10's of the same
# sign.
proc impulse_table {heights sigmas delays {gates {60e-12 60e-12 60e-12 60e-12}} {iref 0.7} {others {}}} {
    set firings {}
    foreach {index tap sign} $impulse::program {
        set end [expr {$tap == 1 ? 0 : ($tap == 10 ? 2 : "")}]
        if {$end ne ""} {
            set k [expr {$end + ($sign > 0 ? 0 : 1)}]
            lappend firings $index [list $sign [lindex $heights $k] [lindex $sigmas $k] [lindex $delays $k] \
                [expr {$sign > 0 ? "pg$tap" : "ng$tap"}] [lindex $gates $k]]
            continue
        }
        set first [lindex $delays [expr {$sign > 0 ? 0 : 1}]]
        set last [lindex $delays [expr {$sign > 0 ? 2 : 3}]]
        set height [expr {[dict exists $others "$tap $sign"] ? [dict get $others "$tap $sign"] : 0.11}]
        lappend firings $index [list $sign $height 50e-12 [expr {$first + ($tap - 1) * ($last - $first) / 9.0}] {} 0]
    }
    return [firing_table 4e-9 1e-9 $firings $iref]
}

proc figure_of {figures name} {
    return [dict get $figures $name]
}

check impulse_values {
    # FWHM = 2.3548 sigma
    set pulses [impulse::pulses [impulse_table {0.09 0.085 0.095 0.1} {50e-12 45e-12 48e-12 55e-12} {1e-9 1e-9 1.4e-9 1.41e-9}]]
    set result {}
    foreach pulse $pulses {
        lassign $pulse name peak width delay
        if {[string match tap1_* $name] || [string match tap10_* $name]} {
            lappend result $name [format %.1f [expr {$peak * 1e3}]] [format %.0f [expr {$width * 1e12}]]
        }
    }
    list [llength $pulses] $result
} {20 {tap1_positive 90.0 118 tap1_negative -85.0 106 tap10_negative -100.0 130 tap10_positive 95.0 113}}
check impulse_delay {
    # the leading half-height crossing is 1.1774 sigma before the peak
    set pulses [impulse::pulses [impulse_table {0.09 0.09 0.09 0.09} {50e-12 50e-12 50e-12 50e-12} {1e-9 1e-9 1.4e-9 1.43e-9}]]
    foreach pulse $pulses {
        set leading([lindex $pulse 0]) [lindex $pulse 3]
    }
    list [near $leading(tap1_positive) [expr {1e-9 - 1.1774 * 50e-12}] 5e-3] \
        [near $leading(tap10_negative) [expr {1.43e-9 - 1.1774 * 50e-12}] 5e-3] \
        [near $leading(tap4_negative) [expr {1e-9 + 3 * 0.43e-9 / 9 - 1.1774 * 50e-12}] 5e-3]
} {1 1 1}
check impulse_middle_tap_smallest {
    # tap 2 positive under the rest, then tap 9 negative, each by a different amount
    set early [impulse::figures [impulse_table {0.09 0.09 0.09 0.09} {50e-12 50e-12 50e-12 50e-12} \
        {1e-9 1e-9 1.9e-9 1.9e-9} {60e-12 60e-12 60e-12 60e-12} 0.7 {{2 1} 0.078 {9 -1} 0.085}]]
    set late [impulse::figures [impulse_table {0.09 0.09 0.09 0.09} {50e-12 50e-12 50e-12 50e-12} \
        {1e-9 1e-9 1.9e-9 1.9e-9} {60e-12 60e-12 60e-12 60e-12} 0.7 {{2 1} 0.085 {9 -1} 0.078}]]
    list [near [figure_of $early peak_mv] 78 2e-3] [near [figure_of $early tap2_positive_peak_mv] 78 2e-3] \
        [near [figure_of $late peak_mv] 78 2e-3] [near [figure_of $late tap9_negative_peak_mv] -78 2e-3]
} {1 1 1 1}
check impulse_middle_tap_widest {
    # taps 1 and 10 narrower than the 50 ps sigma of taps 2 to 9
    set table [impulse_table {0.09 0.09 0.09 0.09} {40e-12 40e-12 40e-12 40e-12} {1e-9 1e-9 1.9e-9 1.9e-9}]
    set wide [impulse::figures $table]
    list [near [figure_of $wide fwhm_ps] [expr {2.3548 * 50}] 5e-3] [near [figure_of $wide tap1_positive_fwhm_ps] [expr {2.3548 * 40}] 5e-3]
} {1 1}
check impulse_middle_tap_inverted {
    # tap 5 fires negative where positive is programmed
    set table [impulse_table {0.09 0.09 0.09 0.09} {50e-12 50e-12 50e-12 50e-12} \
        {1e-9 1e-9 1.9e-9 1.9e-9} {60e-12 60e-12 60e-12 60e-12} 0.7 {{5 1} -0.09}]
    fails {impulse::pulses $table} {no lobe}
} failed
check impulse_too_few_triggers {
    # a run cut short after the fifth trigger edge
    set table [impulse_table {0.09 0.09 0.09 0.09} {50e-12 50e-12 50e-12 50e-12} {1e-9 1e-9 1.9e-9 1.9e-9}]
    set end [lsearch -sorted -real -bisect [dict get $table column time] 19e-9]
    foreach name [dict get $table names] {
        dict set table column $name [lrange [dict get $table column $name] 0 $end]
    }
    fails {impulse::pulses $table} {trigger edges}
} failed
check impulse_ends_program {
    # the polarity deck: 5 ns periods, TRIG high for 2.5 ns, taps 1 and 10
    # only, tap 10's negative pulse 9 ps late and tap 1's negative one smaller
    set table [firing_table 5e-9 2.5e-9 {
        1 {1 0.1 50e-12 1e-9 pg1 170e-12} 2 {-1 0.08 50e-12 1e-9 ng1 170e-12}
        3 {1 0.1 50e-12 1.9e-9 pg10 170e-12} 4 {-1 0.1 50e-12 1.909e-9 ng10 170e-12}}]
    # the later tests read the taps program, whatever this one does
    impulse::use ends
    try {
        set count [llength [impulse::pulses $table]]
        set figures [impulse::figures $table]
    } finally {
        impulse::use taps
    }
    list $count [near [figure_of $figures polarity_skew_ps] 9 2e-2] \
        [near [figure_of $figures polarity_ratio] 1.25 2e-3] [near [figure_of $figures peak_mv] 80 2e-3]
} {4 1 1 1}
check impulse_ends_on_taps_waveform {
    # a waveform of the ends deck read as the taps program has too few edges
    set table [firing_table 5e-9 2.5e-9 {
        1 {1 0.1 50e-12 1e-9 pg1 170e-12} 2 {-1 0.08 50e-12 1e-9 ng1 170e-12}
        3 {1 0.1 50e-12 1.9e-9 pg10 170e-12} 4 {-1 0.1 50e-12 1.909e-9 ng10 170e-12}}]
    fails {impulse::pulses $table} {trigger edges}
} failed
check impulse_unknown_program {fails {impulse::use nokit} {no tap program}} failed
check impulse_inverted_tap {
    # a tap that fires positive where negative is programmed has no negative lobe
    set table [impulse_table {0.09 -0.09 0.09 0.09} {50e-12 50e-12 50e-12 50e-12} {1e-9 1e-9 1e-9 1e-9}]
    fails {impulse::pulses $table} {no lobe}
} failed

# Tap 10 fires 900 ps after tap 1 in both polarities, so the spacing is 100 ps
set impulse_sigmas {50e-12 50e-12 50e-12 50e-12}
set impulse_delays {1e-9 1.005e-9 1.9e-9 1.905e-9}
check impulse_gate_share {
    # the narrowest gate first, then last
    set first [impulse::figures [impulse_table {0.09 0.09 0.09 0.09} $impulse_sigmas $impulse_delays {60e-12 70e-12 65e-12 68e-12}]]
    set last [impulse::figures [impulse_table {0.09 0.09 0.09 0.09} $impulse_sigmas $impulse_delays {70e-12 65e-12 68e-12 62e-12}]]
    list [near [figure_of $first spacing_ps] 100 1e-3] [near [figure_of $first gate_share_min] 0.6 5e-3] \
        [near [figure_of $first gate_share_max] 0.7 5e-3] [near [figure_of $last gate_share_min] 0.62 5e-3] \
        [near [figure_of $last gate_share_max] 0.7 5e-3] [near [figure_of $last tap10_negative_gate_ps] 62 5e-3]
} {1 1 1 1 1 1}
check impulse_peak_ratio {
    # tap 10 above tap 1 in the positive polarity, then in the negative one
    set positive [impulse::figures [impulse_table {0.09 0.1 0.108 0.1} $impulse_sigmas $impulse_delays]]
    set negative [impulse::figures [impulse_table {0.1 0.09 0.1 0.117} $impulse_sigmas $impulse_delays]]
    list [near [figure_of $positive peak_ratio] 1.2 2e-3] [near [figure_of $negative peak_ratio] 1.3 2e-3] \
        [near [figure_of $positive peak_mv] 90 2e-3]
} {1 1 1}
check impulse_polarity {
    # the negative pulse of tap 1 is smaller, then the positive pulse of tap 10,
    # with tap 10's negative pulse 12 ps late
    set figures [impulse::figures [impulse_table {0.1 0.08 0.09 0.09} $impulse_sigmas {1e-9 1e-9 1.9e-9 1.912e-9}]]
    set swapped [impulse::figures [impulse_table {0.09 0.09 0.08 0.1} $impulse_sigmas {1e-9 1.003e-9 1.9e-9 1.9e-9}]]
    list [near [figure_of $figures polarity_ratio] 1.25 2e-3] [near [figure_of $figures polarity_skew_ps] 12 2e-2] \
        [near [figure_of $swapped polarity_ratio] 1.25 2e-3] [near [figure_of $swapped polarity_skew_ps] 3 5e-2]
} {1 1 1 1}
check impulse_iref {
    set figures [impulse::figures [impulse_table {0.09 0.09 0.09 0.09} $impulse_sigmas $impulse_delays {60e-12 60e-12 60e-12 60e-12} 0.73]]
    list [near [figure_of $figures iref_pin_v] 0.73 1e-6] [near [figure_of $figures iref_headroom_v] 0.47 1e-6]
} {1 1}
check impulse_no_gate_pulse {
    # a gate pulse of zero width never crosses mid-supply
    set table [impulse_table {0.09 0.09 0.09 0.09} $impulse_sigmas $impulse_delays {60e-12 0 60e-12 60e-12}]
    fails {impulse::figures $table} {ng1 pulse}
} failed
check impulse_gate_wrong_way {
    # NG of tap 1 resting high and dropping: a gate of the wrong sense
    set table [impulse_table {0.09 0.09 0.09 0.09} $impulse_sigmas $impulse_delays]
    set flipped {}
    foreach value [dict get $table column ng1] {
        lappend flipped [expr {1.2 - $value}]
    }
    dict set table column ng1 $flipped
    fails {impulse::figures $table} {ng1 pulse}
} failed
check impulse_missing_gate {
    set table [impulse_table {0.09 0.09 0.09 0.09} $impulse_sigmas $impulse_delays]
    dict unset table column pg10
    fails {impulse::figures $table} {no vector pg10}
} failed

# Supply: in each 10 ns period VDD gives 10 mA for 1 ns at 1.2 V (12 pJ),
# the IREF supply 50 uA throughout (0.6 pJ), and the line supply the given
# current at 0.6 V for the first and second nanosecond of the pulse.
# From trigger edge 3 on, VDD gives the second current instead.
proc supply_table {{line {-2e-3 -2e-3}} {core {10e-3 10e-3}}} {
    set names {time v(trig) v(vdd) v(vterm) v(vref) i(vvdd) i(vvterm) i(vvref)}
    set columns [lrepeat 8 {}]
    for {set t 0.0} {$t < 125e-9} {set t [expr {$t + 10e-12}]} {
        set phase [expr {fmod($t + 10e-9 - 2.5e-9, 10e-9)}]
        set pulse [expr {$phase >= 1e-9 && $phase < 2e-9}]
        set after [expr {$phase >= 2e-9 && $phase < 3e-9}]
        set drawn [lindex $core [expr {$t >= 32.5e-9}]]
        set term [expr {$pulse ? -[lindex $line 0] : ($after ? -[lindex $line 1] : 0.0)}]
        set row [list $t [trigger $t 10e-9] 1.2 0.6 1.2 [expr {$pulse ? -$drawn : 0.0}] $term -50e-6]
        foreach value $row index {0 1 2 3 4 5 6 7} {
            lset columns $index end+1 $value
        }
    }
    return [table_of $names $columns]
}
check supply_energy {
    # the line supply only takes current back, so it delivers nothing
    lassign [supply::energy_per_period [supply_table] {vdd vvdd vterm vvterm vref vvref} 1 11] core line reference
    list [near $core 12e-12 0.01] [near $line 0 1e-15] [near $reference 0.6e-12 0.01]
} {1 1 1}
check supply_energy_both_ways {
    # 2 mA out for 1 ns, then 2 mA back: 1.2 pJ delivered, none returned
    lassign [supply::energy_per_period [supply_table {2e-3 -2e-3}] {vterm vvterm} 1 11] line
    near $line 1.2e-12 0.01
} 1
check supply_energy_programs {
    # the costlier program is the figure, in either order
    set positive [supply::energy_figures [supply_table {2e-3 0} {10e-3 5e-3}]]
    set negative [supply::energy_figures [supply_table {2e-3 0} {5e-3 10e-3}]]
    list [near [dict get $positive pulse_energy_pj] 13.8 0.01] [near [dict get $positive negative_energy_pj] 7.8 0.01] \
        [near [dict get $negative pulse_energy_pj] 13.8 0.01] [near [dict get $negative positive_energy_pj] 7.8 0.01]
} {1 1 1 1}
check supply_energy_too_few_periods {fails {supply::energy_per_period [supply_table] {vdd vvdd} 1 20} {fewer than}} failed
check supply_quiescent {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set table [table_of {time i(vvdd) i(vvterm)} [list $times {-1e-3 -1e-3 -1.5e-6 -1.5e-6 -1.5e-6} {0 0 2e-7 2e-7 2e-7}]]
    lassign [supply::quiescent $table {vvdd vvterm}] core line
    list [near $core 1.5e-6 1e-9] [near $line 2e-7 1e-9]
} {1 1}

# PPM range: TOUT rises 0.3 ns after TRIG for a zero and 0.3 ns + offset for a
# one; index counts from the lead-in before the first TRIG edge
proc tout_table {offset {drop {}}} {
    set names {time v(trig) v(vdd) tout}
    set columns [lrepeat 4 {}]
    for {set t 0.0} {$t < 27e-9} {set t [expr {$t + 5e-12}]} {
        set index [expr {int(($t + 2.5e-9) / 5e-9)}]
        set phase [expr {fmod($t + 2.5e-9, 5e-9)}]
        set delay [expr {0.3e-9 + ($index % 2 ? $offset : 0)}]
        set tout [expr {$index ni $drop && $phase > $delay && $phase < $delay + 1e-9 ? 1.2 : 0.0}]
        set row [list $t [trigger $t 5e-9] 1.2 $tout]
        foreach item $row column {0 1 2 3} {
            lset columns $column end+1 $item
        }
    }
    return [table_of $names $columns]
}
check ppm_offset_known {near [ppm_range::offset [tout_table 300e-12]] 300e-12 0.01} 1
check ppm_offset_other {near [ppm_range::offset [tout_table 450e-12]] 450e-12 0.01} 1
check ppm_offset_missing_edge {fails {ppm_range::offset [tout_table 300e-12 {3}]} {TOUT edges}} failed

# Tap timing: ten pulses, odd taps in period 1 and even in period 2, and
# again in periods 4 and 5 with another spacing (periods of 10 ns). A sigma of
# 35 ps keeps each pulse's tail out of the next one's leading edge.
proc taps_table {spacings {first 1e-9} {heights {0.09 0.09 0.09 0.09 0.09 0.09 0.09 0.09 0.09 0.09}}} {
    set names {time v(out) v(vterm) v(trig) v(vdd)}
    set columns [lrepeat 5 {}]
    set end [expr {(3 * [llength $spacings] + 1) * 10e-9 + 2.5e-9}]
    for {set t 0.0} {$t < $end} {set t [expr {$t + 2e-12}]} {
        set index [expr {int(($t + 7.5e-9) / 10e-9)}]
        set phase [expr {fmod($t + 7.5e-9, 10e-9)}]
        set value 0.0
        # the script's period p is index p + 1 here; value i fires odd taps in
        # period 3i + 1 and even taps in 3i + 2
        set pair [expr {($index - 1) / 3}]
        set slot [expr {($index - 1) % 3}]
        if {$index >= 1 && $slot > 0 && $pair < [llength $spacings]} {
            set spacing [lindex $spacings $pair]
            foreach tap {1 2 3 4 5 6 7 8 9 10} {
                if {($slot == 1 && $tap % 2) || ($slot == 2 && !($tap % 2))} {
                    set height [lindex $heights [expr {$tap - 1}]]
                    set value [expr {$value + $height * [gaussian $phase [expr {$first + ($tap - 1) * $spacing}] 35e-12]}]
                }
            }
        }
        set row [list $t [expr {0.6 + $value}] 0.6 [trigger $t 10e-9] 1.2]
        foreach item $row column {0 1 2 3 4} {
            lset columns $column end+1 $item
        }
    }
    return [table_of $names $columns]
}
check taps_delays {
    lassign [tap_timing::delays [taps_table {103e-12 96e-12}] 2] first second
    # the leading half-height crossing of a Gaussian is 1.1774 sigma before its peak
    list [llength $first] [near [lindex $first 0] [expr {1e-9 - 1.1774 * 35e-12}] 1e-3] [near [tap_timing::mean_spacing $first] 103e-12 1e-3] \
         [near [tap_timing::mean_spacing $second] 96e-12 1e-3]
} {10 1 1 1}
check taps_sigma_zero {
    expr {[measure::sigma [tap_timing::spacings [lindex [tap_timing::delays [taps_table {100e-12}] 1] 0]]] < 0.05e-12}
} 1
check taps_too_close {
    # at 40 ps the pulses of one period are 80 ps apart and merge
    fails {tap_timing::delays [taps_table {40e-12}] 1} {not 5}
} failed
check taps_too_few_periods {fails {tap_timing::delays [taps_table {100e-12}] 2} {trigger edges}} failed
check taps_unequal_heights {
    # tap 1 at 60 mV beside tap 9 at 130 mV, rising and falling along the line
    set rising [lindex [tap_timing::delays [taps_table {100e-12} 1e-9 {0.06 0.07 0.08 0.09 0.1 0.11 0.12 0.125 0.13 0.13}] 1] 0]
    set falling [lindex [tap_timing::delays [taps_table {100e-12} 1e-9 {0.13 0.13 0.125 0.12 0.11 0.1 0.09 0.08 0.07 0.06}] 1] 0]
    list [near [tap_timing::mean_spacing $rising] 100e-12 2e-3] [near [tap_timing::mean_spacing $falling] 100e-12 2e-3] \
         [expr {1e12 * [measure::sigma [tap_timing::spacings $rising]]} < 0.1]
} {1 1 1}
check taps_flat_top {
    # flat-topped pulses whose tops ripple: the leading edges keep the spacing
    set table [taps_table {100e-12}]
    set times [dict get $table column time]
    set out {}
    foreach t $times value [dict get $table column v(out)] {
        set excess [expr {$value - 0.6}]
        lappend out [expr {0.6 + min($excess, 0.06 + 0.003 * sin($t * 2e11))}]
    }
    dict set table column v(out) $out
    set delays [lindex [tap_timing::delays $table 1] 0]
    near [tap_timing::mean_spacing $delays] 100e-12 2e-3
} 1

# Ten delays a VTUNE value from a spacing law (an expression in $vtune)
proc delays_of {law vtunes} {
    set result {}
    foreach vtune $vtunes {
        set spacing [expr $law]
        set delays {}
        foreach tap {0 1 2 3 4 5 6 7 8 9} {
            lappend delays [expr {1e-9 + $tap * $spacing}]
        }
        lappend result $delays
    }
    return $result
}

# Search on a model of the line: spacing = 160 ps - slope * VTUNE
proc model_delays {slope vtunes} {
    return [delays_of "160e-12 - $slope * \$vtune" $vtunes]
}
check search_linear {
    lassign [tap_timing::search {model_delays 80e-12} 0.6] vtune delays
    list [near $vtune 0.75 1e-3] [near [tap_timing::mean_spacing $delays] 100e-12 3e-3]
} {1 1}
proc counted_delays {slope vtunes} {
    incr ::evaluations [llength $vtunes]
    return [model_delays $slope $vtunes]
}
check search_transients {
    # a start on the target costs one transient, a line two and the one that confirms
    set ::evaluations 0
    lassign [tap_timing::search {counted_delays 80e-12} 0.75] vtune
    set on_target $::evaluations
    set ::evaluations 0
    tap_timing::search {counted_delays 80e-12} 0.6
    list [near $vtune 0.75 1e-9] $on_target $::evaluations
} {1 1 3}
check search_flat {fails {tap_timing::search {model_delays 0} 0.6} {does not move}} failed
check search_sign {
    # a line that slows as VTUNE rises is found too
    lassign [tap_timing::search {model_delays -80e-12} 0.6] vtune
    near $vtune -0.75 1e-3
} 1
check search_gives_up {
    # a spacing that drops by 40 ps at 0.7 V steps over the target
    proc jumpy {vtunes} {
        set result {}
        foreach vtune $vtunes {
            lappend result [lindex [model_delays 80e-12 [list [expr {$vtune < 0.7 ? $vtune : $vtune + 0.5}]]] 0]
        }
        return $result
    }
    fails {tap_timing::search jumpy 0.6} {no VTUNE within}
} failed

# A spacing that flattens away from 0.3 V, as a starved stage does
proc flat_delays {vtunes} {
    return [delays_of {100e-12 - 40e-12 * tanh(($vtune - 0.3) / 0.15)} $vtunes]
}
check search_bounded {
    # from 0.9 V the first secant lands below 0 V; the bound keeps it inside
    lassign [tap_timing::search flat_delays 0.9 0.0 1.2] vtune
    near $vtune 0.3 0.01
} 1
check search_unbounded_leaves {
    # without bounds the same search steps outside the supply and loses its way
    catch {tap_timing::search flat_delays 0.9} result
    expr {![string is double -strict [lindex $result 0]] || [lindex $result 0] < 0 || [lindex $result 0] > 1.2}
} 1
check search_bounded_high {
    # the same shape mirrored: the first secant lands above 1.2 V
    proc mirrored {vtunes} {flat_delays [lmap vtune $vtunes {expr {0.6 - $vtune}}]}
    lassign [tap_timing::search mirrored 0.02 -0.5 1.2] vtune
    near $vtune 0.3 0.01
} 1

check odd_even_skew_sign {
    list [expr {round(1e12 * [tap_timing::odd_even_skew {102e-12 98e-12 102e-12 98e-12 102e-12 98e-12 102e-12 98e-12 102e-12}])}] \
         [expr {round(1e12 * [tap_timing::odd_even_skew {98e-12 102e-12 98e-12 102e-12 98e-12 102e-12 98e-12 102e-12 98e-12}])}]
} {4 -4}
check tap_timing_bad_mode {fails {tap_timing::main nokit} {must be measure}} failed

# Figures of one run: the table's VTUNE and its distance from the rails
proc with_vtune {table vtune} {
    dict set table column v(vtune_src) [lrepeat [llength [dict get $table column time]] $vtune]
    dict lappend table names v(vtune_src)
    return $table
}
check taps_figures {
    set figures [tap_timing::figures [with_vtune [taps_table {101e-12}] 0.71]]
    list [near [figure_of $figures mean_tap_ps] 101 1e-3] [near [figure_of $figures vtune_v] 0.71 1e-9] \
        [near [figure_of $figures tune_margin_v] 0.49 1e-9]
} {1 1 1}
check taps_margin_low {
    # near the lower rail the margin is VTUNE itself
    near [figure_of [tap_timing::figures [with_vtune [taps_table {101e-12}] 0.3]] tune_margin_v] 0.3 1e-9
} 1
check taps_no_table_value {fails {tap_timing::figures [with_vtune [taps_table {100e-12}] 0]} {no value for this condition}} failed

# Core taps: every tap fires in period 1 (5 ns periods from 2.5 ns) on its
# own output, with the given delays and heights
proc core_table {delays {heights {}}} {
    set names {time v(vterm) v(trig) v(vdd) v(vtune_src)}
    for {set tap 1} {$tap <= 10} {incr tap} {
        lappend names v(t$tap)
    }
    set columns [lrepeat [llength $names] {}]
    for {set t 0.0} {$t < 12.5e-9} {set t [expr {$t + 2e-12}]} {
        set row [list $t 0.6 [trigger $t 5e-9] 1.2 0.56]
        foreach delay $delays index {0 1 2 3 4 5 6 7 8 9} {
            set height [expr {[llength $heights] ? [lindex $heights $index] : 0.1}]
            lappend row [expr {0.6 + $height * [gaussian $t [expr {7.5e-9 + $delay}] 40e-12]}]
        }
        foreach value $row index [lsearch -all $names *] {
            lset columns $index end+1 $value
        }
    }
    return [table_of $names $columns]
}
set core_spacings {100e-12 103e-12 97e-12 101e-12 99e-12 100e-12 104e-12 96e-12 100e-12}
proc core_delays_of {spacings} {
    set delays [list 0.8e-9]
    foreach spacing $spacings {
        lappend delays [expr {[lindex $delays end] + $spacing}]
    }
    return $delays
}
check core_figures {
    # the leading half-height crossing is 1.1774 sigma before each peak
    set figures [tap_timing::core_figures [core_table [core_delays_of $core_spacings]]]
    list [near [figure_of $figures core_spacing_ps] 100 1e-3] \
        [near [figure_of $figures spacing_sigma_ps] [expr {1e12 * [measure::sigma $core_spacings]}] 1e-2] \
        [near [lindex [tap_timing::core_delays [core_table [core_delays_of $core_spacings]]] 0] [expr {0.8e-9 - 1.1774 * 40e-12}] 1e-3]
} {1 1 1}
check core_odd_even {
    # odd spacings long, then short: the skew changes sign
    set long [tap_timing::core_figures [core_table [core_delays_of {104e-12 96e-12 104e-12 96e-12 104e-12 96e-12 104e-12 96e-12 104e-12}]]]
    set short [tap_timing::core_figures [core_table [core_delays_of {96e-12 104e-12 96e-12 104e-12 96e-12 104e-12 96e-12 104e-12 96e-12}]]]
    list [near [figure_of $long odd_even_skew_ps] 8 1e-2] [near [figure_of $short odd_even_skew_ps] -8 1e-2]
} {1 1}
check core_unequal_heights {
    # taps of 60 to 130 mV keep their spacing, since each is timed at its own half height
    set figures [tap_timing::core_figures [core_table [core_delays_of $core_spacings] {0.06 0.07 0.08 0.09 0.1 0.11 0.12 0.125 0.13 0.13}]]
    near [figure_of $figures spacing_sigma_ps] [expr {1e12 * [measure::sigma $core_spacings]}] 1e-2
} 1
check core_dead_tap {
    set table [core_table [core_delays_of $core_spacings] {0.1 0.1 0.1 0.1 0 0.1 0.1 0.1 0.1 0.1}]
    fails {tap_timing::core_figures $table} {no lobe}
} failed
check core_missing_tap {
    set table [core_table [core_delays_of $core_spacings]]
    dict unset table column v(t7)
    fails {tap_timing::core_figures $table} {no vector v(t7)}
} failed

# Tuning table from the corners of a limits file and the search's printed results
set tuning_limits [file join $root tests cases tuning_limits.toml]
proc results_file {lines} {
    set path [file join [file dirname $::tuning_limits] .. .. build tests tuning_results.txt]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}
check tuning_table {
    set text [tap_timing::table $tuning_limits [results_file {
        "tap_search warm: vtune_v=0.61, mean_tap_ps=100.1"
        "noise line"
        "tap_search cold: vtune_v=0.55, mean_tap_ps=99.9"}]]
    list [regexp {vtune_warm=0.61 vtune_cold=0.55} $text] \
        [regexp {abs\(vdd - 1.1\) < 1m && abs\(temper - 85\) < 0.1 \? vtune_warm} $text] \
        [regexp {abs\(vdd - 1.3\) < 1m && abs\(temper \+ 40\) < 0.1 \? vtune_cold} $text]
} {1 1 1}
check tuning_table_missing_corner {
    fails {tap_timing::table $tuning_limits [results_file {"tap_search warm: vtune_v=0.61"}]} {no tap_search result for corner cold}
} failed
check tuning_table_shared_pair {
    fails {tap_timing::table [file join $root tests cases tuning_limits_shared.toml] [results_file {
        "tap_search warm: vtune_v=0.61" "tap_search cold: vtune_v=0.55" "tap_search hot_low: vtune_v=0.7"}]} {shares its supply}
} failed
check tuning_table_no_corners {fails {tap_timing::corners [file join $root tests cases wave_good.txt]} {no corners}} failed

# A crossing starts its search from the locked corner of its supply and temperature
proc start_of {corner vdd temperature} {
    global root
    return [tap_timing::table_value $corner $vdd $temperature [file join $root signoff artpulse.limits.toml]]
}
check taps_start_same_pair {
    list [expr {[start_of fast_cold_wcs 1.32 -40] eq [tap_timing::table_value fast_cold]}] \
        [expr {[start_of slow_hot_bcs 1.08 85] eq [tap_timing::table_value slow_hot]}] \
        [expr {[start_of slow_cold_bcs 1.08 -40] eq [tap_timing::table_value slow_cold]}] \
        [expr {[tap_timing::table_value slow_hot] ne [tap_timing::table_value slow_cold]}]
} {1 1 1 1}
check taps_start_own_name_first {expr {[start_of typical 1.32 -40] eq [tap_timing::table_value typical]}} 1
check taps_start_no_pair {start_of other_corner 1.5 0} {}
