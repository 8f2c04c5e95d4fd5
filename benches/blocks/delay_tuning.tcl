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

# Runs

proc delay_tuning::simulate {corner vtune} {
    variable root
    set folder [file join $root build tuning]
    file mkdir $folder
    set deck [file join $folder ${corner}_$vtune.sp]
    set out [open $deck w]
    puts $out [delay_tuning::deck $corner $vtune]
    close $out
    set status [catch {exec env SPICE_USERINIT_DIR=[file join $root build spiceinit] ngspice -b $deck 2>@1} log]
    set out [open [file rootname $deck].log w]
    puts $out $log
    close $out
    if {$status || ![regexp -line {^result (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $log -> rise2 rise10 fall2 fall10 vbnd vbpd]} {
        error "$corner at VTUNE $vtune V: no result, see [file rootname $deck].log"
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
    set usage "usage: tclsh benches/blocks/delay_tuning.tcl CORNER sweep VTUNE... | CORNER search LOW HIGH"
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
