# Supply figures: energy per pulse, power-down current, and wake-up time

source [file join [file dirname [info script]] measure.tcl]

namespace eval supply {}

# Energy that each named source delivers, over the periods first to last, per
# period. A source's current in ngspice flows into its positive node, so the
# power that it delivers is -v * i. A supply that takes current back returns
# nothing to the battery, so power flowing into a source counts zero.
proc supply::energy_per_period {table supplies first last} {
    set times [measure::time_of $table]
    set half [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]
    set triggers [measure::crossings $times [measure::column $table v(trig)] $half rise]
    if {[llength $triggers] <= $last} {
        error "found [llength $triggers] trigger edges, fewer than [expr {$last + 1}]"
    }
    set from [lindex $triggers $first]
    set to [lindex $triggers $last]
    set parts {}
    foreach {node source} $supplies {
        set power {}
        foreach volts [measure::column $table v($node)] amps [measure::column $table i($source)] {
            lappend power [expr {max(0.0, -$volts * $amps)}]
        }
        lappend parts [expr {[measure::integral $times $power $from $to] / ($last - $first)}]
    }
    return $parts
}

# Energy per pulse of each program: trigger edge 1 fires every tap positive
# and edge 3 every tap negative. The figure is the costlier program.
proc supply::energy_figures {table} {
    set figures {}
    set totals {}
    foreach {program first last} {positive 1 2 negative 3 4} {
        lassign [supply::energy_per_period $table {vdd vvdd vterm vvterm vref vvref} $first $last] core line reference
        lappend totals [expr {$core + $line + $reference}]
        lappend figures ${program}_vdd_energy_pj [expr {1e12 * $core}] ${program}_vterm_energy_pj [expr {1e12 * $line}] \
            ${program}_iref_energy_pj [expr {1e12 * $reference}] ${program}_energy_pj [expr {1e12 * [lindex $totals end]}]
    }
    lappend figures pulse_energy_pj [expr {1e12 * [measure::worst max $totals]}]
    return $figures
}

# Mean current magnitude of each source over the second half of the run
proc supply::quiescent {table sources} {
    set times [measure::time_of $table]
    set from [expr {[lindex $times 0] + ([lindex $times end] - [lindex $times 0]) / 2.0}]
    set result {}
    foreach source $sources {
        lappend result [expr {abs([measure::mean $times [measure::column $table i($source)] $from [lindex $times end]])}]
    }
    return $result
}

# Peaks of each lobe of the line output after every TRIG edge in [from, to],
# each looked for within window of its edge: a dict of sign (1, -1) to a list
# of {time height}, heights as magnitudes
proc supply::lobe_peaks {table window from to} {
    set times [measure::time_of $table]
    set half [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]
    set line [measure::difference [measure::column $table v(out)] [measure::column $table v(vterm)]]
    set lobes {1 {} -1 {}}
    foreach start [measure::crossings $times [measure::column $table v(trig)] $half rise] {
        if {$start < $from || $start + $window > min($to, [lindex $times end])} {
            continue
        }
        foreach sign {1 -1} {
            lassign [measure::extremum $times $line $start [expr {$start + $window}] $sign] peak at
            dict lappend lobes $sign [list $at [expr {$sign * $peak}]]
        }
    }
    return $lobes
}

# First crossing of PD through mid-supply in the given direction after from
proc supply::pd_edge {table direction from} {
    set times [measure::time_of $table]
    set half [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]
    foreach edge [measure::crossings $times [measure::column $table v(pd)] $half $direction] {
        if {$edge >= $from} {
            return $edge
        }
    }
    error "PD never [expr {$direction eq "rise" ? "rises" : "falls"}] after [format %.4g $from] s"
}

# Awake reference: each lobe's height in the last trigger period of [from, to].
# The period before must agree within steady (relative), or the part was not
# yet in its awake steady state.
proc supply::reference_peaks {table window from to steady} {
    set lobes [supply::lobe_peaks $table $window $from $to]
    if {[llength [dict get $lobes 1]] < 2} {
        error "the awake reference needs two trigger periods or more"
    }
    set reference {}
    foreach sign {1 -1} name {positive negative} {
        lassign [lrange [dict get $lobes $sign] end-1 end] before last
        set height [lindex $last 1]
        if {abs([lindex $before 1] - $height) > $steady * abs($height)} {
            error [format "the awake %s lobe is not steady: %.4g mV after %.4g mV" $name \
                [expr {1e3 * $height}] [expr {1e3 * [lindex $before 1]}]]
        }
        lappend reference $height
    }
    return $reference
}

