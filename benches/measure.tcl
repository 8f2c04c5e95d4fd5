# Waveform measurements shared by the artpulse benches

namespace eval measure {}

# Table reading
# A table is what ngspice's wrdata writes with wr_singlescale and wr_vecnames:
# one header line of names, then rows of numbers, the first column being time.

proc measure::read_table {path {wanted {}}} {
    if {![file exists $path]} {
        error "waveform file $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "waveform file $path holds [llength $lines] lines, too few for a waveform"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "waveform file $path has no header line of vector names"
    }
    foreach name $wanted {
        if {$name ni $names} {
            error "waveform file $path has no vector $name (it has: $names)"
        }
    }

    set count [llength $names]
    set columns [lrepeat $count {}]
    set number 1
    set last -inf
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "waveform file $path line $number has [llength $words] values, not $count"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "waveform file $path line $number holds '$word', not a number"
            }
        }
        set time [lindex $words 0]
        if {$time < $last} {
            error "waveform file $path line $number goes back in time"
        }
        set last $time
        for {set index 0} {$index < $count} {incr index} {
            lset columns $index end+1 [lindex $words $index]
        }
    }

    set table [dict create names $names]
    foreach name $names column $columns {
        dict set table column $name $column
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table column $name]} {
        error "no vector $name in the waveform (it has: [dict get $table names])"
    }
    return [dict get $table column $name]
}

proc measure::time_of {table} {
    return [measure::column $table [lindex [dict get $table names] 0]]
}

