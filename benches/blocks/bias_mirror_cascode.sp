bias_mirror cascode gates against the line: tap current and idle tap at typical

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4

* xschem leaves the top-level .subckt line commented, so the cells are wrapped here
.subckt bias_mirror IREF PD VBN VBNC VBP VBPC VDD VSS
.include build/xschem/bias_mirror.spice
.ends
.subckt switched_source PG NG VBP VBPC VBN VBNC LINE VDD VSS
.include build/xschem/switched_source.spice
.ends

* For another corner, change the three sections, .temp, vsupply and supply together.
.param vsupply=1.2

vdd vdd 0 {vsupply}
vpd pd 0 0
irefsrc vdd iref 50u
vddbias vdd vddb 0
xbias iref pd vbn vbnc vbp vbpc vddb 0 bias_mirror

* one PMOS and one NMOS tap switched on, each with LINE held by a source
vpgp pgp 0 0
vngp ngp 0 0
vlinep linep 0 {vsupply/2}
xpmos pgp ngp vbp vbpc vbn vbnc linep vdd 0 switched_source
vpgn pgn 0 {vsupply}
vngn ngn 0 {vsupply}
vlinen linen 0 {vsupply/2}
xnmos pgn ngn vbp vbpc vbn vbnc linen vdd 0 switched_source

* the idle tap under test on its own line source, seven more on the rails
vidlepg idlepg 0 {vsupply}
vlinei linei 0 {vsupply/2} ac 1
xidle idlepg 0 vbp vbpc vbn vbnc linei vdd 0 switched_source
xidle1 idlepg 0 vbp vbpc vbn vbnc linen vdd 0 switched_source
xidle2 idlepg 0 vbp vbpc vbn vbnc linen vdd 0 switched_source
xidle3 idlepg 0 vbp vbpc vbn vbnc linen vdd 0 switched_source
xidle4 idlepg 0 vbp vbpc vbn vbnc linen vdd 0 switched_source
xidle5 idlepg 0 vbp vbpc vbn vbnc linen vdd 0 switched_source
xidle6 idlepg 0 vbp vbpc vbn vbnc linen vdd 0 switched_source
xidle7 idlepg 0 vbp vbpc vbn vbnc linen vdd 0 switched_source

.control
set num_threads=1
let supply = 1.2
let term = supply/2
let omega = 2*3.14159265*1e9

foreach offset -0.1 0 0.1
  alter vlinep dc = $&term + $offset
  alter vlinen dc = $&term + $offset
  alter vlinei dc = $&term + $offset
  echo "LINE at VTERM $offset V"

  * tap currents and what the switch and source of each get
  op
  let ipmos_ma = abs(i(vlinep))*1000
  let inmos_ma = abs(i(vlinen))*1000
  let pmos_stack = v(vdd) - v(xpmos.pc)
  let nmos_stack = v(xnmos.nc)
  print ipmos_ma inmos_ma pmos_stack nmos_stack
  if $offset = 0
    let ibias_vdd_ua = i(vddbias)*1e6
    let feed_vbnc_ua = abs(@n.xbias.xmc1.nsg13_lv_pmos[ids])*1e6
    let sink_vbpc_ua = abs(@n.xbias.xmq1.nsg13_lv_nmos[ids])*1e6
    let drop_vbnc = v(xbias.nc0)
    let drop_vbpc = v(vdd) - v(xbias.pc0)
    print v(vbn) v(vbnc) v(vbp) v(vbpc) ibias_vdd_ua
    print feed_vbnc_ua sink_vbpc_ua drop_vbnc drop_vbpc
  end
  destroy all

  * the idle tap as the line sees it at 1 GHz
  ac lin 1 1e9 1e9
  let idle_ff = -imag(i(vlinei))/omega*1e15
  print idle_ff
  destroy all
end
.endc

.end
