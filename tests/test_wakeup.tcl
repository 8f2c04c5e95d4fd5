# Tests of the wake-up figures in benches/supply.tcl

# TRIG rises at 2.5 ns + k * 10 ns, and each period carries a positive lobe
# 1.0 ns and a negative lobe 1.2 ns after its edge. Awake (before down) both
# lobes have their full height, or grow with awake_tau from zero when it is
# set. From release they grow as settle * (1 - exp(-t / tau)).
proc wake_wave {args} {
    set option [dict merge {release 10e-9 down {} end 142e-9 positive 0.1 tau 20e-9 negative 0.0
        tau_negative 5e-9 settle 1.0 awake_tau 0} $args]
    dict with option {}
    set names {time v(out) v(vterm) v(trig) v(pd) v(vdd)}
    set columns [lrepeat 6 {}]
    for {set t 0.0} {$t < $end} {set t [expr {$t + 10e-12}]} {
        set phase [expr {fmod($t + 10e-9 - 2.5e-9, 10e-9)}]
        if {$down ne "" && $t < $down} {
            set grown [expr {$awake_tau > 0 ? 1 - exp(-$t / $awake_tau) : 1.0}]
            set grown_negative $grown
            set pd 0.0
        } elseif {$t < $release} {
            set grown 0.0
            set grown_negative 0.0
            set pd 1.2
        } else {
            set grown [expr {$settle * (1 - exp(-($t - $release) / $tau))}]
            set grown_negative [expr {$settle * (1 - exp(-($t - $release) / $tau_negative))}]
            set pd 0.0
        }
        set value [expr {$positive * $grown * [gaussian $phase 1e-9 50e-12]
            - $negative * $grown_negative * [gaussian $phase 1.2e-9 50e-12]}]
        set row [list $t [expr {0.6 + $value}] 0.6 [trigger $t 10e-9] $pd 1.2]
        foreach item $row index {0 1 2 3 4 5} {
            lset columns $index end+1 $item
        }
    }
    return [table_of $names $columns]
}

# awake from its operating point: PD low, full height from the first pulse
proc awake_wave {args} {
    return [wake_wave down 1.0 release 2.0 end 30e-9 {*}$args]
}

