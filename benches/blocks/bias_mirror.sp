bias_mirror wake-up, burst droop and power-down at typical

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4

* xschem leaves the top-level .subckt line commented, so the cells are wrapped here
.subckt switched_source PG NG VBP VBPC VBN VBNC LINE VDD VSS
.include build/xschem/switched_source.spice
.ends
.subckt bias_mirror IREF PD VBN VBNC VBP VBPC VDD VSS
.include build/xschem/bias_mirror.spice
.ends

.subckt inverter a y vdd vss wp=2u wn=1u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=4
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=4
.ends

* one tap: gate driver, switched source and its two line directions
.subckt tap in ng vbp vbpc vbn vbnc vdd vdrv vterm vss
rin in in1 50
xi1 in1 a1 vdrv vss inverter wp=20u wn=10u
xi2 a1 pg vdrv vss inverter wp=48u wn=24u
xsource pg ng vbp vbpc vbn vbnc tap vdd vss switched_source
vsense tap line 0
cwire line vss 20f
rnear line vterm 50
rfar line vterm 50
.ends

.param vsupply=1.2 vterm={vsupply/2}
.param tpd=100n tsingle=300n tburst=310n tlongp=330n tlongn=345n

* supplies: the cells, the gate drivers and the bench reference on separate sources
vdd vdd 0 {vsupply}
vdrive vdrv 0 {vsupply}
vterm vterm 0 {vterm}
vref vref 0 {vsupply}

* bench reference: the harness's PMOS mirror on its own supply
irefsrc rd 0 50u
xref1 rd rd vref vref sg13_lv_pmos w=40u l=0.5u ng=4
xref2 irefout rd vref vref sg13_lv_pmos w=40u l=0.5u ng=4
viref irefout iref 0

* power-down released at tpd
vpd pdsrc 0 pwl(0 {vsupply} {tpd} {vsupply} {tpd+50p} 0)
rpd pdsrc pd 50

vddbias vdd vddb 0
xbias iref pd vbn vbnc vbp vbpc vddb 0 bias_mirror

* taps: tap 1 fires alone, then the burst 100 ps apart, then a long PMOS pulse
* on tap 1 and a long NMOS pulse on tap 2 for the static current
vnglow nglow 0 0
vng2 ng2src 0 pwl(0 0 {tlongn} 0 {tlongn+25p} {vsupply} {tlongn+10n} {vsupply} {tlongn+10n+25p} 0)
rng2 ng2src ng2in 50
xng2a ng2in ng2a vdrv 0 inverter wp=10u wn=5u
xng2b ng2a ng2 vdrv 0 inverter wp=24u wn=12u
vin1 in1 0 pwl(0 {vsupply} {tsingle} {vsupply} {tsingle+25p} 0 {tsingle+75p} 0 {tsingle+100p} {vsupply}
+ {tburst} {vsupply} {tburst+25p} 0 {tburst+75p} 0 {tburst+100p} {vsupply}
+ {tlongp} {vsupply} {tlongp+25p} 0 {tlongp+10n} 0 {tlongp+10n+25p} {vsupply})
xtap1 in1 nglow vbp vbpc vbn vbnc vdd vdrv vterm 0 tap
vin2 in2 0 pulse({vsupply} 0 {tburst+100p} 25p 25p 50p 1)
xtap2 in2 ng2 vbp vbpc vbn vbnc vdd vdrv vterm 0 tap
vin3 in3 0 pulse({vsupply} 0 {tburst+200p} 25p 25p 50p 1)
xtap3 in3 nglow vbp vbpc vbn vbnc vdd vdrv vterm 0 tap
vin4 in4 0 pulse({vsupply} 0 {tburst+300p} 25p 25p 50p 1)
xtap4 in4 nglow vbp vbpc vbn vbnc vdd vdrv vterm 0 tap
vin5 in5 0 pulse({vsupply} 0 {tburst+400p} 25p 25p 50p 1)
xtap5 in5 nglow vbp vbpc vbn vbnc vdd vdrv vterm 0 tap
vin6 in6 0 pulse({vsupply} 0 {tburst+500p} 25p 25p 50p 1)
xtap6 in6 nglow vbp vbpc vbn vbnc vdd vdrv vterm 0 tap
vin7 in7 0 pulse({vsupply} 0 {tburst+600p} 25p 25p 50p 1)
xtap7 in7 nglow vbp vbpc vbn vbnc vdd vdrv vterm 0 tap
vin8 in8 0 pulse({vsupply} 0 {tburst+700p} 25p 25p 50p 1)
xtap8 in8 nglow vbp vbpc vbn vbnc vdd vdrv vterm 0 tap
vin9 in9 0 pulse({vsupply} 0 {tburst+800p} 25p 25p 50p 1)
xtap9 in9 nglow vbp vbpc vbn vbnc vdd vdrv vterm 0 tap
vin10 in10 0 pulse({vsupply} 0 {tburst+900p} 25p 25p 50p 1)
xtap10 in10 nglow vbp vbpc vbn vbnc vdd vdrv vterm 0 tap

