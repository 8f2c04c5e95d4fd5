# Tap timing: the ten tap delays at each corner's 100 ps setting, and the search that finds it

source [file join [file dirname [info script]] measure.tcl]

namespace eval tap_timing {
    variable target 100e-12
    variable tolerance 0.3e-12
    # a crossing far from its table value took seven steps and more
    variable iterations 10
    # first VTUNE of a search with no table value, as a share of VDD, and the
    # gap to its partner; the spacing moves about 11 ps for 20 mV at typical
    variable start 0.47
    variable step 0.02
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Tap delays
# The ten delays from TRIG to each pulse's leading half-height crossing, tap 1
# first, for each VTUNE value i of a run: the odd taps fire in period 3i + 1
# and the even taps in period 3i + 2, period 3i firing none. The leading edge
# is set by the switch turning on, while the peak of a flat-topped pulse
# wanders with its width, so the edge is the better mark.

# The last rise through half the lobe's own height before its peak. The lobe
# lies above 40% of the period's highest pulse from begin to end, and a lower
# lobe crosses its own half height before begin.
proc tap_timing::leading_edge {times values begin end} {
    lassign [measure::extremum $times $values $begin $end 1] height peak_time
    lassign [measure::window $times $values [expr {$begin - 100e-12}] $peak_time] span samples
    set crossing [lindex [measure::crossings $span $samples [expr {$height / 2.0}] rise] end]
    if {$crossing eq ""} {
        error "the pulse at [format %.4g $peak_time] s does not rise through half its height within 100 ps before the 40% level"
    }
    return $crossing
}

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
            lappend found [tap_timing::leading_edge $times $values $begin $time]
            set inside 0
        }
    }
    if {[llength $found] != $count} {
        error "found [llength $found] pulses above 40% of the highest between [format %.4g $from] and [format %.4g $to] s, not $count"
    }
    return $found
}

proc tap_timing::delays {table count} {
    set times [measure::time_of $table]
    set line [measure::difference [measure::column $table v(out)] [measure::column $table v(vterm)]]
    set half [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]
    set triggers [measure::crossings $times [measure::column $table v(trig)] $half rise]
    if {[llength $triggers] < 3 * $count} {
        error "found [llength $triggers] trigger edges, not [expr {3 * $count}]"
    }
    set period [expr {[lindex $triggers 1] - [lindex $triggers 0]}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set merged {}
        set odd_start [lindex $triggers [expr {3 * $index + 1}]]
        set even_start [lindex $triggers [expr {3 * $index + 2}]]
        set odd [tap_timing::peaks $times $line $odd_start [expr {$odd_start + $period}] 5]
        set even [tap_timing::peaks $times $line $even_start [expr {$even_start + $period}] 5]
        foreach first $odd second $even {
            lappend merged [expr {$first - $odd_start}] [expr {$second - $even_start}]
        }
        lappend result $merged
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

proc tap_timing::odd_even_skew {spacings} {
    set odd {}
    set even {}
    foreach spacing $spacings index {1 2 3 4 5 6 7 8 9} {
        lappend [expr {$index % 2 ? "odd" : "even"}] $spacing
    }
    return [expr {[tcl::mathop::+ {*}$odd] / double([llength $odd]) - [tcl::mathop::+ {*}$even] / double([llength $even])}]
}

# Figures of one run of benches/tap_timing.sp, as a list of name and value
proc tap_timing::figures {table} {
    set vtune [lindex [measure::column $table v(vtune_src)] 0]
    set supply [lindex [measure::column $table v(vdd)] 0]
    if {$vtune <= 0} {
        error "VTUNE is [format %.4g $vtune] V: the tuning table has no value for this condition, and the bench sets no vtune_set"
    }
    set delays [lindex [tap_timing::delays $table 1] 0]
    set spacings [tap_timing::spacings $delays]
    return [list mean_tap_ps [expr {1e12 * [tap_timing::mean_spacing $delays]}] \
        first_tap_delay_ps [expr {1e12 * [lindex $delays 0]}] \
        spacing_sigma_ps [expr {1e12 * [measure::sigma $spacings]}] \
        odd_even_skew_ps [expr {1e12 * [tap_timing::odd_even_skew $spacings]}] \
        vtune_v $vtune tune_margin_v [expr {min($vtune, $supply - $vtune)}]]
}

# Core taps
# benches/tap_mismatch.sp fires every tap positive in period 1, each source
# into its own load, so each tap's delay is read on its own output t1 to t10:
# the leading half-height crossing of its pulse, from the trigger edge.

proc tap_timing::core_delays {table} {
    set times [measure::time_of $table]
    set triggers [measure::crossings $times [measure::column $table v(trig)] \
        [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}] rise]
    if {[llength $triggers] < 2} {
        error "found [llength $triggers] trigger edges, not 2"
    }
    set start [lindex $triggers 1]
    set end [expr {$start + [lindex $triggers 1] - [lindex $triggers 0]}]
    set delays {}
    for {set tap 1} {$tap <= 10} {incr tap} {
        set line [measure::difference [measure::column $table v(t$tap)] [measure::column $table v(vterm)]]
        lassign [measure::pulse $times $line $start $end 1] peak at width left
        lappend delays [expr {$left - $start}]
    }
    return $delays
}

proc tap_timing::core_figures {table} {
    set delays [tap_timing::core_delays $table]
    set spacings [tap_timing::spacings $delays]
    return [list core_spacing_ps [expr {1e12 * [tap_timing::mean_spacing $delays]}] \
        spacing_sigma_ps [expr {1e12 * [measure::sigma $spacings]}] \
        odd_even_skew_ps [expr {1e12 * [tap_timing::odd_even_skew $spacings]}] \
        vtune_v [lindex [measure::column $table v(vtune_src)] 0]]
}

# One transient of benches/tap_timing.sp at a VTUNE of the search's choosing,
# through the corner's models and cells
proc tap_timing::simulate {vtunes} {
    global env
    variable root
    if {[llength $vtunes] != 1} {
        error "one transient takes one VTUNE value, not [llength $vtunes]"
    }
    set vtune [lindex $vtunes 0]
    set folder $env(SIGNOFF_DIR)
    set handle [open [file join $root benches tap_timing.sp]]
    set lines [lrange [split [string trimright [read $handle]] "\n"] 1 end]
    close $handle
    set deck [list "* tap search at VTUNE = $vtune V" ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
    foreach line $lines {
        if {[regexp {^\.include\s+(\S+)$} $line -> name]} {
            set line ".include \"[file join $root benches $name]\""
        } elseif {$line eq ".end"} {
            lappend deck ".param vtune_set=$vtune"
        }
        lappend deck $line
    }
    set path [file join $folder taps.sp]
    set handle [open $path w]
    puts $handle [join $deck "\n"]
    close $handle
    file delete [file join $folder taps.txt]
    set log [file join $folder taps.log]
    # ngspice writes taps.txt in its working folder
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path < /dev/null > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed at VTUNE = $vtune V: $message (see $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(Error|ERROR).*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*} $text line]} {
        error "ngspice failed at VTUNE = $vtune V: $line"
    }
    return [tap_timing::delays [measure::read_table [file join $folder taps.txt] {v(out) v(vterm) v(trig) v(vdd)}] 1]
}

