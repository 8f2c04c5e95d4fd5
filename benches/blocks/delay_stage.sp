* delay_line stage delay at slow_hot with VTUNE at VDD and the real tap load
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp 85
.option method=gear reltol=1e-4
.param vsup=1.08 vtune=1.08

* the netlists are written flat, so each is wrapped here in its port order
.subckt delay_line TIN VTUNE PD TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 VBND VBPD VDD VSS
.include build/xschem/delay_line.spice
.ends
.subckt impulse_gen A EN POL PD VBND VBPD PG NG VDD VSS
.include build/xschem/impulse_gen.spice
.ends

* supplies, the impulse generators on their own so the line's energy is separate
Vdd vdd 0 {vsup}
Vddi vddi 0 {vsup}
Vpd pd 0 0
Vtune vtsrc 0 {vtune}
Rtune vtsrc vtune 1k
Ven en 0 {vsup}

* trigger through 50 ohm with 50 ps edges
Vtrig src 0 pulse(0 {vsup} 1n 50p 50p 2n 5n)
Rtrig src tin 50

Xline tin vtune pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 vbnd vbpd vdd 0 delay_line

* real tap loads, alternate polarities
Xig1 tap1 en vddi pd vbnd vbpd pg1 ng1 vddi 0 impulse_gen
Xig2 tap2 en 0 pd vbnd vbpd pg2 ng2 vddi 0 impulse_gen
Xig3 tap3 en vddi pd vbnd vbpd pg3 ng3 vddi 0 impulse_gen
Xig4 tap4 en 0 pd vbnd vbpd pg4 ng4 vddi 0 impulse_gen
Xig5 tap5 en vddi pd vbnd vbpd pg5 ng5 vddi 0 impulse_gen
Xig6 tap6 en 0 pd vbnd vbpd pg6 ng6 vddi 0 impulse_gen
Xig7 tap7 en vddi pd vbnd vbpd pg7 ng7 vddi 0 impulse_gen
Xig8 tap8 en 0 pd vbnd vbpd pg8 ng8 vddi 0 impulse_gen
Xig9 tap9 en vddi pd vbnd vbpd pg9 ng9 vddi 0 impulse_gen
Xig10 tap10 en 0 pd vbnd vbpd pg10 ng10 vddi 0 impulse_gen

* switch gate stand-ins until switched_source lands
Cpg1 pg1 0 200f
Cpg2 pg2 0 200f
Cpg3 pg3 0 200f
Cpg4 pg4 0 200f
Cpg5 pg5 0 200f
Cpg6 pg6 0 200f
Cpg7 pg7 0 200f
Cpg8 pg8 0 200f
Cpg9 pg9 0 200f
Cpg10 pg10 0 200f
Cng1 ng1 0 100f
Cng2 ng2 0 100f
Cng3 ng3 0 100f
Cng4 ng4 0 100f
Cng5 ng5 0 100f
Cng6 ng6 0 100f
Cng7 ng7 0 100f
Cng8 ng8 0 100f
Cng9 ng9 0 100f
Cng10 ng10 0 100f

.control
save tap2 tap10
tran 2p 7n
let half = 0.54
let failed = 0

* stage delay, taps 2 to 10
meas tran span trig v(tap2) val=half rise=1 targ v(tap10) val=half rise=1
meas tran spanfall trig v(tap2) val=half fall=1 targ v(tap10) val=half fall=1
if span = 0 or spanfall = 0
  let failed = 1
end
let stage = span / 8
let stagefall = spanfall / 8

if failed = 1
  echo "error: a tap edge was not found"
  quit 1
end
print stage stagefall
.endc
.end
