# Layout of delay_line, drawn by batch Magic with the kit's device generators.
# Device sizes come from the schematic's netlist, so a resize there redraws here.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set netlist $root/build/xschem/delay_line.spice
set outdir $root/build/layout

source $here/geometry.tcl

# Device sizes

set sizes [read_sizes $netlist]
set stages 11
check_stages $sizes $stages

set starver_n [dict get $sizes MNS1]
set starver_p [dict get $sizes MPS1]
set keeper    [dict get $sizes MPK1]
set switch_n  [dict get $sizes MNI1]
set switch_p  [dict get $sizes MPI1]
set static_n  [dict get $sizes MNO1]
set static_p  [dict get $sizes MPO1]
set buffer_an [dict get $sizes MNTA1]
set buffer_ap [dict get $sizes MPTA1]
set buffer_bn [dict get $sizes MNTB1]
set buffer_bp [dict get $sizes MPTB1]
set replica_n [dict get $sizes MNREP]
set replica_p [dict get $sizes MPREP]
set load_n    [dict get $sizes MNDUMMY]
set load_p    [dict get $sizes MPDUMMY]
set pd_n      [dict get $sizes MNPD]
set pd_p      [dict get $sizes MPPD]
set clamp_n   [dict get $sizes MNCLAMP]
set clamp_p   [dict get $sizes MPCLAMP]
set tune_n    [dict get $sizes MNTUNE]
set tune_p    [dict get $sizes MPTUNE]
set cap_bnd   [dict get $sizes CBND]
set cap_bpd   [dict get $sizes CBPD]

# Each stage's starver is drawn as two halves, one in its own column and one in
# the mirrored column, so every stage has its centroid on the array's centre.
foreach dev [list $starver_n $starver_p] {
    if {[dict get $dev ng] % 2 != 0 || [dict get $dev ng] > 4} {
        error "starvers need 2 or 4 fingers to split into two halves"
    }
}
foreach dev [list $switch_n $switch_p $static_n $static_p $buffer_an $buffer_ap \
                 $buffer_bn $buffer_bp $keeper $replica_n $replica_p] {
    if {[dict get $dev ng] > 2} {error "logic devices are drawn with at most 2 fingers"}
}

# Vertical plan, bottom to top

set y(bnd0)   0.20
set y(sn0)    0.60
set y(sn1)    [snap [expr {$y(sn0) + [finger $starver_n]}]]
set y(vss0)   [snap [expr {$y(sn1) + 0.5}]]
set y(vss1)   [snap [expr {$y(vss0) + 1.0}]]
set y(nn0)    [snap [expr {$y(vss1) + 0.4}]]
set y(nn1)    [snap [expr {$y(nn0) + 0.26}]]
set wn_max [max_finger [list $switch_n $static_n $buffer_an $buffer_bn $load_n $pd_n $clamp_n $tune_n]]
set wp_max [max_finger [list $keeper $switch_p $static_p $buffer_ap $buffer_bp $load_p $pd_p $clamp_p $tune_p]]
set y(nt) [snap [expr {max($y(vss1) + 0.45 + $wn_max, $y(nn1) + 0.25 + [finger $switch_n])}]]
set y(1)  [snap [expr {$y(nt) + 0.66}]]
set y(2)  [snap [expr {$y(1) + 0.5}]]
set y(3)  [snap [expr {$y(2) + 0.56}]]
set y(pb) [snap [expr {$y(3) + 0.66}]]
set y(pt) [snap [expr {$y(pb) + $wp_max}]]
set y(np0)  [snap [expr {$y(pt) + 0.3}]]
set y(np1)  [snap [expr {$y(np0) + 0.26}]]
set y(vdd0) [snap [expr {$y(np1) + 0.36}]]
set y(vdd1) [snap [expr {$y(vdd0) + 1.0}]]
set y(sp0)  [snap [expr {$y(vdd1) + 0.5}]]
set y(sp1)  [snap [expr {$y(sp0) + [finger $starver_p]}]]
set y(bpd1) [snap [expr {$y(sp1) + 0.40}]]
set y(top)  [snap [expr {$y(bpd1) + 0.4}]]

# One track a stage joins the two halves of each starver. The tracks spread
# over the starvers and the logic row next to them, because their coupling to
# each other at minimum pitch added about 40 fF to every starved node and took
# most of the starving away at low VTUNE.
set pitch_n [snap [expr {max(0.44, ($y(nt) - $y(sn0) - 0.75) / ($stages - 1))}]]
set pitch_p [snap [expr {max(0.44, ($y(sp1) - $y(pb) - 0.7) / ($stages - 1))}]]
for {set s 1} {$s <= $stages} {incr s} {
    set track_n($s) [snap [expr {$y(sn0) + 0.3 + ($s - 1) * $pitch_n}]]
    set track_p($s) [snap [expr {$y(pb) + 0.4 + ($s - 1) * $pitch_p}]]
}

# Horizontal plan of one column

set x(in)  0.5
set x(pdb) 1.1
set slots {}
set start 1.6
foreach {slot ndev pdev} [list K {} $keeper I $switch_n $switch_p O $static_n $static_p \
                              A $buffer_an $buffer_ap B $buffer_bn $buffer_bp] {
    set width 0
    foreach dev [list $ndev $pdev] {
        if {$dev ne {}} {set width [expr {max($width, [device_width $dev])}]}
    }
    if {$ndev ne {} && $pdev ne {} && [dict get $ndev l] != [dict get $pdev l]} {
        error "slot $slot needs equal lengths to join its gates in poly"
    }
    set slot_start($slot) $start
    set start [snap [expr {$start + $width + 0.6}]]
    lappend slots $slot
}
set logic_end [expr {$start - 0.6}]

# strips and gates of a device placed at the left of its slot
proc strip_x {slot dev i} {
    global slot_start
    return [snap [expr {$slot_start($slot) + 0.15 + $i * [strip_pitch $dev]}]]
}
proc gate_x {slot dev j} {
    global slot_start
    return [snap [expr {$slot_start($slot) + 0.15 + ($j + 0.5) * [strip_pitch $dev]}]]
}
proc center_x {slot dev} {
    global slot_start
    return [snap [expr {$slot_start($slot) + 0.15 + [dict get $dev ng] * [strip_pitch $dev] / 2.0}]]
}

# starver halves: the left half drains below the switch, the replica sits in
# the channel under the static inverter's source strip, and the right half
# drains under the last buffer's source strip, where metal2 passes the logic row
set x(nn) [strip_x I $switch_n 0]
set x(ch) [strip_x O $static_n 0]
set x(right_drain) [strip_x B $buffer_bn 0]
foreach {kind dev rep} [list n $starver_n $replica_n p $starver_p $replica_p] {
    set half [dict create w [expr {[dict get $dev w] / 2.0}] l [dict get $dev l] ng [expr {[dict get $dev ng] / 2}]]
    set halfdev($kind) $half
    set pitch [strip_pitch $half]
    set nfh [dict get $half ng]
    set x(${kind}left) [snap [expr {$x(nn) - (1 - $nfh / 2.0) * $pitch}]]
    set left_end [expr {$x(${kind}left) + $nfh * $pitch / 2.0 + 0.15}]
    set rep_start [expr {$x(ch) - 0.15}]
    if {$rep_start - $left_end < 0.6} {error "starver half too wide for the replica channel"}
    set x(${kind}rep) [snap [expr {$x(ch) + [strip_pitch $rep] / 2.0}]]
    set rep_end [expr {$x(ch) + [strip_pitch $rep] + 0.15}]
    set x(${kind}right) [snap [expr {$x(right_drain) - (1 - $nfh / 2.0) * $pitch}]]
    if {$x(${kind}right) - $nfh * $pitch / 2.0 - 0.15 - $rep_end < 0.6} {error "starver half meets the replica"}
    set x(${kind}right_end) [expr {$x(${kind}right) + $nfh * $pitch / 2.0 + 0.15}]
    set x(${kind}left_start) [expr {$x(${kind}left) - $nfh * $pitch / 2.0 - 0.15}]
}
set column_end [expr {max($logic_end, $x(nright_end), $x(pright_end))}]
set pitch [expr {ceil(($column_end + 0.5) * 10.0) / 10.0}]

