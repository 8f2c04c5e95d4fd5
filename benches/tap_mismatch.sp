* tap_mismatch: the ten tap delays of one part at the core's outputs

* The core runs without the line, each source into 25 ohm to VTERM (the line
* seen both ways), so every tap fires in one period and no LC ladder rings.
* The line adds one section a tap to every part alike, so the spacing sigma
* is the core's. The core comes right after the bench's reference in both
* this deck and the whole transmitter, so a seed draws the same devices.
.include supplies.inc
.include ../spice/line10.spice
.include ../spice/artpulse.spice
.include tuning.inc

XCORE vdd vss trig data mode gate pd
+ en1 en2 en3 en4 en5 en6 en7 en8 en9 en10
+ pol1 pol2 pol3 pol4 pol5 pol6 pol7 pol8 pol9 pol10
+ iref vtune vppm t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 artpulse_core
RT1 t1 vterm 25
RT2 t2 vterm 25
RT3 t3 vterm 25
RT4 t4 vterm 25
RT5 t5 vterm 25
RT6 t6 vterm 25
RT7 t7 vterm 25
RT8 t8 vterm 25
RT9 t9 vterm 25
RT10 t10 vterm 25

* GATE opens while TRIG is high in period 0, so that edge only retimes GATE
* and DATA and never enters the line, and every tap fires positive in
* period 1. The enables move 2 ns before that edge.
.param tp=3n t0=0.3n edge=50p
.param taps_on={t0 + tp - 2n}
VEN en_src 0 PWL(0 0 {taps_on} 0 {taps_on + edge} {vdd})
REN1 en_src en1 1k
REN2 en_src en2 1k
REN3 en_src en3 1k
REN4 en_src en4 1k
REN5 en_src en5 1k
REN6 en_src en6 1k
REN7 en_src en7 1k
REN8 en_src en8 1k
REN9 en_src en9 1k
REN10 en_src en10 1k
VHIGH high 0 {vdd}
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

* OOK with DATA held high
* Sending period 0's edge down the line as well cost 60% more iterations and
* moved seed 1's sigma by 0.05 ps.
* Period 0 lasts 3 ns with TRIG high for 1 ns. A whole 5 ns period gave seed
* 1's spacings within 0.02 ps with 7% more iterations.
VTRIG trig_src 0 PWL(0 0 {t0} 0 {t0 + edge} {vdd} {t0 + 1n} {vdd} {t0 + 1n + edge} 0
+ {t0 + tp} 0 {t0 + tp + edge} {vdd})
RTRIG trig_src trig 50
RDATA high data 50
VGATE gate_src 0 PWL(0 0 {t0 + 0.5n} 0 {t0 + 0.5n + edge} {vdd})
RGATE gate_src gate 50
VLOW low 0 0
RMODE low mode 1k
RPD low pd 1k

* splitter's select flops cleared, as PD leaves them
.ic v(xcore.xsplit.esel_mb)={vdd} v(xcore.xsplit.lsel_mb)={vdd}
+ v(xcore.xsplit.sele)=0 v(xcore.xsplit.sell)=0

* The run stops once tap 10's pulse is over (about 1.9 ns after the edge at
* typical), so the trailing edge of the trigger is not simulated. A 50 ps
* step limit moved seed 1's spacings by at most 0.2 ps against 10 ps.
.tran 1p {t0 + tp + 2.5n} 0 50p

* KLU takes the same time points as the default solver and solves them faster
.option klu

* Gmin stepping fails on most parts and then source stepping converges, so
* the operating point goes straight to source stepping (374 against 3396
* iterations on seed 1).
.control
set num_threads=1
option gminsteps=0
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(vterm) v(trig) v(vdd) v(vtune_src)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata core_taps.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(vterm) v(trig) v(vdd) v(vtune_src)
.endc

.end
