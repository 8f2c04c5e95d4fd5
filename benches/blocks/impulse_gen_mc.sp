* impulse_gen mismatch: ten generators of each polarity on equal tap edges, seed 1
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

* starver bias as the delay line makes it, VBND at VTUNE and VBPD from the 1/40 replica
Vbnd vbnd 0 {vtune}
XMNREP vbpd vbnd 0 0 sg13_lv_nmos w=0.5u l=0.4u ng=1 m=1 mm_ok=0
XMPREP vbpd vbpd vdd vdd sg13_lv_pmos w=1.2u l=0.25u ng=1 m=1 mm_ok=0

* one stage output edge of 25 ps into every tap buffer
Vin in 0 pwl(0 0 0.3n 0 0.325n {vsup})
Xb1 in tap1 vdd 0 tap_buffer
Xc1 in tapn1 vdd 0 tap_buffer
Xig1 tap1 en vdd pd vbnd vbpd pg1 ngx1 vdd 0 impulse_gen
Xin1 tapn1 en 0 pd vbnd vbpd pgx1 ng1 vdd 0 impulse_gen
Cpg1 pg1 0 160f
Cng1 ng1 0 80f
Cpgx1 pgx1 0 160f
Cngx1 ngx1 0 80f
Xb2 in tap2 vdd 0 tap_buffer
Xc2 in tapn2 vdd 0 tap_buffer
Xig2 tap2 en vdd pd vbnd vbpd pg2 ngx2 vdd 0 impulse_gen
Xin2 tapn2 en 0 pd vbnd vbpd pgx2 ng2 vdd 0 impulse_gen
Cpg2 pg2 0 160f
Cng2 ng2 0 80f
Cpgx2 pgx2 0 160f
Cngx2 ngx2 0 80f
Xb3 in tap3 vdd 0 tap_buffer
Xc3 in tapn3 vdd 0 tap_buffer
Xig3 tap3 en vdd pd vbnd vbpd pg3 ngx3 vdd 0 impulse_gen
Xin3 tapn3 en 0 pd vbnd vbpd pgx3 ng3 vdd 0 impulse_gen
Cpg3 pg3 0 160f
Cng3 ng3 0 80f
Cpgx3 pgx3 0 160f
Cngx3 ngx3 0 80f
Xb4 in tap4 vdd 0 tap_buffer
Xc4 in tapn4 vdd 0 tap_buffer
Xig4 tap4 en vdd pd vbnd vbpd pg4 ngx4 vdd 0 impulse_gen
Xin4 tapn4 en 0 pd vbnd vbpd pgx4 ng4 vdd 0 impulse_gen
Cpg4 pg4 0 160f
Cng4 ng4 0 80f
Cpgx4 pgx4 0 160f
Cngx4 ngx4 0 80f
Xb5 in tap5 vdd 0 tap_buffer
Xc5 in tapn5 vdd 0 tap_buffer
Xig5 tap5 en vdd pd vbnd vbpd pg5 ngx5 vdd 0 impulse_gen
Xin5 tapn5 en 0 pd vbnd vbpd pgx5 ng5 vdd 0 impulse_gen
Cpg5 pg5 0 160f
Cng5 ng5 0 80f
Cpgx5 pgx5 0 160f
Cngx5 ngx5 0 80f
Xb6 in tap6 vdd 0 tap_buffer
Xc6 in tapn6 vdd 0 tap_buffer
Xig6 tap6 en vdd pd vbnd vbpd pg6 ngx6 vdd 0 impulse_gen
Xin6 tapn6 en 0 pd vbnd vbpd pgx6 ng6 vdd 0 impulse_gen
Cpg6 pg6 0 160f
Cng6 ng6 0 80f
Cpgx6 pgx6 0 160f
Cngx6 ngx6 0 80f
Xb7 in tap7 vdd 0 tap_buffer
Xc7 in tapn7 vdd 0 tap_buffer
Xig7 tap7 en vdd pd vbnd vbpd pg7 ngx7 vdd 0 impulse_gen
Xin7 tapn7 en 0 pd vbnd vbpd pgx7 ng7 vdd 0 impulse_gen
Cpg7 pg7 0 160f
Cng7 ng7 0 80f
Cpgx7 pgx7 0 160f
Cngx7 ngx7 0 80f
Xb8 in tap8 vdd 0 tap_buffer
Xc8 in tapn8 vdd 0 tap_buffer
Xig8 tap8 en vdd pd vbnd vbpd pg8 ngx8 vdd 0 impulse_gen
Xin8 tapn8 en 0 pd vbnd vbpd pgx8 ng8 vdd 0 impulse_gen
Cpg8 pg8 0 160f
Cng8 ng8 0 80f
Cpgx8 pgx8 0 160f
Cngx8 ngx8 0 80f
Xb9 in tap9 vdd 0 tap_buffer
Xc9 in tapn9 vdd 0 tap_buffer
Xig9 tap9 en vdd pd vbnd vbpd pg9 ngx9 vdd 0 impulse_gen
Xin9 tapn9 en 0 pd vbnd vbpd pgx9 ng9 vdd 0 impulse_gen
Cpg9 pg9 0 160f
Cng9 ng9 0 80f
Cpgx9 pgx9 0 160f
Cngx9 ngx9 0 80f
Xb10 in tap10 vdd 0 tap_buffer
Xc10 in tapn10 vdd 0 tap_buffer
Xig10 tap10 en vdd pd vbnd vbpd pg10 ngx10 vdd 0 impulse_gen
Xin10 tapn10 en 0 pd vbnd vbpd pgx10 ng10 vdd 0 impulse_gen
Cpg10 pg10 0 160f
Cng10 ng10 0 80f
Cpgx10 pgx10 0 160f
Cngx10 ngx10 0 80f

