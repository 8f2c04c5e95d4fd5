# Tests of benches/tout_slots.tcl

source [file join $root benches tout_slots.tcl]

# TRIG rising at 2 ns + k * 5 ns with 20 ps ramps, and TOUT rising 0.3 ns after
# each edge whose period is in pulses (twice where it is in doubles)
proc tout_waveform {pulses {doubles {}} {periods 35}} {
    set names {time v(trig) v(vdd) tout}
    set columns [lrepeat 4 {}]
    set end [expr {2e-9 + $periods * 5e-9}]
    for {set t 0.0} {$t < $end} {set t [expr {$t + 20e-12}]} {
        set index [expr {int(floor(($t - 2e-9) / 5e-9))}]
        set phase [expr {$t - 2e-9 - $index * 5e-9}]
        set trig [expr {$index >= 0 ? 1.2 * min(1.0, $phase / 20e-12) * ($phase < 1e-9) : 0.0}]
        set tout 0.0
        if {$index in $pulses && $phase > 0.3e-9 && $phase < 0.8e-9} {
            set tout 1.2
        }
        if {$index in $doubles && $phase > 1.5e-9 && $phase < 2.0e-9} {
            set tout 1.2
        }
        set row [list $t $trig 1.2 $tout]
        foreach item $row column {0 1 2 3} {
            lset columns $column end+1 $item
        }
    }
    set table [dict create names $names]
    foreach name $names column $columns {
        dict set table column $name $column
    }
    return $table
}

proc tout_slots_range {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

# periods that the 32-bit PRBS sends a pulse in, OOK
set ook_pulses [lsearch -all -exact [prbs::expected ook] early]

check tout_slots_ook_clean {tout_slots::errors [tout_waveform $ook_pulses] ook} 0
check tout_slots_ook_count {llength $ook_pulses} 15
# a retimer stuck at one sends every period from 1 on: the two gate periods
# and the 17 zeros are errors
check tout_slots_stuck {tout_slots::errors [tout_waveform [lrange [tout_slots_range 35] 1 end]] ook} 19
check tout_slots_none {tout_slots::errors [tout_waveform {}] ook} 15
check tout_slots_missing {tout_slots::errors [tout_waveform [lrange $ook_pulses 1 end]] ook} 1
check tout_slots_double {tout_slots::errors [tout_waveform $ook_pulses [lindex $ook_pulses 3]] ook} 1
# period 0 starts from the operating point and is not judged
check tout_slots_period_zero {tout_slots::errors [tout_waveform [concat 0 $ook_pulses]] ook} 0
# PPM wants an edge for every bit, so the OOK waveform misses its 17 zeros
check tout_slots_ppm_mode {tout_slots::errors [tout_waveform $ook_pulses] ppm} 17
check tout_slots_bad_mode {fails {tout_slots::errors [tout_waveform $ook_pulses] pam} {mode must be}} failed
check tout_slots_short {fails {tout_slots::errors [tout_waveform $ook_pulses {} 20] ook} {trigger edges}} failed
check tout_slots_no_file {fails {tout_slots::main ook [file join $root tests cases no_such_waveform.txt]} {missing}} failed
check tout_slots_wrong_vectors {
    fails {tout_slots::main ook [file join $root tests cases wave_garbled.txt]} {no vector v(trig)}
} failed
check tout_slots_garbled {
    set handle [file tempfile path]
    puts $handle " time v(trig) v(vdd) tout\n0 0 1.2 0\n1e-9 0.6 1.2 x0.1"
    close $handle
    set result [fails {tout_slots::main ook $path} {not a number}]
    file delete $path
    set result
} failed