# Each step of a search, on standard error for the command's log
proc tap_timing::progress {vtune error} {
    puts stderr [format "VTUNE %.5f V: mean spacing %+.2f ps from the target" $vtune [expr {$error * 1e12}]]
}

# Search
# Secant steps on the mean spacing, one transient a step, from start and a
# partner step above it. Each step's value is run, so the answer's spacing is
# always a measured one. A step that would leave the range from low to high
# goes halfway to the bound instead, since the spacing flattens far from its
# target and a secant there can land outside the supply.

proc tap_timing::search {evaluate start {low ""} {high ""}} {
    variable target
    variable tolerance
    variable iterations
    variable step
    set a $start
    set delays [lindex [{*}$evaluate [list $a]] 0]
    set error_a [expr {[tap_timing::mean_spacing $delays] - $target}]
    tap_timing::progress $a $error_a
    if {abs($error_a) <= $tolerance} {
        return [list $a $delays]
    }
    set b [expr {$start + $step}]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set delays [lindex [{*}$evaluate [list $b]] 0]
        set error_b [expr {[tap_timing::mean_spacing $delays] - $target}]
        tap_timing::progress $b $error_b
        if {abs($error_b) <= $tolerance} {
            return [list $b $delays]
        }
        if {$error_b == $error_a} {
            error "the spacing does not move with VTUNE between $a and $b V"
        }
        set next [expr {$b - $error_b * ($b - $a) / ($error_b - $error_a)}]
        if {$low ne "" && $next < $low} {
            set next [expr {($b + $low) / 2.0}]
        } elseif {$high ne "" && $next > $high} {
            set next [expr {($b + $high) / 2.0}]
        }
        set a $b
        set error_a $error_b
        set b $next
    }
    error "no VTUNE within [expr {$tolerance * 1e12}] ps of the target after $iterations steps (last $a V, [format %.2f [expr {$error_a * 1e12}]] ps off)"
}

# Tuning table
# Corners come from the locked limits, with their supply and temperature; the
# values come from the printed figures of the tap_search bench, one line a
# corner as signoff sim prints them ("tap_search CORNER: vtune_v=...").

proc tap_timing::corners {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set corners {}
    foreach block [lrange [regexp -all -inline -line -indices {^\[\[corner\]\]} $text] 0 end] {
        set from [lindex $block 1]
        set rest [string range $text $from end]
        set next [string first "\n\[" $rest 1]
        set body [expr {$next < 0 ? $rest : [string range $rest 0 $next]}]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $body -> name] ||
            ![regexp -line {^vdd\s*=\s*([-0-9.eE+]+)} $body -> vdd] ||
            ![regexp -line {^temp\s*=\s*([-0-9.eE+]+)} $body -> temperature]} {
            error "a corner in $path lacks its name, vdd or temp"
        }
        lappend corners $name $vdd $temperature
    }
    if {[llength $corners] == 0} {
        error "no corners in $path"
    }
    return $corners
}