proc column_x {c} {
    global pitch
    return [snap [expr {($c - 1) * $pitch}]]
}

# Draw

file mkdir $outdir
cd $outdir
cellname create delay_line
load delay_line
box values 0 0 0 0
units microns
set via_list {}

# Stage columns

for {set c 1} {$c <= $stages} {incr c} {
    set x0 [column_x $c]
    set mirror [expr {$stages + 1 - $c}]

    # starver halves: left half for this stage, right half for the mirrored one
    foreach {kind dev rows} {n starver_n {sn0 sn1} p starver_p {sp0 sp1}} {
        set half $halfdev($kind)
        foreach {side stage} [list left $c right $mirror] {
            set xc [snap [expr {$x0 + $x(${kind}${side})}]]
            if {$kind eq "n"} {
                place_mos MNS${stage}_$side n $half $xc $y(sn0) bottom
                set track $track_n($stage)
            } else {
                place_mos MPS${stage}_$side p $half $xc $y(sp0) top
                set track $track_p($stage)
            }
            set nf [dict get $half ng]
            set sp [strip_pitch $half]
            for {set i 0} {$i <= $nf} {incr i} {
                set sx [snap [expr {$xc + ($i - $nf / 2.0) * $sp}]]
                if {$i % 2 == 0} {
                    if {$kind eq "n"} {
                        rect metal1 [expr {$sx - 0.13}] [expr {$y(sn1) - 0.07}] [expr {$sx + 0.13}] $y(vss0)
                    } else {
                        rect metal1 [expr {$sx - 0.13}] $y(vdd1) [expr {$sx + 0.13}] [expr {$y(sp0) + 0.07}]
                    }
                    continue
                }
                set y0 $y([lindex $rows 0])
                set y1 $y([lindex $rows 1])
                set low [expr {min($y0 + 0.07, $track - 0.15)}]
                set high [expr {max($y1 - 0.07, $track + 0.15)}]
                rect metal2 [expr {$sx - 0.1}] $low [expr {$sx + 0.1}] $high
                via via1 [expr {$sx - 0.1}] [expr {$y0 + 0.2}] [expr {$sx + 0.1}] [expr {$y1 - 0.2}]
                via via2 [expr {$sx - 0.1}] [expr {$track - 0.1}] [expr {$sx + 0.1}] [expr {$track + 0.1}]

                # the own half also drops to its switch's source strap
                if {$side eq "left"} {
                    if {$kind eq "n"} {
                        rect metal2 [expr {$sx - 0.1}] $low [expr {$sx + 0.1}] [expr {$y(nn1) + 0.05}]
                        via via1 [expr {$sx - 0.1}] [expr {$y(nn0) + 0.03}] [expr {$sx + 0.1}] [expr {$y(nn1) - 0.03}]
                    } else {
                        rect metal2 [expr {$sx - 0.1}] [expr {$y(np0) - 0.05}] [expr {$sx + 0.1}] $high
                        via via1 [expr {$sx - 0.1}] [expr {$y(np0) + 0.03}] [expr {$sx + 0.1}] [expr {$y(np1) - 0.03}]
                    }
                }
            }
        }
    }

    # logic devices
    foreach {slot ndev pdev nname pname} [list K {} $keeper {} MPK I $switch_n $switch_p MNI MPI \
                                              O $static_n $static_p MNO MPO A $buffer_an $buffer_ap MNTA MPTA \
                                              B $buffer_bn $buffer_bp MNTB MPTB] {
        if {$ndev ne {}} {
            place_mos ${nname}$c n $ndev [expr {$x0 + [center_x $slot $ndev]}] \
                [snap [expr {$y(nt) - [finger $ndev]}]] top
            pad_bar $ndev [expr {$x0 + [gate_x $slot $ndev 0]}] [expr {$y(nt) + 0.14}] [expr {$y(nt) + 0.30}]
        }
        if {$pdev ne {}} {
            place_mos ${pname}$c p $pdev [expr {$x0 + [center_x $slot $pdev]}] $y(pb) bottom
            pad_bar $pdev [expr {$x0 + [gate_x $slot $pdev 0]}] [expr {$y(pb) - 0.30}] [expr {$y(pb) - 0.14}]
        }
        if {$ndev ne {} && $pdev ne {}} {
            set common [expr {min([dict get $ndev ng], [dict get $pdev ng])}]
            for {set j 0} {$j < $common} {incr j} {
                set gx [expr {$x0 + [gate_x $slot $ndev $j]}]
                rect poly [expr {$gx - 0.065}] [expr {$y(nt) + 0.07}] [expr {$gx + 0.065}] [expr {$y(pb) - 0.07}]
            }
        }
    }

    # sources to the rails and the starved nodes
    foreach {slot dev} [list O $static_n A $buffer_an B $buffer_bn] {
        for {set i 0} {$i <= [dict get $dev ng]} {incr i 2} {
            set sx [expr {$x0 + [strip_x $slot $dev $i]}]
            rect metal1 [expr {$sx - 0.13}] $y(vss1) [expr {$sx + 0.13}] [expr {$y(nt) - [finger $dev] + 0.07}]
        }
    }
    foreach {slot dev} [list O $static_p A $buffer_ap B $buffer_bp] {
        for {set i 0} {$i <= [dict get $dev ng]} {incr i 2} {
            set sx [expr {$x0 + [strip_x $slot $dev $i]}]
            rect metal1 [expr {$sx - 0.13}] [expr {$y(pb) + [finger $dev] - 0.07}] [expr {$sx + 0.13}] $y(vdd0)
        }
    }
    set sx [expr {$x0 + [strip_x K $keeper 0]}]
    rect metal1 [expr {$sx - 0.13}] [expr {$y(pb) + [finger $keeper] - 0.07}] [expr {$sx + 0.13}] $y(vdd0)
    set sx [expr {$x0 + [strip_x K $keeper 1]}]
    rect metal1 [expr {$sx - 0.13}] [expr {$y(pb) + [finger $keeper] - 0.07}] [expr {$sx + 0.13}] $y(np1)
    set nfi [dict get $switch_n ng]
    for {set i 0} {$i <= $nfi} {incr i 2} {
        set sx [expr {$x0 + [strip_x I $switch_n $i]}]
        rect metal1 [expr {$sx - 0.13}] $y(nn0) [expr {$sx + 0.13}] [expr {$y(nt) - [finger $switch_n] + 0.07}]
    }
    rect metal1 [expr {$x0 + $x(nn) - 0.15}] $y(nn0) [expr {$x0 + [strip_x I $switch_n $nfi] + 0.13}] $y(nn1)
    set nfi [dict get $switch_p ng]
    for {set i 0} {$i <= $nfi} {incr i 2} {
        set sx [expr {$x0 + [strip_x I $switch_p $i]}]
        rect metal1 [expr {$sx - 0.13}] [expr {$y(pb) + [finger $switch_p] - 0.07}] [expr {$sx + 0.13}] $y(np1)
    }
    rect metal1 [expr {$x0 + [strip_x K $keeper 1] - 0.13}] $y(np0) [expr {$x0 + [strip_x I $switch_p $nfi] + 0.13}] $y(np1)

    # drains joined in metal2 across the gap
    foreach {slot ndev pdev} [list I $switch_n $switch_p O $static_n $static_p A $buffer_an $buffer_ap B $buffer_bn $buffer_bp] {
        set dx [expr {$x0 + [strip_x $slot $ndev 1]}]
        drain_join $dx $ndev $pdev
        set drain($slot) $dx
    }

    # gap wiring: xb and tb on y1, out on y2, the stage input on y2, PDB on y3
    link_y1 $drain(I) [expr {$x0 + [gate_x O $static_n 0]}]
    link_y1 $drain(A) [expr {$x0 + [gate_x B $buffer_bn 0]}]
    via_pad $drain(O) $y(2)
    rect metal1 [expr {$drain(O) - 0.15}] [expr {$y(2) - 0.1}] [expr {$x0 + [gate_x A $buffer_an 0] + 0.08}] [expr {$y(2) + 0.1}]
    stub_up [expr {$x0 + [gate_x A $buffer_an 0]}] $y(2)
    if {[dict get $buffer_an ng] == 1} {
        lone_pad [expr {$x0 + [gate_x A $buffer_an 0]}] [expr {$y(nt) + 0.14}] [expr {$y(nt) + 0.30}]
    }
    if {$c < $stages} {
        via via2 [expr {$drain(O) - 0.1}] [expr {$y(2) - 0.1}] [expr {$drain(O) + 0.1}] [expr {$y(2) + 0.1}]
        rect metal3 [expr {$drain(O) - 0.15}] [expr {$y(2) - 0.1}] [expr {[column_x [expr {$c + 1}]] + $x(in) + 0.15}] [expr {$y(2) + 0.1}]
    }

    set xin [expr {$x0 + $x(in)}]
    stack_13 $xin $y(2)
    rect metal1 [expr {$xin - 0.15}] [expr {$y(2) - 0.1}] [expr {$x0 + [gate_x I $switch_p 0] + 0.08}] [expr {$y(2) + 0.1}]
    stub_up [expr {$x0 + [gate_x I $switch_p 0]}] $y(2)

    set xpdb [expr {$x0 + $x(pdb)}]
    stack_13 $xpdb $y(3)
    rect metal1 [expr {$xpdb - 0.15}] [expr {$y(3) - 0.1}] [expr {$x0 + [gate_x K $keeper 0] + 0.08}] [expr {$y(3) + 0.1}]
    stub_up [expr {$x0 + [gate_x K $keeper 0]}] $y(3)

    if {$c < $stages} {
        port_label TAP$c metal2 [expr {$drain(B) - 0.1}] [expr {$y(2) - 0.1}] [expr {$drain(B) + 0.1}] [expr {$y(2) + 0.1}]
    } else {
        set tap11_x $drain(B)
    }
}

