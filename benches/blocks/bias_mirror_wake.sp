bias_mirror wake-up after a long and a 30 ns power-down at typical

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

.param vsupply=1.2 vterm={vsupply/2}
.param trelease=50n tdown=250n tshort=30n
.param tagain={tdown + tshort} tend={tdown + tshort + 200n}

vdd vdd 0 {vsupply}
vterm vterm 0 {vterm}
vref vref 0 {vsupply}

* bench reference: the harness's PMOS mirror on its own supply
irefsrc rd 0 50u
xref1 rd rd vref vref sg13_lv_pmos w=40u l=0.5u ng=4
xref2 irefout rd vref vref sg13_lv_pmos w=40u l=0.5u ng=4
viref irefout iref 0

* The operating point takes the DC value (awake), and the transient starts
* from the waveform's first value (power-down).
vpd pdsrc 0 dc 0 pwl(0 {vsupply} {trelease} {vsupply} {trelease+50p} 0
+ {tdown} 0 {tdown+50p} {vsupply} {tagain} {vsupply} {tagain+50p} 0)
rpd pdsrc pd 50

vddbias vdd vddb 0
xbias iref pd vbn vbnc vbp vbpc vddb 0 bias_mirror

* ten idle taps on the rails
vpgoff pgoff 0 {vsupply}
vngoff ngoff 0 0
xidle1 pgoff ngoff vbp vbpc vbn vbnc vterm vdd 0 switched_source
xidle2 pgoff ngoff vbp vbpc vbn vbnc vterm vdd 0 switched_source
xidle3 pgoff ngoff vbp vbpc vbn vbnc vterm vdd 0 switched_source
xidle4 pgoff ngoff vbp vbpc vbn vbnc vterm vdd 0 switched_source
xidle5 pgoff ngoff vbp vbpc vbn vbnc vterm vdd 0 switched_source
xidle6 pgoff ngoff vbp vbpc vbn vbnc vterm vdd 0 switched_source
xidle7 pgoff ngoff vbp vbpc vbn vbnc vterm vdd 0 switched_source
xidle8 pgoff ngoff vbp vbpc vbn vbnc vterm vdd 0 switched_source
xidle9 pgoff ngoff vbp vbpc vbn vbnc vterm vdd 0 switched_source
xidle10 pgoff ngoff vbp vbpc vbn vbnc vterm vdd 0 switched_source

* probes: one PMOS and one NMOS source held on from their own supply, each into 25 ohm
vprobe vddprobe 0 {vsupply}
vpgon pgon 0 0
vngon ngon 0 {vsupply}
xprobep pgon 0 vbp vbpc vbn vbnc plinep vddprobe 0 switched_source
vprobep plinep plp 0
rprobep plp vterm 25
xproben pgoff ngon vbp vbpc vbn vbnc plinen vddprobe 0 switched_source
vproben plinen pln 0
rproben pln vterm 25

.control
set num_threads=1

* awake operating point
op
let probe_p = i(vprobep)
let probe_n = i(vproben)
let rail_p = v(vbp)
let rail_n = v(vbn)
set ipp_op = $&probe_p
set ipn_op = $&probe_n
set vbp_op = $&rail_p
set vbn_op = $&rail_n
echo "awake operating point: $ipp_op $ipn_op $vbp_op $vbn_op"
destroy all

save i(vprobep) i(vproben) v(vbn) v(vbnc) v(vbp) v(vbpc) v(pd) i(vddbias)
+ v(xbias.timer) v(xbias.boost) v(xbias.dly)
tran 2p 480n 0 0.5n
let vdd = 1.2

* awake values just before the short power-down
meas tran pd_start find v(pd) at=0
meas tran vbn_start find v(vbn) at=0
meas tran ipp_awake find i(vprobep) at=249n
meas tran ipn_awake find i(vproben) at=249n
meas tran vbn_awake find v(vbn) at=249n
meas tran vbnc_awake find v(vbnc) at=249n
meas tran vbp_awake find v(vbp) at=249n
meas tran vbpc_awake find v(vbpc) at=249n

* timer and rails at the end of the short power-down
meas tran timer_awake find v(xbias.timer) at=249n
meas tran timer_down find v(xbias.timer) at=279.9n
meas tran vbp_down find v(vbp) at=279.9n
meas tran vbpc_down find v(vbpc) at=279.9n
meas tran vbn_down find v(vbn) at=279.9n
meas tran vbnc_down find v(vbnc) at=279.9n
meas tran timer_low when v(xbias.timer)=0.1 fall=1 from=250n

* boost after each release
meas tran boost_on1 when v(xbias.boost)=0.6 rise=1 from=50n
meas tran boost_off1 when v(xbias.boost)=0.6 fall=1 from=50n
meas tran boost_on2 when v(xbias.boost)=0.6 rise=1 from=280n
meas tran boost_off2 when v(xbias.boost)=0.6 fall=1 from=280n

* probe currents: last time each leaves 5% of the awake operating point
let ipp_op = $ipp_op
let ipn_op = $ipn_op
let vbp_op = $vbp_op
let vbn_op = $vbn_op
let pp_error = abs(i(vprobep)/ipp_op - 1)
let pn_error = abs(i(vproben)/ipn_op - 1)
meas tran tpp5_long when pp_error=0.05 cross=last from=50n to=249n
meas tran tpn5_long when pn_error=0.05 cross=last from=50n to=249n
meas tran tpp5_short when pp_error=0.05 cross=last from=280n to=480n
meas tran tpn5_short when pn_error=0.05 cross=last from=280n to=480n
meas tran ipp_end find i(vprobep) at=479n
meas tran ipn_end find i(vproben) at=479n

echo "results"
print ipp_awake ipn_awake vbn_awake vbnc_awake vbp_awake vbpc_awake
print pd_start vbn_start timer_awake timer_down timer_low-250n
print vbn_down vbnc_down vbp_down vbpc_down
let boost_long = boost_off1 - boost_on1
let boost_short = boost_off2 - boost_on2
print boost_long boost_short
let probe_p5_long = tpp5_long - 50n
let probe_n5_long = tpn5_long - 50n
let probe_p5_short = tpp5_short - 280n
let probe_n5_short = tpn5_short - 280n
print probe_p5_long probe_n5_long probe_p5_short probe_n5_short

* against the awake operating point
print ipp_awake/ipp_op-1 ipn_awake/ipn_op-1 ipp_end/ipp_op-1 ipn_end/ipn_op-1
print vbp_awake-vbp_op vbn_awake-vbn_op
.endc

.end