proc tap_timing::table {limits results} {
    set handle [open $results]
    set text [read $handle]
    close $handle
    set corners [tap_timing::corners $limits]
    set values {}
    set choices {}
    set pairs {}
    foreach {name vdd temperature} $corners {
        if {![regexp -line "^tap_search ${name}(?: \\S+)*: .*\\mvtune_v=(\[-0-9.eE+\]+)" $text -> vtune]} {
            error "no tap_search result for corner $name in $results"
        }
        if {"$vdd $temperature" in $pairs} {
            error "corner $name shares its supply and temperature with another corner, so a table keyed on them cannot tell them apart"
        }
        lappend pairs "$vdd $temperature"
        lappend values "vtune_$name=$vtune"
        set temperature_test [expr {$temperature < 0 ? "abs(temper + [expr {-$temperature}]) < 0.1" : "abs(temper - $temperature) < 0.1"}]
        lappend choices "+ : abs(vdd - $vdd) < 1m && $temperature_test ? vtune_$name"
    }
    set lines [list "* Generated by benches/tap_timing.tcl (make tune); do not edit." \
        "* VTUNE of each corner's 100 ps setting, picked by the corner's supply and" \
        "* temperature. Any other condition sets vtune_set; without it VTUNE is 0 V" \
        "* and no tap fires." \
        ".param [join $values { }]" ".param vtune_set=0" \
        "BVTUNE vtune_src 0 V=\{vtune_set > 0 ? vtune_set" {*}$choices "+ : 0\}" \
        "RVTUNE vtune_src vtune 1k"]
    return [join $lines "\n"]
}

# Starting value of a search: the table's value for the corner, or else for
# the locked corner of the same supply and temperature, which is the value
# that the decks' own source picks there (a crossing shares slow_hot's pair)
proc tap_timing::table_value {corner {vdd ""} {temperature ""} {limits ""}} {
    variable root
    set path [file join $root benches tuning.inc]
    if {![file exists $path]} {
        return ""
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set names [list $corner]
    if {$vdd ne "" && $limits ne ""} {
        foreach {name supply temp} [tap_timing::corners $limits] {
            if {abs($supply - $vdd) < 1e-3 && abs($temp - $temperature) < 0.1} {
                lappend names $name
            }
        }
    }
    foreach name $names {
        if {[regexp "\\mvtune_$name=(\[0-9.eE+-\]+)" $text -> value]} {
            return $value
        }
    }
    return ""
}

# Entry
# measure WAVEFORM: figures of one run of benches/tap_timing.sp;
# core WAVEFORM: figures of one run of benches/tap_mismatch.sp;
# search: the command bench of make tune;
# table LIMITS RESULTS: the tuning table, printed.

proc tap_timing::main {mode args} {
    global env
    variable start
    variable root
    switch -- $mode {
        measure {
            if {[llength $args] != 1} {
                error "measure takes the waveform file"
            }
            set table [measure::read_table [lindex $args 0] {v(out) v(vterm) v(trig) v(vdd) v(vtune_src)}]
            foreach {name value} [tap_timing::figures $table] {
                measure::report $name $value
            }
        }
        core {
            if {[llength $args] != 1} {
                error "core takes the waveform file"
            }
            set names {v(vterm) v(trig) v(vdd) v(vtune_src)}
            for {set tap 1} {$tap <= 10} {incr tap} {
                lappend names v(t$tap)
            }
            foreach {name value} [tap_timing::core_figures [measure::read_table [lindex $args 0] $names]] {
                measure::report $name $value
            }
        }
        search {
            foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
                if {![info exists env($name)]} {
                    error "$name is not set; this bench runs under signoff"
                }
            }
            set supply $env(SIGNOFF_VDD)
            set first [tap_timing::table_value $env(SIGNOFF_CORNER) $supply $env(SIGNOFF_TEMP) \
                [file join $root signoff artpulse.limits.toml]]
            if {$first eq ""} {
                set first [expr {$start * $supply}]
            }
            lassign [tap_timing::search tap_timing::simulate $first 0.0 $supply] vtune delays
            measure::report vtune_v $vtune
            measure::report mean_tap_ps [expr {1e12 * [tap_timing::mean_spacing $delays]}]
            measure::report tune_margin_v [expr {min($vtune, $supply - $vtune)}]
        }
        table {
            if {[llength $args] != 2} {
                error "table takes the limits file and the search results"
            }
            puts [tap_timing::table {*}$args]
        }
        default {
            error "mode must be measure, core, search or table, not $mode"
        }
    }
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh benches/tap_timing.tcl measure WAVEFORM | core WAVEFORM | search | table LIMITS RESULTS"
        exit 2
    }
    if {[catch {tap_timing::main {*}$argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
