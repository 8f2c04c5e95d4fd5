# Tests of benches/measure.tcl

source [file join $root benches measure.tcl]

proc samples {from to step body} {
    set times {}
    set values {}
    for {set index 0} {$from + $index * $step <= $to + 1e-18} {incr index} {
        set t [expr {$from + $index * $step}]
        lappend times $t
        lappend values [expr $body]
    }
    return [list $times $values]
}

# Gaussian of height 0.1 V at 1 ns with sigma 50 ps, so its FWHM is 117.74 ps
lassign [samples 0 2e-9 1e-12 {0.1 * exp(-(($t - 1e-9) ** 2) / (2 * 50e-12 ** 2))}] gauss_times gauss

# Table reading

set cases [file join $root tests cases]
check read_good {
    set table [measure::read_table [file join $cases wave_good.txt] {v(a) v(b)}]
    list [measure::time_of $table] [measure::column $table v(a)]
} {{0 1e-9 2e-9} {0 0.5 1.0}}
check read_missing {fails {measure::read_table [file join $cases no_such_file.txt]} missing} failed
check read_short {fails {measure::read_table [file join $cases wave_short.txt]} {too few}} failed
check read_ragged {fails {measure::read_table [file join $cases wave_ragged.txt]} {values, not}} failed
check read_nan {fails {measure::read_table [file join $cases wave_nan.txt]} {not a number}} failed
check read_garbled {fails {measure::read_table [file join $cases wave_garbled.txt]} {not a number}} failed
check read_no_header {fails {measure::read_table [file join $cases wave_noheader.txt]} {no header}} failed
check read_backwards {fails {measure::read_table [file join $cases wave_backwards.txt]} {back in time}} failed
check read_absent_vector {fails {measure::read_table [file join $cases wave_good.txt] {v(c)}} {no vector v(c)}} failed

# Crossings: a 1 GHz sine rises through zero at 0, 1, 2 ns and falls at 0.5, 1.5 ns

lassign [samples 0 2.2e-9 1e-12 {sin(2 * 3.141592653589793 * 1e9 * $t + 1e-9)}] sine_times sine
check crossings_rise {
    set found [measure::crossings $sine_times $sine 0 rise]
    list [llength $found] [near [lindex $found 0] 1e-9 1e-3] [near [lindex $found 1] 2e-9 1e-3]
} {2 1 1}
check crossings_fall {
    set found [measure::crossings $sine_times $sine 0 fall]
    list [llength $found] [near [lindex $found 0] 0.5e-9 1e-3] [near [lindex $found 1] 1.5e-9 1e-3]
} {2 1 1}
check crossings_level {
    # sin = 0.5 first at 1/12 ns on the rise and at 5/12 ns on the fall
    list [near [lindex [measure::crossings $sine_times $sine 0.5 rise] 0] [expr {1e-9 / 12}] 1e-3] \
         [near [lindex [measure::crossings $sine_times $sine 0.5 fall] 0] [expr {5e-9 / 12}] 1e-3]
} {1 1}
check crossings_bad_direction {fails {measure::crossings {0 1} {0 1} 0.5 up} {rise, fall or both}} failed

# Extremum and pulse

check extremum_coarse {
    # 7 ps samples around a peak at 1 ns: the parabola finds it between samples
    lassign [samples 0 2e-9 7e-12 {0.1 * exp(-(($t - 1e-9) ** 2) / (2 * 50e-12 ** 2))}] times values
    lassign [measure::extremum $times $values 0 2e-9 1] value time
    list [near $value 0.1 1e-3] [near $time 1e-9 1e-3]
} {1 1}
check pulse_positive {
    lassign [measure::pulse $gauss_times $gauss 0 2e-9 1] peak at width
    list [near $peak 0.1 1e-3] [near $at 1e-9 1e-4] [near $width 117.74e-12 5e-3]
} {1 1 1}
check pulse_negative_on_baseline {
    set shifted {}
    foreach value $gauss {
        lappend shifted [expr {0.6 - $value}]
    }
    lassign [measure::pulse $gauss_times $shifted 0 2e-9 -1 0.6] peak at width
    list [near $peak -0.1 1e-3] [near $width 117.74e-12 5e-3]
} {1 1}
check pulse_wrong_sign {fails {measure::pulse $gauss_times $gauss 0 2e-9 -1} {no lobe}} failed
check pulse_cut_off {fails {measure::pulse $gauss_times $gauss 0.95e-9 2e-9 1} {half height}} failed
check pulse_empty_window {fails {measure::extremum $gauss_times $gauss 3e-9 4e-9 1} {no samples}} failed

