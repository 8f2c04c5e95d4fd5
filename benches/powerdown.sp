* powerdown: supply current with PD high and the trigger stopped

.include harness.inc
.include tuning.inc

VHIGH high 0 {vdd}
VLOW low 0 0
RPD high pd 1k
RTRIG low trig 50
RDATA low data 50
RGATE low gate 50
RMODE low mode 1k
.include doublet.inc

.tran 5n 200n

.control
set num_threads=1
save v(vdd) v(vterm) i(vvdd) i(vvterm)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata powerdown.txt v(vdd) v(vterm) i(vvdd) i(vvterm)
.endc

.end
