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
    for {set t 0.0} {$t < 37e-9} {set t [expr {$t + 5e-12}]} {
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

# Tap timing: ten peaks, odd taps in period 1 and even in period 2
proc taps_table {spacing {first 1e-9}} {
    set names {time v(out) v(vterm) v(trig) v(vdd)}
    set columns [lrepeat 5 {}]
    for {set t 0.0} {$t < 17.5e-9} {set t [expr {$t + 2e-12}]} {
        set index [expr {int(($t + 2.5e-9) / 5e-9)}]
        set phase [expr {fmod($t + 2.5e-9, 5e-9)}]
        set value 0.0
        foreach tap {1 2 3 4 5 6 7 8 9 10} {
            if {($index == 2 && $tap % 2) || ($index == 3 && !($tap % 2))} {
                set value [expr {$value + 0.09 * [gaussian $phase [expr {$first + ($tap - 1) * $spacing}] 50e-12]}]
            }
        }
        set row [list $t [expr {0.6 + $value}] 0.6 [trigger $t 5e-9] 1.2]
        foreach item $row column {0 1 2 3 4} {
            lset columns $column end+1 $item
        }
    }
    return [table_of $names $columns]
}
check taps_delays {
    set delays [tap_timing::delays [taps_table 103e-12]]
    list [llength $delays] [near [lindex $delays 0] 1e-9 1e-3] [near [tap_timing::mean_spacing $delays] 103e-12 1e-3]
} {10 1 1}
check taps_sigma_zero {
    expr {[measure::sigma [tap_timing::spacings [tap_timing::delays [taps_table 100e-12]]]] < 0.05e-12}
} 1
check taps_too_close {
    # at 60 ps the pulses of one period are 120 ps apart and merge
    fails {tap_timing::delays [taps_table 60e-12]} {not 5}
} failed

# Secant search on a model of the line: spacing = 160 ps - 80 ps/V * VTUNE
proc model_delays {slope vtune} {
    set spacing [expr {160e-12 - $slope * $vtune}]
    set result {}
    foreach tap {0 1 2 3 4 5 6 7 8 9} {
        lappend result [expr {1e-9 + $tap * $spacing}]
    }
    return $result
}
check search_linear {
    lassign [tap_timing::search {model_delays 80e-12} 0.6 0.84] vtune delays
    list [near $vtune 0.75 1e-4] [near [tap_timing::mean_spacing $delays] 100e-12 2e-3]
} {1 1}
check search_flat {fails {tap_timing::search {model_delays 0} 0.6 0.84} {does not move}} failed
check search_sign {
    # a line that slows as VTUNE rises is still found, from either side
    lassign [tap_timing::search {model_delays -80e-12} 0.6 0.84] vtune
    near $vtune -0.75 1e-4
} 1
