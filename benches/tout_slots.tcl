# PRBS symbols at TOUT: the splitter's rising edges a trigger period against the data

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] prbs.tcl]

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
    set edges [measure::crossings $times [measure::column $table tout] $half rise]
    set errors 0
    foreach start $triggers symbol [prbs::expected $mode] {
        if {$symbol eq "x"} {
            continue
        }
        set count 0
        foreach edge $edges {
            if {$edge >= $start && $edge < $start + $prbs::period} {
                incr count
            }
        }
        if {$count != ($symbol eq "none" ? 0 : 1)} {
            incr errors
        }
    }
    return $errors
}

proc tout_slots::main {mode path} {
    measure::report slot_errors [tout_slots::errors [measure::read_table $path {v(trig) v(vdd) tout}] $mode]
}

if {[info script] eq $argv0} {
    measure::main $argv 2 "tclsh benches/tout_slots.tcl ook|ppm WAVEFORM" tout_slots::main
}
