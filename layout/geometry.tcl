# Drawing helpers for delay_line.tcl. Every coordinate is in microns.

set port_order {TIN VTUNE PD TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 VBND VBPD VDD VSS}
set device_cells [dict create]

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc lmin {values} {return [tcl::mathfunc::min {*}$values]}
proc lmax {values} {return [tcl::mathfunc::max {*}$values]}

# Sizes from the netlist

proc to_microns {value} {
    if {[regexp {^([-0-9.e+]+)u$} $value -> number]} {return [expr {double($number)}]}
    if {[regexp {^([-0-9.e+]+)n$} $value -> number]} {return [expr {$number / 1000.0}]}
    return [expr {$value * 1e6}]
}

proc read_sizes {path} {
    set sizes [dict create]
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {![regexp {^X(\S+)\s} $line -> name]} {continue}
        set entry [dict create ng 1]
        foreach key {w l ng m} {
            if {[regexp "\\s$key=(\\S+)" $line -> value]} {
                if {$key in {ng m}} {
                    dict set entry $key $value
                } else {
                    dict set entry $key [to_microns $value]
                }
            }
        }
        if {[dict exists $entry m] && [dict get $entry m] != 1} {
            error "$name has m=[dict get $entry m]; draw it as fingers instead"
        }
        dict set sizes $name $entry
    }
    close $channel
    if {[dict size $sizes] == 0} {error "no devices read from $path"}
    return $sizes
}

proc check_stages {sizes stages} {
    foreach device {MNS MPS MPK MPI MNI MPO MNO MPTA MNTA MPTB MNTB} {
        set first [dict get $sizes ${device}1]
        for {set s 2} {$s <= $stages} {incr s} {
            if {[dict get $sizes $device$s] ne $first} {
                error "$device$s differs from stage 1, and every stage is drawn alike"
            }
        }
    }
}

proc finger {dev} {
    return [snap [expr {[dict get $dev w] / [dict get $dev ng]}]]
}

proc max_finger {devices} {
    set widest 0
    foreach dev $devices {set widest [expr {max($widest, [finger $dev])}]}
    return $widest
}

proc strip_pitch {dev} {
    return [snap [expr {[dict get $dev l] + 0.38}]]
}

proc device_width {dev} {
    return [snap [expr {[dict get $dev ng] * [strip_pitch $dev] + 0.30}]]
}

# Paint

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f [snap $x1]] [format %.3f [snap $y1]] [format %.3f [snap $x2]] [format %.3f [snap $y2]]
    paint $layer
}

proc via {cut x1 y1 x2 y2} {
    global via_list
    lappend via_list [list $cut [format %.3f [snap $x1]] [format %.3f [snap $y1]] \
                          [format %.3f [snap $x2]] [format %.3f [snap $y2]]]
}

# via1 with its metal1 pad, where a metal2 line passes
proc via_pad {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal3 down to metal1 at one point
proc stack_13 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    via via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    via via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via1 on a source or drain strip whose diffusion spans ybot to ytop;
# returns the span of the cut so that metal2 can cover it. A narrow strip gets
# a pad grown away from the gate contacts (grow is up or down) for its area.
proc strip_via {x ybot ytop {grow down}} {
    if {$ytop - $ybot >= 0.6} {
        via via1 [expr {$x - 0.1}] [expr {$ybot + 0.2}] [expr {$x + 0.1}] [expr {$ytop - 0.2}]
        return [list [expr {$ybot + 0.2}] [expr {$ytop - 0.2}]]
    }
    set middle [snap [expr {($ybot + $ytop) / 2.0}]]
    if {$grow eq "down"} {
        rect metal1 [expr {$x - 0.15}] [expr {$middle - 0.25}] [expr {$x + 0.15}] [expr {$middle + 0.105}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$middle - 0.105}] [expr {$x + 0.15}] [expr {$middle + 0.25}]
    }
    via via1 [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}]
    return [list [expr {$middle - 0.1}] [expr {$middle + 0.1}]]
}

# metal2 from an NMOS drain strip in the lower row to the PMOS one above
proc drain_join {x ndev pdev} {
    global y
    set low [strip_via $x [expr {$y(nt) - [finger $ndev]}] $y(nt)]
    set high [strip_via $x $y(pb) [expr {$y(pb) + [finger $pdev]}] up]
    rect metal2 [expr {$x - 0.1}] [expr {[lindex $low 0] - 0.05}] [expr {$x + 0.1}] [expr {[lindex $high 1] + 0.05}]
}

# drain at x to the NMOS gate pad at gate_x, along y1
proc link_y1 {x gate_x} {
    global y
    via_pad $x $y(1)
    rect metal1 [expr {$x - 0.15}] [expr {$y(1) - 0.1}] [expr {$gate_x + 0.08}] [expr {$y(1) + 0.1}]
    rect metal1 [expr {$gate_x - 0.08}] [expr {$y(nt) + 0.14}] [expr {$gate_x + 0.08}] [expr {$y(1) + 0.1}]
}

# a single gate pad with nothing on it is too small alone
proc lone_pad {gate_x ylow yhigh} {
    rect metal1 [expr {$gate_x - 0.3}] $ylow [expr {$gate_x + 0.3}] $yhigh
}

# from a gap line up to the PMOS gate pad
proc stub_up {gate_x from} {
    global y
    rect metal1 [expr {$gate_x - 0.08}] [expr {$from - 0.1}] [expr {$gate_x + 0.08}] [expr {$y(pb) - 0.14}]
}

# metal1 across the contact pads of a multi-finger gate
proc pad_bar {dev gate0 ylow yhigh} {
    if {[dict get $dev ng] < 2} {return}
    set last [expr {$gate0 + ([dict get $dev ng] - 1) * [strip_pitch $dev]}]
    rect metal1 [expr {$gate0 - 0.13}] $ylow [expr {$last + 0.13}] $yhigh
}

# Devices

# ydiff is the bottom of the diffusion; side is where the gate contacts sit.
# The generator centres the device with its contact heads, which puts the
# diffusion 0.095 um off the origin when only one side has contacts.
proc place_mos {name type dev xc ydiff side} {
    global device_cells
    set wf [finger $dev]
    set l [dict get $dev l]
    set nf [dict get $dev ng]
    if {$side eq "top"} {
        set contacts {topc 1 botc 0}
        set yo [expr {$ydiff + $wf / 2.0 + 0.095}]
    } else {
        set contacts {topc 0 botc 1}
        set yo [expr {$ydiff + $wf / 2.0 - 0.095}]
    }
    set key "$type $wf $l $nf $side"
    if {![dict exists $device_cells $key]} {
        set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
        set cell [magic::gencell_makecell $generator w $wf l $l nf $nf m 1 guard 0 {*}$contacts \
                      viasrc 0 viadrn 0 viagate 0 doports 0]
        dict set device_cells $key $cell
        load delay_line
    }
    getcell [dict get $device_cells $key] child 0 0 parent [format %.3f [snap $xc]] [format %.3f [snap $yo]]
    identify $name
}

proc place_cap {name dev xc yc} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w [dict get $dev w] l [dict get $dev l]]
    load delay_line
    getcell $cell child 0 0 parent [format %.3f $xc] [format %.3f $yc]
    identify $name
}

proc port_label {name layer x1 y1 x2 y2} {
    global port_order
    box values [format %.3f [snap $x1]] [format %.3f [snap $y1]] [format %.3f [snap $x2]] [format %.3f [snap $y2]]
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}