# Replica in the centre column

set centre [expr {($stages + 1) / 2}]
set x0 [column_x $centre]
set xr [expr {$x0 + $x(ch)}]
place_mos MNREP n $replica_n [expr {$x0 + $x(nrep)}] $y(sn0) bottom
place_mos MPREP p $replica_p [expr {$x0 + $x(prep)}] [snap [expr {$y(sp1) - [finger $replica_p]}]] top
set sx [expr {$x0 + $x(nrep) + [strip_pitch $replica_n] / 2.0}]
rect metal1 [expr {$sx - 0.13}] [expr {$y(sn0) + [finger $replica_n] - 0.07}] [expr {$sx + 0.13}] $y(vss0)
set sx [expr {$x0 + $x(prep) + [strip_pitch $replica_p] / 2.0}]
rect metal1 [expr {$sx - 0.13}] $y(vdd1) [expr {$sx + 0.13}] [expr {$y(sp1) - [finger $replica_p] + 0.07}]
rect metal2 [expr {$xr - 0.1}] [expr {$y(sn0) + 0.07}] [expr {$xr + 0.1}] [expr {$y(bpd1) + 0.05}]
strip_via $xr $y(sn0) [expr {$y(sn0) + [finger $replica_n]}] up
strip_via $xr [expr {$y(sp1) - [finger $replica_p]}] $y(sp1) down
via_pad $xr [snap [expr {($y(sp1) + 0.14 + $y(bpd1)) / 2.0}]]

# The replica's metal2 runs beside the centre stage's output, so every other
# column gets the same line on VSS to keep the outputs' wiring equal.
for {set c 1} {$c <= $stages} {incr c} {
    if {$c == $centre} {continue}
    set xr [expr {[column_x $c] + $x(ch)}]
    rect metal2 [expr {$xr - 0.1}] [expr {$y(sn0) + 0.07}] [expr {$xr + 0.1}] [expr {$y(sp1) - 0.2}]
    strip_via $xr [expr {$y(nt) - [finger $static_n]}] $y(nt)
}

# Bias rails of the array

set bar_left [expr {[column_x 1] + $x(nleft_start) - 0.3}]
set bar_right [expr {[column_x $stages] + $x(nright_end) + 0.6}]
rect metal1 $bar_left $y(bnd0) $bar_right [expr {$y(sn0) - 0.14}]
set bar_left_p [expr {[column_x 1] + $x(pleft_start) - 0.3}]
set bar_right_p [expr {[column_x $stages] + $x(pright_end) + 0.6}]
rect metal1 $bar_left_p [expr {$y(sp1) + 0.14}] $bar_right_p $y(bpd1)

set x1 [expr {[column_x 1] + $x(nn) - 0.3}]
set x2 [expr {[column_x $stages] + $x(right_drain) + 0.3}]
for {set s 1} {$s <= $stages} {incr s} {
    rect metal3 $x1 [expr {$track_n($s) - 0.1}] $x2 [expr {$track_n($s) + 0.1}]
    rect metal3 $x1 [expr {$track_p($s) - 0.1}] $x2 [expr {$track_p($s) + 0.1}]
}

# Dummies flanking every row, all terminals on their rail

