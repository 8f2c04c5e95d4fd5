# Tests of the bench scripts: impulse, supply, ppm_range and tap_timing

source [file join $root benches impulse.tcl]
source [file join $root benches supply.tcl]
source [file join $root benches ppm_range.tcl]
source [file join $root benches tap_timing.tcl]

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

# TRIG rising at 2.5 ns + k * period, high for the first half of each period,
# with 20 ps ramps centred on the edges so that the 0.6 V crossing is exact
proc trigger {t period} {
    set phase [expr {fmod($t - 2.5e-9 + 100 * $period, $period)}]
    if {$phase < 10e-12} {
        return [expr {0.6 + 0.6 * $phase / 10e-12}]
    } elseif {$phase > $period - 10e-12} {
        return [expr {0.6 - 0.6 * ($period - $phase) / 10e-12}]
    }
    return [expr {$phase < $period / 2 ? 1.2 : 0.0}]
}

# Impulse: periods 1 to 4 carry tap 1 +, tap 1 -, tap 10 +, tap 10 -, with
# the given heights (V), sigmas (s) and delays (s) from the TRIG edge
proc impulse_table {heights sigmas delays} {
    set times {}
    set out {}
    set trig {}
    for {set t 0.0} {$t < 27.5e-9} {set t [expr {$t + 2e-12}]} {
        set index [expr {int(($t - 2.5e-9 + 5e-9) / 5e-9) - 1}]
        set value 0.0
        if {$index >= 1 && $index <= 4} {
            set start [expr {2.5e-9 + $index * 5e-9}]
            set k [expr {$index - 1}]
            set sign [expr {$index % 2 ? 1 : -1}]
            set value [expr {$sign * [lindex $heights $k] * [gaussian $t [expr {$start + [lindex $delays $k]}] [lindex $sigmas $k]]}]
        }
        lappend times $t
        lappend out [expr {0.6 + $value}]
        lappend trig [trigger $t 5e-9]
    }
    set count [llength $times]
    return [table_of {time v(out) v(vterm) v(trig) v(vdd)} [list $times $out [lrepeat $count 0.6] $trig [lrepeat $count 1.2]]]
}

check impulse_values {
    # FWHM = 2.3548 sigma
    set pulses [impulse::pulses [impulse_table {0.09 0.085 0.095 0.1} {50e-12 45e-12 48e-12 55e-12} {1e-9 1e-9 1.4e-9 1.41e-9}]]
    set result {}
    foreach pulse $pulses {
        lassign $pulse name peak width delay
        lappend result $name [format %.1f [expr {$peak * 1e3}]] [format %.0f [expr {$width * 1e12}]]
    }
    set result
} {tap1_positive 90.0 118 tap1_negative -85.0 106 tap10_positive 95.0 113 tap10_negative -100.0 130}
check impulse_delay {
    # the leading half-height crossing is 1.1774 sigma before the peak
    set pulses [impulse::pulses [impulse_table {0.09 0.09 0.09 0.09} {50e-12 50e-12 50e-12 50e-12} {1e-9 1e-9 1.4e-9 1.43e-9}]]
    list [near [lindex $pulses 0 3] [expr {1e-9 - 1.1774 * 50e-12}] 5e-3] [near [lindex $pulses 3 3] [expr {1.43e-9 - 1.1774 * 50e-12}] 5e-3]
} {1 1}
check impulse_inverted_tap {
    # a tap that fires positive where negative is programmed has no negative lobe
    set table [impulse_table {0.09 -0.09 0.09 0.09} {50e-12 50e-12 50e-12 50e-12} {1e-9 1e-9 1e-9 1e-9}]
    fails {impulse::pulses $table} {no lobe}
} failed

# Supply: 10 mA for 1 ns in every 10 ns period from 1.2 V is 12 pJ a period;
# the line supply takes 2 mA at 0.6 V for 1 ns (sinks, so -1.2 pJ)
proc supply_table {} {
    set names {time v(trig) v(vdd) v(vterm) v(vref) i(vvdd) i(vvterm) i(vvref)}
    set columns [lrepeat 8 {}]
    for {set t 0.0} {$t < 125e-9} {set t [expr {$t + 10e-12}]} {
        set phase [expr {fmod($t + 10e-9 - 2.5e-9, 10e-9)}]
        set pulse [expr {$phase >= 1e-9 && $phase < 2e-9}]
        set row [list $t [trigger $t 10e-9] 1.2 0.6 1.2 [expr {$pulse ? -10e-3 : 0.0}] [expr {$pulse ? 2e-3 : 0.0}] -50e-6]
        foreach value $row index {0 1 2 3 4 5 6 7} {
            lset columns $index end+1 $value
        }
    }
    return [table_of $names $columns]
}
check supply_energy {
    lassign [supply::energy_per_period [supply_table] {vdd vvdd vterm vvterm vref vvref} 1 11] core line reference
    list [near $core 12e-12 0.01] [near $line -1.2e-12 0.01] [near $reference 0.6e-12 0.01]
} {1 1 1}
check supply_energy_too_few_periods {fails {supply::energy_per_period [supply_table] {vdd vvdd} 1 20} {fewer than}} failed
check supply_quiescent {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set table [table_of {time i(vvdd) i(vvterm)} [list $times {-1e-3 -1e-3 -1.5e-6 -1.5e-6 -1.5e-6} {0 0 2e-7 2e-7 2e-7}]]
    lassign [supply::quiescent $table {vvdd vvterm}] core line
    list [near $core 1.5e-6 1e-9] [near $line 2e-7 1e-9]
} {1 1}

