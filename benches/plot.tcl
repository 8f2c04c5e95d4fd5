# Plot of the PRBS benches' output: tclsh benches/plot.tcl CORNER FILE.png

source [file join [file dirname [info script]] measure.tcl]

namespace eval plot {}

proc plot::main {corner png} {
    set columns {}
    foreach mode {ook ppm} {
        set path build/signoff/artpulse.sim.prbs_$mode/spec/prbs_$mode/$corner/prbs_$mode.txt
        set table [measure::read_table $path {v(out) v(vterm)}]
        set data [file rootname $png]_$mode.dat
        set handle [open $data w]
        foreach time [measure::time_of $table] out [measure::column $table v(out)] term [measure::column $table v(vterm)] {
            if {$time >= 17e-9 && $time <= 57e-9} {
                puts $handle [format "%.6g %.6g" [expr {$time * 1e9}] [expr {($out - $term) * 1e3}]]
            }
        }
        close $handle
        lappend columns $mode $data
    }

    set script [file rootname $png].gp
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 900,520 font 'sans,10'"
    puts $handle "set output '$png'"
    puts $handle "set multiplot layout 2,1 title 'artpulse output into 50 ohm, 32-bit PRBS at 200 MHz, $corner (schematic)'"
    puts $handle "set grid"
    puts $handle "set ylabel 'OUT - VTERM (mV)'"
    foreach {mode data} $columns {
        if {$mode eq "ppm"} {
            puts $handle "set xlabel 'time (ns)'"
        }
        puts $handle "plot '$data' using 1:2 with lines lw 1 lc rgb '#1f4e79' title '[string toupper $mode]'"
    }
    puts $handle "unset multiplot"
    close $handle
    exec gnuplot $script
    puts "wrote $png"
}

if {[info script] eq $argv0} {
    file mkdir [file dirname [lindex $argv 1]]
    measure::main $argv 2 "tclsh benches/plot.tcl CORNER FILE.png" plot::main
}
