* artpulse testbench supplies and references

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

* PPM offset tuning through the bench's 1 kohm
.param vppm_set=0.54
VVPPM vppm_src 0 {vppm_set}
RVPPM vppm_src vppm 1k
