* energy: OOK at 100 MHz with all ten taps on, each polarity in turn

.include harness.inc
.include tuning.inc

* Every tap is positive for the trigger edges 0 to 2 and negative from edge 3
* on; POL moves halfway between edges 2 and 3, in a period that no count uses.
.param tp=10n t0=2n edge=50p
.param turn={t0 + 2.5*tp}
VPOL pol_src 0 PWL(0 {vdd} {turn} {vdd} {turn + edge} 0)
RPOL1 pol_src pol1 1k
RPOL2 pol_src pol2 1k
RPOL3 pol_src pol3 1k
RPOL4 pol_src pol4 1k
RPOL5 pol_src pol5 1k
RPOL6 pol_src pol6 1k
RPOL7 pol_src pol7 1k
RPOL8 pol_src pol8 1k
RPOL9 pol_src pol9 1k
RPOL10 pol_src pol10 1k
VHIGH high 0 {vdd}
* The taps are enabled 0.5 ns into the run, because the operating point with
* every tap enabled does not converge; edge 0 at 2 ns is not counted.
VEN en_src 0 PWL(0 0 0.5n 0 0.55n {vdd})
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
VLOW low 0 0

VTRIG trig_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {tp/2 - edge} {tp})
RTRIG trig_src trig 50
RDATA high data 50
RGATE high gate 50
RMODE low mode 1k
RPD low pd 1k

* An integral of the supply currents, so reltol 1e-3 and a 100 ps step limit
* serve. At typical this deck reads 23.54 pJ against 23.49 pJ for seven periods
* at reltol 1e-4 with a 20 ps step limit.
.tran 2p {t0 + 4*tp + 0.2n} 0 100p

* KLU takes the same time points as the default solver and solves them faster
.option klu

.control
set num_threads=1
option reltol=1e-3
save v(trig) v(vdd) v(vterm) v(vref) i(vvdd) i(vvterm) i(vvref)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata energy.txt v(trig) v(vdd) v(vterm) v(vref) i(vvdd) i(vvterm) i(vvref)
.endc

.end
