* ppm_range: PPM offset at TOUT with VPPM at the supply and at zero

* The offset is read at TOUT, so the splitter runs with its next stage, the
* delay line, and TOUT's wire load, and without the taps and the line.
VVDD vdd 0 {vdd}
VVSS vss 0 0
XSPLIT trig data mode gate pd vppm tout vdd vss ppm_splitter
XDELAY tout vtune pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 vbnd vbpd vdd vss delay_line
XWTOUT tout vss cparasitic c=15f

.include tuning.inc
.param vppm_set={vdd}
VVPPM vppm_src 0 {vppm_set}
RVPPM vppm_src vppm 1k

.param tp=5n t0=2n edge=50p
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

* Reltol 1e-3 moved the offsets by 0.9 and 1.5 ps against 1e-4 at typical.
.tran 2p {t0 + 5*tp} 0 20p

.control
set num_threads=1
option reltol=1e-3
save v(trig) v(vdd) v(tout)
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let tout = v(tout)
wrdata ppm_range_high.txt v(trig) v(vdd) tout
alterparam vppm_set=0
reset
run
let tout = v(tout)
wrdata ppm_range_low.txt v(trig) v(vdd) tout
.endc

.end
