bias_mirror tap current from an ideal 50 uA, both polarities over LINE swing, at typical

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

* The reference is ideal here, so the figures show the cell's own ratio and
* not the error of the harness mirror.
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

* eight idle taps
vidlepg idlepg 0 {vsupply}
xidle1 idlepg 0 vbp vbpc vbn vbnc linen vdd 0 switched_source
xidle2 idlepg 0 vbp vbpc vbn vbnc linen vdd 0 switched_source
xidle3 idlepg 0 vbp vbpc vbn vbnc linen vdd 0 switched_source
xidle4 idlepg 0 vbp vbpc vbn vbnc linen vdd 0 switched_source
xidle5 idlepg 0 vbp vbpc vbn vbnc linen vdd 0 switched_source
xidle6 idlepg 0 vbp vbpc vbn vbnc linen vdd 0 switched_source
xidle7 idlepg 0 vbp vbpc vbn vbnc linen vdd 0 switched_source
xidle8 idlepg 0 vbp vbpc vbn vbnc linen vdd 0 switched_source

.control
set num_threads=1
let supply = 1.2
let term = supply/2

foreach offset -0.1 0 0.1
  alter vlinep dc = $&term + $offset
  alter vlinen dc = $&term + $offset
  op
  let ipmos_ma = abs(i(vlinep))*1000
  let inmos_ma = abs(i(vlinen))*1000
  echo "LINE at VTERM $offset V"
  print ipmos_ma inmos_ma

  * branch currents and rails with LINE at VTERM
  if $offset = 0
    let feed_vbn_ua = abs(@n.xbias.xmb1c.nsg13_lv_pmos[ids])*1e6
    let sink_vbp_ua = abs(@n.xbias.xmp1c.nsg13_lv_nmos[ids])*1e6
    let feed_vbnc_ua = abs(@n.xbias.xmc1.nsg13_lv_pmos[ids])*1e6
    let sink_vbpc_ua = abs(@n.xbias.xmq1.nsg13_lv_nmos[ids])*1e6
    let ibias_vdd_ua = i(vddbias)*1e6
    print feed_vbn_ua sink_vbp_ua feed_vbnc_ua sink_vbpc_ua ibias_vdd_ua
    print v(vbn) v(vbnc) v(vbp) v(vbpc)
  end
  destroy all
end
.endc

.end
