* Line testbench body, with the corner and the source biases set by the including deck

.subckt delay_line TIN VTUNE PD TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 VBND VBPD VDD VSS
.include build/xschem/delay_line.spice
.ends
.subckt impulse_gen A EN POL PD VBND VBPD PG NG VDD VSS
.include build/xschem/impulse_gen.spice
.ends
.subckt switched_source PG NG VBP VBPC VBN VBNC LINE VDD VSS
.include build/xschem/switched_source.spice
.ends
.include spice/line10.spice

* the A input of a generator that stays disabled
.subckt tap_load A VDD VSS
XMP1 ab A VDD VDD sg13_lv_pmos w=3.15u l=0.13u ng=1 m=1
XMN1 ab A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP2 at ab VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XMN2 at ab VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
.ends

* supplies, the two generators under test and their sources on their own
Vdd vdd 0 {vsup}
Vdd1 vdd1 0 {vsup}
Vdd10 vdd10 0 {vsup}
Vsrc1 vsrc1 0 {vsup}
Vsrc10 vsrc10 0 {vsup}
Vterm vterm 0 {vsup/2}
Vpd pd 0 0
Vtune vtsrc 0 {vtune}
Rtune vtsrc vtune 1k

* two trigger periods, positive then negative, POL changing while every tap is low
Vtrig src 0 pulse(0 {vsup} 0.5n 50p 50p 2.45n 5n)
Rtrig src tin 50
Vpol polsrc 0 pwl(0 {vsup} 4.6n {vsup} 4.65n 0)
Rpol polsrc pol 1k

Xline tin vtune pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 vbnd vbpd vdd 0 delay_line
Xig1 tap1 vdd pol pd vbnd vbpd pg1 ng1 vdd1 0 impulse_gen
Xig10 tap10 vdd pol pd vbnd vbpd pg10 ng10 vdd10 0 impulse_gen
Xl2 tap2 vdd 0 tap_load
Xl3 tap3 vdd 0 tap_load
Xl4 tap4 vdd 0 tap_load
Xl5 tap5 vdd 0 tap_load
Xl6 tap6 vdd 0 tap_load
Xl7 tap7 vdd 0 tap_load
Xl8 tap8 vdd 0 tap_load
Xl9 tap9 vdd 0 tap_load

* every tap's source on the line, taps 2 to 9 idle, with the core's wire loads
Xs1 pg1 ng1 vbp vbpc vbn vbnc t1 vsrc1 0 switched_source
Xs2 vdd 0 vbp vbpc vbn vbnc t2 vdd 0 switched_source
Xs3 vdd 0 vbp vbpc vbn vbnc t3 vdd 0 switched_source
Xs4 vdd 0 vbp vbpc vbn vbnc t4 vdd 0 switched_source
Xs5 vdd 0 vbp vbpc vbn vbnc t5 vdd 0 switched_source
Xs6 vdd 0 vbp vbpc vbn vbnc t6 vdd 0 switched_source
Xs7 vdd 0 vbp vbpc vbn vbnc t7 vdd 0 switched_source
Xs8 vdd 0 vbp vbpc vbn vbnc t8 vdd 0 switched_source
Xs9 vdd 0 vbp vbpc vbn vbnc t9 vdd 0 switched_source
Xs10 pg10 ng10 vbp vbpc vbn vbnc t10 vsrc10 0 switched_source
Cpg1 pg1 0 8f
Cng1 ng1 0 8f
Cpg10 pg10 0 8f
Cng10 ng10 0 8f
Ct1 t1 0 20f
Ct2 t2 0 20f
Ct3 t3 0 20f
Ct4 t4 0 20f
Ct5 t5 0 20f
Ct6 t6 0 20f
Ct7 t7 0 20f
Ct8 t8 0 20f
Ct9 t9 0 20f
Ct10 t10 0 20f
Xlines far t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out vterm 0 line10
Rant out vterm 50