set dummy_columns [list 0 [expr {$stages + 1}]]
set dummy_edges {}
foreach c $dummy_columns {
    set x0 [column_x $c]
    if {$c == 0} {
        set sides {right}
        set logic_slot B
    } else {
        set sides {left}
        set logic_slot I
    }
    foreach side $sides {
        set xc [expr {$x0 + $x(n$side)}]
        place_mos DMNS$c n $halfdev(n) $xc $y(sn0) bottom
        set half [expr {[device_width $halfdev(n)] / 2.0}]
        rect metal1 [expr {$xc - $half}] [expr {$y(sn0) - 0.30}] [expr {$xc + $half}] $y(vss0)
        lappend dummy_edges [expr {$xc - $half}] [expr {$xc + $half}]
        set xc [expr {$x0 + $x(p$side)}]
        place_mos DMPS$c p $halfdev(p) $xc $y(sp0) top
        set half [expr {[device_width $halfdev(p)] / 2.0}]
        rect metal1 [expr {$xc - $half}] $y(vdd1) [expr {$xc + $half}] [expr {$y(sp1) + 0.30}]
        lappend dummy_edges [expr {$xc - $half}] [expr {$xc + $half}]
    }
    set xc [expr {$x0 + [center_x $logic_slot $switch_n]}]
    place_mos DMN$c n $switch_n $xc [snap [expr {$y(nt) - [finger $switch_n]}]] top
    set half [expr {[device_width $switch_n] / 2.0}]
    rect metal1 [expr {$xc - $half}] $y(vss1) [expr {$xc + $half}] [expr {$y(nt) + 0.30}]
    lappend dummy_edges [expr {$xc - $half}] [expr {$xc + $half}]
    set xc [expr {$x0 + [center_x $logic_slot $switch_p]}]
    place_mos DMP$c p $switch_p $xc $y(pb) bottom
    set half [expr {[device_width $switch_p] / 2.0}]
    rect metal1 [expr {$xc - $half}] [expr {$y(pb) - 0.30}] [expr {$xc + $half}] $y(vdd0)
    lappend dummy_edges [expr {$xc - $half}] [expr {$xc + $half}]
}
set cell_left [snap [expr {floor(([lmin $dummy_edges] - 0.8) * 10.0) / 10.0}]]
set array_right [expr {[lmax $dummy_edges] + 0.8}]

# Bias block: tap 11 load, PD inverter, clamps, the VTUNE pass gate and the
# start-up boost. A slot holds an NMOS in the lower row and a PMOS above it,
# either of which may be missing; both gates are joined in poly when both exist.

set boost_n   [dict get $sizes MNB]
set boost_p   [dict get $sizes MPB]
set timer_n   [dict get $sizes MNT]
set cap_timer [dict get $sizes CT]

set xb [snap [expr {ceil($array_right * 10.0) / 10.0}]]
set bias_plan [list LOAD MNDUMMY MPDUMMY PDINV MNPD MPPD CLAMPN MNCLAMP MPTUNE TUNEN MNTUNE MPCLAMP \
                   TSW MNTS MPT NANDA MNN1 MPN1 NANDB MNN2 MPN2 INV MNV MPV INV2 MNV2 MPV2 GCL {} MPGC GTG MNGP MPGP SWN MNBS {} SWP {} MPBS]
set start [expr {$xb + 1.6}]
foreach {slot nname pname} $bias_plan {
    set ndev [expr {$nname eq "" ? "" : [dict get $sizes $nname]}]
    set pdev [expr {$pname eq "" ? "" : [dict get $sizes $pname]}]
    set any [expr {$ndev ne "" ? $ndev : $pdev}]
    if {$slot ne "GTG" && $ndev ne "" && $pdev ne "" && [dict get $ndev l] != [dict get $pdev l]} {
        error "bias slot $slot needs equal lengths to join its gates in poly"
    }
    if {$nname ne "" && [dict get $sizes $nname ng] != 1} {
        error "bias slot $slot expects a single-finger NMOS"
    }

    # the boost halves need room: MPB in the PMOS starver row west of GTG,
    # which takes its gate, and MNB in the NMOS starver row between the timer
    # device and SWN
    if {$slot eq "GTG"} {
        set start [expr {max($start, $strip1(TUNEN) + 0.8 + [device_width $boost_p])}]
    }
    if {$slot eq "SWN"} {
        set start [expr {max($start, $strip1(TSW) + 2.49 + [device_width $timer_n] / 2.0 + [device_width $boost_n])}]
    }
    set slot_start($slot) [snap $start]
    set width 0
    foreach dev [list $ndev $pdev] {
        if {$dev ne ""} {set width [expr {max($width, [device_width $dev])}]}
    }
    set start [expr {$start + $width + 1.2}]
    set dev_n($slot) $ndev
    set dev_p($slot) $pdev
    set strip0($slot) [strip_x $slot $any 0]
    set strip1($slot) [strip_x $slot $any 1]
    set strip2($slot) [strip_x $slot $any 2]
    set gate($slot) [gate_x $slot $any 0]
}
set bias_end [snap [expr {$start - 0.6}]]

foreach {slot nname pname} $bias_plan {
    set ndev $dev_n($slot)
    set pdev $dev_p($slot)
    set gx $gate($slot)
    if {$ndev ne ""} {
        place_mos $nname n $ndev [center_x $slot $ndev] [snap [expr {$y(nt) - [finger $ndev]}]] top
        if {[dict get $ndev ng] == 1} {
            lone_pad $gx [expr {$y(nt) + 0.14}] [expr {$y(nt) + 0.30}]
        } else {
            pad_bar $ndev $gx [expr {$y(nt) + 0.14}] [expr {$y(nt) + 0.30}]
        }
    }
    if {$pdev ne ""} {
        place_mos $pname p $pdev [center_x $slot $pdev] $y(pb) bottom
        if {[dict get $pdev ng] == 1} {
            lone_pad $gx [expr {$y(pb) - 0.30}] [expr {$y(pb) - 0.14}]
        } else {
            pad_bar $pdev $gx [expr {$y(pb) - 0.30}] [expr {$y(pb) - 0.14}]
        }
    }
    # GTG's two gates carry BOOST and BOOSTP and stay apart
    if {$ndev ne "" && $pdev ne "" && $slot ne "GTG"} {
        rect poly [expr {$gx - 0.065}] [expr {$y(nt) + 0.07}] [expr {$gx + 0.065}] [expr {$y(pb) - 0.07}]
    }
}

# sources on the rails
foreach {slot strip} {LOAD 0 PDINV 0 CLAMPN 0 TSW 0 NANDB 1 INV 0 INV2 0} {
    set sx [strip_x $slot $dev_n($slot) $strip]
    rect metal1 [expr {$sx - 0.13}] $y(vss1) [expr {$sx + 0.13}] [expr {$y(nt) - [finger $dev_n($slot)] + 0.07}]
}
foreach {slot strip} {LOAD 0 PDINV 0 TUNEN 0 TSW 0 NANDA 1 NANDB 0 INV 0 INV2 0 GCL 0} {
    set sx [strip_x $slot $dev_p($slot) $strip]
    rect metal1 [expr {$sx - 0.13}] [expr {$y(pb) + [finger $dev_p($slot)] - 0.07}] [expr {$sx + 0.13}] $y(vdd0)
}

# tap 11 into the load inverter, whose output stays open as in the schematic
drain_join $strip1(LOAD) $dev_n(LOAD) $dev_p(LOAD)
via via2 [expr {$tap11_x - 0.1}] [expr {$y(2) - 0.1}] [expr {$tap11_x + 0.1}] [expr {$y(2) + 0.1}]
set xin [expr {$xb + 0.5}]
rect metal3 [expr {$tap11_x - 0.15}] [expr {$y(2) - 0.1}] [expr {$xin + 0.15}] [expr {$y(2) + 0.1}]
stack_13 $xin $y(2)
rect metal1 [expr {$xin - 0.15}] [expr {$y(2) - 0.1}] [expr {$gate(LOAD) + 0.08}] [expr {$y(2) + 0.1}]
stub_up $gate(LOAD) $y(2)

