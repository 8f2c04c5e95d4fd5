* delay_line alone: mean stage delay at VTUNE = VDD on the rising edge

* the trigger through 50 ohm with 50 ps edges, VTUNE through 1 kohm
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vtune vtune_src 0 {vdd}
Rtune vtune_src vtune 1k
Vtrig trig_src 0 pulse(0 {vdd} 200p 50p 50p 1.6n 4n)
Rtrig trig_src tin 50

Xdut tin vtune pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 vbnd vbpd vdd 0 delay_line

* tap loads: an inverter with the gate area of impulse_gen's A input
* (4.6 um PMOS and 3.5 um NMOS at 0.13 um)
XMPL1 out1 tap1 vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=1 m=1
XMNL1 out1 tap1 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XMPL2 out2 tap2 vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=1 m=1
XMNL2 out2 tap2 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XMPL3 out3 tap3 vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=1 m=1
XMNL3 out3 tap3 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XMPL4 out4 tap4 vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=1 m=1
XMNL4 out4 tap4 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XMPL5 out5 tap5 vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=1 m=1
XMNL5 out5 tap5 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XMPL6 out6 tap6 vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=1 m=1
XMNL6 out6 tap6 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XMPL7 out7 tap7 vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=1 m=1
XMNL7 out7 tap7 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XMPL8 out8 tap8 vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=1 m=1
XMNL8 out8 tap8 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XMPL9 out9 tap9 vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=1 m=1
XMNL9 out9 tap9 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XMPL10 out10 tap10 vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=1 m=1
XMNL10 out10 tap10 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1

.control
set num_threads=1
save tap1 tap10 vdd
tran 1p 1.8n
let half = v(vdd)[0] / 2

* taps 1 to 10 span stages 2 to 10
meas tran first when v(tap1)=half rise=1
meas tran last when v(tap10)=half rise=1
let stage_delay_ps = (last - first) / 9 * 1e12
echo "stage_delay_ps = $&stage_delay_ps"
.endc
.end
