* Written by hand from the delay-line notes (stage of 109 ps) until make tune, which
* regenerates this file with benches/tap_timing.tcl, has run at every corner.
* VTUNE of each corner's 100 ps setting, picked by the corner's supply and
* temperature. Any other condition sets vtune_set; without it VTUNE is 0 V
* and no tap fires.
.param vtune_typical=0.516 vtune_slow_hot=0.641 vtune_slow_cold=0.632 vtune_fast_cold=0.463 vtune_fast_hot=0.44
.param vtune_set=0
BVTUNE vtune_src 0 V={vtune_set > 0 ? vtune_set
+ : abs(vdd - 1.2) < 1m && abs(temper - 27) < 0.1 ? vtune_typical
+ : abs(vdd - 1.08) < 1m && abs(temper - 85) < 0.1 ? vtune_slow_hot
+ : abs(vdd - 1.08) < 1m && abs(temper + 40) < 0.1 ? vtune_slow_cold
+ : abs(vdd - 1.32) < 1m && abs(temper + 40) < 0.1 ? vtune_fast_cold
+ : abs(vdd - 1.32) < 1m && abs(temper - 85) < 0.1 ? vtune_fast_hot
+ : 0}
RVTUNE vtune_src vtune 1k