# PD into the inverter and the gates of MNCLAMP and MPTUNE
drain_join $strip1(PDINV) $dev_n(PDINV) $dev_p(PDINV)
rect metal1 [expr {$gate(PDINV) - 0.08}] [expr {$y(2) - 0.1}] [expr {$gate(CLAMPN) + 0.08}] [expr {$y(2) + 0.1}]
stub_up $gate(PDINV) $y(2)
stub_up $gate(CLAMPN) $y(2)
port_label PD metal1 [expr {$gate(PDINV) + 0.3}] [expr {$y(2) - 0.1}] [expr {$gate(PDINV) + 0.5}] [expr {$y(2) + 0.1}]

# PDB from the inverter to every keeper and to MNTUNE and MPCLAMP
set xs $strip1(PDINV)
via via2 [expr {$xs - 0.1}] [expr {$y(3) - 0.1}] [expr {$xs + 0.1}] [expr {$y(3) + 0.1}]
set xland [expr {$strip1(TUNEN) + 0.9}]
rect metal3 [expr {[column_x 1] + $x(pdb) - 0.15}] [expr {$y(3) - 0.1}] [expr {$xland + 0.15}] [expr {$y(3) + 0.1}]
stack_13 $xland $y(3)
rect metal1 [expr {$gate(TUNEN) - 0.08}] [expr {$y(3) - 0.1}] [expr {$xland + 0.15}] [expr {$y(3) + 0.1}]
stub_up $gate(TUNEN) $y(3)

# VBND: MNCLAMP and MPTUNE drains, MNTUNE, down to the metal2 bar
set bnd_bar_top [expr {$y(sn0) - 0.14}]
set xs $strip1(CLAMPN)
drain_join $xs $dev_n(CLAMPN) $dev_p(CLAMPN)
rect metal2 [expr {$xs - 0.1}] $y(bnd0) [expr {$xs + 0.1}] [expr {$y(nt) - 0.2}]
set xs $strip1(TUNEN)
strip_via $xs [expr {$y(nt) - [finger $dev_n(TUNEN)]}] $y(nt)
rect metal2 [expr {$xs - 0.1}] $y(bnd0) [expr {$xs + 0.1}] [expr {$y(nt) - 0.15}]
via via1 [expr {$bar_right - 0.3}] [expr {$y(bnd0) + 0.03}] [expr {$bar_right - 0.1}] [expr {$bnd_bar_top - 0.03}]
rect metal2 [expr {$bar_right - 0.35}] $y(bnd0) [expr {$strip1(TUNEN) + 0.1}] $bnd_bar_top

# VTUNE: MPTUNE and MNTUNE sources joined on y1
set xs $strip0(CLAMPN)
strip_via $xs $y(pb) [expr {$y(pb) + [finger $dev_p(CLAMPN)]}]
rect metal2 [expr {$xs - 0.1}] [expr {$y(1) - 0.15}] [expr {$xs + 0.1}] [expr {$y(pb) + [finger $dev_p(CLAMPN)] - 0.15}]
via_pad $xs $y(1)
set xt $strip0(TUNEN)
strip_via $xt [expr {$y(nt) - [finger $dev_n(TUNEN)]}] $y(nt)
rect metal2 [expr {$xt - 0.1}] [expr {$y(nt) - [finger $dev_n(TUNEN)] + 0.15}] [expr {$xt + 0.1}] [expr {$y(1) + 0.15}]
via_pad $xt $y(1)
rect metal1 $xs [expr {$y(1) - 0.1}] $xt [expr {$y(1) + 0.1}]
port_label VTUNE metal1 [expr {$xs + 0.3}] [expr {$y(1) - 0.1}] [expr {$xs + 0.5}] [expr {$y(1) + 0.1}]

# VBPD: MPCLAMP drain up to the metal2 bar
set xs $strip1(TUNEN)
strip_via $xs $y(pb) [expr {$y(pb) + [finger $dev_p(TUNEN)]}]
rect metal2 [expr {$xs - 0.1}] [expr {$y(pb) + 0.15}] [expr {$xs + 0.1}] $y(bpd1)
via via1 [expr {$bar_right_p - 0.3}] [expr {$y(sp1) + 0.17}] [expr {$bar_right_p - 0.1}] [expr {$y(bpd1) - 0.03}]
rect metal2 [expr {$bar_right_p - 0.35}] [expr {$y(sp1) + 0.14}] [expr {$xs + 0.1}] $y(bpd1)

# MPTUNE's other fingers: VTUNE strips joined above the device, VBND strips
# by a metal2 bar that stops short of the VTUNE line on the first strip
set pdev $dev_p(CLAMPN)
set nf [dict get $pdev ng]
set top [expr {$y(pb) + [finger $pdev]}]
for {set i 0} {$i <= $nf} {incr i} {
    set sx [strip_x CLAMPN $pdev $i]
    if {$i % 2 == 0} {
        rect metal1 [expr {$sx - 0.13}] [expr {$top - 0.07}] [expr {$sx + 0.13}] [expr {$top + 0.61}]
    } elseif {$i > 1} {
        via_pad $sx [expr {$y(pb) + 2.0}]
    }
}
rect metal1 [expr {$strip0(CLAMPN) - 0.13}] [expr {$top + 0.35}] [expr {[strip_x CLAMPN $pdev $nf] + 0.13}] [expr {$top + 0.61}]
rect metal2 [expr {$strip1(CLAMPN) - 0.1}] [expr {$y(pb) + 1.85}] [expr {[strip_x CLAMPN $pdev [expr {$nf - 1}]] + 0.1}] [expr {$y(pb) + 2.15}]

# PDB on to MPT and MNTS, and over metal3 to the NAND
rect metal1 $xland [expr {$y(3) - 0.1}] [expr {$gate(TSW) + 0.08}] [expr {$y(3) + 0.1}]
stub_up $gate(TSW) $y(3)
set xpdb [expr {$strip0(NANDB) - 0.6}]
rect metal3 $xland [expr {$y(3) - 0.1}] [expr {$xpdb + 0.15}] [expr {$y(3) + 0.1}]
stack_13 $xpdb $y(3)
rect metal1 [expr {$xpdb - 0.15}] [expr {$y(3) - 0.1}] [expr {$gate(NANDB) + 0.08}] [expr {$y(3) + 0.1}]
stub_up $gate(NANDB) $y(3)

