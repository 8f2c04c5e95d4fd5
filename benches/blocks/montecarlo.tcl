# Monte Carlo of delay_line or impulse_gen alone, with fixed seeds and the real tap loads

namespace eval montecarlo {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    variable supply 1.2
    variable vtune 0.516
    variable samples 30
    variable jobs 2
    variable group all
    variable ports
    array set ports {
        delay_line {TIN VTUNE PD TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 VBND VBPD VDD VSS}
        impulse_gen {A EN POL PD VBND VBPD PG NG VDD VSS}
    }
    # device groups of a split run, as patterns on the instance name
    variable groups
    array set groups {
        delay_line,starver {XMNS* XMPS*}
        delay_line,switch {XMNI* XMPI*}
        delay_line,static {XMNO* XMPO*}
        delay_line,buffer {XMNTA* XMPTA* XMNTB* XMPTB*}
        delay_line,stage {XMNS* XMPS* XMNI* XMPI* XMNO* XMPO*}
        delay_line,bias {XMNREP XMPREP XMNTUNE XMPTUNE XMPK* XMNPD XMPPD XMNCLAMP XMPCLAMP XMNDUMMY XMPDUMMY}
        impulse_gen,front {XMPF* XMNF* XMPD* XMND*}
        impulse_gen,width {XMPW* XMNW*}
        impulse_gen,output {XMPG* XMNG* XMPN* XMNN* XMPPT* XMNPT* XMPNT* XMNNT*}
    }
}

# Netlists
# A copy of a cell's netlist with mismatch switched off (mm_ok=0) on every
# device outside the group under test. Copies made with m share one draw, so
# the cells are kept at m=1.

proc montecarlo::matches {name patterns} {
    foreach pattern $patterns {
        if {[string match -nocase $pattern $name]} {
            return 1
        }
    }
    return 0
}

proc montecarlo::netlist {cell patterns target} {
    variable root
    variable ports
    set source [file join $root build xschem $cell.spice]
    if {![file exists $source]} {
        error "no netlist $source; run make netlist first"
    }
    set in [open $source]
    set text [read $in]
    close $in
    set lines [list ".subckt $cell $ports($cell)"]
    set devices 0
    set drawn 0
    foreach line [split $text \n] {
        if {[string match {\**} $line] || $line eq "" || $line eq ".end"} {
            continue
        }
        set name [lindex [split $line] 0]
        if {[string match -nocase XM* $name]} {
            incr devices
            if {[regexp { m=(\d+)} $line -> copies] && $copies != 1} {
                error "$cell: $name has m=$copies, whose copies would share one draw"
            }
            if {![montecarlo::matches $name $patterns]} {
                append line " mm_ok=0"
            } else {
                incr drawn
            }
        }
        lappend lines $line
    }
    if {$devices == 0} {
        error "$source holds no MOS device"
    }
    if {$drawn == 0} {
        error "$cell: no device matches the group {$patterns}"
    }
    lappend lines ".ends"
    set out [open $target w]
    puts $out [join $lines \n]
    close $out
}

# Decks

proc montecarlo::header {title seed} {
    variable models
    variable supply
    variable vtune
    return [list "* $title" \
        ".lib $models/cornerMOSlv.lib mos_tt_mismatch" \
        ".lib $models/cornerRES.lib res_typ_mismatch" \
        ".lib $models/cornerCAP.lib cap_typ_mismatch" \
        ".option seed=$seed method=gear reltol=1e-4" \
        ".temp 27" \
        ".param vsup=$supply vtune=$vtune"]
}

# The line driven through 50 ohm with 50 ps edges, every tap loaded by its
# impulse_gen (EN high), and the switch gates by the switch gate capacitance.
proc montecarlo::bench {polarity} {
    set lines [list "Vdd vdd 0 {vsup}" "Vddi vddi 0 {vsup}" "Vpd pd 0 0" \
        "Vtune vtsrc 0 {vtune}" "Rtune vtsrc vtune 1k" "Ven en 0 {vsup}" \
        "Rpol polsrc pol 1k" \
        "Vtrig src 0 pulse(0 {vsup} 0.2n 50p 50p 1.95n 4n)" "Rtrig src tin 50" \
        "Xline tin vtune pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 vbnd vbpd vdd 0 delay_line"]
    lappend lines $polarity
    for {set tap 1} {$tap <= 10} {incr tap} {
        lappend lines "Xig$tap tap$tap en pol pd vbnd vbpd pg$tap ng$tap vddi 0 impulse_gen" \
            "Cpg$tap pg$tap 0 200f" "Cng$tap ng$tap 0 100f"
    }
    return $lines
}

