* ten impulse_gen cells in power-down at fast_hot, EN and POL in all four combinations
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp 85
.option method=gear reltol=1e-4

.subckt impulse_gen A EN POL PD VBND VBPD PG NG VDD VSS
.include build/xschem/impulse_gen.spice
.ends

* the delay line holds A low, VBND at VSS and VBPD at VDD in power-down
Vdd vdd 0 1.32
Vhold vhold 0 1.32

* switch gates as capacitors of the switched_source's size
Xig0 0 0 0 vhold 0 vhold pg0 ng0 vdd 0 impulse_gen
Xig1 0 0 vhold vhold 0 vhold pg1 ng1 vdd 0 impulse_gen
Xig2 0 vhold 0 vhold 0 vhold pg2 ng2 vdd 0 impulse_gen
Xig3 0 vhold vhold vhold 0 vhold pg3 ng3 vdd 0 impulse_gen
Xig4 0 0 0 vhold 0 vhold pg4 ng4 vdd 0 impulse_gen
Xig5 0 0 vhold vhold 0 vhold pg5 ng5 vdd 0 impulse_gen
Xig6 0 vhold 0 vhold 0 vhold pg6 ng6 vdd 0 impulse_gen
Xig7 0 vhold vhold vhold 0 vhold pg7 ng7 vdd 0 impulse_gen
Xig8 0 vhold 0 vhold 0 vhold pg8 ng8 vdd 0 impulse_gen
Xig9 0 vhold vhold vhold 0 vhold pg9 ng9 vdd 0 impulse_gen
Cpg0 pg0 0 160f
Cpg1 pg1 0 160f
Cpg2 pg2 0 160f
Cpg3 pg3 0 160f
Cpg4 pg4 0 160f
Cpg5 pg5 0 160f
Cpg6 pg6 0 160f
Cpg7 pg7 0 160f
Cpg8 pg8 0 160f
Cpg9 pg9 0 160f
Cng0 ng0 0 80f
Cng1 ng1 0 80f
Cng2 ng2 0 80f
Cng3 ng3 0 80f
Cng4 ng4 0 80f
Cng5 ng5 0 80f
Cng6 ng6 0 80f
Cng7 ng7 0 80f
Cng8 ng8 0 80f
Cng9 ng9 0 80f

.control
set num_threads=1
save vdd#branch pg3 ng2
* a transient, since a failed operating point would pass silently
tran 0.1n 30n
meas tran isupply avg vdd#branch from=20n to=30n
meas tran pghigh min v(pg3) from=20n to=30n
meas tran nglow max v(ng2) from=20n to=30n
let leakage = -isupply
print leakage pghigh nglow
.endc
.end
