* wakeup: PD released with a 100 MHz trigger running and the doublet programmed

.include harness.inc
.include tuning.inc
.include doublet.inc

.param tp=10n t0=2n edge=50p trelease=10n
VPD pd_src 0 PWL(0 {vdd} {trelease} {vdd} {trelease + edge} 0)
RPD pd_src pd 1k
VTRIG trig_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {tp/2 - edge} {tp})
RTRIG trig_src trig 50
VHIGH high 0 {vdd}
VLOW low 0 0
RDATA high data 50
RGATE high gate 50
RMODE low mode 1k


* A 100 ps step limit gave the same peaks as 20 ps within 0.2% on the first
* 60 ns at typical, in 15% less time.
.tran 2p {trelease + 130n} 0 100p

.control
set num_threads=1
save v(out) v(vterm) v(trig) v(pd) v(vdd)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wakeup.txt v(out) v(vterm) v(trig) v(pd) v(vdd)
.endc

.end
