switched_source pulse test at typical

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4

* xschem leaves the top-level .subckt line commented, so the cell is wrapped here
.subckt switched_source PG NG VBP VBPC VBN VBNC LINE VDD VSS
.include build/xschem/switched_source.spice
.ends

.subckt inverter a y vdd vss wp=2u wn=1u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=4
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=4
.ends

.param vsupply=1.2 vterm={vsupply/2}
.param widthp=75p widthn=70p edge=25p start=200p

* supplies: the cell and the gate drivers on separate sources
vdd vdd 0 {vsupply}
vdrive vdrv 0 {vsupply}
vterm vterm 0 {vterm}

* bias rails at the typical operating point of the cell
vbp vbp 0 0.608
vbpc vbpc 0 0.273
vbn vbn 0 0.687
vbnc vbnc 0 0.931

* gate pulses through 50 ohm and two tapered inverters
* The PMOS chain fires first and the NMOS chain 1 ns later. The source widths
* are set so that PG and NG are 70 ps wide at their 50% points.
vinp inp 0 pulse({vsupply} 0 {start} {edge} {edge} {widthp-edge} 10n)
rinp inp inp1 50
xip1 inp1 ap1 vdrv 0 inverter wp=20u wn=10u
xip2 ap1 pgdrive vdrv 0 inverter wp=48u wn=24u
vpgsense pgdrive pg 0
vinn inn 0 pulse(0 {vsupply} {start+1n} {edge} {edge} {widthn-edge} 10n)
rinn inn inn1 50
xin1 inn1 an1 vdrv 0 inverter wp=10u wn=5u
xin2 an1 ngdrive vdrv 0 inverter wp=24u wn=12u
vngsense ngdrive ng 0

* cell, wiring estimate and the two line directions
xsource pg ng vbp vbpc vbn vbnc tap vdd 0 switched_source
vsense tap line 0
cwire line 0 20f
rnear line vterm 50
rfar line vterm 50

.control
set num_threads=1
tran 0.5p 2.2n 0 0.5p
let iout = i(vsense)
let vout = v(line) - 0.6
let half = 0.5
meas tran ipos_peak max iout from=0.1n to=1.1n
meas tran vpos_peak max vout from=0.1n to=1.1n
meas tran ineg_peak min iout from=1.1n to=2.1n
meas tran vneg_peak min vout from=1.1n to=2.1n
let ipos_half = ipos_peak/2
let ineg_half = ineg_peak/2
meas tran tpos_rise when iout=ipos_half rise=1 from=0.1n to=1.1n
meas tran tpos_fall when iout=ipos_half fall=1 from=0.1n to=1.1n
meas tran tneg_fall when iout=ineg_half fall=1 from=1.1n to=2.1n
meas tran tneg_rise when iout=ineg_half rise=1 from=1.1n to=2.1n
meas tran pg_fall when v(pg)=0.6 fall=1
meas tran pg_rise when v(pg)=0.6 rise=1
meas tran ng_rise when v(ng)=0.6 rise=1
meas tran ng_fall when v(ng)=0.6 fall=1
meas tran pg_edge trig v(pg) val=0.96 fall=1 targ v(pg) val=0.24 fall=1
meas tran ng_edge trig v(ng) val=0.24 rise=1 targ v(ng) val=0.96 rise=1
meas tran qpos integ i(vdd) from=0.1n to=1.1n
meas tran qneg integ i(vdd) from=1.1n to=2.1n
let pg_mid = (pg_fall + pg_rise)/2
let ng_mid = (ng_rise + ng_fall)/2
meas tran qpg integ i(vpgsense) from=0.1n to=$&pg_mid
meas tran qng integ i(vngsense) from=1.1n to=$&ng_mid
let fwhm_pos = tpos_fall - tpos_rise
let fwhm_neg = tneg_rise - tneg_fall
let pg_width = pg_rise - pg_fall
let ng_width = ng_fall - ng_rise
let qvdd_pos = -qpos
let qvdd_neg = -qneg
let cpg = -qpg/1.2
let cng = qng/1.2
echo "results"
print ipos_peak vpos_peak fwhm_pos ineg_peak vneg_peak fwhm_neg
print pg_width ng_width pg_edge ng_edge qvdd_pos qvdd_neg cpg cng
.endc

.end
