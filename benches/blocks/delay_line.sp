* delay_line at typical: stage delay, spacings, edges, TIN load and energy per trigger
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
.param vsup=1.2 vtune=0.516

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
save tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 vbnd vbpd vdd#branch vtrig#branch
tran 2p 6n
let half = 0.6
let lo = 0.12
let hi = 1.08
let failed = 0

* stage delay, taps 2 to 10
meas tran span trig v(tap2) val=half rise=1 targ v(tap10) val=half rise=1
meas tran spanfall trig v(tap2) val=half fall=1 targ v(tap10) val=half fall=1
if span = 0 or spanfall = 0
  let failed = 1
end
let stage = span / 8
let stagefall = spanfall / 8

* adjacent spacings
meas tran s1 trig v(tap1) val=half rise=1 targ v(tap2) val=half rise=1
meas tran s2 trig v(tap2) val=half rise=1 targ v(tap3) val=half rise=1
meas tran s3 trig v(tap3) val=half rise=1 targ v(tap4) val=half rise=1
meas tran s4 trig v(tap4) val=half rise=1 targ v(tap5) val=half rise=1
meas tran s5 trig v(tap5) val=half rise=1 targ v(tap6) val=half rise=1
meas tran s6 trig v(tap6) val=half rise=1 targ v(tap7) val=half rise=1
meas tran s7 trig v(tap7) val=half rise=1 targ v(tap8) val=half rise=1
meas tran s8 trig v(tap8) val=half rise=1 targ v(tap9) val=half rise=1
meas tran s9 trig v(tap9) val=half rise=1 targ v(tap10) val=half rise=1

* tap edges, 10 to 90 percent
meas tran taprise trig v(tap5) val=lo rise=1 targ v(tap5) val=hi rise=1
meas tran tapfall trig v(tap5) val=hi fall=1 targ v(tap5) val=lo fall=1

* bias rails before the first edge
meas tran vbnd_dc find v(vbnd) at=0.9n
meas tran vbpd_dc find v(vbpd) at=0.9n

* TIN load from the charge drawn through the source on the rising edge
meas tran qtin integ vtrig#branch from=0.95n to=1.5n
let ctin = -qtin / 1.2

* line energy per trigger, rise and fall, less the static part
meas tran qline integ vdd#branch from=0.9n to=5.9n
meas tran istatic avg vdd#branch from=0.5n to=0.9n
let energy = -(qline - istatic * 5n) * 1.2

if failed = 1
  echo "error: a tap edge was not found"
  quit 1
end
print stage stagefall s1 s2 s3 s4 s5 s6 s7 s8 s9 taprise tapfall vbnd_dc vbpd_dc ctin energy istatic
.endc
.end
