* artpulse testbench harness: supplies, references, antenna and the part

.include supplies.inc
.include ../spice/line10.spice
.include ../spice/artpulse.spice

* antenna
RANT out vterm 50

XDUT vdd vss vterm trig data mode gate pd
+ en1 en2 en3 en4 en5 en6 en7 en8 en9 en10
+ pol1 pol2 pol3 pol4 pol5 pol6 pol7 pol8 pol9 pol10
+ iref vtune vppm out artpulse

* splitter's select flops cleared, as PD leaves them
* The operating point may otherwise come up with both selects set, and then
* the first trigger edge runs down the line before GATE has been retimed.
.ic v(xdut.xcore.xsplit.esel_mb)={vdd} v(xdut.xcore.xsplit.lsel_mb)={vdd}
+ v(xdut.xcore.xsplit.sele)=0 v(xdut.xcore.xsplit.sell)=0

* initial guesses of the operating point (make nodeset)
.include nodeset.inc
