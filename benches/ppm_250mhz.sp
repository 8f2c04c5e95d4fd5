* ppm_250mhz: 32-bit PRBS in PPM at 250 MHz, every tap enabled

.include harness.inc
.include tuning.inc
.include prbs_stimulus_250mhz.inc

* pins through a real source impedance
RTRIG trig_src trig 50
RDATA data_src data 50
RGATE gate_src gate 50
VMODE mode_src 0 {vdd}
RMODE mode_src mode 1k
VPD pd_src 0 0
RPD pd_src pd 1k

* every tap positive
* The taps are enabled 0.5 ns into the run, because the operating point with
* every tap enabled does not converge; the first trigger edge is at 2 ns.
VEN en_src 0 PWL(0 0 0.5n 0 0.55n {vdd})
VHIGH high 0 {vdd}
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

* solver settings of the PRBS benches
.tran 2p {tstop} 0 100p

.control
set num_threads=1
option reltol=1e-3 trtol=12
save v(out) v(vterm) v(trig) v(xdut.xcore.tout) v(vdd)
run
let tout = v(xdut.xcore.tout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ppm_250mhz.txt v(out) v(vterm) v(trig) tout v(vdd)
.endc

.end
