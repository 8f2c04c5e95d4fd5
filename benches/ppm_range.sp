* ppm_range: PPM offset at TOUT with VPPM at the supply and at zero

.include harness.inc
.include tuning.inc

.param tp=5n t0=2n edge=50p
.param vppm_set={vdd}
* DATA alternates 0 1 0 1 ..., each bit presented 0.5 ns after its TRIG edge
VDATA data_src 0 PULSE(0 {vdd} {t0 + tp + 0.5n} {edge} {edge} {tp - edge} {2*tp})
RDATA data_src data 50
VTRIG trig_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {tp/2 - edge} {tp})
RTRIG trig_src trig 50
VHIGH high 0 {vdd}
VLOW low 0 0

* every tap off: the offset is read at TOUT, and pulses on the line would
* only cost time
REN1 low en1 1k
REN2 low en2 1k
REN3 low en3 1k
REN4 low en4 1k
REN5 low en5 1k
REN6 low en6 1k
REN7 low en7 1k
REN8 low en8 1k
REN9 low en9 1k
REN10 low en10 1k
RPOL1 high pol1 1k
RPOL2 high pol2 1k
RPOL3 high pol3 1k
RPOL4 high pol4 1k
RPOL5 high pol5 1k
RPOL6 high pol6 1k
RPOL7 high pol7 1k
RPOL8 high pol8 1k
RPOL9 high pol9 1k
RPOL10 high pol10 1k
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