# Time from release (the first fall of PD after from) until every later pulse
# of each lobe lies within tolerance of that lobe's awake reference height. A
# lobe whose reference is under a quarter of the other's is not in the program.
proc supply::wake_time {table window tolerance reference {from -inf}} {
    if {[llength $reference] != 2} {
        error "the awake reference needs a positive and a negative height, not '$reference'"
    }
    foreach height $reference {
        if {![string is double -strict $height] || [string match -nocase *nan* $height] || [string match -nocase *inf* $height]} {
            error "the awake reference height '$height' is not a number"
        }
    }
    set largest [measure::worst max $reference]
    if {$largest <= 0} {
        error "the awake reference has no lobe"
    }

    set release [supply::pd_edge $table fall $from]
    set lobes [supply::lobe_peaks $table $window $release inf]
    if {[llength [dict get $lobes 1]] < 2} {
        error "settling needs two trigger periods or more after release"
    }

    set settled $release
    foreach sign {1 -1} name {positive negative} final $reference {
        if {$final < 0.25 * $largest} {
            continue
        }
        set peaks [dict get $lobes $sign]
        set heights [lmap peak $peaks {lindex $peak 1}]
        if {[catch {measure::settled_at [lmap peak $peaks {lindex $peak 0}] $heights $tolerance $final} at]} {
            set height [lindex $heights end]
            error [format "the last %s pulse, %.4g mV, is %.2f%% from its awake reference %.4g mV" $name \
                [expr {1e3 * $height}] [expr {100.0 * ($height - $final) / $final}] [expr {1e3 * $final}]]
        }
        set settled [expr {max($settled, $at)}]
    }
    return [expr {$settled - $release}]
}

# Wake-up figures: the settling time and the awake reference heights (mV, the
# negative lobe below VTERM). Each pulse is looked for within 4 ns of its TRIG
# edge, before TRIG falls. The first pulse from the awake operating point
# comes about 1% low, so the reference is the second and may differ from the
# first by 2%.
set supply::window 4e-9
set supply::steady 0.02
set supply::wave_columns {v(out) v(vterm) v(trig) v(pd) v(vdd)}

proc supply::wake_figures {table reference {from -inf}} {
    lassign $reference positive negative
    return [list wake_ns [expr {1e9 * [supply::wake_time $table $supply::window 0.05 $reference $from]}] \
        reference_positive_mv [expr {1e3 * $positive}] reference_negative_mv [expr {-1e3 * $negative}]]
}

# Wake-up from the power-down operating point, against a run awake from its own
proc supply::wakeup_figures {wake awake} {
    set reference [supply::reference_peaks $awake $supply::window -inf inf $supply::steady]
    return [supply::wake_figures $wake $reference]
}

# Wake-up after a short power-down, against the awake section before it
proc supply::short_figures {table} {
    set down [supply::pd_edge $table rise -inf]
    set reference [supply::reference_peaks $table $supply::window -inf $down $supply::steady]
    return [supply::wake_figures $table $reference $down]
}

proc supply::main {kind args} {
    switch -- $kind {
        energy {
            set table [measure::read_table [lindex $args 0] {v(trig) v(vdd) v(vterm) v(vref) i(vvdd) i(vvterm) i(vvref)}]
            set figures [supply::energy_figures $table]
        }
        powerdown {
            set table [measure::read_table [lindex $args 0] {i(vvdd) i(vvterm)}]
            lassign [supply::quiescent $table {vvdd vvterm}] core line
            set figures [list vdd_ua [expr {1e6 * $core}] vterm_ua [expr {1e6 * $line}] supply_ua [expr {1e6 * ($core + $line)}]]
        }
        wakeup {
            lassign $args wake awake
            set figures [supply::wakeup_figures [measure::read_table $wake $supply::wave_columns] \
                [measure::read_table $awake $supply::wave_columns]]
        }
        wakeup_short {
            set figures [supply::short_figures [measure::read_table [lindex $args 0] $supply::wave_columns]]
        }
        default {
            error "unknown supply figure $kind (energy, powerdown, wakeup or wakeup_short)"
        }
    }
    foreach {name value} $figures {
        measure::report $name $value
    }
}

if {[info script] eq $argv0} {
    set usage "tclsh benches/supply.tcl energy|powerdown|wakeup_short WAVEFORM, or wakeup WAVEFORM AWAKE_WAVEFORM"
    measure::main $argv [expr {[lindex $argv 0] eq "wakeup" ? 3 : 2}] $usage supply::main
}
