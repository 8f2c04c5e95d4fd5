* impulse: every tap fired alone in each polarity, one a trigger period

.include harness.inc
.include tuning.inc

* 250 MHz with TRIG high for 1.0 ns, the pin's shortest high time, so that
* each period's two edges and its pulse fit in 4 ns
.param tp=4n t0=2n edge=50p high=1n

* Tap program: tap k fires in periods 2k-1 and 2k, the odd taps positive
* first and the even taps negative first, so each tap's POL changes once and
* two taps in a row keep the same polarity across the change of EN.
* Changes land 2 ns before their period, because the generator's end step
* takes about 1.3 ns to settle after EN or POL at slow_hot. Some taps' edges
* are still high then, which is harmless: a tap enabled or disabled while its
* edge is high keeps PG high and NG low.
.param lead=2n
.param on1={t0 + 1*tp - lead} on2={t0 + 3*tp - lead} on3={t0 + 5*tp - lead} on4={t0 + 7*tp - lead}
.param on5={t0 + 9*tp - lead} on6={t0 + 11*tp - lead} on7={t0 + 13*tp - lead} on8={t0 + 15*tp - lead}
.param on9={t0 + 17*tp - lead} on10={t0 + 19*tp - lead} off10={t0 + 21*tp - lead}

* enables
VEN1 en1_src 0 PWL(0 0 {on1} 0 {on1 + edge} {vdd} {on2} {vdd} {on2 + edge} 0)
VEN2 en2_src 0 PWL(0 0 {on2} 0 {on2 + edge} {vdd} {on3} {vdd} {on3 + edge} 0)
VEN3 en3_src 0 PWL(0 0 {on3} 0 {on3 + edge} {vdd} {on4} {vdd} {on4 + edge} 0)
VEN4 en4_src 0 PWL(0 0 {on4} 0 {on4 + edge} {vdd} {on5} {vdd} {on5 + edge} 0)
VEN5 en5_src 0 PWL(0 0 {on5} 0 {on5 + edge} {vdd} {on6} {vdd} {on6 + edge} 0)
VEN6 en6_src 0 PWL(0 0 {on6} 0 {on6 + edge} {vdd} {on7} {vdd} {on7 + edge} 0)
VEN7 en7_src 0 PWL(0 0 {on7} 0 {on7 + edge} {vdd} {on8} {vdd} {on8 + edge} 0)
VEN8 en8_src 0 PWL(0 0 {on8} 0 {on8 + edge} {vdd} {on9} {vdd} {on9 + edge} 0)
VEN9 en9_src 0 PWL(0 0 {on9} 0 {on9 + edge} {vdd} {on10} {vdd} {on10 + edge} 0)
VEN10 en10_src 0 PWL(0 0 {on10} 0 {on10 + edge} {vdd} {off10} {vdd} {off10 + edge} 0)

* polarities, each changed once, halfway through its tap's turn
VPOL1 pol1_src 0 PWL(0 {vdd} {on1 + tp} {vdd} {on1 + tp + edge} 0)
VPOL2 pol2_src 0 PWL(0 0 {on2 + tp} 0 {on2 + tp + edge} {vdd})
VPOL3 pol3_src 0 PWL(0 {vdd} {on3 + tp} {vdd} {on3 + tp + edge} 0)
VPOL4 pol4_src 0 PWL(0 0 {on4 + tp} 0 {on4 + tp + edge} {vdd})
VPOL5 pol5_src 0 PWL(0 {vdd} {on5 + tp} {vdd} {on5 + tp + edge} 0)
VPOL6 pol6_src 0 PWL(0 0 {on6 + tp} 0 {on6 + tp + edge} {vdd})
VPOL7 pol7_src 0 PWL(0 {vdd} {on7 + tp} {vdd} {on7 + tp + edge} 0)
VPOL8 pol8_src 0 PWL(0 0 {on8 + tp} 0 {on8 + tp + edge} {vdd})
VPOL9 pol9_src 0 PWL(0 {vdd} {on9 + tp} {vdd} {on9 + tp + edge} 0)
VPOL10 pol10_src 0 PWL(0 0 {on10 + tp} 0 {on10 + tp + edge} {vdd})

REN1 en1_src en1 1k
REN2 en2_src en2 1k
REN3 en3_src en3 1k
REN4 en4_src en4 1k
REN5 en5_src en5 1k
REN6 en6_src en6 1k
REN7 en7_src en7 1k
REN8 en8_src en8 1k
REN9 en9_src en9 1k
REN10 en10_src en10 1k
RPOL1 pol1_src pol1 1k
RPOL2 pol2_src pol2 1k
RPOL3 pol3_src pol3 1k
RPOL4 pol4_src pol4 1k
RPOL5 pol5_src pol5 1k
RPOL6 pol6_src pol6 1k
RPOL7 pol7_src pol7 1k
RPOL8 pol8_src pol8 1k
RPOL9 pol9_src pol9 1k
RPOL10 pol10_src pol10 1k

* OOK with DATA held high
* GATE opens while TRIG is high in period 0, so that edge only retimes GATE
* and DATA and never enters the line.
VTRIG trig_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {high - edge} {tp})
RTRIG trig_src trig 50
VHIGH high 0 {vdd}
RDATA high data 50
VGATE gate_src 0 PWL(0 0 {t0 + high/2} 0 {t0 + high/2 + edge} {vdd})
RGATE gate_src gate 50
VLOW low 0 0
RMODE low mode 1k
RPD low pd 1k

* The run stops once tap 10 has fired in the last period, about 2 ns after
* its rising edge at every corner.
* A 50 ps step limit moved no peak by more than 0.01 mV and no delay by more
* than 0.5 ps against 10 ps at typical, in less time.
.tran 1p {t0 + 20*tp + 2.5n} 0 50p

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
wrdata impulse.txt v(out) v(vterm) v(trig) v(vdd) v(iref) pg1 ng1 pg10 ng10
.endc

.end
