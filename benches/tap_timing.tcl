# Tap timing: tune VTUNE to a mean output spacing of 100 ps, then report the spacings

source [file join [file dirname [info script]] measure.tcl]

namespace eval tap_timing {
    variable target 100e-12
    variable tolerance 0.2e-12
    variable iterations 8
    variable period 5e-9
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Deck
# Odd taps fire in period 1 and even taps in period 2, all positive, so that
# neighbouring pulses at the output are 200 ps apart and do not merge.

proc tap_timing::deck {header netlist vtune} {
    variable root
    variable period
    set lines [list "* tap_timing at VTUNE = $vtune V" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$root/benches/harness.inc\"" \
        ".param vtune_set=$vtune" \
        ".param tp=$period t0=2n edge=50p" \
        "VODD odd 0 PWL(0 {vdd} {t0 + 2*tp - 1n} {vdd} {t0 + 2*tp - 1n + edge} 0)" \
        "VEVEN even 0 PWL(0 0 {t0 + 2*tp - 1n} 0 {t0 + 2*tp - 1n + edge} {vdd})" \
        "VHIGH high 0 {vdd}" "VLOW low 0 0"]
    for {set tap 1} {$tap <= 10} {incr tap} {
        lappend lines "REN$tap [expr {$tap % 2 ? "odd" : "even"}] en$tap 1k" "RPOL$tap high pol$tap 1k"
    }
    lappend lines \
        "VTRIG trig_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {tp/2 - edge} {tp})" \
        "RTRIG trig_src trig 50" "RDATA high data 50" "RGATE high gate 50" "RMODE low mode 1k" "RPD low pd 1k" \
        ".tran 1p {t0 + 3*tp} 0 5p" \
        ".control" "set num_threads=1" "save v(out) v(vterm) v(trig) v(vdd)" "run" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata taps.txt v(out) v(vterm) v(trig) v(vdd)" ".endc" ".end"
    return [join $lines "\n"]
}

# Tap delays
# Returns the ten delays from TRIG to each pulse's peak, tap 1 first: the
# odd taps' peaks in period 1 and the even taps' in period 2.

proc tap_timing::peaks {times values from to count} {
    lassign [measure::extremum $times $values $from $to 1] highest
    set threshold [expr {0.4 * $highest}]
    lassign [measure::window $times $values $from $to] span samples
    set found {}
    set inside 0
    foreach time $span value $samples {
        if {$value > $threshold && !$inside} {
            set begin $time
            set inside 1
        } elseif {$value <= $threshold && $inside} {
            lappend found [lindex [measure::extremum $times $values $begin $time 1] 1]
            set inside 0
        }
    }
    if {[llength $found] != $count} {
        error "found [llength $found] pulses above 40% of the highest between [format %.4g $from] and [format %.4g $to] s, not $count"
    }
    return $found
}

proc tap_timing::delays {table} {
    variable period
    set times [measure::time_of $table]
    set line [measure::difference [measure::column $table v(out)] [measure::column $table v(vterm)]]
    set half [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]
    set triggers [measure::crossings $times [measure::column $table v(trig)] $half rise]
    if {[llength $triggers] < 3} {
        error "found [llength $triggers] trigger edges, not 3"
    }
    set result {}
    foreach index {1 2} {
        set start [lindex $triggers $index]
        foreach peak [tap_timing::peaks $times $line $start [expr {$start + $period}] 5] {
            lappend delays_$index [expr {$peak - $start}]
        }
    }
    foreach odd $delays_1 even $delays_2 {
        lappend result $odd $even
    }
    return $result
}

proc tap_timing::spacings {delays} {
    set result {}
    foreach first [lrange $delays 0 end-1] second [lrange $delays 1 end] {
        lappend result [expr {$second - $first}]
    }
    return $result
}

proc tap_timing::mean_spacing {delays} {
    return [expr {([lindex $delays end] - [lindex $delays 0]) / ([llength $delays] - 1.0)}]
}

# One simulation

proc tap_timing::simulate {vtune} {
    global env
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder taps.sp]
    set handle [open $deck w]
    puts $handle [tap_timing::deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vtune]
    close $handle
    file delete [file join $folder taps.txt]
    set log [file join $folder taps.log]
    if {[catch {exec -ignorestderr ngspice -b $deck > $log 2>@1 < /dev/null} message]} {
        error "ngspice failed at VTUNE = $vtune V: $message (see $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(Error|ERROR).*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*} $text line]} {
        error "ngspice failed at VTUNE = $vtune V: $line"
    }
    return [tap_timing::delays [measure::read_table [file join $folder taps.txt] {v(out) v(vterm) v(trig) v(vdd)}]]
}

# Secant search
# The spacing falls as VTUNE rises. evaluate takes a VTUNE and returns the
# delays; the search stops at the tolerance or after the set number of steps.

proc tap_timing::search {evaluate first second} {
    variable target
    variable tolerance
    variable iterations
    set delays_a [{*}$evaluate $first]
    set error_a [expr {[tap_timing::mean_spacing $delays_a] - $target}]
    set delays_b [{*}$evaluate $second]
    set error_b [expr {[tap_timing::mean_spacing $delays_b] - $target}]
    set a $first
    set b $second
    for {set step 0} {$step < $iterations && abs($error_b) > $tolerance} {incr step} {
        if {$error_b == $error_a} {
            error "the spacing does not move with VTUNE between $a and $b V"
        }
        set next [expr {$b - $error_b * ($b - $a) / ($error_b - $error_a)}]
        set a $b
        set error_a $error_b
        set b $next
        set delays_b [{*}$evaluate $b]
        set error_b [expr {[tap_timing::mean_spacing $delays_b] - $target}]
    }
    if {abs($error_b) > $tolerance} {
        error "no VTUNE within [expr {$tolerance * 1e12}] ps of the target after $iterations steps (last $b V, [expr {$error_b * 1e12}] ps off)"
    }
    return [list $b $delays_b]
}

proc tap_timing::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set; this bench runs under signoff"
        }
    }
    set supply $env(SIGNOFF_VDD)
    lassign [tap_timing::search tap_timing::simulate [expr {0.5 * $supply}] [expr {0.7 * $supply}]] vtune delays
    set spacings [tap_timing::spacings $delays]
    set odd {}
    set even {}
    foreach spacing $spacings index {1 2 3 4 5 6 7 8 9} {
        lappend [expr {$index % 2 ? "odd" : "even"}] $spacing
    }
    measure::report vtune_v $vtune
    measure::report tune_margin_v [expr {min($vtune, $supply - $vtune)}]
    measure::report mean_tap_ps [expr {1e12 * [tap_timing::mean_spacing $delays]}]
    measure::report spacing_sigma_ps [expr {1e12 * [measure::sigma $spacings]}]
    measure::report odd_even_skew_ps [expr {1e12 * ([tcl::mathop::+ {*}$odd] / 5.0 - [tcl::mathop::+ {*}$even] / 4.0)}]
    measure::report first_tap_delay_ps [expr {1e12 * [lindex $delays 0]}]
}

if {[info script] eq $argv0} {
    if {[catch {tap_timing::main} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
