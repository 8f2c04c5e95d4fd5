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
