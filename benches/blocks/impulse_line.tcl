# Figures of benches/blocks/impulse_line.sp: tclsh benches/blocks/impulse_line.tcl WAVEFORM

source [file join [file dirname [info script]] .. measure.tcl]

namespace eval line {
    # trigger period, tap, polarity, window after the trigger edge
    variable program {0 1 1 0 1e-9  0 10 1 1e-9 2.5e-9  1 1 -1 0 1e-9  1 10 -1 1e-9 2.5e-9}
}

proc line::main {path} {
    variable program
    set table [measure::read_table $path {v(out) v(vterm) v(src) v(vdd) pg1 ng1 pg10 ng10}]
    set times [measure::time_of $table]
    set half [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]
    set triggers [measure::crossings $times [measure::column $table v(src)] $half rise]
    set output [measure::difference [measure::column $table v(out)] [measure::column $table v(vterm)]]

    foreach {period tap sign from to} $program {
        set start [lindex $triggers $period]
        set name tap${tap}_[expr {$sign > 0 ? "positive" : "negative"}]
        lassign [measure::pulse $times $output [expr {$start + $from}] [expr {$start + $to}] $sign] peak at width left
        set peaks($name) [expr {abs($peak)}]
        set delays($name) [expr {$left - $start}]
        set fwhm($name) $width

        set gate [expr {$sign > 0 ? "pg$tap" : "ng$tap"}]
        lassign [measure::window $times [measure::column $table $gate] $start [expr {$start + 2.5e-9}]] span samples
        set edges [measure::crossings $span $samples $half both]
        if {[llength $edges] != 2} {
            error "$gate crosses mid-supply [llength $edges] times after the trigger at [format %.4g $start] s"
        }
        set gates($name) [expr {[lindex $edges 1] - [lindex $edges 0]}]
        measure::report ${name}_peak_mv [expr {1e3 * $peak}]
        measure::report ${name}_fwhm_ps [expr {1e12 * $width}]
        measure::report ${name}_gate_ps [expr {1e12 * $gates($name)}]
    }

    set spacing [expr {($delays(tap10_positive) - $delays(tap1_positive)) / 9.0}]
    measure::report spacing_ps [expr {1e12 * $spacing}]
    set shares {}
    foreach name [array names gates] {
        lappend shares [expr {$gates($name) / $spacing}]
    }
    measure::report gate_share_min [measure::worst min $shares]
    measure::report gate_share_max [measure::worst max $shares]
    measure::report fwhm_ps [expr {1e12 * [measure::worst max [lmap name [array names fwhm] {set fwhm($name)}]]}]
    measure::report peak_mv [expr {1e3 * [measure::worst min [lmap name [array names peaks] {set peaks($name)}]]}]
    foreach tap {1 10} {
        measure::report tap${tap}_skew_ps [expr {1e12 * ($delays(tap${tap}_positive) - $delays(tap${tap}_negative))}]
        measure::report tap${tap}_polarity_ratio [expr {$peaks(tap${tap}_positive) / $peaks(tap${tap}_negative)}]
    }
    foreach sign {positive negative} {
        measure::report peak_ratio_$sign [expr {$peaks(tap10_$sign) / $peaks(tap1_$sign)}]
    }
}

if {[info script] eq $argv0} {
    measure::main $argv 1 "tclsh benches/blocks/impulse_line.tcl WAVEFORM" line::main
}