proc measure::difference {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# Crossings
# Linear interpolation between samples; direction is rise, fall or both.

proc measure::crossings {times values level {direction rise}} {
    if {$direction ni {rise fall both}} {
        error "crossing direction must be rise, fall or both, not $direction"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous < $level && $value >= $level}]
        set falling [expr {$previous > $level && $value <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            lappend found [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# Window
# The samples with from <= t <= to, as a pair of lists.

proc measure::window {times values from to} {
    set first [lsearch -sorted -real -bisect $times $from]
    if {$first < 0} {
        set first 0
    } elseif {[lindex $times $first] < $from} {
        incr first
    }
    set last [lsearch -sorted -real -bisect $times $to]
    if {$last < $first} {
        return [list {} {}]
    }
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

# Extremum
# sign +1 gives the maximum, -1 the minimum. Returns {value time}, with the
# time refined by a parabola through the sample and its neighbours.

proc measure::extremum {times values from to sign} {
    lassign [measure::window $times $values $from $to] span samples
    if {[llength $samples] == 0} {
        error "no samples between [format %.4g $from] and [format %.4g $to] s"
    }
    set best 0
    set index 0
    foreach value $samples {
        if {$sign * $value > $sign * [lindex $samples $best]} {
            set best $index
        }
        incr index
    }
    set value [lindex $samples $best]
    set time [lindex $span $best]
    if {$best > 0 && $best < [llength $samples] - 1} {
        lassign [lrange $span [expr {$best - 1}] [expr {$best + 1}]] t0 t1 t2
        lassign [lrange $samples [expr {$best - 1}] [expr {$best + 1}]] v0 v1 v2
        set d0 [expr {$t0 - $t1}]
        set d2 [expr {$t2 - $t1}]
        set denominator [expr {$d0 * $d2 * ($d2 - $d0)}]
        if {$denominator != 0} {
            set a [expr {(($v2 - $v1) * $d0 - ($v0 - $v1) * $d2) / $denominator}]
            set b [expr {(($v0 - $v1) * $d2 * $d2 - ($v2 - $v1) * $d0 * $d0) / $denominator}]
            if {$sign * $a < 0} {
                set shift [expr {-$b / (2.0 * $a)}]
                if {$shift > $d0 && $shift < $d2} {
                    set time [expr {$t1 + $shift}]
                    set value [expr {$v1 + $b * $shift + $a * $shift * $shift}]
                }
            }
        }
    }
    return [list $value $time]
}

# Pulse
# The lobe of sign sign around the extremum in [from, to], measured from the
# baseline base: {peak peak_time width left right}. left and right are where
# the lobe crosses half its height, so width is the FWHM.

proc measure::pulse {times values from to sign {base 0.0}} {
    set shifted {}
    foreach value $values {
        lappend shifted [expr {$sign * ($value - $base)}]
    }
    lassign [measure::extremum $times $shifted $from $to 1] height peak_time
    if {$height <= 0} {
        error "no lobe of sign $sign between [format %.4g $from] and [format %.4g $to] s"
    }
    set half [expr {$height / 2.0}]
    lassign [measure::window $times $shifted $from $peak_time] before_times before
    lassign [measure::window $times $shifted $peak_time $to] after_times after
    set left [lindex [measure::crossings $before_times $before $half rise] end]
    set right [lindex [measure::crossings $after_times $after $half fall] 0]
    if {$left eq "" || $right eq ""} {
        error "the lobe at [format %.4g $peak_time] s does not fall to half height inside the window"
    }
    return [list [expr {$sign * $height}] $peak_time [expr {$right - $left}] $left $right]
}

# Integral and mean
# Trapezoids over [from, to], with the ends interpolated.

proc measure::value_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        if {$time < [lindex $times 0] || $time > [lindex $times end]} {
            error "time [format %.4g $time] s is outside the waveform"
        }
        return [lindex $values [expr {$index < 0 ? 0 : $index}]]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

proc measure::integral {times values from to} {
    if {$to <= $from} {
        error "integral window [format %.4g $from] to [format %.4g $to] s is empty"
    }
    set start [measure::value_at $times $values $from]
    set end [measure::value_at $times $values $to]
    lassign [measure::window $times $values $from $to] span samples
    set span [list $from {*}$span $to]
    set samples [list $start {*}$samples $end]
    set sum 0.0
    set previous_time [lindex $span 0]
    set previous [lindex $samples 0]
    foreach time [lrange $span 1 end] value [lrange $samples 1 end] {
        set sum [expr {$sum + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    return $sum
}

proc measure::mean {times values from to} {
    return [expr {[measure::integral $times $values $from $to] / ($to - $from)}]
}

proc measure::product {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a * $b}]
    }
    return $result
}

# Worst of several
# kind is min or max; the list may come in any order.

proc measure::worst {kind values} {
    if {[llength $values] == 0} {
        error "no values to take the $kind of"
    }
    if {$kind ni {min max}} {
        error "worst takes min or max, not $kind"
    }
    return [tcl::mathfunc::$kind {*}$values]
}

proc measure::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a standard deviation needs two values or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Settling
# times and peaks are one entry a pulse. The result is the time of the first
# pulse from which every later peak lies within tolerance of the last one.

proc measure::settled_at {times peaks tolerance {final {}}} {
    if {[llength $peaks] < 2 || [llength $times] != [llength $peaks]} {
        error "settling needs two pulses or more, each with its time"
    }
    if {$final eq ""} {
        set final [lindex $peaks end]
    }
    if {$final == 0} {
        error "the final value is zero, so there is nothing to settle to"
    }
    set settled ""
    for {set index [expr {[llength $peaks] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $peaks $index] - $final) > $tolerance * abs($final)} {
            break
        }
        set settled [lindex $times $index]
    }
    if {$settled eq ""} {
        error [format "the last pulse, %.4g, is %.2f%% from the final value %.4g" [lindex $peaks end] \
            [expr {100.0 * ([lindex $peaks end] - $final) / $final}] $final]
    }
    return $settled
}

# Printing
# A figure is printed as 'name = value' for the sign-off; a value that is not
# a finite number stops the script instead.

proc measure::figure {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "figure $name has no finite value ($value)"
    }
    return [format "%s = %.6g" $name $value]
}

proc measure::report {name value} {
    puts [measure::figure $name $value]
}

# Command line
# Runs command with the script's arguments; a wrong count or any error stops
# the script with a message and a non-zero exit, before a figure is printed.

proc measure::main {arguments count usage command} {
    if {[llength $arguments] != $count} {
        puts stderr "usage: $usage"
        exit 2
    }
    if {[catch {{*}$command {*}$arguments} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
