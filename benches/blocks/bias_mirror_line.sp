* impulse_gen and switched_source on the line, biased by bias_mirror, taps 1 and 10 in each polarity
* Typical as written. For another corner swap the three .lib sections, .temp, vsup and vtune.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
.param vsup=1.2 vtune=0.516

.subckt delay_line TIN VTUNE PD TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 VBND VBPD VDD VSS
.include build/xschem/delay_line.spice
.ends
.subckt impulse_gen A EN POL PD VBND VBPD PG NG VDD VSS
.include build/xschem/impulse_gen.spice
.ends
.subckt bias_mirror IREF PD VBN VBNC VBP VBPC VDD VSS
.include build/xschem/bias_mirror.spice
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

* supplies, the two generators under test on their own
Vdd vdd 0 {vsup}
Vdd1 vdd1 0 {vsup}
Vdd10 vdd10 0 {vsup}
Vterm vterm 0 {vsup/2}
Vpd pd 0 0
Vtune vtsrc 0 {vtune}
Rtune vtsrc vtune 1k

* source bias from the mirror, fed by the harness's PMOS mirror on its own supply
Vref vref 0 {vsup}
Iref rd 0 50u
Xref1 rd rd vref vref sg13_lv_pmos w=40u l=0.5u ng=4 m=1
Xref2 iref rd vref vref sg13_lv_pmos w=40u l=0.5u ng=4 m=1
Xbias iref pd vbn vbnc vbp vbpc vdd 0 bias_mirror
Cvbp vbp 0 60f
Cvbpc vbpc 0 60f
Cvbn vbn 0 60f
Cvbnc vbnc 0 60f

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
Xs1 pg1 ng1 vbp vbpc vbn vbnc t1 vdd 0 switched_source
Xs2 vdd 0 vbp vbpc vbn vbnc t2 vdd 0 switched_source
Xs3 vdd 0 vbp vbpc vbn vbnc t3 vdd 0 switched_source
Xs4 vdd 0 vbp vbpc vbn vbnc t4 vdd 0 switched_source
Xs5 vdd 0 vbp vbpc vbn vbnc t5 vdd 0 switched_source
Xs6 vdd 0 vbp vbpc vbn vbnc t6 vdd 0 switched_source
Xs7 vdd 0 vbp vbpc vbn vbnc t7 vdd 0 switched_source
Xs8 vdd 0 vbp vbpc vbn vbnc t8 vdd 0 switched_source
Xs9 vdd 0 vbp vbpc vbn vbnc t9 vdd 0 switched_source
Xs10 pg10 ng10 vbp vbpc vbn vbnc t10 vdd 0 switched_source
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

.control
set num_threads=1
save v(vbp) v(vbpc) v(vbn) v(vbnc) v(out) v(vterm) v(src) v(vdd) v(pg1) v(ng1) v(pg10) v(ng10) vdd1#branch
tran 1p 10n 0 5p
let vsupply = v(vdd)[0]

* energy of one firing from the tap 1 generator's own supply, static part removed
meas tran istatic avg vdd1#branch from=0.1n to=0.45n
meas tran qpos integ vdd1#branch from=0.45n to=4.55n
meas tran qneg integ vdd1#branch from=5.45n to=9.55n
let epos = -(qpos - istatic * 4.1n) * vsupply
let eneg = -(qneg - istatic * 4.1n) * vsupply
print epos eneg

set wr_singlescale
set wr_vecnames
option numdgt=7
let pg1 = v(pg1)
let ng1 = v(ng1)
let pg10 = v(pg10)
let ng10 = v(ng10)
wrdata build/blocks/bias_mirror_line.txt v(out) v(vterm) v(src) v(vdd) pg1 ng1 pg10 ng10
.endc
.end
