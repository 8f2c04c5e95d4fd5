* ten idle switched_source cells in power-down at fast_hot
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp 85
.option method=gear reltol=1e-4

.subckt switched_source PG NG VBP VBPC VBN VBNC LINE VDD VSS
.include build/xschem/switched_source.spice
.ends

* the bias mirror clamps VBP and VBPC to VDD and VBN and VBNC to VSS, the
* generators hold PG high and NG low, and LINE rests at VTERM
Vdd vdd 0 1.32
Vterm vterm 0 0.66
Xs1 vdd 0 vdd vdd 0 0 t1 vdd 0 switched_source
Xs2 vdd 0 vdd vdd 0 0 t2 vdd 0 switched_source
Xs3 vdd 0 vdd vdd 0 0 t3 vdd 0 switched_source
Xs4 vdd 0 vdd vdd 0 0 t4 vdd 0 switched_source
Xs5 vdd 0 vdd vdd 0 0 t5 vdd 0 switched_source
Xs6 vdd 0 vdd vdd 0 0 t6 vdd 0 switched_source
Xs7 vdd 0 vdd vdd 0 0 t7 vdd 0 switched_source
Xs8 vdd 0 vdd vdd 0 0 t8 vdd 0 switched_source
Xs9 vdd 0 vdd vdd 0 0 t9 vdd 0 switched_source
Xs10 vdd 0 vdd vdd 0 0 t10 vdd 0 switched_source
Rt1 t1 vterm 25
Rt2 t2 vterm 25
Rt3 t3 vterm 25
Rt4 t4 vterm 25
Rt5 t5 vterm 25
Rt6 t6 vterm 25
Rt7 t7 vterm 25
Rt8 t8 vterm 25
Rt9 t9 vterm 25
Rt10 t10 vterm 25

.control
set num_threads=1
save vdd#branch vterm#branch
* a transient, since a failed operating point would pass silently
tran 0.1n 30n
meas tran isupply avg vdd#branch from=20n to=30n
meas tran iterm avg vterm#branch from=20n to=30n
let leakage = -isupply
let termcurrent = -iterm
print leakage termcurrent
.endc
.end