* probes: one PMOS and one NMOS source held on from their own supply, each into
* 25 ohm, so the tap current can be followed through the wake-up
vprobe vddprobe 0 {vsupply}
vpgon pgon 0 0
vngon ngon 0 {vsupply}
vpgoff pgoff 0 {vsupply}
xprobep pgon 0 vbp vbpc vbn vbnc plinep vddprobe 0 switched_source
vprobep plinep plp 0
rprobep plp vterm 25
xproben pgoff ngon vbp vbpc vbn vbnc plinen vddprobe 0 switched_source
vproben plinen pln 0
rproben pln vterm 25

.control
set num_threads=1
save i(vprobep) i(vproben) v(vbn) v(vbnc) v(vbp) v(vbpc) i(vdd) i(vddbias) i(vterm) i(viref) v(pd)
+ i(v.xtap1.vsense) i(v.xtap2.vsense) i(v.xtap3.vsense) i(v.xtap4.vsense) i(v.xtap5.vsense)
+ i(v.xtap6.vsense) i(v.xtap7.vsense) i(v.xtap8.vsense) i(v.xtap9.vsense) i(v.xtap10.vsense)
tran 2p 356n 0 0.5n
let vdd = 1.2

* power-down and awake static current
meas tran ipd_vdd avg i(vdd) from=60n to=99n
meas tran ipd_vterm avg i(vterm) from=60n to=99n
meas tran iref_pd avg i(viref) from=60n to=99n
meas tran ibias avg i(vddbias) from=280n to=299n
meas tran ipd_bias avg i(vddbias) from=60n to=99n
meas tran iref_awake avg i(viref) from=280n to=299n

* rails
meas tran vbn_final find v(vbn) at=299n
meas tran vbnc_final find v(vbnc) at=299n
meas tran vbp_final find v(vbp) at=299n
meas tran vbpc_final find v(vbpc) at=299n

* static source current, PMOS on tap 1 and NMOS on tap 2
meas tran ip_static find i(v.xtap1.vsense) at=339n
meas tran in_static find i(v.xtap2.vsense) at=354n

* wake-up: last time each rail leaves a 5% band, the band taken from its own supply rail
let bn_error = abs(v(vbn) - vbn_final)/vbn_final
let bnc_error = abs(v(vbnc) - vbnc_final)/vbnc_final
let bp_error = abs(v(vbp) - vbp_final)/(vdd - vbp_final)
let bpc_error = abs(v(vbpc) - vbpc_final)/(vdd - vbpc_final)
meas tran tbn when bn_error=0.05 cross=last from=100n to=299n
meas tran tbnc when bnc_error=0.05 cross=last from=100n to=299n
meas tran tbp when bp_error=0.05 cross=last from=100n to=299n
meas tran tbpc when bpc_error=0.05 cross=last from=100n to=299n

