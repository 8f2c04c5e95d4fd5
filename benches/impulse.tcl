# Single-tap impulses: width, peak and delay from TRIG of each fired tap

source [file join [file dirname [info script]] measure.tcl]

# Tap programs of the decks: the trigger period, then period, tap and
# polarity of each firing
# taps (impulse.sp): tap k in periods 2k-1 and 2k, odd taps positive first
# ends (polarity.sp): taps 1 and 10, positive first
namespace eval impulse {
    variable programs
    set firings {}
    for {set tap 1} {$tap <= 10} {incr tap} {
        set first [expr {$tap % 2 ? 1 : -1}]
        lappend firings [expr {2 * $tap - 1}] $tap $first [expr {2 * $tap}] $tap [expr {-$first}]
    }
    set programs(taps) [list 4e-9 $firings]
    set programs(ends) {5e-9 {1 1 1  2 1 -1  3 10 1  4 10 -1}}
    unset tap first firings

    variable period
    variable program
}

proc impulse::use {name} {
    variable programs
    variable period
    variable program
    if {![info exists programs($name)]} {
        error "no tap program $name (taps or ends)"
    }
    lassign $programs($name) period program
}
impulse::use taps

proc impulse::name {tap sign} {
    return tap${tap}_[expr {$sign > 0 ? "positive" : "negative"}]
}

# One entry a fired tap: {name peak fwhm delay}, delay being from the TRIG
# edge to the leading half-height crossing of the pulse
proc impulse::pulses {table} {
    variable period
    variable program
    set times [measure::time_of $table]
    set line [measure::difference [measure::column $table v(out)] [measure::column $table v(vterm)]]
    set triggers [impulse::triggers $table]
    set result {}
    foreach {index tap sign} $program {
        set start [lindex $triggers $index]
        lassign [measure::pulse $times $line $start [expr {$start + $period}] $sign] peak at width left
        lappend result [list [impulse::name $tap $sign] $peak $width [expr {$left - $start}]]
    }
    return $result
}

proc impulse::triggers {table} {
    set half [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]
    set triggers [measure::crossings [measure::time_of $table] [measure::column $table v(trig)] $half rise]
    variable program
    set wanted [expr {[llength $program] / 3 + 1}]
    if {[llength $triggers] < $wanted} {
        error "found [llength $triggers] trigger edges, not $wanted"
    }
    return $triggers
}

# Switch-gate pulses of taps 1 and 10, the ends of the line
# The time that the switch gate spends past mid-supply: PG low for a positive
# pulse, NG high for a negative one. One entry a firing, in the order of the
# program.
proc impulse::gated {} {
    variable program
    set result {}
    foreach {index tap sign} $program {
        if {$tap == 1 || $tap == 10} {
            lappend result $index $tap $sign
        }
    }
    return $result
}

proc impulse::gate_widths {table} {
    variable period
    set times [measure::time_of $table]
    set half [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]
    set triggers [impulse::triggers $table]
    set result {}
    foreach {index tap sign} [impulse::gated] {
        set start [lindex $triggers $index]
        set gate [expr {$sign > 0 ? "pg$tap" : "ng$tap"}]
        lassign [measure::window $times [measure::column $table $gate] $start [expr {$start + $period}]] span samples
        set edges [measure::crossings $span $samples $half both]
        set first [expr {$sign > 0 ? "fall" : "rise"}]
        if {[llength $edges] != 2 || [lindex [measure::crossings $span $samples $half $first] 0] != [lindex $edges 0]} {
            error "the $gate pulse after the trigger edge at [format %.4g $start] s crosses mid-supply [llength $edges] times, not once each way"
        }
        lappend result [expr {[lindex $edges 1] - [lindex $edges 0]}]
    }
    return $result
}

# Mean tap spacing of one polarity: tap 10 fires nine spacings after tap 1
proc impulse::spacing {name sign} {
    upvar 1 $name delays
    return [expr {($delays([impulse::name 10 $sign]) - $delays([impulse::name 1 $sign])) / 9.0}]
}

# IREF pin voltage, averaged over the nanosecond before the first trigger edge
proc impulse::iref_pin {table} {
    set times [measure::time_of $table]
    set first [lindex [impulse::triggers $table] 0]
    return [measure::mean $times [measure::column $table v(iref)] [expr {$first - 1e-9}] $first]
}

# Figures of one run, as a list of name and value
proc impulse::figures {table} {
    set figures {}
    set peaks {}
    set widths {}
    foreach pulse [impulse::pulses $table] {
        lassign $pulse name peak width delay
        lappend peaks [expr {abs($peak)}]
        lappend widths $width
        set delays($name) $delay
        set heights($name) [expr {abs($peak)}]
        lappend figures ${name}_peak_mv [expr {1e3 * $peak}] ${name}_fwhm_ps [expr {1e12 * $width}] \
            ${name}_delay_ps [expr {1e12 * $delay}]
    }
    lappend figures peak_mv [expr {1e3 * [measure::worst min $peaks]}] fwhm_ps [expr {1e12 * [measure::worst max $widths]}]

    set skews {}
    set ratios {}
    foreach tap {1 10} {
        lappend skews [expr {abs($delays(tap${tap}_positive) - $delays(tap${tap}_negative))}]
        set positive $heights(tap${tap}_positive)
        set negative $heights(tap${tap}_negative)
        lappend ratios [expr {max($positive / $negative, $negative / $positive)}]
    }
    lappend figures polarity_skew_ps [expr {1e12 * [measure::worst max $skews]}] polarity_ratio [measure::worst max $ratios]

    set growth {}
    foreach sign {1 -1} {
        lappend growth [expr {$heights([impulse::name 10 $sign]) / $heights([impulse::name 1 $sign])}]
    }
    lappend figures peak_ratio [measure::worst max $growth]

    set shares {}
    foreach {index tap sign} [impulse::gated] width [impulse::gate_widths $table] {
        lappend shares [expr {$width / [impulse::spacing delays $sign]}]
        lappend figures [impulse::name $tap $sign]_gate_ps [expr {1e12 * $width}]
    }
    lappend figures spacing_ps [expr {1e12 * [impulse::spacing delays 1]}] \
        gate_share_min [measure::worst min $shares] gate_share_max [measure::worst max $shares]

    set pin [impulse::iref_pin $table]
    lappend figures iref_pin_v $pin iref_headroom_v [expr {[lindex [measure::column $table v(vdd)] 0] - $pin}]
    return $figures
}

proc impulse::main {name path} {
    impulse::use $name
    set table [measure::read_table $path {v(out) v(vterm) v(trig) v(vdd) v(iref) pg1 ng1 pg10 ng10}]
    foreach {name value} [impulse::figures $table] {
        measure::report $name $value
    }
}

if {[info script] eq $argv0} {
    measure::main $argv 2 "tclsh benches/impulse.tcl taps|ends WAVEFORM" impulse::main
}
