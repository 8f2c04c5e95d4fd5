# Stage delay of delay_line against VTUNE at one corner, with the real tap loads

namespace eval delay_tuning {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    # process, res and cap section, supply, temperature
    variable corners
    array set corners {
        typical {tt typ 1.2 27}
        slow_hot {ss wcs 1.08 85}
        slow_cold {ss wcs 1.08 -40}
        fast_cold {ff bcs 1.32 -40}
        fast_hot {ff bcs 1.32 85}
    }
    # 100 ps at the output plus one line section
    variable target 109e-12
    variable iterations 6
    variable tolerance 0.3e-12
}

# Deck
# TIN through 50 ohm with 50 ps edges, every tap loaded by its impulse_gen, and
# the stage delay taken from tap 2 to tap 10 so that the driver of stage 1
# drops out. The rising edge is the timing edge, the falling one sets how much
# the trigger's high time grows.

proc delay_tuning::deck {corner vtune} {
    variable root
    variable models
    variable corners
    lassign $corners($corner) process passive supply temperature
    set half [expr {$supply / 2.0}]
    set lines [list "* delay_line stage delay, $corner, VTUNE $vtune V" \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerRES.lib res_$passive" \
        ".lib $models/cornerCAP.lib cap_$passive" \
        ".temp $temperature" ".option method=gear reltol=1e-4" \
        "* the awake operating point at slow_cold needs a hint for the boost nodes" \
        ".nodeset v(xline.t)=0 v(xline.db)=0 v(xline.gp)=$supply v(xline.boost)=0 v(xline.boostb)=$supply v(xline.boostp)=$supply" \
        ".param vsup=$supply vtune=$vtune" \
        ".subckt delay_line TIN VTUNE PD TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 VBND VBPD VDD VSS" \
        ".include $root/build/xschem/delay_line.spice" ".ends" \
        ".subckt impulse_gen A EN POL PD VBND VBPD PG NG VDD VSS" \
        ".include $root/build/xschem/impulse_gen.spice" ".ends" \
        "Vdd vdd 0 {vsup}" "Vddi vddi 0 {vsup}" "Vpd pd 0 0" "Ven en 0 {vsup}" \
        "Vtune vtsrc 0 {vtune}" "Rtune vtsrc vtune 1k" \
        "Vtrig src 0 pulse(0 {vsup} 0.2n 50p 50p 2.4n 6n)" "Rtrig src tin 50" \
        "Xline tin vtune pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 vbnd vbpd vdd 0 delay_line"]
    for {set tap 1} {$tap <= 10} {incr tap} {
        lappend lines "Xig$tap tap$tap en vddi pd vbnd vbpd pg$tap ng$tap vddi 0 impulse_gen" \
            "Cpg$tap pg$tap 0 200f" "Cng$tap ng$tap 0 100f"
    }
    lappend lines ".control" "set num_threads=1" "save tap2 tap10 vbnd vbpd" "tran 2p 5.4n" \
        "meas tran rise2 when v(tap2)=$half rise=1" "meas tran rise10 when v(tap10)=$half rise=1" \
        "meas tran fall2 when v(tap2)=$half fall=1" "meas tran fall10 when v(tap10)=$half fall=1" \
        "meas tran vbnd find v(vbnd) at=0.15n" "meas tran vbpd find v(vbpd) at=0.15n" \
        "echo result \$&rise2 \$&rise10 \$&fall2 \$&fall10 \$&vbnd \$&vbpd" ".endc" ".end"
    return [join $lines \n]
}

# Wake-up deck
# PD falls at 10 ns through 1 kohm while TIN runs at 100 MHz from 2 ns. VBND and
# VBPD are sampled 0.1 ns before every rising TIN edge, so each sample is the
# settled level between the stages' kicks, and the rising stage delay of the
# edge 10 ns before is taken from tap 2 to tap 10. The last sample stands for
# the final values.

proc delay_tuning::wakeup_deck {corner vtune} {
    variable root
    set lines [split [delay_tuning::deck $corner $vtune] \n]
    lset lines 0 "* delay_line wake-up, $corner, VTUNE $vtune V"
    set end [lsearch -exact $lines ".control"]
    set lines [lrange $lines 0 [expr {$end - 1}]]
    lassign [set delay_tuning::corners($corner)] process passive supply temperature
    set half [expr {$supply / 2.0}]
    set lines [lmap line $lines {
        switch -glob -- $line {
            "Vpd *" {string cat "Vpdsrc pdsrc 0 pwl(0 {vsup} 10n {vsup} 10.05n 0)\nRpd pdsrc pd 1k"}
            "Vtrig *" {string cat "Vtrig src 0 pulse(0 {vsup} 2n 50p 50p 4.95n 10n)"}
            default {set line}
        }
    }]
    lappend lines ".control" "set num_threads=1" "save tap2 tap10 vbnd vbpd" "tran 5p 142n"
    for {set period 1} {$period <= 14} {incr period} {
        set edge [expr {2 + 10 * $period}]
        lappend lines "meas tran vbnd$period find v(vbnd) at=[expr {$edge - 0.1}]n" \
            "meas tran vbpd$period find v(vbpd) at=[expr {$edge - 0.1}]n" \
            "meas tran tap2_$period when v(tap2)=$half rise=1 td=[expr {$edge - 10.05}]n" \
            "meas tran tap10_$period when v(tap10)=$half rise=1 td=[expr {$edge - 10.05}]n" \
            "echo sample $period [format %.1f [expr {$edge - 10.1}]] [expr {$edge - 10}]e-9 \$&vbnd$period \$&vbpd$period \$&tap2_$period \$&tap10_$period"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Writes a deck under build/tuning, runs it and keeps its log; returns the
# log text and whether ngspice failed
proc delay_tuning::run_deck {name text} {
    variable root
    set folder [file join $root build tuning]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set out [open $deck w]
    puts $out $text
    close $out
    set status [catch {exec env SPICE_USERINIT_DIR=[file join $root build spiceinit] ngspice -b $deck 2>@1} log]
    set out [open [file rootname $deck].log w]
    puts $out $log
    close $out
    return [list $status $log [file rootname $deck].log]
}

proc delay_tuning::wakeup {corner vtune} {
    lassign [delay_tuning::run_deck ${corner}_wakeup_$vtune [delay_tuning::wakeup_deck $corner $vtune]] status log logfile
    set samples [regexp -all -inline -line {^sample \S+ \S+ \S+ \S+ \S+ \S+ \S+$} $log]
    if {$status || [llength $samples] != 14} {
        error "$corner wake-up at VTUNE $vtune V: no result, see $logfile"
    }
    lassign [lindex $samples end] - - - - final_bnd final_bpd
    puts [format "%-10s VTUNE %.3f V, final VBND %.4f V, VBPD %.4f V" $corner $vtune $final_bnd $final_bpd]
    puts "after PD   VBND error  VBPD error  rising stage of the edge 10 ns before"

    # An edge counts only if tap 2 rises while TIN is still high; a line
    # whose falling edge has stalled leaves tap 2 high and the edge is lost.
    foreach sample $samples {
        lassign $sample - - time edge vbnd vbpd tap2 tap10
        set stage "no edge"
        if {[string is double -strict $tap2] && [string is double -strict $tap10]
            && $tap2 > $edge && $tap2 < $edge + 4.9e-9 && $tap10 > $tap2} {
            set stage [format "%6.1f ps" [expr {1e12 * ($tap10 - $tap2) / 8.0}]]
        }
        puts [format "%6.1f ns  %+7.1f mV  %+7.1f mV  %s" $time [expr {1e3 * ($vbnd - $final_bnd)}] \
            [expr {1e3 * ($vbpd - $final_bpd)}] $stage]
    }
    return 0
}

# Power-down deck
# PD high and TIN low through their sources, a 20 ns transient read over its
# last 5 ns, because an operating point can end in a state that no transient
# reaches. The impulse generators have their own supply, so VDD is the line's.

proc delay_tuning::powerdown {corner vtune} {
    set lines [split [delay_tuning::deck $corner $vtune] \n]
    lset lines 0 "* delay_line power-down, $corner, VTUNE $vtune V"
    set end [lsearch -exact $lines ".control"]
    set lines [lmap line [lrange $lines 0 [expr {$end - 1}]] {
        switch -glob -- $line {
            "Vpd *" {string cat "Vpd pd 0 {vsup}"}
            "Vtrig *" {string cat "Vtrig src 0 0"}
            default {set line}
        }
    }]
    lappend lines ".control" "set num_threads=1" "save vdd#branch vtune#branch vbnd vbpd tap1 tap10" "tran 100p 20n" \
        "meas tran idd avg i(vdd) from=15n to=20n" "meas tran itune avg i(vtune) from=15n to=20n" \
        "meas tran vbnd find v(vbnd) at=20n" "meas tran vbpd find v(vbpd) at=20n" \
        "meas tran tap1 find v(tap1) at=20n" "meas tran tap10 find v(tap10) at=20n" \
        "echo result \$&idd \$&itune \$&vbnd \$&vbpd \$&tap1 \$&tap10" ".endc" ".end"
    lassign [delay_tuning::run_deck ${corner}_powerdown [join $lines \n]] status log logfile
    if {$status || ![regexp -line {^result (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $log -> idd itune vbnd vbpd tap1 tap10]} {
        error "$corner power-down: no result, see $logfile"
    }
    puts [format "%-10s power-down: VDD %.3f uA, VTUNE %.2f nA, VBND %.1f mV, VBPD %.4f V, taps 1 and 10 at %.1f and %.1f uV" \
        $corner [expr {-1e6 * $idd}] [expr {1e9 * $itune}] [expr {1e3 * $vbnd}] $vbpd [expr {1e6 * $tap1}] [expr {1e6 * $tap10}]]
    return 0
}

# Runs

proc delay_tuning::simulate {corner vtune} {
    lassign [delay_tuning::run_deck ${corner}_$vtune [delay_tuning::deck $corner $vtune]] status log logfile
    if {$status || ![regexp -line {^result (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $log -> rise2 rise10 fall2 fall10 vbnd vbpd]} {
        error "$corner at VTUNE $vtune V: no result, see $logfile"
    }
    foreach value [list $rise2 $rise10 $fall2 $fall10] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$corner at VTUNE $vtune V: a tap edge was not found"
        }
    }
    return [list [expr {($rise10 - $rise2) / 8.0}] [expr {($fall10 - $fall2) / 8.0}] $vbnd $vbpd]
}

proc delay_tuning::line {corner vtune figures} {
    lassign $figures rise fall vbnd vbpd
    return [format "%-10s VTUNE %.3f V  rise %6.1f ps  fall %6.1f ps  VBND %.3f V  VBPD %.3f V" \
        $corner $vtune [expr {1e12 * $rise}] [expr {1e12 * $fall}] $vbnd $vbpd]
}

# Secant search for the rising stage delay of the target, from two VTUNE values
proc delay_tuning::search {corner low high} {
    variable target
    variable iterations
    variable tolerance
    set figures_low [delay_tuning::simulate $corner $low]
    puts [delay_tuning::line $corner $low $figures_low]
    set figures_high [delay_tuning::simulate $corner $high]
    puts [delay_tuning::line $corner $high $figures_high]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set error_low [expr {[lindex $figures_low 0] - $target}]
        set error_high [expr {[lindex $figures_high 0] - $target}]
        if {$error_low == $error_high} {
            error "$corner: the stage delay does not move between $low and $high V"
        }
        set next [format %.4f [expr {$high - $error_high * ($high - $low) / ($error_high - $error_low)}]]
        set low $high
        set figures_low $figures_high
        set high $next
        set figures_high [delay_tuning::simulate $corner $high]
        puts [delay_tuning::line $corner $high $figures_high]
        if {abs([lindex $figures_high 0] - $target) < $tolerance} {
            puts [format "%s: VTUNE %.4f V gives %.1f ps rising and %.1f ps falling" $corner $high \
                [expr {1e12 * [lindex $figures_high 0]}] [expr {1e12 * [lindex $figures_high 1]}]]
            return 0
        }
    }
    puts "$corner: no VTUNE within [expr {1e12 * $tolerance}] ps of the target after $iterations steps"
    return 1
}

# Entry

proc delay_tuning::main {arguments} {
    variable corners
    set usage "usage: tclsh benches/blocks/delay_tuning.tcl CORNER sweep VTUNE... | CORNER search LOW HIGH | CORNER wakeup VTUNE | CORNER powerdown VTUNE"
    lassign $arguments corner mode
    if {![info exists corners($corner)] || [llength $arguments] < 3} {
        error $usage
    }
    set values [lrange $arguments 2 end]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "VTUNE must be a voltage, not $value"
        }
    }
    switch -- $mode {
        sweep {
            foreach vtune $values {
                puts [delay_tuning::line $corner $vtune [delay_tuning::simulate $corner $vtune]]
            }
            return 0
        }
        search {
            if {[llength $values] != 2} {
                error $usage
            }
            return [delay_tuning::search $corner {*}$values]
        }
        wakeup - powerdown {
            if {[llength $values] != 1} {
                error $usage
            }
            return [delay_tuning::$mode $corner [lindex $values 0]]
        }
        default {
            error $usage
        }
    }
}

if {[info script] eq $argv0} {
    if {[catch {delay_tuning::main $argv} status]} {
        puts stderr "error: $status"
        exit 2
    }
    exit $status
}