# Timer: MNT in the NMOS starver row below MNTS, its gate on the VBND bar.
# tn drops from MNTS to MNT, and T rises from MPT and MNT to metal3 on y2.
set ypad_n [snap [expr {$y(sn0) + [finger $timer_n] / 2.0}]]
set xt0 $strip1(TSW)
set xt1 [snap [expr {$xt0 + [strip_pitch $timer_n]}]]
place_mos MNT n $timer_n [expr {($xt0 + $xt1) / 2.0}] $y(sn0) bottom
foreach sx [list $xt0 $xt1] {
    rect metal1 [expr {$sx - 0.13}] [expr {$ypad_n - 0.15}] [expr {$sx + 0.13}] [expr {$ypad_n + 0.15}]
    via via1 [expr {$sx - 0.1}] [expr {$ypad_n - 0.1}] [expr {$sx + 0.1}] [expr {$ypad_n + 0.1}]
}
set mid [strip_via $xt0 [expr {$y(nt) - [finger $dev_n(TSW)]}] $y(nt)]
rect metal2 [expr {$xt0 - 0.1}] [expr {$ypad_n - 0.15}] [expr {$xt0 + 0.1}] [expr {[lindex $mid 1] + 0.05}]
rect metal2 [expr {$xt1 - 0.1}] [expr {$ypad_n - 0.15}] [expr {$xt1 + 0.1}] [expr {$y(2) + 0.25}]
stack_13 $xt1 $y(2)
set mid [strip_via $xt0 $y(pb) [expr {$y(pb) + [finger $dev_p(TSW)]}] up]
rect metal2 [expr {$xt0 - 0.1}] [expr {$y(2) - 0.15}] [expr {$xt0 + 0.1}] [expr {[lindex $mid 1] + 0.05}]
via via2 [expr {$xt0 - 0.1}] [expr {$y(2) - 0.1}] [expr {$xt0 + 0.1}] [expr {$y(2) + 0.1}]
rect metal1 [expr {$xt1 - 0.15}] [expr {$y(2) - 0.1}] [expr {$gate(NANDA) + 0.08}] [expr {$y(2) + 0.1}]
stub_up $gate(NANDA) $y(2)

# NAND: BOOSTB on the joined drains of NANDA's first strip and MPN2's second,
# and over metal3 on y1 to the boost inverter and MPBS; nx joined below the row
drain_join $strip0(NANDA) $dev_n(NANDA) $dev_p(NANDA)
via via2 [expr {$strip0(NANDA) - 0.1}] [expr {$y(1) - 0.1}] [expr {$strip0(NANDA) + 0.1}] [expr {$y(1) + 0.1}]
set xs $strip1(NANDB)
set mid [strip_via $xs $y(pb) [expr {$y(pb) + [finger $dev_p(NANDB)]}] up]
rect metal2 [expr {$xs - 0.1}] [expr {$y(1) - 0.15}] [expr {$xs + 0.1}] [expr {[lindex $mid 1] + 0.05}]
via via2 [expr {$xs - 0.1}] [expr {$y(1) - 0.1}] [expr {$xs + 0.1}] [expr {$y(1) + 0.1}]
set ynx [snap [expr {$y(nt) - [finger $dev_n(NANDA)] - 1.0}]]
foreach sx [list $strip1(NANDA) $strip0(NANDB)] dev [list $dev_n(NANDA) $dev_n(NANDB)] {
    rect metal1 [expr {$sx - 0.13}] $ynx [expr {$sx + 0.13}] [expr {$y(nt) - [finger $dev] + 0.07}]
}
rect metal1 [expr {$strip1(NANDA) - 0.13}] $ynx [expr {$strip0(NANDB) + 0.13}] [expr {$ynx + 0.26}]
set xboostb [expr {$strip0(SWP) - 0.6}]
rect metal3 [expr {$strip0(NANDA) - 0.15}] [expr {$y(1) - 0.1}] [expr {$xboostb + 0.15}] [expr {$y(1) + 0.1}]
foreach slot {INV SWP} {
    set xk [expr {$strip0($slot) - 0.6}]
    stack_13 $xk $y(1)
    rect metal1 [expr {$xk - 0.15}] [expr {$y(1) - 0.1}] [expr {$gate($slot) + 0.08}] [expr {$y(1) + 0.1}]
}
stub_up $gate(SWP) $y(1)
rect metal1 [expr {$gate(INV) - 0.08}] [expr {$y(nt) + 0.14}] [expr {$gate(INV) + 0.08}] [expr {$y(1) + 0.1}]

# BOOST from the inverter along y2 to the second inverter, MPGC, MNGP and
# MNBS, and BOOSTP over metal3 on y3 to MPGP
drain_join $strip1(INV) $dev_n(INV) $dev_p(INV)
via_pad $strip1(INV) $y(2)
rect metal1 [expr {$strip1(INV) - 0.15}] [expr {$y(2) - 0.1}] [expr {$gate(SWN) + 0.08}] [expr {$y(2) + 0.1}]
foreach slot {INV2 GTG SWN} {
    rect metal1 [expr {$gate($slot) - 0.08}] [expr {$y(nt) + 0.14}] [expr {$gate($slot) + 0.08}] [expr {$y(2) + 0.1}]
}
stub_up $gate(GCL) $y(2)
drain_join $strip1(INV2) $dev_n(INV2) $dev_p(INV2)
via via2 [expr {$strip1(INV2) - 0.1}] [expr {$y(3) - 0.1}] [expr {$strip1(INV2) + 0.1}] [expr {$y(3) + 0.1}]
set xk [expr {$strip0(GTG) - 0.6}]
rect metal3 [expr {$strip1(INV2) - 0.15}] [expr {$y(3) - 0.1}] [expr {$xk + 0.15}] [expr {$y(3) + 0.1}]
stack_13 $xk $y(3)
rect metal1 [expr {$xk - 0.15}] [expr {$y(3) - 0.1}] [expr {$gate(GTG) + 0.08}] [expr {$y(3) + 0.1}]
stub_up $gate(GTG) $y(3)

# gp: MPGC's second strip over metal2 to the joined first strips of MNGP and
# MPGP, which also take the line from MPB's gate bar; their second strips
# go up to VBPD
drain_join $strip0(GTG) $dev_n(GTG) $dev_p(GTG)
set mid [strip_via $strip1(GCL) $y(pb) [expr {$y(pb) + [finger $dev_p(GCL)]}] up]
rect metal2 [expr {$strip1(GCL) - 0.1}] [expr {[lindex $mid 0] - 0.05}] [expr {$strip0(GTG) + 0.1}] [expr {[lindex $mid 1] + 0.05}]
set low [strip_via $strip1(GTG) [expr {$y(nt) - [finger $dev_n(GTG)]}] $y(nt)]
strip_via $strip1(GTG) $y(pb) [expr {$y(pb) + [finger $dev_p(GTG)]}] up
rect metal2 [expr {$strip1(GTG) - 0.1}] [expr {[lindex $low 0] - 0.05}] [expr {$strip1(GTG) + 0.1}] $y(bpd1)

