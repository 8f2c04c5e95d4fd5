* ook_vppm_zero: 32-bit PRBS in OOK at TOUT with VPPM tied to VSS

* With VPPM at VSS only the fixed bias keeps the offset stages running, and the
* late trigger's falling edge retimes DATA in OOK as well. The splitter runs
* with its next stage, the delay line, and TOUT's wire load, as in ppm_range,
* and takes the stimulus of the PRBS benches.
VVDD vdd 0 {vdd}
VVSS vss 0 0
XSPLIT trig data mode gate pd vppm tout vdd vss ppm_splitter
XDELAY tout vtune pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 vbnd vbpd vdd vss delay_line
XWTOUT tout vss cparasitic c=15f

.include tuning.inc
.include prbs_stimulus.inc
VVPPM vppm_src 0 0
RVPPM vppm_src vppm 1k

* pins through a real source impedance
RTRIG trig_src trig 50
RDATA data_src data 50
RGATE gate_src gate 50
VLOW low 0 0
RMODE low mode 1k
RPD low pd 1k

* Only TOUT edges are counted, so the step limit is 100 ps.
.tran 2p {tstop} 0 100p

.control
set num_threads=1
option reltol=1e-3
save v(trig) v(vdd) v(tout)
run
let tout = v(tout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ook_vppm_zero.txt v(trig) v(vdd) tout
.endc

.end
