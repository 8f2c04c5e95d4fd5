# Tests of the operating-point guesses

source [file join $root benches nodeset.tcl]

proc nodeset_case {name} {
    global root
    return [file join $root tests cases $name]
}

proc nodeset_of {dump} {
    lassign [nodeset::shared_nets [list [nodeset_case bench_shared.inc]]] words fixed
    return [nodeset::lines [nodeset::read_dump [nodeset_case $dump]] $words $fixed]
}

check nodeset_fractions {
    # the first row, as fractions of VDD; xdut.a is 0.6 V there, 0.61 V later,
    # and the line's far end is left out
    nodeset_of op_dump_good.txt
} {{.nodeset v(refdiode)={0.60000*vdd}} {.nodeset v(vdd)={1.00000*vdd}} {.nodeset v(xdut.a)={0.50000*vdd}}}
check nodeset_ic_nodes {
    # both .ic nodes, one on a continuation line, are left to the .ic
    lindex [nodeset::shared_nets [list [nodeset_case bench_shared.inc]]] 1
} {xdut.x1.qb xdut.x1.q}
check nodeset_garbled {fails {nodeset_of op_dump_garbled.txt} {not a number}} failed
check nodeset_no_vdd {fails {nodeset_of op_dump_novdd.txt} {no positive vdd}} failed
check nodeset_missing {fails {nodeset_of op_dump_none.txt} {missing}} failed
check nodeset_ragged {fails {nodeset_of op_dump_ragged.txt} {values, not}} failed
