* artpulse testbench harness: supplies, references, antenna and the part

.include ../spice/line10.spice
.include ../spice/artpulse.spice

.param iref_set=50u

* supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0
VVTERM vterm 0 {vterm}

* reference: a PMOS mirror on its own supply, so an open IREF pin stops it
* (wide and short for a small saturation voltage, since IREF sits high at slow_cold)
VVREF vref 0 {vdd}
IREFSRC refdiode 0 {iref_set}
XMREF1 refdiode refdiode vref vref sg13_lv_pmos w=40u l=0.5u ng=4 m=1
XMREF2 iref refdiode vref vref sg13_lv_pmos w=40u l=0.5u ng=4 m=1

* antenna
RANT out vterm 50

XDUT vdd vss vterm trig data mode gate pd
+ en1 en2 en3 en4 en5 en6 en7 en8 en9 en10
+ pol1 pol2 pol3 pol4 pol5 pol6 pol7 pol8 pol9 pol10
+ iref vtune vppm out artpulse

* PPM offset tuning through the bench's 1 kohm
.param vppm_set=0.54
VVPPM vppm_src 0 {vppm_set}
RVPPM vppm_src vppm 1k
