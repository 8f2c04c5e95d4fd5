# Tap-to-gate delay spread of impulse_gen: tclsh benches/blocks/impulse_gen_mc.tcl ?SAMPLES? ?JOBS? ?FIRST?
# Runs benches/blocks/impulse_gen_mc.sp once a seed (FIRST onwards, 1 by default) under build/mc/impulse_gen_paths

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set samples [expr {$argc > 0 ? [lindex $argv 0] : 30}]
set jobs [expr {$argc > 1 ? [lindex $argv 1] : 2}]
set first [expr {$argc > 2 ? [lindex $argv 2] : 1}]
set folder [file join $root build mc impulse_gen_paths]
file mkdir $folder
set handle [open [file join $root benches blocks impulse_gen_mc.sp]]
set template [read $handle]
close $handle

proc sigma {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list [expr {sqrt($sum / ([llength $values] - 1))}] $mean]
}

proc start {seed} {
    global root folder template running
    set deck [file join $folder seed_$seed.sp]
    set out [open $deck w]
    puts $out [string map [list "seed=1 " "seed=$seed "] $template]
    close $out
    set pipe [open [list | env SPICE_USERINIT_DIR=[file join $root build spiceinit] ngspice -b $deck 2>@1] r]
    fconfigure $pipe -blocking 0
    set running($pipe) [list $seed ""]
    fileevent $pipe readable [list collect $pipe]
}

proc collect {pipe} {
    global running results active
    lassign $running($pipe) seed log
    append log [read $pipe]
    if {![eof $pipe]} {
        set running($pipe) [list $seed $log]
        return
    }
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    unset running($pipe)
    set out [open [file join $::folder seed_$seed.log] w]
    puts -nonewline $out $log
    close $out
    if {![regexp -line {^delays (.*)$} $log -> values] || [llength $values] != 20
            || [llength [lsearch -all -not -regexp $values {^[0-9.eE+-]+$}]] > 0} {
        set results($seed) error
    } else {
        set results($seed) $values
    }
    incr active -1
}

cd $root
set active 0
for {set seed $first} {$seed < $first + $samples} {incr seed} {
    while {$active >= $jobs} {
        vwait active
    }
    incr active
    start $seed
}
while {$active > 0} {
    vwait active
}

puts [format "%4s %11s %10s %11s %10s" seed pg_sigma_ps pg_mean_ps ng_sigma_ps ng_mean_ps]
set all {}
foreach seed [lsort -integer [array names results]] {
    if {$results($seed) eq "error"} {
        puts [format "%4d error: an edge was not found" $seed]
        continue
    }
    set pg {}
    set ng {}
    foreach {pgdelay ngdelay} $results($seed) {
        lappend pg [expr {1e12 * $pgdelay}]
        lappend ng [expr {1e12 * $ngdelay}]
    }
    lassign [sigma $pg] pg_sigma pg_mean
    lassign [sigma $ng] ng_sigma ng_mean
    lappend all $pg_sigma $ng_sigma
    puts [format "%4d %11.3f %10.2f %11.3f %10.2f" $seed $pg_sigma $pg_mean $ng_sigma $ng_mean]
}
if {[llength $all] > 0} {
    set rms [expr {sqrt([tcl::mathop::+ {*}[lmap value $all {expr {$value ** 2}}]] / [llength $all])}]
    puts [format "rms %.3f ps, largest %.3f ps over %d sets of ten paths" $rms [tcl::mathfunc::max {*}$all] [llength $all]]
}
