* shared nets of a test harness
VVDD vdd 0 1.2
XMREF refdiode refdiode vdd vdd sg13_lv_pmos w=1u l=1u
.ic v(xdut.x1.qb)=0
+ v(xdut.x1.q)={vdd}
