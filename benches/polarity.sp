* polarity: taps 1 and 10 fired alone in each polarity, one a trigger period

.include harness.inc
.include tuning.inc

.param tp=5n t0=2n edge=50p
* tap program: period 1 tap 1 positive, 2 tap 1 negative, 3 tap 10 positive,
* 4 tap 10 negative; each change lands 1 ns before its period, while every tap is low
.param s1={t0 + tp - 1n} s2={t0 + 2*tp - 1n} s3={t0 + 3*tp - 1n} s4={t0 + 4*tp - 1n}
VEN1 en1_src 0 PWL(0 {vdd} {s3} {vdd} {s3 + edge} 0)
VPOL1 pol1_src 0 PWL(0 {vdd} {s2} {vdd} {s2 + edge} 0)
VEN10 en10_src 0 PWL(0 0 {s3} 0 {s3 + edge} {vdd})
VPOL10 pol10_src 0 PWL(0 {vdd} {s4} {vdd} {s4 + edge} 0)
REN1 en1_src en1 1k
RPOL1 pol1_src pol1 1k
REN10 en10_src en10 1k
RPOL10 pol10_src pol10 1k
VEN_OFF en_off 0 0
REN2 en_off en2 1k
REN3 en_off en3 1k
REN4 en_off en4 1k
REN5 en_off en5 1k
REN6 en_off en6 1k
REN7 en_off en7 1k
REN8 en_off en8 1k
REN9 en_off en9 1k
RPOL2 en_off pol2 1k
RPOL3 en_off pol3 1k
RPOL4 en_off pol4 1k
RPOL5 en_off pol5 1k
RPOL6 en_off pol6 1k
RPOL7 en_off pol7 1k
RPOL8 en_off pol8 1k
RPOL9 en_off pol9 1k

* OOK with DATA held high
* GATE opens while TRIG is high in period 0, so that edge only retimes GATE
* and DATA and never enters the line.
VTRIG trig_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {tp/2 - edge} {tp})
RTRIG trig_src trig 50
VHIGH high 0 {vdd}
RDATA high data 50
VGATE gate_src 0 PWL(0 0 {t0 + tp/4} 0 {t0 + tp/4 + edge} {vdd})
RGATE gate_src gate 50
VLOW low 0 0
RMODE low mode 1k
RPD low pd 1k

* The run stops before the last trigger edge falls, since tap 10 has fired
* about 2 ns after its rising edge at every corner.
* A 50 ps step limit moved no peak by more than 0.01 mV and no delay by more
* than 0.5 ps against 10 ps at typical, in less time.
.tran 1p {t0 + 4*tp + 2.5n} 0 50p

* KLU takes the same time points as the default solver and solves them faster
.option klu

.control
set num_threads=1
save v(out) v(vterm) v(trig) v(vdd) v(iref) v(xdut.xcore.pg1) v(xdut.xcore.ng1) v(xdut.xcore.pg10) v(xdut.xcore.ng10)
run
let pg1 = v(xdut.xcore.pg1)
let ng1 = v(xdut.xcore.ng1)
let pg10 = v(xdut.xcore.pg10)
let ng10 = v(xdut.xcore.ng10)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata polarity.txt v(out) v(vterm) v(trig) v(vdd) v(iref) pg1 ng1 pg10 ng10
.endc

.end
