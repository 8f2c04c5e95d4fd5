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

# Peaks of each lobe in every trigger period after release, and the time from
# release until every later peak of both lobes is within tolerance of that
# lobe's last one. A lobe whose last peak is under a quarter of the other's is
# taken as absent (a single-polarity program).
proc supply::wake_time {table period tolerance} {
    set times [measure::time_of $table]
    set half [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]
    set release [lindex [measure::crossings $times [measure::column $table v(pd)] $half fall] 0]
    if {$release eq ""} {
        error "PD never falls"
    }
    set line [measure::difference [measure::column $table v(out)] [measure::column $table v(vterm)]]
    set lobes {1 {} -1 {}}
    foreach start [measure::crossings $times [measure::column $table v(trig)] $half rise] {
        if {$start < $release || $start + $period > [lindex $times end]} {
            continue
        }
        foreach sign {1 -1} {
            lassign [measure::extremum $times $line $start [expr {$start + $period}] $sign] peak at
            dict lappend lobes $sign [list $at [expr {$sign * $peak}]]
        }
    }
    if {[llength [dict get $lobes 1]] < 2} {
        error "settling needs two trigger periods or more after release"
    }
    set largest [expr {max([lindex [dict get $lobes 1] end 1], [lindex [dict get $lobes -1] end 1])}]
    set settled $release
    dict for {sign peaks} $lobes {
        if {[lindex $peaks end 1] < 0.25 * $largest} {
            continue
        }
        set at [measure::settled_at [lmap peak $peaks {lindex $peak 0}] [lmap peak $peaks {lindex $peak 1}] $tolerance]
        set settled [expr {max($settled, $at)}]
    }
    return [expr {$settled - $release}]
}

proc supply::main {kind path} {
    switch -- $kind {
        energy {
            set table [measure::read_table $path {v(trig) v(vdd) v(vterm) v(vref) i(vvdd) i(vvterm) i(vvref)}]
            foreach {name value} [supply::energy_figures $table] {
                measure::report $name $value
            }
        }
        powerdown {
            set table [measure::read_table $path {i(vvdd) i(vvterm)}]
            lassign [supply::quiescent $table {vvdd vvterm}] core line
            measure::report vdd_ua [expr {1e6 * $core}]
            measure::report vterm_ua [expr {1e6 * $line}]
            measure::report supply_ua [expr {1e6 * ($core + $line)}]
        }
        wakeup {
            set table [measure::read_table $path {v(out) v(vterm) v(trig) v(pd) v(vdd)}]
            measure::report wake_ns [expr {1e9 * [supply::wake_time $table 10e-9 0.05]}]
        }
        default {
            error "unknown supply figure $kind (energy, powerdown or wakeup)"
        }
    }
}

if {[info script] eq $argv0} {
    measure::main $argv 2 "tclsh benches/supply.tcl energy|powerdown|wakeup WAVEFORM" supply::main
}
