* prbs_ook: 32-bit PRBS in OOK through the whole transmitter at the doublet program

.include harness.inc
.include tuning.inc
.include doublet.inc
.include prbs_stimulus.inc

* pins through a real source impedance
RTRIG trig_src trig 50
RDATA data_src data 50
RGATE gate_src gate 50
VMODE mode_src 0 0
RMODE mode_src mode 1k
VPD pd_src 0 0
RPD pd_src pd 1k

* The slot check needs the first lobe within 150 ps and above 40 mV, so this
* deck runs at reltol 1e-3 and trtol 12 with a 100 ps step limit. Trtol 20
* took 21% fewer iterations, but at fast_hot it brought three late PPM symbols
* 86 ps early, into the early slot, so it was not kept.

.tran 2p {tstop} 0 100p

* KLU takes the same time points as the default solver and solves them faster
.option klu

.control
set num_threads=1
option reltol=1e-3 trtol=12
save v(out) v(vterm) v(trig) v(xdut.xcore.tout) v(vdd)
run
let tout = v(xdut.xcore.tout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata prbs_ook.txt v(out) v(vterm) v(trig) tout v(vdd)
.endc

.end
