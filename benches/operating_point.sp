* operating_point: the awake transmitter at rest, every node written for make nodeset

.include harness.inc
.include tuning.inc
.include doublet.inc

* pins at rest, as at the start of the PRBS decks
VLOW low 0 0
VHIGH high 0 {vdd}
RTRIG low trig 50
RDATA high data 50
RGATE low gate 50
RMODE high mode 1k
RPD low pd 1k

* A transient of two steps, so that the operating point honours the .ic
* of the harness and the dump starts in the state that every deck starts in.
.tran 1p 2p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata operating_point.txt all
let awake_supply_ma = -1000 * vvdd#branch[0]
print awake_supply_ma
.endc

.end
