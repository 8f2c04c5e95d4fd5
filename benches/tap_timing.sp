* tap_timing: the ten tap delays at the corner's 100 ps setting

.include harness.inc
.include tuning.inc

* Period 0 sends no edge down the line, the odd taps fire
* in period 1 and the even taps in period 2, all positive, so that neighbouring
* pulses at the output are 200 ps apart and do not merge. Each enable moves
* 2 ns before its trigger edge, while every tap is low. A period after an active
* one runs slower than the first, so the even taps land as much as 2.3 ps (typical)
* and 4.6 ps (fast_hot) late against the odd ones. That shows in the odd-even
* skew, while the mean spacing moves by under 0.5 ps.
.param tp=5n t0=0.3n first=3n edge=50p
.param odd_on={t0 + first - 2n} even_on={t0 + first + tp - 2n}
VODD odd 0 PWL(0 0 {odd_on} 0 {odd_on + edge} {vdd} {even_on} {vdd} {even_on + edge} 0)
VEVEN even 0 PWL(0 0 {even_on} 0 {even_on + edge} {vdd})
REN1 odd en1 1k
REN2 even en2 1k
REN3 odd en3 1k
REN4 even en4 1k
REN5 odd en5 1k
REN6 even en6 1k
REN7 odd en7 1k
REN8 even en8 1k
REN9 odd en9 1k
REN10 even en10 1k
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
* GATE opens while TRIG is high in period 0, so that edge only retimes GATE
* and DATA and never enters the line. Period 0 lasts 3 ns with TRIG high for
* 1 ns, so the measurement reads each period's pulses within 3 ns of its edge.
VTRIG trig_src 0 PWL(0 0 {t0} 0 {t0 + edge} {vdd} {t0 + 1n} {vdd} {t0 + 1n + edge} 0
+ {t0 + first} 0 {t0 + first + edge} {vdd} {t0 + first + tp/2} {vdd} {t0 + first + tp/2 + edge} 0
+ {t0 + first + tp} 0 {t0 + first + tp + edge} {vdd})
RTRIG trig_src trig 50
RDATA high data 50
VGATE gate_src 0 PWL(0 0 {t0 + 0.5n} 0 {t0 + 0.5n + edge} {vdd})
RGATE gate_src gate 50
VLOW low 0 0
RMODE low mode 1k
RPD low pd 1k

* The run stops before the last trigger edge falls, since tap 10 has fired
* about 2 ns after its rising edge at every corner.
.tran 1p {t0 + first + tp + 2.5n} 0 10p

* KLU takes the same time points as the default solver and solves them faster
.option klu

.control
set num_threads=1
save v(out) v(vterm) v(trig) v(vdd) v(vtune_src)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata taps.txt v(out) v(vterm) v(trig) v(vdd) v(vtune_src)
.endc

.end
