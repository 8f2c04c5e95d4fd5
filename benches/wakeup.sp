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


* Both lobes are compared with their own last peak in the same run, so this
* deck runs at reltol 1e-3 and trtol 12 like the PRBS decks. At slow_cold that
* gave 52.99 ns against 52.97 ns at trtol 7, in 87% of the time. The run ends
* after eleven periods from release, the last of them past the 100 ns limit.
.tran 2p {trelease + 120n} 0 100p

.control
set num_threads=1
option reltol=1e-3 trtol=12
save v(out) v(vterm) v(trig) v(pd) v(vdd)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wakeup.txt v(out) v(vterm) v(trig) v(pd) v(vdd)
.endc

.end
