# PRBS symbols at TOUT: the splitter's rising edges a trigger period against the data

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] slots.tcl]

namespace eval tout_slots {}

# Periods whose TOUT does not rise as the symbol asks: once for a pulse, never
# for none. Period 0 starts from the operating point and is not judged.
proc tout_slots::errors {table mode} {
    set times [measure::time_of $table]
    set half [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]
    set triggers [lrange [measure::crossings $times [measure::column $table v(trig)] $half rise] 0 [prbs::periods]-1]
    if {[llength $triggers] != [prbs::periods]} {
        error "found [llength $triggers] trigger edges, not [prbs::periods]"
    }
    return [slots::edge_errors $times [measure::column $table tout] $half $triggers $prbs::period [prbs::expected $mode]]
}

proc tout_slots::main {mode path} {
    measure::report slot_errors [tout_slots::errors [measure::read_table $path {v(trig) v(vdd) tout}] $mode]
}

if {[info script] eq $argv0} {
    measure::main $argv 2 "tclsh benches/tout_slots.tcl ook|ppm WAVEFORM" tout_slots::main
}
