# Single-tap impulses: width, peak and delay from TRIG of taps 1 and 10 in each polarity

source [file join [file dirname [info script]] measure.tcl]

namespace eval impulse {
    variable period 5e-9
    # period, tap, polarity
    variable program {1 1 1  2 1 -1  3 10 1  4 10 -1}
}

# One entry a fired tap: {name peak fwhm delay}, delay being from the TRIG
# edge to the leading half-height crossing of the pulse
proc impulse::pulses {table} {
    variable period
    variable program
    set times [measure::time_of $table]
    set line [measure::difference [measure::column $table v(out)] [measure::column $table v(vterm)]]
    set half [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]
    set triggers [measure::crossings $times [measure::column $table v(trig)] $half rise]
    if {[llength $triggers] < 5} {
        error "found [llength $triggers] trigger edges, not 5"
    }
    set result {}
    foreach {index tap sign} $program {
        set start [lindex $triggers $index]
        lassign [measure::pulse $times $line $start [expr {$start + $period}] $sign] peak at width left
        lappend result [list tap${tap}_[expr {$sign > 0 ? "positive" : "negative"}] $peak $width [expr {$left - $start}]]
    }
    return $result
}

proc impulse::main {path} {
    set pulses [impulse::pulses [measure::read_table $path {v(out) v(vterm) v(trig) v(vdd)}]]
    set peaks {}
    set widths {}
    foreach pulse $pulses {
        lassign $pulse name peak width delay
        lappend peaks [expr {abs($peak)}]
        lappend widths $width
        set delays($name) $delay
        measure::report ${name}_peak_mv [expr {1e3 * $peak}]
        measure::report ${name}_fwhm_ps [expr {1e12 * $width}]
        measure::report ${name}_delay_ps [expr {1e12 * $delay}]
    }
    measure::report peak_mv [expr {1e3 * [measure::worst min $peaks]}]
    measure::report fwhm_ps [expr {1e12 * [measure::worst max $widths]}]
    set skews {}
    foreach tap {1 10} {
        lappend skews [expr {abs($delays(tap${tap}_positive) - $delays(tap${tap}_negative))}]
    }
    measure::report polarity_skew_ps [expr {1e12 * [measure::worst max $skews]}]
}

if {[info script] eq $argv0} {
    measure::main $argv 1 "tclsh benches/impulse.tcl WAVEFORM" impulse::main
}
