* ppm_range: PPM offset at TOUT with VPPM at the supply and at zero

.include harness.inc
.include tuning.inc
.include doublet.inc

.param tp=5n t0=2n edge=50p
.param vppm_set={vdd}
* DATA alternates 0 1 0 1 ..., each bit presented 0.5 ns after its TRIG edge
VDATA data_src 0 PULSE(0 {vdd} {t0 + tp + 0.5n} {edge} {edge} {tp - edge} {2*tp})
RDATA data_src data 50
VTRIG trig_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {tp/2 - edge} {tp})
RTRIG trig_src trig 50
VHIGH high 0 {vdd}
VLOW low 0 0
RGATE high gate 50
RMODE high mode 1k
RPD low pd 1k

.tran 2p {t0 + 5*tp} 0 20p

.control
set num_threads=1
save v(trig) v(vdd) v(xdut.tout)
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let tout = v(xdut.tout)
wrdata ppm_range_high.txt v(trig) v(vdd) tout
alterparam vppm_set=0
reset
run
let tout = v(xdut.tout)
wrdata ppm_range_low.txt v(trig) v(vdd) tout
.endc

.end
