* impulse_gen and switched_source on the line, taps 1 and 10 in each polarity
* Typical as written. For another corner swap the three .lib sections, .temp,
* vsup, vtune and the four source biases (doc/notes/impulse_gen.md lists them).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
.param vsup=1.2 vtune=0.516
.param vbp=0.608 vbpc=0.273 vbn=0.687 vbnc=0.931

* source bias at the corner's 4 mA operating point
Vbp vbp 0 {vbp}
Vbpc vbpc 0 {vbpc}
Vbn vbn 0 {vbn}
Vbnc vbnc 0 {vbnc}

.include benches/blocks/impulse_line.inc

.control
set num_threads=1
save v(out) v(vterm) v(src) v(vdd) v(pg1) v(ng1) v(pg10) v(ng10) vdd1#branch vsrc1#branch
tran 1p 10n 0 5p
let vsupply = v(vdd)[0]

* energy of one firing from the tap 1 generator's own supply, static part removed
meas tran istatic avg vdd1#branch from=0.1n to=0.45n
meas tran qpos integ vdd1#branch from=0.45n to=4.55n
meas tran qneg integ vdd1#branch from=5.45n to=9.55n
let epos = -(qpos - istatic * 4.1n) * vsupply
let eneg = -(qneg - istatic * 4.1n) * vsupply
print epos eneg

* the same for the tap 1 source, which draws from VDD only when positive
meas tran isource avg vsrc1#branch from=0.1n to=0.45n
meas tran spos integ vsrc1#branch from=0.45n to=4.55n
let source_pos = -(spos - isource * 4.1n) * vsupply
print source_pos

set wr_singlescale
set wr_vecnames
option numdgt=7
let pg1 = v(pg1)
let ng1 = v(ng1)
let pg10 = v(pg10)
let ng10 = v(ng10)
wrdata build/blocks/impulse_line.txt v(out) v(vterm) v(src) v(vdd) pg1 ng1 pg10 ng10
.endc
.end