proc montecarlo::deck {block seed folder} {
    variable supply
    set lines [montecarlo::header "$block Monte Carlo, seed $seed" $seed]
    lappend lines ".include $folder/delay_line.spice" ".include $folder/impulse_gen.spice"
    set half [expr {$supply / 2.0}]
    switch -- $block {
        delay_line {
            lappend lines {*}[montecarlo::bench "Vpol polsrc 0 {vsup}"] ".control" "set num_threads=1" \
                "save [join [lmap tap {1 2 3 4 5 6 7 8 9 10} {string cat tap $tap}]]" "tran 2p 1.9n"
            for {set tap 1} {$tap <= 10} {incr tap} {
                lappend lines "meas tran t$tap when v(tap$tap)=$half rise=1"
            }
            lappend lines "echo taps \$&t1 \$&t2 \$&t3 \$&t4 \$&t5 \$&t6 \$&t7 \$&t8 \$&t9 \$&t10"
        }
        impulse_gen {
            # POL high for the first edge (PG pulses low), low for the second (NG pulses high)
            lappend lines {*}[montecarlo::bench "Vpol polsrc 0 pwl(0 {vsup} 3n {vsup} 3.05n 0)"] ".control" \
                "set num_threads=1" "tran 2p 5.9n"
            set names {}
            for {set tap 1} {$tap <= 10} {incr tap} {
                lappend lines "meas tran a$tap when v(tap$tap)=$half rise=1" \
                    "meas tran pg$tap when v(pg$tap)=$half fall=1" \
                    "meas tran b$tap when v(tap$tap)=$half rise=2" \
                    "meas tran ng$tap when v(ng$tap)=$half rise=1"
                lappend names "\$&a$tap \$&pg$tap \$&b$tap \$&ng$tap"
            }
            lappend lines "echo paths [join $names]"
        }
        default {
            error "the block must be delay_line or impulse_gen, not $block"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Statistics

proc montecarlo::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc montecarlo::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a standard deviation needs two values or more"
    }
    set mean [montecarlo::mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

proc montecarlo::odd_even_skew {spacings} {
    set odd {}
    set even {}
    set index 1
    foreach spacing $spacings {
        lappend [expr {$index % 2 ? "odd" : "even"}] $spacing
        incr index
    }
    return [expr {[montecarlo::mean $odd] - [montecarlo::mean $even]}]
}

# One sample's figures, in ps, from the line that the deck echoes
proc montecarlo::figures {block log} {
    switch -- $block {
        delay_line {
            if {![regexp -line {^taps (.*)$} $log -> values] || [llength $values] != 10} {
                error "no tap times in the log"
            }
            foreach value $values {
                if {![string is double -strict $value] || $value <= 0} {
                    error "a tap edge was not found ($values)"
                }
            }
            set spacings {}
            foreach early [lrange $values 0 end-1] late [lrange $values 1 end] {
                lappend spacings [expr {1e12 * ($late - $early)}]
            }
            return [list sigma [montecarlo::sigma $spacings] mean [montecarlo::mean $spacings] \
                skew [montecarlo::odd_even_skew $spacings] spacings $spacings]
        }
        impulse_gen {
            if {![regexp -line {^paths (.*)$} $log -> values] || [llength $values] != 40} {
                error "no path delays in the log"
            }
            set positive {}
            set negative {}
            foreach {a pg b ng} $values {
                foreach value [list $a $pg $b $ng] {
                    if {![string is double -strict $value] || $value <= 0} {
                        error "an edge was not found ($values)"
                    }
                }
                lappend positive [expr {1e12 * ($pg - $a)}]
                lappend negative [expr {1e12 * ($ng - $b)}]
            }
            return [list pg_sigma [montecarlo::sigma $positive] pg_mean [montecarlo::mean $positive] \
                ng_sigma [montecarlo::sigma $negative] ng_mean [montecarlo::mean $negative]]
        }
    }
}

# Runs
# At most jobs ngspice runs at once, each on one thread, over a fixed count
# of seeds from 1.

proc montecarlo::start {block seed} {
    variable root
    variable running
    set base [file join $root build mc $block]
    set folder [file join $base sample_$seed]
    file mkdir $folder
    set deck [file join $folder run.sp]
    set out [open $deck w]
    puts $out [montecarlo::deck $block $seed $base]
    close $out
    set pipe [open [list | env SPICE_USERINIT_DIR=[file join $root build spiceinit] ngspice -b $deck 2>@1] r]
    fconfigure $pipe -blocking 0
    set running($pipe) [list $seed $folder ""]
    fileevent $pipe readable [list montecarlo::collect $block $pipe]
}

proc montecarlo::collect {block pipe} {
    variable running
    variable results
    variable active
    lassign $running($pipe) seed folder log
    append log [read $pipe]
    if {![eof $pipe]} {
        set running($pipe) [list $seed $folder $log]
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    unset running($pipe)
    set out [open [file join $folder run.log] w]
    puts -nonewline $out $log
    close $out
    if {$status} {
        set results($seed) [list error "ngspice failed, see [file join $folder run.log]"]
    } elseif {[catch {montecarlo::figures $block $log} figures]} {
        set results($seed) [list error $figures]
    } else {
        set results($seed) $figures
    }
    incr active -1
}

proc montecarlo::run {block} {
    variable root
    variable samples
    variable jobs
    variable group
    variable groups
    variable results
    variable active
    set base [file join $root build mc $block]
    file mkdir $base
    foreach cell {delay_line impulse_gen} {
        set patterns {}
        if {$cell eq $block} {
            if {$group eq "all"} {
                set patterns *
            } elseif {[info exists groups($block,$group)]} {
                set patterns $groups($block,$group)
            } else {
                set known [lmap key [array names groups $block,*] {lindex [split $key ,] 1}]
                error "no group $group in $block; the groups are all [lsort $known]"
            }
        }
        montecarlo::netlist $cell $patterns [file join $base $cell.spice]
    }
    array unset results
    set active 0
    for {set seed 1} {$seed <= $samples} {incr seed} {
        while {$active >= $jobs} {
            vwait montecarlo::active
        }
        incr active
        montecarlo::start $block $seed
    }
    while {$active > 0} {
        vwait montecarlo::active
    }
    return [montecarlo::report $block]
}

# Report

proc montecarlo::report {block} {
    variable results
    variable samples
    variable group
    variable vtune
    puts "$block Monte Carlo, typical, VTUNE $vtune V, mismatch on $group, $samples seeds"
    set failed 0
    set worst {}
    set skews {}
    set sigmas {}
    switch -- $block {
        delay_line {
            puts [format "%4s %9s %9s %9s  %s" seed sigma_ps mean_ps skew_ps spacings_ps]
        }
        impulse_gen {
            puts [format "%4s %11s %10s %11s %10s" seed pg_sigma_ps pg_mean_ps ng_sigma_ps ng_mean_ps]
        }
    }
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set figures $results($seed)
        if {[lindex $figures 0] eq "error"} {
            puts [format "%4d error: %s" $seed [lindex $figures 1]]
            incr failed
            continue
        }
        array set figure $figures
        switch -- $block {
            delay_line {
                puts [format "%4d %9.2f %9.2f %9.2f  %s" $seed $figure(sigma) $figure(mean) $figure(skew) \
                    [join [lmap value $figure(spacings) {format %.1f $value}]]]
                lappend sigmas $figure(sigma)
                lappend skews $figure(skew)
            }
            impulse_gen {
                puts [format "%4d %11.2f %10.1f %11.2f %10.1f" $seed $figure(pg_sigma) $figure(pg_mean) \
                    $figure(ng_sigma) $figure(ng_mean)]
                lappend sigmas [expr {max($figure(pg_sigma), $figure(ng_sigma))}]
            }
        }
    }
    if {[llength $sigmas] > 0} {
        puts [format "sigma over parts: %.2f to %.2f ps, rms %.2f ps" [tcl::mathfunc::min {*}$sigmas] \
            [tcl::mathfunc::max {*}$sigmas] [expr {sqrt([montecarlo::mean [lmap s $sigmas {expr {$s * $s}}]])}]]
    }
    if {[llength $skews] > 1} {
        puts [format "odd-even skew over parts: mean %.2f ps, sigma %.2f ps, %d of %d negative" \
            [montecarlo::mean $skews] [montecarlo::sigma $skews] \
            [llength [lsearch -all -inline -not [lmap s $skews {expr {$s < 0}}] 0]] [llength $skews]]
    }
    if {$failed > 0} {
        puts "error: $failed of $samples samples failed"
        return 1
    }
    return 0
}

# Entry

proc montecarlo::main {arguments} {
    variable samples
    variable jobs
    variable group
    variable vtune
    set usage "usage: tclsh benches/blocks/montecarlo.tcl delay_line|impulse_gen ?-samples N? ?-jobs N? ?-group NAME? ?-vtune V?"
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        error $usage
    }
    set block [lindex $arguments 0]
    if {$block ni {delay_line impulse_gen}} {
        error $usage
    }
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            -samples - -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "$option takes a count, not $value"
                }
                set [string range $option 1 end] $value
            }
            -vtune {
                if {![string is double -strict $value]} {
                    error "-vtune takes a voltage, not $value"
                }
                set vtune $value
            }
            -group {
                set group $value
            }
            default {
                error $usage
            }
        }
    }
    return [montecarlo::run $block]
}

if {[info script] eq $argv0} {
    if {[catch {montecarlo::main $argv} status]} {
        puts stderr "error: $status"
        exit 2
    }
    exit $status
}
