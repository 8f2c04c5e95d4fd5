* energy: OOK at 100 MHz with all ten taps on, ten pulses counted

.include harness.inc
.include tuning.inc

.param tp=10n t0=2n edge=50p
VHIGH high 0 {vdd}
VLOW low 0 0
REN1 high en1 1k
REN2 high en2 1k
REN3 high en3 1k
REN4 high en4 1k
REN5 high en5 1k
REN6 high en6 1k
REN7 high en7 1k
REN8 high en8 1k
REN9 high en9 1k
REN10 high en10 1k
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

VTRIG trig_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {tp/2 - edge} {tp})
RTRIG trig_src trig 50
RDATA high data 50
RGATE high gate 50
RMODE low mode 1k
RPD low pd 1k

.tran 2p {t0 + 12*tp} 0 20p

.control
set num_threads=1
save v(trig) v(vdd) v(vterm) v(vref) i(vvdd) i(vvterm) i(vvref)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata energy.txt v(trig) v(vdd) v(vterm) v(vref) i(vvdd) i(vvterm) i(vvref)
.endc

.end
