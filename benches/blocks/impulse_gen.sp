* impulse_gen on the delay line taps, each polarity into a switched_source
* Typical as written. For another corner swap the three .lib sections, .temp,
* vsup, vtune and the four source biases for that corner's values (the table
* in doc/notes/impulse_gen.md lists the ones we ran).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
.param vsup=1.2 vtune=0.56
.param vbp=0.608 vbpc=0.273 vbn=0.687 vbnc=0.931

* the netlists are written flat, so each is wrapped here in its port order
.subckt delay_line TIN VTUNE PD TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 VBND VBPD VDD VSS
.include build/xschem/delay_line.spice
.ends
.subckt impulse_gen A EN POL PD VBND VBPD PG NG VDD VSS
.include build/xschem/impulse_gen.spice
.ends
.subckt switched_source PG NG VBP VBPC VBN VBNC LINE VDD VSS
.include build/xschem/switched_source.spice
.ends

* supplies, the two generators under test on their own
Vdd vdd 0 {vsup}
Vddi vddi 0 {vsup}
Vdd5 vdd5 0 {vsup}
Vdd6 vdd6 0 {vsup}
Vpd pd 0 0
Vtune vtsrc 0 {vtune}
Rtune vtsrc vtune 1k
Ven en 0 {vsup}
Vterm vterm 0 {vsup/2}

* source bias at the corner's operating point of switched_source
Vbp vbp 0 {vbp}
Vbpc vbpc 0 {vbpc}
Vbn vbn 0 {vbn}
Vbnc vbnc 0 {vbnc}

* trigger through 50 ohm with 50 ps edges
Vtrig src 0 pulse(0 {vsup} 1n 50p 50p 2n 5n)
Rtrig src tin 50

Xline tin vtune pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 vbnd vbpd vdd 0 delay_line

* tap 5 fires PG, tap 6 fires NG, tap 7 is enabled with POL high but in
* power-down on its own, the rest are disabled tap loads
Xig1 tap1 0 vddi pd vbnd vbpd pg1 ng1 vddi 0 impulse_gen
Xig2 tap2 0 0 pd vbnd vbpd pg2 ng2 vddi 0 impulse_gen
Xig3 tap3 0 vddi pd vbnd vbpd pg3 ng3 vddi 0 impulse_gen
Xig4 tap4 0 0 pd vbnd vbpd pg4 ng4 vddi 0 impulse_gen
Xig5 tap5 en vddi pd vbnd vbpd pg5 ng5 vdd5 0 impulse_gen
Xig6 tap6 en 0 pd vbnd vbpd pg6 ng6 vdd6 0 impulse_gen
Xig7 tap7 en vddi vddi vbnd vbpd pg7 ng7 vddi 0 impulse_gen
Xig8 tap8 0 0 pd vbnd vbpd pg8 ng8 vddi 0 impulse_gen
Xig9 tap9 0 vddi pd vbnd vbpd pg9 ng9 vddi 0 impulse_gen
Xig10 tap10 0 0 pd vbnd vbpd pg10 ng10 vddi 0 impulse_gen

* real switch gates with their wiring, each LINE into both line directions
Xs5 pg5 ng5 vbp vbpc vbn vbnc line5 vdd 0 switched_source
Xs6 pg6 ng6 vbp vbpc vbn vbnc line6 vdd 0 switched_source
Cpg5 pg5 0 8f
Cng5 ng5 0 8f
Cpg6 pg6 0 8f
Cng6 ng6 0 8f
Cline5 line5 0 20f
Cline6 line6 0 20f
Rline5 line5 vterm 25
Rline6 line6 vterm 25

.control
set num_threads=1
save vdd tap5 tap6 pg5 ng5 pg6 ng6 pg7 ng7 line5 line6 vdd5#branch vdd6#branch
tran 2p 5n
meas tran vsupply avg v(vdd) from=0 to=1n
let half = vsupply / 2
let failed = 0

* tap spacing and gate pulses at half VDD
meas tran stage trig v(tap5) val=half rise=1 targ v(tap6) val=half rise=1
meas tran pgdelay trig v(tap5) val=half rise=1 targ v(pg5) val=half fall=1
meas tran pgend trig v(tap5) val=half rise=1 targ v(pg5) val=half rise=1
meas tran ngdelay trig v(tap6) val=half rise=1 targ v(ng6) val=half rise=1
meas tran ngend trig v(tap6) val=half rise=1 targ v(ng6) val=half fall=1
if stage = 0 or pgdelay = 0 or pgend = 0 or ngdelay = 0 or ngend = 0
  let failed = 1
end
let pgwidth = pgend - pgdelay
let ngwidth = ngend - ngdelay
let pgshare = pgwidth / stage
let ngshare = ngwidth / stage
let skew = ngdelay - pgdelay

* swing, and nothing on the falling tap edge, the other polarity or in power-down
meas tran pgmin min v(pg5) from=1n to=3.4n
meas tran ngmax max v(ng6) from=1n to=3.4n
meas tran pgfallmin min v(pg5) from=3.4n to=5n
meas tran ngfallmax max v(ng6) from=3.4n to=5n
meas tran pgidle min v(pg6) from=0 to=5n
meas tran ngidle max v(ng5) from=0 to=5n
meas tran pg7min min v(pg7) from=0 to=5n
meas tran ng7max max v(ng7) from=0 to=5n

* peak into 25 ohm
let vline5 = v(line5) - half
let vline6 = v(line6) - half
meas tran pgpeak max vline5 from=1n to=3.4n
meas tran ngpeak min vline6 from=1n to=3.4n

* energy of one trigger cycle from each generator's own supply, static part removed
meas tran qpg integ vdd5#branch from=0.5n to=5n
meas tran ipg avg vdd5#branch from=0.5n to=1n
meas tran qng integ vdd6#branch from=0.5n to=5n
meas tran ing avg vdd6#branch from=0.5n to=1n
let pgenergy = -(qpg - ipg * 4.5n) * vsupply
let ngenergy = -(qng - ing * 4.5n) * vsupply

if failed = 1
  echo "error: a pulse edge was not found"
  quit 1
end
print stage pgdelay ngdelay skew pgwidth ngwidth pgshare ngshare
print pgmin ngmax pgfallmin ngfallmax pgidle ngidle pg7min ng7max
print pgpeak ngpeak pgenergy ngenergy
.endc
.end
