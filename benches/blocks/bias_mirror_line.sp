* impulse_gen and switched_source on the line, biased by bias_mirror, taps 1 and 10 in each polarity
* Typical as written. For another corner swap the three .lib sections, .temp, vsup and vtune.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
.param vsup=1.2 vtune=0.516

.subckt bias_mirror IREF PD VBN VBNC VBP VBPC VDD VSS
.include build/xschem/bias_mirror.spice
.ends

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

.include benches/blocks/impulse_line.inc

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