* burst: each tap's peak against tap 1 fired alone
meas tran ipeak_single max i(v.xtap1.vsense) from=300n to=301n
meas tran ipeak1 max i(v.xtap1.vsense) from=310.0n to=310.4n
meas tran ipeak2 max i(v.xtap2.vsense) from=310.1n to=310.5n
meas tran ipeak3 max i(v.xtap3.vsense) from=310.2n to=310.6n
meas tran ipeak4 max i(v.xtap4.vsense) from=310.3n to=310.7n
meas tran ipeak5 max i(v.xtap5.vsense) from=310.4n to=310.8n
meas tran ipeak6 max i(v.xtap6.vsense) from=310.5n to=310.9n
meas tran ipeak7 max i(v.xtap7.vsense) from=310.6n to=311.0n
meas tran ipeak8 max i(v.xtap8.vsense) from=310.7n to=311.1n
meas tran ipeak9 max i(v.xtap9.vsense) from=310.8n to=311.2n
meas tran ipeak10 max i(v.xtap10.vsense) from=310.9n to=311.3n
meas tran vbn_burst min v(vbn) from=310n to=313n
meas tran vbnc_burst min v(vbnc) from=310n to=313n
meas tran vbp_burst max v(vbp) from=310n to=313n
meas tran vbpc_burst max v(vbpc) from=310n to=313n
meas tran vbn_pre find v(vbn) at=309.9n
meas tran vbnc_pre find v(vbnc) at=309.9n
meas tran vbp_pre find v(vbp) at=309.9n
meas tran vbpc_pre find v(vbpc) at=309.9n

* probes: last time each source current leaves 5% and 2% of its final value
meas tran ipp_final find i(vprobep) at=299n
meas tran ipn_final find i(vproben) at=299n
let pp_error = abs(i(vprobep)/ipp_final - 1)
let pn_error = abs(i(vproben)/ipn_final - 1)
meas tran tpp5 when pp_error=0.05 cross=last from=100n to=299n
meas tran tpn5 when pn_error=0.05 cross=last from=100n to=299n
meas tran tpp2 when pp_error=0.02 cross=last from=100n to=299n
meas tran tpn2 when pn_error=0.02 cross=last from=100n to=299n

echo "results"
let ipd_total = -(ipd_vdd + ipd_vterm)
let ipd_cell = ipd_bias
let ibias_vdd = ibias
let iref_in_pd = iref_pd
let iref_in = iref_awake
print ipd_total ipd_cell iref_in_pd ibias_vdd iref_in
print vbn_final vbnc_final vbp_final vbpc_final ip_static in_static
let twake_vbn = tbn - 100n
let twake_vbnc = tbnc - 100n
let twake_vbp = tbp - 100n
let twake_vbpc = tbpc - 100n
print twake_vbn twake_vbnc twake_vbp twake_vbpc
let probe_p5 = tpp5 - 100n
let probe_n5 = tpn5 - 100n
let probe_p2 = tpp2 - 100n
let probe_n2 = tpn2 - 100n
print ipp_final ipn_final probe_p5 probe_n5 probe_p2 probe_n2
print ipeak_single
print ipeak1/ipeak_single-1 ipeak2/ipeak_single-1 ipeak3/ipeak_single-1 ipeak4/ipeak_single-1 ipeak5/ipeak_single-1
print ipeak6/ipeak_single-1 ipeak7/ipeak_single-1 ipeak8/ipeak_single-1 ipeak9/ipeak_single-1 ipeak10/ipeak_single-1
let dvbn = vbn_burst - vbn_pre
let dvbnc = vbnc_burst - vbnc_pre
let dvbp = vbp_burst - vbp_pre
let dvbpc = vbpc_burst - vbpc_pre
print dvbn dvbnc dvbp dvbpc
.endc

.end