# Wake-up: release at 10 ns, pulses every 10 ns growing as 1 - exp(-t/tau)
proc wake_table {tau} {
    set names {time v(out) v(vterm) v(trig) v(pd) v(vdd)}
    set columns [lrepeat 6 {}]
    for {set t 0.0} {$t < 302e-9} {set t [expr {$t + 10e-12}]} {
        set phase [expr {fmod($t + 10e-9 - 2.5e-9, 10e-9)}]
        set grown [expr {$t > 10e-9 ? 1 - exp(-($t - 10e-9) / $tau) : 0.0}]
        set value [expr {0.1 * $grown * [gaussian $phase 1e-9 50e-12]}]
        set row [list $t [expr {0.6 + $value}] 0.6 [trigger $t 10e-9] [expr {$t < 10e-9 ? 1.2 : 0.0}] 1.2]
        foreach item $row index {0 1 2 3 4 5} {
            lset columns $index end+1 $item
        }
    }
    return [table_of $names $columns]
}
check wake_time_slow {
    # within 5% once 1 - exp(-t/20ns) > 0.95 (t > 60 ns); the first pulse
    # after that lands at 10 ns + 62.5 ns + 1 ns
    set wake [supply::wake_time [wake_table 20e-9] 10e-9 0.05]
    near $wake 63.5e-9 0.01
} 1
check wake_time_fast {
    set wake [supply::wake_time [wake_table 5e-9] 10e-9 0.05]
    near $wake 23.5e-9 0.01
} 1
check wake_no_release {
    set table [wake_table 5e-9]
    dict set table column v(pd) [lrepeat [llength [dict get $table column v(pd)]] 1.2]
    fails {supply::wake_time $table 10e-9 0.05} {never falls}
} failed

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

# Search on a model of the line: spacing = 160 ps - slope * VTUNE
proc model_delays {slope vtunes} {
    set result {}
    foreach vtune $vtunes {
        set spacing [expr {160e-12 - $slope * $vtune}]
        set delays {}
        foreach tap {0 1 2 3 4 5 6 7 8 9} {
            lappend delays [expr {1e-9 + $tap * $spacing}]
        }
        lappend result $delays
    }
    return $result
}
check search_linear {
    lassign [tap_timing::search {model_delays 80e-12} 0.6] vtune delays
    list [near $vtune 0.75 1e-3] [near [tap_timing::mean_spacing $delays] 100e-12 3e-3]
} {1 1}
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

# Interpolation on the same model, with one tap slower than the rest
proc skewed_delays {slope vtunes} {
    set result {}
    foreach delays [model_delays $slope $vtunes] {
        lset delays 4 [expr {[lindex $delays 4] + 3e-12}]
        lappend result $delays
    }
    return $result
}
check interpolate_bracketed {
    lassign [tap_timing::interpolate {skewed_delays 80e-12} 0.75] vtune spacings
    list [near $vtune 0.75 1e-3] [near [lindex $spacings 3] 103e-12 1e-3] [near [lindex $spacings 4] 97e-12 1e-3] \
         [near [expr {1e12 * [measure::sigma $spacings]}] [measure::sigma {100 100 100 103 97 100 100 100 100}] 1e-3]
} {1 1 1 1}
check interpolate_moves {
    # the first pair at 0.55 V is far from 0.75 V, so the pair is moved
    lassign [tap_timing::interpolate {model_delays 80e-12} 0.55] vtune
    near $vtune 0.75 1e-3
} 1
check interpolate_flat {fails {tap_timing::interpolate {model_delays 0} 0.6} {does not move}} failed
check odd_even_skew_sign {
    list [expr {round(1e12 * [tap_timing::odd_even_skew {102e-12 98e-12 102e-12 98e-12 102e-12 98e-12 102e-12 98e-12 102e-12}])}] \
         [expr {round(1e12 * [tap_timing::odd_even_skew {98e-12 102e-12 98e-12 102e-12 98e-12 102e-12 98e-12 102e-12 98e-12}])}]
} {4 -4}
check tap_timing_bad_mode {fails {tap_timing::main nokit} {}} failed
