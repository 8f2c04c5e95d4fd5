* wakeup_short: awake, powered down for 30 ns with the trigger stopped, and released

.include harness.inc
.include tuning.inc
.include doublet.inc

* The part starts awake from its operating point, and the pulses of its
* three trigger edges give the reference (the first edge only retimes GATE).
* PD is then high for 30 ns with no trigger edge, and the run ends after the
* first pulse past the 100 ns limit from release.
.param tp=10n t0=2n edge=50p tdown=28n tshort=30n
.param trelease={tdown + tshort}
VPD pd_src 0 PWL(0 0 {tdown} 0 {tdown + edge} {vdd} {trelease} {vdd} {trelease + edge} 0)
RPD pd_src pd 1k
VTRIGA trig_awake 0 PULSE(0 {vdd} {t0} {edge} {edge} {tp/2 - edge} {tp} 3)
VTRIGB trig_src trig_awake PULSE(0 {vdd} {trelease + t0} {edge} {edge} {tp/2 - edge} {tp} 11)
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
option reltol=1e-3 trtol=7
save v(out) v(vterm) v(trig) v(pd) v(vdd)
tran 2p 164.5n 0 100p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wakeup_short.txt v(out) v(vterm) v(trig) v(pd) v(vdd)
.endc

.end
