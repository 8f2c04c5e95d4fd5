# PPM offset at TOUT: delay in the periods that send a one less that in the periods that send a zero

source [file join [file dirname [info script]] measure.tcl]

namespace eval ppm_range {
    variable period 5e-9
}

# Periods 1 and 3 send a zero (early) and 2 and 4 a one (late); period 0
# starts from the operating point and is not judged.
proc ppm_range::offset {table} {
    variable period
    set times [measure::time_of $table]
    set half [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]
    set triggers [measure::crossings $times [measure::column $table v(trig)] $half rise]
    set edges [measure::crossings $times [measure::column $table tout] $half rise]
    if {[llength $triggers] < 5} {
        error "found [llength $triggers] trigger edges, not 5"
    }
    set early {}
    set late {}
    foreach index {1 2 3 4} {
        set start [lindex $triggers $index]
        set found {}
        foreach edge $edges {
            if {$edge >= $start && $edge < $start + $period} {
                lappend found [expr {$edge - $start}]
            }
        }
        if {[llength $found] != 1} {
            error "period $index has [llength $found] TOUT edges, not one"
        }
        lappend [expr {$index % 2 ? "early" : "late"}] [lindex $found 0]
    }
    set mean_early [expr {[tcl::mathop::+ {*}$early] / 2.0}]
    set mean_late [expr {[tcl::mathop::+ {*}$late] / 2.0}]
    return [expr {$mean_late - $mean_early}]
}

proc ppm_range::main {high low} {
    set shortest [ppm_range::offset [measure::read_table $high {v(trig) v(vdd) tout}]]
    set longest [ppm_range::offset [measure::read_table $low {v(trig) v(vdd) tout}]]
    measure::report offset_min_ps [expr {1e12 * $shortest}]
    measure::report offset_max_ps [expr {1e12 * $longest}]
}

if {[info script] eq $argv0} {
    measure::main $argv 2 "tclsh benches/ppm_range.tcl WAVEFORM_AT_VDD WAVEFORM_AT_ZERO" ppm_range::main
}
