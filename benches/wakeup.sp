* wakeup: PD released with a 100 MHz trigger running and the doublet programmed

.include harness.inc
.include tuning.inc
.include doublet.inc

* The same stimulus serves both runs. The awake reference holds PD low from
* its operating point and ends after three trigger edges, of which the first
* only retimes GATE. The wake-up run starts from the power-down operating
* point and ends after the first pulse past the 100 ns limit.
.param tp=10n t0=2n edge=50p trelease=10n pd_held=1
VPD pd_src 0 PWL(0 {pd_held * vdd} {trelease} {pd_held * vdd} {trelease + edge} 0)
RPD pd_src pd 1k
VTRIG trig_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {tp/2 - edge} {tp})
RTRIG trig_src trig 50
VHIGH high 0 {vdd}
VLOW low 0 0
RDATA high data 50
RGATE high gate 50
RMODE low mode 1k

* The pulses are judged against an awake reference, so they need trtol 7. At
* slow_hot trtol 12 let one pulse of the wake-up run fall 3.6% below its
* neighbours, which a run at reltol 1e-4 does not show.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vterm) v(trig) v(pd) v(vdd)

* awake reference
alterparam pd_held=0
reset
option reltol=1e-3 trtol=7
tran 2p 26.5n 0 100p
option numdgt=7
wrdata wakeup_awake.txt v(out) v(vterm) v(trig) v(pd) v(vdd)

* wake-up from power-down
alterparam pd_held=1
reset
option reltol=1e-3 trtol=7
tran 2p 116.5n 0 100p
option numdgt=7
wrdata wakeup.txt v(out) v(vterm) v(trig) v(pd) v(vdd)
.endc

.end
