* impulse_gen mismatch: ten generators on equal tap edges, seed 1
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vsup=1.2 vtune=0.474

.subckt impulse_gen A EN POL PD VBND VBPD PG NG VDD VSS
.include build/xschem/impulse_gen.spice
.ends

* the delay line's tap buffer without mismatch, so every A edge is the same
.subckt tap_buffer IN TAP VDD VSS
XMP1 tb IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 mm_ok=0
XMN1 tb IN VSS VSS sg13_lv_nmos w=3.9u l=0.13u ng=1 m=1 mm_ok=0
XMP2 TAP tb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=1 mm_ok=0
XMN2 TAP tb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 mm_ok=0
.ends

Vdd vdd 0 {vsup}
Vpd pd 0 0
Ven en 0 {vsup}
Vpol pol 0 pwl(0 {vsup} 2.4n {vsup} 2.45n 0)

* starver bias as the delay line makes it: VBND at VTUNE, VBPD from the 1/40 replica
Vbnd vbnd 0 {vtune}
XMNREP vbpd vbnd 0 0 sg13_lv_nmos w=0.5u l=0.4u ng=1 m=1 mm_ok=0
XMPREP vbpd vbpd vdd vdd sg13_lv_pmos w=1.2u l=0.25u ng=1 m=1 mm_ok=0

* a stage output edge of 25 ps into every tap buffer
Vin in 0 pulse(0 {vsup} 0.3n 25p 25p 1.2n 2.5n)
Xb1 in tap1 vdd 0 tap_buffer
Xig1 tap1 en pol pd vbnd vbpd pg1 ng1 vdd 0 impulse_gen
Cpg1 pg1 0 160f
Cng1 ng1 0 80f
Xb2 in tap2 vdd 0 tap_buffer
Xig2 tap2 en pol pd vbnd vbpd pg2 ng2 vdd 0 impulse_gen
Cpg2 pg2 0 160f
Cng2 ng2 0 80f
Xb3 in tap3 vdd 0 tap_buffer
Xig3 tap3 en pol pd vbnd vbpd pg3 ng3 vdd 0 impulse_gen
Cpg3 pg3 0 160f
Cng3 ng3 0 80f
Xb4 in tap4 vdd 0 tap_buffer
Xig4 tap4 en pol pd vbnd vbpd pg4 ng4 vdd 0 impulse_gen
Cpg4 pg4 0 160f
Cng4 ng4 0 80f
Xb5 in tap5 vdd 0 tap_buffer
Xig5 tap5 en pol pd vbnd vbpd pg5 ng5 vdd 0 impulse_gen
Cpg5 pg5 0 160f
Cng5 ng5 0 80f
Xb6 in tap6 vdd 0 tap_buffer
Xig6 tap6 en pol pd vbnd vbpd pg6 ng6 vdd 0 impulse_gen
Cpg6 pg6 0 160f
Cng6 ng6 0 80f
Xb7 in tap7 vdd 0 tap_buffer
Xig7 tap7 en pol pd vbnd vbpd pg7 ng7 vdd 0 impulse_gen
Cpg7 pg7 0 160f
Cng7 ng7 0 80f
Xb8 in tap8 vdd 0 tap_buffer
Xig8 tap8 en pol pd vbnd vbpd pg8 ng8 vdd 0 impulse_gen
Cpg8 pg8 0 160f
Cng8 ng8 0 80f
Xb9 in tap9 vdd 0 tap_buffer
Xig9 tap9 en pol pd vbnd vbpd pg9 ng9 vdd 0 impulse_gen
Cpg9 pg9 0 160f
Cng9 ng9 0 80f
Xb10 in tap10 vdd 0 tap_buffer
Xig10 tap10 en pol pd vbnd vbpd pg10 ng10 vdd 0 impulse_gen
Cpg10 pg10 0 160f
Cng10 ng10 0 80f

.control
set num_threads=1
save tap1 pg1 ng1 tap2 pg2 ng2 tap3 pg3 ng3 tap4 pg4 ng4 tap5 pg5 ng5 tap6 pg6 ng6 tap7 pg7 ng7 tap8 pg8 ng8 tap9 pg9 ng9 tap10 pg10 ng10
tran 1p 3.6n
meas tran pgd1 trig v(tap1) val=0.6 rise=1 targ v(pg1) val=0.6 fall=1
meas tran ngd1 trig v(tap1) val=0.6 rise=2 targ v(ng1) val=0.6 rise=1
meas tran pgd2 trig v(tap2) val=0.6 rise=1 targ v(pg2) val=0.6 fall=1
meas tran ngd2 trig v(tap2) val=0.6 rise=2 targ v(ng2) val=0.6 rise=1
meas tran pgd3 trig v(tap3) val=0.6 rise=1 targ v(pg3) val=0.6 fall=1
meas tran ngd3 trig v(tap3) val=0.6 rise=2 targ v(ng3) val=0.6 rise=1
meas tran pgd4 trig v(tap4) val=0.6 rise=1 targ v(pg4) val=0.6 fall=1
meas tran ngd4 trig v(tap4) val=0.6 rise=2 targ v(ng4) val=0.6 rise=1
meas tran pgd5 trig v(tap5) val=0.6 rise=1 targ v(pg5) val=0.6 fall=1
meas tran ngd5 trig v(tap5) val=0.6 rise=2 targ v(ng5) val=0.6 rise=1
meas tran pgd6 trig v(tap6) val=0.6 rise=1 targ v(pg6) val=0.6 fall=1
meas tran ngd6 trig v(tap6) val=0.6 rise=2 targ v(ng6) val=0.6 rise=1
meas tran pgd7 trig v(tap7) val=0.6 rise=1 targ v(pg7) val=0.6 fall=1
meas tran ngd7 trig v(tap7) val=0.6 rise=2 targ v(ng7) val=0.6 rise=1
meas tran pgd8 trig v(tap8) val=0.6 rise=1 targ v(pg8) val=0.6 fall=1
meas tran ngd8 trig v(tap8) val=0.6 rise=2 targ v(ng8) val=0.6 rise=1
meas tran pgd9 trig v(tap9) val=0.6 rise=1 targ v(pg9) val=0.6 fall=1
meas tran ngd9 trig v(tap9) val=0.6 rise=2 targ v(ng9) val=0.6 rise=1
meas tran pgd10 trig v(tap10) val=0.6 rise=1 targ v(pg10) val=0.6 fall=1
meas tran ngd10 trig v(tap10) val=0.6 rise=2 targ v(ng10) val=0.6 rise=1
echo delays $&pgd1 $&ngd1 $&pgd2 $&ngd2 $&pgd3 $&ngd3 $&pgd4 $&ngd4 $&pgd5 $&ngd5 $&pgd6 $&ngd6 $&pgd7 $&ngd7 $&pgd8 $&ngd8 $&pgd9 $&ngd9 $&pgd10 $&ngd10
.endc
.end
