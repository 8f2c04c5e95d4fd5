# Crossings: each block's shortest bench at the crossing corners, outside CI
# tclsh benches/crossings.tcl OUT CORNER...

# One signoff sim, its output kept in log; a failed run is counted
proc run {log arguments} {
    global failures
    set failed [catch {exec signoff sim {*}$arguments 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    puts $output
    if {$failed} {
        incr failures
    }
    return $output
}

proc main {out corners} {
    global failures
    set failures 0
    file mkdir $out
    set search [run [file join $out search.txt] [list benches/crossings.toml tap_search --corner [join $corners ,] \
        -j [llength $corners] --out [file join $out search]]]
    foreach corner $corners {
        if {![regexp -line "^tap_search ${corner}: .*\\mvtune_v=(\[-0-9.eE+\]+)" $search -> vtune]} {
            puts "$corner: the search found no VTUNE, so its benches were not run"
            incr failures
            continue
        }
        run [file join $out $corner.txt] [list benches/crossings.toml impulse ppm_range powerdown wakeup \
            --corner $corner --at vtune_set=$vtune -j 4 --out [file join $out $corner]]
    }
    if {$failures > 0} {
        puts stderr "error: $failures of the crossing runs failed"
        exit 1
    }
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh benches/crossings.tcl OUT CORNER..."
    exit 2
}
main [lindex $argv 0] [lrange $argv 1 end]