# Boost PMOS half: MPB in the PMOS starver row, sources down to VDD, gates on
# a bar of their own (gp) under the VBPD bar, which a metal1 leg at the east
# end takes down to GTG. Drains (db) go over metal3 to MNBS's first strip,
# and from there over metal3 to MPBS.
set pitch_b [strip_pitch $boost_p]
set nfb [dict get $boost_p ng]
set x_leg $strip0(GTG)
set xc_p [snap [expr {$x_leg - 0.5 - $nfb / 2.0 * $pitch_b}]]
set yb [snap [expr {$y(sp1) - [finger $boost_p]}]]
place_mos MPB p $boost_p $xc_p $yb top
set ydp [snap [expr {$y(sp1) - [finger $boost_p] / 2.0}]]
for {set i 0} {$i <= $nfb} {incr i} {
    set sx [snap [expr {$xc_p + ($i - $nfb / 2.0) * $pitch_b}]]
    if {$i == 0} {set dp_start $sx}
    if {$i % 2 == 0} {
        rect metal1 [expr {$sx - 0.13}] $y(vdd1) [expr {$sx + 0.13}] [expr {$yb + 0.07}]
    } else {
        rect metal1 [expr {$sx - 0.13}] [expr {$ydp - 0.15}] [expr {$sx + 0.13}] [expr {$ydp + 0.15}]
        rect metal2 [expr {$sx - 0.13}] [expr {$ydp - 0.28}] [expr {$sx + 0.13}] [expr {$ydp + 0.28}]
        via via1 [expr {$sx - 0.1}] [expr {$ydp - 0.1}] [expr {$sx + 0.1}] [expr {$ydp + 0.1}]
        via via2 [expr {$sx - 0.1}] [expr {$ydp - 0.1}] [expr {$sx + 0.1}] [expr {$ydp + 0.1}]
    }
}
rect metal3 [expr {$dp_start + $pitch_b - 0.15}] [expr {$ydp - 0.1}] [expr {$strip0(SWN) + 0.15}] [expr {$ydp + 0.1}]
via via2 [expr {$strip0(SWN) - 0.1}] [expr {$ydp - 0.1}] [expr {$strip0(SWN) + 0.1}] [expr {$ydp + 0.1}]
set mid [strip_via $strip0(SWP) $y(pb) [expr {$y(pb) + [finger $dev_p(SWP)]}] up]
rect metal2 [expr {$strip0(SWP) - 0.1}] [expr {[lindex $mid 0] - 0.05}] [expr {$strip0(SWP) + 0.1}] [expr {[lindex $mid 1] + 0.05}]
set ydb [expr {$y(pb) + 1.0}]
foreach sx [list $strip0(SWN) $strip0(SWP)] {
    via via2 [expr {$sx - 0.1}] [expr {$ydb - 0.1}] [expr {$sx + 0.1}] [expr {$ydb + 0.1}]
}
rect metal3 [expr {$strip0(SWN) - 0.15}] [expr {$ydb - 0.1}] [expr {$strip0(SWP) + 0.15}] [expr {$ydb + 0.1}]
set y_gp [snap [expr {$yb - 0.5}]]
rect metal1 [expr {$xc_p - $nfb / 2.0 * $pitch_b - 0.45}] [expr {$y(sp1) + 0.14}] [expr {$x_leg + 0.13}] $y(bpd1)
rect metal1 [expr {$x_leg - 0.13}] [expr {$y_gp - 0.15}] [expr {$x_leg + 0.13}] $y(bpd1)
via via1 [expr {$x_leg - 0.1}] [expr {$y_gp - 0.1}] [expr {$x_leg + 0.1}] [expr {$y_gp + 0.1}]
rect metal2 [expr {$x_leg - 0.1}] [expr {$y(pb) + 0.2}] [expr {$x_leg + 0.1}] [expr {$y_gp + 0.15}]

# Boost NMOS half: MNB in the NMOS starver row, gates on the VBND bar, sources
# up to VSS, drains on a metal2 bar that ends below MNBS's first strip, where
# one metal2 line takes db from this bar through MNBS up to the PMOS bar
set pitch_b [strip_pitch $boost_n]
set nfb [dict get $boost_n ng]
set xe [expr {$strip0(SWN) - 0.6}]
set xc_n [snap [expr {$xe - [device_width $boost_n] / 2.0}]]
place_mos MNB n $boost_n $xc_n $y(sn0) bottom
set ydn [snap [expr {$y(sn0) + [finger $boost_n] / 2.0}]]
for {set i 0} {$i <= $nfb} {incr i} {
    set sx [snap [expr {$xc_n + ($i - $nfb / 2.0) * $pitch_b}]]
    if {$i == 0} {set dn_start $sx}
    if {$i % 2 == 0} {
        rect metal1 [expr {$sx - 0.13}] [expr {$y(sn0) + [finger $boost_n] - 0.07}] [expr {$sx + 0.13}] $y(vss0)
    } else {
        rect metal1 [expr {$sx - 0.13}] [expr {$ydn - 0.15}] [expr {$sx + 0.13}] [expr {$ydn + 0.15}]
        via via1 [expr {$sx - 0.1}] [expr {$ydn - 0.1}] [expr {$sx + 0.1}] [expr {$ydn + 0.1}]
    }
}
rect metal2 [expr {$dn_start + $pitch_b - 0.1}] [expr {$ydn - 0.15}] [expr {$strip0(SWN) + 0.1}] [expr {$ydn + 0.15}]
strip_via $strip0(SWN) [expr {$y(nt) - [finger $dev_n(SWN)]}] $y(nt)
rect metal2 [expr {$strip0(SWN) - 0.1}] [expr {$ydn - 0.15}] [expr {$strip0(SWN) + 0.1}] [expr {$ydp + 0.15}]
set bar_end_n [expr {$xc_n + [device_width $boost_n] / 2.0 + 0.3}]
rect metal1 $xb $y(bnd0) $bar_end_n [expr {$y(sn0) - 0.14}]
via via1 [expr {$xb + 0.2}] [expr {$y(bnd0) + 0.03}] [expr {$xb + 0.4}] [expr {$y(sn0) - 0.17}]

# transmission gate onto VBPD: the second strips of MPBS and MNBS up to the bar
set mid [strip_via $strip1(SWP) $y(pb) [expr {$y(pb) + [finger $dev_p(SWP)]}] up]
rect metal2 [expr {$strip1(SWP) - 0.1}] [expr {[lindex $mid 0] - 0.05}] [expr {$strip1(SWP) + 0.1}] $y(bpd1)
set mid [strip_via $strip1(SWN) [expr {$y(nt) - [finger $dev_n(SWN)]}] $y(nt)]
rect metal2 [expr {$strip1(SWN) - 0.1}] [expr {[lindex $mid 0] - 0.05}] [expr {$strip1(SWN) + 0.1}] $y(bpd1)

# Decoupling capacitors beside the bias block

set cap_half [expr {[dict get $cap_bnd w] / 2.0 + 0.6}]
set ycap [snap [expr {($y(vss1) + $y(bpd1)) / 2.0 + 1.0}]]
set xcap1 [snap [expr {$bias_end + 1.0 + $cap_half}]]
set xcap2 [snap [expr {$xcap1 + 2 * $cap_half + 3.0}]]
place_cap CBND $cap_bnd $xcap1 $ycap
place_cap CBPD $cap_bpd $xcap2 $ycap

# CBND bottom plate to VSS through a tab onto the rail
set tab 7.0
rect metal5 [expr {$xcap1 - $tab}] $y(vss0) [expr {$xcap1 + $tab}] [expr {$ycap - $cap_half + 0.5}]
foreach layer {metal2 metal3 metal4} {
    rect $layer [expr {$xcap1 - $tab}] $y(vss0) [expr {$xcap1 + $tab}] $y(vss1)
}
foreach cut {via1 via2 via3 via4} {
    via $cut [expr {$xcap1 - $tab + 0.3}] [expr {$y(vss0) + 0.25}] [expr {$xcap1 + $tab - 0.3}] [expr {$y(vss1) - 0.25}]
}