.control
set num_threads=1
save tap1 tapn1 pg1 ng1 tap2 tapn2 pg2 ng2 tap3 tapn3 pg3 ng3 tap4 tapn4 pg4 ng4 tap5 tapn5 pg5 ng5 tap6 tapn6 pg6 ng6 tap7 tapn7 pg7 ng7 tap8 tapn8 pg8 ng8 tap9 tapn9 pg9 ng9 tap10 tapn10 pg10 ng10
tran 1p 0.7n
meas tran pgd1 trig v(tap1) val=0.6 rise=1 targ v(pg1) val=0.6 fall=1
meas tran ngd1 trig v(tapn1) val=0.6 rise=1 targ v(ng1) val=0.6 rise=1
meas tran pgd2 trig v(tap2) val=0.6 rise=1 targ v(pg2) val=0.6 fall=1
meas tran ngd2 trig v(tapn2) val=0.6 rise=1 targ v(ng2) val=0.6 rise=1
meas tran pgd3 trig v(tap3) val=0.6 rise=1 targ v(pg3) val=0.6 fall=1
meas tran ngd3 trig v(tapn3) val=0.6 rise=1 targ v(ng3) val=0.6 rise=1
meas tran pgd4 trig v(tap4) val=0.6 rise=1 targ v(pg4) val=0.6 fall=1
meas tran ngd4 trig v(tapn4) val=0.6 rise=1 targ v(ng4) val=0.6 rise=1
meas tran pgd5 trig v(tap5) val=0.6 rise=1 targ v(pg5) val=0.6 fall=1
meas tran ngd5 trig v(tapn5) val=0.6 rise=1 targ v(ng5) val=0.6 rise=1
meas tran pgd6 trig v(tap6) val=0.6 rise=1 targ v(pg6) val=0.6 fall=1
meas tran ngd6 trig v(tapn6) val=0.6 rise=1 targ v(ng6) val=0.6 rise=1
meas tran pgd7 trig v(tap7) val=0.6 rise=1 targ v(pg7) val=0.6 fall=1
meas tran ngd7 trig v(tapn7) val=0.6 rise=1 targ v(ng7) val=0.6 rise=1
meas tran pgd8 trig v(tap8) val=0.6 rise=1 targ v(pg8) val=0.6 fall=1
meas tran ngd8 trig v(tapn8) val=0.6 rise=1 targ v(ng8) val=0.6 rise=1
meas tran pgd9 trig v(tap9) val=0.6 rise=1 targ v(pg9) val=0.6 fall=1
meas tran ngd9 trig v(tapn9) val=0.6 rise=1 targ v(ng9) val=0.6 rise=1
meas tran pgd10 trig v(tap10) val=0.6 rise=1 targ v(pg10) val=0.6 fall=1
meas tran ngd10 trig v(tapn10) val=0.6 rise=1 targ v(ng10) val=0.6 rise=1
echo delays $&pgd1 $&ngd1 $&pgd2 $&ngd2 $&pgd3 $&ngd3 $&pgd4 $&ngd4 $&pgd5 $&ngd5 $&pgd6 $&ngd6 $&pgd7 $&ngd7 $&pgd8 $&ngd8 $&pgd9 $&ngd9 $&pgd10 $&ngd10
.endc
.end