# Integral and mean

check integral_constant {
    lassign [samples 0 4e-9 0.1e-9 {2.0}] times values
    near [measure::integral $times $values 1e-9 3e-9] 4e-9 1e-9
} 1
check integral_ramp_between_samples {
    # the integral of t from 0.15 to 0.85 ns is (0.85^2 - 0.15^2)/2 ns^2
    lassign [samples 0 1e-9 0.1e-9 {$t}] times values
    near [measure::integral $times $values 0.15e-9 0.85e-9] [expr {(0.85e-9 ** 2 - 0.15e-9 ** 2) / 2}] 1e-6
} 1
check integral_gaussian_area {
    # area of the Gaussian is 0.1 * sigma * sqrt(2 pi)
    near [measure::integral $gauss_times $gauss 0 2e-9] [expr {0.1 * 50e-12 * sqrt(2 * 3.141592653589793)}] 1e-4
} 1
check integral_empty {fails {measure::integral {0 1} {0 1} 1 1} empty} failed
check mean_energy {
    # 4 mA from 1.2 V for 100 ps in a 1 ns window is 0.48 pJ, a mean of 0.48 mW
    lassign [samples 0 1e-9 1e-12 {($t >= 0.2e-9 && $t < 0.3e-9) ? 4e-3 : 0.0}] times current
    set power [measure::product $current [lrepeat [llength $times] 1.2]]
    list [near [measure::integral $times $power 0 1e-9] 0.48e-12 0.02] [near [measure::mean $times $power 0 1e-9] 0.48e-3 0.02]
} {1 1}

# Worst of several, in both orders

check worst_min_both_orders {list [expr {[measure::worst min {82e-3 95e-3}] * 1000}] [expr {[measure::worst min {95e-3 82e-3}] * 1000}]} {82.0 82.0}
check worst_max_both_orders {list [measure::worst max {110 140}] [measure::worst max {140 110}]} {140 140}
check worst_empty {fails {measure::worst max {}} {no values}} failed
check worst_bad_kind {fails {measure::worst mean {1 2}} {min or max}} failed
check sigma_known {near [measure::sigma {98 100 102}] 2.0 1e-9} 1
check sigma_one_value {fails {measure::sigma {100}} {two values}} failed

# Settling: peaks rising to 100 mV and peaks falling to it

check settled_rising {
    measure::settled_at {10 20 30 40 50 60} {50e-3 80e-3 94e-3 96e-3 99e-3 100e-3} 0.05
} 40
check settled_falling {
    measure::settled_at {10 20 30 40 50 60} {150e-3 120e-3 106e-3 104e-3 101e-3 100e-3} 0.05
} 40
check settled_negative_pulses {
    measure::settled_at {10 20 30 40} {-50e-3 -97e-3 -99e-3 -100e-3} 0.05
} 20
check settled_dip_after_settling {
    # a late dip restarts the count
    measure::settled_at {10 20 30 40 50} {100e-3 100e-3 90e-3 100e-3 100e-3} 0.05
} 40
check settled_too_few {fails {measure::settled_at {10} {0.1} 0.05} {two pulses}} failed
check settled_to_given_final {
    # against its own last pulse (104 mV) the first would already count
    measure::settled_at {10 20 30 40} {99e-3 100e-3 103e-3 104e-3} 0.05 105e-3
} 20
check settled_never {fails {measure::settled_at {10 20 30} {90e-3 92e-3 94e-3} 0.05 100e-3} {from the final value}} failed
check settled_zero_final {fails {measure::settled_at {10 20} {0.1 0.1} 0.05 0.0} {final value is zero}} failed

# Printing

check report_value {measure::figure peak_mv 81.5} {peak_mv = 81.5}
check report_nan {fails {measure::figure peak_mv nan} {no finite value}} failed
check report_empty {fails {measure::figure peak_mv {}} {no finite value}} failed