# CBND top plate to VBND through TopMetal1 down to the bar
set x1 [expr {$xcap1 - 4.0}]
set x2 [expr {$xcap1 + 4.0}]
rect metal2 [expr {$strip1(TUNEN)}] $y(bnd0) $x2 $bnd_bar_top
foreach layer {metal2 metal3 metal4 metal5} {
    rect $layer $x1 $y(bnd0) $x2 [expr {$y(bnd0) + 2.8}]
}
foreach cut {via2 via3 via4} {
    via $cut [expr {$x1 + 0.4}] [expr {$y(bnd0) + 0.4}] [expr {$x2 - 0.4}] [expr {$y(bnd0) + 2.4}]
}
via via5 [expr {$x1 + 0.6}] [expr {$y(bnd0) + 0.6}] [expr {$x2 - 0.6}] [expr {$y(bnd0) + 2.2}]
rect metal6 $x1 $y(bnd0) $x2 $ycap

# CBPD bottom plate to VBPD through a tab onto the top bar
rect metal5 [expr {$xcap2 - $tab}] [expr {$ycap + $cap_half - 0.5}] [expr {$xcap2 + $tab}] $y(bpd1)
rect metal2 [expr {$bar_right_p - 0.35}] [expr {$y(sp1) + 0.14}] [expr {$xcap2 + $tab}] $y(bpd1)
foreach layer {metal2 metal3 metal4} {
    rect $layer [expr {$xcap2 - $tab}] [expr {$y(bpd1) - 1.0}] [expr {$xcap2 + $tab}] $y(bpd1)
}
foreach cut {via2 via3 via4} {
    via $cut [expr {$xcap2 - $tab + 0.3}] [expr {$y(bpd1) - 0.75}] [expr {$xcap2 + $tab - 0.3}] [expr {$y(bpd1) - 0.25}]
}

# CBPD top plate to VDD beside the capacitor
set x1 [expr {$xcap2 + $cap_half + 0.8}]
set x2 [expr {$x1 + 3.0}]
foreach layer {metal2 metal3 metal4} {
    rect $layer $x1 $y(vdd0) $x2 $y(vdd1)
}
foreach cut {via1 via2 via3 via4} {
    via $cut [expr {$x1 + 0.3}] [expr {$y(vdd0) + 0.25}] [expr {$x2 - 0.3}] [expr {$y(vdd1) - 0.25}]
}
rect metal5 $x1 [expr {$y(vdd0) - 0.5}] $x2 [expr {$y(vdd1) + 0.5}]
via via5 [expr {$x1 + 0.5}] [expr {$y(vdd0) - 0.1}] [expr {$x2 - 0.5}] [expr {$y(vdd1) + 0.1}]
rect metal6 [expr {$xcap2 + $cap_half - 2.0}] [expr {$y(vdd0) - 1.0}] $x2 [expr {$y(vdd1) + 1.0}]

# CT beside CBPD: bottom plate to VSS like CBND, top plate to T on y2
set ct_half [expr {[dict get $cap_timer w] / 2.0 + 0.6}]
set xcap3 [snap [expr {$x2 + 1.5 + $ct_half}]]
place_cap CT $cap_timer $xcap3 $ycap
set tab_t [expr {min($tab, $ct_half - 1.0)}]
rect metal5 [expr {$xcap3 - $tab_t}] $y(vss0) [expr {$xcap3 + $tab_t}] [expr {$ycap - $ct_half + 0.5}]
foreach layer {metal2 metal3 metal4} {
    rect $layer [expr {$xcap3 - $tab_t}] $y(vss0) [expr {$xcap3 + $tab_t}] $y(vss1)
}
foreach cut {via1 via2 via3 via4} {
    via $cut [expr {$xcap3 - $tab_t + 0.3}] [expr {$y(vss0) + 0.25}] [expr {$xcap3 + $tab_t - 0.3}] [expr {$y(vss1) - 0.25}]
}
set x1 [expr {$xcap3 + $ct_half + 0.8}]
set x2 [expr {$x1 + 3.0}]
rect metal3 [expr {$xt0 - 0.15}] [expr {$y(2) - 0.1}] $x2 [expr {$y(2) + 0.1}]
foreach layer {metal3 metal4} {
    rect $layer $x1 [expr {$y(2) - 0.5}] $x2 [expr {$y(2) + 0.5}]
}
via via3 [expr {$x1 + 0.3}] [expr {$y(2) - 0.25}] [expr {$x2 - 0.3}] [expr {$y(2) + 0.25}]
via via4 [expr {$x1 + 0.3}] [expr {$y(2) - 0.25}] [expr {$x2 - 0.3}] [expr {$y(2) + 0.25}]
rect metal5 $x1 [expr {$y(2) - 1.0}] $x2 [expr {$y(2) + 1.0}]
via via5 [expr {$x1 + 0.5}] [expr {$y(2) - 0.6}] [expr {$x2 - 0.5}] [expr {$y(2) + 0.6}]
rect metal6 [expr {$xcap3 + $ct_half - 3.0}] [expr {$y(2) - 1.5}] $x2 [expr {$ycap - $ct_half + 4.0}]
set cell_right [expr {$x2 + 0.6}]

# Rails, taps and well

rect metal1 $cell_left $y(vss0) $cell_right $y(vss1)
rect psd [expr {$cell_left + 0.2}] [expr {$y(vss0) + 0.2}] [expr {$cell_right - 0.2}] [expr {$y(vss1) - 0.2}]
rect psc [expr {$cell_left + 0.3}] [expr {$y(vss0) + 0.42}] [expr {$cell_right - 0.3}] [expr {$y(vss1) - 0.42}]
set well_right [expr {$bias_end + 0.4}]
rect nwell $cell_left [expr {$y(pb) - 0.6}] $well_right $y(top)
rect metal1 $cell_left $y(vdd0) $cell_right $y(vdd1)
rect nsd [expr {$cell_left + 0.4}] [expr {$y(vdd0) + 0.2}] [expr {$well_right - 0.4}] [expr {$y(vdd1) - 0.2}]
rect nsc [expr {$cell_left + 0.5}] [expr {$y(vdd0) + 0.42}] [expr {$well_right - 0.5}] [expr {$y(vdd1) - 0.42}]

# TIN from the left edge
set xin [expr {[column_x 1] + $x(in)}]
rect metal3 $cell_left [expr {$y(2) - 0.1}] [expr {$xin + 0.15}] [expr {$y(2) + 0.1}]

# Cuts last, so that no later paint replaces them

foreach item $via_list {
    lassign $item cut x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    paint $cut
}

# Ports

port_label TIN metal3 $cell_left [expr {$y(2) - 0.1}] [expr {$cell_left + 0.2}] [expr {$y(2) + 0.1}]
port_label VBND metal1 [expr {$bar_left}] $y(bnd0) [expr {$bar_left + 0.2}] $bnd_bar_top
port_label VBPD metal1 [expr {$bar_left_p}] [expr {$y(sp1) + 0.14}] [expr {$bar_left_p + 0.2}] $y(bpd1)
port_label VDD metal1 $cell_left $y(vdd0) [expr {$cell_left + 0.2}] $y(vdd1)
port_label VSS metal1 $cell_left $y(vss0) [expr {$cell_left + 0.2}] $y(vss1)

# Write

select top cell
puts "delay_line: [format %.2f [expr {$cell_right - $cell_left}]] x [format %.2f [expr {$y(top) - $y(bnd0)}]] um, column pitch $pitch um"
save delay_line
writeall force
gds write delay_line.gds
quit -noprompt