proc write_wave {name table} {
    set path [file join $::root build tests $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [dict get $table names]
    set columns [lmap name [dict get $table names] {dict get $table column $name}]
    for {set index 0} {$index < [llength [lindex $columns 0]]} {incr index} {
        puts $handle [join [lmap column $columns {lindex $column $index}]]
    }
    close $handle
    return $path
}

# Settling against the awake reference
check wake_time_slow {
    # within 5% once 1 - exp(-t/20ns) > 0.95 (t > 60 ns): the pulse at
    # 10 ns + 62.5 ns + 1 ns
    near [supply::wake_time [wake_wave] 4e-9 0.05 {0.1 0.0}] 63.5e-9 0.01
} 1
check wake_time_fast {
    near [supply::wake_time [wake_wave tau 5e-9] 4e-9 0.05 {0.1 0.0}] 23.5e-9 0.01
} 1
check wake_time_negative_later {
    # the negative lobe (tau 20 ns) settles 200 ps after its pulse at 72.5 ns
    near [supply::wake_time [wake_wave tau 5e-9 negative 0.08 tau_negative 20e-9] 4e-9 0.05 {0.1 0.08}] 63.7e-9 0.01
} 1
check wake_time_positive_later {
    near [supply::wake_time [wake_wave tau 20e-9 negative 0.08 tau_negative 5e-9] 4e-9 0.05 {0.1 0.08}] 63.5e-9 0.01
} 1
check wake_time_small_negative_ignored {
    # a negative lobe of a fifth of the positive one is not a lobe of the program
    near [supply::wake_time [wake_wave tau 5e-9 negative 0.02 tau_negative 40e-9] 4e-9 0.05 {0.1 0.02}] 23.5e-9 0.01
} 1
check wake_time_settles_near_awake {
    # settling to 97% of the awake height: within 5% of it once
    # 0.97 * (1 - exp(-t/20ns)) > 0.95 (t > 77.6 ns), the pulse at 93.5 ns
    near [supply::wake_time [wake_wave settle 0.97] 4e-9 0.05 {0.1 0.0}] 83.5e-9 0.01
} 1
check wake_time_settles_short_of_awake {
    # steady at 90% of the awake height: its own last peak would pass it
    fails {supply::wake_time [wake_wave settle 0.9] 4e-9 0.05 {0.1 0.0}} {from its awake reference}
} failed
check wake_time_reference_twice {
    fails {supply::wake_time [wake_wave] 4e-9 0.05 {0.2 0.0}} {from its awake reference}
} failed
check wake_time_negative_short_of_awake {
    fails {supply::wake_time [wake_wave negative 0.08 settle 0.9 tau 5e-9] 4e-9 0.05 {0.09 0.08}} {negative pulse}
} failed

# The awake reference, from its own run or from the section before power-down
check wake_reference_own_run {
    set figures [supply::wakeup_figures [wake_wave negative 0.08] [awake_wave negative 0.08]]
    list [near [dict get $figures wake_ns] 63.5 0.01] [near [dict get $figures reference_positive_mv] 100 0.005] \
        [near [dict get $figures reference_negative_mv] -80 0.005]
} {1 1 1}
check wake_reference_earlier_section {
    # down from 28 to 58 ns: the pulses from release land at 5.5 ns + k * 10 ns,
    # and the one at 65.5 ns is the first past 59.9 ns
    set figures [supply::short_figures [wake_wave down 28e-9 release 58e-9 end 190e-9 negative 0.08]]
    list [near [dict get $figures wake_ns] 65.5 0.01] [near [dict get $figures reference_positive_mv] 100 0.005] \
        [near [dict get $figures reference_negative_mv] -80 0.005]
} {1 1 1}
check wake_reference_earlier_section_short_of_it {
    fails {supply::short_figures [wake_wave down 28e-9 release 58e-9 end 190e-9 settle 0.9]} {from its awake reference}
} failed
check wake_reference_last_period {
    # growing with tau 2.5 ns: 75.3, 99.55 and 99.99 mV, steady at the end
    set figures [supply::wakeup_figures [wake_wave] [awake_wave awake_tau 2.5e-9]]
    near [dict get $figures reference_positive_mv] 99.99 0.001
} 1
check wake_reference_not_steady {
    fails {supply::wakeup_figures [wake_wave] [awake_wave awake_tau 10e-9]} {not steady}
} failed
check wake_reference_one_period {
    fails {supply::wakeup_figures [wake_wave] [awake_wave end 15e-9]} {two trigger periods}
} failed

# Missing edges and garbled input
check wake_no_release {
    set table [wake_wave tau 5e-9]
    dict set table column v(pd) [lrepeat [llength [dict get $table column v(pd)]] 1.2]
    fails {supply::wake_time $table 4e-9 0.05 {0.1 0.0}} {never falls}
} failed
check wake_short_no_power_down {
    fails {supply::short_figures [awake_wave end 142e-9]} {never rises}
} failed
check wake_one_period {
    fails {supply::wake_time [wake_wave end 25e-9] 4e-9 0.05 {0.1 0.0}} {two trigger periods}
} failed
check wake_reference_one_value {fails {supply::wake_time [wake_wave] 4e-9 0.05 {0.1}} {positive and a negative}} failed
check wake_reference_not_number {fails {supply::wake_time [wake_wave] 4e-9 0.05 {0.1 nan}} {not a number}} failed
check wake_reference_no_lobe {fails {supply::wake_time [wake_wave] 4e-9 0.05 {0.0 -0.01}} {no lobe}} failed
check wake_main_garbled_file {
    set wake [write_wave wake.txt [wake_wave end 60e-9]]
    set awake [write_wave awake_garbled.txt [awake_wave]]
    set handle [open $awake a]
    puts $handle "3.1e-8 0.6 0.6 x 0 1.2"
    close $handle
    fails {supply::main wakeup $wake $awake} {not a number}
} failed
check wake_main_no_pd {
    set table [wake_wave end 60e-9]
    dict set table names {time v(out) v(vterm) v(trig) v(pdx) v(vdd)}
    dict set table column v(pdx) [dict get $table column v(pd)]
    fails {supply::main wakeup_short [write_wave short_no_pd.txt $table]} {no vector v(pd)}
} failed
