# Tests of the make targets' answer to bad names: a clear message, a non-zero
# exit and no figure

proc make_fails {arguments words} {
    global root
    set failed [catch {exec make -s -C $root {*}$arguments 2>@1} output]
    set figures [regexp -line {^\w+ = [-+0-9.]} $output]
    return [list $failed [string match -nocase *$words* $output] $figures]
}

check make_unknown_bench {make_fails {sim BENCH=nokit CORNER=typical} {no bench nokit}} {1 1 0}
check make_unknown_corner {make_fails {sim BENCH=impulse CORNER=nokit} {no corner nokit}} {1 1 0}
check make_no_bench {make_fails {sim} {name the bench}} {1 1 0}
