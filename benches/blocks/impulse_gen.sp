* impulse_gen at typical, fired by the delay_line taps and loaded by switched_source
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
.param vsup=1.2 vtune=0.56

* the netlists are written flat, so each is wrapped here in its port order
.subckt delay_line TIN VTUNE PD TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 VBND VBPD VDD VSS
.include build/xschem/delay_line.spice
.ends
.subckt impulse_gen A EN POL VBND VBPD PG NG VDD VSS
.include build/xschem/impulse_gen.spice
.ends
.subckt switched_source PG NG VBP VBPC VBN VBNC LINE VDD VSS
.include build/xschem/switched_source.spice
.ends

* supplies, the generators under test on their own
Vdd vdd 0 {vsup}
Vddi vddi 0 {vsup}
Vdd5 vdd5 0 {vsup}
Vdd6 vdd6 0 {vsup}
Vpd pd 0 0
Vtune vtsrc 0 {vtune}
Rtune vtsrc vtune 1k
Ven en 0 {vsup}
Vterm vterm 0 {vsup/2}

* source bias at the typical operating point of switched_source
Vbp vbp 0 0.562
Vbpc vbpc 0 0.273
Vbn vbn 0 0.687
Vbnc vbnc 0 0.931

* trigger through 50 ohm with 50 ps edges
Vtrig src 0 pulse(0 {vsup} 1n 50p 50p 2n 5n)
Rtrig src tin 50

Xline tin vtune pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 vbnd vbpd vdd 0 delay_line

* tap 5 fires PG and tap 6 fires NG, tap 7 is disabled
Xig1 tap1 en vddi vbnd vbpd pg1 ng1 vddi 0 impulse_gen
Xig2 tap2 en 0 vbnd vbpd pg2 ng2 vddi 0 impulse_gen
Xig3 tap3 en vddi vbnd vbpd pg3 ng3 vddi 0 impulse_gen
Xig4 tap4 en 0 vbnd vbpd pg4 ng4 vddi 0 impulse_gen
Xig5 tap5 en vddi vbnd vbpd pg5 ng5 vdd5 0 impulse_gen
Xig6 tap6 en 0 vbnd vbpd pg6 ng6 vdd6 0 impulse_gen
Xig7 tap7 0 vddi vbnd vbpd pg7 ng7 vddi 0 impulse_gen
Xig8 tap8 en 0 vbnd vbpd pg8 ng8 vddi 0 impulse_gen
Xig9 tap9 en vddi vbnd vbpd pg9 ng9 vddi 0 impulse_gen
Xig10 tap10 en 0 vbnd vbpd pg10 ng10 vddi 0 impulse_gen

* real switch gates on the measured taps, each LINE into both line directions
Xs5 pg5 ng5 vbp vbpc vbn vbnc line5 vdd 0 switched_source
Xs6 pg6 ng6 vbp vbpc vbn vbnc line6 vdd 0 switched_source
Xs7 pg7 ng7 vbp vbpc vbn vbnc line7 vdd 0 switched_source
Rline5 line5 vterm 25
Rline6 line6 vterm 25
Rline7 line7 vterm 25

* The other taps' gates see their own generator's drivers only.
.control
save tap5 tap6 pg5 ng5 pg6 ng6 pg7 ng7 vdd5#branch vdd6#branch
tran 2p 6n
let half = 0.6
let lo = 0.12
let hi = 1.08
let failed = 0

* leading edges and widths at half VDD
meas tran pgdelay trig v(tap5) val=half rise=1 targ v(pg5) val=half fall=1
meas tran pgend trig v(tap5) val=half rise=1 targ v(pg5) val=half rise=1
meas tran ngdelay trig v(tap6) val=half rise=1 targ v(ng6) val=half rise=1
meas tran ngend trig v(tap6) val=half rise=1 targ v(ng6) val=half fall=1
if pgdelay = 0 or pgend = 0 or ngdelay = 0 or ngend = 0
  let failed = 1
end
let pgwidth = pgend - pgdelay
let ngwidth = ngend - ngdelay
let skew = ngdelay - pgdelay

* gate edges, 10 to 90 percent
meas tran pgfall trig v(pg5) val=hi fall=1 targ v(pg5) val=lo fall=1
meas tran pgrise trig v(pg5) val=lo rise=1 targ v(pg5) val=hi rise=1
meas tran ngrise trig v(ng6) val=lo rise=1 targ v(ng6) val=hi rise=1
meas tran ngfall trig v(ng6) val=hi fall=1 targ v(ng6) val=lo fall=1
if pgfall = 0 or pgrise = 0 or ngrise = 0 or ngfall = 0
  let failed = 1
end

* swing, and no pulse on the falling tap edge, from the wrong polarity, or when disabled
meas tran pgmin min v(pg5) from=1n to=3.4n
meas tran ngmax max v(ng6) from=1n to=3.4n
meas tran pgfallmin min v(pg5) from=3.4n to=6n
meas tran ngfallmax max v(ng6) from=3.4n to=6n
meas tran pgidle min v(pg6) from=0 to=6n
meas tran ngidle max v(ng5) from=0 to=6n
meas tran pg7min min v(pg7) from=0 to=6n
meas tran ng7max max v(ng7) from=0 to=6n

* energy of one firing, static part removed, over the rising tap edge and over the whole cycle
meas tran qfire integ vdd5#branch from=1.2n to=3.2n
meas tran qcycle integ vdd5#branch from=0.5n to=5.5n
meas tran istatic avg vdd5#branch from=0.5n to=1.0n
meas tran qfiren integ vdd6#branch from=1.2n to=3.2n
meas tran qcyclen integ vdd6#branch from=0.5n to=5.5n
meas tran istaticn avg vdd6#branch from=0.5n to=1.0n
let pgenergy = -(qfire - istatic * 2n) * 1.2
let pgcycle = -(qcycle - istatic * 5n) * 1.2
let ngenergy = -(qfiren - istaticn * 2n) * 1.2
let ngcycle = -(qcyclen - istaticn * 5n) * 1.2

if failed = 1
  echo "error: a pulse edge was not found"
  quit 1
end
print pgdelay ngdelay skew pgwidth ngwidth pgfall pgrise ngrise ngfall pgmin ngmax
print pgfallmin ngfallmax pgidle ngidle pg7min ng7max pgenergy pgcycle ngenergy ngcycle
.endc
.end
