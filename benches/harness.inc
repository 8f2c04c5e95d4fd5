* artpulse testbench harness: supplies, references, antenna and the part

.include ../spice/line10.spice
.include ../spice/artpulse.spice

.param vtune_set=0.6
.param vppm_set=0.6
.param iref_set=50u

* supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0
VVTERM vterm 0 {vterm}

* reference: a PMOS mirror on its own supply, so an open IREF pin stops it
VVREF vref 0 {vdd}
IREFSRC refdiode 0 {iref_set}
XMREF1 refdiode refdiode vref vref sg13_lv_pmos w=10u l=1u ng=2 m=1
XMREF2 iref refdiode vref vref sg13_lv_pmos w=10u l=1u ng=2 m=1

* tuning inputs through the bench's 1 kohm
VVTUNE vtune_src 0 {vtune_set}
RVTUNE vtune_src vtune 1k
VVPPM vppm_src 0 {vppm_set}
RVPPM vppm_src vppm 1k

* antenna
RANT out vterm 50

XDUT vdd vss vterm trig data mode gate pd
+ en1 en2 en3 en4 en5 en6 en7 en8 en9 en10
+ pol1 pol2 pol3 pol4 pol5 pol6 pol7 pol8 pol9 pol10
+ iref vtune vppm out artpulse
